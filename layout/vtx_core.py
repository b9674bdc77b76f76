"""Layout of weat_vtx_core, drawn for this core alone.

Devices sit in rows with a routing channel above each band: every terminal rises on met1 to its
net's met2 track, and met3 columns at the right join the bands and carry the port labels.
"""

import argparse
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

PORTS = ["VDDA", "VSS", "VT", "H2", "FB", "X", "PG", "GON", "V2"]
NETS = PORTS + ["H1", "XD", "TAIL"]

TRACK_PITCH = 0.56
COLUMN_PITCH = 0.8
RES_STRIPS = 14
RES_LENGTH = 41.67
RES_PITCH = 0.83
COPIES = 4


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []        # (net, y, x_left)
        self.stacks = []        # (net, x, y): a met2 pad that needs a via2 to its column

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def riser(self, x, y_bottom, y_top, width=0.23):
        self.rect("met1", x - width / 2, y_bottom, x + width / 2, y_top)

    def tap_strip(self, x0, x1, y, kind):
        """A tap 0.41 high along x with contacts to li, its implant around it."""
        self.rect("tap", x0, y, x1, y + 0.41)
        count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square("licon", start + index * 0.34, y + 0.205, 0.17)
        self.rect("li", x0 + 0.04, y + 0.12, x1 - 0.04, y + 0.29)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)

    def tap_contact(self, x, y):
        """mcon from a tap strip at height y to a met1 pad, for a riser at x."""
        self.square("mcon", x, y + 0.205, 0.17)
        self.rect("met1", x - 0.145, y + 0.09, x + 0.145, y + 0.32)


class Mos:
    """One finger: source contact at the left, drain at the right, gate contacted above the channel."""

    def __init__(self, drawing, cx, cy, w, l, kind, drain, gate, source):
        self.d, self.cx, self.cy, self.w, self.l, self.kind = drawing, cx, cy, w, l, kind
        self.nets = {"s": source, "g": gate, "d": drain}
        self.draw()

    @property
    def contact(self):
        """Height of the gate contacts above the diffusion; a pfet's clears its p implant."""
        return 0.19 if self.kind == "n" else 0.235

    def terminals(self):
        half = self.l / 2 + 0.145
        return [(self.nets["s"], self.cx - half, self.cy - self.w / 2),
                (self.nets["g"], self.cx, self.cy + self.w / 2 + self.contact - 0.03),
                (self.nets["d"], self.cx + half, self.cy - self.w / 2)]

    def draw(self):
        d, cx, cy, w, l = self.d, self.cx, self.cy, self.w, self.l
        top, bottom = cy + w / 2, cy - w / 2
        d.rect("diff", cx - l / 2 - 0.29, bottom, cx + l / 2 + 0.29, top)
        lift = self.contact
        d.rect("poly", cx - l / 2, bottom - 0.13, cx + l / 2, top + lift + 0.25)

        # gate contacts along the poly head
        count = int((l - 0.4 - 0.17) / 0.34) + 1
        start = cx - (count - 1) * 0.34 / 2
        for index in range(count):
            d.rect("licon", start + index * 0.34 - 0.085, top + lift, start + index * 0.34 + 0.085, top + lift + 0.17)
        reach = (count - 1) * 0.34 / 2 + 0.085
        d.rect("npc", cx - reach - 0.1, top + lift - 0.1, cx + reach + 0.1, top + lift + 0.27)
        d.rect("li", cx - l / 2, top + lift, cx + l / 2, top + lift + 0.17)
        d.square("mcon", cx, top + lift + 0.085, 0.17)
        d.rect("met1", cx - 0.145, top + lift - 0.03, cx + 0.145, top + lift + 0.2)

        # source and drain columns
        for side in (-1, 1):
            x = cx + side * (l / 2 + 0.145)
            rows = max(1, int((w - 0.12 - 0.17) / 0.34) + 1)
            first = cy - (rows - 1) * 0.34 / 2
            for index in range(rows):
                d.square("licon", x, first + index * 0.34, 0.17)
            d.rect("li", x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)
            cuts = max(1, int((w - 0.17 - 0.12) / 0.36) + 1)
            first = cy - (cuts - 1) * 0.36 / 2
            for index in range(cuts):
                d.square("mcon", x, first + index * 0.36, 0.17)
            d.rect("met1", x - 0.115, bottom, x + 0.115, top)



