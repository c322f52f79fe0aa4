Phase noise estimate at 1 MHz
=============================

Question: what single-sideband phase noise at 1 MHz offset does the model estimate for the
output (2f0) at VTUNE = VDD/2, and does its impulse reading hold against step size, charge
size and single impulses?

The figures are estimates. ngspice has no periodic noise analysis and its devices are silent in
a transient, so the noise part of the model measures the core's impulse sensitivity function
(ISF) with 1 fC impulses across VL and VR at eight phases of one transient, against a quiet copy
of the whole circuit in the same matrix, and takes the noise current across VL and VR from
``.noise`` at the balanced operating point (``chirp/model/noise.py``).

Runs
----

``signoff sim build/h/model.toml model --corner CORNER --samples 0 -j 1``, where
``build/h/model.toml`` is a scratch copy of ``signoff/chirp.toml`` whose model command is
``python3 -m chirp.model --part noise``. ``mvib`` and ``quad`` come from signoff's extraction,
the other blocks from their schematics. CPU time is the user time of the whole command. The tt
run was alone on the machine, the ss_cold and ff_hot runs ran together.

.. list-table::
   :header-rows: 1

   * - Figure (estimate)
     - tt
     - ss_cold
     - ff_hot
   * - ``pn_1mhz_dbc`` (dBc/Hz, output)
     - -87.99
     - -87.40
     - -86.45
   * - ``pn_core_1mhz_dbc`` (dBc/Hz, core)
     - -94.01
     - -93.42
     - -92.47
   * - ``isf_rms``
     - 0.682
     - 0.689
     - 0.694
   * - ``noise_current_pa_rthz`` (at f0)
     - 17.35
     - 17.07
     - 18.49
   * - f0 of the core (GHz)
     - 1.937
     - 1.807
     - 2.130
   * - Slow recovery time constant (ns)
     - 3.0
     - 3.5
     - 4.7
   * - CPU time (s)
     - 118
     - 126
     - 107

The core's rsil resistors give 50 to 53% of the noise at f0, and the noise current at 1 MHz is
74.5 pA/rtHz at tt. The dc part of the ISF is below 0.006 at every corner, so the flicker term
adds less than 0.01 dB. The reference design reports -82.7 dBc/Hz at 1 MHz for its 2 GHz core
from a periodic noise analysis, 11 dB above this estimate. The estimate leaves out the noise of
the doubler and buffer, the change of the noise current over the cycle, and noise that reaches
the core in common mode.

Checks of the reading
---------------------

All at tt with scratch copies of the decks under ``build/``:

- Step: the extraction with ``tran 2.5p`` in both decks gave -88.05 dBc/Hz and an ISF within
  0.021 of the 5 ps run at every phase, in 227 s. The schematic agreed within 0.007. In an
  earlier trial on the schematic, a 10 ps step left about 10 fs of numerical noise on the
  shifts and final shifts up to 0.5 ps wrong, so the decks keep 5 ps.
- Linearity: 2 fC impulses on the extraction gave an rms ISF of 0.6818 against 0.6816 at 1 fC.
  The samples agree within 0.015 except at 2.7 rad, where the ISF is steep and the larger
  charges moved the phase by 0.035 rad (0.062).
- Recovery fit: single impulses at four of the eight times, each in a copy of its own on the
  extraction and observed for 20 ns, read final shifts that differ from the fit by 13 to 17 fs
  (1.5 to 2.1% of the rms shift), all in one direction. On the schematic, all eight differ by
  18.7 fs rms and give an rms ISF 0.4% above the fit.
- Phase count: sixteen single impulses on the schematic give an ISF that is nearly a sine with
  a third harmonic of 10%. Its rms from eight of the sixteen phases is within 0.03% of the rms
  from all sixteen, so eight phases are kept.

Attempts that failed
--------------------

- With impulses at a fixed spacing from the period early in the run, five of the eight fell
  between 0.4 and 2.4 rad, because the core's period grows by about 2% over the run as its
  bias settles. The
  impulses are now placed on the crossings of a run of the same copy that reaches past the last
  impulse.
- Reading the quiet copy from a run of its own drifted by 36 to 160 fs against the quiet copy
  of the impulse run, once the time points differed. Both copies now share one matrix.
- Reading each shift a few cycles after its impulse missed a slow recovery that moves the ISF
  by up to 0.15 (its peak is near 0.9). Both are listed in ``isf.csv``. A fit with two slow
  modes was unstable (errors up to 250 fs), so one mode is fitted for all impulses together.
