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
* In the rising-edge mode the divider adds 0.12 to 0.34 ns to the clock over the corners,
* and ref_late still trails ref_clk by more than 0.9 ns.
Xref_select ref_7 edge_b ref_half_b EDGE ref_clk VDD VSS VDD pfd_aoi22 wn=0.84 wp=1.68 $ stacks as a minimum inverter
Xfb_select fb_7 edge_b fb_half_b EDGE fb_clk VDD VSS VDD pfd_aoi22 wn=0.84 wp=1.68 $ stacks as a minimum inverter

* no edge in flight
* The quiet terms use REF and FB themselves, one gate ahead of the relation terms,
* so the window always closes before it could glitch open.
Xref_quiet REF ref_late_b ref_1 ref_late ref_quiet VDD VSS VDD pfd_aoi22 $ default, any speed will do
Xfb_quiet FB fb_late_b fb_1 fb_late fb_quiet VDD VSS VDD pfd_aoi22 $ default, any speed will do

* present relation, high while REF and FB stand equal
Xsame ref_early fb_1 ref_1 fb_early same VDD VSS VDD pfd_aoi22 $ default

* rising edges counted, for the rising-edge mode
* Each toggle moves within about 1 ns of its input's rise (tt), before the quiet terms end,
* so the window is shut before the relation below moves.
Xref_toggle ref_early ref_1 ref_4 ref_3 ref_odd ref_odd_b VDD VSS pfd_toggle
Xfb_toggle fb_early fb_1 fb_4 fb_3 fb_odd fb_odd_b VDD VSS pfd_toggle
Xrising_same ref_odd fb_odd_b ref_odd_b fb_odd rising_same VDD VSS VDD pfd_aoi22 $ default, high while the counts agree

* relation whose intervals are timed
* Every edge that the mode compares moves it, so the first such edge after the clocks stand
* still always starts a new interval.
Xlead_b EDGE rising_same edge_b same lead_b VDD VSS VDD pfd_aoi22 $ default, static select
Xlead lead_b lead VDD VSS VDD pfd_inv $ minimum

* interval start pulses
* A glitch of the relation shorter than this line starts no new interval. Each ramp is set
* to its threshold in the pulse that starts its interval, and the other ramp waits for the
* same pulse before it falls, so the pulse's width cancels.
Xlead_1 lead lead_1 VDD VSS VDD pfd_inv nlen=4 plen=4 $ L 4, about 8 ns a stage at ss_cold
Xlead_2 lead_1 lead_2 VDD VSS VDD pfd_inv nlen=4 plen=4 $ L 4, about 8 ns a stage at ss_cold
Xlead_3 lead_2 lead_late_b VDD VSS VDD pfd_inv nlen=4 plen=4 $ L 4, about 8 ns a stage at ss_cold
Xlead_4 lead_late_b lead_late VDD VSS VDD pfd_inv nlen=4 plen=4 $ L 4, about 8 ns a stage at ss_cold
Xhigh_start lead_b lead_late high_start VDD VSS VDD pfd_nor2 $ default
Xhigh_start_b high_start high_start_b VDD VSS VDD pfd_inv $ minimum
Xlow_start lead lead_late_b low_start VDD VSS VDD pfd_nor2 $ default
Xlow_start_b low_start low_start_b VDD VSS VDD pfd_inv $ minimum
Xhigh_fall lead low_start high_fall VDD VSS VDD pfd_nor2 $ default
Xlow_fall lead_b high_start low_fall VDD VSS VDD pfd_nor2 $ default

* ramp bias
* The sources and sinks are copies of one reference, so each interval is timed up and
* down at the same rate and the comparison holds at every corner.
XRbias_1 VDD bias_1 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm, about 2 uA
XRbias_2 bias_1 bias_2 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRbias_3 bias_2 bias_3 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRbias_4 bias_3 bias_4 VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XRbias_5 bias_4 vbn VSS sky130_fd_pr__res_high_po_0p35 l=100 $ five of about 100 kOhm
XMbias_n vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ reference diode, six times a sink
XMbias_copy vbp vbn bias_copy_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a sink, about 300 nA at tt
XMbias_copy_on bias_copy_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a sink's switch, always on
XMbias_p vbp vbp bias_p_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a source
XMbias_p_on bias_p_2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a source's switch, always on

