Design notes
============

Each note gives a failure met while the circuit and the layout were built, its cause and its fix.
Figures are from simulations in ngspice 45 on the sky130A models, at the corner named. Notes of the
first transistor-level circuit come from schematic decks that each block was designed with, not from the
project's benches, unless a bench is named. Notes on the trim DAC, the benches and the layout name the
bench and say whether ``cp`` was a schematic or extracted. The figures that the benches give now are in
the README.

Phase detector and flip-flops
-----------------------------

Overlap of 2 to 2.9 ns at ss_cold
   The LECTOR pair was standard-Vt, and a high Q stalled at VDDF - 0.78 V, so the reset NAND saw UP
   and DN late. The leakage-control pair is now low-Vt, with the pFET at L 0.35 um.

Overlap spread of 1.06 ns (ff_hot) to 2.0 ns (ss_cold)
   The reset delay used a poly resistor into a MIM capacitor, and both passives sit at their high corner
   at ss_cold while the NAND reading the slow RC edge switched near threshold and the reset pMOS fought
   the set-node keeper. The MIM capacitor was replaced by a MOS gate capacitor, whose oxide corner
   partly cancels the resistor's, the reset NAND is low-Vt, and the set-node reset pMOS is larger. The
   overlap now spans 0.86 to 1.23 ns over the three corners.

Q left at VDDF in standby, with 49 uA of crossbar current in the VDD buffers
   The VDDF-domain n-wells were tied to VDD, so the reset pMOS had a reverse body bias and lost to the
   keeper. The n-wells of the VDDF domain are now on VDDF. The clock pass-gate pMOS stays on VDD,
   because CLK swings to full VDD.

Same fault at ss_cold with VDDF at 0.73 V
   The reset pMOS and the keeper nMOS were both subthreshold. A series nMOS on reset_b now lets the
   reset switch off the keeper's pull-down.

First comparison after an antiphase wake of +230 ns at ss_cold
   Strong Schmitt feedback (L 1) in the prevailing-relation detector put its thresholds near 0.9 and
   0.05 of VDD, and the filtered REF XNOR FB never fell below the lower one. Weak feedback (L 20) with
   pMOS inputs three times wider gives about 0.55 and 0.25 of VDD at tt.

VDDF drooping 220 mV on reset edges
   The AVLS switch (4 um) and 130 fF of decoupling were too small. An 8 um switch and 270 fF of gate
   capacitance hold VDDF above 1.68 V at tt.

Antiphase comparisons 0.2 ns (tt) to 0.45 ns (ss_cold) short, open
   The rising and falling paths through the delay lines differ by up to 0.23 ns at ss_cold. The error
   alternates in sign between the rising and falling comparison of each pair, so it cancels in the
   loop. It shows in the ``function`` bench as ratios of 0.985 and 1.007 on 20 ns antiphase
   comparisons at tt.

Schmitt feedback in a model bin that fails its own check at ss
   The relation filter's two feedback devices were single W 0.42 L 20 devices. At ss and -40 C the
   nfet falls in a BSIM4 bin whose parameters fail ngspice's check (Pclm = -0.0043 is not positive,
   nshort_model.41), which the kit's start-up file turns off, so no bench showed it. Each feedback
   device is now five W 0.42 L 4 units in series. ``make modcheck`` runs the deck of ``release`` at
   ss_cold once more under plain ngspice with the check on: the old netlist stops with 34 fatal
   checks, the new one passes with none and gives the same release error as the signed-off run
   (0.499 ns, schematic PFD, commit 5743ee0). ``release`` through signoff read 0.516 ns at ss_cold and
   0.188 ns at tt on the new netlist, and ``pfd_hold`` 1.58 ns at ss_cold.

Charge pump, trim DAC and bias
------------------------------

Sink cascode in triode at ss_cold
   A denser pMOS unit, tried for noise, raised the pMOS reference diode's Vsg to 1.32 V and pulled its
   gate line to 0.30 V, so the cascode of the sink feeding it had 0.07 V across it against a Vdsat of
   0.115 V. The pMOS unit is back at 0.625 uA per square (W 20, L 2.5 at 5 uA) and the nMOS stack
   drop is set to about 0.2 V at ss, which leaves about 60 mV of margin.

DAC step 12 to 18% short
   A W 1, L 16 unit against the W 3, L 6 array unit lost current to the narrow-width effect. L 14
   brings the step within -7% and +5% of 250 nA over the three corners.

Filter resistor noise dominating at 100 kHz
   With 1 MOhm and 10 pF on the source gates the output noise was 13 to 14.5 pA/rtHz, mostly from the
   filter resistors themselves. 2 MOhm and 20 pF on both gates gives 7.7 pA/rtHz. The source currents
   then need about 0.4 ms after power-up to settle within 0.2%.

DN switch gates crossing at 0.57 V at ss_cold
   Both nMOS switches were off for a moment and the DN common node dipped 0.38 V. nMOS switches need a
   gate near VDD at ss_cold, so the DN drivers now pull up hard (W 3 and W 6) and pull down slowly
   (L 0.35).

Bias branches 14 to 18% high
   A single W 7.5 sink fell in another model width bin than the W 3 array unit, so VTAIL carried
   11.4 uA and the follower's tail about 82 uA at tt. The sinks are now legs of array-geometry units,
   and the triode lengths of the cascode-bias stacks were trimmed again to restore the mirror Vds.

Kit model warning on the IREF link
   A res_generic_m1 link raised a warning that its tref is ignored. The link is now res_generic_po.

DN current 4% high through a whole run after a trim code change
   The DAC switched each slice in series with its units, so an idle slice's units sat in triode with no
   drain voltage. Turning a slice on moved their channel charge onto the filtered DN gate, and the
   40 us gate filter held the error. The ``trim_step`` bench (schematic ``cp``, code 15 to 16, OUT at
   mid-rail) read 44 to 49 us to settle within 0.1% at the three corners, and an error of 0.22 to
   0.27% still 1 us after the step. Each slice is now steered either to SUM or to a dump node, which a
   cascode on VBNC holds at SUM's level, so the units conduct at every code. The same bench now reads
   10 to 16 ns and 0.021 to 0.035%. A spike of about 2 ns from the switches' own charge remains on
   both designs (27 to 34% of the DN current at its peak).

