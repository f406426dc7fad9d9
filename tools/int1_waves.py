"""Compare the state packet of the first integrator in two folders written by int1_parasitics.py --raw."""

import argparse
from pathlib import Path

import numpy as np


def read_raw(path):
    data = path.read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:head_end].decode().splitlines()
    points = variables = 0
    names = []
    for number, line in enumerate(header):
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [header[number + 1 + k].split()[1].lower() for k in range(variables)]
    values = np.frombuffer(data[head_end:head_end + 8 * points * variables], dtype=np.float64)
    values = values.reshape(points, variables)
    return {name: values[:, k] for k, name in enumerate(names)}


def at(wave, time, t):
    return float(np.interp(t, time, wave))


def node(waves, *names):
    for name in names:
        if f"v({name})" in waves:
            return waves[f"v({name})"]
        if name in waves:
            return waves[name]
    raise KeyError(names)


def summary(folder):
    runs = [read_raw(folder / f"run{k}.raw") for k in (1, 2)]
    grid = np.arange(49.5e-9, 57.0e-9, 5e-12)
    out = {}
    for key, names in {"x1": ("x1",), "vg": ("xloop.xint1.vg",), "vcmi": ("vcmi",), "vin": ("vin",),
                       "right0": ("xloop.xint1.xb0_right", "xloop.xint1.xb0.right"),
                       "right4": ("xloop.xint1.xb4_right", "xloop.xint1.xb4.right"),
                       "gate0": ("xloop.xint1.xb0_right2", "xloop.xint1.xb0.right2"),
                       "first": ("xloop.xint1.xamp_first", "xloop.xint1.xamp.first")}.items():
        waves = [np.interp(grid, run["time"], node(run, *names)) for run in runs]
        out[key] = (waves[0], waves[1])
    return grid, out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", type=Path, nargs="+")
    args = parser.parse_args()
    for folder in args.folders:
        grid, waves = summary(folder)
        x1 = waves["x1"][0] - waves["x1"][1]
        start, final = np.interp(50.05e-9, grid, x1), np.interp(57e-9, grid, x1)
        error = (final - x1) / (final - start)
        print(f"== {folder.name}: state step {1e3 * (final - start):.2f} mV")
        slope = np.gradient(x1, grid)
        window = (grid > 50e-9) & (grid < 53e-9)
        print(f"  x1 difference, peak slope {np.max(np.abs(slope[window])) * 1e-6:.1f} mV/ns")
        for t in (50.2, 50.4, 50.6, 50.8, 51.0, 51.25, 51.5, 51.75, 52.05, 52.5, 53.0, 54.0, 55.0):
            index = np.searchsorted(grid, t * 1e-9)
            print(f"  {t:5.2f} ns  residue {error[index]:+.3f}"
                  f"  vg {1e3 * (waves['vg'][0][index] - 0.3):+7.2f} / {1e3 * (waves['vg'][1][index] - 0.3):+7.2f} mV"
                  f"  vcmi {1e3 * (waves['vcmi'][0][index] - 0.3):+6.2f} / {1e3 * (waves['vcmi'][1][index] - 0.3):+6.2f}"
                  f"  vg-vcmi {1e3 * (waves['vg'][0][index] - waves['vcmi'][0][index]):+7.2f}"
                  f" / {1e3 * (waves['vg'][1][index] - waves['vcmi'][1][index]):+7.2f}"
                  f"  gate0 {waves['gate0'][0][index]:.2f}  x1 {waves['x1'][0][index]:.4f} / {waves['x1'][1][index]:.4f}")
        for run in (0, 1):
            offset = np.abs(waves["vg"][run] - waves["vcmi"][run])
            late = grid[(offset > 3e-3) & (grid > 50e-9) & (grid < 56e-9)]
            last = late.max() * 1e9 if late.size else float("nan")
            print(f"  run {run + 1}: |vg - vcmi| last above 3 mV at {last:.2f} ns,"
                  f" peak {1e3 * offset[(grid > 50e-9) & (grid < 56e-9)].max():.1f} mV")


if __name__ == "__main__":
    main()
