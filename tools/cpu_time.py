#!/usr/bin/env python3
"""Times one whole-modulator transient on one core: reset plus 10 cycles of the modulator_dc bench.

The deck is the modulator_dc bench with its includes written out, its stop time cut to 240 ns
(two reset cycles and ten converting cycles after the first 40 ns) and its measures dropped.
The CPU time of this run, times 16, estimates one whole modulator_dc run.
"""

import argparse
import re
import resource
import subprocess
import tempfile
import time
from pathlib import Path

import kit

ROOT = Path(__file__).resolve().parent.parent
STOP_NS = 240


def inline(path):
    """The text of a cell file with its .include lines replaced by the files they name."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        lines.append(inline(path.parent / match.group(1)) if match else line)
    return "\n".join(lines)


def deck(corner):
    leaves = [ROOT / f"cells/suipa_{name}.sp" for name in ("bias", "opamp", "bootswitch", "comparator", "dac")]
    bench = (ROOT / "benches/modulator_dc.sp").read_text()
    body = bench.split("\n", 1)[1]
    body = body.replace(".include ../cells/suipa_modulator.sp", inline(ROOT / "cells/suipa_modulator.sp"))
    tran = re.search(r"^tran (\S+) \S+(.*)$", body, re.M)
    control = f".control\nsave v(xdut.x1) v(xdut.x2)\ntran {tran.group(1)} {STOP_NS}n{tran.group(2)}\nprint length(time)\n.endc\n.end\n"
    body = body[:body.index(".control")] + control
    return "\n".join([f"cpu time of the modulator at {corner}", kit.header(corner), *[leaf.read_text() for leaf in leaves], body])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    corner = parser.parse_args().corner
    with tempfile.TemporaryDirectory(prefix="suipa-cpu-") as folder:
        Path(folder, ".spiceinit").write_text(kit.spiceinit())
        Path(folder, "deck.sp").write_text(deck(corner))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        wall = time.monotonic() - start
        log = result.stdout + result.stderr
        if result.returncode != 0 or "simulation(s) aborted" in log or "timestep too small" in log:
            raise SystemExit(f"ngspice failed at {corner}:\n{log[-3000:]}")
    print(f"corner = {corner}")
    print(f"stop_ns = {STOP_NS}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"whole_run_min = {16 * cpu / 60:.1f}")


if __name__ == "__main__":
    main()