DN current 0.22% off for 45 us after a full-scale trim step
   ``trim_step`` now also steps the code from 0 to 31 and from 31 to 0. With the slices steered to
   SUM or to a dump node, the extracted ``cp`` at tt settled within 0.1% in 7.9 ns from 15 to 16 but
   in 44.6 us from 0 to 31 and 45.2 us from 31 to 0, with 0.22% left 1 us after the step (commit
   5743ee0, dump cascode already widened to W 2 for the 31 dumped units of code 0). A probe of the same
   run showed the cause: the DN cascode carried the base and the selected slices, so SUM, the drain of
   every DN base and DAC unit, moved 9 mV with the code (0.240 V at code 0, 0.231 V at code 31). The
   units' gate-drain capacitance put that step on the filtered DN gate, which moved 0.225 mV and
   relaxed with the 40 us filter. The dump node also floated to 0.73 V at code 31, where no slice
   used it. Each slice now has its own cascode on VBNC, sized at the DN cascode's 2 uA per square,
   and its switches steer the cascode's drain to the DN cascode's drain or to VDD. Every unit drain
   then sits still at every code, and the DN cascode carries the base alone. On the schematic
   ``cp`` the three steps settle in 1.2 to 9.0 ns at tt and ss_cold with at most 0.016% left after
   1 us (commit 8e05d53). The switching spike into OUT grows to 1.0 to 2.6 times the DN current for
   about 1 ns, which only a trim load in a test mode puts into OUT.

Filter plates larger than the generator draws
   The 35 x 36 um filter plates would have been drawn as 30 x 30 um, because Magic's cap_mim_m3_1
   generator clamps its size, and LVS would have failed. Each gate now has eleven 30 x 30 um plates
   (20.05 pF). ``noise`` on the schematic at tt moved from 7.68 to 7.77 pA/rtHz.

Follower
--------

Idle DUM offset of 17 mV at tt and OUT = 0.7 V
   With L 0.5 in the pair and mirror, channel-length modulation made the output branch carry 38.4 uA
   against 31.1 uA in the diode branch. L 1 at the same W/L gives 8.4 mV. L 2 was tried and gave
   12.4 and 10.7 mV at ff_hot with phase margins of 76 and 72 degrees, so it was not kept.

DUM moving 21 mV within a 1.5 ns overlap
   A 50 uA step into 3.6 pF moves DUM that far before the follower answers. Three MIM plates (5.5 pF)
   bring it to 12 mV.

DUM 59 to 111 mV from OUT while one source is steered into it, open
   A 75 uA five-transistor follower that delivers 50 uA must split its tail 62.5 to 12.5 uA, which
   takes n Vt ln 5, 45 to 70 mV, even in weak inversion. A tail of 45 units (214 uA) still left 22 to
   44 mV, at four times the power. The error appears only in the static UP-only and DN-only test
   modes, on the source that is not being measured, and for the length of a comparison in operation,
   where DUM moves about 8 mV/ns. The idle error, which sets the DUM-to-OUT step at the start of each
   comparison, stays under 16 mV. The project row ``follower_idle_error`` binds the idle error and the
   stretch row ``follower_error`` prints the steering error.

The loop could not be broken at the - input
   The - input was tied to DUM inside the cell. It now has its own pin, DUMFB, tied to DUM at the top
   level, so ``ota_loop`` breaks the loop there.

Layout of the pump
------------------

``layout/cp.tcl`` places every device of ``cp`` with Magic's sky130 generators and wires them with
painted straps. The block is 209.9 x 136.3 um. Its arrays are arranged as follows, top row first, with
X a dummy whose gate, drain and source are tied to its rail.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Array
     - Pattern
     - Reason
   * - nMOS, W 3 L 6: A IREF diode, B pMOS-reference sink, C DN base
     - ``XXXXXXXXXXXXX`` / ``XCCACCCBCACCX`` / ``XCBCBCACCCBCX`` / ``XCCACCCBCACCX`` / ``XXXXXXXXXXXXX``
     - The 33 units fill a 3 x 11 core inside a ring of dummies, in one orientation, so every unit
       has the same neighbours. A holds the centre and two point-symmetric pairs. B and C are placed
       so that their centroids also fall on the centre, and B is spread over the core's width,
       because the DN/UP ratio rests on C against B.
   * - DAC, W 1 L 14: slice digits 0 to 4
     - ``XXXXXXXXX`` / ``XX42424XX`` / ``X4343434X`` / ``X4310134X`` / ``X4343434X`` / ``XX42424XX`` /
       ``XXXXXXXXX``
     - Slice 0 holds the centre, and every slice is symmetric about both axes, so each centroid falls
       on the centre. Slice 4 spans every row and column. The units stand in the nMOS array's
       orientation, with end dummies on every row, a row of dummies above and below, and dummies in
       the four corner slots.
   * - pMOS, W 20 L 2.5: D reference diode, E UP source
     - ``XEEEDEEEEDEEEX``
     - One row keeps every unit at the same height, so only the horizontal gradient must cancel, and
       the two diode units sit symmetric about its centre.

The eleven MIM plates of each gate filter cover the block above the arrays, UP on the left and DN on
the right, with only metal 1 and metal 2 below them. The arrays are spaced on the plate pitch so that
every matched unit lies wholly under one plate. ``make layout-report`` reads the cap layer over each
unit's gate from the GDS, and every unit of the IREF diodes, the sinks, the DN base, each DAC slice,
the UP sources and the pMOS reference is 100% covered (commit 4c93741). A closed p-tap ring runs round
the nMOS array and another round the DAC, with tap strips between the DAC rows. The twenty filter
resistor segments lie side by side along the bottom edge.

Each steering switch pair sits in its own cell with a VSS line between its two gates. The drivers of
the OUT switch stand to its left and those of the DUM switch to its right, each bay in its own well or
substrate strip with its own tap, so the UP switches have an n-well of their own. Both gate lines of a
pair leave on one track on the side away from OUT and DUM. The UP cell sits below the DN cell, so OUT
and DUM run straight from one switch pair to the other. ``make layout-report`` also sums the extracted
capacitance on each gate line (commit 4c93741):

.. list-table::
   :header-rows: 1

   * - Line
     - Wire capacitance
     - Against its like line
   * - up_out_gate
     - 2.81 fF
     - +0.04 fF
   * - dn_out_gate
     - 2.77 fF
     -
   * - up_dum_gate
     - 3.26 fF
     - -0.73 fF
   * - dn_dum_gate
     - 3.99 fF
     -

The coupling within a pair is 0.014 fF (UP) and 0.013 fF (DN). The first layout had the UP drivers
about 77 um from their switches, with 21.8 and 20.7 fF on the UP lines, 14.7 and 16.0 fF on the DN
lines and 5.45 fF between the UP pair.

