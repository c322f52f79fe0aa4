"""Finger merging of extracted netlists, on small netlists with known sums."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")

NETLIST = """* test cell
.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=1p pd=5u as=3p ps=7u w=5u l=0.5u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=2p pd=6u as=0 ps=0 w=5u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=5u as=0 ps=0 w=5u l=0.5u pre_layout=0
X4 A G B VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X5 A B VSS rsil l=10u w=1u
Cw0 A B 1e-15
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def devices(target):
    found = {}
    for line in target.read_text().splitlines():
        if "sg13_lv_nmos" in line:
            fields = dict(field.split("=") for field in line.split()[6:])
            found[line.split()[0]] = {name: number(value) for name, value in fields.items()}
    return found


def test_fingers_merge_with_their_sums(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    assert set(merged) == {"X1", "X4"}
    assert merged["X1"]["w"] == pytest.approx(15e-6)
    assert merged["X1"]["ng"] == 3
    assert merged["X1"]["l"] == pytest.approx(0.5e-6)
    assert merged["X4"]["w"] == pytest.approx(5e-6)
    assert merged["X4"]["ng"] == 1


def test_junctions_are_left_to_the_model(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    for fields in devices(target).values():
        assert not set(fields) & {"ad", "as", "pd", "ps"}


def test_other_elements_are_kept(tmp_path):
    result, target = run(tmp_path, NETLIST)
    text = target.read_text()
    assert "X5 A B VSS rsil l=10u w=1u" in text
    assert "Cw0 A B 1e-15" in text
    assert ".subckt cell A B G VSS" in text


@pytest.mark.parametrize("text", ["", "* no subcircuit\nX1 A G B VSS sg13_lv_nmos w=5u l=0.5u\n",
                                  NETLIST.replace("w=5u l=0.5u pre_layout=0\nX2", "w=5x l=0.5u pre_layout=0\nX2"),
                                  NETLIST.replace("ad=1p pd=5u as=3p ps=7u w=5u l=0.5u", "ad=1p pd=5u as=3p ps=7u l=0.5u")])
def test_broken_netlist_fails(tmp_path, text):
    result, _ = run(tmp_path, text)
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
