* sissyncpump power bench
.include ../cells/sissyncpump.spice
.include ../cells/pfd.spice
.include ../cells/detff.spice
.include ../cells/cp.spice
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include loop_filter.sp

* supplies: the macro's with IREF taken from it, and the bench buffers'
vdd vdd 0 {vdd}
vio vio 0 {vdd}
iref vdd iref 10u

* active at 4 MHz, zero skew
vref_src ref_src 0 pulse(0 {vdd} 500n 0.1n 0.1n 124.9n 250n)
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb ref_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2
vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})
vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)
xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2
vzero zero 0 0
xblow zero 0 0 vio vio low sky130_fd_sc_hd__buf_2
xbtrim4 vio 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2

* macro into the loop filter
xdut ref fb active hold low low low low trim4 low low iref out vdd 0 sissyncpump
xfilter out 0 loop_filter
.ic v(out)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

.tran 0.1n 3u 0 1n
.control
save i(vdd) v(vdd)
run
meas tran i_supply avg i(vdd) from=1u to=3u
let power_mw = -1e3 * i_supply * mean(v(vdd))
print power_mw
.endc
.end
