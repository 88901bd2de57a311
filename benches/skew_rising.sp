* sissyncpump skew bench in the rising-edge mode
.include macro_cells.sp
.include wake.sp
.include loop_filter.sp
.include skew_rising_stim.sp

* inputs through kit buffers, EDGE high from the start, so it is set in standby
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2
xbedge vio 0 0 vio vio edge sky130_fd_sc_hd__buf_2

* macro comparing rising edges only, into the loop filter
xdut ref fb active hold edge low low low low trim4 low low iref out vdd 0 sissyncpump

* macro output into the loop filter at the range centre
vsense out filt 0
xfilter filt 0 loop_filter
.ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

* A 2 ns maximum step moved each charge by 0.001 fC or less against 0.5 ns at tt.
.param max_step=2n
.include skew_charge.sp
.end
