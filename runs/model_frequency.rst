Frequency model against the transistors
=======================================

Question: does equation (1) of "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO"
(Sect. 2.1), with its parameters from block simulations and one fitted factor on the virtual
inductance L, follow the whole circuit's tuning curve within the 3% of ``model_agreement``, and
at what CPU cost?

The model takes C from the varactor branch at the plates' running mean (``freq_varactor.sp``:
core disabled, replica hold, probe at 2 GHz) plus the fixed capacitance of VL and VR, which
``freq_core.sp`` reads from the enabled, balanced core with its drains held at AC ground. R is
the load's drop over half the core current, and g_m, C_gs and C_gd (with overlap) come from
the deck's own device at the upper device's bias, with the configured cell's finger shape. The
factor on L is fitted by least squares in log frequency over all seven points. ``freq_tune.sp``
runs the whole circuit in the bench harness at seven VTUNE points from 0 V to VDD and counts four
core cycles from 7 ns after EN.

Runs on commit aef9fa5 (later commits change comments only), each with ``signoff sim
build/h/model.toml model --corner CORNER --samples 0 -j 1``, where ``build/h/model.toml`` is a
copy of ``signoff/chirp.toml`` whose model command is ``python3 -m chirp.model --part
frequency``. ``mvib`` and ``quad`` come from signoff's extraction. The tt run was the only
simulation of this part at the time, and the other two ran side by side. Two tt runs, one on
that commit and one on the same decks just before it, took 192 and 187 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``freq_error_pct`` (at most 3)
     - 2.04
     - 1.23
     - 1.95
   * - ``l_factor``
     - 2.753
     - 2.826
     - 2.626
   * - ``fout_min_ghz``
     - 3.232
     - 3.161
     - 3.385
   * - ``fout_max_ghz``
     - 4.659
     - 4.491
     - 4.914
   * - ``fout_centre_ghz``
     - 3.945
     - 3.826
     - 4.149
   * - ngspice CPU (s)
     - 192
     - 191
     - 193

At tt the parameters are R = 258.4 ohm, g_m = 6.137 mS, C_gs = 14.83 fF, C_gd = 9.66 fF, so
L = 4.50 nH before the factor, and the fixed capacitance is 121.4 fF. C_TOTAL runs from 377 fF at
VTUNE = 0 V to 783 fF at VDD. The transistors read 3.167 to 4.730 GHz at OUT, within 0.06% of
the ``tune`` bench on the same extraction.

The residual is a tilt at every corner. The model is 1.2 to 1.7% low at the top of the band and
1.2 to 2.0% high at the bottom, so its tuning ratio is 2.4 to 3.6% short of the transistors'.
The varactor is not the cause, because its C-V curve is flat at both ends. The core's
differential swing is larger at the bottom of the band (0.43 V against 0.37 V peak at tt, from
30 ns scratch runs), which lowers the pair's large-signal g_m there. That is consistent with
the tilt but was not verified as its cause.

The factor on L is mostly the drain load that the reference leaves out. A scratch AC probe
across D1 and D2 of the enabled core with VL and VR at AC ground gave 133 fF on each drain with
the followers, doubler and buffer in place (72 fF without them), against C_gs + 4 C_gd = 53.5 fF
in equation (1). That accounts for 2.49 of the 2.75 at tt.

Attempts
--------

#. Six cycles from 8 ns with EN at 1 ns: 2.00% at tt, 1.28% at ss_cold, 1.93% at ff_hot, and
   236 s of CPU at tt, over the budget of about 200 s. The seed source puts a breakpoint every
   10 ps, so the time step stays near 2 ps and the cost follows the simulated time.
#. Four cycles, and EN at 0.1 ns, because the time before EN cost as much as the running core
   (the committed version). The transistor frequencies moved by 0.15% at most (mid-tuning at
   ss_cold), and by 0.05% at most at tt.

The same command with ``--schematic`` (every block from its schematic, no wire loads) gave 2.81%
at tt in 29 s, with the same tilt on a wider band (3.340 to 5.759 GHz). That figure does not
count.

The window was chosen from 30 ns scratch runs of the same harness. At mid-tuning the core runs
fast while VCTL recovers from the varactor's charge step at enable: 0.20% (tt), 0.17% (ss_cold)
and 0.35% (ff_hot) above the frequency from 20 to 30 ns when measured from 7 ns after EN. At
either end of the band it is within 0.1% from 4 ns after EN (tt).

Core with larger loads and 40u followers
-------------------------------------

With the core's loads raised to 296 ohm (63u) and the followers narrowed to 40u for the start with bcs
passives at -20 C (``runs/bcs_cold_start.rst``), the same model read 4.35, 3.51 and 4.28% at tt,
ss_cold and ff_hot in ``signoff run signoff/chirp.toml`` (extracted cells, before the hold
replica's load was set again). The tilt had grown: at tt the model was 3.0% low at VTUNE = 0 and
4.3% high at VDD. Half of the drain capacitance had gone with the followers' gates, and g_m R had
risen, so the core runs further toward the reference's relaxation regime, where the frequency
falls faster with C than equation (1)'s square root.

Attempt 1, the hold replica's load set again for the larger swing (HOLD within 4 mV of VL's
running mean at mid-tuning instead of -8.6 mV at tt; ``freq_varactor.sp`` reads the varactor at
the hold level): 3.67 GHz against 3.71 GHz at VTUNE = 0.6 V (tt), but the ends were unchanged
(-3.2% at VTUNE = 0, +4.1% at VDD). ``signoff sim signoff/chirp.toml model --corner tt``.

Attempt 2, the van der Pol limit cycle (``chirp/model/frequency.py``): the half circuit of
``runs/bcs_cold_start.rst`` has equation (1)'s omega_0 with C_D = C_gs + 4 C_gd, and a negative
damping mu = (2 C (g_m - 1/R) - C_D g_m) / (2 C C_D omega_0). The model takes the frequency of the
van der Pol cycle x'' - mu (1 - x^2) x' + x = 0 for that mu, tabulated from 41 integrated cycles
(0.943 of omega_0 at mu = 1, 0.823 at mu = 2), with C_D scaled by the same fitted factor as L.
Runs of ``signoff sim signoff/chirp.toml model --corner CORNER --samples 0 -j 1`` on the
extracted cells, side by side:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fitted factor on L and C_D
     - 2.049
     - 2.155
     - 1.988
   * - mu, VTUNE = 0 to VDD
     - 1.07 to 1.92
     - 0.97 to 1.72
     - 0.99 to 1.83
   * - model against transistors at VTUNE = 0 (%)
     - +2.07
     - +1.60
     - +1.56
   * - at VDD (%)
     - -2.24
     - -1.82
     - -2.39

The largest errors are 2.56% at tt (VTUNE = 0.4 V), 2.26% at ss_cold and 2.39% at ff_hot. The
damping now over-corrects a little: the model is high at the top of the band and low at the
bottom. The limit cycle of a cubic conductance is not the pair's, and the lower pair's negative
conductance is left out of mu. The tabulated cycles add about 14 s of CPU to each corner.

With the loads then set to 291 ohm (62u), the release run of commit b964b19 (``signoff run
signoff/chirp.toml --release``, extracted cells) read ``model_agreement`` at 2.39, 2.13 and 2.45%
at tt, ss_cold and ff_hot.
