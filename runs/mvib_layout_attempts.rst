Drawn multivibrator core
========================

Attempt 1 (layout ``fb0520f``)
------------------------------

Question: does the drawn ``mvib`` keep the band, and which wiring costs the most at the top of
the band?

The layout is drawn by ``layout/mvib.py`` (``make layout``) and judged by
``signoff run signoff/mvib.toml -j 2``, which passed DRC, LVS and the row ``core_tuning_ratio``
on the extraction. The deck is ``benches/mvib_cell.sp``: the core with ``mvib_hold``, ``vbias``
and the followers' load, the seed gated on at EN, and the frequency over ten periods from 20 ns.
The schematic rows were run with ``signoff sim signoff/mvib.toml mvib_cell --corner tt
--schematic``, once on ``circuits/mvib.sp`` as committed and once on the copy of ``6f6f365``,
which still had its wire loads.

.. list-table:: Core frequency at tt, ``mvib_cell``
   :header-rows: 1

   * - Netlist
     - VTUNE = 0 V (GHz)
     - VDD/2 (GHz)
     - VDD (GHz)
     - Ratio
   * - Schematic with wire loads (``6f6f365``)
     - 2.629
     - 2.050
     - 1.609
     - 1.634
   * - Schematic without wire loads (``fb0520f``)
     - 2.885
     - 2.170
     - 1.677
     - 1.721
   * - Extraction (``fb0520f``)
     - 2.382
     - 1.964
     - 1.596
     - 1.493
   * - Extraction, varactor junctions counted once
     - 2.573
     - 2.042
     - 1.625
     - 1.583

The last row is a copy of the extracted run in which the ``as=0 ps=0`` of the varactor's fingers
were set to 1e-24, so the kit does not add its default junctions (``doc/notes_mvib.rst``). It is
a diagnostic, not a signoff figure. The row ``core_tuning_ratio`` read 1.4926 at tt, 1.4559 at
ss_cold and 1.5017 at ff_hot.

.. list-table:: Extracted wiring capacitance to every other net (``fb0520f``)
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - D1, D2
     - 5.95, 5.66
     - VL or VR 2.37, VSS 1.70, each other 1.23
   * - VL, VR
     - 23.78, 23.88
     - VSS 10.6, XL or XR 3.74, SL or SR 3.40, D1 or D2 2.35
   * - G3, G4
     - 20.12, 20.51
     - VSS 10.3 and 10.6, VS 2.44 and 2.89, each other 2.19
   * - XL, XR
     - 47.33, 47.33
     - VSS 29.1, VCTL 14.3, VL or VR 3.74

Removing the wiring capacitors of one pair of nets from the corrected copy raised the frequency
at VTUNE = 0 V by 3.3% for XL and XR, 2.2% for VL and VR, 2.0% for D1 and D2 and 0.4% for G3 and
G4. XL and XR cost the most: the coupling plate's Metal5 bottom plate gives about 24 fF to the
substrate and the varactor's contact metal gives 14 fF to its own gates. Per femtofarad, D1 and D2
cost the most (0.34%).

The whole circuit was run on the extracted core through a local configuration that adds
``[[cell]] name = "mvib"`` with the layout to a copy of ``signoff/chirp.toml``. On layout
``fb0520f``, ``tune`` at tt gave 4.966 GHz at VTUNE = 0 V, 4.027 GHz at VDD/2 and 3.255 GHz at VDD
(ratio 1.526), against 5.508, 4.207 and 3.284 GHz on the schematic. Every locked row of
``tune`` in ``signoff/chirp.limits.toml`` holds there, and the project's ``band_high_schematic`` (5.2 GHz) is
missed. On layout ``19ddc62`` the same run gave 4.954 GHz at the top, and its corrected copy 5.373,
4.181 and 3.311 GHz. On layout ``e92eda7``, ``spur`` at ss_cold ran, but
``chirp.spectrum`` refused its records because 19 samples at the EN edge print the same time.
With those samples dropped from a copy, the start-up at VTUNE = 0 V read 3.8 ns.

Decision: the layout is kept as the first cut. The band rows hold on the extraction with 0.47 GHz
over 4.5 GHz at OUT, and most of the 9.4% loss at the top of the core's band is the junction
count, not wiring.
