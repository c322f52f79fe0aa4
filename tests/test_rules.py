"""Layout rules script against small layouts of known answer."""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)
LAYERS = rules.kit_layers()


def write(name, shapes, cell_name="case"):
    """A GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    os.makedirs(CASES, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = os.path.join(CASES, name)
    layout.write(path)
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def figure(output, pattern):
    match = re.search(re.escape(pattern) + r" = ([0-9.]+) um", output)
    assert match, f"no figure for {pattern!r} in:\n{output}"
    return float(match.group(1))


def transistor_and_tie(distance, dx=None, dy=0.0, well=False):
    """An N+ strip whose far edge lies distance um from a tie; or a strip offset by (dx, dy) from a tie's corner."""
    tie = [("Activ", -1.0, -1.0, 0.0, 0.0), ("pSD", -1.1, -1.1, 0.1, 0.1)]
    if dx is None:
        strip = [("Activ", distance - 0.3, -1.0, distance, 0.0)]
    else:
        strip = [("Activ", dx, dy, dx + 0.3, dy + 0.3)]
    if well:
        tie.append(("NWell", -2.0, -2.0, 1.0, 1.0))
    return tie + strip


# latch-up
@pytest.mark.parametrize("distance, passes", [(15.0, True), (25.0, False), (19.9, True), (20.1, False)])
def test_tie_distance(distance, passes):
    result = run(write(f"rules_tie_{distance:g}um.gds", transistor_and_tie(distance)), "--rules", "latchup")
    assert result.returncode == (0 if passes else 1)
    assert figure(result.stdout, "LU.b: largest distance from N+ Activ to a substrate tie") == pytest.approx(distance, abs=0.01)


def test_tie_distance_is_euclidean():
    # 15 um across and up from the tie's corner: 21.2 um away, though 15 um in either axis
    result = run(write("rules_tie_diagonal.gds", transistor_and_tie(0, dx=14.7, dy=14.7)), "--rules", "latchup")
    assert result.returncode == 1
    far = math.hypot(15.0, 15.0)
    assert figure(result.stdout, "LU.b: largest distance from N+ Activ to a substrate tie") == pytest.approx(far, abs=0.02)


def test_tie_in_a_well_is_no_tie():
    shapes = transistor_and_tie(15.0, well=True)
    result = run(write("rules_tie_in_well.gds", shapes), "--rules", "latchup")
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


def test_active_in_a_well_needs_no_tie():
    shapes = transistor_and_tie(25.0) + [("NWell", 24.0, -2.0, 26.0, 1.0)]
    result = run(write("rules_active_in_well.gds", shapes), "--rules", "latchup")
    assert result.returncode == 0
    assert "no N+ Activ outside NWell" in result.stdout


# wide-metal spacing
def pair(layer, width, space, length, offset=0.0):
    """Two lines of one width side by side, the second shifted along the run by offset."""
    return [(layer, 0.0, 0.0, length, width), (layer, offset, width + space, offset + length, 2 * width + space)]


@pytest.mark.parametrize("layer, width, space, length, passes, rule", [
    ("Metal2", 1.0, 0.2, 5.0, False, "Metal2 wider than 0.39 um, run above 1 um"),
    ("Metal2", 1.0, 0.3, 5.0, True, "Metal2 wider than 0.39 um, run above 1 um"),
    ("Metal2", 12.0, 0.5, 20.0, False, "Metal2 wider than 10 um, run above 10 um"),
    ("Metal2", 12.0, 0.7, 20.0, True, "Metal2 wider than 10 um, run above 10 um"),
    ("Metal1", 0.4, 0.2, 5.0, False, "Metal1 wider than 0.3 um, run above 1 um"),
    ("Metal1", 0.4, 0.23, 5.0, True, "Metal1 wider than 0.3 um, run above 1 um"),
    ("Metal5", 1.0, 0.22, 5.0, False, "Metal5 wider than 0.39 um, run above 1 um"),
    ("TopMetal2", 6.0, 4.0, 60.0, False, "TopMetal2 wider than 5 um, run above 50 um"),
    ("TopMetal2", 6.0, 5.5, 60.0, True, "TopMetal2 wider than 5 um, run above 50 um"),
])
def test_wide_space(layer, width, space, length, passes, rule):
    path = write(f"rules_{layer}_{width:g}w_{space:g}s.gds", pair(layer, width, space, length))
    result = run(path, "--rules", "spacing")
    assert result.returncode == (0 if passes else 1)
    assert figure(result.stdout, rule + ": smallest space") == pytest.approx(space, abs=0.001)


