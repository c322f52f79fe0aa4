Multivibrator and varactor bias attempts
========================================

Every figure below is from the schematic (``mvib``, ``vbias`` and ``follower`` with their
``cparasitic`` wire loads), simulated with ``signoff sim`` on the block benches ``mvib_osc`` and
``varactor_cv``. The frequency drift compares the frequency 15 to 23 ns after EN with the frequency
45 to 55 ns after EN, and the hold error is HOLD before enable minus the running mean of VL.

Attempt 1 (present state, ``mvib_osc`` and ``varactor_cv``, schematic)
-----------------------------------------------------------------------

XL and XR are returned through 5 kohm to HOLD, the coupling capacitors are 11.8 pF, the varactor
is 160u/0.5u, and ``vbias`` gives VCTL = 0.9 VTUNE + 0.1 VDD with a 1 pF filter. The bench then
measured the early frequency over five cycles from 3 ns after EN and ran the divider from the core
supply. Only tt was run.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - VTUNE = 0
     - VDD/2
     - VDD
   * - f0 (GHz)
     - 2.513
     - 2.120
     - 1.652
   * - Swing (mV)
     - 306
     - 362
     - 390
   * - Core current (mA)
     - 1.39
     - 1.39
     - 1.38
   * - Start-up (ns)
     - 2.40
     - 1.66
     - 1.36
   * - Early against late frequency (%)
     - 0.40
     - -3.17
     - -0.28
   * - Hold error (mV)
     - -13.1
     - -21.7
     - -28.2

The disabled current read 30.9 uA, most of it the divider. ``varactor_cv`` gave c_ratio 2.48 and
vctl_mid_v 0.675 V. ``mvib_osc`` took 30 s of CPU.

The drift comes from two slow paths. A VL step at enable leaves XL off its bias, which recovers
through 5 kohm and 11.8 pF (59 ns), and the varactor's charge step at enable moves VCTL, which
recovers through about 4.5 kohm and the gate capacitance.

Attempt 2 (``mvib_osc``, ``varactor_cv``, schematic)
------------------------------------------------------

Changes:

- XL and XR are returned through 1.5 kohm across the coupling capacitor, so they follow the running
  mean of VL and VR and only the capacitive-divider share of a VL step is left to settle (7 ns).
- Coupling capacitors cut to 3.8 pF (75 fF bottom-plate load), varactor widened to 260u/0.5u.
- ``vbias``: 1.6 kohm against 23.8 kohm, 0.2 pF filter.
- Replica load cut to 1644u so that HOLD meets the running mean of VL at mid-tuning (tt).
- Bench: drift over the windows above (tran 57 ns), the divider on AUX, and a bias master of their
  own for the followers, whose enable step moved NB by 16 mV.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - VTUNE = 0
     - VDD/2
     - VDD
   * - f0 (GHz)
     - 2.683
     - 2.102
     - 1.635
   * - Swing (mV)
     - 278
     - 360
     - 385
   * - Core current (mA)
     - 1.36
     - 1.37
     - 1.37
   * - Start-up (ns)
     - 3.76
     - 1.66
     - 1.37
   * - Frequency drift (%)
     - 0.089
     - 0.042
     - 0.062
   * - Hold error (mV)
     - 15.6
     - 2.7
     - -3.0

``varactor_cv`` at tt: c_ratio 2.92, vctl_mid_v 0.692 V. The disabled current was 10.13 uA, just
over the 10 uA goal, because the replica at 1/100 draws 10 uA.

Attempt 3 (``mvib_osc``, schematic)
-------------------------------------

