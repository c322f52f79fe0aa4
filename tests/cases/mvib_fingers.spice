* mvib as an extraction writes it, fingers of the upper pair only
.subckt quad VDD VSS GA GB NT DOUT
X1 DOUT GA NT VSS sg13_lv_nmos w=5u l=0.13u
.ends quad
.subckt mvib VDD VSS VCTL NB ENB EN D1 D2 VL VR G3 G4 RETL RETR
X3 xl VCTL xl VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X4 VL D2 D1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 D1 D2 VL VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 D2 D1 VR VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 VL D2 D1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=0.13u pre_layout=0
X8 D1 D2 VL VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X9 VR D1 D2 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Cw0 D1 D2 1.2f
.ends mvib
