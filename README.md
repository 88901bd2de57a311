# sissyncpump

sissyncpump is a trimmed phase-frequency detector and charge-pump hard macro on SKY130 (sky130A). It
compares the rising and falling edges of a power-management chip's external SYNC clock (REF) with those
of its divided switching clock (FB) and pumps a charge proportional to their skew into the chip's
frequency-sync loop filter. The PFD is dead-zone free and built from two double-edge-triggered TSPC
flip-flops with LECTOR transistors in their output stages, on a rail that AVLS drops by a diode in
standby. The pump sources 50 uA each way, and a 5-bit DAC trims the DN source against the UP source,
so the main figure, UP/DN current match after trim, holds across the output range. A static pin,
EDGE, selects a mode that compares rising edges only, for a SYNC clock or an FB off 50% duty.

Supply 1.62 to 1.98 V, reference 1 to 4 MHz (50% duty with both edges compared), -40 to 125 C.

## Block diagram

```
              ACTIVE           TRIM[4:0] TEST_UP TEST_DN
         EDGE   |   HOLD            |       |
              | |    |              |       |
 REF --buf-->+v-v----v-+ UP,UPB  +--v-------v---------+
             |   pfd   |-------->|  cp  (+ trimdac)   |--- OUT ---> loop filter
 FB  --buf-->| DET-DFF |-------->|  UP src -> OUT|DUM |      R1 5k res_high_po
             | LECTOR  | DN,DNB  |  DN src -> OUT|DUM |      C1 500p, C2 50p cap_mim_m3_1
             | AVLS    |         |  mirror references |
             +---------+         +--^---------+-------+
                              IREF  |     DUM |   ^ OUT
                                    |  +------v---+--+
             bias -> vbnc vbpc ---->+  |     ota     |  5T follower, lvt pair, lvt mirror
                     vtail ----------->+-------------+

 syncpump_ctrl (SystemVerilog): clk rst_n en trim_in trim_load test_mode edge_mode
               -> active hold trim[4:0] test_up test_dn edge_rising
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, modes and sequencing,
the trim procedure, the model and its records, the crossing corners and the plots.

Every figure below comes from one `signoff run` on each configuration in `signoff/`, inside the CI run
of commit 72209ff on 2026-12-24 (`.ci/run` in a clean clone with an empty HOME, 65 min 3 s of wall time
on 8 cores, with four low-priority bench runs of the crossing corners beside it), at the tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C) corners. Both configurations ended in
SIGNOFF PASS. The spec rows of `signoff/sissyncpump.toml` took 3666 s and its faults 139 s; its bench
runs add up to 474 minutes, eight at a time, led by `model` (92), `function` (81), `offset_rising` (56)
and `skew_rising` (51). In the rows marked
extracted, `cp` is the netlist that Magic extracted from its drawn layout (capacitance only) and the
PFD, `bias` and `ota` are schematics. The bench named in each row made the figure, and the worst value
over the corners and samples that the row covers is given.

| Row | Limit | Value | Corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt, charge of every comparison over an ideal PFD's, rising-edge wake included | 0.9 to 1.1 | 0.987 to 1.008 | tt | extracted `cp` | `function` |
| function, the same at every corner | 0.5 to 1.5 | 0.981 to 1.018 | all | extracted `cp` | `function` |
| mismatch_trimmed, UP/DN mismatch after trim, 0.7 V to VDD-0.45 V | at most 3% | 0.51% | ff_hot | extracted `cp` | `trim` |
| mismatch_pretrim, the same at code 16 (reported) | none | 0.73% | ff_hot | extracted `cp` | `trim` |
| mismatch_samples, after trim, 30 mismatch samples | at most 3% | 0.40% | tt, sample 12 | extracted `cp` | `trim` |
| skew_gain, (Q(s) - Q(0)) / (Icp s) at +-50 ps | 0.5 to 1.5 | 1.04 to 1.17 | ss_cold | extracted `cp` | `skew` |
| inl, over +-200 ns at 2 MHz, of Icp x 200 ns | at most 1% | 0.14% | tt | extracted `cp` | `inl` |
| phase_offset, at zero skew after trim, 2 MHz, nominal devices | at most 150 ps | 33.5 ps | ss_cold | extracted `cp` | `offset` |
| leakage, OUT in standby, 0.7 V to VDD-0.45 V | at most 10 nA | 0.019 nA | ff_hot | extracted `cp` | `leak` |
| power, 4 MHz, IREF included | at most 0.55 mW | 0.311 mW | tt | extracted `cp` | `power` |
| follower_stability, phase margin, idle and steering | at least 60 deg | 83.6 deg | ff_hot | extracted `cp` | `ota_loop` |
| model_gain, model gain against the transistors | at most 3% | 1.12% (0.91 to 1.12%) | ss_cold | model and extracted `cp` | `model` |
| noise at 100 kHz while steering, .noise estimate (stretch) | at most 8 pA/rtHz | 7.68 pA/rtHz | tt | extracted `cp` | `noise` |
| logic_bench, failed checks against the reference model and the mode table's invariants | 0 | 0 | one | RTL, Verilator | `logic` |
| logic_reset, outputs unknown after reset | 0 | 0 | one | RTL, Icarus | `logic` |
| flow_setup, worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 4.32 ns | slow | routed netlist | `flow` |
| flow_hold, worst hold slack, the same | at least 0 ns | 0.155 ns | fast | routed netlist | `flow` |
| flow_violations, routing DRC and antenna | 0 | 0 | one | routed layout | `flow` |

The offset figures are of nominal devices. The trim sets the current match and not the delays of
the UP and DN paths, so device mismatch adds an offset that the trim leaves, and at 1.62 V and -40 C
it exceeds 150 ps in some mismatch samples (a schematic-level run of the whole macro with the kit's
mismatch models, made outside the project's benches; no bench here samples the offset).

`signoff/cp.toml` judges the drawn pump alone: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match of 173 devices and 19 ports, and its one row, mismatch_trimmed, at
0.51% worst (ff_hot), in a `trim` bench that reads `bias` and `ota` from `cells/` as bench
circuitry. The block is 209.9 x 136.3 um.

The project adds rows for the design review's cases, all with the extracted `cp`:

| Row | Limit | Value | Corner | Bench |
|---|---|---|---|---|
| pfd_quiet, widest UP or DN pulse at zero skew, 1 MHz, 5 us | at most 5 ns | 1.49 ns | ss_cold | `pfd_hold` |
| overlap, UP and DN both high at a zero-skew comparison | 0.7 to 1.5 ns | 0.80 to 1.06 ns | all | `offset` |
| model_overlap, the model's own t_ov | 0.7 to 1.5 ns | 0.80 to 1.06 ns | all | `model_timing` |
| release, first comparison after wake against the ideal | at most 2 ns | 0.37 ns | ss_cold | `release` |
| follower_idle_error, DUM against OUT, both sources on DUM | at most 20 mV | 14.6 mV | ff_hot | `ota_loop` |
| follower_error, the same while steering (stretch, unmet) | at most 20 mV | 112 mV | ff_hot | `ota_loop` |
| offset_mismatch, mismatch at the offset bench's OUT (stretch) | at most 1% | 0.40% | ff_hot | `offset` |
| lead_balance, DN-leading against UP-leading mean charge ratio | at most 1% | 0.016% | tt | `function` |
| trim_settle, DN current within 0.1% after trim steps 15 to 16, 0 to 31 and 31 to 0 (the worst) | at most 1 us | 18.4 ns | ff_hot | `trim_step` |
| pfd_quiet_rising, pfd_quiet in the rising-edge mode | at most 5 ns | 1.21 ns | ss_cold | `pfd_hold_rising` |
| release_rising, release in the rising-edge mode, HOLD's fall swept across rising pairs | at most 2 ns | 0.66 ns | ss_cold | `release_rising` |
| offset_rising, static phase offset after trim in the rising-edge mode, SYNC at 45% duty, abs(Q_rise)/Icp, worse divider phase | at most 150 ps | 76.8 ps | ss_cold | `offset_rising` |
| skew_gain_rising, skew gain of a rising comparison in the rising-edge mode at +-50 ps | 0.5 to 1.5 | 1.03 to 1.17 | ss_cold | `skew_rising` |
| gate_settle, source current within 0.2% after a 10 us VDD ramp, clocks stopped | at most 600 us | 511 us | ss_cold | `powerup` |
| relation_settle, 1 MHz clocks until the release window first opens, both modes | at most 2.5 us | 1.80 us | ss_cold | `powerup` |

Offset and skew gain at every corner of `benches/crossings.toml` and the three main corners, outside
CI, on the extracted `cp` of commit 7940da1 (its layout is that of commit 4c93741), schematic PFD,
`bias` and `ota`, from `signoff sim benches/crossings.toml offset` and `... skew` with `--samples 0`
on 2026-12-23. The pair offset is -(Q_rise + Q_fall)/(2 Icp) after the tester's trim; the skew gain
is the lowest and highest of the bench's four points, at code 16:

| Corner | Conditions | Pair offset | Overlap | Skew gain at +-50 ps |
|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | -10.9 ps | 0.86 ns | 1.032 to 1.120 |
| ss_cold | ss, 1.62 V, -40 C, passives high | -33.6 ps | 1.05 ns | 1.100 to 1.167 |
| ff_hot | ff, 1.98 V, 125 C, passives low | -19.7 ps | 0.80 ns | 1.034 to 1.079 |
| ss_cold_highvdd | ss, 1.98 V, -40 C, passives high | +4.1 ps | 0.84 ns | 1.028 to 1.088 |
| ff_hot_lowvdd | ff, 1.62 V, 125 C, passives low | -18.0 ps | 0.89 ns | 1.035 to 1.109 |
| ss_hot_highvdd | ss, 1.98 V, 125 C | -2.9 ps | 0.89 ns | 1.016 to 1.065 |
| ff_cold_lowvdd | ff, 1.62 V, -40 C | -34.3 ps | 0.89 ns | 1.074 to 1.193 |
| sf_27 | sf, 1.8 V, 27 C | +5.1 ps | 0.96 ns | 0.992 to 1.027 |
| fs_27 | fs, 1.8 V, 27 C | -15.8 ps | 0.89 ns | 1.058 to 1.151 |
| sf_cold_lowvdd | sf, 1.62 V, -40 C | -5.6 ps | 1.28 ns | 0.921 to 0.976 |
| sf_cold_highvdd | sf, 1.98 V, -40 C | +11.5 ps | 0.86 ns | 0.995 to 1.060 |
| sf_hot_lowvdd | sf, 1.62 V, 125 C | +0.0 ps | 1.07 ns | 0.994 to 1.028 |
| sf_hot_highvdd | sf, 1.98 V, 125 C | -0.9 ps | 0.95 ns | 1.014 to 1.054 |
| fs_cold_lowvdd | fs, 1.62 V, -40 C | -69.7 ps | 1.38 ns | 1.062 to 1.118 |
| fs_cold_highvdd | fs, 1.98 V, -40 C | -18.7 ps | 0.79 ns | 1.069 to 1.185 |
| fs_hot_lowvdd | fs, 1.62 V, 125 C | -4.2 ps | 1.00 ns | 1.037 to 1.089 |
| fs_hot_highvdd | fs, 1.98 V, 125 C | -12.7 ps | 0.85 ns | 1.065 to 1.119 |
| ss_cold_lowrc | ss, 1.62 V, -40 C, passives low | -36.1 ps | 0.95 ns | 1.086 to 1.137 |
| ff_hot_highrc | ff, 1.98 V, 125 C, passives high | -20.4 ps | 0.97 ns | 1.035 to 1.088 |

With nominal devices the offset stays within its 150 ps limit at every corner. It misses the
design's own 30 ps aim at four corners, all at 1.62 V and -40 C, and the skew gain misses its 0.85 to
1.15 aim at four; both stand in `signoff/pending`, and the design notes give the cause (the steering
switches' edges) and three attempts to remove it.

The five planted faults are caught in the same run: `fault_circuit_one` (standard-Vt follower mirror)
by follower_idle_error at 207 mV (ss_cold), `fault_circuit_model` (reset-delay gate ten times too long)
by model_overlap at 4.33 to 4.86 ns, `fault_circuit_rising` (the FB divider of the rising-edge mode
clocked from a tap of the other sense) by pfd_quiet_rising at 500.9 to 501.9 ns, `fault_logic` (`hold`
released three clocks after `active`) by logic_bench with 27,297 failed checks, and `fault_layout` (one
DN base unit wired as a dummy) by LVS of `cp`.

Runs outside CI, each recorded in the datasheet with its figures, were made on 2026-12-23 from commit
41dedef, before the pump was redrawn and its DAC given a cascode a slice, so their circuits are older
than those of the table, and were not run again; `make offset-duty` was run again at commit cfff8dc
on 2026-12-24:

| Run | What it gives | Figures |
|---|---|---|
| `make skew-chgtol` | `skew` at tt with chgtol 1e-17 in place of 1e-16 | each comparison's charge moved by 0.007 fC at most, so the 2.5 fC of a 50 ps step is resolved |
| `make offset-duty` | `offset` at tt with SYNC at 45% duty, both edges compared | Q_rise +1.68 fC, Q_fall +1246.8 fC, pair -12.49 ns |
| `make model-inl` | model INL over half a period either way at 1, 2 and 4 MHz | 0.055%, 0.059%, 0.041% |
| `make model-duty` | model pair figure against SYNC duty, 40 to 60% at 2 MHz | -24.95 to +25.01 ns |
| `make model-yield` | 300-sample trim yield at tt from the 30 samples of the CI run of 24dbeb4 | 300 of 300 within 3%, worst 0.41% |
| `make crossings` (commit dac6bfc, the earlier layout) | eight crossing corners | every binding and project row met |
| `make mismatch-hot` (commit 610fc5b, 2026-12-24) | `pfd_hold_rising` under 30 mismatch samples at ss, 1.98 V, 125 C | 0.86 to 1.50 ns, met |
| `signoff sim benches/crossings.toml pfd_hold_rising` (commit 610fc5b, 2026-12-24) | the mode's charge hold at the sixteen crossing corners | 0.71 to 1.32 ns, met |
| `RISING_DUTY=0.2` and `0.8` with `offset_rising` (circuit of commit 610fc5b, 2026-12-24) | the mode's offset with REF at 20% and 80% duty at tt, ss_cold and ff_hot | 15.0 to 76.5 ps and 15.4 to 77.7 ps, met |
| `make model-ripple` (commit 77a9d39) | the double-edge duty ripple at 45% duty, model | 40.99, 17.71 and 7.67 mV at 1, 2 and 4 MHz |
| `make rising-duty` (commit ed4e7fb, 2026-12-24, schematic PFD; `powerup` with the extracted `cp`) | `release_rising` and the `powerup` relation runs of the rising-edge mode with REF at 20% and 80% duty, at tt, ss_cold and ff_hot | `release_rising` 0.17 to 0.73 ns, met; the relation runs fail their check at both duties (design review row 39) |
| `signoff sim benches/crossings.toml release_rising` (commit 0cb3296, 2026-12-24, schematic PFD) | the mode's first comparison after wake at the sixteen crossing corners | met at fifteen, 0.13 to 0.51 ns; 290.0 ns at sf, 1.62 V, 125 C |
| `signoff sim benches/crossings.toml offset_rising` and `skew_rising` (commit 0cb3296, 2026-12-24, extracted `cp`, schematic PFD, `bias` and `ota`) | the mode's offset and skew gain at the sixteen crossing corners | 15.7 to 110.9 ps and 0.911 to 1.212, met |

The INL figure of the `inl` bench is less settled than its 0.14% suggests: on the schematic,
reordering the same netlist moved it from 0.23% to 0.26%, because the order changes ngspice's time
steps.

## Using it

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 with its shared library, Icarus Verilog 13
(with `libvvp` for ngspice's `d_cosim`), Verilator 5 with a C++ compiler, Magic with the kit's sky130A
set-up, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.10 or newer, and
`signoff`, the project's sign-off command (it runs KLayout and Netgen for the drawn pump). From a fresh
clone:

```
make        # installs the Python package, builds the logic for co-simulation, draws cp, runs the function bench at tt
make test   # unit tests, then signoff run on every configuration in signoff/
```

`signoff` judges every figure against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` as unmet binding rows it ends in
SIGNOFF OPEN. To run one bench at one corner while working, use `make bench BENCH=trim CORNER=ss_cold`.
`make logic` and `make flow` run the control logic's bench and its OpenROAD flow, `make layout` draws
`cp` into `build/layout/cp.gds`, and `make layout-png` renders `doc/cp_layout.png` from it. `make
records` runs the model's records, and `python3 doc/plots.py build/signoff/sissyncpump "run name"`
redraws the datasheet's plots from a sign-off run (with matplotlib, from `pip install -e ".[plot]"`).