The replica was scaled to 1/200 (3.4 to 6 uA). At tt the mid-tuning drift was 0.045 % with a
hold error of 2.5 mV (mid-tuning only).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - f0 at VTUNE = 0, VDD/2, VDD (GHz)
     - 2.541, 1.920, 1.613
     - 2.831, 2.331, 1.705
   * - Swing at VTUNE = 0 (mV)
     - 126
     - 236
   * - Start-up at VTUNE = 0 (ns)
     - 15.3
     - 2.8
   * - Drift at VTUNE = 0, VDD/2, VDD (%)
     - 0.27, 0.61, 0.10
     - 0.12, 0.35, 0.07
   * - Hold error at VDD/2 (mV)
     - 34.3
     - -14.1
   * - Disabled current (uA)
     - 3.9
     - 6.1

At ss_cold M3 and M4 sat in triode (VDS 0.107 V against a VDSAT of 0.158 V), so the top of the
band barely started. The narrow replica current also missed the branch by up to 15 % across
corners, which left large hold errors.

Attempt 4 (``mvib_osc``, schematic)
-------------------------------------

Header 120u, drain switches 30u, shared source resistor 22 ohm and M3, M4 80u, for headroom at
ss_cold, with the cross capacitors raised to 100 fF for loop gain at the top of the band. The
enable compensation was cut to 4.9u and the replica load retuned. At tt the mid-tuning drift was
0.008 % (mid-tuning only).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - f0 at VTUNE = 0, VDD/2, VDD (GHz)
     - 2.489, 1.886, 1.586
     - 2.749, 2.252, 1.674
   * - Start-up at VTUNE = 0, VDD/2, VDD (ns)
     - 4.84, 2.53, 2.22
     - 1.81, 1.01, 1.21
   * - Drift at VTUNE = 0, VDD/2, VDD (%)
     - 0.20, 0.70, 0.13
     - 0.10, 0.37, 0.05
   * - Hold error at VDD/2 (mV)
     - 40.8
     - -15.7

A mid-tuning run with the waveforms showed that at ss_cold NB dips by 11 mV at enable and recovers
with the bias master's time constant (about 8 ns), and that VCTL still took about 7 ns to settle.

Attempt 5 (``mvib_osc``, schematic)
-------------------------------------

- ``vbias``: VCTL = 0.95 VTUNE + 0.05 VDD with 0.3 kohm against 24.7 kohm, so VCTL sees 1.3 kohm
  and recovers in about 3.5 ns.
- Replica at 1/100 with header, switch, M3 (0.8u/0.5u) and source resistor scaled together. Its
  current follows the branch within 6 % at every corner.
- Enable compensation 4.5u, replica load 3470u.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at VTUNE = 0, VDD/2, VDD (GHz)
     - 2.609, 2.167, 1.603
     - 2.492, 2.000, 1.586
     - 2.755, 2.387, 1.674
   * - Start-up, worst (ns)
     - 1.98
     - 4.47
     - 1.77
   * - Drift at VTUNE = 0, VDD/2, VDD (%)
     - 0.10, 0.18, 0.06
     - 0.15, 0.19, 0.08
     - 0.12, 0.34, 0.05
   * - Hold error at VDD/2 (mV)
     - -7.7
     - 16.7
     - -18.2

Attempt 6 (``mvib_osc``, ``varactor_cv``, schematic)
------------------------------------------------------

