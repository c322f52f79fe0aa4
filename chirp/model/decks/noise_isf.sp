Ourano-Chirp impulse sensitivity of the running core
.include circuits/doubler.sp
.include circuits/chirp_vco.sp
.include chirp/model/decks/noise_rig.inc
.options method=gear reltol=1e-4

* two copies in one matrix, so both run on the same time points
Xquiet noise_rig
Xpulsed noise_rig

* charge impulses into VL out of VR of the pulsed copy, one per phase
* 1 ps edges and a 2 ps top: the charge is 3 ps times the current
.param amplitude={charge/3e-12}
I0 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at0} 1p 1p 2p 1 1)
I1 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at1} 1p 1p 2p 1 1)
I2 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at2} 1p 1p 2p 1 1)
I3 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at3} 1p 1p 2p 1 1)
I4 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at4} 1p 1p 2p 1 1)
I5 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at5} 1p 1p 2p 1 1)
I6 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at6} 1p 1p 2p 1 1)
I7 xpulsed.xvco.VR xpulsed.xvco.VL pulse(0 {amplitude} {at7} 1p 1p 2p 1 1)

.tran 5p {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xquiet.xvco.d1) v(xquiet.xvco.d2) v(xquiet.xvco.vl) v(xquiet.xvco.vr)
save v(xpulsed.xvco.d1) v(xpulsed.xvco.d2) v(xpulsed.xvco.vl) v(xpulsed.xvco.vr)
run
let core_quiet = v(xquiet.xvco.d1) - v(xquiet.xvco.d2)
let core_pulsed = v(xpulsed.xvco.d1) - v(xpulsed.xvco.d2)
let timing_quiet = v(xquiet.xvco.vl) - v(xquiet.xvco.vr)
let timing_pulsed = v(xpulsed.xvco.vl) - v(xpulsed.xvco.vr)
wrdata noise_isf.dat core_quiet core_pulsed timing_quiet timing_pulsed
.endc
.end
