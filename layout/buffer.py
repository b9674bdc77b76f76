"""Layout of weat_buf, drawn for this buffer alone.

Devices sit in bands, each with a channel of met2 tracks below it and above it. Gates and long
devices rise on met1 to the channel above, and the sources, drains and taps of short devices drop
to the channel below, because their risers would meet the gate contact. met3 columns at the right
join the channels and carry the port labels.
"""

import argparse
import os
from pathlib import Path

import gdstk

from kit import Drawing, Row, mim, resistor_implants, resistor_strip, write

PORTS = ["VDDA", "VSS", "EN", "CAL", "FILT", "EQ", "INP", "FB", "VOUT", "SENSE", "SIGN", "PBIAS", "LA", "LB"]
NETS = ["EN", "ENB", "CAL", "CALB", "FILT", "FILTB", "EQ", "EQB", "INP", "FB", "VDDA", "INF", "LA", "LB", "INN",
        "VSS", "TAIL", "PGATE", "PBIAS", "CASC", "AMP", "PCASC", "NCASC", "VCP", "MILLA", "MILLR", "MILLB",
        "VOUT", "SENSE", "SIGN", "CLAMPD", "CLAMPS"]

# LA and LB, and the two gates of the pair, get tracks of one length in every channel that holds
# either of them, and columns of one span, so that their wiring loads match. The gates sit between
# tracks of the two supplies in each such channel. Any difference between the two of a pair turns
# into offset during the search.
GATES = ("INF", "INN")
PAIRS = [("LA", "LB"), GATES]
FLANKS = ["VDDA", "VSS"]

TRACK_PITCH = 0.56
COLUMN_PITCH = 0.8
SHORT = 0.6
CELLS_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


class Line:
    """A row of fingers; a short one drops its sources, drains and tap to the channel below."""

    def __init__(self, row):
        self.row = row
        self.down = row.l < SHORT

    @property
    def width(self):
        return self.row.width

    def draw(self, drawing, x0, y0):
        found, top = self.row.draw(drawing, x0, y0)
        terminals = []
        for index, (net, x, y) in enumerate(found):
            gate = index < 3 * len(self.row.units) and index % 3 == 1
            if self.down and not gate:
                terminals.append((net, x, y + 0.1, "down"))
            else:
                terminals.append((net, x, y, "up"))
        return terminals, top


class Quad:
    """Two rows of one pattern, the upper half a pitch to the right.

    The lower row's risers pass between the upper row's contacts, and its tap is left to the well.
    """

    GAP = 0.5

    def __init__(self, upper, lower):
        self.upper, self.lower = upper, lower

    @property
    def width(self):
        return self.lower.width + self.lower.pitch / 2

    def draw(self, drawing, x0, y0):
        found, _ = self.lower.draw(drawing, x0, y0, tapped=False)
        more, top = self.upper.draw(drawing, x0 + self.lower.pitch / 2, y0 + self.lower.height + self.GAP)
        return [(net, x, y, "up") for net, x, y in found + more], top


def capacitor(drawing, x0, y0, size, top_net, bottom_net):
    """A square MIM; the bottom plate rises on a met3 tab, the top plate on met4 to a via3 past its edge.

    The via3 sits 1.9 um off the top plate, because Magic keeps unrelated met3 1.34 um from a MIM.
    """
    mim(drawing, x0, y0, size, size)
    edge = y0 + size
    drawing.rect("met3", x0 + 1.8, edge, x0 + 2.2, edge + 0.7)
    x_top = x0 + size - 2.0
    drawing.rect("met4", x_top - 0.2, edge - 1.0, x_top + 0.2, edge + 2.2)
    drawing.via3(x_top, edge + 1.9)
    return [(bottom_net, x0 + 2.0, edge + 0.5, "met3"), (top_net, x_top, edge + 1.9, "met3")], edge + 2.2


class Capacitor:
    def __init__(self, size, top_net, bottom_net):
        self.size, self.top_net, self.bottom_net = size, top_net, bottom_net

    @property
    def width(self):
        return self.size + 1.0

    def draw(self, drawing, x0, y0):
        return capacitor(drawing, x0 + 0.7, y0 + 0.2, self.size, self.top_net, self.bottom_net)


