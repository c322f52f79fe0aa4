* Output chain's current gain for the doubler model
.include circuits/doubler.sp

* supplies, bias and enable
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

* the doubler at rest, an AC current into DOUT for the quad's output current
Vs1 S1 0 0.5
Vs2 S2 0 0.5
Xdbl VDD 0 NB EN S1 S2 DOUT doubler
Iq 0 DOUT DC 0 AC 1

Xbuffer VDD 0 NB EN DOUT OUT outbuf

* bias-tee, pad and load
Lbt VDDO OUT 20n
Cpad OUT 0 150f
Cbt OUT OL 100p
Vm OL OLR 0
Rl OLR 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vm)

* 1.5 to 7.5 GHz covers f0, 2f0 and 3f0 across the band
ac lin 601 1.5g 7.5g
if length(frequency) lt 601
  echo "error: ac sweep incomplete"
  quit 1
end
let gain_real = real(i(vm))
let gain_imag = imag(i(vm))
wrdata doubler_chain.txt gain_real gain_imag
let chain_points = length(frequency)
echo "chain_points = $&chain_points"
.endc
.end
