"""Layout of weat_bias, drawn for this block alone.

Devices sit in rows with a routing channel of met2 tracks above each band, and for rows of short
gates one below it as well. Resistors lie at the bottom, the dac reference rows above them, and met3
columns at the right join the bands and carry the port labels.
"""

import argparse
import os
from pathlib import Path

import gdstk

from kit import Drawing, Row, guard_ring, ring_tie, resistor_implants, resistor_strip, write

PORTS = ["VDDA", "VSS", "EN", "PBIAS", "NBIAS", "NDAC", "VCAS"]
NETS = PORTS + ["ENB", "NR", "S", "SU1", "SU2", "G", "DREF", "ET", "EM"]

TRACK_PITCH = 0.56
COLUMN_PITCH = 0.8
SHORT_GATE = 0.6
CELLS_GDS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# dac reference, the dac's own unit finger at the dac's pitch
REFERENCE_ROWS = 20
UNIT_PITCH = 11.0


class Devices:
    """A kit row in a band. Gates shorter than SHORT_GATE leave no room for a riser beside the gate
    contact, so such a row takes its sources, drains and tap down to the channel below.
    """

    def __init__(self, row):
        self.row = row
        self.width = row.width
        self.short = row.l < SHORT_GATE
        self.below = set()
        if self.short:
            self.below = {row.tap_net} | {net for drain, _, source in row.units for net in (drain, source)}

    def draw(self, drawing, x0, y0):
        found, top = self.row.draw(drawing, x0, y0)
        gates = 3 * len(self.row.units)
        return [(net, x, y, not self.short or (index < gates and index % 3 == 1))
                for index, (net, x, y) in enumerate(found)], top


class Inverter:
    """The kit's inv_1 beside its tap cell, referenced from the kit's GDS.

    A and Y leave the cell on met2 over the VPWR rail, then rise on met1.
    """

    MARGIN = 1.2
    below = {"VSS"}

    def __init__(self, cells):
        self.tap, self.inv = cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], cells["sky130_fd_sc_hd__inv_1"]
        self.width = 0.46 + 1.38 + 2 * self.MARGIN

    def draw(self, drawing, x0, y0):
        x, y = x0 + self.MARGIN, y0 + 0.5
        drawing.cell.add(gdstk.Reference(self.tap, (x, y)), gdstk.Reference(self.inv, (x + 0.46, y)))
        bridge = y + 3.4
        terminals = [("VDDA", x + 0.23, y + 2.72, True), ("VSS", x + 0.23, y, False)]
        for net, px, py in (("EN", x + 0.46 + 0.445, y + 1.195), ("ENB", x + 0.46 + 0.905, y + 1.9)):
            drawing.square("mcon", px, py, 0.17)
            drawing.via1(px, py)
            drawing.rect("met2", px - 0.13, py, px + 0.13, bridge)
            drawing.via1(px, bridge)
            terminals.append((net, px, bridge, True))
        return terminals, y + 3.56


class Band:
    """Rows side by side, a channel of met2 tracks above them and, where needed, one below."""

    def __init__(self, items, gap):
        self.items, self.gap = items, gap

    def draw(self, drawing, x0, y0):
        below = [net for net in NETS if any(net in item.below for item in self.items)]
        low_y = {net: y0 + 0.3 + index * TRACK_PITCH for index, net in enumerate(below)}
        y_rows = y0 + 0.3 + len(below) * TRACK_PITCH + 0.4 if below else y0

        x = x0
        terminals, top = [], y_rows
        for item in self.items:
            found, item_top = item.draw(drawing, x, y_rows)
            terminals += found
            top = max(top, item_top)
            x += item.width + self.gap

        above = [net for net in NETS if any(term[0] == net and term[3] for term in terminals)]
        base = top + 0.5
        high_y = {net: base + index * TRACK_PITCH for index, net in enumerate(above)}
        for net, x_term, y_term, up in terminals:
            if up:
                drawing.riser(x_term, y_term, high_y[net] + 0.16)
                drawing.via1(x_term, high_y[net])
            else:
                drawing.riser(x_term, low_y[net] - 0.16, y_term)
                drawing.via1(x_term, low_y[net])
        for channel, up in ((low_y, False), (high_y, True)):
            for net, y in channel.items():
                xs = [term[1] for term in terminals if term[0] == net and term[3] == up]
                drawing.tracks.append((net, y, min(xs), max(xs)))
        return base + len(above) * TRACK_PITCH, x - self.gap


