#!/usr/bin/env python3
import argparse
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "layout" / "pcells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# device sizes: w, l (um) and fingers, as in the schematic cells
SIZES = {
    "boot.m3": ("nmos", 2.5, 0.13, 1),
}

ACTIV, POLY, CONT, NSD, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0), (32, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL_TYPE = 25
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, net, metal, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[metal][0], texttype=LABEL_TYPE))


def via(cell, bottom, top, x, y):
    """A stack of single cuts from metal bottom up to metal top, centred on (x, y)."""
    for level in range(bottom, top):
        rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect(cell, METAL[level], x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        rect(cell, METAL[level + 1], x - 0.145, y - 0.1, x + 0.145, y + 0.1)


# kit PCells
def pcell(library, kind, **params):
    """The kit's PCell, made alone by KLayout in batch mode and kept under build/ by its parameters."""
    key = json.dumps([kind, params], sort_keys=True)
    name = f"{kind}_{hashlib.sha1(key.encode()).hexdigest()[:10]}"
    for cell in library.cells:
        if cell.name == name:
            return cell
    PCELLS.mkdir(parents=True, exist_ok=True)
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        command = ["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"params={json.dumps(params)}", "-rd", f"out={path}",
                   "-r", str(Path(__file__).with_name("pcell.py"))]
        done = subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT_PATH)}, capture_output=True, text=True)
        if done.returncode or not path.exists():
            sys.exit(f"KLayout failed on the PCell {kind} {params}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    drawn = gdstk.read_gds(str(path)).cells[0]
    cell = gdstk.Cell(name)
    # the PCells' texts would name nets, and their substrate marks would tie an isolated well to vss
    for polygon in drawn.polygons:
        if (polygon.layer, polygon.datatype) != (40, 0) or kind != "ptap1":
            cell.add(polygon.copy())
    library.add(cell)
    return cell


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted(((float(a[0]), float(a[1]), float(b[0]), float(b[1])) for a, b in found), key=lambda box: (box[0], box[1]))


class Mos:
    """A transistor from the kit's PCell with its gates joined by a poly bar and contacted above the channel.
    Sources are the even stripes, joined below the device in Metal1; drains are the odd ones, joined in Metal2."""

    def __init__(self, library, key):
        kind, width, length, fingers = SIZES[key]
        self.kind, self.width, self.fingers = kind, width, fingers
        device = pcell(library, kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        self.cell = gdstk.Cell(f"{key.replace('.', '_')}_{device.name}")
        self.cell.add(gdstk.Reference(device))
        library.add(self.cell)
        stripes = [box for box in boxes(device, METAL[1]) if box[1] <= 0.001]
        gates = boxes(device, POLY)
        self.stripes = [((x0 + x1) / 2) for x0, _, x1, _ in stripes]
        top, self.left, self.right = width, stripes[0][0], stripes[-1][2]

        # gate bar
        self.gate_y = top + 0.33
        middle = [(x0 + x1) / 2 for x0, _, x1, _ in gates]
        rect(self.cell, POLY, min(gates[0][0], middle[0] - 0.15), top + 0.1, max(gates[-1][2], middle[-1] + 0.15), top + 0.48)
        for x in middle:
            rect(self.cell, CONT, x - 0.08, self.gate_y - 0.08, x + 0.08, self.gate_y + 0.08)
        rect(self.cell, METAL[1], middle[0] - 0.18, self.gate_y - 0.13, middle[-1] + 0.18, self.gate_y + 0.13)
        self.gate_x = (middle[0] + middle[-1]) / 2

        # source bar below, drain bar across the middle
        self.source_y, self.drain_y = -0.37, width / 2
        if len(self.stripes) > 2:
            for x in self.stripes[::2]:
                rect(self.cell, METAL[1], x - 0.08, self.source_y, x + 0.08, 0.01)
            rect(self.cell, METAL[1], self.stripes[0] - 0.08, self.source_y - 0.13, self.stripes[-1] + 0.08, self.source_y + 0.13)
            for x in self.stripes[1::2]:
                via(self.cell, 1, 2, x, self.drain_y)
            rect(self.cell, METAL[2], self.stripes[1] - 0.145, self.drain_y - 0.1, self.stripes[-2] + 0.145, self.drain_y + 0.1)

    @property
    def source(self):
        return self.stripes[0]

    @property
    def drain(self):
        return self.stripes[1]


def isolated_well(library, cell, x0, y0, x1, y1):
    """An isolated p-well over nBuLay, inner corners (x0, y0) and (x1, y1), with its n ring contacted all round."""
    box = pcell(library, "isolbox", w=f"{snap(y1 - y0 + 2.1):g}u", l=f"{snap(x1 - x0 + 2.1):g}u", cont_ring="O")
    # the diode mark makes the kit's deck see an isolbox device, which the schematic does not hold
    plain = gdstk.Cell(box.name + "_ring")
    for polygon in box.polygons:
        if (polygon.layer, polygon.datatype) != (99, 31):
            plain.add(polygon.copy())
    library.add(plain)
    cell.add(gdstk.Reference(plain, (snap(x0), snap(y0))))
    return plain


# trial of one bootstrapped switch device in its own well
def pwell_test(library):
    cell = gdstk.Cell("suipa_pwell_test")
    switch = Mos(library, "boot.m3")
    cell.add(gdstk.Reference(switch.cell, (0, 0)))

    tap = pcell(library, "ptap1", w="0.78u", l="0.78u")
    cell.add(gdstk.Reference(tap, (switch.right + 0.5, 0.6)))
    isolated_well(library, cell, -0.65, -1.05, switch.right + 0.5 + 0.78 + 0.65, switch.width + 1.15)

    outside = pcell(library, "ptap1", w="0.78u", l="0.78u")
    cell.add(gdstk.Reference(outside, (switch.right + 4.0, 0.6)))

    label(cell, "in", 1, switch.source, 1.0)
    label(cell, "out", 1, switch.drain, 1.0)
    label(cell, "gate", 1, switch.gate_x, switch.gate_y)
    label(cell, "body", 1, switch.right + 0.89, 0.99)
    label(cell, "vdd", 1, -1.19, 1.0)
    label(cell, "vss", 1, switch.right + 4.39, 0.99)
    library.add(cell)
    return cell


def write(library, top, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    out = gdstk.Library("suipa", unit=1e-6, precision=1e-9)
    for cell in [top, *top.dependencies(True)]:
        out.add(cell)
    out.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=["suipa_pwell_test"])
    args = parser.parse_args()
    makers = {"suipa_pwell_test": pwell_test}
    for name in args.cells:
        library = gdstk.Library("suipa", unit=1e-6, precision=1e-9)
        write(library, makers[name](library), Path(args.out) / f"{name}.gds")


if __name__ == "__main__":
    main()
