Ourano-Chirp enable 1-0-1
.include ../circuits/vbias.sp
.include ../circuits/mvib.sp
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp
.include ../circuits/chirp_vco.sp
.include harness.inc
.param dvdd=0 vtune_frac=0.5 ten=1n toff=56n tback=66n
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xvco.D1) v(xvco.D2) v(xvco.NB) v(IBIAS) v(xvco.xdouble.VG) i(Vsupply) i(Vsupplyo)
tran 5p 90n 0 2p
let vcore = v(xvco.D1) - v(xvco.D2)

* NB and the quad's gate bias after the first enable, against their values at 20 to 25 ns
meas tran nbfinal avg v(xvco.NB) from=20n to=25n
let nbdev = abs(v(xvco.NB) / nbfinal - 1)
meas tran nbworst max nbdev from=1.1n to=25n
let nb_settle_ns = 0
if nbworst > 0.01
  meas tran nbsettle when nbdev=0.01 cross=LAST from=1.1n to=25n
  let nb_settle_ns = (nbsettle - 1.1n) * 1e9
end
meas tran gfinal avg v(xvco.xdouble.VG) from=20n to=25n
let gdev = abs(v(xvco.xdouble.VG) / gfinal - 1)
meas tran gworst max gdev from=1.1n to=25n
let gate_settle_ns = 0
if gworst > 0.01
  meas tran gsettle when gdev=0.01 cross=LAST from=1.1n to=25n
  let gate_settle_ns = (gsettle - 1.1n) * 1e9
end

* frequency drift between the tune bench's window and a late one
meas tran early1 when vcore=0 rise=1 td=15n
meas tran early2 when vcore=0 rise=11 td=15n
meas tran late1 when vcore=0 rise=1 td=45n
meas tran late2 when vcore=0 rise=11 td=45n
let freq_drift_pct = abs((late2 - late1) / (early2 - early1) - 1) * 100

* pin voltage and supply current while disabled
meas tran vbias_off max v(IBIAS) from=57n to=66n
meas tran ioff avg i(Vsupply) from=62n to=66n
meas tran iooff avg i(Vsupplyo) from=62n to=66n
let vibias_off_v = vbias_off
let idle_ua = -(ioff + iooff) * 1e6

* second start-up, to 90% of the swing at 85 to 90 ns
meas tran swing max vcore from=85n to=90n
let level = 0.9 * swing
meas tran tsecond when vcore=level rise=1 td=66.1n
let restart_ns = (tsecond - 66.1n) * 1e9

echo "nb_settle_ns = $&nb_settle_ns"
echo "gate_settle_ns = $&gate_settle_ns"
echo "freq_drift_pct = $&freq_drift_pct"
echo "vibias_off_v = $&vibias_off_v"
echo "idle_ua = $&idle_ua"
echo "restart_ns = $&restart_ns"
.endc
.end
