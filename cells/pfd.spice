* pfd phase-frequency detector

.subckt pfd REF FB ACTIVE HOLD EDGE UP UPB DN DNB VDD VSS

* AVLS header
Xactive_inv ACTIVE active_b VDD VSS VDD pfd_inv $ minimum
XMswitch VDDF active_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps VDDF droop small at the reset edges
XMdiode VDD VDD VDDF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries leakage only
XMdecap VSS VDDF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 270 fF for the reset edges

* REF delay line
* ref_clk trails REF by more than the release path from HOLD to the flip-flops, and
* ref_late trails ref_clk, so the latch opens only when no edge is on its way to a clock.
* The late taps branch off before the clock select, so they follow REF in both modes.
Xref_1 REF ref_1 VDD VSS VDD pfd_inv $ minimum
Xref_2 ref_1 ref_early VDD VSS VDD pfd_inv $ minimum
Xref_3 ref_early ref_3 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_4 ref_3 ref_4 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_5 ref_4 ref_5 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_6 ref_5 ref_6 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_7 ref_6 ref_7 VDD VSS VDD pfd_inv $ minimum, sharpens the clock edge
Xref_8 ref_7 ref_8 VDD VSS VDD pfd_inv $ minimum, light load on ref_7
Xref_9 ref_8 ref_9 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_10 ref_9 ref_10 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_11 ref_10 ref_late_b VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xref_12 ref_late_b ref_late VDD VSS VDD pfd_inv $ minimum

* FB delay line
Xfb_1 FB fb_1 VDD VSS VDD pfd_inv $ minimum
Xfb_2 fb_1 fb_early VDD VSS VDD pfd_inv $ minimum
Xfb_3 fb_early fb_3 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_4 fb_3 fb_4 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_5 fb_4 fb_5 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_6 fb_5 fb_6 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_7 fb_6 fb_7 VDD VSS VDD pfd_inv $ minimum, sharpens the clock edge
Xfb_8 fb_7 fb_8 VDD VSS VDD pfd_inv $ minimum, light load on fb_7
Xfb_9 fb_8 fb_9 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_10 fb_9 fb_10 VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_11 fb_10 fb_late_b VDD VSS VDD pfd_inv nlen=1 plen=1 $ L 1, about 0.4 ns a stage
Xfb_12 fb_late_b fb_late VDD VSS VDD pfd_inv $ minimum

* rising-edge mode
Xedge_inv EDGE edge_b VDD VSS VDD pfd_inv $ minimum, static
Xdivide_run held edge_b divide_run VDD VSS VDD pfd_nor2 $ default, static

* REF and FB halved
* Each divider counts the rising edges of its input, taken at ref_7 and fb_7 beside the clock
* select, so the delay line ahead of the select keeps its load and its timing.
* The dividers are cleared by the latched release, so they start together, and they stand
* still with EDGE low.
Xref_gate ref_7 edge_b ref_count VDD VSS VDD pfd_nor2 $ default
Xref_half ref_count divide_run ref_half ref_half_b VDD VSS pfd_divider
Xfb_gate fb_7 edge_b fb_count VDD VSS VDD pfd_nor2 $ default
Xfb_half fb_count divide_run fb_half fb_half_b VDD VSS pfd_divider

* clock select
* In the rising-edge mode the divider's phases delay the clock, and ref_late still trails
* ref_clk by 0.53 ns or more over the crossing corners.
Xref_select ref_7 edge_b ref_half_b EDGE ref_clk VDD VSS VDD pfd_aoi22 wn=0.84 wp=1.68 $ stacks as a minimum inverter
Xfb_select fb_7 edge_b fb_half_b EDGE fb_clk VDD VSS VDD pfd_aoi22 wn=0.84 wp=1.68 $ stacks as a minimum inverter

* no edge in flight
* The quiet terms use REF and FB themselves, one gate ahead of the relation terms,
* so the window always closes before it could glitch open.
Xref_quiet REF ref_late_b ref_1 ref_late ref_quiet VDD VSS VDD pfd_aoi22 $ default, any speed will do
Xfb_quiet FB fb_late_b fb_1 fb_late fb_quiet VDD VSS VDD pfd_aoi22 $ default, any speed will do

