import argparse
import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as kdb

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
# The kit's library writes each PCell module to <tempdir>/<name>_pre.py, imports it and deletes it,
# so two drawings side by side (the planted faults are built in parallel) remove each other's file.
# Each run gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="draw_core-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
LABEL_PURPOSE = 25
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# NETLIST
def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            raw = re.split(r"\s[;$]", raw)[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                subckts[name]["devices"].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def flatten(subckts, top):
    devices = {}
    for inst, nets, model, _ in subckts[top]["devices"]:
        child = subckts[model]
        outer = dict(zip(child["ports"], nets))
        for name, pins, kind, params in child["devices"]:
            if kind == "cparasitic":
                continue
            devices[f"{inst}.{name}"] = {
                "kind": kind, "params": params,
                "nets": [outer.get(pin, f"{inst}_{pin}") for pin in pins],
            }
    return devices


# KIT PCELLS
class Kit:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.technology_name = "sg13g2"
        self.cache = {}

    def cell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            variant = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
            if variant is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            cell = self.layout.create_cell(f"{kind}_{len(self.cache)}")
            cell.copy_shapes(variant)
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYER[layer])
        if index is None:
            return []
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (shape.box for shape in cell.shapes(index).each() if shape.is_box())}
        scale = self.layout.dbu
        return sorted(tuple(round(v * scale, 4) for v in b) for b in found)


