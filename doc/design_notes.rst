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

Output power 11 dB short
------------------------

The second and third buffers met the f0 row with a 47 fF input coupling into the low impedance of
the shunt-feedback gate, which lost 15 dB at 4 GHz, and ended near -22 dBm at mid-band. A probe of
the whole circuit at tt showed the rest of the loss ahead of the buffer: 189 mV at the quad's gates
gave only 27 mV of 2f0 on the doubler's 480 ohm load. A fourth buffer that drove the output
stage's gate directly from the preamplifier reached -13.9 dBm at mid-band, but passed f0 with
4.85 dB more gain than 2f0, and twenty mismatch samples at ss_cold fell to 11.3 dB of spur
rejection. The buffer in ``circuits/`` keeps the direct drive and adds a high-pass at its input
and degeneration in the preamplifier, so the f0 row holds, at -21.4 dBm at mid-band (tt). The
quad's input at the top of the band limits both rows (``runs/outbuf_attempts.rst``, attempt 5).

Cascode gate moving with the output
-----------------------------------

With 40 fF on the preamplifier's cascode gate, its diode stack left the gate free at 2f0. The gate
followed O1 through the cascode's gate-drain and gate-source capacitance, and O1's resistance fell
from the load's 600 ohm to about 250 ohm. A 0.16 pF bypass holds it. A 0.62 pF bypass, tried
first, slowed the cascode's turn-on so that O1 sat at VDD for 2 ns while the output cascode was
already on, which drew a 17 mA burst from VDDO at every enable.

Pull-up current while disabled
------------------------------

The ``vbias`` pull-up that centres the band drew 46 uA from VDD with EN low and took the disabled
current over its 20 uA row. A PMOS switch driven by ENB in series with the pull-up removes it
(``enable``: 6.8 uA at tt).

Core frequency drifting after enable
------------------------------------

With XL and XR returned through 5 kohm to the replica node, the varactor's coupling capacitors
(11.8 pF) recovered from the step at enable with a 59 ns time constant, so the frequency 15 ns after
EN was 3.2% off its final value. Returning XL and XR through 1.5 kohm to VL and VR, so that they
follow the running mean of the core's own outputs, and 3.8 pF couplings bring the drift to 0.2%
(``mvib_attempts.rst``, attempt 7). The varactor's bias then follows VDD, which is why supply
pushing stays high.

At ss_cold the whole circuit still drifted by 0.60% between 15 and 38 ns after EN. VL dips by
about 0.1 V at enable, XL follows only part of the dip and came back through 1.5 kohm with an
11 ns time constant, and the frequency moves about 0.2% per mV of VCTL - XL. The returns are now
0.5 kohm. NB also moved by 0.7 to 1 mV over that time, because M3 and M4 release a charge onto
their gates at enable that grows with their drain step, the hold level, and a fixed plate on ENB
can't cancel it at both ss_cold and ff_hot. Plates stepped from HOLD to VSS at enable take it back
at every corner. The drift is now 0.12% at worst (``mvib_settling_attempts.rst``).

Core devices in triode at ss_cold
---------------------------------

At 1.08 V and -20 C the core's M3 and M4 sat in triode (VDS 0.107 V against a VDSAT of 0.158 V),
so the top of the band barely started. A wider header (120u) and drain switches (30u), a shared
22 ohm source resistor, 80u M3 and M4 and 100 fF cross capacitors restored the headroom and the
loop gain (``mvib_attempts.rst``, attempt 4). Start-up at the top of the band at ss_cold is now
4.5 ns in ``mvib_osc``.

Slow doubler bias after enable
------------------------------

In the first doubler, the quad's gate bias took 120 to 190 ns and the tail current 27 to 180 ns
to settle after EN. The followers' outputs S1 and S2 stepped down by about 0.5 V at enable and
the step reached GA and GB through the 5 pF couplings, while the gate bias source could only
source 3.75 uA. The tail mirror's diode also had to recharge from zero. The tails are now EN
switches over rsil, the couplings 0.36 pF, and the gate bias a stack that is pulled to VDD while
disabled and only sinks at enable (``drive_attempts.rst``, attempt 8): 1.9 ns at tt.

