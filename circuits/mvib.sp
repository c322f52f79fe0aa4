* Multivibrator core
.subckt mvib VDD VSS VCTL NB ENB D1 D2 EN

* header
XMH TOP ENB VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24
* 120u/0.13u: 30 mV drop at ss_cold, where the stack has no volt to spare

* loads
XRL1 TOP D1 VSS rsil w=1.5u l=54.8u b=0
XRL2 TOP D2 VSS rsil w=1.5u l=54.8u b=0
* 258 ohm at 0.75 mA: gm1*R 1.59 (tt) and 1.52 (ss_cold), D1 and D2 at 0.98 V (tt)

* upper pair, cross-coupled at DC
XM1 D1 D2 VL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 D2 D1 VR VSS sg13_lv_nmos w=20u l=0.13u ng=4
* 20u/0.13u: gm 6.1 mS at 0.75 mA with little gate load on D1, D2 (tt)

* lower pair, cross-coupled through cmim
XM3 SL G3 VS VSS sg13_lv_nmos w=80u l=0.5u ng=16
XM4 SR G4 VS VSS sg13_lv_nmos w=80u l=0.5u ng=16
* 80u/0.5u: 0.72 mA each from NB (tt), long for matching
XRG3 NB G3 VSS rsil w=0.5u l=180.8u b=0
XRG4 NB G4 VSS rsil w=0.5u l=180.8u b=0
XCX3 G3 VR cap_cmim w=8.2u l=8.2u
XCX4 G4 VL cap_cmim w=8.2u l=8.2u
* 100 fF: enough loop gain for a 5 ns start at the top of the band at ss_cold.
* Every extra femtofarad here lowers the top of the band at tt.
XCpX3 VR VSS cparasitic c=2f
XCpX4 VL VSS cparasitic c=2f

* enable charge compensation
XCK3 G3 K3 cap_cmim w=7.5u l=7.5u
XCK4 G4 K4 cap_cmim w=7.5u l=7.5u
XMKH3 K3 ENB HOLD VSS sg13_lv_nmos w=0.3u l=0.13u
XMKH4 K4 ENB HOLD VSS sg13_lv_nmos w=0.3u l=0.13u
XMKL3 K3 EN VSS VSS sg13_lv_nmos w=0.6u l=0.5u
XMKL4 K4 EN VSS VSS sg13_lv_nmos w=0.6u l=0.5u
* 86 fF, stepped from HOLD to VSS at enable. M3 and M4 release charge onto G3 and
* G4 as their drains step from VSS to the hold level, which is 0.19 V at ss_cold
* and 0.48 V at ff_hot. A plate stepped by the same level takes that charge back at
* every corner. With a plate on ENB alone, NB moved by 0.7 mV (ss_cold) and 1 mV
* (ff_hot) between 15 and 38 ns after EN, and the core frequency follows NB
* through the common mode of VL and VR.
* The 0.6u/0.5u pull-downs are weak on purpose: K3 and K4 settle within a few ns of
* EN but float at f0, so the plates do not load G3 and G4 while running. One shared
* node on a 1u/0.13u pull-down cost 0.16 dB of output power at the top of the band.
* 0.3u/0.13u keeps the short from HOLD to VSS small while EN and ENB overlap.
XCE3 G3 ENB cap_cmim w=2.45u l=2.45u
XCE4 G4 ENB cap_cmim w=2.45u l=2.45u
* 9 fF: the part of the released charge that does not scale with the hold level
XCpE3 ENB VSS cparasitic c=1f
XCpE4 ENB VSS cparasitic c=1f
XCpK3 K3 VSS cparasitic c=2f
XCpK4 K4 VSS cparasitic c=2f

* shared source resistor
XRS VS VSS VSS rsil w=4u l=12u b=0
* 22 ohm: degenerates the common mode only, kept small to leave M3 and M4
* headroom at ss_cold

* drain switches
XMT3 VL EN SL VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMT4 VR EN SR VSS sg13_lv_nmos w=30u l=0.13u ng=6
* 30u/0.13u: 25 mV at ss_cold
* Switches sit in the drains, not in the shared source, so VS and the charge on
* the gates of M3 and M4 move less at enable.

