Band before and after extraction
================================

Question: how far does drawing ``mvib`` and ``quad`` move the band at tt, and do the locked band
rows hold on the extraction?

Runs: ``signoff run signoff/schematic.toml`` on commit 3387edf (every block as schematic, the
drawn cells without wire loads) and the ``tune`` bench of ``signoff run signoff/chirp.toml``
(``mvib`` and ``quad`` from signoff's extraction) on commit b7c411a, whose circuits differ from 3387edf
in comments only. Figures at OUT, seven VTUNE points from 0 V to
VDD.

.. list-table::
   :header-rows: 1

   * - Netlist, tt
     - fmin (GHz)
     - fmax (GHz)
     - centre (GHz)
     - at VDD/2 (GHz)
     - ratio
   * - schematic, no wire loads
     - 3.341
     - 5.764
     - 4.553
     - 4.311
     - 1.725
   * - schematic, estimated wire loads
     - 3.252
     - 5.307
     - 4.279
     - 4.121
     - 1.632
   * - extracted
     - 3.168
     - 4.736
     - 3.952
     - 3.892
     - 1.495
   * - shift
     - -5.2%
     - -17.8%
     - -13.2%
     - -9.7%
     -

The extracted band at the other corners is 3.125 to 4.546 GHz at ss_cold (ratio 1.455) and
3.321 to 4.998 GHz at ff_hot (ratio 1.505).

The top of the band falls most, because the varactor is then at its smallest capacitance and the
wiring and junctions that extraction adds are the largest share. About 7 points of the 17.8% come
from the extraction counting the varactor's junctions twice (``runs/mvib_layout_attempts.rst``),
and the schematic's drawn cells carry no wire loads since they were drawn, which lifts its band
by about 9% against the first cut's schematic. Decision: the locked band rows hold on the
extraction (band_high keeps 0.24 GHz over 4.5 GHz).

Without wire loads the schematic's own row band_low_schematic missed 3.3 GHz by 41 MHz. The
drawn cells' schematics can't hold the kit's ``cparasitic`` loads, because LVS reads them as
ideal elements (``signoff run signoff/mvib.toml`` failed LVS with them in place). Their
estimates now sit in ``circuits/mvib_wires.inc`` and ``circuits/quad_wires.inc``, and ``make
schematic`` places them inside each subcircuit for ``signoff/schematic.toml`` only. The third
row of the table comes from ``signoff sim signoff/schematic.toml tune --corner tt --samples 0``
on commit d6d117a, and both schematic rows are met there. From the schematic with its estimated
loads to the extraction, the band falls by 2.6% at fmin, 10.8% at fmax and 7.6% at the centre.
