sissyncpump datasheet
=====================

sissyncpump is a trimmed phase-frequency detector and charge pump for the frequency-sync loop of a
power-management chip on SKY130 (sky130A). You feed it the chip's external SYNC clock on REF and the
divided switching clock on FB. On every rising and every falling edge it compares the two and pumps a
charge of 50 uA times their skew into your loop filter, positive into OUT when REF leads. With EDGE
high it compares rising edges only, for a SYNC clock or an FB off 50% duty. The phase
detector is built from two double-edge-triggered TSPC flip-flops with LECTOR transistors in their output
stages, on a rail that drops by a diode in standby. The pump is a cascoded current-steering pair with
a follower that holds the idle branch at the output voltage. A 5-bit DAC trims the DN source to the UP
source; after one trim at test the two match over the output range to 0.51% at worst (ff_hot, in the
results below, from the CI run of commit 72209ff).

.. image:: cp_layout.png
   :width: 60%

The charge pump ``cp`` with its DAC and gate filters, 209.9 x 136.3 um, drawn by ``layout/cp.tcl``
(commit 7940da1) and rendered by ``make layout-png``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - REF (SYNC) and FB frequency
     - 1 to 4 MHz; 50% duty with both edges compared, 30 to 70% in the rising-edge mode (45% is
       characterised below)
   * - IREF
     - 10 uA, sunk by the macro
   * - Pump current Icp
     - 50 uA each way
   * - Output range
     - 0.7 V to VDD - 0.45 V
   * - Loop filter used for every figure
     - 5 kOhm (res_high_po) in series with 500 pF, 50 pF across (cap_mim_m3_1)
   * - Control clock
     - 20 MHz

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - REF
     - input
     - SYNC clock
   * - FB
     - input
     - divided switching clock
   * - ACTIVE
     - input
     - 1 connects the flip-flop rail VDDF to VDD. 0 leaves VDDF a diode drop below VDD
   * - HOLD
     - input
     - 1 holds both flip-flops reset. Its fall is passed on only between complete edge pairs
   * - EDGE
     - input
     - static mode: 0 compares rising and falling edges, 1 rising edges only. Change it only while
       HOLD is high, not on HOLD's fall
   * - TRIM0 to TRIM4
     - input
     - static DN trim code, binary, TRIM0 is the LSB, 16 is nominal
   * - TEST_UP, TEST_DN
     - input
     - static test steering of the UP or DN source into OUT
   * - IREF
     - input
     - 10 uA reference current
   * - OUT
     - output
     - pump output into the loop filter

Drive every digital input from a standard cell of the chip's core (the benches use
sky130_fd_sc_hd__buf_2 with 100 ps edges).

The pins ACTIVE, HOLD, EDGE, TRIM0 to TRIM4, TEST_UP and TEST_DN come from the control logic
``syncpump_ctrl`` (``rtl/syncpump_ctrl.sv``), which you place in the chip's digital core.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the chip's 20 MHz clock
   * - rst_n
     - input
     - reset, asserted low at any time, released on a clock edge
   * - en
     - input
     - 1 wakes the macro, 0 puts it in standby; asynchronous, passes a two-flop synchroniser
   * - test_mode[1:0]
     - input
     - bit 0 steers UP into OUT, bit 1 steers DN; asynchronous, passes the synchronisers and the
       agreement stage
   * - edge_mode
     - input
     - 1 selects the rising-edge mode; asynchronous, passes the synchronisers and the agreement stage
   * - trim_in[4:0], trim_load
     - input
     - the trim register takes trim_in on a clock edge with trim_load high, and loads it while hold
       is high
   * - active, hold, trim[4:0], test_up, test_dn, edge_rising
     - output
     - to ACTIVE, HOLD, TRIM0 to TRIM4, TEST_UP, TEST_DN and EDGE

Modes and sequencing
--------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - active
     - hold
     - test_up, test_dn
     - Pump
   * - Standby, the reset state
     - 0
     - 1
     - 0, 0
     - both sources steered to the idle branch, OUT holds its voltage
   * - Active
     - 1
     - 0
     - 0, 0
     - the phase detector steers UP and DN
   * - UP-only test
     - 0
     - 1
     - 1, 0
     - UP source into OUT, DN into the idle branch
   * - DN-only test
     - 0
     - 1
     - 0, 1
     - DN source into OUT, UP into the idle branch
   * - Both test
     - 0
     - 1
     - 1, 1
     - both sources into OUT
   * - Rising-edge mode
     - EDGE = 1 in any of the above
     -
     -
     - one comparison a period, on the rising edges of REF and FB

