Varactor returned to a VSS-referenced node
==========================================

Question: does returning the varactor's sources and drains to an always-on, VSS-referenced
node bring supply pushing under the stretch row's 300 MHz/V, while the enable and start-up rows
still hold?

Circuit: ``runs/f9_varactor_return.patch`` on commit 0c7c26d (apply with ``git apply``). The
returns RETL and RETR of ``mvib`` go to a node RET in ``mvib_hold``, set by 2 uA from NB through
a PMOS mirror into an 8u/0.5u diode (about 0.27 V at tt) and bypassed by 3.4 pF. RET is never
switched. Because XL and XR no longer follow VL, the pull-up of ``vbias`` is removed and
VCTL follows VTUNE.

Runs (schematic, ``signoff sim signoff/chirp.toml BENCH --corner CORNER --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - returns on VL and VR (main)
     - returns on RET
   * - ``pushing``, tt (MHz/V)
     - 7968
     - 470
   * - ``tune`` band at tt (GHz)
     - 3.284 to 5.508
     - 3.257 to 5.388
   * - ``tune`` at VTUNE = VDD/2, tt (GHz)
     - 4.207
     - 3.773
   * - ``tuning_ratio``, ss_cold
     - 1.619
     - 1.546
   * - ``frequency_settling``, ss_cold (%)
     - 0.003
     - 0.035
   * - ``restart``, ss_cold (ns)
     - 3.4
     - 10.6
   * - ``startup`` at the top of the band, ss_cold (ns)
     - 4.6
     - 20.8
   * - ``pout`` at the top of the band, ss_cold (dBm)
     - -30.6
     - -47.1

Decision: not adopted. Pushing falls by a factor of 17 but stays above 300 MHz/V, because the
junction capacitance of VL and the core's own bias still follow VDD. The core then misses the
start-up row at the top of the band at ss_cold. With the plates of the varactor's couplings pinned
at RET, the core's common mode must recharge 7.6 pF at enable, and the core's swing is still
growing in the spectrum window. The C-V step also falls to VTUNE near VDD/2, where the local
gain is highest. The returns stay on VL and VR, and the stretch row stays unmet.
