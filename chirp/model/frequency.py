"""Frequency against VTUNE"""

import csv
import math
import os
import re
import resource

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import minimize_scalar

from chirp.model import FitError, ModelError, SimulationError, spice

SWEEP_POINTS = 7
PROBE_HZ = 2e9

# The window opens 7 ns after EN. At mid-tuning VCTL is still recovering from the varactor's
# charge step at enable, so the core runs fast early: 0.2% (tt) to 0.35% (ff_hot) from 7 ns,
# against 0.5 to 0.7% from 4 ns, on the extraction.
SETTLE_S = 7e-9
WINDOW_CYCLES = 4
# below the slowest core of the extracted band (1.56 GHz at ss_cold)
FLOOR_HZ = 1.45e9

# The core against Fig. 2 of "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS
# VCO" (Sect. 2.1). R is one rsil load (XRL1 or XRL2, TOP to D1 or D2). M1 and M2 are the
# upper pair XM1, XM2 (20u/0.13u, ng=4), whose gates cross to the other drain, and their
# g_m, C_gs and C_gd set the virtual inductance between the sources VL and VR. M3 and M4
# are XM3, XM4, which reach VL and VR through the drain switches XMT3, XMT4 and are
# cross-coupled through the 100 fF plates instead of directly; as in the reference they
# only add a negative resistance. The floating capacitance C between VL and VR is the
# varactor pair XMV1, XMV2 in series with the 3.8 pF couplings XCV1, XCV2, plus the fixed
# capacitance of both nodes (junctions, switches and lower pair, cross plates, wiring).
# Note that the reference's L counts only C_gs + 4 C_gd on the drains, while D1 and D2
# here also carry the followers' gates, so the fitted factor on L is well above one.
#
# Equation (1) is the small-signal frequency. The core's loop gain is well above one, so it
# runs between the reference's second-order and relaxation regimes, and its large-signal
# frequency falls below omega_0 the more its negative damping outweighs the drain
# capacitance. A half circuit with load R, drain capacitance C_D, a pair of g_m and the
# floating capacitance C has the characteristic equation
#   2 C C_D s^2 + (C_D g_m - 2 C (g_m - 1/R)) s + g_m / R = 0,
# whose omega_0 is equation (1)'s with C_D = C_gs + 4 C_gd, and whose negative damping
# mu = (2 C (g_m - 1/R) - C_D g_m) / (2 C C_D omega_0) is that of the van der Pol equation
# x'' - mu (1 - x^2) x' + x = 0. The model takes the van der Pol limit cycle's frequency
# for that mu, with C_D = k (C_gs + 4 C_gd) for the same fitted factor k as on L.


def _vector(name, values, error=FitError):
    """A finite, non-empty, one-dimensional float array."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise error(f"{name}: no points")
    if not np.all(np.isfinite(array)):
        raise error(f"{name}: holds nan or inf")
    return array


def _positive(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ModelError(f"{name} must be positive and finite, got {value}")
    return value


# Equation (1), L, "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.1
def virtual_inductance(R, g_m, C_gs, C_gd):
    for name, value in (("R", R), ("g_m", g_m), ("C_gs", C_gs), ("C_gd", C_gd)):
        _positive(name, value)
    return 2 * R / g_m * (C_gs + 4 * C_gd)


# Equation (1), C_TOTAL, "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.1
def total_capacitance(C, C_gs, C_gd):
    for name, value in (("C", C), ("C_gs", C_gs), ("C_gd", C_gd)):
        _positive(name, value)
    return np.asarray(C, dtype=float) + C_gs / 2 + 2 * C_gd


# Equation (1), omega_0, "Ultra-Wideband, Low-Power, Inductorless, 3.1-4.8 GHz, CMOS VCO", Sect. 2.1
def oscillation_frequency(L, C_TOTAL):
    _positive("L", L)
    _positive("C_TOTAL", C_TOTAL)
    return np.sqrt(1 / (L * np.asarray(C_TOTAL, dtype=float)))


def floating_capacitance(c_branch, c_fixed):
    """C between VL and VR: the varactor branch against VTUNE plus the nodes' fixed part."""
    c_branch = _vector("varactor branch", c_branch, ModelError)
    if np.any(c_branch <= 0):
        raise ModelError("varactor branch capacitance must be positive")
    if not math.isfinite(c_fixed) or c_fixed < 0:
        raise ModelError(f"fixed capacitance must be zero or more, got {c_fixed}")
    return c_branch + c_fixed


