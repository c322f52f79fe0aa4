Ourano-Chirp start-up noise across the timing nodes
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp
.include ../circuits/chirp_vco.sp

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

* unit probe across VL and VR, the input of the noise analysis
Iprobe xvco.xcore.VL xvco.xcore.VR dc 0 ac 1

* lone rsil resistor, about 1 kohm, to show that the kit's rsil makes thermal noise
XRN RN 0 0 rsil w=1u l=143u b=0
Irn 0 RN dc 0 ac 1

.control
set num_threads=1
op
let vl = v(xvco.xcore.vl)
let vr = v(xvco.xcore.vr)
let offset_mv = 1000 * abs(vl - vr)
echo "balance_offset_mv = $&offset_mv"

* input-referred current noise at the balanced point, 1.5 to 2.7 GHz
noise v(xvco.xcore.vl, xvco.xcore.vr) Iprobe lin 13 1.5g 2.7g
setplot noise1
let density = inoise_spectrum
let in_pa = mean(density) * 1e12
if in_pa le 0
  echo "error: no noise density"
  quit 1
end

* seed source: trrandom holds each draw for 5 ps, so its density is sigma sqrt(2 x 5 ps)
let sigma_ua = in_pa * 1e-12 / sqrt(2 * 5e-12) * 1e6
echo "noise_pa_rthz = $&in_pa"
echo "seed_sigma_ua = $&sigma_ua"

* rsil thermal noise: onoise x inoise / 4k is the noise temperature, zero for a silent model
noise v(rn) Irn lin 2 1g 1.1g
setplot previous
let rsil_kelvin = onoise_spectrum[0] * inoise_spectrum[0] / (4 * 1.380649e-23)
echo "rsil_noise_kelvin = $&rsil_kelvin"
.endc
.end
