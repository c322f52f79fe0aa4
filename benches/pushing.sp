Ourano-Chirp supply pushing
.include circuits.inc
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=1 tback=2
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(LOAD)
let fout = vector(2)

* supply 60 mV below and above, VTUNE held at half the nominal supply
let k = 0
while k < 2
  let step = 0.12 * k - 0.06
  alterparam dvdd = $&step
  reset
  tran 5p 24n
  let out1 = -1
  let out2 = -1
  meas tran out1 when v(LOAD)=0 rise=1 td=15n
  meas tran out2 when v(LOAD)=0 rise=21 td=15n
  if out1 lt 0 or out2 lt 0
    echo "error: no output tone at supply step $&step"
    quit 1
  end
  let fout[k] = 20 / (out2 - out1)
  let k = k + 1
end

let pushing_mhz_per_v = abs(fout[1] - fout[0]) / 0.12 / 1e6
echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
.endc
.end
