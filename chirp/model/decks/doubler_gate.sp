* Quad gate amplitude under the doubler_only drive
.include circuits/doubler.sp

* supplies, bias and enable as in doubler_only
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Vsupplyo SUPPLYO 0 {vddo}
Rsupplyo SUPPLYO VDDO 0.5
Ibias VDD NB 50u
Rbias NB 0 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Cbias NB 0 2p
Venable EN 0 {vdd}

* 1 V differential behind 60 ohm each side
Vp DP 0 dc 0.3 ac 0.5
Vn DN 0 dc 0.3 ac 0.5 180
Rp DP S1 60
Rn DN S2 60

Xdoubler VDD 0 NB EN S1 S2 DOUT doubler

* the output buffer into the bias-tee and 50 ohm
Xbuffer VDD 0 NB EN DOUT OUT outbuf
Lfeed VDDO OUT 20n
Cblock OUT LOAD 20p
Rload LOAD 0 50
Cpad OUT 0 150f

.control
set num_threads=1
let gate_gain = -1
* doubler_only runs at f0 = 2 GHz
ac lin 1 2e9 2e9
let gate_gain = mag(v(xdoubler.ga) - v(xdoubler.gb))
if gate_gain <= 0
  echo "error: no gate signal"
  quit 1
end
echo "gate_gain = $&gate_gain"
.endc
.end
