* Frequency doubler

* Gate bias stack of the quad
.subckt doubler_bias VDD VSS NB EN VG
* VG is one quad VGS above the diode XMV3, which sets the tails' voltage, so the
* tail current tracks the stack across corners. The stack is the only thing that
* holds VG. S1 and S2 rise by 0.15 to 0.21 V when the core starts, 0.3 to 0.7 ns
* after EN, and the couplings carry that step onto GA and GB. It then decays
* through 150 ohm and the stack, 200 ohm at tt and 230 ohm at ss_cold.
* 140u/0.25u: one pair's width, near the quad's density at 670 uA
XMV1 VG VG YV VSS sg13_lv_nmos w=140u l=0.25u ng=28
* 180u/0.13u: 35 ohm at ss_cold, where EN is only 1.08 V. At 60u it was 100 ohm.
XMV2 YV EN ZV VSS sg13_lv_nmos w=180u l=0.13u ng=36
* 200u/0.5u: 0.36 V at 670 uA, gm 10 mS (tt)
XMV3 ZV ZV VSS VSS sg13_lv_nmos w=200u l=0.5u ng=40

* stack current
* PU is biased at 1 uA whatever EN does, so it never settles. With the stack
* switched off, XMU pulls VG to VDD at no current, and at enable the stack only
* has to sink, which it does hard.
* 150u/0.5u: 670 uA at tt, 460 uA at ss_cold with 0.16 V across it. At 100u
* the stack ran at 310 uA at ss_cold and the gates took 2.9 ns to settle.
XMU VG PU VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
XMUD PU PU VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMUN PU NB VSS VSS sg13_lv_nmos w=0.16u l=1u
* 16 pF: holds PU against XMU's drain step at enable
XCU PU VDD cap_cmim w=104u l=104u

* wire loads
XCw1 YV VSS cparasitic c=2f
XCw2 ZV VSS cparasitic c=2f
XCw3 PU VSS cparasitic c=2f
.ends doubler_bias

.subckt doubler VDD VSS NB EN S1 S2 DOUT

* input coupling, bottom plates on the follower side
* 15.5u x 15.5u: 0.36 pF against about 0.11 pF of quad gate. A larger coupling
* needs more charge from the gate bias stack after EN and slows its settling.
XCA GA S1 cap_cmim w=15.5u l=15.5u
XCB GB S2 cap_cmim w=15.5u l=15.5u
XCAp S1 VSS cparasitic c=43f
XCBp S2 VSS cparasitic c=43f

* gate bias resistors
* 300 ohm: the common-mode error left on the couplings at enable decays through
* 150 ohm and the stack, and 0.84 of the coupled signal is kept at 1.7 GHz
XRA GA VG VSS rsil w=1u l=42u b=0
XRB GB VG VSS rsil w=1u l=42u b=0

* gate bias stack
Xbias VDD VSS NB EN VG doubler_bias

* load
* 966 ohm: the quad drains and the buffer's input set DOUT's impedance at 2f0, and the load
* sets it at f0, so a higher one lifts f0 more than 2f0
XRL VDD DOUT VSS rsil w=1u l=138u b=0

* tails are switched by EN itself
Xquad VDD VSS GA GB EN DOUT quad

* wire loads
XCw1 S1 VSS cparasitic c=3f
XCw2 S2 VSS cparasitic c=3f
XCw3 GA VSS cparasitic c=3f
XCw4 GB VSS cparasitic c=3f
XCw5 VG VSS cparasitic c=5f
XCw9 DOUT VSS cparasitic c=3f
XCw10 NB VSS cparasitic c=3f
XCw11 EN VSS cparasitic c=3f
.ends doubler