class Strips:
    """The input filter's four strips in series from INP to INF, and the Miller nulling strip beside them."""

    LENGTH = 50.0
    NULLING = 8.0
    PITCH = 0.83

    @property
    def width(self):
        return 2.3 + self.LENGTH + 8.0 + self.NULLING + 4.4

    def draw(self, drawing, x0, y0):
        left = x0 + 2.3
        right = left + self.LENGTH
        centers = [y0 + 0.8 + index * self.PITCH for index in range(4)]
        for yc in centers:
            resistor_strip(drawing, left, right, yc)
        resistor_implants(drawing, left, right, centers[0], centers[-1])

        # series joints at the left, right and left ends
        for index in range(3):
            end_x = left - 2.05 if index % 2 == 0 else right + 1.75
            drawing.rect("met1", end_x, centers[index] - 0.125, end_x + 0.3, centers[index + 1] + 0.125)

        # the input end steps past the right joint to rise
        drawing.rect("met1", right + 2.0, centers[0] - 0.125, right + 2.72, centers[0] + 0.125)
        terminals = [("INP", right + 2.6, centers[0], "up"), ("INF", right + 1.2, centers[-1], "up")]

        # nulling strip, twice as wide
        start = right + 8.0
        resistor_strip(drawing, start, start + self.NULLING, centers[-1], width=0.69)
        resistor_implants(drawing, start, start + self.NULLING, centers[-1] - 0.17, centers[-1] + 0.17)
        terminals += [("MILLA", start - 1.9, centers[-1], "up"),
                      ("MILLR", start + self.NULLING + 1.9, centers[-1], "up")]
        return terminals, centers[-1] + 0.8


class Cells:
    """Kit standard cells abutted in one row between two taps, pins brought down on met2 under the rails."""

    def __init__(self, library, instances):
        self.library, self.instances = library, instances

    def cell(self, name):
        return self.library[f"sky130_fd_sc_hd__{name}"]

    @property
    def width(self):
        return 2 * 0.46 + len(self.instances) * 1.38 + 1.5

    def draw(self, drawing, x0, y0):
        base = y0 + 1.2
        terminals = []
        x = x0
        row = [("tapvpwrvgnd_1", {})] + [("inv_1", pins) for pins in self.instances] + [("tapvpwrvgnd_1", {})]
        for name, pins in row:
            drawing.cell.add(gdstk.Reference(self.cell(name), (x, base)))

            # li pins of the kit's inv_1, lifted to met2
            for pin, (px, py) in (("A", (0.445, 1.19)), ("Y", (0.905, 1.19))):
                if pin not in pins:
                    continue
                px, py = x + px, base + py
                drawing.square("mcon", px, py, 0.17)
                drawing.via1(px, py)
                drawing.rect("met2", px - 0.13, base - 0.96, px + 0.13, py)
                drawing.via1(px, base - 0.8)
                terminals.append((pins[pin], px, base - 0.8, "down"))
            x += 0.46 if name.startswith("tap") else 1.38

        # rails: ground straight down, supply round the right end
        drawing.riser(x0 + 0.23, base - 0.5, base)
        terminals.append(("VSS", x0 + 0.23, base - 0.3, "down"))
        drawing.rect("met1", x - 0.2, base + 2.72 - 0.24, x + 1.0, base + 2.72 + 0.24)
        drawing.riser(x + 0.8, base - 0.5, base + 2.72)
        terminals.append(("VDDA", x + 0.8, base - 0.3, "down"))
        return terminals, base + 3.0


class Band:
    def __init__(self, items, gap):
        self.items, self.gap = items, gap

    def draw(self, drawing, x0, y0):
        x, terminals, top = x0, [], y0
        for item in self.items:
            found, item_top = item.draw(drawing, x, y0)
            terminals += found
            top = max(top, item_top)
            x += item.width + self.gap
        return terminals, top, x - self.gap


def channel_nets(terminals):
    present = {term[0] for term in terminals}
    for pair in PAIRS:
        if present & set(pair):
            present |= set(pair) | set(FLANKS if pair == GATES else ())
    return [net for net in NETS if net in present]


