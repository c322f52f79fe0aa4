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

Follower mirror in triode
-------------------------

The follower's mirror legs sat under their series enable switches with 5 mV less VDS than VDSAT
at ss_cold (S1 at 0.23 V). A single PMOS header above both followers' drains now carries the
enable, and the two followers' signal currents cancel in that shared drain, so it needs only a
0.6 pF plate. The legs keep 40 mV beyond VDSAT, which is still short of 50 mV, because S1's level
is the core's DC level less one follower VGS. More follower current lowers S1 further (1.85 mA:
S1 at 0.21 V, the quad's input up by only 3 mV).

Bias resistors loading the core
-------------------------------

With the 3 pF couplings the quad's input was 139 mV at 300 ohm of gate bias resistance and 159 mV
at 1 kohm. The resistors' real part, seen through the couplings and the followers' gates, damps
the core: its swing rose from 250 to 267 mV. 600 ohm gives 153 mV and a faster common mode than
1 kohm.

Wider followers stop the core
-----------------------------

A 160u follower (twice the width) loaded D1 and D2 enough that the core did not start at the
top of the band at ss_cold, and a 100u follower cut the core's swing from 251 to 220 mV. Keep
the followers at 80u.

Slow common mode of the quad's gates
------------------------------------

The couplings carry the step of S1 and S2 at enable (VSS to 0.23 V at ss_cold) onto GA and GB,
and the step decays through the bias resistors with a time constant of about 3.5 ns. The quad's
gate bias crosses 1% at 14.9 ns after EN at mid-band (``enable``, ``gcm_settle_ns``), against the
2 ns of ``quad_gate_settling``. Start-up is not affected: the 2f0 amplitude is past 90% at 4.4 ns
at the top of the band (``spur``), because a high gate bias raises the tail current. A trial with
the follower side and the stack held from ideal sources at their running levels settled in
1.95 ns, so holding both plates only works with hold levels within a few millivolts and with the
follower legs turned on as D1 rises (S1 dips by 0.16 V for 0.4 ns when the legs start before D1).

Chain gain rolling off at the top of the band
---------------------------------------------

From the quad's output current, the chain gave f0 up to 3.0 dB more current gain than 2f0, at
2f0 = 5.2 GHz. DOUT's impedance fell by 3.5 dB from 2.6 to 5.2 GHz (966 ohm against about
140 fF) and the input coupling's high-pass made up only 1.4 dB. The doubler's load is now
225 ohm and the preamplifier's feedback 490 ohm with a 0.19 pF coupling, which meets
``chain_f0_gain`` at 2.9 to 4.9 dB less current gain at 5.2 GHz. The trade is recorded in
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
