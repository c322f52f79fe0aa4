* Unbalanced quad and tails
.subckt quad VDD VSS GA GB NT DOUT

* pair 1 on tail T1
* 160u/0.25u, K = 8: 2f0 at 0.2 V peak input is flat from K = 6 to 12 (the tanh law
* with the devices in moderate inversion), and the f0 term of a tail mismatch falls with K
XM1 VDD GA T1 VSS sg13_lv_nmos w=160u l=0.25u ng=32
* 20u/0.25u: 5 um2, sigma(dK/K) about 1.1 % with the 2 nm length spread; L = 0.5u halves 2f0
XM2 DOUT GB T1 VSS sg13_lv_nmos w=20u l=0.25u ng=4

* pair 2 on tail T2
XM3 VDD GB T2 VSS sg13_lv_nmos w=160u l=0.25u ng=32
XM4 DOUT GA T2 VSS sg13_lv_nmos w=20u l=0.25u ng=4

* tails
* 64u/2u: sigma(dI/I) between the tails 0.5 % (tt); 40u/1u gave 0.94 %
XMT1 T1 NT VSS VSS sg13_lv_nmos w=64u l=2u ng=8
XMT2 T2 NT VSS VSS sg13_lv_nmos w=64u l=2u ng=8

* wire loads
XCw1 GA VSS cparasitic c=3f
XCw2 GB VSS cparasitic c=3f
XCw3 T1 VSS cparasitic c=2f
XCw4 T2 VSS cparasitic c=2f
XCw5 NT VSS cparasitic c=3f
XCw6 DOUT VSS cparasitic c=3f
.ends quad