Enable compensation 4.6u and replica load 3440u, which split the NB step and the hold error
between ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at VTUNE = 0 (GHz)
     - 2.609
     - 2.492
     - 2.754
   * - f0 at VDD/2 (GHz)
     - 2.166
     - 2.001
     - 2.386
   * - f0 at VDD (GHz)
     - 1.602
     - 1.586
     - 1.674
   * - f0(VTUNE = 0) / f0(VDD)
     - 1.628
     - 1.572
     - 1.646
   * - Swing at VTUNE = 0, VDD/2, VDD (mV)
     - 368, 415, 437
     - 279, 355, 378
     - 345, 402, 448
   * - Core current, highest (mA)
     - 1.496
     - 1.344
     - 1.616
   * - Start-up at VTUNE = 0, VDD/2, VDD (ns)
     - 2.33, 1.65, 1.38
     - 4.47, 2.52, 2.21
     - 1.78, 0.98, 0.73
   * - Drift at VTUNE = 0, VDD/2, VDD (%)
     - 0.096, 0.116, 0.064
     - 0.171, 0.260, 0.091
     - 0.116, 0.290, 0.055
   * - Hold error at VTUNE = 0, VDD/2, VDD (mV)
     - 3.9, -6.1, -12.7
     - 28.6, 18.3, 14.1
     - -6.8, -15.9, -23.6
   * - Disabled current (uA)
     - 6.3
     - 5.2
     - 7.4
   * - Load (ohm) and gm1*R at VDD/2
     - 258, 1.59
     - 251, 1.52
     - 253, 1.56
   * - c_ratio
     - 2.86
     - 2.78
     - 2.93
   * - vctl_mid_v (V)
     - 0.676
     - 0.611
     - 0.757

``mvib_osc`` took 37 s of CPU at tt and ``varactor_cv`` 1.5 s. The drift at ff_hot and ss_cold
(0.29 % and 0.26 % at mid-tuning) has little margin. Its remaining causes are the NB step at
enable, which the fixed cmim compensation can't null at both corners, and the hold error, whose
offset across corners came from the oversized replica M1R (0.94u) at a fifth of the branch's
current density.

Attempt 7 (``mvib_osc``, ``varactor_cv``, schematic)
------------------------------------------------------

Replica M1R scaled to 0.2u/0.13u. With its load at 1560u, HOLD stood 46 to 53 mV above the DC
level of VL at the three corners, a spread of 7 mV against 38 mV with the 0.94u device. The load
was then set to 1865u for 27 mV at tt, and the enable compensation to 4.7u. This is the state in
``circuits/``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at VTUNE = 0 (GHz)
     - 2.609
     - 2.492
     - 2.758
   * - f0 at VDD/2 (GHz)
     - 2.166
     - 2.001
     - 2.391
   * - f0 at VDD (GHz)
     - 1.602
     - 1.586
     - 1.677
   * - f0(VTUNE = 0) / f0(VDD)
     - 1.628
     - 1.572
     - 1.644
   * - Swing at VTUNE = 0, VDD/2, VDD (mV)
     - 368, 414, 437
     - 279, 355, 378
     - 347, 403, 448
   * - Core current, highest (mA)
     - 1.496
     - 1.344
     - 1.618
   * - Start-up at VTUNE = 0, VDD/2, VDD (ns)
     - 2.34, 1.64, 1.38
     - 4.48, 2.55, 2.22
     - 1.79, 0.98, 1.19
   * - Drift at VTUNE = 0, VDD/2, VDD (%)
     - 0.095, 0.031, 0.077
     - 0.173, 0.197, 0.083
     - 0.091, 0.188, 0.038
   * - Hold error at VTUNE = 0, VDD/2, VDD (mV)
     - 8.5, -2.1, -8.4
     - 15.0, 4.6, 0.4
     - 11.4, 2.7, -6.8
   * - Disabled current (uA)
     - 6.3
     - 5.2
     - 7.4
   * - Load (ohm) and gm1*R at VDD/2
     - 258, 1.59
     - 251, 1.52
     - 253, 1.56
   * - c_ratio
     - 2.86
     - 2.78
     - 2.93
   * - vctl_mid_v (V)
     - 0.680
     - 0.596
     - 0.774

``mvib_osc`` took 42 s of CPU at tt on a shared machine and ``varactor_cv`` 1.5 s. The worst drift
is 0.197 % (ss_cold, mid-tuning). The top of the band at tt (2.609 GHz against 2.6 GHz) and the
start-up at the top of the band at ss_cold (4.48 ns against 5 ns) have little margin, because the
cross capacitors trade one against the other. The core current at tt (1.496 mA at VTUNE = VDD) is
also close to its 1.5 mA goal.
