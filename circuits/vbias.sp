* Varactor bias
.subckt vbias VDD VSS VTUNE VCTL

* series leg and pull-up, 3 kohm with the 1 kohm source against 27 kohm:
* VCTL = 0.9 VTUNE + 0.1 VDD, which puts the varactor's C-V step at mid-tuning
XR1 VTUNE VCTL VSS rsil w=0.5u l=290u b=0
XR3 VDD VCTL VSS rsil w=0.5u l=3900u b=0

* 1 pF filter, pole near 50 MHz with a 1 kohm source (tt)
XC1 VCTL VSS cap_cmim w=25.8u l=25.8u

* wire loads
XCw1 VTUNE VSS cparasitic c=3f
XCw2 VCTL VSS cparasitic c=5f
.ends vbias