After reset the logic is in standby with trim code 16, no test steering and both edges compared.
When the synchronised
``en`` rises, ``active`` rises one clock later and ``hold`` falls four clocks (200 ns) after that, once
VDDF has recovered. When ``en`` falls, ``hold`` rises on the next clock and ``active`` falls one clock
later. A sleep during the four-clock wait ends the wake, and the count starts again at the next wake.
A test request takes the macro to standby first, and the steering follows one clock after ``active``
has fallen. The ``test_mode`` and ``edge_mode`` bits pass two-flop synchronisers and then an agreement
stage, which takes a new mode only once two successive synchronised samples are equal. Bits that
change together but pass their synchronisers a clock apart therefore never show a third mode, and a
change from 01 to 10 goes straight from one steering to the other. The stage adds one clock, so a wake
that follows the end of a test mode comes one clock later than a wake from plain standby. The edge
mode is loaded while ``hold`` is high, in standby and in the four-clock wait, when the detector is
still held and its dividers cleared, but never on the clock at which ``hold`` falls. So
``edge_mode`` strapped with ``en``, written with it, or written before the second rising clock edge
after ``en`` rises (before the third in a wake from plain standby) is the mode of that wake; a later
request waits for the next standby, and EDGE never moves while the detector runs. A trim load while
``hold`` is low waits, and the code is loaded on the next clock with ``hold`` high. A load on the last
clock of the wake wait moves TRIM on the edge at which ``hold`` falls, so load the code in standby,
before ``en`` rises.

A double-edge detector pairs any REF edge with any FB edge, so the macro must leave standby between two
complete edge pairs. The release latch in ``pfd`` passes HOLD's fall only while no edge is in flight
and REF and FB stand in the relation (equal or opposite levels) that has prevailed over the last
microsecond, filtered from REF XNOR FB while the clocks run. The flip-flops are clocked from copies of
REF and FB delayed by about 2 ns, so a fall just before an edge still frees them in time. After
power-up the filter needs up to 2.5 us of running clocks before the latch can open (row
``relation_settle``, ``powerup`` bench: 0.91 to 1.80 us at 1 MHz in both modes, the worst start being
antiphase clocks after the filter rested on the other rail). Until then there is no lock to keep.
Raise ``en`` only after REF and FB have run for 2.5 us. Before that the window can open on the
relation that the filter kept from standby: with the clocks stopped at unequal levels and REF leading
by 50 ns at 1 MHz it first opens 0.456 us after the clocks start at ss_cold, inside an edge pair
(design review row 39, a run of the schematic detector outside the benches), and in the rising-edge mode with REF at 20% or 80% duty it opens while REF and FB
stand at unequal levels (``make rising-duty``, ``powerup`` at tt, ss_cold and ff_hot, commit ed4e7fb,
schematic detector),
which with the rising edges together lies between two rising pairs, though no run has measured the
first comparison after such an opening.
Neither the logic nor the detector enforces this wait yet.

.. image:: plot_wake.png
   :width: 80%

Standby, wake and the first comparisons of the ``function`` bench at tt (CI run of commit cfff8dc,
extracted ``cp``), with the logic co-simulated:
HOLD at the macro pin, REF and FB at 2 MHz with REF leading by 50 ns, the current into the loop filter,
and OUT.

Trim procedure
--------------

Trim once per part at test, at 27 C and 1.8 V, and hold the code at every supply and temperature.

1. Power the macro with IREF running and wait 0.6 ms. Both source gates are filtered (2 MOhm, 20 pF),
   so after a 10 us VDD ramp the sources need 0.35 ms (ff_hot) to 0.51 ms (ss_cold) to settle within
   0.2% (row ``gate_settle``, ``powerup`` bench, in the results below). IREF must come from a source
   that cannot rise above VDD, such as a mirror on the same supply: while VDD ramps the DN cascode is
   still off, and an ideal current source would drive the IREF pin far above VDD and overcharge the DN
   gate filter.
2. Force OUT to 0.9 V (mid-rail) and keep the code at 16.
3. Select the UP-only test and read the current out of OUT (positive), then the DN-only test (negative).
4. Pass both readings to ``sissyncpump.trim.trim_code(up, dn)``. It returns the code, the exact
   fractional code and a saturation flag.
5. Load the code through ``trim_in`` and ``trim_load``. Each DAC slice has its own cascode and is
   steered at the cascode's drain, to the DN source or to VDD, so no unit drain moves when the code
   changes and a load settles fast. The settling figure is in the results below (``trim_settle``, the
   worst of the steps 15 to 16, 0 to 31 and 31 to 0).

The procedure refuses a missing or non-numeric reading, one of the wrong sign, one outside Icp +-20%,
and readings that need a code more than half a step outside 0 to 31. It flags codes 0 and 31 as
saturated. A code step is 0.25 uA, 0.5% of Icp, and the span is -8% to +7.5%.

On the readings that the ``trim`` bench logged at tt and ss_cold in the CI run of commit 24dbeb4, the
procedure returns the codes that the bench used, 16 and 17 (``tests/test_trim.py``).

Results
-------

