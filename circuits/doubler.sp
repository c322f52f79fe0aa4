* Frequency doubler

* Gate bias stack of the quad
.subckt doubler_bias VDD VSS NB EN VG
* VG is one quad VGS above the diode XMV3, which sets the tails' voltage, so the
* tail current tracks the stack across corners. The stack is the only thing that
* holds VG.
* 112u/0.5u: half a pair's width, at the quad's density with half the stack current
XMV1 VG VG YV VSS sg13_lv_nmos w=112u l=0.5u ng=22
* 90u/0.13u: scaled with the stack current, since EN is only 1.08 V at ss_cold
XMV2 YV EN ZV VSS sg13_lv_nmos w=90u l=0.13u ng=18
* 100u/0.5u: 0.36 V at 335 uA (tt)
XMV3 ZV ZV VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20

* stack current
* PU is biased at 1 uA whatever EN does, so it never settles. With the stack
* switched off, XMU pulls VG to VDD at no current, and at enable the stack only
* has to sink, which it does hard.
* 75u/0.5u: 335 uA at tt. The couplings' step at enable decays through the bias
* resistors, so a stiffer stack does not settle the gates sooner, and the current
* went to the quad's tails.
XMU VG PU VDD VDD sg13_lv_pmos w=75u l=0.5u ng=15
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
* 3 pF against 0.53 pF of quad input keeps 0.86 of the followers' swing at 2.5 GHz.
* S1 and S2 rise from VSS by 0.23 to 0.56 V when the core starts, and the step that
* the couplings carry onto GA and GB decays through the bias resistors and the stack
* in about 3.5 ns (ss_cold). The 2f0 amplitude is past 90% well before that.
XCA GA S1 cap_cmim w=44.7u l=44.7u
XCB GB S2 cap_cmim w=44.7u l=44.7u
* bottom plates at 2% of the plate, and the wiring
XCAp S1 VSS cparasitic c=65f
XCBp S2 VSS cparasitic c=65f

* gate bias resistors
* 600 ohm: their real part loads the followers and, through the followers' gates, the
* core. At 300 ohm the core's swing at the top of the band was 250 mV (ss_cold), at
* 600 ohm 263 mV. Larger values slow the settling at enable further.
XRA GA VG VSS rsil w=1u l=84u b=0
XRB GB VG VSS rsil w=1u l=84u b=0

* gate bias stack
Xbias VDD VSS NB EN VG doubler_bias

* load
* 225 ohm: DOUT's capacitance meets this load near 4.5 GHz, so DOUT's own tilt towards f0
* is about 2 dB at the top of the band instead of 3.5 dB with 966 ohm
XRL VDD DOUT VSS rsil w=1u l=32u b=0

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
