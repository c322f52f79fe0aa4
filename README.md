# Ourano-Chirp

Ourano-Chirp is an inductorless VCO for the UWB-FM transmitter of a body-worn patch, on IHP
SG13G2. A double-cross-coupled multivibrator runs near 2 GHz and is tuned by a floating MOS
varactor. Source followers drive an unbalanced Gilbert-cell doubler, which takes the second
harmonic and cancels f0 and 3f0, and an open-drain buffer drives 50 ohm at 3.4 to 4.5 GHz. The IP
runs from a 1.08 to 1.32 V battery supply over -20 to 70 C. Every block is hand-written SPICE on
the kit's sg13_lv MOS, rsil resistors and cmim capacitors.

```
 IBIAS ──> bias master (always on) ── NB ──> a mirror leg in every block
 EN ──> inverter ── ENB ──> series switches in every current path
 VTUNE ─> vbias ─ VCTL ─> mvib ═ D1/D2 ═> follower ═ S1/S2 ═> doubler(quad) ─ DOUT ─> outbuf ─> OUT
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| EN | input | 1.2 V CMOS enable, high to run |
| IBIAS | input | 50 uA bias current into a diode-connected NMOS, connected whatever EN does |
| VTUNE | input | 0 V to VDD; the output frequency falls as VTUNE rises |
| OUT | output | open drain, biased to VDDO through an external bias-tee, into 50 ohm |

## Blocks

| Cell | File | Contents | View |
|---|---|---|---|
| `chirp_vco` | `circuits/chirp_vco.sp` | bias master, EN inverter, block instances | schematic |
| `vbias` | `circuits/vbias.sp` | rsil divider and RC filter from VTUNE to VCTL | schematic |
| `mvib` | `circuits/mvib.sp`, `layout/mvib.py` | multivibrator with its floating MOS varactor | drawn |
| `mvib_hold` | `circuits/mvib_hold.sp` | replica of the core's half branch, which holds VL, VR and the followers while EN is low, and enable compensation | schematic |
| `follower` | `circuits/follower.sp` | two source followers with switched mirror legs, held from the core's replica | schematic |
| `doubler` | `circuits/doubler.sp` | couplings, gate bias with its clamp at enable, and load around `quad` | schematic |
| `quad` | `circuits/quad.sp`, `layout/quad.py` | unbalanced quad (K:1:K:1) and its two tails, common-centroid | drawn |
| `outbuf` | `circuits/outbuf.sp` | cascode preamplifier with shunt feedback, open-drain cascode | schematic |

The drawn cells are placed from the kit's PCells by short KLayout scripts (`make layout` writes
`build/mvib.gds` and `build/quad.gds`), and `layout/rules.py` measures the latch-up tie distance
(LU.b) and the wide-metal spacing rules on both. Pictures of the two cells are
`doc/mvib_layout.png` and `doc/quad_layout.png`.

The IP has no logic besides three enable inverters of two transistors each (in `chirp_vco`,
`follower` and `outbuf`). EN only switches series devices and holds in the current paths, so
there is no sequence or state to verify, and no logic bench, synthesis flow or logic fault
applies to it.

## Results

The figures below come from the CI run of commit a2f822f (`signoff run signoff/chirp.toml` in a
clean clone), whose circuits are those of the final commit. The final CI run (commit 5daea48)
gave every figure again to the digit. In it `mvib` and `quad` are simulated
from signoff's extraction of their layout and every other block from its schematic with the
kit's `cparasitic` wire loads. The mismatch rows use 20 fixed-seed samples at ss_cold. The rows
that are missed stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.4, tt | 3.167 | | | met |
| band_high (GHz) | at least 4.5, tt | 4.733 | | | met |
| tuning_ratio | at least 1.18 | 1.495 | 1.455 | 1.505 | met |
| function_tt (GHz, VTUNE = VDD/2) | 3.4 to 4.5, tt | 3.890 | | | met |
| function (doubling) | 1.98 to 2.02 | 2.000 | 2.000 | 2.000 | met |
| spur (dB) | at least 30 | 68.6 | 69.3 | 67.2 | met |
| spur_mc (dB, 20 samples) | at least 24 | | 30.6 to 57.0 | | met |
| startup (ns) | at most 20 | 2.54 | 3.96 | 2.80 | met |
| startup_mc (ns, 20 samples) | at most 20 | | 3.07 to 3.94 | | met |
| pout (dBm) | at least -15 | -24.4 | -28.2 | -26.1 | missed |
| power (mW) | at most 15, tt | 14.69 | | | met |
| preamp_stability (deg) | at least 45 | 115.1 | 119.1 | 115.2 | met |
| model_agreement (%) | at most 3 | | | | not built (model) |
| phase_noise (dBc/Hz, stretch) | at most -70 | | | | not built (model) |
| pushing (MHz/V, stretch) | at most 300 | 5865 | 6021 | 5899 | missed (stretch) |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| spur_systematic (dB, no mismatch) | at least 45 | 68.6 | 69.3 | 67.2 | met |
| bias_settling (%, NB's largest deviation) | at most 1 | 0.43 | 0.65 | 0.42 | met |
| quad_gate_settling (ns) | at most 2 | 1.09 | 1.09 | 1.04 | met |
| frequency_settling (%) | at most 0.3 | 0.047 | 0.024 | 0.056 | met |
| ibias_pin_disabled (V) | at most 1 | 0.48 | 0.54 | 0.43 | met |
| disabled_current (uA, DC with EN low) | at most 20 | 14.2 | 10.8 | 18.0 | met |
| restart (ns) | at most 20 | 2.91 | 2.61 | 3.58 | met |
| seed_rms (rms over sigma) | 0.9 to 1.1 | 0.997 | 0.997 | 0.997 | met |
| seed_mean (mean over sigma) | at most 0.1 | 0.017 | 0.017 | 0.017 | met |
| seed_before_enable (uA) | at most 0.001 | 0 | 0 | 0 | met |
| rsil_noise (K) | at least 200 | 300 | 253 | 343 | met |
| quad_input (mV, top of the band) | at least 150, ss_cold | | 160.3 | | met |
| preamp_f0_gain (dB) | at most 0 | -2.37 | -1.84 | -2.65 | met |
| chain_f0_gain (dB) | at most 0 | -0.37 | -0.06 | -0.57 | met |
| varactor_ratio | at least 2.6 | 2.35 | 2.30 | 2.40 | missed (extraction's junctions) |
| varactor_step (V) | 0.15 to 0.95 | 0.68 | 0.59 | 0.78 | met |
| doubler_spur (dB) | at least 45 | 66.7 | 63.9 | 71.6 | met |
| doubler_spur_mc (dB, 20 samples) | at least 26 | | 26.96 to 53.8 | | met |

The rows of `signoff/schematic.toml` judge the schematic with its estimated wire loads. Their
figures come from the final CI run (commit 5daea48, a clean clone with an empty HOME), which
also gave SIGNOFF OPEN on `signoff/chirp.toml` with the figures above, and SIGNOFF PASS on
`signoff/mvib.toml` and `signoff/quad.toml`.

| Row | Limit | tt | ss_cold | ff_hot | ff_wcs_hot | Status |
|---|---|---|---|---|---|---|
| band_low_schematic (GHz) | at most 3.3, tt | 3.250 | | | | met |
| band_high_schematic (GHz) | at least 5.2, tt | 5.304 | | | | met |
| tail_mismatch (%, sigma) | at most 0.5 | | 0.32 | | | met |
| quad_offset (mV, sigma) | at most 0.75 | | 0.70 | | | met |
| varactor_ratio_schematic | at least 2.6 | 2.86 | 2.79 | 2.94 | | met |
| chain_f0_gain_crossing (dB) | at most 0 | | | | +0.58 | missed |

The band before and after extraction at tt (`runs/band_extraction.rst`):

| Netlist | fmin (GHz) | fmax (GHz) | centre (GHz) |
|---|---|---|---|
| schematic with estimated wire loads (`signoff/schematic.toml`) | 3.250 | 5.304 | 4.277 |
| extracted `mvib` and `quad` (`signoff/chirp.toml`) | 3.167 | 4.733 | 3.950 |

Note that signoff's extraction counts the varactor's junctions about twice
(`runs/varactor_junctions.rst`), so the extracted core runs about 8% slow at the top of the band.
The band rows are pessimistic there, but the figures at the top of the band are not: on a copy
with each junction counted once, the quad's input at ss_cold reads 134 mV against the 150 mV of
`quad_input`, and pout -30.8 dBm. `signoff/pending` lists this. Output power is short of -15 dBm at
every corner. The chain's current gain at the top of the band is bounded
by DOUT's and the output gate's capacitance while the chain's f0 gain is held under its 2f0 gain
(`runs/chain_attempts.rst`).

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice, KLayout, Magic and
netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib, pytest
and the klayout module. `signoff run` judges every row of a configuration at every corner, and
its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which CI prints, with its best figure and reason.

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/chirp.toml` | models | every locked row and the project's own rows, with `mvib` and `quad` extracted |
| `signoff/mvib.toml` | analog | DRC, LVS and the core's tuning ratio on its extraction |
| `signoff/quad.toml` | analog | DRC, LVS and the doubler's spur on the extracted quad, and the layout fault |
| `signoff/schematic.toml` | models | the schematic with estimated wire loads: band at tt, quad matching, the varactor's ratio, and the output chain at the ff_wcs_hot crossing |

