"""Layout of weat_buf, drawn for this buffer alone.

Devices sit in bands, each with a channel of met2 tracks below it and above it. Gates and long
devices rise on met1 to the channel above, and the sources, drains and taps of short devices drop
to the channel below, because their risers would meet the gate contact. A track spans only its own
terminals, and a met3 column beside them joins a net's tracks in different channels and carries
its port label.
"""

import argparse
import os
from pathlib import Path

import gdstk

from kit import Drawing, Row, mim, resistor_implants, resistor_strip, write

PORTS = ["VDDA", "VSS", "EN", "CAL", "FILT", "EQ", "INP", "FB", "VOUT", "SENSE", "SIGN", "PBIAS", "LA", "LB"]
# Tracks in a channel go in these groups, bottom up, and a supply track across the whole channel
# parts any two of them. The bias lines kicked by EQ or AMP upset the mirrors for some 300 ns, and
# SENSE beside SIGN takes the sign inverter's gain as Miller capacitance, so neither may run beside
# the other group.
GROUPS = [
    ["PBIAS"],
    ["TAIL", "NCASC", "VCP", "CLAMPG"],
    ["PCASC"],
    ["EN", "ENB", "CAL", "CALB", "FILT", "FILTB", "EQ", "EQB", "SIGN"],
    ["AMP", "CASC", "CLAMPD", "CLAMPS", "SENSE", "VOUT", "MILLA", "MILLR", "MILLB", "INP", "LOWPASS", "FB"],
    ["INF", "LA", "LB", "INN"],
]
SHIELDS = ["VDDA", "VDDA", "VDDA", "VSS", "VDDA", "VSS"]
NETS = [net for group in GROUPS for net in group] + ["VDDA", "VSS"]

# LA and LB, and the two gates of the pair, get tracks of one length in every channel that holds
# either of them, and columns of one span, so that their wiring loads match. The gates sit between
# tracks of the two supplies in each such channel. Any difference between the two of a pair turns
# into offset during the search.
GATES = ("INF", "INN")
PAIRS = [("LA", "LB"), GATES]
FLANKS = ["VDDA", "VSS"]

# LB runs on past the pair's joint span in each channel, to make up for the Miller switches, the
# clamp, its matched source and the second stage's gates, whose wiring loads LA alone. The clamp's
# replica on LB makes up the rest: the extraction reads 70.4 fF on LA and 70.7 fF on LB.
TRIM = {"LB": 14.0}

# LA and LB keep an empty track either side
SPACED = {"LA", "LB"}

# The mirror gate lies lowest in a channel, where fewer risers cross it, with a supply track above,
# and its column runs outside the block's left edge, clear of every device and of the other
# columns. TAIL swings with the input at start-up, and charge coupled into the mirror gate held
# back the bias block's reference by some 2 %.
EDGE = ["PBIAS"]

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
    The falling nets drop to the channel below instead, the upper row's between the lower row's contacts.
    """

    GAP = 0.5

    def __init__(self, upper, lower, falling=()):
        self.upper, self.lower, self.falling = upper, lower, falling

    @property
    def width(self):
        return self.lower.width + self.lower.pitch / 2

    def draw(self, drawing, x0, y0):
        found, _ = self.lower.draw(drawing, x0, y0, tapped=False)
        more, top = self.upper.draw(drawing, x0 + self.lower.pitch / 2, y0 + self.lower.height + self.GAP)
        return [(net, x, y + 0.1, "down") if net in self.falling and index % 3 != 1 else (net, x, y, "up")
                for part in (found, more) for index, (net, x, y) in enumerate(part)], top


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
    """The input filter's four strips in series from INP to LOWPASS, and the Miller nulling strip beside them."""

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
        terminals = [("INP", right + 2.6, centers[0], "up"), ("LOWPASS", right + 1.2, centers[-1], "up")]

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
        last = None
        for item in self.items:
            found, item_top = item.draw(drawing, x, y0)
            terminals += found
            top = max(top, item_top)

            # neighbouring n-wells closer than 1.27 um are joined
            if pfet(item) and pfet(last) and self.gap < 1.27:
                height = min(last.row.w, item.row.w) + 1.66
                drawing.rect("nwell", x - self.gap - 0.2, y0 - 0.5, x - 0.2, y0 + height)
            last = item
            x += item.width + self.gap
        return terminals, top, x - self.gap