* high intervals timed
* The ramp rises from its sense threshold through a high interval and falls through the
* next low one, so its sense output rises once the low interval has outlasted the high.
XMhigh_up_on high_up_2 lead_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMhigh_up ramp_high vbp high_up_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, faces the ramp
XMhigh_down ramp_high vbn high_down_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, faces the ramp
XMhigh_down_on high_down_2 high_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XCramp_high ramp_high VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, about 1 V/us at tt
XMhigh_zero_n ramp_high high_start high_sense VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long, faces the ramp
XMhigh_zero_p ramp_high high_start_b high_sense VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long, faces the ramp
Xhigh_sense ramp_high high_sense VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ twice minimum, pulls the ramp to its threshold in the start pulse
Xhigh_sharp high_sense high_over_b VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ as the sense inverter, so its threshold is the ramp's
Xhigh_over high_over_b high_over VDD VSS VDD pfd_inv $ minimum

* low intervals timed
XMlow_up_on low_up_2 lead VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMlow_up ramp_low vbp low_up_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, faces the ramp
XMlow_down ramp_low vbn low_down_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, faces the ramp
XMlow_down_on low_down_2 low_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XCramp_low ramp_low VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, about 1 V/us at tt
XMlow_zero_n ramp_low low_start low_sense VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long, faces the ramp
XMlow_zero_p ramp_low low_start_b low_sense VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long, faces the ramp
Xlow_sense ramp_low low_sense VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ twice minimum, pulls the ramp to its threshold in the start pulse
Xlow_sharp low_sense low_over_b VDD VSS VDD pfd_inv wn=0.84 wp=1.68 $ as the sense inverter, so its threshold is the ramp's
Xlow_over low_over_b low_over VDD VSS VDD pfd_inv $ minimum

* release window
* Open while the present interval has outlasted the one before it, which is never the
* shorter interval inside an edge pair, and never the first interval after the clocks start.
Xmatch_b lead_b high_over lead low_over match_b VDD VSS VDD pfd_aoi22 $ default
Xmatch match_b match VDD VSS VDD pfd_inv $ minimum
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

* toggle flip-flop on a rising input
* The master follows Q while the input and its late copy are both low, and the slave follows
* the inverted master while both are high, so the two are never open together. Each pass gate
* is driven by an inverter, never by a kept node, so it always wins over the keeper behind it.
.subckt pfd_toggle IN IN_B LATE LATE_B Q QB VP VN
Xmaster_open IN LATE master_open VP VN VP pfd_nor2 $ default
Xmaster_open_b master_open master_open_b VP VN VP pfd_inv $ minimum
Xslave_open IN_B LATE_B slave_open VP VN VP pfd_nor2 $ default
Xslave_open_b slave_open slave_open_b VP VN VP pfd_inv $ minimum

* master
XMmaster_n Q master_open master VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMmaster_p Q master_open_b master VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xmaster_inv master master_b VP VN VP pfd_inv $ minimum
Xmaster_keep master_b master VP VN VP pfd_inv wp=0.42 nlen=4 plen=4 $ L 4, far weaker than the pass gate

* slave
XMslave_n master_b slave_open slave VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMslave_p master_b slave_open_b slave VP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
Xslave_inv slave QB VP VN VP pfd_inv $ minimum
Xslave_keep QB slave VP VN VP pfd_inv wp=0.42 nlen=4 plen=4 $ L 4, far weaker than the pass gate
Xq QB Q VP VN VP pfd_inv $ minimum
.ends pfd_toggle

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
