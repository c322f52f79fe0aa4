Chain f0 gain at the crossings
==============================

Question: why does the output chain pass f0 with more current gain than 2f0 at ff_wcs_hot (ff
devices, 1.32 V, 70 C, wcs resistors and capacitors), and which change to the output buffer holds
``chain_f0_gain`` there and at every corner without losing output power?

The deck is ``benches/outbuf_gain.sp``, run with ``signoff sim signoff/chirp.toml outbuf_gain
--corner CORNER --samples 0 -j 1`` for tt, ss_cold and ff_hot (quad extracted) and with
``runs/long.toml`` for the crossings (quad as schematic). A scratch copy of the deck (not
committed) split the excess into the stages at the worst pair and swept the buffer's values on the
same netlists. The worst pair is 2.6 against 5.2 GHz at every corner.

Cause
-----

At 70 C and wcs the rsil sheet is 29% above typical and the cmim 10% above, so every RC product
of the buffer is about 1.45 times its typical value (1.6 times its value at ff_hot). The input
high-pass (the coupling capacitor into the gate's low resistance, set by the feedback resistor)
falls towards f0, and the preamplifier's pole at O1 (its rsil load) falls towards 2f0. DOUT's own
tilt is smaller there and does not make up for it.

.. list-table:: Stage share of the f0 excess at 2.6 against 5.2 GHz (dB), committed buffer
   :header-rows: 1

   * - Stage
     - tt
     - ss_cold
     - ff_hot
     - ff_wcs_hot
   * - DOUT's impedance
     - +2.00
     - +1.78
     - +2.08
     - +1.42
   * - Input coupling, G over DOUT
     - -3.34
     - -2.90
     - -3.47
     - -2.45
   * - Preamplifier, O1 over G
     - +0.67
     - +0.75
     - +0.54
     - +1.28
   * - Output stage
     - +0.29
     - +0.31
     - +0.29
     - +0.29
   * - Chain (row figure)
     - -0.37
     - -0.06
     - -0.57
     - +0.55

Attempt 1: the buffer's values, rsil feedback
----------------------------------------------

A sweep at tt, ss_cold, ff_hot and ff_wcs_hot (extracted quad at the first three, schematic at
the crossing) moved the input capacitor, the feedback resistor, the degeneration, M1, the output
pair and the preamplifier's load one at a time and then together. Every value scales with the
same rsil, so each lever shifts all four corners by about the same amount.

.. list-table:: Row figure and change of the current gain at 5.2 GHz (dB)
   :header-rows: 1

   * - Change
     - Row at ss_cold
     - Row at ff_wcs_hot
     - Gain change at tt
     - Gain change at ss_cold
   * - Input capacitor 11u to 10u
     - -0.38
     - +0.28
     - -0.41
     - -0.37
   * - Feedback 30u to 27u (420 to 378 ohm)
     - -0.28
     - +0.28
     - -0.71
     - -0.72
   * - Output pair 62u to 50u
     - -0.28
     - +0.24
     - -1.65
     - -1.63
   * - Best joint setting for 0.2 dB at ss_cold and ff_wcs_hot (input capacitor 8.5u, 5.4 pF)
     - -0.99
     - -0.21
     - -1.02
     - -1.02

Result: with rsil throughout, 0.2 dB of margin at the crossing costs about 1 dB of 2f0 gain at
every corner, three times what pout can give.

Attempt 2: rppd feedback resistor
----------------------------------

The kit's rppd moves 8% either way over its corners and has a small temperature coefficient, so at
ff_wcs_hot a 430 ohm rppd feedback resistor sits 8% high instead of 29%. At ss_cold it is 8% high
where rsil is 3% low, and at ff_hot 8% low where rsil is 2% low (scratch DC deck of the two
resistors at the corners' sheet and temperature).

.. list-table:: Row figure (dB) and current gain at 5.2 GHz (dB)
   :header-rows: 1

   * - Buffer
     - tt
     - ss_cold
     - ff_hot
     - ff_wcs_hot
   * - Committed
     - -0.37, 7.42
     - -0.06, 4.36
     - -0.57, 8.29
     - +0.55, 11.80
   * - rppd 430 ohm
     - -0.36, 7.58
     - +0.22, 5.23
     - -0.71, 7.96
     - +0.13, 10.93
   * - rppd 430 ohm, input 9.7u, 4.9 pF degeneration
     - -0.81, 7.26
     - -0.15, 4.94
     - -1.21, 7.60
     - -0.19, 10.73

Result: the crossing and ss_cold hold with 0.15 dB, but ff_hot loses 0.69 dB of 2f0 gain,
because the rppd resistor is lowest there.

Attempt 3: rsil and rppd in series
-----------------------------------

The feedback resistor is 84 ohm of rsil in series with 380 ohm of rppd, the input capacitor
8.9u x 8.9u (0.12 pF) and the degeneration capacitor 62.5u x 62.5u (5.9 pF). The larger
degeneration capacitor gives back 2f0 gain at every corner, and the smaller input capacitor pays
for its tilt. The rsil share holds the high-pass at ss_cold and ff_hot, where rsil is lower than
rppd.

.. list-table:: Row figure and current gain at 5.2 GHz (dB), ``outbuf_gain``
   :header-rows: 1

   * - Corner (source)
     - Row, committed
     - Row, attempt 3
     - Gain, committed
     - Gain, attempt 3
   * - tt (quad extracted)
     - -0.37
     - -0.87
     - 7.42
     - 7.59
   * - ss_cold (quad extracted)
     - -0.06
     - -0.22
     - 4.36
     - 5.07
   * - ff_hot (quad extracted)
     - -0.57
     - -1.26
     - 8.29
     - 8.09
   * - ff_hot_low (schematic)
     - -0.39
     - -1.04
     - 4.77
     - 4.61
   * - ss_bcs_cold (schematic)
     - -1.53
     - -1.89
     - 1.12
     - 2.50
   * - ff_wcs_hot (schematic)
     - +0.55
     - -0.08
     - 11.80
     - 11.31
   * - ff_wcs_hot (quad extracted, scratch copy of ``runs/long.toml`` with the drawn quad)
     -
     - +0.21
     -
     - 10.71

The DC operating point is unchanged (the feedback resistor carries no current): 4.10 mA in the
output pair and O1 at 0.740 V at tt.

.. list-table:: Attempt 3 in the whole circuit, ``spur`` (mvib and quad extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - pout, worst point (dBm), committed buffer
     - -24.3
     - -28.1
   * - pout, worst point (dBm), attempt 3
     - -24.13
     - -27.35
   * - Spur rejection, worst point (dB)
     - 68.8
     - 69.6
   * - Power (mW)
     - 14.70
     - 10.54

The ``preamp_loop`` phase margin is 104.8, 110.2 and 105.4 deg at tt, ss_cold and ff_hot, and
112.0, 115.1 and 101.7 deg at ff_hot_low, ss_bcs_cold and ff_wcs_hot. ``spur`` was not run at
ff_hot, whose 2f0 current gain at 5.2 GHz fell by 0.20 dB. The fault
``tests/faults/feedback_stray_zero.patch``, applied to a copy of the project, gives a row figure
of +3.84, +4.01 and +3.50 dB at tt, ss_cold and ff_hot (``outbuf_gain``).

Decision: attempt 3 is not adopted. The specification builds the oscillator with the kit's rsil
resistors, and rppd would be the only other resistor in the IP. The buffer stays as committed
before these attempts, and the crossing is a row of ``signoff/schematic.toml``
(``chain_f0_gain_crossing``), judged on the schematic as the other crossings are, and listed in
``signoff/pending`` while it misses. On the drawn quad attempt 3 still missed by 0.21 dB, because
the extracted drains tilt DOUT further.

Design note
-----------

At ff_wcs_hot the output chain passed f0 with 0.55 dB more current gain than 2f0. Every RC product
of the buffer was built from rsil and cmim, which at wcs and 70 C are about 1.45 times typical, so
the input high-pass fell towards f0 and the preamplifier's pole towards 2f0. Values of rsil alone
could hold it only for about 1 dB of 2f0 gain at every corner. A feedback resistor made mostly of
rppd, which moves 8% at the corners against up to 29% for rsil, held it on the schematic, but it
is not used, because the oscillator is built with rsil resistors.
