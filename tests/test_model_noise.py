"""Phase noise estimate against synthetic records and known numbers."""

import math
import os

import numpy as np
import pytest

from chirp.model import FitError, SimulationError, noise

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PARTS = os.path.join(CASES, "noise_parts_ascii.txt")

F0 = 2e9
PERIOD = 1 / F0
CHARGE = 1e-15
C_TIMING = 0.4e-12
V_PEAK = 0.15
TAU = 3e-9
FAST = 0.1e-9


def time_grid(stop, marks, step=5e-12, seed=3):
    """Non-uniform steps around step, with a point at every mark, as ngspice writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps), marks))
    return np.unique(time[time <= stop])


def advances(phases):
    """Final phase advance of each impulse: a sine of the phase with some dc, both signs."""
    return 0.01 * np.sin(phases - 0.6) + 0.002


def synthetic_record(tail=0.3):
    """Quiet and pulsed copies of a 2 GHz core with known phase steps and slow tails.

    Impulse k sits at phase (k + 1/2) / 8 of cycle 8 + 6 k. Its voltage step across the
    timing nodes is CHARGE / C_TIMING over the pulse, and the phase moves only after the
    pulse: first with a fast transient, then towards its final advance with time constant
    TAU, as the slow mode of the core does.
    """
    count = 8
    targets = 2 * math.pi * (np.arange(count) + 0.5) / count
    starts = (8 + 6 * np.arange(count)) * PERIOD + targets / (2 * math.pi * F0)
    impulses = starts - noise.PULSE_CENTRE
    final = advances(targets)
    slow = tail * final

    stop = impulses[-1] + 12 * PERIOD
    time = time_grid(stop, np.concatenate((impulses, impulses + noise.PULSE_END)))
    phase = np.zeros_like(time)
    step = np.zeros_like(time)
    for impulse, advance, part in zip(impulses, final, slow):
        age = time - impulse
        after = age >= noise.PULSE_END
        start_value = advance - part * math.exp(-noise.PULSE_END / TAU)
        phase += np.where(after, advance - part * np.exp(-age / TAU)
                          - start_value * np.exp(-(age - noise.PULSE_END) / FAST), 0.0)
        step += CHARGE / C_TIMING * np.clip(age / noise.PULSE_END, 0.0, 1.0)

    angle = 2 * math.pi * F0 * time
    record = {
        "time": time,
        "core_quiet": 0.4 * np.sin(angle),
        "core_pulsed": 0.4 * np.sin(angle + phase),
        "timing_quiet": V_PEAK * np.cos(angle),
        "timing_pulsed": V_PEAK * np.cos(angle + phase) + step,
    }
    return record, impulses, targets, final


@pytest.fixture(scope="module")
def isf():
    record, impulses, targets, final = synthetic_record()
    print("synthetic record:", len(record["time"]), "points,", len(impulses), "impulses")
    result = noise.isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * PERIOD)
    return result, targets, final


def test_isf_of_known_phase_steps(isf):
    result, targets, final = isf
    q_max = C_TIMING * V_PEAK
    expected = final * q_max / CHARGE
    assert result["gamma"] == pytest.approx(expected, abs=0.01)
    assert np.max(np.abs(expected)) > 0.5


def test_isf_sign_follows_the_advance(isf):
    result, targets, final = isf
    assert np.all(np.sign(result["gamma"][np.abs(final) > 0.004])
                  == np.sign(final[np.abs(final) > 0.004]))


def test_isf_phases_and_scale(isf):
    result, targets, final = isf
    assert result["phase"] == pytest.approx(targets, abs=0.05)
    assert result["f0"] == pytest.approx(F0, rel=1e-4)
    assert result["C"] == pytest.approx(C_TIMING, rel=0.01)
    assert result["V_peak"] == pytest.approx(V_PEAK, rel=0.01)
    assert result["tau"] == pytest.approx(TAU, rel=0.05)


def test_isf_is_read_after_the_slow_tail(isf):
    result, targets, final = isf
    assert not result["gamma_prompt"] == pytest.approx(result["gamma"], abs=0.05)


def test_isf_without_tail():
    record, impulses, targets, final = synthetic_record(tail=0.0)
    result = noise.isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * PERIOD)
    assert result["gamma"] == pytest.approx(final * C_TIMING * V_PEAK / CHARGE, abs=0.01)


def test_isf_fourier_of_known_series():
    phases = 2 * math.pi * (np.arange(8) + 0.5) / 8
    gamma = 0.1 + 0.6 * np.sin(phases) + 0.2 * np.cos(3 * phases)
    gamma_dc, gamma_rms = noise.isf_fourier(phases, gamma)
    assert gamma_dc == pytest.approx(0.1, abs=1e-9)
    assert gamma_rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.6 ** 2 / 2 + 0.2 ** 2 / 2), rel=1e-9)


def test_isf_sample_known_numbers():
    # 1 ps of advance at 2 GHz for 1 fC against 50 fC: 2 pi 2e9 1e-12 50
    assert noise.isf_sample(1e-12, 2e9, 1e-15, 50e-15) == pytest.approx(0.6283185, rel=1e-6)
    assert noise.isf_sample(-1e-12, 2e9, 1e-15, 50e-15) < 0


def test_white_phase_noise_known_numbers():
    # 0.25 x 1e-22 / (2 x (50 fC)^2 x (2 pi 1 MHz)^2) = 1.2665e-10, -98.97 dBc/Hz
    L = noise.white_phase_noise(0.5, 10e-12, 50e-15, 1e6)
    assert L == pytest.approx(1.26651e-10, rel=1e-4)
    assert noise.dbc_per_hz(L) == pytest.approx(-98.974, abs=0.005)


def test_white_phase_noise_slope_and_sense():
    at_1mhz = noise.dbc_per_hz(noise.white_phase_noise(0.5, 10e-12, 50e-15, 1e6))
    at_2mhz = noise.dbc_per_hz(noise.white_phase_noise(0.5, 10e-12, 50e-15, 2e6))
    louder = noise.dbc_per_hz(noise.white_phase_noise(0.5, 20e-12, 50e-15, 1e6))
    assert at_2mhz - at_1mhz == pytest.approx(-6.0206, abs=1e-3)
    assert louder - at_1mhz == pytest.approx(6.0206, abs=1e-3)


def test_flicker_phase_noise_known_numbers():
    # 0.01 x (30^2 - 10^2) pA^2/Hz / (2 x (50 fC)^2 x (2 pi 1 MHz)^2) = 4.0528e-11
    L = noise.flicker_phase_noise(0.1, 30e-12, 10e-12, 50e-15, 1e6)
    assert L == pytest.approx(4.05284e-11, rel=1e-4)
    assert noise.flicker_phase_noise(0.0, 30e-12, 10e-12, 50e-15, 1e6) == 0.0


def test_doubled_output_is_6_db_worse():
    assert noise.multiplied(-94.0, 2) == pytest.approx(-87.979, abs=1e-3)


def test_charge_swing():
    assert noise.charge_swing(0.4e-12, 0.15) == pytest.approx(60e-15, rel=1e-12)


def chirped_start(count=70, period=0.5e-9, drift=0.03):
    """Start record whose period grows by drift over the run, as the settling core's does."""
    time = np.linspace(0, count * period * (1 + drift), 40 * count)
    frequency = 1 / (period * (1 + drift * time / time[-1]))
    phase = 2 * math.pi * np.cumsum(frequency) * (time[1] - time[0])
    return {"time": time, "core": np.sin(phase)}


