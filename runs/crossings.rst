Crossings of the ranges
=======================

Question: does each block still work, and hold its rows, at the crossings that the
specification's ranges allow beyond the three corners? The crossings are slow and cold (ss,
1.08 V, -20 C, wcs passives, the ss_cold corner), fast and hot at the low supply (ff, 1.08 V,
70 C, bcs passives), and passives against transistors (ss devices with bcs resistors and
capacitors at 1.08 V and -20 C, ff devices with wcs at 1.32 V and 70 C). The corners are in
``runs/long.toml``, and ``make crossings`` runs every block's shortest bench at each of them
on the schematic (``signoff sim runs/long.toml BENCH --corner CORNER --samples 0``). The core
and varactor benches ran on commit bc35cef, the others on commit b7c411a.

.. list-table::
   :header-rows: 1

   * - Block, bench, figure
     - ss_cold
     - ff_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
   * - vbias, ``varactor_cv``, capacitance ratio (at least 2.6)
     - 2.80
     - 2.88
     - 2.78
     - 2.97
   * - vbias, ``varactor_cv``, VCTL at mid capacitance (0.15 to 0.95 V)
     - 0.59
     - 0.56
     - 0.60
     - 0.76
   * - mvib, ``mvib_osc``, core frequency at VTUNE = 0 (GHz)
     - 2.640
     - 2.854
     - no oscillation
     - 2.232
   * - mvib, ``mvib_osc``, start-up at VTUNE = 0 (ns)
     - 4.3
     - 4.9
     - none (3.6 mV at 48 ns)
     - 2.0
   * - follower, ``follower_gate``, gain at 210 mV
     - 0.666
     - 0.677
     - 0.659
     - 0.709
   * - doubler, ``doubler_only``, spur at 200 mV, no mismatch (at least 45 dB)
     - 64.6
     - 71.4
     - 85.1
     - 55.9
   * - outbuf, ``outbuf_gain``, chain f0 over 2f0 (at most 0 dB)
     - -0.25
     - -0.39
     - -1.53
     - +0.55
   * - outbuf, ``preamp_loop``, phase margin (at least 45 deg)
     - 119.5
     - 120.1
     - 121.6
     - 114.5

Two cases fail. At ss_bcs_cold the core does not oscillate at the top of the band. The
low-resistance rsil lowers gm1 R while the low-capacitance cmim raises the core's frequency. On a
copy of the core at this crossing (``mvib_osc``), 11% more load resistance, 20% wider upper
devices or 49% larger cross capacitors each failed alone. Resistance and width together started
the core in 7.3 ns at 3.14 GHz, and all three in 4.6 ns at 3.04 GHz, but they lowered the top of
the band at ss_cold from 2.64 to 2.37 and 2.29 GHz (mvib_osc), which the extracted core's band
at tt can't spend. At ff_wcs_hot the chain passes f0 with 0.55 dB more current gain than 2f0.

Decision: both cases are listed in ``signoff/pending`` under ``crossings``, with the levers
above, and are not yet rows.

Second run, extracted cells
---------------------------

``runs/long.toml`` now simulates ``mvib`` and ``quad`` from their extraction, as
``signoff/chirp.toml`` does. On commit d6d117a, ``mvib_osc`` at ss_bcs_cold still found no
oscillation at VTUNE = 0 (8 mV of swing at 48 ns), and the core crossing stays listed in
``signoff/pending`` under ``crossings``. The output chain's crossing is now the row
``chain_f0_gain_crossing`` of ``signoff/schematic.toml`` (+0.58 dB at ff_wcs_hot on the schematic
with its estimated wire loads), listed with the three attempts of
``runs/crossing_chain_attempts.rst``.

Third run: bcs passives at -20 C
--------------------------------

The crossings above left out fast and typical devices with bcs passives at -20 C, where the rsil
loads are lowest. There the core did not start at the top of the band with ff, tt or ss devices
at 1.08 V. Those crossings are now the rows of ``signoff/crossings.toml``, which CI runs on the
whole circuit with the extracted cells, and they pass after the change to the core's loads and the
followers (``runs/bcs_cold_start.rst``), ss_bcs_cold included. ``make crossings`` runs the block
benches at these corners too.
