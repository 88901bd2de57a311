Design notes
============

Each note gives a failure met while the first transistor-level circuit was built, its cause and its fix.
Figures are from schematic simulations in ngspice 45 on the sky130A models, at the corner named. They
come from the decks each block was designed with, not from the project's benches, unless a bench is
named; the figures that the benches give now are in the README.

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

Benches
-------

Control logic counting two clock edges per period at ff_hot
   The analog-to-digital bridges in front of ``syncpump_ctrl`` had thresholds at 0.45 and 0.55 of VDD.
   Between them the bridge gives an unknown level, and Icarus took a 0 to X to 1 step as two rising
   edges, so at ff_hot the logic raised ``active`` one clock early, dropped ``hold`` two clocks after it
   and let the wake fall between pairs instead of inside one. The bridges now switch at VDD/2 alone.