class Row:
    """Matched fingers at one pitch, a tap strip below them, its contact at the right end."""

    def __init__(self, units, w, l, kind, pitch, tap_net):
        self.units, self.w, self.l, self.kind, self.pitch, self.tap_net = units, w, l, kind, pitch, tap_net

    @property
    def width(self):
        return len(self.units) * self.pitch + 0.8

    @property
    def height(self):
        return self.w + 1.4

    def draw(self, drawing, x0, y0, tapped=True):
        """Lower left corner at the tap strip's bottom; returns the terminals to route.

        An untapped row leaves its tap strip to the body of the well without a contact of its own.
        """
        cy = y0 + 1.01 + self.w / 2
        terminals = []
        for index, (drain, gate, source) in enumerate(self.units):
            cx = x0 + (index + 0.5) * self.pitch
            mos = Mos(drawing, cx, cy, self.w, self.l, self.kind, drain, gate, source)
            terminals += mos.terminals()
        x_end = x0 + len(self.units) * self.pitch
        first, last = x0 + self.pitch / 2 - self.l / 2, x_end - self.pitch / 2 + self.l / 2
        bottom, top = cy - self.w / 2, cy + self.w / 2
        drawing.rect("nsdm" if self.kind == "n" else "psdm", first - 0.415, bottom - 0.125, last + 0.415, top + 0.125)
        if self.kind == "p":
            drawing.rect("lvtn", first - 0.18, bottom - 0.18, last + 0.18, top + 0.18)
        drawing.tap_strip(x0 + 0.3, x_end + 0.5, y0, "p" if self.kind == "n" else "n")
        if tapped:
            drawing.tap_contact(x_end + 0.3, y0)
            terminals.append((self.tap_net, x_end + 0.3, y0 + 0.09))
        if self.kind == "p":
            drawing.rect("nwell", x0 - 0.2, y0 - 0.5, x_end + 1.0, cy + self.w / 2 + 0.65)
        return terminals, cy + self.w / 2 + 0.45


class Well:
    """An isolated p-well in deep n-well around one row, or two, its ring tapped to VDDA."""

    MARGIN = 1.7
    ROW_GAP = 0.5

    def __init__(self, row, rows=1):
        assert rows in (1, 2)
        self.row, self.rows = row, rows

    @property
    def stagger(self):
        return self.row.pitch / 2 if self.rows == 2 else 0.0

    @property
    def width(self):
        return self.row.width + self.stagger + 2 * self.MARGIN

    @property
    def height(self):
        return self.rows * (self.row.height + self.ROW_GAP) - self.ROW_GAP + 2 * self.MARGIN

    def draw(self, drawing, x0, y0):
        # The upper row sits half a pitch to the right, so the lower row's risers pass between its
        # contacts. The lower row's tap is left to the body, because its riser would meet the upper row.
        terminals = []
        for index in range(self.rows):
            found, _ = self.row.draw(drawing, x0 + self.MARGIN + index * self.stagger,
                                     y0 + self.MARGIN + index * (self.row.height + self.ROW_GAP),
                                     tapped=index == self.rows - 1)
            terminals += found
        x1, y1 = x0 + self.width, y0 + self.height
        drawing.rect("dnwell", x0, y0, x1, y1)
        outer, inner = 0.4, 1.1
        drawing.rect("nwell", x0 - outer, y0 - outer, x1 + outer, y0 + inner)
        drawing.rect("nwell", x0 - outer, y1 - inner, x1 + outer, y1 + outer)
        drawing.rect("nwell", x0 - outer, y0 - outer, x0 + inner, y1 + outer)
        drawing.rect("nwell", x1 - inner, y0 - outer, x1 + outer, y1 + outer)
        tap_y = y1 - 0.35 - 0.205
        drawing.tap_strip(x0, x1, tap_y, "n")
        drawing.tap_contact(x1 - 0.35, tap_y)
        terminals.append(("VDDA", x1 - 0.35, tap_y + 0.09))
        return terminals, y1 + outer


class Band:
    """Rows and wells side by side, with one channel of met2 tracks above them."""

    def __init__(self, items, gap):
        self.items, self.gap = items, gap

    def draw(self, drawing, x0, y0):
        x = x0
        terminals, top = [], y0
        for item in self.items:
            found, item_top = item.draw(drawing, x, y0)
            terminals += found
            top = max(top, item_top)
            x += item.width + self.gap
        nets = [net for net in NETS if any(term[0] == net for term in terminals)]
        base = top + 0.5
        track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, x_term, y_term in terminals:
            y = track_y[net]
            drawing.riser(x_term, y_term, y + 0.16)
            drawing.via1(x_term, y)
        for net in nets:
            left = min(term[1] for term in terminals if term[0] == net)
            drawing.tracks.append((net, track_y[net], left))
        return base + len(nets) * TRACK_PITCH, x - self.gap


