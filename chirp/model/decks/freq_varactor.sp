Ourano-Chirp varactor branch against VTUNE for the model
.param tune_fraction=0
.csparam sweep_points={points}
.csparam probe_hz={probe_hz}

* supplies and bias master
Vdd VDD 0 {vdd}
Ibias VDD NB 50u
Rbias VDD NB 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCB NB 0 cap_cmim w=36.5u l=36.5u

* vbias enabled, core disabled, VL and VR held at the running mean by the replica
* The running mean sits about 31 mV above the enabled core's balanced DC level (tt), which
* moves the branch by 16% at mid-tuning, so the core's own operating point won't serve.
Ven EN 0 0
Venb ENB 0 {vdd}
Venbt ENBT 0 0

* tuning input through 1 kohm, as in the harness
Vtune TUNE 0 {tune_fraction*vdd}
Rtune TUNE VTUNE 1k

* blocks
Xbias VDD 0 ENBT VTUNE VCTL vbias
X1 VDD 0 VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
X1h VDD 0 NB ENB EN VL VR G3 G4 DRH mvib_hold

* probe current across the timing nodes
Iprobe VL VR dc 0 ac 1

* own copy of the coupling, whose current gives the varactor branch
Icouple CP 0 dc 0 ac 1
Rcouple CP 0 1g
XCP CP 0 cap_cmim w=50u l=50u

.control
set num_threads=1

let k = 0
while k < sweep_points
  let fraction = k / (sweep_points - 1)
  alterparam tune_fraction = $&fraction
  reset
  op
  set vctl = "$&v(vctl)"

  * probe C across VL and VR, and the branch's share through the couplings
  ac lin 1 $&probe_hz $&probe_hz
  let omega = 2 * pi * frequency
  let ycouple = -1 / v(cp)
  let vprobe = v(vl) - v(vr)
  let c_node = imag(-1 / vprobe) / omega
  let c_branch = imag((v(vl) - v(x1.xl)) * ycouple / vprobe) / omega
  if c_branch <= 0 or c_node <= c_branch
    echo "error: no varactor capacitance at point $&k"
    quit 1
  end
  echo "vtune_frac_$&k = $&fraction"
  echo "vctl_$&k = $vctl"
  let c_node_ff = c_node * 1e15
  let c_branch_ff = c_branch * 1e15
  echo "c_node_ff_$&k = $&c_node_ff"
  echo "c_branch_ff_$&k = $&c_branch_ff"
  let k = k + 1
end
.endc
.end
