* release latch cases, shared by the release decks of both modes
.csparam mode = {edge_mode}

* timing of one run, changed by alterparam
.param period=500n tref=20n fbshift=50n
* REF's duty, swept at the rising-edge mode's range ends with --at ref_duty=...
.param ref_duty=0.5
.param hold_fall=520n sleep_at=100u wake_at=102.2u

Vdd vdd 0 {vdd}
Vedge edge_in 0 {edge_mode*vdd}

* stimulus
Vref ref_in 0 PULSE(0 {vdd} {tref} 0.1n 0.1n {ref_duty*period-0.1n} {period})
Vfb fb_in 0 PULSE(0 {vdd} {tref+fbshift} 0.1n 0.1n {period/2-0.1n} {period})
Vhold hold_in 0 PWL(0 {vdd} {hold_fall} {vdd} {hold_fall+0.1n} 0 {sleep_at} 0 {sleep_at+0.1n} {vdd}
+ {wake_at} {vdd} {wake_at+0.1n} 0)
Vactive active_in 0 PWL(0 0 {hold_fall-200n} 0 {hold_fall-199.9n} {vdd} {sleep_at+50n} {vdd}
+ {sleep_at+50.1n} 0 {wake_at-200n} 0 {wake_at-199.9n} {vdd})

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

.save v(up) v(dn) v(vdd)
.tran 20p 1.02u 0 2n

.control
set num_threads=1
set worst = 0
set longest = 0
set cases = 0

* Each run is an edge, an offset and the FB delay. Case a sweeps HOLD's fall across an
* edge. An offset of 99 is a bisection step on the boundary between catching the REF rise
* at 520 ns and waiting for the next pair. Edge 0 is case b, antiphase lock with FB
* leading by the skew given as the offset.
if mode = 0
  * both edges: the REF rise at 520 ns and the FB fall at 320 ns, FB 50 ns late
  set edges = ( 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 320n 320n 320n 320n 320n 320n 320n 320n 320n 320n 320n 0 0 )
  set offsets = ( -3n -2n -1n -0.5n -0.3n -0.2n -0.1n 0 0.1n 0.2n 0.5n 1n 2n 3n 99 99 99 99 99 99 99 -3n -2n -1n -0.5n -0.2n 0 0.2n 0.5n 1n 2n 3n 1n 20n )
  set shifts = ( 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 0 0 )
  set span = 500n
else
  * rising edges: the REF rise at 520 ns and the FB rise at 570 ns with FB 50 ns late,
  * the falling edges at 270 and 320 ns, and the FB rise at 470 ns with FB 50 ns early
  set edges = ( 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 520n 570n 570n 570n 570n 570n 570n 270n 270n 320n 470n 470n 470n 470n )
  set offsets = ( -3n -2n -1n -0.5n -0.2n 0 0.2n 0.5n 1n 2n 3n 25n 99 99 99 99 99 99 99 -3n -1n 0 1n 3n 25n 0 25n 0 -1n 0 1n 25n )
  set shifts = ( 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 50n 450n 450n 450n 450n )
  set span = 1u
end
set low = -3n
set high = 3n
let index = 0

foreach edge $edges
  let index = index + 1
  set position = "$&index"
  set offset = $offsets[$position]
  set shift = $shifts[$position]

  * set the timing of this run
  if $edge = 0
    let scratch = 250n - $offset
    alterparam fbshift = $&scratch
    alterparam hold_fall = 300n
    alterparam sleep_at = 1.3u
    alterparam wake_at = 3.5u
    set release = 3.5u
    set stop = 4.8u
    let scratch = -1e9 * $offset
    set ideal = "$&scratch"
    set label = "case b, skew $offset"
  else
    if $offset = 99
      let scratch = ($low + $high) / 2
      set offset = "$&scratch"
    end
    let scratch = $edge + $offset
    set release = "$&scratch"
    let scratch = $edge + $span
    set stop = "$&scratch"
    alterparam fbshift = $shift
    alterparam hold_fall = $release
    alterparam sleep_at = 100u
    alterparam wake_at = 102.2u
    if $shift < 250n
      let scratch = 1e9 * $shift
    else
      let scratch = 1e9 * ($shift - 500n)
    end
    set ideal = "$&scratch"
    set label = "case a, edge $edge, offset $offset"
  end
  reset
  tran 20p $stop 0 2n

  * first comparison after the release, net UP minus DN width
  let half = v(vdd)[0] / 2
  let up_start = 0
  let dn_start = 0
  meas tran up_start when v(up)=$&half rise=1 from=$release
  meas tran dn_start when v(dn)=$&half rise=1 from=$release
  let net = -1000
  let wait = 1000
  if up_start > 0 & dn_start > 0
    let first = (up_start + dn_start - abs(up_start - dn_start)) / 2
    let window_start = first - 1n
    let window_end = first + 240n
    meas tran up_area integ v(up) from=$&window_start to=$&window_end
    meas tran dn_area integ v(dn) from=$&window_start to=$&window_end
    let net = (up_area - dn_area) / v(vdd)[0] * 1e9
    let wait = (first - $release) * 1e9
  end
  echo "$label: first comparison $&net ns, $&wait ns after the release"

  * keep the worst figures
  let error = abs(net - $ideal)
  if error > $worst
    set worst = "$&error"
  end
  if wait > $longest
    set longest = "$&wait"
  end
  let cases = $cases + 1
  set cases = "$&cases"

  * narrow the boundary around the REF rise
  if $edge = 520n
    if wait < 100
      if $offset > $low
        set low = $offset
      end
    else
      if $offset < $high
        set high = $offset
      end
    end
  end
  destroy all
end

echo "boundary between $low and $high from the REF rise"
echo "release_error_ns = $worst"
echo "release_wait_ns = $longest"
echo "release_cases = $cases"
.endc
