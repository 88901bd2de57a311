* sissyncpump follower loop bench
.include ../cells/cp.spice
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.include ../cells/ota.spice

* pump, bias and follower with OUT forced, loop broken at the follower's - input
.subckt follower_case up_on dn_on inject vdd vio out dum dumfb level=0.9
vforce out 0 {level}
iref vdd iref 10u
vzero zero 0 0
xblow zero 0 0 vio vio low sky130_fd_sc_hd__buf_2
xbtrim4 vio 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2
xbup zero 0 0 vio vio up sky130_fd_sc_hd__buf_2
xbupb zero 0 0 vio vio upb sky130_fd_sc_hd__inv_2
xbdn zero 0 0 vio vio dn sky130_fd_sc_hd__buf_2
xbdnb zero 0 0 vio vio dnb sky130_fd_sc_hd__inv_2
xbtu up_on 0 0 vio vio test_up sky130_fd_sc_hd__buf_2
xbtd dn_on 0 0 vio vio test_dn sky130_fd_sc_hd__buf_2
xcp up upb dn dnb test_up test_dn low low low low trim4 iref vbn vbnc vbpc out dum vdd 0 cp
xbias vbn vbnc vbpc vtail vdd 0 bias
xota out dum dumfb vtail vdd 0 ota
lbreak dum dumfb 1g
cinject dumfb inject 1
.ends follower_case

* supplies and the injection source
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vinject inject 0 dc 0 ac 1

* idle, UP-only and DN-only steering at the bottom, middle and top of the range
xidle_low low low inject vdd vio out_idle_low dum_idle_low fb_idle_low follower_case level=0.7
xidle_mid low low inject vdd vio out_idle_mid dum_idle_mid fb_idle_mid follower_case level={vdd/2}
xidle_high low low inject vdd vio out_idle_high dum_idle_high fb_idle_high follower_case level={vdd-0.45}
xup_low high low inject vdd vio out_up_low dum_up_low fb_up_low follower_case level=0.7
xup_mid high low inject vdd vio out_up_mid dum_up_mid fb_up_mid follower_case level={vdd/2}
xup_high high low inject vdd vio out_up_high dum_up_high fb_up_high follower_case level={vdd-0.45}
xdn_low low high inject vdd vio out_dn_low dum_dn_low fb_dn_low follower_case level=0.7
xdn_mid low high inject vdd vio out_dn_mid dum_dn_mid fb_dn_mid follower_case level={vdd/2}
xdn_high low high inject vdd vio out_dn_high dum_dn_high fb_dn_high follower_case level={vdd-0.45}

.control
op
foreach case idle_low idle_mid idle_high
  let dum_idle_error_mv = 1e3 * abs(v(dum_$case) - v(out_$case))
  echo $case
  print dum_idle_error_mv
end
foreach case idle_low idle_mid idle_high up_low up_mid up_high dn_low dn_mid dn_high
  let dum_error_mv = 1e3 * abs(v(dum_$case) - v(out_$case))
  echo $case
  print dum_error_mv
end
ac dec 40 1k 10g
foreach case idle_low idle_mid idle_high up_low up_mid up_high dn_low dn_mid dn_high
  let loop_db = db(-v(dum_$case) / v(fb_$case))
  let loop_deg = 180 / pi * cph(-v(dum_$case) / v(fb_$case))
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let phase_margin_deg = 180 + unity_deg
  echo $case
  print unity_hz phase_margin_deg
end
.endc
.end
