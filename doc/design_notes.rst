Design notes
============

Each note records a design failure met while sizing the blocks: what failed, its cause and its
fix. Figures are from schematic runs at tt unless a note says otherwise.

Band centre below mid-tuning
----------------------------

With the varactor's sources and drains returned to VSS, the whole circuit tuned from 4.95 GHz at
VTUNE = 0 V to 3.25 GHz, but almost all of it below VTUNE = 0.6 V. The MOS varactor's C-V step
sits at VCTL close to its threshold, about 0.3 V, so the frequency at VDD/2 was already near the
bottom (``mvib_osc``: 1.68 GHz at the core, 3.36 GHz at OUT) and ``function_tt`` missed 3.4 GHz.
Returning the source and drain bias resistors to the replica node HOLD (about 0.33 V) moved the
step to VCTL = 0.67 V, which overshot to 2.36 GHz at mid-tuning. A divider gain of 0.8 in
``vbias`` moved it the wrong way (2.48 GHz). The fix is a pull-up in ``vbias`` that sets
VCTL = 0.9 VTUNE + 0.1 VDD, which gives 2.12 GHz at the core and 4.12 GHz at OUT at mid-tuning
(``tune`` at tt). ``vbias`` gained a VDD port for it.

Output buffer with a low-pass response
--------------------------------------

The first buffer (a 40u/0.13u cascode into 600 ohm with 1.4 kohm shunt feedback, then a 48u/0.13u
open-drain stage) lost 6 dB from 2 to 5 GHz and gave 6 dB more gain at f0 than at 2f0. The
preamplifier's output carried about 200 fF against 600 ohm, so its loop gain fell below one at
1.6 GHz. Attempts are recorded in ``runs/outbuf_attempts.rst``.

Slow doubler bias after enable
------------------------------

In the first doubler, the quad's gate bias took 120 to 190 ns and the tail current 27 to 180 ns
to settle after EN. The followers' outputs S1 and S2 stepped down by about 0.5 V at enable and
the step reached GA and GB through the 5 pF couplings, while the gate bias source could only
source 3.75 uA. The tail mirror's diode also had to recharge from zero.
