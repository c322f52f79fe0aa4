"""Doubler spurs from the tanh law"""

import csv
import math
import os

import numpy as np
from scipy.optimize import least_squares

from chirp.model import FitError, ModelError, SimulationError, spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# quad as drawn: XM1/XM2 and XM3/XM4 are 179.2u over 44.8u
K = 4.0

# sweep and draws
SWEEP_POINTS = 161
DRAWS = 20
MC_DRAWS = 200
MC_SEED = 1

# doubler_only's 150 mV case, a drive behind 60 ohm and the couplings
DRIVE_MV = 150.0
AMPLITUDES_MV = np.arange(50.0, 251.0, 10.0)
SAMPLES = 256

# core frequencies across the band, for the output chain
BAND_F0 = np.linspace(1.6e9, 2.4e9, 17)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# eq. (11), "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.2
def virtual_voltage(n, V_t, K=K):
    return n * V_t * math.log(K)


# eq. (8), "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.2
# The (xK) and (x1) of the printed equation name the device sizes, they do not divide: from
# eqs. (6), (7) and (11) the large device over the small one is exp((v_d + V_K)/(n V_t)),
# with v_d the large device's gate less the small one's (eqs. 9, 10), and I = i_D1 + i_D2.
def pair_difference(v_d, I, n, V_t, K=K):
    return I * np.tanh((v_d + virtual_voltage(n, V_t, K)) / (2.0 * n * V_t))


# eqs. (18) and (19), "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.3
# The small device's share, from eq. (8) and I = i_D1 + i_D2.
def small_device_current(v_d, I, n, V_t, K=K):
    return 0.5 * (I - pair_difference(v_d, I, n, V_t, K))


# eq. (14b), "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.3
# DOUT takes XM2 (gate GB, pair 1 on T1) and XM4 (gate GA, pair 2 on T2), so with
# v = GA - GB pair 1 sees v_d = v and pair 2 sees v_d = -v. Each pair's offset adds to its v_d.
def output_current(v, I_1, I_2, n, V_os1, V_os2, V_t, K=K):
    v = np.asarray(v, dtype=float)
    return (small_device_current(v + V_os1, I_1, n, V_t, K)
            + small_device_current(-v + V_os2, I_2, n, V_t, K))


# quad offset: the gate difference at which both pairs steer the same share
def quad_offset(V_os1, V_os2):
    return 0.5 * (V_os2 - V_os1)


def tail_imbalance_pct(I_1, I_2):
    return 200.0 * (I_1 - I_2) / (I_1 + I_2)


class Law:
    """Fitted tanh law of the quad."""

    def __init__(self, I_1, I_2, n, V_os1, V_os2, V_t, rms=0.0):
        self.I_1, self.I_2, self.n = I_1, I_2, n
        self.V_os1, self.V_os2 = V_os1, V_os2
        self.V_t = V_t
        self.rms = rms

    def __call__(self, v):
        return output_current(v, self.I_1, self.I_2, self.n, self.V_os1, self.V_os2, self.V_t)

    @property
    def offset(self):
        return quad_offset(self.V_os1, self.V_os2)

    @property
    def common(self):
        return 0.5 * (self.V_os1 + self.V_os2)

    @property
    def tail_pct(self):
        return tail_imbalance_pct(self.I_1, self.I_2)

    def varied(self, offset, common, tail_pct):
        """The same law with another quad offset, common offset and tail imbalance."""
        total = self.I_1 + self.I_2
        return Law(0.5 * total * (1 + tail_pct / 200.0), 0.5 * total * (1 - tail_pct / 200.0),
                   self.n, common - offset, common + offset, self.V_t, self.rms)


def checked(name, *arrays, least=1):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size < least:
            raise ModelError(f"{name}: needs {least} or more points, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: holds nan or inf")
        out.append(array)
    if len({array.size for array in out}) > 1:
        raise ModelError(f"{name}: unequal lengths {[array.size for array in out]}")
    return out


