#!/usr/bin/env python3
"""Suwara first integrator layout"""

import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "integrator1.gds"
# The kit is where PDK_ROOT says; there is no default folder
if not os.environ.get("PDK_ROOT"):
    sys.exit("layout: PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M3_TEXT = (30, 25)

UNIT = 18.26
SAME_GAP = 1.1
GROUP_GAP = 1.8
UNIT_PITCH_X = 20.96
UNIT_PITCH_Y = 27.0
TRACK_PITCH = 0.6
ARRAY_TRACK_PITCH = 0.8

# Tie rings: a group's shapes may stand OVERHANG past its outer devices, and the ring keeps RING_GAP from them
# RING_GAP is the kit's nBuLay spacing to N+Activ (NBL.e), because the ntap1 cells in a group draw nBuLay.
OVERHANG = 0.4
RING_GAP = 1.0
RING_SIDE = OVERHANG + RING_GAP
RING_WIDTH = 0.3
WELL_EDGE = 0.3

library = gdstk.Library("suwara", unit=1e-6, precision=1e-9)
top = gdstk.Cell("integrator1")
library.add(top)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Kit devices, one KLayout run each

cells = {}


def pcell(device, **params):
    name = device + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in cells:
        return cells[name]
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        words = " ".join(f"{key}={value}" for key, value in params.items())
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
        command = ["klayout", "-zz", "-n", "sg13g2", "-rd", f"device={device}", "-rd", f"params={words}",
                   "-rd", f"name={name}", "-rd", f"out={path}", "-r", str(ROOT / "layout" / "pcell.py")]
        print(f"layout: making {name}", flush=True)
        subprocess.run(command, check=True, env=environment, stdout=subprocess.DEVNULL)
        if not path.exists():
            sys.exit(f"layout: KLayout wrote no {path}")
    cell = gdstk.read_gds(str(path)).cells[0]
    library.add(cell)
    cells[name] = cell
    return cell


def stdcell(name):
    if name not in cells:
        source = gdstk.read_gds(str(STDCELLS))
        found = [cell for cell in source.cells if cell.name == name]
        if not found:
            sys.exit(f"layout: no {name} in {STDCELLS}")
        cell = found[0].copy(name)
        cell.remove(*cell.labels)
        library.add(cell)
        cells[name] = cell
    return cells[name]


def shapes(cell, layer):
    found = {tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer}
    return sorted(found)


# Placement in one row: every terminal rises on Metal2 to its net's track

risers = []     # (net, x, y) Metal2 from y up to the track
drops = []      # (net, x, y) Metal4 from y down to the track


class Place:
    """Local x of a device to layout x, mirrored for the n half."""

    def __init__(self, x0, width, mirrored):
        self.x0, self.width, self.mirrored = x0, width, mirrored

    def x(self, local):
        return self.x0 + (self.width - local if self.mirrored else local)

    def box(self, layer, x0, y0, x1, y1):
        box(layer, self.x(x0), y0, self.x(x1), y1)

    def reference(self, cell):
        if self.mirrored:
            return gdstk.Reference(cell, (self.x0 + self.width, 0), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(cell, (self.x0, 0))


class Mos:
    gate_slot = 0.5

    def __init__(self, kind, w, l, drain, gate, source, fingers=1, drains=None, twin=None):
        self.kind, self.nets = kind, (drain, gate, source)
        self.drains, self.twin = drains, twin or {}
        self.cell = pcell(kind, w=w, l=l, ng=fingers)
        self.active = max(shapes(self.cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.width = self.active[1][0]
        self.height = self.active[1][1]
        self.strips = [b for b in shapes(self.cell, M1) if b[1][1] - b[0][1] > 0.2]
        self.fingers = sorted({(b[0][0], b[1][0]) for b in shapes(self.cell, POLY)})
        self.gate_level, self.riser, self.bar_reach = 0.0, True, None

    def left_margin(self):
        return self.gate_slot + 0.25

    def draw(self, x0, mirrored):
        place = Place(x0, self.width, mirrored)
        top.add(place.reference(self.cell))
        drain, gate, source = self.nets
        h = self.height

        # Tap every strip with a via pad
        drains = self.drains or [drain] * (len(self.strips) // 2)
        for index, strip in enumerate(self.strips):
            centre = (strip[0][0] + strip[1][0]) / 2
            level = h - 0.25
            place.box(M1, centre - 0.105, level - 0.145, centre + 0.105, level + 0.145)
            x = snap(place.x(centre))
            via(V1, x, level, 0.19)
            risers.append((source if index % 2 == 0 else drains[index // 2], x, level - 0.145))

        # Join the fingers above the channel and contact them
        first = self.fingers[0]
        centre = (first[0] + first[1]) / 2
        left = min(first[0], centre - 0.15)
        right = max(self.fingers[-1][1], centre + 0.15)
        level = h + 0.33 + self.gate_level
        place.box(POLY, left, h + 0.10, right, level + 0.15)
        place.box(CONT, centre - 0.08, level - 0.08, centre + 0.08, level + 0.08)
        slot = -self.gate_slot
        place.box(M1, slot - 0.25, level - 0.11, max(centre + 0.13, self.bar_reach or 0.0), level + 0.11)
        if self.riser:
            via(V1, place.x(slot), level, 0.19)
            risers.append((gate, snap(place.x(slot)), level - 0.145))
        if self.kind == "pmos":
            place.box(PSD, left - 0.3, h, right + 0.3, level + 0.27)


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.cell = pcell(kind, w="1u", l="1u")
        self.width, self.height = 1.0, 1.0

    def left_margin(self):
        return 0.0

    def draw(self, x0, mirrored):
        place = Place(x0, self.width, mirrored)
        top.add(place.reference(self.cell))
        via(V1, place.x(0.5), 0.5, 0.19)
        risers.append((self.net, place.x(0.5), 0.355))


class Inverter:
    """Kit inverter: output, input, rails."""

    def __init__(self, output, input):
        self.nets = (output, input)
        self.cell = stdcell("sg13g2_inv_1")
        self.width, self.height = 2.3, 3.78

    def left_margin(self):
        return 0.9

    def draw(self, x0, mirrored):
        place = Place(x0, self.width, mirrored)
        top.add(place.reference(self.cell))
        output, input = self.nets

        # Bring the rails out to the sides
        place.box(M1, -0.9, -0.15, 0.2, 0.15)
        place.box(M1, 1.2, 3.63, 2.3, 3.93)
        for net, local, y in ((input, 0.4675, 1.685), (output, 0.97, 2.0), ("vss", -0.6, 0.0), ("vdd", 2.0, 3.78)):
            via(V1, place.x(local), y, 0.19)
            risers.append((net, snap(place.x(local)), y - 0.145))


def nmos(*args, **kwargs):
    return Mos("nmos", *args, **kwargs)


def pmos(*args, **kwargs):
    return Mos("pmos", *args, **kwargs)


def mirror_nets(item):
    """The n-half copy of a p-half device."""
    swap = {"ap": "an", "sump": "sumn", "fp": "fn", "hp": "hn", "xp": "xn", "tp": "tn", "bp_cm": "bn_cm",
            "vinp": "vinn", "dpb": "dnb", "dp": "dn", "dn": "dp", "foldp": "foldn", "ota_outp": "ota_outn",
            "topp": "topn", "outp": "outn"}
    swap.update({n_net: p_net for p_net, n_net in list(swap.items())})
    if isinstance(item, Tap):
        return item
    twin = copy.copy(item)
    twin.nets = tuple(swap.get(net, net) for net in item.nets)
    if getattr(item, "drains", None):
        twin.drains = [swap.get(net, net) for net in item.drains]
    if getattr(item, "twin", None):
        drain, gate, source = twin.nets
        twin.nets = (drain, item.twin.get("gate", gate), source)
        twin.drains = item.twin.get("drains", twin.drains)
    return twin


# Interdigitated mirrors across the halves
# The fixed sinks (xmsfp, xmsfn) share one device in the p half with drains A B B A, and the common-mode
# sinks (xmscp, xmscn) its mirror image in the n half. The top sources (xmtopp, xmtopn) take two fingers a
# side, and the n-half device keeps the p-half drain order, so the four drains run A B, B A across the row.
sinks = Mos("nmos", "16u", "2u", "foldp", "ib", "vss", fingers=8, drains=["foldp", "foldn", "foldn", "foldp"],
            twin={"gate": "cmc"})
tops = Mos("pmos", "8u", "2u", "topp", "bp", "vdd", fingers=4, drains=["topp", "topn"],
           twin={"drains": ["topp", "topn"]})

# Devices of the p half, from the outer edge inward; the n half is its mirror image

p_inverter = [Inverter("dpb", "dp")]
p_nmos = [
    nmos("2u", "0.5u", "ap", "p1", "vinp"),
    nmos("2u", "0.13u", "ap", "dn", "vrefn"),
    nmos("2u", "0.13u", "sump", "p1e", "vcmi"),
    nmos("4u", "0.13u", "fp", "p2", "sump"),
    nmos("1u", "0.13u", "hp", "p1e", "xp"),
    nmos("1u", "0.13u", "hp", "p2e", "vcmi"),
    nmos("0.5u", "2u", "tp", "p2", "vcm"),
    nmos("0.5u", "0.5u", "bp_cm", "p2", "vbcm"),
    nmos("0.5u", "2u", "tp", "p1", "outp"),
    nmos("0.5u", "0.5u", "bp_cm", "p1", "cmfb_cmc"),
    sinks,
    nmos("4u", "1u", "ota_outp", "bnc", "foldp"),
]
p_pmos = [
    pmos("4u", "0.5u", "ap", "p1b", "vinp"),
    pmos("4u", "0.13u", "ap", "dpb", "vrefp"),
    pmos("0.5u", "2u", "tp", "p2b", "vcm"),
    pmos("0.5u", "2u", "tp", "p1b", "outp"),
    pmos("10u", "1u", "ota_outp", "bpc", "topp", fingers=2),
    tops,
]

# Input pair in its own well, common centroid A B B A with dummies
# The B gates (xp) join on the lower gate bar, the A gates (xn) on a higher one that passes over the B
# devices, so xp rises left of the centre and xn right of it and their tracks are mirror images.
pair_a1, pair_b2, pair_b3, pair_a4 = (pmos("5u", "1u", drain, gate, "tail") for drain, gate in
                                      (("foldn", "xn"), ("foldp", "xp"), ("foldp", "xp"), ("foldn", "xn")))
pitch = pair_a1.width + SAME_GAP + pair_a1.left_margin()
finger = sum(pair_a1.fingers[0]) / 2
pair_a1.gate_level = pair_a4.gate_level = 0.4
pair_a1.riser = pair_b3.riser = False
pair_a1.bar_reach = 3 * pitch + finger
pair_b2.bar_reach = pitch + finger
pair = [
    Tap("ntap1", "tail"),
    pmos("5u", "1u", "tail", "tail", "tail"),
    pair_a1, pair_b2, pair_b3, pair_a4,
    pmos("5u", "1u", "tail", "tail", "tail"),
    Tap("ntap1", "tail"),
]

# Shared bias, past the mirrored part
bias_pmos = [
    pmos("16u", "2u", "tail", "bp", "vdd", fingers=4),
    pmos("2u", "2u", "bp", "bp", "vdd"),
    pmos("0.5u", "10u", "bpc", "bpc", "vdd"),
    pmos("1u", "2u", "bnc", "bp", "vdd"),
]
bias_nmos = [
    nmos("4u", "2u", "ib", "ib", "vss"),
    nmos("2u", "2u", "bp", "ib", "vss"),
    nmos("1u", "2u", "bpc", "ib", "vss"),
    nmos("0.5u", "1u", "bnc", "bnc", "bns"),
    nmos("1u", "2u", "bns", "bns", "vss"),
]


def with_taps(items, kind, net, spacing=12.0):
    """Add a well or substrate tie wherever the devices since the last one span more than spacing, for LU.a and LU.b."""
    kept, run = [], 0.0
    for item in items:
        if run + item.width > spacing:
            kept.append(Tap(kind, net))
            run = 0.0
        kept.append(item)
        run += item.width + 1.9
    return kept


p_nmos = with_taps(p_nmos, "ptap1", "vss")
p_pmos = with_taps(p_pmos, "ntap1", "vdd")
bias_pmos = with_taps(bias_pmos, "ntap1", "vdd")
bias_nmos = with_taps(bias_nmos, "ptap1", "vss")


# Row: groups of (items, well net or None, mirrored)
n_inverter = [mirror_nets(item) for item in reversed(p_inverter)]
n_nmos = [mirror_nets(item) for item in reversed(p_nmos)]
n_pmos = [mirror_nets(item) for item in reversed(p_pmos)]
groups = [
    (p_inverter, None, False),
    ([Tap("ptap1", "vss")] + p_nmos, None, False),
    ([Tap("ntap1", "vdd")] + p_pmos, "vdd", False),
    (pair, "tail", False),
    (n_pmos + [Tap("ntap1", "vdd")], "vdd", True),
    (n_nmos + [Tap("ptap1", "vss")], None, True),
    (n_inverter, None, True),
    ([Tap("ntap1", "vdd")] + bias_pmos, "vdd", False),
    (bias_nmos + [Tap("ptap1", "vss")], None, False),
]


def guard_ring(x0, y0, x1, y1, net, well, corners):
    """A tie ring around the box: p+ in the substrate, or n+ in a well that fills it. net rises from the top corners named."""
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        box(ACTIV, *side)
        box(M1, *side)

    # Implant or well
    if well:
        box(NWELL, outer[0] - WELL_EDGE, outer[1] - WELL_EDGE, outer[2] + WELL_EDGE, outer[3] + WELL_EDGE)
    else:
        for side in sides:
            box(PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)

    # Contact the sides about every micron, leaving the corners free for the via
    half = RING_WIDTH / 2
    for y in (y0 - half, y1 + half):
        count = int((x1 - x0) / 1.0)
        for index in range(count + 1):
            via(CONT, x0 + 0.3 + index * (x1 - x0 - 0.6) / max(count, 1), y, 0.16)
    for x in (x0 - half, x1 + half):
        count = int((y1 - y0) / 1.0)
        for index in range(count + 1):
            via(CONT, x, y0 + 0.3 + index * (y1 - y0 - 0.6) / max(count, 1), 0.16)

    # Rise to the net's track
    for x in {"left": [x0 - half], "right": [x1 + half], "both": [x0 - half, x1 + half], None: []}[corners]:
        via(V1, x, y1 + half, 0.19)
        risers.append((net, snap(x), y1 + half - 0.145))
    return outer


def draw_row():
    """Place the groups left to right, each in its own tie ring: the row's top and the centre of the input pair."""
    x, centre, placed = 0.0, None, []
    for items, well, mirrored in groups:
        x += RING_SIDE + RING_WIDTH + WELL_EDGE
        start = x
        first_polygon, first_reference = len(top.polygons), len(top.references)
        for number, item in enumerate(items):
            if number:
                x += SAME_GAP
            x += item.left_margin() if not mirrored else 0.0
            item.draw(x, mirrored)
            x += item.width
            x += item.left_margin() if mirrored else 0.0

        # Check the group's shapes against its ring
        drawn = top.polygons[first_polygon:] + top.references[first_reference:]
        bounds = [shape.bounding_box() for shape in drawn]
        low = min(corner[0][0] for corner in bounds)
        high = max(corner[1][0] for corner in bounds)
        if low < start - OVERHANG or high > x + OVERHANG:
            sys.exit(f"layout: a group at x = {start:.2f} reaches past its ring")
        well_top = max(item.height for item in items) + 1.5
        placed.append((start, x, well, mirrored, min(c[0][1] for c in bounds), max(c[1][1] for c in bounds), well_top))
        if items is pair:
            centre = (start + x) / 2
        x += RING_SIDE + RING_WIDTH + WELL_EDGE + GROUP_GAP

    # Draw the rings, all of one height
    # The input pair keeps its own small well inside a substrate ring. A tail ring would widen the well under
    # the A gate bar (nn), which is longer than the B bar (np), and that imbalance raised cds_residual_ratio
    # of the extracted settle bench from 0.14 to 0.24 at tt.
    bottom = min(group[4] for group in placed) - RING_GAP
    ceiling = max(group[5] for group in placed) + RING_GAP
    for start, end, well, mirrored, _, _, well_top in placed:
        if well == "tail":
            if well_top + 0.24 > ceiling:
                sys.exit("layout: the input pair's well reaches its ring")
            box(NWELL, start - 0.7, -0.6, end + 0.7, well_top)
            guard_ring(start - RING_SIDE, bottom, end + RING_SIDE, ceiling, "vss", False, "both")
        else:
            corners = "right" if mirrored else "left"
            guard_ring(start - RING_SIDE, bottom, end + RING_SIDE, ceiling, well or "vss", well is not None, corners)
    return ceiling + RING_WIDTH + WELL_EDGE, centre


row_top, centre_x = draw_row()

# Tracks of the device channel start above the row
channel_bottom = snap(row_top + 1.2)


# MIM array: p half at columns 1 to 4, n half mirrored at 8 to 5, a ring of dummies around

CELL_OF = {"F": ("fp", "outp"), "S": ("sump", "ap"), "C": ("xp", "sump"), "H": ("hp", "outp"), "D": ("vss", "vss")}
P_HALF = ["CFHF", "FDFS", "SFDF", "FHFC"]       # rows from the bottom, columns from the outer edge
TRUNKS = ["xp", "sump", "fp", "hp", "ap", "outp", "vss"]
BOTTOM_TAB, TOP_TAB = 4.0, 12.0

unit_cell = pcell("cmim", w="18.26u", l="18.26u")
array_width = 9 * UNIT_PITCH_X + UNIT
p_side = []         # (layer, x0, y0, x1, y1) of the p half and its trunks, mirrored for the n half


def p_box(layer, x0, y0, x1, y1):
    p_side.append((layer, x0, y0, x1, y1))


def p_via(layer, x, y, size):
    p_box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_array(array_x, array_y, trunk_bottom):
    trunk_x = {net: array_x - 3.2 - index * 1.2 for index, net in enumerate(TRUNKS)}
    trunk_top = {net: trunk_bottom for net in TRUNKS}

    def unit(column, row):
        return array_x + column * UNIT_PITCH_X, array_y + row * UNIT_PITCH_Y

    # Place every unit of the left half
    for column in range(5):
        for row in range(6):
            ux, uy = unit(column, row)
            top.add(gdstk.Reference(unit_cell, (ux, uy)))
            mx = 2 * centre_x - ux - UNIT
            top.add(gdstk.Reference(unit_cell, (mx, uy)))

    # Short each dummy's plates through an ear of its bottom plate
    def ear(ux, uy):
        p_box(M5, ux + TOP_TAB - 0.5, uy + 18.86 - 0.1, ux + TOP_TAB + 0.5, uy + 18.86 + 0.9)
        p_via(TV1, ux + TOP_TAB, uy + 18.86 + 0.45, 0.42)
        p_box(TM1, ux + TOP_TAB - 0.82, uy + 17.0, ux + TOP_TAB + 0.82, uy + 18.86 + 1.1)

    ring = [(column, row) for column in range(5) for row in range(6) if column == 0 or row in (0, 5)]
    for column, row in ring:
        ux, uy = unit(column, row)
        ear(ux, uy)
        if row in (0, 5) and column < 4:
            p_box(M5, ux + 18.8, uy + 5.0, ux + UNIT_PITCH_X - 0.5, uy + 13.0)
        if row in (0, 5) and column == 4:
            p_box(M5, ux + 18.8, uy + 5.0, 2 * centre_x - ux - UNIT - 0.5, uy + 13.0)
        if column == 0 and row < 5:
            p_box(M5, ux + 5.0, uy + 18.8, ux + 13.0, uy + UNIT_PITCH_Y - 0.5)

    # Tie the ring to the vss trunk
    ux, uy = unit(0, 2)
    p_box(M5, trunk_x["vss"] - 0.4, uy + 8.0, ux, uy + 10.0)
    p_via(V4, trunk_x["vss"], uy + 9.0, 0.19)
    p_box(M4, trunk_x["vss"] - 0.2, uy + 8.8, trunk_x["vss"] + 0.2, uy + 9.2)
    p_via(V3, trunk_x["vss"], uy + 9.0, 0.19)
    trunk_top["vss"] = max(trunk_top["vss"], uy + 9.2)

    # Channel k lies above row k; a unit's bottom plate drops into the channel below, its top plate rises into the one above
    taps = {}
    for row, pattern in enumerate(P_HALF):
        for column, letter in enumerate(pattern):
            ux, uy = unit(column + 1, row + 1)
            top_net, bottom_net = CELL_OF[letter]
            if letter == "D":
                ear(ux, uy)
                taps.setdefault(row, []).append(("bottom", bottom_net, ux + BOTTOM_TAB, uy))
            else:
                taps.setdefault(row, []).append(("bottom", bottom_net, ux + BOTTOM_TAB, uy))
                taps.setdefault(row + 1, []).append(("top", top_net, ux + TOP_TAB, uy))

    for channel, found in taps.items():
        base = array_y + channel * UNIT_PITCH_Y + 18.86
        nets = [net for net in TRUNKS if any(tap[1] == net for tap in found)]
        level = {net: base + 1.8 + index * ARRAY_TRACK_PITCH for index, net in enumerate(nets)}
        if base + 1.8 + len(nets) * ARRAY_TRACK_PITCH > base + UNIT_PITCH_Y - 19.46 - 0.6:
            sys.exit(f"layout: channel {channel} of the array holds too many tracks")
        for net in nets:
            far = max(tap[2] for tap in found if tap[1] == net)
            y = level[net]
            p_box(M4, trunk_x[net] - 0.2, y - 0.15, far + 0.35, y + 0.15)
            p_via(V3, trunk_x[net], y, 0.19)
            trunk_top[net] = max(trunk_top[net], y + 0.15)
        for side, net, tx, uy in found:
            y = level[net]
            if side == "bottom":
                p_box(M5, tx - 0.3, y - 0.2, tx + 0.3, uy - 0.5)
            else:
                island = uy + 18.86 + 0.6
                p_box(TM1, tx - 0.82, uy + 17.0, tx + 0.82, island + 0.94)
                p_via(TV1, tx, island + 0.31, 0.42)
                p_box(M5, tx - 0.31, island, tx + 0.31, y + 0.2)
            p_via(V4, tx, y, 0.19)

    # Trunks: Metal3 beside the array, Metal4 below it down to the device channel
    for net in TRUNKS:
        tx = trunk_x[net]
        p_box(M3, tx - 0.2, trunk_bottom - 0.2, tx + 0.2, trunk_top[net])
        p_via(V3, tx, trunk_bottom, 0.19)
    return trunk_x


def draw_cmfb_caps(left_x, y):
    """Cc and Cs of the CMFB, p side, left of the trunks: (net, x, y) of their Metal4 drops."""
    found = []
    x = left_x
    for size, top_net, bottom_net in ((8.16, "outp", "cmfb_cmc"), (8.16, "tp", "bp_cm")):
        x -= size
        cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
        top.add(gdstk.Reference(cell, (x, y)))
        mx = 2 * centre_x - x - size
        top.add(gdstk.Reference(cell, (mx, y)))

        # Bottom plate down, top plate out to the left over an island
        p_box(M5, x + 1.7, y - 1.5, x + 2.3, y)
        p_via(V4, x + 2.0, y - 1.2, 0.19)
        found.append((bottom_net, x + 2.0, y - 1.2))
        p_box(TM1, x - 2.62, y + 1.0, x + 2.0, y + 2.64)
        p_via(TV1, x - 1.99, y + 1.82, 0.42)
        p_box(M5, x - 2.3, y + 1.51, x - 1.68, y + 2.13)
        p_via(V4, x - 1.99, y + 1.82, 0.19)
        found.append((top_net, x - 1.99, y + 1.82))
        x -= 6.0
    return found


def mirror_name(net):
    swap = {"xp": "xn", "sump": "sumn", "fp": "fn", "hp": "hn", "ap": "an", "outp": "outn", "tp": "tn", "bp_cm": "bn_cm"}
    return swap.get(net, net)


def pack(requests):
    """Tracks from the top down: N between the supplies, then each p and n pair on one track, then the rest.

    Both halves of N then see the same neighbours, and neither sees a clock or vcmi.
    """
    spans = {}
    for net, x, _ in requests:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    left = min(low for low, _ in spans.values())
    right = max(high for _, high in spans.values())
    for shield in ("vdd", "vss"):
        spans[shield] = (left, right)

    if spans["xp"][1] + 1.0 > spans["xn"][0]:
        sys.exit("layout: the N tracks of the two halves overlap")
    rows = [["vdd"], ["xp", "xn"], ["vss"]]
    pairs = [("sump", "sumn"), ("hp", "hn"), ("fp", "fn"), ("ap", "an"), ("outp", "outn"), ("ota_outp", "ota_outn"),
             ("foldp", "foldn"), ("topp", "topn"), ("tp", "tn"), ("bp_cm", "bn_cm"), ("vinp", "vinn"), ("dpb", "dnb")]
    for p_net, n_net in pairs:
        if spans[p_net][1] + 1.0 < spans[n_net][0]:
            rows.append([p_net, n_net])
        else:
            rows += [[p_net], [n_net]]
    placed = {net for row in rows for net in row}
    rows += [[net] for net in sorted(spans) if net not in placed]
    where = {net: index for index, row in enumerate(rows) for net in row}
    return spans, where, len(rows)


def draw_tracks(spans, where, count):
    levels = {net: channel_bottom + (count - 1 - index) * TRACK_PITCH for net, index in where.items()}
    for net, (low, high) in spans.items():
        y = levels[net]
        box(M3, low - 0.3, y - 0.13, high + 0.3, y + 0.13)
    for net, x, y in risers:
        box(M2, x - 0.1, y, x + 0.1, levels[net] + 0.145)
        via(V2, x, levels[net], 0.19)
    for net, x, y in drops:
        box(M4, x - 0.15, levels[net] - 0.145, x + 0.15, y + 0.145)
        via(V3, x, levels[net], 0.19)
    return levels


def array_ring(first_polygon, first_reference, found):
    """A substrate ring around the array and the CMFB capacitors, joined to the vss trunk of each half."""
    drawn = top.polygons[first_polygon:] + top.references[first_reference:]
    bounds = [shape.bounding_box() for shape in drawn]
    x0 = min(corner[0][0] for corner in bounds) - RING_GAP
    y0 = min(corner[0][1] for corner in bounds) - RING_GAP
    x1 = max(corner[1][0] for corner in bounds) + RING_GAP
    y1 = max(corner[1][1] for corner in bounds) + RING_GAP
    guard_ring(x0, y0, x1, y1, None, False, None)

    # Run Metal1 from the ring under each vss trunk and stack up to it
    trunk, level = next((x, y) for net, x, y in found if net == "vss")
    level += 0.6
    for x, edge in ((trunk, x0), (2 * centre_x - trunk, x1)):
        box(M1, edge, level - 0.15, x + (0.3 if edge < x else -0.3), level + 0.15)
        via(V1, x, level, 0.19)
        box(M2, x - 0.15, level - 0.3, x + 0.15, level + 0.3)
        via(V2, x, level, 0.19)


def array_drops(array_x, array_y):
    p_side.clear()
    trunk_bottom = array_y - 2.5
    trunk_x = draw_array(array_x, array_y, trunk_bottom)
    found = [(net, x, trunk_bottom) for net, x in trunk_x.items()]
    found += draw_cmfb_caps(min(trunk_x.values()) - 3.5, array_y - 14.0)
    return found


# Count the tracks first: the channel's height sets where the array goes
# A dry run of the array gives its drop points, which do not depend on its height.
array_x = centre_x - array_width / 2
probe = array_drops(array_x, 1000.0)
mirrored = [(mirror_name(net), 2 * centre_x - x, y) for net, x, y in probe]
spans, where, count = pack([(net, x, y) for net, x, y in risers] + probe + mirrored)
channel_top = channel_bottom + count * TRACK_PITCH
array_y = snap(channel_top + 18.0)
top.remove(*top.references, *top.polygons)
risers.clear()

# Draw it all for real
draw_row()
first_polygon, first_reference = len(top.polygons), len(top.references)
found = array_drops(array_x, array_y)
for layer, x0, y0, x1, y1 in p_side:
    box(layer, x0, y0, x1, y1)
    box(layer, 2 * centre_x - x0, y0, 2 * centre_x - x1, y1)
array_ring(first_polygon, first_reference, found)
drops += found + [(mirror_name(net), 2 * centre_x - x, y) for net, x, y in found]
spans, where, count = pack(risers + drops)
levels = draw_tracks(spans, where, count)

# Label every port on its track
PORTS = ["vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "vbcm", "ib", "dp", "dn", "outp", "outn", "ota_outp", "ota_outn",
         "cmc", "cmfb_cmc", "p1", "p1b", "p1e", "p2", "p2b", "p2e", "vdd", "vss"]
for net in PORTS:
    if net not in spans:
        sys.exit(f"layout: the port {net} reaches no device")
    top.add(gdstk.Label(net, (snap(spans[net][0]), levels[net]), layer=M3_TEXT[0], texttype=M3_TEXT[1]))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
(x0, y0), (x1, y1) = top.bounding_box()
print(f"layout: wrote {OUTPUT.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {count} channel tracks")
