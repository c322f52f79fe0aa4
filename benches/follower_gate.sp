* Followers and doubler from the core outputs, enable at 1 ns
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp

.param f0=2.1e9

* supply, bias and enable
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Ibias VDD NB 50u
Rbias NB 0 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Cbias NB 0 2p
Venable EN 0 pwl(0 0 1n 0 1.1n {vdd})

* core outputs, 0.15 V peak per side at the core's DC level through its 291 ohm loads
Vp CP 0 dc {vdd-0.23} sin({vdd-0.23} 0.15 {f0})
Vn CN 0 dc {vdd-0.23} sin({vdd-0.23} -0.15 {f0})
Rp CP D1 291
Rn CN D2 291

* the hold replica's drain level, about 0.85 VDD behind its 29 kohm load
Vdrh DRS 0 {0.85*vdd}
Rdrh DRS DRH 29k
Xfollow VDD 0 NB EN D1 D2 S1 S2 DRH follower
Xdoubler VDD 0 NB EN S1 S2 DOUT doubler
* buffer input: its 0.19 pF coupling into about 130 ohm at the preamplifier's gate
Cload DOUT GL 190f
Rload GL 0 130

.control
set num_threads=1
option method=gear reltol=1e-4
* disabled supply current from the operating point, EN still low
op
if length(v(s1)) < 1
  echo "error: no operating point"
  quit 1
end
let idle = -1e6*i(vsupply) - 50
echo "idle_ua = $&idle"

* worst cases kept as variables, since every transient opens a new plot
set failed = 0
set gate_worst = 0
set tail_worst = 0
set a2_worst = 1e3
set spur_worst = 1e3
foreach freq 1.6e9 2.1e9 2.6e9
  alterparam f0 = $freq
  reset
  save v(d1) v(d2) v(s1) v(s2) v(dout) v(cp) v(xdoubler.ga) v(xdoubler.gb) i(vsupply)
  save @n.xdoubler.xquad.xmt1.nsg13_lv_nmos[ids] @n.xdoubler.xquad.xmt2.nsg13_lv_nmos[ids]
  echo "running f0 = $freq Hz"
  let step = 1/($freq*250)
  tran $&step 31n 0 $&step
  if length(time) < 100
    set failed = 1
  end
  let itail = @n.xdoubler.xquad.xmt1.nsg13_lv_nmos[ids] + @n.xdoubler.xquad.xmt2.nsg13_lv_nmos[ids]
  let vgate = (v(xdoubler.ga) + v(xdoubler.gb))/2
  let isupply = -i(vsupply)
  linearize v(d1) v(d2) v(s1) v(s2) v(dout) v(cp) v(xdoubler.ga) v(xdoubler.gb) itail vgate isupply
  let f = $freq
  let period = 1/f

  * average the gate bias and the tail current over each period
  let periods = floor(31e-9/period) - 1
  let gate = vector(periods)
  let tail = vector(periods)
  let p = 0
  while p < periods
    let first = 250*p
    let last = first + 249
    let gate[p] = mean(vgate[first,last])
    let tail[p] = mean(itail[first,last])
    let p = p + 1
  end

  * settling after the EN edge, final values from the last 4 ns
  let count = floor(4e-9/period)
  let gate_final = mean(gate[periods-count,periods-1])
  let tail_final = mean(tail[periods-count,periods-1])
  let gate_settle = 0
  let tail_settle = 0
  let p = 0
  while p < periods
    if abs(gate[p] - gate_final) > 0.01*gate_final
      let gate_settle = 1e9*((p + 1)*period - 1e-9)
    end
    if abs(tail[p] - tail_final) > 0.01*tail_final
      let tail_settle = 1e9*((p + 1)*period - 1e-9)
    end
    let p = p + 1
  end
  if gate_settle > $gate_worst
    set gate_worst = "$&gate_settle"
  end
  if tail_settle > $tail_worst
    set tail_worst = "$&tail_settle"
  end

  * tones over the last ten periods
  let first = length(time) - 2501
  let last = length(time) - 2
  let t = time[first,last]
  let w = 2*pi*f
  let vd = v(d1)[first,last] - v(d2)[first,last]
  let vs = v(s1)[first,last] - v(s2)[first,last]
  let vq = v(xdoubler.ga)[first,last] - v(xdoubler.gb)[first,last]
  let ind = (v(cp)[first,last] - v(d1)[first,last])/291
  let vo = v(dout)[first,last]
  let dout_dc = mean(vo)
  let vo = vo - dout_dc
  let d_amp = 2*sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
  let s_amp = 2*sqrt(mean(vs*cos(w*t))^2 + mean(vs*sin(w*t))^2)
  let q_amp = 2*sqrt(mean(vq*cos(w*t))^2 + mean(vq*sin(w*t))^2)
  let i1_amp = 2*sqrt(mean(ind*cos(w*t))^2 + mean(ind*sin(w*t))^2)
  let a1 = 2*sqrt(mean(vo*cos(w*t))^2 + mean(vo*sin(w*t))^2)
  let a2 = 2*sqrt(mean(vo*cos(2*w*t))^2 + mean(vo*sin(2*w*t))^2)
  let a3 = 2*sqrt(mean(vo*cos(3*w*t))^2 + mean(vo*sin(3*w*t))^2)
  let gain = s_amp/d_amp
  let quad_in = 1000*q_amp
  let cin_ff = 1e15*i1_amp/(w*d_amp/2)
  let a2_mv = 1000*a2
  let spur = -20*log10(max(a1, a3)/a2)
  let supply_ma = 1000*mean(isupply[first,last]) - 0.05
  let tail_ua = 1e6*tail_final
  let label = floor(f/1e7)
  echo "follower_gain_$&label = $&gain"
  echo "follower_cin_ff_$&label = $&cin_ff"
  echo "quad_in_mv_$&label = $&quad_in"
  echo "dout_dc_$&label = $&dout_dc"
  echo "gate_final_$&label = $&gate_final"
  echo "tail_ua_$&label = $&tail_ua"
  echo "supply_ma_$&label = $&supply_ma"
  echo "gate_settle_ns_$&label = $&gate_settle"
  echo "tail_settle_ns_$&label = $&tail_settle"
  echo "a2_mv_$&label = $&a2_mv"
  echo "spur_db_$&label = $&spur"
  if a2_mv < $a2_worst
    set a2_worst = "$&a2_mv"
  end
  if spur < $spur_worst
    set spur_worst = "$&spur"
  end
end

if $failed > 0
  echo "error: a transient failed"
  quit 1
end
echo "gate_settle_ns = $gate_worst"
echo "tail_settle_ns = $tail_worst"
echo "a2_mv = $a2_worst"
echo "spur_db = $spur_worst"
.endc
.end
