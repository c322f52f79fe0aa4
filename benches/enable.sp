Ourano-Chirp enable 1-0-1
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=50n tback=80n
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(EN) v(xvco.D1) v(xvco.D2) v(xvco.NB) v(IBIAS) v(xvco.xdouble.GA) v(xvco.xdouble.GB) v(xvco.S1) v(xvco.S2) v(xvco.xbuffer.O1) i(Vsupply) i(Vsupplyo)
tran 5p 105n
let vcore = v(xvco.D1) - v(xvco.D2)

* preset every measure, so that a failed one is caught
let nbfinal = -1
let nbworst = -1
let enedge = -1
let early1 = -1
let early2 = -1
let late1 = -1
let late2 = -1
let vbias_off = -1
let ioff = 1
let iooff = 1
let swing = -1
let tsecond = -1

* EN edge, its 50% point
let enhalf = vecmax(v(en)) / 2
meas tran enedge when v(en)=enhalf rise=1
if enedge lt 0
  echo "error: no EN edge"
  quit 1
end

* NB's largest deviation after the first enable, against its value at 20 to 25 ns
meas tran nbfinal avg v(xvco.NB) from=20n to=25n
if nbfinal le 0
  echo "error: no NB level"
  quit 1
end
let nbdev = abs(v(xvco.NB) / nbfinal - 1)
meas tran nbworst max nbdev from=enedge to=25n
if nbworst lt 0
  echo "error: NB deviation not measured"
  quit 1
end
let nb_dev_pct = nbworst * 100

* frequency drift between the tune bench's window and a late one
meas tran early1 when vcore=0 rise=1 td=15n
meas tran early2 when vcore=0 rise=11 td=15n
meas tran late1 when vcore=0 rise=1 td=38n
meas tran late2 when vcore=0 rise=11 td=38n
if early1 lt 0 or early2 lt 0 or late1 lt 0 or late2 lt 0
  echo "error: no oscillation after the first enable"
  quit 1
end
let freq_drift_pct = abs((late2 - late1) / (early2 - early1) - 1) * 100
let period = (late2 - late1) / 10

* pin voltage while disabled, and supply current at the disabled operating point
* The current is read before the first enable, where the run starts from the DC solution
* with EN low. After EN falls, S1 and S2 still follow the core's drains 30 ns later, and
* the current there was 2.8 uA under its DC value at ff_hot.
meas tran vbias_off max v(IBIAS) from=51n to=80n
meas tran ioff avg i(Vsupply) from=0.2n to=0.9n
meas tran iooff avg i(Vsupplyo) from=0.2n to=0.9n
if vbias_off lt 0 or ioff gt 0 or iooff gt 0
  echo "error: disabled state not measured"
  quit 1
end
let vibias_off_v = vbias_off
let idle_ua = -(ioff + iooff) * 1e6

* second start-up, to 90% of the swing at 100 to 105 ns
meas tran swing max vcore from=100n to=105n
let level = 0.9 * swing
meas tran tsecond when vcore=level rise=1 td=80.1n
if swing le 0 or tsecond lt 0
  echo "error: no second start-up"
  quit 1
end
let restart_ns = (tsecond - 80.1n) * 1e9

echo "nb_dev_pct = $&nb_dev_pct"
echo "freq_drift_pct = $&freq_drift_pct"
echo "vibias_off_v = $&vibias_off_v"
echo "idle_ua = $&idle_ua"
echo "restart_ns = $&restart_ns"

* settling of the nodes that step at enable
* A one-period sliding average, over the window that ends at each time, removes the
* swing. The settling time is the last crossing of 1% of its value at 20 to 25 ns,
* interpolated between two 5 ps points, counted from the EN edge.
let gcm = (v(xvco.xdouble.GA) + v(xvco.xdouble.GB)) / 2
let scm = (v(xvco.S1) + v(xvco.S2)) / 2
let o1 = v(xvco.xbuffer.O1)
set period_s = "$&period"
set enedge_s = "$&enedge"
linearize gcm scm o1
let period = $period_s
let enedge = $enedge_s
let step = 5p
let window = floor(period / step + 0.5)
let first = floor(enedge / step) + window + 1
let last = floor(25n / step)
let final_first = floor(20n / step)
foreach node gcm scm o1
  let wave = $node
  let running = integ(wave)
  let final = mean(wave[final_first, last])
  if final le 0
    echo "error: no final level of $node"
    quit 1
  end
  let late = -1
  let dev_late = 0
  let dev_next = 0
  let k = first
  while k lt last
    let dev = abs((running[k] - running[k - window]) / (window * step) / final - 1)
    if dev gt 0.01
      let late = k
      let dev_late = dev
      let kn = k + 1
      let dev_next = abs((running[kn] - running[kn - window]) / (window * step) / final - 1)
    end
    let k = k + 1
  end
  let settle = 0
  if late ge 0
    if late ge last - 1
      echo "error: $node not settled by 25 ns"
      quit 1
    end
    let tcross = time[late] + step * (dev_late - 0.01) / (dev_late - dev_next)
    let settle = (tcross - enedge) * 1e9
  end
  if late lt 0
    let settle = (time[first] - enedge) * 1e9
  end
  echo "{$node}_settle_ns = $&settle"
end
.endc
.end