At ss_cold that stack still took 2.9 ns. S1 and S2 rise by about 0.2 V when the core starts, and
the couplings carry the step onto the gates, which recover through the stack. Its EN switch sees
only 1.08 V of gate drive there (98 ohm against 22 ohm at tt), and its PMOS source sat at the edge
of saturation and delivered 313 uA. A 180u switch and a 150u source (670 uA at tt) bring it to
1.9 ns at every corner, for 0.33 mA more (``doubler_settling_attempts.rst``).

Follower legs kicking the shared bias
-------------------------------------

The follower legs release about 50 fC of channel charge onto their gates when EN rises. On the
shared NB this was a 16 mV step that took 10 ns to recover, and the quad's gate bias and tail
current followed it. The legs now take NB through 20 kohm and 4 pF of their own.

Start-up burst in the output stage
----------------------------------

In the third buffer the output stage's gate bias started at VDD after enable and the output
current overshot three times its final value. Holding that bias a threshold below VDD while
disabled removed the overshoot. The fourth buffer has no separate bias for that gate.

Start-up read from the wrong peaks
----------------------------------

The spectrum code first took the output's envelope from the local maxima of the record. A strong
4f0 term puts a second, lower peak in every period, so one tuning point read 43.9 ns of start-up
on an output that had settled in 6 ns. Demodulating 2f0 over each period of 2f0 then read a
beating amplitude in mismatch samples with large f0 spurs, and the bias-tee's settling after
enable, larger than the tone, passed for output. Each period of f0 is now fitted with an offset,
a slope and the f0, 2f0 and 3f0 tones, and pytest holds the three cases (``ramp_fourth``,
``ramp_spur``, ``ramp_step``).

Seed source frozen or silent
----------------------------

The start-up source held one draw for the whole run when each draw lasted 5 ps under
``tran 5p 45n 0 2p``, so a constant 4 uA flowed across VL and VR. It made a coherent f0 spur of
39 dB at nominal and gave every mismatch sample the same offset, and the start-up rows measured
a kick. With 10 ps draws the source varies. Delaying it to the EN edge with trrandom's own delay
argument gave a source that stays at zero for the whole run: in ngspice 45 a delayed trrandom
only updates when an undelayed one shares the deck. A start-up figure taken with such a source
measures the growth from numerical noise, which is far slower (a trial of this kind read 17.6 ns
at the top of the band at ss_cold). The source is now an undelayed trrandom gated by a 100 ps
ramp at the EN edge in a behavioural current source of the bench, and ``seed_noise`` holds its rms,
its mean and its value before EN to rows. A step in place of the ramp cut the time step to the
minimum at the edge, and the records then held repeated time points at the 11 digits that
``wrdata`` writes by default. The spectrum reader refuses such records, and the spur bench now
writes 16 digits.

Extracted core stops at the enable edge
---------------------------------------

The first run of ``mvib_cell`` on the extracted core stopped at 1 ns with "Timestep too small"
on the branch of the EN source. The bench drove EN from an ideal pulse source, and the
extraction adds wiring capacitance from EN to VL, VR, SL and SR, which the source then charges
in zero time at the edge. The schematic, with its EN load to ground alone, ran. EN is now driven
through 50 ohm, as in ``benches/harness.inc``.

Varactor junctions counted twice in the extraction
--------------------------------------------------

The extracted core runs 9.4% below the schematic with its wire loads at the top of the band
(``mvib_cell`` at tt), and most of the loss is not wiring. Magic writes the diffusion area of a net once, on the first
device that touches it, and writes ``as=0 ps=0`` for the other fingers of a device whose source
and drain are the same net. The kit's ``sg13_lv_nmos`` computes default junction areas when
``as`` is zero, so 50 of the 52 varactor fingers on each side get 1.7 um2 and 10.7 um of source
junction on top of the total that Magic already gave. That adds about 85 um2 of junction to XL
and to XR, against about 94 um2 drawn. A copy of the extracted netlist with these zeros set to
1e-24 ran at 2.573 GHz instead of 2.382 GHz at VTUNE = 0 V. This is a fault of the extraction
as signoff runs it, not of the layout, and the figures that signoff reports still carry it.