def test_smallest_of_several_spaces():
    # three wide lines, 0.5 um then 0.25 um apart
    shapes = pair("Metal3", 1.0, 0.5, 5.0) + [("Metal3", 0.0, 2.75, 5.0, 3.75)]
    result = run(write("rules_Metal3_three.gds", shapes), "--rules", "spacing")
    assert result.returncode == 0
    assert figure(result.stdout, "Metal3 wider than 0.39 um, run above 1 um: smallest space") == pytest.approx(0.25, abs=0.001)


def test_the_10um_rule_needs_its_width():
    # 0.5 um beside 9 um lines: only the 0.24 um rule applies
    result = run(write("rules_Metal2_9w.gds", pair("Metal2", 9.0, 0.5, 20.0)), "--rules", "spacing")
    assert result.returncode == 0
    assert "Metal2 wider than 10 um, run above 10 um: no such line" in result.stdout


def test_narrow_lines_are_exempt():
    result = run(write("rules_Metal2_narrow.gds", pair("Metal2", 0.39, 0.22, 5.0)), "--rules", "spacing")
    assert result.returncode == 0
    assert "Metal2 wider than 0.39 um, run above 1 um: no such line" in result.stdout


def test_short_run_is_exempt():
    # the lines overlap by 0.8 um along the run
    result = run(write("rules_Metal2_short_run.gds", pair("Metal2", 1.0, 0.2, 5.0, offset=4.2)), "--rules", "spacing")
    assert result.returncode == 0
    assert "Metal2 wider than 0.39 um, run above 1 um: no space under" in result.stdout


# unreadable input
def test_missing_file():
    result = run(os.path.join(CASES, "rules_none.gds"))
    assert result.returncode == 2


def test_garbled_file():
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "rules_garbled.gds")
    with open(path, "wb") as stream:
        stream.write(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode == 2
    assert "not a readable layout" in result.stdout


def test_no_top_cell():
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "rules_empty.gds")
    db.Layout().write(path)
    result = run(path)
    assert result.returncode == 2
    assert "top cell" in result.stdout


def test_missing_layers():
    path = write("rules_no_active.gds", pair("Metal2", 1.0, 0.3, 5.0))
    result = run(path)
    assert result.returncode == 2
    assert "no Activ" in result.stdout


def test_rule_values_are_the_kit_s():
    # the figures of the kit's own rule table
    table = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                         "drc", "rule_decks", "sg13g2_tech_default.json")
    values = json.load(open(table))["drc_rules"]
    assert rules.LATCHUP_UM == values["LU_b"]
    assert ("Metal1", values["M1_e_w"], values["M1_e_cr"], values["M1_e"], 2.0) in rules.SPACING
    assert ("Metal1", values["M1_f_w"], values["M1_f_cr"], values["M1_f"], 5.0) in rules.SPACING
    assert ("Metal3", values["Mn_e_w"], values["Mn_e_cr"], values["Mn_e"], 2.0) in rules.SPACING
    assert ("Metal4", values["Mn_f_w"], values["Mn_f_cr"], values["Mn_f"], 5.0) in rules.SPACING
    assert ("TopMetal2", values["TM2_bR_w"], values["TM2_bR_cr"], values["TM2_bR"], 20.0) in rules.SPACING
