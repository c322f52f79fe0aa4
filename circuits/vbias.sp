* Varactor bias
.subckt vbias VDD VSS ENB VTUNE VCTL

* series leg and switched pull-up
* 0.3 kohm plus the 1 kohm source against 11.7 kohm gives VCTL = 0.9 VTUNE + 0.1 VDD,
* which puts mid-tuning below the varactor's C-V step at every corner. The source
* resistance stays low because VCTL must recover within a few ns from the varactor's
* charge step at enable, and the varactor gates load VCTL with up to 3 pF.
XR1 VTUNE VCTL VSS rsil w=0.5u l=22u b=0
XR3 PU VCTL VSS rsil w=0.5u l=852u b=0
* 4u/0.13u: about 0.2 kohm on, off while disabled so the pull-up draws nothing
XMP PU ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* 0.2 pF filter
* The varactor gates add 0.4 to 3 pF, which sets the pole between 40 and 300 MHz.
* A larger plate only slows VCTL's recovery from the varactor's charge step at enable.
XC1 VCTL VSS cap_cmim w=10u l=10u

* wire loads
XCw1 VTUNE VSS cparasitic c=3f
XCw2 VCTL VSS cparasitic c=5f
XCw3 PU VSS cparasitic c=2f
XCw4 ENB VSS cparasitic c=1f
.ends vbias
