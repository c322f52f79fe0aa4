Core start with bcs passives at -20 C
=====================================

Question: does the core start across the tuning range where the rsil loads are lowest, with bcs
passives at -20 C and 1.08 V (ff, tt and ss devices) and with ff devices at 1.2 V, and what change
at the core mends it without spending the band at tt?

Rows
----

``signoff/crossings.toml`` runs the whole circuit at these four crossings, with ``mvib`` and
``quad`` from signoff's extraction and every other block from its schematic, through the ``tune``
bench (five VTUNE points) and the ``spur`` bench (0 V, VDD/2 and VDD). Its rows: the core
oscillates at every point (``tune.core_swing_min_mv``, at least 100 mV peak differential at D1 -
D2 from 20 to 24 ns), the tuning ratio over the points that oscillate (at least 1.18), start-up
(at most 20 ns) and spur (at least 30 dB). Below 50 mV of core swing the ``tune`` bench reads no
frequency at a point, and ``chirp.spectrum`` refuses a record whose core carries less than 50 mV
of f0, because a start-up read against a noise record's own final level would pass.

Before the change
-----------------

``signoff run signoff/crossings.toml -j 2`` on commit 36e68e4 with this change's
``benches/tune.sp``, ``chirp/spectrum.py`` and ``signoff/crossings.toml`` (previous core and
followers, extracted), SIGNOFF FAIL with 0 of 4 rows passed:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Core swing at VTUNE = 0, 0.25, 0.5, 0.75, 1 of VDD (mV)
     - Tuning ratio of the points that oscillate
     - Spur bench
   * - ff_bcs_cold (1.08 V)
     - 6.3, 5.9, 211, 232, 234
     - 1.127
     - refused: 3.2 mV of f0 at the core at VTUNE = 0
   * - ff_bcs_cold_mid (1.2 V)
     - 109, 118, 224, 263, 266
     - 1.484
     - start-up 17.46 ns, spur 53.6 dB, pout -45.8 dBm at VTUNE = 0
   * - tt_bcs_cold (1.08 V)
     - 4.0, 4.0, 181, 204, 207
     - 1.107
     - refused: 1.5 mV
   * - ss_bcs_cold (1.08 V)
     - 3.7, 3.7, 140, 173, 176
     - 1.101
     - refused: 0.5 mV

The same ``tune`` bench on the schematic with estimated wire loads at tt_bcs_cold read 3.3 and 3.4
mV at VTUNE = 0 and 0.25 VDD and a ratio of 1.123 over the other three points.

Analysis
--------

rsil is 14% below typical at its bcs corner and falls by another 15% from 27 C to -20 C (its
first-order coefficient is 3100 ppm/K), so the loads are 27% below typical there, against 3% below
at ss_cold and ff_hot. In a simplified half circuit of the core (load R, drain capacitance C_D,
an ideal pair of transconductance g_m, floating capacitance C across the sources), the
characteristic equation is 2 C C_D s^2 + (C_D g_m - 2 C (g_m - 1/R)) s + g_m / R = 0. Its
frequency is equation (1)'s, omega_0^2 = g_m / (2 R C C_D), and it grows only while
1 - 1/(g_m R) > C_D / (2 C). Held at one omega_0, that reads (omega_0 R C_D)^2 < g_m R - 1: the
drain capacitance counts twice, and lower R takes g_m R toward one.

Scan on the schematic
---------------------

The ``mvib_growth`` deck (``benches/mvib_growth.sp``: the core and every block after it, a 1 uA,
100 ps kick into D1 at 4 ns, the growth rate of D1 - D2 from 4.6-5.4 ns to 7.6-8.4 ns) was run
with ngspice outside signoff on copies of the schematic (drawn cells with their estimated wire
loads) in which only the named sizes were changed, with the corners' model sections of
``runs/long.toml``, at VTUNE = 0. A negative rate is a core that does not start. The last column
is the core's frequency at VTUNE = 0 at tt at the end of the 16 ns run, where the band's top is
set.

.. list-table::
   :header-rows: 1

   * - Copy of the schematic
     - ff_bcs_cold (1/ns)
     - tt_bcs_cold (1/ns)
     - ss_bcs_cold (1/ns)
     - f0 at tt (GHz)
   * - as built: loads 54.8u (258 ohm), followers 80u
     - -0.65
     - -1.10
     - -1.80
     - 2.670
   * - loads 60.3u (+10%)
     - +0.58
     - +0.11
     - -0.71
     - 2.472
   * - loads 65.8u (+20%)
     - +1.30
     - +1.05
     - +0.17
     - 2.297
   * - upper pair M1, M2 24u (+20%)
     - +0.00
     - -0.25
     - -0.61
     - 2.632
   * - followers 50u
     - -0.31
     - -0.84
     - -1.62
     - 2.866
   * - followers 40u
     - -0.20
     - -0.77
     - -1.62
     - 2.954
   * - followers 50u, loads 60.3u
     - +1.16
     - +0.63
     - -0.25
     - 2.644
   * - followers 40u, loads 60.3u
     - +1.25
     - +0.83
     - -0.10
     - 2.721
   * - followers 50u, loads 61.4u (+12%)
     - +1.23
     - +0.92
     - -0.01
     - 2.603
   * - followers 40u, loads 61.4u
     - +1.19
     - +1.09
     - +0.16
     - 2.678
   * - followers 50u, loads 63u (+15%)
     - +1.18
     - +1.19
     - +0.31
     - 2.545
   * - followers 40u, loads 63u (+15%)
     - +1.05
     - +1.19
     - +0.52
     - 2.617
   * - followers 40u, loads 63u, M1, M2 16u
     - +0.88
     - -0.16
     - -1.57
     - 2.694
   * - followers 50u, loads 65.8u
     - +1.02
     - +1.18
     - +0.81
     - 2.449
   * - followers 40u, loads 65.8u
     - +0.79
     - +1.08
     - +1.04
     - 2.517

