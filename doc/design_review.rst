Design review
=============

The findings below come from a review of the plan before design work, and each was fixed in the plan.
Rows 12 to 17 come from a second review, of the plan's sections on drawing, the model, the logic and the
datasheet, held against the first transistor-level circuit. Rows 18 and 19 were added by a reading of the
plan and the specification while the first circuit was built. Rows 20 to 35 come from a third review,
of the built macro: its layout and extraction, the model, the logic and the datasheet, probes of its
transistor netlists, and the plan's new parts (the rising-edge mode and the CI budget). Rows 36 to 42
come from a fourth review, of the rising-edge mode and the near-lock repairs as built. Row 43 comes
from a reading of the datasheet's claims against the logic and a mismatch run of the whole macro made
outside the benches. Each row gives
the failing case, its severity, the fix, and the test or run that covers it. The last column says
whether that test runs now, and a part still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 1
     - A loop filter of R1 40k, C1 100p, C2 8p moves OUT 0.93 V in a 200 ns comparison, so the ``inl``
       points at +-200 ns and the ``function`` sequence leave the 0.47 V range at ss_cold and the sources
       leave saturation.
     - serious
     - Filter R1 5k, C1 500p, C2 50p (0.15 V for 200 ns). Every charge bench starts OUT at the range
       centre. The ``function`` stimulus keeps the ideal OUT inside the range (FB 5% slow, 20 ns steps at
       1 and 4 MHz).
     - ``function`` prints ``out_min_v`` and ``out_max_v`` at every corner; ``inl`` prints OUT's extremes
       at +-200 ns.
     - now
   * - 2
     - ``hold`` falls on the unrelated 20 MHz clock. At 4 MHz with REF leading 50 ns and the release 25 ns
       after a REF edge, the PFD pairs FB first and settles into 75 ns DN pulses (ratio -1.5).
     - serious
     - A release latch in ``pfd`` passes HOLD's fall only between complete edge pairs.
     - ``function`` wakes with the release inside a REF-leading pair (2 MHz) and inside an FB-leading
       pair (4 MHz); the first window's ratio is judged with the rest.
     - now
   * - 3
     - With 2% mismatch left at ss_cold and a 3 ns overlap, the offset is 160 ps, over 150 ps.
     - serious
     - Overlap 0.7 to 1.5 ns at every corner, mismatch at the offset bench's own OUT budgeted at 1%.
     - ``offset`` prints ``overlap_ns`` (project row ``overlap``) and ``mismatch_at_out_pct`` (stretch
       row ``offset_mismatch``) beside ``offset_ps``.
     - now
   * - 4
     - A minimum pfet_01v8 leaks 15 nA at ff_hot, so a charge-held TSPC node rises past threshold within a
       500 ns phase at 1 MHz and sets UP or DN with no edge.
     - serious
     - Every device facing a charge-held node in ``detff`` is long, high-Vt or kept. ``function`` has a
       1 MHz segment.
     - ``pfd_hold`` at 1 MHz, zero skew, 5 us (project row ``pfd_quiet``, no pulse wider than 5 ns);
       ``function``'s 1 MHz windows.
     - now
   * - 5
     - The trim procedure clamped a reading a decade off (code 200) to 31, or masked it into a plausible
       wrong code.
     - serious
     - Refuse readings outside Icp +-20% and codes more than half a step outside 0 to 31; flag codes 0
       and 31 as saturated.
     - Unit tests in ``tests/test_trim.py``: DN a decade off, codes 40 and -4, each with UP and DN in
       both orders.
     - now
   * - 6
     - A pfet_01v8 mirror in the follower needs Vsg 1.20 V at ss_cold, so at OUT = 1.17 V the pair leaves
       saturation and DUM falls 115 to 260 mV below OUT (5 to 10 fC shared per move).
     - serious
     - pfet_01v8_lvt mirror, lvt pair and tail of W/L 100 or more.
     - ``ota_loop`` prints ``dum_error_mv`` (project row ``follower_error``) and the phase margin at the
       three OUT levels, idle and in UP-only and DN-only steering.
     - now
   * - 7
     - The noise budget left out the mirrored references; a .noise run gave 48.6 pA/rtHz.
     - minor (stretch)
     - Filter the source gate lines and enlarge the sources, or report the row unmet.
     - ``noise`` prints each device's share at 100 kHz.
     - now
   * - 8
     - The skew row needs charge far below ngspice's default chgtol of 10 fC.
     - minor
     - ``skew`` and ``offset`` set reltol 1e-4, chgtol 1e-16 and a step of 5 ps or less across each
       comparison; command benches print CPU seconds.
     - ``make skew-chgtol``: ``skew`` at tt with chgtol 1e-17, outside CI.
     - run again on the extracted ``cp``; charges moved 0.007 fC at most
   * - 9
     - The power budget counted the pump twice.
     - minor
     - Static 165 uA, 0.35 mW with the PFD and logic.
     - ``power`` at tt.
     - now
   * - 10
     - UP units and DN units can't share one array, and the mirror references sat in ``bias``.
     - minor
     - ``cp`` holds the mirror references, in two common-centroid arrays.
     - LVS of the drawn ``cp``, whose nMOS and pMOS arrays hold the references.
     - now
   * - 11
     - A single comparison at 45% SYNC duty reads 0 or 25 ns at 2 MHz; the loop cancels a pair.
     - minor (datasheet)
     - Report the pair figure -(Q_rise + Q_fall)/(2 Icp) and each comparison's charge.
     - ``make offset-duty``: ``offset`` at tt with SYNC at 45% duty, outside CI.
     - run again on the extracted ``cp``; pair offset -12.49 ns
   * - 12
     - Magic's cap_mim_m3_1 generator draws at most 30 x 30 um and clamps larger plates with only a
       message. With the 35 x 36 um plates first planned, a drawn filter holds 14.6 pF instead of 20.4 pF,
       LVS fails on 16 plates, and every extracted figure uses the smaller filters.
     - serious
     - Eleven plates of 30 x 30 um on each gate, 20.05 pF, in the schematic and the layout.
     - LVS of ``cp`` in ``signoff/cp.toml``; ``noise`` on the extracted ``cp``.
     - now
   * - 13
     - A configuration of kind analog fails every row whose bench holds a listed cell that has no layout,
       so a ``cp.toml`` that lists ``bias`` and ``ota`` beside ``cp`` can never pass.
     - serious
     - ``signoff/cp.toml`` lists ``cp`` alone. Its ``trim`` bench reads ``bias`` and ``ota`` from
       ``cells/`` as bench circuitry (``trim.py --include bias,ota``).
     - ``mismatch_trimmed`` in ``signoff/cp.toml``, on the extracted ``cp`` at three corners.
     - now
   * - 14
     - CI built only the logic and ran only ``signoff/sissyncpump.toml``. From a clean clone the GDS of
       ``cp`` is missing, and DRC and LVS never run. A DN base unit wired as a dummy passes every row,
       because trim moves the code from 16 to 24 and absorbs the 4% loss.
     - serious
     - ``make`` and ``make test`` draw the layout, and ``make test`` runs ``signoff run`` on every
       configuration in ``signoff/``. The layout fault is aimed at LVS.
     - drc, lvs and pex of ``cp`` in the CI log; ``fault_layout`` (one DN base unit strapped as a
       dummy) caught by lvs.
     - now
   * - 15
     - A circuit fault can't move ``model.gain_error_pct``, because the model and the transistors read
       the same patched netlist, so their ratio stays.
     - serious
     - The ``model`` bench also prints the model's own parameters, and a project row binds one of them
       (``overlap_ns`` within 0.7 to 1.5 ns). The model-moving fault fails that row.
     - ``fault_circuit_model`` (the reset delay's gate capacitor drawn with L 15 in place of 1.5) fails
       the project row ``model_overlap`` at every corner, 4.33 to 4.86 ns.
     - now
   * - 16
     - A 300-sample trim yield drawn from a model with one set of currents a corner has no spread and
       reads 100% whatever the silicon does.
     - moderate
     - The model's sample spreads come from the 30 transistor samples of a named CI run, or the yield is
       a transistor run of 300 samples outside CI.
     - ``make model-yield`` draws 300 samples from the 30 transistor samples of a named CI run, kept in
       ``doc/records/trim_samples_tt.csv``; the datasheet's yield record names that run.
     - now
   * - 17
     - ``function`` started with the logic's outputs at 0. TRIM4 rose 25 ns into the run, the slice
       switch put the DAC units' channel charge on the filtered DN gate (722.2 to 726.7 mV), and the
       40 us filter held it, so DN-leading windows read 1.040 against 0.994 at tt.
     - serious
     - ``function`` starts with the logic's reset outputs in the operating point. The DAC steers each
       slice to SUM or to a dump node held at SUM's level, so its units conduct at every code.
     - ``function`` at tt prints ``lead_balance_pct`` (project row ``lead_balance``, at most 1%);
       ``trim_step`` prints the DN current's kick and settling after a code step at every corner.
     - now
   * - 18
     - After an antiphase lock a short sleep leaves REF XNOR FB high only in slivers, so a latch that
       opens on equal levels never opens, or opens inside a pair.
     - serious
     - ``pfd`` low-passes REF XNOR FB over about 1 us and opens the latch on the relation that prevails.
     - ``function`` sleeps and wakes in antiphase; ``release`` wakes in antiphase lock.
     - now
   * - 19
     - HOLD falling 0.1 ns before a REF edge passes the open latch, but the flip-flop is still in reset
       at the edge, so FB's edge sets DN and the pairing flips (-200 ns of charge instead of +50 ns).
     - serious
     - The flip-flops are clocked from matched delayed copies of REF and FB, and the latch opens only
       while the early and late copies agree.
     - ``release`` sweeps HOLD's fall across a REF edge and an FB edge (project row ``release``).
     - now
   * - 20
     - The model was wrong where a locked loop works: a slope of 1.00 Icp near zero skew against 1.09 to
       1.26 from the transistors, and a lock offset of about +13 ps at tt where the transistors give
       about -6 ps, because ``model_gain`` was fitted over -20 to +20 ns.
     - serious
     - The model gains the charge that the switch edges share near zero skew (Q_sh, interpolated from
       transients at 40, 80, 160 and 400 ps and 2 ns either way) and takes its injected charge at the
       range centre. ``gain_error_pct`` is the worst of +-50 ps, +-1 ns, +-20 ns and +-200 ns, rising
       and falling, none of them a sharing point, each +-200 ns point a single comparison from the
       range centre. The bench prints ``lock_offset_ps``.
     - ``model`` at tt, ss_cold and ff_hot (row ``model_gain``, at most 3%): met at every corner in
       the CI run of commit 7e1c91a, 0.72% at tt, 1.04% at ss_cold and 1.22% at
       ff_hot (worst point rising, +50 ps); lock offset -10.5, -29.4 and -19.0 ps against the
       ``offset`` bench's -10.9, -33.6 and -19.7 ps. The datasheet
       puts each corner's lock offset beside the ``offset`` bench's pair figure.
     - now
   * - 21
     - The leakage law scaled solver noise: the tt points changed sign, and -1.14 pA at 27 C became
       -113 nA at 125 C, where ``leak`` read 0.018 nA.
     - serious
     - The points are solved with abstol and gmin at 1e-15 and the unhooked links at 1e18 Ohm, at 85 and
       125 C; each level follows an Arrhenius law through its two points.
     - Unit tests in ``tests/test_model.py`` call the law at each corner's temperature and at -40 and
       125 C, and check it positive, rising with temperature and within a factor of two of ``leak`` at
       ff_hot and 125 C (points typed in from a ``model`` run at ff_hot: 0.0182 nA against 0.0185 nA
       from ``leak``). In the CI run of commit 7e1c91a the model's law gives 0.0187 nA at ff_hot
       against 0.0185 nA from ``leak``.
     - now
   * - 22
     - The two ``test_mode`` bits passed separate synchronisers, so a change 00 to 11 with the bits 1 ns
       apart across a clock edge showed 01 or 10 for a clock (50 ns of one source into OUT, 2.5 pC),
       and ``trim`` loaded while active, where a code change mid-comparison puts the DAC's spike into
       OUT. The bench changed both bits 2 ns clear of an edge and decoded them bit by bit.
     - serious
     - The mode bits (``test_mode`` and ``edge_mode``) pass an agreement stage: the logic takes a mode
       only from two equal successive synchronised samples. ``trim`` loads only while ``hold`` is high;
       a load while active waits for the next standby.
     - The ``logic`` bench moves each pair of the three mode bits 1 ns apart across a clock edge, in
       both orders, against a reference model with the stage's extra clock, and checks the mode
       table's invariants: the steering only ever moves to off or to the old or new requested test
       mode, the edge mode only to a requested one and only from standby, and ``trim`` never while
       ``hold`` is low. At commit 1aea8c2: 0 failures over five seeds of 100,000 clocks; scratch copies
       of the RTL without the stage, with the edge mode loaded while active, and with ``trim`` loaded
       while active gave invariant violations on seed 1. ``fault_logic`` gave 26,970 failures.
     - now
   * - 23
     - With SYNC at 45% duty the double-edge detector locks with its rising and falling comparisons 25
       ns apart at 2 MHz (pair -12.49 ns), a ripple at the reference frequency of 17.7 mV peak to peak
       with the bench filter (row 40); the same holds for an FB from an odd divider, and the datasheet gave no duty limit.
     - serious (use)
     - A rising-edge mode, selected by the static pin EDGE, which ``pfd`` builds by halving REF and FB
       behind the release latch's taps; the datasheet gives the double-edge offset against duty, its
       ripple, each mode's duty limit and the loop-filter scaling of the mode.
     - Rows at every corner on the extracted ``cp``: ``offset_rising`` (SYNC at 45% duty, rising
       windows only, at most 150 ps), ``skew_gain_rising`` (0.5 to 1.5), ``release_rising`` (at most
       2 ns), ``pfd_quiet_rising`` (at most 5 ns), and a rising-edge wake in ``function``:
       in the CI run of commit cfff8dc, offset 12.2 to 36.0 ps, skew gain 1.03 to 1.18, first comparison
       after wake within 0.17 to 0.39 ns of the ideal, widest pulse 0.76 to 1.41 ns, and the rising-edge
       wake's six comparisons within 0.992 to 0.998 of the ideal at tt. ``make offset-duty`` gives the
       double-edge pair figure at 45% duty, -12.49 ns. ``make crossings`` at commit 64c9c8e
       found the mode failing at four of sixteen crossing corners, all at 125 C (a divider missing a
       toggle; design notes), which ``signoff/pending`` lists.
     - partly
   * - 24
     - The UP switch gate lines ran about 77 um (21.8 and 20.7 fF against 14.7 and 16.0 fF for DN, and
       5.45 fF between the UP pair), which set the offset at ss_cold (63 ps extracted) and a skew gain
       of 1.26.
     - serious
     - Each driver beside its switch in a steering cell, a VSS line between the two gate lines of a
       pair, like lines within 3 fF.
     - ``make layout-report`` (commit 4c93741): 2.81, 3.26, 2.77 and 3.99 fF, like lines +0.04 and
       -0.73 fF apart, 0.014 and 0.013 fF within the pairs. ``offset`` and ``skew`` on the extracted
       ``cp`` at the 19 corners of ``benches/crossings.toml``: offset 0.9 to 69.7 ps, skew gain
       0.921 to 1.193, outside the 0.85 to 1.15 aim at ff_cold_lowvdd, fs_cold_highvdd, ss_cold and
       fs_27; the 30 ps aim is missed at fs_cold_lowvdd, ss_cold_lowrc, ff_cold_lowvdd and ss_cold,
       all at 1.62 V and -40 C (design notes, zero-skew charge).
     - now
   * - 25
     - The MIM plates left gaps over the matched arrays (67% over the IREF diodes, 90% over the sinks,
       79% over the DN base, one bare DAC unit).
     - moderate
     - Arrays spaced on the plate pitch, every matched unit wholly under one plate.
     - ``make layout-report`` reads the cap layer over each unit's gate from the GDS: 100% for every
       unit of all ten groups (commit 4c93741).
     - now
   * - 26
     - No guard rings; the UP switches in the UP source array's n-well; taps above and below the nMOS
       array only; no dummy rows round the DAC.
     - moderate
     - A closed p-tap ring round the nMOS array and another round the DAC, the UP switches in an n-well
       of their own, dummy rows above and below the DAC.
     - DRC (KLayout deck and Magic) and LVS of ``cp`` pass in ``signoff/cp.toml``; ``trim`` on the
       extracted ``cp`` (row ``mismatch_trimmed``): 0.12 to 0.51% over tt, ss_cold and ff_hot in the
       CI run of commit 7e1c91a.
     - now
   * - 27
     - The Schmitt trigger's W 0.42 L 20 feedback devices in ``pfd`` fall in a bin whose ss parameters
       fail ngspice's own check (Pclm negative, nshort_model.41), which the kit's start-up file turns
       off.
     - moderate
     - Each device is five W 0.42 L 4 units in series.
     - ``make modcheck`` runs the ``release`` deck at ss_cold under plain ngspice with the check on: the
       old netlist stops with 34 fatal checks, the new one runs with none (design notes).
     - now
   * - 28
     - The DAC's dump cascode was sized for code 16; at code 0 it carried 31 units and DUMP left SUM's
       level.
     - minor
     - Each slice has its own cascode, whose drain its switches steer to the DN cascode's drain or to
       VDD, so every unit drain sits still at every code; no shared dump node is left.
     - ``trim_step`` steps 15 to 16, 0 to 31 and 31 to 0, and ``trim_settle`` is the worst step. On the
       extracted ``cp`` (commit 4c93741): 7.0 to 16.8 ns at tt and 2.0 to 15.1 ns at ss_cold, at most
       0.016% left after 1 us. In the CI run of commit 7e1c91a, ``trim_settle`` is 18.4 ns at worst
       (ff_hot).
     - now
   * - 29
     - The datasheet's power-up figures came from transients with no bench, one loop filter only, two
       different trim settling figures, and a headline of 0.5% against a 0.49% figure.
     - moderate
     - A power-up bench; the loop-filter range; one settling figure with its run; the headline as the
       measured worst with its run.
     - The ``powerup`` bench at every corner (rows ``gate_settle``, at most 600 us, and
       ``relation_settle``, at most 2.5 us, the waits that the datasheet gives): 346 to 511 us and 0.91 to 1.80 us in the CI run of commit cfff8dc (worst at
       ss_cold). The
       datasheet gives one settling figure (``trim_settle``) and the headline mismatch as the CI run's
       worst, and states the loop-filter range from the benches' filter; the rising-edge mode's scaled
       filter has not been run, which ``signoff/pending`` lists.
     - partly
   * - 30
     - At the cold, low-supply extreme of a skewed process a zero-skew comparison put +6.6 fC into OUT
       (132 ps, fs, 1.62 V, -40 C), and ``make crossings`` held sf and fs at 27 C and 1.8 V only.
     - serious
     - The cause found with figures; the zero-skew charge made to track.
     - ``benches/crossings.toml`` holds sf and fs at both temperature and both supply extremes. The
       cause is the switch edges (72 ps of width between UP and DN at fs, 1.62 V, -40 C; injection
       0.06 fC, the DUM level 0.03 fC). Three recorded changes of the drivers and the PFD did not keep
       every corner within 30 ps, and the pump keeps its drivers: ``offset`` reads 69.7 ps at that
       corner (design notes, zero-skew charge).
     - now
   * - 31
     - Dividers held at 0 by HOLD in the rising mode come up in antiphase on about 10% of wakes at 2 MHz
       (REF leading 50 ns, HOLD falling 25 ns after a REF rise), and DN then runs 450 ns a period.
     - serious
     - The relation filter and the quiet terms watch the undivided REF and FB; the dividers sit after
       those taps and are cleared by the latched release, so both start together between complete
       rising pairs.
     - ``release_rising`` at every corner, HOLD's fall swept across rising pairs with REF and FB
       leading: 0.17 to 0.39 ns in the CI run of commit cfff8dc. The planted fault
       ``fault_circuit_rising`` (the FB divider clocked from a tap of the other sense, so FB/2 toggles
       on FB's falls) is caught by ``pfd_quiet_rising``: 500.9 to 501.9 ns at the three corners in the CI run of commit cfff8dc.
     - now
   * - 32
     - EDGE could move while active: 1 to 0 inside a REF-leading pair pairs each FB edge with the next
       REF edge (ratio -4), and OUT leaves its range in four comparisons.
     - serious
     - ``edge_mode`` passes the agreement stage and is loaded only while ``hold`` is high and ``active``
       low.
     - The ``logic`` bench's invariant that the edge mode moves only from standby, with each pair of
       mode bits split across a clock edge (row 22): no violation on the RTL; a scratch copy that loads
       the edge mode while active violates it on seed 1.
     - now
   * - 33
     - ``skew`` and ``offset`` could not run in the rising mode: the falling windows hold no
       comparison, ``offset`` stopped on a missing overlap, and a pair figure halves the mode's offset.
     - serious
     - A mode flag: rising windows only, each a whole period long so that a stray falling comparison
       counts, offset = abs(Q_rise) / Icp, overlap from the rising windows.
     - ``offset_rising`` and ``skew_gain_rising`` at every corner (row 23); unit tests of the
       measurement in ``tests/test_offset_bench.py`` and of the stimulus in
       ``tests/test_skew_stimulus.py``. Their fine 5 ps step now spans 8 ns after each compared edge
       in both modes, since at ss_cold UP and DN switch until 5.4 ns after the input edge.
     - now
   * - 34
     - A clocked 0.4 ms power-up takes about 100 minutes a corner, and 0.2% of the current lies under
       the default reltol's resolution on the source gate.
     - serious
     - Two runs: the gates' settling with the clocks stopped, OUT forced and reltol 1e-5, against the
       run's final value; the relation filter over 5 us of 1 MHz clocks in both modes.
     - The ``powerup`` bench (row 29): 86 to 113 s of CPU a corner; a rerun at tt with reltol ten times
       finer moved the gate figures by 0.01 us.
     - now
   * - 35
     - CI already used about 157 CPU-minutes, and the new rows, the model fault and the drawn leaves add
       about 130.
     - serious (budget)
     - The budget restated from the CI log; faults aimed at short benches; CI within 60 minutes on 8
       cores.
     - Every fault now aims at a short row: the model fault at ``model_timing`` (the model's t_ov from
       its zero-skew transient alone), and the faults took 139 s of the CI run of commit 72209ff. That
       run took 65 min 3 s on 8 cores with four low-priority runs beside it (113 min at commit 5602ce7,
       where ``model`` timed out); its bench runs add up to 474 minutes, eight at a time (the README).
       It is still over 60 minutes, and the other leaves and the top level are not drawn yet.
     - partly
   * - 36
     - The rising-edge mode's dividers raced. Their pass gates switched on CK and on one inverter's copy
       of it, and CK rose slowly from a NOR. At ss, 1.98 V, 125 C a divider missed toggles with the
       bench's 2 ns step and passed with a 50 ps step, glitching to 0.24 V.
     - serious
     - Each divider runs on two local phases from a cross-coupled NOR pair that are never on together,
       with keepers behind long pass gates that every data driver overrides (cause and node margins in
       the design notes).
     - ``pfd_hold_rising`` at the three corners and all sixteen crossing corners, 0.71 to 1.32 ns
       (commit 610fc5b); probe runs of its deck at a 50 ps step at six corners, the four at 125 C where the first divider failed among them, 0.84 to 1.15 ns; under 30 mismatch samples at ss, 1.98 V, 125 C
       (``make mismatch-hot``), 0.86 to 1.50 ns. At the sixteen crossing corners on the present dividers (commit 0cb3296): ``offset_rising``
       15.7 to 110.9 ps and ``skew_rising`` 0.911 to 1.212, met at all; ``release_rising`` met at
       fifteen, and at sf, 1.62 V, 125 C a HOLD fall exactly at the REF rise leaves the release latch
       half-way for about 4 ns and gives 290.0 ns. The mode's other benches were not run at a 50 ps step.
     - partly
   * - 37
     - ``edge_mode`` raised with ``en`` was lost for the whole active period, because it loaded only
       while ``hold`` was high and ``active`` low and the mode bits arrive a clock after ``en``.
     - serious
     - The edge mode loads while ``hold`` is high, also in the four-clock wake wait, and never on the
       clock at which ``hold`` falls.
     - The ``logic`` bench's 26 directed cases (``en`` and ``edge_mode`` in the same clock, either a
       clock ahead, both strapped at reset, both ways) against a reference model that takes the mode
       requested at the wake, and the invariants that EDGE never moves while ``hold`` is low or on
       its fall: 0 failures; the old RTL fails 4,962 checks on seed 1. ``fault_logic`` is still
       caught (27,297 failed checks on the new RTL).
     - now
   * - 38
     - ``offset_rising`` measured only dividers toggling in phase; in antiphase each flip-flop sees the
       other polarity of its clock (+51.5 / -17.9 ps at ss_cold against +14 to +19 ps).
     - moderate
     - One extra FB pulse puts FB's divider a count ahead, and two more windows are measured in
       antiphase. The row gives the worse phase. A dropped FB edge was tried first and took OUT within
       9 mV of the range's top at ss_cold.
     - ``offset_rising`` at every corner, 15.1 ps at tt and 76.8 ps at ss_cold on the present dividers (in phase 12.2 and 36.0 ps), 32.5 ps at ff_hot.
     - now
   * - 39
     - The release window opened on a stale relation: with the filter resting on the other rail and
       REF leading by 50 ns at 1 MHz it opened 0.456 us after the clocks started, inside a pair.
     - serious
     - Open. A window that times each interval of the relation against the one before, with two
       matched ramps, was built and passed ``powerup``'s skewed starts at tt and ss_cold, but failed
       ``release_rising`` at ss_cold (289 ns) in a clean-clone run, so it is not in the product. The
       datasheet now tells the user to raise ``en`` only after 2.5 us of running clocks; nothing
       enforces it.
     - ``powerup`` with skewed starts, once the window is repaired. ``make rising-duty`` (commit
       ed4e7fb) shows the same stale opening in the rising-edge mode at 20% and 80% duty.
     - open
   * - 40
     - The double-edge duty ripple was stated as one comparison's step, 12.5 mV at 2 MHz and 25 mV at
       1 MHz, where the filter's steady state gives 41.0, 17.7 and 7.7 mV at 1, 2 and 4 MHz (45% duty).
     - moderate
     - The model's ``duty_ripple`` solves the filter's periodic steady state.
     - A unit test against a numpy transient of the filter (within 0.5%); ``make model-ripple`` gives
       40.99, 17.71 and 7.67 mV, in the datasheet.
     - now
   * - 41
     - The leakage figures did not match their runs: the model table printed the 125 C figure at every
       corner, and ``leak`` at 27 and -40 C read the solver's floor.
     - moderate
     - ``leak`` solves with abstol and gmin 1e-15; the model prints each corner's leakage at its own
       temperature and states the law's range, 85 to 125 C.
     - ``leak`` at the three corners (0.00008 nA at tt, 0.0004 nA at ss_cold (both the solver's floor, stated as such) and 0.0186 nA at ff_hot); unit tests of the law at each corner's temperature and
       at the range's ends.
     - now
   * - 42
     - The mode's duty range, 30 to 70%, rested on a DC sweep at tt outside the benches, and a wake with
       a skew beyond a quarter period paired the wrong edges.
     - moderate
     - The range stated from runs at its ends; the wake within half a period waits for the release
       window's repair (row 39).
     - ``offset_rising`` with REF at 20% and 80% duty at tt, ss_cold and ff_hot: 15.0 to 77.7 ps.
       ``make rising-duty`` (commit ed4e7fb): ``release_rising`` met at both duties, 0.17 to 0.73 ns;
       the ``powerup`` relation runs of the mode fail their check at both (row 39), so the range stays
       30 to 70%. The wide-skew wake is not run on the present circuit.
     - partly
   * - 43
     - The offset figures read as each trimmed part's, though of nominal devices; a trim load on the
       wake wait's last clock moves TRIM as ``hold`` falls.
     - moderate
     - The datasheet and README state both; load in standby.
     - None in the benches; both in ``signoff/pending``.
     - open
