outbuf drive and enable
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

* enable at 1 ns
Ven EN 0 PULSE(0 {vdd} 1n 100p 100p 1u 2u)

* 2f0 behind the doubler's 250 ohm load, at its DC
* ss_cold is the only corner at 1.08 V, and its doubler gives 30 mV instead of 40 mV.
.param amp={vdd < 1.1 ? 30m : 40m}
.param fsig=3.4g
Vs SRC 0 DC {0.8*vdd} SIN({0.8*vdd} {amp} {fsig})
Rs SRC DOUT 250

XDUT VDD 0 NB EN DOUT OUT outbuf

* bias-tee, pad and load
Lbt VDDO OUT 20n
Cpad OUT 0 150f
Cbt OUT OL 100p
Vm OL OLR 0
Rl OLR 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1

* results, kept in the const plot across runs
let ipk_min = 1
let settle_max = 0
let nrun = 0
let idd_ma = 0
let iddo_ma = 0
let itotal_ma = 0
let ien_ua = 0
let idle_ua = 0
foreach freq 3.4g 4.5g
  alterparam fsig = $freq
  reset
  save i(vm) i(vdd) i(vddo) i(ven) @n.xdut.xo.xm4.nsg13_lv_nmos[ids]
  echo "running the transient at $freq Hz"
  tran 2p 18n 0 2p
  let tend = time[length(time) - 1]
  if tend lt 17.99n
    echo "error: transient incomplete at $freq Hz"
    quit 1
  end

  * window of whole periods at the end of the run
  let fs = $freq
  let nper = floor(8n*fs)
  let tw0 = 18n - nper/fs
  let period = 1/fs
  set tw0v = "$&tw0"

  * supply currents while disabled and after settling
  let ioff_vdd = 1
  let ioff_vddo = 1
  let idd = 1
  let iddo = 1
  let ien = 1
  let ifinal = 1e9
  meas tran ioff_vdd avg i(vdd) from=0.5n to=0.9n
  meas tran ioff_vddo avg i(vddo) from=0.5n to=0.9n
  meas tran idd avg i(vdd) from=$&tw0 to=18n
  meas tran iddo avg i(vddo) from=$&tw0 to=18n
  meas tran ien avg i(ven) from=$&tw0 to=18n
  meas tran ifinal avg @n.xdut.xo.xm4.nsg13_lv_nmos[ids] from=$&tw0 to=18n
  if ioff_vdd eq 1 or ioff_vddo eq 1 or idd eq 1 or iddo eq 1 or ien eq 1 or ifinal eq 1e9 or ifinal le 0
    echo "error: a supply measure failed at $freq Hz"
    quit 1
  end

  * output stage current, one period at a time, against its settled value
  let tlast = 1n
  let k = 0
  while k le 200
    let ta = 1n + k*0.05n
    let tb = ta + period
    let iwin = 1e9
    meas tran iwin avg @n.xdut.xo.xm4.nsg13_lv_nmos[ids] from=$&ta to=$&tb
    if iwin eq 1e9
      echo "error: settling measure failed at $&ta s"
      quit 1
    end
    if abs(iwin/ifinal - 1) gt 0.01
      let tlast = tb
    end
    let k = k + 1
  end
  if tlast ge 11n
    echo "warning: output current still outside 1 % at the end of the scan, settling is a lower bound"
  end
  let settle = (tlast - 1n)*1e9
  if settle gt settle_max
    let settle_max = settle
  end
  set settlev = "$&settle"

  * disabled and settled currents
  if nrun eq 0
    let idd_ma = 0 - idd*1000
    let iddo_ma = 0 - iddo*1000
    let itotal_ma = idd_ma + iddo_ma
    let ien_ua = abs(ien)*1e6
    let idle_ua = 0 - (ioff_vdd + ioff_vddo)*1e6
  end

  * tone in the load current over the window
  * linearize starts a new plot, so the window and frequency travel as strings.
  linearize i(vm)
  let win = (time ge $tw0v) * (time le 18n)
  let ci = i(vm)*cos(2*pi*$freq*time)*win
  let si = i(vm)*sin(2*pi*$freq*time)*win
  let ipk = 2*sqrt(mean(ci)^2 + mean(si)^2)/mean(win)
  let ipk_ma = ipk*1000
  echo "load current at $freq Hz: $&ipk_ma mA peak, enable settling $settlev ns"
  if nrun eq 0
    echo "iout_3g4_ma = $&ipk_ma"
  else
    echo "iout_4g5_ma = $&ipk_ma"
  end
  if ipk lt ipk_min
    let ipk_min = ipk
  end
  let nrun = nrun + 1
end

* figures, worst of both tones
let iout_ma = ipk_min*1000
let pout = 10*log10(ipk_min^2*50/2/1m)
echo "idd_ma = $&idd_ma"
echo "iddo_ma = $&iddo_ma"
echo "itotal_ma = $&itotal_ma"
echo "ien_ua = $&ien_ua"
echo "idle_ua = $&idle_ua"
echo "iout_peak_ma = $&iout_ma"
echo "pout_dbm = $&pout"
echo "enable_settle_ns = $&settle_max"
quit 0
.endc
.end
