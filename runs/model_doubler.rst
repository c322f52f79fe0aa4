Doubler part of the model
=========================

Question: how well does the tanh law of the unbalanced pairs, eq. (8) of "Ultra-Wideband,
Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO" (Sect. 2.2), fitted to DC sweeps of the extracted
quad, predict the doubler's spur and its spread over mismatch, and what does it cost?

The part sweeps GA - GB over ±200 mV (161 points) around the doubler's own gate bias stack, with
the tails enabled and the doubler's load in place. It reads DOUT's current and each tail's current
(from its rsil node, scaled by conductances that make the two tails add up to the measured
branches). It fits I, n and each pair's offset, with the tails' ratio at v = 0 taken from the
senses. This is done once without mismatch and once for each of 20 seeds
(``spice.mismatch_header``). An AC run of the ``doubler_only`` fixture at 2 GHz gives the gate
amplitude of its 150 mV case. 200 normal draws (numpy seed 1) with the fitted spreads of quad offset,
common offset and tail imbalance then give the spur at that amplitude, quasi-statically.

Runs, all with ``mvib`` and ``quad`` extracted and the code of commit fc4d249. The model runs use
a copy of ``signoff/chirp.toml`` whose model command takes ``--part doubler``
(``build/h/model.toml``, not committed):

- ``signoff sim build/h/model.toml model --corner tt --samples 0 -j 1 --out build/h/m3``, and
  the same at ss_cold and ff_hot (``--out build/h/m3_CORNER``)
- ``signoff sim signoff/chirp.toml doubler_only --corner ss_cold --samples 20 -j 1 --out build/h/donly_ss``
- ``signoff sim signoff/chirp.toml doubler_only --corner tt,ff_hot --samples 0 -j 1 --out build/h/donly_nom``

.. list-table:: Model figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``doubler_gate_mv`` (``doubler_only``'s ``quad_in_mv_150``)
     - 108.45 (108.94)
     - 108.92 (109.57)
     - 107.34 (107.75)
   * - ``doubler_n``
     - 3.557
     - 3.729
     - 3.396
   * - ``doubler_tail_ua`` (law's I, rest current 709, 757, 655 uA)
     - 853.5
     - 899.7
     - 798.3
   * - ``doubler_2f0_ua``
     - 50.33
     - 66.91
     - 39.23
   * - ``doubler_spur_nominal_db``
     - 201.5
     - 199.3
     - 191.2
   * - ``doubler_spur_worst_db`` (200 draws)
     - 24.07
     - 23.90
     - 23.69
   * - ``doubler_spur_sigma_offset_mv``
     - 0.572
     - 0.555
     - 0.578
   * - ``doubler_tail_mismatch_pct``
     - 0.174
     - 0.255
     - 0.179

The law's n of 3.4 to 3.7 is no weak-inversion slope factor. The pairs run in moderate inversion
(I_D/(g_m V_t) = 2.6 for XM1 and XM2 at rest, tt, schematic probe), and the rsil tails carry
709 uA at balance but 677 to 820 uA across ±200 mV (tt), so n and I take up both. Within
±200 mV the fit leaves 0.2 to 0.6 uA rms. Against the quasi-static harmonics read directly from
the simulated curves at tt, the fitted law gives 2f0 within 0.7% at 108 mV, and the spur within
0.6 dB in the 18 draws under 45 dB (1.2 and 2.4 dB high in the two over 48 dB). On draw 7, swept
over ±300 mV for the check, 2f0 stays within 2% from 50 to 250 mV.

The spreads at ss_cold (0.555 mV of quad offset, 0.255% of tail imbalance) can be set beside
the probe of the extracted quad in ``doubler_mc_attempts.rst`` (0.735 mV with one 3.8-sigma draw,
0.470 mV without it, 0.157%) and beside ``quad_dc`` on the schematic (0.70 mV, 0.32%). Their seeds
draw other samples, and a sigma from 20 draws is uncertain by about 16%.

The nominal spur is the DC curve's numerical symmetry, not a circuit figure. The extracted quad
is symmetric at DC and its asymmetry is capacitive, which the quasi-static law leaves out.
``doubler_only`` reads 66.5 dB at tt and 63.5 dB at ss_cold without mismatch. For the same reason
the law gives 0.035 of f0 over 2f0 per millivolt of quad offset at 109 mV (5% under 4 times the
offset over the amplitude), where the transistors give 0.038 to 0.064 (``doubler_mc_attempts.rst``).
The transistor 2f0 at DOUT is 7.37 mV at tt and 9.63 mV at ss_cold, 0.65 and 0.64 of the law's
current into 225 ohm. The law can't show that loss either, since it leaves out DOUT's
capacitance.

At ss_cold the 20 transistor samples of ``doubler_only.spur_db_150`` span 27.0 to 53.8 dB
(median 37.3 dB). The model's 200 draws span 23.9 to 66.3 dB (median 38.2 dB), and its quantiles
at the ranks of 20 samples run from 26.0 to 60.6 dB. At ranks 2 to 5 the transistor samples sit
2.2 to 4.8 dB under the model's, which is consistent with their larger f0 per millivolt and
their systematic f0 (63.5 dB). 6 of the 200 draws fall under the row's 26 dB. The whole-circuit
``spur_mc`` (30.6 to 57.0 dB) drives the quad from the followers, with at least the 160 mV that
``quad_input`` reads at the top of the band (ss_cold), so it is not compared draw by draw.

CPU time of ``python3 -m chirp.model --part doubler`` alone at tt on the extraction, with
signoff's environment from the run above: 15.8 s user and 0.7 s sys (22 ngspice runs; the 21 fits
and the 200 draws take 0.05 s of it). At ss_cold the whole ``signoff sim`` took 22 s of wall time.

Attempts that were changed:

- A sweep of ±300 mV (121 points) fitted the ends at the cost of the centre. At tt it gave 2f0
  3% high at 110 mV and 6% high at 50 mV.
- With I_1 and I_2 fitted freely, the tail imbalance's sigma at tt read 0.128% against 0.174%
  from the senses. Near v = 0 a tail imbalance and a quad offset both add a term linear in v, so
  the fit split the f0 between them by curvature alone. The tails' ratio now comes from the
  senses. The spur against the curve then moves from within 0.1 dB to within 0.6 dB under 45 dB.
