#!/usr/bin/env python3
"""Draws the core (tuner, comparator, master bank and int1's slave bank) on the kit's PCells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
    "m3pin": (30, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]

CELLS = ["core", "tuner", "opamp_ref", "comparator", "master_bank", "cap_bank"]

# ARRAY PITCHES
UNIT = 6.32                  # 60.9 fF sub-unit
PITCH_X = 10.0               # 3.7 um between top plates
PITCH_Y = 18.4
CENTRE_WIDTH = 48.0          # TopMetal2 spines, 8 um apart, and the master switches between the halves
ISLAND_HEIGHT = 27.0
SPINE_PITCH = 10.0           # TopMetal2, 2 um wide
TRACK_PITCH_TM1 = 14.0
TRACK_CLEAR = 2.68           # first switched track above the plates, its VC strip 1.4 um clear of them
# height of the VC strip under each bit's switched track, from the extraction: each bit's master weight first
# made equal to its slave's at tt, then all strips widened together until core_track read alike at ss_cold
# and ff_hot
SHIELD = {"0": 0.98, "1": 1.85, "2": 5.0, "3": 3.05, "4": 3.26}

# TRANSISTOR ROWS
ROW_WIDTH = 170.0
TRACK = 0.6
TAP_EVERY = 12.0


# NETLIST

class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets, self.params = name, model, nets, params

    def um(self, key):
        value = self.params[key].lower()
        scale = {"u": 1.0, "n": 1e-3}.get(value[-1])
        return float(value[:-1]) * scale if scale else float(value) * 1e6


def read_cells():
    cells = {}
    for name in CELLS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        lines = []
        for raw in text.splitlines():
            line = re.split(r"[;$]", raw)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                cells[current][1].append(words)
    return cells


def flatten(cells, name, prefix, mapping, devices):
    for words in cells[name][1]:
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model, nets = plain[-1], [mapping.get(n, prefix + n) for n in plain[:-1]]
        if model in cells:
            flatten(cells, model, f"{prefix}{words[0]}/", dict(zip(cells[model][0], nets)), devices)
        elif model != "cparasitic":
            devices.append(Device(prefix + words[0], model, nets, params))


# DRAWING PRIMITIVES

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, params, x, y, flip=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        trans = db.DTrans(db.DTrans.M90, x, y) if flip else db.DTrans(x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        return sorted((b.to_dtype(self.layout.dbu) for b in
                       (p.bbox() for p in db.Region(cell.begin_shapes_rec(index)).each())),
                      key=lambda b: (b.left, b.bottom))

    def stack(self, x, y, low, high):
        # pads of 0.4 um keep Metal2 to Metal5 above their minimum area
        for metal in range(low, high + 1):
            self.square(METALS[metal - 1], x, y, 0.4)
        for via in range(low, high):
            self.square(VIAS[via - 1], x, y, 0.19)

    def label(self, net, x, y):
        self.box("m3pin", x - 0.1, y - 0.3, x + 0.1, y + 0.3)
        self.top.shapes(self.layout.layer(*LAYERS["m3pin"])).insert(db.DText(net, db.DTrans(x, y)))


# COMMON-CENTROID ARRAY

def array_plan():
    """Rows 0 to 13 hold the banks, point-symmetric about the array's centre."""
    # per half-row, innermost slot first: (master kinds, slave kinds)
    f, d = "fixed", "dummy"
    near = (["M0", "M2", "M2", "M1"], ["P0", "P2", "P2", "P1"])
    far = (["M2", "M2", "M1", d], ["P2", "P2", "P1", f])
    pairs = [(near, far)] + [((["M3"] * 4, ["P3"] * 4),) * 2] + [((["M4"] * 4, ["P4"] * 4),) * 2] * 2 + \
        [(([f] * 4, [f] * 4),) * 2] * 2
    halves = []
    for distance, (inner, outer) in enumerate(pairs):
        halves += [(6 - distance, inner, outer), (7 + distance, outer, inner)]

    # outer rows: nine fixed units and the trim, fifteen fixed slave units, dummies outside
    halves += [(0, ([f, f, f, d], [f] * 4), ([f, f, "trim", d], [f, f, f, d])),
               (13, ([f, d, d, d], [f] * 4), ([f, f, f, d], [f] * 4))]

    plan = {}
    for row, left, right in halves:
        masters = [s for s in range(16) if (s % 2 == row % 2) == (s < 8)]
        if row in (1, 2, 11, 12):
            # fixed rows keep their masters together at the centre, so VC meets VG1 and O1 only once
            masters = list(range(4, 12))
        for side, (mkinds, skinds) in (("left", left), ("right", right)):
            inside = (lambda s: s < 8) if side == "left" else (lambda s: s >= 8)
            mslots = sorted((s for s in masters if inside(s)), key=lambda s: abs(s - 7.5))
            sslots = sorted((s for s in range(16) if inside(s) and s not in masters), key=lambda s: abs(s - 7.5))
            for slot, kind in zip(mslots, mkinds):
                plan[row, slot] = ("master", kind)
            for slot, kind in zip(sslots, skinds):
                plan[row, slot] = ("slave", kind)
    return plan


