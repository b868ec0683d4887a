#!/usr/bin/env python3
"""Draws the comparator cmp from the kit's parameterised cells into build/layout/cmp.gds."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [os.path.join(KIT, "libs.tech/klayout/python"),
             os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "mim": (36, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PORTS = ["inp", "inn", "clk", "cal", "outp", "outn", "valid", "fired", "dp", "dn",
         "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
         "trimb5", "trimb4", "trimb3", "trimb2", "trimb1", "trimb0", "vdd", "vss"]

# unit cell of the trim banks
PITCH_X = 3.2
PITCH_Y = 7.0
UNIT = 1.6
# the lone bit 3 and bit 0 units carry more bottom-plate wiring per unit than the pairs and quads
UNIT_BIT3 = 1.68
UNIT_BIT0 = 1.64
# bit 5 slightly light, for the step from code 31 to 32 at the fast corner
UNIT_BIT5 = 1.59
HIGH = 10.5
LOW = 3.885
FIXED = 4.05
# bottom plate of a cmim beyond its top plate
RIM = 0.6
ARRAY_Y = 22.0
INNER = 18.5


def snap(value):
    return round(value / 0.005) * 5


class Device:
    def __init__(self, strips, gates, activ):
        self.strips = strips
        self.gates = gates
        self.activ = activ

    def strip(self, index):
        x1, y1, x2, y2 = self.strips[index]
        return (x1 + x2) / 2

    def gate(self, index):
        x1, y1, x2, y2 = self.gates[index]
        return (x1 + x2) / 2


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cmp")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}
        self.labels = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width=0.2):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, layer, points, width=0.2):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def shapes_of(self, cell, layer):
        found = set()
        for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
            if shape.is_box():
                found.add((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top))
        return sorted(found)

    def device(self, kind, w, l, centre, bottom, ng=1):
        cell = self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        activ = self.shapes_of(cell, "activ")
        left = min(a[0] for a in activ)
        right = max(a[2] for a in activ)
        low = min(a[1] for a in activ)
        high = max(a[3] for a in activ)
        dx = snap(centre) - (left + right) // 2
        dy = snap(bottom) - low
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))

        def moved(boxes):
            return [((b[0] + dx) / 1000, (b[1] + dy) / 1000, (b[2] + dx) / 1000, (b[3] + dy) / 1000)
                    for b in boxes]

        return Device(moved(self.shapes_of(cell, "metal1")), moved(self.shapes_of(cell, "poly")),
                      moved([(left, low, right, high)])[0])

    def gate_contact(self, device, index, y, offset=0.0):
        x1, y1, x2, y2 = device.gates[index]
        x = (x1 + x2) / 2 + offset
        if y > y2:
            self.box("poly", x1, y2 - 0.01, x2, y)
        else:
            self.box("poly", x1, y, x2, y1 + 0.01)
        self.square("poly", x, y, 0.3)
        self.square("cont", x, y, 0.16)
        self.box("metal1", x - 0.11, y - 0.13, x + 0.11, y + 0.13)
        return x

    def via(self, x, y, low, high, pad=0.39):
        """Stacked vias from metal low to metal high with landing pads on each metal."""
        for level in range(low, high):
            self.square(f"via{level}", x, y, 0.19)
        for level in range(low, high + 1):
            size = 0.31 if level == 1 else pad
            self.square(f"metal{level}", x, y, size)

    def top_via(self, x, y):
        self.square("topvia1", x, y, 0.42)
        self.square("metal5", x, y, 0.62)

    def mim(self, x, y, size):
        cell = self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
        self.top.insert(db.CellInstArray(cell.cell_index(),
                                         db.Trans(snap(x - size / 2), snap(y - size / 2))))

    def plate_inset(self, size):
        cell = self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
        return cell.bbox_per_layer(self.index["topmetal1"]).left / 1000

    def tap(self, kind, x, y):
        cell = self.pcell(kind, {"w": "1u", "l": "1u"})
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(snap(x - 0.5), snap(y - 0.5))))

    def kit_cell(self, name, trans):
        if not hasattr(self, "library"):
            self.library = db.Layout()
            self.library.read(os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
        source = self.library.cell(name)
        target = self.layout.cell(name)
        if target is None:
            target = self.layout.create_cell(name)
            target.copy_tree(source)
        self.top.insert(db.CellInstArray(target.cell_index(), trans))

    def label(self, net, layer, x, y):
        number = LAYERS[layer][0]
        self.labels[net] = (number, x, y)

    def write_labels(self):
        for net in PORTS:
            number, x, y = self.labels[net]
            self.top.shapes(self.layout.layer(number, 2)).insert(
                db.Box(snap(x) - 50, snap(y) - 50, snap(x) + 50, snap(y) + 50))
            self.top.shapes(self.layout.layer(number, 25)).insert(
                db.Text(net, db.Trans(snap(x), snap(y))))


def core(d):
    """StrongARM latch, resets and the output logic, mirrored about x = 0."""

    # substrate rail and taps
    d.box("metal1", -7.0, 0.0, 7.0, 1.0)
    for x in (-3.0, 3.0):
        d.tap("ptap1", x, 0.5)

    # tail and keeper
    tail = d.device("nmos", 12, 0.13, 0.0, 1.8, ng=6)
    for index in (0, 2, 4, 6):
        x = tail.strip(index)
        d.box("metal1", x - 0.08, 0.9, x + 0.08, 2.0)
    d.box("poly", -2.4, 1.35, tail.gates[5][2], 1.65)
    for gate in tail.gates:
        d.box("poly", gate[0], 1.35, gate[2], 1.82)
    d.square("cont", -2.2, 1.5, 0.16)
    d.via(-2.2, 1.5, 1, 2)
    d.wire("metal2", -2.2, 1.5, -6.4, 1.5, 0.3)
    d.via(-6.4, 1.5, 2, 3)

    keep = d.device("nmos", 0.15, 4, 4.3, 2.65)
    d.via(keep.strip(0), 2.8, 1, 2)
    for index in (1, 3, 5):
        d.via(tail.strip(index), 2.8, 1, 2)
    d.wire("metal2", tail.strip(1), 2.8, keep.strip(0), 2.8, 0.3)
    d.box("metal1", keep.strip(1) - 0.08, 0.9, keep.strip(1) + 0.08, 2.8)
    d.gate_contact(keep, 0, 3.35, offset=5.5 - keep.gate(0))
    d.wire("metal1", 5.5, 3.35, 7.0, 3.35)
    d.via(7.0, 3.35, 1, 3)

    # input pair, crossed quad: upper strip dp inp tail inn dn, lower strip dn inn tail inp dp
    lower = d.device("nmos", 4.5, 0.22, 0.0, 5.45, ng=2)
    upper = d.device("nmos", 4.5, 0.22, 0.0, 8.9, ng=2)
    d.box("metal1", -0.08, 3.8, 0.08, 8.95)

    # gates of the lower strip contacted below, inn on the lower line
    left = d.gate_contact(lower, 0, 5.0, offset=-0.12)
    right = d.gate_contact(lower, 1, 5.0, offset=0.12)
    d.wire("metal1", left, 5.0, left, 4.2)
    d.wire("metal1", right, 5.0, right, 4.75)
    d.via(left, 4.2, 1, 2, pad=0.29)
    d.via(right, 4.75, 1, 2, pad=0.29)
    d.path("metal2", [(left, 4.2), (3.4, 4.2)], 0.24)
    d.path("metal2", [(right, 4.75), (-3.4, 4.75)], 0.24)

    # gates of the upper strip contacted above
    left = d.gate_contact(upper, 0, 11.6, offset=-0.12)
    right = d.gate_contact(upper, 1, 11.6, offset=0.12)
    d.wire("metal1", left, 11.6, left, 11.75)
    d.wire("metal1", right, 11.6, right, 11.75)
    d.via(left, 11.75, 1, 2, pad=0.29)
    d.via(right, 11.75, 1, 2, pad=0.29)
    d.path("metal2", [(left, 11.75), (-3.4, 11.75)], 0.24)
    d.path("metal2", [(right, 11.75), (3.4, 11.75)], 0.24)
    for side in (-1, 1):
        d.via(3.4 * side, 11.75, 2, 3)
        d.via(3.4 * side, 4.2 if side > 0 else 4.75, 2, 3)
        d.wire("metal3", 3.4 * side, 4.2 if side > 0 else 4.75, 3.4 * side, 11.75, 0.3)
    d.label("inp", "metal3", -3.4, 8.0)
    d.label("inn", "metal3", 3.4, 8.0)

    # drain nodes cross between the strips, dp on metal2 and dn on metal3
    top_end = upper.activ[1] - 0.25
    bottom_end = lower.activ[3] + 0.25
    for x, y1, y2 in ((upper.strip(0), upper.activ[1], top_end), (upper.strip(2), upper.activ[1], top_end),
                      (lower.strip(0), lower.activ[3], bottom_end), (lower.strip(2), lower.activ[3], bottom_end)):
        d.box("metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))
    d.via(upper.strip(0), top_end, 1, 2, pad=0.29)
    d.via(lower.strip(2), bottom_end, 1, 2, pad=0.29)
    d.via(upper.strip(2), top_end, 1, 3)
    d.via(lower.strip(0), bottom_end, 1, 3)
    d.path("metal2", [(-2.7, top_end), (0.0, top_end), (0.0, bottom_end), (lower.strip(2), bottom_end)], 0.24)
    d.path("metal3", [(2.7, top_end), (0.0, top_end), (0.0, bottom_end), (lower.strip(0), bottom_end)], 0.24)
    d.via(-2.7, top_end, 2, 3)
    for side in (-1, 1):
        d.wire("metal3", 2.7 * side, top_end, 2.7 * side, 16.5, 0.2)
        d.via(2.7 * side, 16.5, 3, 4)
    d.label("dp", "metal3", -2.7, 10.0)
    d.label("dn", "metal3", 2.7, 10.0)

    # latch, two inverters with shared gates
    for side in (-1, 1):
        nmos = d.device("nmos", 1, 0.26, 1.92 * side, 12.25)
        pmos = d.device("pmos", 1, 0.26, 1.92 * side, 15.5)
        outer, inner = (0, 1) if side < 0 else (1, 0)
        d.box("poly", nmos.gates[0][0], nmos.gates[0][3] - 0.01, nmos.gates[0][2], pmos.gates[0][1] + 0.01)
        x = nmos.strip(inner)
        d.box("metal1", x - 0.08, 12.25, x + 0.08, 16.5)
        d.via(nmos.strip(outer), 12.95, 1, 2)
        d.path("metal2", [(nmos.strip(outer), 12.95), (2.7 * side, 12.95)], 0.39)
        d.via(2.7 * side, 12.95, 2, 3)
        x = pmos.strip(outer)
        d.box("metal1", x - 0.08, 16.4, x + 0.08, 16.9)

        # cross coupling: left gate on the latp line, right gate on the latn line
        y = 13.75 if side < 0 else 14.95
        pad = d.gate_contact(nmos, 0, y, offset=0.15 * side)
        d.via(pad, y, 1, 2, pad=0.29)
        d.via(-1.6 * side, y, 1, 2, pad=0.29)
        d.wire("metal2", pad, y, -1.6 * side, y, 0.2)

        # latch node reset and drain node reset
        reset = d.device("pmos", 0.4, 0.13, 0.795 * side, 15.5)
        near, far = (0, 1) if side < 0 else (1, 0)
        d.wire("metal1", nmos.strip(inner), 15.7, reset.strip(near), 15.7)
        d.box("metal1", reset.strip(far) - 0.08, 15.8, reset.strip(far) + 0.08, 16.9)
        pad = d.gate_contact(reset, 0, 14.35)
        d.via(pad, 14.35, 1, 2, pad=0.29)
        drain = d.device("pmos", 1, 0.13, 3.095 * side, 15.5)
        x = drain.strip(inner)
        d.box("metal1", x - 0.08, 16.4, x + 0.08, 16.9)
        d.via(drain.strip(outer), 16.2, 1, 2)
        d.path("metal2", [(drain.strip(outer), 16.2), (2.7 * side, 16.2)], 0.3)
        d.via(2.7 * side, 16.2, 2, 3)
        pad = d.gate_contact(drain, 0, 14.35)
        d.via(pad, 14.35, 1, 2, pad=0.29)

    # the clock line runs between the two latch lines, so it couples to both alike
    d.wire("metal2", -6.4, 14.35, 6.4, 14.35, 0.24)
    for side in (-1, 1):
        d.via(6.4 * side, 14.35, 2, 3)

    # latch nodes up to the logic
    d.via(1.6, 13.75, 2, 3, pad=0.29)
    d.via(-1.6, 14.95, 2, 3, pad=0.29)
    for side in (-1, 1):
        d.wire("metal3", 1.6 * side, 14.95 if side < 0 else 13.75, 1.6 * side, 19.4, 0.2)

    # supply rail of the p devices, shared with the logic row
    d.box("metal1", -7.0, 16.8, 7.0, 17.52)
    for x in (-6.5, 6.5):
        d.tap("ntap1", x, 17.3)
    d.box("nwell", -7.3, 15.0, 7.3, 19.33)
    d.label("vdd", "metal1", -5.5, 17.3)
    d.label("vss", "metal1", -5.5, 0.5)

    logic(d)

    # Clock columns are drawn on both sides, so that the drain nodes see the same clock
    # coupling; an uneven clock edge on them is an input offset.
    for side in (-1, 1):
        d.wire("metal3", 6.4 * side, 1.5, 6.4 * side, 20.7, 0.3)
    d.label("clk", "metal3", -6.4, 8.0)

    # keeper gate to the supply, and the two substrate rails joined
    d.via(7.0, 17.0, 1, 3)
    d.wire("metal3", 7.0, 3.35, 7.0, 21.9, 0.3)
    for side in (-1, 1):
        d.via(5.6 * side, 0.5, 1, 3)
        d.via(5.6 * side, 21.1, 1, 4)
        d.wire("metal3", 5.6 * side, 0.5, 5.6 * side, 21.1, 0.3)


def logic(d):
    """Valid nand, the two buffers and the kit's nor latch, in a row flipped onto the p rail."""
    d.box("metal1", -7.0, 20.8, 7.0, 21.4)

    # valid nand
    pmos = d.device("pmos", 2.4, 0.2, 0.0, 17.8, ng=2)
    nmos = d.device("nmos", 0.6, 0.13, 0.0, 19.8, ng=2)
    for index in (0, 2):
        x = pmos.strip(index)
        d.box("metal1", x - 0.08, 17.45, x + 0.08, 18.5)
    x = nmos.strip(2)
    d.box("metal1", x - 0.08, 20.0, x + 0.08, 20.9)
    d.box("metal1", -0.08, 19.8, 0.08, 20.4)
    for index in (0, 1):
        d.box("poly", pmos.gates[index][0], pmos.gates[index][3] - 0.01, pmos.gates[index][2], 19.4)
        d.box("poly", nmos.gates[index][0], 19.4, nmos.gates[index][2], nmos.gates[index][1] + 0.01)
        d.square("poly", pmos.gate(index), 19.4, 0.3)
        d.square("cont", pmos.gate(index), 19.4, 0.16)
        d.box("metal1", pmos.gate(index) - 0.11, 19.27, pmos.gate(index) + 0.11, 19.53)
    d.via(pmos.strip(1), 18.7, 1, 2, pad=0.29)
    d.via(nmos.strip(0), 19.95, 1, 2, pad=0.29)
    d.path("metal2", [(pmos.strip(1), 18.7), (pmos.strip(1), 19.95), (nmos.strip(0), 19.95)], 0.24)
    d.label("valid", "metal2", 0.0, 19.2)

    # buffers: fired from latn, setn from latp
    for side in (-1, 1):
        pmos_buffer = d.device("pmos", 0.45, 0.13, 2.495 * side, 18.4)
        nmos_buffer = d.device("nmos", 0.3, 0.13, 2.495 * side, 19.8)
        outer, inner = (0, 1) if side < 0 else (1, 0)
        d.box("poly", pmos_buffer.gates[0][0], pmos_buffer.gates[0][3] - 0.01, pmos_buffer.gates[0][2],
              nmos_buffer.gates[0][1] + 0.01)
        x = pmos_buffer.gate(0) - 0.12 * side
        d.square("poly", x, 19.4, 0.3)
        d.square("cont", x, 19.4, 0.16)
        d.box("metal1", x + 0.11 * side, 19.27, pmos.gate(0 if side < 0 else 1), 19.53)
        d.via(1.6 * side, 19.4, 1, 3, pad=0.39)
        x = pmos_buffer.strip(inner)
        d.box("metal1", x - 0.08, 17.45, x + 0.08, 18.5)
        x = nmos_buffer.strip(inner)
        d.box("metal1", x - 0.08, 20.0, x + 0.08, 20.9)
        x = pmos_buffer.strip(outer)
        d.box("metal1", x - 0.08, 18.4, x + 0.08, 20.1)
        d.box("metal1", x, 19.27, 3.6 * side, 19.53)
    d.label("fired", "metal1", -2.75, 19.0)

    # nor latch from the kit, outputs crossed on metal2
    d.kit_cell("sg13g2_nor2_1", db.Trans(db.Trans.R180, snap(-3.05), snap(21.08)))
    d.kit_cell("sg13g2_nor2_1", db.Trans(db.Trans.M0, snap(3.05), snap(21.08)))
    pin = 3.05 + 1.41
    d.via(-pin, 19.4, 1, 2, pad=0.29)
    d.via(pin, 18.5, 1, 2, pad=0.29)
    d.path("metal2", [(pin, 18.5), (pin, 17.6), (-5.0, 17.6), (-5.0, 19.4), (-pin, 19.4)], 0.24)
    d.via(-pin, 18.5, 1, 3)
    d.via(pin, 19.4, 1, 3)
    d.path("metal3", [(-pin, 18.5), (-pin, 20.3), (pin, 20.3), (pin, 19.4)], 0.24)
    d.label("outp", "metal2", 0.0, 17.6)
    d.label("outn", "metal3", 0.0, 20.3)


