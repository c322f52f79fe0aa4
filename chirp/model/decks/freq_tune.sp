Ourano-Chirp tuning sweep for the model
.include circuits/doubler.sp
.include circuits/chirp_vco.sp
.include benches/harness.inc
.param dvdd=0 vtune_frac=0 toff=1 tback=2
* EN at 0.1 ns: the seed source's breakpoints cost as much before EN as after it
.param ten=0.1n
.options method=gear reltol=1e-4 noinit
.csparam sweep_points={points}
.csparam window_start={ten+settle}
.csparam window_cycles={cycles}
.csparam slowest_period={1/floor_hz}

.control
set num_threads=1
save v(xvco.D1) v(xvco.D2)

* run to the last crossing of the window at the slowest core frequency
* The seed source puts a breakpoint every 10 ps, so the run time follows the simulated
* time and not the time step; tran has no maximum step.
let stop_time = window_start + (window_cycles + 1) * slowest_period
let rise_last = window_cycles + 1

let k = 0
while k < sweep_points
  let fraction = k / (sweep_points - 1)
  alterparam vtune_frac = $&fraction
  reset
  tran 5p $&stop_time

  * count core cycles inside the window
  let vcore = v(xvco.D1) - v(xvco.D2)
  let first = -1
  let last = -1
  meas tran first when vcore=0 rise=1 td=$&window_start
  meas tran last when vcore=0 rise=$&rise_last td=$&window_start
  if first < 0 or last <= first
    echo "error: no core tone in the window at point $&k"
    quit 1
  end
  let fcore = window_cycles / (last - first)
  echo "vtune_frac_$&k = $&fraction"
  echo "fcore_$&k = $&fcore"
  let k = k + 1
end
.endc
.end
