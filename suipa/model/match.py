"""The model against the transistor modulator: x1 over cycles 33 to 64 with the transistor decisions replayed."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

from suipa import measure
from suipa.model.loop import PATHS, Parameters, replay

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/model_match.sp"
VCM = 0.6
PERIOD_NS = 20.0
SLICE_NS = 2.5
RESET_CYCLES = 2
FIRST_CYCLE = 33
LAST_CYCLE = 64
# the 50 % point of the source edge of ph1_k falling, and the middle of the ph2_k window
STROBE_NS = 9.55
PH2_MIDDLE_NS = 14.8
SIGNALS = ["x1", "x2", "vin"] + [f"y{k}" for k in range(PATHS)]


class MatchError(Exception):
    pass


def slice_times(offset_ns, first_cycle, last_cycle):
    """Time of each slice of cycles first_cycle to last_cycle (cycle 1 follows the reset)."""
    cycles = numpy.arange(first_cycle, last_cycle + 1)
    starts = (cycles + RESET_CYCLES - 1) * PERIOD_NS
    slices = starts[:, None] + SLICE_NS * numpy.arange(PATHS)[None, :] + offset_ns
    return slices.ravel() * 1e-9


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    osdi = sorted(kit.glob("*.osdi"))
    if not osdi:
        raise MatchError(f"no OSDI models under {kit}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *[f"osdi {path}" for path in osdi]]) + "\n"


def run_deck(folder):
    """The transistor modulator through the corner's header and netlist; returns the waveform file."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MatchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = DECK.read_text()
    text = text.replace(".include SIGNOFF_HEADER", f".include {header}")
    text = text.replace(".include SIGNOFF_NETLIST", f".include {netlist}")
    text = text.replace(".include ../cells/", f".include {ROOT}/cells/")
    text = text.replace(".include stimulus.inc", f".include {ROOT}/benches/stimulus.inc")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "model_match.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "model_match.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    waves = folder / "waves.txt"
    failed = result.returncode != 0 or "simulation(s) aborted" in log_text or "Timestep too small" in log_text
    if failed or not waves.is_file():
        raise MatchError(f"ngspice failed (exit {result.returncode}), see {folder / 'ngspice.log'}:\n{log_text[-2000:]}")
    return waves


def read_waves(path, vdd):
    """Strobe samples of x1, x2 and vin about vcm, and the decisions (+-1) of every slice from cycle 1."""
    time, waves = measure.read_wrdata(path, len(SIGNALS))
    strobes = slice_times(STROBE_NS, 1, LAST_CYCLE)
    reads = slice_times(PH2_MIDDLE_NS, 1, LAST_CYCLE)
    if strobes[0] < time[0] or reads[-1] > time[-1]:
        raise MatchError(f"the waveform covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, short of the cycles read")
    x1, x2, vin = (numpy.interp(strobes, time, wave) - VCM for wave in waves[:3])
    bits = numpy.empty(len(strobes), dtype=int)
    for k in range(PATHS):
        bits[k::PATHS] = measure.sample_bits(time, waves[3 + k], vdd, reads[k::PATHS])
    return x1, x2, vin, 2 * bits - 1


def compare(params, x1, x2, vin, decisions):
    """RMS difference of x1 and x2 (mV) over cycles 33 to 64, the model started at the first strobe of cycle 33."""
    first = PATHS * (FIRST_CYCLE - 1)
    model_x1, model_x2 = replay(params, vin[first:], decisions[first:], x1[first], x2[first],
                                previous=decisions[first - PATHS:first])
    rms1 = math.sqrt(numpy.mean((model_x1 - x1[first:]) ** 2)) * 1e3
    rms2 = math.sqrt(numpy.mean((model_x2 - x2[first:]) ** 2)) * 1e3
    return rms1, rms2, model_x1, model_x2


def parameters(defaults):
    if defaults:
        return Parameters()
    from suipa.model import blocks
    try:
        params, figures = blocks.measure()
    except blocks.BlockError as error:
        raise MatchError(str(error)) from error
    blocks.print_figures(figures)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suipa.model.match")
    parser.add_argument("--waves", help="replay against a saved waves.txt instead of running ngspice")
    parser.add_argument("--defaults", action="store_true", help="the nominal Parameters() in place of the block runs")
    parser.add_argument("--dump", help="write strobe, transistor and model x1 and x2 to this file")
    args = parser.parse_args(argv)

    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        if args.waves:
            waves = Path(args.waves)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MatchError("SIGNOFF_DIR must be set")
            waves = run_deck(folder)
        x1, x2, vin, decisions = read_waves(waves, vdd)
        params = parameters(args.defaults)
        rms1, rms2, model_x1, model_x2 = compare(params, x1, x2, vin, decisions)
    except (MatchError, measure.MeasureError, ValueError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    if args.dump:
        first = PATHS * (FIRST_CYCLE - 1)
        table = numpy.column_stack([numpy.arange(first, len(x1)), x1[first:], model_x1, x2[first:], model_x2,
                                    decisions[first:]])
        numpy.savetxt(args.dump, table, fmt="%.6e", header="slice x1 x1_model x2 x2_model v")
    print(f"x1_rms_mv = {rms1:.4f}")
    print(f"x2_rms_mv = {rms2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
