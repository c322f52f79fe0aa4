* Source followers
.subckt follower VDD VSS NB EN D1 D2 S1 S2

* followers
* 80u/0.13u: gain 0.75 and 55 fF of input load at 1.2 mA (tt)
XMF1 VDD D1 S1 VSS sg13_lv_nmos w=80u l=0.13u ng=20
XMF2 VDD D2 S2 VSS sg13_lv_nmos w=80u l=0.13u ng=20

* enable switches
* 40u/0.13u: 35 mV at 1.2 mA (tt), the rest of S1 stays across the mirror
XME1 S1 EN X1 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XME2 S2 EN X2 VSS sg13_lv_nmos w=40u l=0.13u ng=8

* mirror legs
* 96u/0.5u: 1.2 mA from NB, enough to pull the coupled quad gates down at 2.25 GHz
XMS1 X1 NBF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16
XMS2 X2 NBF VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16

* keep-alive legs
* 0.5 uA holds S1 and S2 one subthreshold VGS below D1 while EN is low. Their fall
* at enable then stays within about 0.1 V of the fall of the doubler's VG from VDD,
* so the coupling capacitors need little new charge.
XMK1 S1 NB VSS VSS sg13_lv_nmos w=0.16u l=2u
XMK2 S2 NB VSS VSS sg13_lv_nmos w=0.16u l=2u

* filtered bias
* The legs release about 50 fC of channel charge onto their gates when EN rises.
* 20 kohm and 4 pF (80 ns) keep that kick off the shared NB, where it would move
* the quad's gate bias for tens of ns.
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
.ends follower