Every figure below comes from one ``signoff run`` of each configuration in ``signoff/`` inside the CI
run of commit 72209ff on 2026-12-24 (``.ci/run`` in a clean clone, 65 min 3 s of wall time on 8
cores), at the tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff,
1.98 V, 125 C, passives low) corners. Both configurations ended in SIGNOFF PASS. Extracted means that
``cp`` is the netlist that Magic extracted from its layout, with capacitance only, while the phase
detector, ``bias`` and ``ota`` are schematics. Each value is the worst over the corners and samples
that the row covers.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 16

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - Charge of every comparison over an ideal detector's, typical
     - 0.9 to 1.1
     - 0.987 to 1.008
     - tt
     - extracted
   * - The same at every corner
     - 0.5 to 1.5
     - 0.981 to 1.018
     - all
     - extracted
   * - UP/DN mismatch after trim, 0.7 V to VDD - 0.45 V
     - at most 3%
     - 0.51%
     - ff_hot
     - extracted
   * - UP/DN mismatch at code 16 (reported)
     - none
     - 0.73%
     - ff_hot
     - extracted
   * - Mismatch after trim, 30 mismatch samples
     - at most 3%
     - 0.40%
     - tt, sample 12
     - extracted
   * - Charge change at +-50 ps over Icp x 50 ps
     - 0.5 to 1.5
     - 1.04 to 1.17
     - ss_cold
     - extracted
   * - INL over +-200 ns at 2 MHz, of Icp x 200 ns
     - at most 1%
     - 0.14%
     - tt
     - extracted
   * - Static phase offset after trim, 2 MHz, nominal devices
     - at most 150 ps
     - 33.5 ps
     - ss_cold
     - extracted
   * - Output leakage in standby
     - at most 10 nA
     - 0.019 nA
     - ff_hot
     - extracted
   * - Power at 4 MHz, IREF included
     - at most 0.55 mW
     - 0.311 mW
     - tt
     - extracted
   * - Follower phase margin, idle and steering
     - at least 60 deg
     - 83.6 deg
     - ff_hot
     - extracted
   * - Output current noise at 100 kHz, .noise estimate
     - at most 8 pA/rtHz (stretch)
     - 7.68 pA/rtHz
     - tt
     - extracted
   * - Model phase-to-charge gain against the transistors
     - at most 3%
     - 0.91 to 1.12%
     - ss_cold
     - model and extracted
   * - Control logic bench, failed checks
     - 0
     - 0
     - one
     - RTL, Verilator
   * - Control logic outputs unknown after reset
     - 0
     - 0
     - one
     - RTL, Icarus
   * - Worst setup slack of the routed logic
     - at least 0 ns
     - 4.32 ns
     - slow Liberty
     - routed netlist
   * - Worst hold slack of the routed logic
     - at least 0 ns
     - 0.155 ns
     - fast Liberty
     - routed netlist
   * - Routing and antenna violations of the routed logic
     - 0
     - 0
     - one
     - routed layout

