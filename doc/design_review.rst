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
     - Rows ``varactor_ratio`` and ``varactor_step`` (``varactor_cv`` bench at every corner).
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
     - gm1 R of 1.3 or more at tt.
     - The crossings run outside CI (``runs/crossings.rst``). At ss devices with bcs passives the
       core does not start at the top of the band, which is listed in ``signoff/pending``.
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
     - CPU time per bench measured and written in the README, benches cut by count.
     - The README's table of CPU time per bench at tt and of the whole ``signoff run``.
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