def draw_resistor(drawing, x0, y0):
    """Feedback resistor as two chains of seven horizontal strips from GON to VSS, a dummy strip at each end.

    Strips run along x; the heads of neighbours are joined by met1 bars, alternating ends. The chains
    mirror each other about the middle, where their VSS ends share one bar at the left.
    """
    strips = RES_STRIPS + 2
    head = 2.08
    left, right = x0 + head, x0 + head + RES_LENGTH
    centers = [y0 + 0.5 + index * RES_PITCH for index in range(strips)]
    for yc in centers:
        drawing.rect("polyres", left, yc - 0.175, right, yc + 0.175)
        drawing.rect("poly", left - head, yc - 0.175, right + head, yc + 0.175)
        drawing.rect("npc", left - 2.175, yc - 0.27, right + 2.175, yc + 0.27)
        for end, sign in ((right, 1), (left, -1)):
            drawing.rect("licon", end, yc - 0.095, end + sign * 2.0, yc + 0.095)
            drawing.rect("li", end - sign * 0.08, yc - 0.175, end + sign * head, yc + 0.175)
            for index in range(6):
                x = end + sign * (0.095 + index * 0.36)
                drawing.square("mcon", x, yc, 0.17)
            drawing.rect("met1", end - sign * 0.055, yc - 0.125, end + sign * 2.05, yc + 0.125)
    drawing.rect("rpm", left - 2.28, centers[0] - 0.635, right + 2.28, centers[-1] + 0.635)
    drawing.rect("psdm", left - 2.19, centers[0] - 0.285, right + 2.19, centers[-1] + 0.285)

    # series joints: strip pairs at the left end, then at the right end
    active = centers[1:-1]
    for index in range(0, RES_STRIPS - 1):
        end_x = left - 2.05 if index % 2 == 0 else right + 1.75
        drawing.rect("met1", end_x, active[index] - 0.125, end_x + 0.3, active[index + 1] + 0.125)

    # dummies: both heads on VSS through a bar over the strip
    ends = []
    for yc in (centers[0], centers[-1]):
        drawing.rect("met1", left - 0.5, yc - 0.125, right + 0.5, yc + 0.125)
        ends.append(("VSS", right + 1.0, yc))
    ends.append(("GON", right + 1.0, active[0]))
    ends.append(("GON", right + 1.0, active[-1]))
    middle = RES_STRIPS // 2
    ends.append(("VSS", left - 1.9, (active[middle - 1] + active[middle]) / 2))
    for net, x, y in ends:
        drawing.via1(x, y)
        drawing.stacks.append((net, x, y))
    return centers[-1] + 1.2, right + head


def units(pattern, table):
    return [table[letter] for letter in pattern]


def floorplan():
    """Bands from the bottom up, each with the clearance below it."""
    nmos = {"R": ("V2", "V2", "VSS"), "K": ("VT", "V2", "VSS"), "T": ("TAIL", "V2", "VSS"),
            "A": ("X", "H1", "TAIL"), "B": ("XD", "FB", "TAIL"), "D": ("VSS", "VSS", "VSS")}
    stack = {"S": ("H1", "H1", "V2"), "D": ("V2", "V2", "V2")}
    kdiode = {"K": ("H2", "H2", "VT"), "D": ("VT", "VT", "VT")}
    offset = {"O": ("PG", "H1", "GON"), "D": ("GON", "GON", "GON")}
    pmos = {"M": ("H1", "PG", "VDDA"), "F": ("PG", "PG", "VDDA"), "D": ("VDDA", "VDDA", "VDDA"),
            "A": ("XD", "XD", "VDDA"), "B": ("X", "XD", "VDDA")}

    # Each pattern is symmetric about its middle, so every matched group shares one centroid. The
    # pair and the loads are drawn as two fingers of half width each. Every band is repeated
    # COPIES times with the same pattern, so the groups keep that centroid across the copies.
    def repeated(first_space, space, make):
        return [(first_space if index == 0 else space, make()) for index in range(COPIES)]

    # clearances keep deep n-wells 6.3 um apart and 4.5 um from other n-wells
    return (
        # reference diodes, K sinks and tail, then the error amplifier's pair
        repeated(0.8, 1.0, lambda: Band([Row(units("DRKKRTTRKKRD", nmos), 0.5, 2, "n", 3.2, "VSS"),
                                         Row(units("DABBAD", nmos), 1, 2, "n", 3.2, "VSS")], 1.0))

        # stacked 4K diode and K diode, each in its own p-well
        + repeated(1.0, 3.5, lambda: Band([Well(Row(units("DSSSSD", stack), 0.5, 2, "n", 3.2, "V2")),
                                           Well(Row(units("DKD", kdiode), 0.5, 2, "n", 3.2, "VT"))], 7.2))

        # offset generator, two staggered rows of sixteen in each well
        + repeated(3.5, 3.5, lambda: Band([Well(Row(units("D" + "O" * 16 + "D", offset), 0.5, 2, "n", 3.2, "GON"),
                                                rows=2)], 7.2))

        # mirrors, in two sets of rows of the same pattern, the error amplifier's loads beside the first set
        + repeated(2.2, 1.0, lambda: Band([Row(units("DFMFD", pmos), 4, 8, "p", 9.5, "VDDA"),
                                           Row(units("DABBAD", pmos), 1, 2, "p", 3.2, "VDDA")], 2.0))
        + repeated(1.0, 1.0, lambda: Band([Row(units("DFMFD", pmos), 4, 8, "p", 9.5, "VDDA")], 1.6))
    )