The trim switches stand in one nMOS row and one pMOS row to the right of the DAC. Each slice runs left
to right as its cascode, its switch to dn_drain, its dump switch to VDD and its inverter, the cascode's
drain on a track of the slice's own. dn_drain leaves the DN cell's drain track in metal 2 past the DN
cascode and climbs beside the DAC ring.

Failures met while the pump was drawn:

IREF link shorter than the generator draws
   The schematic's link is one square of poly, 1 x 1 um, and Magic's res_generic_po generator draws
   nothing shorter than 1.65 um. The link is painted as one square of poly resistor between two poly
   contacts.

DAC units turned across the DN base
   The first layout drew the DAC units rotated by 90 degrees to keep their row short. Stress and
   implant tilt make a device's current depend on its channel direction, and the DAC's step is set
   against the DN base that it shares a gate line with, so the units were redrawn unrotated in five
   rows. The extracted ``trim`` figure at tt did not move (0.2534%), because the models have no
   orientation effect.

Latch-up spacing in the DAC
   DAC units lay up to 30 um from a substrate tap (Magic rule LU.2). Tap strips now run beside every
   DAC row.

Via under the MIM cap layer
   The via2 that tied the DN bottom plates to VSS sat under the cap layer (capm.8). Both bottom-plate
   ties sit in the plates' metal 3 margin.

Supply short and an open gate line
   A substrate tap strip started under the metal 1 riser that joins two n-well taps, which shorted VDD
   to VSS, and the metal 2 lane from pmos_gate to the sink cascode was missing. LVS found both.

Skew gain of 1.56 at ss_cold on the extracted pump
   The drawn gate lines of the four steering switches carry 15 to 22 fF of wire, which the schematic
   did not have, and the drivers' slow sides (an UP-to-DUM pull-up of W 0.5, for example) then left
   the switch gates unsettled at the end of a 1 ns overlap. A comparison that grew by 50 ps so gained
   more than Icp x 50 ps, and ``skew`` on the extracted ``cp`` read 1.06 to 1.56 over the three corners.
   Removing the wire capacitance of those four nets from the extracted netlist brought ss_cold back
   to 1.17, and removing that of up_dum_gate alone to 1.18. The slow sides of the UP drivers are now
   W 1.5 and W 2, and the DN-to-DUM pull-down W 1, which gives 1.09 to 1.26. Making the DN-to-OUT
   pull-down W 1 as well moved the static phase offset at ss_cold to +125 ps, because UP then kept
   more of its charge than DN. That pull-down stays at W 0.42, and ``offset`` on the edited extracted
   netlist read 4.5 ps (tt), 62 ps (ss_cold) and 8.9 ps (ff_hot).

Zero-skew charge
----------------

At a zero-skew comparison the trimmed pump should put nothing into OUT. On the extracted ``cp`` it put
+3.5 fC into OUT at fs, 1.62 V and -40 C, a static phase offset of 70 ps, and about +0.6 fC at tt.

