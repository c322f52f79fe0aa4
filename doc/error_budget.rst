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

Measured
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Measured
     - Run
   * - Doubler tail mismatch, sigma
     - 0.75%
     - 0.34%, an f0 term near 0.005
     - ``quad_dc``, 20 samples at ss_cold
   * - Quad offset, sigma
     - 1 mV
     - 1.40 mV
     - ``quad_dc``, 20 samples at ss_cold
   * - Quad input, peak differential
     - 0.2 V
     - 0.164, 0.189, 0.195 V at the top, middle and bottom of the band (tt); 0.116 V at the top
       at ss_cold
     - whole-circuit probe of the gate nodes (scratch deck, not committed)
   * - Systematic spur, schematic
     - 45 dB or better
     - 39.3 dB (tt), 38.5 dB (ss_cold), 40.4 dB (ff_hot)
     - ``spur``
   * - Spur in every mismatch sample
     - 24 dB
     - 20.9 to 42.1 dB, 4 of 20 samples under 24 dB, every low one an f0 spur at the top of the band
     - ``spur``, 20 samples at ss_cold
   * - Core common-mode f0 against the differential f0
     - 
     - -50.9 dB (tt)
     - ``spur`` (``core_cm_f0_db``)

The random terms are larger than budgeted at the top of the band. The quad's offset is 1.40 mV
instead of 1 mV, and its input there is 0.116 V at ss_cold instead of 0.2 V, and the f0 term of an
offset grows as the input falls while 2f0 falls with its square. The systematic spur is 6 dB
worse than the 45 dB target, which leaves less room for them.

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

The block currents are averages 20 to 30 ns after EN at VTUNE = VDD/2 from a whole-circuit
transient of the committed circuits, read from the devices in each block's path (scratch deck,
not committed). VDD carries 8.43 mA and VDDO 3.55 mA. The total power is the ``power`` row of
``spur`` at tt. The doubler's tails carry twice their budget, and the gate bias
stack, sized for settling after EN, is an item the budget did not have.

The output stage's current is set by -15 dBm into 50 ohm, which needs 1.12 mA peak at 2f0, plus
3 dB of margin at 4.9 GHz and ss_cold. The followers' current is set by gm of 15 mS.