The offset figures are of nominal devices. The trim sets the current match and not the delays of the
UP and DN paths, so device mismatch adds an offset that the trim leaves, and at 1.62 V and -40 C it
exceeds 150 ps in some mismatch samples (a schematic-level run of the whole macro with the kit's
mismatch models, made outside the project's benches; no bench here samples the offset).

The project's own rows, all on the extracted ``cp``:

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 12

   * - Figure
     - Limit
     - Value
     - Corner
   * - Widest UP or DN pulse at zero skew, 1 MHz, 5 us
     - at most 5 ns
     - 1.49 ns
     - ss_cold
   * - The same in the rising-edge mode
     - at most 5 ns
     - 1.21 ns
     - ss_cold
   * - UP and DN overlap at a zero-skew comparison
     - 0.7 to 1.5 ns
     - 0.80 to 1.06 ns
     - all
   * - The model's overlap t_ov, from its own transient (``model_timing``)
     - 0.7 to 1.5 ns
     - 0.80 to 1.06 ns
     - all
   * - First comparison after wake against the ideal
     - at most 2 ns
     - 0.37 ns
     - ss_cold
   * - The same in the rising-edge mode, HOLD's fall swept across rising pairs
     - at most 2 ns
     - 0.66 ns
     - ss_cold
   * - Static phase offset after trim in the rising-edge mode, SYNC at 45% duty, worse divider phase
     - at most 150 ps
     - 76.8 ps
     - ss_cold
   * - Skew gain of a rising comparison at +-50 ps in the rising-edge mode
     - 0.5 to 1.5
     - 1.03 to 1.17
     - ss_cold
   * - Idle branch against OUT, both sources on it
     - at most 20 mV
     - 14.6 mV
     - ff_hot
   * - Idle branch against OUT while steering (stretch, unmet)
     - at most 20 mV
     - 112 mV
     - ff_hot
   * - Mismatch after trim at the offset bench's OUT (stretch)
     - at most 1%
     - 0.40%
     - ff_hot
   * - DN-leading against UP-leading mean charge ratio
     - at most 1%
     - 0.016%
     - tt
   * - DN current within 0.1% after trim steps 15 to 16, 0 to 31 and 31 to 0 (the worst)
     - at most 1 us
     - 18.4 ns
     - ff_hot
   * - Source current within 0.2% after a 10 us VDD ramp, clocks stopped
     - at most 600 us
     - 511 us
     - ss_cold
   * - 1 MHz clocks until the release window first opens, both modes
     - at most 2.5 us
     - 1.80 us
     - ss_cold

``make skew-chgtol`` ran ``skew`` at tt once more with chgtol at 1e-17 in place of 1e-16, at commit
41dedef on 2026-12-23, and each comparison's charge moved by 0.007 fC at most, so the 2.5 fC of a 50 ps
step is resolved.

Noise is an estimate from a .noise run with both test steerings on, because ngspice has no periodic
noise analysis and its devices are silent in transient. The idle branch sits up to 112 mV from OUT (``ota_loop``, ff_hot)
while it carries a whole source, since a 75 uA five-transistor follower must split its tail 62.5 to
12.5 uA to deliver 50 uA. Each move of that branch shares a few femtocoulombs with OUT, which the offset
figure above includes.

The planted faults are caught in the same run: a standard-Vt mirror in the follower moves the idle
error to 207 mV, a reset-delay gate drawn ten times too long widens the model's overlap to 4.3 to 4.9
ns, the FB divider of the rising-edge mode clocked from a tap of the other sense widens the mode's
zero-skew pulse to 501 ns, ``hold`` released three clocks after ``active`` gives 27,297 failed checks in
the logic bench, and one DN base unit wired as a dummy fails LVS of ``cp``.

.. image:: plot_currents.png
   :width: 100%

UP-only and DN-only current against OUT at code 16 (dotted) and at the trimmed code (solid), at the
three corners (``trim`` bench, CI run of commit cfff8dc, extracted ``cp``). The trimmed codes are 15
at tt, 16 at ss_cold and 14 at ff_hot.

.. image:: plot_samples.png
   :width: 90%

Worst mismatch over the output range of the 30 mismatch samples at tt, at code 16 and after trim
(``trim`` bench, CI run of commit cfff8dc, extracted ``cp``).

.. image:: plot_charge_skew.png
   :width: 100%

Charge of one rising comparison against skew at 2 MHz, each point from the range centre (``inl``
bench at tt, code 16, CI run of commit cfff8dc, extracted ``cp``), with the model's line over half a
period either way. The right-hand plot gives each point's distance from the best-fit line.

Duty and the rising-edge mode
-----------------------------

With both edges compared (EDGE low), a locked loop cancels the rising and falling comparisons of each
period. If REF has duty D and FB 50%, the two comparisons differ by (0.5 - D) T, so the loop settles
where the pair figure, -(Q_rise + Q_fall)/(2 Icp), is zero and each comparison is left at -(0.5 - D) T/2
and +(0.5 - D) T/2. The loop filter then gets -Icp abs(0.5 - D) T/2 and +Icp abs(0.5 - D) T/2 every
period, a ripple on OUT at the reference frequency. Between the two opposite steps C2 shares its charge
with C1 through R1 (time constant R1 C1 C2/(C1 + C2), 227 ns), so the ripple exceeds one comparison's
step, Icp abs(0.5 - D) T/(2 C2). The model's ``duty_ripple`` solves the filter's periodic steady state
for these two pulses. With the filter above and REF at 45% duty it gives the ripple below (model,
``make model-ripple`` at commit 77a9d39, which needs no simulation). The model's unit tests check it
against a transient of the filter.

.. list-table::
   :header-rows: 1

   * - REF
     - One comparison's step
     - Ripple, peak to peak
   * - 1 MHz
     - 25.0 mV
     - 41.0 mV
   * - 2 MHz
     - 12.5 mV
     - 17.7 mV
   * - 4 MHz
     - 6.25 mV
     - 7.7 mV

The double-edge mode therefore needs REF and FB at 50% duty, so that each comparison's shift, abs(0.5 - D) T/2, stays under
the 150 ps offset limit: duty within 50 +- 0.03% at 1 MHz and 50 +- 0.12% at 4 MHz, as a
divide-by-two flip-flop gives.

``make offset-duty`` ran the ``offset`` bench at tt with REF at 45% duty and EDGE low, on the extracted
``cp`` at commit cfff8dc on 2026-12-24: Q_rise +1.68 fC and Q_fall +1246.8 fC, a pair figure of
-12.49 ns against -(0.5 - 0.45) x 250 ns = -12.5 ns. The model gives -12.47 ns (``make model-duty``,
below). The 150 ps offset limit applies at 50% duty.

Select the rising-edge mode (EDGE high, ``edge_mode`` 1 at the logic) for a SYNC clock whose duty is
not held at 50%, or for an FB from an odd divider. Each input is then halved in ``pfd`` behind the
release latch's taps, so the flip-flops see one comparison a period, on the rising edges, and the duty
of either input no longer enters the charge. The phase-to-charge gain per period halves, from
2 Icp t_skew to Icp t_skew. To keep the loop's bandwidth and phase margin, double R1 and halve C1 and
C2 (10 kOhm, 250 pF and 25 pF in place of 5 kOhm, 500 pF and 50 pF). The crossover scales with the
detector's gain per period times R1, so it stays where it was, and the zero and the high-frequency
pole stay at 1/(R1 C1) and 1/(R1 C2). The OUT step of one comparison, Icp t_skew / C2, then doubles.
The dividers are cleared while the release latch holds the flip-flops and start together when it
opens, so the first rising pair after a wake is compared whole.

The mode's limit on duty comes from the relation filter, which must still see REF and FB at the same
level for most of each period (REF XNOR FB, filtered). In a DC sweep of the Schmitt trigger at tt and
1.8 V (a run of the schematic outside the benches) the filter calls the relation equal above 48% of the period and opposite below 36%. With the
rising edges locked together, REF and FB are equal for 1 - abs(D_REF - D_FB) of each period, so the
mode's duties must differ by less than about 50 percentage points. The mode is characterised at 45%
duty (below); keep both duties within 30 to 70%, which leaves the filter's thresholds a margin that the
benches have not been run at the ends of.

These are the mode's figures in the CI run of commit 72209ff on 2026-12-24, with ``cp`` extracted. The
offset is abs(Q_rise)/Icp of the worst of four rising comparisons, two with the dividers in phase and
two after an extra FB pulse has put them in antiphase, with REF at 45% duty; the skew gain is the
lowest and highest of four points, each pairing windows on the same divider phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, worse phase (in phase)
     - Q_rise in phase, in antiphase
     - Overlap
     - Skew gain at +-50 ps
     - First comparison after wake
     - Widest pulse at zero skew, 1 MHz
   * - tt
     - 15.1 ps (12.2 ps)
     - +0.610, +0.606; +0.755, +0.354 fC
     - 0.87 ns
     - 1.033 to 1.132
     - 0.49 ns
     - 1.05 ns
   * - ss_cold
     - 76.8 ps (36.0 ps)
     - +1.802, +1.775; -0.392, +3.840 fC
     - 1.07 ns
     - 1.081 to 1.173
     - 0.66 ns
     - 1.21 ns
   * - ff_hot
     - 32.5 ps (20.7 ps)
     - +1.036, +1.037; +1.627, +0.415 fC
     - 0.81 ns
     - 1.036 to 1.096
     - 0.17 ns
     - 0.71 ns

In antiphase each flip-flop is clocked by the other edge of its halved clock, and the two comparisons
of a divider cycle split by up to 4.2 fC at ss_cold, so the worse phase sets the row.

The mode's comparison carries the same charge as a rising comparison with both edges compared (+0.611
fC at tt in ``offset``), so its offset is that comparison's alone where the double-edge pair figure
averages it with the falling one. A wake with a skew beyond a quarter period is not covered: the
opposite relation then prevails, and the first comparison can pair the wrong edges (-300 ns in place
of +200 ns at 2 MHz in one run of the ``release`` deck at tt on the schematic detector). Wake the
macro near lock in this mode.