def draw_array(canvas, devices, x0, y0):
    """The banks' sub-units with their wiring; returns where the lower-metal nets leave the array."""
    pools = {}
    for dev in devices:
        if dev.model != "cap_cmim" or not dev.name.startswith(("XMAST/", "XB1/")):
            continue
        if re.match(r"XMAST/XCJ\d$", dev.name):
            continue      # a bit's junction make-up, drawn on its track
        bank = "master" if dev.name.startswith("XMAST/") else "slave"
        match = re.match(r".*/XC(\d)U\d+$", dev.name)
        kind = ("M" if bank == "master" else "P") + match.group(1) if match else (
            "trim" if dev.name.endswith("/XCT") else "fixed")
        pools.setdefault((bank, kind), []).append(dev)
    plan = array_plan()

    # switched-plate tracks above each row; a track never passes over a unit of a higher track,
    # so the bit whose units lie innermost takes the lowest
    reach_of = {}
    for (row, slot), (bank, kind) in plan.items():
        if bank == "master" and kind.startswith("M"):
            key = (row, "XMAST/" + kind)
            reach_of[key] = max(reach_of.get(key, 0.0), abs(slot - 7.5))
    order = {}
    for row, net in sorted(reach_of, key=lambda key: reach_of[key]):
        order.setdefault(row, []).append(net)

    heights = []
    for row in range(-1, 15):
        extra = TRACK_PITCH_TM1 * max(0, len(order.get(row, [])) - 1)
        heights.append(PITCH_Y + extra + (ISLAND_HEIGHT if row == 6 else 0.0))

    def slot_x(slot):
        return x0 + (slot + 1) * PITCH_X + (CENTRE_WIDTH if slot >= 8 else 0.0)

    def row_y(row):
        return y0 + sum(heights[:row + 1])

    # rows with master bit units keep O1 out from under them, on a line of its own below the row
    bit_rows = {row for (row, _), (bank, kind) in plan.items() if bank == "master" and kind.startswith("M")}

    def track_y(row, index):
        if row in bit_rows:
            return row_y(row) - 5.1 + 0.9 * index
        return row_y(row) - 1.5 - 1.2 * (3 - index)

    def tm1_y(row, index):
        return row_y(row) + UNIT + TRACK_CLEAR + TRACK_PITCH_TM1 * index

    centre = (slot_x(7) + UNIT + slot_x(8)) / 2
    straps = {"O1": (0.35, 0.3), "VSS": (3.16, 0.6)}     # Metal4 under the row: centre, width

    # UNITS, DUMMY RING INCLUDED
    # Fixed units fill their slots from the centre out, so a re-trimmed master leaves dummies outside.
    chosen = {}
    for (row, slot), (bank, kind) in sorted(plan.items(), key=lambda item: (abs(item[0][0] - 6.5), abs(item[0][1] - 7.5))):
        pool = pools.get((bank, kind), [])
        chosen[row, slot] = pool.pop() if pool else None
    placed = []
    for row in range(-1, 15):
        for slot in range(-1, 17):
            dev = chosen.get((row, slot))
            if dev is None:
                top, bottom, side = "VSS", "VSS", UNIT
            else:
                (top, bottom), side = dev.nets, dev.um("w")
            offset = round((UNIT - side) / 2 / 0.005) * 0.005   # a trim stays on the 5 nm grid
            canvas.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"},
                         slot_x(slot) + offset, row_y(row) + offset)
            placed.append((row, slot, top, bottom, side))
    leftover = [d.name for pool in pools.values() for d in pool]
    if leftover:
        raise SystemExit(f"units left out of the array: {leftover}")

    # PLATES
    lower = {}        # (net, side) -> {y: (inner end, width)} of Metal4 lines that end on that side's spine
    tracks = {}       # (row, side) -> {net: index of its Metal4 track}
    switched = {}     # (row, net) -> (xmin, xmax)

    def reach(net, half, y, x, width=0.6):
        ends = lower.setdefault((net, half), {})
        end = ends.get(y, (x, width))[0]
        ends[y] = (max(end, x) if half == "left" else min(end, x), width)

    # VC keeps the lowest track with VSS above it, away from VG1; slave bits keep the lowest tracks
    for row, slot, top, bottom, side in placed:
        if not top.startswith("XMAST/M"):
            names = tracks.setdefault((row, "left" if slot < 8 else "right"), [])
            if top not in names:
                names.append(top)
    # in a bit row VSS takes the track next to the units, O1's line the one below it
    for key, names in tracks.items():
        rank = ["VSS", "VG1"] if "VC" in names else ["VG1", "VSS"]
        others = sorted((n for n in names if n != "VC"), key=lambda n: (rank.index(n) + 1 if n in rank else 0))
        if key[0] in bit_rows:
            # bit 0's plate stays farthest from O1's line, since its strip can make up only a few fF
            others = sorted(others, key=lambda n: (rank.index(n) + 1 if n in rank else 0, n))
            if "VSS" not in others or len(others) > 4:
                raise SystemExit(f"too many top-plate nets in half-row {key}")
            tracks[key] = dict(zip(others[:-1], [0, 1, 2]), VSS=4)
            continue
        if len(names) > 4 or ("VC" in names and len(others) > 2):
            raise SystemExit(f"too many top-plate nets in half-row {key}")
        slots = [2, 3] if "VC" in names else [0, 1, 2, 3]
        tracks[key] = dict(zip(others, slots), **({"VC": 0} if "VC" in names else {}))

    for row, slot, top, bottom, side in placed:
        x, y = slot_x(slot), row_y(row)
        middle = x + UNIT / 2
        half = "left" if slot < 8 else "right"

        if top.startswith("XMAST/M"):
            # bottom plate is VC: joined through its shield; top plate up to its track
            index = order[row].index(top)
            canvas.box("tm1", middle - 1.0, y + UNIT - 1.0, middle + 1.0, tm1_y(row, index) + 2.0)
            canvas.box("m5", middle - 0.3, y + UNIT, middle + 0.3, tm1_y(row, index) + 1.0)
            lo, hi = switched.get((row, top), (middle, middle))
            switched[row, top] = (min(lo, middle), max(hi, middle))
            continue

        strap, width = straps[bottom]
        if bottom == "O1" and row in bit_rows:
            # a Metal5 tab takes the bottom plate down to O1's line, clear of the top plate's drop
            strap = -2.4
            canvas.box("m5", x + 0.1, y - 0.5, x + 1.1, y - 2.65)
            for dx in (0.35, 0.85):
                canvas.square("v4", x + dx, y + strap, 0.19)
        else:
            for k in range(6):
                canvas.square("v4", middle - 1.25 + k * 0.5, y + strap, 0.19)
        reach(bottom, half, y + strap, x + (UNIT + 1.0 if half == "left" else -1.0), width)

        ty = track_y(row, tracks[row, half][top])
        reach(top, half, ty, x + (UNIT + 1.0 if half == "left" else -1.0))
        # the kit draws a small MIM's TopMetal1 under the minimum width, so the stub covers it
        canvas.box("tm1", middle - 0.9, y + UNIT / 2 + 0.63, middle + 0.9, ty - 0.63)
        canvas.square("tv1", middle, ty, 0.42)
        canvas.square("m5", middle, ty, 1.0)
        for dx in (-0.21, 0.21):
            canvas.square("v4", middle + dx, ty, 0.19)

    # VSS SHIELDS BETWEEN BOTTOM PLATES
    # In the bit rows a Metal5 line on VSS stands between a master's VC plate and a slave's O1 plate, and drops
    # to the row's VSS track.
    plates = {(row, slot): (top, bottom) for row, slot, top, bottom, _ in placed}
    for row in sorted(bit_rows):
        for slot in list(range(0, 7)) + list(range(8, 15)):
            pair = [plates.get((row, slot)), plates.get((row, slot + 1))]
            if None in pair or not any(top.startswith("XMAST/M") for top, _ in pair) or \
                    not any(bottom == "O1" for _, bottom in pair):
                continue
            half = "left" if slot < 8 else "right"
            x, y = slot_x(slot) + UNIT + (PITCH_X - UNIT) / 2, row_y(row)
            ty = track_y(row, tracks[row, half]["VSS"])
            canvas.box("m5", x - 0.25, ty - 0.25, x + 0.25, y + UNIT + 0.6)
            canvas.square("v4", x, ty, 0.19)
            reach("VSS", half, ty, x + (0.5 if half == "left" else -0.5))

    # VC's spines stand outside the others, 2 um clear of them
    nets = sorted({net for net, _ in lower} - {"VC"}) + ["VC"]
    side_x = {net: {"left": x0 - 1.5 - i * 1.0 - (1.0 if net == "VC" else 0.0),
                    "right": slot_x(16) + UNIT + 1.5 + i * 1.0 + (1.0 if net == "VC" else 0.0)}
              for i, net in enumerate(nets)}
    for (net, half), ends in lower.items():
        for y, (end, width) in ends.items():
            x = side_x[net][half]
            canvas.box("m4", min(x - 0.3, end), y - width / 2, max(x + 0.3, end), y + width / 2)

    # SWITCHED PLATES: TopMetal1 above each row, TopMetal2 spines in the centre column
    bits = sorted({net for _, net in switched})
    spine_x = {net: centre + (i - (len(bits) - 1) / 2) * SPINE_PITCH for i, net in enumerate(bits)}
    spine_y = {net: [] for net in bits}
    for (row, net), (lo, hi) in switched.items():
        y = tm1_y(row, order[row].index(net))
        lo, hi = min(lo, spine_x[net]), max(hi, spine_x[net])
        canvas.box("tm1", lo - 1.0, y, hi + 1.0, y + 2.0)
        canvas.square("tv2", spine_x[net], y + 1.0, 0.9)
        spine_y[net].append(y + 1.0)
        # VC shield under the track, sized so that the plate's coupling to VC balances the rest
        half_height = SHIELD[net[-1]] / 2
        canvas.box("m5", lo - 2.0, y + 1.0 - half_height, hi + 2.0, y + 1.0 + half_height)
        if order[row].index(net) == 0:
            # the shield joins VC at the left spine
            link = side_x["VC"]["left"]
            canvas.box("m5", link - 0.4, y + 0.6, lo - 1.9, y + 1.4)
            canvas.stack(link, y + 1.0, 3, 5)
            lower.setdefault(("VC", "left"), {})[y + 1.0] = (link, 0.4)

    # JUNCTION MAKE-UP: each bit's small MIM on its track in the middle channel, in the row nearest the switches,
    # beside its own spine on the side where the track runs on; its Metal5 plate is VC and joins the strip and
    # the spine's shield
    for net in bits:
        dev = next(d for d in devices if d.name == "XMAST/XCJ" + net[-1])
        side = dev.um("w")
        row = min((r for r, n in switched if n == net), key=lambda r: (abs(r - 6), r))
        y = tm1_y(row, order[row].index(net)) + 1.0
        lo, hi = switched[row, net]
        toward = 1.0 if hi - spine_x[net] > spine_x[net] - lo else -1.0
        x = spine_x[net] + toward * (side / 2 + 2.2)
        corner = lambda v: round((v - side / 2) / 0.005) * 0.005
        canvas.pcell("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}, corner(x), corner(y))

    # MASTER SWITCHES under their spines, in the middle channel
    island_y = tm1_y(6, len(order[6]) - 1) + 2.0 + 3.0
    down = {}         # net -> [(x, y) where its Metal3 line starts, going down]
    island = {}
    for net in bits:
        dev = next(d for d in devices if d.name == "XMAST/XMS" + net[-1])
        x = spine_x[net]
        canvas.pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, island_y)
        canvas.stack(x, island_y + 0.5, 1, 3)
        down.setdefault("VSS", []).append((x, island_y + 0.5))
        points = draw_mos(canvas, dev, 1, x - 0.8, island_y + 3.0)
        dx, dy = points["D"]
        down.setdefault(dev.nets[1], []).append(points["G"])
        down.setdefault(dev.nets[2], []).append(points["S"])

        # the gate that ties the off plate to VC, to the right, its sources on VC's shield below the gap
        ties = []
        for name, left in (("N", x + 2.5), ("P", x + 5.5)):
            tie = next(d for d in devices if d.name == f"XMAST/XMV{net[-1]}{name}")
            points = draw_mos(canvas, tie, 1, left, island_y + 3.0)
            sx, sy = points["S"]
            canvas.stack(sx, sy, 3, 4)
            canvas.box("m4", sx - 0.2, dy - 1.8, sx + 0.2, sy + 0.2)
            down.setdefault(tie.nets[1], []).append(points["G"])
            ties.append(points["D"])
            if name == "P":
                top = island_y + 3.0 + tie.um("w")
                canvas.pcell("ntap1", {"w": "1u", "l": "1u"}, x + 7.0, top - 1.0)
                canvas.stack(x + 7.5, top - 0.5, 1, 3)
                down.setdefault("VDD", []).append((x + 7.5, top - 0.5))
                canvas.box("nwell", left - 1.2, island_y + 1.7, x + 8.3, top + 1.5)
        canvas.box("m4", x + 1.3, dy - 1.8, ties[-1][0] - 0.37, dy - 1.4)
        canvas.square("v4", x + 1.5, dy - 1.6, 0.19)

        for px, py in [(dx, dy)] + ties:
            canvas.stack(px, py, 3, 5)
            canvas.box("m5", px - 0.4, py - 0.4, px + 0.4, py + 0.4)
            canvas.square("tv1", px, py, 0.42)
        canvas.box("tm1", min(dx, x) - 1.0, dy - 1.0, ties[-1][0] + 1.0, dy + 1.0)
        canvas.box("tm1", ties[0][0] - 1.0, dy - 1.0, ties[-1][0] + 1.0, max(py for _, py in ties) + 1.0)
        canvas.square("tv2", x, dy, 0.9)
        spine_y[net].append(dy)
        island[net] = dy
    for net, ys in spine_y.items():
        x = spine_x[net]
        canvas.box("tm2", x - 1.0, min(ys) - 1.0, x + 1.0, max(ys) + 1.0)

        # VC shield under the spine, open around the switch's drain
        canvas.box("m5", x - 2.0, min(ys) - 1.0, x + 2.0, island[net] - 1.0)
        canvas.box("m5", x - 2.0, island[net] + 1.0, x + 2.0, max(ys) + 1.0)

    return {"lower": {key: sorted(ends) for key, ends in lower.items()}, "side_x": side_x, "down": down,
            "right": slot_x(16) + UNIT + 2.5 + len(nets) * 1.0,
            "bottom": track_y(-1, 0) - 1.0}


