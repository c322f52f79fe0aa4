#!/usr/bin/env python3
# Doubler mismatch probe
"""Rerun one doubler_only sample from a signoff sim folder, with probes.

The deck and cells.spice of the folder are copied, the sample's seed is set, and the
control section is replaced by: the tails' and pairs' currents at rest, the quad's
offset (the gate step on GA at which both pairs steer the same fraction), and the
harmonics of DOUT, GA - GB and the tail nodes at one drive level.

Example (sample 12 on the extracted quad):
  signoff sim signoff/chirp.toml doubler_only --corner ss_cold --samples 20 -j 2 --out build/h/dmc
  python3 runs/doubler_mc_probe.py build/h/dmc 12 build/probe/s12
"""
import argparse
import os
import pathlib
import re
import subprocess

parser = argparse.ArgumentParser()
parser.add_argument("run", help="--out folder of a signoff sim of doubler_only")
parser.add_argument("seed", type=int, help="sample number, 0 for the run without mismatch")
parser.add_argument("out", help="scratch folder for the probe deck and its log")
parser.add_argument("--amp", default="150", help="drive in mV peak differential, 0 for DC only")
parser.add_argument("--offset", default="0", help="DC step in series with GA's bias resistor (V)")
parser.add_argument("--quad", help="a file whose .subckt quad replaces the one in cells.spice")
parser.add_argument("--change", action="append", default=[], help="OLD=>NEW, a line edit of the deck")
parser.add_argument("--listing", action="store_true", help="write the expanded netlist with the drawn parameters")
args = parser.parse_args()

run = pathlib.Path(args.run)
folder = run / "spec" / "doubler_only" / ("ss_cold_sample_1" if args.seed else "ss_cold")
out = pathlib.Path(args.out)
out.mkdir(parents=True, exist_ok=True)

# copy the cells, with another quad if asked
cells = (folder / "cells.spice").read_text()
if args.quad:
    text = pathlib.Path(args.quad).read_text()
    quad = text[text.index(".subckt quad"):text.index(".ends quad") + len(".ends quad")]
    cells = re.sub(r"\.subckt quad .*?\.ends quad", lambda match: quad, cells, flags=re.S)
(out / "cells.spice").write_text(cells)

# set the seed and insert the offset step
deck = (folder / "run.sp").read_text()
deck = re.sub(r"\.option seed=\d+", f".option seed={max(args.seed, 1)}", deck)
deck = re.sub(r"^XRA GA VG (.*)$", rf"XRA GA VGA \1\nVos VGA VG {args.offset}", deck, flags=re.M)
for change in args.change:
    old, new = change.split("=>")
    assert old in deck, f"{old} not in the deck"
    deck = deck.replace(old, new)

# group the quad's devices by their nodes, schematic or extracted
quad = cells.split(".subckt quad", 1)[1].split(".ends quad", 1)[0]
roles = {("GA", "T1", "VDD"): "m1", ("GB", "DOUT", "T1"): "m2", ("GB", "T2", "VDD"): "m3",
         ("GA", "DOUT", "T2"): "m4", ("NT", "R1", "T1"): "mt1", ("NT", "R2", "T2"): "mt2"}
groups = {role: [] for role in roles.values()}
for line in quad.splitlines():
    words = line.split()
    if len(words) < 5 or not words[0].upper().startswith("X") or "sg13_lv_nmos" not in line:
        continue
    key = (words[2].upper(), *sorted((words[1].upper(), words[3].upper())))
    if key in roles:
        groups[roles[key]].append(f"@n.xdoubler.xquad.{words[0].lower()}.nsg13_lv_nmos[ids]")
currents = "\n".join(f"let i_{role} = {' + '.join(terms)}" for role, terms in groups.items())
saves = " ".join(term for terms in groups.values() for term in terms)
nodes = "v(dout) v(xdoubler.ga) v(xdoubler.gb) v(xdoubler.xquad.t1) v(xdoubler.xquad.t2)"

