* Ourano-Chirp VCO top level
.subckt chirp_vco VDD VSS EN IBIAS VTUNE OUT

* bias master, never switched so the IBIAS pin always sits at one VGS
* 4u/0.5u: 50 uA near VGS-VT = 0.1 V at tt, the unit of every mirror leg
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* 1u x 2u rsil: isolates the pin's 150 fF bench wiring from NB
XRB IBIAS NB VSS rsil w=1u l=2u b=0
* 2.4 pF: holds NB through the legs' drain steps at enable
XCB NB VSS cap_cmim w=40u l=40u
XCBp NB VSS cparasitic c=5f

* enable inverter
* 4u and 2u at 0.13u: drive the header gate in under 100 ps
XMIP ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMIN ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* blocks
Xtune VDD VSS ENB VTUNE VCTL vbias
Xcore VDD VSS VCTL NB ENB EN D1 D2 VL VR G3 G4 VL VR mvib
Xhold VDD VSS NB ENB EN VL VR G3 G4 DR mvib_hold
Xfollow VDD VSS NB EN D1 D2 S1 S2 DR follower
Xdouble VDD VSS NB EN S1 S2 DOUT doubler
Xbuffer VDD VSS NB EN DOUT OUT outbuf

* wire loads
XCw1 IBIAS VSS cparasitic c=3f
XCw2 EN VSS cparasitic c=10f
XCw3 ENB VSS cparasitic c=5f
XCw4 VTUNE VSS cparasitic c=5f
XCw5 VCTL VSS cparasitic c=3f
XCw6 D1 VSS cparasitic c=3f
XCw7 D2 VSS cparasitic c=3f
XCw8 S1 VSS cparasitic c=5f
XCw9 S2 VSS cparasitic c=5f
XCw10 DOUT VSS cparasitic c=5f
XCw11 OUT VSS cparasitic c=10f
XCw12 NB VSS cparasitic c=10f
XCw13 DR VSS cparasitic c=5f
.ends
