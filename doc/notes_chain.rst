Design notes on the amplitude chain
===================================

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

Spectrum post stopped at the EN edge
------------------------------------

From commit 6f6f365 on, every ``spur`` run at every corner ends with ``time does not increase``
in its post step, so the rows spur, spur_mc, startup, startup_mc, pout and power get no value.
The seed current is gated by a step at the EN edge (``u(time-ten)`` in a behavioural source),
ngspice resolves that step with time steps near 1e-20 s, and ``wrdata`` at 10 digits then writes
repeated time stamps, which ``chirp.spectrum`` refuses. The figures in this branch's records were
read by the same spectrum code from the same records with each repeated time stamp merged into
one. Either a seed gate that ngspice sees as a breakpoint (a PWL source) or a reader that merges
equal stamps would end it.
