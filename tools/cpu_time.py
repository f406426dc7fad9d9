#!/usr/bin/env python3
"""Times one whole-modulator transient on one core: reset plus 10 cycles of the modulator_dc bench.

The deck is the modulator_dc bench with its includes written out, its stop time cut to 240 ns
(two reset cycles and ten converting cycles after the first 40 ns) and its measures dropped.
The CPU time of this run, times 16, estimates one whole modulator_dc run.
"""

import argparse
import re
import time
import tomllib
from pathlib import Path

import kit

ROOT = Path(__file__).resolve().parent.parent
STOP_NS = 240


def inline(path):
    """The text of a deck or cell file with its .include lines replaced by the files they name."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        lines.append(inline(path.parent / match.group(1)) if match else line)
    return "\n".join(lines)


def leaves():
    """The leaf cells that signoff puts in front of the bench, from the sign-off configuration."""
    library = tomllib.loads((ROOT / "signoff/suipa.toml").read_text())["library"]
    return [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]


def deck(corner):
    body = inline(ROOT / "benches/modulator_dc.sp").split("\n", 1)[1]
    tran = re.search(r"^tran (\S+) \S+(.*)$", body, re.M)
    control = f".control\nsave v(xdut.x1) v(xdut.x2)\ntran {tran.group(1)} {STOP_NS}n{tran.group(2)}\n.endc\n.end\n"
    body = body[:body.index(".control")] + control
    return "\n".join([f"cpu time of the modulator at {corner}", kit.header(corner), *[leaf.read_text() for leaf in leaves()], body])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    corner = parser.parse_args().corner
    start = time.monotonic()
    cpu = kit.run(deck(corner), timeout=None, failures=("timestep too small", "simulation(s) aborted"))["cpu_s"]
    wall = time.monotonic() - start
    print(f"corner = {corner}")
    print(f"stop_ns = {STOP_NS}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"whole_run_min = {16 * cpu / 60:.1f}")


if __name__ == "__main__":
    main()
