"""Writes the analog core cells as GDS, and with --png DOC their pictures as DOC/layout_CELL.png."""

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met2_pin": (69, 16), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

# Device kinds: implant and threshold marker. Magic reads lvtn as the low-Vt device and hvtp as
# the high-Vt one, so a plain pfet_01v8 carries neither.
KINDS = {
    "nfet_01v8": ("nsdm", None),
    "nfet_01v8_lvt": ("nsdm", "lvtn"),
    "pfet_01v8": ("psdm", None),
    "pfet_01v8_lvt": ("psdm", "lvtn"),
}

# Unit device and wiring, um
SD = 0.36         # source/drain length, one licon column
DEVICE_GAP = 1.0  # diffusion to diffusion
BUS = 0.5         # met2 bus width
PITCH = 0.9       # bus and strap pitch
TAP = 0.41        # tie ring width
RING_GAP = 1.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def cuts(start, end, size, space):
    """Centres of as many cuts as fit between start and end, as one centred row."""
    count = max(1, int((end - start + space) // (size + space)))
    first = (start + end) / 2 - (count - 1) * (size + space) / 2
    return [first + k * (size + space) for k in range(count)]


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, name):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(name, snap(x), snap(y)))


def mosfet(c, x, y, kind, w, l, drain, gate, source, flip=False):
    """One gate with a contact column on each side and a poly contact below.

    Returns the terminals as (net, x, y, width), met1 ends to be carried to the buses."""
    implant, marker = KINDS[kind]
    right = x + 2 * SD + l
    c.box("diff", x, y, right, y + w)
    c.box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if marker:
        c.box(marker, x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)

    # source and drain columns
    terminals = []
    for column, net in ((x + 0.18, source if not flip else drain), (right - 0.18, drain if not flip else source)):
        for cy in cuts(y + 0.09, y + w - 0.09, 0.17, 0.17):
            c.square("licon", column, cy, 0.17)
        for cy in cuts(y + 0.06, y + w - 0.06, 0.17, 0.19):
            c.square("mcon", column, cy, 0.17)
        c.box("li1", column - 0.12, y, column + 0.12, y + w)
        c.box("met1", column - 0.13, y, column + 0.13, y + w)
        terminals.append((net, column, y + w, 0.26))

    # gate with its contact row below the diffusion
    gx = x + SD
    c.box("poly", gx, y - 0.75, gx + l, y + w + 0.13)
    c.box("npc", gx, y - 0.70, gx + l, y - 0.33)
    for cx in cuts(gx + 0.1, gx + l - 0.1, 0.17, 0.17):
        c.square("licon", cx, y - 0.515, 0.17)
    for cx in cuts(gx + 0.1, gx + l - 0.1, 0.17, 0.19):
        c.square("mcon", cx, y - 0.515, 0.17)
    c.box("li1", gx + 0.02, y - 0.68, gx + l - 0.02, y - 0.35)
    c.box("met1", gx + 0.04, y - 0.66, gx + l - 0.04, y - 0.37)
    terminals.append((gate, gx + l / 2, y - 0.66, min(0.5, l - 0.08)))
    return terminals, right


def unique(items):
    return list(dict.fromkeys(items))


def via(c, x, y):
    c.square("via", x, y, 0.15)


