Output buffer attempts
======================

Attempt 1 (block benches ``outbuf_drive``, ``outbuf_gain``, ``preamp_loop``, schematic)
-------------------------------------------------------------------------------------------

Preamplifier 40u/0.13u cascode at 0.95 mA into 600 ohm rsil, 1.4 kohm shunt feedback, 150 fF
input coupling, 384 fF interstage into a 48u/0.13u open-drain stage at 4 mA with a 96u/0.13u
cascode. Source: 80 mV at 4.5 GHz behind 1 kohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Peak output current at 4.5 GHz (mA)
     - 0.583
     - 0.376
     - 0.688
   * - Flatness over 3.2 to 5.0 GHz (dB)
     - 4.60
     - 5.13
     - 3.88
   * - Gain at f0 over gain at 2f0, worst (dB)
     - 6.00
     - 6.88
     - 5.01
   * - Phase margin (deg), one crossing
     - 91.1
     - 101.4
     - 88.8

Result: low-pass response. The 1 kohm source drives about 75 fF at the gate, and the preamplifier
output carries about 200 fF against 600 ohm, so the loop gain falls below 1 at 1.6 GHz and the
gain drops 6 dB from 2 to 5 GHz. Tried at tt without enough gain: a PMOS current source beside
the load, a wider M1 with a lower load, source degeneration, a smaller input capacitor (f0 excess
3 dB, 3 dB less gain), a 1 kohm feedback resistor.
