* Multivibrator core
.subckt mvib VDD VSS VCTL NB ENB EN D1 D2 VL VR G3 G4 RETL RETR

* header
* 120u/0.13u: 30 mV drop at ss_cold, where the stack has no volt to spare
XMH TOP ENB VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24

* loads
* 291 ohm at 0.75 mA (tt): gm1*R above one at the top of the band with bcs rsil at -20 C,
* where the load is 27% below typical, while the band at tt keeps its top
XRL1 TOP D1 VSS rsil w=1.5u l=62u b=0
XRL2 TOP D2 VSS rsil w=1.5u l=62u b=0

* upper pair, cross-coupled at DC
* 20u/0.13u: gm 6.1 mS at 0.75 mA with little gate load on D1, D2 (tt)
XM1 D1 D2 VL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 D2 D1 VR VSS sg13_lv_nmos w=20u l=0.13u ng=4

* lower pair, cross-coupled through cmim
* 80u/0.5u: 0.72 mA each from NB (tt), long for matching
XM3 SL G3 VS VSS sg13_lv_nmos w=80u l=0.5u ng=16
XM4 SR G4 VS VSS sg13_lv_nmos w=80u l=0.5u ng=16
XRG3 NB G3 VSS rsil w=0.5u l=180.8u b=0
XRG4 NB G4 VSS rsil w=0.5u l=180.8u b=0
* 100 fF: loop gain for the start at the top of the band at ss_cold, and no more,
* because every femtofarad here lowers the top of the band
XCX3 G3 VR cap_cmim w=8.2u l=8.2u
XCX4 G4 VL cap_cmim w=8.2u l=8.2u

* shared source resistor
* 22 ohm: degenerates the common mode only, small to leave M3 and M4 headroom at ss_cold
XRS VS VSS VSS rsil w=4u l=12u b=0

* drain switches
* 30u/0.13u: 25 mV at ss_cold. In the drains, so VS and the gates of M3 and M4 move
* less at enable.
XMT3 VL EN SL VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMT4 VR EN SR VSS sg13_lv_nmos w=30u l=0.13u ng=6

* floating varactor
* 3.8 pF couplings: about twice the varactor's largest capacitance
* Top plates on VL and VR, so the bottom plate's load falls on the varactor side, where
* it is in series with the coupling.
XCV1 VL XL cap_cmim w=50u l=50u
XCV2 VR XR cap_cmim w=50u l=50u
* 260u/0.5u: f0 from 2.61 down to 1.60 GHz (tt)
XMV1 XL VCTL XL VSS sg13_lv_nmos w=260u l=0.5u ng=52
XMV2 XR VCTL XR VSS sg13_lv_nmos w=260u l=0.5u ng=52
* 0.5 kohm returns: XL and XR settle within 4 ns of enable at ss_cold, and the loss
* across the coupling's 21 ohm of reactance stays small
XRB1 XL RETL VSS rsil w=0.5u l=36.4u b=0
XRB2 XR RETR VSS rsil w=0.5u l=36.4u b=0
.ends mvib
