* sissyncpump phase-to-charge linearity bench
.include macro_cells.sp
.include wake.sp
.include loop_filter.sp
.param tref=800n
.param tfb=800n

* one rising comparison of REF against FB, after a wake
vref_src ref_src 0 pulse(0 {vdd} {tref-0.05n} 0.1n 0.1n 10u 20u)
vfb_src fb_src 0 pulse(0 {vdd} {tfb-0.05n} 0.1n 0.1n 10u 20u)
xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2
xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2

* macro into the loop filter, each point from the range centre
xdut ref fb active hold low low low low low trim4 low low iref out vdd 0 sissyncpump
vsense out filt 0
xfilter filt 0 loop_filter
.ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}

.control
save i(vsense) v(out)
foreach fb_ns -200 -180 -160 -140 -120 -100 -80 -60 -40 -20 0 20 40 60 80 100 120 140 160 180 200
  let fb_time = 800e-9 + $fb_ns * 1e-9
  alterparam tfb = $&fb_time
  reset
  tran 0.1n 1.3u 0 1n
  meas tran q_point integ i(vsense) from=550n to=1250n
  meas tran v_low min v(out) from=550n to=1250n
  meas tran v_high max v(out) from=550n to=1250n
  echo inl_point $fb_ns $&q_point $&v_low $&v_high
end
.endc
.end
