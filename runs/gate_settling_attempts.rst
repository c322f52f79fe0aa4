Quad gate bias settling after enable
====================================

The row ``quad_gate_settling`` reads ``enable.gcm_settle_ns``, the time from the EN edge until
the one-period sliding average of the quad's gate bias (GA + GB) / 2 stays within 1 % of its
mean at 20 to 25 ns. It must be at most 2 ns. On the extracted cells (``signoff/chirp.toml``)
it read 2.20 ns at ss_cold, 1.13 ns at tt and 0.93 ns at ff_hot before this record. Every
``enable`` figure below comes from
``signoff sim signoff/chirp.toml enable --corner CORNER --samples 0 -j 1``, with mvib and quad
extracted and the other cells as schematics.

Earlier attempts
----------------

Attempt 1 held both coupling plates while EN is low: S1 and S2 at a replica of their running
level (SR), VG from a replica stack that never switches, behind 40 pF. Settling went from 18 ns
to 1.74 ns at ss_cold on the schematic and 2.20 ns on the extraction. It is kept.

Attempt 2 moved the follower legs' switches below the mirrors. The quad's input rose from 141 to
151 mV, but NB moved by up to 1.38 % at ff_hot and the gate bias settled in 2.8 to 2.9 ns. It
was dropped.

Cause of the remaining 0.2 ns
-----------------------------

The probe was a scratch copy of the netlist that ``signoff sim`` writes for the ``enable`` bench
(extracted cells), cut at 25 ns, with GA, GB, VG, S1, S2, SR, D1, D2 and the legs' gates saved.
The averages below are one-period sliding averages at ss_cold, EN edge at 1.07 ns.

.. list-table:: Probe at ss_cold before attempt 3
   :header-rows: 1

   * - Time after EN (ns)
     - Gate bias (V)
     - Error (%)
     - VG (V)
     - S1, S2 mean (V)
   * - before EN
     - 0.8956
     - +0.54
     - 0.8956
     - 0.2532
   * - 0.75
     - 0.8174
     - -8.23
     - 0.8932
     - 0.1757
   * - 1.5
     - 0.8774
     - -1.50
     - 0.8913
     - 0.2303
   * - 2.0
     - 0.8809
     - -1.11
     - 0.8909
     - 0.2310
   * - 2.5
     - 0.8832
     - -0.84
     - 0.8905
     - 0.2311
   * - 3.5
     - 0.8905
     - -0.03
     - 0.8903
     - 0.2367
   * - 20 to 25
     - 0.8908
     -
     - 0.8907
     - 0.2395

The couplings pass every change of S1 and S2 faster than 2 ns to the gates, so the gate bias
is VG plus the change of S1 and S2 since they were held, less what the bias resistors have
restored. Two things leave it 10 mV low at 2 ns:

- SR holds S1 and S2 14 mV above their final level (the replica of the core's drain level is
  11 mV high at ss_cold).
- S1 and S2 do not reach their final level until the core's swing has settled, 3.5 ns after EN.
  The followers' mean rises with the swing, by 8.5 mV between 2.5 and 3.5 ns.

