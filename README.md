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

| Cell | File | Contents |
|---|---|---|
| `chirp_vco` | `circuits/chirp_vco.sp` | bias master, EN inverter, block instances |
| `vbias` | `circuits/vbias.sp` | rsil divider and RC filter from VTUNE to VCTL |
| `mvib` | `circuits/mvib.sp` | multivibrator with its floating MOS varactor and hold replica |
| `follower` | `circuits/follower.sp` | two source followers with switched mirror legs |
| `doubler` | `circuits/doubler.sp` | couplings, gate bias, tail bias and load around `quad` |
| `quad` | `circuits/quad.sp` | unbalanced quad (K:1:K:1) and its two tails |
| `outbuf` | `circuits/outbuf.sp` | cascode preamplifier with shunt feedback, open-drain cascode |

The IP has no logic besides the EN inverter, two transistors in `chirp_vco`. EN only switches
series devices in the current paths, so there is no sequence or state to verify, and no logic
bench, synthesis flow or logic fault applies to it.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice, the IHP SG13G2 PDK
under `$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib and pytest. `signoff run` judges every
row of `signoff/chirp.toml` at every corner, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI
prints, with its best figure and reason.

## Running

Run `make` to simulate the whole circuit at tt and print its figures. The test command, which CI
runs, is

    make test

It runs pytest on the spectrum code and `signoff run` on each configuration in `signoff/`. CI
(`.ci/run`) installs the Python packages first. Use `make CORNER=ss_cold` for another corner and
`make mismatch` for the long mismatch sweep of the spur bench, which is outside CI.

## CPU time

CPU_TABLE

## Documents

- `doc/error_budget.rst`: spur, tuning and current budgets, with measured values.
- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/design_notes.rst`: design failures met while sizing, with cause and fix.
- `runs/`: recorded design attempts.
