* sissyncpump trim DAC

.subckt trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE SUM DUMP VDD VSS

* Steer every slice to SUM or to DUMP
* The units conduct at every code and DUMP sits at SUM's level, so a code change
* leaves the unit drains still and puts no channel charge on the filtered gate.

* Slice 0, 1 unit
XUNIT0_0 slice0 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, L 14 rather than 16 to make up the narrow-width loss
XSWITCH0 SUM TRIM0 slice0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 mV at 4 uA
XDUMP0 DUMP trim0_b slice0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV0_N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV0_P trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Slice 1, 2 units
XUNIT1_0 slice1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT1_1 slice1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWITCH1 SUM TRIM1 slice1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP1 DUMP trim1_b slice1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1_N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1_P trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Slice 2, 4 units
XUNIT2_0 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_1 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_2 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_3 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWITCH2 SUM TRIM2 slice2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP2 DUMP trim2_b slice2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XSWITCH3 SUM TRIM3 slice3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP3 DUMP trim3_b slice3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XSWITCH4 SUM TRIM4 slice4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUMP4 DUMP trim4_b slice4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV4_N trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV4_P trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trimdac