## Running

Set up a virtual environment first, because a system Python may be externally managed (PEP 668)
and refuse pip:

    python3 -m venv .venv && . .venv/bin/activate
    pip install numpy scipy matplotlib pytest klayout

The test command, which CI runs, is

    make test

It draws the two cells (`make layout`, which also runs `layout/rules.py` on both), writes their
schematics with estimated wire loads (`make schematic`), runs pytest,
prints `signoff/pending`, and runs `signoff run` on each configuration in `signoff/`. `.ci/run`
installs the packages into a virtual environment of its own before it.

Run `make` to simulate the whole circuit at tt, without mismatch, and print its figures (`make
CORNER=ss_cold` for another corner). The long sweeps are outside CI and record their results in
`runs/`: `make sweep` runs the spur bench at nine tuning points at each corner on the extracted
cells (`runs/sweep.rst`), `make mismatch` runs 200 mismatch samples of the spur bench at ss_cold
on the schematic with its estimated wire loads (`runs/mismatch.toml`, `runs/mismatch.rst`), and
`make crossings` runs each block's shortest bench at the crossings of the ranges
(`runs/long.toml`, `runs/crossings.rst`). `make schematic` writes the drawn cells' schematics
with their estimated wire loads into `build/schematic/`, for `signoff/schematic.toml` and the
mismatch sweep. The block benches `mvib_osc`, `follower_gate` and `operating` have no row and
are run with `signoff sim signoff/chirp.toml BENCH --corner CORNER --samples 0` while sizing
(`follower_gate` and `operating` with `--schematic`, because they read device parameters by
name).