def pfet(item):
    return isinstance(item, Line) and item.row.kind == "p"


def channel_nets(terminals):
    """Track names from the bottom up; a supply may take more than one."""
    present = {term[0] for term in terminals}
    for pair in PAIRS:
        if present & set(pair):
            present |= set(pair)
    rows = []
    for index, group in enumerate(GROUPS):
        members = [net for net in group if net in present]
        if not members:
            continue
        if rows or GATES[0] in members:
            rows.append(SHIELDS[index - 1])
        rows += members
        if GATES[0] in members:
            rows.append(SHIELDS[index])
    rows += [net for net in FLANKS if net in present and net not in rows]
    spaced = []
    for net in rows:
        if net in SPACED and spaced and spaced[-1]:
            spaced.append("")
        spaced.append(net)
        if net in SPACED:
            spaced.append("")
    return spaced


def lay_tracks(drawing, terminals, base, downward):
    """met2 tracks from base (upward) for the terminals; returns the channel's far edge."""
    rows = channel_nets(terminals)
    track_y = {}
    for index, net in enumerate(rows):
        if net:
            track_y.setdefault(net, base + index * TRACK_PITCH)
    for net, x, y, kind in terminals:
        y_track = track_y[net]
        if kind == "met3":
            drawing.rect("met3", x - 0.2, y, x + 0.2, y_track + 0.3)
            drawing.via2(x, y_track)
            drawing.stubs.append((x, y, y_track + 0.3))
        elif downward:
            drawing.riser(x, y_track - 0.16, y)
            drawing.via1(x, y_track)
        else:
            drawing.riser(x, y, y_track + 0.16)
            drawing.via1(x, y_track)
    spans = {}
    for net in track_y:
        xs = [term[1] for term in terminals if term[0] == net]
        spans[net] = (min(xs), max(xs)) if xs else None
    for pair in PAIRS:
        if pair[0] in track_y:
            found = [spans[net] for net in pair if spans[net]]
            joint = (min(span[0] for span in found), max(span[1] for span in found))
            for net in pair:
                spans[net] = joint
    whole = (min(term[1] for term in terminals), max(term[1] for term in terminals))
    for index, net in enumerate(rows):
        if not net:
            continue
        span = whole if net in FLANKS else spans[net]
        if net in TRIM:
            span = (span[0], span[1] + TRIM[net])
        drawing.tracks.append([net, base + index * TRACK_PITCH, *span])
    return base + len(rows) * TRACK_PITCH


FAST = ["AMP", "SENSE", "TAIL", "PCASC", "NCASC", "CASC", "MILLA", "MILLR", "MILLB"]


def column_order(levels):
    """Groups that need a column, the matched pairs first and then the fast nets."""
    groups = [pair for pair in PAIRS if any(len(levels.get(net, [])) > 1 for net in pair)]
    paired = {net for pair in PAIRS for net in pair}
    rest = [net for net in NETS if net not in paired and len(levels.get(net, [])) > 1]
    rest.sort(key=lambda net: FAST.index(net) if net in FAST else len(FAST))
    return groups + [(net,) for net in rest]


def group_of(net):
    return next((index for index, group in enumerate(GROUPS) if net in group), None)


def clearance(net, other):
    """Columns of two groups keep two pitches apart."""
    groups = {group_of(net), group_of(other)}
    return COLUMN_PITCH if None in groups or len(groups) == 1 else 2 * COLUMN_PITCH


def free_column(taken, middle, low, high, nets):
    """The x nearest middle where columns of nets at the pitch clear the columns beside them."""
    for step in range(400):
        x = middle + (step + 1) // 2 * COLUMN_PITCH * (1 if step % 2 else -1)
        if all(abs(x + index * COLUMN_PITCH - other) > clearance(net, owner) - 0.01
               or top < low - 0.5 or bottom > high + 0.5
               for index, net in enumerate(nets) for other, bottom, top, owner in taken):
            return x
    raise RuntimeError("no free column")


def units(pattern, table):
    return [table[letter] for letter in pattern]