def fixed_capacitance(c_node, c_branch, C_gs):
    """What the drain-grounded core adds across VL and VR besides the branch and C_gs/2."""
    c_fixed = c_node - c_branch - C_gs / 2
    if not math.isfinite(c_fixed) or c_fixed < 0:
        raise ModelError(f"fixed capacitance of {c_fixed * 1e15:.1f} fF from the core")
    return c_fixed


def fout_model(omega_0, l_factor=1.0):
    """Output frequency, twice the core's, with the virtual inductance scaled by l_factor."""
    _positive("l_factor", l_factor)
    return 2 * omega_0 / (2 * math.pi) / math.sqrt(l_factor)


# van der Pol limit cycles, tabulated once: mu from 0 to VDP_MU_MAX
VDP_MU_MAX = 4.0
VDP_STEP = 0.1
_vdp_table = None


def _vdp_cycle_ratio(mu):
    """Angular frequency of the van der Pol limit cycle for mu, over its omega_0 of one."""
    if mu == 0:
        return 1.0

    def slope(_, state):
        x, v = state
        return [v, mu * (1 - x * x) * v - x]

    stop = 60 + 25 * mu
    solution = solve_ivp(slope, (0, stop), [2.0, 0.0], rtol=1e-8, atol=1e-10, dense_output=True)
    if not solution.success:
        raise ModelError(f"van der Pol cycle at mu {mu:.2f}: {solution.message}")
    # the second half of the run, after the cycle has settled
    time = np.linspace(stop / 2, stop, 40001)
    x = solution.sol(time)[0]
    rising = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(rising) < 3:
        raise ModelError(f"van der Pol cycle at mu {mu:.2f}: {len(rising)} periods")
    crossings = time[rising] - x[rising] * (time[rising + 1] - time[rising]) / (x[rising + 1] - x[rising])
    return 2 * math.pi / float(np.mean(np.diff(crossings)))


def vdp_frequency_ratio(mu):
    """Limit-cycle frequency over omega_0 for negative damping mu, from the tabulated cycles."""
    global _vdp_table
    mu = np.asarray(mu, dtype=float)
    if not np.all(np.isfinite(mu)) or np.any(mu < 0):
        raise ModelError("negative damping below zero: the model's core would not oscillate")
    if np.any(mu > VDP_MU_MAX):
        raise ModelError(f"negative damping {float(np.max(mu)):.2f} beyond the table's {VDP_MU_MAX}")
    if _vdp_table is None:
        grid = np.arange(0, VDP_MU_MAX + VDP_STEP / 2, VDP_STEP)
        _vdp_table = (grid, np.array([_vdp_cycle_ratio(value) for value in grid]))
    return np.interp(mu, *_vdp_table)


def negative_damping(C_TOTAL, C_D, g_m, R, omega_0):
    """mu of the half circuit: (2 C (g_m - 1/R) - C_D g_m) / (2 C C_D omega_0)."""
    for name, value in (("C_TOTAL", C_TOTAL), ("C_D", C_D), ("g_m", g_m), ("R", R),
                        ("omega_0", omega_0)):
        _positive(name, value)
    C_TOTAL = np.asarray(C_TOTAL, dtype=float)
    return (2 * C_TOTAL * (g_m - 1 / R) - C_D * g_m) / (2 * C_TOTAL * C_D * np.asarray(omega_0))


def core_fout(l_factor, R, g_m, C_gs, C_gd, C_TOTAL):
    """Output frequency and negative damping for a factor l_factor on L and on C_D."""
    _positive("l_factor", l_factor)
    omega_0 = oscillation_frequency(l_factor * virtual_inductance(R, g_m, C_gs, C_gd), C_TOTAL)
    mu = negative_damping(C_TOTAL, l_factor * (C_gs + 4 * C_gd), g_m, R, omega_0)
    return fout_model(omega_0) * vdp_frequency_ratio(mu), mu


# factors tried by the fit: a log grid, then a bounded search around its best point
FIT_GRID = np.exp(np.linspace(math.log(0.3), math.log(10), 241))


