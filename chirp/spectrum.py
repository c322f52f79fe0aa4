"""Harmonic levels, output power and start-up time of the VCO's records."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.signal import windows

LOAD_OHM = 50.0
MIN_CYCLES = 16
MIN_SAMPLES_PER_CYCLE = 8
# Below this f0 amplitude of D1 - D2 in the window the core is not oscillating: the start-up
# would then be read on noise against its own final level, so the record is refused.
CORE_FLOOR_V = 0.05


class RecordError(Exception):
    """A record that can't be measured."""


def read_record(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: empty")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise RecordError(f"{path}: no header line starting with '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: holds nan or inf")

    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: {scale} does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def resample(time, value, start, stop, count):
    """Linear interpolation onto a uniform grid over [start, stop)."""
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, value)


def rising_crossings(time, value):
    """Times where value crosses its mean upwards, by linear interpolation."""
    centred = value - np.mean(value)
    index = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fundamental(time, value, start):
    """Frequency of the reference tone from its zero crossings after start."""
    keep = time >= start
    crossings = rising_crossings(time[keep], value[keep])
    if len(crossings) < MIN_CYCLES + 1:
        raise RecordError(f"only {len(crossings)} cycles after {start * 1e9:.2f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), crossings


def harmonic_levels(time, value, frequency, start, orders=(1, 2, 3)):
    """Peak amplitude of each harmonic, Blackman-Harris over whole cycles."""
    cycles = int(math.floor((time[-1] - start) * frequency))
    if cycles < MIN_CYCLES:
        raise RecordError(f"{cycles} whole cycles in the window, need {MIN_CYCLES}")
    samples_per_cycle = 64
    step = np.mean(np.diff(time))
    if 1.0 / (frequency * step) < MIN_SAMPLES_PER_CYCLE:
        raise RecordError("record too coarse for the third harmonic")

    count = cycles * samples_per_cycle
    grid, uniform = resample(time, value, start, start + cycles / frequency, count)
    window = windows.blackmanharris(count, sym=False)
    weighted = (uniform - np.mean(uniform)) * window
    levels = {}
    for order in orders:
        phase = np.exp(-2j * np.pi * order * cycles * np.arange(count) / count)
        levels[order] = 2.0 * abs(np.sum(weighted * phase)) / np.sum(window)
    return levels


def spur_rejection_db(levels):
    """2f0 over the larger of the f0 and 3f0 levels."""
    worst = max(levels[1], levels[3])
    if levels[2] <= 0:
        raise RecordError("no 2f0 tone")
    if worst <= 0:
        return math.inf
    return 20.0 * math.log10(levels[2] / worst)


def power_dbm(amplitude, load=LOAD_OHM):
    """Sine power into the load from its peak voltage."""
    if amplitude <= 0:
        raise RecordError("no output tone")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load) / 1e-3)


def envelope(time, value, enable, frequency):
    """2f0 amplitude in each f0 period after enable, with the period's start times.

    Each period is fitted by least squares with an offset, a slope and the f0, 2f0 and 3f0
    tones, and the 2f0 amplitude is taken from the fit. The offset and slope absorb the
    bias-tee's settling after enable, which is larger than the tone itself, and the f0 and 3f0
    terms keep a mismatch spur from beating against 2f0. Peak picking doesn't serve: a strong
    4f0 term puts a second, lower peak in every period.
    """
    period = 1.0 / frequency
    count = int((time[-1] - enable) / period)
    if count < MIN_CYCLES:
        raise RecordError("too few periods to find the start-up envelope")
    steps = 4 * MIN_SAMPLES_PER_CYCLE
    local = np.arange(steps) / steps
    angle = 2 * np.pi * local
    basis = np.column_stack([np.ones(steps), local - 0.5,
                             np.cos(angle), np.sin(angle),
                             np.cos(2 * angle), np.sin(2 * angle),
                             np.cos(3 * angle), np.sin(3 * angle)])
    starts = enable + period * np.arange(count)
    sampled = np.interp(starts[:, None] + period * local[None, :], time, value)
    coefficients = np.linalg.lstsq(basis, sampled.T, rcond=None)[0]
    return starts, np.hypot(coefficients[4], coefficients[5])


def startup_time(time, value, enable, final_start, frequency):
    """Time from enable until the 2f0 amplitude last rose through 90% of its final value."""
    starts, amplitude = envelope(time, value, enable, frequency)
    final = np.median(amplitude[starts >= final_start])
    if not final > 0:
        raise RecordError("no swing in the final window")
    low = np.nonzero(amplitude < 0.9 * final)[0]
    if len(low) == 0:
        return 0.0
    if low[-1] + 1 >= len(amplitude):
        raise RecordError("amplitude below 90% at the end of the record")
    return starts[low[-1] + 1] - enable


def measure(record, enable, settle):
    """Figures of one record: vcore sets f0, vout carries the harmonics and the start-up."""
    for name in ("vout", "vcore"):
        if name not in record:
            raise RecordError(f"no '{name}' column")
    time = record["time"]
    if time[-1] - settle < MIN_CYCLES / 1e9 - 1e-12:
        raise RecordError(f"record ends at {time[-1] * 1e9:.2f} ns, before a window after {settle * 1e9:.1f} ns")

    frequency, _ = fundamental(time, record["vcore"], settle)
    core = harmonic_levels(time, record["vcore"], frequency, settle, orders=(1,))
    if not core[1] >= CORE_FLOOR_V:
        raise RecordError(f"the core does not oscillate: {core[1] * 1e3:.1f} mV of f0 at D1 - D2 "
                          f"after {settle * 1e9:.1f} ns, against {CORE_FLOOR_V * 1e3:.0f} mV")
    levels = harmonic_levels(time, record["vout"], frequency, settle)
    result = {
        "f0_ghz": frequency / 1e9,
        "spur_rejection_db": spur_rejection_db(levels),
        "pout_dbm": power_dbm(levels[2]),
        "startup_ns": startup_time(time, record["vout"], enable, settle, frequency) * 1e9,
    }
    if "vcm" in record:
        common = harmonic_levels(time, record["vcm"], frequency, settle, orders=(1,))
        result["core_cm_f0_db"] = 20.0 * math.log10(max(common[1], 1e-30) / core[1])
    return result


def combine(results):
    """Worst case of each figure over the tuning points."""
    worst = {
        "spur_rejection_db": min(item["spur_rejection_db"] for item in results),
        "pout_dbm": min(item["pout_dbm"] for item in results),
        "startup_ns": max(item["startup_ns"] for item in results),
    }
    if all("core_cm_f0_db" in item for item in results):
        worst["core_cm_f0_db"] = max(item["core_cm_f0_db"] for item in results)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chirp.spectrum")
    parser.add_argument("records", nargs="*", help="wrdata files; default: spur_*.dat named by --points")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--points", type=int, default=3, help="tuning points the deck wrote")
    parser.add_argument("--enable-ns", type=float, default=1.0)
    parser.add_argument("--settle-ns", type=float, default=25.0)
    args = parser.parse_args(argv)

    names = args.records or [f"spur_{index}.dat" for index in range(args.points)]
    results = []
    try:
        for name in names:
            path = os.path.join(args.dir, name)
            record = read_record(path)
            result = measure(record, args.enable_ns * 1e-9, args.settle_ns * 1e-9)
            text = ", ".join(f"{key} {value:.3f}" for key, value in result.items())
            print(f"record {name}: {text}", flush=True)
            results.append(result)
    except RecordError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1

    for key, value in combine(results).items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