def floorplan(library):
    """Bands from the bottom up."""
    pair = {"A": ("LA", "INF", "TAIL"), "B": ("LB", "INN", "TAIL"), "D": ("VDDA", "VDDA", "VDDA")}
    load = {"A": ("LA", "LB", "VSS"), "B": ("LB", "LB", "VSS"), "D": ("VSS", "VSS", "VSS")}
    diode = {"A": ("LA", "LA", "VSS"), "B": ("LB", "LB", "VSS"), "D": ("VSS", "VSS", "VSS")}
    stage = {"C": ("CASC", "LA", "VSS"), "K": ("AMP", "NCASC", "CASC")}
    cascode = {"N": ("NCASC", "NCASC", "VSS"), "P": ("VCP", "NCASC", "VSS"), "D": ("VSS", "VSS", "VSS")}
    mirror = {"T": ("TAIL", "PBIAS", "VDDA"), "L": ("PCASC", "PBIAS", "VDDA"), "C": ("NCASC", "PBIAS", "VDDA"),
              "D": ("VDDA", "VDDA", "VDDA")}

    def n(table, pattern, w, l, pitch=None):
        return Line(Row(units(pattern, table), w, l, "n", pitch or l + 1.0, "VSS"))

    def p(table, pattern, w, l, pitch=None, lvt=False):
        return Line(Row(units(pattern, table), w, l, "p", pitch or l + 1.0, "VDDA", lvt=lvt))

    nmos = {"s": ("SENSE", "CAL", "AMP"), "o": ("SENSE", "CALB", "VSS"),
            "b": ("INP", "FILTB", "LOWPASS"), "i": ("INP", "FILT", "INP"), "f": ("LOWPASS", "FILT", "LOWPASS"),
            "c": ("LOWPASS", "CALB", "LOWPASS"), "n": ("INN", "CAL", "LOWPASS"), "j": ("INF", "EN", "LOWPASS"),
            "m": ("MILLA", "CALB", "AMP"),
            "k": ("INN", "CALB", "FB"), "M": ("MILLB", "CALB", "LA"), "e": ("CLAMPD", "CAL", "VDDA"),
            "E": ("CLAMPS", "CAL", "VSS"), "v": ("VOUT", "CALB", "AMP"), "t": ("SENSE", "EQ", "SIGN"),
            "l": ("VDDA", "CLAMPG", "LA"), "r": ("CLAMPG", "CLAMPG", "LB"), "a": ("AMP", "ENB", "VSS"), "V": ("VOUT", "ENB", "VSS"),
            "C": ("CLAMPD", "NCASC", "AMP")}
    pmos = {"s": ("SENSE", "CALB", "AMP"),
            "t": ("SENSE", "EQB", "SIGN"), "h": ("CLAMPS", "VCP", "AMP"), "c": ("AMP", "VCP", "PCASC"),
            "d": ("VCP", "VCP", "VDDA"), "g": ("CLAMPG", "PBIAS", "VDDA"), "q": ("LA", "PBIAS", "VDDA")}

    # The pair and its loads cross in two rows, each device split into eight and two fingers. No
    # finger is wider than 10 um, so every diffusion lies within 15 um of its tap.
    pair_rows = [Row(units(pattern, pair), 7.5, 1.5, "p", 4.6, "VDDA", lvt=True)
                 for pattern in ("DABBAABBAD", "DBAABBAABD")]
    load_rows = [Row(units(pattern, load), 5, 4, "n", 9.6, "VSS") for pattern in ("DABD", "DBAD")]

    return [
        # filter and Miller capacitors, then the strips
        (0.8, Band([Capacitor(38.5, "LOWPASS", "VSS"), Capacitor(35.0, "MILLR", "MILLB")], 2.5)),
        (1.0, Band([Strips()], 1.0)),

        # input switches, the matched gate switches side by side, cascode bias nfets and the control inverters
        (1.6, Band([n(nmos, "b", 0.84, 0.15), n(nmos, "if", 0.42, 0.15), n(nmos, "c", 2, 0.15),
                    n(nmos, "jn", 2, 0.3), n(nmos, "k", 8, 0.15), n(cascode, "DNPD", 0.5, 5, 6.0),
                    Cells(library, [{"A": "EN", "Y": "ENB"}, {"A": "CAL", "Y": "CALB"},
                                    {"A": "FILT", "Y": "FILTB"}, {"A": "EQ", "Y": "EQB"}])], 1.0)),

        # loads and second stage, then the pair beside the devices on LA, AMP and SENSE, so that all
        # three stay in the one channel between the two bands. The reset switches sit at the far end,
        # away from the gates on TAIL, NCASC and VCP, because EQ kicked TAIL by 3 mV through the
        # gate risers and LA carried the kick into AMP.
        (1.0, Band([Quad(*load_rows), n(diode, "DABD", 1.1, 2, 3.2), n(stage, "CCKK", 13, 1, 2.7)], 1.0)),
        # The LA clamp, its replica on LB and the replica's two matched sources sit beside the Miller
        # switches, in the same channel as LA and LB.
        (1.6, Band([Quad(*pair_rows, falling=("LA", "LB")), n(nmos, "MM", 8, 0.15),
                    n(nmos, "l", 1.68, 0.5), n(nmos, "rr", 8, 0.5), p(pmos, "gq", 0.42, 8),
                    p(pmos, "cc", 10, 0.5), p(pmos, "h", 10, 0.5), p(pmos, "s", 1, 0.35, lvt=True),
                    n(nmos, "so", 1, 0.15), n(nmos, "C", 6, 0.5), n(nmos, "eE", 4, 0.15), n(nmos, "v", 6, 0.35),
                    n(nmos, "m", 8, 0.15), p(pmos, "t", 1, 0.5), n(nmos, "aVt", 1, 0.5)], 1.0)),

        # mirrors off PBIAS, tail and load fingers interleaved in two rows with a dummy at each centre, and the cascode bias diode
        (1.6, Band([p(mirror, "DTLLTLLTDLTLLTLLD", 2, 2, 3.2)], 2.0)),
        (1.0, Band([p(mirror, "DLLTLLTLDTLLTLLTD", 2, 2, 3.2), p(mirror, "C", 2, 2, 3.2),
                    p(pmos, "d", 2, 12, 13.7)], 2.0)),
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
    drawing.stubs = []
    terminal_x = {}
    x0, y = 2.0, 1.0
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
        found, top, _ = band.draw(drawing, x0, y)
        for term in found:
            terminal_x.setdefault(term[0], []).append(term[1])
        if falling:
            lay_tracks(drawing, [term for term in found if term[3] == "down"], base, True)
        rising = [term for term in found if term[3] != "down"]
        y = top
    lay_tracks(drawing, rising, y + 0.5, False)

    # a met3 column a net, near its own terminals, joining its tracks in every channel
    levels = {}
    for net, track_y, left, right in drawing.tracks:
        levels.setdefault(net, []).append(track_y)
    taken = [(x, low - 0.3, high + 0.3, None) for x, low, high in drawing.stubs]
    column_x = {}
    for index, net in enumerate(EDGE):
        column_x[net] = x0 - 1.6 + index * COLUMN_PITCH
        levels[net] = [min(levels[net]), max(levels[net])]
        taken.append((column_x[net], *levels[net], net))
    for group in column_order(levels):
        if set(group) & set(EDGE):
            continue
        low = min(min(levels[net]) for net in group)
        high = max(max(levels[net]) for net in group)
        middle = sorted(terminal_x[group[0]])[len(terminal_x[group[0]]) // 2]
        x = free_column(taken, middle, low, high, group)
        for index, net in enumerate(group):
            column_x[net] = x + index * COLUMN_PITCH
            taken.append((column_x[net], low, high, net))
            levels[net] = [low, high]

    # tracks reach the column, a pair's to both of its columns
    for entry in drawing.tracks:
        net = entry[0]
        partners = next((pair for pair in PAIRS if net in pair), (net,))
        for other in partners:
            if other in column_x:
                entry[2] = min(entry[2], column_x[other])
                entry[3] = max(entry[3], column_x[other])
    for net, track_y, left, right in drawing.tracks:
        drawing.rect("met2", left - 0.13, track_y - 0.16, right + 0.185, track_y + 0.16)
        if net in column_x:
            drawing.via2(column_x[net], track_y)
    for net, x in column_x.items():
        low, high = levels[net]
        drawing.rect("met3", x - 0.2, min(low - 0.2, high - 0.6), x + 0.2, max(high + 0.2, low + 0.6))

    # port labels, on the column or else on the one track
    for net in PORTS:
        if net in column_x:
            drawing.label("met3", net, column_x[net], sum(levels[net]) / 2)
        else:
            track = next(entry for entry in drawing.tracks if entry[0] == net)
            drawing.label("met2", net, (track[2] + track[3]) / 2, track[1])
    return drawing.cell, list(library.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    top, cells = build()
    write([top] + cells, args.output)


if __name__ == "__main__":
    main()
