#!/usr/bin/env python3
"""Draws the model's output spectrum and its SNDR against input amplitude for one run of the model bench."""

import argparse
import math
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from suipa.model import blocks
from suipa.model.runs import RunError, read_run
from suipa.model.loop import simulate
from suipa.model.records import records_sndr
from suipa.model.spectrum import BAND_HZ, SLICE_RATE, SLICES, TONE_BIN, blackman_harris, sndr_db, tone

TOLERANCE_DB = 0.01
AMPLITUDES_DBFS = [-60 + 2 * i for i in range(24)] + [-12 + 0.5 * i for i in range(25)]
LIMITS = ROOT / "signoff/suipa.limits.toml"


def sndr_row():
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row.get("figure") == "model.sndr_db":
            return float(row["min"])
    raise RunError(f"no row of {LIMITS} judges model.sndr_db")


def spectrum_dbfs(v):
    window = blackman_harris(len(v))
    magnitude = numpy.abs(numpy.fft.rfft(v * window)) * 2 / window.sum()
    frequency = numpy.arange(len(magnitude)) * SLICE_RATE / len(v)
    return frequency, 20 * numpy.log10(numpy.maximum(magnitude, 1e-12))


def plot_spectrum(path, params, sndr, label, source):
    frequency, level = spectrum_dbfs(simulate(params, tone(0.5, TONE_BIN, SLICES)).v)
    shown = (frequency >= 50e3) & (frequency <= 200e6)

    figure, axes = pyplot.subplots(figsize=(8.9, 4.0))
    axes.semilogx(frequency[shown], level[shown], linewidth=0.5, color="black",
                  label=f"-6 dBFS at bin {TONE_BIN}, first record, SNDR {sndr:.2f} dB")
    axes.axvline(BAND_HZ, color="tab:red", linestyle="--", linewidth=0.8, label=f"band edge {BAND_HZ / 1e6:g} MHz")
    axes.set_xlim(50e3, 200e6)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model output spectrum, {label}, run {source}", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def plot_sweep(path, amplitudes, sndrs, row, label, source):
    figure, axes = pyplot.subplots(figsize=(8.9, 4.0))
    axes.plot(amplitudes, sndrs, marker=".", markersize=4, linewidth=0.8, color="black", label="model")
    axes.axhline(row, color="tab:red", linestyle="--", linewidth=0.8, label=f"specification {row:g} dB")
    axes.set_xlim(-60, 0)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR at bin {TONE_BIN}, {label}, run {source}", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def run(folder, out):
    folder = folder.resolve()
    params, logged, corner, sample, seed = read_run(folder)
    label = corner if sample is None else f"{corner} sample {sample}"
    source = "/".join(folder.parts[-4:])

    # recomputed from the printed figures
    records = records_sndr(params)
    sndr = records.mean_db
    print(f"seed = {seed}")
    print(f"sndr_db_logged = {logged:.4f}")
    print(f"sndr_db_model = {sndr:.4f}")
    if not abs(sndr - logged) <= TOLERANCE_DB:
        raise RunError(f"the model gives {sndr:.4f} dB from the logged figures, the run {logged:.4f} dB")

    # amplitude sweep
    sndrs = [sndr_db(simulate(params, tone(10 ** (level / 20), TONE_BIN, SLICES)).v, TONE_BIN)
             for level in AMPLITUDES_DBFS]
    if not all(math.isfinite(value) for value in sndrs):
        raise RunError("the sweep gave an SNDR that is not finite")
    best = int(numpy.argmax(sndrs))
    print(f"peak_sndr_db = {sndrs[best]:.4f} at {AMPLITUDES_DBFS[best]:g} dBFS")

    out.mkdir(parents=True, exist_ok=True)
    spectrum_path, sweep_path = out / "model_spectrum.png", out / "model_sndr.png"
    plot_spectrum(spectrum_path, params, -10 * math.log10(records.error[0]), label, source)
    plot_sweep(sweep_path, AMPLITUDES_DBFS, sndrs, sndr_row(), label, source)
    for path in (spectrum_path, sweep_path):
        print(f"{path}: {path.stat().st_size / 1e3:.1f} kB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the model bench, such as "
                        "build/signoff/suipa/spec/model/tt_sample_1")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    start = time.process_time()
    try:
        run(arguments.folder, arguments.out)
    except (RunError, blocks.BlockError, ValueError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
