Ourano-Chirp power-up with EN low
* VDD, VDDO and IBIAS rise from 0 V in 2 ns while EN stays low. The figures are the times after
* the ramp's start until each held node and the quad's gate bias stay within 2 mV of their
* operating point with EN low, which is the wait before EN may rise.
.include circuits.inc
.param vtune_frac=0.5
.options method=gear reltol=1e-4

* supplies and bias input: the DC values give the operating point, the ramps the transient
Vsupply SUPPLY 0 dc {vdd} pwl(0 0 2n {vdd})
Rsupply SUPPLY VDD 0.5
Vsupplyo SUPPLYO 0 dc {vddo} pwl(0 0 2n {vddo})
Rsupplyo SUPPLYO VDDO 0.5
Ibias 0 IBIAS dc 50u pwl(0 0 2n 50u)
Rbias IBIAS 0 1meg

* tuning voltage, following the supply as a divider from it would
Etune TUNE 0 SUPPLY 0 {vtune_frac}
Rtune TUNE VTUNE 1k

* EN held low through the harness's 50 ohm
Renable EN 0 50

Xvco VDD 0 EN IBIAS VTUNE OUT chirp_vco

* bias-tee and 50 ohm load, with the pad
Lfeed VDDO OUT 20n
Cblock OUT LOAD 20p
Rload LOAD 0 50
Cpad OUT 0 150f

.control
set num_threads=1
save v(xvco.xdouble.vg) v(xvco.s1) v(xvco.s2) v(xvco.vl) v(xvco.vr) v(xvco.g3) v(xvco.g4) v(xvco.xdouble.ga) v(xvco.xdouble.gb) v(xvco.nb) v(xvco.vctl) v(xvco.dr)

* operating point with everything up and EN low
set nodes = ( xvco.xdouble.vg xvco.s1 xvco.s2 xvco.vl xvco.vr xvco.g3 xvco.g4 xvco.xdouble.ga xvco.xdouble.gb xvco.nb xvco.vctl xvco.dr )
op
set targets = ( )
foreach node $nodes
  let target = v($node)
  set targets = ( $targets "$&target" )
end

tran 100n 80u
let worst = 0
let k = 1
foreach node $nodes
  set index = "$&k"
  let dev = abs(v($node) - $targets[$index])
  let last = length(dev) - 1
  if dev[last] ge 2m
    echo "error: $node is $&dev[last] V from its operating point at the end of the run"
    quit 1
  end
  let settle = -1
  meas tran settle when dev=2m fall=last
  if settle lt 0
    echo "error: no settling time for $node"
    quit 1
  end
  let settle_us = settle * 1e6
  echo "settle $node: $&settle_us us"
  if settle gt worst
    let worst = settle
  end
  * the quad's gate bias and the followers' held output are also printed alone
  if k eq 1
    let vg_settle_us = settle_us
  end
  if k eq 2
    let s1_settle_us = settle_us
  end
  let k = k + 1
end
let powerup_settle_us = worst * 1e6
echo "vg_settle_us = $&vg_settle_us"
echo "s1_settle_us = $&s1_settle_us"
echo "powerup_settle_us = $&powerup_settle_us"
.endc
.end