control = f"""
.control
set num_threads=1
option method=gear reltol=1e-4
{'listing e > listing.txt' if args.listing else ''}

* currents at rest
alterparam amp_mv = 0
reset
op
{currents}
let tail_pct = 200*(i_mt1 - i_mt2)/(i_mt1 + i_mt2)
let tail_ua = 1e6*(i_mt1 + i_mt2)/2
let vg = v(xdoubler.vg)
print tail_ua tail_pct i_m1 i_m2 i_m3 i_m4 vg

* find the quad's offset
save {saves}
dc v.xdoubler.vos -20m 20m 0.25m
{currents}
let balance = i_m2/(i_m1 + i_m2) - i_m4/(i_m3 + i_m4)
meas dc offset_v when balance=0
let offset_mv = 1000*offset_v
print offset_mv
"""
if args.amp != "0":
    control += f"""
* harmonics at one drive level
save {nodes}
alterparam amp_mv = {args.amp}
reset
tran 1p 16n 10n 1p
linearize {nodes}
let first = length(time) - 5001
let last = length(time) - 2
let t = time[first,last]
let w = 2*pi*2e9
let vo = v(dout)[first,last]
let vo = vo - mean(vo)
let vin = v(xdoubler.ga)[first,last] - v(xdoubler.gb)[first,last]
let vcm = (v(xdoubler.ga)[first,last] + v(xdoubler.gb)[first,last])/2
let vt1 = v(xdoubler.xquad.t1)[first,last]
let vt2 = v(xdoubler.xquad.t2)[first,last]
foreach signal vo vin vcm vt1 vt2
  let x = $signal - mean($signal)
  let h1 = 2000*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
  let h2 = 2000*sqrt(mean(x*cos(2*w*t))^2 + mean(x*sin(2*w*t))^2)
  let h3 = 2000*sqrt(mean(x*cos(3*w*t))^2 + mean(x*sin(3*w*t))^2)
  echo "$signal mV: f0 $&h1 2f0 $&h2 3f0 $&h3"
end
let a1 = sqrt(mean(vo*cos(w*t))^2 + mean(vo*sin(w*t))^2)
let a2 = sqrt(mean(vo*cos(2*w*t))^2 + mean(vo*sin(2*w*t))^2)
let spur_db = -20*log10(a1/a2)
echo "spur_f0_db = $&spur_db"
"""
control += ".endc\n"
deck = re.sub(r"\.control.*?\.endc", lambda match: control, deck, flags=re.S)
(out / "run.sp").write_text(deck)

# run with signoff's start-up file, which loads the kit's OSDI models
print(f"running {out / 'run.sp'}", flush=True)
env = dict(os.environ, SPICE_USERINIT_DIR=str((run / "spice").resolve()))
log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True).stdout
(out / "run.log").write_text(log)
for line in log.splitlines():
    if re.match(r"\s*(tail_ua|tail_pct|i_m\d|vg|offset_mv|spur_f0_db) = |\w+ mV: ", line):
        print(line.strip())

# summarize the drawn threshold shifts by role
if args.listing:
    draws = {}
    pattern = r": n\.xdoubler\.xquad\.(x\w+)\.nsg13_lv_nmos (\S+) (\S+) (\S+) .*?delvto=\s*(\S+)"
    for name, drain, gate, source, delvto in re.findall(pattern, (out / "listing.txt").read_text()):
        drain, gate, source = (node.split(".")[-1].upper().replace("EN", "NT") for node in (drain, gate, source))
        role = roles.get((gate, *sorted((drain, source))))
        if role:
            draws.setdefault(role, []).append(1000 * float(delvto))
    for role, values in draws.items():
        print(f"{role}: {len(values)} devices, mean delvto {sum(values) / len(values):+.3f} mV, "
              f"largest {max(values, key=abs):+.2f} mV")
