* Followers and doubler from the core outputs, enable at 1 ns
.include ../circuits/follower.sp
.include ../circuits/quad.sp
.include ../circuits/doubler.sp

.param f0=2e9

* supply, bias and enable
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Ibias VDD NB 50u
Rbias NB 0 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Cbias NB 0 2p
Venable EN 0 pwl(0 0 1n 0 1.1n {vdd})

* core outputs, 0.3 V peak per side through the core's 380 ohm loads
Vp CP 0 dc {vdd-0.3} sin({vdd-0.3} 0.3 {f0})
Vn CN 0 dc {vdd-0.3} sin({vdd-0.3} -0.3 {f0})
Rp CP D1 380
Rn CN D2 380

Xfollow VDD 0 NB EN D1 D2 S1 S2 follower
Xdoubler VDD 0 NB EN S1 S2 DOUT doubler
Cload DOUT 0 150f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(d1) v(d2) v(s1) v(s2) v(dout) v(cp) v(xdoubler.ga) v(xdoubler.gb)
save @n.xdoubler.xquad.xmt1.nsg13_lv_nmos[ids] @n.xdoubler.xquad.xmt2.nsg13_lv_nmos[ids]
save @n.xfollow.xmf1.nsg13_lv_nmos[gm]
tran 2p 201n 0 2p
if length(time) < 100
  echo "error: transient failed"
  quit 1
end
let gm_trace = @n.xfollow.xmf1.nsg13_lv_nmos[gm]
let itail = @n.xdoubler.xquad.xmt1.nsg13_lv_nmos[ids] + @n.xdoubler.xquad.xmt2.nsg13_lv_nmos[ids]
linearize v(d1) v(d2) v(s1) v(s2) v(dout) v(cp) v(xdoubler.ga) v(xdoubler.gb) itail gm_trace

* average each 500 ps period of the gate bias and the tail current
let periods = 400
let ga = vector(periods)
let gb = vector(periods)
let tail = vector(periods)
let p = 0
while p < periods
  let first = 250*p
  let last = first + 249
  let ga[p] = mean(v(xdoubler.ga)[first,last])
  let gb[p] = mean(v(xdoubler.gb)[first,last])
  let tail[p] = mean(itail[first,last])
  let p = p + 1
end

* settling: end of the last period outside 1 % of the final value, after the edge at 1 ns
let settle_ga = 0
let settle_gb = 0
let settle_tail = 0
let p = 0
while p < periods
  if abs(ga[p] - ga[periods-1]) > 0.01*ga[periods-1]
    let settle_ga = 0.5*(p + 1) - 1
  end
  if abs(gb[p] - gb[periods-1]) > 0.01*gb[periods-1]
    let settle_gb = 0.5*(p + 1) - 1
  end
  if abs(tail[p] - tail[periods-1]) > 0.01*tail[periods-1]
    let settle_tail = 0.5*(p + 1) - 1
  end
  let p = p + 1
end
echo "settle_ga_ns = $&settle_ga"
echo "settle_gb_ns = $&settle_gb"
echo "settle_tail_ns = $&settle_tail"
let ga_final = ga[periods-1]
let tail_ua = 1e6*tail[periods-1]
echo "ga_final = $&ga_final"
echo "tail_total_ua = $&tail_ua"

* tones over the last ten periods
let first = length(time) - 2501
let last = length(time) - 2
let t = time[first,last]
let w = 2*pi*2e9
let vd = v(d1)[first,last] - v(d2)[first,last]
let vs = v(s1)[first,last] - v(s2)[first,last]
let vq = v(xdoubler.ga)[first,last] - v(xdoubler.gb)[first,last]
let ind = (v(cp)[first,last] - v(d1)[first,last])/380
let vo = v(dout)[first,last]
let dout_dc = mean(vo)
let vo = vo - dout_dc
let d_amp = 2*sqrt(mean(vd*cos(w*t))^2 + mean(vd*sin(w*t))^2)
let s_amp = 2*sqrt(mean(vs*cos(w*t))^2 + mean(vs*sin(w*t))^2)
let q_amp = 2*sqrt(mean(vq*cos(w*t))^2 + mean(vq*sin(w*t))^2)
let v1_amp = d_amp/2
let i1_amp = 2*sqrt(mean(ind*cos(w*t))^2 + mean(ind*sin(w*t))^2)
let a1 = 2*sqrt(mean(vo*cos(w*t))^2 + mean(vo*sin(w*t))^2)
let a2 = 2*sqrt(mean(vo*cos(2*w*t))^2 + mean(vo*sin(2*w*t))^2)
let a3 = 2*sqrt(mean(vo*cos(3*w*t))^2 + mean(vo*sin(3*w*t))^2)
let gain = s_amp/d_amp
let quad_in = 1000*q_amp
let cin_ff = 1e15*i1_amp/(w*v1_amp)
let gm_ms = 1000*mean(gm_trace[first,last])
let a2_mv = 1000*a2
let spur = -20*log10(max(a1, a3)/a2)
let spur_f0 = -20*log10(a1/a2)
let spur_3f0 = -20*log10(a3/a2)
echo "follower_gain = $&gain"
echo "follower_gm_ms = $&gm_ms"
echo "follower_cin_ff = $&cin_ff"
echo "quad_in_mv = $&quad_in"
echo "dout_dc = $&dout_dc"
echo "a2_mv = $&a2_mv"
echo "spur_db = $&spur"
echo "spur_f0_db = $&spur_f0"
echo "spur_3f0_db = $&spur_3f0"
.endc
.end
