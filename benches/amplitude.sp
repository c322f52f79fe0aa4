Ourano-Chirp amplitude along the chain
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=1 tback=2
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xvco.D1) v(xvco.D2) v(xvco.S1) v(xvco.S2) v(xvco.xdouble.GA) v(xvco.xdouble.GB)
save v(xvco.DOUT) v(xvco.xbuffer.G) v(xvco.xbuffer.O1) v(LOAD)
set labels = ( top mid bottom )
set periods = 22
set rises = 23
set failed = 0

* top, middle and bottom of the tuning range, enabled at 1 ns as in the spur bench
foreach k 0 1 2
  let fraction = $k / 2
  let index = $k + 1
  set label = $labels[$&index]
  alterparam vtune_frac = $&fraction
  reset
  echo "running VTUNE = $&fraction VDD ($label)"
  tran 5p 28n

  * whole periods of f0 from 12 ns, by the core's rising zero crossings
  let vcore = v(xvco.D1) - v(xvco.D2)
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when vcore=0 rise=1 td=12n
  meas tran last_rise when vcore=0 rise=$rises td=12n
  if first_rise lt 0 or last_rise lt 0
    echo "error: fewer than $periods periods after 12 ns ($label)"
    set failed = 1
  end
  if first_rise gt 0 and last_rise gt 0
    let vfollow = v(xvco.S1) - v(xvco.S2)
    let vquad = v(xvco.xdouble.GA) - v(xvco.xdouble.GB)
    let vdout = v(xvco.DOUT)
    let vgate = v(xvco.xbuffer.G)
    let vo1 = v(xvco.xbuffer.O1)
    let vload = v(LOAD)
    set start_s = "$&first_rise"
    set stop_s = "$&last_rise"
    linearize vcore vfollow vquad vdout vgate vo1 vload

    * uniform 5 ps grid over the whole periods
    let step = 5p
    let start = $start_s
    let stop = $stop_s
    let i1 = floor(start / step + 0.5)
    let count = floor((stop - start) / step + 0.5)
    let i2 = i1 + count - 1
    let t = time[i1, i2]
    let w = 2 * pi * $periods / (stop - start)
    let f0_ghz = w / (2 * pi) / 1e9
    echo "f0_{$label}_ghz = $&f0_ghz"

    * least-squares tones: DC and harmonics are orthogonal over whole periods
    foreach node vcore vfollow vquad vdout vgate vo1 vload
      let wave = $node
      let x = wave[i1, i2]
      let x = x - mean(x)
      let a1 = 2 * sqrt(mean(x * cos(w * t))^2 + mean(x * sin(w * t))^2)
      let a2 = 2 * sqrt(mean(x * cos(2 * w * t))^2 + mean(x * sin(2 * w * t))^2)
      let a3 = 2 * sqrt(mean(x * cos(3 * w * t))^2 + mean(x * sin(3 * w * t))^2)
      set a1_{$node} = "$&a1"
      set a2_{$node} = "$&a2"
      set a3_{$node} = "$&a3"
    end

    * f0 for the differential nodes, 2f0 from DOUT on
    let core_mv = 1000 * $a1_vcore
    let follower_mv = 1000 * $a1_vfollow
    let quad_in_mv = 1000 * $a1_vquad
    let dout_mv = 1000 * $a2_vdout
    let dout_f0_mv = 1000 * $a1_vdout
    let gate_mv = 1000 * $a2_vgate
    let o1_mv = 1000 * $a2_vo1
    let load_mv = 1000 * $a2_vload
    let load_f0_mv = 1000 * $a1_vload
    let load_ma = load_mv / 50
    let pout_dbm = 10 * log10((load_mv / 1000)^2 / 100 / 1e-3)
    echo "core_{$label}_mv = $&core_mv"
    echo "follower_{$label}_mv = $&follower_mv"
    echo "quad_in_{$label}_mv = $&quad_in_mv"
    echo "dout_{$label}_mv = $&dout_mv"
    echo "dout_f0_{$label}_mv = $&dout_f0_mv"
    echo "gate_{$label}_mv = $&gate_mv"
    echo "o1_{$label}_mv = $&o1_mv"
    echo "load_{$label}_mv = $&load_mv"
    echo "load_f0_{$label}_mv = $&load_f0_mv"
    echo "load_{$label}_ma = $&load_ma"
    echo "pout_{$label}_dbm = $&pout_dbm"
  end
end

if $failed > 0
  quit 1
end
quit 0
.endc
.end
