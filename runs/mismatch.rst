Two hundred mismatch samples at ss_cold
=======================================

Question: does the spur hold 24 dB in every one of 200 fixed-seed mismatch samples at 1.08 V,
ss, -20 C, beyond the 20 samples that CI runs?

Run: ``make mismatch JOBS=5`` on commit 4ab7c97 (``signoff sim runs/mismatch.toml spur --corner
ss_cold --samples 200 -j 5 --out build/mismatch``), 53 minutes on five cores. The deck is
``benches/spur.sp`` with its three tuning points, the same as the CI rows ``spur_mc`` and
``startup_mc``. Every block is simulated as schematic, ``mvib`` and ``quad`` with the estimated
wire loads of ``circuits/mvib_wires.inc`` and ``circuits/quad_wires.inc``, because one sample on
the extracted cells takes about 12 CPU-minutes and 200 of them about 40 CPU-hours. The schematic
core runs faster at the top of the band than the extraction, so its quad input and 2f0 are lower
there (pout -30.1 dBm against -28.1 dBm extracted).

.. list-table:: 200 samples, worst across the three tuning points of each
   :header-rows: 1

   * - Figure
     - Worst
     - Mean
     - Sigma
   * - Spur rejection (dB, at least 24)
     - 25.75 (sample 124)
     - 37.3
     - 4.9
   * - Start-up (ns, at most 20)
     - 5.99
     - 4.10
     - 0.66
   * - pout (dBm)
     - -30.96
     - -30.07
     - 0.28
   * - Core common-mode f0 (dB below the differential f0)
     - -40.3
     - -52.3
     - 5.7

Two samples fall under 26 dB (124 and 197), six under 28 dB and fifteen under 30 dB. The first 20
samples, the draws of the CI run, reach 28.24 dB at worst.

Decision: the spur holds 24 dB in every sample with 1.75 dB to spare at the worst, which is
about 2.4 sigma below the mean. The gate clamp of ``circuits/doubler.sp`` came after this run; it
acts only in the first nanoseconds after enable and was not in this run.
