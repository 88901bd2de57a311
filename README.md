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

RESULTS_TABLE

## Using it

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 with its shared library, Icarus Verilog 13
(with `libvvp` for ngspice's `d_cosim`), Python 3.10 or newer, and `signoff`, the project's sign-off
command. From a fresh clone:

```
make        # builds the logic for co-simulation and runs the function bench at tt
make test   # unit tests, then signoff run on signoff/sissyncpump.toml
```

`signoff` judges every figure against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends in SIGNOFF OPEN. To run
one bench at one corner while working, use `make bench BENCH=trim CORNER=ss_cold`.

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
power-up the filter needs about 2.5 us of running clocks. Until then there is no lock to keep, so the
first wake only decides which edges the loop pairs while it acquires.

### Trim

The tester forces OUT to mid-rail at 27 C and 1.8 V, reads the UP-only and DN-only currents with the
nominal code, and calls `sissyncpump.trim.trim_code(up, dn)`. Readings are currents out of OUT into the
forcing source, so UP-only is positive and DN-only negative. The procedure refuses a missing or
non-numeric reading, one of the wrong sign, one outside Icp +-20%, and readings that need a code more
than half a step outside 0 to 31. It flags codes 0 and 31 as saturated.

The gate lines of both sources are filtered (2 MOhm and 20 pF) to keep the reference noise off OUT.
After power-up the source currents need about 0.4 ms to settle within 0.2%, so the tester waits that
long before its readings.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `detff`, `pfd`, `cp`, `trimdac`, `ota`, `bias` and the top `sissyncpump` |
| `rtl/` | `syncpump_ctrl.sv` |
| `benches/` | ngspice decks and command benches, one for each figure |
| `sissyncpump/` | the trim procedure and the bench measurements (edges, charge windows, the ideal PFD, the INL fit) |
| `tests/` | unit tests with known answers |
| `signoff/` | the configuration, the specification's limits and the list of open items |
| `doc/` | the design review and the design notes |

## Status

Every block is a first-cut schematic and the macro is judged at transistor level at the tt, ss_cold
and ff_hot corners. No block is drawn yet. Open items, printed by CI, are in `signoff/pending`: the
Python model and its gain row, the control logic's own bench, reset test and flow, the drawn `cp` and
the four planted faults.
