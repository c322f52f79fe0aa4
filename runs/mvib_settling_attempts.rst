Multivibrator enable settling attempts
======================================

Every figure below is from the schematic (every block with its ``cparasitic`` wire loads), simulated
with ``signoff sim`` and no mismatch. The drift is ``frequency_settling`` from the ``enable`` bench,
the frequency over ten cycles from 15 ns after EN against ten cycles from 38 ns. Node waveforms
come from a copy of the ``enable`` bench that also saves VCTL, XL, XR, VL, VR, HOLD, NB, G3 and G4
and stops at 60 ns. Its drift reads within 0.03 % of the ``enable`` bench.

Attempt 1 (starting point, ``enable``, schematic)
-------------------------------------------------

XL and XR return through 1.5 kohm to VL and VR, and 34 fF plates on ENB compensate the charge
that M3 and M4 release onto G3 and G4 at enable.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Drift (%)
     - 0.247
     - 0.599
     - 0.108
   * - NB settling (ns)
     - 0
     - 1.33
     - 0

At ss_cold (mid-tuning) the core frequency fell from 1.937 to 1.921 GHz between 14 and 38 ns
after EN. Over the same time VCTL - XL rose by 3.2 mV, of which XL gave 2.4 mV and VCTL 0.8 mV.
VL dips by about 0.1 V at enable, before the upper pair takes the branch current, and XL follows
only the capacitive-divider share of the dip. XL was left 4 mV above VL and came back through
1.5 kohm against the coupling plate and the varactor with an 11 ns time constant (7.7 ns at tt).
VCTL lagged the charge that the varactor gates drew as XL moved. At mid-tuning the varactor sits on
its C-V step, and the frequency moves by about 0.2 % for each mV of VCTL - XL at ss_cold.

Attempt 2 (``enable``, schematic)
---------------------------------

XRB1 and XRB2 cut to 0.5 kohm (36.4u), so XL and XR settle in about 4 ns at ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Drift (%)
     - 0.012
     - 0.326
     - 0.278

XL now stays within 0.2 mV of VL from 14 ns. The rest of the drift follows the core current. At
enable, G3 and G4 took a net 16 fC from NB at ss_cold and gave back 13 fC at ff_hot, so NB dipped
by 5.3 mV (ss_cold) or rose by 4.5 mV (ff_hot) and recovered with the bias master's time constant.
Between 15 and 38 ns NB still moved by 0.7 mV at ss_cold and by 1 mV at ff_hot. The core current
moves the common mode of D1 and D2 through the loads, VL and XL follow it, and VL moved 1.4 mV for
each mV of NB. The fixed ENB plates give 37 fC at ss_cold and 45 fC at ff_hot, while the charge
released grows with the drain step of M3 and M4, from VSS to the hold level (0.19 V at ss_cold,
0.48 V at ff_hot). No plate size on ENB suits both corners.

Attempt 3 (probe copy of ``enable``, schematic)
-----------------------------------------------

The ENB plates replaced by a 16u/1u NMOS with its source and drain on ENB, so that the
compensation follows the channel charge of M3 and M4. Drift 0.688 % at ss_cold and 0.317 % at
ff_hot. The device's channel loads G3 and G4 while the core runs, which lowers the cross-coupling,
so this was dropped.

Attempt 4 (``enable``, ``tune``, ``spur``, schematic)
-----------------------------------------------------

The charge that both gates needed from their plates, found from the NB charge at the three corners,
fits 22 fC + 163 fF x HOLD. Each gate now has 86 fF to a node K that is held at HOLD while disabled
(0.3u/0.13u switch on ENB) and pulled to VSS at enable (1u/0.13u switch on EN), and 9 fF on ENB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Drift (%)
     - 0.056
     - 0.002
     - 0.094
   * - Restart (ns)
     - 4.99
     - 3.60
     - 6.13

NB moved by under 0.15 mV between 15 and 38 ns at ss_cold and ff_hot. ``spur`` at tt gave
-25.51 dBm at VTUNE = 0 against -25.20 dBm for attempt 1 and -25.35 dBm for attempt 2. One shared K
is a virtual ground for the differential swing, so the 86 fF plates loaded G3 and G4.

Attempt 5 (``enable``, ``tune``, ``spur``, ``varactor_cv``, ``mvib_osc``, schematic)
------------------------------------------------------------------------------------

K split into K3 and K4, each pulled to VSS by a weak switch that settles the plate's charge within
a few ns of EN but leaves it floating at f0. With 0.3u/0.5u pull-downs the drift was 0.117, 0.035
and 0.169 % (tt, ss_cold, ff_hot) and ``spur`` gave -25.33 dBm. The 0.6u/0.5u pull-downs below are
the state in ``circuits/mvib.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Drift (%)
     - 0.073
     - 0.004
     - 0.118
   * - NB settling (ns)
     - 0
     - 0
     - 0
   * - Disabled current (uA)
     - 7.65
     - 5.93
     - 9.87
   * - Restart (ns)
     - 4.98
     - 3.60
     - 6.11
   * - IBIAS while disabled (V)
     - 0.486
     - 0.546
     - 0.429
   * - fout at VTUNE = 0, VDD/2, VDD (GHz, ``tune``)
     - 5.509, 4.209, 3.284
     - 5.224, 3.853, 3.226
     - 5.840, 4.685, 3.448
   * - Tuning ratio
     - 1.677
     - 1.619
     - 1.694
   * - c_ratio and vctl_mid_v (``varactor_cv``)
     - 2.896, 0.675 V
     - 2.817, 0.594 V
     - 2.975, 0.772 V
   * - Core current, highest (mA, ``mvib_osc``)
     - 1.495
     - 1.342
     -
   * - Start-up at VTUNE = 0 (ns, ``mvib_osc``)
     - 2.29
     - 4.76
     -

``spur`` at tt gave 39.24 dB of spur rejection, -25.36 dBm at VTUNE = 0 and 14.03 mW. The 0.15 dB
below attempt 1 comes with the 0.5 kohm returns, which also raise the core frequency at VTUNE = 0
from 2.731 to 2.753 GHz. The restart after a 30 ns disabled spell is slower at tt and ff_hot
(4.05 and 3.25 ns in attempt 1). At ff_hot HOLD was still at 0.59 V 29 ns after EN fell, against
0.48 V before the first enable, so K3 and K4 step by more than the drains of M3 and M4 do.
