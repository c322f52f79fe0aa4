* bench sources around chirp_vco
* supplies through 0.5 ohm
Vsupply SUPPLY 0 {vdd+dvdd}
Rsupply SUPPLY VDD 0.5
Vsupplyo SUPPLYO 0 {vddo+dvdd}
Rsupplyo SUPPLYO VDDO 0.5

* bias current with its source resistance
Ibias 0 IBIAS 50u
Rbias IBIAS 0 1meg

* tuning voltage, fixed at its nominal-supply value
Vtune TUNE 0 {vtune_frac*vdd}
Rtune TUNE VTUNE 1k

* enable with 100 ps edges, low again between toff and tback
Venable ENSRC 0 pwl(0 0 {ten} 0 {ten+100p} {vdd+dvdd} {toff} {vdd+dvdd} {toff+100p} 0 {tback} 0 {tback+100p} {vdd+dvdd})
Renable ENSRC EN 50

Xvco VDD 0 EN IBIAS VTUNE OUT chirp_vco

* bias-tee and 50 ohm load, with the pad
Lfeed VDDO OUT 20n
Cblock OUT LOAD 20p
Rload LOAD 0 50
Cpad OUT 0 150f

.include seed.inc
