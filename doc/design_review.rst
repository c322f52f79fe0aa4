Design review
=============

The architecture was reviewed before any block was sized, by working concrete cases through it:
headroom, range, stability and start-up at the worst corner with real loads, and the CPU time of
the longest run. A second reading of the plan added cases C1 to C3. Each finding below names the
failing case, its severity, the fix, and the test or run that covers it in this project. Figures
are from the schematic runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The doubler's two tail currents were missing from the spur budget. A 1% tail mismatch alone
       gives an f0 term of 0.016 of 2f0, and minimum-size tails (sigma 2 to 7%) fail ``spur_mc``.
     - serious
     - The tails are EN-driven switches over 560 ohm of rsil (2u/160u each, 320 um2) inside the
       quad, so the rsil sets and matches the current. Their own line in the error budget.
     - Row ``tail_mismatch`` (``quad_dc`` bench, sigma over 20 samples at ss_cold) and the locked
       row ``spur_mc``.
   * - R2
     - The spur budget was a 1-sigma RSS of 0.033 held against the every-sample limit of 0.063.
       Twenty samples all passing need sigma of 0.021 or less.
     - serious
     - Random RSS of 0.021 or less. The quad input is budgeted at 0.15 V at the top of the band
       at ss_cold (E1), with the quad's offset sigma at 0.75 mV or less and the tails' at 0.5%
       or less.
     - Locked row ``spur_mc`` (20 samples at ss_cold). The 200-sample sweep is ``make mismatch``,
       not run on the extracted cells (listed in ``signoff/pending``).
   * - R3
     - EN pulled NB to VSS, and 50 uA into the mirrors' gates and the coupling RCs takes 11 to
       60 ns, so ``startup`` fails 20 ns.
     - serious
     - NB is never switched. EN drives series devices only, and slow nodes are held while EN is
       low.
     - Rows ``bias_settling`` and ``quad_gate_settling`` (``enable`` bench), locked rows
       ``startup`` and ``startup_mc``.
   * - R4
     - With the IBIAS path opened by EN, the bench's 50 uA drives its 1 Mohm to about 50 V.
     - serious
     - The bias master stays connected whatever EN does.
     - Rows ``ibias_pin_disabled`` and ``restart`` (``enable`` bench, EN 1-0-1).
   * - R5
     - A follower plus a common-source stage in the preamplifier needs about 1.23 V of gate DC
       against DOUT at 0.87 V at ss_cold.
     - serious
     - DOUT is AC-coupled (130 fF) into the cascode stage, whose gate DC comes through its
       0.98 kohm feedback resistor. No followers in the buffer.
     - Locked row ``preamp_stability`` (``preamp_loop``, margin at every unity-gain crossing):
       one crossing, 131.9 deg at 1.05 GHz at tt and at least 131.9 deg at every corner.
   * - R6
     - Fixed capacitance gives a tuning ratio of 1.40 to 1.46, and the layout lowers the top of
       the band by 11% or more.
     - serious
     - Schematic target 3.3 to 5.2 GHz, follower load counted in the fixed capacitance.
     - Rows ``band_low_schematic`` and ``band_high_schematic``, and a ``tune`` run at tt with
       10 fF added on D1, D2, VL and VR (``runs/r6_parasitic.rst``): the band moved from 3.28 to
       5.51 GHz down to 3.18 to 5.32 GHz.
   * - R7
     - With its sources and drains on VL and VR, the varactor turns on near VCTL = 1 V, at the top
       of the reachable VTUNE.
     - serious
     - Varactor of 260u/0.5u, sources and drains coupled through cmim. They are biased through
       0.5 kohm from VL and VR, not from a VSS-referenced node, because that node's step at
       enable made the frequency drift (C1). ``vbias`` instead sets VCTL = 0.9 VTUNE + 0.1 VDD,
       which puts the C-V step at VCTL = 0.68 V (tt), inside the range.
     - Rows ``varactor_ratio`` and ``varactor_step`` (``varactor_cv`` bench at every corner), and
       ``varactor_ratio_schematic`` (``signoff/schematic.toml``), which stands in while the
       extraction's default junctions hold ``varactor_ratio`` under 2.6
       (``runs/varactor_junctions.rst``).
   * - R8
     - Equation (30) of the reference overstates the doubler's conversion gain by about 4.7 dB at
       K = 11.25, so ``pout`` fails when sized by it.
     - serious
     - Sizing from the exact tanh law, DOUT AC-coupled. The 3 dB of margin was not reached:
       ``pout`` misses at every corner (-19.5 to -25.0 dBm at tt across the tuning range) and is
       listed in ``signoff/pending`` (``runs/outbuf_attempts.rst``).
     - Row ``doubler_spur`` (``doubler_only`` bench at 20, 100 and 200 mV) and locked row ``pout``.
   * - R9
     - Start-up rests on gm1 R > 1, and slow devices with low-resistance rsil keep only 0.79 to 0.84
       of its tt value.
     - moderate
     - gm1 R of 1.3 or more at tt. Loads of 291 ohm and 40u followers for bcs rsil at -20 C.
     - ``signoff/crossings.toml`` rows (extracted, bcs passives at -20 C) and row
       ``core_oscillates`` (``runs/bcs_cold_start.rst``).
   * - R10
     - Without a shared tail, M3 and M4 mismatch leaves a common-mode f0 on D1 and D2.
     - moderate
     - M3 and M4 matched to sigma(dgm/gm) of 1%, a shared rsil source resistor.
     - ``spur`` prints ``core_cm_f0_db``, the f0 level of v(D1)+v(D2) against the differential f0:
       -50.9 dB at tt without mismatch.
   * - R11
     - The varactor's bias followed VL, which follows VDD, so pushing was about Kvco.
     - moderate
     - The varactor's sources and drains follow VL and VR, which follow VDD, because a
       VSS-referenced bias drifted after enable (C1). An always-on VSS-referenced return was
       tried again for F9 and not adopted (``runs/f9_varactor_return.rst``).
     - Stretch row ``pushing`` at every corner.
   * - R12
     - CI holds about 180 whole-circuit transients, three times the first count.
     - moderate
     - CPU time per bench measured and written in the README, benches cut by count: no maximum
       time step, the spectrum window from 12 to 28 ns, five ``tune`` points and two
       ``doubler_only`` levels (``runs/bench_time.rst``), and the three short configurations run
       beside the long one.
     - The README's table of wall time per bench, generated from the results' run, and the time
       that ``.ci/run`` prints at its end.
   * - C1
     - Holding a gate's bias does not hold its coupling capacitor. At EN, VL and VR rise by about
       0.3 V and kick the varactor's and M3, M4's coupled nodes, which settle with about 9 ns, so
       short transients measure a drifting frequency.
     - serious
     - The varactor's sources and drains follow VL and VR through 0.5 kohm across 3.8 pF, the
       1/100 replica holds VL and VR at their running mean while disabled, the quad's couplings are 0.36 pF
       with the gate bias preset to VDD and sunk at enable, the followers' bias is filtered, and
       keep-alive legs hold S1 and S2 while disabled. Plates stepped from the hold level to VSS
       at enable take back the charge that M3 and M4 release onto their gates, so NB does not
       move the core's common mode, and the gate bias stack runs at 670 uA through a wider EN
       switch.
     - Rows ``frequency_settling`` (0.12% at worst, ff_hot) and ``quad_gate_settling`` (1.9 ns at
       every corner), both from the ``enable`` bench. At ss_cold they first read 0.60% and 2.9 ns
       (``runs/mvib_settling_attempts.rst``, ``runs/doubler_settling_attempts.rst``).
   * - C2
     - A schematic that just reaches 5.0 GHz ends at 4.45 GHz after the expected layout loss.
     - serious
     - Schematic target raised to 5.2 GHz, required before ``mvib`` is drawn.
     - Row ``band_high_schematic`` (5.51 GHz at tt).
   * - C3
     - A buffer with more gain at f0 than at 2f0 amplifies the quad's residual f0 spur.
     - serious
     - A high-pass at the buffer's input (130 fF into the feedback-held gate) and a degeneration
       zero in the preamplifier keep the gain from the quad's drains at f0 below the gain at 2f0:
       -0.55 dB at worst (ss_cold). A buffer without them passed f0 with 4.85 dB more gain, and
       twenty mismatch samples at ss_cold fell to 11.3 dB of spur rejection (16.7 dB with them,
       20.9 dB after the settling fixes of C1).
     - Row ``preamp_f0_gain`` (``outbuf_gain`` AC bench, every corner).

