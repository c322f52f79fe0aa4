Ourano-Chirp core operating point for the model
.param tune_fraction=0.5
.csparam probe_hz={probe_hz}

* the core's own supply, so its current reads directly
Vcore VDD 0 {vdd}
Vaux AUX 0 {vdd}

* bias master
Ibias AUX NB 50u
Rbias AUX NB 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCB NB 0 cap_cmim w=36.5u l=36.5u

* enabled, tuned to mid-range
Ven EN 0 {vdd}
Venb ENB 0 0

* tuning input through 1 kohm, as in the harness
Vtune TUNE 0 {tune_fraction*vdd}
Rtune TUNE VTUNE 1k

* blocks
Xbias AUX 0 ENB VTUNE VCTL vbias
X1 VDD 0 VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
X1h AUX 0 NB ENB EN VL VR G3 G4 DRH mvib_hold

* drains held at AC ground, so VL and VR see C + Cgs/2 and the pair's conductance
Cdrain1 D1 0 1u
Cdrain2 D2 0 1u
Iprobe VL VR dc 0 ac 1

* own copy of the upper device, biased from the core's operating point
* The extracted core's devices are renumbered, so they can't be read by name. The copy
* takes the configured core's finger shape and pre_layout setting.
Vdrain DP 0 1
Vgate GP 0 1
Vsource SP 0 0.3
XMP DP GP SP 0 sg13_lv_nmos w={upper_w} l={upper_l} ng={upper_ng} m={upper_m}
+ pre_layout={upper_pre_layout}

* own copy of the coupling
Icouple CP 0 dc 0 ac 1
Rcouple CP 0 1g
XCP CP 0 cap_cmim w=50u l=50u

.control
set num_threads=1

* solve the balanced operating point
op
let vd1 = v(d1)
let vd2 = v(d2)
let vsl = v(vl)
let branch = -i(vcore) / 2
let load = (v(x1.top) - vd1) / branch
if abs(vd1 - vd2) > 1m or branch <= 0 or load < 10
  echo "error: core not balanced or not biased"
  quit 1
end
echo "vd1 = $&vd1"
echo "vd2 = $&vd2"
echo "vl = $&vsl"
echo "branch_a = $&branch"
echo "load_ohm = $&load"

* read the device at the same bias
alter vdrain dc = $&vd1
alter vgate dc = $&vd2
alter vsource dc = $&vsl
op
let gm = @n.xmp.nsg13_lv_nmos[gm]
let ids = @n.xmp.nsg13_lv_nmos[ids]
* add the overlap terms, which the intrinsic cgs and cgd leave out
let cgs = @n.xmp.nsg13_lv_nmos[cgs] + @n.xmp.nsg13_lv_nmos[cgsol]
let cgd = @n.xmp.nsg13_lv_nmos[cgd] + @n.xmp.nsg13_lv_nmos[cgdol]
if gm <= 0 or cgs <= 0 or cgd <= 0
  echo "error: no device parameters"
  quit 1
end
echo "gm_s = $&gm"
echo "ids_a = $&ids"
let cgs_ff = cgs * 1e15
let cgd_ff = cgd * 1e15
echo "cgs_ff = $&cgs_ff"
echo "cgd_ff = $&cgd_ff"

* probe node and branch capacitance
ac lin 1 $&probe_hz $&probe_hz
let omega = 2 * pi * frequency
let ycouple = -1 / v(cp)
let vprobe = v(vl) - v(vr)
let c_node = imag(-1 / vprobe) / omega
let c_branch = imag((v(vl) - v(x1.xl)) * ycouple / vprobe) / omega
if c_branch <= 0 or c_node <= c_branch
  echo "error: no node capacitance"
  quit 1
end
let c_node_ff = c_node * 1e15
let c_branch_ff = c_branch * 1e15
echo "c_node_ff = $&c_node_ff"
echo "c_branch_ff = $&c_branch_ff"
.endc
.end
