Error budget
============

The budget splits the three figures that the blocks share: the spur level at the doubled output,
the tuning ratio, and the supply current. It was written before the blocks were sized, from the
architecture's budget table and the design review's findings (R1, R2, R6, R8, R10), and it is the
reference that every block's first cut is held to. The measured values come from the schematic
in one ``signoff run signoff/chirp.toml`` of the committed circuits, and from the block benches
named beside them.

Spur level
----------

The spur is the larger of the f0 and 3f0 tones over the 2f0 tone at OUT, as an amplitude ratio.
Without mismatch the circuit is symmetric, so f0 and 3f0 cancel in the quad and what is left is
systematic: wiring and wire-load asymmetry, and the supply coupling of the output stage. Mismatch
adds random terms, which add in RSS.

The locked rows ask for 30 dB (0.032) at every corner and 24 dB (0.063) in every one of 20
mismatch samples at ss_cold. Twenty samples all pass with good confidence only if three sigma of
the random terms stays below 0.063, so the random RSS must be 0.021 or less (R2). The systematic
terms add linearly to it, and the schematic must show 45 dB (0.0056) or better at every corner.

.. list-table:: Spur terms at the quad's output, relative to 2f0
   :header-rows: 1

   * - Term
     - Kind
     - Share (sigma or value)
     - Set by
   * - Multivibrator common-mode f0 and even order (M3, M4 and load mismatch)
     - random
     - 0.008
     - M3, M4 at sigma(dgm/gm) 1% or less, shared rsil source resistor (R10)
   * - Unequal loading of VL and VR by the varactor bias
     - random
     - 0.002
     - equal rsil bias resistors, varactor coupled through cmim
   * - Unequal follower gain
     - random
     - 0.005
     - follower gain 0.7 or more into 3 pF couplings
   * - Quad VT and beta mismatch (offset near 1 mV)
     - random
     - 0.012
     - small quad devices WL of 5 um2 or more, quad input 0.2 V peak (R2)
   * - Doubler tail mismatch (0.75%)
     - random
     - 0.012
     - tails L of 1 um or more inside the common-centroid quad (R1)
   * - Output buffer, core supply current coupling
     - systematic
     - 0.003
     - separate VDDO path of the output stage
   * - Wiring and wire-load asymmetry
     - systematic
     - 0.003
     - symmetric cparasitic loads, later the drawn cells
   * - **Random RSS**
     - 
     - **0.020 (-34 dB)**
     - limit 0.021
   * - **Random RSS plus systematic, 3 sigma**
     - 
     - **0.066 (-23.6 dB)**
     - the every-sample limit is 0.063, so the systematic terms must stay below 0.003 in total

Measured
~~~~~~~~

The quad's input at the top of the band at ss_cold is budgeted at 0.15 V rather than 0.2 V,
because the followers give only about 0.17 V there. The matching is re-spent for it: the quad's
offset sigma must stay at 0.75 mV or less and the tails' at 0.5% or less, so that the two quad
shares stay at 0.012 and 0.011 of 2f0.

Note that the quad's share was taken too small. The square law of the pair gives f0 over 2f0 of
four times the offset over the input amplitude, 0.020 for 0.75 mV at 0.15 V, and the extracted
quad gives 0.038 to 0.064 per millivolt at the 110 mV that ``doubler_only`` puts on the gates
(``runs/doubler_mc_attempts.rst``). The row ``doubler_spur_mc`` keeps the bound of 26 dB that
this budget set, and misses it in one sample of 20.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Measured
     - Run
   * - Doubler tail mismatch, sigma
     - 0.5%
     - 0.32% (``signoff/schematic.toml``)
     - ``quad_dc``, 20 samples at ss_cold (row ``tail_mismatch``)
   * - Quad offset, sigma
     - 0.75 mV
     - 0.70 mV (``signoff/schematic.toml``)
     - ``quad_dc``, 20 samples at ss_cold (row ``quad_offset``)
   * - Quad input at the top of the band, peak differential
     - 0.15 V at ss_cold
     - 161 mV on the extracted cells, 141 mV on the schematic
     - ``amplitude`` (row ``quad_input``)
   * - Systematic spur
     - 45 dB or better
     - 68.2, 69.2 and 68.2 dB (tt, ss_cold, ff_hot)
     - ``spur`` without mismatch (row ``spur_systematic``)
   * - Spur in every mismatch sample
     - 24 dB
     - 28.1 to 50.1 dB
     - ``spur``, 20 samples at ss_cold (row ``spur_mc``)
   * - Doubler alone in every mismatch sample, 150 mV of drive
     - 26 dB (3 sigma of the quad and tail shares)
     - 19.2 to 51.9 dB, one sample under 26 dB
     - ``doubler_only``, 20 samples at ss_cold (row ``doubler_spur_mc``)

Amplitude chain
~~~~~~~~~~~~~~~

The chain is budgeted at the top of the band, where the quad's input and the buffer's gain are
lowest. The table gives the peak amplitudes along it from the committed ``amplitude`` bench on
the schematic (commit bd9144c, ``runs/chain_attempts.rst``), f0 at the core, followers and quad,
2f0 from DOUT on.

.. list-table:: Peak amplitudes at VTUNE = 0 (mV), schematic
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - D1 - D2 (f0)
     - 360
     - 260
     - 331
   * - S1 - S2 (f0)
     - 225
     - 165
     - 209
   * - GA - GB (f0)
     - 191
     - 141
     - 174
   * - DOUT (2f0)
     - 19.4
     - 15.0
     - 13.7
   * - G, the preamplifier's gate (2f0)
     - 13.5
     - 10.7
     - 9.1
   * - O1, the output gate (2f0)
     - 16.0
     - 11.3
     - 10.2
   * - Load (2f0)
     - 18.8
     - 10.6
     - 14.4

