Doubler spur in every mismatch sample
=====================================

Question: why does sample 12 of ``doubler_only`` miss the row ``doubler_spur_mc`` (26 dB at
150 mV of drive, ss_cold, 20 samples, quad extracted), and which lever on the quad brings every
sample over 26 dB?

Runs, all at ss_cold on commit bb9d9e9 unless a line says otherwise:

- ``signoff sim signoff/chirp.toml doubler_only --corner ss_cold --samples 20 -j 2 --out build/h/dmc``
  (quad extracted)
- ``signoff sim signoff/chirp.toml doubler_only --corner ss_cold --schematic --samples 0 -j 1 --out build/h/dsch``
- ``signoff sim signoff/schematic.toml quad_dc --corner ss_cold --samples 20 -j 2 --out build/h/qdc``
- ``runs/doubler_mc_probe.py``, which reruns one sample of such a folder with its seed and reads
  the tail currents, the quad's offset (the same balance as ``quad_dc``), the drawn threshold
  shifts and the harmonics at DOUT, GA - GB and T1, T2. Its ``--offset`` puts a DC step in series
  with GA's bias resistor, ``--quad`` swaps the quad's subcircuit and ``--change`` edits a line of
  the deck, so the figures below can be made again from the two folders above.

What sets sample 12
-------------------

The miss is f0. In every sample 3f0 is 27 dB or more below f0. Sample 12 reads 19.2 dB at
150 mV, 22.2 dB at 200 mV, and the other 19 samples 26.2 to 51.9 dB.

Note that the bench's 150 mV is the drive behind 60 ohm. The quad's gates see 110 mV peak
differential (``quad_in_mv_150``), the 200 mV drive gives 147 mV there.

The probe of every sample on the extracted quad (``--amp 0``) gives the quad's offset and the tail
mismatch. The spur follows the offset: f0 over 2f0 is 0.038 to 0.064 per millivolt of offset in
the eight samples whose offset exceeds 0.5 mV, and 0.041 in sample 12. The tail mismatch is small
(sigma 0.16% on the extraction) and adds about 0.019 of f0 per percent (sample 18: 0.32% with no
offset gives 44.3 dB).

.. list-table:: Extracted quad, ss_cold
   :header-rows: 1

   * - Sample
     - Offset (mV)
     - Tail mismatch (%)
     - ``spur_db_150`` (dB)
   * - 12
     - -2.66
     - 0.39
     - 19.2
   * - 1
     - -1.04
     - -0.15
     - 26.2
   * - 20
     - 0.84
     - 0.00
     - 28.5
   * - 11
     - 0.73
     - -0.01
     - 30.4
   * - Sigma of 20 samples
     - 0.735 (0.470 without sample 12)
     - 0.157
     -

Sample 12's offset comes from the small device of pair 1 (M2). Its eight fingers drew a mean
threshold shift of +2.47 mV, three sigma of an 8-finger device (2.33 mV per finger / sqrt(8)).
M3 drew +1.17 mV, M4 -1.18 mV and M1 -0.34 mV, which add to -2.58 mV of quad offset against the
-2.66 mV measured. That is 3.8 sigma of the schematic's 0.70 mV, a draw and not a fault of the
drawn cell.

The spur per unit offset matches the square law of the pairs. A quadratic pair law gives f0 over
2f0 of 4 times the offset over the gate amplitude, and the probe with a 1 mV step on the
schematic reads 0.0395 per mV at 112 mV on the gates (c = 4.4), and 0.0150 per mV at 227 mV
(c = 3.4, 300 mV of drive). With ideal tail current sources in place of the switches and rsil it
reads 0.0388 per mV, so the tails' low impedance adds nothing here.

With 0.70 mV of offset sigma (``quad_dc``) and the tails, the random f0 is 0.028 of 2f0 per
sigma and three sigma is 0.084 (21.5 dB). The row needs three sigma at 0.050 (26 dB), so the
offset sigma would have to be 0.42 mV at this drive, or the gates would need about 200 mV for
sample 12's draw.

Attempts
--------

Each attempt was judged on the schematic by the probe's 1 mV step (``--quad FILE --offset 1m``
on ``build/h/dsch``) and by ``quad_dc`` over 20 samples with the candidate in ``circuits/quad.sp``.
None was drawn, since none comes near the row, and ``circuits/quad.sp`` was put back each time.

