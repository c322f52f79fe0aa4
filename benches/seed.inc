* seeded start-up noise across the timing capacitor
* Each draw is held for 10 ps: under tran 5p with a 2 ps maximum step, a 5 ps hold froze
* on one value for the whole run.
* 3.98 uA: 17.8 pA/rtHz across VL and VR (seed_noise at tt) is sigma sqrt(2 x 10 ps)
.param noise_sigma=3.98u
Vnoise NOISE 0 dc 0 trrandom(2 10p 0 {noise_sigma} 0)

* gate the noise on over the EN edge, so the disabled core is not charged with it
* A trrandom with a delay of its own stays at zero in ngspice 45 when no undelayed
* trrandom shares the deck, so the delay is a ramp in a behavioural source instead. A
* step there cuts the time step to nothing and writes repeated time points.
Bseed xvco.VL SEED i=v(NOISE)*min(max((time-{ten})/100p, 0), 1)
Vseed SEED xvco.VR 0