* present relation, both senses
Xsame ref_early fb_1 ref_1 fb_early same VDD VSS VDD pfd_aoi22 $ default, drives the filter
Xsame_b ref_early fb_early ref_1 fb_1 same_b VDD VSS VDD pfd_aoi22 $ default

* prevailing relation filter
XRfilt_1 same filt_1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRfilt_2 filt_1 filt_2 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRfilt_3 filt_2 filt_3 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRfilt_4 filt_3 filt_4 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRfilt_5 filt_4 filt VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XCfilt filt VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, tau about 1 us

* prevailing relation threshold with hysteresis
* Each feedback device is five W 0.42 L 4 units in series, because a single L 20 device falls
* in a model bin whose ss parameters fail ngspice's own check (Pclm not positive).
XMsch_1 sch_p filt VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long, little current with filt mid-rail
XMsch_2 pol_b filt sch_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the nMOS, centres the thresholds
XMsch_3_0 sch_p pol_b sch_p_fb1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis
XMsch_3_1 sch_p_fb1 pol_b sch_p_fb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_3_2 sch_p_fb2 pol_b sch_p_fb3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_3_3 sch_p_fb3 pol_b sch_p_fb4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_3_4 sch_p_fb4 pol_b VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_4 sch_n filt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little current with filt mid-rail
XMsch_5 pol_b filt sch_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little current with filt mid-rail
XMsch_6_0 sch_n pol_b sch_n_fb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis
XMsch_6_1 sch_n_fb1 pol_b sch_n_fb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_6_2 sch_n_fb2 pol_b sch_n_fb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_6_3 sch_n_fb3 pol_b sch_n_fb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsch_6_4 sch_n_fb4 pol_b VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpol_inv pol_b pol VDD VSS VDD pfd_inv $ minimum

* release window
Xmatch same pol_b same_b pol match VDD VSS VDD pfd_aoi22 $ default
Xclosed ref_quiet fb_quiet match closed VDD VSS VDD pfd_nand3 $ default

* release latch
Xclear closed HOLD clear VDD VSS VDD pfd_nor2 $ default
Xheld clear hold_b held VDD VSS VDD pfd_nor2 $ default
Xheld_b HOLD held hold_b VDD VSS VDD pfd_nor2 $ default

* reset gate
* The delay is a poly resistor into a gate capacitor, whose corners partly cancel those of the logic.
Xboth q_up q_dn both_b VDDF VSS VDDF pfd_nand2 wn=0.84 $ drives the delay resistor
XRdelay both_b both_delayed VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 20 kOhm, sets the overlap near 1 ns
XMdelay VSS both_delayed VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 fF of gate
XMreset_na RST both_delayed reset_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low-Vt, sharp switch on the slow delay edge
XMreset_nb reset_mid hold_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the upper nMOS
XMreset_pa RST both_delayed VDDF VDDF sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ low-Vt, drives both reset inputs
XMreset_pb RST hold_b VDDF VDDF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold needs no speed

* flip-flops
Xff_up ref_clk RST q_up VDDF VDD VSS detff
Xff_dn fb_clk RST q_dn VDDF VDD VSS detff

* UP buffers
* The pass gate stands in for an inverter, so UP and UPB switch together.
Xup_0 q_up up_0 VDD VSS VDD pfd_inv $ minimum, light load on Q
XMup_tgn up_0 VDD up_tg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as an inverter's nMOS
XMup_tgp up_0 VSS up_tg VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter's pMOS
Xup_out up_tg UP VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ drives 20 fF of switch gate
Xupb_1 up_0 upb_1 VDD VSS VDD pfd_inv $ minimum
Xupb_out upb_1 UPB VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ drives 20 fF of switch gate