.. list-table:: Schematic, ss_cold, 150 mV of drive
   :header-rows: 1

   * - Quad
     - Gate amplitude (mV)
     - 2f0 at DOUT (mV)
     - f0/2f0 per mV of offset
     - Offset sigma (mV)
     - Three sigma with the tails (dB)
   * - Committed (179.2u and 44.8u at 0.5u, 0.79 mA tails)
     - 112.0
     - 10.58
     - 0.0395
     - 0.704
     - 21.5
   * - 1: all devices and the tails' rsil 1.5 times as wide (1.18 mA tails)
     - 100.6
     - 12.35
     - 0.0453
     - 0.574
     - 22.1
   * - 2: tails at about half current (rsil 2u/280u, 0.44 mA)
     - 115.0
     - 9.20
     - 0.0371
     - 0.702
     - 22.1
   * - 3: small devices 56u/1u, large 112u/0.5u (equal areas, K = 4)
     - 101.3
     - 4.63
     - 0.0466
     - 0.621
     - 21.2

Attempt 1 (quad area): the offset falls as the square root of the area, but the larger input
capacitance takes 10% of the gate amplitude, so three sigma falls by 0.6 dB for 0.8 mA more
supply current. In the whole chain the loss is larger, because the quad also loads the followers
and the core. ``amplitude`` on the
schematic at ss_cold (``signoff sim signoff/chirp.toml amplitude --corner ss_cold --schematic
--samples 0 -j 1``, the candidate in a scratch copy of the tree) reads 86.6 mV at the quad's
input at the top of the band against 107.6 mV for the committed quad, and 185 mV on the core
against 201 mV. On the extraction (161 mV) the same 20% would leave about 130 mV under the
row's 150 mV. The extracted chain was not run. Not adopted.

Attempt 2 (pairs' overdrive): half the tail current moves the pairs towards switching and lowers
their input capacitance, 0.6 dB in all, for 1.2 dB less 2f0. The pairs still follow the square
law at 112 mV. Not adopted.

Attempt 3 (device length): long small devices with the large ones shortened to keep the area
balances the two devices' share of the offset, but the small device's gate capacitance is not
bootstrapped by the tail node as the large device's is. The gates lose 10% and the 2f0 halves.
Not adopted.

The input amplitude's use, in ``circuits/doubler.sp`` (not committed), was probed on sample 12 of
the extracted quad with the same draw (``--change``):

.. list-table:: Extracted quad, sample 12, ss_cold, 150 mV of drive
   :header-rows: 1

   * - Doubler input
     - Gate amplitude (mV)
     - ``spur_f0_db`` (dB)
   * - Committed (3 pF couplings, 600 ohm bias resistors)
     - 110.1
     - 19.2
   * - Bias resistors 1.2 kohm (rsil 1u/168u)
     - 113.3
     - 19.8
   * - Couplings 4.5 pF (cap_cmim 54.8u x 54.8u)
     - 114.6
     - 19.8

Neither is worth its cost (a slower common mode at enable, or more load on the followers), so no
patch is proposed.

Tail area was not tried. The tails add 0.003 of f0 at one sigma against 0.028 from the offset.

Decision
--------

No circuit change is committed. Sample 12 is a 3.8-sigma offset draw, and the quad's share is
about twice the budget's. The budget gives the quad 0.012 of 2f0 for 0.75 mV at 150 mV on the gates,
while the square law gives 0.020 there, and the bench applies 110 mV to the gates, where the
extracted quad reads 0.041 per mV. Quad sizing moves three sigma by 0.6 dB at most before
``quad_input`` fails, since the offset times the square root of the input capacitance is fixed.
The row can be met by a larger gate amplitude (0.0150 per mV at 227 mV, so 0.70 mV of sigma
would give 0.032 at three sigma, about 30 dB) or by a looser bound that follows the square law.
Both lie outside the quad.

Design note
-----------

Doubler spur from the quad's offset. Sample 12 of ``doubler_spur_mc`` read 19.2 dB against 26 dB
at ss_cold. The cause is the quad's offset (-2.66 mV, mostly a three-sigma draw of M2's eight fingers).
The pairs work in their square-law range at 110 mV on the gates, where f0 over 2f0 is about 4.4
times the offset over the gate amplitude (0.041 per mV). The error budget's quad share (0.012 of
2f0 for 0.75 mV) is 40% of what the bench gives for that offset (0.031). Neither the quad's area, its length split nor its tail current
moves three sigma by more than 0.6 dB before the gate amplitude drops. A fix needs a larger gate
amplitude or a spur bound that follows the square law (``runs/doubler_mc_attempts.rst``).

Later draws
-----------

The followers' replica of the core was removed on commit 22cb718 (``runs/disabled_current.rst``),
which changed the device order, so the 20 fixed seeds now draw other mismatch samples. In the CI
run of commit a2f822f (``signoff run signoff/chirp.toml``, quad extracted) every sample holds
26.96 dB or more (sample 20 the lowest), and ``doubler_spur_mc`` is met. The quad and its drive
are as before, so the analysis above still holds: three sigma of the spur is about 21.5 dB at
this drive, and a draw like the former sample 12 would miss 26 dB again.
