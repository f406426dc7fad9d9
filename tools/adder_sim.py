#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from suipa.model import Parameters, simulate  # noqa: E402
from suipa.model.loop import PATHS, SLICE, path_sum  # noqa: E402

RTL = ROOT / "rtl" / "suipa_adder.sv"
BENCH = ROOT / "benches" / "adder" / "suipa_adder_tb.sv"
RESET_BENCH = ROOT / "benches" / "adder" / "suipa_adder_reset_tb.sv"
PHASES = ROOT / "benches" / "adder" / "suipa_phases.sv"
SEED = 20260
MODEL_CYCLES = 96
RANDOM_CYCLES = 32
EDGE_CYCLES = 4
EARLIEST_PS = 600
LATEST_PS = 1200


class SimulationError(Exception):
    pass


def model_bits(cycles=MODEL_CYCLES):
    n = numpy.arange(cycles * PATHS)
    u = 0.5 * numpy.sin(2 * numpy.pi * 1e6 * n * SLICE)
    return (simulate(Parameters(), u).v > 0).astype(int)


def edge_bits(cycles=EDGE_CYCLES):
    length = cycles * PATHS
    alternating = numpy.arange(length) % 2
    single = []
    for position in range(2 * PATHS):
        pattern = numpy.zeros(2 * PATHS, dtype=int)
        pattern[position] = 1
        single.append(pattern)
    return numpy.concatenate([numpy.zeros(length, dtype=int), numpy.ones(length, dtype=int),
                              alternating, 1 - alternating, *single])


def stimulus(seed=SEED):
    """Bits of the model, random and edge cases, with a decision delay after each strobe."""
    rng = numpy.random.default_rng(seed)
    random_bits = rng.integers(0, 2, RANDOM_CYCLES * PATHS)
    bits = numpy.concatenate([model_bits(), random_bits, edge_bits()])
    delays = rng.integers(EARLIEST_PS, LATEST_PS + 1, len(bits))

    # the latest allowed decision on every path of the first cycles
    delays[:4 * PATHS] = LATEST_PS
    return bits, delays


def write_vectors(folder, bits, delays):
    if len(bits) % PATHS or len(bits) != len(delays):
        raise ValueError("bits and delays must cover whole cycles alike")
    expected = path_sum(bits, first=-4)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vectors.txt").write_text("".join(f"{b} {d}\n" for b, d in zip(bits, delays)))
    (folder / "expected.txt").write_text("".join(f"{s}\n" for s in expected))
    return int((expected >= 0).sum())


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"the bench printed {len(values)} lines '{name} = N'")
    return int(values[0])


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n"
                              f"{done.stdout}{done.stderr}")
    return done.stdout


def judge(main_log, reset_log, expected_checks):
    checks = figure(main_log, "checks")
    if checks != expected_checks:
        raise SimulationError(f"the bench checked {checks} sums of {expected_checks}")
    return {"failures": figure(main_log, "failures"), "checks": checks,
            "unknown_outputs": figure(reset_log, "unknown_outputs")}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "adder_sim")))
    args = parser.parse_args(argv)
    folder = args.out.resolve()

    try:
        bits, delays = stimulus()
        expected_checks = write_vectors(folder, bits, delays)
        run(["iverilog", "-g2012", "-o", "main.vvp", args.rtl.resolve(), PHASES, BENCH], folder)
        main_log = run(["vvp", "-n", "main.vvp", "+vectors=vectors.txt", "+expected=expected.txt"], folder)
        run(["iverilog", "-g2012", "-o", "reset.vvp", args.rtl.resolve(), PHASES, RESET_BENCH], folder)
        reset_log = run(["vvp", "-n", "reset.vvp"], folder)
        for line in main_log.splitlines():
            if line.startswith("mismatch"):
                print(line)
        result = judge(main_log, reset_log, expected_checks)
    except (SimulationError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