def fit_law(v, i_out, V_t, tail_ratio):
    """Fit I, n and each pair's offset to DOUT's current against v = GA - GB.

    A tail imbalance and a quad offset both add a term linear in v near v = 0, and the law can
    tell them apart only by its curvature, so the tails' ratio I_1/I_2 is given from their
    sensed currents and I is fitted with it.
    """
    v, i_out = checked("tanh fit", v, i_out, least=8)
    if not np.all(np.diff(v) > 0) or v[0] >= 0 or v[-1] <= 0:
        raise FitError("tanh fit: v must rise through zero")
    if not (V_t > 0 and 0.5 < tail_ratio < 2.0):
        raise FitError(f"tanh fit: thermal voltage {V_t}, tail ratio {tail_ratio}")

    # fit in uA and mV so that every parameter is near one
    def law_of(p):
        return Law(tail_ratio * p[0] * 1e-6, p[0] * 1e-6, p[1], p[2] * 1e-3, p[3] * 1e-3, V_t)

    def residual(p):
        return (law_of(p)(v) - i_out) * 1e6

    start = [1e6 * np.max(i_out), 2.0, 0.0, 0.0]
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    law = law_of(result.x)
    law.rms = 1e-6 * math.sqrt(np.mean(result.fun ** 2))

    # check the result
    span = np.ptp(i_out)
    if not result.success:
        raise FitError(f"tanh fit: {result.message}")
    if not (0.3 < law.n < 30 and law.I_2 > 0):
        raise FitError(f"tanh fit: n = {law.n:.3g}, I = {law.I_2 * 1e6:.3g} uA out of range")
    if max(abs(law.V_os1), abs(law.V_os2)) > 0.2:
        raise FitError(f"tanh fit: offsets {law.V_os1 * 1e3:.1f} and {law.V_os2 * 1e3:.1f} mV")
    if span <= 0 or law.rms > 0.02 * span:
        raise FitError(f"tanh fit: residual {law.rms * 1e6:.3g} uA rms over {span * 1e6:.3g} uA")
    return law


# eq. (12), "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.2
# Quasi-static: the law is read over one period of v_d = A_d cos(wt). The quad's capacitances
# and the feedthrough they add at f0 and 3f0 are not in it.
def harmonics(law, A_d, orders=(1, 2, 3), samples=SAMPLES):
    """Complex amplitude of each harmonic of the law's output, cosine phase."""
    if not (math.isfinite(A_d) and A_d >= 0):
        raise ModelError(f"amplitude {A_d}")
    phase = 2.0 * np.pi * np.arange(samples) / samples
    current = np.asarray(law(A_d * np.cos(phase)), dtype=float)
    if current.shape != phase.shape or not np.all(np.isfinite(current)):
        raise ModelError("law gave no finite current over the period")
    spectrum = 2.0 * np.fft.rfft(current) / samples
    return {order: spectrum[order] for order in orders}


def spur_db(levels):
    """2f0 over the larger of f0 and 3f0."""
    wanted = abs(levels[2])
    worst = max(abs(levels[1]), abs(levels[3]))
    if not wanted > 0:
        raise ModelError("no 2f0 at DOUT")
    if worst <= 0:
        raise ModelError("f0 and 3f0 are exactly zero, no spur to give")
    return 20.0 * math.log10(wanted / worst)


def monte_carlo(law, sigma_offset, sigma_common, sigma_tail_pct, amplitude, draws, seed):
    """Spur of normal draws around the nominal law, one row per draw."""
    generator = np.random.default_rng(seed)
    offsets = law.offset + sigma_offset * generator.standard_normal(draws)
    commons = law.common + sigma_common * generator.standard_normal(draws)
    tails = law.tail_pct + sigma_tail_pct * generator.standard_normal(draws)
    rows = []
    for offset, common, tail in zip(offsets, commons, tails):
        spur = spur_db(harmonics(law.varied(offset, common, tail), amplitude))
        rows.append((offset, common, tail, spur))
    return rows


# block simulations
def sweep(corner, name, header=None):
    """DOUT's current and both tails' against the gate difference."""
    path = os.path.join(corner.folder, "doubler_dc.txt")
    if os.path.exists(path):
        os.remove(path)
    figures = spice.simulate(corner, "doubler_dc.sp", name=name, header=header,
                             expect=("dc_points",))
    data = spice.table(corner, "doubler_dc.txt", "v-sweep")
    if len(data["v-sweep"]) != SWEEP_POINTS or figures["dc_points"] != SWEEP_POINTS:
        raise SimulationError(f"{name}: {len(data['v-sweep'])} sweep points")
    v = data["v-sweep"]
    small = data["small"]
    large = data["large"]
    vr1 = data["v(xquad.r1)"]
    vr2 = data["v(xquad.r2)"]

    # read each tail's rsil conductance from the sum of the two branches
    conductance, *_ = np.linalg.lstsq(np.column_stack([vr1, vr2]), small + large, rcond=None)
    return v, small, conductance[0] * vr1, conductance[1] * vr2


def gate_amplitude(corner):
    """Peak GA - GB that doubler_only's 150 mV drive gives, from an AC run at 2 GHz."""
    figures = spice.simulate(corner, "doubler_gate.sp", expect=("gate_gain",))
    gain = figures["gate_gain"]
    if not 0.2 < gain < 1.0:
        raise SimulationError(f"doubler_gate: gate gain {gain}")
    return 1e-3 * DRIVE_MV * gain


def chain_gain(corner):
    """Complex current gain from the quad's output to the 50 ohm load, against frequency."""
    path = os.path.join(corner.folder, "doubler_chain.txt")
    if os.path.exists(path):
        os.remove(path)
    spice.simulate(corner, "doubler_chain.sp", expect=("chain_points",))
    data = spice.table(corner, "doubler_chain.txt", "frequency")
    return data["frequency"], data["gain_real"] + 1j * data["gain_imag"]


