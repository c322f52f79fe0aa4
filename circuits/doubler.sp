* Frequency doubler
.subckt doubler VDD VSS NB EN S1 S2 DOUT

* input coupling, bottom plates on the gate side
* 58u x 58u: 5 pF, 0.85 of S1 reaches GA past the bottom plate and the quad
XCA S1 GA cap_cmim w=58u l=58u
XCB S2 GB cap_cmim w=58u l=58u
XCAp GA VSS cparasitic c=600f
XCBp GB VSS cparasitic c=600f

* gate bias resistors
* 2 kohm: 3 % loss on the followers, corner 16 MHz
XRA GA VG VSS rsil w=0.5u l=145u b=0
XRB GB VG VSS rsil w=0.5u l=145u b=0

* gate bias, never switched
* The stack sources only 3.75 uA, so a common-mode step at S1 and S2 at enable
* takes tens of ns to recover through XRA and XRB.
* 0.3u/0.5u: 3.75 uA from NB (tt)
XMV1 PV NB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMV2 PV PV VDD VDD sg13_lv_pmos w=1u l=0.5u
XMV3 VG PV VDD VDD sg13_lv_pmos w=1u l=0.5u
* 2u/0.25u: density of M1 at rest, so the tails see about the drop of XMV5
XMV4 VG VG XV VSS sg13_lv_nmos w=2u l=0.25u
XMV5 XV XV VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XCV VG VSS cap_cmim w=30u l=30u
XCVp VG VSS cparasitic c=150f

* tail bias
* 1.6u/0.5u: 20 uA from NB (tt)
XMN1 YN NB VSS VSS sg13_lv_nmos w=1.6u l=0.5u
XMN2 PN EN YN VSS sg13_lv_nmos w=2u l=0.13u
XMN3 PN PN VDD VDD sg13_lv_pmos w=4u l=0.5u
XMN4 NT PN VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
* 16u/2u: a quarter of one tail
XMN5 NT NT VSS VSS sg13_lv_nmos w=16u l=2u ng=2

* load
* 250 ohm: 2f0 pole near 4 GHz with 150 fF at DOUT
XRL VDD DOUT VSS rsil w=2u l=71u b=0

Xquad VDD VSS GA GB NT DOUT quad

* wire loads
XCw1 S1 VSS cparasitic c=3f
XCw2 S2 VSS cparasitic c=3f
XCw3 GA VSS cparasitic c=3f
XCw4 GB VSS cparasitic c=3f
XCw5 VG VSS cparasitic c=3f
XCw6 PV VSS cparasitic c=1f
XCw7 XV VSS cparasitic c=1f
XCw8 YN VSS cparasitic c=1f
XCw9 PN VSS cparasitic c=2f
XCw10 NT VSS cparasitic c=3f
XCw11 DOUT VSS cparasitic c=3f
XCw12 NB VSS cparasitic c=3f
XCw13 EN VSS cparasitic c=2f
.ends doubler