Cause: the switch edges
   A probe of the ``offset`` bench's deck (a scratch script outside the project: the tester's trim code,
   OUT at the range centre, zero-volt sources in series with the four steering switches of the
   extracted ``cp`` of commit 4c93741, schematic PFD, ``bias`` and ``ota``) split the rising
   comparison's charge. The width of each source's pulse is the charge through its OUT switch over
   its current; DUM forced to OUT by an ideal source removes the charge that the source drains carry
   between DUM's level and OUT's; the UP and DN sources' gates forced off leave the switches'
   injection and feedthrough alone.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Q at zero skew
        - UP width
        - DN width
        - DUM forced to OUT
        - Sources off
      * - fs_cold_lowvdd
        - +3.51 fC
        - 1.413 ns
        - 1.341 ns
        - +3.48 fC
        - +0.06 fC
      * - sf_cold_lowvdd
        - +0.46 fC
        - 1.268 ns
        - 1.250 ns
        - +0.53 fC
        - -0.06 fC
      * - tt
        - +0.63 fC
        - 0.879 ns
        - 0.869 ns
        - not run
        - not run
      * - fs_hot_highvdd
        - +0.67 fC
        - 0.878 ns
        - 0.867 ns
        - not run
        - not run

   At the cold fs corner UP's pulse is 72 ps wider than DN's, which is the whole charge; injection
   (0.06 fC) and the DUM level (0.03 fC, DUM 1.4 mV above OUT) are small there. At sf the 18 ps of
   width are partly cancelled by the 0.68% of mismatch that the trim leaves at -40 C (-0.43 fC). Of the
   72 ps, 15 come from the PFD (UP 1.411 ns, DN 1.396 ns at VDD/2: the DN line carries about three
   times UP's gate load) and the rest from the drivers. Measured from the mid-point of the input that starts
   each change to the 50% point of the OUT switch's current, UP turns on in 97 ps and off in 58 ps,
   and DN on in 126 ps and off in 11 ps. The drivers' part of each width (off less on) is -40, -52,
   -50 and -40 ps for UP at fs_cold, sf_cold, tt and fs_hot, and -115, -86, -56 and -38 ps for DN.
   A change of path completes only once the strong edge has nearly reached its rail, because its
   partner's weak edge has hardly moved: the UP pair's changes are set by nMOS pull-downs and the DN
   pair's by pMOS pull-ups, which must bring an nMOS switch gate close to VDD while its source sits at
   0.65 V. With a slow pMOS at 1.62 V and -40 C that takes 126 ps, against 78 ps at fs and 125 C. The
   DN pair's drivers also differ from each other (the DUM gate's weak pull-down is W 1 L 0.35, the
   OUT gate's two W 0.42 L 0.35 in series), so DN's on and off edges do not cancel.

First attempt: the drivers of each pair built alike
   Every strong edge through a two-device stack in both drivers of a pair, and the DN pair's weak
   pull-downs alike (two W 0.84 L 0.35, or two W 0.42, in series). Run on the extracted netlist with
   the devices edited in and their wiring left out, the pair offset read -57.3 and -54.9 ps at
   fs_cold_lowvdd, +22.2 and +23.9 at sf_cold_lowvdd, -7.0 and -7.3 at tt and -24.5 and -29.0 at
   fs_hot_highvdd. DN still turned on 73 ps after UP: matching the drivers leaves the pull-up's tail.

Second attempt: cross-coupled drivers
   A NOR pair for the UP switches and a NAND pair for the DN switches, each gate built alike device for
   device: a gate leaves the level that turns its switch on only once its partner's gate has reached
   that level, so both switches conduct for a moment and the charge moves near the mean of a falling
   and a rising edge in either pair. Edited into the extracted netlist (three-device stacks), the pair
   offset read -5.7 (fs_cold_lowvdd), +4.6 (ss_cold), +29.2 (sf_cold_lowvdd), -6.3 (tt), -13.4
   (fs_cold_highvdd), -46.1 (ff_hot), -43.8 (fs_hot_highvdd) and -36.3 ps (sf_hot_highvdd). The process
   skew was gone, but a term that grows with temperature had come in: with DUM forced to OUT, ff_hot
   read -25.5 and fs_hot_highvdd -25.0 ps, so about 1 fC at the hot corners comes from DUM standing
   8.4 mV above OUT while both switches of a pair conduct, and most of the rest from the PFD (UPB's
   rise less UP's rise against DN's fall less DNB's fall, 20 ps at ff_hot against 7 ps at ss_cold).
   Stronger second edges moved no corner by more than 4 ps, and two-device stacks gave -40.2 (ff_hot)
   to +36.1 ps (sf_cold_lowvdd). Drawn (commit fd7fcb9), each gate line ran round the far end of its
   cell to its partner's feedback devices and carried 9.5 to 12.1 fF, and ``offset`` on the extracted
   ``cp`` read 22.8 to 68.6 ps over the 19 corners below (tt 40.1, ss_cold 44.7, ff_hot 68.6,
   fs_cold_lowvdd 33.8). With the feedback taken up beside each switch (8.5 to 9.0 fF a line, like
   lines 0.3 and 0.4 fF apart) it read 22.3 (tt), 23.2 (ss_cold), 24.7 (fs_cold_lowvdd), 0.4
   (sf_cold_lowvdd), 46.4 (ss_hot_highvdd), 49.4 (sf_hot_highvdd), 55.4 (fs_hot_highvdd) and 59.1 ps
   (ff_hot); the other corners were not run.

Third attempt: the PFD's DN lines through one more inverter
   With one more inverter on DN and on DNB, the DN pair's starting edges come through the same chain
   of gates as UP's. On the edited netlist with the cross-coupled drivers it read -27.4 (ff_hot),
   -24.3 (fs_hot_highvdd), -10.3 (sf_hot_highvdd) and -2.1 ps (tt), but -47.8 (fs_cold_lowvdd) and
   -11.8 (ss_cold); the cold fs corner lost what the hot ones gained. The follower's mirror at L 2 in
   place of L 1 moved ff_hot from -40.2 to -35.8 ps and no other corner by more than 4 ps, and was not
   kept.

None of the three kept every corner within 30 ps. The drawn cross-coupled pump moved the worst corner
from the cold fs extreme (69.7 ps) to the hot, high-supply ones (59.1 ps) and made the three main
corners worse (tt 22.3 against 10.9 ps, ff_hot 59.1 against 19.7 ps), so the pump keeps its first
drivers (commit 7940da1, whose layout is that of commit 4c93741). The netlist edits left the added
devices' wiring out, and the drawn feedback lines added 5 to 9 fF a line, which moved every corner that both
runs share by 11 to 36 ps toward UP; the edited-netlist figures above are therefore only a guide. The charge is still
set by the switch edges, and a next design would keep the cross-coupled pair, take its feedback from
short local lines and hold DUM at OUT's level at the hot corners.

``offset`` on the extracted ``cp`` (commit 7940da1 or its layout at 4c93741, ``signoff sim
benches/crossings.toml offset --samples 0``; schematic PFD, ``bias`` and ``ota``) at every corner of
``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Q rise / fall, fC
     - Pair offset, ps
     - Overlap, ns
     - Mismatch at OUT, %
   * - tt
     - 15
     - +0.62 / +0.47
     - -10.9
     - 0.86
     - 0.18
   * - ss_cold
     - 16
     - +1.83 / +1.53
     - -33.6
     - 1.05
     - 0.07
   * - ff_hot
     - 14
     - +1.02 / +0.95
     - -19.7
     - 0.80
     - 0.40
   * - ss_cold_highvdd
     - 16
     - -0.10 / -0.31
     - +4.1
     - 0.84
     - 0.17
   * - ff_hot_lowvdd
     - 14
     - +0.93 / +0.88
     - -18.0
     - 0.89
     - 0.31
   * - ss_hot_highvdd
     - 16
     - +0.18 / +0.11
     - -2.9
     - 0.89
     - 0.39
   * - ff_cold_lowvdd
     - 14
     - +1.86 / +1.58
     - -34.3
     - 0.89
     - 0.11
   * - sf_27
     - 15
     - -0.15 / -0.36
     - +5.1
     - 0.96
     - 0.22
   * - fs_27
     - 16
     - +0.82 / +0.76
     - -15.8
     - 0.89
     - 0.12
   * - sf_cold_lowvdd
     - 15
     - +0.44 / +0.11
     - -5.6
     - 1.28
     - 0.68
   * - sf_cold_highvdd
     - 15
     - -0.45 / -0.69
     - +11.5
     - 0.86
     - 0.35
   * - sf_hot_lowvdd
     - 15
     - +0.06 / -0.06
     - +0.0
     - 1.07
     - 0.12
   * - sf_hot_highvdd
     - 15
     - +0.10 / -0.01
     - -0.9
     - 0.95
     - 0.01
   * - fs_cold_lowvdd
     - 16
     - +3.53 / +3.44
     - -69.7
     - 1.38
     - 0.07
   * - fs_cold_highvdd
     - 16
     - +0.99 / +0.88
     - -18.7
     - 0.79
     - 0.08
   * - fs_hot_lowvdd
     - 16
     - +0.20 / +0.21
     - -4.2
     - 1.00
     - 0.17
   * - fs_hot_highvdd
     - 16
     - +0.62 / +0.65
     - -12.7
     - 0.85
     - 0.23
   * - ss_cold_lowrc
     - 16
     - +1.97 / +1.64
     - -36.1
     - 0.95
     - 0.07
   * - ff_hot_highrc
     - 14
     - +1.06 / +0.98
     - -20.4
     - 0.97
     - 0.40

The 30 ps aim is missed at fs_cold_lowvdd (69.7 ps), ss_cold_lowrc (36.1), ff_cold_lowvdd (34.3) and
ss_cold (33.6), all at 1.62 V and -40 C; the limit is 150 ps.

Offset under device mismatch, open
   Every offset figure here is of nominal devices. The trim sets the UP/DN current match and not the
   delays of the UP and DN paths (flip-flops, the buffers to the switch drivers, the delay lines), so
   device mismatch there leaves an offset that the trim does not remove. A schematic-level run of the
   whole macro with the kit's mismatch models, made outside the project's benches, exceeded 150 ps in
   some samples at 1.62 V and -40 C. No bench samples the offset, and no attempt to match the paths
   is recorded yet.

Model
-----

The model's parameters come from the ``model`` bench, which runs the macro with OUT forced and then
compares the model's gain with the macro's charge into the loop filter. Its first cuts failed as below.

Standby leakage of tens of microamperes, then of tens of nanoamperes
   The first leakage points left the loop filter on its link to OUT, and the filter, started at the
   range centre by ``.ic``, charged towards the forced level through R1 (63 uA at 0.7 V). With the
   filter unhooked, a window 40 to 90 ns into the transient still read -36 to +12 nA while OUT and the
   idle branch settled from the ``.ic`` values. The points now come from a 1.5 us transient with HOLD
   held high, averaged over its last 0.5 us, and read 0.1 to 1.1 pA at tt and 17 to 19 pA at ff_hot,
   where the ``leak`` bench gives 18 pA.

Gain of the wrong sign
   The first skew runs moved FB's edge the wrong way, so REF leading gave DN charge and the transistor
   gain came out at -49.8 uA. REF leading now pumps into OUT, as in every other bench, and the model's
   tests check that sign on the model itself.

Noise analysis with no data
   The deck's ``.save`` list holds only what the transients measure, and ngspice then saved nothing of
   the .noise run. The bench issues ``save all`` just before the .noise run, which it makes last.

Gain near zero skew missed by 14 to 26%, lock offset of the wrong sign
   The first model held only the current terms, the overlap and one injected charge, and its gain
   was checked as a slope over -20 to +20 ns, where the currents alone decide it. It agreed there
   within 0.12 to 0.49% (CI run of commit 24dbeb4), but near zero skew it gave a slope of 1.00 Icp
   where the transistors give 1.09 to 1.26, and a lock offset of about +13 ps at tt where the
   transistors give about -6 ps. Two terms were missing. The steering-switch edges leave charge in
   OUT once UP and DN no longer switch together, and the injected charge is strongly curved in V
   (-2.29, -0.33 and -0.60 fC at 0.7, 1.025 and 1.35 V at tt), so interpolating it to the range
   centre from VDD/2 missed by about 1 fC. The model now gains the shared charge Q_sh(s) below and
   takes Q_inj at the range centre itself, for the rising and the falling comparison apart.

Leakage law giving -113 nA at 125 C
   The standby points at tt (+0.63, +0.10 and -1.14 pA at 27 C) changed sign, and scaling them as
   n_i squared turned -1.14 pA into -113 nA at 125 C. Solving them at abstol 1e-15 moved them by
   under 0.01 pA, so abstol was not the cause. They were set by ngspice's default gmin of 1 pS across
   each junction and by the 1 TOhm link to the unhooked loop filter, which passed up to 0.3 pA. The
   points are now solved with abstol and gmin at 1e-15, with the unhooked links at 1e18 Ohm, at 85 C
   and 125 C at the corner's process and supply, because the current at 27 C or -40 C lies below
   what a transient resolves. Each level follows an Arrhenius law through its two points, with an
   activation energy of 1.0 to 1.24 eV.

The model now reads

   Q(s, V) = I_UP(V) (max(s, 0) + t_ov + d_UP) - I_DN(V) (max(-s, 0) + t_ov + d_DN) + Q_sh(s) + Q_inj(V)

with separate Q_sh and Q_inj for the rising and the falling comparison. Q_sh is zero at zero skew,
rises over about the width of the switch edges (0.1 ns at tt, up to 1 ns at ss_cold) to 1 to 4 fC and
then holds. The ``model`` bench takes it from transients of the macro with OUT forced at the range
centre at 40, 80, 160 and 400 ps and 2 ns either way, less their current terms and their own
zero-skew charge, and the model interpolates linearly between those points. The physical reading
rests on the charges and on the idle node, which stays quiet at zero skew and dips 0.5 mV at +50 ps
and 8 mV at +1 ns at tt; no other internal node was probed. An earlier set of points (25, 100 and
400 ps and 2 ns) gave 5.0% at ss_cold and +1 ns and 2.79% at ff_hot and -50 ps.

The bench checks the model against the macro's charge into the loop filter at +-50 ps, +-1 ns,
+-20 ns and +-200 ns, rising and falling, each +-200 ns point a single comparison from the range
centre. No checked skew is one of the sharing points. Each point's gain is (Q(s) - Q(0)) / s, and
``gain_error_pct`` is the worst point. ``lock_offset_ps`` is the skew at which the model's rising and
falling charges cancel, which divides by the local gain of 1.14 to 1.25 Icp, where the ``offset``
bench's pair figure divides by Icp. On the first layout of ``cp`` (commit e7fb70d,
extracted, before the pump was redrawn) the worst points were 0.45% (tt), 0.84% (ss_cold) and 0.89% (ff_hot), and
the lock offsets -4.4, -49.5 and +7.9 ps against pair figures of -5.1, -63.1 and +8.8 ps. The law gave
0.0182 nA at ff_hot and 125 C, where ``leak`` gave 0.0185 nA. The README has the figures of the
present circuit. The noise form fits .noise within 9.9 to 10.5% over 1 kHz to 10 MHz.

Control logic
-------------

``syncpump_ctrl`` passes its own bench (five seeds of 100,000 clocks under Verilator against a
reference model of the sequencing and the mode table's invariants) and the Icarus reset test, and the
stock OpenROAD flow routes it with 4.33 ns of setup slack and 0.157 ns of hold slack at
the slow and fast Liberty corners with a 5% derate (CI run of commit cfff8dc). Points found while the
bench and the flow were built:

Both test steerings for one clock
   The two ``test_mode`` bits were synchronised one by one, so a change from 01 to 10 could arrive as
   11 for one clock and steer both sources into OUT for 50 ns in standby, and a change from 00 to 11
   with the bits 1 ns apart across a clock edge showed 01 or 10 for a clock. The bench changed both
   bits 2 ns clear of an edge and its model decoded them bit by bit, so it never saw it. The mode bits
   (``test_mode`` and ``edge_mode``) now pass an agreement stage that takes a mode only from two equal
   successive synchronised samples, and the bench splits each pair of mode bits 1 ns across an edge,
   both ways, and checks the mode table's invariants as well as its model. The stage adds one clock
   to a wake that follows a test mode.

Trim loads while active
   ``trim`` took ``trim_in`` on any clock with ``trim_load`` high, so a load while active switched the
   DAC inside a comparison. A load now waits for ``hold`` high and is applied on its first clock.
   The register tests ``hold`` alone, not ``hold_release`` as the edge mode does, so a load on the
   last clock of the wake wait moves TRIM on the edge at which ``hold`` falls, and the first
   comparison may start while DN settles. Open: the datasheet asks for loads in standby, and the
   logic does not enforce it.

Reset release
   ``rst_n`` resets the registers asynchronously and is not synchronised inside the block. The chip
   releases it on a clock edge, so the flow times its recovery and removal like ``trim_in``.

Setup slack set by the asynchronous inputs
   The worst setup path is the 5 ns bound on ``en``, ``test_mode`` and ``edge_mode`` to the first
   synchroniser stage, not a register path (register paths have about 28 ns of slack). With a minimum
   input delay of 0 on the synchronous inputs, the flow repairs hold on 15 input endpoints with delay
   cells. The flow's final report uses one nominal RC set at both Liberty corners.

Rising-edge mode
----------------

EDGE high halves REF and FB in ``pfd`` with two identical static toggle flip-flops behind the release
latch's taps, and a clock select hands the halved clocks to the double-edge flip-flops, which then
compare rising input edges alone. The dividers are cleared by the latched release and also while EDGE
is low, so they stand still in the specification's mode. Points found while the mode was built:

Specification's mode moved by the divider's tap
   The dividers were first clocked from ref_5 and fb_5, so their own delay would stand in for stages
   6 and 7. That loaded a slow L 1 stage, delayed the EDGE 0 flip-flop clock by 0.12 to 0.24 ns and
   widened its rise and fall difference (the antiphase release case at ss_cold moved by 0.1 ns). They
   are now clocked from ref_7 and fb_7, beside the clock select, and the EDGE 0 clock moves by 0.05 to
   0.10 ns (tt, ss_cold, ff_hot, ``release`` and ``offset`` before and after within their noise).

Divider latch flipped by the step control
   A divider of six static NAND gates (an edge-triggered flip-flop) flipped a latch under ngspice's
   default step control in one ``release_rising`` case (HOLD falling 0.1 ns before the REF rise at
   tt), so FB/2 glitched and the first comparison read 240 ns. The divider is now a master-slave pair
   of pass-gate latches with keepers and the clear inside both latches; it passes that case and a
   41-case sweep around the REF rise.

Fine step ending before the comparison
   The 5 ps fine step of ``offset`` and ``skew`` ran 3.3 ns past each input edge, but at ss_cold UP
   and DN switch 3.9 to 5.4 ns after it, so the comparison was integrated with steps of up to 41 ps.
   The span is now 8 ns in both modes, and ``offset`` refuses a run with a longer step across a
   comparison. At ss_cold the offset moved from 33.58 to 33.47 ps.

IREF driven above VDD at power-up
   With an ideal 10 uA source on IREF, the pin climbed to about 11.5 V early in the VDD ramp, because
   the DN cascode gate is still low, and DN came out of the ramp at 2.3 times its final current. The
   ``powerup`` bench drives IREF from a source that stops 0.1 V below VDD, as a mirror on the same
   supply does, and the datasheet asks for one.

Divider toggles missed at 125 C
   ``make crossings`` at commit 64c9c8e found the mode failing at four of the sixteen crossing
   corners, all at 125 C: at ss, 1.98 V, 125 C the REF divider kept its output at the REF rise of
   3.32 us while the FB divider toggled, so DN stayed high to the end of ``pfd_hold_rising``, and
   ``release_rising`` read 240 ns or no comparison at sf, 1.62 and 1.98 V, 125 C and at ff, 1.98 V,
   125 C with high passives. The master and slave pass gates switched on CK and on one minimum
   inverter's copy of it, and CK came from the clock gate's NOR, whose two series pMOS give it a
   0.6 ns rise. A run of the ``pfd_hold_rising`` deck at ss, 1.98 V, 125 C with the divider's nodes
   saved (bench step, schematic detector) showed the failing toggle: as CK rose, the slave's input
   and keeper gates were both on, the slave's keeper drove master_b through the opening pass gate to
   0.89 and then 1.65 V against the NOR that holds it low, and the master's keeper, opening at the
   same time, wrote the wrong level into the master. The master fell from 1.98 to 0 V while Q stayed
   at 1.98 V, so the toggle was lost. The fourth round of the design review ran the same deck with a
   50 ps step and saw the toggle pass with Q racing back through the still-open master gate
   (master_b up to 0.24 V at each toggle), so the result depended on the step.
   The divider now runs its pass gates on two local phases from a cross-coupled NOR pair, each
   buffered by two inverters and fed back from the last one, so the master has shut before the
   slave opens and the reverse. Its keepers are L 1 inverters, weaker than any pass gate's driver,
   so a keeper that is still on while its latch opens cannot win. ``pfd_hold_rising`` is met at the
   three corners and all sixteen crossing corners (0.71 to 1.32 ns, schematic detector, commit
   610fc5b), and under 30 mismatch samples at ss, 1.98 V, 125 C (``make mismatch-hot``, 0.85 to 1.44
   ns, with the first keepers below).

Divider keepers loading QB
   The first repair made each keeper an L 1 inverter. Its gate loaded QB and master_b with about seven
   times a minimum gate, which slowed QB's edges unequally, and with the dividers in antiphase each
   flip-flop's clock then arrived early on one edge and late on the other: ``offset_rising`` read
   49.6 ps in antiphase at tt against 12.2 ps in phase. The keepers are now minimum inverters behind
   L 1 pass gates, which are as weak and load only the phases. The antiphase figure at tt fell to 15.1
   ps, and at ss_cold it reads 76.8 ps (``offset_rising`` at tt and ss_cold, commit 610fc5b's circuit,
   extracted ``cp``).

Divider node margins
   Probe runs of the ``pfd_hold_rising`` deck with the dividers' nodes saved, at every corner, with the
   bench's 2 ns maximum step (circuit of commit 610fc5b, schematic detector, outside signoff with the
   BSIM4 parameter check on, which reported no fatal check):
   the two phases of each divider never stand above 0.36 V together, below an nMOS threshold, the
   latch that a phase holds stays within 0.27 V of its rail while the other latch switches, neither
   divider misses a toggle, and ref_late trails the divided ref_clk by at least 0.53 ns (sf, 1.98 V,
   -40 C), so the release latch still shuts before a divided edge can reach a flip-flop. The same
   probe with a 50 ps maximum step at ss_cold, fs, 1.98 V, -40 C and the four corners at 125 C where
   the first divider failed gives the same picture: the phases never above 0.09 V together, the held
   latch within 0.27 V of its rail, no missed toggle, ref_late at least 0.45 ns behind ref_clk, and
   the widest UP or DN pulse 0.84 to 1.15 ns, so ``pfd_quiet_rising`` is met at that step too. The
   other thirteen corners were not run at 50 ps, nor were the mode's other benches.

Release latch metastable at a HOLD fall on a REF rise, open
   ``release_rising`` on the first repaired dividers at sf, 1.62 V, 125 C read 290 ns in one case:
   HOLD falling exactly at the REF rise (both through identical buffers). The release latch went
   half-way, resolved about 4 ns later, after the REF edge had reached the divider while its clear
   was still on, so the REF rise was swallowed and the FB rise 50 ns later was counted. The same
   case 1.6 ps later waits for the next pair correctly. On the present dividers the same case reads
   290.0 ns again (``signoff sim benches/crossings.toml release_rising`` at commit 0cb3296, circuit of
   commit 610fc5b), the first comparison starting 53.4 ns after the release on the FB rise; the other
   fifteen crossing corners are met, 0.13 to 0.51 ns. A second latch that passes the release only
   while the window is open would make such a coincidence far rarer; it is not built.

Timed release window failing ``release_rising`` at ss_cold, open
   A release window that times each interval of the relation against the one before (two matched
   ramps), with the rising-edge mode's relation taken from toggles on the rising edges, replaced the
   relation filter on a branch. It passed ``powerup``'s skewed starts from both stops at tt and
   ss_cold and ``release_rising`` at tt, but in a clean-clone CI run with the repaired dividers
   ``release_rising`` read 289 ns at ss_cold, and 50 ns at sf, 1.98 V, 125 C. The window
   was taken out again, and the relation filter stays until the cause is found.

Release window opening on a stale relation off 50% duty, open
   With REF at 20% or 80% duty, the rising-edge mode's ``powerup`` relation runs fail their check at
   tt, ss_cold and ff_hot (``make rising-duty``, commit ed4e7fb, schematic detector). The filter
   starts on the rail that opposes the clocks, and REF and FB now stand unequal for 30% of each
   period with no edge in flight, so the window first opens in that span before the Schmitt output
   has crossed. With the rising edges together that span lies between rising pairs, but the bench does
   not measure the first comparison after it. It is the fault of design review row 39 at other duties,
   and waits for the same repair; the double-edge runs at 50% in the same runs pass (0.68 to 1.80 us).

Wide-skew wake, open
   Beyond a quarter period of skew the opposite relation prevails, so in the rising-edge mode the
   latch can open inside a rising pair. At 2 MHz with REF leading by 200 ns, HOLD falling at 3.07 or
   3.12 us gave a first comparison of -300.3 ns in place of +199.8 ns (tt, a run outside the rows);
   falling at 3.27 to 3.47 us gave +199.8 ns. Near lock the first comparison is whole
   (``release_rising``). Opening the window only while REF and FB are both low would remove it; it is
   not built and stands in ``signoff/pending``.

Crossing corners
----------------

``benches/crossings.toml`` holds sixteen corners that cross the specification's ranges: the eight
below, and sf and fs at each pairing of -40 and 125 C with 1.62 and 1.98 V. Each block's shorter
benches were run once outside CI at the eight below, by ``CROSSING_JOBS=8 make crossings`` in a clean
clone of commit dac6bfc on 2026-12-23, before the pump was redrawn. At the sixteen corners of the
present layout only ``offset`` (under Zero-skew charge) and ``skew`` (in the README) were run; the other
benches of ``make crossings`` were not run at the eight skewed extremes.
``cp`` was the netlist that Magic extracted from its layout, with capacitance only, and the PFD,
``bias`` and ``ota`` were schematics. The 30-sample set was left out. Each figure is the worst over
the bench's cases at that corner, and passives not named are typical.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 9 9 8 9 9 10 10

   * - Corner
     - Trimmed mismatch (%)
     - Trim settling (ns)
     - Leakage (nA)
     - Phase margin (deg)
     - Idle DUM error (mV)
     - Phase offset (ps)
     - Overlap (ns)
     - Charge ratio
     - Release error (ns)
   * - ss, 1.98 V, -40 C, passives high
     - 0.32
     - 6.2
     - 0.0009
     - 86.3
     - 8.3
     - 1.7
     - 0.84
     - 0.986 to 1.010
     - 0.27
   * - ff, 1.62 V, 125 C, passives low
     - 0.13
     - 2.4
     - 0.018
     - 83.2
     - 9.0
     - 6.0
     - 0.90
     - 0.986 to 1.008
     - 0.44
   * - ss, 1.98 V, 125 C
     - 0.11
     - 9.1
     - 0.018
     - 84.9
     - 12.5
     - 33.0
     - 0.89
     - 0.983 to 1.004
     - 0.33
   * - ff, 1.62 V, -40 C
     - 0.49
     - 1.8
     - 0.0006
     - 85.3
     - 4.6
     - 61.9
     - 0.89
     - 0.983 to 1.014
     - 0.24
   * - sf, 1.8 V, 27 C
     - 0.15
     - 3.8
     - 0.0007
     - 85.7
     - 6.8
     - 4.0
     - 0.96
     - 0.983 to 1.012
     - 0.30
   * - fs, 1.8 V, 27 C
     - 0.28
     - 6.9
     - 0.0007
     - 84.7
     - 10.2
     - 13.1
     - 0.89
     - 0.986 to 1.008
     - 0.22
   * - ss, 1.62 V, -40 C, passives low
     - 0.46
     - 6.0
     - 0.0006
     - 85.3
     - 7.2
     - 66.2
     - 0.94
     - 0.982 to 1.021
     - 0.34
   * - ff, 1.98 V, 125 C, passives high
     - 0.15
     - 7.7
     - 0.018
     - 84.9
     - 14.8
     - 8.9
     - 0.97
     - 0.989 to 1.006
     - 0.16

Every binding row and every project row is met at every crossing, against the limits of the lock's
corners. The widest UP or DN pulse at zero skew (``pfd_hold``) is 1.59 ns at most, the DN-leading and
UP-leading means of ``function`` lie 0.33 to 0.68% apart at the reset code, and the mismatch at the
offset bench's OUT is 0.43% at most. The stretch row follower_error misses at every crossing, 74 to
112 mV, for the reason given under Follower. The trim code found at 27 C and 1.8 V is held at each
corner, so at ss, 1.62 V, -40 C with low passives code 17 gives 0.46% where code 16 would give 0.06%.

The rising-edge mode's filter-loaded benches were run at the sixteen crossing corners on the present
dividers on 2026-12-24, by ``signoff sim benches/crossings.toml release_rising``, ``offset_rising``
and ``skew_rising`` with ``--samples 0`` in a clean checkout of commit 0cb3296 (circuit of commit
610fc5b), with the benches' own steps; ``cp`` extracted, the other blocks schematics. Four
``release_rising`` corners timed out while the CI run held the machine and were run again alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - First comparison after wake (ns)
     - Offset, worse phase (in phase) (ps)
     - Overlap (ns)
     - Skew gain at +-50 ps
   * - ss, 1.98 V, -40 C, passives high
     - 0.16
     - 25.8 (2.2)
     - 0.85
     - 1.015 to 1.104
   * - ff, 1.62 V, 125 C, passives low
     - 0.27
     - 22.0 (18.8)
     - 0.89
     - 1.044 to 1.117
   * - ss, 1.98 V, 125 C
     - 0.27
     - 16.8 (3.4)
     - 0.91
     - 1.037 to 1.084
   * - ff, 1.62 V, -40 C
     - 0.44
     - 46.0 (37.0)
     - 0.90
     - 1.074 to 1.199
   * - sf, 1.8 V, 27 C
     - 0.24
     - 30.7 (3.3)
     - 0.98
     - 0.965 to 1.035
   * - fs, 1.8 V, 27 C
     - 0.25
     - 34.4 (16.6)
     - 0.89
     - 1.066 to 1.163
   * - sf, 1.62 V, -40 C
     - 0.33
     - 37.0 (8.9)
     - 1.29
     - 0.911 to 0.977
   * - sf, 1.98 V, -40 C
     - 0.38
     - 41.0 (9.2)
     - 0.87
     - 0.967 to 1.055
   * - sf, 1.62 V, 125 C
     - 290.01
     - 15.7 (1.4)
     - 1.08
     - 0.985 to 1.035
   * - sf, 1.98 V, 125 C
     - 0.25
     - 28.1 (2.4)
     - 0.97
     - 1.004 to 1.057
   * - fs, 1.62 V, -40 C
     - 0.35
     - 110.9 (70.5)
     - 1.39
     - 1.048 to 1.149
   * - fs, 1.98 V, -40 C
     - 0.13
     - 25.8 (20.0)
     - 0.79
     - 1.075 to 1.212
   * - fs, 1.62 V, 125 C
     - 0.39
     - 33.0 (4.3)
     - 1.01
     - 1.051 to 1.118
   * - fs, 1.98 V, 125 C
     - 0.24
     - 18.0 (13.1)
     - 0.86
     - 1.059 to 1.141
   * - ss, 1.62 V, -40 C, passives low
     - 0.51
     - 78.9 (38.7)
     - 0.96
     - 1.065 to 1.150
   * - ff, 1.98 V, 125 C, passives high
     - 0.16
     - 30.4 (21.4)
     - 0.98
     - 1.040 to 1.105

``release_rising`` is met at fifteen corners and misses at sf, 1.62 V, 125 C (290.0 ns, under Phase
detector and flip-flops). ``offset_rising`` is met everywhere, worst 110.9 ps at fs, 1.62 V, -40 C,
where the antiphase comparisons split most; it is over the 30 ps aim at nine corners.
``skew_gain_rising`` is met everywhere (0.911 to 1.212), outside the 0.85 to 1.15 aim at fs, 1.98 V,
-40 C, ff, 1.62 V, -40 C, and fs, 1.8 V, 27 C. OUT stayed inside the range after the extra FB pulse
at every corner. None of these benches was run at a 50 ps maximum step (``make crossings-fine``), and
the double-edge benches with ``pfd`` in them (``release``, ``offset``, ``function``, ``pfd_hold``,
``leak``) were not run again at the crossing corners after the dividers changed.

Benches
-------

Control logic counting two clock edges per period at ff_hot
   The analog-to-digital bridges in front of ``syncpump_ctrl`` had thresholds at 0.45 and 0.55 of VDD.
   Between them the bridge gives an unknown level, and Icarus took a 0 to X to 1 step as two rising
   edges, so at ff_hot the logic raised ``active`` one clock early, dropped ``hold`` two clocks after it
   and let the wake fall between pairs instead of inside one. The bridges now switch at VDD/2 alone.

Logic outputs at 0 in the operating point of ``function``
   d_cosim holds every output at 0 until Icarus first runs, so HOLD and TRIM4 stepped up 1 ns into
   the run and the pump started away from its settled state. The co-simulation wrapper now sends
   ``hold`` and ``trim[4]`` out inverted, and kit inverters restore them, so the operating point holds
   the logic's reset state. At tt (schematic ``cp``) the DN-leading and UP-leading mean charge ratios
   moved from 1.039% apart to 0.359% apart. An ``op`` before the transient can't stand in, because the
   Icarus run can't be restarted after it and its outputs then stay at 0.

CI over an hour and a half, with the ``model`` bench timed out
   The clean-clone CI run of commit 5602ce7 took 113 minutes, and ``model`` ran past its 30 minutes at
   all three corners under the full load of eight benches at once (21 minutes alone at tt). The model
   fault reran the whole ``model`` bench at three corners, 43 minutes of the run. That fault now aims at
   ``model_timing``, which takes the model's PFD timing from the same zero-skew transient and stops
   (57 s at tt, 0.8623 ns as in ``model``; 4.86 ns at ss_cold with the fault). ``function`` and
   ``skew_rising`` run with a 2 ns maximum step in place of 0.5 ns, and ``offset_rising`` with 2 ns in
   place of 1 ns. At tt each charge ratio of ``function`` moved by 1e-4 or less, each charge of
   ``skew_rising`` by 0.001 fC or less, and ``offset_rising`` by 0.004 ps. With three or four runs on the machine they took 777, 528
   and 804 s of CPU at tt, against 2264, 964 and 1064 s in that CI run, with eight at once.
   ``skew`` and ``offset`` keep their steps, because at 2 ns the rising comparison of the
   double-edge mode moved: the first zero-skew window of ``skew`` from 0.334 to 0.173 fC (its first
   gain from 1.114 to 1.178; 0.325 fC and 1.118 at 0.1 ns), and the rising charge of ``offset`` from
   0.607 to 0.629 fC. The rows of the design review
   and the rising-edge mode are listed longest first, so that their benches start early, and
   ``model`` has 50 minutes. ``skew_rising_filter.sp`` (``make rising-filter``) took the same 2 ns
   step and has not been run at it. The clean-clone CI run of commit 72209ff passed in 65 min 3 s, with four
   low-priority runs beside it and ``model`` at 19 to 20 minutes a corner; it is still over the 60
   minutes aimed at.

Point-to-point ringing in ``trim_step``
   Trapezoidal integration made the forcing source's current ring by 0.14% from point to point at
   ff_hot, wider than the 0.1% settling band, so the settling time was wrong. The deck integrates with
   Gear.
