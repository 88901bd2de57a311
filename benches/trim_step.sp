* sissyncpump trim step settling bench
.include ../cells/cp.spice
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.include ../cells/ota.spice

.param tstep=1u tstop=400u

* supplies and reference current
vdd vdd 0 {vdd}
vio vio 0 {vdd}
iref vdd iref 10u

* OUT forced to mid-rail
vforce out 0 {vdd/2}

* DN-only test steering, PFD outputs idle
vzero zero 0 0
xbup zero 0 0 vio vio up sky130_fd_sc_hd__buf_2
xbupb zero 0 0 vio vio upb sky130_fd_sc_hd__inv_2
xbdn zero 0 0 vio vio dn sky130_fd_sc_hd__buf_2
xbdnb zero 0 0 vio vio dnb sky130_fd_sc_hd__inv_2
xbtu zero 0 0 vio vio test_up sky130_fd_sc_hd__buf_2
xbtd vio 0 0 vio vio test_dn sky130_fd_sc_hd__buf_2

* Trim code steps at tstep, one run each: 15 to 16, so every slice switches, and the two
* full-scale steps 0 to 31 and 31 to 0; the parameters hold the bits before and after the step
.param from0=1 from1=1 from2=1 from3=1 from4=0 to0=0 to1=0 to2=0 to3=0 to4=1
vt0_src t0_src 0 pwl(0 {from0*vdd} {tstep-0.05n} {from0*vdd} {tstep+0.05n} {to0*vdd})
vt1_src t1_src 0 pwl(0 {from1*vdd} {tstep-0.05n} {from1*vdd} {tstep+0.05n} {to1*vdd})
vt2_src t2_src 0 pwl(0 {from2*vdd} {tstep-0.05n} {from2*vdd} {tstep+0.05n} {to2*vdd})
vt3_src t3_src 0 pwl(0 {from3*vdd} {tstep-0.05n} {from3*vdd} {tstep+0.05n} {to3*vdd})
vt4_src t4_src 0 pwl(0 {from4*vdd} {tstep-0.05n} {from4*vdd} {tstep+0.05n} {to4*vdd})
xbt0 t0_src 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2
xbt1 t1_src 0 0 vio vio trim1 sky130_fd_sc_hd__buf_2
xbt2 t2_src 0 0 vio vio trim2 sky130_fd_sc_hd__buf_2
xbt3 t3_src 0 0 vio vio trim3 sky130_fd_sc_hd__buf_2
xbt4 t4_src 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2

* pump, bias and follower with the top level's estimated wire loads
xcp up upb dn dnb test_up test_dn trim0 trim1 trim2 trim3 trim4 iref vbn vbnc vbpc out dum vdd 0 cp
xbias vbn vbnc vbpc vtail vdd 0 bias
xota out dum dum vtail vdd 0 ota
cw_dum dum 0 6f
cw_vbnc vbnc 0 8f
cw_vbpc vbpc 0 8f
cw_vtail vtail 0 6f

* Integrate with Gear, because trapezoidal integration rings from point to point in the
* forcing source's current by up to 0.14% at ff_hot, wider than the settling band.
.option reltol=1e-4 method=gear
.tran 0.1n {tstop} 0 0.1u
.control
set num_threads=1
save i(vforce) v(trim0) v(vio)

* Step from each code to 31 minus it: 15 to 16, 0 to 31 and 31 to 0
foreach code 15 0 31
  let from = $code
  let to = 31 - from
  let bit0 = from - 2 * floor(from / 2)
  let bit1 = floor(from / 2) - 2 * floor(from / 4)
  let bit2 = floor(from / 4) - 2 * floor(from / 8)
  let bit3 = floor(from / 8) - 2 * floor(from / 16)
  let bit4 = floor(from / 16)
  alterparam from0 = $&bit0
  alterparam from1 = $&bit1
  alterparam from2 = $&bit2
  alterparam from3 = $&bit3
  alterparam from4 = $&bit4
  let bit0 = 1 - bit0
  let bit1 = 1 - bit1
  let bit2 = 1 - bit2
  let bit3 = 1 - bit3
  let bit4 = 1 - bit4
  alterparam to0 = $&bit0
  alterparam to1 = $&bit1
  alterparam to2 = $&bit2
  alterparam to3 = $&bit3
  alterparam to4 = $&bit4
  reset
  run

  * DN current, positive, and its final value from the last 10% of the run
  let dn = -i(vforce)
  let end = time[length(time) - 1]
  let late = 0.9 * end
  let later = 0.8 * end
  let half = vecmax(v(vio)) / 2
  meas tran step_at when v(trim0)=$&half cross=1
  meas tran dn_start find dn at=0.9u
  meas tran dn_final avg dn from=$&late to=$&end
  meas tran dn_before_end avg dn from=$&later to=$&late

  * Kick and settling after TRIM0 crosses mid-rail
  * The tail is read from 1 us after the step, past the switching transient, so it shows the
  * disturbance that the gate filter holds.
  let deviation = abs(dn - dn_final) / dn_final
  let tail_from = step_at + 1u
  meas tran deviation_max max deviation from=$&step_at to=$&end
  meas tran tail_max max deviation from=$&tail_from to=$&end
  meas tran settled_at when deviation=1e-3 cross=last from=$&step_at to=$&end

  let dn_final_ua = 1e6 * dn_final
  let trim_change_pct = 100 * (dn_final - dn_start) / dn_final
  let trim_end_drift_pct = 100 * abs(dn_final - dn_before_end) / dn_final
  let trim_kick_pct = 100 * deviation_max
  let trim_tail_pct = 100 * tail_max
  let trim_settle_us = 1e6 * (settled_at - step_at)
  echo trim_step: code $code to $&to
  print dn_final_ua trim_change_pct trim_end_drift_pct trim_kick_pct trim_tail_pct trim_settle_us
end
.endc
.end
