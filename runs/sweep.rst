Nine tuning points at each corner
=================================

Question: can the worst point of ``pout``, ``spur`` or start-up fall between the three tuning
points (0, VDD/2 and VDD) of the CI bench ``spur``?

Run: ``make sweep`` on commit d6d117a (``signoff sim runs/long.toml spur_sweep --corner
tt,ss_cold,ff_hot --samples 0 -j 3 --out build/sweep``), mvib and quad extracted, no mismatch.
The deck is ``benches/spur_sweep.sp``, the same ``spur.inc`` as the CI bench with nine points
from VTUNE = 0 V to VDD. The figures are from the run's ``post.log``.

.. list-table:: Spur rejection (dB) and pout (dBm) against VTUNE
   :header-rows: 1

   * - VTUNE / VDD
     - tt f0 (GHz)
     - tt
     - ss_cold f0 (GHz)
     - ss_cold
     - ff_hot f0 (GHz)
     - ff_hot
   * - 0
     - 2.366
     - 68.2, -24.28
     - 2.273
     - 69.2, -28.10
     - 2.498
     - 68.2, -26.04
   * - 0.125
     - 2.362
     - 69.1, -24.26
     - 2.270
     - 69.0, -28.07
     - 2.492
     - 65.4, -25.98
   * - 0.25
     - 2.357
     - 68.1, -24.23
     - 2.266
     - 67.7, -28.03
     - 2.486
     - 68.0, -25.93
   * - 0.375
     - 2.312
     - 68.0, -24.01
     - 2.207
     - 72.6, -27.46
     - 2.459
     - 65.4, -25.73
   * - 0.5
     - 1.945
     - 69.7, -22.76
     - 1.812
     - 70.3, -25.47
     - 2.136
     - 69.9, -23.95
   * - 0.625
     - 1.675
     - 72.8, -22.50
     - 1.628
     - 75.2, -25.24
     - 1.779
     - 71.6, -23.08
   * - 0.75
     - 1.617
     - 72.3, -22.50
     - 1.588
     - 71.8, -25.23
     - 1.700
     - 71.9, -23.02
   * - 0.875
     - 1.596
     - 70.9, -22.51
     - 1.571
     - 73.9, -25.23
     - 1.673
     - 73.0, -23.00
   * - 1
     - 1.584
     - 71.4, -22.52
     - 1.562
     - 74.7, -25.23
     - 1.659
     - 72.9, -23.00

Start-up is longest at VTUNE = 0 V at every corner (2.60, 3.97 and 2.82 ns at worst, against
20 ns), and power does not move with VTUNE (14.70 mW at tt).

pout is lowest at VTUNE = 0 V at every corner, which the CI bench covers. The spur is lowest
between the CI bench's points: 67.96 dB at 0.375 VDD at tt (68.15 dB at the CI points), 67.73 dB
at 0.25 VDD at ss_cold (69.2 dB) and 65.38 dB at 0.375 VDD at ff_hot (68.17 dB). These points lie
on the top plateau of the tuning curve, where f0 moves by less than 3% from 0 V to 0.375 VDD, and
the figure scatters there by 3 dB from point to point at 35 dB over the specification's 30 dB.
Note also that most of the tuning happens between 0.375 and 0.625 VDD, where f0 falls by 28%.

A second draw of the seed noise tells a tuning point from the scatter. The ff_hot deck of the run
was copied with ``.option seed=2`` in place of ``seed=1`` and its loop cut to the first four
points, and run again with ngspice and the run's own ``.spiceinit`` (post-processed with
``python3 -m chirp.spectrum --points 4``). The trrandom source draws from that seed, so only the
noise changes.

.. list-table:: ff_hot, spur rejection (dB) with two draws of the seed noise
   :header-rows: 1

   * - VTUNE / VDD
     - seed 1
     - seed 2
   * - 0
     - 68.2
     - 68.7
   * - 0.125
     - 65.4
     - 69.6
   * - 0.25
     - 68.0
     - 67.8
   * - 0.375
     - 65.4
     - 68.6

Decision: the two low points at ff_hot come from the draw of the seed noise, not from the tuning
point, because another draw moves them by 3 to 4 dB while VTUNE = 0 moves by 0.5 dB. The spur
scatters by about 2 dB either way from draw to draw at 35 dB over the specification's 30 dB. The
sweep finds no tuning point worse than the CI bench's, and the CI bench keeps its three points.
Note also that start-up moved from 2.8 to 3.6 ns at ff_hot with the second draw.
