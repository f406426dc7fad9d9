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
    "boot.m1": ("nmos", 0.5, 0.13, 1),
    "boot.m2": ("pmos", 1, 0.13, 1),
    "boot.m3": ("nmos", 2.5, 0.13, 1),
    "boot.m4": ("pmos", 2.5, 0.13, 1),
    "boot.m5": ("nmos", 0.3, 0.13, 1),
    "boot.m6": ("nmos", 0.3, 0.13, 1),
    "boot.m7": ("nmos", 0.5, 0.13, 1),
    "boot.m8": ("pmos", 0.6, 0.13, 1),
    "boot.m9": ("nmos", 0.6, 0.13, 1),
    "boot.m10": ("pmos", 1, 0.13, 1),
    "boot.m11": ("pmos", 0.3, 0.13, 1),
    "boot.m12": ("nmos", 0.3, 0.13, 1),
    "boot.m13": ("nmos", 0.3, 0.13, 1),
    "boot.m14": ("nmos", 0.5, 0.13, 1),
    "boot.m15": ("nmos", 0.5, 0.13, 1),
    "boot.m16": ("pmos", 0.3, 0.13, 1),
    "boot.c1": ("cmim", 7.25, 7.25, 1),
    "branch.m1": ("nmos", 0.5, 0.13, 1),
    "branch.m2": ("pmos", 1, 0.13, 1),
    "branch.m3": ("nmos", 1, 0.13, 1),
    "branch.m4": ("pmos", 2, 0.13, 1),
    "branch.m5": ("nmos", 1, 0.13, 1),
    "branch.m6": ("pmos", 2, 0.13, 1),
    "branch.m7": ("nmos", 0.5, 0.13, 1),
    "branch.m8": ("pmos", 1, 0.13, 1),
    "branch.m9": ("nmos", 0.5, 0.13, 1),
    "branch.m10": ("pmos", 1, 0.13, 1),
    "branch.m11": ("nmos", 1, 0.13, 1),
    "branch.m12": ("pmos", 2, 0.13, 1),
    "branch.m13": ("nmos", 1, 0.13, 1),
    "branch.m14": ("pmos", 2, 0.13, 1),
    "branch.m15": ("nmos", 0.5, 0.13, 1),
    "branch.m16": ("pmos", 1, 0.13, 1),
    "branch.m17": ("nmos", 3, 0.13, 1),
    "branch.m18": ("pmos", 5, 0.13, 1),
    "branch.m19": ("nmos", 1.5, 0.35, 1),
    "branch.m20": ("pmos", 1.5, 0.35, 1),
    "branch.m21": ("nmos", 1.5, 0.35, 1),
    "branch.m22": ("pmos", 1.5, 0.35, 1),
    "branch.m23": ("nmos", 5, 0.18, 1),
    "branch.m24": ("nmos", 2.5, 0.18, 1),
    "branch.m25": ("nmos", 5, 0.18, 1),
    "branch.m26": ("nmos", 2.5, 0.18, 1),
    "branch.c2": ("cmim", 1.95, 1.95, 1),
    # op-amp: a large device is split into copies, each within reach of a well tie
    "amp.mt": ("pmos", 16, 0.35, 20, 2),
    "amp.m1": ("pmos", 10, 0.25, 2, 6),
    "amp.m2": ("pmos", 10, 0.25, 2, 6),
    "amp.m3": ("nmos", 3, 0.75, 1, 5),
    "amp.m4": ("nmos", 3, 0.75, 1, 5),
    "amp.m6": ("nmos", 32, 0.25, 16, 2),
    "amp.m5": ("nmos", 40, 0.13, 20, 1),
    "amp.m7": ("pmos", 24, 0.35, 30, 4),
    "amp.rz": ("rppd", 2, 9, 0),
    "amp.cc": ("cmim", 14.1, 14.1, 1),
    "amp.dummy_pair": ("pmos", 10, 0.25, 2, 2),
    "amp.dummy_mirror": ("nmos", 3, 0.75, 1, 2),
    "reset.m1": ("nmos", 1, 0.13, 1),
    # CI1 is two units and CF1 sixteen, from the common-centroid array
    "unit": ("cmim", 8.13, 8.13, 1),
}

