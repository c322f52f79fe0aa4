Ourano-Chirp enable 1-0-1
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=50n tback=80n
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xvco.D1) v(xvco.D2) v(xvco.NB) v(IBIAS) v(xvco.xdouble.GA) v(xvco.xdouble.GB) i(Vsupply) i(Vsupplyo)
tran 5p 105n 0 2p
let vcore = v(xvco.D1) - v(xvco.D2)

* preset every measure, so that a failed one is caught
let nbfinal = -1
let nbworst = -1
let nbsettle = -1
let early1 = -1
let early2 = -1
let late1 = -1
let late2 = -1
let vbias_off = -1
let ioff = 1
let iooff = 1
let swing = -1
let tsecond = -1

* NB after the first enable, against its value at 20 to 25 ns
meas tran nbfinal avg v(xvco.NB) from=20n to=25n
let nbdev = abs(v(xvco.NB) / nbfinal - 1)
meas tran nbworst max nbdev from=1.1n to=25n
let nb_settle_ns = 0
if nbworst gt 0.01
  meas tran nbsettle when nbdev=0.01 cross=LAST from=1.1n to=25n
  if nbsettle lt 0
    echo "error: NB settling not found"
    quit 1
  end
  let nb_settle_ns = (nbsettle - 1.1n) * 1e9
end

* frequency drift between the tune bench's window and a late one
meas tran early1 when vcore=0 rise=1 td=15n
meas tran early2 when vcore=0 rise=11 td=15n
meas tran late1 when vcore=0 rise=1 td=38n
meas tran late2 when vcore=0 rise=11 td=38n
if nbfinal le 0 or early1 lt 0 or early2 lt 0 or late1 lt 0 or late2 lt 0
  echo "error: no oscillation after the first enable"
  quit 1
end
let freq_drift_pct = abs((late2 - late1) / (early2 - early1) - 1) * 100

* pin voltage and supply current while disabled
meas tran vbias_off max v(IBIAS) from=51n to=80n
meas tran ioff avg i(Vsupply) from=74n to=80n
meas tran iooff avg i(Vsupplyo) from=74n to=80n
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

echo "nb_settle_ns = $&nb_settle_ns"
echo "freq_drift_pct = $&freq_drift_pct"
echo "vibias_off_v = $&vibias_off_v"
echo "idle_ua = $&idle_ua"
echo "restart_ns = $&restart_ns"

* quad gate bias, the mean of GA and GB over 1 ns windows after the first enable
let gcm = (v(xvco.xdouble.GA) + v(xvco.xdouble.GB)) / 2
linearize gcm
let per_ns = 200
let gfinal = mean(gcm[20*per_ns, 25*per_ns - 1])
let gate_settle_ns = 0
let w = 1
while w lt 25
  let first = w * per_ns
  let gwindow = mean(gcm[first, first + per_ns - 1])
  if abs(gwindow / gfinal - 1) gt 0.01
    let gate_settle_ns = w + 1 - 1.1
  end
  let w = w + 1
end

echo "gate_settle_ns = $&gate_settle_ns"
.endc
.end
