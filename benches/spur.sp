Ourano-Chirp output spectrum and start-up
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=1 tback=2
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.D1) v(xvco.D2) v(LOAD) i(Vsupply) i(Vsupplyo) v(VDD) v(VDDO)
let power = vector(3)

* bottom, middle and top of the tuning range, enabled at 1 ns
foreach k 0 1 2
  let fraction = $k / 2
  alterparam vtune_frac = $&fraction
  reset
  tran 5p 45n 0 2p

  * record for the spectrum script
  let vout = v(LOAD)
  let vcore = v(xvco.D1) - v(xvco.D2)
  let vcm = v(xvco.D1) + v(xvco.D2)
  wrdata spur_{$k}.dat vout vcore vcm

  * supply power in the spectrum window, the bias input counted at VDD
  let pavg = -1
  let vavg = -1
  let psupply = -i(Vsupply) * v(VDD) - i(Vsupplyo) * v(VDDO)
  meas tran pavg avg psupply from=25n to=45n
  meas tran vavg avg v(VDD) from=25n to=45n
  if pavg le 0 or vavg le 0
    echo "error: no supply power at point $k"
    quit 1
  end
  let power[$k] = pavg + 50e-6 * vavg
end

let power_mw = vecmax(power) * 1e3
echo "power_mw = $&power_mw"
.endc
.end
