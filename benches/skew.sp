* sissyncpump skew bench
.include macro_cells.sp
.include wake.sp
.include loop_filter.sp
.include skew_stim.sp

* inputs through kit buffers
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2

* macro comparing both edges, into the loop filter
xdut ref fb active hold low low low low low trim4 low low iref out vdd 0 sissyncpump

* macro output into the loop filter at the range centre
vsense out filt 0
xfilter filt 0 loop_filter
.ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

* The first zero-skew window moves by 0.16 fC at a 2 ns maximum step, so this deck keeps 0.5 ns.
.param max_step=0.5n
.include skew_charge.sp
.end