# DEVICES IN ROWS

def draw_mos(canvas, dev, fingers, x, y, flip=False):
    """One finger at x, y (active's lower left, or lower right when flipped); returns the terminal points on Metal3."""
    width, length = dev.um("w") / fingers, dev.um("l")
    kind = "nmos" if dev.model.endswith("nmos") else "pmos"
    cell = canvas.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, x, y, flip)
    stripes = canvas.shapes_of(cell, "m1")
    at = (lambda dx: x - dx) if flip else (lambda dx: x + dx)

    def box(layer, dx1, y1, dx2, y2):
        canvas.box(layer, at(dx1), y1, at(dx2), y2)

    source_dx, drain_dx = stripes[0].center().x, stripes[-1].center().x
    gate_left, gate_right = 0.34, 0.34 + length

    # gate contact below the active, to the left
    box("poly", gate_left, y - 0.85, gate_right, y - 0.18)
    box("poly", -0.7, y - 0.85, gate_right, y - 0.65)
    canvas.square("poly", at(-0.5), y - 0.75, 0.4)
    canvas.square("cont", at(-0.5), y - 0.75, 0.16)
    canvas.stack(at(-0.5), y - 0.75, 1, 3)

    # source and drain pads above the active, staggered
    source_pad = (at(source_dx - 0.05), y + width + 0.35)
    drain_pad = (at(drain_dx + 0.05), y + width + 1.0)
    box("m1", source_dx - 0.08, y + width - 0.2, source_dx + 0.08, source_pad[1])
    box("m1", drain_dx - 0.08, y + width - 0.2, drain_dx + 0.08, drain_pad[1])
    canvas.stack(*source_pad, 1, 3)
    canvas.stack(*drain_pad, 1, 3)
    return {"G": (at(-0.5), y - 0.75), "S": source_pad, "D": drain_pad, "width": gate_right + 0.34}


