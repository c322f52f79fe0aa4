* Unbalanced quad and tails
.subckt quad VDD VSS GA GB NT DOUT

* pair 1 on tail T1
* 179.2u/0.5u, K = 4: near the peak of the tanh law's conversion gain
XM1 VDD GA T1 VSS sg13_lv_nmos w=179.2u l=0.5u ng=32
* 44.8u/0.5u: offset sigma 0.70 mV at ss_cold for 0.53 pF of input on each side.
* Both devices have 5.6 um fingers, and short lengths match worse than their area predicts.
XM2 DOUT GB T1 VSS sg13_lv_nmos w=44.8u l=0.5u ng=8

* pair 2 on tail T2
XM3 VDD GB T2 VSS sg13_lv_nmos w=179.2u l=0.5u ng=32
XM4 DOUT GA T2 VSS sg13_lv_nmos w=44.8u l=0.5u ng=8

* tails
* NT is the enable, so the tails are switches and the rsil sets the current. The
* tail current then follows the gate bias with no mirror node to recharge.
* 80u/0.13u: half the resistance of a 40u switch, which halves its share of the tail mismatch
XMT1 T1 NT R1 VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMT2 T2 NT R2 VSS sg13_lv_nmos w=80u l=0.13u ng=16
* 2u/140u: 490 ohm, 0.70 mA per tail at rest (ss_cold), 280 um2 for the tail match
XRT1 R1 VSS VSS rsil w=2u l=140u b=0
XRT2 R2 VSS VSS rsil w=2u l=140u b=0

.ends quad
