* Source followers
.subckt follower VDD VSS NB EN D1 D2 S1 S2 DR

* followers
* 40u/0.13u: their gate capacitance is about half of the core's drain load, so a narrow
* follower raises the core's loop gain at the top of the band; the core's larger swing
* makes up for the lower gain into the couplings
XMF1 VDD D1 S1 VSS sg13_lv_nmos w=40u l=0.13u ng=10
XMF2 VDD D2 S2 VSS sg13_lv_nmos w=40u l=0.13u ng=10

* enable switches
* 60u/0.13u: 36 mV at 1.36 mA (ss_cold). A wider switch loads S1 and S2 more than it
* gives back in headroom.
XME1 S1 EL X1 VSS sg13_lv_nmos w=60u l=0.13u ng=12
XME2 S2 EL X2 VSS sg13_lv_nmos w=60u l=0.13u ng=12

* delayed enable of the legs
* 2 kohm against the switches' gates: the legs start about as D1 and D2 rise, so S1 and
* S2 dip less below their held level at enable
XRE EN EL VSS rsil w=0.5u l=150u b=0

* mirror legs
* 96u/0.5u: 1.50 mA (tt) and 1.36 mA (ss_cold) each from NB
XMS1 X1 NBF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16
XMS2 X2 NBF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16

* hold of the coupling plates
* While EN is low, S1 and S2 are held at SR, a replica of their running level, so the
* 3 pF couplings keep their charge and the quad's gates do not step at enable.
XMIP ENF EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMIN ENF EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMH1 S1 ENF SR VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMH2 S2 ENF SR VSS sg13_lv_nmos w=2u l=0.13u ng=1

* replica follower, from the core replica's drain level DR in mvib_hold
* DR sits above the core's drain level, because the hold replica's load is set for VL's
* running mean. 0.2u/0.13u is the narrowest replica whose VGS does not fall with its width.
* Its current density is well below the 40u followers', so its VGS is smaller, and
* 16.4 kohm at 4.4 uA takes the difference off: SR 5 to 18 mV above S1's running level at
* tt and ff_hot and 24 to 25 mV above it at ss_cold, across the tuning range.
XMRF VDD DR SRT VSS sg13_lv_nmos w=0.2u l=0.13u
XRRS SRT SR VSS rsil w=0.5u l=1170u b=0
XMRE SR VDD XR VSS sg13_lv_nmos w=0.15u l=0.13u
XMRS XR NB VSS VSS sg13_lv_nmos w=0.35u l=0.5u

* filtered bias
* The legs release channel charge onto their gates when EN rises.
* 20 kohm and 4 pF (80 ns) keep that kick off the shared NB.
XRF NB NBF VSS rsil w=0.5u l=143u b=9
XCb NBF VSS cap_cmim w=52u l=52u
XCbp NBF VSS cparasitic c=10f

* wire loads
XCw1 D1 VSS cparasitic c=3f
XCw2 D2 VSS cparasitic c=3f
XCw3 S1 VSS cparasitic c=5f
XCw4 S2 VSS cparasitic c=5f
XCw5 X1 VSS cparasitic c=2f
XCw6 X2 VSS cparasitic c=2f
XCw7 NB VSS cparasitic c=5f
XCw8 EN VSS cparasitic c=3f
XCw9 NBF VSS cparasitic c=3f
XCw10 ENF VSS cparasitic c=2f
XCw11 EL VSS cparasitic c=3f
XCw12 SR VSS cparasitic c=3f
XCw13 SRT VSS cparasitic c=1f
.ends follower
