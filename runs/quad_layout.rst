Drawn quad, first layout
========================

The question was whether the drawn quad, with its tails and tail resistors, keeps the doubler's
spur rejection when the extracted netlist replaces the schematic. The answer comes from
``signoff run signoff/quad.toml`` on commit 3706b18, which runs ``benches/doubler_only.sp`` at the
three corners on the extraction of ``build/quad.gds`` (``make layout``), with no mismatch.

Layout
------

Every device is split into two halves placed in diagonal quarters of the array, so that XM1 and
XM3, XM2 and XM4, the two tail switches and the two tail resistors each have their centroid at the
array's centre. A quarter holds one row of the quad (a dummy, the small device, the large device,
a dummy), one row with its tail switch between two dummies, and half of one tail resistor in four
20 um segments. The left and right halves are mirror images with GA and GB, T1 and T2, and R1 and
R2 exchanged. Nets that join diagonal quarters cross in a channel down the centre, on Metal3 trunks
and Metal4 jogs placed so that each net of a pair has the same length of every metal. A ptap1 ring
surrounds the array, and a ptap1 column runs beside the channel on either side.

Results
-------

All figures are from the extracted layout (Magic, capacitance only), commit 3706b18.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC (kit deck)
     - no violation
   * - LVS
     - 8 devices and 6 ports match
   * - Area
     - 3771 um2 (51.9 um x 72.7 um)
   * - ``doubler_only.spur_db_200``, tt / ss_cold / ff_hot
     - 67.1 / 74.9 / 64.7 dB (at least 45)
   * - The same with the ``swapped_quarter`` fault
     - 38.9 / 40.6 / 37.2 dB
   * - ``layout/rules.py``, LU.b
     - 7.67 um largest distance (at most 20)
   * - ``layout/rules.py``, smallest wide-line space
     - Metal1 0.62 um, Metal2 0.60 um, Metal3 0.60 um

The wiring capacitance per net, summed over every extracted capacitor on the net (to VSS and to
other nets), is listed below. The total that ``pex`` reports is 234 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitance (fF)
     - of which to VSS (fF)
   * - GA / GB
     - 19.16 / 19.13
     - 7.63 / 7.64
   * - DOUT
     - 13.03
     - 4.37
   * - T1 / T2
     - 33.26 / 33.21
     - 3.63 / 3.69
   * - R1 / R2
     - 13.27 / 12.94
     - 3.96 / 3.99

On the schematic, ``doubler_only`` gives 194.8 dB at tt, because nothing there is unbalanced
(``signoff sim signoff/chirp.toml doubler_only --corner tt``, commit 6f6f365, with the wire loads
that ``circuits/quad.sp`` still had). In a scratch copy of that run's deck, not committed, 2 fF
more on T1 alone lowered it to 50.6 dB, 2 fF on R1 to 52.4 dB and 2 fF on GA to 56.4 dB. The pairs
must therefore stay balanced to well under 1 fF. R1 and R2 differ by 0.33 fF, the largest
imbalance left, which by the same scaling accounts for about 68 dB.

Decision
--------

The layout is kept as the first cut. The spur row holds with about 20 dB of margin, and the
planted fault shows that the row drops under its limit when a single quarter leaves the
common-centroid order.
