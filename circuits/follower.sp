* Source followers
.subckt follower VDD VSS NB EN D1 D2 S1 S2

* enable inverter
XMIP ENF EN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMIN ENF EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* drain header shared by both followers
* The followers' signal currents cancel in the shared drain, so its plate only carries
* 2f0. With the enable at the top, the mirror legs need no series switch and keep
* 40 mV more VDS beyond VDSAT at ss_cold. While disabled the legs pull S1 and S2 to
* VSS with no current.
* 240u/0.13u: 30 mV at 2.8 mA (ss_cold)
XMH FD ENF VDD VDD sg13_lv_pmos w=240u l=0.13u ng=48
XCD FD VSS cap_cmim w=20u l=20u

* followers
* 80u/0.13u: gain 0.67 into the couplings at 2.5 GHz (ss_cold). At 160u their input
* load stopped the core at the top of the band at ss_cold.
XMF1 FD D1 S1 VSS sg13_lv_nmos w=80u l=0.13u ng=20
XMF2 FD D2 S2 VSS sg13_lv_nmos w=80u l=0.13u ng=20

* mirror legs
* 96u/0.5u: 1.4 mA each from NB (ss_cold)
XMS1 S1 NBF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16
XMS2 S2 NBF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16

* filtered bias
* The legs release channel charge onto their gates when they leave triode at enable.
* 20 kohm and 4 pF (80 ns) keep that kick off the shared NB.
XRF NB NBF VSS rsil w=0.5u l=143u b=9
XCb NBF VSS cap_cmim w=52u l=52u
XCbp NBF VSS cparasitic c=10f

* wire loads
XCw1 D1 VSS cparasitic c=3f
XCw2 D2 VSS cparasitic c=3f
XCw3 S1 VSS cparasitic c=5f
XCw4 S2 VSS cparasitic c=5f
XCw5 FD VSS cparasitic c=5f
XCw6 ENF VSS cparasitic c=3f
XCw7 NB VSS cparasitic c=5f
XCw8 EN VSS cparasitic c=3f
XCw9 NBF VSS cparasitic c=3f
.ends follower
