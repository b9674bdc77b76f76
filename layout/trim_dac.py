"""Layout of weat_dac, drawn for this DAC alone.

The unit array with its ring of dummies is at the bottom, the steering switches above it and the kit
cells above them. The drains of a group's units rise on met3 columns over the array and meet on one
met2 join below the switches. Above the array the block is cut into slices of 13 sites, one for each
bit, segment and the rounding unit, and each slice holds its own cascode, switches, inverter and
decode cell.
"""

import argparse
import itertools
import os
import re
import sys
from pathlib import Path

import gdstk

from kit import Drawing, Row, write

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dac_netlist  # noqa: E402

KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
PREFIX = "sky130_fd_sc_hd__"
PORTS = dac_netlist.PORTS.split()

UNIT_W, UNIT_L, UNIT_PITCH = 2, 10, 11.0
SWITCH_W, SWITCH_L = 0.42, 0.15
CASCODE_W, CASCODE_L, CASCODE_PITCH = 1, 0.5, 2.0
COLUMNS, ROWS = 8, 16
SITE = 0.46
SLICE = 13 * SITE
TRACK_PITCH = 0.56
CHANNEL_PITCH = 0.7

# the two gates of a slice sit over its tap cells, clear of every cell pin's met2 drop
GATE_OFFSETS = (0.5 * SITE, 4.5 * SITE)

# the cascode sits right of both switch sources, so their risers pass it and meet its drain on one short
# met1 bar below it
CASCODE_OFFSET = 3.2
DRAIN_SPREAD = 9.0

# LA and LB are kept apart from each other and from VSS, because wiring on the load nodes delays the
# preamplifier's recovery after a full-scale code change
WIDE_PITCH = 1.2


def switch_side(drain):
    """The net between a group's cascode and its switches."""
    return "C" + drain[1:]


def slices():
    """(drain, switch units, inverter input and output, decode cell) of every slice, left to right."""
    found = []
    for bit in range(dac_netlist.BINARY_BITS):
        on, off, drain = f"T{bit}", f"TB{bit}", f"D{bit}"
        found.append((drain, [("LA", on, switch_side(drain)), ("LB", off, switch_side(drain))], (on, off), None))
    found.append(("DR", [("LB", "CAL", "CR")], None, None))
    top_bit = f"T{dac_netlist.BINARY_BITS + dac_netlist.SEGMENT_BITS - 1}"
    for segment in range(1, dac_netlist.SEGMENTS + 1):
        on = f"S{segment}" if segment in dac_netlist.DECODE else top_bit
        off, drain = f"SB{segment}", f"DS{segment}"
        decode = None
        if segment in dac_netlist.DECODE:
            kind, inputs = dac_netlist.DECODE[segment]
            decode = (kind, inputs.split() + [on])
        found.append((drain, [("LA", on, switch_side(drain)), ("LB", off, switch_side(drain))], (on, off), decode))
    return found


