Drive chain attempts
====================

The drive chain is the two source followers (``follower``), the coupling and bias
network of the doubler (``doubler``) and the unbalanced quad (``quad``). Every figure
below is from the schematic with the kit's ``cparasitic`` wire loads, run with
``signoff sim signoff/dev_drive.toml BENCH --corner CORNER``. The ``follower_gate``
bench drives D1 and D2 with 0.3 V peak per side behind 380 ohm at VDD - 0.3 V, loads
DOUT with 100 fF and raises EN at 1 ns with a 100 ps edge. Its settling figures are
the end of the last period whose mean lies outside 1 % of the mean over the last
4 ns of a 31 ns run, counted from the EN edge.

Starting point
--------------

A first cut and a partial second attempt came before this log. Their state at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``doubler_only.a2_mv_200``
     - 11.07 mV
   * - ``doubler_only.spur_db_200``
     - 71.6 dB
   * - ``follower_gate.a2_mv`` (2 GHz, 150 fF load)
     - 24.9 mV
   * - Follower gain, input capacitance
     - 0.62, 65.6 fF
   * - Quad tail current
     - 0.56 mA with drive, 250 ohm load
   * - Gate bias settling (GA), tail settling
     - 182 ns, 170 ns
   * - Followers plus doubler supply
     - about 3.8 mA

The quad gates were biased from a stack that sourced 3.75 uA, the tails mirrored a
slow NT diode, and S1 and S2 stepped by about 0.5 V at enable through 5 pF.

Attempt 3: switched tails and a replica gate bias
-------------------------------------------------

K went from 8 to 6 (120u and 20u at 0.25u) to cut the gate load. The tail devices
became EN-driven switches above 570 ohm of rsil, so the tail current follows the
gate bias with no mirror node. The gate bias came from a half-size replica of a pair
and its tail, fed by a PMOS mirror, and was pulled to VDD while disabled. Coupling
0.6 pF with bottom plates on S1 and S2, 400 ohm bias resistors, 400 ohm load.

At tt the 2f0 level was 45.8 to 52.4 mV at 1.7 to 2.25 GHz, but both settling
figures were 19 to 20 ns and the spur only 65 dB. The follower legs release about
50 fC of channel charge onto NB when they enter saturation. NB rose by 16 mV and
took 10 ns to recover, and the replica current, VG and the tails followed it.

Attempt 4: filtered bias copies
-------------------------------

The follower legs and the replica leg took their gates from NB through 20 kohm and
4 pF each. At tt the settling fell to 0.76 to 1.2 ns and the spur rose to 92 dB, with
2f0 at 45.8 mV (2.25 GHz). At ss_cold the settling was 11 to 12 ns. The quad gates
undershot by 0.12 V there, because S1 fell by 0.52 V at enable while VG fell by only
0.30 V, and the replica (1.3 kohm with its rsil) recharged 2 pF slowly.

Attempts 5 to 7: stiffer gate bias
----------------------------------

A full-size replica brought ss_cold to 7.8 ns. A diode stack with an rsil pull-up
gave 2.5 ns at tt and 5.5 ns at ss_cold, because the pull-up carries little current
at 1.08 V. Enable switches in the follower drains, so that the legs hold S1 and S2
at VSS while disabled, cut the follower gain to 0.63 and raised the input
capacitance to 74 to 83 fF, so they were taken out again.

Attempt 8: sinking stack with a held current source
---------------------------------------------------

This is the state left in the circuits.

- Coupling 0.36 pF, 300 ohm bias resistors.
- VG comes from a stack of a one-pair replica (140u/0.25u), a 60u/0.13u switch and a
  200u/0.5u diode, about 280 ohm at tt. A PMOS source whose gate PU is biased at
  1 uA whatever EN does (16 pF on PU) feeds it 440 uA, and pulls VG to VDD while the
  stack is off. The quad gates then start above their bias at enable, where the
  stack sinks hard.