def lay_tracks(drawing, terminals, base, downward):
    """met2 tracks from base (upward) for the terminals; returns the channel's far edge."""
    nets = channel_nets(terminals)
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
    for net, x, y, kind in terminals:
        y_track = track_y[net]
        if kind == "met3":
            drawing.rect("met3", x - 0.2, y, x + 0.2, y_track + 0.3)
            drawing.via2(x, y_track)
        elif downward:
            drawing.riser(x, y_track - 0.16, y)
            drawing.via1(x, y_track)
        else:
            drawing.riser(x, y, y_track + 0.16)
            drawing.via1(x, y_track)
    lefts = {net: min([term[1] for term in terminals if term[0] == net], default=None) for net in nets}
    for pair in PAIRS:
        if pair[0] in nets:
            start = min(lefts[net] for net in pair if lefts[net] is not None)
            for net in list(pair) + (FLANKS if pair == GATES else []):
                lefts[net] = start if lefts[net] is None else min(lefts[net], start)
    for net in nets:
        drawing.tracks.append((net, track_y[net], lefts[net]))
    return base + len(nets) * TRACK_PITCH


def units(pattern, table):
    return [table[letter] for letter in pattern]


def floorplan(library):
    """Bands from the bottom up."""
    pair = {"A": ("LA", "INF", "TAIL"), "B": ("LB", "INN", "TAIL"), "D": ("VDDA", "VDDA", "VDDA")}
    load = {"A": ("LA", "LB", "VSS"), "B": ("LB", "LB", "VSS"), "D": ("VSS", "VSS", "VSS")}
    diode = {"A": ("LA", "LA", "VSS"), "B": ("LB", "LB", "VSS"), "D": ("VSS", "VSS", "VSS")}
    stage = {"C": ("CASC", "LA", "VSS"), "K": ("AMP", "NCASC", "CASC")}
    cascode = {"N": ("NCASC", "NCASC", "VSS"), "P": ("VCP", "NCASC", "VSS"), "D": ("VSS", "VSS", "VSS")}
    mirror = {"T": ("TAIL", "PGATE", "VDDA"), "L": ("PCASC", "PGATE", "VDDA"), "C": ("NCASC", "PGATE", "VDDA"),
              "D": ("VDDA", "VDDA", "VDDA")}

    def n(table, pattern, w, l, pitch=None):
        return Line(Row(units(pattern, table), w, l, "n", pitch or l + 1.0, "VSS"))

    def p(table, pattern, w, l, pitch=None, lvt=False):
        return Line(Row(units(pattern, table), w, l, "p", pitch or l + 1.0, "VDDA", lvt=lvt))

    nmos = {"g": ("PBIAS", "EN", "PGATE"), "s": ("SENSE", "CAL", "AMP"), "o": ("SENSE", "CALB", "VSS"),
            "b": ("INP", "FILTB", "INF"), "i": ("INP", "FILT", "INP"), "f": ("INF", "FILT", "INF"),
            "c": ("INF", "CALB", "INF"), "n": ("INN", "CAL", "INF"), "m": ("MILLA", "CALB", "AMP"),
            "k": ("INN", "CALB", "FB"), "M": ("MILLB", "CALB", "LA"), "e": ("CLAMPD", "CAL", "VDDA"),
            "E": ("CLAMPS", "CAL", "VSS"), "v": ("VOUT", "CALB", "AMP"), "t": ("SENSE", "EQ", "SIGN"),
            "l": ("VDDA", "TAIL", "LA"), "a": ("AMP", "ENB", "VSS"), "V": ("VOUT", "ENB", "VSS"),
            "C": ("CLAMPD", "NCASC", "AMP")}
    pmos = {"g": ("PGATE", "ENB", "PBIAS"), "o": ("PGATE", "EN", "VDDA"), "s": ("SENSE", "CALB", "AMP"),
            "t": ("SENSE", "EQB", "SIGN"), "h": ("CLAMPS", "VCP", "AMP"), "c": ("AMP", "VCP", "PCASC"),
            "d": ("VCP", "VCP", "VDDA")}

    # The pair and its loads cross in two rows, each device split into eight and two fingers. No
    # finger is wider than 10 um, so every diffusion lies within 15 um of its tap.
    pair_rows = [Row(units(pattern, pair), 7.5, 1.5, "p", 4.6, "VDDA", lvt=True)
                 for pattern in ("DABBAABBAD", "DBAABBAABD")]
    load_rows = [Row(units(pattern, load), 5, 4, "n", 9.6, "VSS") for pattern in ("DABD", "DBAD")]

    return [
        # filter and Miller capacitors, then the strips
        (0.8, Band([Capacitor(38.5, "INF", "VSS"), Capacitor(35.0, "MILLR", "MILLB")], 2.5)),
        (1.0, Band([Strips()], 1.0)),

        # loads and second stage, then the pair with the output cascode and its bias diode
        (1.0, Band([Quad(*load_rows), n(diode, "DABD", 1.1, 2, 3.2), n(stage, "CCKK", 12, 1, 2.7)], 1.0)),
        (1.6, Band([Quad(*pair_rows), p(pmos, "cc", 10, 0.5), p(pmos, "d", 2, 12, 13.7)], 2.0)),

        # mirrors off PGATE, tail and load fingers interleaved in two rows, and the short pfets
        (1.6, Band([p(mirror, "D" + "TLL" * 5 + "D", 2, 2, 3.2)], 2.0)),
        (1.0, Band([p(mirror, "D" + "LLT" * 5 + "D", 2, 2, 3.2), p(mirror, "C", 2, 2, 3.2),
                    p(pmos, "go", 1, 0.15), p(pmos, "s", 1, 0.35, lvt=True), p(pmos, "t", 1, 0.5),
                    p(pmos, "h", 10, 0.5)], 2.0)),

        # switches, clamps and cascode bias nfets, and the control inverters
        (1.6, Band([n(nmos, "gso", 1, 0.15), n(nmos, "b", 0.84, 0.15), n(nmos, "ifc", 0.42, 0.15),
                    n(nmos, "n", 0.42, 0.3), n(nmos, "mk", 8, 0.15), n(nmos, "MM", 8, 0.15),
                    n(nmos, "eE", 4, 0.15), n(nmos, "v", 6, 0.35), n(nmos, "tlaV", 1, 0.5),
                    n(nmos, "C", 6, 0.5), n(cascode, "DNPD", 0.5, 5, 6.0),
                    Cells(library, [{"A": "EN", "Y": "ENB"}, {"A": "CAL", "Y": "CALB"},
                                    {"A": "FILT", "Y": "FILTB"}, {"A": "EQ", "Y": "EQB"}])], 1.0)),
    ]


