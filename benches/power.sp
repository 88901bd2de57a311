* sissyncpump power bench
.include macro_cells.sp
.include wake.sp
.include loop_filter.sp

* active at 4 MHz, zero skew
vref_src ref_src 0 pulse(0 {vdd} 500n 0.1n 0.1n 124.9n 250n)
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb ref_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2

* macro into the loop filter
xdut ref fb active hold low low low low low trim4 low low iref out vdd 0 sissyncpump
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
