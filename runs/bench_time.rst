Bench run time
==============

Question: which bench settings can be cut so that CI fits 30 minutes on 8 cores, without moving
a figure?

CI on commit 5daea48 took 59 minutes, 51 of them in ``signoff/chirp.toml``. Every whole-circuit
transient ran with a 2 ps maximum step, which ngspice does not need here: without it the step is
capped by ``tstep`` (5 ps), and the seed source's 10 ps draws and the reltol of 1e-4 set the rest.
The spectrum window also started at 25 ns, although the core starts within 4 ns and its frequency
is within 0.05% of its final value by 15 ns (``frequency_settling``).

One tuning point of the ``spur`` deck at ss_cold, top of the band (VTUNE = 0), extracted cells,
run by hand from signoff's deck with other runs beside it:

.. list-table::
   :header-rows: 1

   * - Transient, window
     - Time (s)
     - Spur (dB)
     - pout (dBm)
     - Start-up (ns)
   * - ``tran 5p 45n 0 2p``, 25 to 45 ns (as before)
     - 175
     - 69.27
     - -28.17
     - 3.962
   * - ``tran 5p 45n``, 25 to 45 ns
     - 109
     - 69.24
     - -28.21
     - 3.963
   * - ``tran 5p 32n``, 15 to 32 ns
     - 105
     - 73.25
     - -28.21
     - 3.962
   * - ``tran 10p 32n``, 15 to 32 ns
     - 97
     - 71.77
     - -28.26
     - 3.962

The nominal spur near 70 dB is the floor that the seed noise leaves, and it moves by a few dB with
the window (the 45 ns record read 76.7 dB over 14 to 30 ns). A 10 ps step gains little, because
the seed source's draws already set the step. pout and start-up do not move.

The ``doubler_only`` deck at ss_cold, extracted quad: ``tran 1p 16n 10n 1p`` took 84 s and
``tran 2p 16n 10n 2p`` 41 s, with the same spurs (62.20, 63.53, 63.94 dB against 62.19, 63.55,
63.93 dB at 20, 150 and 200 mV). Starting the record at 7 ns instead of 10 ns gave 49 dB, so the
settling before the window stays.

Decision: every whole-circuit bench runs without a maximum step, the ``spur``, ``amplitude`` and
``seed_noise`` windows run from 15 to 32 ns (``seed_noise`` proves the seed source under the
``spur`` bench's step and window), ``doubler_only`` runs with a 2 ps step, and ``tune`` takes
five VTUNE points instead of seven. The curve falls monotonically with VTUNE, so its ends set
the band and the ratio, and the model bench sweeps the curve in detail.

Benches rerun with the new settings (``signoff sim signoff/chirp.toml BENCH --samples 0 -j 1``,
extracted cells, other runs beside them), against the CI run of commit a2f822f:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Time (s), before and now
     - Figures now (before)
   * - ``spur``, ss_cold
     - 605, about 220
     - spur 68.64 dB (69.3), pout -28.21 dBm (-28.2), start-up 3.96 ns (3.96)
   * - ``tune``, tt, seven points
     - 746, 415
     - 3.167 to 4.733 GHz (3.167 to 4.733), 3.889 GHz at VDD/2 (3.890), doubling 1.9997
   * - ``enable``, tt
     - 552, 238
     - every figure within 0.001 of the CI run: 0.43%, 1.085 ns, 0.048%, 0.48 V, 14.2 uA,
       2.91 ns
   * - ``amplitude``, ss_cold
     - 591, 224
     - quad input 160.2 mV (160.3)
   * - ``seed_noise``, tt
     - 237, about 70
     - rms 1.012 of sigma, mean 0.017 of sigma, none before EN
   * - ``tune`` on the schematic, tt, five points
     - 
     - 3.250 to 5.304 GHz (3.250 to 5.304), 4.118 GHz at VDD/2

Second cut
----------

A chirp run at ``-j 5`` with the settings above (``signoff run signoff/chirp.toml -j 5`` on commit
b7b124d, extracted cells) took 385 to 390 s for each ``tune`` run and about 300 s for each ``spur``
run, which projects CI past 30 minutes. The ``spur`` records of that run (23 runs, three tuning
points each) were measured again by ``chirp.spectrum`` after cutting them at 28 ns and opening the
window at 12 ns instead of 15 ns. The cut record is what a 28 ns transient writes, because the
simulation does not look ahead.

.. list-table::
   :header-rows: 1

   * - Run
     - Spur (dB), 15 to 32 ns and 12 to 28 ns
     - pout (dBm)
     - Start-up (ns)
   * - tt, ss_cold, ff_hot
     - 67.25 and 63.31, 68.64 and 62.61, 70.38 and 62.16
     - moved by 0.02 or less
     - unchanged
   * - 14 mismatch samples at ss_cold
     - moved by 1.5 dB at most (sample 12, 44.76 to 43.23), worst sample 30.83 and 30.80
     - moved by 0.015 or less
     - unchanged

The nominal spur, which the seed noise's floor sets, falls by 4 to 8 dB in the shorter window and
stays 32 dB over the 30 dB row and 17 dB over the 45 dB systematic row. The window from 12 ns with
the record to 32 ns reads 65.9 to 66.7 dB, so the shorter window, not the earlier start, costs the
floor. The mismatch samples, which set ``spur_mc``, do not move beyond their spread.

Decision: ``spur``, ``amplitude`` and ``seed_noise`` run to 28 ns with the window from 12 ns
(``amplitude`` over 22 whole periods, which fit at the bottom of the band at ss_cold), and
``doubler_only`` drops its 20 mV level, which no row reads. The spectrum code's record-length
guard now allows 1 ps for the rounding of the record's last time point.