def spur_at_output(levels, frequency, gain, f_0):
    """Spur at the load for a core frequency f_0, the quad's harmonics carried by the chain."""
    at = {order: abs(np.interp(order * f_0, frequency, gain.real)
                     + 1j * np.interp(order * f_0, frequency, gain.imag)) for order in (1, 2, 3)}
    return spur_db({order: abs(levels[order]) * at[order] for order in (1, 2, 3)})


def write_csv(corner, filename, header, rows):
    with open(os.path.join(corner.folder, filename), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def run(corner):
    V_t = thermal_voltage(corner.temp)

    # nominal law
    print("doubler: nominal sweep", flush=True)
    v, i_out, tail_1, tail_2 = sweep(corner, "doubler_dc")
    centre = np.argmin(abs(v))
    law = fit_law(v, i_out, V_t, tail_1[centre] / tail_2[centre])
    write_csv(corner, "doubler_dc.csv",
              ["v_mv", "dout_ua", "law_ua", "tail1_ua", "tail2_ua"],
              zip(1e3 * v, 1e6 * i_out, 1e6 * law(v), 1e6 * tail_1, 1e6 * tail_2))

    # mismatch draws, one fit each
    laws = []
    rows = []
    for seed in range(1, DRAWS + 1):
        print(f"doubler: mismatch draw {seed} of {DRAWS}", flush=True)
        header = spice.mismatch_header(corner, seed)
        v, i_out, tail_1, tail_2 = sweep(corner, f"doubler_dc_{seed}", header)
        drawn = fit_law(v, i_out, V_t, tail_1[centre] / tail_2[centre])
        laws.append(drawn)
        rows.append((seed, 1e3 * drawn.V_os1, 1e3 * drawn.V_os2, 1e3 * drawn.offset,
                     1e6 * drawn.I_1, 1e6 * drawn.I_2, 1e6 * tail_1[centre],
                     1e6 * tail_2[centre], drawn.tail_pct, drawn.n, 1e6 * drawn.rms))
    write_csv(corner, "doubler_draws.csv",
              ["seed", "v_os1_mv", "v_os2_mv", "offset_mv", "i1_ua", "i2_ua", "tail1_rest_ua",
               "tail2_rest_ua", "tail_pct", "n", "rms_ua"], rows)
    sigma_offset = np.std([drawn.offset for drawn in laws], ddof=1)
    sigma_common = np.std([drawn.common for drawn in laws], ddof=1)
    sigma_tail = np.std([drawn.tail_pct for drawn in laws], ddof=1)

    # levels against the gate amplitude, f0 also at one sigma of quad offset
    amplitude = gate_amplitude(corner)
    rows = []
    spread = law.varied(law.offset + sigma_offset, law.common, law.tail_pct)
    for amplitude_mv in AMPLITUDES_MV:
        levels = harmonics(law, 1e-3 * amplitude_mv)
        f0_sigma = abs(harmonics(spread, 1e-3 * amplitude_mv)[1])
        rows.append((amplitude_mv, *(1e6 * abs(levels[order]) for order in (1, 2, 3)),
                     1e6 * f0_sigma))
    write_csv(corner, "doubler_amplitude.csv",
              ["amplitude_mv", "f0_ua", "2f0_ua", "3f0_ua", "f0_sigma_offset_ua"], rows)

    # spur spread at doubler_only's 150 mV case
    levels = harmonics(law, amplitude)
    draws = monte_carlo(law, sigma_offset, sigma_common, sigma_tail, amplitude, MC_DRAWS, MC_SEED)
    write_csv(corner, "doubler_mc.csv", ["draw", "offset_mv", "common_mv", "tail_pct", "spur_db"],
              [(index, 1e3 * offset, 1e3 * common, tail, spur)
               for index, (offset, common, tail, spur) in enumerate(draws, start=1)])

    # the same draws at the load, worst over the band's core frequencies
    print("doubler: output chain", flush=True)
    frequency, gain = chain_gain(corner)
    if frequency[0] > BAND_F0[0] or frequency[-1] < 3 * BAND_F0[-1]:
        raise SimulationError("doubler_chain: sweep does not cover f0 to 3f0")
    output = []
    for offset, common, tail, _ in draws:
        drawn = harmonics(law.varied(offset, common, tail), amplitude)
        output.append(min(spur_at_output(drawn, frequency, gain, f_0) for f_0 in BAND_F0))

    return {
        "doubler_gate_mv": 1e3 * amplitude,
        "doubler_n": law.n,
        "doubler_tail_ua": 0.5e6 * (law.I_1 + law.I_2),
        "doubler_2f0_ua": 1e6 * abs(levels[2]),
        "doubler_spur_worst_db": min(row[3] for row in draws),
        "doubler_spur_out_worst_db": min(output),
        "doubler_spur_sigma_offset_mv": 1e3 * sigma_offset,
        "doubler_tail_mismatch_pct": sigma_tail,
    }