* DN buffers
Xdn_0 q_dn dn_0 VDD VSS VDD pfd_inv $ minimum, light load on Q
XMdn_tgn dn_0 VDD dn_tg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as an inverter's nMOS
XMdn_tgp dn_0 VSS dn_tg VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter's pMOS
Xdn_out dn_tg DN VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ drives 20 fF of switch gate
Xdnb_1 dn_0 dnb_1 VDD VSS VDD pfd_inv $ minimum
Xdnb_out dnb_1 DNB VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ drives 20 fF of switch gate

.ends pfd

* toggle flip-flop, rising edge, cleared low
* A static master-slave pair with pass-gate inputs and clocked keepers. The pass gates run on
* local two-phase clocks from a cross-coupled NOR pair, so the master has shut before the slave
* opens and Q can never race back into the master. The keepers' pass gates are long, so a pass
* gate's driver always overrides the keeper of the node that it writes while the phases change,
* and the keepers' inverters stay minimum to keep QB's edges sharp and alike.
.subckt pfd_divider CK CLEAR_B Q QB VP VN
Xclear_inv CLEAR_B clear VP VN VP pfd_inv $ minimum, static

* two-phase clocks, never both on
Xclock_inv CK clock_b VP VN VP pfd_inv $ minimum, sharpens the gate's slow rise
Xmaster_raw CK slave_on master_raw VP VN VP pfd_nor2 $ default
Xmaster_on_b master_raw master_on_b VP VN VP pfd_inv $ minimum
Xmaster_on master_on_b master_on VP VN VP pfd_inv $ minimum, turns off last and frees the slave phase
Xslave_raw clock_b master_on slave_raw VP VN VP pfd_nor2 $ default
Xslave_on_b slave_raw slave_on_b VP VN VP pfd_inv $ minimum
Xslave_on slave_on_b slave_on VP VN VP pfd_inv $ minimum, turns off last and frees the master phase

* master, open while CK is low
XMmaster_in_n Q master_on master VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMmaster_in_p Q master_on_b master VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_gate master clear master_b VP VN VP pfd_nor2 $ default, the clear sets master_b low
Xmaster_keep master_b master_keep VP VN VP pfd_inv $ minimum, light load on master_b
XMmaster_keep_n master_keep master_on_b master VN sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weaker than the pass gate's driver
XMmaster_keep_p master_keep master_on master VP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weaker than the pass gate's driver

* slave, open while CK is high
XMslave_in_n master_b slave_on slave VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMslave_in_p master_b slave_on_b slave VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_gate slave CLEAR_B QB VP VN VP pfd_nand2 $ default, the clear sets QB high
Xslave_keep QB slave_keep VP VN VP pfd_inv $ minimum, light load on QB
XMslave_keep_n slave_keep slave_on_b slave VN sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weaker than the pass gate's driver
XMslave_keep_p slave_keep slave_on slave VP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weaker than the pass gate's driver

* output, fed back as the next state
Xq QB Q VP VN VP pfd_inv $ minimum
.ends pfd_divider

* inverter, sized by its instance
.subckt pfd_inv A Y VP VN NW wn=0.42 wp=0.84 nlen=0.15 plen=0.15
XMn Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp Y A VP NW sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_inv

* two-input NAND
.subckt pfd_nand2 A B Y VP VN NW wn=0.64 wp=0.84
XMna Y A mid VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb mid B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa Y A VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb Y B VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand2

* three-input NAND
.subckt pfd_nand3 A B C Y VP VN NW wn=0.84 wp=0.84
XMna Y A mid_1 VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb mid_1 B mid_2 VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMnc mid_2 C VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa Y A VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb Y B VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpc Y C VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand3

* two-input NOR
.subckt pfd_nor2 A B Y VP VN NW wn=0.42 wp=1.26
XMna Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa mid A VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb Y B mid NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nor2

* AND-OR-invert, Y = not (A1 A2 + B1 B2)
.subckt pfd_aoi22 A1 A2 B1 B2 Y VP VN NW wn=0.64 wp=1.26
XMna1 Y A1 mid_a VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMna2 mid_a A2 VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb1 Y B1 mid_b VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMnb2 mid_b B2 VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMpa1 top A1 VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpa2 top A2 VP NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb1 Y B1 top NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMpb2 Y B2 top NW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_aoi22