-15 dBm needs 56 mV peak, 1.12 mA of 2f0 current in the load. The current-gain budget at
5.2 GHz, from the node impedances that ``outbuf_gain`` prints, is in ``runs/chain_attempts.rst``:
the quad delivers 156 uA (tt) and 124 uA (ss_cold) of 2f0 current, the chain adds 7.8 and 4.7 dB,
and -15 dBm would need 17.1 and 19.1 dB. DOUT's 140 fF against its 225 ohm load and the output
gate's 250 fF through 106 ohm set the gain. Keeping the chain's f0 gain at or below its 2f0 gain
(row ``chain_f0_gain``) costs about 4 dB there. Within 15 mW and without an inductor, -15 dBm is
out of reach: it would take a tuned load at 2f0 or 5 to 8 mA more in the output stage.

The output buffer must not undo the quad's ratio. If its gain at f0 exceeded its gain at 2f0, the
f0 terms above would grow by that excess (2.4 dB for a single pole at 4 GHz, which takes the random
RSS to 0.026 and the every-sample margin to 2.4 sigma). The buffer's gain from DOUT to OUT at f0 is
therefore held at or below its gain at 2f0 across the band, by an AC bench of its own
(``outbuf_gain``: -0.92 dB at tt, -0.55 dB at ss_cold). A buffer that left it at +4.85 dB took the
worst of 20 mismatch samples with the same seeds from 16.7 to 11.3 dB (``runs/outbuf_attempts.rst``).

Tuning ratio
------------

The multivibrator's frequency follows equation (1) of "Ultra-Wideband, Low-Power, Inductorless,
3.1-4.8 GHz, CMOS VCO" (Sect. 2.1), f0 = 1/(2 pi sqrt(L C_total)) with a virtual inductance
L = 2R (C_gs + 4 C_gd)/g_m and C_total = C + C_gs/2 + 2 C_gd. Only the floating varactor's share
of C moves with VTUNE, so the frequency ratio is the square root of the total capacitance ratio.

.. list-table:: Capacitance shares across VL and VR
   :header-rows: 1

   * - Share
     - Budget
   * - Varactor, two devices in series through their cmim couplings, ratio over VCTL
     - 2.6 or more on its own
   * - Fixed capacitance (M1 to M4, follower input, cmim plates, wiring) at the varactor minimum
     - 20% of the total or less
   * - Total capacitance ratio
     - 2.5 or more (frequency ratio 1.58)

Measured: the varactor's own ratio is 2.87 at tt and 2.79 at ss_cold (``varactor_cv``), and the
output's frequency ratio is 1.677 at tt (a capacitance ratio of 2.81) and 1.619 at ss_cold
(``tune``). The schematic spans 3.28 to 5.51 GHz at tt, and 3.18 to 5.32 GHz with 10 fF on D1,
D2, VL and VR (``runs/r6_parasitic.rst``).

The schematic target is 3.3 GHz or lower and 5.2 GHz or higher at OUT at tt. The layout is
expected to lower the top of the band by 11% or more (R6), so a schematic that just reaches
5.0 GHz would end at 4.45 GHz after extraction. At 5.2 GHz the drawn core keeps 4.6 GHz against
the specification's 4.5 GHz. The locked tuning-ratio row of 1.18 at every corner then has a wide
margin, and the margin is spent on extraction and on the corners' shift of VTN.

Current
-------

.. list-table:: Supply current at tt (1.2 V, 27 C)
   :header-rows: 1

   * - Block
     - Budget
     - Measured
   * - ``mvib``
     - 1.0 mA
     - 1.48 mA
   * - ``vbias``
     - 0.05 mA
     - 0.045 mA (its pull-up, at VTUNE = VDD/2)
   * - ``follower``
     - 3.2 mA
     - 2.96 mA
   * - ``doubler`` tails and bias
     - 0.65 mA
     - 1.97 mA (quad 1.30 mA, gate bias stack 0.67 mA)
   * - ``outbuf`` (from VDDO through OUT)
     - 5.0 mA (4 mA)
     - 5.54 mA (3.56 mA; preamplifier and its bias 1.98 mA)
   * - bias master, mirror references, enable
     - 0.35 mA
     - 0.05 mA (IBIAS)
   * - **Total**
     - **10.3 mA, 12.3 mW** (the specification's limit is 15 mW)
     - **12.0 mA, 14.42 mW**

The measured column is from the first cut. The chain's resizing since then moved the block
currents: at tt the ``operating`` bench (schematic, commit 977ac36) reads 1.47 mA through the
core's header, 0.77 mA in each quad tail, 2.07 mA in the preamplifier and 4.09 mA in the output
device from VDDO, and the ``power`` row reads 14.70 mW on the extracted cells, 0.30 mW under the
limit. The first cut's block currents were averages 20 to 30 ns after EN at VTUNE = VDD/2 from a whole-circuit
transient of the committed circuits, read from the devices in each block's path (scratch deck,
not committed). VDD carries 8.43 mA and VDDO 3.55 mA. The total power is the ``power`` row of
``spur`` at tt. The doubler's tails carry twice their budget, and the gate bias
stack, sized for settling after EN, is an item the budget did not have.

The output stage's current is set by -15 dBm into 50 ohm, which needs 1.12 mA peak at 2f0, plus
3 dB of margin at 4.9 GHz and ss_cold. The followers' current is set by gm of 15 mS.
