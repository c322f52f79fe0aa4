* Source followers
.subckt follower VDD VSS NB EN D1 D2 S1 S2

* followers
* 80u/0.13u: gm 13.5 mS at 1.56 mA, input load 65 fF with the doubler (tt)
XMF1 VDD D1 S1 VSS sg13_lv_nmos w=80u l=0.13u ng=20
XMF2 VDD D2 S2 VSS sg13_lv_nmos w=80u l=0.13u ng=20

* enable switches
* 40u/0.13u: 45 mV at 1.56 mA (tt), the rest of S1 stays across the mirror
XME1 S1 EN X1 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XME2 S2 EN X2 VSS sg13_lv_nmos w=40u l=0.13u ng=8

* mirror legs
* 116u/0.5u: 1.56 mA from NB with 0.26 V across it (tt)
XMS1 X1 NB VSS VSS sg13_lv_nmos w=116u l=0.5u ng=20
XMS2 X2 NB VSS VSS sg13_lv_nmos w=116u l=0.5u ng=20

* bias bypass
XCb NB VSS cap_cmim w=30u l=30u
XCbp NB VSS cparasitic c=10f

* wire loads
XCw1 D1 VSS cparasitic c=3f
XCw2 D2 VSS cparasitic c=3f
XCw3 S1 VSS cparasitic c=5f
XCw4 S2 VSS cparasitic c=5f
XCw5 X1 VSS cparasitic c=2f
XCw6 X2 VSS cparasitic c=2f
XCw7 NB VSS cparasitic c=5f
XCw8 EN VSS cparasitic c=3f
.ends follower
