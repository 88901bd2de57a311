* sissyncpump trim DAC

.subckt trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE CASCODE OUT VDD VSS

* Cascode every slice, then steer it to OUT or to VDD
* Each slice carries its own current at every code through its own cascode, so a code
* change moves neither the slice's unit drains nor the DN base's, and puts no charge on
* the filtered gate through their gate-drain capacitance.

* Slice 0, 1 unit
XUNIT0_0 slice0 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, L 14 rather than 16 to make up the narrow-width loss
XCASCODE0 slice0_drain CASCODE slice0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short to fit beside the switches; the few mV of Vds between slices moves an L 14 unit by far less than a step
XSWITCH0 OUT TRIM0 slice0_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 mV at 4 uA
XDUMP0 VDD trim0_b slice0_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV0_N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV0_P trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Slice 1, 2 units
XUNIT1_0 slice1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT1_1 slice1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASCODE1 slice1_drain CASCODE slice1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWITCH1 OUT TRIM1 slice1_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP1 VDD trim1_b slice1_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1_N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1_P trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Slice 2, 4 units
XUNIT2_0 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_1 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_2 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_3 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASCODE2 slice2_drain CASCODE slice2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWITCH2 OUT TRIM2 slice2_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP2 VDD trim2_b slice2_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV2_N trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2_P trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Slice 3, 8 units
XUNIT3_0 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_1 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_2 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_3 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_4 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_5 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_6 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT3_7 slice3 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASCODE3 slice3_drain CASCODE slice3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWITCH3 OUT TRIM3 slice3_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP3 VDD trim3_b slice3_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV3_N trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV3_P trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Slice 4, 16 units
XUNIT4_0 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_1 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_2 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_3 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_4 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_5 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_6 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_7 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_8 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_9 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_10 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_11 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_12 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_13 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_14 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT4_15 slice4 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASCODE4 slice4_drain CASCODE slice4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWITCH4 OUT TRIM4 slice4_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP4 VDD trim4_b slice4_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV4_N trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV4_P trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trimdac
