Ourano-Chirp core noise current and running period
.include circuits/doubler.sp
.include circuits/chirp_vco.sp
.include chirp/model/decks/noise_rig.inc
.options method=gear reltol=1e-4
.csparam run_cycles={cycles}

Xrun noise_rig

* unit probe across VL and VR, the input of the noise analysis
Iprobe xrun.xvco.VR xrun.xvco.VL dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
set filetype=ascii

* balanced operating point, enabled
op
let vl = v(xrun.xvco.vl)
let vr = v(xrun.xvco.vr)
let drop = v(xrun.xvco.xcore.top) - v(xrun.xvco.d1)
if abs(vl - vr) gt 1m or drop lt 50m
  echo "error: core not balanced or not biased at its operating point"
  quit 1
end

* noise current across VL and VR near f0, with every device's share
noise v(xrun.xvco.vl, xrun.xvco.vr) Iprobe lin 11 1g 3g 1
setplot noise1
if length(frequency) ne 11
  echo "error: noise sweep near f0 not found"
  quit 1
end
write noise_parts.raw

* noise current at the offset, which holds the flicker
noise v(xrun.xvco.vl, xrun.xvco.vr) Iprobe dec 1 1meg 1meg
if frequency ne 1e6
  echo "error: noise at the offset not found"
  quit 1
end
let noise_offset_pa_rthz = inoise_spectrum * 1e12
echo "noise_offset_pa_rthz = $&noise_offset_pa_rthz"

* running core, paused once to size the run in cycles of its own period
* The impulses are planned on this record, so it must reach past the last one.
save v(xrun.xvco.d1) v(xrun.xvco.d2)
stop when time > 5n
tran 5p 1u
let core = v(xrun.xvco.d1) - v(xrun.xvco.d2)
let first = -1
let last = -1
meas tran first when core=0 rise=1 td=1n
meas tran last when core=0 rise=5 td=1n
if first lt 0 or last le first
  echo "error: core not running at 5 ns"
  quit 1
end
let period = (last - first) / 4
let stop_time = first + 1.05 * (run_cycles + 2) * period
delete all
stop when time > $&stop_time
resume
let core = v(xrun.xvco.d1) - v(xrun.xvco.d2)
let period_ps = period * 1e12
echo "start_period_ps = $&period_ps"
wrdata noise_start.dat core
.endc
.end
