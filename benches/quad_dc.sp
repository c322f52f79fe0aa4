* Quad tail match and input offset at DC
.include ../circuits/quad.sp
.include ../circuits/doubler.sp

* supply
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5

* tails enabled, as in the doubler
Venable NT 0 {vdd}

* bias current and the doubler's own gate bias stack
Ibias VDD NB 50u
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Xbias VDD 0 NB NT VG doubler_bias

* differential gate voltage around the bias
Vdiff GA GB 0
Vbias VG GB 0
Vload VDD DOUT 0

Xquad VDD 0 GA GB NT DOUT quad

.control
set num_threads=1
op
if length(v(nt)) < 1
  echo "error: no operating point"
  quit 1
end
* the device currents need the schematic netlist (--schematic once drawn)
let itail1 = @n.xquad.xmt1.nsg13_lv_nmos[ids]
let itail2 = @n.xquad.xmt2.nsg13_lv_nmos[ids]
let mismatch = 200*(itail1 - itail2)/(itail1 + itail2)
let itail_ua = 1e6*(itail1 + itail2)/2
echo "tail_ua = $&itail_ua"
echo "tail_mismatch_pct = $&mismatch"

* find the gate difference at which both pairs steer the same fraction of their tail
save @n.xquad.xm2.nsg13_lv_nmos[ids] @n.xquad.xm4.nsg13_lv_nmos[ids]
save @n.xquad.xmt1.nsg13_lv_nmos[ids] @n.xquad.xmt2.nsg13_lv_nmos[ids]
dc Vdiff -20.25m 20m 0.5m
let pair1 = @n.xquad.xm2.nsg13_lv_nmos[ids]/@n.xquad.xmt1.nsg13_lv_nmos[ids]
let pair2 = @n.xquad.xm4.nsg13_lv_nmos[ids]/@n.xquad.xmt2.nsg13_lv_nmos[ids]
let balance = pair1 - pair2
let offset_v = 1
meas dc offset_v when balance=0
if offset_v = 1
  echo "error: no balance point within 20 mV"
  quit 1
end
let offset_mv = 1000*offset_v
echo "offset_mv = $&offset_mv"
.endc
.end
