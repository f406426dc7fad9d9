"""State packet of int1_step on the extracted first integrator, with groups of its wiring taken out."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SUPPLIES = {"vss", "vdd"}


def in_group(net, group):
    if group == "vg":
        return net == "vg"
    if group == "right":
        return re.fullmatch(r"xb\d_right", net) is not None
    if group == "left":
        return re.fullmatch(r"xb\d_left", net) is not None
    if group == "opamp":
        return net in {"xamp_first", "xamp_mirror", "xamp_tail", "xamp_zero"}
    if group == "drive":
        return net == "xamp_drive"
    if group == "output":
        return net in {"x1", "fb1"}
    if group == "switch":
        return net.startswith("xb") and "_xs1_" in net
    if group == "drivers":
        return re.fullmatch(r"xb\d_(a1|a2|right1|right2|left1|left1b|left2|left2b)", net) is not None
    if group == "ph2_drivers":
        return re.fullmatch(r"xb\d_(a2|right2|left2|left2b)", net) is not None
    if group == "vcmi":
        return net == "vcmi"
    if group == "vin":
        return net == "vin"
    raise SystemExit(f"unknown group {group}")


def matches(a, b, group):
    # vg_coupling is vg to any net but the supplies, vg_ground is vg to the supplies
    if group == "vg_coupling":
        return (a == "vg" and b not in SUPPLIES) or (b == "vg" and a not in SUPPLIES)
    if group == "vg_ground":
        return (a == "vg" and b in SUPPLIES) or (b == "vg" and a in SUPPLIES)
    if group == "right_right":
        return in_group(a, "right") and in_group(b, "right")
    if group == "left_left":
        return in_group(a, "left") and in_group(b, "left")
    if group == "right_vin":
        return "vin" in (a, b) and (in_group(a, "right") or in_group(b, "right"))
    if group == "vcmi_coupling":
        return (a == "vcmi" and b not in SUPPLIES) or (b == "vcmi" and a not in SUPPLIES)
    if group == "all":
        return True
    return in_group(a, group) or in_group(b, group)


def edit_cells(text, remove, keep, scale):
    removed = 0.0
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            a, b, value = fields[1], fields[2], float(fields[3])
            hit_remove = any(matches(a, b, group) for group in remove)
            hit_keep = any(matches(a, b, group) for group in keep)
            if keep and not hit_keep or hit_remove:
                if scale is None:
                    removed += value
                    continue
                removed += value * (1 - scale)
                line = f"{fields[0]} {a} {b} {value * scale:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n", removed


def schematic_cells(text, root):
    start = text.index(".subckt suipa_int1 ")
    end = text.index(".ends suipa_int1", start) + len(".ends suipa_int1")
    body = [line for line in (root / "cells" / "suipa_int1.sp").read_text().splitlines()
            if not line.startswith(".include")]
    return text[:start] + "\n".join(body) + text[end:]


def control(saves, raw):
    lines = [".control", "save " + " ".join(f"v({node})" for node in saves)]
    for run, sample in ((1, 0.96), (2, 0.24)):
        lines += [f"alterparam sample={sample}", "reset", "tran 10p 57.1n 0 50p uic",
                  "meas tran x1_start find v(x1) at=50.05n",
                  "meas tran x1_strobe find v(x1) at=52.05n",
                  "meas tran x1_final find v(x1) at=57n"]
        if raw:
            lines.append(f"write run{run}.raw")
    lines += ["let state_step = (tran1.x1_final - tran2.x1_final) - (tran1.x1_start - tran2.x1_start)",
              "let state_residue = ((tran1.x1_final - tran2.x1_final) - (tran1.x1_strobe - tran2.x1_strobe))"
              " / state_step",
              "let state_step_mv = 1000 * state_step",
              'echo "state_residue = $&state_residue"',
              'echo "state_step_mv = $&state_step_mv"',
              ".endc"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("base", type=Path, help="run folder of the extracted int1_step at one corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--remove", default="", help="groups to remove, with commas")
    parser.add_argument("--keep", default="", help="keep only these groups, with commas")
    parser.add_argument("--scale", type=float, help="scale the chosen capacitors instead of removing them")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--raw", action="store_true", help="write the waveforms of both runs")
    parser.add_argument("--run", action="store_true")
    args = parser.parse_args()

    deck = args.base / "spec" / "int1_step"
    corner = next(deck.iterdir())
    root = Path(__file__).resolve().parent.parent
    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copytree(args.base / "spice", args.out / "spice", dirs_exist_ok=True)

    cells = (corner / "cells.spice").read_text()
    if args.schematic:
        cells = schematic_cells(cells, root)
        inner = ["xloop.xint1.vg", "xloop.xint1.xb0.right", "xloop.xint1.xb0.left", "xloop.xint1.xb4.right",
                 "xloop.xint1.xb1.right", "xloop.xint1.xb0.right2", "xloop.xint1.xamp.first",
                 "xloop.xint1.xamp.tail"]
        removed = 0.0
    else:
        remove = [group for group in args.remove.split(",") if group]
        keep = [group for group in args.keep.split(",") if group]
        cells, removed = edit_cells(cells, remove, keep, args.scale)
        inner = ["xloop.xint1.vg", "xloop.xint1.xb0_right", "xloop.xint1.xb0_left", "xloop.xint1.xb4_right",
                 "xloop.xint1.xb1_right", "xloop.xint1.xb0_right2", "xloop.xint1.xamp_first",
                 "xloop.xint1.xamp_tail"]
    (args.out / "cells.spice").write_text(cells)

    text = (corner / "run.sp").read_text()
    text = text[:text.index(".control")] + control(["x1", "vcmi", "vin"] + inner, args.raw) + \
        text[text.index(".endc") + len(".endc\n"):]
    (args.out / "run.sp").write_text(text)
    print(f"removed {removed * 1e15:.1f} fF")

    if args.run:
        env = dict(os.environ, SPICE_USERINIT_DIR=str((args.out / "spice").resolve()))
        with open(args.out / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, env=env, stdout=log, stderr=subprocess.STDOUT)
        for line in (args.out / "run.log").read_text().splitlines():
            if line.startswith("state_"):
                print(line)


if __name__ == "__main__":
    sys.exit(main())
