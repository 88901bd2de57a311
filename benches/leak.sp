* sissyncpump standby leakage bench
.include macro_cells.sp

* Resolve femtoamps. At the default abstol of 1 pA the sign is solver noise, and the default gmin of
* 1e-12 S across each junction passes about 1 pA at these levels. At 27 C and -40 C the averages are
* still the solver's residue of the clock edges. At ss_cold this deck read -0.32 to -0.43 pA. Held at
* the top level, 1 us windows read -0.84 to +0.14 pA at reltol 1e-4, and 0.7 fA with the clocks stopped.
.options abstol=1e-15 gmin=1e-15

* supplies: the macro's, and the bench buffers'
vdd vdd 0 {vdd}
vio vio 0 {vdd}
iref vdd iref 10u

* standby: HOLD 1, ACTIVE 0, clocks running
vref_src ref_src 0 pulse(0 {vdd} 100n 0.1n 0.1n 249.9n 500n)
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb ref_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 {vdd}
xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2
vzero zero 0 0
xblow zero 0 0 vio vio low sky130_fd_sc_hd__buf_2
xbtrim4 vio 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2
xbactive zero 0 0 vio vio active sky130_fd_sc_hd__buf_2

* OUT forced to the bottom, middle and top of the range in turn
vforce out 0 pwl(0 0.7 3u 0.7 3.1u {vdd/2} 6u {vdd/2} 6.1u {vdd-0.45} 9u {vdd-0.45})
xdut ref fb active hold low low low low low trim4 low low iref out vdd 0 sissyncpump

.tran 1n 9u 0 5n
.control
save i(vforce)
run
meas tran i_low avg i(vforce) from=2u to=3u
meas tran i_mid avg i(vforce) from=5u to=6u
meas tran i_high avg i(vforce) from=8u to=9u
let leak_na = 1e9 * max(abs(i_low), max(abs(i_mid), abs(i_high)))
let leak_low_pa = 1e12 * i_low
let leak_mid_pa = 1e12 * i_mid
let leak_high_pa = 1e12 * i_high
print leak_low_pa leak_mid_pa leak_high_pa
print leak_na
.endc
.end