def draw_resistor(drawing, x0, y0, chain, length, width, pitch):
    """Series strips between two nets, a dummy strip at each side, joints alternating ends.

    chain names the nets at the strip ends, first to last; the chain's ends leave at the right.
    """
    active = len(chain) - 1
    assert active % 2 == 0, "both ends of the chain leave at the right"
    head = 2.08
    left, right = x0 + head, x0 + head + length
    centers = [y0 + pitch / 2 + index * pitch for index in range(active + 2)]
    for yc in centers:
        resistor_strip(drawing, left, right, yc, head, width)
    resistor_implants(drawing, left, right, centers[0], centers[-1], width)

    strips = centers[1:-1]
    for index in range(active - 1):
        end_x = left - 2.05 if index % 2 == 0 else right + 1.75
        drawing.rect("met1", end_x, strips[index] - 0.125, end_x + 0.3, strips[index + 1] + 0.125)

    # dummies: both heads on VSS through a bar over the strip
    ends = [(chain[0], right + 1.0, strips[0]), (chain[-1], right + 1.0, strips[-1])]
    for yc in (centers[0], centers[-1]):
        drawing.rect("met1", left - 0.5, yc - 0.125, right + 0.5, yc + 0.125)
        ends.append(("VSS", right + 1.0, yc))
    for net, x, y in ends:
        drawing.via1(x, y)
        drawing.stacks.append((net, x, y))
    return centers[-1] + pitch / 2, right + head


def units(pattern, table):
    return [table[letter] for letter in pattern]


def floorplan(cells):
    """Bands from the bottom up, each with the clearance below it."""
    pair = {"A": ("NBIAS", "NBIAS", "VSS"), "B": ("PBIAS", "NBIAS", "NR"), "D": ("VSS", "VSS", "VSS")}
    mirror = {"A": ("EM", "EM", "VSS"), "B": ("NDAC", "EM", "VSS"), "D": ("VSS", "VSS", "VSS")}
    reference = {"U": ("DREF", "NDAC", "VSS"), "D": ("VSS", "VSS", "VSS")}
    pmos = {"A": ("NBIAS", "PBIAS", "VDDA"), "B": ("PBIAS", "PBIAS", "VDDA"), "C": ("DREF", "PBIAS", "VDDA"),
            "E": ("ET", "PBIAS", "VDDA"), "V": ("VCAS", "PBIAS", "VDDA"), "D": ("VDDA", "VDDA", "VDDA")}
    amplifier = {"A": ("EM", "DREF", "ET"), "B": ("NDAC", "NDAC", "ET"), "D": ("VDDA", "VDDA", "VDDA")}

    # the reference rows first, end dummies on each, so every unit sees a unit on either side
    bands = [(1.2, Band([Devices(Row(units("D" + "U" * 10 + "D", reference), 2, 10, "n", UNIT_PITCH, "VSS"))],
                        1.0)) for _ in range(REFERENCE_ROWS)]

    # the 1:4 pair in common centroid, the error amplifier's mirror ABBA, and the fast charge
    bands.append((1.0, Band([
        Devices(Row(units("DBBABBD", pair), 1, 2, "n", 3.2, "VSS")),
        Devices(Row(units("DABBAABBAD", mirror), 5, 2, "n", 3.2, "VSS")),
        Devices(Row([("G", "NDAC", "VSS")] * 8, 4, 2, "n", 3.2, "VSS")),
        Devices(Row([("VDDA", "G", "NDAC")], 1, 1, "n", 2.2, "VSS"))], 1.0)))

    # start-up, power-down and clear switches, and the enable inverter
    bands.append((1.0, Band([
        Devices(Row([("S", "NBIAS", "VSS")], 2, 0.5, "n", 1.7, "VSS")),
        Devices(Row([("PBIAS", "S", "VSS")], 0.42, 0.5, "n", 1.7, "VSS")),
        Devices(Row([("S", "ENB", "VSS"), ("G", "ENB", "VSS")], 0.42, 0.15, "n", 1.35, "VSS")),
        Devices(Row([("NBIAS", "ENB", "VSS"), ("NDAC", "ENB", "VSS"), ("VCAS", "ENB", "VSS")], 1, 0.5, "n", 1.7,
                    "VSS")),
        Devices(Row([("VCAS", "VCAS", "VSS")], 0.42, 4, "n", 5.2, "VSS")),
        Inverter(cells)], 1.0)))

    # pmos mirror with the diode pair at its middle and the cascode copy at its end, start-up chain, and
    # the amplifier's pair ABBA
    bands.append((1.0, Band([
        Devices(Row(units("DVECABCD", pmos), 2, 2, "p", 3.2, "VDDA")),
        Devices(Row([("G", "PBIAS", "VDDA")], 0.42, 5, "p", 6.2, "VDDA")),
        Devices(Row([("SU1", "ENB", "VDDA")], 0.42, 1, "p", 2.2, "VDDA")),
        Devices(Row([("SU2", "NBIAS", "SU1"), ("S", "NBIAS", "SU2")], 0.42, 4, "p", 5.2, "VDDA")),
        Devices(Row([("PBIAS", "EN", "VDDA")], 1, 0.5, "p", 1.7, "VDDA")),
        Devices(Row(units("DABBAD", amplifier), 2, 2, "p", 3.2, "VDDA", lvt=True))], 2.0)))
    return bands


