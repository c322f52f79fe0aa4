* Doubler conversion and spurs without followers
.include ../circuits/quad.sp
.include ../circuits/doubler.sp
.include ../circuits/outbuf.sp

.param f0=2e9
.param amp_mv=200

* supplies, bias and enable
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Vsupplyo SUPPLYO 0 {vddo}
Rsupplyo SUPPLYO VDDO 0.5
Ibias VDD NB 50u
Rbias NB 0 1meg
XMB NB NB 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Cbias NB 0 2p
Venable EN 0 {vdd}

* differential drive at the follower level, 60 ohm like a follower output
Vp DP 0 dc 0.3 sin(0.3 {amp_mv/2000} {f0})
Vn DN 0 dc 0.3 sin(0.3 {-amp_mv/2000} {f0})
Rp DP S1 60
Rn DN S2 60

Xdoubler VDD 0 NB EN S1 S2 DOUT doubler

* the output buffer as the load, into the bias-tee and 50 ohm
Xbuffer VDD 0 NB EN DOUT OUT outbuf
Lfeed VDDO OUT 20n
Cblock OUT LOAD 20p
Rload LOAD 0 50
Cpad OUT 0 150f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(dout) v(xdoubler.ga) v(xdoubler.gb)
let failed = 0
foreach level 150 200
  alterparam amp_mv = $level
  reset
  tran 2p 16n 10n 2p
  if length(time) < 100
    let failed = 1
  end
  linearize v(dout) v(xdoubler.ga) v(xdoubler.gb)

  * take exactly ten periods at the end, the DC removed
  * The 0.3 ns coupling RC has forgotten the start of the sine by 11 ns. A
  * residue would read as an f0 spur.
  let first = length(time) - 2501
  let last = length(time) - 2
  let t = time[first,last]
  let vo = v(dout)[first,last]
  let dc = mean(vo)
  let vo = vo - dc
  let vin = v(xdoubler.ga)[first,last] - v(xdoubler.gb)[first,last]
  let w = 2*pi*2e9
  let a1 = 2*sqrt(mean(vo*cos(w*t))^2 + mean(vo*sin(w*t))^2)
  let a2 = 2*sqrt(mean(vo*cos(2*w*t))^2 + mean(vo*sin(2*w*t))^2)
  let a3 = 2*sqrt(mean(vo*cos(3*w*t))^2 + mean(vo*sin(3*w*t))^2)
  let ain = 2*sqrt(mean(vin*cos(w*t))^2 + mean(vin*sin(w*t))^2)
  let quad_in = 1000*ain
  let a2_mv = 1000*a2
  let spur = -20*log10(max(a1, a3)/a2)
  let spur_f0 = -20*log10(a1/a2)
  let spur_3f0 = -20*log10(a3/a2)
  echo "input $level mV peak differential"
  echo "quad_in_mv_$level = $&quad_in"
  echo "a2_mv_$level = $&a2_mv"
  echo "spur_db_$level = $&spur"
  echo "spur_f0_db_$level = $&spur_f0"
  echo "spur_3f0_db_$level = $&spur_3f0"
  echo "dout_dc_$level = $&dc"
end

if failed > 0
  echo "error: a transient failed"
  quit 1
end
.endc
.end