Wire loads of the drawn cells rejected by LVS
---------------------------------------------

With the kit's ``cparasitic`` wire loads put back into ``circuits/mvib.sp``, the band on the
schematic was met again (3.252 GHz against 3.3 GHz at tt), but ``signoff run signoff/mvib.toml``
failed LVS, because it reads them as ideal elements that can't be drawn. The estimates now sit in
``circuits/mvib_wires.inc`` and ``circuits/quad_wires.inc``. ``make schematic`` places them inside
each subcircuit under ``build/schematic/``, and only ``signoff/schematic.toml`` simulates those
copies. Where a cell is drawn, its extraction takes their place.

Bottom plates of the coupling capacitors
----------------------------------------

A 50u x 50u plate carries about 24 fF from its Metal5 bottom plate to the substrate in Magic's
extraction, which is far below the 75 fF that the schematic's wire load assumed on VL. The
coupling capacitors were turned so their bottom plates sit on XL and XR. A load there is in
series with the 3.8 pF coupling and costs 0.07% of the core frequency per femtofarad at the top
of the band, against 0.09% on VL and VR.

Metal3 area on the gate crossing
--------------------------------

The first drawn quad failed DRC with two M3.d errors (Metal3 area under 0.144 um2) at the ends of
the GA and GB crossings, where a trunk only joins a Metal2 to Metal4 via stack and has no length.
Each trunk in ``layout/quad.py`` is now drawn at least 0.6 um long.

Wide-metal spacing that the kit's deck does not flag
----------------------------------------------------

The kit's KLayout deck, as signoff runs it, reports no M1.e or M2.e on two 1 um wide lines 0.2 um
apart over a 5 um run, on Metal1 and on Metal2. It reports M2.b, and nothing for Metal1. The deck
checks the metal against its own wide part with a shielded separation check, and the edges that
the wide part shares with its line block every measurement. ``layout/rules.py`` measures these
spaces with shielding off, and ``tests/test_rules.py`` holds it to known spaces. You must read
``layout/rules.py`` and not the DRC report for the wide-metal rules.

Quarter out of its common-centroid order
----------------------------------------

With the small device and the large device exchanged in one quarter only, DRC, LVS and
``layout/rules.py`` still pass, but ``doubler_only.spur_db_200`` on the extracted quad fell from
64.7 to 37.2 dB at ff_hot, under its 45 dB limit at all three corners. The DOUT and T2 tracks of
that quarter then run over the large device's drains and sources. The order is held by the
script, and the ``swapped_quarter`` fault keeps the spur row able to see such a slip.

These notes cover the followers, the doubler and the output buffer. Figures are from the
schematic at the top of the band (VTUNE = 0) at ss_cold, from ``amplitude``, ``quad_dc``,
``outbuf_gain`` and ``enable``, unless a note says otherwise.

Quad offset against its input capacitance
-----------------------------------------

The first quad (120u and 20u at 0.25u, K = 6) had an offset sigma of 1.44 mV over 20 samples.
Across eleven sizings the offset times the square root of the input capacitance stayed near
16.3 mV times the root of a femtofarad for equal lengths of 0.5 um or more, and near 19 to 20 at
0.25 um, where the length spread adds to the area law. A big device shorter than the small one
did not help. So 0.75 mV costs about 0.5 pF of input on each side, and the quad is now 180u and
45u at 0.5u (K = 4): 0.70 mV and 0.53 pF.

Bias resistors loading the core
-------------------------------

With 3 pF couplings the quad's input was 139 mV at 300 ohm of gate bias resistance and 159 mV
at 1 kohm. The resistors' real part, seen through the couplings and the followers' gates, damps
the core: its swing rose from 250 to 267 mV. 600 ohm keeps most of that and a common-mode time
constant of about 2 ns.

