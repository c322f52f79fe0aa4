Amplitude chain attempts
========================

The amplitude chain runs from the core's drains D1 and D2 through the followers, the doubler's
couplings and quad, and the output buffer into the 50 ohm load. The question for this record is
how much 2f0 power reaches the load at the top of the band (VTUNE = 0), where the specification's
-15 dBm (56 mV peak, 1.12 mA) is hardest, within 15 mW at tt.

Every figure is from the schematic. Chain tables come from ``amplitude`` (peak amplitudes from a
fit over 28 whole periods from 25 ns), pout and power from ``spur`` (``signoff sim
signoff/chirp.toml BENCH --corner CORNER --samples 0``), stage figures from ``outbuf_gain`` at
5.2 GHz. The ``spur`` figures were read by ``chirp.spectrum`` from the bench's own records after
repeated time stamps were merged, because the bench's post step stops on them (see the notes on
the EN edge in ``doc/notes_chain.rst``). Attempts were run on copies of the named commit with
only the listed changes.

Current-gain budget
-------------------

The quad's 2f0 output current is DOUT's 2f0 voltage from ``amplitude`` over DOUT's impedance
from ``outbuf_gain``. The stage figures are at 5.2 GHz, close to the top of the band (4.98 GHz
at ss_cold, 5.24 GHz at tt), for the circuits of commit bd9144c.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - ss_cold
     - Needed for -15 dBm
   * - Quad's 2f0 output current (uA)
     - 156
     - 124
     -
   * - DOUT's impedance (ohm)
     - 124
     - 121
     -
   * - Input coupling, G over DOUT (dB)
     - -3.2
     - -2.8
     -
   * - Preamplifier, O1 over G (dB)
     - +1.5
     - +0.3
     -
   * - Output gate's impedance, O1 (ohm)
     - 105
     - 107
     -
   * - Output stage, load current over O1 (mS)
     - 23.9
     - 19.0
     -
   * - Chain current gain, load over quad (dB)
     - +7.8
     - +4.7
     - +17.1 (tt), +19.1 (ss_cold)
   * - 2f0 current in the load (mA)
     - 0.38
     - 0.21
     - 1.12

Two nodes set the budget. DOUT is mostly capacitive at 2f0, about 0.2 pF against its 225 ohm
load, and the output gate's node is about 105 ohm there. With the chain's f0 row held, which
asks the current gain at f0 to stay at or below its gain at 2f0, neither node can be given a
higher resistance: at 966 ohm of doubler load and 0.98 kohm of feedback the chain had 8.3 dB of
current gain at 5.2 GHz at ss_cold (commit 5abfc53) but gave f0 3.0 dB more than 2f0. The row
costs about 4 dB of 2f0 gain at the top of the band.

Starting point and first cut
----------------------------

The starting point is the circuit at commit 6f6f365. The first cut of this branch (commit
9c7551d) puts the quad at K = 4 and 0.5 um (offset sigma 0.70 mV), 3 pF couplings into 600 ohm,
a drain header on the followers, a 225 ohm doubler load and a flatter buffer (0.19 pF input
coupling, 490 ohm feedback).

.. list-table:: Chain at the top of the band, peak mV
   :header-rows: 1

   * - Node
     - 6f6f365 tt
     - 6f6f365 ss_cold
     - 9c7551d tt
     - 9c7551d ss_cold
   * - D1-D2, f0
     - 350
     - 250
     - 361
     - 263
   * - S1-S2, f0
     - 255
     - 177
     - 240
     - 177
   * - GA-GB, f0
     - 162
     - 115
     - 206
     - 153
   * - DOUT, 2f0
     - 22.3
     - 15.5
     - 21.1
     - 16.6
   * - G, 2f0
     - 13.2
     - 9.6
     - 14.5
     - 11.7
   * - O1, 2f0
     - 19.2
     - 12.9
     - 18.4
     - 13.4
   * - Load, 2f0
     - 17.7
     - 9.3
     - 17.1
     - 9.8
   * - pout (dBm), ``spur``
     - -25.0
     - -30.6
     - -25.4
     - -30.2
   * - Power at tt (mW)
     - 14.42
     -
     - 14.58
     -

The quad's input rose by a third, but the flatter buffer spent the gain: DOUT's 2f0 stays near
its old level, because the new quad's larger drains and the lower load halve DOUT's impedance.

Attempt 1: quad tail current from the gate bias stack
------------------------------------------------------

Lever: more 2f0 current from the quad for the same supply current. The gate bias stack ran at
670 uA (tt), which only sets VG. Its devices and current source were halved, which keeps its
density and VG, and the tail resistors went from 560 to 455 ohm (2u/130u).

.. list-table:: Attempt 1 on 9c7551d
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - D1-D2, S1-S2, GA-GB (mV, f0)
     - 361, 239, 203
     - 263, 176, 152
   * - DOUT, G, O1, load (mV, 2f0)
     - 22.4, 15.4, 19.4, 18.1
     - 17.3, 12.3, 14.0, 10.2
   * - pout (dBm)
     - -24.9
     - -29.8
   * - Power (mW)
     - 14.46
     -

Result: +0.5 dB at both corners for 0.13 mW less. The quad's input fell by 1.5 mV, because more
tail current raises the quad's input capacitance, so the tails cannot grow much further without
the quad's input row.

Attempt 2: preamplifier degeneration and output pair
-----------------------------------------------------

Lever: the output stage's current through the preamplifier's degeneration. O1's DC is M1's VGS
plus its degeneration drop, and O1 is the output device's gate. The degeneration went from 34 to
15 ohm with the output pair at 70u (the third prototype of the design review), and the feedback from
490 to 420 ohm to keep the chain's f0 row.

