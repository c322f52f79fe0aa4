"""Write the tone records that the spectrum tests read."""

import os

import numpy as np

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")



def time_axis(stop, step=4e-12, seed=7):
    """Non-uniform steps around step, as a simulator writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tones(time, f0, levels, phases=(0.3, 1.1, 2.0)):
    """Sum of harmonics of f0 with the given peak levels."""
    value = np.zeros_like(time)
    for order, (level, phase) in enumerate(zip(levels, phases), start=1):
        value += level * np.sin(2 * np.pi * order * f0 * time + phase)
    return value


def write(name, columns, header=True, cut_bytes=None):
    """One record in ngspice's wrdata layout with a header line."""
    os.makedirs(CASES, exist_ok=True)
    names = list(columns)
    lines = [" ".join(f"{name:<15}" for name in names)] if header else []
    data = np.column_stack([columns[name] for name in names])
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    text = "\n".join(lines) + "\n"
    if cut_bytes:
        text = text[:-cut_bytes]
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write(text)


def main():
    time = time_axis(45e-9)
    f0 = 2.0e9
    core = 0.3 * np.sin(2 * np.pi * f0 * time)
    envelope = np.clip((time - 1e-9) / 10e-9, 0.0, 1.0)
    print("writing tone cases into", CASES)

    # spur levels known
    write("levels.dat", {"time": time, "vout": tones(time, f0, (0.002, 0.1, 0.001)), "vcore": core,
                         "vcm": 0.003 * np.sin(2 * np.pi * f0 * time + 0.4)})
    write("f0_worse.dat", {"time": time, "vout": tones(time, f0, (0.004, 0.1, 0.001)), "vcore": core})
    write("f3_worse.dat", {"time": time, "vout": tones(time, f0, (0.001, 0.1, 0.004)), "vcore": core})

    # frequency
    low = 1.0e9
    write("f0_1ghz.dat", {"time": time, "vout": tones(time, low, (0.0, 0.05, 0.0)),
                          "vcore": 0.3 * np.sin(2 * np.pi * low * time)})

    # start-up: the output reaches 90% 9 ns after enable, the core 3.6 ns after
    fast = np.clip((time - 1e-9) / 4e-9, 0.0, 1.0)
    write("ramp.dat", {"time": time, "vout": envelope * tones(time, f0, (0.0, 0.1, 0.0)),
                       "vcore": fast * core + 1e-6 * np.sin(2 * np.pi * 0.9e9 * time)})

    # start-up of an output with a strong 4f0 term: each period has a second, lower peak
    fourth = 0.1 * np.sin(2 * np.pi * 2 * f0 * time + 1.1) + 0.04 * np.sin(2 * np.pi * 4 * f0 * time + 0.2)
    write("ramp_fourth.dat", {"time": time, "vout": envelope * fourth,
                              "vcore": fast * core + 1e-6 * np.sin(2 * np.pi * 0.9e9 * time)})

    # start-up under the bias-tee's settling: a slow swing twice the tone's final amplitude
    step = 0.2 * np.exp(-np.clip(time - 1e-9, 0.0, None) / 0.5e-9) * (time >= 1e-9)
    write("ramp_step.dat", {"time": time, "vout": envelope * tones(time, f0, (0.0, 0.1, 0.0)) + step,
                            "vcore": fast * core + 1e-6 * np.sin(2 * np.pi * 0.9e9 * time)})

    # start-up with f0 and 3f0 spurs of -14 dB, which beat against 2f0 over half a period of f0
    write("ramp_spur.dat", {"time": time, "vout": envelope * tones(time, f0, (0.02, 0.1, 0.02)),
                            "vcore": fast * core + 1e-6 * np.sin(2 * np.pi * 0.9e9 * time)})

    # f0 spur at -45 dB beside the bias-tee's ring at 251 MHz, a tone off the harmonic grid
    spur = 0.1 * 10 ** (-45 / 20)
    ring = 0.05 * np.sin(2 * np.pi * 251e6 * time + 0.7)
    write("off_grid_ring.dat", {"time": time, "vout": tones(time, f0, (spur, 0.1, 0.0)) + ring,
                                "vcore": core})

    # f0 spur at -45 dB at a frequency whose cycles do not fill the record
    odd = 2.0137e9
    write("off_grid_f0.dat", {"time": time, "vout": tones(time, odd, (spur, 0.1, 0.0)),
                              "vcore": 0.3 * np.sin(2 * np.pi * odd * time)})

    # broken records
    short = time[time <= 5e-9]
    write("short.dat", {"time": short, "vout": tones(short, f0, (0.0, 0.1, 0.0)),
                        "vcore": 0.3 * np.sin(2 * np.pi * f0 * short)})
    write("truncated.dat", {"time": time, "vout": tones(time, f0, (0.002, 0.1, 0.001)), "vcore": core},
          cut_bytes=20)
    write("no_header.dat", {"time": time, "vout": tones(time, f0, (0.002, 0.1, 0.001)), "vcore": core},
          header=False)
    write("no_core.dat", {"time": time, "vout": tones(time, f0, (0.002, 0.1, 0.001))})

    # a core that does not oscillate: 20 mV at D1 - D2, and an output that reaches its own
    # final level, which a start-up read against that level would pass
    write("core_still.dat", {"time": time, "vout": envelope * tones(time, f0, (0.0, 0.001, 0.0)),
                             "vcore": 0.02 * np.sin(2 * np.pi * f0 * time)})

    nan_vout = tones(time, f0, (0.002, 0.1, 0.001))
    nan_vout[700] = np.nan
    write("nan.dat", {"time": time, "vout": nan_vout, "vcore": core})
    backwards = time.copy()
    backwards[900], backwards[901] = backwards[901], backwards[900]
    write("backwards.dat", {"time": backwards, "vout": tones(time, f0, (0.002, 0.1, 0.001)), "vcore": core})

    garbled = os.path.join(CASES, "garbled.dat")
    with open(os.path.join(CASES, "levels.dat")) as handle:
        lines = handle.readlines()
    lines[500] = lines[500].replace("e", "x", 1)
    with open(garbled, "w") as handle:
        handle.writelines(lines)
    print("done")


if __name__ == "__main__":
    main()
