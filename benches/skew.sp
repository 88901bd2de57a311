* sissyncpump skew bench
.include macro_cells.sp
.include wake.sp
.include loop_filter.sp
.include skew_stim.sp
.options reltol=1e-4 chgtol=1e-16

* inputs through kit buffers
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2

* macro into the loop filter at the range centre
xdut ref fb active hold low low low low low trim4 low low iref out vdd 0 sissyncpump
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
