"""Layout of weat_vtx_core, drawn for this core alone.

Devices sit in rows with a routing channel above each band: every terminal rises on met1 to its
net's met2 track, and met3 columns at the right join the bands and carry the port labels.
"""

import argparse
from pathlib import Path

from kit import Drawing, Row, guard_ring, ring_tie, isolated_well, resistor_implants, resistor_strip, write

PORTS = ["VDDA", "VSS", "VT", "H2", "FB", "X", "PG", "GON", "V2"]
NETS = PORTS + ["H1", "XD", "TAIL"]

TRACK_PITCH = 0.56
COLUMN_PITCH = 0.8
RES_STRIPS = 14
RES_LENGTH = 41.67
RES_PITCH = 0.83
COPIES = 4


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
        terminal, top = isolated_well(drawing, x0, y0, x0 + self.width, y0 + self.height)
        return terminals + [terminal], top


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
        resistor_strip(drawing, left, right, yc, head)
    resistor_implants(drawing, left, right, centers[0], centers[-1])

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
        + repeated(2.2, 1.0, lambda: Band([Row(units("DFMFD", pmos), 4, 8, "p", 9.5, "VDDA", lvt=True),
                                           Row(units("DABBAD", pmos), 1, 2, "p", 3.2, "VDDA", lvt=True)], 2.0))
        + repeated(1.0, 1.0, lambda: Band([Row(units("DFMFD", pmos), 4, 8, "p", 9.5, "VDDA", lvt=True)], 1.6))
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
    guard_ring(drawing, 0.5, 0.5, ring_right, top + 0.41)
    x_vss = column_x["VSS"]
    ring_tie(drawing, x_vss, 0.5)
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
    write([build()], args.output)

if __name__ == "__main__":
    main()
