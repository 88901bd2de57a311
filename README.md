# sissyncpump

sissyncpump is a trimmed phase-frequency detector and charge-pump hard macro on SKY130 (sky130A). It
compares the rising and falling edges of a power-management chip's external SYNC clock (REF) with those
of its divided switching clock (FB) and pumps a charge proportional to their skew into the chip's
frequency-sync loop filter. The PFD is dead-zone free and built from two double-edge-triggered TSPC
flip-flops with LECTOR transistors in their output stages, on a rail that AVLS drops by a diode in
standby. The pump sources 50 uA each way, and a 5-bit DAC trims the DN source against the UP source,
so the main figure, UP/DN current match after trim, holds across the output range.

Supply 1.62 to 1.98 V, reference 1 to 4 MHz at 50% duty, -40 to 125 C.

## Block diagram

```
            ACTIVE HOLD        TRIM[4:0] TEST_UP TEST_DN
               |    |               |       |
 REF --buf-->+-v----v--+ UP,UPB  +--v-------v---------+
             |   pfd   |-------->|  cp  (+ trimdac)   |--- OUT ---> loop filter
 FB  --buf-->| DET-DFF |-------->|  UP src -> OUT|DUM |      R1 5k res_high_po
             | LECTOR  | DN,DNB  |  DN src -> OUT|DUM |      C1 500p, C2 50p cap_mim_m3_1
             | AVLS    |         |  mirror references |
             +---------+         +--^---------+-------+
                              IREF  |     DUM |   ^ OUT
                                    |  +------v---+--+
             bias -> vbnc vbpc ---->+  |     ota     |  5T follower, lvt pair, lvt mirror
                     vtail ----------->+-------------+

 syncpump_ctrl (SystemVerilog): clk rst_n en trim_in trim_load test_mode
               -> active hold trim[4:0] test_up test_dn
```

## Results

Every figure below comes from one `signoff run` on each configuration in `signoff/`, inside the
clean-clone CI run of 2026-12-23, at the tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff,
1.98 V, 125 C) corners. In the rows marked extracted, `cp` is the netlist that Magic extracted from
its drawn layout (capacitance only) and the PFD, `bias` and `ota` are schematics. The bench named in
each row made the figure, and the worst value over the corners and samples that the row covers is
given.

| Row | Limit | Value | Corner | Netlist | Bench |
|---|---|---|---|---|---|
| function_tt, charge of every comparison over an ideal PFD's | 0.9 to 1.1 | 0.987 to 1.010 | tt | extracted `cp` | `function` |
| function, the same at every corner | 0.5 to 1.5 | 0.981 to 1.021 | all | extracted `cp` | `function` |
| mismatch_trimmed, UP/DN mismatch after trim, 0.7 V to VDD-0.45 V | at most 3% | 0.46% | ss_cold | extracted `cp` | `trim` |
| mismatch_pretrim, the same at code 16 (reported) | none | 0.60% | ff_hot | extracted `cp` | `trim` |
| mismatch_samples, after trim, 30 mismatch samples | at most 3% | 0.42% | tt, sample 27 | extracted `cp` | `trim` |
| skew_gain, (Q(s) - Q(0)) / (Icp s) at +-50 ps | 0.5 to 1.5 | 1.09 to 1.26 | ss_cold | extracted `cp` | `skew` |
| inl, over +-200 ns at 2 MHz, of Icp x 200 ns | at most 1% | 0.16% | tt | extracted `cp` | `inl` |
| phase_offset, at zero skew after trim, 2 MHz | at most 150 ps | 63.2 ps | ss_cold | extracted `cp` | `offset` |
| leakage, OUT in standby, 0.7 V to VDD-0.45 V | at most 10 nA | 0.018 nA | ff_hot | extracted `cp` | `leak` |
| power, 4 MHz, IREF included | at most 0.55 mW | 0.312 mW | tt | extracted `cp` | `power` |
| follower_stability, phase margin, idle and steering | at least 60 deg | 83.6 deg | ff_hot | extracted `cp` | `ota_loop` |
| noise at 100 kHz while steering, .noise estimate (stretch) | at most 8 pA/rtHz | 7.69 pA/rtHz | tt | extracted `cp` | `noise` |
| model_gain | at most 3% | not built | | | |
| logic_bench, logic_reset | 0 | not built | | | |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not built | | | |

