"""Phase noise estimate"""

import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

from chirp.model import FitError, SimulationError, spice

OFFSET = 1e6
MULTIPLICATION = 2

# impulse plan, in cycles of the core; noise_isf.sp holds one source per phase
PHASES = 8
SETTLE_CYCLES = 8
GAP_CYCLES = 6
RECOVERY_CYCLES = 1.5
TAIL_CYCLES = 10

# start kick and impulse shape, as noise_rig.inc draws them
KICK_END = 0.2e-9
CHARGE = 1e-15
PULSE_CENTRE = 2e-12
PULSE_END = 4e-12

# fit bounds
TAU_RANGE = (0.2e-9, 50e-9)
FIT_RESIDUAL_LIMIT = 0.02

# The core's rsil loads give about half the noise at f0. A share near zero means that the
# kit's rsil model has gone silent, and the figure would be too low.
RSIL_SHARE_MIN = 0.01

# Every figure of this part is an estimate. ngspice has no periodic noise analysis and its
# devices are silent in a transient, so the impulse sensitivity function (ISF) comes from
# charge impulses in a transient and the noise current from .noise at the balanced operating
# point. They are combined as in "A general theory of phase noise in electrical oscillators"
# (A. Hajimiri and T. H. Lee, IEEE Journal of Solid-State Circuits, 1998). Leeson's form is
# not used, because the multivibrator is a relaxation-type oscillator without a tank Q.
ESTIMATE = ("estimate: impulse sensitivity from charge impulses in a transient and noise "
            "current from .noise at the balanced operating point, not a periodic noise analysis")


def crossings(time, value):
    """Zero crossings by linear interpolation, and whether each one rises."""
    below = value < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), below[index]


def cycles(time, value, start):
    """Rising and following falling crossing of every whole cycle after start."""
    times, rising = crossings(time, value)
    keep = times > start
    times, rising = times[keep], rising[keep]
    if len(times) and not rising[0]:
        times, rising = times[1:], rising[1:]
    count = len(times) // 2
    rises, falls = times[0:2 * count:2], times[1:2 * count:2]
    if count < 3:
        raise SimulationError(f"only {count} cycles of the core after {start * 1e9:.2f} ns")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise SimulationError("core waveform has irregular zero crossings")
    return rises, falls


def period_of(rises):
    """Mean period between rising crossings."""
    if len(rises) < 2:
        raise SimulationError("fewer than two cycles to take a period from")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def cycle_shifts(time, quiet, pulsed, start):
    """Per cycle, how much later the pulsed copy crosses zero than the quiet one.

    Each cycle's shift is the mean of its rising and falling crossing, so a change of duty
    cycle does not pass for a phase shift. It is placed at the falling crossing.
    """
    quiet_rises, quiet_falls = cycles(time, quiet, start)
    pulsed_rises, pulsed_falls = cycles(time, pulsed, start)
    count = min(len(quiet_rises), len(pulsed_rises))
    shift = 0.5 * (pulsed_rises[:count] - quiet_rises[:count]
                   + pulsed_falls[:count] - quiet_falls[:count])
    period = period_of(quiet_rises)
    if np.max(np.abs(shift)) > period / 4:
        raise SimulationError("pulsed copy lost or gained a cycle against the quiet one")
    return quiet_falls[:count], shift, pulsed_rises[:count], period


def impulse_design(sample_times, impulses, tau, recovery):
    """Columns of the shift model, and the samples outside every impulse's recovery."""
    keep = np.ones(len(sample_times), bool)
    columns = []
    for impulse in impulses:
        age = sample_times - impulse
        after = age > 0
        keep &= ~(after & (age < recovery))
        columns.append(np.where(after, 1.0, 0.0))
        columns.append(np.where(after, -np.exp(-np.where(after, age, 0.0) / tau), 0.0))
    return np.array(columns).T, keep


