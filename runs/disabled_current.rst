Disabled current at its operating point
=======================================

Question: the row ``disabled_current`` (at most 20 uA, IBIAS excluded) read the supply current
24 to 30 ns after EN falls. Is the circuit settled there, and does the row hold at the DC
operating point with EN low?

At ff_hot the current in that window was still falling, because S1 and S2 follow the core's
drains down for tens of nanoseconds, and the operating point with EN low drew more. The
``enable`` bench now reads the current before the first enable, where the run starts from the DC
solution with EN low (commit def2caf). The figures are from ``signoff sim signoff/chirp.toml
enable --corner tt,ss_cold,ff_hot --samples 0``, mvib and quad extracted.

.. list-table:: Disabled supply current (uA)
   :header-rows: 1

   * - Circuit, measure
     - tt
     - ss_cold
     - ff_hot
   * - Before, 24 to 30 ns after EN falls
     - 15.4
     - 11.9
     - 19.4
   * - Before, DC with EN low
     - 17.45
     - 13.44
     - 21.91
   * - Shared replica, DC with EN low
     - 14.22
     - 10.84
     - 17.97

A scratch copy of the ``enable`` netlist at each corner, with a 0 V source in the supply of each
block and an ``op`` with EN low, split the 21.8 uA at ff_hot into 7.1 uA in ``mvib_hold``,
9.0 uA in ``follower`` and 5.4 uA in ``doubler``. Most of it is the two replicas of the core's
half branch that hold the core's VL level and the followers' level while EN is low, at 1/100 and
1/200 of the branch.

Attempt 1: ``mvib_hold``'s replica at 1/200, with the followers' replica sizes (0.15u/0.35u upper
device, 0.6u header, 660u source resistor) and its lower device set for HOLD's level. The
lower device can't be scaled below 0.63u without a narrow-width shift, so the current fell by
less than half. With 0.63u HOLD sat 20 to 30 mV above its level, and with 0.75u it drew 20.19 uA
at ff_hot and sat 16 mV low there.

Attempt 2: the same with a 1 um long lower device. It drew 19.2 to 19.9 uA at ff_hot, but HOLD
tracked its level only to within 30 to 55 mV across the corners.

Attempt 3: one replica for both holds. The followers drop their own replica of the core's
drain level and take DR from ``mvib_hold``'s replica, which sits 51 to 77 mV higher, and their
replica follower is resized (0.2u/0.13u on a 0.35u/0.5u sink) so that SR keeps its level at
ff_hot (-0.6 mV), where the doubler's gate clamp is weakest, and comes 26 mV lower at ss_cold and
14 mV lower at tt.

Decision: attempt 3 is the circuit. With it, at tt, ss_cold and ff_hot on the extracted cells,
``quad_gate_settling`` reads 1.09, 1.09 and 1.04 ns (1.31, 1.49 and 1.05 ns before),
``bias_settling`` 0.43, 0.65 and 0.42%, ``frequency_settling`` 0.047, 0.024 and 0.056%, and
``restart`` 2.91, 2.61 and 3.58 ns.