def unit_device(d, x, y, switch_track, reset_track, tracks):
    """Switch and reset of one unit, drains shared; returns the drain."""
    device = d.device("pmos", 0.3, 0.13, x, y + 2.9, ng=2)
    for index in (0, 2):
        strip = device.strip(index)
        d.box("metal1", strip - 0.08, y + 3.1, strip + 0.08, y + 3.6)
    for index, track in ((0, switch_track), (1, reset_track)):
        pad = d.gate_contact(device, index, y + 2.57)
        d.wire("metal1", pad, y + 2.57, pad, tracks[track])
        d.via(pad, tracks[track], 1, 2, pad=0.29)
    drain = device.strip(1)
    d.via(drain, y + 3.05, 1, 2, pad=0.29)
    d.wire("metal2", drain, y + 3.05, drain, y + 4.7, 0.29)
    d.via(drain, y + 4.7, 2, 5)
    return drain


def bank_row(d, row, units, names, side, sizes=None):
    """One row of the trim array: end dummies, eight unit columns, its own tracks.

    The plates sit above the row's own switches and tracks, over bare substrate, and
    apart by more than the kit's spacing: coupling between plates or to the lines below
    stays in series with an open unit and shrinks every step."""
    y = ARRAY_Y + (row - 1) * PITCH_Y
    tracks = {index: y + 0.3 + 0.52 * index for index in range(5)}
    centre_y = y + 5.675
    centres = [-5 * PITCH_X + PITCH_X * (column + 0.5) for column in range(10)]
    outer = -1 if side == "p" else 1

    # Units run from the joining end, so the n rows are mirror images of the p rows. The
    # far end dummy, with the spare column of the high rows, is shorted to vdd on its own
    # topmetal1, which keeps its plate off the bank node.
    columns = list(range(1, 9)) if side == "p" else list(range(8, 0, -1))
    far = 9 if side == "p" else 0
    sizes = sizes or {}
    size_of = {column: sizes.get(track, UNIT) for column, (track, shorted) in zip(columns, units)}
    for column, x in enumerate(centres):
        d.mim(x, centre_y, size_of.get(column, UNIT))
    real = [columns[index] for index, (track, shorted) in enumerate(units) if track is not None]
    last_column = max(real) if side == "p" else min(real)
    last = centres[last_column]
    edge = size_of[last_column] / 2 + 0.055
    d.box("topmetal1", outer * (INNER + 0.8), centre_y - 0.82, last - outer * edge, centre_y + 0.82)
    d.box("topmetal1", last - outer * max(2.42, edge + 1.64), centre_y - 0.82, -outer * 16.8, centre_y + 0.82)
    for end in (-1, 1):
        tab = end * (centres[-1] + UNIT / 2 + RIM)
        d.box("metal5", tab, centre_y - 0.31, tab + end * 1.0, centre_y + 0.31)
        d.top_via(end * (centres[-1] + 1.755), centre_y)
    x = centres[far]
    d.via(x, y + 4.7, 2, 5)
    d.wire("metal2", x, y + 4.7, x, y + 3.65, 0.29)
    d.via(x, y + 3.65, 1, 2, pad=0.29)

    # units
    drains = []
    for column, (track, shorted) in zip(columns, units):
        x = centres[column]
        if track is None:
            reach = size_of[column] / 2 + RIM - 0.01
            d.box("metal5", x - outer * reach, centre_y - 0.5, x - outer * (PITCH_X - reach), centre_y + 0.5)
            drains.append(None)
            continue
        drain = unit_device(d, x, y, track, track if shorted else 4, tracks)
        if shorted:
            d.box("metal1", drain - 0.08, y + 3.1, drain + 0.08, y + 3.6)
        drains.append(drain)

    # bars joining the units of one bit
    groups = {}
    for column, (track, shorted) in enumerate(units):
        if track is not None and not shorted:
            groups.setdefault(track, []).append(drains[column])
    for members in groups.values():
        if len(members) > 1:
            d.wire("metal4", min(members), y + 4.7, max(members), y + 4.7, 0.39)

    # rail, well, tracks out to the spines
    d.box("metal1", -17.15, y + 3.5, 17.15, y + 3.8)
    d.box("nwell", -16.4, y + 2.2, 16.4, y + 3.7)
    for end in (-1, 1):
        d.tap("ntap1", end * 15.55, y + 3.3)
        d.via(end * 17.0, y + 3.65, 1, 3)
    for index, name in enumerate(names):
        d.wire("metal2", outer * 17.6, tracks[index], -outer * 12.2, tracks[index], 0.2)
        if name == "vdd":
            d.via(outer * 17.0, tracks[index], 2, 3)
        else:
            d.label(name, "metal2", outer * 17.5, tracks[index])
    d.wire("metal2", -16.4, tracks[4], 16.4, tracks[4], 0.2)
    for end in (-1, 1):
        d.via(end * 16.4, tracks[4], 2, 3)

    # bank reset in the outer end column, source on the drain node
    device = d.device("pmos", 0.4, 0.13, outer * 14.0, y + 2.9)
    source, drain = (0, 1) if side == "p" else (1, 0)
    pad = d.gate_contact(device, 0, y + 2.57)
    d.wire("metal1", pad, y + 2.57, pad, tracks[4])
    d.via(pad, tracks[4], 1, 2, pad=0.29)
    d.via(device.strip(drain), y + 3.1, 1, 2, pad=0.29)
    d.wire("metal2", device.strip(drain), y + 3.1, device.strip(drain), y + 4.7, 0.29)
    d.via(device.strip(drain), y + 4.7, 2, 5)
    d.via(device.strip(source), y + 3.1, 1, 2, pad=0.29)
    d.wire("metal2", device.strip(source), y + 3.1, outer * 14.8, y + 3.1, 0.29)
    d.via(outer * 14.8, y + 3.1, 2, 4)
    return y + 3.1