def build(name="weat_vtx_core"):
    drawing = Drawing(name)
    x0, y = 2.0, 2.0
    y, right = draw_resistor(drawing, x0, y)
    right_edge = right
    for space, band in floorplan():
        y += space
        y, band_right = band.draw(drawing, x0, y)
        right_edge = max(right_edge, band_right)

    # met3 columns at the right, one a net
    column_x = {net: right_edge + 1.5 + index * COLUMN_PITCH for index, net in enumerate(NETS)}
    spans = {}
    for net, track_y, left in drawing.tracks:
        x = column_x[net]
        drawing.rect("met2", left - 0.13, track_y - 0.16, x + 0.185, track_y + 0.16)
        drawing.stacks.append((net, x, track_y))
    for net, x, y_stack in list(drawing.stacks):
        if x != column_x[net]:
            drawing.rect("met2", x - 0.13, y_stack - 0.16, column_x[net] + 0.185, y_stack + 0.16)
            x = column_x[net]
        drawing.square("via2", x, y_stack, 0.2)
        drawing.rect("met2", x - 0.185, y_stack - 0.16, x + 0.185, y_stack + 0.16)
        low, high = spans.get(net, (y_stack - 0.2, y_stack + 0.2))
        spans[net] = (min(low, y_stack), max(high, y_stack))

    # guard ring, tied to VSS at the foot of its column
    top = y + 1.0
    ring_right = column_x[NETS[-1]] + 1.5
    for x0r, y0r, x1r, y1r in ((0.5, 0.5, ring_right, 0.91), (0.5, top, ring_right, top + 0.41),
                               (0.5, 0.5, 0.91, top + 0.41), (ring_right - 0.41, 0.5, ring_right, top + 0.41)):
        drawing.rect("tap", x0r, y0r, x1r, y1r)
        drawing.rect("psdm", x0r - 0.125, y0r - 0.125, x1r + 0.125, y1r + 0.125)
    for y_side in (0.5, top):
        drawing.rect("li", 0.54, y_side + 0.12, ring_right - 0.04, y_side + 0.29)
        for index in range(int((ring_right - 0.9) / 0.34)):
            drawing.square("licon", 0.8 + index * 0.34, y_side + 0.205, 0.17)
    x_vss = column_x["VSS"]
    drawing.square("mcon", x_vss, 0.705, 0.17)
    drawing.rect("met1", x_vss - 0.145, 0.55, x_vss + 0.145, 0.86)
    drawing.rect("met1", x_vss - 0.13, 0.55, x_vss + 0.13, 1.2)
    drawing.via1(x_vss, 1.2)
    drawing.square("via2", x_vss, 1.2, 0.2)
    drawing.rect("met2", x_vss - 0.185, 1.04, x_vss + 0.185, 1.36)
    low, high = spans["VSS"]
    spans["VSS"] = (1.2, high)

    for net, (low, high) in spans.items():
        x = column_x[net]
        drawing.rect("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        if net in PORTS:
            drawing.label("met3", net, x, (low + high) / 2)
    return drawing.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    library = gdstk.Library("weat", unit=1e-6, precision=1e-9)
    library.add(build())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)


if __name__ == "__main__":
    main()