# DRAWING HELPERS
class Drawing:
    def __init__(self, name):
        self.kit = Kit()
        self.top = gdstk.Cell(name)
        self.placed = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def place(self, cell, x, y, mirror=False):
        """Place a kit cell with its origin at (x, y), mirrored about its own y axis if asked."""
        self.placed.append((cell, snap(x), snap(y), mirror))

    def cuts(self, cut, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.06, side=None):
        """An array of cuts centred in the box; side is the margin across x if it differs."""
        pitch = size + space
        side = margin if side is None else side
        nx = max(1, int((x1 - x0 - 2 * side - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        cx = (x0 + x1 - (nx - 1) * pitch) / 2
        cy = (y0 + y1 - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                # Snap the lower left corner alone, so that an array centred off the grid keeps exact cuts.
                x, y = snap(cx + i * pitch - size / 2), snap(cy + j * pitch - size / 2)
                self.rect(cut, x, y, x + size, y + size)

    def via(self, low, high, x0, y0, x1, y1):
        """Metal on every level from low to high over the box, with cuts between."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            if metal == "M5":
                self.cuts("TV1", x0, y0, x1, y1, size=0.42, space=0.42, margin=0.45)
            else:
                self.cuts(CUTS[metal], x0, y0, x1, y1)

    def wire(self, layer, width, points, low=None, end="same"):
        """Manhattan wire through points, with a via down to low at its start and to end at its end."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)
        end = low if end == "same" else end
        for metal, (x, y) in ((low, points[0]), (end, points[-1])):
            if metal:
                self.via(metal, layer, x - half, y - half, x + half, y + half)

    def head(self, box, top, side):
        """Stack from a resistor head up to top, grown 0.3 um away from the body (side -1 below, 1 above)."""
        grown = (box[0], box[1] - 0.3, box[2], box[3]) if side < 0 else (box[0], box[1], box[2], box[3] + 0.3)
        self.via("M1", top, *grown)
        return center(grown)

    def label(self, layer, text, x, y):
        number = LAYER[layer][0]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_PURPOSE))

    def write(self, path):
        with tempfile.TemporaryDirectory() as scratch:
            kit_gds = Path(scratch) / "kit.gds"
            options = kdb.SaveLayoutOptions()
            options.write_context_info = False
            options.clear_cells()
            for cell in self.kit.cache.values():
                options.add_cell(cell.cell_index())
            self.kit.layout.write(str(kit_gds), options)
            kit_lib = gdstk.read_gds(str(kit_gds))
        cells = {cell.name: cell for cell in kit_lib.cells}
        for cell, x, y, mirror in self.placed:
            turn = dict(rotation=math.pi, x_reflection=True) if mirror else {}
            self.top.add(gdstk.Reference(cells[cell.name], (x, y), **turn))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


class Mos:
    """A kit MOS at (x, y) with its gates strapped in poly and Metal1 on one side."""

    def __init__(self, drawing, device, x, y, gate="bottom", gate_height=0.5, reach=None):
        params = device["params"]
        kind = "nmos" if device["kind"].endswith("nmos") else "pmos"
        cell = drawing.kit.cell(kind, w=params["w"], l=params["l"], ng=params.get("ng", "1"))
        self.drawing, self.x, self.y = drawing, x, y
        strips = [b for b in drawing.kit.boxes(cell, "M1")]
        self.height = max(b[3] for b in strips)
        self.strips = [x + (b[0] + b[2]) / 2 for b in strips if b[1] == 0 and b[3] == self.height]
        self.strip_width = strips[0][2] - strips[0][0]
        fingers = [b for b in drawing.kit.boxes(cell, "GatPoly") if b[1] < 0]
        self.fingers = [(x + b[0], x + b[2]) for b in fingers]
        drawing.place(cell, x, y)
        self.top = y + self.height
        if gate == "bottom":
            poly = (y - 0.55, y - 0.15)
            contact = y - 0.35
            self.gate = (y - 0.21 - gate_height, y - 0.21)
        else:
            poly = (self.top + 0.15, self.top + 0.55)
            contact = self.top + 0.35
            self.gate = (self.top + 0.21, self.top + 0.21 + gate_height)
        left, right = self.fingers[0][0] - 0.09, self.fingers[-1][1] + 0.09
        drawing.rect("GatPoly", left, poly[0], right, poly[1])
        for a, b in self.fingers:
            c = (a + b) / 2
            drawing.rect("Cont", c - 0.08, contact - 0.08, c + 0.08, contact + 0.08)
        if reach is None:
            reach = 0.14 if len(self.fingers) > 1 else 0.25
        self.gate_x = (self.fingers[0][0] + self.fingers[0][1]) / 2 - reach, \
            (self.fingers[-1][0] + self.fingers[-1][1]) / 2 + reach
        drawing.rect("M1", self.gate_x[0], self.gate[0], self.gate_x[1], self.gate[1])

    def pick(self, which):
        if which == "even":
            return self.strips[0::2]
        if which == "odd":
            return self.strips[1::2]
        if which == "all":
            return self.strips
        return [self.strips[i] for i in which]

    def band(self, which, y0, y1, top="M2"):
        """Via1 columns on the chosen strips between y0 and y1, joined in Metal2 and up to top."""
        d = self.drawing
        xs = self.pick(which)
        for c in xs:
            d.rect("M1", c - 0.125, y0, c + 0.125, y1)
            d.cuts("V1", c - 0.125, y0, c + 0.125, y1, side=0.03)
        box = (xs[0] - 0.125, y0, xs[-1] + 0.125, y1)
        d.via("M2", top, *box)
        return box

    def reach(self, which, current):
        """How far from its collecting end each chosen strip needs vias, so that its bare kit Metal1
        carries no more than its width allows."""
        share = current / len(self.pick(which))
        return self.height * max(0.0, 1 - line_limit("M1", self.strip_width) / share)

    def stacks(self, which, y0, y1, width, top="M3"):
        """A via stack up to top on each chosen strip alone, with no sheet across the strips between."""
        boxes = []
        for c in self.pick(which):
            box = (c - width / 2, y0, c + width / 2, y1)
            self.drawing.via("M1", top, *box)
            boxes.append(box)
        return boxes

    def extend(self, which, y):
        """Run the chosen strips in Metal1 past the active to y."""
        for c in self.pick(which):
            edge = self.y if y < self.y else self.top
            self.drawing.rect("M1", c - 0.08, edge, c + 0.08, y)


PITCH = 0.51
AMP_CURRENT = 13.2  # mA in M1 and M2 at the worst mismatch sample, 12 typical

# CURRENT LIMITS
# SG13G2 Process Specification, 2.15 Maximum Current Densities (11 years at 105 C). A line may carry
# the floor up to the width where its density overtakes it, and its width times the density beyond.
LINE_LIMIT = {"M1": (0.36, 1.0), "M2": (0.6, 2.0), "M3": (0.6, 2.0), "M4": (0.6, 2.0), "M5": (0.6, 2.0),
              "TM1": (0.0, 15.0)}  # floor in mA, density in mA per um
CUT_LIMIT = {"Cont": 0.3, "V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4}  # mA per cut


def line_limit(metal, width):
    floor, density = LINE_LIMIT[metal]
    return max(floor, density * width)


def line_width(metal, current, least):
    """The narrowest line from least up, on a 10 nm step, that carries current."""
    if line_limit(metal, least) >= current:
        return least
    return math.ceil(current / LINE_LIMIT[metal][1] / 0.01 - 1e-6) * 0.01


def stack_length(current, width, least_cuts=2):
    """Length of a Metal1 to Metal3 stack of the given width with Via1 and Via2 for current, and
    enough Metal2 for the area rule (Mn.d, 0.144 um2)."""
    cuts = max(least_cuts, math.ceil(current / CUT_LIMIT["V1"]))
    return max(0.12 + 0.19 + (cuts - 1) * 0.48 + 0.01, math.ceil(0.144 / width / 0.01) * 0.01)


DUMMY = {"kind": "sg13_lv_nmos", "params": {"w": "6.72u", "l": "0.13u", "ng": "2"}}


def tie(d, x0, y0, x1, y1):
    d.place(d.kit.cell("ptap1", w=f"{snap(x1 - x0)}u", l=f"{snap(y1 - y0)}u"), x0, y0)


def res(d, device, x, y, pieces=1, pitch=2.0):
    """A vertical rppd, or equal pieces side by side in series; returns its two end pads in Metal1."""
    params = device["params"]
    length = float(params["l"].rstrip("u")) / pieces
    cell = d.kit.cell("rppd", w=params["w"], l=f"{snap(length)}u")
    low, high = d.kit.boxes(cell, "M1")
    heads = []
    for i in range(pieces):
        px = x + i * pitch
        d.place(cell, px, y)
        heads.append(((px + low[0], y + low[1], px + low[2], y + low[3]),
                      (px + high[0], y + high[1], px + high[2], y + high[3])))
    for i in range(pieces - 1):
        a = heads[i][1 if i % 2 == 0 else 0]
        b = heads[i + 1][1 if i % 2 == 0 else 0]
        d.rect("M1", a[0], a[1], b[2], a[3])
    first = heads[0][0]
    last = heads[-1][1 if pieces % 2 else 0]
    return first, last


def cap(d, device, x, y):
    """A cmim with its MIM's lower left at (x, y); returns the top plate box and the bottom plate box."""
    w = float(device["params"]["w"].rstrip("u"))
    l = float(device["params"]["l"].rstrip("u"))
    d.place(d.kit.cell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    return (x - 0.04, y - 0.04, x + w + 0.04, y + l + 0.04), (x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def size(device, key="w"):
    return float(device["params"][key].rstrip("u"))


def fet(d, device, x, y, outer="s"):
    """A MOS with its gate pad on top, outer strips on a bar below and inner strips banded over the active.

    Each pad is Metal2, filed under its net in the returned object's pads.
    """
    m = Mos(d, device, x, y, gate="top")
    drain, gate, source = device["nets"][:3]
    outer_net, inner_net = (source, drain) if outer == "s" else (drain, source)
    evens = m.strips[0::2]
    m.extend("even", y - 0.3)
    bar = (min(evens[0] - 0.08, evens[0] - 0.25), y - 0.82, max(evens[-1] + 0.08, evens[-1] + 0.25), y - 0.22)
    d.via("M1", "M2", *bar)
    band = m.band("odd", *((y + 0.1, m.top - 0.1) if m.height > 1 else (y, m.top)))
    pad = (m.gate_x[0], m.gate[0], m.gate_x[1], m.gate[1])
    d.via("M1", "M2", *pad)
    m.pads = {outer_net: bar, inner_net: band, gate: pad}
    m.bar, m.inner, m.gate_pad = bar, band, pad
    return m


def well(d, x0, y0, x1, y1, tap_x, tap_y):
    """NWell over a pMOS group with a 1 um wide ntap1 whose Metal1 is returned."""
    cell = d.kit.cell("ntap1", w="1u", l="2u")
    d.place(cell, tap_x, tap_y)
    d.rect("NWell", x0, y0, x1, y1)
    return (tap_x + 0.08, tap_y + 0.08, tap_x + 0.92, tap_y + 1.92)


# AMPLIFIER ROW
def fingers(device):
    return int(device["params"].get("ng", "1"))


def split(device, parts):
    """The device with its width and fingers divided into parts, for one part's PCell."""
    params = device["params"]
    part = dict(params, w=f"{size(device) / parts:g}u", ng=str(fingers(device) // parts))
    return dict(device, params=part)


def amplifier_row(d, devices, x0, y0):
    """M1 in two halves with M3 and M4 between them in one diffusion; M2, M3c and M4c straight over them."""
    amp, cascode = devices["xamp.xm1"], devices["xamp.xm2"]
    half, finger, pair = split(amp, 2), split(amp, fingers(amp)), split(amp, fingers(amp) // 2)
    mirror = devices["xbias.xm3"]
    monitor = devices["xbias.xm4"]

    # ROW
    # Neighbours share their outer strips, so the halves, the dummy fingers, M3 and M4 are one
    # diffusion and every finger of M3 and M4 has a gate on both sides, as M1's inner fingers do.
    # The dummy fingers are xdummy_src (one beside each half), xdummy_mid and xdummy_mon.
    dummy_left = Mos(d, DUMMY, x0, y0)
    x = x0 + (fingers(DUMMY) + 1) * PITCH
    row = []
    for device, gate in ((half, "bottom"), (finger, None), (mirror, "top"), (finger, None),
                         (monitor, "top"), (pair, None), (half, "bottom")):
        if gate:
            row.append(Mos(d, device, x, y0, gate=gate))
        else:
            row.append(Mos(d, device, x, y0, reach=0.13))
        x += fingers(device) * PITCH
    m1a, dummy_src, m3, dummy_mid, m4, dummy_mon, m1b = row
    x += PITCH
    dummy_right = Mos(d, DUMMY, x, y0)
    x += (fingers(DUMMY) + 1) * PITCH

    # substrate tie row under the gates, dummies tied to it
    tie(d, x0 - 0.5, y0 - 2.0, x + 0.5, y0 - 1.2)
    for dummy in (dummy_left, dummy_right):
        dummy.extend("all", y0 - 0.3)
        d.rect("M1", dummy.strips[0] - 0.08, y0 - 1.3, dummy.strips[-1] + 0.08, dummy.gate[1])

    # mirror and monitor sources and the dummy gates down to the tie on one sheet
    m3.extend("even", y0 - 0.21)
    m4.extend("even", y0 - 0.21)
    dummy_mon.extend(range(1, len(dummy_mon.strips) - 1), y0 - 0.21)
    left = sum(dummy_src.fingers[0]) / 2 - 0.13
    right = sum(dummy_mon.fingers[-1]) / 2 + 0.13
    d.rect("M1", left, y0 - 1.3, right, y0 - 0.21)

    # mirror and monitor gates above, reached in Metal2 over their source strips
    d.rect("M1", m3.strips[0] - 0.125, m3.gate[0], m3.strips[-1] + 0.125, m3.gate[1])
    for c in m3.pick("even"):
        d.cuts("V1", c - 0.125, m3.gate[0], c + 0.125, m3.gate[1])
    d.rect("M1", m4.strips[0] - 0.125, m4.gate[0], m4.gate_x[1], m4.gate[1])
    d.cuts("V1", m4.strips[0] - 0.125, m4.gate[0], m4.strips[0] + 0.125, m4.gate[1])

    # CASC
    # M2 has M1's finger count and each half sits straight over M1's, so each of M1's inner strips
    # runs on in Metal1 into M2's inner strip above and carries its own current; a minimum Metal1
    # line across the gap only joins a half's columns into one net. src leaves M1 below its gate and
    # drain leaves M2 above its gate, on Metal3 stubs over their own strips. Most of what casc still
    # sees is the side coupling between the kit's own strips.
    gap = (m1a.top, m1a.top + 0.95)
    middle = sum(gap) / 2
    uppers = []
    for lower in (m1a, m1b):
        upper = Mos(d, split(cascode, 2), lower.x, gap[1], gate="top")
        if len(upper.strips) != len(lower.strips):
            raise SystemExit("xamp.xm2 must have the fingers of xamp.xm1 to sit over it")
        share = AMP_CURRENT / 2 / len(lower.pick("odd"))
        width = line_width("M1", share, lower.strip_width)
        for c in lower.pick("odd"):
            d.rect("M1", c - width / 2, lower.top, c + width / 2, upper.y)
        d.rect("M1", lower.strips[1], middle - 0.08, lower.strips[-2], middle + 0.08)
        uppers.append(upper)
    m2a, m2b = uppers

    # the halves' casc in Metal3 over the gap, their gates in Metal4 under M3 and M4
    inner = (m1a.strips[-2], m1b.strips[1])
    for c in inner:
        d.via("M1", "M3", c - 0.125, gap[0] + 0.175, c + 0.125, gap[0] + 0.775)
        d.via("M2", "M4", c - 0.125, y0 - 0.66, c + 0.125, y0 - 0.06)
    d.rect("M3", inner[0] - 0.125, middle - 0.15, inner[1] + 0.125, middle + 0.15)
    d.rect("M4", inner[0] - 0.125, y0 - 0.56, inner[1] + 0.125, y0 - 0.16)

    # src: stacks on the even strips, stubs past the gate to a bus below
    bus = (m1a.strips[0] - 0.105, y0 - 1.9, m1b.strips[-1] + 0.105, y0 - 0.9)
    for lower in (m1a, m1b):
        share = AMP_CURRENT / 2 / len(lower.pick("even"))
        reach = max(stack_length(share, 0.21), lower.reach("even", AMP_CURRENT / 2))
        for box in lower.stacks("even", y0 + 0.05, y0 + 0.05 + reach, 0.21):
            d.rect("M3", box[0], bus[3], box[2], box[3])
    d.via("M3", "M4", *bus)
    src = bus

    # drain: the same above M2, to a bus whose Metal3 and Metal4 together carry the whole current
    height = math.ceil(AMP_CURRENT / (LINE_LIMIT["M3"][1] + LINE_LIMIT["M4"][1]) / 0.05 - 1e-6) * 0.05
    bus = (m2a.strips[0] - 0.125, m2a.top + 0.95, m2b.strips[-1] + 0.125, m2a.top + 0.95 + height)
    for upper in (m2a, m2b):
        share = AMP_CURRENT / 2 / len(upper.pick("even"))
        reach = max(stack_length(share, 0.25), upper.reach("even", AMP_CURRENT / 2))
        for box in upper.stacks("even", upper.top - 0.05 - reach, upper.top - 0.05, 0.25):
            d.rect("M3", box[0], box[1], box[2], bus[1] + 0.1)
    drain = bus

    # mirror cascode over M3: ref_drain straight up on the inner strips, iref down the outer ones to M3's gate
    m3c = Mos(d, devices["xbias.xm3c"], m3.x, gap[1], gate="top")
    low = m3.band([1], y0 + 0.1, y0 + 2.6)
    high = m3c.band([1], m3c.y + 0.1, m3c.top - 0.1)
    d.rect("M2", low[0], low[1], low[2], high[3])
    for i in (0, 2):
        ref = m3c.band([i], m3c.y + 0.1, m3c.top - 0.1)
        d.rect("M2", ref[0], m3.gate[0], ref[2], ref[3])

    # monitor cascode over M4, drain on the left
    m4c = Mos(d, devices["xbias.xm4c"], m4.x, gap[1], gate="top")
    low = m4.band([1], y0 + 0.1, y0 + 2.6)
    high = m4c.band([1], m4c.y + 0.1, m4c.top - 0.1)
    d.rect("M2", low[0], low[1], low[2], high[3])
    imon = m4c.band([0], m4c.y + 0.1, m4c.top - 0.1)

    # vdd on the cascode gates: M2's first half to M3c, and over M4c's gate to the second half
    d.rect("M1", m2a.gate_x[1], m3c.gate[0], m3c.gate_x[0], m3c.gate[1])
    over = (m2a.top + 0.9, m2a.top + 1.1)
    d.rect("M1", m3c.gate_x[1] - 0.3, m3c.gate[0], m3c.gate_x[1], over[1])
    d.rect("M1", m3c.gate_x[1] - 0.3, over[0], m2b.gate_x[0] + 0.3, over[1])
    d.rect("M1", m2b.gate_x[0], m2b.gate[0], m2b.gate_x[0] + 0.3, over[1])

    for device in (m1a, m1b, m2a, m2b, m4c):
        d.via("M1", "M2", device.gate_x[0], device.gate[0], device.gate_x[1], device.gate[1])
    return {"m1": m1a, "m2": m2a, "m3": m3, "m4": m4, "m4c": m4c, "src": src, "drain": drain,
            "imon": imon, "end": x}


# AMPLIFIER
def amplifier(d, devices, x, y):
    r = amplifier_row(d, devices, x + 54, y + 12)
    m1, m2, m3, m4, m4c = r["m1"], r["m2"], r["m3"], r["m4"], r["m4c"]

    # gate and src down to the pad edge
    d.rect("M2", m1.x + 1, y, m1.x + 6, m1.gate[1])
    d.label("M2", "gate", m1.x + 3.5, y + 1)
    src = r["src"]
    middle = center(src)[0]
    for metal in ("M3", "M4"):
        d.rect(metal, middle - 12.5, y, middle + 12.5, src[3])
    d.label("M4", "src", middle, y + 1)

    # input cap and its DC return
    rfin, tee = cap(d, devices["xamp.xc1"], x + 2, y + 10)
    d.label("TM1", "rfin", rfin[0] + 1, rfin[3] - 1)
    d.label("M5", "tee", tee[0] + 0.3, tee[1] + 1)
    low, high = res(d, devices["xamp.xrret_in"], x - 3, y + 10)
    tie(d, x - 4, y + 6, x - 1, y + 7)
    d.rect("M1", low[0], y + 6.5, low[2], low[3])
    d.via("M1", "TM1", x - 3.5, high[1], x - 1, high[3] + 2.0)
    d.rect("TM1", x - 3.5, high[3], rfin[0] + 1, high[3] + 2.0)

    # mirror filter: iref on the top head, vbias on the bottom
    # iref passes under the src trunk in Metal2, and vb in Metal1 so that it also clears the gate
    # line. Each rises in Metal2 over the first strip of M3 or M4 to its gate above the row.
    low, high = res(d, devices["xbias.xrfilt"], x + 48, y)
    turn = middle - 13.5
    column = m3.strips[0]
    d.rect("M3", high[0], y + 6, turn, y + 7)
    d.rect("M3", high[0], y + 6, high[2], high[3] + 0.4)
    d.via("M1", "M3", high[0], high[1], high[2], high[3] + 0.4)
    d.via("M2", "M3", turn - 0.5, y + 6, turn, y + 7)
    d.rect("M2", turn - 0.5, y + 6, column + 0.125, y + 7)
    d.rect("M2", column - 0.125, y + 6, column + 0.125, m3.gate[1])
    d.label("M3", "iref", high[0] + 0.5, y + 6.5)
    column = m4.strips[0]
    d.rect("M1", low[0], low[1], column + 0.125, low[3])
    d.via("M1", "M2", column - 0.125, low[1], column + 0.125, low[3])
    d.rect("M2", column - 0.125, low[1], column + 0.125, m4.gate[1])
    d.via("M1", "M2", low[0], low[1], low[2], low[3])
    vb = low

    # monitor and its enable
    d.label("M2", "imon", *center(r["imon"]))
    d.rect("M2", m4c.gate_x[0] - 0.3, m4c.gate[0], m4c.gate_x[1], m4c.gate[1] + 2)
    d.label("M2", "mon_on", m4c.gate_x[0], m4c.gate[1] + 1.5)

    # drain out to C2 and the load
    # The bus needs its Metal3 and Metal4 together for the current, so Via3 stitches it all the way
    # out to the TopMetal1 stack.
    drain = r["drain"]
    d.via("M3", "M4", drain[0], drain[1], x + 115, drain[3])
    d.via("M4", "TM1", x + 110, drain[1], x + 115, drain[3])
    top, bottom = cap(d, devices["xamp.xc2"], x + 119, y + 10)
    d.rect("TM1", x + 110, drain[1], top[0] + 1, drain[3])
    d.label("TM1", "drain", x + 113.5, (drain[1] + drain[3]) / 2)
    d.label("M5", "rfout", bottom[2] - 0.3, bottom[1] + 1)
    low, high = res(d, devices["xamp.xrshunt"], x + 104, y + 25.5)
    d.rect("M1", low[0], drain[1] + 0.6, low[2], low[3])
    d.via("M1", "M3", low[0], drain[1] + 0.6, low[2], drain[3])
    shunt_top = high
    low, high = res(d, devices["xamp.xrload"], x + 98, y + 36)
    d.rect("M1", shunt_top[0], shunt_top[1], shunt_top[2], low[3])
    # The kit's head strip is 0.3 um of Metal1, so the load current leaves the head over its whole width.
    d.rect("M1", low[0], low[1] - 2, low[2], low[3])
    d.via("M1", "M4", low[0], low[1] - 2, low[2], low[1] - 0.2)
    d.label("M4", "peak", (low[0] + low[2]) / 2, low[1] - 1)  # on the via, whatever Rshunt's width
    d.rect("M1", high[0], high[1], high[2], high[3] + 2.5)
    d.via("M1", "TM1", high[0], high[3], high[2], high[3] + 2.5)

    # vdd: the load and M2's gate on one TopMetal1 bar
    d.rect("M2", m2.gate_x[0], m2.gate[0], m2.gate_x[0] + 3, high[3])
    d.via("M2", "TM1", m2.gate_x[0], high[3], m2.gate_x[0] + 3, high[3] + 2.5)
    d.rect("TM1", m2.gate_x[0], high[3], high[2], high[3] + 2.5)
    d.label("M1", "vss", x + 55, y + 10.4)
    return {"vb": vb, "vdd": (m2.gate_x[0], high[3], high[2], high[3] + 2.5), "rfout": bottom,
            "row_tie": (x + 53.5, y + 10, r["end"] + 0.5, y + 10.8), "ret_tie": (x - 4, y + 6, x - 1, y + 7),
            "rfin": rfin}


# DETECTOR
def detector(d, devices, xc, yd):
    """Taps mirrored about xc with det_in between the second switches; replica and pair above; returns pads."""
    dev = lambda name: devices["xdet." + name]
    out = {}

    # TAPS
    for tap, sign in (("ref", -1), ("thru", 1)):
        def at(dx, width=0.0):
            return xc + dx if sign > 0 else xc - dx - width
        ct_w = size(dev("xct" + tap))
        s2 = fet(d, dev("xs2" + tap), at(2.53, 1.32), yd)
        back_low, back_high = res(d, dev(f"xr{tap}back"), at(5.0, 0.5), yd - 1.57)
        stack = (at(8.2, 1.7), yd - 2.4, at(8.2, 1.7) + 1.7, yd - 0.7)
        d.via("M2", "TM1", *stack)
        top, bottom = cap(d, dev("xct" + tap), at(11.1, ct_w), yd - 3.0)
        d.rect("TM1", min(stack[0], top[0] + 1, top[2] - 1), stack[1], max(stack[2], top[0] + 1, top[2] - 1), stack[3])
        front_dx = 11.1 + ct_w + 1.4
        front = (at(front_dx, 1.7), yd - 2.4, at(front_dx, 1.7) + 1.7, yd - 0.7)
        d.via("M2", "M5", *front)
        d.rect("M5", min(front[0], bottom[0] + 1, bottom[2] - 1), front[1],
               max(front[2], bottom[0] + 1, bottom[2] - 1), front[3])
        sh = fet(d, dev("xsh" + tap), at(front_dx + 2.7, 0.81), yd)
        s1 = fet(d, dev("xs1" + tap), at(front_dx + 4.5, 1.32), yd, outer="s")
        edge = at(front_dx + 6.7, 1.7)

        # back and front plates on Metal2 under the bars
        for pad, far in ((s2.bar, stack), (s1.bar, front)):
            c = center(pad)[0]
            d.rect("M2", min(c - 0.25, far[0]), yd - 2.0, max(c + 0.25, far[2]), yd - 1.5)
            d.rect("M2", c - 0.25, yd - 2.0, c + 0.25, pad[3])
        d.via("M1", "M2", *back_low)
        c = center(sh.inner)[0]
        d.wire("M3", 0.5, [(c, yd - 1.75), (c, center(sh.inner)[1])], low="M2")

        d.rect("M1", sh.bar[0], yd - 3.8, sh.bar[2], sh.bar[3])

        # the tap's gate line, its decoupling cap and port
        ext = (at(3.85, 0.75), s2.gate_pad[1], at(3.85, 0.75) + 0.75, s2.gate_pad[3])
        d.rect("M2", min(ext[0], s2.gate_pad[0]), ext[1], max(ext[2], s2.gate_pad[2]), ext[3])
        cd_w = size(dev("xcd" + tap))
        cd_top, cd_bottom = cap(d, dev("xcd" + tap), at(15.0, cd_w), yd + 14)
        on = (at(front_dx + 7.8, 1.7), yd + 8.0, at(front_dx + 7.8, 1.7) + 1.7, yd + 9.7)
        d.via("M4", "TM1", *on)
        d.rect("TM1", on[0], on[1], on[2], cd_top[1] + 1)
        g1, g2 = center(s1.gate_pad), center(ext)
        d.wire("M4", 0.5, [g2, (g2[0], yd + 9.0), (center(on)[0], yd + 9.0)], low="M2")
        d.wire("M4", 0.5, [g1, (g1[0], yd + 9.0)], low="M2")
        d.label("TM1", f"{tap}_on", center(cd_top)[0], center(cd_top)[1])
        d.label("M2", f"{tap}_off", *center(sh.gate_pad))
        out[tap] = {"s1": s1, "s2": s2, "back_high": back_high, "edge": edge, "cd_bottom": cd_bottom}

    # DETECTOR PAIR
    mdet = fet(d, dev("xmdet"), xc - 1.03, yd)
    tie(d, out["ref"]["edge"], yd - 4.4, out["thru"]["edge"] + 1.7, yd - 3.6)
    d.rect("M1", mdet.bar[0], yd - 3.8, mdet.bar[2], mdet.bar[3])
    left, right = center(out["ref"]["s2"].inner), center(out["thru"]["s2"].inner)
    gate = center(mdet.gate_pad)
    d.wire("M3", 0.5, [left, (left[0], gate[1]), (right[0], gate[1]), right], low="M2")
    d.via("M2", "M3", gate[0] - 0.25, gate[1] - 0.25, gate[0] + 0.25, gate[1] + 0.25)
    low, high = res(d, dev("xrgate"), xc + 6.6, yd + 5.0)
    d.rect("M3", right[0], gate[1] - 0.25, low[2], gate[1] + 0.25)
    d.rect("M3", low[0], low[1] - 0.2, low[2], gate[1] + 0.25)
    d.rect("M1", low[0], low[1] - 0.2, low[2], low[3])
    d.via("M1", "M3", low[0], low[1] - 0.2, low[2], low[3])
    rgate_high = high

    y1 = yd + 27
    tie(d, xc - 15.5, y1 - 2.6, xc + 5.9, y1 - 1.8)
    mrepcas = fet(d, dev("xmrepcas"), xc - 15.25, y1)
    mcas = fet(d, dev("xmcas"), xc - 2.91, y1)
    mrep = fet(d, dev("xmrep"), xc + 3.91, y1)
    mfolen = fet(d, dev("xmfolen"), xc + 9.0, y1, outer="s")
    d.rect("M1", mrep.bar[0], y1 - 2.0, mrep.bar[0] + 0.6, mrep.bar[3])
    d.rect("M1", mrep.bar[0], mrep.bar[1], mfolen.bar[2], mrep.bar[3])

    # mid on Metal4, rep_mid on Metal3 over the cascode's bar
    d.wire("M4", 0.5, [center(mdet.inner), (xc, center(mcas.bar)[1])], low="M2")
    d.via("M2", "M4", xc - 0.25, center(mcas.bar)[1] - 0.25, xc + 0.25, center(mcas.bar)[1] + 0.25)
    a, b = center(mrepcas.bar), center(mrep.inner)
    d.wire("M3", 0.5, [(mrepcas.bar[2] - 0.3, a[1]), (mrepcas.bar[2] - 0.3, y1 - 1.3), (b[0], y1 - 1.3), b],
           low="M2")

    # bias: the replica's diode, gates and the three resistors on one Metal3 bar
    d.rect("M2", mrepcas.inner[0], mrepcas.inner[3] - 0.1, mrepcas.inner[2], mrepcas.gate_pad[3])
    bus = y1 + 12.0
    d.rect("M3", mrepcas.inner[0], bus - 0.25, rgate_high[2] + 0.25, bus + 0.25)
    for pad in (mrepcas.gate_pad, mcas.gate_pad, mrep.gate_pad):
        c = center(pad)
        d.wire("M3", 0.5, [c, (c[0], bus)], low="M2")
    for head in (out["ref"]["back_high"], out["thru"]["back_high"], rgate_high):
        c = center(head)
        d.via("M1", "M5", head[0], head[1], head[2], head[3] + 0.4)
        d.rect("M5", head[0], head[1], head[2], bus + 0.25)
        d.via("M3", "M5", head[0], bus - 0.25, head[2], bus + 0.25)

    # RESISTOR BANK
    # Long loads are drawn as equal straight pieces in series, which LVS merges.
    bank = yd + 44
    d.rect("M3", mrepcas.inner[0] - 4.5, bus - 0.25, mrepcas.inner[0], bus + 0.25)
    rep_low, rep_high = res(d, dev("xrrep"), xc - 18, bank, pieces=5)
    d.wire("M3", 0.5, [(center(rep_low)[0], bus), d.head(rep_low, "M3", -1)])
    load_low, load_high = res(d, dev("xrload"), xc - 7, bank, pieces=9)
    avg_low, avg_high = res(d, dev("xravg"), xc + 11, bank, pieces=3)
    fol_low, fol_high = res(d, dev("xrfol"), xc + 17.5, bank)
    drain = center(mcas.inner)
    d.wire("M4", 0.5, [drain, (drain[0], yd + 41.5)], low="M2")
    d.rect("M4", center(load_low)[0] - 0.25, yd + 41.25, center(avg_low)[0] + 0.25, yd + 41.75)
    for head in (load_low, avg_low):
        c = d.head(head, "M4", -1)
        d.rect("M4", c[0] - 0.25, yd + 41.5, c[0] + 0.25, c[1])
    low, c = center(mfolen.inner), d.head(fol_low, "M3", -1)
    d.wire("M3", 0.5, [low, (c[0], low[1]), c], low="M2", end=None)

    # PMOS ROW
    yp = yd + 90
    mbias = fet(d, dev("xmbias"), xc - 10.41, yp)
    mfol = fet(d, dev("xmfol"), xc - 4, yp)
    mload = fet(d, dev("xmload"), xc + 8.59, yp)
    msrc = fet(d, dev("xmsrc"), xc + 11, yp)
    mdiode = fet(d, dev("xmdiode"), xc + 16, yp)
    mfoloff = fet(d, dev("xmfoloff"), xc + 18.5, yp)
    wells = [(well(d, xc - 14.2, yp - 0.5, xc - 9.3, yp + 2.5, xc - 13.7, yp), mbias.bar, mbias.bar),
             (well(d, xc - 4.6, yp - 0.5, xc + 2.9, yp + 5.5, xc + 1.5, yp + 2.5), mfol.bar, mfol.bar),
             (well(d, xc + 7.9, yp - 0.5, xc + 22.4, yp + 5.5, xc + 21.0, yp), mload.bar, mfoloff.bar)]
    for tap, first, last in wells:
        d.rect("M1", min(first[0], tap[0]), first[1], max(last[2], tap[2]), first[3])
        d.rect("M1", tap[0], first[1], tap[2], tap[1] + 0.5)
    d.rect("M2", min(mdiode.inner[0], mdiode.gate_pad[0]), mdiode.inner[3] - 0.1,
           max(mdiode.inner[2], mdiode.gate_pad[2]), mdiode.gate_pad[3])

    # vdd up to the decoupling caps in TopMetal1
    vdd = []
    for x0 in (xc - 13.5, xc + 12.0):
        d.rect("M1", x0, yp - 2.6, x0 + 1.8, yp - 0.5)
        d.via("M1", "TM1", x0, yp - 2.6, x0 + 1.8, yp - 0.82)
        vdd.append((x0, yp - 2.6, x0 + 1.8, yp - 0.82))

    # bias_top and load_top up to their enables
    for device, head in ((mbias, rep_high), (mload, load_high)):
        c, h = center(device.inner), d.head(head, "M3", 1)
        d.wire("M3", 0.5, [c, (c[0], h[1]), h], low="M2", end=None)

    # follower_bias: mirror gates, diode, off switch and the reference resistor
    fb = yp + 7.0
    for pad in (msrc.gate_pad, mdiode.gate_pad):
        c = center(pad)
        d.wire("M3", 0.5, [c, (c[0], fb)], low="M2")
    c = center(mfoloff.inner)
    d.wire("M3", 0.5, [c, (xc + 20.4, c[1]), (xc + 20.4, fb), (center(msrc.gate_pad)[0], fb)], low="M2", end=None)
    c = d.head(fol_high, "M3", 1)
    d.rect("M3", c[0] - 0.25, c[1], c[0] + 0.25, fb + 0.25)

    # vdet: mirror drain to the follower's source and well
    a, b = center(msrc.inner), center(mfol.bar)
    d.wire("M3", 0.5, [a, (a[0], yp + 3.5), (b[0], yp + 3.5), b], low="M2")
    d.label("M3", "vdet", b[0], yp + 3.5)

    # average: RC to the follower's gate
    cavg_top, cavg_bottom = cap(d, dev("xcavg"), xc + 19.5, yd + 70)
    stack = (xc + 19.6, yd + 77.0, xc + 21.3, yd + 78.7)
    d.via("M4", "TM1", *stack)
    # The strip covers the cap's whole top-plate TopMetal1, which alone is under TM1.a at 2 um.
    d.rect("TM1", stack[0], cavg_top[1] + 0.41, stack[2], stack[3])
    a, g = d.head(avg_high, "M4", 1), center(mfol.gate_pad)
    d.wire("M4", 0.5, [a, (center(stack)[0], a[1]), center(stack)])
    d.wire("M4", 0.5, [a, (a[0], yd + 85), (g[0], yd + 85), g])
    d.via("M2", "M4", g[0] - 0.25, g[1] - 0.25, g[0] + 0.25, g[1] + 0.25)

    # enables
    a, b = center(mbias.gate_pad), center(mload.gate_pad)
    d.wire("M4", 0.5, [a, (a[0], yp + 8), (b[0], yp + 8), b], low="M2")
    d.label("M4", "loop_off", a[0], yp + 8)
    a, b = center(mfolen.gate_pad), center(mfoloff.gate_pad)
    d.wire("M4", 0.5, [a, (xc + 24, a[1]), (xc + 24, yp + 9), (b[0], yp + 9), b], low="M2")
    d.label("M4", "loop_on", xc + 24, yp + 9)
    out.update(mdet=mdet, mcas=mcas, mrep=mrep, mrepcas=mrepcas, mfolen=mfolen, bias=bus,
               mfol=mfol, cavg=cavg_bottom, vdd=vdd, loop_on=(xc + 24, yp + 9))
    return out


# CORE
WIDTH, HEIGHT = 225.0, 245.0
RING = 3.0


def draw(d, devices):
    amp = amplifier(d, devices, 12, 6)
    xc, yd = 95.0, 62.0
    det = detector(d, devices, xc, yd)
    top_caps = 170.0
    strap = (RING, 162.5, WIDTH - RING, 164.5)

    # supply rings: vss in Metal5, vdd in TopMetal1 over it
    for metal in ("M5", "TM1"):
        for box in ((0, 0, WIDTH, RING), (0, HEIGHT - RING, WIDTH, HEIGHT),
                    (0, 0, RING, HEIGHT), (WIDTH - RING, 0, WIDTH, HEIGHT)):
            d.rect(metal, *box)
    d.rect("M5", *strap)
    d.label("M5", "vss", 1.5, HEIGHT / 2)
    d.label("TM1", "vdd", WIDTH - 1.5, HEIGHT / 2)

    # DECOUPLING AND VB BYPASS
    cbyp_top, cbyp_bottom = cap(d, devices["xbias.xcbyp"], 5.0, top_caps)
    deca_top, deca_bottom = cap(d, devices["xamp.xcdec_a"], cbyp_bottom[2] + 1.4, top_caps)
    decb_top, decb_bottom = cap(d, devices["xamp.xcdec_b"], deca_bottom[2] + 1.4, top_caps)
    d.rect("M5", cbyp_bottom[0] + 2, strap[1], 45, cbyp_bottom[1] + 1)
    d.rect("M5", deca_bottom[0] + 2, strap[1], deca_bottom[2] - 2, deca_bottom[1] + 1)
    d.rect("TM1", deca_top[0] + 2, deca_top[1] + 2, decb_top[2] - 2, deca_top[1] + 6)
    d.rect("TM1", decb_top[2] - 1, decb_top[1] + 2, WIDTH, decb_top[1] + 6)
    d.rect("TM1", deca_top[0] + 2, deca_top[3] - 6, WIDTH, deca_top[3] - 2)
    low, high = res(d, devices["xamp.xrdamp"], decb_bottom[0] + 30, 155)
    c = d.head(high, "M4", 1)
    d.rect("M4", c[0] - 0.5, c[1], c[0] + 0.5, decb_bottom[1] + 0.55)
    d.via("M4", "M5", c[0] - 0.5, decb_bottom[1] + 0.05, c[0] + 0.5, decb_bottom[1] + 0.55)
    c = d.head(low, "M5", -1)
    d.rect("M5", c[0] - 1, low[1] - 0.3, c[0] + 1, strap[3])

    # vb up the left column to its bypass, and Lb's damping resistor beside the column's top
    vb = amp["vb"]
    d.rect("M2", 49.5, vb[1], vb[2], vb[3])
    d.wire("M3", 0.5, [(50.0, center(vb)[1]), (50.0, 166.85)], low="M2", end=None)
    d.via("M3", "TM1", 49.2, 166.0, 50.9, 167.7)
    d.rect("TM1", 49.2, 166.0, 50.9, cbyp_top[1] + 1)
    low, high = res(d, devices["xbias.xrdamp_lb"], 52.5, 166.5)
    d.rect("M1", 49.2, low[1], low[2], low[3])
    d.via("M1", "M3", 49.2, low[1] - 0.25, 50.9, low[3])
    c = d.head(high, "M2", 1)
    d.label("M2", "vb", *c)

    # vdd: the amplifier's bar to the ring, the detector's enables up to the decoupling
    bar = amp["vdd"]
    d.rect("TM1", bar[0], bar[1], WIDTH, bar[3])
    for stack in det["vdd"]:
        d.rect("TM1", stack[0], stack[1], stack[2], top_caps + 1)

    # vss: ties, tap caps and the follower to Metal5
    tie_box = amp["row_tie"]
    d.via("M1", "M5", tie_box[2] - 2, tie_box[1], tie_box[2], tie_box[3])
    d.rect("M5", tie_box[2] - 2, 0, tie_box[2], tie_box[3])
    tie_box = amp["ret_tie"]
    d.rect("M1", tie_box[0], tie_box[1] - 2, tie_box[2], tie_box[3])
    d.via("M1", "M5", tie_box[0], tie_box[1] - 2, tie_box[2], tie_box[3])
    d.rect("M5", 0, tie_box[1] - 2, tie_box[2], tie_box[3])
    ref_cd, thru_cd = det["ref"]["cd_bottom"], det["thru"]["cd_bottom"]
    for cd in (ref_cd, thru_cd):
        x0 = cd[0] + 16 if cd is ref_cd else cd[2] - 21
        d.rect("M5", x0, cd[3] - 1, x0 + 5, strap[3])
    d.via("M1", "M5", 63.4, yd - 4.4, 64.4, yd - 3.6)
    d.rect("M5", 63.4, yd - 4.4, 64.4, ref_cd[1] + 1)
    d.via("M1", "M5", xc - 15.4, yd + 24.4, xc - 14.6, yd + 25.2)
    cavg = det["cavg"]
    d.rect("M5", cavg[2] - 1, cavg[1] + 1, thru_cd[2] - 16, cavg[1] + 3)
    mfol = det["mfol"]
    x = mfol.inner[0] + 0.3
    d.via("M2", "M5", x - 0.25, mfol.y + 1.25, x + 0.25, mfol.y + 1.75)
    d.rect("M5", x - 0.25, mfol.y + 1.25, x + 0.25, strap[3])

    # TAP PORTS
    # Each tap's drain is a port of its own, for a series resistor from its RF pad outside the core.
    # The old joins are cut across a gap rather than removed, so rfin and rfout keep the loading
    # they had. rfout_tap keeps rfout's column down to 0.3 um above C2's bottom plate. rfin keeps a
    # stub of its strip to the reference tap (in COUPLER), 1.65 um short of rfin_tap, and both ends
    # of that cut are widened to 3.4 um to win back the fringe capacitance that the gap takes.
    s1 = det["ref"]["s1"]
    stack = (det["ref"]["edge"], yd, det["ref"]["edge"] + 1.7, yd + 1.7)
    d.via("M2", "TM1", *stack)
    d.rect("M2", stack[0], yd + 0.6, center(s1.inner)[0], yd + 1.1)
    s1 = det["thru"]["s1"]
    stack = (det["thru"]["edge"], yd, det["thru"]["edge"] + 1.7, yd + 1.7)
    d.via("M2", "M5", *stack)
    d.rect("M2", center(s1.inner)[0], yd + 0.6, stack[2], yd + 1.1)
    rfout = amp["rfout"]
    d.rect("M5", stack[0], stack[1], rfout[0] + 9.3, stack[3])
    d.rect("M5", rfout[0] + 7.6, rfout[3] + 0.3, rfout[0] + 9.3, stack[3])
    d.label("M5", "rfout_tap", rfout[0] + 8.45, rfout[3] + 1.3)
    low, high = res(d, devices["xamp.xrret_out"], rfout[2] + 3, 20)
    c = d.head(low, "M5", -1)
    d.rect("M5", rfout[2] - 1, c[1] - 0.5, c[0] + 0.25, c[1] + 0.5)
    c = d.head(high, "M5", 1)
    d.rect("M5", c[0] - 0.25, c[1] - 0.5, WIDTH, c[1] + 0.5)

    # COUPLER
    rfin = amp["rfin"]
    cc_top, cc_bottom = cap(d, devices["xcpl.xcc"], rfin[0] + 0.04, rfin[3] + 6)
    d.rect("TM1", cc_top[0] + 1, rfin[3] - 1, cc_top[2] - 1, cc_top[1] + 1)
    cut = cc_top[2] + 3.2  # rfin's pad clear of the plate's notch (TM1.b) and of the MIM (MIM.e)
    d.rect("TM1", cc_top[2] - 1, yd, cut, yd + 1.7)
    d.rect("TM1", cut + 1.65, yd, det["ref"]["edge"] + 1.7, yd + 1.7)
    for x0 in (cut - 2, cut + 1.65):
        d.rect("TM1", x0, yd - 0.85, x0 + 2, yd + 2.55)
    d.label("TM1", "rfin_tap", cut + 2.65, yd + 0.85)
    sinj = fet(d, devices["xcpl.xsinj"], cc_bottom[2] + 4.0, yd - 8)
    stack = (cc_bottom[2] + 1.0, sinj.y + 1.5, cc_bottom[2] + 2.7, sinj.y + 3.2)
    d.via("M2", "M5", *stack)
    d.rect("M5", cc_bottom[2] - 1, stack[1], stack[2], stack[3])
    d.rect("M2", stack[0], sinj.y + 2.0, center(sinj.inner)[0], sinj.y + 2.7)
    d.label("M2", "tin", *center(sinj.bar))
    g = center(sinj.gate_pad)
    d.wire("M4", 0.5, [g, (g[0], det["loop_on"][1]), det["loop_on"]], low="M2", end=None)

    # PULLDOWN
    pads = []
    for i, name in enumerate(("xpull.xm_tm0", "xpull.xm_tm1")):
        m = fet(d, devices[name], 165 + 8 * i, 30)
        d.rect("M1", m.bar[0], 26.5, m.bar[2], m.bar[3])
        d.rect("M1", m.inner[0] - 0.3, m.inner[1], m.inner[2], m.inner[3])
        g = center(m.gate_pad)
        d.rect("M2", g[0] - 0.85, m.gate_pad[1], g[0] + 0.85, bar[3])
        d.via("M2", "TM1", g[0] - 0.85, bar[1], g[0] + 0.85, bar[3])
        d.rect("M2", m.inner[0], m.inner[1], m.inner[2] + 1.5, m.inner[1] + 0.5)
        d.label("M2", name.split("_")[-1], m.inner[2] + 1.2, m.inner[1] + 0.25)
    tie(d, 164, 26.2, 180, 27.0)
    d.via("M1", "M5", 178, 26.2, 180, 27.0)
    d.rect("M5", 178, 26.2, WIDTH, 27.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--top", default="tauna_core")
    parser.add_argument("--out", default="build/layout/tauna_core.gds")
    args = parser.parse_args()
    paths = sorted(Path(args.circuits).glob("*.spice"))
    devices = flatten(read_subckts(paths), args.top)
    drawing = Drawing(args.top)
    draw(drawing, devices)
    drawing.write(args.out)


if __name__ == "__main__":
    main()