* floating varactor
XCV1 XL VL cap_cmim w=50u l=50u
XCV2 XR VR cap_cmim w=50u l=50u
* 3.8 pF: about twice the varactor's largest capacitance. A larger plate adds more
* bottom-plate load on VL and VR than it takes back in series compression.
XCpV1 VL VSS cparasitic c=75f
XCpV2 VR VSS cparasitic c=75f
* Bottom plates are loaded with 2 % of the plate. The kit's extraction coefficients
* (Metal5 to substrate, area and perimeter) give 0.6 % for this plate.
XMV1 XL VCTL XL VSS sg13_lv_nmos w=260u l=0.5u ng=52
XMV2 XR VCTL XR VSS sg13_lv_nmos w=260u l=0.5u ng=52
* 260u/0.5u: f0 from 2.61 down to 1.60 GHz (tt)
XRB1 XL VL VSS rsil w=0.5u l=36.4u b=0
XRB2 XR VR VSS rsil w=0.5u l=36.4u b=0
* 0.5 kohm across the coupling capacitor, so XL and XR sit at the running mean of
* VL and VR. VL dips by about 0.1 V at enable, and the capacitive-divider share of
* that dip leaves XL a few mV above VL. It settles in about 4 ns at ss_cold, where
* 1.5 kohm took 11 ns and moved the frequency by 0.4 % between 15 and 38 ns after
* EN. The loss across 21 ohm of reactance is still small.

* replica half branch at 1/100
* While disabled, VL and VR are held at the replica's source voltage, so the
* coupling and cross capacitors keep their running charge. Header, switch, M3
* and source resistor are scaled together, so the replica current follows the
* branch within 7 % at every corner, M3 in triode at ss_cold included.
XMHR TOPR VSS VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XRLR TOPR DR VSS rsil w=0.5u l=1865u b=0
* 25 kohm: sets HOLD 27 mV above the DC level of VL (tt), which is the shift that
* the swing gives the mean of VL. HOLD then meets the running mean within 5 mV at
* mid-tuning and within 15 mV across the tuning range, at every corner.
XM1R DR DR HOLD VSS sg13_lv_nmos w=0.2u l=0.13u
XMTR HOLD VDD SLR VSS sg13_lv_nmos w=0.3u l=0.13u
XM3R SLR NB VSR VSS sg13_lv_nmos w=0.8u l=0.5u
XRSR VSR VSS VSS rsil w=0.5u l=330u b=0
* 4.5 kohm: 200 times the shared resistor, which carries both branches

* hold switches
XMS1 VL ENB HOLD VSS sg13_lv_nmos w=1u l=0.13u
XMS2 VR ENB HOLD VSS sg13_lv_nmos w=1u l=0.13u

* wire loads
XCw1 TOP VSS cparasitic c=3f
XCw2 D1 VSS cparasitic c=4f
XCw3 D2 VSS cparasitic c=4f
XCw4 VL VSS cparasitic c=5f
XCw5 VR VSS cparasitic c=5f
XCw6 G3 VSS cparasitic c=2f
XCw7 G4 VSS cparasitic c=2f
XCw8 VS VSS cparasitic c=2f
XCw9 XL VSS cparasitic c=4f
XCw10 XR VSS cparasitic c=4f
XCw11 VCTL VSS cparasitic c=4f
XCw12 NB VSS cparasitic c=2f
XCw13 ENB VSS cparasitic c=2f
XCw14 EN VSS cparasitic c=2f
XCw15 SL VSS cparasitic c=1f
XCw16 SR VSS cparasitic c=1f
XCw17 TOPR VSS cparasitic c=1f
XCw18 DR VSS cparasitic c=1f
XCw19 HOLD VSS cparasitic c=2f
XCw20 SLR VSS cparasitic c=1f
XCw21 VSR VSS cparasitic c=1f
XCw22 K3 VSS cparasitic c=2f
XCw23 K4 VSS cparasitic c=2f
.ends mvib