Cross capacitors of 150 fF instead of 100 fF, in an earlier run of the same deck with a 0.1 mA
kick and the rate read from 5-7 ns to 10-12 ns, gave -0.01, -0.38 and -1.08 per ns at the three
crossings and 2.579 GHz at tt, against -0.66, -1.12 and -1.79 per ns and 2.670 GHz as built in
that run.

With the followers driven from copies of D1 and D2 through ideal unity buffers, the as-built
core ran at 3.679 GHz at tt instead of 2.670 GHz (same deck, a 0.1 mA kick): the followers' gates
are about half of the drain capacitance. Wider upper devices raise g_m but add to C_D, and narrower
ones lose g_m (16u stopped the start at tt_bcs_cold). Larger loads alone start every crossing at
+20% but lower the top of the band at tt by 14%, which the extracted band (4.733 GHz against 4.5
GHz) can't spend. Narrower followers give that frequency back. Followers of 40u with loads of 63u
started every crossing with the smallest loss at tt (-2.0%).

On the extraction, ``signoff sim runs/long.toml mvib_growth --corner ss_bcs_cold`` with the
change read a growth of 0.86 per ns, with 16.5 mV already at 5 ns and 217 mV at 8 ns, so the rate
is a lower bound there.

Whole circuit on the schematic: amplitude and band
--------------------------------------------------

A copy of ``signoff/chirp.toml`` with the drawn cells' schematics and estimated wire loads
(``signoff sim ... amplitude --corner ss_cold`` and ``tune --corner tt``):

.. list-table::
   :header-rows: 1

   * - Circuit
     - Core at the top of the band, ss_cold (mV)
     - quad_input, ss_cold (mV)
     - pout at the top of the band, ss_cold (dBm)
     - Band at tt (GHz)
   * - as built
     - 251
     - 135.8
     - -30.18
     - 3.250 to 5.304
   * - followers 40u, loads 63u
     - 383
     - 164.8
     - -27.25
     - 3.057 to 5.192
   * - followers 50u, loads 63u
     - 377
     - 178.1
     - -26.20
     - 2.988 to 5.052

The larger swing more than makes up the narrower followers' lower gain. Followers of 50u would
leave about 4.47 GHz at tt after extraction, below 4.5 GHz, so 40u was taken.

Change and its side effects
---------------------------

Followers 40u/0.13u (ng=10) and loads first of 63u. With 63u the schematic's band at tt reached
5.192 GHz, under the 5.2 GHz of ``band_high_schematic`` (5.304 GHz before), so the loads are 62u
(291 ohm at tt), between the 61.4u and 63u of the scan: 3.110 to 5.267 GHz on the schematic
(``signoff sim signoff/schematic.toml tune --corner tt``), and a growth of 1.13 per ns at
ss_bcs_cold on the extraction (``mvib_growth``, 4.5 mV at 5 ns, 134 mV at 8 ns).
``layout/mvib.py`` draws the longer loads and moves the header up to meet them (DRC, LVS and
extraction pass in ``signoff run signoff/mvib.toml``). The narrower followers' larger VGS put S1's running level 42 to 58 mV below
the replica follower's hold level, and ``quad_gate_settling`` read 3.62 ns at tt and 3.39 ns at
ff_hot (enable bench, extracted, 63u loads). An rsil in the replica follower's source (16.4 kohm at 4.4 uA)
now takes that offset off, and the core replica's load (26.5 kohm) was set again for the larger
swing, so HOLD met VL's running mean within 11 mV and the followers' hold level S1's within 26
mV (63u loads, a copy of the ``mvib_osc`` harness that prints HOLD and S1 against their running means, at tt, ss_cold and ff_hot); with 62u loads
the replica's load was scaled with them.

After the change
----------------

``signoff run signoff/crossings.toml --release`` on commit b964b19 (extracted cells), SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Smallest core swing (mV)
     - Tuning ratio
     - Start-up (ns)
     - Spur (dB)
   * - ff_bcs_cold (1.08 V)
     - 263.6
     - 1.497
     - 3.25
     - 59.8
   * - ff_bcs_cold_mid (1.2 V)
     - 299.2
     - 1.509
     - 2.89
     - 61.3
   * - tt_bcs_cold (1.08 V)
     - 231.1
     - 1.467
     - 3.96
     - 58.5
   * - ss_bcs_cold (1.08 V)
     - 181.2
     - 1.435
     - 8.49
     - 55.8

The slowest start is at the top of the band with ss devices, 8.5 ns against 20 ns. The output
power at the crossings has no row. At the top of the band the same run read -34.4, -29.6, -38.2
and -43.8 dBm at the four crossings, where the core runs near 3 GHz; the locked ``pout`` row is
judged at the three corners and is listed in ``signoff/pending``.

At the corners, in ``signoff run signoff/chirp.toml --release`` of the same commit: the band at
tt is 3.026 to 4.665 GHz (3.167 to 4.733 GHz before), ``quad_input`` 171.9 mV at ss_cold (160.3),
``pout`` -23.1, -27.2 and -23.8 dBm (-24.3, -28.2, -26.1), start-up 1.98, 3.42 and 1.61 ns,
``quad_gate_settling`` 1.38, 1.58 and 1.48 ns, ``model_agreement`` 2.39, 2.13 and 2.45%, and
power 14.59 mW at tt. The schematic's band at tt is 3.110 to 5.267 GHz (``signoff run
signoff/schematic.toml --release``). Every row that held before holds; pout and varactor_ratio
stay listed in ``signoff/pending``.
