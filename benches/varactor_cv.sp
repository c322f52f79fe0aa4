Varactor C-V bench
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/mvib_hold.sp

.param tune_fraction=0

* supplies
Vdd VDD 0 {vdd}
Vaux AUX 0 {vdd}

* bias master
Ibias AUX NB 50u
Rbias AUX NB 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCB NB 0 cap_cmim w=36.5u l=36.5u

* vbias enabled and the core disabled, with VL and VR held at their running mean
* VCTL and the varactor's plates then sit where they run, while the disabled core adds
* only its fixed capacitance. An enabled core's negative resistance and virtual
* inductance would swamp the probe's reactance.
Ven EN 0 0
Venb ENB 0 {vdd}
Venbt ENBT 0 0

* tuning input through 1 kohm
Vtune TUNE 0 {tune_fraction*vdd}
Rtune TUNE VTUNE 1k

* device under test
Xbias VDD 0 ENBT VTUNE VCTL vbias
X1 VDD 0 VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
X1h VDD 0 NB ENB EN VL VR G3 G4 DRH mvib_hold

* probe current across the timing nodes
Iprobe VL VR dc 0 ac 1

.control
set num_threads=1
set clist = ( )
set vlist = ( )
let points = 13

* sweep VTUNE, C from the probe admittance at 2 GHz
let k = 0
while k < points
  let fraction = k/(points-1)
  set fraction = "$&fraction"
  alterparam tune_fraction = $fraction
  reset
  op
  let vcontrol = v(vctl)
  set vcontrol = "$&vcontrol"
  ac lin 1 2e9 2e9
  let admittance = -1/(v(vl)-v(vr))
  let cnet = imag(admittance)/(2*pi*2e9)*1e15
  set cnet = "$&cnet"
  set clist = ( $clist $cnet )
  set vlist = ( $vlist $vcontrol )
  echo "VTUNE = $fraction x VDD, VCTL = $vcontrol V, C = $cnet fF"
  let k = k+1
end

* extremes
let cmin = 1e9
let cmax = -1
let k = 1
while k <= points
  set k = "$&k"
  if $clist[$k] < cmin
    let cmin = $clist[$k]
  end
  if $clist[$k] > cmax
    let cmax = $clist[$k]
  end
  let k = k+1
end
if cmin < 1 or cmax <= cmin
  echo "ERROR: no capacitance"
  quit 1
end

* VTUNE at mid capacitance, interpolated
let cmid = (cmin+cmax)/2
let vmid = -1
let k = 2
while k <= points
  set k = "$&k"
  let j = k-1
  set j = "$&j"
  if vmid < 0 and $clist[$j] < cmid and $clist[$k] >= cmid
    let vmid = $vlist[$j]+($vlist[$k]-$vlist[$j])*(cmid-$clist[$j])/($clist[$k]-$clist[$j])
  end
  let k = k+1
end
if vmid < 0
  echo "ERROR: no mid-capacitance crossing"
  quit 1
end

let ratio = cmax/cmin
echo "c_min_ff = $&cmin"
echo "c_max_ff = $&cmax"
echo "c_ratio = $&ratio"
echo "vctl_mid_v = $&vmid"
.endc
.end
