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
| `mvib_hold` | `circuits/mvib_hold.sp` | hold replica and enable compensation of the core | schematic |
| `follower` | `circuits/follower.sp` | two source followers with switched mirror legs under a replica hold | schematic |
| `doubler` | `circuits/doubler.sp` | couplings, gate bias, tail bias and load around `quad` | schematic |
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

Figures are from the schematic (every block with its `cparasitic` wire loads, no layout), from
one `signoff run signoff/chirp.toml` of the committed circuits. The mismatch rows use 20 fixed-seed
samples at ss_cold. Rows that are missed stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.4, tt | 3.284 | | | met |
| band_high (GHz) | at least 4.5, tt | 5.508 | | | met |
| tuning_ratio | at least 1.18 | 1.677 | 1.619 | 1.694 | met |
| function_tt (GHz, VTUNE = VDD/2) | 3.4 to 4.5, tt | 4.207 | | | met |
| function (doubling) | 1.98 to 2.02 | 2.000 | 2.000 | 2.000 | met |
| spur (dB) | at least 30 | 39.3 | 38.5 | 40.4 | met |
| spur_mc (dB, 20 samples) | at least 24 | | 20.9 to 42.1 | | missed, 4 of 20 under |
| startup (ns) | at most 20 | 1.9 | 3.8 | 3.4 | met |
| startup_mc (ns, 20 samples) | at most 20 | | 3.0 to 4.6 | | met |
| pout (dBm) | at least -15 | -25.0 | -30.6 | -28.2 | missed |
| power (mW) | at most 15, tt | 14.42 | | | met |
| preamp_stability (deg) | at least 45 | 131.9 | 135.9 | 133.0 | met |
| model_agreement (%) | at most 3 | | | | not built (model) |
| phase_noise (dBc/Hz, stretch) | at most -70 | | | | not built (model) |
| pushing (MHz/V, stretch) | at most 300 | 7968 | 7862 | 8227 | missed (stretch) |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| band_low_schematic (GHz) | at most 3.3, tt | 3.284 | | | met |
| band_high_schematic (GHz) | at least 5.2, tt | 5.508 | | | met |
| bias_settling (ns) | at most 2 | 0 | 0 | 0 | met |
| quad_gate_settling (ns) | at most 2 | 1.9 | 1.9 | 1.9 | met |
| frequency_settling (%) | at most 0.3 | 0.07 | 0.003 | 0.12 | met |
| ibias_pin_disabled (V) | at most 1 | 0.49 | 0.55 | 0.43 | met |
| disabled_current (uA) | at most 20 | 7.7 | 6.0 | 10.0 | met |
| restart (ns) | at most 20 | 4.99 | 3.61 | 6.13 | met |
| rsil_noise (K) | at least 200 | 300 | 253 | 343 | met |
| preamp_f0_gain (dB) | at most 0 | -0.92 | -0.55 | -1.06 | met |
| varactor_ratio | at least 2.6 | 2.90 | 2.82 | 2.98 | met |
| varactor_step (V) | 0.15 to 0.95 | 0.68 | 0.59 | 0.77 | met |
| doubler_spur (dB) | at least 45 | 195 | 182 | 190 | met |
| tail_mismatch (%, sigma of 20 samples) | at most 0.75 | | 0.34 | | met |

Output power across the tuning range at tt is -25.0, -21.1 and -19.5 dBm at VTUNE = 0, VDD/2 and
VDD (`spur`). The doubler's output falls at the top of the band, where the quad's input is lowest,
and this limits both pout and spur_mc (`runs/outbuf_attempts.rst`). Supply pushing is high because
the varactor's bias follows the core's common mode, which follows VDD (`doc/design_review.rst`,
R11).

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice, the IHP SG13G2 PDK
under `$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib and pytest. `signoff run` judges every
row of `signoff/chirp.toml` at every corner, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI
prints, with its best figure and reason.

## Running

Run `make` to simulate the whole circuit at tt, without mismatch, and print its figures. It exits
non-zero while a row is missed. The test command, which CI
runs, is

    make test

It runs pytest on the spectrum code, prints `signoff/pending`, and runs `signoff run` on each
configuration in `signoff/`. CI (`.ci/run`) installs the Python packages first. Use
`make CORNER=ss_cold` for another corner and `make mismatch` for the long mismatch sweep of the
spur bench, which is outside CI. The block benches `mvib_osc` and `follower_gate` have no row and
are run with `signoff sim signoff/chirp.toml BENCH --corner CORNER --samples 0` while sizing.

## CPU time

CPU time of one `signoff sim` of each bench at tt on this machine, one ngspice thread a run:

| Bench | Runs | CPU (s) |
|---|---|---|
| `tune` | 7 VTUNE points | 57 |
| `spur` | 3 VTUNE points, 45 ns each | 50 |
| `enable` | EN 1-0-1, 105 ns | 35 |
| `pushing` | VDD +-60 mV | 19 |
| `doubler_only` | 20, 100, 200 mV | 8.0 |
| `preamp_loop` | two AC sweeps | 1.4 |
| `varactor_cv` | C-V sweep | 2.0 |
| `outbuf_gain` | AC sweep | 1.2 |
| `seed_noise` | .noise | 1.3 |
| `quad_dc` | operating point, one sample | 1.2 |

The whole `signoff run signoff/chirp.toml` (three corners, 20 mismatch samples of `spur` and
`quad_dc` at ss_cold) took 1437 s of CPU and 190 s on 8 cores. The 20 `spur` samples are most of
it.

## Documents

- `doc/error_budget.rst`: spur, tuning and current budgets, with measured values.
- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/design_notes.rst`: design failures met while sizing, with cause and fix.
- `runs/`: recorded design attempts.
