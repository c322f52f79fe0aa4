Varactor ratio on the extraction
================================

Question: the row ``varactor_ratio`` (capacitance across VL and VR over VTUNE = 0 V to VDD, at
least 2.6) misses on the extracted ``mvib`` at every corner. How much of the loss is the drawn
wiring, and how much is the extraction's junction count (``doc/design_notes.rst``, "Varactor
junctions counted twice in the extraction")?

Runs on commit d6d117a. The first column is ``signoff sim signoff/chirp.toml varactor_cv
--corner CORNER --samples 0``. For the second, the run's own ``cells.spice`` was copied, every
``as=0``, ``ad=0``, ``ps=0`` and ``pd=0`` was set to ``1e-24`` with ``sed -E 's/ (as|ad|ps|pd)=0
/ \1=1e-24 /g'`` (twice, for adjacent keys), and the run's ``run.sp`` was run again on it with
ngspice and the run's own ``.spiceinit``. The kit's model then adds no default junction to the
fingers that the extraction wrote with zero area, so each junction is counted once. The copy is
a diagnostic, not a sign-off figure.

.. list-table:: ``varactor_cv``, extracted ``mvib``
   :header-rows: 1

   * - Corner
     - Ratio, signoff's extraction
     - Ratio, junctions counted once
     - Cmin, Cmax (fF), junctions once
   * - tt
     - 2.351
     - 2.691
     - 253, 681
   * - ss_cold
     - 2.303
     - 2.652
     - 263, 698
   * - ff_hot
     - 2.396
     - 2.724
     - 242, 661

Decision: the drawn wiring leaves the ratio above 2.6 at every corner, and the miss comes from
the extraction's default junctions (about 85 um2 on each of XL and XR). The row stays in
``signoff/pending`` with a reason that starts with ``tool:``. The schematic with its estimated
wire loads stands in for it, as the own row ``varactor_ratio_schematic`` in
``signoff/schematic.toml``.

The same junctions lower the top of the band, so every figure that signoff prints there comes
from a core slower than the drawn one. The ``amplitude`` bench at ss_cold was run both ways in
the same manner (``signoff sim signoff/chirp.toml amplitude --corner ss_cold --samples 0``,
commit d6d117a, then the copy with junctions counted once in both drawn cells).

.. list-table:: ``amplitude``, ss_cold, top of the band
   :header-rows: 1

   * - Figure
     - Signoff's extraction
     - Junctions counted once
   * - Core frequency (GHz)
     - 2.273
     - 2.453
   * - Core swing (mV)
     - 298
     - 251
   * - Quad input (mV, row ``quad_input`` at least 150)
     - 161
     - 134
   * - pout (dBm)
     - -28.1
     - -30.8
   * - Quad input at mid-band (mV)
     - 204
     - 199

Decision: the row ``quad_input`` passes on signoff's extraction but would miss on the drawn
circuit by 16 mV. The case is listed in ``signoff/pending`` under its own key, with these
figures, and is not mended yet.
