"""Where a packet deck's departure comes from: the 1 mV and the 100 mV run of one integrator's deck, with
x1 (or x2), vg, the references and the departing path's plates saved, compared around the departing strobe.

Runs in a copy of a model run's folder, taking that run's header and netlist:
    python3 tools/packet_waves.py build/signoff/suipa.sim.model/spec/model/ss_cold_sample_1 --work /tmp/waves
"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from suipa.measure import read_wrdata  # noqa: E402
from suipa.model import blocks, loop  # noqa: E402
from suipa.model.match import spiceinit  # noqa: E402

NODES = {"int1": ["x1", "xint1.vg", "vrefn", "vcm", "dac1_5", "xint1.xb5.left", "xint1.xb5.right",
                  "xint1.xb5.right2", "xint1.xb5.left2"],
         "int2": ["x2", "xint2.vg", "vrefn", "vcm", "dac2_5", "xint2.xb5.upper", "xint2.xb5.right",
                  "xint2.xb5.right2", "xint2.xb5.left2"]}
NAMES = ["output", "vg", "vrefn", "vcm", "dac", "left", "right", "right_gate", "left_gate"]


def deck(sample, integrator):
    """The packet deck with its runs swapped for the 1 mV and the 100 mV run, each writing the nodes."""
    text = blocks.packet_deck(sample, integrator)
    head = text[:text.rindex("\n.control\nalterparam origin")]
    saved = " ".join(f"v({node})" for node in NODES[integrator])
    runs = []
    for run, overdrive in ((4, 0.001), (5, 0.1)):
        runs += [f"alterparam overdrive={overdrive}", "reset", "tran 10p 21.1n", f"wrdata waves_{run}.txt {saved}"]
    return "\n".join([head, ".control", "alterparam origin=16n", f"save {saved}", *runs, ".endc", ".end"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of one model run, with header.spice and cells.spice")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--integrator", choices=sorted(NODES), default="int1")
    parser.add_argument("--vdd", type=float, default=1.08)
    args = parser.parse_args()

    args.work.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(args.run / name, args.work / name)
    sample = blocks.Sample("", args.vdd, 0.0, 1, args.work, args.work / "header.spice", args.work / "cells.spice")
    (args.work / "waves.sp").write_text(deck(sample, args.integrator))

    # outside signoff's run folders ngspice needs the kit's device models named
    (args.work / ".spiceinit").write_text(spiceinit())
    with open(args.work / "waves.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=args.work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.exit(f"ngspice exited with {status}, see {args.work / 'waves.log'}")

    # differences of the 1 mV run less the 100 mV run
    slow_time, slow = read_wrdata(args.work / "waves_4.txt", len(NAMES))
    fast_time, fast = read_wrdata(args.work / "waves_5.txt", len(NAMES))
    grid = numpy.arange(15.5e-9, 17.01e-9, 0.125e-9)
    print("time_ns " + " ".join(f"{name:>8}" for name in NAMES[:7]))
    for t in grid:
        row = [numpy.interp(t, slow_time, slow[i]) - numpy.interp(t, fast_time, fast[i]) for i in range(7)]
        print(f"{t * 1e9:7.3f} " + " ".join(f"{1e3 * value:8.3f}" for value in row))

    # the departing plates at the opening of each switch
    index = int(args.integrator[-1])
    ratio = loop.DECK_LEVELS[index].ratio
    for name, column in (("right", 7), ("left", 8)):
        opened = [blocks.edge_time(time, waves[column], args.vdd / 2, 15.5e-9, rising=False)
                  for time, waves in ((slow_time, slow), (fast_time, fast))]
        across = [numpy.interp(t, time, waves[6]) - numpy.interp(t, time, waves[5])
                  for t, (time, waves) in zip(opened, ((slow_time, slow), (fast_time, fast)))]
        ground = [numpy.interp(t, time, waves[1]) for t, (time, waves) in zip(opened, ((slow_time, slow),
                                                                                          (fast_time, fast)))]
        print(f"{name}_opens_ns = {opened[0] * 1e9:.4f}")
        print(f"across_at_{name}_mv = {1e3 * (across[0] - across[1]):.4f}")
        print(f"vg_at_{name}_mv = {1e3 * (ground[0] - ground[1]):.4f}")
        print(f"plate_departure_at_{name}_mv = "
              f"{1e3 * blocks.LEAVING[index] * abs(across[0] - across[1]) / ratio:.4f}")
    final = numpy.interp(21e-9, slow_time, slow[0]) - numpy.interp(21e-9, fast_time, fast[0])
    print(f"departure_mv = {1e3 * abs(final) / ratio:.4f}")


if __name__ == "__main__":
    main()
