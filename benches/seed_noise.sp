Ourano-Chirp start-up noise across the timing nodes
.include circuits.inc

* bench sources at their enabled DC values
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Vsupplyo SUPPLYO 0 {vddo}
Rsupplyo SUPPLYO VDDO 0.5
Ibias 0 IBIAS 50u
Rbias IBIAS 0 1meg
Vtune TUNE 0 {0.5*vdd}
Rtune TUNE VTUNE 1k
Venable EN 0 {vdd}
Xvco VDD 0 EN IBIAS VTUNE OUT chirp_vco
Lfeed VDDO OUT 20n
Cblock OUT LOAD 20p
Rload LOAD 0 50
Cpad OUT 0 150f

* the benches' seed source, here with the core already enabled
.param ten=1n
.include seed.inc
* the source's sigma as a node voltage, for the control block
Vsigma SIGMA 0 {noise_sigma}

* unit probe across VL and VR, the input of the noise analysis
Iprobe xvco.VL xvco.VR dc 0 ac 1

* lone rsil resistor, about 1 kohm, to show that the kit's rsil makes thermal noise
XRN RN 0 0 rsil w=1u l=143u b=0
Irn 0 RN dc 0 ac 1

.control
set num_threads=1
op
let vl = v(xvco.vl)
let vr = v(xvco.vr)
let offset_mv = 1000 * abs(vl - vr)
echo "balance_offset_mv = $&offset_mv"

* input-referred current noise at the balanced point, 1.5 to 2.7 GHz
noise v(xvco.vl, xvco.vr) Iprobe lin 13 1.5g 2.7g
setplot noise1
let density = inoise_spectrum
let in_pa = mean(density) * 1e12
if in_pa le 0
  echo "error: no noise density"
  quit 1
end

* seed source: trrandom holds each draw for 10 ps, so its density is sigma sqrt(2 x 10 ps)
let sigma_ua = in_pa * 1e-12 / sqrt(2 * 10e-12) * 1e6
echo "noise_pa_rthz = $&in_pa"
echo "seed_sigma_ua = $&sigma_ua"

* rsil thermal noise: onoise x inoise / 4k is the noise temperature, zero for a silent model
noise v(rn) Irn lin 2 1g 1.1g
setplot previous
let rsil_kelvin = onoise_spectrum[0] * inoise_spectrum[0] / (4 * 1.380649e-23)
echo "rsil_noise_kelvin = $&rsil_kelvin"

* seed source in the running core, under the spur bench's step and window
save i(vseed) v(sigma)
tran 5p 28n
let iseed = i(vseed)
let iseed_abs = abs(iseed)
let before = -1
let seed_rms = -1
let seed_mean = 1
meas tran before max iseed_abs from=0 to=0.99n
meas tran seed_rms rms iseed from=12n to=28n
meas tran seed_mean avg iseed from=12n to=28n
if before lt 0 or seed_rms lt 0 or seed_mean eq 1
  echo "error: seed source not measured"
  quit 1
end
let seed_rms_ua = seed_rms * 1e6
let seed_mean_ua = seed_mean * 1e6
let seed_before_ua = before * 1e6
let sigma = v(sigma)[0]
let seed_rms_ratio = seed_rms / sigma
let seed_mean_ratio = abs(seed_mean) / sigma
echo "seed_rms_ua = $&seed_rms_ua"
echo "seed_mean_ua = $&seed_mean_ua"
echo "seed_before_ua = $&seed_before_ua"
echo "seed_rms_ratio = $&seed_rms_ratio"
echo "seed_mean_ratio = $&seed_mean_ratio"
.endc
.end