ACTIV, POLY, CONT, NSD, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0), (32, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL_TYPE = 25
NET_LAYERS = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}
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
    # a landing pad alone would be under the minimum metal area
    for level in range(bottom + 1, top):
        rect(cell, METAL[level], x - 0.26, y - 0.15, x + 0.26, y + 0.15)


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
    # the PCells' texts would name nets, and Magic reads their substrate pin marks (40/0) as taps,
    # which would tie a PMOS drain or an isolated well to the substrate; the nBuLay under an ntap1 leaves a
    # sliver beside the nBuLay that the deck derives from a wide NWell (NBL.a)
    dropped = {(40, 0)} | ({NBULAY} if kind == "ntap1" else set())
    for polygon in drawn.polygons:
        if (polygon.layer, polygon.datatype) not in dropped:
            cell.add(polygon.copy())
    for text in drawn.labels:
        if text.layer not in NET_LAYERS:
            cell.add(gdstk.Label(text.text, text.origin, layer=text.layer, texttype=text.texttype))
    library.add(cell)
    return cell


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted(((float(a[0]), float(a[1]), float(b[0]), float(b[1])) for a, b in found), key=lambda box: (box[0], box[1]))


class Mos:
    """A transistor from the kit's PCell with its gates joined by a poly bar and contacted above the channel.
    Sources are the even stripes, joined below the device in Metal1; drains are the odd ones, joined in Metal2."""

    def __init__(self, library, key):
        kind, width, length, fingers, *_ = SIZES[key]
        # the PCell's w is the total of its fingers
        self.kind, self.width, self.fingers = kind, width / fingers, fingers
        device = pcell(library, kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        self.cell = gdstk.Cell(f"{key.replace('.', '_')}_{device.name}")
        self.cell.add(gdstk.Reference(device))
        library.add(self.cell)
        stripes = sorted({box for box in boxes(device, METAL[1]) if box[1] <= 0.001})
        gates = boxes(device, POLY)
        self.stripes = [((x0 + x1) / 2) for x0, _, x1, _ in stripes]
        top, self.left, self.right = self.width, stripes[0][0], stripes[-1][2]

        # gate bar
        self.gate_y = top + 0.33
        middle = [(x0 + x1) / 2 for x0, _, x1, _ in gates]
        rect(self.cell, POLY, min(gates[0][0], middle[0] - 0.15), top + 0.1, max(gates[-1][2], middle[-1] + 0.15), top + 0.48)
        for x in middle:
            rect(self.cell, CONT, x - 0.08, self.gate_y - 0.08, x + 0.08, self.gate_y + 0.08)
        rect(self.cell, METAL[1], middle[0] - 0.18, self.gate_y - 0.13, middle[-1] + 0.18, self.gate_y + 0.13)
        self.gate_x = (middle[0] + middle[-1]) / 2

        # source bar below, drain bar across the middle
        self.source_y, self.drain_y = -0.37, self.width / 2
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


# one row of devices over horizontal Metal3 tracks, one a net
TRACK_TOP, TRACK_PITCH = -2.4, 0.5
PORTS, TRACKS = {}, {}
GAP = 0.6


class Row:
    """Devices side by side, diffusion from y = 0 up. Every terminal drops to its net's track below the row:
    sources, drains and taps in Metal2, gates in Metal4, so that no two drops share a layer and a place."""

    def __init__(self, library, name, nets, skip=0, pitch=TRACK_PITCH):
        self.library, self.cell = library, gdstk.Cell(name)
        self.tracks = {net: TRACK_TOP - pitch * (n + skip) for n, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.x, self.body, self.tapped, self.psd = 0.0, None, 0.0, None
        self.ports = {}
        library.add(self.cell)

    def drop(self, net, x, y, metal):
        track = self.tracks[net]
        if metal == 2:
            via(self.cell, 1, 2, x, y)
            rect(self.cell, METAL[1], x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            rect(self.cell, METAL[2], x - 0.1, track, x + 0.1, y)
            via(self.cell, 2, 3, x, track)
        else:
            via(self.cell, 1, 4, x, y)
            rect(self.cell, METAL[4], x - 0.1, track, x + 0.1, y)
            via(self.cell, 3, 4, x, track)
        self.reach[net].append(x)

    def mos(self, key, drain, gate, source):
        device = Mos(self.library, key)
        # no channel more than 20 um from its well tie (LU.a, LU.b)
        if self.x + device.right - self.tapped > 18:
            self.tap(self.tap_kind, self.body)
        x = self.x - device.left + 0.07
        self.cell.add(gdstk.Reference(device.cell, (snap(x), 0)))
        if len(device.stripes) > 2:
            self.drop(source, x + device.stripes[0], device.source_y, 2)
            self.drop(drain, x + device.stripes[1], device.drain_y, 2)
        else:
            self.drop(source, x + device.stripes[0], 0.15, 2)
            self.drop(drain, x + device.stripes[1], 0.15, 2)
        self.drop(gate, x + device.gate_x, device.gate_y, 4)
        self.x = x + device.right + 0.07 + GAP
        # one pSD over the PMOS between two ties, since separate implants would leave notches (pSD.b)
        if device.kind == "pmos":
            left, top = self.psd or (x - 0.18, 0)
            self.psd = (left, max(top, device.width + 0.3))
            self.psd_end = self.x - GAP + 0.18
        return device

    def resistor(self, key, bottom, top):
        _, width, length, bends = SIZES[key]
        device = pcell(self.library, "rppd", w=f"{width:g}u", l=f"{length:g}u", b=str(bends))
        self.cell.add(gdstk.Reference(device, (snap(self.x + 0.2), 0.5)))
        self.drop(bottom, self.x + 0.2 + width * 0.2, 0.22, 2)
        self.drop(top, self.x + 0.2 + width * 0.8, length + 0.78, 2)
        self.x += width + 0.4 + GAP
        return length + 1.0

    def tap(self, kind, net):
        if self.psd:
            rect(self.cell, PSD, self.psd[0], -0.3, self.psd_end, self.psd[1])
            self.psd = None
        size = 1.0 if kind == "ntap1" else 0.78
        tap = pcell(self.library, kind, w=f"{size:g}u", l=f"{size:g}u")
        self.cell.add(gdstk.Reference(tap, (snap(self.x), 0)))
        self.drop(net, self.x + size / 2, size / 2, 2)
        self.x += size + GAP
        self.tapped = self.x

    def group(self, well, body, build):
        """Devices that share a well: the substrate, an NWell on body, or an isolated p-well on body."""
        start = self.x = self.x + (1.5 if well != "substrate" and self.x > 0 else 0)
        if well == "isolated":
            self.x += 0.65
        self.body, self.tap_kind, self.tapped = body, "ntap1" if well == "nwell" else "ptap1", self.x
        top = build()
        self.tap("ntap1" if well == "nwell" else "ptap1", body)
        if well == "nwell":
            rect(self.cell, NWELL, start - 0.31, -0.31, self.x - GAP + 0.31, top + 0.31)
            self.x += 0.6
        elif well == "isolated":
            self.x += 0.65 - GAP
            isolated_well(self.library, self.cell, start + 0.0, -0.65, self.x, top + 0.65)
            ring = start - 0.54
            self.drop("vdd", ring, -0.65 - 0.54, 2)
            self.x += 1.05 + 1.2
        return top

    def finish(self, ports):
        for net, places in self.reach.items():
            if places:
                right = max(max(places) + 0.145, min(places) + 0.8)
                rect(self.cell, METAL[3], min(places) - 0.145, self.tracks[net] - 0.1, right, self.tracks[net] + 0.1)
        for net in ports:
            label(self.cell, net, 3, min(self.reach[net]), self.tracks[net])
            self.ports[net] = min(self.reach[net]) - 0.145
        PORTS[self.cell.name] = self.ports
        return self.cell


def devices(row, entries):
    """entries: (size key, drain, gate, source); returns the height of the tallest."""
    return max(row.mos(key, *nets).width + 0.5 for key, *nets in entries)


def capacitor(row, key, top, bottom):
    """A MIM capacitor below the tracks, right of the devices, wired up to the tracks in Metal4."""
    _, width, length, _ = SIZES[key]
    device = pcell(row.library, "cmim", w=f"{width:g}u", l=f"{length:g}u")
    x, y = row.x + 0.6, min(row.tracks.values()) - 2.5 - length
    row.cell.add(gdstk.Reference(device, (snap(x), snap(y))))
    # bottom plate from the Metal5 margin above the MIM
    plate = x + 0.9
    via(row.cell, 4, 5, plate, y + length + 0.3)
    rect(row.cell, METAL[4], plate - 0.1, y + length + 0.3, plate + 0.1, row.tracks[bottom])
    via(row.cell, 3, 4, plate, row.tracks[bottom])
    row.reach[bottom].append(plate)
    # top plate out over the margin to a Metal5 island
    lead = x + max(width - 1.5, 1.6)
    # a small capacitor's own TopMetal1 is under the minimum width, so the lead covers all of it
    small = width < 4
    rect(row.cell, METAL[6], min(lead - 0.9, x + 0.285), y + (0.285 if small else width - 1.0), lead + 0.9, y + length + 2.4)
    rect(row.cell, METAL[5], lead - 0.5, y + length + 1.0, lead + 0.5, y + length + 2.0)
    rect(row.cell, (125, 0), lead - 0.21, y + length + 1.29, lead + 0.21, y + length + 1.71)
    via(row.cell, 4, 5, lead, y + length + 1.5)
    rect(row.cell, METAL[4], lead - 0.1, y + length + 1.5, lead + 0.1, row.tracks[top])
    via(row.cell, 3, 4, lead, row.tracks[top])
    row.reach[top].append(lead)
    row.x = x + width + 1.2


# vss lies between the output and the phase, whose falling edge would otherwise kick the sampled plate
BOOT_PORTS = ["in", "out", "vss", "ph", "vdd"]


def bootswitch(library):
    # the first track is left to the branch's right plate
    row = Row(library, "suipa_bootswitch", [*BOOT_PORTS, "phb", "gate", "body", "top", "bottom", "control", "middle"], skip=1)
    row.group("substrate", "vss", lambda: devices(row, [
        ("boot.m1", "phb", "ph", "vss"), ("boot.m6", "body", "phb", "vss"), ("boot.m7", "bottom", "phb", "vss"),
        ("boot.m12", "control", "ph", "bottom"), ("boot.m15", "middle", "phb", "vss")]))
    row.group("isolated", "body", lambda: devices(row, [("boot.m3", "out", "gate", "in"), ("boot.m5", "body", "gate", "in")]))
    row.group("isolated", "bottom", lambda: devices(row, [("boot.m9", "bottom", "gate", "in"), ("boot.m13", "control", "gate", "bottom")]))
    row.group("isolated", "middle", lambda: devices(row, [("boot.m14", "gate", "vdd", "middle")]))
    row.group("nwell", "vdd", lambda: devices(row, [
        ("boot.m2", "phb", "ph", "vdd"), ("boot.m4", "out", "phb", "in"), ("boot.m11", "control", "ph", "vdd"),
        ("boot.m16", "middle", "phb", "vdd")]))
    row.group("nwell", "top", lambda: devices(row, [("boot.m8", "top", "gate", "vdd"), ("boot.m10", "gate", "control", "top")]))
    capacitor(row, "boot.c1", "top", "bottom")
    return row.finish(BOOT_PORTS)


BRANCH_PORTS = ["vin", "dac", "x2", "vcm", "vcmi", "vg", "ph1", "ph2", "vdd", "vss"]


def branch(library, capacitors=True):
    """suipa_branch1; without capacitors, the core that the integrator places beside its capacitor array."""
    name = "suipa_branch1" if capacitors else "suipa_branch1_core"
    # the bootstrapped switch's ports take the same tracks as in its own cell; the right plate above the left,
    # so that at the level above their lanes need not cross
    nets = ["right", "vin", "left", "vss", "right1", "vdd", "dac", "x2", "vcm", "vcmi", "vg", "ph1", "ph2", "a1", "left1b",
            "left1", "a2", "right2", "left2b", "left2", "gleft"]
    row = Row(library, name, nets)
    row.group("substrate", "vss", lambda: devices(row, [
        ("branch.m1", "a1", "ph1", "vss"), ("branch.m3", "right1", "a1", "vss"), ("branch.m5", "left1b", "right1", "vss"),
        ("branch.m7", "left1", "left1b", "vss"), ("branch.m9", "a2", "ph2", "vss"), ("branch.m11", "right2", "a2", "vss"),
        ("branch.m13", "left2b", "right2", "vss"), ("branch.m15", "left2", "left2b", "vss"), ("branch.m17", "left", "left2", "dac"),
        ("branch.m19", "gleft", "left1", "vcm"), ("branch.m21", "gleft", "left2", "x2"), ("branch.m23", "right", "right1", "vcmi"),
        ("branch.m24", "right", "left1b", "right"), ("branch.m25", "right", "right2", "vg"), ("branch.m26", "right", "left2b", "right")]))
    row.group("nwell", "vdd", lambda: devices(row, [
        ("branch.m2", "a1", "ph1", "vdd"), ("branch.m4", "right1", "a1", "vdd"), ("branch.m6", "left1b", "right1", "vdd"),
        ("branch.m8", "left1", "left1b", "vdd"), ("branch.m10", "a2", "ph2", "vdd"), ("branch.m12", "right2", "a2", "vdd"),
        ("branch.m14", "left2b", "right2", "vdd"), ("branch.m16", "left2", "left2b", "vdd"), ("branch.m18", "left", "left2b", "dac"),
        ("branch.m20", "gleft", "left1b", "vcm"), ("branch.m22", "gleft", "left2b", "x2")]))

    switch = library_cell(library, "suipa_bootswitch", bootswitch)
    x = row.x + 1.2
    row.cell.add(gdstk.Reference(switch, (snap(x), 0)))
    for net, port in zip(nets[1:], BOOT_PORTS):
        row.reach[net].append(x + PORTS["suipa_bootswitch"][port] + 0.3)
    row.x = x + switch.bounding_box()[1][0] + 1.2

    if capacitors:
        capacitor(row, "unit", "right", "left")
        capacitor(row, "unit", "right", "left")
    capacitor(row, "branch.c2", "right", "gleft")
    if not capacitors:
        # both plates of CI1 leave at the right-hand side for the array
        for net in ("right", "left"):
            row.reach[net].append(row.x)
    TRACKS[name] = row.tracks
    return row.finish(BRANCH_PORTS + ([] if capacitors else ["right", "left"]))


# capacitor array: CI1 of each path and CF1 from one unit, common centroid, in a ring of dummies
COLUMNS, ROWS = 8, 4
CHANNEL, ROW_GAP = 7.0, 2.0
LANE_PITCH = 0.5


def array_plan():
    """{(column, row): (top net, bottom net)} over the core. Each path's two units mirror each other through
    the centre, in the outer core rows; CF1 fills the two middle rows the same way."""
    plan = {}
    for column in range(COLUMNS):
        plan[column, 0] = (f"right{column}", f"left{column}")
        plan[COLUMNS - 1 - column, ROWS - 1] = (f"right{column}", f"left{column}")
        for row in range(1, ROWS - 1):
            plan[column, row] = ("vg", "fb1")
    return plan


def capacitor_array(library):
    size = SIZES["unit"][1]
    # right and left plates keep apart in tracks and lanes, so that wiring adds nothing between the plates of a path
    nets = [*(f"right{k}" for k in range(8)), "vg", "vss", "fb1", *(f"left{k}" for k in range(8))]
    array = Row(library, "suipa_ci_array", nets)
    unit = pcell(library, "cmim", w=f"{size:g}u", l=f"{size:g}u")
    plan = array_plan()
    pitch_x, pitch_y = size + CHANNEL, size + ROW_GAP
    bottom_y = TRACK_TOP + 2.0
    reach_y = {}

    for column in range(COLUMNS + 2):
        x = CHANNEL + column * pitch_x
        own = [plan.get((column - 1, row - 1), ("vss", "vss")) for row in range(ROWS + 2)]
        # the same lane for the same role in every column, so that every path sees the same wiring
        roles = [own[1][0], own[ROWS][0], "vg", "vss", "fb1", own[1][1], own[ROWS][1]]
        lanes = {net: x - 1.31 - LANE_PITCH * n for n, net in reversed(list(enumerate(roles)))}
        for row, (top, bottom) in enumerate(own):
            y = bottom_y + row * pitch_y
            array.cell.add(gdstk.Reference(unit, (snap(x), snap(y))))
            # bottom plate: Metal5 stub out of the margin to its lane
            lane = lanes[bottom]
            rect(array.cell, METAL[5], lane - 0.145, y + 0.85, x - 0.3, y + 1.15)
            via(array.cell, 4, 5, lane, y + 1.0)
            reach_y[bottom, lane] = max(reach_y.get((bottom, lane), -1e9), y + 1.0)
            # top plate: TopMetal1 lead to a Metal5 island on its lane
            lane = lanes[top]
            rect(array.cell, METAL[6], lane - 0.9, y + size - 2.3, x + 1.0, y + size - 0.3)
            rect(array.cell, METAL[5], lane - 0.5, y + size - 1.8, lane + 0.5, y + size - 0.8)
            rect(array.cell, (125, 0), lane - 0.21, y + size - 1.51, lane + 0.21, y + size - 1.09)
            via(array.cell, 4, 5, lane, y + size - 1.3)
            reach_y[top, lane] = max(reach_y.get((top, lane), -1e9), y + size - 1.3)

    for (net, lane), top in reach_y.items():
        rect(array.cell, METAL[4], lane - 0.1, array.tracks[net], lane + 0.1, top)
        via(array.cell, 3, 4, lane, array.tracks[net])
        array.reach[net].append(lane)
    TRACKS[array.cell.name] = array.tracks
    return array.finish(nets)


def copies(key):
    return SIZES[key][4] if len(SIZES[key]) > 4 else 1


def opamp(library):
    # the inner nodes take the first tracks, so that the drops of a source and a drain run side by side only
    # briefly, and supplies sit between them; the pitch is wider than elsewhere against coupling along the row
    nets = ["mirror", "vss", "tail", "vdd", "first", "drive", "zero", "out", "vbp", "vbn", "inp", "inm"]
    ports = ["inp", "inm", "out", "vbp", "vbn", "vdd", "vss"]
    row = Row(library, "suipa_opamp", nets, pitch=0.8)

    # left to right, each stage beside the one it feeds: tail source, input pair, mirror, second stage
    row.group("nwell", "vdd", lambda: devices(row, [("amp.mt", "tail", "vbp", "vdd")] * copies("amp.mt")))

    # input pair in ABBA order on its own well at the tail, a dummy at each end
    pair = [("amp.m1", "mirror", "inm", "tail"), ("amp.m2", "first", "inp", "tail")]
    order = [pair[(n + n // 2) % 2] for n in range(copies("amp.m1") + copies("amp.m2"))]
    ends = [("amp.dummy_pair", "tail", "tail", "tail")]
    row.group("nwell", "tail", lambda: devices(row, ends + order + ends))

    # mirror in ABBA order, a dummy at each end
    mirror = [("amp.m3", "mirror", "mirror", "vss"), ("amp.m4", "first", "mirror", "vss")]
    order = [mirror[(n + n // 2) % 2] for n in range(copies("amp.m3") + copies("amp.m4"))]
    ends = [("amp.dummy_mirror", "vss", "vss", "vss")]
    row.group("substrate", "vss", lambda: max(
        devices(row, ends + order + ends),
        row.resistor("amp.rz", "first", "zero"),
        devices(row, [("amp.m6", "drive", "first", "vss")] * copies("amp.m6") + [("amp.m5", "out", "vbn", "drive")])))

    row.group("nwell", "vdd", lambda: devices(row, [("amp.m7", "out", "vbp", "vdd")] * copies("amp.m7")))
    capacitor(row, "amp.cc", "zero", "out")
    TRACKS[row.cell.name] = row.tracks
    return row.finish(ports)


def reset_switch(library):
    row = Row(library, "suipa_int1_reset", ["vg", "rst", "fb1", "vss"])
    row.group("substrate", "vss", lambda: devices(row, [("reset.m1", "vg", "rst", "fb1")]))
    TRACKS[row.cell.name] = row.tracks
    return row.finish(["vg", "rst", "fb1", "vss"])


# the integrator: op-amp at the bottom, reset switch above it, the eight branches stacked above that and the
# capacitor array to their right; shared nets run in Metal4 lanes at the left, the plates in lanes at the right
INT1_PORTS = ["vin", "x2", "vcm", "vcmi", "rst", *(f"dac{k}" for k in range(8)), *(f"ph1_{k}" for k in range(8)),
              *(f"ph2_{k}" for k in range(8)), "x1", "fb1", "vbp", "vbn", "vdd", "vss"]
BRANCH_PITCH = 26.0


def integrator(library):
    cell = gdstk.Cell("suipa_int1")
    library.add(cell)
    core = branch(library, capacitors=False)
    array, amp, reset = capacitor_array(library), opamp(library), reset_switch(library)

    left_nets = ["vin", "x2", "vcm", "vcmi", "vg", "vdd", "vss"]
    left = {net: -1.0 - 0.6 * n for n, net in enumerate(left_nets)}
    edge = min(left.values()) - 1.2
    spans = {}

    def hline(y, x0, x1):
        rect(cell, METAL[3], x0, y - 0.1, x1, y + 0.1)

    def lane(x, y, net, lanes):
        via(cell, 3, 4, x, y)
        spans.setdefault((net, x), []).append(y)

    def to_left(origin, name, local, net):
        """From the start of a placed cell's track to its lane at the left, or to a port at the left edge."""
        x, y = origin[0] + PORTS[name][local] + 0.3, origin[1] + TRACKS[name][local]
        if net == "x1":
            # the output keeps its short track and is labelled where it starts
            label(cell, net, 3, x, y)
        elif net in left:
            hline(y, left[net] - 0.145, x)
            lane(left[net], y, net, left)
        else:
            hline(y, edge, x)
            label(cell, net, 3, edge + 0.2, y)

    # op-amp and reset switch
    amp_at = (0.0, 0.0)
    cell.add(gdstk.Reference(amp, amp_at))
    for local, net in zip(["inp", "inm", "out", "vbp", "vbn", "vdd", "vss"], ["vcmi", "vg", "x1", "vbp", "vbn", "vdd", "vss"]):
        to_left(amp_at, "suipa_opamp", local, net)
    reset_at = (0.0, 20.0)
    cell.add(gdstk.Reference(reset, reset_at))
    for net in ["vg", "rst", "vss"]:
        to_left(reset_at, "suipa_int1_reset", net, net)

    # branches
    base = 44.0
    for k in range(8):
        at = (0.0, base + BRANCH_PITCH * k)
        cell.add(gdstk.Reference(core, at))
        for local in BRANCH_PORTS:
            net = {"dac": f"dac{k}", "ph1": f"ph1_{k}", "ph2": f"ph2_{k}"}.get(local, local)
            to_left(at, "suipa_branch1_core", local, net)

    # plates to the array
    end = core.bounding_box()[1][0]
    # every plate lane rises from the array's tracks, below the lowest branch, to its branch; left lanes come first,
    # so that no wire of a path's right plate crosses or runs beside one of its left plate
    # the two groups keep further apart than Magic's 8 um coupling halo
    right_nets = [*(f"left{k}" for k in range(8)), *(f"right{k}" for k in range(8)), "vg", "fb1", "vss"]
    right = {net: end + 2.0 + 0.6 * n + (9.0 if n >= 8 else 0) for n, net in enumerate(right_nets)}
    array_at = (max(right.values()) + 2.0, base - 3.0)
    cell.add(gdstk.Reference(array, array_at))
    for net in right_nets:
        y = array_at[1] + TRACKS["suipa_ci_array"][net]
        hline(y, right[net] - 0.145, array_at[0] + PORTS["suipa_ci_array"][net] + 0.3)
        lane(right[net], y, net, right)
    # every left-plate wire runs on to the last left lane, so that it lies beside its right-plate wire
    # for the same length in every path
    for k in range(8):
        for plate in ("right", "left"):
            y = base + BRANCH_PITCH * k + TRACKS["suipa_branch1_core"][plate]
            hline(y, end - 0.3, max(right[f"{plate}{k}"], right["left7"]) + 0.145)
            lane(right[f"{plate}{k}"], y, f"{plate}{k}", right)
    for net in ["vg", "fb1", "vss"]:
        y = reset_at[1] + TRACKS["suipa_int1_reset"][net]
        hline(y, reset_at[0] + PORTS["suipa_int1_reset"][net] + 0.3, right[net] + 0.145)
        lane(right[net], y, net, right)
    label(cell, "fb1", 3, right["fb1"] - 0.3, reset_at[1] + TRACKS["suipa_int1_reset"]["fb1"])

    for (net, x), ys in spans.items():
        rect(cell, METAL[4], x - 0.1, min(ys), x + 0.1, max(ys))
    for net in ["vin", "x2", "vcm", "vcmi", "vdd", "vss"]:
        label(cell, net, 4, left[net], max(spans[net, left[net]]))
    return cell


def library_cell(library, name, maker):
    for cell in library.cells:
        if cell.name == name:
            return cell
    return maker(library)


# trial of one bootstrapped switch device in its own well
def pwell_test(library):
    row = Row(library, "suipa_pwell_test", ["in", "out", "gate", "body", "vdd", "vss"])
    row.group("isolated", "body", lambda: devices(row, [("boot.m3", "out", "gate", "in")]))
    row.group("substrate", "vss", lambda: 0)
    return row.finish(["in", "out", "gate", "body", "vdd", "vss"])


def write(library, top, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    out = gdstk.Library("suipa", unit=1e-6, precision=1e-9)
    for cell in [top, *top.dependencies(True)]:
        out.add(cell)
    out.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=["suipa_int1", "suipa_opamp", "suipa_branch1", "suipa_bootswitch",
                                                     "suipa_ci_array", "suipa_pwell_test"])
    args = parser.parse_args()
    makers = {"suipa_pwell_test": pwell_test, "suipa_bootswitch": bootswitch, "suipa_branch1": branch,
              "suipa_ci_array": capacitor_array, "suipa_opamp": opamp, "suipa_int1": integrator}
    for name in args.cells:
        library = gdstk.Library("suipa", unit=1e-6, precision=1e-9)
        write(library, makers[name](library), Path(args.out) / f"{name}.gds")


if __name__ == "__main__":
    main()