# COMPARATOR
# The latch and the preamplifier's loads are mirrored about the input pair's centre, P half to the left. A
# slot holds one finger on each side, so a device of ng fingers paired with another takes ng slots, and one
# whose fingers share both sides takes ng/2. The clock buffers and the output inverter lie beyond the
# latch's NMOS, under a well of their own, so CLKN and QB stay inside the latch's channel and the latch
# nodes' tracks stay short.
LATCH_PMOS = ["XMPL0", ("XMPL1", "XMPL2"), ("XMPL3", "XMPL4"), ("XMPS1", "XMPS2"), ("XMPQ3", "XMPQ1"),
              ("XMPQ4", "XMPQ2"), ("XMPQ5", None)]
LATCH_NMOS = [("XMNL3", "XMNL4"), ("XMNR1", "XMNR2"), ("XMNR3", "XMNR4"), ("XMNE1", "XMNE2"),
              ("XMNS1", "XMNS2"), ("XMNQ3", "XMNQ1"), ("XMNQ4", "XMNQ2"), ("XMNQ5", None)]
CLOCK_NMOS = ["XMNC4", ("XMNC3", "XMNC1"), ("XMNC2", "XMNI2"), ("XMNI1", "XMNO")]
CLOCK_PMOS = ["XMPC4", ("XMPC3", "XMPC1"), ("XMPC2", "XMPI2"), ("XMPI1", "XMPO")]
LOAD_SEGMENTS = 14
PAIRS = [("XCMP/XPB", "XCMP/XMB"), ("XCMP/DP", "XCMP/DM"), ("XCMP/OP", "XCMP/OM"), ("XCMP/XP", "XCMP/XM")] + \
    [(f"XCMP/RP{k}", f"XCMP/RM{k}") for k in range(1, LOAD_SEGMENTS)] + [("XTUNE/XOPR/N1", "XTUNE/XOPR/N2")]
# the ramp current's nodes and the references, kept from the clock and window lines
QUIET = {"XTUNE/GATE", "XTUNE/SRC", "XTUNE/DRAIN", "VREF1", "VREF2", "PBIAS", "NBIAS", "XTUNE/XOPR/N1",
         "XTUNE/XOPR/N2", "XTUNE/XOPR/NZ", "XTUNE/XOPR/TAIL"}
LINKED = {"XCMP/OP", "XCMP/OM"}     # joined between the comparator's channels on Metal5, never on the spines


