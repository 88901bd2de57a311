* sissyncpump skew bench in the rising-edge mode on its scaled loop filter
.include macro_cells.sp
.include wake.sp
.include loop_filter.sp
.include skew_rising_stim.sp

* inputs through kit buffers, EDGE high from the start, so it is set in standby
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2
xbedge vio 0 0 vio vio edge sky130_fd_sc_hd__buf_2

* macro comparing rising edges only, into the mode's scaled filter
xdut ref fb active hold edge low low low low trim4 low low iref out vdd 0 sissyncpump

* macro output into the scaled filter at the range centre
vsense out filt 0
xfilter filt 0 loop_filter_rising
.ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

* The same 2 ns maximum step as skew_rising.sp; this deck has not been run at it yet.
.param max_step=2n
.include skew_charge.sp
.end