def recovered_shifts(sample_times, shift, impulses, recovery):
    """Final time shift of every impulse, after the core's slow recovery.

    An impulse moves the crossings at once, and a slow mode of the core (3 to 5 ns on the
    extraction) keeps moving them for several nanoseconds afterwards, by up to half the
    first shift. Impulses come every few cycles, before that mode has died out, so the
    shifts of all impulses are fitted together:

        s(t) = sum_k u(t - t_k) [F_k - A_k exp(-(t - t_k) / tau)]

    with one tau for all, F_k the final shift of impulse k. Returns F, tau and the rms
    residual of the fit.
    """
    impulses = np.asarray(impulses)
    windows = np.append(impulses, np.inf)
    for start, stop in zip(windows[:-1], windows[1:]):
        inside = (sample_times > start + recovery) & (sample_times < stop)
        if np.count_nonzero(inside) < 2:
            raise FitError(f"fewer than two recovered cycles after the impulse at "
                           f"{start * 1e9:.3f} ns")

    # scale to ns and ps, so the solver's tolerances mean something
    times_ns = sample_times * 1e9
    shift_ps = shift * 1e12

    def solve(log_tau):
        design, keep = impulse_design(times_ns, impulses * 1e9, math.exp(log_tau[0]),
                                      recovery * 1e9)
        weights, *_ = np.linalg.lstsq(design[keep], shift_ps[keep], rcond=None)
        return weights, design[keep] @ weights - shift_ps[keep]

    low, high = (math.log(bound * 1e9) for bound in TAU_RANGE)
    result = least_squares(lambda log_tau: solve(log_tau)[1], [math.log(3.0)],
                           bounds=([low], [high]))
    if not result.success:
        raise FitError(f"slow recovery fit did not converge: {result.message}")
    tau = math.exp(result.x[0]) * 1e-9
    if not TAU_RANGE[0] * 1.01 < tau < TAU_RANGE[1] / 1.01:
        raise FitError(f"slow recovery time constant {tau * 1e9:.3g} ns at its bound")
    weights, residual = solve(result.x)
    final = weights[0::2] * 1e-12
    rms_residual = math.sqrt(np.mean(residual ** 2)) * 1e-12
    if rms_residual > FIT_RESIDUAL_LIMIT * math.sqrt(np.mean(final ** 2)):
        raise FitError(f"slow recovery fit leaves {rms_residual * 1e15:.1f} fs rms")
    return final, tau, rms_residual


def impulse_phases(impulses, pulsed_rises, period):
    """Phase of each impulse's centre after the pulsed copy's last rising crossing of D1 - D2."""
    phases = []
    for impulse in impulses:
        before = pulsed_rises[pulsed_rises < impulse + PULSE_CENTRE]
        if not len(before):
            raise SimulationError("impulse before the first cycle")
        phases.append(2 * math.pi * ((impulse + PULSE_CENTRE - before[-1]) / period % 1.0))
    return np.array(phases)


def voltage_steps(time, quiet, pulsed, impulses, shifts_before):
    """Step of the differential timing voltage across each impulse, against the quiet copy.

    The quiet copy is read earlier by the pulsed copy's shift so far, so that the shift
    left by the earlier impulses does not count as a step.
    """
    steps = []
    for impulse, shift in zip(impulses, shifts_before):
        start, stop = impulse, impulse + PULSE_END
        pulsed_step = np.interp(stop, time, pulsed) - np.interp(start, time, pulsed)
        quiet_step = (np.interp(stop - shift, time, quiet)
                      - np.interp(start - shift, time, quiet))
        steps.append(pulsed_step - quiet_step)
    steps = np.array(steps)
    if np.any(steps <= 0):
        raise SimulationError("a charge impulse into VL did not raise VL - VR")
    return steps


# charge swing: q_max = C V_peak (Hajimiri and Lee, A general theory of phase noise in
# electrical oscillators). C is the charge of an impulse over the step of VL - VR that it
# leaves, averaged over the phases, and V_peak is half the peak-to-peak of VL - VR. q_max
# scales Gamma only: it cancels in L.
def charge_swing(C, V_peak):
    return C * V_peak