def array(d):
    high = [(0, False)] * 4 + [(1, False)] * 2 + [(2, False), (None, False)]
    low_p = [(0, False)] * 4 + [(1, False)] * 2 + [(2, False), (3, False)]
    low_n = [(0, False)] * 4 + [(1, False)] * 2 + [(2, False), (3, True)]

    # p and n rows in the order p n n p, so both banks share one centroid
    rows = ((1, "p", high, ["trimb5", "trimb4", "trimb3"]), (2, "n", high, ["trim5", "trim4", "trim3"]),
            (3, "n", low_n, ["trim2", "trim1", "trim0", "vdd"]),
            (4, "p", low_p, ["trimb2", "trimb1", "trimb0", "cal"]))
    feeds = {}
    for row, side, units, names in rows:
        sizes = {0: UNIT_BIT5, 2: UNIT_BIT3} if units is high else {2: UNIT_BIT0}
        feeds[row] = bank_row(d, row, units, names, side, sizes)

    # drain node to each bank reset, from the nearest plate of the scaling capacitors
    d.path("metal4", [(-14.8, feeds[1]), (-(INNER + 0.5), feeds[1])], 0.3)
    d.path("metal4", [(14.8, feeds[2]), (INNER - 0.3, feeds[2])], 0.3)
    d.via(INNER - 0.3, feeds[2], 4, 5)
    d.path("metal4", [(14.8, feeds[3]), (INNER + 0.2, feeds[3])], 0.3)
    d.via(INNER + 0.2, feeds[3], 4, 5)
    d.path("metal4", [(-14.8, feeds[4]), (-(INNER - 0.3), feeds[4])], 0.3)
    d.via(-(INNER - 0.3), feeds[4], 4, 5)

    # supply spines outside, clock spines inside
    for end in (-1, 1):
        d.wire("metal3", end * 17.0, ARRAY_Y - 0.1, end * 17.0, ARRAY_Y + 3 * PITCH_Y + 3.8, 0.3)
        d.wire("metal3", end * 16.4, ARRAY_Y - 1.3, end * 16.4, ARRAY_Y + 3 * PITCH_Y + 2.5, 0.3)

    # Metal5 strips on the supply between facing rows of plates. Without them a bottom plate
    # couples to the plates of another bit in the next row, and each bit's weight then
    # depends on whether the other is open. Each strip stops short of its row's drain feed.
    for row, outer in ((2, 1), (3, 1), (4, -1)):
        y = ARRAY_Y + (row - 1) * PITCH_Y + 2.0
        d.box("metal5", -outer * 17.0, y - 0.3, outer * 14.2, y + 0.3)
        d.via(-outer * 17.0, y, 3, 5)


