* Frequency doubler

* Gate bias stack of the quad
.subckt doubler_bias VDD VSS NB EN VG
* VG is one quad VGS above the diode XMV3, which sets the tails' voltage, so the tail
* current tracks the stack across corners. VG carries no DC current, so a small stack
* that runs whatever EN does holds it at its running level behind a large plate, and VG
* needs no settling at enable. EN is not used by this cut; the port stays for the
* cell's port list.
* 1.12u/0.5u: 1/200 of the quad's pair at about its density
XMV1 VG VG YV VSS sg13_lv_nmos w=1.12u l=0.5u
* 0.9u/0.13u: a copy of the tails' switches, always on
XMV2 YV VDD ZV VSS sg13_lv_nmos w=0.9u l=0.13u
XMV3 ZV ZV VSS VSS sg13_lv_nmos w=1u l=0.5u
* 40 pF: the quad's channels take their charge from VG when the tails switch on
XCV VG VSS cap_cmim w=163u l=163u

* stack current
* 0.5u/0.5u: about 1.7 uA from PU, which is biased at 1 uA. Sized so that the tails
* carry within 3% of their current from a full-size stack at every corner (quad_dc).
XMU VG PU VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XMUD PU PU VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMUN PU NB VSS VSS sg13_lv_nmos w=0.16u l=1u

* wire loads
XCw1 YV VSS cparasitic c=1f
XCw2 ZV VSS cparasitic c=1f
XCw3 PU VSS cparasitic c=1f
.ends doubler_bias

.subckt doubler VDD VSS NB EN S1 S2 DOUT

* input coupling, bottom plates on the follower side
* 3 pF against 0.53 pF of quad input keeps 0.86 of the followers' swing at 2.5 GHz.
* Both plates are held at their running levels while EN is low (S1 and S2 by the
* follower's replica, GA and GB by the gate clamp from VG), because any step across
* them decays through the bias resistors with a time constant of 2 ns.
XCA GA S1 cap_cmim w=44.7u l=44.7u
XCB GB S2 cap_cmim w=44.7u l=44.7u
* bottom plates at 2% of the plate, and the wiring
XCAp S1 VSS cparasitic c=65f
XCBp S2 VSS cparasitic c=65f

* gate bias resistors
* 600 ohm: their real part loads the followers and, through the followers' gates, the
* core. At 300 ohm the core's swing at the top of the band was 250 mV (ss_cold), at
* 600 ohm 263 mV. Larger values slow the settling at enable.
XRA GA VG VSS rsil w=1u l=84u b=0
XRB GB VG VSS rsil w=1u l=84u b=0

* gate bias stack
Xbias VDD VSS NB EN VG doubler_bias

* load
* 225 ohm: DOUT's capacitance meets this load near 4.5 GHz, so DOUT's own tilt towards f0
* is about 2 dB at the top of the band instead of 3.5 dB with 966 ohm
XRL VDD DOUT VSS rsil w=1u l=32u b=0

* gate clamp at enable
* The PMOS switches short the bias resistors while EN is low, and fade out over the
* first few nanoseconds after it rises as ENC follows EN. The couplings then take their
* charge from the running level of S1 and S2 while the core starts. Without the clamp the
* step from the held level to the running level reached the gates and decayed through the
* bias resistors (2 ns), and the gate bias settled in 2.2 ns at ss_cold.
* 15u/0.13u: while the switches fade out, they conduct more on the half period in which
* GA or GB is their source, and pull the gates down. At 20u that reached -1.06 % with fast
* devices and wcs passives, and at 10u the clamp was too weak at ss_cold.
XMC1 GA ENC VG VDD sg13_lv_pmos w=15u l=0.13u ng=3
XMC2 GB ENC VG VDD sg13_lv_pmos w=15u l=0.13u ng=3
* 20 kohm and 0.34 pF with the switches' gates, about 8 to 10 ns. The switches turn off once
* ENC is within a threshold of VG, which comes early at ff_hot, where VG is only 0.63 V.
XRC EN ENC VSS rsil w=0.5u l=143u b=9
XCC ENC VSS cap_cmim w=15u l=15u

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
XCw12 ENC VSS cparasitic c=2f
.ends doubler
