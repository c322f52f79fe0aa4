* Multivibrator hold replica and enable compensation
.subckt mvib_hold VDD VSS NB ENB EN VL VR G3 G4 DR

* replica half branch at 1/100
* Header, switch, M3 and source resistor are scaled together, so the replica current
* follows the branch within 7% at every corner, M3 in triode at ss_cold included.
* DR, the replica's drain level, also sets the followers' hold level.
XMHR TOPR VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u
* 26.5 kohm: HOLD sits above VL's DC level by about the shift that the swing gives VL's
* mean, so HOLD meets the running mean within 11 mV across the tuning range (tt, ss_cold,
* ff_hot), and within 4 mV at mid-tuning, where the varactor is steepest
XRLR TOPR DR VSS rsil w=0.5u l=1891u b=0
XM1R DR DR HOLD VSS sg13_lv_nmos w=0.2u l=0.13u
XMTR HOLD VDD SLR VSS sg13_lv_nmos w=0.3u l=0.13u
XM3R SLR NB VSR VSS sg13_lv_nmos w=0.8u l=0.5u
* 4.5 kohm: 200 times the core's shared source resistor, which carries both branches
XRSR VSR VSS VSS rsil w=0.5u l=330u b=0

* hold switches
XMS1 VL ENB HOLD VSS sg13_lv_nmos w=1u l=0.13u
XMS2 VR ENB HOLD VSS sg13_lv_nmos w=1u l=0.13u

* enable charge compensation
* M3 and M4 release charge onto G3 and G4 as their drains step from VSS to the hold
* level at enable. 86 fF plates stepped from HOLD to VSS take it back at every corner.
XCK3 G3 K3 cap_cmim w=7.5u l=7.5u
XCK4 G4 K4 cap_cmim w=7.5u l=7.5u
* 0.3u/0.13u keeps the short from HOLD to VSS small while EN and ENB overlap
XMKH3 K3 ENB HOLD VSS sg13_lv_nmos w=0.3u l=0.13u
XMKH4 K4 ENB HOLD VSS sg13_lv_nmos w=0.3u l=0.13u
* 0.6u/0.5u: weak, so K3 and K4 settle within a few ns of EN but float at f0 and
* the plates do not load G3 and G4 while running
XMKL3 K3 EN VSS VSS sg13_lv_nmos w=0.6u l=0.5u
XMKL4 K4 EN VSS VSS sg13_lv_nmos w=0.6u l=0.5u
* 9 fF: the part of the released charge that does not scale with the hold level
XCE3 G3 ENB cap_cmim w=2.45u l=2.45u
XCE4 G4 ENB cap_cmim w=2.45u l=2.45u

* wire loads
XCpE3 ENB VSS cparasitic c=1f
XCpE4 ENB VSS cparasitic c=1f
XCpK3 K3 VSS cparasitic c=2f
XCpK4 K4 VSS cparasitic c=2f
XCw1 TOPR VSS cparasitic c=1f
XCw2 DR VSS cparasitic c=1f
XCw3 HOLD VSS cparasitic c=2f
XCw4 SLR VSS cparasitic c=1f
XCw5 VSR VSS cparasitic c=1f
XCw6 K3 VSS cparasitic c=2f
XCw7 K4 VSS cparasitic c=2f
.ends mvib_hold