# ISF sample: Gamma = 2 pi f0 delta_t / (delta_q / q_max), delta_t the advance of the
# crossings (Hajimiri and Lee, A general theory of phase noise in electrical oscillators)
def isf_sample(delta_t, f0, delta_q, q_max):
    return 2 * math.pi * f0 * delta_t / (delta_q / q_max)


def isf_fourier(phases, gamma):
    """Gamma_dc and Gamma_rms of a Fourier series fitted through the ISF samples.

    The series goes up to the highest harmonic that the samples determine, and
    Gamma_rms^2 = Gamma_dc^2 + sum_n (a_n^2 + b_n^2) / 2.
    """
    phases = np.asarray(phases, float)
    gamma = np.asarray(gamma, float)
    if len(phases) != len(gamma) or len(phases) < 3:
        raise FitError("need at least three ISF samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(gamma))):
        raise FitError("ISF samples hold nan or inf")
    order = (len(phases) - 1) // 2
    columns = [np.ones_like(phases)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
    design = np.array(columns).T
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError("ISF phases too close together for a Fourier series")
    coefficients, *_ = np.linalg.lstsq(design, gamma, rcond=None)
    gamma_dc = coefficients[0]
    gamma_rms = math.sqrt(gamma_dc ** 2 + np.sum(coefficients[1:] ** 2) / 2)
    return gamma_dc, gamma_rms


# white noise: L(df) = Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 (2 pi df)^2)
# (Hajimiri and Lee, A general theory of phase noise in electrical oscillators). Single
# sideband per hertz against the carrier, as L(dw) = P_1Hz(w0 + dw) / P_c in "Design and
# Analysis of LC VCO Using Different CMOS Technology" (M. N. Raut, S. Sad), Sect. 1.6.1.
# i_n is the noise current across VL and VR at f0 at the balanced operating point, so the
# change of the noise over the cycle is left out.
def white_phase_noise(Gamma_rms, i_n, q_max, delta_f):
    return Gamma_rms ** 2 * i_n ** 2 / (2 * q_max ** 2 * (2 * math.pi * delta_f) ** 2)


# flicker: L(df) = Gamma_dc^2 (i_f^2 / df) / (2 q_max^2 (2 pi df)^2), where i_f^2 is the
# density at the offset in excess of the white level (Hajimiri and Lee, same paper). Gamma
# is the ISF across VL and VR, whose dc part is small in a symmetric core. Noise that
# reaches the core in common mode (supply, bias) is left out.
def flicker_phase_noise(Gamma_dc, i_offset, i_n, q_max, delta_f):
    excess = max(i_offset ** 2 - i_n ** 2, 0.0)
    return Gamma_dc ** 2 * excess / (2 * q_max ** 2 * (2 * math.pi * delta_f) ** 2)


# single sideband in dBc/Hz
def dbc_per_hz(L):
    if not L > 0:
        raise FitError(f"phase noise {L} is not positive")
    return 10 * math.log10(L)


# frequency multiplication: L_out = L + 20 log10(N), because the doubler multiplies the
# phase by N = 2. "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO"
# (A. Tsitouras, F. Plessas), Sect. 2.1, expects about 6 dB from the doubler. The doubler's
# and the buffer's own noise is left out.
def multiplied(L_dbc, N):
    return L_dbc + 20 * math.log10(N)


def read_noise_parts(path):
    """Frequency, input noise, output noise and the rsil share of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip()
                  for line in lines[:lines.index("Variables:")] if ":" in line}
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(variables)]
        values_at = lines.index("Values:") + 1
        values = [float(line.split("\t")[-1]) for line in lines[values_at:] if line.strip()]
    except (ValueError, KeyError, IndexError) as error:
        raise SimulationError(f"{path}: not an ngspice ASCII raw file ({error})") from None
    if len(values) != variables * points or points < 2:
        raise SimulationError(f"{path}: {len(values)} values for {variables} variables "
                              f"at {points} points")
    data = np.array(values).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds nan or inf")
    columns = {}
    for name, column in zip(names, data.T):
        columns.setdefault(name, column)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise SimulationError(f"{path}: no {name}")
    rsil = [name for name in columns if re.fullmatch(r"onoise_.*\.nr1", name)]
    rsil_power = sum((columns[name] ** 2 for name in rsil), np.zeros(points))
    return {
        "frequency": columns["frequency"],
        "inoise": columns["inoise_spectrum"],
        "onoise": columns["onoise_spectrum"],
        "rsil_share": rsil_power / columns["onoise_spectrum"] ** 2,
    }


def density_at(parts, frequency):
    """Input noise current density and rsil share at one frequency of the sweep."""
    grid = parts["frequency"]
    if not grid[0] <= frequency <= grid[-1]:
        raise SimulationError(f"f0 {frequency / 1e9:.3f} GHz outside the noise sweep "
                              f"{grid[0] / 1e9:.2f} to {grid[-1] / 1e9:.2f} GHz")
    return (float(np.interp(frequency, grid, parts["inoise"])),
            float(np.interp(frequency, grid, parts["rsil_share"])))


def planned_cycles():
    """Rising crossings that the start run must hold to plan every impulse."""
    return SETTLE_CYCLES + GAP_CYCLES * (PHASES - 1) + 2


def impulse_plan(start_record):
    """Impulse times at evenly spaced phases of the start run's own cycles.

    The core's period still drifts by about 2% over the run as its bias settles, so the
    impulses are placed on the crossings of a run of the same copy, not on a fixed period.
    """
    rises, _ = cycles(start_record["time"], start_record["core"], KICK_END)
    numbers = SETTLE_CYCLES + GAP_CYCLES * np.arange(PHASES)
    if len(rises) < planned_cycles():
        raise SimulationError(f"only {len(rises)} cycles in the start run, need "
                              f"{planned_cycles()}")
    targets = (np.arange(PHASES) + 0.5) / PHASES
    impulses = rises[numbers] + targets * (rises[numbers + 1] - rises[numbers]) - PULSE_CENTRE
    period = period_of(rises[numbers[-1] - 3:numbers[-1] + 2])
    stop = impulses[-1] + TAIL_CYCLES * period
    return impulses, stop, period


def isf_from_record(record, impulses, charge, start):
    """ISF samples, charge swing and f0 from the quiet and pulsed copies after start."""
    time = record["time"]
    for name in ("core_quiet", "core_pulsed", "timing_quiet", "timing_pulsed"):
        if name not in record:
            raise SimulationError(f"ISF record has no {name}")
    impulses = np.asarray(impulses)
    sample_times, shift, pulsed_rises, period = cycle_shifts(
        time, record["core_quiet"], record["core_pulsed"], start)
    recovery = RECOVERY_CYCLES * period
    final, tau, residual = recovered_shifts(sample_times, shift, impulses, recovery)

    # step of VL - VR across each impulse, and the running swing
    shifts_before = [shift[sample_times < impulse][-1] if np.any(sample_times < impulse)
                     else 0.0 for impulse in impulses]
    steps = voltage_steps(time, record["timing_quiet"], record["timing_pulsed"], impulses,
                          shifts_before)
    span = (time >= impulses[0]) & (time <= impulses[-1])
    timing = record["timing_quiet"][span]
    V_peak = 0.5 * (np.max(timing) - np.min(timing))
    C = float(np.mean(charge / steps))
    q_max = charge_swing(C, V_peak)

    f0 = 1.0 / period
    gamma = np.array([isf_sample(-delta, f0, charge, q_max) for delta in final])
    prompt = []
    for impulse in impulses:
        after = sample_times > impulse + recovery
        before = sample_times < impulse
        prompt.append(shift[after][0] - (shift[before][-1] if np.any(before) else 0.0))
    gamma_prompt = np.array([isf_sample(-delta, f0, charge, q_max) for delta in prompt])
    return {
        "phase": impulse_phases(impulses, pulsed_rises, period),
        "gamma": gamma,
        "gamma_prompt": gamma_prompt,
        "f0": f0,
        "C": C,
        "V_peak": V_peak,
        "q_max": q_max,
        "tau": tau,
        "residual": residual,
    }


def write_isf(path, isf):
    """ISF samples in phase order, with the estimate's label as its first line."""
    order = np.argsort(isf["phase"])
    with open(path, "w") as handle:
        handle.write(f"# {ESTIMATE}\n")
        handle.write(f"# q_max {isf['q_max']:.4e} C (C {isf['C']:.4e} F, V_peak "
                     f"{isf['V_peak']:.4f} V), slow recovery tau {isf['tau']:.3e} s\n")
        handle.write("phase_rad,gamma,gamma_prompt\n")
        for index in order:
            handle.write(f"{isf['phase'][index]:.5f},{isf['gamma'][index]:.5f},"
                         f"{isf['gamma_prompt'][index]:.5f}\n")


def write_density(path, parts):
    """Noise current across VL and VR over the sweep near f0."""
    with open(path, "w") as handle:
        handle.write(f"# {ESTIMATE}\n")
        handle.write("frequency_hz,inoise_pa_rthz,rsil_share\n")
        for frequency, inoise, share in zip(parts["frequency"], parts["inoise"],
                                            parts["rsil_share"]):
            handle.write(f"{frequency:.6e},{inoise * 1e12:.4f},{share:.4f}\n")


def run(corner):
    # noise current at the balanced operating point, and the start of the running core
    print("noise: .noise across VL and VR, and the core's start", flush=True)
    core = spice.simulate(corner, "noise_core.sp", parameters={"cycles": planned_cycles()},
                          expect=("noise_offset_pa_rthz", "start_period_ps"))
    parts = read_noise_parts(os.path.join(corner.folder, "noise_parts.raw"))
    start = spice.table(corner, "noise_start.dat", "time")
    impulses, stop, period = impulse_plan(start)

    # impulses at PHASES phases of the period, one transient against a quiet copy
    print(f"noise: {PHASES} impulses of {CHARGE * 1e15:.3g} fC, {GAP_CYCLES} cycles apart",
          flush=True)
    parameters = {"charge": f"{CHARGE:.6e}", "stop": f"{stop:.6e}"}
    parameters.update({f"at{index}": f"{time:.9e}" for index, time in enumerate(impulses)})
    spice.simulate(corner, "noise_isf.sp", parameters=parameters)
    record = spice.table(corner, "noise_isf.dat", "time")
    isf = isf_from_record(record, impulses, CHARGE, impulses[0] - 2 * period)
    Gamma_dc, Gamma_rms = isf_fourier(isf["phase"], isf["gamma"])

    # noise current at f0 (white) and at the offset
    i_n, rsil_share = density_at(parts, isf["f0"])
    if rsil_share < RSIL_SHARE_MIN:
        raise SimulationError(f"rsil resistors give {rsil_share:.2%} of the noise at f0; "
                              "their noise model is off")
    i_offset = core["noise_offset_pa_rthz"] * 1e-12

    # phase noise at the core and at the doubled output
    L_core = (white_phase_noise(Gamma_rms, i_n, isf["q_max"], OFFSET)
              + flicker_phase_noise(Gamma_dc, i_offset, i_n, isf["q_max"], OFFSET))
    pn_core = dbc_per_hz(L_core)
    pn_out = multiplied(pn_core, MULTIPLICATION)

    write_isf(os.path.join(corner.folder, "isf.csv"), isf)
    write_density(os.path.join(corner.folder, "noise_density.csv"), parts)
    print(f"noise: f0 {isf['f0'] / 1e9:.4f} GHz, q_max {isf['q_max'] * 1e15:.2f} fC, "
          f"Gamma_dc {Gamma_dc:.4f}, tau {isf['tau'] * 1e9:.2f} ns, fit residual "
          f"{isf['residual'] * 1e15:.2f} fs, rsil share {rsil_share:.1%}, noise at the offset "
          f"{i_offset * 1e12:.1f} pA/rtHz", flush=True)
    return {
        "pn_1mhz_dbc": pn_out,
        "pn_core_1mhz_dbc": pn_core,
        "isf_rms": Gamma_rms,
        "noise_current_pa_rthz": i_n * 1e12,
    }