Wider followers stop the core
-----------------------------

A 160u follower (twice the width) loaded D1 and D2 enough that the core did not start at the
top of the band at ss_cold, and a 100u follower cut the core's swing from 251 to 220 mV. Keep
the followers at 80u.

Slow common mode of the quad's gates
------------------------------------

With the 3 pF couplings and the followers' enable in a shared drain header, S1 and S2 rose from
VSS by 0.23 to 0.56 V when the core started, and the couplings carried that step onto GA and GB.
The gate bias stack was switched with EN, so VG fell from VDD at the same time. The quad's gate
bias crossed 1% at 18 ns after EN at every corner against the 2 ns of ``quad_gate_settling``.
Start-up was not affected (the 2f0 amplitude passed 90% at 4.4 ns at ss_cold), because a high
gate bias raises the tail current.

Both plates are now held. VG comes from a replica stack at 1/200 that never switches, behind
40 pF, so it needs no settling, and the tails carry within 3% of their current from the full
stack. S1 and S2 are held at a replica of their running level while EN is low, and the legs are
switched again, so that they draw nothing from the hold. Three things set the margin:

- The replica's level must stay within a few tens of millivolts of S1's running level (it is
  20 mV above at ss_cold and 19 mV below at ff_hot). The core's drain level drops by 0.20 to
  0.22 V at every corner, while a scaled replica's drop grew from 0.19 to 0.26 V from ss_cold
  to ff_hot until its upper device was made 0.35 um long.
- The legs start at the EN edge, before D1 and D2 rise (165 to 345 ps later), and pulled S1 and
  S2 down by up to 0.3 V for about 0.2 ns. EN reaches the legs through 2 kohm now.
- A hold on the stack's own diodes does not work, because a diode held at its running voltage
  draws its running current from the replica.

Moving the legs' switches below the mirrors raised the quad's input from 141 to 151 mV, but
the mirrors' source step at enable moved NB by 1.06 to 1.38% at ff_hot, and the gate bias then
settled in 2.8 ns at ss_cold or 2.9 ns at ff_hot, depending on the legs' delay.

Disabled current through the drain header
-----------------------------------------

The shared PMOS drain header (240u/0.13u) that once enabled the followers leaked 13 uA at tt
and 20 uA at ff_hot with VDD across it, and ``disabled_current`` read 20.5 and 28.4 uA against
20 uA. The switched legs that the hold needs replaced it.

Follower mirror headroom
------------------------

The legs' series switches leave the mirrors little VDS: S1 sits at the core's DC level less one
follower VGS (0.24 V at ss_cold), and the mirrors at NB's density need 0.19 V. They have 10 mV
beyond VDSAT on average at ss_cold, against the 50 mV that every current source should keep.
Wider switches cost the quad's input more than they give (150u: 130 mV).

The table gives VDS beyond VDSAT for the current sources and the signal devices of the chain,
as the mean over 25 to 32 ns of a transient at the top of the band at ss_cold (commit bd9144c,
scratch probe of the device parameters on ``benches/harness.inc``). The replica legs of the
follower and of the gate bias were not probed.

.. list-table::
   :header-rows: 1

   * - Device
     - VDS beyond VDSAT (mV)
   * - Follower mirror legs XMS1, XMS2
     - 9
   * - Gate bias replica source XMU
     - 3
   * - Gate bias reference leg XMUN
     - 264
   * - Quad small devices XM2, XM4
     - 424
   * - Quad large device XM1
     - 522
   * - Preamplifier XM1
     - 80
   * - Preamplifier cascode XM2
     - 269
   * - Output device XM3
     - 91
   * - Output cascode XM4
     - 560

The gate bias replica's source has no headroom at ss_cold, so its current there is set partly by
its VDS. It only sets VG's DC, and the tail current is within 3% of the full stack's.

Chain gain rolling off at the top of the band
---------------------------------------------