`signoff/cp.toml` judges the drawn pump alone: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match of 169 devices and 19 ports, and its one row, mismatch_trimmed, at
0.46% worst (ss_cold), in a `trim` bench that reads `bias` and `ota` from `cells/` as bench
circuitry. The block is 206.6 x 125.2 um.

The project adds rows for the design review's cases, all with the extracted `cp`:

| Row | Limit | Value | Corner | Bench |
|---|---|---|---|---|
| pfd_quiet, widest UP or DN pulse at zero skew, 1 MHz, 5 us | at most 5 ns | 1.58 ns | ss_cold | `pfd_hold` |
| overlap, UP and DN both high at a zero-skew comparison | 0.7 to 1.5 ns | 0.80 to 1.06 ns | all | `offset` |
| release, first comparison after wake against the ideal | at most 2 ns | 0.52 ns | ss_cold | `release` |
| follower_idle_error, DUM against OUT, both sources on DUM | at most 20 mV | 14.8 mV | ff_hot | `ota_loop` |
| follower_error, the same while steering (stretch, unmet) | at most 20 mV | 112 mV | ff_hot | `ota_loop` |
| offset_mismatch, mismatch at the offset bench's OUT (stretch) | at most 1% | 0.42% | ss_cold | `offset` |
| lead_balance, DN-leading against UP-leading mean charge ratio | at most 1% | 0.084% | tt | `function` |
| trim_settle, DN current within 0.1% after a trim step from 15 to 16 | at most 1 us | 8.5 ns | ff_hot | `trim_step` |

`function` starts with the logic's reset outputs in the operating point. Its lead_balance figure is
0.31% at ss_cold and 0.61% at ff_hot, where the reset code 16 is not the corner's trimmed code. A trim
step from 15 to 16, which switches every slice, moves the DN current by a spike of 17 to 25% for about
2 ns, and the current is within 0.1% of its final value 5.4 to 8.5 ns after the step (`trim_step`, three
corners).

Two runs outside CI, at tt with the extracted `cp`, are recorded here, both made on 2026-12-23 from the
same commit as the table. `make skew-chgtol` ran `skew` with chgtol at 1e-17 instead of 1e-16, and each
comparison's charge moved by 0.007 fC at most, so the 50 ps steps (2.5 fC) are resolved. The INL figure
is less settled than that: on the schematic, reordering the same netlist moved it from 0.23% to 0.26%,
because the order changes ngspice's time steps. `make offset-duty` ran `offset` with SYNC at 45% duty:
the rising comparison gave +1.51 fC and the falling one +1247.5 fC (25 ns of UP), a pair offset of
-12.49 ns, as a locked loop would settle at.