def test_impulse_plan_follows_a_drifting_period():
    record = chirped_start()
    impulses, stop, period = noise.impulse_plan(record)
    rises, _ = noise.cycles(record["time"], record["core"], noise.KICK_END)
    targets = (np.arange(noise.PHASES) + 0.5) / noise.PHASES
    for impulse, target in zip(impulses, targets):
        before = rises[rises <= impulse + noise.PULSE_CENTRE][-1]
        after = rises[rises > impulse + noise.PULSE_CENTRE][0]
        assert (impulse + noise.PULSE_CENTRE - before) / (after - before) == pytest.approx(
            target, abs=0.005)
    assert stop > impulses[-1] + 9 * period


def test_noise_parts_of_a_known_file():
    parts = noise.read_noise_parts(PARTS)
    assert parts["frequency"] == pytest.approx([1e9, 2e9, 3e9])
    assert parts["rsil_share"] == pytest.approx([0.36, 0.36, 0.0])
    i_n, share = noise.density_at(parts, 1.5e9)
    assert i_n == pytest.approx(18e-12, rel=1e-9)
    assert share == pytest.approx(0.36, rel=1e-9)


def garbled(tmp_path, change):
    """A copy of the known noise parts with one change."""
    with open(PARTS) as handle:
        text = handle.read()
    path = tmp_path / "garbled.txt"
    path.write_text(change(text))
    return str(path)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("1.600000000000000e-11", "1.6e-1x"),
    lambda text: text.replace("1.600000000000000e-11", "nan"),
    lambda text: text[:text.rindex(" 2\t")],
    lambda text: text.replace("inoise_spectrum", "inoise_total"),
    lambda text: text.replace("No. Points: 3", "No. Points: three"),
    lambda text: "",
], ids=["not_a_number", "nan", "cut_short", "no_inoise", "bad_header", "empty"])
def test_garbled_noise_parts_raise(tmp_path, change):
    with pytest.raises(SimulationError):
        noise.read_noise_parts(garbled(tmp_path, change))