def build(name="weat_bias"):
    library = gdstk.read_gds(str(CELLS_GDS))
    cells = {cell.name: cell for cell in library.cells}
    drawing = Drawing(name)

    # beta multiplier's resistor, then the error amplifier's
    x0, y = 2.0, 2.0
    y, right_edge = draw_resistor(drawing, x0, y, ["NR", "R1", "R2", "R3", "VSS"], 35.5, 0.69, 1.17)
    y, right = draw_resistor(drawing, x0, y + 1.5, ["DREF", "RS1", "NDAC"], 50, 0.35, 0.83)
    right_edge = max(right_edge, right)

    for space, band in floorplan(cells):
        y += space
        y, band_right = band.draw(drawing, x0, y)
        right_edge = max(right_edge, band_right)

    # met3 columns at the right for every net that leaves its own channel
    uses = {}
    for net, *_ in drawing.tracks + drawing.stacks:
        uses[net] = uses.get(net, 0) + 1
    joined = [net for net in NETS if uses.get(net, 0) > 1 or net in PORTS]
    column_x = {net: right_edge + 1.5 + index * COLUMN_PITCH for index, net in enumerate(joined)}
    spans = {}
    for net, track_y, left, right in drawing.tracks:
        if net not in column_x:
            drawing.rect("met2", left - 0.13, track_y - 0.16, right + 0.13, track_y + 0.16)
            continue
        drawing.rect("met2", left - 0.13, track_y - 0.16, column_x[net] + 0.185, track_y + 0.16)
        drawing.stacks.append((net, column_x[net], track_y))
    for net, x, y_stack in drawing.stacks:
        if x != column_x[net]:
            drawing.rect("met2", x - 0.13, y_stack - 0.16, column_x[net] + 0.185, y_stack + 0.16)
            x = column_x[net]
        drawing.square("via2", x, y_stack, 0.2)
        drawing.rect("met2", x - 0.185, y_stack - 0.16, x + 0.185, y_stack + 0.16)
        low, high = spans.get(net, (y_stack, y_stack))
        spans[net] = (min(low, y_stack), max(high, y_stack))

    # guard ring, tied to VSS at the foot of its column
    top = y + 1.0
    ring_right = column_x[joined[-1]] + 1.5
    guard_ring(drawing, 0.5, 0.5, ring_right, top + 0.41)
    x_vss = column_x["VSS"]
    ring_tie(drawing, x_vss, 0.5)
    spans["VSS"] = (1.2, spans["VSS"][1])

    # a column at least 0.8 um long meets met3's minimum area
    for net, (low, high) in spans.items():
        x = column_x[net]
        middle = (low + high) / 2
        low, high = min(low - 0.2, middle - 0.4), max(high + 0.2, middle + 0.4)
        drawing.rect("met3", x - 0.2, low, x + 0.2, high)
        if net in PORTS:
            drawing.label("met3", net, x, middle)
    return [drawing.cell, cells["sky130_fd_sc_hd__tapvpwrvgnd_1"], cells["sky130_fd_sc_hd__inv_1"]]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    write(build(), args.output)


if __name__ == "__main__":
    main()
