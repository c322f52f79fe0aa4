"""Doubler model against tanh pairs of known answer."""

import math
import os

import numpy as np
import pytest

from chirp.model import FitError, ModelError, doubler

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
V_T = doubler.thermal_voltage(27.0)
SWEEP = np.linspace(-0.2, 0.2, 161)

# second derivative of the quad law at v = 0 for K = 4, over I/(2 n V_t)^2: 2 tanh(u) sech(u)^2
# with u = ln(K)/2, tanh(u) = 3/5 and sech(u)^2 = 16/25
CURVATURE = 2 * 0.6 * 0.64
# slope of the small device's share at v_d = 0, over I/(2 n V_t): -sech(u)^2/2
SLOPE = -0.32


def law(I_1=1e-3, I_2=1e-3, n=1.5, V_os1=0.0, V_os2=0.0):
    return doubler.Law(I_1, I_2, n, V_os1, V_os2, V_T)


def load_case(name):
    """Gate difference, DOUT's current and the tails' ratio at v = 0."""
    data = np.loadtxt(os.path.join(CASES, name), delimiter=",", skiprows=1)
    centre = np.argmin(np.abs(data[:, 0]))
    return 1e-3 * data[:, 0], 1e-6 * data[:, 1], data[centre, 2] / data[centre, 3]


# pair law
def test_pair_against_exponentials():
    n, current = 1.3, 0.7e-3
    for v_d in (-0.1, -0.02, 0.0, 0.05):
        # eqs. (6), (7): the large device carries K exp(v_d / n V_t) times the small one
        ratio = doubler.K * math.exp(v_d / (n * V_T))
        expected = current / (1 + ratio)
        assert doubler.small_device_current(v_d, current, n, V_T) == pytest.approx(expected, rel=1e-9)


def test_pair_balance():
    print("pair at v_d = 0 and at v_d = -V_K")
    assert doubler.small_device_current(0.0, 1e-3, 1.5, V_T) == pytest.approx(0.2e-3, rel=1e-9)
    V_K = doubler.virtual_voltage(1.5, V_T)
    assert V_K == pytest.approx(1.5 * V_T * math.log(4), rel=1e-12)
    assert doubler.pair_difference(-V_K, 1e-3, 1.5, V_T) == pytest.approx(0.0, abs=1e-15)


# fit
def test_fit_recovers_synthetic_pairs():
    truth = law(I_1=0.80e-3, I_2=0.79e-3, n=1.4, V_os1=1.5e-3, V_os2=-0.5e-3)
    print("fit of a synthetic quad, n = 1.4, offsets +1.5 and -0.5 mV")
    fitted = doubler.fit_law(SWEEP, truth(SWEEP), V_T, 0.80 / 0.79)
    assert fitted.I_1 == pytest.approx(0.80e-3, rel=1e-4)
    assert fitted.I_2 == pytest.approx(0.79e-3, rel=1e-4)
    assert fitted.n == pytest.approx(1.4, rel=1e-4)
    assert fitted.V_os1 == pytest.approx(1.5e-3, abs=5e-6)
    assert fitted.V_os2 == pytest.approx(-0.5e-3, abs=5e-6)
    assert fitted.offset == pytest.approx(-1.0e-3, abs=5e-6)
    assert fitted.tail_pct == pytest.approx(200 * 0.01 / 1.59, rel=1e-3)


def test_fit_recovers_moderate_inversion_slope():
    truth = law(I_1=0.8e-3, I_2=0.8e-3, n=3.4, V_os1=17e-3, V_os2=18e-3)
    noise = np.random.default_rng(3).normal(0, 0.2e-6, SWEEP.size)
    fitted = doubler.fit_law(SWEEP, truth(SWEEP) + noise, V_T, 1.0)
    assert fitted.n == pytest.approx(3.4, rel=0.01)
    assert fitted.offset == pytest.approx(0.5e-3, abs=0.05e-3)


@pytest.mark.parametrize("name", ["doubler_dc_tt_nominal.csv", "doubler_dc_tt_draw7.csv"])
def test_fit_of_extracted_quad_keeps_its_harmonics(name):
    v, current, ratio = load_case(name)
    fitted = doubler.fit_law(v, current, V_T, ratio)
    print(f"{name}: n = {fitted.n:.3f}, offset {1e3 * fitted.offset:+.3f} mV")
    assert fitted.rms < 0.005 * np.ptp(current)
    for amplitude in (0.05, 0.11, 0.19):
        measured = doubler.harmonics(lambda x: np.interp(x, v, current), amplitude)
        model = doubler.harmonics(fitted, amplitude)
        assert abs(model[2]) == pytest.approx(abs(measured[2]), rel=0.03)
        if name.endswith("draw7.csv"):
            assert doubler.spur_db(model) == pytest.approx(doubler.spur_db(measured), abs=0.5)


# quad on a sine
def test_balanced_quad_has_no_odd_harmonics():
    levels = doubler.harmonics(law(), 0.15)
    assert abs(levels[2]) > 1e-6
    assert abs(levels[1]) < 1e-12 * abs(levels[2])
    assert abs(levels[3]) < 1e-12 * abs(levels[2])


def test_second_harmonic_level_and_sign():
    amplitude, n, current = 5e-3, 1.5, 1e-3
    levels = doubler.harmonics(law(n=n), amplitude)
    expected = CURVATURE * current / (2 * n * V_T) ** 2 * amplitude ** 2 / 4
    # DOUT's current rises at both peaks of the input, so 2f0 is in phase with cos(2wt)
    assert levels[2].real == pytest.approx(expected, rel=0.01)
    assert abs(levels[2].imag) < 1e-6 * expected