def test_missing_noise_parts_raise(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_noise_parts(str(tmp_path / "noise_parts.raw"))


def test_f0_outside_the_noise_sweep_raises():
    parts = noise.read_noise_parts(PARTS)
    with pytest.raises(SimulationError):
        noise.density_at(parts, 3.5e9)


def test_record_without_a_column_raises():
    record, impulses, targets, final = synthetic_record()
    del record["timing_pulsed"]
    with pytest.raises(SimulationError):
        noise.isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * PERIOD)


def test_dead_core_raises():
    record, impulses, targets, final = synthetic_record()
    record["core_pulsed"] = np.full_like(record["time"], 1e-3)
    with pytest.raises(SimulationError):
        noise.isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * PERIOD)


def test_lost_cycle_raises():
    record, impulses, targets, final = synthetic_record()
    angle = 2 * math.pi * F0 * record["time"]
    record["core_pulsed"] = 0.4 * np.sin(angle + np.where(record["time"] > impulses[3],
                                                          0.6 * math.pi, 0.0))
    with pytest.raises(SimulationError):
        noise.isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * PERIOD)


def test_step_of_the_wrong_sign_raises():
    record, impulses, targets, final = synthetic_record()
    record["timing_pulsed"], record["timing_quiet"] = (2 * record["timing_quiet"]
                                                       - record["timing_pulsed"],
                                                       record["timing_quiet"])
    with pytest.raises(SimulationError):
        noise.isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * PERIOD)


def test_impulses_too_close_raise():
    record, impulses, targets, final = synthetic_record()
    crowded = impulses[0] + PERIOD * np.arange(len(impulses))
    with pytest.raises(FitError):
        noise.isf_from_record(record, crowded, CHARGE, impulses[0] - 2 * PERIOD)


def test_short_start_record_raises():
    with pytest.raises(SimulationError):
        noise.impulse_plan(chirped_start(count=30))


@pytest.mark.parametrize("gamma", [[0.1, float("nan"), 0.2], [0.1, 0.2]])
def test_bad_isf_samples_raise(gamma):
    with pytest.raises(FitError):
        noise.isf_fourier(np.linspace(0, 6, len(gamma)), gamma)


def test_no_phase_noise_raises():
    with pytest.raises(FitError):
        noise.dbc_per_hz(0.0)