Review of the first transistor cut
----------------------------------

The first cut was read again as a whole: netlists, operating points at tt and ss_cold, node
amplitudes along the chain, the benches and the measurement code. Its findings are F1 to F13. A
reading of the revised plan added E1 to E5. Unless a row says otherwise, its figures are from
the ``signoff run signoff/chirp.toml`` named in the README, with ``mvib`` and ``quad`` simulated
from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The seed source held one draw for the whole run, so a constant 4 uA across VL and VR made
       the 39 dB nominal spur and one offset in every mismatch sample, and the start-up rows
       measured a kick.
     - serious
     - Draws of 10 ps with a sigma of 3.98 uA, from the core's density in ``seed_noise``
       (17.8 pA/rtHz at tt). The source is gated on at the EN edge and left running. A delayed
       trrandom stays at zero in ngspice 45, so the delay is a 100 ps ramp in a behavioural
       source of the bench (``benches/seed.inc``).
     - Rows ``seed_rms``, ``seed_mean`` and ``seed_before_enable`` at every corner (rms 0.997 of sigma, mean 0.017 of sigma, 0 uA before EN, at every corner).
       ``spur`` prints the source's rms at each point. Row ``spur_systematic``, at least 45 dB
       without mismatch: 68.2, 69.2 and 68.2 dB at tt, ss_cold and ff_hot. ``startup`` and ``startup_mc`` rerun: 2.5, 4.0 and 2.8 ns, and 2.6 to 4.0 ns over 20 samples.
   * - F2
     - The buffer lost signal from DOUT to the load while drawing 5.5 mA, and ``pout`` was
       -30.6 dBm at ss_cold.
     - serious
     - The chain was budgeted by current gain from simulated node impedances, and three
       attempts were made with distinct levers (``runs/chain_attempts.rst``). The best legal
       buffer keeps the direct-coupled output gate with 15 ohm of degeneration and a 62u
       output pair. -15 dBm is out of reach within 15 mW while the chain's f0 row holds.
     - Locked row ``pout`` (-24.3, -28.1 and -26.0 dBm), listed in ``signoff/pending`` with its attempts.
       ``outbuf_gain`` prints the current gain at 3.4, 4.5 and 5.5 GHz.
   * - F3
     - The 0.36 pF couplings kept 0.64 of the followers' swing, and the quad's input was 115 mV
       at the top of the band at ss_cold.
     - serious
     - 3 pF couplings into 600 ohm of gate bias, held at enable from replicas (E4).
     - Row ``quad_input`` (``amplitude`` bench, ss_cold): 161 mV at ss_cold on the extracted cells, 141 mV on the schematic (``runs/chain_attempts.rst``).
   * - F4
     - ``quad_gate_settling`` read 1.9 ns only because it averaged over fixed 1 ns windows.
     - serious
     - A sliding one-period average, its last crossing of 1% interpolated between 5 ps points.
       The measure was proved on a synthetic node that settles with 1 ns: it read 3.074 ns
       against 3.074 ns computed.
     - Row ``quad_gate_settling``: 1.09, 1.09 and 1.04 ns on the extracted cells, after a gate
       clamp at enable and one hold replica (``runs/gate_settling_attempts.rst``,
       ``runs/disabled_current.rst``).
   * - F5
     - ``doubler_spur`` could not fail: ideal sines drove a quad without mismatch.
     - serious
     - ``doubler_only`` drives the doubler through 60 ohm into the output buffer with its
       bias-tee and load. ``doubler_spur`` is kept, and on the extracted quad it judges the
       wiring's symmetry (``signoff/quad.toml``). A new row holds every mismatch sample at
       150 mV of drive to 26 dB, three sigma of the error budget's quad and tail shares
       (RSS 0.016).
     - Rows ``doubler_spur`` (on the extracted quad) and ``doubler_spur_mc``. With the draws of
       commit a2f822f every sample holds 26.96 dB or more. With the earlier device order one
       sample of 20 held a 3.8 sigma quad offset and read 19.2 dB, and three quad levers gained
       at most 0.6 dB (``runs/doubler_mc_attempts.rst``), so three sigma stays near 21.5 dB.
   * - F6
     - ``bias_settling`` read 0 ns by construction, and a failed measure passed as 0.
     - moderate
     - NB's largest deviation after EN, in percent, with every measure preset and checked.
     - Row ``bias_settling``: 0.43, 0.65 and 0.43%.
   * - F7
     - ``preamp_loop`` left the doubler's EN floating, so the quad ran at a fifth of its tail.
     - moderate
     - EN is driven.
     - Row ``preamp_stability``: 115.1, 119.1 and 115.2 deg, one crossing each.
   * - F8
     - Current sources at ss_cold in triode or at the edge.
     - moderate
     - Table of VDS beyond VDSAT at ss_cold from a transient (``operating`` bench) in the
       design notes. The core's M3 and M4, the follower legs and the gate bias replica's
       source stay under 50 mV, each with its reason there.
     - ``signoff sim signoff/chirp.toml operating --corner ss_cold --schematic``.
   * - F9
     - Pushing was 8 GHz/V, because the varactor's bias followed VDD.
     - moderate
     - One attempt with the varactor returned to an always-on, VSS-referenced node
       (``runs/f9_varactor_return.rst``): 470 MHz/V, still above the stretch row, and the
       start-up at the top of the band at ss_cold rose to 20.8 ns. Not adopted.
     - Stretch row ``pushing``: 5.87 to 6.03 GHz/V.
   * - F10
     - ``varactor_cv`` measured the whole disabled node with VCTL equal to VTUNE, and
       ``mvib_osc`` loaded the core with the old doubler input.
     - minor
     - ``varactor_cv`` enables ``vbias`` and holds VL and VR at their running mean, so VCTL and
       the plates sit where they run. ``mvib_osc`` loads the followers with the doubler and
       buffer as built.
     - Rows ``varactor_ratio`` (2.35, 2.30 and 2.40 on the extracted node, listed in
       ``signoff/pending`` with a ``tool:`` reason; 2.69, 2.65 and 2.72 with the extraction's
       junctions counted once), ``varactor_ratio_schematic`` (2.79 to 2.94 on the schematic with
       its estimated wire loads) and ``varactor_step`` (0.68, 0.59 and 0.78 V).
   * - F11
     - The README's CPU table was not reproducible.
     - minor
     - The table is generated by ``doc/datasheet.py`` from the file times of every run of one
       ``signoff run``, with the conditions stated beside it.
     - The README's table of wall time per bench.
   * - F12
     - The spectrum tests held no off-grid tone, NaN or backwards time, and a rectangular
       window passed them.
     - minor
     - Cases for an f0 spur at -45 dB beside the bias-tee's 251 MHz ring and at a frequency
       whose cycles do not fill the record, a NaN sample and two swapped time points. With a
       rectangular window the ring case reads 46.5 dB and fails its 0.3 dB bound.
     - pytest (``tests/test_spectrum.py``).
   * - F13
     - The 200-sample sweep and the 45 dB systematic target were neither run nor listed.
     - minor
     - The systematic target is a row. Every unrun or unmet item is in ``signoff/pending``.
     - ``signoff/pending``; row ``spur_systematic``. ``make sweep`` ran once
       (``runs/sweep.rst``); ``make mismatch`` needs about 40 CPU-hours on the extracted cells
       and was not run, which ``signoff/pending`` says.
   * - E1
     - The followers give 177 mV at the top of the band at ss_cold, so no coupling reaches
       0.2 V, and the random spur terms grow past the every-sample budget.
     - serious
     - Quad input budgeted at 0.15 V, the quad at K = 4 and 0.5 um (179.2u and 44.8u) for an
       offset sigma of 0.70 mV, tails of 490 ohm with 80u switches.
     - Rows ``quad_input`` (161 mV at ss_cold on the extracted cells, 141 mV on the schematic (``runs/chain_attempts.rst``)), ``quad_offset`` (0.70 mV, ``signoff/schematic.toml``), ``tail_mismatch``
       (0.32%, ``signoff/schematic.toml``), locked row ``spur_mc`` (28.1 to 50.1 dB).
   * - E2
     - While the feedback resistor sets the preamplifier's gate, little voltage is left across
       its load, and its gain falls short.
     - serious
     - The buffer is budgeted stage by stage by current gain (``runs/chain_attempts.rst``).
       The output gate's capacitance, not the preamplifier's load, sets the gain at 5 GHz.
     - ``outbuf_gain``, ``preamp_stability``, ``pout``.
   * - E3
     - DOUT favours f0 by 4.5 to 5 dB, so a buffer that only keeps its own f0 gain under its 2f0
       gain still lifts the spur.
     - serious
     - A 225 ohm doubler load, a 0.19 pF input coupling and 420 ohm of feedback keep the gain
       from the quad's output current to the load at f0 at or below its gain at 2f0.
     - Row ``chain_f0_gain`` (``outbuf_gain``, AC current into DOUT with the doubler at rest):
       -0.37, -0.06 and -0.57 dB. Row ``chain_f0_gain_crossing`` (``signoff/schematic.toml``):
       +0.58 dB at ff_wcs_hot, listed with three attempts (``runs/crossing_chain_attempts.rst``).
   * - E4
     - Larger couplings take new charge at enable from the followers' step and from O1's step.
     - moderate
     - The follower legs are switched under a replica hold, and the quad's gate bias comes from
       an always-on replica stack behind 40 pF. ``enable`` prints the settling of the
       followers' common mode and of O1, which lies inside the start-up budget.
     - Row ``quad_gate_settling`` (1.09, 1.09 and 1.04 ns on the extracted cells); ``enable`` prints ``scm_settle_ns`` and
       ``o1_settle_ns`` (O1 1.64, 2.36 and 1.24 ns, the followers' common mode 2.60, 4.09 and 2.09 ns); rows ``startup`` and ``startup_mc``.
   * - E5
     - A seed source running while EN is low charges the disabled core and shortens the
       measured start-up.
     - moderate
     - The source is gated on at the EN edge.
     - Row ``seed_before_enable`` (0 uA before EN); ``startup`` and ``startup_mc``.