From the quad's output current, the chain gave f0 up to 3.0 dB more current gain than 2f0, at
2f0 = 5.2 GHz. DOUT's impedance fell by 3.5 dB from 2.6 to 5.2 GHz (966 ohm against about
140 fF) and the input coupling's high-pass made up only 1.4 dB. The doubler's load is now
225 ohm and the preamplifier's feedback 420 ohm with a 0.19 pF coupling, which meets
``chain_f0_gain`` at about 4 dB less current gain at 5.2 GHz. The trade is recorded in
``runs/chain_attempts.rst``.

Merged fingers as the extraction
--------------------------------

To avoid the double count above, and to cut the simulation time of the drawn cells (186 and 144
extracted fingers against 20 and 8 devices), a netlist with each device's fingers merged into one
was tried as the project's own extraction. It ran the whole circuit 4% above the schematic at the
top of the band (5.99 against 5.76 GHz at tt), because the kit's post-layout model
(``pre_layout=0``) takes 20 nm off the gate's charge length and 9 nm off its overlap, which the
varactor's capacitance follows. Neither version could be shown right, so the whole-circuit
benches keep signoff's own extraction, and the band on the extracted core is the pessimistic one.

Core at the top of the band with slow devices and low-resistance rsil
---------------------------------------------------------------------

At ss devices with bcs resistors and capacitors, 1.08 V and -20 C, the core did not oscillate
at VTUNE = 0 (``mvib_osc``, 3.6 mV of swing at 48 ns). The low-resistance rsil lowers gm1 R, and
the low-capacitance cmim raises the core's frequency to about 3.1 GHz, where the loop has the
least gain. 11% more load resistance, 20% wider upper devices or 49% larger cross capacitors each
failed alone. Resistance and width together started the core in 7.3 ns, and all three in 4.6 ns,
but either pair lowers the top of the band by about 10% at tt (``runs/crossings.rst``).
The extracted core fails in the same way (``signoff sim runs/long.toml mvib_osc --corner
ss_bcs_cold``, commit d6d117a, 8 mV of swing at 48 ns). Its enable edge now comes through 50 ohm,
because the ideal EN source stopped the extracted run at the edge.

Current sources short of headroom at ss_cold
--------------------------------------------

Every current source should keep 50 mV of VDS beyond VDSAT at ss_cold. The ``operating`` bench
reads it from a transient at VTUNE = VDD/2 on the schematic (``signoff sim signoff/chirp.toml
operating --corner ss_cold --schematic``, commit 977ac36), as the mean over 25 to 45 ns.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold (mV)
     - tt (mV)
     - Reason where under 50 mV
   * - Core lower pair M3, M4
     - -26
     - 94
     - The stack is R I/2 + VGS1 + VDS3 from 1.08 V. M3 and M4 carry no signal gain, and
       their current is held by the hold replica at the same density.
   * - Hold replica M3R
     - -9
     - 101
     - A scaled copy of M3, in triode with it, so the replica still tracks the branch.
   * - Follower mirror legs
     - 10
     - 135
     - S1 sits one follower VGS below the core's DC level, and wider series switches cost the
       quad's input more than they give.
   * - Gate bias replica source XMU
     - 3
     - 218
     - It only sets VG's DC; the tail current stays within 3% of the full stack's.
   * - Preamplifier M1
     - 80
     - 42
     -
   * - Output device M3
     - 91
     - 163
     -
   * - Quad devices, cascodes
     - 269 or more
     - 189 or more
     -

Doubler spur from the quad's offset
-----------------------------------

Sample 12 of ``doubler_spur_mc`` read 19.2 dB against 26 dB at ss_cold. The cause is the quad's
offset (-2.66 mV, mostly a three-sigma draw of the eight fingers of M2). At the 110 mV that the
bench puts on the gates the pairs work in their square-law range, where f0 over 2f0 is about 4.4
times the offset over the gate amplitude (0.041 per mV), and the error budget's quad share had
taken 40% of that. Neither the quad's area, its length split nor its tail current moved three
sigma by more than 0.6 dB before the gate amplitude dropped. A fix needs a larger gate amplitude
(``runs/doubler_mc_attempts.rst``). After a later change moved the fixed seeds' draws, every
sample of the CI run holds 26.96 dB or more, but the spread is unchanged.