def slots(entries, fingers):
    """(left, right) per slot, from the entries above and each device's finger count."""
    out = []
    for entry in entries:
        if isinstance(entry, str):
            count = fingers(entry)
            if count % 2:
                raise SystemExit(f"{entry} has {count} fingers and cannot be split about the axis")
            out += [(entry, entry)] * (count // 2)
        else:
            left, right = entry
            count = fingers(left)
            if right is not None and fingers(right) != count:
                raise SystemExit(f"{left} and {right} differ in fingers")
            out += [(left, right)] * count
    return out


def latch_names():
    return {n for entry in LATCH_PMOS + LATCH_NMOS + CLOCK_NMOS + CLOCK_PMOS
            for n in ((entry,) if isinstance(entry, str) else entry) if n}


def in_latch(dev):
    return dev.name in {f"XCMP/{n}" for n in latch_names()}


def row_items(devices):
    """Fingers, resistors and the compensation cap, in netlist order, pairs in common centroid."""
    pairs = {"XTUNE/XOPR/XM1": "XTUNE/XOPR/XM2", "XCMP/XMP1": "XCMP/XMP2"}
    partners = set(pairs.values())
    mos, resistors = [], []
    by_name = {d.name: d for d in devices}
    for dev in devices:
        if dev.name.startswith(("XMAST/XMS", "XMAST/XMV")) or dev.name in partners or in_latch(dev):
            continue
        if dev.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers = int(dev.params.get("ng", "1"))
            if dev.name in pairs:
                other = by_name[pairs[dev.name]]
                pattern = "ABBA" * (fingers // 2)
                group = [(dev if p == "A" else other, fingers) for p in pattern]
                mos.append(group)
            else:
                mos.append([(dev, fingers)] * fingers)
        elif dev.model == "rppd" and dev.name.startswith("XCMP/"):
            continue
        elif dev.model == "rppd" or (dev.model == "cap_cmim" and not dev.name.startswith(("XMAST/", "XB1/"))):
            resistors.append(dev)
    return mos, resistors


def draw_latch(canvas, devices, axis, y):
    """The latch row below y, mirrored about the axis; returns its terminals and its lowest point."""
    by_name = {d.name: d for d in devices}
    fingers = lambda name: int(by_name[name].params.get("ng", "1"))
    height = max(by_name[f"XCMP/{n}"].um("w") / fingers(f"XCMP/{n}") for n in latch_names())
    base = y - height
    terminals = []

    def tap(polarity, u):
        cell, supply = ("ptap1", "VSS") if polarity == "n" else ("ntap1", "VDD")
        for x in (axis + u, axis - u - 1.0):
            canvas.pcell(cell, {"w": "1u", "l": "1u"}, x, base)
            canvas.stack(x + 0.5, base + 0.5, 1, 3)
            terminals.append((supply, x + 0.5, base + 0.5))

    # a tie at the axis, at both ends of the PMOS and every 12 um
    canvas.pcell("ntap1", {"w": "1u", "l": "1u"}, axis - 0.5, base)
    canvas.stack(axis, base + 0.5, 1, 3)
    terminals.append(("VDD", axis, base + 0.5))
    u, since = 1.9, 0.0
    short = lambda name: fingers(f"XCMP/{name}")
    sections = [("p", LATCH_PMOS), ("n", LATCH_NMOS), ("n", CLOCK_NMOS), ("p", CLOCK_PMOS)]
    for index, (polarity, entries) in enumerate(sections):
        if index and polarity != sections[index - 1][0]:
            u += 2.0
            since = TAP_EVERY
        start = u
        for left, right in slots(entries, short) + [(None, None)]:
            if since >= TAP_EVERY or left is None:
                tap(polarity, u)
                u += 2.4
                since = 0.0
            if left is None:
                break
            u += 0.9
            for name, x, flip in ((left, axis - u, True), (right, axis + u, False)):
                if name is None:
                    continue
                dev = by_name[f"XCMP/{name}"]
                points = draw_mos(canvas, dev, fingers(dev.name), x, base, flip)
                drain, gate, source, _ = dev.nets
                terminals += [(gate, *points["G"]), (source, *points["S"]), (drain, *points["D"])]
            step = points["width"] + 1.1
            u += step
            since += step + 0.9
        if polarity == "p":
            well = u - 0.4
            if index == 0:
                canvas.box("nwell", axis - well, base - 1.3, axis + well, base + height + 1.5)
            else:
                inner = start - 1.0
                canvas.box("nwell", axis + inner, base - 1.3, axis + well, base + height + 1.5)
                canvas.box("nwell", axis - well, base - 1.3, axis - inner, base + height + 1.5)
    return terminals, base, height, (axis - u, axis + u)


def draw_loads(canvas, devices, axis, y):
    """The preamplifier's load strings below y, RP to the left of the axis and RM to the right."""
    by_name = {d.name: d for d in devices}
    strings = [by_name[f"XCMP/XR{side}{k}"] for side in "PM" for k in range(1, LOAD_SEGMENTS + 1)]
    if any(d.name.startswith("XCMP/XR") and d not in strings for d in devices):
        raise SystemExit(f"the load strings hold more than {LOAD_SEGMENTS} segments each")
    height = max(d.um("l") for d in strings)
    base = y - height
    terminals = []
    for k in range(LOAD_SEGMENTS):
        for dev, sign in ((strings[k], -1), (strings[LOAD_SEGMENTS + k], 1)):
            w, l = dev.um("w"), dev.um("l")
            near = axis + sign * (1.5 + 3.0 * k)
            x = min(near, near + sign * w)
            canvas.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x, base)
            top_y, bottom_y = base + l + 0.28, base - 0.28
            canvas.stack(x + w / 2, top_y, 1, 3)
            canvas.stack(x + w / 2, bottom_y, 1, 2)
            # the bottom terminal steps outwards, clear of the next segment's top
            far = x + w / 2 + sign * (w / 2 + 0.8)
            canvas.box("m2", x + w / 2, bottom_y - 0.2, far + sign * 0.2, bottom_y + 0.2)
            canvas.stack(far, bottom_y, 2, 3)
            terminals += [(dev.nets[0], x + w / 2, top_y), (dev.nets[1], far, bottom_y)]
    return terminals, base, height, (axis - 1.5 - 3.0 * LOAD_SEGMENTS, axis + 1.5 + 3.0 * LOAD_SEGMENTS)


def pack(groups, width):
    rows, current, used = [], [], 0.0
    for group in groups:
        size = sum(dev.um("l") + 2.7 for dev, _ in group) * 1.2
        if current and used + size > width:
            rows.append(current)
            current, used = [], 0.0
        current.append(group)
        used += size
    if current:
        rows.append(current)
    return rows


def draw_rows(canvas, devices, x0, y_top):
    """Rows from y_top downwards; each row's channel lies above it. Returns channel terminals."""
    mos, resistors = row_items(devices)
    # M1 and its steering join them, so the drain node stays short and meets no spine
    steering = {"VC", "XTUNE/DRAIN", "XTUNE/DUMP"}
    on_ramp = [g for g in mos if any(steering & set(dev.nets[:3]) for dev, _ in g)]
    rest = [g for g in mos if g not in on_ramp]
    polarity = lambda g: "n" if g[0][0].model.endswith("nmos") else "p"

    # devices on VC share the row next to the array, so VC stays short
    rows = [("mos", [(kind, [g for g in on_ramp if polarity(g) == kind]) for kind in "pn"])]
    rows += [("latch", None), ("loads", None)]
    rows += [("mos", [("p", r)]) for r in pack([g for g in rest if polarity(g) == "p"], ROW_WIDTH)]
    rows += [("mos", [("n", r)]) for r in pack([g for g in rest if polarity(g) == "n"], ROW_WIDTH)]
    # VREF1's decoupling takes a row of its own, so the last row stays within the array's width and the
    # spines, with the bus lines that reach them, stay where they were.
    decoupling = [d for d in resistors if d.model == "cap_cmim" and d.nets[0] == "VREF1"]
    rows.append(("r", [d for d in resistors if d not in decoupling]))
    if decoupling:
        rows.append(("r", decoupling))
    channels = []
    y = y_top
    pair_x = []
    for kind, items in rows:
        opamp_x = []
        terminals = []
        if kind in ("latch", "loads"):
            members = [d for d in devices if (in_latch(d) if kind == "latch" else
                                              d.name.startswith("XCMP/XR"))]
            nets_here = {net for dev in members for net in dev.nets[:3 if kind == "latch" else 2]} | {"VDD", "VSS"}
            channel_height = 1.0 + TRACK * (len(nets_here) + 12)
            axis = (min(pair_x) + max(pair_x)) / 2
            draw = draw_latch if kind == "latch" else draw_loads
            terminals, base, height, (left, right) = draw(canvas, devices, axis, y - channel_height - 2.0)
            top_of_row = base + height + (1.6 if kind == "latch" else 2.4)
            channels.append({"terminals": terminals, "base": top_of_row + 0.6, "left": left, "right": right,
                             "axis": axis})
            y = base - 2.0 - (1.0 if kind == "latch" else 0.0)
            continue
        if kind == "r":
            height = max(d.um("l") if d.model == "rppd" else d.um("w") + 2.4 for d in items)
        else:
            height = max(dev.um("w") / fingers for _, groups in items for group in groups for dev, fingers in group)
        members = items if kind == "r" else [dev for _, groups in items for group in groups for dev, _ in group]
        nets_here = {net for dev in members for net in dev.nets[:3 if kind != "r" else 2]}
        # an input pair's outputs cross over in its channel, which takes more levels
        crossover = 6 if any(dev.name == "XCMP/XMP1" for dev in members) else \
            5 if any(dev.name == "XTUNE/XOPR/XM1" for dev in members) else 0
        channel_height = 1.0 + TRACK * (len(nets_here) + 5 + crossover)
        base = y - channel_height - height - 2.0
        x = x0
        since_tap = TAP_EVERY
        if kind == "r":
            for dev in items:
                if dev.model == "rppd":
                    w, l = dev.um("w"), dev.um("l")
                    canvas.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x, base)
                    top_y, bottom_y = base + l + 0.28, base - 0.28
                    canvas.stack(x + w / 2, top_y, 1, 3)
                    canvas.stack(x + w / 2, bottom_y, 1, 2)
                    canvas.box("m2", x + w / 2, bottom_y - 0.2, x + w + 1.0, bottom_y + 0.2)
                    canvas.stack(x + w + 0.8, bottom_y, 2, 3)
                    terminals += [(dev.nets[0], x + w / 2, top_y), (dev.nets[1], x + w + 0.8, bottom_y)]
                    x += w + 2.0
                else:
                    side = dev.um("w")
                    cx = x + 0.6 + side / 2
                    cap_y = base
                    canvas.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x + 0.6, cap_y)
                    top_edge = cap_y + side
                    # the Metal5 pad stands 0.3 um clear of the plate's Metal5 (M5.b); the via sits 0.14 um
                    # inside it (TV1.c) and 0.44 um inside the TopMetal1 stub (TV1.d)
                    canvas.box("tm1", cx - 1.0, top_edge - 1.0, cx + 1.0, top_edge + 1.9)
                    canvas.square("tv1", cx, top_edge + 1.25, 0.42)
                    canvas.box("m5", cx - 0.5, top_edge + 0.6 + 0.3, cx + 0.5, top_edge + 1.6)
                    canvas.stack(cx, top_edge + 1.1, 3, 5)
                    canvas.stack(x + 0.4, top_edge + 0.2, 3, 5)
                    terminals += [(dev.nets[0], cx, top_edge + 1.1), (dev.nets[1], x + 0.4, top_edge + 0.2)]
                    x += side + 3.0
        else:
            for polarity, groups in items:
                start, since_tap = x, TAP_EVERY
                tap, supply = ("ptap1", "VSS") if polarity == "n" else ("ntap1", "VDD")
                # a pair takes a tie before it and after every ABBA quartet, which keeps it symmetric
                members = []
                for group in groups:
                    pair = len({dev.name for dev, _ in group}) > 1
                    members += [(dev, fingers, pair and i % 4 == 0) for i, (dev, fingers) in enumerate(group)]
                for dev, fingers, quartet in members + [(None, 0, True)]:
                    if since_tap >= TAP_EVERY or quartet:
                        canvas.pcell(tap, {"w": "1u", "l": "1u"}, x, base)
                        canvas.stack(x + 0.5, base + 0.5, 1, 3)
                        terminals.append((supply, x + 0.5, base + 0.5))
                        x += 2.4
                        since_tap = 0.0
                    if dev is None:
                        break
                    x += 0.9
                    points = draw_mos(canvas, dev, fingers, x, base)
                    centre = points["G"][0] + 0.5 + 0.34 + dev.um("l") / 2
                    if dev.name in ("XCMP/XMP1", "XCMP/XMP2"):
                        pair_x.append(centre)
                    if dev.name in ("XTUNE/XOPR/XM1", "XTUNE/XOPR/XM2"):
                        opamp_x.append(centre)
                    drain, gate, source, _ = dev.nets
                    terminals += [(gate, *points["G"]), (source, *points["S"]), (drain, *points["D"])]
                    step = points["width"] + 1.1
                    x += step
                    since_tap += step + 0.9
                if polarity == "p":
                    canvas.box("nwell", start - 0.5, base - 1.3, x - 0.4, base + height + 1.5)
                x += 2.0
        top_of_row = base + height + (2.4 if kind == "r" else 1.6)
        channels.append({"terminals": terminals, "base": top_of_row + 0.6, "left": x0, "right": x})
        if pair_x and len(channels) == 1:
            channels[0]["axis"] = (min(pair_x) + max(pair_x)) / 2
        if opamp_x:
            channels[-1]["axis"] = (min(opamp_x) + max(opamp_x)) / 2
        y = base - 2.0
    return channels


