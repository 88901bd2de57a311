* sissyncpump charge pump

.subckt cp UP UPB DN DNB TEST_UP TEST_DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF VBN VBNC VBPC OUT DUM VDD VSS

* The IREF pin and the diode gate line are one node. A one-square poly link
* joins them so that each keeps its own pin. It carries no DC current.
XLINK IREF VBN sky130_fd_pr__res_generic_po w=1 l=1

* Mirror IREF in the nMOS array
* Each reference diode takes its gate from above its cascode, so every array unit
* runs at the Vds that VBNC or VBPC sets.
XIREF_DIODE0 iref_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ array unit, 2 uA at 4 uA per square, 18 um2
XIREF_DIODE1 iref_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIREF_DIODE2 iref_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIREF_DIODE3 iref_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIREF_DIODE4 iref_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIREF_CASCODE IREF VBNC iref_foot VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA per square like every nMOS cascode

* Sink the pMOS reference
XSINK0 sink_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSINK1 sink_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSINK2 sink_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSINK3 sink_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSINK4 sink_foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSINK_CASCODE pmos_gate VBNC sink_foot VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Set the DN base
XBASE0 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 23 units for 46 uA, 414 um2 of gate
XBASE1 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE2 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE3 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE4 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE5 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE6 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE7 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE8 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE9 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE10 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE11 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE12 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE13 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE14 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE15 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE16 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE17 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE18 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE19 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE20 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE21 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBASE22 dn_foot dn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Trim the DN source
XDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dn_gate VBNC dn_drain VDD VSS trimdac

* Cascode the DN source
XDN_CASCODE dn_drain VBNC dn_foot VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ five cascode units, for the DN base alone

* Mirror the reference in the pMOS array
XPMOS_DIODE0 pmos_foot pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ array unit, 5 uA at 0.625 uA per square, 50 um2
XPMOS_DIODE1 pmos_foot pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPMOS_CASCODE pmos_gate VBPC pmos_foot VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.3125 uA per square like the UP cascode

* Set the UP source
XSOURCE0 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten units, 500 um2 of gate
XSOURCE1 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE2 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE3 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE4 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE5 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE6 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE7 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE8 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSOURCE9 up_foot up_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUP_CASCODE up_drain VBPC up_foot VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ low Vdsat keeps it saturated at the top of the range

* Filter the UP gate
* Both source gates are filtered by 2 MOhm and 20 pF. A smaller filter lets the
* resistor's own noise dominate at 100 kHz. After power-up the gates need about
* 0.4 ms to settle within 0.2%.
XUP_FILTER_R0 pmos_gate up_filter1 VSS sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm a segment
XUP_FILTER_R1 up_filter1 up_filter2 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R2 up_filter2 up_filter3 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R3 up_filter3 up_filter4 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R4 up_filter4 up_filter5 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R5 up_filter5 up_filter6 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R6 up_filter6 up_filter7 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R7 up_filter7 up_filter8 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R8 up_filter8 up_filter9 VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_R9 up_filter9 up_gate VSS sky130_fd_pr__res_high_po_0p35 l=200
XUP_FILTER_C0 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF a plate, the largest that the generator draws; to VDD so the gate follows supply steps
XUP_FILTER_C1 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C2 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C3 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C4 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C5 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C6 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C7 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C8 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C9 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XUP_FILTER_C10 up_gate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Filter the DN gate
XDN_FILTER_R0 VBN dn_filter1 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R1 dn_filter1 dn_filter2 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R2 dn_filter2 dn_filter3 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R3 dn_filter3 dn_filter4 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R4 dn_filter4 dn_filter5 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R5 dn_filter5 dn_filter6 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R6 dn_filter6 dn_filter7 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R7 dn_filter7 dn_filter8 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R8 dn_filter8 dn_filter9 VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_R9 dn_filter9 dn_gate VSS sky130_fd_pr__res_high_po_0p35 l=200
XDN_FILTER_C0 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ eleven plates for 20 pF
XDN_FILTER_C1 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C2 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C3 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C4 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C5 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C6 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C7 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C8 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C9 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDN_FILTER_C10 dn_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Steer the sources
XUP_TO_OUT OUT up_out_gate up_drain VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 15 fF of gate
XUP_TO_DUM DUM up_dum_gate up_drain VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN_TO_OUT OUT dn_out_gate dn_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about half the UP switch's gate charge
XDN_TO_DUM DUM dn_dum_gate dn_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Invert the test bits
XTEST_UP_PULLDOWN test_up_b TEST_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTEST_UP_PULLUP test_up_b TEST_UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTEST_DN_PULLDOWN test_dn_b TEST_DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTEST_DN_PULLUP test_dn_b TEST_DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the UP switches
* Each driver pulls hard toward the level that turns its switch on and weakly
* the other way, so the switch being turned on conducts before its partner opens.
XUP_OUT_PULLDOWN up_out_gate UP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall
XUP_OUT_PULLDOWN_TEST up_out_gate TEST_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP_OUT_PULLUP_TEST up_out_stack TEST_UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP_OUT_PULLUP up_out_gate UP up_out_stack VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow rise, done within the shortest overlap with 20 fF of drawn wire
XUP_DUM_PULLDOWN up_dum_gate UPB up_dum_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall
XUP_DUM_PULLDOWN_TEST up_dum_stack test_up_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP_DUM_PULLUP up_dum_gate UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ slow rise, done within the shortest overlap
XUP_DUM_PULLUP_TEST up_dum_gate test_up_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive the DN switches
XDN_OUT_PULLUP dn_out_gate DNB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise
XDN_OUT_PULLUP_TEST dn_out_gate test_dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN_OUT_PULLDOWN dn_out_gate DNB dn_out_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, sets the DN charge at the end of a comparison against UP's
XDN_OUT_PULLDOWN_TEST dn_out_stack test_dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN_DUM_PULLUP_TEST dn_dum_stack TEST_DN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN_DUM_PULLUP dn_dum_gate DN dn_dum_stack VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise, nMOS switches need a gate near VDD at ss_cold
XDN_DUM_PULLDOWN dn_dum_gate DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall, done within the shortest overlap
XDN_DUM_PULLDOWN_TEST dn_dum_gate TEST_DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cp
