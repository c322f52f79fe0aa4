outbuf drive at 4.9 GHz
.include ../circuits/outbuf.sp

* supplies and bias
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5
Vddo VDDOS 0 {vddo}
Rddo VDDOS VDDO 0.5
Vib VIB 0 {vdd}
Ib VIB NB 50u
Rib VIB NB 1Meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XCnb NB 0 cap_cmim w=20u l=20u

* enable at 2 ns
Ven EN 0 PULSE(0 {vdd} 2n 100p 100p 1u 2u)

* 60 mV at 4.9 GHz behind the doubler's 250 ohm load, at its DC
.param amp=60m
Vs SRC 0 DC {0.8*vdd} SIN({0.8*vdd} {amp} 4.9g)
Rs SRC DOUT 250

XDUT VDD 0 NB EN DOUT OUT outbuf

* bias-tee, pad and load
Lbt VDDO OUT 100n
Cpad OUT 0 150f
Cbt OUT OL 100p
Vm OL OLR 0
Rl OLR 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vm) i(vdd) i(vddo) i(ven) @n.xdut.xo.xm4.nsg13_lv_nmos[ids]
tran 2p 40n 0 2p

* idle current with EN low
meas tran ioff_vdd avg i(vdd) from=1.5n to=1.9n
meas tran ioff_vddo avg i(vddo) from=1.5n to=1.9n
meas tran ioff_en avg i(ven) from=1.5n to=1.9n

* supply currents, 49 cycles after settling
meas tran idd avg i(vdd) from=30n to=40n
meas tran iddo avg i(vddo) from=30n to=40n
meas tran ien avg i(ven) from=30n to=40n
let tend = time[length(time) - 1]
if tend lt 39.9n
  echo "error: transient incomplete"
  quit 1
end

* convert to mA and uA
let idd_ma = 0 - idd*1000
let iddo_ma = 0 - iddo*1000
let ien_ma = 0 - ien*1000
let ioff_ua = 0 - (ioff_vdd + ioff_vddo + ioff_en)*1e6
echo "idd_ma = $&idd_ma"
echo "iddo_ma = $&iddo_ma"
echo "ien_ma = $&ien_ma"
echo "idle_ua = $&ioff_ua"

* output stage current, one period at a time, against its settled value
meas tran ifinal avg @n.xdut.xo.xm4.nsg13_lv_nmos[ids] from=30n to=40n
let period = 1/4.9g
let tstart = 2.05n
let tlast = tstart
let k = 0
while k le 180
  let ta = tstart + k*0.1n
  let tb = ta + period
  meas tran iwin avg @n.xdut.xo.xm4.nsg13_lv_nmos[ids] from=$&ta to=$&tb
  if abs(iwin/ifinal - 1) gt 0.01
    let tlast = tb
  end
  let k = k + 1
end
if tlast gt 19n
  echo "error: output current not settled within 17 ns of EN"
  quit 1
end
let settle = (tlast - tstart)*1e9
echo "settle_ns = $&settle"

* 4.9 GHz component of the load current over 49 cycles
linearize i(vm)
let tw = time - 30n
let win = (tw ge 0) * (tw le 10n)
let ci = i(vm)*cos(2*pi*4.9g*time)*win
let si = i(vm)*sin(2*pi*4.9g*time)*win
let nw = mean(win)
let ipk = 2*sqrt(mean(ci)^2 + mean(si)^2)/nw
let pout = 10*log10(ipk^2*50/2/1m)
let ipk_ma = ipk*1000
echo "iout_peak_ma = $&ipk_ma"
echo "pout_dbm = $&pout"
quit 0
.endc
.end