# ROUTING

def route(canvas, channels, array, bus_top, spine_x0, ports):
    """A track per net in each channel; nets that leave a channel meet on Metal3 spines at the right."""
    count = {}
    for channel in channels:
        for net in {t[0] for t in channel["terminals"]}:
            count[net] = count.get(net, 0) + 1
    bus_nets = bus_order(array)
    global_nets = sorted(({n for n, c in count.items() if c > 1} | set(bus_nets) | set(ports)) - {"VC"} - LINKED)
    # the quiet nets' spines stand together at the right, three tracks clear of the rest
    ordered = [n for n in global_nets if n not in QUIET] + [n for n in global_nets if n in QUIET]
    spine_x, x = {}, spine_x0
    for net in ordered:
        if net in QUIET and not any(n in QUIET for n in spine_x):
            x += 3 * TRACK
        spine_x[net] = x
        x += TRACK
    reach = {net: [] for net in global_nets}

    # BUS UNDER THE ARRAY
    # VC takes the top line, apart from the rest with VSS next, and drops at the left straight to its one channel
    # The latch row reaches further left than the VC row, which must not move VC's link.
    link = min(c["left"] for c in channels if any(t[0] == "VC" for t in c["terminals"])) - 2.0
    for i, net in enumerate(sorted(bus_nets, key=lambda n: n != "VSS")):
        y = bus_top - 0.5 - (0.0 if net == "VC" else 2.0 + i * TRACK)
        xs = [array["side_x"][net]["left"]] if net in array["side_x"] else []
        xs += [x for x, _ in array["down"].get(net, [])]
        if net == "VC":
            canvas.box("m4", link - 0.15, y - 0.15, array["side_x"]["VC"]["right"] + 0.15, y + 0.15)
            vc_bus = y
        else:
            canvas.box("m4", min(xs) - 0.15, y - 0.15, spine_x[net] + 0.15, y + 0.15)
            canvas.square("v3", spine_x[net], y, 0.19)
            reach[net].append(y)
        for half in ("left", "right"):
            ys = sorted(array["lower"].get((net, half), []))
            if ys:
                x = array["side_x"][net][half]
                canvas.box("m3", x - 0.15, y - 0.15, x + 0.15, ys[-1] + 0.15)
                for strap in [y] + ys:
                    canvas.square("v3", x, strap, 0.19)
        for x, top in array["down"].get(net, []):
            canvas.box("m3", x - 0.1, y - 0.15, x + 0.1, top)
            canvas.square("v3", x, y, 0.19)

    # CHANNELS
    # The comparator's channels keep each pair on one level, or on two, between VSS shields that run to the
    # VSS spine, and join OP and OM on Metal5 at points mirrored about the axis.
    axis = channels[0].get("axis")
    reach_out = max(abs(t[1] - axis) for c in channels if "axis" in c and c is not channels[0]
                    for t in c["terminals"] if t[0] in LINKED) + 1.0
    # The link stays within the pair's drains, so OP's and OM's tracks next to VC keep their length.
    reach_out = min(reach_out, min(max(abs(t[1] - axis) for t in channels[0]["terminals"] if t[0] == net)
                                   for net in LINKED))
    links = {net: [] for net in LINKED}
    for channel in channels:
        terminals = channel["terminals"]
        centre = channel.get("axis")
        if "axis" in channel:
            comparator = any(t[0] in LINKED for t in terminals)
            extra = {"XCMP/OP": [axis - reach_out], "XCMP/OM": [axis + reach_out]} if comparator else {}
            tracks, jogs, crossing, shields = symmetric_tracks(terminals, extra, centre)
        else:
            extra, jogs, crossing = {}, [], {}
            nets = sorted({t[0] for t in terminals} - {"VC"}, key=lambda n: min(t[1] for t in terminals if t[0] == n))
            tracks, shields = quiet_first(nets, lambda n: min(t[1] for t in terminals if t[0] == n))
        height = lambda level: channel["base"] + 0.5 + level * TRACK
        track = {net: height(level) for net, level, _, _ in tracks}
        for net, (left, right) in crossing.items():
            track[net] = lambda x, left=left, right=right: height(left if x < centre else right)
        level_y = lambda net, x: track[net](x) if callable(track[net]) else track[net]
        if any(t[0] == "VC" for t in terminals):
            track["VC"] = height(max(level for _, level, _, _ in tracks) + 3)
            canvas.box("m4", link - 0.15, track["VC"] - 0.15, link + 0.15, track["VC"] + 0.15)
            canvas.box("m3", link - 0.1, track["VC"] - 0.15, link + 0.1, vc_bus + 0.15)
            for y in (track["VC"], vc_bus):
                canvas.square("v3", link, y, 0.19)
            canvas.label("VC", link, track["VC"] + 1.0)
            tracks.append(("VC", None, None, None))
        for net, x, y in terminals:
            canvas.box("m3", x - 0.1, y, x + 0.1, level_y(net, x) + 0.15)
            canvas.square("v3", x, level_y(net, x), 0.19)
        for net, x, low, high in jogs:
            canvas.box("m3", x - 0.1, height(min(low, high)) - 0.15, x + 0.1, height(max(low, high)) + 0.15)
            for level in (low, high):
                canvas.square("v3", x, height(level), 0.19)
        for net, level, left, right in tracks:
            y = track[net] if level is None else height(level)
            if left is None or (net in spine_x and net not in crossing):
                xs = [t[1] for t in terminals if t[0] == net] + ([link] if net == "VC" else []) + extra.get(net, [])
                left, right = min(xs), spine_x.get(net, max(xs))
            elif net in spine_x and right == max(r for n, _, _, r in tracks if n == net):
                # a pair that crosses over leaves for its spine from its right-hand segment
                right = spine_x[net]
            canvas.box("m4", left - 0.15, y - 0.15, right + 0.15, y + 0.15)
            if right == spine_x.get(net):
                canvas.square("v3", right, y, 0.19)
                reach[net].append(y)
        for net, xs in extra.items():
            for x in xs:
                canvas.stack(x, level_y(net, x), 4, 5)
                links[net].append((x, level_y(net, x)))
        for level, start in shields:
            y = channel["base"] + 0.5 + level * TRACK
            canvas.box("m4", start - 0.15, y - 0.15, spine_x["VSS"] + 0.15, y + 0.15)
            canvas.square("v3", spine_x["VSS"], y, 0.19)
            reach["VSS"].append(y)
    for net, points in links.items():
        if points:
            x = points[0][0]
            canvas.box("m5", x - 0.2, min(y for _, y in points) - 0.2, x + 0.2, max(y for _, y in points) + 0.2)

    # SPINES AND PORT LABELS
    for net in global_nets:
        ys = reach[net] or [bus_top]
        x = spine_x[net]
        canvas.box("m3", x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 1.0)
        if net in ports:
            canvas.label(net, x, max(ys) + 0.6)


