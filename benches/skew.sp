* sissyncpump skew bench
.include ../cells/sissyncpump.spice
.include ../cells/pfd.spice
.include ../cells/detff.spice
.include ../cells/cp.spice
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include loop_filter.sp
.include skew_stim.sp
.options reltol=1e-4 chgtol=1e-16

* supplies: the macro's, and the bench buffers'
vdd vdd 0 {vdd}
vio vio 0 {vdd}
iref vdd iref 10u

* inputs through kit buffers
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2
vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})
vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)
xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2
vzero zero 0 0
xblow zero 0 0 vio vio low sky130_fd_sc_hd__buf_2
xbtrim4 vio 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2

* macro into the loop filter at the range centre
xdut ref fb active hold low low low low trim4 low low iref out vdd 0 sissyncpump
vsense out filt 0
xfilter filt 0 loop_filter
.ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

.tran 0.1n {tstop} 0 0.5n
.control
save i(vsense)
run
foreach edge 2 3 4 5 6 7
  let window_start = t$edge - 50e-9
  let window_stop = t$edge + 200e-9
  meas tran q_edge$edge integ i(vsense) from=$&window_start to=$&window_stop
end
let icp_skew = 50e-6 * 50e-12
let gain_ratio = (q_edge4 - q_edge2) / icp_skew
print gain_ratio
let gain_ratio = (q_edge5 - q_edge3) / icp_skew
print gain_ratio
let gain_ratio = (q_edge6 - q_edge2) / -icp_skew
print gain_ratio
let gain_ratio = (q_edge7 - q_edge3) / -icp_skew
print gain_ratio
.endc
.end
