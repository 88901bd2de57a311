* double-edge TSPC flip-flop

.subckt detff CLK RST Q VDDF VDD VSS

* clock phases
* The pass gate matches the inverter's delay, so a rising and a falling edge set Q equally late.
XM1 clk_fall CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
XM2 clk_fall CLK VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nMOS for equal edges
XM3 clk_rise VDDF CLK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter's nMOS
* Keep this well at VDD, because CLK swings to full VDD while VDDF is lowered.
XM4 clk_rise VSS CLK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter's pMOS

* reset inverter
XM5 reset_b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall, it starts the clear of Q
XM6 reset_b RST VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ ends the reset within the overlap

* rising half, arm node
* Every device on arm_rise is high-Vt or long, because the node floats low for a whole clock-high phase after a reset.
XM7 arm_rise_top RST VDDF VDDF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, under 0.2 nA off at ff_hot
XM8 arm_rise clk_rise arm_rise_top VDDF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, under 0.2 nA off at ff_hot
XM9 arm_rise RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for leakage

* rising half, set node
XM10 set_rise clk_rise set_rise_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock on top, the stack outdrives the keeper
XM11 set_rise_mid arm_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the clock device
XM12 set_rise reset_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast clear of the set node

* rising half, keeper
* The reset opens the keeper's pull-down, because at a 0.73 V standby rail (ss_cold) the reset pMOS cannot overpower it.
XM13 keep_rise set_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM14 keep_rise set_rise VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM15 set_rise keep_rise keep_rise_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the set node leaks at most nanoamps
XM16 keep_rise_foot reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only a switch
XM17 set_rise keep_rise VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the set stack wins

* falling half, arm node
XM18 arm_fall_top RST VDDF VDDF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, under 0.2 nA off at ff_hot
XM19 arm_fall clk_fall arm_fall_top VDDF sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, under 0.2 nA off at ff_hot
XM20 arm_fall RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for leakage

* falling half, set node
XM21 set_fall clk_fall set_fall_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock on top, the stack outdrives the keeper
XM22 set_fall_mid arm_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the clock device
XM23 set_fall reset_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast clear of the set node

* falling half, keeper
XM24 keep_fall set_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM25 keep_fall set_fall VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM26 set_fall keep_fall keep_fall_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the set node leaks at most nanoamps
XM27 keep_fall_foot reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only a switch
XM28 set_fall keep_fall VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the set stack wins

* LECTOR NAND of the set nodes
* The leakage-control pair is low-Vt: at standard Vt a high Q stalls at VDDF less 0.78 V at ss_cold.
XM29 lector_p set_rise VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
XM30 lector_p set_fall VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
XM31 Q lector_n lector_p VDDF sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ lvt minimum L, wide for the Q rise
XM32 Q lector_p lector_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wide, the Q fall sets the overlap
XM33 lector_n set_rise lector_mid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack as wide as the low-Vt nMOS
XM34 lector_mid set_fall VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack as wide as the low-Vt nMOS

.ends detff