def symmetric_tracks(terminals, extra, axis):
    """Tracks as (net, level, left, right): other nets lowest, then each pair between VSS shields, on one level
    where its halves do not overlap. Halves that overlap cross over at the axis (P from level 1 to 2 over a
    bridge on 3, M from 2 to 1 under one on 0), so each half has the other's track below it on the far side.
    Returns the tracks, the M3 jogs as (net, x, level, level), the level of a net at x, and the shields."""
    span = {}
    for net, x, _ in terminals:
        if net != "VC":
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
    for net, xs in extra.items():
        if net in span:
            span[net] = (min(span[net][0], *xs), max(span[net][1], *xs))
    pairs = [(p, m) for p, m in PAIRS if p in span and m in span]
    paired = {n for pair in pairs for n in pair}
    others = sorted((n for n in span if n not in paired), key=lambda n: span[n][0])
    placed, quiet_shields = quiet_first(others, lambda n: span[n][0])
    tracks = [(net, level, *span[net]) for net, level, _, _ in placed]
    jogs, crossing = [], {}
    if not pairs:
        return tracks, jogs, crossing, quiet_shields
    start = min(span[n][0] for n in paired) - 1.0
    level = len(others) + len(quiet_shields)
    shields = [level]
    inner, outer = 0.5, 1.1
    for p, m in pairs:
        if span[p][1] + 1.0 < span[m][0]:
            tracks += [(p, level + 1, *span[p]), (m, level + 1, *span[m])]
            level += 2
        else:
            low, high = min(span[p][0], span[m][0]), max(span[p][1], span[m][1])
            bridge_m, one, two, bridge_p = (level + 1 + 2 * k for k in range(4))
            tracks += [(p, one, low, axis - inner), (p, bridge_p, axis - inner, axis + outer), (p, two, axis + outer, high),
                       (m, two, low, axis - outer), (m, bridge_m, axis - outer, axis + inner), (m, one, axis + inner, high)]
            jogs += [(p, axis - inner, one, bridge_p), (p, axis + outer, bridge_p, two),
                     (m, axis - outer, two, bridge_m), (m, axis + inner, bridge_m, one)]
            crossing[p], crossing[m] = (one, two), (two, one)
            shields += [level + 2, level + 4, level + 6]
            level += 8
        shields.append(level)
    return tracks, jogs, crossing, quiet_shields + [(shield, start) for shield in shields]


