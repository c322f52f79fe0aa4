"""Frequency model against known answers."""

import math
import os
import re

import numpy as np
import pytest

from chirp.model import FitError, ModelError, frequency

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "chirp", "model", "decks")
CONFIGURED_CELLS = ("mvib", "mvib_hold", "vbias", "follower", "quad", "outbuf")

# R = 250 ohm, g_m = 5 mS, C_gs = 20 fF, C_gd = 5 fF, C = 400 fF, worked by hand
R, G_M, C_GS, C_GD, C = 250.0, 5e-3, 20e-15, 5e-15, 400e-15
L_KNOWN = 4e-9
C_TOTAL_KNOWN = 420e-15
OMEGA_KNOWN = 2.43975018237e10
FOUT_KNOWN = 7.76596602868e9


def near(expected, rel=1e-9):
    """Relative match only: pytest's default absolute margin of 1e-12 would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=0)


def tanh_tuning(l_factor, points=7):
    """Output frequency of a core whose varactor follows a tanh against VTUNE."""
    vtune = np.linspace(0.0, 1.2, points)
    c_branch = 420e-15 + 200e-15 * np.tanh((vtune - 0.6) / 0.1)
    capacitance = frequency.floating_capacitance(c_branch, 120e-15)
    total = frequency.total_capacitance(capacitance, 15e-15, 9.5e-15)
    inductance = frequency.virtual_inductance(255.0, 6.1e-3, 15e-15, 9.5e-15)
    return frequency.fout_model(frequency.oscillation_frequency(inductance, total), l_factor)


# equation (1)
def test_virtual_inductance():
    assert frequency.virtual_inductance(R, G_M, C_GS, C_GD) == near(L_KNOWN, 1e-12)


def test_virtual_inductance_scales_with_r_and_cgd():
    assert frequency.virtual_inductance(2 * R, G_M, C_GS, C_GD) == near(2 * L_KNOWN)
    assert frequency.virtual_inductance(R, 2 * G_M, C_GS, C_GD) == near(L_KNOWN / 2)
    # one femtofarad of C_gd counts four times against C_gs
    more_cgd = frequency.virtual_inductance(R, G_M, C_GS, C_GD + 1e-15)
    more_cgs = frequency.virtual_inductance(R, G_M, C_GS + 1e-15, C_GD)
    assert more_cgd - L_KNOWN == near(4 * (more_cgs - L_KNOWN), 1e-9)


def test_total_capacitance():
    assert frequency.total_capacitance(C, C_GS, C_GD) == near(C_TOTAL_KNOWN, 1e-12)


def test_total_capacitance_terms_add():
    # a swapped sign on either device term would leave 400 fF
    assert frequency.total_capacitance(C, 2 * C_GS, C_GD) == near(430e-15, 1e-12)
    assert frequency.total_capacitance(C, C_GS, 2 * C_GD) == near(430e-15, 1e-12)


def test_oscillation_frequency():
    omega = frequency.oscillation_frequency(L_KNOWN, C_TOTAL_KNOWN)
    assert omega == near(OMEGA_KNOWN, 1e-9)
    assert frequency.fout_model(omega) == near(FOUT_KNOWN, 1e-9)


def test_factor_of_two_is_seen():
    fout = frequency.fout_model(frequency.oscillation_frequency(2 * L_KNOWN, C_TOTAL_KNOWN))
    assert fout == near(FOUT_KNOWN / math.sqrt(2), 1e-9)
    assert abs(fout / FOUT_KNOWN - 1) > 0.25
    fout = frequency.fout_model(frequency.oscillation_frequency(L_KNOWN, 2 * C_TOTAL_KNOWN))
    assert abs(fout / FOUT_KNOWN - 1) > 0.25


def test_l_factor_scales_like_inductance():
    omega = frequency.oscillation_frequency(L_KNOWN, C_TOTAL_KNOWN)
    twice = frequency.oscillation_frequency(2 * L_KNOWN, C_TOTAL_KNOWN)
    assert frequency.fout_model(omega, 2.0) == near(frequency.fout_model(twice))


def test_frequency_falls_as_capacitance_rises():
    fout = tanh_tuning(1.0)
    assert np.all(np.diff(fout) < 0)
    # C_TOTAL from 366.5 fF to 766.5 fF
    assert fout[0] / fout[-1] == near(1.4462, 1e-3)


# fit
def test_fit_recovers_known_factor():
    fout_unit = tanh_tuning(1.0)
    fout_transistor = tanh_tuning(2.7)
    l_factor = frequency.fit_l_factor(lambda k: fout_unit / math.sqrt(k), fout_transistor)
    assert l_factor == near(2.7, 1e-6)
    fout = fout_unit / math.sqrt(l_factor)
    assert frequency.largest_error_pct(fout, fout_transistor) == pytest.approx(0.0, abs=1e-9)


def test_fit_with_a_tilt():
    fout_unit = tanh_tuning(1.0)
    tilt = 1 + 0.02 * np.linspace(-1.0, 1.0, fout_unit.size)
    fout_transistor = tanh_tuning(2.7) * tilt
    l_factor = frequency.fit_l_factor(lambda k: fout_unit / math.sqrt(k), fout_transistor)
    assert l_factor == near(2.7, 2e-3)
    fout = fout_unit / math.sqrt(l_factor)
    assert frequency.largest_error_pct(fout, fout_transistor) == pytest.approx(2.0, abs=0.05)


# van der Pol limit cycle
def test_vdp_ratio_known_periods():
    # periods of the van der Pol cycle: 2 pi at mu = 0, 6.6633 at mu = 1 and 7.6299 at mu = 2
    ratio = frequency.vdp_frequency_ratio([0.0, 1.0, 2.0])
    assert ratio[0] == near(1.0)
    assert ratio[1] == near(2 * math.pi / 6.66329, 1e-4)
    assert ratio[2] == near(2 * math.pi / 7.62987, 1e-4)


def test_vdp_ratio_falls_with_damping():
    ratio = frequency.vdp_frequency_ratio(np.linspace(0.0, 4.0, 9))
    assert np.all(np.diff(ratio) < 0)


@pytest.mark.parametrize("mu", [-0.1, 4.5, float("nan")])
def test_vdp_ratio_refuses_out_of_range(mu):
    with pytest.raises(ModelError):
        frequency.vdp_frequency_ratio([mu])


def test_negative_damping_worked_by_hand():
    # C = 400 fF, C_D = 100 fF, g_m = 5 mS, R = 250 ohm, omega_0 = 1e10:
    # (2 * 400f * (5m - 4m) - 100f * 5m) / (2 * 400f * 100f * 1e10) = 0.3e-15 / 0.8e-15
    mu = frequency.negative_damping(400e-15, 100e-15, 5e-3, 250.0, 1e10)
    assert mu == near(0.375, 1e-12)


def test_core_fout_runs_below_equation_one():
    # with g_m R = 1 the damping is negative, and the model refuses
    with pytest.raises(ModelError):
        frequency.core_fout(1.0, 200.0, 5e-3, 20e-15, 5e-15, np.array([400e-15]))
    # with damping, the limit cycle runs below equation (1)
    fout, mu = frequency.core_fout(1.0, R, G_M, C_GS, C_GD, np.array([C_TOTAL_KNOWN]))
    assert 0 < mu[0] < 4
    assert fout[0] < FOUT_KNOWN
    assert fout[0] == near(FOUT_KNOWN * frequency.vdp_frequency_ratio(mu)[0], 1e-12)


def test_fit_recovers_factor_with_damping():
    c_total = np.linspace(380e-15, 780e-15, 7)
    truth, _ = frequency.core_fout(2.5, 296.0, 6.1e-3, 14.8e-15, 9.7e-15, c_total)
    l_factor = frequency.fit_l_factor(
        lambda k: frequency.core_fout(k, 296.0, 6.1e-3, 14.8e-15, 9.7e-15, c_total)[0], truth)
    assert l_factor == near(2.5, 1e-5)


def test_error_is_relative_to_transistors():
    assert frequency.largest_error_pct([1.03, 2.0], [1.0, 2.0]) == near(3.0)
    assert frequency.largest_error_pct([1.0, 1.94], [1.0, 2.0]) == near(3.0)


@pytest.mark.parametrize("model, transistor", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, float("inf")]),
    ([1.0, -2.0], [1.0, 2.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_fit_refuses_garbled_input(model, transistor):
    with pytest.raises(FitError):
        frequency.fit_l_factor(lambda k: np.asarray(model, dtype=float) / math.sqrt(k), transistor)


@pytest.mark.parametrize("model, transistor", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
])
def test_error_refuses_garbled_input(model, transistor):
    with pytest.raises(FitError):
        frequency.largest_error_pct(model, transistor)


def test_fit_refuses_a_factor_far_off():
    with pytest.raises(FitError):
        frequency.fit_l_factor(lambda k: np.array([10.0, 10.0]) / math.sqrt(k), [1.0, 1.0])


@pytest.mark.parametrize("arguments", [
    (0.0, G_M, C_GS, C_GD),
    (R, -G_M, C_GS, C_GD),
    (R, G_M, float("nan"), C_GD),
    (R, G_M, C_GS, float("inf")),
])
def test_inductance_refuses_bad_parameters(arguments):
    with pytest.raises(ModelError):
        frequency.virtual_inductance(*arguments)


def test_capacitance_refuses_bad_input():
    with pytest.raises(ModelError):
        frequency.floating_capacitance([], 100e-15)
    with pytest.raises(ModelError):
        frequency.floating_capacitance([300e-15, float("nan")], 100e-15)
    with pytest.raises(ModelError):
        frequency.floating_capacitance([300e-15, -1e-15], 100e-15)
    with pytest.raises(ModelError):
        frequency.floating_capacitance([300e-15], float("nan"))
    with pytest.raises(ModelError):
        frequency.total_capacitance(np.array([]), C_GS, C_GD)


def test_fixed_capacitance():
    assert frequency.fixed_capacitance(595e-15, 466e-15, 14.8e-15) == near(121.6e-15)
    with pytest.raises(ModelError):
        frequency.fixed_capacitance(466e-15, 595e-15, 14.8e-15)


# upper device from the configured netlist
def test_upper_device_of_the_schematic():
    device = frequency.upper_device(os.path.join(ROOT, "circuits", "mvib.sp"))
    assert device == {"upper_w": "20u", "upper_l": "0.13u", "upper_ng": "4", "upper_m": 1,
                      "upper_pre_layout": "1"}


def test_upper_device_of_an_extraction():
    device = frequency.upper_device(os.path.join(CASES, "mvib_fingers.spice"))
    assert device == {"upper_w": "5u", "upper_l": "0.13u", "upper_ng": "1", "upper_m": 4,
                      "upper_pre_layout": "0"}


def test_upper_device_refuses_mixed_fingers():
    with pytest.raises(ModelError):
        frequency.upper_device(os.path.join(CASES, "mvib_mixed_fingers.spice"))


def test_upper_device_needs_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt quad VDD VSS GA GB NT DOUT\n.ends quad\n")
    with pytest.raises(ModelError):
        frequency.upper_device(str(netlist))


# decks
@pytest.mark.parametrize("deck", sorted(name for name in os.listdir(DECKS)
                                        if name.startswith("freq_")))
def test_deck_leaves_configured_cells_to_the_netlist(deck):
    with open(os.path.join(DECKS, deck)) as handle:
        text = handle.read()
    assert not text.startswith((".", "*")), "the first line must be a title"
    assert "set num_threads=1" in text
    for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
        name = os.path.splitext(os.path.basename(path))[0]
        assert name not in CONFIGURED_CELLS, f"{deck} includes {path}"
