Multivibrator core tuning bench
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/mvib_hold.sp
.include ../circuits/follower.sp

.param tune_fraction=0
.param ten=1n
.options method=gear reltol=1e-4

* supplies
Vdd supply 0 {vdd}
Rdd supply VDD 0.5
Vaux AUX 0 {vdd}

* bias master with its bypass
Ibias AUX NB 50u
Rbias AUX NB 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCB NB 0 cap_cmim w=36.5u l=36.5u

* enable edge through 50 ohm, as in the whole-circuit harness, and its inverter
Ven ENSRC 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
Ren ENSRC EN 50
XMIP ENB EN AUX AUX sg13_lv_pmos w=2u l=0.13u
XMIN ENB EN 0 0 sg13_lv_nmos w=1u l=0.13u

* tuning input through 1 kohm
Vtune TUNE 0 {tune_fraction*vdd}
Rtune TUNE VTUNE 1k

* device under test, returns tied to the timing nodes as in chirp_vco
Xbias AUX 0 ENB VTUNE VCTL vbias
X1 VDD 0 VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
X1h VDD 0 NB ENB EN VL VR G3 G4 DRH mvib_hold

* followers, each loaded like the doubler's input
IbiasF AUX NBF 50u
XMBF NBF NBF 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCBF NBF 0 cap_cmim w=36.5u l=36.5u
Xfollow AUX 0 NBF EN D1 D2 S1 S2 DRH follower
CA S1 GA 5p
CB S2 GB 5p
CAp GA 0 0.7p
CBp GB 0 0.7p
RA GA VG 2k
RB GB VG 2k
Vg VG 0 0.5

* seeded start-up noise across the timing nodes, as in seed.inc
* The trrandom source has no delay of its own, because a delayed one stays at zero in
* ngspice 45. The step in the behavioural source turns it on at the EN edge instead.
.param noise_sigma=3.98u
Vnoise NOISE 0 dc 0 trrandom(2 10p 0 {noise_sigma} 0)
Bseed VL SEED i=v(NOISE)*u(time-{ten})
Vseed SEED VR 0

.control
set num_threads=1
save v(d1) v(d2)
let points = 3
let fcore = vector(points)

* sweep VTUNE over 0, VDD/2 and VDD
let k = 0
while k < points
  let fraction = k/(points-1)
  alterparam tune_fraction = $&fraction
  reset
  echo "running VTUNE = $&fraction x VDD"
  tran 5p 30n 0 2p

  * ten periods after start-up
  let vcore = v(d1)-v(d2)
  let first = -1
  let last = -1
  meas tran first when vcore=0 rise=1 td=20n
  meas tran last when vcore=0 rise=11 td=20n
  if first < 0 or last <= first
    echo "ERROR: no core tone at VTUNE = $&fraction x VDD"
    quit 1
  end
  let fcore[k] = 10/(last-first)
  let ghz = fcore[k]/1e9
  echo "VTUNE = $&fraction x VDD: f0 $&ghz GHz"
  let k = k+1
end

* figures over the sweep
let f0_vt0_ghz = fcore[0]/1e9
let f0_mid_ghz = fcore[1]/1e9
let f0_vtdd_ghz = fcore[2]/1e9
let f0_tuning_ratio = fcore[0]/fcore[2]
echo "f0_vt0_ghz = $&f0_vt0_ghz"
echo "f0_mid_ghz = $&f0_mid_ghz"
echo "f0_vtdd_ghz = $&f0_vtdd_ghz"
echo "f0_tuning_ratio = $&f0_tuning_ratio"
.endc
.end
