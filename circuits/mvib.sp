* Multivibrator core
.subckt mvib VDD VSS VCTL NB ENB D1 D2 EN

* header
XMH TOP ENB VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
* 80u/0.13u: 27 mV drop at 1.07 mA, kept low for the stack at ss_cold

* loads
XRL1 TOP D1 VSS rsil w=1.5u l=54.8u b=0
XRL2 TOP D2 VSS rsil w=1.5u l=54.8u b=0
* 380 ohm: gm1*R 1.70 (tt) and 1.63 (ss_cold), D1 and D2 at 0.95 V (tt)

* upper pair, cross-coupled at DC
XM1 D1 D2 VL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 D2 D1 VR VSS sg13_lv_nmos w=20u l=0.13u ng=4
* 16u/0.13u: gm 4.5 mS at 0.52 mA with little gate load on D1, D2 (tt)

* lower pair, cross-coupled through cmim
XM3 SL G3 VS VSS sg13_lv_nmos w=90u l=0.5u ng=18
XM4 SR G4 VS VSS sg13_lv_nmos w=90u l=0.5u ng=18
* 60u/0.5u: 0.52 mA each from NB, sigma(dgm/gm) 0.26 % over 30 samples (tt)
XRG3 NB G3 VSS rsil w=0.5u l=180.8u b=0
XRG4 NB G4 VSS rsil w=0.5u l=180.8u b=0
XCX3 G3 VR cap_cmim w=7.3u l=7.3u
XCX4 G4 VL cap_cmim w=7.3u l=7.3u
* 120 fF: the lower pair keeps the core's negative conductance up to about 3.5 GHz
XCpX3 VR VSS cparasitic c=2f
XCpX4 VL VSS cparasitic c=2f

* enable charge compensation
XCE3 G3 ENB cap_cmim w=5.1u l=5.1u
XCE4 G4 ENB cap_cmim w=5.1u l=5.1u
* 26 fF: ENB falling takes back the channel charge that M3 and M4 release when
* their drains leave triode, so G3, G4 and NB stay put at enable.
XCpE3 ENB VSS cparasitic c=1f
XCpE4 ENB VSS cparasitic c=1f

* shared source resistor
XRS VS VSS VSS rsil w=4u l=20u b=0
* 37 ohm: degenerates the common mode only

* drain switches
XMT3 VL EN SL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMT4 VR EN SR VSS sg13_lv_nmos w=20u l=0.13u ng=4
* Switches sit in the drains, not in the shared source, so VS and the charge on
* the gates of M3 and M4 barely move at enable and NB is not kicked.

* floating varactor
XCV1 XL VL cap_cmim w=88.8u l=88.8u
XCV2 XR VR cap_cmim w=88.8u l=88.8u
* 7.4 pF: ten times the varactor's largest capacitance (0.73 pF, tt)
XCpV1 VL VSS cparasitic c=237f
XCpV2 VR VSS cparasitic c=237f
* Bottom plates are loaded with 2 % of the plate. The kit's extraction coefficients
* (Metal5 to substrate, area and perimeter) give 0.6 % for this plate.
XMV1 XL VCTL XL VSS sg13_lv_nmos w=160u l=0.5u ng=32
XMV2 XR VCTL XR VSS sg13_lv_nmos w=160u l=0.5u ng=32
* 100u/0.5u: 0.13 to 0.73 pF, f0 from 2.6 down to 1.7 GHz (tt)
XRB1 XL HOLD VSS rsil w=0.5u l=363u b=0
XRB2 XR HOLD VSS rsil w=0.5u l=363u b=0
* 5 kohm: about 35 times the varactor's largest reactance at 1.7 GHz
* Returned to HOLD, not VSS, so the C-V step moves from VCTL = 0.3 V to mid-range.

* replica half branch at 1/100
* While disabled, VL and VR are held at the replica's source voltage, so the
* coupling and cross capacitors keep their running charge and f0 settles at once.
XMHR TOPR VSS VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XRLR TOPR DR VSS rsil w=0.5u l=1893u b=0
XM1R DR DR HOLD VSS sg13_lv_nmos w=0.94u l=0.13u
* 0.75u: HOLD within 35 mV of the running mean of VL at every corner
XM3R HOLD NB VSS VSS sg13_lv_nmos w=0.9u l=0.5u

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
.ends mvib