The dip of S1 and S2 at enable (0.15 V for 0.4 ns, legs on before the core's drains rise)
passes to the gates but mostly recovers with S1 and S2. VG moves by only 5 mV. At ff_hot the
held level is 23 mV below the final one and the error is positive (+0.86 % at its peak).

Attempt 3: gate clamp at enable
-------------------------------

A PMOS switch across each bias resistor has its gate at ENC, which follows EN
through an rsil resistor and a cap_cmim capacitor. The switches are on while EN is low, so the
gates sit at VG, and stay on while the followers start, so the couplings take the charge of the
running level of S1 and S2 instead of holding a step. They fade out as ENC comes within a
threshold of VG. The network draws no DC current.

Sizes were chosen with the probe (extracted cells, 25 ns). The error columns give the extremes
of the sliding average from 1.25 ns after EN on. Unless a row says otherwise, the switches are
20u/0.13u with their well at VDD, and the replica follower is 0.3u.

.. list-table:: Gate clamp delay and switch, probe on the extracted cells
   :header-rows: 1

   * - Variant
     - ss_cold settling (ns), error (%)
     - ff_hot settling (ns), error (%)
   * - none
     - 2.19, -1.92 to +0.06
     - 0.93, -0.04 to +0.86
   * - 10 kohm, 0.15 pF
     - 1.13, -0.70 to +0.40
     - 2.61, -0.04 to +1.10
   * - 20 kohm, 0.15 pF
     - 1.04, -0.29 to +0.43
     - 2.64, -0.04 to +1.14
   * - 20 kohm, 0.34 pF
     - not run
     - 0.84, -0.05 to +0.94
   * - 20 kohm, 0.6 pF
     - 1.02, -0.76 to -0.01
     - 0.84, -0.19 to +0.87
   * - 20 kohm, 0.34 pF, switch well at VG
     - not run
     - 1.36, -0.12 to +1.04
   * - 20 kohm, 0.34 pF, switch well at VG, 40u
     - not run
     - 0.76, -0.99 to +0.80
   * - 20 kohm, 0.34 pF, replica follower 0.45u
     - 1.28, -1.07 to 0.00
     - 1.00, -0.16 to +0.36

The 10 kohm, 0.15 pF variant also ran through the ``enable`` bench: 0.99 ns at tt and 2.63 ns
at ff_hot. The clamp fixes ss_cold with any delay, but it is weak at ff_hot, where VG is 0.63 V
and the switches have little gate drive, and there the 23 mV low hold still reached the gates. A wider
switch or one with its well at VG gained little and disturbed the gates more at turn-off. The
replica follower XMRF was widened from 0.3u to 0.45u, which raised the held level by 21 mV at
ff_hot (now 2 mV below the final level) and by 26 mV at ss_cold (now 40 mV above it, where the
clamp takes it up).

The crossings were then probed on ``enable``'s ff_hot netlist with the supply or the
passives changed. At ff_wcs_hot (ff, 1.32 V, 70 C, wcs passives) the 20u clamp settled in
3.90 ns (3.82 ns with no clamp and the 0.3u replica follower, where the held level is 28 mV
low and the error peaks at +2.11 %). The slower delay lets the switches fade out while the
swing at the gates is already large. A switch near its threshold conducts more on the half
period in which GA or GB is its source, so it pulls the gates down, to -1.06 % at 3.3 ns. A
narrower switch pumps less but clamps less at ss_cold.

.. list-table:: Switch width, 20 kohm and 0.34 pF, replica follower 0.45u, probe on the extracted cells, settling (ns)
   :header-rows: 1

   * - Switch
     - tt
     - ss_cold
     - ff_hot
     - ff_wcs_hot
   * - 20u/0.13u
     - not run
     - 1.28
     - 1.00
     - 3.90
   * - 15u/0.13u
     - 1.30
     - 1.48
     - 1.04
     - 1.11
   * - 10u/0.13u
     - 1.51
     - 1.90
     - 1.09
     - 1.14

The switches are 15u/0.13u. This is the state in ``circuits/doubler.sp`` and
``circuits/follower.sp``.

.. list-table:: ``enable``, extracted cells, before and after attempt 3
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - ``quad_gate_settling`` (ns)
     - 1.13, 1.31
     - 2.20, 1.49
     - 0.93, 1.05
   * - ``bias_settling`` (%)
     - 0.43, 0.43
     - 0.65, 0.65
     - 0.43, 0.42
   * - ``frequency_settling`` (%)
     - 0.048, 0.047
     - 0.019, 0.023
     - 0.048, 0.056
   * - ``ibias_pin_disabled`` (V)
     - 0.48, 0.48
     - 0.54, 0.54
     - 0.43, 0.43
   * - ``disabled_current`` (uA)
     - 15.1, 15.42
     - 11.55, 11.90
     - 19.0, 19.38
   * - ``restart`` (ns)
     - 2.91, 2.91
     - 2.60, 2.61
     - 3.14, 3.58

The figures before attempt 3 at ss_cold were rerun on its parent commit. Those at tt and ff_hot
are from the last extracted run of every row, on the same circuit. Other benches after
attempt 3, on the extracted cells, with the figures of that run before it:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Command
   * - ``amplitude.quad_in_top_mv``
     - ss_cold
     - 160.4 mV (161.1 before)
     - ``signoff sim signoff/chirp.toml amplitude --corner ss_cold --samples 0 -j 1``
   * - ``spur.power_mw``
     - tt
     - 14.69 mW (14.70 before)
     - ``signoff sim signoff/chirp.toml spur --corner tt --samples 0 -j 1``
   * - ``spur.spur_rejection_db``
     - tt
     - 68.5 dB (68.2 before)
     - same run
   * - ``spur.pout_dbm``
     - tt
     - -24.37 dBm (-24.3 before, row missed before and after)
     - same run
   * - ``spur.startup_ns``
     - tt
     - 2.54 ns (2.54 before)
     - same run
   * - ``spur.spur_rejection_db``
     - ss_cold
     - 69.2 dB (69.2 before)
     - ``signoff sim signoff/chirp.toml spur --corner ss_cold --samples 0 -j 1``
   * - ``spur.pout_dbm``
     - ss_cold
     - -28.19 dBm (-28.1 before, row missed before and after)
     - same run
   * - ``spur.startup_ns``
     - ss_cold
     - 3.96 ns (3.96 before)
     - same run
   * - ``spur.power_mw``
     - ss_cold
     - 10.54 mW
     - same run

The disabled current rose by 0.3 to 0.4 uA at every corner. It came with the
wider replica follower (19.04 uA at ff_hot with the 10 kohm, 0.15 pF clamp and the 0.3u
follower). The bench reads it 24 to 30 ns after EN falls, while the core's drains are still decaying: a probe at
ff_hot shows S1 at 0.63 V in that window, following D1 at 0.78 V, and the supply current still
falling (21.1 uA at 10 to 16 ns after EN falls, 19.0 uA at 24 to 30 ns, before the wider
replica follower). The operating point of the same netlist with EN low draws 21.8 uA at
ff_hot, with or without attempt 3.

With the 15u switches the probe gives 1.23 ns at ff_hot_low (1.11 ns before attempt 3) and
1.06 ns at ss_bcs_cold, besides the 1.11 ns at ff_wcs_hot above. These crossings are the
``enable`` netlist of ff_hot or ss_cold with the supply or the passives of ``runs/long.toml``
changed, cut at 25 ns, and are not rows.

Decision: kept. The row is met at the three corners with 0.5 ns in hand at ss_cold. Attempt 3
was not run with mismatch.

Design note
-----------

Quad gate bias settling at ss_cold. On the extracted cells the gate bias took 2.20 ns to settle
at ss_cold against 2 ns. The couplings carried onto the gates both the held level's offset
from the followers' running level (+14 mV at ss_cold, -23 mV at ff_hot) and the followers'
slow rise as the core's swing settles, and the bias resistors remove either with a 2 ns time
constant. PMOS switches across the bias resistors now stay on for the first few nanoseconds
after EN, with their gates on EN through 20 kohm and 0.34 pF, so the couplings charge to the
running level while it forms. The switches are weak at ff_hot, where VG is 0.63 V, so the
replica follower was widened to hold S1 and S2 at their running level there. The switches are
15u/0.13u, because a switch that fades out with full swing on the gates rectifies it, and at
20u that pulled the gates down by 1.06 % with fast devices and wcs passives. The gate bias
settles in 1.49 ns at ss_cold, 1.31 ns at tt and 1.05 ns at ff_hot.