- 0.5 uA keep-alive legs hold S1 and S2 one subthreshold VGS below D1 while EN is
  low, which keeps the common-mode error on the couplings near 0.1 V at every corner.
- Tail rsil 2u/160u (560 ohm), tail switches 40u/0.13u, load 480 ohm, followers at
  1.2 mA each.

.. list-table:: ``follower_gate``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``a2_mv_170`` (mV)
     - 47.8
     - 47.2
     - 40.8
   * - ``a2_mv_200`` (mV)
     - 44.4
     - 43.7
     - 38.2
   * - ``a2_mv_225`` (mV)
     - 41.5
     - 40.8
     - 36.0
   * - ``spur_db`` (worst of three, dB)
     - 90.7
     - 89.3
     - 82.6
   * - ``gate_settle_ns`` (worst of three)
     - 1.67
     - 1.67
     - 1.94
   * - ``tail_settle_ns`` (worst of three)
     - 1.67
     - 1.67
     - 2.00
   * - ``quad_in_mv_200`` (mV)
     - 265
     - 223
     - 266
   * - ``follower_gain_200``
     - 0.72
     - 0.60
     - 0.75
   * - ``follower_cin_ff_225`` (fF)
     - 56.4
     - 60.9
     - 55.4
   * - ``supply_ma_200`` at 31 ns (mA)
     - 4.40
     - 3.57
     - 4.78
   * - ``idle_ua`` (EN low)
     - 3.5
     - 2.6
     - 4.6

.. list-table:: Block benches, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - ``doubler_only.a2_mv_200`` (mV)
     - 10.8
     -
   * - ``doubler_only.spur_db_200`` (dB)
     - 195.9
     -
   * - ``quad_dc.tail_mismatch_pct``, sigma of 20 samples (%)
     - 0.26
     - 0.50
   * - ``quad_dc.offset_mv``, sigma of 20 samples
     - 1.86
     - 1.91

``doubler_only`` drives the couplings from 60 ohm at 200 mV peak differential, which
leaves 112 mV at the quad with the smaller coupling, so its 2f0 figures are far below
those of ``follower_gate``. The largest ss_cold tail mismatch among the 20 samples was
1.34 %.

A 300 ns run of the ``follower_gate`` circuit at 2 GHz (scratch deck) compared 10 ns
means at 2 ns and at 292 ns after the start. The gate bias and the tail current moved
by 0.2 % and 0.3 % at tt, and by 0.1 % at ss_cold. With 4 pF on PU they had moved by
0.9 % and 1.3 % at tt, from XMU's drain step at enable. The chain current at tt falls
from 4.40 mA at 31 ns to 4.21 mA at 300 ns as the filtered follower bias recovers.

CPU time at tt: ``follower_gate`` 21 s, ``doubler_only`` 11 s, ``quad_dc`` 5 s (20
samples).

Whole-circuit benches with attempt 8 at tt
------------------------------------------

The ``enable`` and ``spur`` benches were run once at tt on the schematic with the
other blocks as they stand. ``enable`` was also run with the starting-point drive
chain for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - Starting point
     - Attempt 8
   * - ``enable.gate_settle_ns``
     - 9.9
     - 1.9
   * - ``enable.nb_settle_ns``
     - 9.47
     - 0
   * - ``enable.freq_drift_pct``
     - 1.45
     - 0.063
   * - ``enable.idle_ua``
     - 73.2
     - 30.1
   * - ``spur.spur_rejection_db``
     -
     - 39.4
   * - ``spur.pout_dbm``
     -
     - -27.7
   * - ``spur.startup_ns``
     -
     - 43.9
   * - ``spur.power_mw``
     -
     - 14.09

In 20 mismatch samples at tt the ``spur`` bench gave 21.2 to 43.0 dB of spur
rejection (two samples below 24 dB) and 5.2 to 44.0 ns of start-up. The ``spur``
run took 1562 s of CPU and ``enable`` 58 s.
