* pfd charge hold, shared by the hold decks of both modes
.csparam mode = {edge_mode}

Vdd vdd 0 {vdd}
Vedge edge_in 0 {edge_mode*vdd}

* stimulus: wake at 100 ns, release at 300 ns, both clocks rise at 320 ns
Vref ref_in 0 PULSE(0 {vdd} 320n 0.1n 0.1n 499.9n 1u)
Vfb fb_in 0 PULSE(0 {vdd} 320n 0.1n 0.1n 499.9n 1u)
Vhold hold_in 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Vactive active_in 0 PWL(0 0 100n 0 100.1n {vdd})

* input drivers
Xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xbuf_fb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
Xbuf_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xbuf_active active_in 0 0 vdd vdd active sky130_fd_sc_hd__buf_2
Xbuf_edge edge_in 0 0 vdd vdd edge sky130_fd_sc_hd__buf_2

* detector with pump switch loads
Xdut ref fb active hold edge up upb dn dnb vdd 0 pfd
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f

* pulse age: rises 10 mV/ns while the output is high, drops within 0.1 ns when it is low
Bup_age 0 up_age I = v(up) > {vdd/2} ? 10u : -v(up_age)/100
Cup_age up_age 0 1p
Bdn_age 0 dn_age I = v(dn) > {vdd/2} ? 10u : -v(dn_age)/100
Cdn_age dn_age 0 1p

.save v(up) v(dn) v(up_age) v(dn_age) v(vdd)
.tran 20p 5.3u 0 2n

.control
set num_threads=1
run

* widest pulse in the active window
meas tran up_widest max v(up_age) from=300n to=5.3u
meas tran dn_widest max v(dn_age) from=300n to=5.3u
let widest = (up_widest + dn_widest + abs(up_widest - dn_widest)) / 2 / 0.01

* overlap at a comparison of each clock edge late in the window
* With rising edges only, the halved clocks change at the REF rises alone.
if mode = 0
  set starts = ( 4.3u 4.8u )
else
  set starts = ( 3.3u 4.3u )
end
let half = v(vdd)[0] / 2
let missing = 0
foreach start $starts
  let up_rise = 0
  let up_fall = 0
  let dn_rise = 0
  let dn_fall = 0
  meas tran up_rise when v(up)=$&half rise=1 from=$start
  meas tran up_fall when v(up)=$&half fall=1 from=$start
  meas tran dn_rise when v(dn)=$&half rise=1 from=$start
  meas tran dn_fall when v(dn)=$&half fall=1 from=$start
  let overlap = 1000
  if up_rise > 0 & up_fall > 0 & dn_rise > 0 & dn_fall > 0
    let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
    let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
    let overlap = (first_fall - last_rise) * 1e9
  else
    let missing = missing + 1
  end
  echo "overlap_ns = $&overlap"
end

* A detector that stops comparing shows no wide pulse, so a missing comparison fails the figure.
if missing > 0
  echo "no comparison found after one of $starts"
  let widest = 1000
end
echo "widest_pulse_ns = $&widest"
.endc
