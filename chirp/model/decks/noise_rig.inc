* running core for the noise decks: whole circuit at mid-tuning, enabled from the start
.subckt noise_rig
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Vsupplyo SUPPLYO 0 {vddo}
Rsupplyo SUPPLYO VDDO 0.5
Ibias 0 IBIAS 50u
Rbias IBIAS 0 1meg
Vtune TUNE 0 {0.5*vdd}
Rtune TUNE VTUNE 1k
Venable EN 0 {vdd}
Xvco VDD 0 EN IBIAS VTUNE OUT chirp_vco
Lfeed VDDO OUT 20n
Cblock OUT LOAD 20p
Rload LOAD 0 50
Cpad OUT 0 150f

* start kick across the timing nodes
* 90 fC, close to the running charge swing, starts the core from its balanced operating
* point at once and the same way in every copy. No seeded noise source is used here.
Ikick xvco.VR xvco.VL pulse(0 1m 100p 10p 10p 80p 1 1)
.ends noise_rig
