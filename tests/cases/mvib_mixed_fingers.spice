* mvib with one finger of the upper device drawn at another width
.subckt mvib VDD VSS VCTL NB ENB EN D1 D2 VL VR G3 G4 RETL RETR
X4 VL D2 D1 VSS sg13_lv_nmos w=5u l=0.13u pre_layout=0
X5 D1 D2 VL VSS sg13_lv_nmos w=5u l=0.13u pre_layout=0
X7 VL D2 D1 VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
.ends mvib
