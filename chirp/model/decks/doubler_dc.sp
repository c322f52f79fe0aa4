* Quad DC transfer for the doubler model
.include circuits/doubler.sp

* supply, enable and bias current
Vsupply VDD 0 {vdd}
Venable NT 0 {vdd}
Ibias VDD NB 50u
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* the doubler's own gate bias stack
Xbias VDD 0 NB NT VG doubler_bias

* differential gate voltage, split evenly around the bias
Vdiff VD 0 0
EA GA VG VD 0 0.5
EB GB VG VD 0 -0.5

* sense sources in the large devices' drains and in the load
Vlarge VDD VQ 0
Vload VDD LD 0
* the doubler's load
XRL LD DOUT 0 rsil w=1u l=32u b=0

Xquad VQ 0 GA GB NT DOUT quad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* tight tolerances: the offsets are read from microamps of asymmetry
option reltol=1e-6 abstol=1e-13

* 161 points, the model checks the count
let points = 0
dc Vdiff -0.2 0.2 2.5m
let points = length(v(vd))
let small = i(vload)
let large = i(vlarge)
wrdata doubler_dc.txt small large v(xquad.r1) v(xquad.r2)
echo "dc_points = $&points"
.endc
.end