The dividers are static toggle flip-flops on two local clock phases that are never on together, so
neither latch can be written back while the other switches (the first dividers missed toggles at
125 C, design notes). On the present dividers ``pfd_hold_rising`` is met at the three corners and at
all sixteen crossing corners (0.71 to 1.32 ns, schematic detector, commit 610fc5b), and under 30
mismatch samples at ss, 1.98 V, 125 C (``make mismatch-hot``, 0.86 to 1.50 ns). With REF at 20% and at 80% duty, outside
CI, ``offset_rising`` gives 15.0 to 76.5 ps and 15.4 to 77.7 ps over tt, ss_cold and ff_hot (extracted
``cp``, commit 610fc5b). With REF at 20% and at 80% duty
``release_rising`` is met at tt, ss_cold and ff_hot (0.17 to 0.73 ns and 0.17 to 0.62 ns, ``make
rising-duty`` at commit ed4e7fb, schematic detector), so near lock the mode wakes whole over that range. The ``powerup``
relation runs at those duties fail their own check, as told under Modes and sequencing, so the duty range of
30 to 70% above still rests on the relation filter's DC sweep and has no run at its ends. At the
sixteen crossing corners ``release_rising`` is met at fifteen (0.13 to 0.51 ns, schematic detector, commit 0cb3296) and reads 290.0 ns at
sf, 1.62 V, 125 C, where a HOLD fall exactly at a REF rise leaves the release latch half-way for
about 4 ns (design notes). There ``offset_rising`` reads 15.7 to 110.9 ps (worst at fs, 1.62 V,
-40 C) and ``skew_rising`` 0.911 to 1.212, all within their limits (``signoff sim
benches/crossings.toml``, commit 0cb3296, extracted ``cp``); ``signoff/pending`` lists what is open.

Loop filter
-----------

