Ourano-Chirp tuning sweep
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=1 tback=2
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xvco.D1) v(xvco.D2) v(LOAD)
let points = 5
let fcore = vector(points)
let fout = vector(points)
let swing = vector(points)
* below this peak differential swing at the core the point counts as not oscillating,
* and its zero crossings, which are noise, give no frequency
let floor_mv = 50

* sweep VTUNE from 0 V to VDD
let k = 0
let started = 0
while k < points
  let fraction = k / (points - 1)
  alterparam vtune_frac = $&fraction
  reset
  tran 5p 24n

  * core swing at the end of the run
  let vcore = v(xvco.D1) - v(xvco.D2)
  let vhigh = -1
  let vlow = 1
  meas tran vhigh max vcore from=20n to=24n
  meas tran vlow min vcore from=20n to=24n
  let swing[k] = (vhigh - vlow) / 2 * 1000
  let mv = swing[k]
  if swing[k] lt floor_mv
    echo "point $&k: vtune_frac $&fraction, core swing $&mv mV, not oscillating"
    let k = k + 1
    continue
  end

  * frequencies from crossings after start-up
  let core1 = -1
  let core2 = -1
  let out1 = -1
  let out2 = -1
  meas tran core1 when vcore=0 rise=1 td=15n
  meas tran core2 when vcore=0 rise=11 td=15n
  meas tran out1 when v(LOAD)=0 rise=1 td=15n
  meas tran out2 when v(LOAD)=0 rise=21 td=15n
  if core1 lt 0 or core2 lt 0 or out1 lt 0 or out2 lt 0
    echo "error: no core or output tone at point $&k"
    quit 1
  end
  let fcore[started] = 10 / (core2 - core1)
  let fout[started] = 20 / (out2 - out1)
  let ghz = fout[started] / 1e9
  echo "point $&k: vtune_frac $&fraction, core swing $&mv mV, fout $&ghz GHz"
  let started = started + 1
  let k = k + 1
end

* the smallest swing counts every point; the frequencies count the oscillating points only
let core_swing_min_mv = vecmin(swing)
echo "core_swing_min_mv = $&core_swing_min_mv"
echo "oscillating_points = $&started"
if started lt 2
  echo "error: the core oscillates at $&started of $&points tuning points"
  quit 1
end
let last = started - 1
let fcore = fcore[0,last]
let fout = fout[0,last]

* figures over the sweep
let ratio = fout / fcore
let fout_min_ghz = vecmin(fout) / 1e9
let fout_max_ghz = vecmax(fout) / 1e9
let fout_mid_ghz = fout[(points - 1) / 2] / 1e9
let tuning_ratio = vecmax(fout) / vecmin(fout)
let fout_center_ghz = (fout_min_ghz + fout_max_ghz) / 2
let doubling = vecmax(ratio)
if 2 - vecmin(ratio) > vecmax(ratio) - 2
  let doubling = vecmin(ratio)
end
echo "fout_min_ghz = $&fout_min_ghz"
echo "fout_max_ghz = $&fout_max_ghz"
if started eq points
  echo "fout_mid_ghz = $&fout_mid_ghz"
end
echo "tuning_ratio = $&tuning_ratio"
echo "doubling = $&doubling"
echo "fout_center_ghz = $&fout_center_ghz"
.endc
.end