def side_capacitors(d, side):
    """Scaling capacitors and the fixed load beside the array, the n side mirrored."""
    s = -1 if side == "p" else 1
    high_y = ARRAY_Y + 5.675 + PITCH_Y / 2
    low_y = ARRAY_Y + 5.675 + 2.5 * PITCH_Y

    # high bank: scaling capacitor, its plate on the drain node
    d.mim(s * (INNER + HIGH / 2), high_y, HIGH)
    row_y = ARRAY_Y + 5.675 + (0 if side == "p" else PITCH_Y)
    d.box("topmetal1", s * (INNER + 2.4), row_y - 0.82 * s * -1, s * (INNER + 0.3), high_y)

    # Low bank: scaling capacitor and fixed load. Topmetal1 stays inside the capacitors
    # except for the joins, because over the bottom-plate rings it adds to both.
    scale_x = s * (INNER + LOW / 2)
    fixed_x = s * (INNER + LOW + 1.62 + FIXED / 2)
    d.mim(scale_x, low_y, LOW)
    d.mim(fixed_x, low_y, FIXED)
    d.box("topmetal1", scale_x, low_y - 0.82, fixed_x, low_y + 0.82)
    row_y = ARRAY_Y + 5.675 + (3 if side == "p" else 2) * PITCH_Y
    # The join is drawn flush with the capacitor's own topmetal1, whose inset the kit sets by
    # the capacitor's size. A step of a few tens of nanometres there is a TM1.b notch.
    d.box("topmetal1", s * (INNER + 2.4), low_y, s * (INNER + d.plate_inset(LOW)), row_y + 0.82 * s * -1)

    # drain node: plates joined, fed from the core below
    d.box("metal5", s * (INNER - 0.3), high_y + HIGH / 2 + 0.3, s * (INNER + 0.7), low_y - LOW / 2 - 0.3)
    x = s * (INNER + 0.5)
    d.path("metal4", [(s * 2.7, 16.5), (x, 16.5), (x, high_y - HIGH / 2 - 0.1)], 0.2)
    d.via(x, high_y - HIGH / 2 - 0.1, 4, 5)

    # fixed load to the substrate rail, kept away from the drain node
    x = s * (INNER + LOW + 1.62 + FIXED + 0.3)
    route = s * (INNER + max(HIGH, LOW + 1.62 + FIXED) + RIM + 0.6)
    d.via(s * 5.6, 6.0, 3, 4)
    d.path("metal4", [(s * 5.6, 6.0), (route, 6.0), (route, low_y), (x, low_y)], 0.3)
    d.via(x, low_y, 4, 5)


def main():
    d = Drawing()
    core(d)
    array(d)
    side_capacitors(d, "p")
    side_capacitors(d, "n")

    # clock and supply from the core to the array spines
    for side in (-1, 1):
        d.via(6.4 * side, 20.7, 3, 4)
        d.wire("metal4", 6.4 * side, 20.7, 16.4 * side, 20.7, 0.3)
        d.via(16.4 * side, 20.7, 3, 4)
    d.via(7.0, 21.9, 3, 4)
    d.wire("metal4", -17.0, 21.9, 17.0, 21.9, 0.3)
    for end in (-1, 1):
        d.via(end * 17.0, 21.9, 3, 4)

    d.write_labels()
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cmp.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    d.layout.write(target)


if __name__ == "__main__":
    main()