.. list-table:: Attempt 2 on 9c7551d
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - D1-D2, S1-S2, GA-GB (mV, f0)
     - 361, 240, 206
     - 263, 177, 153
   * - DOUT, G, O1, load (mV, 2f0)
     - 20.7, 14.6, 16.6, 21.9
     - 16.2, 11.7, 11.9, 12.5
   * - pout (dBm)
     - -23.2
     - -28.1
   * - Power (mW)
     - 16.01
     -
   * - Chain f0 row, worst (dB)
     - -0.05 at ss_cold
     -

Result: +2.2 dB for 1.4 mW, over the power limit. With the output pair at 57u and the stack of
attempt 1 paying for it, pout was -24.7 dBm (tt) and -29.6 dBm (ss_cold) at 14.57 mW, and the f0
row -0.31 dB. The output stage gives about 1.8 dB for each further milliampere at this size.

Attempt 3: preamplifier input device and load
----------------------------------------------

Lever: the preamplifier's gain at 2f0. M1 went from 48u to 64u and the preamplifier's load from
210 to 182 ohm, so M1 runs at more current with O1's DC about where it was, paid for by the stack
of attempt 1.

.. list-table:: Attempt 3 on 9c7551d
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - D1-D2, S1-S2, GA-GB (mV, f0)
     - 361, 240, 206
     - 263, 177, 153
   * - DOUT, G, O1, load (mV, 2f0)
     - 21.1, 13.1, 18.4, 16.9
     - 16.5, 10.6, 13.9, 10.0
   * - pout (dBm)
     - -25.4
     - -30.0
   * - Power (mW)
     - 14.43
     -

Result: nothing at tt and 0.2 dB lost at ss_cold. O1 is the output gate's node, and its
capacitance, not the preamplifier's load or transconductance, sets the gain there.

Decision
--------

The circuit took attempt 2 at 57u with attempt 1's stack and tails of 490 ohm, which fits the
power (commit 3b690c9): -24.4 dBm at tt and -29.3 dBm at ss_cold, 14.75 mW. Holding the
couplings' plates at enable (below) then cost 11 mV of the quad's input. Its always-on gate
bias stack gave back 0.4 mW, which went into a 62u output pair, and the two changes together
moved pout by -0.15 dB at tt and -0.2 dB at ss_cold (commit bd9144c).

.. list-table:: Commit bd9144c, top of the band
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - D1-D2, S1-S2, GA-GB (mV, f0)
     - 360, 225, 191
     - 260, 165, 141
     - 331, 209, 174
   * - DOUT, G, O1, load (mV, 2f0)
     - 19.4, 13.5, 16.0, 18.8
     - 15.0, 10.7, 11.3, 10.6
     - 13.7, 9.1, 10.2, 14.4
   * - pout (dBm), worst point
     - -24.5
     - -29.5
     - -26.9
   * - Spur rejection (dB), worst point
     - 67.8
     - 70.2
     - 69.0
   * - Start-up (ns)
     - 3.4
     - 4.8
     - 4.3
   * - Power (mW)
     - 14.78
     - 10.62
     - 20.02

Twenty mismatch samples of ``spur`` at ss_cold gave 28.6 dB at the worst (sample 15), every
sample at least 24 dB, and start-up within 5.2 ns. At commit 3b690c9, before the holds, the
worst was 33.5 dB (sample 8); the first cut had 20.9 dB. The power at tt leaves 0.22 mW under
the 15 mW limit. pout stays 9.5 dB short at tt and 14.5 dB short at ss_cold. The budget above shows why -15 dBm is out of reach within 15 mW without an
inductor while the chain's f0 row holds: the chain would need 17 to 19 dB of current gain at
5.2 GHz and gives 5 to 8 dB. Reaching it would take a low-loss resonance at DOUT and at the
output gate (a tuned load at 2f0). At the 1.8 dB per milliampere of attempt 2 it would take 5 to
8 mA more in the output stage, 6 to 10 mW over the limit, and that slope falls as the output
device's gate capacitance grows with it.

Coupling plates at enable
-------------------------

Question: can the 3 pF couplings settle within the 2 ns of ``quad_gate_settling``? Deck:
``benches/enable.sp`` (gcm_settle_ns, idle_ua, nb_dev_pct), with a scratch probe of the node
levels for the trials.

.. list-table:: Quad gate bias settling after EN (ns), mid-band
   :header-rows: 1

   * - Circuit
     - tt
     - ss_cold
     - ff_hot
   * - No holds, drain header, stack switched with EN (3b690c9)
     - 17.9
     - 17.9
     - 18.0
   * - S1, S2 and the stack held from ideal sources (trial)
     -
     - 1.95
     -
   * - Replica holds, legs' switches below the mirrors (trial)
     - 0.64
     - 2.76
     - 0.56
   * - Replica holds, legs' switches above the mirrors, legs delayed by 2 kohm (bd9144c)
     - 1.03
     - 1.74
     - 0.86

The drain header of the first row also leaked 20.5 and 28.4 uA at tt and ff_hot with EN low,
against the 20 uA of ``disabled_current``. The last row is the circuit. It keeps every enable row (disabled current 14.3, 10.9 and 18.2 uA
against 20 uA, NB's largest step 0.74%), but the quad's input at the top of the band at ss_cold
falls to 141 mV against the 150 mV of ``quad_input``. The legs' switches add capacitance at S1
and S2 and leave the mirrors 10 mV beyond VDSAT. Below the mirrors they gave 151 mV, but then
NB stepped by up to 1.38% at ff_hot and the gate bias missed 2 ns at one corner or another with
every delay of the legs that was tried. The two rows cannot both be met with this follower.
