* dummy-branch follower

.subckt ota OUT DUM DUMFB VTAIL VDD VSS

* input pair
* The - input has its own pin, tied to DUM at the top level, so a bench can break the loop there.
XM1 MIRROR OUT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ W/L 100 near weak inversion, Vgs 0.57 V at ss_cold leaves the tail 0.13 V at 0.7 V in
XM2 DUM DUMFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ L 1 halves the drain-voltage offset of L 0.5

* mirror load
XM3 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt at W/L 40, Vsg 0.82 V at ss_cold keeps the pair saturated at 1.17 V in
XM4 DUM MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ L 1 for the same offset reason as the pair

* tail current
* Repeat the bias unit 15 times, so the tail is 7.5 times the 10 uA diode of two units.
XT1 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT3 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT4 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT5 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT6 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT7 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT8 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT9 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT10 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT11 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT12 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT13 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT14 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT15 TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dominant pole
* Use three largest MIM plates (5.5 pF), so a 50 uA step moves DUM about 12 mV in 1.5 ns.
XC1 DUM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 DUM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 DUM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ota
