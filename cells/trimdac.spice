* sissyncpump trim DAC

.subckt trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE SUM VSS

* Slice 0, 1 unit
XUNIT0_0 slice0 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, L 14 rather than 16 to make up the narrow-width loss
XSWITCH0 SUM TRIM0 slice0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 15 mV at 4 uA

* Slice 1, 2 units
XUNIT1_0 slice1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT1_1 slice1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWITCH1 SUM TRIM1 slice1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slice 2, 4 units
XUNIT2_0 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_1 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_2 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNIT2_3 slice2 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWITCH2 SUM TRIM2 slice2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

.ends trimdac
