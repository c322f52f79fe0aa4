* output spectrum and start-up over the tuning points
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=1 tback=2
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* enough digits that the short steps at the EN edge keep distinct times
set numdgt=15
save v(xvco.D1) v(xvco.D2) v(LOAD) i(Vsupply) i(Vsupplyo) v(VDD) v(VDDO) i(Vseed)
let power = vector(count)
let seed_rms = vector(count)

* tuning points from VTUNE = 0 V to VDD, enabled at 1 ns
let k = 0
while k < count
  let fraction = k / (count - 1)
  alterparam vtune_frac = $&fraction
  reset
  tran 5p 28n

  * record for the spectrum script
  let vout = v(LOAD)
  let vcore = v(xvco.D1) - v(xvco.D2)
  let vcm = v(xvco.D1) + v(xvco.D2)
  set index = "$&k"
  wrdata spur_{$index}.dat vout vcore vcm

  * supply power in the spectrum window, the bias input counted at VDD
  let pavg = -1
  let vavg = -1
  let psupply = -i(Vsupply) * v(VDD) - i(Vsupplyo) * v(VDDO)
  meas tran pavg avg psupply from=12n to=28n
  meas tran vavg avg v(VDD) from=12n to=28n
  if pavg le 0 or vavg le 0
    echo "error: no supply power at point $&k"
    quit 1
  end
  let power[k] = pavg + 50e-6 * vavg

  * seed source in the spectrum window
  let seed = -1
  meas tran seed rms i(Vseed) from=12n to=28n
  if seed le 0
    echo "error: no seed noise at point $&k"
    quit 1
  end
  let seed_rms[k] = seed
  let k = k + 1
end

let power_mw = vecmax(power) * 1e3
let seed_rms_min_ua = vecmin(seed_rms) * 1e6
let seed_rms_max_ua = vecmax(seed_rms) * 1e6
echo "power_mw = $&power_mw"
echo "seed_rms_min_ua = $&seed_rms_min_ua"
echo "seed_rms_max_ua = $&seed_rms_max_ua"
.endc
