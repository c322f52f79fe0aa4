Multivibrator oscillation bench
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/mvib_hold.sp
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp

.param tune_fraction=0
.param enable_start=0
* the core's own EN edge
.param ten=1n

* core supply alone, so that its current reads directly
* The bias divider runs from AUX, so the disabled current is the core's own.
Vdd supply 0 {vdd}
Rdd supply VDD 0.5
Vaux AUX 0 {vdd}

* bias master with its bypass
Ibias AUX NB 50u
Rbias AUX NB 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCB NB 0 cap_cmim w=36.5u l=36.5u

* enable edge through 50 ohm, as in the whole-circuit harness, and its inverter
Ven ENSRC 0 pulse({enable_start*vdd} {vdd} 1n 100p 100p 1 2)
Ren ENSRC EN 50
XMIP ENB EN AUX AUX sg13_lv_pmos w=2u l=0.13u
XMIN ENB EN 0 0 sg13_lv_nmos w=1u l=0.13u

* tuning input through 1 kohm
Vtune TUNE 0 {tune_fraction*vdd}
Rtune TUNE VTUNE 1k

* device under test
Xbias AUX 0 ENB VTUNE VCTL vbias
X1 VDD 0 VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
X1h VDD 0 NB ENB EN VL VR G3 G4 DRH mvib_hold

* followers into the doubler and buffer as built
* The followers get their own bias master here. On a shared NB their enable step
* moves NB by 16 mV (tt), which the whole-circuit enable testbench covers.
IbiasF AUX NBF 50u
XMBF NBF NBF 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCBF NBF 0 cap_cmim w=36.5u l=36.5u
Xfollow AUX 0 NBF EN D1 D2 S1 S2 DRH follower
Xdouble AUX 0 NBF EN S1 S2 DOUT doubler
Xbuffer AUX 0 NBF EN DOUT OUT outbuf
Rout AUX OUT 50

* seeded start-up noise across the timing nodes, as in the whole-circuit benches
Vnoise NOISE 0 dc 0 trrandom(2 10p 0 3.98u 0)
Bseed VL VR i=v(NOISE)*min(max((time-{ten})/100p, 0), 1)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(d1) v(d2) i(vdd) v(vl) v(x1h.hold)

* windows after EN at 1 ns
let early_from = 16e-9
let early_to = 24e-9
let late_from = 46e-9
let late_to = 56e-9

foreach point 0 0.5 1
  alterparam tune_fraction = $point
  reset
  echo "running VTUNE = $point x VDD"
  tran 5p 57n 0 2p
  let vdiff = v(d1)-v(d2)

  * count whole periods inside each window
  foreach window early late
    let first = -1
    let second = -1
    meas tran first when vdiff=0 rise=1 td={$window}_from
    meas tran second when vdiff=0 rise=2 td={$window}_from
    if first < 0 or second < first
      echo "ERROR: no $window period at VTUNE = $point x VDD"
      quit 1
    end
    let periods = floor(0.999*({$window}_to-first)/(second-first))
    set periods = "$&periods"
    let rise_last = periods+1
    set rise_last = "$&rise_last"
    let last = -1
    meas tran last when vdiff=0 rise=$rise_last td={$window}_from
    if last < second
      echo "ERROR: window $window cut short at VTUNE = $point x VDD"
      quit 1
    end
    let f_{$window} = $periods/(last-first)
  end

  * final swing, core current and hold error
  let vhigh = -1
  let vlow = 1
  let icore = 1
  let vl_mean = -1
  let vl_hold = -1
  let idisabled = 1
  meas tran vhigh max vdiff from=46n to=56n
  meas tran vlow min vdiff from=46n to=56n
  meas tran icore avg i(vdd) from=46n to=56n
  meas tran vl_mean avg v(vl) from=46n to=56n
  meas tran vl_hold avg v(x1h.hold) from=0.5n to=0.9n
  meas tran idisabled avg i(vdd) from=0.5n to=0.9n
  let swing = (vhigh-vlow)/2
  if swing < 0.01 or icore > 0 or vl_mean < 0 or vl_hold < 0 or idisabled > 0
    echo "ERROR: no oscillation, current or VL at VTUNE = $point x VDD"
    quit 1
  end

  * start-up to 90 % of the final swing
  let threshold = 0.9*swing
  let t90 = -1
  meas tran t90 when vdiff=threshold rise=1
  if t90 < 0
    echo "ERROR: no start-up at VTUNE = $point x VDD"
    quit 1
  end

  let f_ghz = f_late/1e9
  let swing_mv = swing*1000
  let icore_ma = -icore*1000
  let startup_ns = (t90-1.05e-9)*1e9
  let drift_pct = 100*abs(f_early-f_late)/f_late
  let hold_error_mv = (vl_hold-vl_mean)*1000
  let idisabled_ua = -idisabled*1e6
  if $point = 0
    set label = vt0
    set f_low = "$&f_ghz"
    echo "idisabled_ua = $&idisabled_ua"
  end
  if $point = 0.5
    set label = mid
  end
  if $point = 1
    set label = vtdd
    set f_high = "$&f_ghz"
  end
  echo "f0_{$label}_ghz = $&f_ghz"
  echo "swing_{$label}_mv = $&swing_mv"
  echo "icore_{$label}_ma = $&icore_ma"
  echo "startup_{$label}_ns = $&startup_ns"
  echo "freq_drift_{$label}_pct = $&drift_pct"
  echo "hold_error_{$label}_mv = $&hold_error_mv"
end

let ratio = $f_low/$f_high
echo "f0_ratio = $&ratio"

* loop gain of the upper pair, enabled and balanced at mid tuning
alterparam tune_fraction = 0.5
alterparam enable_start = 1
reset
op
let gm1 = @n.x1.xm1.nsg13_lv_nmos[gm]
let id1 = @n.x1.xm1.nsg13_lv_nmos[ids]
let load = (v(x1.top)-v(d1))/id1
let gm1r = gm1*load
if gm1r < 0.1 or load < 10
  echo "ERROR: no operating point for gm1*R"
  quit 1
end
let load_ohm = load
echo "load_ohm = $&load_ohm"
echo "gm1_r = $&gm1r"
.endc
.end
