* sissyncpump cascode bias

.subckt bias VBN VBNC VBPC VTAIL VDD VSS

* Bias the pMOS cascodes
* Five legs of two stacked units give 5 uA in the array's width and length bin.
XVBPC_SINK_UPPER0 VBPC VBN vbpc_sink_leg0 VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA a leg
XVBPC_SINK_LOWER0 vbpc_sink_leg0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=5.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ L 5.5 trims the leg to 1 uA
XVBPC_SINK_UPPER1 VBPC VBN vbpc_sink_leg1 VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_LOWER1 vbpc_sink_leg1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=5.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_UPPER2 VBPC VBN vbpc_sink_leg2 VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_LOWER2 vbpc_sink_leg2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=5.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_UPPER3 VBPC VBN vbpc_sink_leg3 VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_LOWER3 vbpc_sink_leg3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=5.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_UPPER4 VBPC VBN vbpc_sink_leg4 VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVBPC_SINK_LOWER4 vbpc_sink_leg4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=5.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* In each pMOS stack the supply-side device runs in triode. Its drop sets the Vds
* of the pump's pMOS mirror, and the upper device copies the cascode's Vgs.
XVBPC_TRIODE vbpc_stack VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.18 V across it at tt
XVBPC_DIODE VBPC VBPC vbpc_stack VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pMOS cascode density

* Bias the nMOS cascodes
* The ground-side device of the nMOS stack runs in triode in the same way.
XVBNC_SOURCE_TRIODE vbnc_source_stack VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the VBPC stack, 5 uA
XVBNC_SOURCE VBNC VBPC vbnc_source_stack VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVBNC_DIODE VBNC VBNC vbnc_stack VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ nMOS cascode density
XVBNC_TRIODE vbnc_stack VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=4.75 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ about 0.24 V across it at tt

* Bias the OTA tail
XVTAIL_SOURCE_TRIODE0 vtail_stack0 VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two stack copies for 10 uA
XVTAIL_SOURCE0 VTAIL VBPC vtail_stack0 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVTAIL_SOURCE_TRIODE1 vtail_stack1 VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVTAIL_SOURCE1 VTAIL VBPC vtail_stack1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVTAIL_DIODE0 VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 of the tail's 15 units, so 10 uA here sets 75 uA there
XVTAIL_DIODE1 VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends bias