Every figure was measured with the pump driving R1 = 5 kOhm in series with C1 = 500 pF, and C2 = 50 pF
across them, from OUT at the range centre (the ``function`` bench lets OUT move over 0.88 to 1.28 V
over the three corners, CI run of commit cfff8dc). The pump's own figures (mismatch over the output
range, offset, skew gain, linearity) do not depend on the filter as long as OUT stays inside the output
range and a comparison moves OUT by no more than the benches did: up to Icp t / C2 = 0.2 V for the 200
ns comparisons of ``inl``, and about 1 mV over the 1 ns overlap of a zero-skew comparison. A filter
with C2 of 50 pF or more and R1 of 5 kOhm or less keeps both.

The rising-edge mode's scaled filter (10 kOhm, 250 pF, 25 pF) doubles the step of a comparison. The
mode's rows that load the filter (``offset_rising`` and ``skew_rising``) were run on it with ``make
rising-filter`` at commit 8f4ced1 on 2026-12-24, with ``cp`` extracted and the schematic ``pfd``.
They agree with the mode's figures on the bench filter, because a comparison near zero skew moves OUT
by well under a millivolt on either filter. Comparisons as long as those of ``inl`` move OUT by 0.4 V
on C2 = 25 pF and have not been run on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (Q_rise of the two comparisons)
     - Overlap
     - Skew gain at +-50 ps
   * - tt
     - 12.2 ps (+0.608, +0.603 fC)
     - 0.86 ns
     - 1.032 to 1.135
   * - ss_cold
     - 36.0 ps (+1.801, +1.774 fC)
     - 1.06 ns
     - 1.079 to 1.174
   * - ff_hot
     - 20.7 ps (+1.033, +1.033 fC)
     - 0.80 ns
     - 1.034 to 1.095

Model
-----

``sissyncpump.model`` gives the charge of a comparison at skew s (positive where REF leads) and output
voltage V, for the rising and the falling comparison apart:

    Q(s, V) = I_UP(V) (max(s, 0) + t_ov + d_UP) - I_DN(V) (max(-s, 0) + t_ov + d_DN) + Q_sh(s) + Q_inj(V)

I_UP and I_DN are the source currents against OUT, t_ov is the overlap of UP and DN at zero skew, d_UP
and d_DN are the widths of each pulse beyond the overlap, and Q_inj is the charge of a zero-skew
comparison that the pulses don't explain (switch charge, feedthrough and the idle branch's moves).
Q_sh is the charge that the steering switches' edges leave in OUT once UP and DN no longer switch
together: zero at zero skew, it grows over about the width of the switch edges and then holds, and the
model interpolates it linearly between the sharing points at 40, 80, 160 and 400 ps and 2 ns either
way. The model also gives the standby leakage I_leak(V, T), which follows an Arrhenius law through two
points at 85 and 125 C at each of three levels. The law holds over that range. Below 85 C it gives the
junction diffusion current alone, under 0.3 pA, where the transistors' current is below what a
transient resolves, so the law's figure at 27 C and -40 C is not checked. The model also gives the
output current noise with both sources on,
S_i(f) = S_white + S_filtered / (1 + (f / f_c)^2) + K / f, where f_c is the gate filters' pole.