def kit_cells():
    """The kit's inverter and tap, without their labels, which would name nets in the flattened block."""
    source = gdstk.read_gds(Path(os.environ["PDK_ROOT"]) / CELLS_GDS)
    found = {}
    for cell in source.cells:
        if cell.name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
            copy = cell.copy(cell.name)
            copy.remove(*copy.labels)
            found[cell.name] = copy
    return found


def build(name="weat_buf"):
    library = kit_cells()
    drawing = Drawing(name)
    x0, y = 2.0, 1.0
    right_edge = x0
    rising = []
    for space, band in floorplan(library):
        # drawn once aside first, to learn which nets drop into the channel below
        found, _, _ = band.draw(Drawing("scratch"), x0, 0.0)
        falling = [term for term in found if term[3] == "down"]
        if rising:
            y = lay_tracks(drawing, rising, y + 0.5, False)
        y += space
        base = y
        if falling:
            y = base + (len(channel_nets(falling)) - 1) * TRACK_PITCH + 0.7
        found, top, band_right = band.draw(drawing, x0, y)
        if falling:
            lay_tracks(drawing, [term for term in found if term[3] == "down"], base, True)
        rising = [term for term in found if term[3] != "down"]
        right_edge = max(right_edge, band_right)
        y = top
    lay_tracks(drawing, rising, y + 0.5, False)

    # met3 columns at the right, one a net
    column_x = {net: right_edge + 1.5 + index * COLUMN_PITCH for index, net in enumerate(NETS)}
    spans = {}
    for net, track_y, left in drawing.tracks:
        x = column_x[net]
        drawing.rect("met2", left - 0.13, track_y - 0.16, x + 0.185, track_y + 0.16)
        drawing.square("via2", x, track_y, 0.2)
        low, high = spans.get(net, (track_y, track_y))
        spans[net] = (min(low, track_y), max(high, track_y))
    for first, second in PAIRS:
        low = min(spans[first][0], spans[second][0])
        high = max(spans[first][1], spans[second][1])
        spans[first] = spans[second] = (low, high)
    for net, (low, high) in spans.items():
        x = column_x[net]
        drawing.rect("met3", x - 0.2, min(low - 0.2, high - 0.6), x + 0.2, max(high + 0.2, low + 0.6))
        if net in PORTS:
            drawing.label("met3", net, x, (low + high) / 2)
    return drawing.cell, list(library.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    top, cells = build()
    write([top] + cells, args.output)


if __name__ == "__main__":
    main()
