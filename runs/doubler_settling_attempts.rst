Doubler gate bias settling at ss_cold
=====================================

The quad's gate bias (the mean of GA and GB over 1 ns windows) must come within 1 % of its final
value 2 ns after EN (``enable.gate_settle_ns``). With the drive chain of attempt 8 in
``drive_attempts.rst`` it took 1.9 ns at tt and ff_hot but 2.9 ns at ss_cold. Every figure below is
from the schematic with the kit's ``cparasitic`` wire loads, run with
``signoff sim signoff/chirp.toml BENCH --corner CORNER --samples 0``. The probe figures come
from a scratch copy of the ``enable`` deck that saves VG, S1, S2, D1, D2 and the stack's operating
point and prints the window means over the first 26 ns.

Cause
-----

The window means at ss_cold show that the gates follow VG closely, and that VG is pushed back up
after its first fall.

.. list-table:: Probe of the ``enable`` deck at ss_cold, 1 ns window means, EN at 1.1 ns
   :header-rows: 1

   * - Window (ns)
     - Gate bias (V)
     - Error (%)
     - VG (V)
     - S1, S2 mean (V)
     - D1, D2 mean (V)
   * - 0 to 1 (disabled)
     - 1.080
     - 21.5
     - 1.080
     - 0.027
     - 0.321
   * - 1 to 2
     - 1.011
     - 13.7
     - 0.985
     - 0.102
     - 0.591
   * - 2 to 3
     - 0.942
     - 5.95
     - 0.930
     - 0.234
     - 0.890
   * - 3 to 4
     - 0.901
     - 1.33
     - 0.898
     - 0.237
     - 0.887
   * - 20 to 25 (final)
     - 0.889
     -
     - 0.889
     - 0.236
     - 0.883

The stack pulls VG from VDD to 0.94 V within 0.3 ns of EN. S1 and S2 first dip to about 0 V,
because the 1.2 mA follower legs switch on while the core's drains are still at 0.32 V, and rise
by 0.21 V when the core starts, 0.3 to 0.7 ns after EN (0.15 V and 0.1 to 0.4 ns at tt). The
couplings carry that step onto GA and GB, which reach 1.03 V at 1.6 ns, and the error then decays
through the bias resistors and the stack with a time constant of 0.72 ns at ss_cold against
0.40 ns at tt. The keep-alive legs cannot remove the step, because S1 and S2 follow D1 and D2 up
from wherever they stood at enable.

The stack is slower at ss_cold for two reasons. The switch XMV2 has its gate at EN, only 1.08 V,
with its source at 0.39 V, and its resistance rises from 22 ohm at tt to 98 ohm. XMU has 0.19 V
across it against a saturation voltage of 0.185 V and delivers 313 uA instead of 448 uA, so the
two diodes' gm falls too.

.. list-table:: Stack operating point 25 ns after EN (probe)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - XMU current (uA)
     - 448
     - 313
   * - XMU VSD, VDSAT (V)
     - 0.447, 0.224
     - 0.190, 0.185
   * - XMV1, XMV3 gm (mS)
     - 7.55, 7.56
     - 6.67, 6.66
   * - XMV2 conductance (mS)
     - 44.7
     - 10.2
   * - Stack resistance with XMU in parallel (ohm)
     - 280
     - 356

Attempt 1: wider stack switch (probe only)
------------------------------------------

XMV2 went from 60u to 180u/0.13u. At ss_cold the 3 to 4 ns window came to 0.83 % (1.33 % before),
but VG fell by 18 mV and the tail current by 2.5 %, which would cost output power.

Attempt 2: more stack current (probe only)
------------------------------------------

XMU went from 100u to 150u/0.5u, with XMUD and XMUN unchanged (670 uA at tt). At ss_cold the
3 to 4 ns window came to 0.70 %. VG rose by 56 mV, most of it across the starved XMV2, and XMU
went into triode (0.13 V across it).

Attempt 3: both
---------------

XMV2 at 180u/0.13u and XMU at 150u/0.5u. This is the state left in ``circuits/doubler.sp``. The
stack runs at 670 uA at tt and 460 uA at ss_cold, where XMU has 0.16 V across it. Its resistance
is 200 ohm at tt and 227 ohm at ss_cold. The probe's 3 to 4 ns window error is 0.26 % at tt and
0.45 % at ss_cold. VG rises by 46 mV at tt and 25 mV at ss_cold, so the tails carry 9 % more
current at tt and 3 % more at ss_cold.

.. list-table:: ``enable``, schematic, before and after attempt 3
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - ``quad_gate_settling`` (ns)
     - 1.9, 1.9
     - 2.9, 1.9
     - 1.9, 1.9
   * - ``bias_settling`` (ns)
     - 0, 0
     - 1.33, 1.37
     - 0, 0
   * - ``disabled_current`` (uA)
     - 6.81, 6.86
     - 5.33, 5.37
     - 8.9, 8.99
   * - ``restart`` (ns)
     - 4.05, 4.06
     - 4.99, 5.00
     - 3.25, 3.26
   * - ``frequency_settling`` (%)
     - 0.247, 0.244
     - 0.599, 0.596
     - 0.11, 0.109

.. list-table:: ``spur`` (worst of three tuning points) and ``doubler_only``, schematic, before and after attempt 3
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``spur.spur_rejection_db``
     - 39.2, 39.2
     - 38.4, 38.5
     - 40.3, 40.3
   * - ``spur.startup_ns``
     - 1.9, 1.91
     - 3.9, 3.86
     - 1.4, 1.38
   * - ``spur.pout_dbm``
     - -25.20, -24.87
     - -30.47, -30.33
     - -28.27, -27.89
   * - ``spur.power_mw``
     - 14.03, 14.42
     - 9.93, 10.12
     - 19.11, 19.65
   * - ``doubler_only.spur_db_200``
     - 193, 194.8
     - 185, 182.2
     - 189, 190.2
   * - ``doubler_only.a2_mv_200`` (mV)
     - 10.8, 12.9
     - not run, 16.8
     - not run, 10.0

The extra 0.33 mA at tt (0.23 mA in the stack, 0.1 mA in the tails) is inside the power row.
Output power rises by 0.1 to 0.4 dB with the tail current. The quad's input amplitude is
unchanged, since the couplings and the bias resistors are. ``quad_dc`` simulates ``quad`` alone,
which was not changed. ``frequency_settling`` at ss_cold is still missed at 0.60 %, as before, and
does not depend on this block.