The ``model`` bench builds the model at each corner from block runs of the macro with OUT forced:
UP-only and DN-only sweeps over the output range at the trimmed code, the standby points (abstol and
gmin 1e-15), a zero-skew transient for t_ov, the pulse widths and Q_inj at three levels, transients at
the sharing points for Q_sh, and a .noise sweep from 1 kHz to 10 MHz that the noise terms are fitted
to. It then compares the model with the whole macro's charge into the loop filter at +-50 ps, +-1 ns,
+-20 ns and +-200 ns, rising and falling, each +-200 ns point a single comparison from the range
centre; none of these is a sharing point. Each point's gain is (Q(s) - Q(0)) / s, and the gain error
is the worst point. The ``model_timing`` bench runs the zero-skew transient for t_ov alone, and the
row on the model's t_ov reads it, so a fault in the PFD's timing is judged in about a minute a corner. The lock offset is the skew at which the model's rising and falling charges
cancel; it divides by the local gain near zero (1.04 Icp at tt and 1.08 Icp at ss_cold, the model's slope at its lock offset in runs of the ``model`` bench outside CI), where the ``offset`` bench's pair
figure divides by Icp. These are the model's parameters in the CI run of commit cfff8dc on 2026-12-24, beside the
``offset`` bench's figure at the same corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed code
     - 15
     - 16
     - 14
   * - I_UP, I_DN at the range centre (1.025, 0.935, 1.115 V)
     - 49.92, 49.83 uA
     - 49.75, 49.78 uA
     - 50.01, 49.81 uA
   * - t_ov
     - 0.862 ns
     - 1.062 ns
     - 0.799 ns
   * - d_UP, d_DN
     - 26.6, 12.4 ps
     - 31.4, 5.1 ps
     - 25.1, 15.7 ps
   * - Q_inj at the centre, rising and falling
     - -0.18, -0.31 fC
     - +0.38, +0.26 fC
     - +0.40, +0.32 fC
   * - Q_sh at +50 ps, rising and falling
     - +0.30, +0.23 fC
     - +0.33, +0.37 fC
     - +0.22, +0.16 fC
   * - Q_sh at -50 ps, rising and falling
     - -0.06, -0.15 fC
     - -0.14, -0.29 fC
     - -0.08, -0.17 fC
   * - I_leak at the corner's temperature (largest over the range)
     - 0.018 nA
     - 0.018 nA
     - 0.018 nA
   * - Noise at 100 kHz, both sources on
     - 7.61 pA/rtHz
     - 7.31 pA/rtHz
     - 8.11 pA/rtHz
   * - ``gain_error_pct``, worst point
     - 0.95%
     - 1.02%
     - 1.07%
   * - Model's lock offset, ``lock_offset_ps``
     - -10.5 ps
     - -29.4 ps
     - -19.0 ps
   * - ``offset`` bench's pair figure, -(Q_rise + Q_fall)/(2 Icp)
     - -10.9 ps
     - -33.5 ps
     - -19.8 ps

The model's figures come from its block runs on the extracted ``cp`` with the schematic phase detector,
``bias`` and ``ota``; the transistor charges that check it and the ``offset`` figures come from the
whole macro in the same run. The lock offset and the pair figure agree in sign and within 0.4 to 4.2
ps. The model's leakage at ff_hot, 0.0180 nA, lies within 4% of the ``leak`` bench's 0.0187 nA.

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

These runs are too long for CI. ``make records`` first runs the ``model`` bench at tt and then the
model. The figures below come from ``make records`` at commit 41dedef on 2026-12-23 (before the pump
was redrawn, and with the earlier model, which held no Q_sh; not run again since), with ``cp``
extracted.

``make model-inl`` steps the loop filter through each comparison, so OUT moves as the pump drives it,
from the range centre, over skews that fill half a period either way (short of the next edge by 5 ns).

.. list-table::
   :header-rows: 1

   * - Reference
     - Skews
     - INL, of Icp times the largest skew
     - Gain
     - OUT reached
   * - 1 MHz
     - +-495 ns
     - 0.055%
     - 49.95 uA
     - 0.80 to 1.25 V
   * - 2 MHz
     - +-245 ns
     - 0.059%
     - 49.96 uA
     - 0.87 to 1.18 V
   * - 4 MHz
     - +-120 ns
     - 0.041%
     - 49.96 uA
     - 0.93 to 1.12 V

The model's INL holds only the output-voltage dependence of the sources. The ``inl`` bench on the
transistors reads 0.16% over +-200 ns (CI run of commit cfff8dc), and the difference comes from the comparisons' own transients.

``make model-duty`` gives the pair figure against REF duty at 2 MHz. It is -(0.5 - duty) x 250 ns to
within 0.06 ns over 40 to 60%: -24.95 ns at 40%, -12.47 ns at 45%, +0.013 ns at 50%, +12.51 ns at 55%
and +25.01 ns at 60%.

``make model-yield`` draws 300 samples for the trim yield at tt. The spreads come from the 30
transistor samples of the ``trim`` bench in the CI run of commit 24dbeb4, kept with that name in
``doc/records/trim_samples_tt.csv``. The UP and DN readings at code 16 are drawn from their mean and
covariance in those samples (UP over DN -0.08% mean, 1.11% sigma). Each draw is trimmed by the tester's
procedure, and the model's curves at tt add the change of mismatch over the range. What the model misses
on the transistor samples (their worst mismatch less the model's, +0.007% mean, 0.032% sigma) is drawn
too. All 300 samples trim to within 3%, the worst to 0.41%, and the procedure refuses none.

Crossing corners
----------------

``benches/crossings.toml`` holds sixteen corners that cross the specification's ranges. The offset
and the skew gain were run at all of them and at the three main corners on the present layout, with
``cp`` extracted (commit 7940da1 or its layout at commit 4c93741, ``signoff sim benches/crossings.toml
offset`` and ``skew`` with ``--samples 0``, on 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Pair offset
     - Overlap
     - Skew gain
   * - tt
     - tt, 1.8 V, 27 C
     - -10.9 ps
     - 0.86 ns
     - 1.032 to 1.120
   * - ss_cold
     - ss, 1.62 V, -40 C, passives high
     - -33.6 ps
     - 1.05 ns
     - 1.100 to 1.167
   * - ff_hot
     - ff, 1.98 V, 125 C, passives low
     - -19.7 ps
     - 0.80 ns
     - 1.034 to 1.079
   * - ss_cold_highvdd
     - ss, 1.98 V, -40 C, passives high
     - +4.1 ps
     - 0.84 ns
     - 1.028 to 1.088
   * - ff_hot_lowvdd
     - ff, 1.62 V, 125 C, passives low
     - -18.0 ps
     - 0.89 ns
     - 1.035 to 1.109
   * - ss_hot_highvdd
     - ss, 1.98 V, 125 C
     - -2.9 ps
     - 0.89 ns
     - 1.016 to 1.065
   * - ff_cold_lowvdd
     - ff, 1.62 V, -40 C
     - -34.3 ps
     - 0.89 ns
     - 1.074 to 1.193
   * - sf_27
     - sf, 1.8 V, 27 C
     - +5.1 ps
     - 0.96 ns
     - 0.992 to 1.027
   * - fs_27
     - fs, 1.8 V, 27 C
     - -15.8 ps
     - 0.89 ns
     - 1.058 to 1.151
   * - sf_cold_lowvdd
     - sf, 1.62 V, -40 C
     - -5.6 ps
     - 1.28 ns
     - 0.921 to 0.976
   * - sf_cold_highvdd
     - sf, 1.98 V, -40 C
     - +11.5 ps
     - 0.86 ns
     - 0.995 to 1.060
   * - sf_hot_lowvdd
     - sf, 1.62 V, 125 C
     - +0.0 ps
     - 1.07 ns
     - 0.994 to 1.028
   * - sf_hot_highvdd
     - sf, 1.98 V, 125 C
     - -0.9 ps
     - 0.95 ns
     - 1.014 to 1.054
   * - fs_cold_lowvdd
     - fs, 1.62 V, -40 C
     - -69.7 ps
     - 1.38 ns
     - 1.062 to 1.118
   * - fs_cold_highvdd
     - fs, 1.98 V, -40 C
     - -18.7 ps
     - 0.79 ns
     - 1.069 to 1.185
   * - fs_hot_lowvdd
     - fs, 1.62 V, 125 C
     - -4.2 ps
     - 1.00 ns
     - 1.037 to 1.089
   * - fs_hot_highvdd
     - fs, 1.98 V, 125 C
     - -12.7 ps
     - 0.85 ns
     - 1.065 to 1.119
   * - ss_cold_lowrc
     - ss, 1.62 V, -40 C, passives low
     - -36.1 ps
     - 0.95 ns
     - 1.086 to 1.137
   * - ff_hot_highrc
     - ff, 1.98 V, 125 C, passives high
     - -20.4 ps
     - 0.97 ns
     - 1.035 to 1.088

The pair offset is -(Q_rise + Q_fall)/(2 Icp) after the tester's trim, and the skew gain is the
charge change at +-50 ps over Icp x 50 ps at code 16, the lowest and the highest of its four points
(rising and falling, either way). With nominal devices the offset stays
within its 150 ps limit at every corner; it reaches 30 ps or more only at 1.62 V and -40 C, where the
steering switches' edges are slowest (the design notes give the cause and three attempts to remove
it).

The other benches of ``make crossings`` ran at eight of these corners in a clean clone of commit
dac6bfc on 2026-12-23, before the pump was redrawn, with ``cp`` extracted; they were not run on the
present layout or at the eight skewed extremes. Every row of the specification and of the project was
met at every crossing then, and the stretch row on the idle branch missed at each, 74 to 112 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed mismatch
     - Trim settling
     - Leakage
     - Phase offset
     - Overlap
     - Charge ratio
   * - ss, 1.98 V, -40 C, passives high
     - 0.32%
     - 6.2 ns
     - 0.0009 nA
     - 1.7 ps
     - 0.84 ns
     - 0.986 to 1.010
   * - ff, 1.62 V, 125 C, passives low
     - 0.13%
     - 2.4 ns
     - 0.018 nA
     - 6.0 ps
     - 0.90 ns
     - 0.986 to 1.008
   * - ss, 1.98 V, 125 C
     - 0.11%
     - 9.1 ns
     - 0.018 nA
     - 33.0 ps
     - 0.89 ns
     - 0.983 to 1.004
   * - ff, 1.62 V, -40 C
     - 0.49%
     - 1.8 ns
     - 0.0006 nA
     - 61.9 ps
     - 0.89 ns
     - 0.983 to 1.014
   * - sf, 1.8 V, 27 C
     - 0.15%
     - 3.8 ns
     - 0.0007 nA
     - 4.0 ps
     - 0.96 ns
     - 0.983 to 1.012
   * - fs, 1.8 V, 27 C
     - 0.28%
     - 6.9 ns
     - 0.0007 nA
     - 13.1 ps
     - 0.89 ns
     - 0.986 to 1.008
   * - ss, 1.62 V, -40 C, passives low
     - 0.46%
     - 6.0 ns
     - 0.0006 nA
     - 66.2 ps
     - 0.94 ns
     - 0.982 to 1.021
   * - ff, 1.98 V, 125 C, passives high
     - 0.15%
     - 7.7 ns
     - 0.018 nA
     - 8.9 ps
     - 0.97 ns
     - 0.989 to 1.006

The design notes give the phase margin, the idle-branch error and the release error at each crossing.

Plots
-----

``doc/plots.py`` draws the plots above from a sign-off run's folder, and ``make layout-png`` renders
the layout. The plots in this folder were drawn from the CI run of commit cfff8dc with
``python3 doc/plots.py build/signoff/sissyncpump "..."`` (it needs matplotlib, ``pip install -e ".[plot]"``).