def test_first_harmonic_from_quad_offset():
    amplitude, n, current, offset = 5e-3, 1.5, 1e-3, 0.1e-3
    print("quad offset of +0.1 mV at 5 mV of input")
    levels = doubler.harmonics(law(n=n, V_os1=-offset, V_os2=offset), amplitude)
    expected = -offset * CURVATURE * current / (2 * n * V_T) ** 2 * amplitude
    assert levels[1].real == pytest.approx(expected, rel=0.02)
    assert doubler.spur_db(levels) == pytest.approx(20 * math.log10(amplitude / (4 * offset)), abs=0.1)


def test_first_harmonic_from_tail_imbalance():
    amplitude, n, current, imbalance = 5e-3, 1.5, 1e-3, 0.01
    levels = doubler.harmonics(law(I_1=current * (1 + imbalance / 2), I_2=current * (1 - imbalance / 2),
                                   n=n), amplitude)
    expected = SLOPE * imbalance * current * amplitude / (2 * n * V_T)
    assert levels[1].real == pytest.approx(expected, rel=0.02)


def test_varied_law_moves_only_what_it_names():
    nominal = law(I_1=1.01e-3, I_2=0.99e-3, V_os1=16e-3, V_os2=18e-3)
    assert nominal.offset == pytest.approx(1e-3)
    assert nominal.common == pytest.approx(17e-3)
    assert nominal.tail_pct == pytest.approx(2.0)
    varied = nominal.varied(-0.5e-3, 20e-3, -1.0)
    assert (varied.offset, varied.common, varied.tail_pct) == pytest.approx((-0.5e-3, 20e-3, -1.0))
    assert varied.I_1 + varied.I_2 == pytest.approx(2e-3)
    assert varied.n == nominal.n


def test_monte_carlo_spread():
    nominal = law()
    rows = doubler.monte_carlo(nominal, 0.1e-3, 0.0, 0.0, 5e-3, 400, 5)
    offsets = np.array([row[0] for row in rows])
    assert np.std(offsets) == pytest.approx(0.1e-3, rel=0.15)
    assert rows == doubler.monte_carlo(nominal, 0.1e-3, 0.0, 0.0, 5e-3, 400, 5)
    # each draw's spur follows 2f0/f0 = A/(4 d) at small input
    spurs = np.array([row[3] for row in rows])
    estimate = 20 * np.log10(5e-3 / (4 * np.abs(offsets)))
    assert np.max(np.abs(spurs - estimate)) < 0.2


# garbled input
@pytest.mark.parametrize("v, current", [
    ([], []),
    (SWEEP, np.full(SWEEP.size, np.nan)),
    (SWEEP, law()(SWEEP)[:-1]),
    (SWEEP[::-1], law()(SWEEP)),
    (SWEEP[SWEEP > 0], law()(SWEEP[SWEEP > 0])),
    (SWEEP, np.zeros(SWEEP.size)),
])
def test_fit_refuses_garbled_input(v, current):
    with pytest.raises(ModelError):
        doubler.fit_law(v, current, V_T, 1.0)


@pytest.mark.parametrize("ratio", [float("nan"), 0.0, -1.0, 3.0])
def test_fit_refuses_garbled_tail_ratio(ratio):
    with pytest.raises(FitError):
        doubler.fit_law(SWEEP, law()(SWEEP), V_T, ratio)


def test_fit_refuses_a_curve_that_is_no_tanh():
    with pytest.raises(FitError):
        doubler.fit_law(SWEEP, 1e-3 * np.sign(SWEEP) * np.abs(np.sin(40 * SWEEP)), V_T, 1.0)


@pytest.mark.parametrize("amplitude", [float("nan"), -0.1, float("inf")])
def test_harmonics_refuse_bad_amplitude(amplitude):
    with pytest.raises(ModelError):
        doubler.harmonics(law(), amplitude)


def test_spur_needs_a_second_harmonic():
    with pytest.raises(ModelError):
        doubler.spur_db({1: 1e-6, 2: 0.0, 3: 1e-7})


def test_output_chain_carries_each_harmonic_at_its_own_frequency():
    levels = {1: 0.01, 2: 1.0, 3: 0.001}
    frequency = np.linspace(1e9, 8e9, 71)
    flat = np.ones_like(frequency, dtype=complex)
    assert doubler.spur_at_output(levels, frequency, flat, 2e9) == pytest.approx(40.0, abs=1e-9)

    # twice the gain at f0 costs 6.02 dB, twice at 2f0 gains it
    tilted = np.where(frequency < 3e9, 2.0, 1.0).astype(complex)
    assert doubler.spur_at_output(levels, frequency, tilted, 2e9) == pytest.approx(40.0 - 6.0206, abs=1e-3)
    raised = np.where((frequency > 3e9) & (frequency < 5e9), 2.0, 1.0).astype(complex)
    assert doubler.spur_at_output(levels, frequency, raised, 2e9) == pytest.approx(40.0 + 6.0206, abs=1e-3)

    # the phase of the gain does not count
    assert doubler.spur_at_output(levels, frequency, -1j * tilted, 2e9) == pytest.approx(40.0 - 6.0206, abs=1e-3)