def unit_grid():
    """Drain net of every unit, by (row, column); the binary units in the middle, the segments spread.

    Each segment holds four units spread down one column and their mirror images through the centre
    in the mirrored column, so each segment and the bits of 2 and 4 units share the array's centroid,
    and each column of a segment's units needs only one met3 column of drain wire. The single units of
    bit 0 and the rounding unit sit side by side at the centre.
    """
    middle = ROWS // 2
    grid = {(middle - 2, 3): "D2", (middle - 1, 3): "D1", (middle, 3): "D0", (middle + 1, 3): "D2",
            (middle - 2, 4): "D2", (middle - 1, 4): "DR", (middle, 4): "D1", (middle + 1, 4): "D2"}
    segment = 1
    for column in range(COLUMNS // 2):
        rows = [row for row in range(ROWS) if (row, column) not in grid]
        count = len(rows) // 4
        for index in range(count):
            for row in rows[index::count]:
                grid[(row, column)] = grid[(ROWS - 1 - row, COLUMNS - 1 - column)] = f"DS{segment}"
            segment += 1
    return grid


class KitCells:
    """The kit's standard cells, their port order and one met2 drop for each signal pin."""

    def __init__(self):
        library = gdstk.read_gds(str(KIT_CELLS / "gds/sky130_fd_sc_hd.gds"))
        self.cells = {cell.name: cell for cell in library.cells}
        text = (KIT_CELLS / "spice/sky130_fd_sc_hd.spice").read_text()
        self.ports = {name: ports.split() for name, ports in re.findall(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE)}
        lef = (KIT_CELLS / "lef/sky130_fd_sc_hd.lef").read_text()
        self.widths = {name: float(width) for name, width in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE (\S+) BY", lef, re.MULTILINE)}
        self.used = {}
        self.drops = {}

    def cell(self, kind):
        name = PREFIX + kind
        self.used[name] = self.cells[name]
        return self.cells[name]

    def width(self, kind):
        return self.widths[PREFIX + kind]

    def signal_pins(self, kind):
        return [pin for pin in self.ports[PREFIX + kind] if pin not in ("VGND", "VNB", "VPB", "VPWR")]

    def drop(self, kind):
        """(pin, contact point, via point) for each signal pin.

        The contact lands on one of the pin's access points; the via may sit a site to the side on a
        met1 jog, because some pins of different nets share an x within 0.2 um. Via x values stay
        0.43 um apart and met1 shapes 0.14 um apart.
        """
        if kind in self.drops:
            return self.drops[kind]
        cell, width = self.cell(kind), self.width(kind)
        points = {}
        for label in cell.labels:
            if (label.layer, label.texttype) == (67, 5):
                points.setdefault(label.text, []).append(tuple(round(value, 3) for value in label.origin))
        pins = self.signal_pins(kind)
        options = []
        for pin in pins:
            choices = []
            for shift in (0, -SITE, SITE):
                for x, y in sorted(points[pin], key=lambda point: abs(point[1] - 1.36)):
                    via = (round(x + shift, 3), min(max(y, 0.56), 2.16))
                    if 0.2 <= via[0] <= width - 0.2:
                        choices.append(((x, y), via))
            options.append(choices)
        for combination in itertools.product(*options):
            if all(clear(first, second) for first, second in itertools.combinations(combination, 2)):
                self.drops[kind] = [(pin, *choice) for pin, choice in zip(pins, combination)]
                return self.drops[kind]
        raise ValueError(f"no pin drops for {kind}")


def met1_boxes(contact, via):
    (x, y), (vx, vy) = contact, via
    return [(x - 0.145, y - 0.115, x + 0.145, y + 0.115), (vx - 0.13, vy - 0.16, vx + 0.13, vy + 0.16),
            (min(x, vx) - 0.145, y - 0.115, max(x, vx) + 0.145, y + 0.115)]


def clear(first, second):
    if abs(first[1][0] - second[1][0]) < 0.43:
        return False
    for a in met1_boxes(*first):
        for b in met1_boxes(*second):
            if a[0] - 0.14 < b[2] and b[0] - 0.14 < a[2] and a[1] - 0.14 < b[3] and b[1] - 0.14 < a[3]:
                return False
    return True


def via2(drawing, x, y):
    drawing.square("via2", x, y, 0.2)
    drawing.rect("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)


def draw_array(drawing, x0, y0, grid, column_x, spans):
    """Rows of units from the bottom, each with a channel of VSS and NDAC above it.

    Each drain lands through a via and a short met2 stub on its met3 column over the same unit column.
    """
    rows = [[None] * (COLUMNS + 2)]
    rows += [[None] + [grid[(row, column)] for column in range(COLUMNS)] + [None] for row in range(ROWS)]
    rows += [[None] * (COLUMNS + 2)]
    y = y0
    for nets in rows:
        # dummies have every terminal on VSS, so LVS drops them
        units = [(net, "NDAC", "VSS") if net else ("VSS", "VSS", "VSS") for net in nets]
        terminals, top = Row(units, UNIT_W, UNIT_L, "n", UNIT_PITCH, "VSS").draw(drawing, x0, y)
        middle = terminals[0][2] + UNIT_W / 2
        base = top + 0.5
        track_y = {"VSS": base, "NDAC": base + TRACK_PITCH}
        for index, (net, x, y_term) in enumerate(terminals):
            if net in track_y:
                drawing.riser(x, y_term, track_y[net] + 0.16)
                drawing.via1(x, track_y[net])
                continue
            column = (net, index // 3 - 1)
            drawing.via1(x, middle)
            drawing.rect("met2", min(x, column_x[column]) - 0.185, middle - 0.16, max(x, column_x[column]) + 0.185,
                         middle + 0.16)
            via2(drawing, column_x[column], middle)
            extend(spans, column, middle)
        for net in track_y:
            xs = [term[1] for term in terminals if term[0] == net] + [column_x[net]]
            drawing.rect("met2", min(xs) - 0.13, track_y[net] - 0.16, max(xs) + 0.185, track_y[net] + 0.16)
            via2(drawing, column_x[net], track_y[net])
            extend(spans, net, track_y[net])
        y = base + len(track_y) * TRACK_PITCH + 0.5
    return y


def slice_order(plan, grid):
    """Slices from the outside in, so that each segment's slice lies between its two met3 columns."""
    pair = {}
    for (row, column), net in grid.items():
        pair[net] = min(column, COLUMNS - 1 - column)
    left, right = [], []
    for outer in range(COLUMNS // 2 - 1):
        found = [item for item in plan if pair[item[0]] == outer]
        left += found[:len(found) // 2]
        right = found[len(found) // 2:] + right
    return left + [item for item in plan if pair[item[0]] == COLUMNS // 2 - 1] + right


def pack(spans):
    """Track index of each (net, left, right) span, first fit from the left, 0.6 um apart on a track."""
    ends, found = [], {}
    for net, low, high in sorted(spans, key=lambda span: span[1]):
        for index, end in enumerate(ends):
            if end + 0.6 < low:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = high
        found[net] = index
    return found, len(ends)


def extend(spans, net, y):
    low, high = spans.get(net, (y, y))
    spans[net] = (min(low, y), max(high, y))


def build(name="weat_dac"):
    drawing = Drawing(name)
    kit = KitCells()
    grid = unit_grid()
    plan = slice_order(slices(), grid)
    left = 4.0
    slice_x = [left + index * SLICE for index in range(len(plan))]
    array_x = left - 0.8

    # met3 drain columns over each unit column, one for each net in it
    column_x = {"VSS": left - 2.2, "NDAC": left - 1.4}
    for column in range(COLUMNS):
        nets = sorted({net for (row, col), net in grid.items() if col == column})
        centre = array_x + (column + 1.5) * UNIT_PITCH
        for index, net in enumerate(nets):
            column_x[(net, column)] = centre - DRAIN_SPREAD / 2 + index * DRAIN_SPREAD / (len(nets) - 1)
    spans = {}

    y = draw_array(drawing, array_x, 1.0, grid, column_x, spans)

    # channel below the switches: the drain joins from the met3 columns to the cascodes, the cascodes
    # with VCAS above them, then the switch taps' VSS, LA and LB well apart and next to the switches, so
    # that the load nodes carry little wiring. LB, which also takes the rounding switch, sits nearest,
    # so that its shorter risers leave LA and LB within 3 fF of each other.
    switch_x, cascode_x = {}, {}
    for (drain, units, _, _), x in zip(plan, slice_x):
        row = Row(units, SWITCH_W, SWITCH_L, "n", GATE_OFFSETS[1] - GATE_OFFSETS[0], "VSS")
        switch_x[drain] = (row, x + GATE_OFFSETS[0] - row.pitch / 2)
        cascode_x[drain] = x + CASCODE_OFFSET
    joins = []
    for drain in switch_x:
        xs = [x for key, x in column_x.items() if key[0] == drain and key != drain]
        xs.append(cascode_x[drain] + CASCODE_L / 2 + 0.145)
        joins.append((drain, min(xs), max(xs)))
    track, count = pack(joins)
    join_y = {drain: y + 0.5 + index * TRACK_PITCH for drain, index in track.items()}
    bar_y = y + 0.5 + count * TRACK_PITCH
    cascode_y = bar_y + 0.3
    vcas_y = cascode_y + 1.01 + CASCODE_W + 0.45 + 0.3
    level = {"VSS": vcas_y + WIDE_PITCH}
    level.update({"LA": level["VSS"] + 2 * WIDE_PITCH, "LB": level["VSS"] + 3 * WIDE_PITCH})
    switch_y = level["LB"] + 0.6

    # cascodes: the join below at the right, the switch side at the left, the gate up to VCAS; the row's
    # tap strip is left to the substrate
    bars, gate_xs = {}, []
    for drain, x in cascode_x.items():
        row = Row([(drain, "VCAS", switch_side(drain))], CASCODE_W, CASCODE_L, "n", CASCODE_PITCH, "VSS")
        (_, left_x, left_y), (_, gate_x, gate_y), (_, right_x, right_y) = row.draw(
            drawing, x - CASCODE_PITCH / 2, cascode_y, tapped=False)[0]
        drawing.riser(left_x, bar_y - 0.16, left_y)
        bars[drain] = [left_x]
        drawing.riser(right_x, join_y[drain] - 0.16, right_y)
        drawing.via1(right_x, join_y[drain])
        drawing.riser(gate_x, gate_y, vcas_y + 0.16)
        drawing.via1(gate_x, vcas_y)
        gate_xs.append(gate_x)
    drawing.rect("met2", min(gate_xs) - 0.13, vcas_y - 0.16, max(gate_xs) + 0.13, vcas_y + 0.16)
    drawing.label("met2", "VCAS", min(gate_xs), vcas_y)

    gates, ends = [], {"LA": [], "LB": [], "VSS": [column_x["VSS"]]}
    switch_top = switch_y
    for drain, (row, x0) in switch_x.items():
        terminals, top = row.draw(drawing, x0, switch_y)
        switch_top = max(switch_top, top)
        for index, (net, term_x, term_y) in enumerate(terminals):
            if index % 3 == 1 and index < 3 * len(row.units):
                gates.append((net, term_x, term_y))
                continue
            if net == switch_side(drain):
                drawing.riser(term_x, bar_y - 0.16, term_y)
                bars[drain].append(term_x)
                continue
            drawing.riser(term_x, level[net] - 0.16, term_y + (0.23 if net == "VSS" else 0))
            drawing.via1(term_x, level[net])
            ends[net].append(term_x)
        drawing.rect("met1", min(bars[drain]) - 0.115, bar_y - 0.16, max(bars[drain]) + 0.115, bar_y + 0.16)
        sources = [cascode_x[drain] + CASCODE_L / 2 + 0.145]
        for key, x in column_x.items():
            if key[0] == drain and key != drain:
                sources.append(x)
                via2(drawing, x, join_y[drain])
                extend(spans, key, join_y[drain])
        drawing.rect("met2", min(sources) - 0.185, join_y[drain] - 0.16, max(sources) + 0.185, join_y[drain] + 0.16)
    for net, xs in ends.items():
        drawing.rect("met2", min(xs) - 0.13, level[net] - 0.16, max(xs) + 0.13, level[net] + 0.16)
        if net != "VSS":
            drawing.label("met2", net, min(xs), level[net])
    via2(drawing, column_x["VSS"], level["VSS"])
    extend(spans, "VSS", level["VSS"])

    # channel of met3 tracks between the switch gates and the kit cells; local nets alternate by slice
    top_bit = f"T{dac_netlist.BINARY_BITS + dac_netlist.SEGMENT_BITS - 1}"
    shared = [f"T{bit}" for bit in range(dac_netlist.BINARY_BITS, dac_netlist.BINARY_BITS + dac_netlist.SEGMENT_BITS)]
    channel_y = switch_top + 0.6
    track_of = {net: channel_y + (4 + index) * CHANNEL_PITCH for index, net in enumerate(shared)}
    for index, (drain, units, inverter, _) in enumerate(plan):
        nets = inverter or (units[0][1], None)
        for side, net in enumerate(nets):
            if net and net not in track_of:
                track_of[net] = channel_y + (2 * side + index % 2) * CHANNEL_PITCH
    stops = {}
    for net, x, y_gate in gates:
        drawing.riser(x, y_gate, track_of[net] + 0.16)
        drawing.via1(x, track_of[net])
        via2(drawing, x, track_of[net])
        stops.setdefault(net, []).append(x)

    # kit cells: a tap under each gate, the inverter and decode cell between, fill to the slice's end
    cell_y = channel_y + 7 * CHANNEL_PITCH + 0.9
    for (drain, units, inverter, decode), x in zip(plan, slice_x):
        placed = [("tapvpwrvgnd_1", None)]
        if inverter:
            placed.append(("inv_1", list(inverter)))
        else:
            placed += [("fill_1", None)] * 3
        placed.append(("tapvpwrvgnd_1", None))
        if decode:
            placed.append(decode)
        site = x
        for kind, nets in placed:
            drawing.cell.add(gdstk.Reference(kit.cell(kind), (site, cell_y)))
            if nets:
                for (pin, contact, via), net in zip(kit.drop(kind), nets):
                    draw_drop(drawing, site, cell_y, contact, via, track_of[net])
                    stops.setdefault(net, []).append(site + via[0])
            site += kit.width(kind)
        while site < x + SLICE - 0.01:
            drawing.cell.add(gdstk.Reference(kit.cell("fill_1"), (site, cell_y)))
            site += SITE

    for net, xs in stops.items():
        y_track = track_of[net]

        # two pins of one net a site apart get one met2 pad, to avoid a notch between their vias
        xs = sorted(xs)
        for first, second in zip(xs, xs[1:]):
            if second - first < 0.7:
                drawing.rect("met2", first - 0.185, y_track - 0.16, second + 0.185, y_track + 0.16)
        # short local tracks are lengthened to the minimum met3 area
        right = max(max(xs) + 0.2, min(xs) + 0.6)
        drawing.rect("met3", min(xs) - 0.2, y_track - 0.17, right, y_track + 0.17)
        if net in PORTS:
            drawing.label("met3", net, min(xs), y_track)

    # supplies: VGND joins the VSS column, VDDA is labelled on the VPWR rail
    x_vss = column_x["VSS"]
    drawing.rect("met1", x_vss - 0.2, cell_y - 0.24, left + 0.2, cell_y + 0.24)
    drawing.via1(x_vss, cell_y)
    via2(drawing, x_vss, cell_y)
    extend(spans, "VSS", cell_y)
    drawing.rect("met1", left - 1.0, cell_y + 2.48, left + 0.2, cell_y + 2.96)
    drawing.label("met1", "VDDA", left - 0.5, cell_y + 2.72)

    for key, (low, high) in spans.items():
        x = column_x[key]
        drawing.rect("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        if key in PORTS:
            drawing.label("met3", key, x, (low + high) / 2)

    # EN is unused inside the DAC, so its port is a lone pad
    drawing.rect("met3", left - 3.8, cell_y - 0.4, left - 3.0, cell_y + 0.4)
    drawing.label("met3", "EN", left - 3.4, cell_y)
    return drawing.cell, list(kit.used.values())


def draw_drop(drawing, x0, y0, contact, via, track_y):
    """From a cell pin on li down to a met3 track: mcon, a met1 jog where needed, via1, met2, via2."""
    (x, y), (vx, vy) = contact, via
    drawing.square("mcon", x0 + x, y0 + y, 0.17)
    drawing.rect("met1", x0 + min(x, vx) - 0.145, y0 + y - 0.115, x0 + max(x, vx) + 0.145, y0 + y + 0.115)
    drawing.via1(x0 + vx, y0 + vy)
    drawing.rect("met2", x0 + vx - 0.07, track_y, x0 + vx + 0.07, y0 + vy)
    via2(drawing, x0 + vx, track_y)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    top, cells = build()
    write([top] + cells, args.output)


if __name__ == "__main__":
    main()
