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

* trim code 15 to 16 at tstep, so every slice switches
vlow_src low_src 0 pwl(0 {vdd} {tstep-0.05n} {vdd} {tstep+0.05n} 0)
vhigh_src high_src 0 pwl(0 0 {tstep-0.05n} 0 {tstep+0.05n} {vdd})
xbt0 low_src 0 0 vio vio trim0 sky130_fd_sc_hd__buf_2
xbt1 low_src 0 0 vio vio trim1 sky130_fd_sc_hd__buf_2
xbt2 low_src 0 0 vio vio trim2 sky130_fd_sc_hd__buf_2
xbt3 low_src 0 0 vio vio trim3 sky130_fd_sc_hd__buf_2
xbt4 high_src 0 0 vio vio trim4 sky130_fd_sc_hd__buf_2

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
save i(vforce) v(trim4)
run

* DN current, positive, and its final value from the last 10% of the run
let dn = -i(vforce)
let end = time[length(time) - 1]
let late = 0.9 * end
let later = 0.8 * end
let half = vecmax(v(trim4)) / 2
meas tran step_at when v(trim4)=$&half rise=1
meas tran dn_start find dn at=0.9u
meas tran dn_final avg dn from=$&late to=$&end
meas tran dn_before_end avg dn from=$&later to=$&late

* kick and settling after TRIM4 crosses mid-rail
* The tail is read from 1 us after the step, past the switching transient, so it shows the
* disturbance that the gate filter holds.
let deviation = abs(dn - dn_final) / dn_final
let tail_from = step_at + 1u
meas tran deviation_max max deviation from=$&step_at to=$&end
meas tran tail_max max deviation from=$&tail_from to=$&end
meas tran settled_at when deviation=1e-3 cross=last from=$&step_at to=$&end

let dn_final_ua = 1e6 * dn_final
let trim_lsb_pct = 100 * (dn_final - dn_start) / dn_final
let trim_end_drift_pct = 100 * abs(dn_final - dn_before_end) / dn_final
let trim_kick_pct = 100 * deviation_max
let trim_tail_pct = 100 * tail_max
let trim_settle_us = 1e6 * (settled_at - step_at)
print dn_final_ua trim_lsb_pct trim_end_drift_pct trim_kick_pct trim_tail_pct trim_settle_us
.endc
.end
