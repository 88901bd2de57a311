* Charge windows of the skew benches
.options reltol=1e-4 chgtol=1e-16

* The including deck loads OUT through vsense into its filter, xfilter, and sets max_step.

.tran 0.1n {tstop} 0 {max_step}
.control
set num_threads=1
save i(vsense)
run

* charge of each measured comparison
* ngspice cuts a window at the end of the run without a word, and a failed meas keeps the value that
* its name held, so check each window against the run and start each charge from 1 C.
let run_end = time[length(time) - 1]
foreach edge 2 3 4 5 6 7
  let window_start = t$edge - window_before
  let window_stop = t$edge + window_after
  if window_stop > run_end
    echo "Error: the window of q_edge$edge ends at $&window_stop s, after the run"
  end
  let q_edge$edge = 1
  meas tran q_edge$edge integ i(vsense) from=$&window_start to=$&window_stop
  if q_edge$edge = 1
    echo "Error: measure q_edge$edge found no charge from $&window_start to $&window_stop s"
  end
end

* gain at +50 ps, then at -50 ps, for each kind of comparison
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