## CPU time

Run time of each bench in the final CI run (commit 5daea48) of `signoff/chirp.toml`, at tt (`amplitude` at ss_cold), on this
machine's 8 cores with eight runs at a time, one ngspice thread a run. Each run keeps one core
busy, so this is close to its CPU time. The drawn cells are simulated finger by finger from the
extraction, which makes a whole-circuit run about ten times slower than on the schematic.

| Bench | Runs | Time of one run (s) |
|---|---|---|
| `tune` | 7 VTUNE points, 24 ns each | 746 |
| `spur` | 3 VTUNE points, 45 ns each | 605 |
| `amplitude` | 3 VTUNE points, 45 ns each (ss_cold) | 591 |
| `enable` | EN 1-0-1, 105 ns | 552 |
| `pushing` | VDD -60 and +60 mV, 24 ns each | 252 |
| `seed_noise` | .noise and one 45 ns transient | 237 |
| `doubler_only` | 20, 150 and 200 mV | 138 |
| `varactor_cv` | C-V sweep | 4 |
| `outbuf_gain` | AC sweep | 1 |
| `preamp_loop` | two AC sweeps | under 1 |

In that run the rows of `signoff/chirp.toml` took 51 minutes on 8 cores, and the whole CI, with
the set-up, the layout and the three other configurations, 59 minutes, over its aim of 30
minutes. The 20 `spur` samples are most of it.

## Documents

- `doc/error_budget.rst`: spur, tuning, amplitude and current budgets, with measured values.
- `doc/design_review.rst`: the findings of the design reviews and what covers each.
- `doc/design_notes.rst`: design failures met while sizing and drawing, with cause and fix.
- `runs/`: recorded design attempts, the crossings, the band before and after extraction, and the
  configuration of the long sweeps.
