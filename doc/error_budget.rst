Error budget
============

The budget splits the three figures that the blocks share: the spur level at the doubled output,
the tuning ratio, and the supply current. It was written before the blocks were sized, from the
architecture's budget table and the design review's findings (R1, R2, R6, R8, R10), and it is the
reference that every block's first cut is held to. The measured column is filled from the
schematic runs named in it.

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
     - follower gm 15 mS or more into 5 pF coupling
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

The output buffer must not undo the quad's ratio. If its gain at f0 exceeded its gain at 2f0, the
f0 terms above would grow by that excess (2.4 dB for a single pole at 4 GHz, which takes the random
RSS to 0.026 and the every-sample margin to 2.4 sigma). The buffer's gain from DOUT to OUT at f0 is
therefore held at or below its gain at 2f0 across the band, by an AC bench of its own.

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
   * - ``mvib``
     - 1.0 mA
   * - ``vbias``
     - 0.05 mA
   * - ``follower``
     - 3.2 mA
   * - ``doubler`` tails and bias
     - 0.65 mA
   * - ``outbuf`` (4 mA of it from VDDO through OUT)
     - 5.0 mA
   * - bias master, mirror references, enable
     - 0.35 mA
   * - **Total**
     - **10.3 mA, 12.3 mW** (the specification's limit is 15 mW)

The output stage's current is set by -15 dBm into 50 ohm, which needs 1.12 mA peak at 2f0, plus
3 dB of margin at 4.9 GHz and ss_cold. The followers' current is set by gm of 15 mS.
