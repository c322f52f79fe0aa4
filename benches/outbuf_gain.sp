outbuf gain from DOUT to the 50 ohm load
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

* doubler output, 250 ohm source at its DC
Vs SRC 0 DC {0.8*vdd} AC 1
Rs SRC DOUT 250

XDUT VDD 0 NB EN DOUT OUT outbuf

* bias-tee, pad and load
Lbt VDDO OUT 20n
Cpad OUT 0 150f
Cbt OUT OL 100p
Vm OL OLR 0
Rl OLR 0 50

.control
set num_threads=1
save i(vm)

* sweep 1.6 to 5.2 GHz in 10 MHz steps
ac lin 361 1.6g 5.2g
let g = db(i(vm))
if length(g) lt 361
  echo "error: ac sweep incomplete"
  quit 1
end

* gain in dB re 1 S
let g34 = g[180]
let g45 = g[290]
let g49 = g[330]
let flat = vecmax(g[160,340]) - vecmin(g[160,340])
let gband = vecmin(g[180,290])

* f0 against 2f0: f = 1.6g + 10 MHz * n, f/2 sits at index n/2 - 80
let n = 160
let worst = -1000
while n le 360
  let k = n/2 - 80
  let e = g[k] - g[n]
  if e gt worst
    let worst = e
  end
  let n = n + 2
end

echo "gain_3g4_db = $&g34"
echo "gain_4g5_db = $&g45"
echo "gain_4g9_db = $&g49"
echo "gain_band_min_db = $&gband"
echo "flatness_db = $&flat"
echo "f0_excess_db = $&worst"
quit 0
.endc
.end