The pins, modes, sequencing and trim procedure are in the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `detff`, `pfd`, `cp`, `trimdac`, `ota`, `bias` and the top `sissyncpump` |
| `rtl/` | `syncpump_ctrl.sv` |
| `flow/` | the OpenROAD flow's settings and constraints for `syncpump_ctrl`, and `run.py`, which runs it |
| `layout/` | `cp.tcl`, the Magic script that draws `cp`, and `render.py`, which renders its picture |
| `benches/` | ngspice decks and command benches, one for each figure; `benches/logic/` holds the control logic's testbenches |
| `sissyncpump/` | the trim procedure, the pump model and its records, and the bench measurements (edges, charge windows, the ideal PFD, the INL fit) |
| `tests/` | unit tests with known answers, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the macro's configuration, the drawn pump's own (`cp.toml`), the specification's limits and the list of open items |
| `doc/` | the datasheet, the design review, the design notes, the plots with their generator, and the 30 trim samples that the yield record reads (`doc/records/`, generated by `python3 -m sissyncpump.records samples`) |

## Status

Every part of the specification is built: the macro at transistor level with `cp` drawn and extracted,
the Python model with its gain row and records, the trim procedure, the control logic with its bench,
reset test and routed flow, and the planted faults. Beyond it, the rising-edge mode, the logic's
agreement stage and the power-up bench are built, with their rows met at the three sign-off corners.
The rising-edge mode's dividers now run on two local phases that are never on together, so they no
longer miss toggles at 125 C; the edge mode is taken with the enable; `offset_rising` covers both
divider phases; the model gives the double-edge duty ripple from the loop filter's steady state; and
`leak` solves at abstol and gmin 1e-15. The model fault now aims at the short `model_timing` bench and
the mode's long benches take a coarser maximum step, so the clean-clone CI run fell from 113 to 65
minutes, still above the 60 aimed at. `signoff/pending`, which CI prints, holds the unmet stretch
row follower_error, which gates nothing (the idle branch sits up to 112 mV from OUT while it carries a
whole source); the design's 30 ps offset aim and 0.85 to 1.15 skew-gain aim, each missed at four
crossing corners after three recorded attempts; the loop-filter range; the rising-edge mode's
`release_rising` missed at one crossing corner (a HOLD fall exactly at a REF rise) and its benches not
yet run at a 50 ps step; the release window that can
open on a stale relation at start-up (design review row 39; a timed window was built and taken out
again after it failed `release_rising` at ss_cold); the mode's duty range and its wake with a skew
beyond a quarter period; and the drawing of the other leaves and the top level.