Output chain at fast devices with worst-case passives
-----------------------------------------------------

At ff_wcs_hot the output chain passed f0 with 0.55 dB more current gain than 2f0. Every RC
product of the buffer is built from rsil and cmim, which at wcs and 70 C are about 1.45 times
typical, so the input high-pass falls towards f0 and the preamplifier's pole towards 2f0. Values
of rsil alone hold it only for about 1 dB of 2f0 gain at every corner. A feedback resistor made
mostly of rppd, which moves 8% at the corners against up to 29% for rsil, held it on the
schematic, but it is not used, because the oscillator is built with rsil resistors
(``runs/crossing_chain_attempts.rst``). The row ``chain_f0_gain_crossing`` is listed.

Quad gate bias at ss_cold on the extracted cells
------------------------------------------------

On the extracted cells the quad's gate bias took 2.20 ns to settle at ss_cold against 2 ns. The
couplings carried onto the gates both the held level's offset from the followers' running level
(+14 mV at ss_cold, -23 mV at ff_hot) and the followers' slow rise as the core's swing settles,
and the bias resistors remove either with a 2 ns time constant. PMOS switches across the bias
resistors now stay on for the first few nanoseconds after EN, with their gates on EN through
20 kohm and 0.34 pF, so the couplings charge to the running level while it forms. The switches
are weak at ff_hot, where VG is 0.63 V, so the followers' hold level must be right there. They
are 15u/0.13u, because a switch that fades out with full swing on its channel rectifies it, and
at 20u that pulled the gates down by 1.06% with fast devices and wcs passives
(``runs/gate_settling_attempts.rst``).

Disabled current read before the circuit settled
------------------------------------------------

``disabled_current`` read the supply 24 to 30 ns after EN falls, where S1 and S2 still follow the
core's drains down, and gave 19.4 uA at ff_hot against 21.9 uA at the DC operating point with EN
low. The bench now reads the operating point. Most of the current was two replicas of the core's
half branch, one for the core's hold and one for the followers'. The followers now take the
drain level from the core's hold replica, and the disabled current is 18.0 uA at ff_hot
(``runs/disabled_current.rst``).


Doubler bench window opened before the gate bias settled
--------------------------------------------------------

A shorter ``doubler_only`` run with the record from 7 ns instead of 10 ns read 49 dB of spur at
ss_cold against 63.9 dB, with no mismatch. The gate bias and the couplings still carried the
start of the sine at 7 ns, and that residue reads as an f0 spur. The record still starts at
10 ns, and only the step was doubled to 2 ps, which leaves the spurs within 0.02 dB
(``runs/bench_time.rst``).

Spectrum guard refused a 16 ns window
-------------------------------------

With the ``spur`` record cut to 28 ns and the window from 12 ns, ``chirp.spectrum`` refused every
record as too short, because the record's last time point rounds to just under 28 ns and the
guard asked for 16 ns exactly. The guard now allows 1 ps for that rounding. The check of whole
cycles in the window is unchanged.

Phase-noise impulses bunched at a few phases
--------------------------------------------

The first impulse plan spaced the charges by the period read early in the run. The core's period
grows by about 2% as its bias settles, so five of the eight impulses fell between 0.4 and 2.4 rad
and the ISF missed its peak. The impulses are now placed on the crossings of a run of the same
circuit that reaches past the last impulse, and the quiet copy shares the impulse run's matrix,
because a quiet copy from its own run drifted by 36 to 160 fs (``runs/model_noise.rst``).

Doubler fit split f0 between offset and tail imbalance
------------------------------------------------------

