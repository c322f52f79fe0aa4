Multivibrator small-signal growth rate at the top of the band
* The core is enabled at 1 ns with no seed noise, and a 1 uA, 100 ps current into D1 at 4 ns
* starts a small oscillation, about 0.6 mV on the symmetric schematic; on the extraction the
* enable edge leaves more. Its growth (or decay) rate from 4.6-5.4 ns to 7.6-8.4 ns tells how
* far the loop gain at the top of the band is above one, also where the core does not start.
* A swing that nears its final level by 8 ns makes the rate read low, so a positive rate with a
* large late swing is a lower bound.
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/mvib_hold.sp
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp

* top of the tuning range
.param tune_fraction=0

* core supply, bias master and enable as in mvib_osc
Vdd supply 0 {vdd}
Rdd supply VDD 0.5
Vaux AUX 0 {vdd}
Ibias AUX NB 50u
Rbias AUX NB 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCB NB 0 cap_cmim w=36.5u l=36.5u
Ven ENSRC 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Ren ENSRC EN 50
XMIP ENB EN AUX AUX sg13_lv_pmos w=2u l=0.13u
XMIN ENB EN 0 0 sg13_lv_nmos w=1u l=0.13u
Vtune TUNE 0 {tune_fraction*vdd}
Rtune TUNE VTUNE 1k
Xbias AUX 0 ENB VTUNE VCTL vbias
X1 VDD 0 VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
X1h VDD 0 NB ENB EN VL VR G3 G4 DRH mvib_hold

* followers, doubler and buffer as built, so that D1 and D2 carry their real load
IbiasF AUX NBF 50u
XMBF NBF NBF 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCBF NBF 0 cap_cmim w=36.5u l=36.5u
Xfollow AUX 0 NBF EN D1 D2 S1 S2 DRH follower
Xdouble AUX 0 NBF EN S1 S2 DOUT doubler
Xbuffer AUX 0 NBF EN DOUT OUT outbuf
Rout AUX OUT 50

* the kick
Ikick 0 D1 pulse(0 1u 4n 20p 20p 100p 1)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(d1) v(d2)
tran 5p 16n
let vd = v(d1) - v(d2)
let a1max = 0
let a1min = 0
let a2max = 0
let a2min = 0
meas tran a1max max vd from=4.6n to=5.4n
meas tran a1min min vd from=4.6n to=5.4n
meas tran a2max max vd from=7.6n to=8.4n
meas tran a2min min vd from=7.6n to=8.4n
let amp1 = (a1max - a1min) / 2
let amp2 = (a2max - a2min) / 2
if amp1 le 0 or amp2 le 0
  echo "error: no swing after the kick"
  quit 1
end
* the kick must have landed: at least 10 uV in the first window, far above numerical noise
if amp1 lt 1e-5
  echo "error: the kick left less than 10 uV at the core"
  quit 1
end
let growth_per_ns = ln(amp2 / amp1) / 3
let early_mv = amp1 * 1000
let late_mv = amp2 * 1000
echo "early_mv = $&early_mv"
echo "late_mv = $&late_mv"
echo "growth_per_ns = $&growth_per_ns"
.endc
.end