def quiet_first(nets, left):
    """Tracks as (net, level, None, None) with the quiet nets lowest and a VSS shield over them."""
    quiet = [n for n in nets if n in QUIET]
    loud = [n for n in nets if n not in QUIET]
    if not quiet or not loud:
        return [(net, i, None, None) for i, net in enumerate(quiet + loud)], []
    tracks = [(net, i, None, None) for i, net in enumerate(quiet)]
    tracks += [(net, len(quiet) + 1 + i, None, None) for i, net in enumerate(loud)]
    return tracks, [(len(quiet), min(left(n) for n in quiet) - 1.0)]


def bus_order(array):
    return sorted({net for net, _ in array["lower"]} | set(array["down"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "core.gds"))
    args = parser.parse_args()
    if not KIT.is_dir():
        raise SystemExit(f"no KLayout library of the kit at {KIT}")

    cells = read_cells()
    ports = cells["core"][0]
    devices = []
    flatten(cells, "core", "", {p: p for p in ports}, devices)

    canvas = Canvas()
    array = draw_array(canvas, devices, 12.0, 0.0)
    bus_top = array["bottom"] - 1.0
    rows_top = bus_top - 3.0 - TRACK * (len(bus_order(array)) + 1)
    channels = draw_rows(canvas, devices, 0.0, rows_top)
    spine_x0 = max(array["right"], max(c["right"] for c in channels)) + 3.0
    route(canvas, channels, array, bus_top, spine_x0, ports)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))


if __name__ == "__main__":
    main()