With both tail currents free, the tanh fit read the tails' spread at 0.128% against 0.174% sensed
at tt. Near balance a tail imbalance and a quad offset both add a term linear in the gate voltage,
so the fit told them apart by curvature alone. The tails' ratio now comes from their sensed
currents, and a sweep of 200 mV each way replaced 300 mV, which had put 2f0 3 to 6% high
(``runs/model_doubler.rst``).

Frequency model short of the transistors' tuning ratio
------------------------------------------------------

Equation (1) with one factor on L is 1.2 to 1.7% low at the top of the band and 1.2 to 2.0% high
at the bottom at every corner, so its tuning ratio is 2.4 to 3.6% short. The varactor's C-V curve
is flat at both ends, so it is not the cause. The core swings more at the bottom of the band,
which lowers the pair's large-signal g_m there, and that fits the tilt, but it has not been shown
to be the cause. The factor itself, about 2.75, is mostly the followers' and the doubler's load on
D1 and D2 (133 fF on each drain against the 53.5 fF that equation (1) counts)
(``runs/model_frequency.rst``).

Core at the top of the band with bcs rsil at -20 C
--------------------------------------------------

With bcs passives at -20 C and 1.08 V the core did not oscillate at VTUNE = 0 and 0.25 VDD with
ff, tt or ss devices, so the band that started had a ratio of 1.10 to 1.13. With ff devices at
1.2 V it oscillated at 109 mV, and the output took 17.5 ns to start at -45.8 dBm
(``signoff/crossings.toml`` on the previous circuit, ``runs/bcs_cold_start.rst``). The start margin
had been set at ss_cold, where rsil is at its wcs corner. At bcs and -20 C the loads are 27% below
typical, g_m R falls toward one, and the core runs at about 3 GHz. In a simplified half circuit
(load R, drain capacitance C_D, floating capacitance C) the core starts only while
(omega_0 R C_D)^2 < g_m R - 1, so the drain capacitance counts twice. Half of C_D was the
followers' gates: without them the core ran 38% faster at tt. Wider upper devices or larger
cross capacitors did not start the ss and tt crossings, and larger loads alone cost 8 to 14% of
the top of the band at tt (``runs/bcs_cold_start.rst``).

The loads are now 62u (291 ohm at tt, 13% more) and the followers 40u instead of 80u. Loads of
63u, tried first, left the schematic's band at tt at 5.192 GHz, under ``band_high_schematic``. The
narrower followers give back the frequency that the loads take, and the core's larger swing more
than makes up their lower gain into the couplings. The narrower followers' larger VGS left the
hold level of S1 and S2 45 to 58 mV above their running level, which stepped the quad's gates at
enable, so ``quad_gate_settling`` read 3.6 ns at tt. A 16.4 kohm rsil in the replica follower now
takes that offset off. The follower legs' mean headroom at ss_cold fell from +10 to -34 mV
(``operating``, schematic), and at tt it is +77 mV.

Frequency model tilted by the faster core
-----------------------------------------

After the core's loads and followers changed, equation (1) with one factor on L missed
``model_agreement`` at every corner (4.35% at tt): the model was 3% low at the top of the band
and 4% high at the bottom. With less drain capacitance and more g_m R, the core runs further
toward the relaxation regime, where its frequency falls faster with C than the square root of
equation (1). The model now takes the van der Pol limit cycle's frequency for the negative
damping of the core's half circuit, with the drain capacitance scaled by the same fitted factor
as L, and reads 2.39, 2.13 and 2.45% in the release run of commit b964b19
(``runs/model_frequency.rst``).

Power-up bench held to its print step
-------------------------------------

The first ``powerup`` run, ``tran 2n 80u`` on the extracted cells at low priority beside the
release run, had not finished after 30 minutes: with no maximum step given, ngspice caps its step
at the print step (``runs/bench_time.rst``), so 80 us took at least 40000 steps. With ``tran 100n 80u`` it ran in about four minutes; the 2 ns supply ramp is a breakpoint
of its source, so the ramp is still resolved. The slow nodes settle in 9 to 37 us, read between
time points at most 100 ns apart.
