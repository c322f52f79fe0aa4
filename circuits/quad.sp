* Unbalanced quad and tails
.subckt quad VDD VSS GA GB NT DOUT

* pair 1 on tail T1
* 120u/0.25u, K = 6: 0.11 pF of gate on each side while the output still
* swings (K-1)/(K+1) of the tail
XM1 VDD GA T1 VSS sg13_lv_nmos w=120u l=0.25u ng=24
* 20u/0.25u: 5 um2, sigma(dK/K) about 1.1 % with the 2 nm length spread
XM2 DOUT GB T1 VSS sg13_lv_nmos w=20u l=0.25u ng=4

* pair 2 on tail T2
XM3 VDD GB T2 VSS sg13_lv_nmos w=120u l=0.25u ng=24
XM4 DOUT GA T2 VSS sg13_lv_nmos w=20u l=0.25u ng=4

* tails
* NT is the enable, so the tails are switches and the rsil sets the current. The
* tail current then follows the gate bias with no mirror node to recharge.
* 40u/0.13u: 33 ohm (tt), 90 ohm (ss_cold)
XMT1 T1 NT R1 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMT2 T2 NT R2 VSS sg13_lv_nmos w=40u l=0.13u ng=8
* 2u/160u: 560 ohm, 0.58 mA per tail at rest (tt), 320 um2 for the tail match
XRT1 R1 VSS VSS rsil w=2u l=160u b=0
XRT2 R2 VSS VSS rsil w=2u l=160u b=0

.ends quad
