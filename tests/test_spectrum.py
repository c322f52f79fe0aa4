"""Spectrum measurement against tones of known frequency and level."""

import math
import os
import subprocess
import sys

import pytest

from chirp import spectrum

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures(name, settle=20e-9):
    record = spectrum.read_record(os.path.join(CASES, name))
    return spectrum.measure(record, 1e-9, settle)


def test_levels():
    result = figures("levels.dat")
    assert result["f0_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert result["spur_rejection_db"] == pytest.approx(20 * math.log10(0.1 / 0.002), abs=0.1)
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(0.1 ** 2 / 100 / 1e-3), abs=0.05)
    assert result["core_cm_f0_db"] == pytest.approx(20 * math.log10(0.003 / 0.3), abs=0.1)


@pytest.mark.parametrize("name", ["off_grid_ring.dat", "off_grid_f0.dat"])
def test_off_grid_spur_at_45_db(name):
    assert figures(name)["spur_rejection_db"] == pytest.approx(45.0, abs=0.3)


@pytest.mark.parametrize("name", ["f0_worse.dat", "f3_worse.dat"])
def test_worse_spur_is_picked(name):
    assert figures(name)["spur_rejection_db"] == pytest.approx(20 * math.log10(0.1 / 0.004), abs=0.1)


def test_frequency_not_off_by_two():
    assert figures("f0_1ghz.dat")["f0_ghz"] == pytest.approx(1.0, rel=1e-3)
    assert figures("levels.dat")["f0_ghz"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("name", ["ramp.dat", "ramp_fourth.dat", "ramp_step.dat", "ramp_spur.dat"])
def test_startup(name):
    assert figures(name)["startup_ns"] == pytest.approx(9.0, abs=0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_combine_takes_worst(order):
    items = [{"spur_rejection_db": 40.0, "pout_dbm": -10.0, "startup_ns": 5.0},
             {"spur_rejection_db": 31.0, "pout_dbm": -14.0, "startup_ns": 12.0}]
    worst = spectrum.combine([items[index] for index in order])
    assert worst == {"spur_rejection_db": 31.0, "pout_dbm": -14.0, "startup_ns": 12.0}


@pytest.mark.parametrize("name", ["short.dat", "truncated.dat", "no_header.dat", "no_core.dat",
                                  "garbled.dat", "missing.dat", "nan.dat",
                                  "backwards.dat", "core_still.dat"])
def test_broken_record_fails(name):
    with pytest.raises(spectrum.RecordError):
        figures(name)


def test_command_exits_non_zero_on_missing_record():
    command = [sys.executable, "-m", "chirp.spectrum", "--dir", CASES, "levels.dat", "missing.dat"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


def test_command_prints_figures():
    command = [sys.executable, "-m", "chirp.spectrum", "--dir", CASES, "--settle-ns", "20",
               "f0_worse.dat", "f3_worse.dat"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    lines = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(lines["spur_rejection_db"]) == pytest.approx(27.96, abs=0.1)
