outbuf gain from the quad's drains to the 50 ohm load
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp

* supplies and bias
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5
Vddo VDDOS 0 {vddo}
Rddo VDDOS VDDO 0.5
Vib VIB 0 {vdd}
Ib VIB NB 50u
Rib VIB NB 1Meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCnb NB 0 cap_cmim w=20u l=20u
Ven EN 0 {vdd}

* The doubler sits at rest with its followers as DC sources, and an AC current into DOUT
* stands for the quad's output current, so DOUT carries its real load and capacitance.
Vs1 S1 0 0.5
Vs2 S2 0 0.5
Xdbl VDD 0 NB EN S1 S2 DOUT doubler
Iq 0 DOUT DC 0 AC 1

* probes of the node impedances, off in the gain sweep
Ig 0 xdut.g DC 0 AC 0
Io 0 xdut.o1 DC 0 AC 0

XDUT VDD 0 NB EN DOUT OUT outbuf

* bias-tee, pad and load
Lbt VDDO OUT 20n
Cpad OUT 0 150f
Cbt OUT OL 100p
Vm OL OLR 0
Rl OLR 0 50

.control
set num_threads=1
save i(vm) v(dout) v(xdut.g) v(xdut.o1)

* sweep 1.6 to 5.6 GHz in 10 MHz steps
ac lin 401 1.6g 5.6g
if length(frequency) lt 401
  echo "error: ac sweep incomplete"
  quit 1
end
* gv: load current over the voltage at the quad's drains, dB re 1 S
* gi: load current over the quad's output current, dB
let gv = db(i(vm)/v(dout))
let gi = db(i(vm))

let gv34 = gv[180]
let gv45 = gv[290]
let gv55 = gv[390]
let gi34 = gi[180]
let gi45 = gi[290]
let gi52 = gi[360]
let gi55 = gi[390]

* f0 against 2f0 for 2f0 from 3.2 to 5.2 GHz: f = 1.6g + 10 MHz * n, f/2 at index n/2 - 80
let n = 160
let worst = -1000
let worst_current = -1000
while n le 360
  let k = n/2 - 80
  let e = gv[k] - gv[n]
  if e gt worst
    let worst = e
  end
  let e = gi[k] - gi[n]
  if e gt worst_current
    let worst_current = e
  end
  let n = n + 2
end

* stages at 5.2 GHz, the top of the band's 2f0
let z_dout = mag(v(dout)[360])
let coupling_db = db(v(xdut.g)[360]/v(dout)[360])
let preamp_db = db(v(xdut.o1)[360]/v(xdut.g)[360])
let output_ms = 1000*mag(i(vm)[360]/v(xdut.o1)[360])

echo "gain_3g4_db = $&gv34"
echo "gain_4g5_db = $&gv45"
echo "gain_5g5_db = $&gv55"
echo "current_gain_3g4_db = $&gi34"
echo "current_gain_4g5_db = $&gi45"
echo "current_gain_5g2_db = $&gi52"
echo "current_gain_5g5_db = $&gi55"
echo "z_dout_5g2_ohm = $&z_dout"
echo "coupling_5g2_db = $&coupling_db"
echo "preamp_5g2_db = $&preamp_db"
echo "output_gm_5g2_ms = $&output_ms"
echo "f0_excess_db = $&worst"
echo "f0_current_excess_db = $&worst_current"

* node impedances at the preamplifier's gate and the output gate
alter Iq acmag=0
alter Ig acmag=1
ac lin 401 1.6g 5.6g
let z_gate = mag(v(xdut.g)[360])
echo "z_gate_5g2_ohm = $&z_gate"
alter Ig acmag=0
alter Io acmag=1
ac lin 401 1.6g 5.6g
let z_o1 = mag(v(xdut.o1)[360])
echo "z_o1_5g2_ohm = $&z_o1"
quit 0
.endc
.end
