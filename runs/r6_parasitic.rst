Wiring capacitance on the core (R6)
===================================

``tune`` at tt was run once more with 10 fF from each of D1, D2, VL and VR to ground, added by a
copy of the deck (``runs/r6/tune_r6.sp``, scratch, not committed) on the schematic of the same
circuits. The figures are from the schematic with these four ideal capacitors, not from an
extracted layout. The run was repeated after the core's settling fix, which changed the
varactor's bias resistors; both are listed.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - schematic
     - with 4 x 10 fF
     - shift
   * - Output at VTUNE = 0 V (GHz)
     - 5.508 (5.464 before the fix)
     - 5.321 (5.278)
     - -3.4%
   * - Output at VTUNE = VDD/2 (GHz)
     - 4.207 (4.199)
     - 4.049 (4.041)
     - -3.8%
   * - Output at VTUNE = VDD (GHz)
     - 3.284 (3.271)
     - 3.176 (3.163)
     - -3.3%
   * - Tuning ratio
     - 1.677 (1.671)
     - 1.675 (1.669)
     -

Every band row still holds with this load, and the top of the band keeps 0.82 GHz over 4.5 GHz.
The 10 fF per node is a guess at wiring; the drawn ``mvib`` and its extraction replace it.