def ring(c, x1, y1, x2, y2, implant):
    """Tie ring of tap, licons and li1 around the inner box."""
    sides = [(x1 - TAP, y1 - TAP, x2 + TAP, y1), (x1 - TAP, y2, x2 + TAP, y2 + TAP),
             (x1 - TAP, y1, x1, y2), (x2, y1, x2 + TAP, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        c.box("tap", sx1, sy1, sx2, sy2)
        c.box("li1", sx1, sy1, sx2, sy2)
        c.box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    for cx in cuts(x1 - TAP + 0.2, x2 + TAP - 0.2, 0.17, 0.33):
        c.square("licon", cx, y1 - TAP / 2, 0.17)
        c.square("licon", cx, y2 + TAP / 2, 0.17)
    for cy in cuts(y1 + 0.2, y2 - 0.2, 0.17, 0.33):
        c.square("licon", x1 - TAP / 2, cy, 0.17)
        c.square("licon", x2 + TAP / 2, cy, 0.17)


def group(c, y, rows, rings, well):
    """Rows of devices with their bus channels, inside tie rings.

    Each row has a gate channel below and a source/drain channel above; each net of a channel
    gets one met2 bus there. rings lists the ring nets from the inside out. Returns the buses
    as (net, y), the ring sides as (net, x), and the right and top edges of the group."""
    buses = []
    cursor = y + RING_GAP * len(rings) + TAP * len(rings) + 0.6
    bottom = cursor
    width = 0
    for index, row in enumerate(rows):
        gate_nets = unique(device[5] for device in row)
        side_nets = unique(net for device in row for net in (device[6], device[4]))
        if index == len(rows) - 1:
            side_nets += [net for net in rings if net not in {n for n, _ in buses} | set(side_nets) | set(gate_nets)]
        row_y = cursor + 0.25 + PITCH * (len(gate_nets) - 1) + 1.3
        w = max(device[1] for device in row)
        gate_bus = {net: row_y - 1.3 - PITCH * k for k, net in enumerate(gate_nets)}
        side_bus = {net: row_y + w + 0.7 + PITCH * k for k, net in enumerate(side_nets)}
        buses += list(gate_bus.items()) + list(side_bus.items())

        x = 0
        for number, (kind, dw, dl, name, drain, gate, source) in enumerate(row):
            terminals, x_end = mosfet(c, x, row_y, kind, dw, dl, drain, gate, source, flip=number % 2 == 1)
            for net, tx, ty, tw in terminals[:2]:
                c.box("met1", tx - tw / 2, ty, tx + tw / 2, side_bus[net] + 0.16)
                via(c, tx, side_bus[net])
            net, tx, ty, tw = terminals[2]
            c.box("met1", tx - tw / 2, ty, tx + tw / 2, gate_bus[net] - 0.16)
            via(c, tx, gate_bus[net])
            x = x_end + DEVICE_GAP
        width = max(width, x - DEVICE_GAP)
        cursor = max(side_bus.values()) + 0.25 + 0.6

    # tie rings, inside out
    box = [-RING_GAP, bottom - 0.6, width + RING_GAP, cursor]
    sides = []
    for net in rings:
        implant = "nsdm" if net == well else "psdm"
        ring(c, *box, implant)
        sides.append((net, box[0] - TAP / 2))
        if net == well:
            c.box("nwell", box[0] - TAP - 0.18, box[1] - TAP - 0.18, box[2] + TAP + 0.18, box[3] + TAP + 0.18)
        box = [box[0] - TAP - RING_GAP, box[1] - TAP - RING_GAP, box[2] + TAP + RING_GAP, box[3] + TAP + RING_GAP]
    return buses, sides, box[2], box[3]


def draw(layout, name, groups, ports):
    """Groups stacked from the bottom, buses joined by met1 straps on the right, ports labelled."""
    c = Cell(layout, name)
    y = 0
    buses, sides, right = [], [], 0
    for rows, rings, well in groups:
        group_buses, group_sides, group_right, y = group(c, y, rows, rings, well)
        buses += group_buses
        sides += [(net, x, group_buses) for net, x in group_sides]
        right = max(right, group_right)
        y += 0.5

    left = min(x for _, x, _ in sides) - RING_GAP
    shared = [net for net in unique(net for net, _ in buses) if sum(1 for n, _ in buses if n == net) > 1]
    strap_x = {net: right + 0.25 + PITCH * k for k, net in enumerate(shared)}
    end = right + PITCH * len(shared) + 0.3

    # buses
    for net, by in buses:
        c.box("met2", left, by - BUS / 2, end, by + BUS / 2)

    # ring ties where a bus of the ring's own net crosses its left side
    for net, x, group_buses in sides:
        for bus_net, by in group_buses:
            if bus_net == net:
                c.square("mcon", x, by, 0.17)
                c.box("met1", x - 0.205, by - 0.25, x + 0.205, by + 0.25)
                via(c, x, by)

    # straps
    for net, sx in strap_x.items():
        levels = [by for n, by in buses if n == net]
        c.box("met1", sx - 0.25, min(levels) - 0.25, sx + 0.25, max(levels) + 0.25)
        for by in levels:
            via(c, sx, by)

    # port labels on the first bus of each port
    for net in ports:
        by = next(by for n, by in buses if n == net)
        c.box("met2_pin", left, by - BUS / 2, left + 1.0, by + BUS / 2)
        c.text("met2_pin", left + 0.5, by, net)
    return c.cell


def dummy(kind, w, l, rail=None):
    rail = rail or ("vdd" if kind.startswith("p") else "vss")
    return (kind, w, l, "dummy", rail, rail, rail)


def cmp_pair(layout):
    kind, w, l = "pfet_01v8_lvt", 20, 5
    a = (kind, w, l, "xmp", "outp", "inp", "tail")
    b = (kind, w, l, "xmn", "outn", "inn", "tail")
    end = dummy(kind, w, l, "nwell_cmp")
    return draw(layout, "cmp_pair", [([[end, a, b, b, a, a, b, b, a, end]], ["nwell_cmp", "vss"], "nwell_cmp")],
                ["nwell_cmp", "vss", "tail", "inp", "inn", "outp", "outn"])


def ref_core(layout):
    # mirror legs, two ABBA rows in common centroid, dummies at the ends
    kind, w, l = "pfet_01v8", 5, 20
    top = (kind, w, l, "xptop", "gate", "pbias", "vdd")
    out = (kind, w, l, "xpx", "vref", "pbias", "vdd")
    edge = dummy(kind, w, l)
    mirror = [[edge, top, out, out, top, edge], [edge, out, top, top, out, edge]]

    # M1 halves outside, M2 halves inside, one centroid
    m1a = ("nfet_01v8", 15, 16, "xm1a", "vref", "gate", "m1_mid")
    m1b = ("nfet_01v8", 15, 16, "xm1b", "m1_mid", "gate", "vss")
    m2a = ("nfet_01v8_lvt", 19.2, 16, "xm2a", "gate", "gate", "m2_mid")
    m2b = ("nfet_01v8_lvt", 19.2, 16, "xm2b", "m2_mid", "gate", "vref")
    pair = [dummy("nfet_01v8", 15, 16), m1a, m2a, m2b, m1b, dummy("nfet_01v8", 15, 16)]
    return draw(layout, "ref_core", [([pair], ["vss"], None), (mirror, ["vdd"], "vdd")],
                ["vdd", "vss", "pbias", "vref"])


def ptat_core(layout):
    kind = "pfet_01v8"
    mirror = [dummy(kind, 2, 8), (kind, 2, 8, "xpa", "nstart", "pbias", "vdd"),
              (kind, 2, 8, "xpb", "pbias", "pbias", "vdd"), (kind, 2, 8, "xpc", "gate_scm", "pbias", "vdd"),
              dummy(kind, 2, 8)]

    # weak pair, M3 in the middle of the eight M4 units
    m4 = ("nfet_01v8", 4, 4, "xm4", "pbias", "nstart", "x")
    m3 = ("nfet_01v8", 4, 4, "xm3", "nstart", "nstart", "vss")
    edge = dummy("nfet_01v8", 4, 4)
    weak = [[edge, m4, m4, m4, edge], [edge, m4, m3, m4, edge], [edge, m4, m4, m4, edge]]

    # self-cascode as a cross-coupled quad, one centroid for M1 and M2
    w, l = 0.535, 20
    edge = dummy("nfet_01v8", w, l)
    cascode = [[edge, ("nfet_01v8", w, l, "xm1a", "x", "gate_scm", "m1_mid"),
                ("nfet_01v8", w, l, "xm2a", "gate_scm", "gate_scm", "m2_mid"), edge],
               [edge, ("nfet_01v8", w, l, "xm2b", "m2_mid", "gate_scm", "x"),
                ("nfet_01v8", w, l, "xm1b", "m1_mid", "gate_scm", "vss"), edge]]
    # The weak pair has its own ring, so that no n+ diffusion lies 15 um or more from a substrate tap (LU.2).
    return draw(layout, "ptat_core", [(cascode, ["vss"], None), (weak, ["vss"], None), ([mirror], ["vdd"], "vdd")],
                ["vdd", "vss", "pbias", "nstart"])


CELLS = [cmp_pair, ref_core, ptat_core]


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


def main(argv):
    folder = argv[0]
    pictures = argv[argv.index("--png") + 1] if "--png" in argv else None
    os.makedirs(folder, exist_ok=True)
    for function in CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = function(layout)
        path = os.path.join(folder, cell.name + ".gds")
        layout.write(path)
        if pictures:
            picture(path, os.path.join(pictures, "layout_" + cell.name + ".png"))


if __name__ == "__main__":
    main(sys.argv[1:])
