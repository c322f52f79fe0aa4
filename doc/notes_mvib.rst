Drawn multivibrator core
========================

Extracted core stops at the enable edge
---------------------------------------

The first run of ``mvib_cell`` on the extracted core stopped at 1 ns with "Timestep too small"
on the branch of the EN source. The bench drove EN from an ideal pulse source, and the
extraction adds wiring capacitance from EN to VL, VR, SL and SR, which the source then charges
in zero time at the edge. The schematic, with its EN load to ground alone, ran. EN is now driven
through 50 ohm, as in ``benches/harness.inc``.

Varactor junctions counted twice in the extraction
--------------------------------------------------

The extracted core runs 9.4% below the schematic with its wire loads at the top of the band
(``mvib_cell`` at tt), and most of the loss is not wiring. Magic writes the diffusion area of a net once, on the first
device that touches it, and writes ``as=0 ps=0`` for the other fingers of a device whose source
and drain are the same net. The kit's ``sg13_lv_nmos`` computes default junction areas when
``as`` is zero, so 50 of the 52 varactor fingers on each side get 1.7 um2 and 10.7 um of source
junction on top of the total that Magic already gave. That adds about 85 um2 of junction to XL
and to XR, against about 94 um2 drawn. A copy of the extracted netlist with these zeros set to
1e-24 ran at 2.573 GHz instead of 2.382 GHz at VTUNE = 0 V. This is a fault of the extraction
as signoff runs it, not of the layout, and the figures that signoff reports still carry it.

Bottom plates of the coupling capacitors
----------------------------------------

A 50u x 50u plate carries about 24 fF from its Metal5 bottom plate to the substrate in Magic's
extraction, which is far below the 75 fF that the schematic's wire load assumed on VL. The
coupling capacitors were turned so their bottom plates sit on XL and XR. A load there is in
series with the 3.8 pF coupling and costs 0.07% of the core frequency per femtofarad at the top
of the band, against 0.09% on VL and VR.
