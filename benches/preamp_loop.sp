outbuf preamplifier loop gain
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
* both stages and the doubler enabled
Venb ENB 0 0
Ven EN 0 {vdd}

* the doubler at rest drives DOUT, its followers as DC sources
Vs1 S1 0 0.5
Vs2 S2 0 0.5
Xdbl VDD 0 NB EN S1 S2 DOUT doubler

* outbuf opened between the feedback branch and the preamplifier gate
XI DOUT G 0 outbuf_input
XP VDD 0 ENB G O1 outbuf_preamp
XF O1 FB 0 outbuf_feedback
XO VDD 0 ENB O1 OUT outbuf_output
Vi G FB DC 0 AC 1
Ii 0 G DC 0 AC 0

* bias-tee, pad and load
Lbt VDDO OUT 20n
Cpad OUT 0 150f
Cbt OUT OL 100p
Rl OL 0 50

.control
set num_threads=1
save v(g) v(fb) i(vi)

* Combine voltage and current injection (Middlebrook), exact for any impedance at the break.
ac dec 100 1meg 200g
let tv = -v(fb)/v(g)
alter Vi acmag=0
alter Ii acmag=1
ac dec 100 1meg 200g
let iv = i(vi)
let ti = iv/(1 - iv)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi
let lf = log10(frequency)
let npts = length(t)
if npts lt 500
  echo "error: ac sweep incomplete"
  quit 1
end

* scan for unity-gain crossings
let count = 0
let pmworst = 1000
let flow = 0
let pmlow = 0
let fhigh = 0
let pmhigh = 0
let midgain = 0
let k = 1
while k lt npts
  let km = k - 1
  let a = 20*log10(tmag[km])
  let b = 20*log10(tmag[k])
  if real(frequency[km]) le 4.5e9
    if real(frequency[k]) gt 4.5e9
      let midgain = b
    end
  end
  if a*b le 0
    if a ne b
      let x = a/(a - b)
      let fc = 10^(lf[km] + x*(lf[k] - lf[km]))
      let pc = tph[km] + x*(tph[k] - tph[km])
      let pm = 180 + pc
      if pm gt 180
        let pm = pm - 360
      end
      if pm lt -180
        let pm = pm + 360
      end
      let count = count + 1
      let fcg = real(fc)/1e9
      let pmr = real(pm)
      echo "crossing $&count at $&fcg GHz, margin $&pmr deg"
      if pmr lt pmworst
        let pmworst = pmr
      end
      if b gt a
        let flow = fcg
        let pmlow = pmr
      else
        let fhigh = fcg
        let pmhigh = pmr
      end
    end
  end
  let k = k + 1
end

if count eq 0
  echo "error: no unity-gain crossing found"
  quit 1
end

let dcgain = 20*log10(tmag[0])
echo "loop_gain_dc_db = $&dcgain"
echo "loop_gain_4g5_db = $&midgain"
if flow gt 0
  echo "crossing_low_ghz = $&flow"
  echo "pm_low_deg = $&pmlow"
end
if fhigh gt 0
  echo "crossing_high_ghz = $&fhigh"
  echo "pm_high_deg = $&pmhigh"
end
echo "phase_margin_deg = $&pmworst"
quit 0
.endc
.end