## Using it

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 with its shared library, Icarus Verilog 13
(with `libvvp` for ngspice's `d_cosim`), Magic with the kit's sky130A set-up, Python 3.10 or newer,
and `signoff`, the project's sign-off command (it runs KLayout and Netgen for the drawn pump). From a
fresh clone:

```
make        # installs the Python package, builds the logic for co-simulation, draws cp, runs the function bench at tt
make test   # unit tests, then signoff run on every configuration in signoff/
```

`signoff` judges every figure against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends in SIGNOFF OPEN. To run
one bench at one corner while working, use `make bench BENCH=trim CORNER=ss_cold`. `make layout` draws
`cp` into `build/layout/cp.gds`, and `make layout-png` renders `doc/cp_layout.png` from it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | input | SYNC, 1 to 4 MHz, 50% duty |
| FB | input | divided switching clock, 50% duty |
| ACTIVE | input | 1 connects the flip-flop rail VDDF to VDD; 0 leaves VDDF a diode drop below VDD |
| HOLD | input | 1 holds both flip-flops reset at once; its fall is released between complete edge pairs |
| TRIM0 to TRIM4 | input | static DN trim code, binary, TRIM0 is the LSB, 16 is nominal |
| TEST_UP, TEST_DN | input | static test steering of the UP or DN source into OUT |
| IREF | input | 10 uA reference current sunk by the macro |
| OUT | output | pump output into the loop filter |

## Modes

| Mode | ACTIVE | HOLD | TEST_UP, TEST_DN | Pump |
|---|---|---|---|---|
| Standby | 0 | 1 | 0, 0 | both sources steered to DUM, OUT holds its voltage |
| Active | 1 | 0 | 0, 0 | the PFD steers UP and DN |
| UP-only test | 0 | 1 | 1, 0 | UP source into OUT, DN into DUM |
| DN-only test | 0 | 1 | 0, 1 | DN source into OUT, UP into DUM |
| Both test | 0 | 1 | 1, 1 | both sources into OUT |

`syncpump_ctrl` sequences these modes on the chip's 20 MHz clock. After the synchronised `en` rises it
raises `active` one clock later and drops `hold` four clocks after that. On sleep `hold` rises at once
and `active` falls one clock later. Its reset state is standby with trim code 16 and no test steering,
and the trim register loads `trim_in` on `trim_load`.

### Release after wake

A double-edge PFD pairs any REF edge with any FB edge, so the release of HOLD must fall between two
complete edge pairs. The release latch in `pfd` passes HOLD's fall only while no edge is in flight on
either input and the present relation of REF and FB (equal or opposite levels) is the one that has
prevailed over the last microsecond or so. The flip-flops are clocked from matched delayed copies of
REF and FB, about 2 ns late, so a fall that passes just before an edge still frees them in time for
it. The prevailing relation is filtered from REF XNOR FB while the clocks run, also in standby. After
power-up the filter starts from 0 V and needs 1 to 2.5 us of running clocks, a figure from schematic
transients run while the PFD was designed, not from a project bench. Until then there is no lock to
keep, so the first wake only decides which edges the loop pairs while it acquires.

### Trim

The tester forces OUT to mid-rail at 27 C and 1.8 V, reads the UP-only and DN-only currents with the
nominal code, and calls `sissyncpump.trim.trim_code(up, dn)`. Readings are currents out of OUT into the
forcing source, so UP-only is positive and DN-only negative. The procedure refuses a missing or
non-numeric reading, one of the wrong sign, one outside Icp +-20%, and readings that need a code more
than half a step outside 0 to 31. It flags codes 0 and 31 as saturated.

The gate lines of both sources are filtered (2 MOhm and 20 pF) to keep the reference noise off OUT.
After power-up the source currents need about 0.4 ms to settle within 0.2%, so the tester waits that
long before its readings. That figure comes from schematic start-up transients at the three corners,
run while the pump was designed; no project bench repeats it yet. A later trim load settles far
sooner, because the DAC steers each slice to the DN source or to a dump node held at the same level,
so its units conduct at every code: the DN current is within 0.1% of its final value 5.4 to 8.5 ns
after a step from code 15 to 16 (`trim_step`, extracted `cp`, three corners).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `detff`, `pfd`, `cp`, `trimdac`, `ota`, `bias` and the top `sissyncpump` |
| `rtl/` | `syncpump_ctrl.sv` |
| `layout/` | `cp.tcl`, the Magic script that draws `cp`, and `render.py`, which renders its picture |
| `benches/` | ngspice decks and command benches, one for each figure |
| `sissyncpump/` | the trim procedure and the bench measurements (edges, charge windows, the ideal PFD, the INL fit) |
| `tests/` | unit tests with known answers, and the planted faults in `tests/faults/` |
| `signoff/` | the macro's configuration, the drawn pump's own (`cp.toml`), the specification's limits and the list of open items |
| `doc/` | the design review, the design notes and the picture of the drawn pump |

## Status

The charge pump `cp`, with its trim DAC and gate filters, is drawn in Magic (`layout/cp.tcl`) and
every row of the macro simulates its extracted netlist. The PFD, `bias` and `ota` stay schematics.
`make crossings` runs each block's shorter benches at eight corners that cross the specification's
ranges, outside CI. Every binding and project row was met there on 2026-12-23 with `cp` extracted, and
`doc/design_notes.rst` holds the figures. Open items, printed by CI, are in `signoff/pending`: the Python
model and its gain row, the control logic's own bench, reset test and flow, the two planted faults that
need them, and the unmet stretch row follower_error.
