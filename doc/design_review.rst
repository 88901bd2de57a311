Design review
=============

The findings below come from a review of the plan before design work, and each was fixed in the plan.
Rows 12 to 17 come from a second review, of the plan's sections on drawing, the model, the logic and the
datasheet, held against the first transistor-level circuit. Rows 18 and 19 were added by a reading of the
plan and the specification while the first circuit was built. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. The last column says whether that test runs now.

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