def fit_l_factor(fout_of, fout_transistor):
    """Factor on L that fits the model to the transistors, least squares in log frequency.

    fout_of(k) gives the model's frequencies for a factor k, or raises ModelError where the
    model's core would not oscillate. The best factor must lie inside the grid.
    """
    fout_transistor = _vector("transistor frequency", fout_transistor)
    if np.any(fout_transistor <= 0):
        raise FitError("frequencies must be positive")

    def cost(log_factor):
        try:
            fout = fout_of(math.exp(log_factor))
        except FitError:
            raise
        except ModelError:
            return math.inf
        fout, _ = _paired(fout, fout_transistor)
        return float(np.sum(np.log(fout / fout_transistor) ** 2))

    logs = np.log(FIT_GRID)
    costs = np.array([cost(value) for value in logs])
    if not np.any(np.isfinite(costs)):
        raise FitError("the model's core oscillates at no factor of the grid")
    best = int(np.argmin(costs))
    if best in (0, len(logs) - 1):
        raise FitError(f"L factor {FIT_GRID[best]:.3g} at the edge of the grid")
    found = minimize_scalar(cost, bounds=(logs[best - 1], logs[best + 1]), method="bounded",
                            options={"xatol": 1e-10})
    if not found.success or not math.isfinite(found.fun):
        raise FitError("the bounded search around the grid's best factor failed")
    return math.exp(found.x)


def _paired(fout, fout_transistor):
    """Model and transistor frequencies as arrays of one size, every one positive."""
    fout = _vector("model frequency", fout)
    fout_transistor = _vector("transistor frequency", fout_transistor)
    if fout.size != fout_transistor.size:
        raise FitError(f"{fout.size} model points against {fout_transistor.size} "
                       "transistor points")
    if np.any(fout <= 0) or np.any(fout_transistor <= 0):
        raise FitError("frequencies must be positive")
    return fout, fout_transistor


def largest_error_pct(fout, fout_transistor):
    fout, fout_transistor = _paired(fout, fout_transistor)
    return float(np.max(np.abs(fout - fout_transistor) / fout_transistor) * 100)


def upper_device(netlist):
    """Geometry of the core's upper device XM1 (gate on D2, channel from D1 to VL)."""
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    flags = re.MULTILINE | re.DOTALL | re.IGNORECASE
    body = re.search(r"^\.subckt\s+mvib\s.*?^\.ends", text, flags)
    if not body:
        raise ModelError(f"{netlist}: no mvib subcircuit")

    fingers = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        if fields[5].lower() != "sg13_lv_nmos":
            continue
        drain, gate, source = (node.upper() for node in fields[1:4])
        if gate == "D2" and {drain, source} == {"D1", "VL"}:
            settings = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            fingers.append(settings)
    if not fingers:
        raise ModelError(f"{netlist}: no upper device in mvib")

    defaults = (("w", None), ("l", None), ("ng", "1"), ("pre_layout", "1"))
    shape = {key: fingers[0].get(key, default) for key, default in defaults}
    for finger in fingers[1:]:
        other = {key: finger.get(key, default) for key, default in defaults}
        if other != shape:
            raise ModelError(f"{netlist}: upper device fingers differ ({shape} and {other})")
    if shape["w"] is None or shape["l"] is None:
        raise ModelError(f"{netlist}: upper device without w or l")
    count = sum(int(float(finger.get("m", "1"))) for finger in fingers)
    return {"upper_w": shape["w"], "upper_l": shape["l"], "upper_ng": shape["ng"],
            "upper_m": count, "upper_pre_layout": shape["pre_layout"]}


def _series(figures, name, count):
    try:
        return np.array([figures[f"{name}_{k}"] for k in range(count)])
    except KeyError as missing:
        raise SimulationError(f"no {missing.args[0]} from the sweep") from None


def _write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def run(corner):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = SWEEP_POINTS

    # measure the varactor branch at the running mean
    # Small-signal C serves: the error is largest at the ends of the band, where the C-V
    # curve is flat over the plates' swing (40 to 70 mV at XL, tt), and an average over the
    # swing there moves the frequency by under 0.05%.
    print(f"frequency: varactor branch at {points} VTUNE points", flush=True)
    varactor = spice.simulate(corner, "freq_varactor.sp",
                              parameters={"points": points, "probe_hz": PROBE_HZ},
                              expect=[f"c_branch_ff_{k}" for k in range(points)])
    vtune_frac = _series(varactor, "vtune_frac", points)
    vctl = _series(varactor, "vctl", points)
    c_branch = _series(varactor, "c_branch_ff", points) * 1e-15

    # read the upper pair and the fixed capacitance from the enabled core
    print("frequency: core operating point", flush=True)
    device = upper_device(corner.netlist)
    core = spice.simulate(corner, "freq_core.sp",
                          parameters={"probe_hz": PROBE_HZ, **device},
                          expect=["load_ohm", "gm_s", "cgs_ff", "cgd_ff", "c_node_ff",
                                  "c_branch_ff"])
    R = core["load_ohm"]
    g_m = core["gm_s"]
    C_gs = core["cgs_ff"] * 1e-15
    C_gd = core["cgd_ff"] * 1e-15
    c_fixed = fixed_capacitance(core["c_node_ff"] * 1e-15, core["c_branch_ff"] * 1e-15, C_gs)

    # simulate the whole circuit
    print(f"frequency: whole circuit at {points} VTUNE points", flush=True)
    tune = spice.simulate(corner, "freq_tune.sp",
                          parameters={"points": points, "settle": SETTLE_S,
                                      "cycles": WINDOW_CYCLES, "floor_hz": FLOOR_HZ},
                          expect=[f"fcore_{k}" for k in range(points)])
    if not np.allclose(_series(tune, "vtune_frac", points), vtune_frac, atol=1e-4):
        raise SimulationError("the sweeps of freq_varactor and freq_tune differ")
    fout_transistor = 2 * _series(tune, "fcore", points)

    # evaluate equation (1) with the van der Pol limit cycle, and fit L
    L = virtual_inductance(R, g_m, C_gs, C_gd)
    C = floating_capacitance(c_branch, c_fixed)
    C_TOTAL = total_capacitance(C, C_gs, C_gd)
    l_factor = fit_l_factor(lambda k: core_fout(k, R, g_m, C_gs, C_gd, C_TOTAL)[0],
                            fout_transistor)
    fout, mu = core_fout(l_factor, R, g_m, C_gs, C_gd, C_TOTAL)
    error = largest_error_pct(fout, fout_transistor)

    # write the records
    vtune = vtune_frac * corner.vdd
    _write_csv(os.path.join(corner.folder, "tuning.csv"),
               ["vtune_v", "fout_transistor_ghz", "fout_model_ghz", "mu"],
               [[f"{v:.4f}", f"{ft / 1e9:.5f}", f"{fm / 1e9:.5f}", f"{m:.3f}"]
                for v, ft, fm, m in zip(vtune, fout_transistor, fout, mu)])
    _write_csv(os.path.join(corner.folder, "capacitance.csv"),
               ["vtune_v", "vctl_v", "c_branch_ff", "c_ff", "c_total_ff"],
               [[f"{v:.4f}", f"{vc:.4f}", f"{cb * 1e15:.2f}", f"{c * 1e15:.2f}",
                 f"{ct * 1e15:.2f}"]
                for v, vc, cb, c, ct in zip(vtune, vctl, c_branch, C, C_TOTAL)])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    print(f"frequency: R {R:.1f} ohm, g_m {g_m * 1e3:.3f} mS, C_gs {C_gs * 1e15:.2f} fF, "
          f"C_gd {C_gd * 1e15:.2f} fF, L {L * 1e9:.3f} nH, fixed C {c_fixed * 1e15:.1f} fF",
          flush=True)
    print(f"frequency: L factor {l_factor:.3f}, negative damping {float(np.min(mu)):.2f} "
          f"to {float(np.max(mu)):.2f}", flush=True)
    print(f"frequency: {cpu:.1f} s of ngspice CPU", flush=True)
    return {
        "freq_error_pct": error,
        "l_factor": l_factor,
        "fout_min_ghz": float(np.min(fout)) / 1e9,
        "fout_max_ghz": float(np.max(fout)) / 1e9,
        "fout_centre_ghz": float(np.min(fout) + np.max(fout)) / 2e9,
    }
