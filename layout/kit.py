"""Device geometry of the sky130 kit, shared by every block's layout script."""

import gdstk

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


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

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.rect("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.rect("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        self.rect("met4", x - 0.2, y - 0.3, x + 0.2, y + 0.3)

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

        # gate contacts along the poly head; a gate too short for a contact widens at its head
        count = max(1, int((l - 0.4 - 0.17) / 0.34) + 1)
        if l < 0.33:
            d.rect("poly", cx - 0.165, top + lift - 0.08, cx + 0.165, top + lift + 0.25)
        start = cx - (count - 1) * 0.34 / 2
        for index in range(count):
            d.rect("licon", start + index * 0.34 - 0.085, top + lift, start + index * 0.34 + 0.085, top + lift + 0.17)
        reach = (count - 1) * 0.34 / 2 + 0.085
        d.rect("npc", cx - reach - 0.1, top + lift - 0.1, cx + reach + 0.1, top + lift + 0.27)
        d.rect("li", cx - max(l / 2, 0.17), top + lift, cx + max(l / 2, 0.17), top + lift + 0.17)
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
    """Matched fingers at one pitch, a tap strip below them, its contact at the right end.

    units lists (drain, gate, source) a finger. lvt adds the low-threshold implant.
    """

    def __init__(self, units, w, l, kind, pitch, tap_net, lvt=False):
        self.units, self.w, self.l, self.kind, self.pitch, self.tap_net = units, w, l, kind, pitch, tap_net
        self.lvt = lvt

    @property
    def width(self):
        return len(self.units) * self.pitch + 0.8

    @property
    def height(self):
        return self.w + 1.4

    def draw(self, drawing, x0, y0, tapped=True):
        """Lower left corner at the tap strip's bottom; returns the terminals to route and the row's top.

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
        if self.lvt:
            drawing.rect("lvtn", first - 0.18, bottom - 0.18, last + 0.18, top + 0.18)
        drawing.tap_strip(x0 + 0.3, x_end + 0.5, y0, "p" if self.kind == "n" else "n")
        if tapped:
            drawing.tap_contact(x_end + 0.3, y0)
            terminals.append((self.tap_net, x_end + 0.3, y0 + 0.09))
        if self.kind == "p":
            drawing.rect("nwell", x0 - 0.2, y0 - 0.5, x_end + 1.0, cy + self.w / 2 + 0.65)
        return terminals, cy + self.w / 2 + 0.45


def isolated_well(drawing, x0, y0, x1, y1, net="VDDA"):
    """Deep n-well from (x0, y0) to (x1, y1) with its n-well ring, tapped along the top; returns the tap's terminal."""
    drawing.rect("dnwell", x0, y0, x1, y1)
    outer, inner = 0.4, 1.1
    drawing.rect("nwell", x0 - outer, y0 - outer, x1 + outer, y0 + inner)
    drawing.rect("nwell", x0 - outer, y1 - inner, x1 + outer, y1 + outer)
    drawing.rect("nwell", x0 - outer, y0 - outer, x0 + inner, y1 + outer)
    drawing.rect("nwell", x1 - inner, y0 - outer, x1 + outer, y1 + outer)
    tap_y = y1 - 0.35 - 0.205
    drawing.tap_strip(x0, x1, tap_y, "n")
    drawing.tap_contact(x1 - 0.35, tap_y)
    return (net, x1 - 0.35, tap_y + 0.09), y1 + outer


def resistor_strip(drawing, left, right, yc, head=2.08, width=0.35):
    """One res_high_po strip along x, body from left to right, a contact slot and met1 pad at each head.

    The strip is 0.35 wide unless width is given. Returns the met1 pads' outer ends (x at the left,
    x at the right). Several strips share one rpm and psdm, drawn by resistor_implants around them.
    """
    half = width / 2
    drawing.rect("polyres", left, yc - half, right, yc + half)
    drawing.rect("poly", left - head, yc - half, right + head, yc + half)
    drawing.rect("npc", left - 2.175, yc - half - 0.095, right + 2.175, yc + half + 0.095)
    for end, sign in ((right, 1), (left, -1)):
        drawing.rect("licon", end, yc - 0.095, end + sign * 2.0, yc + 0.095)
        drawing.rect("li", end - sign * 0.08, yc - half, end + sign * head, yc + half)
        for index in range(6):
            x = end + sign * (0.095 + index * 0.36)
            drawing.square("mcon", x, yc, 0.17)
        drawing.rect("met1", end - sign * 0.055, yc - 0.125, end + sign * 2.05, yc + 0.125)
    return left - 2.055, right + 2.055


def resistor_implants(drawing, left, right, y_low, y_high, width=0.35):
    """rpm and psdm around strips whose bodies run from left to right, centres from y_low to y_high."""
    half = width / 2
    drawing.rect("rpm", left - 2.28, y_low - half - 0.46, right + 2.28, y_high + half + 0.46)
    drawing.rect("psdm", left - 2.19, y_low - half - 0.11, right + 2.19, y_high + half + 0.11)


def mim(drawing, x0, y0, w, l):
    """cap_mim_m3_1 of w by l: met3 bottom plate, capm top plate from (x0, y0), met4 over a via3 grid.

    The bottom plate reaches 0.5 um left of the top plate, where the caller lands its via2s; the
    top plate is reached on met4.
    """
    drawing.rect("capm", x0, y0, x0 + w, y0 + l)
    drawing.rect("met3", x0 - 0.5, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    drawing.rect("met4", x0, y0, x0 + w, y0 + l)
    pitch = 0.4
    count_x = int((w - 0.4 - 0.2) / pitch) + 1
    count_y = int((l - 0.4 - 0.2) / pitch) + 1
    start_x = x0 + w / 2 - (count_x - 1) * pitch / 2
    start_y = y0 + l / 2 - (count_y - 1) * pitch / 2
    for ix in range(count_x):
        for iy in range(count_y):
            drawing.square("via3", start_x + ix * pitch, start_y + iy * pitch, 0.2)


def guard_ring(drawing, x0, y0, x1, y1):
    """p-tap ring 0.41 wide inside (x0, y0)-(x1, y1), contacted to li along its bottom and top."""
    for rx0, ry0, rx1, ry1 in ((x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1),
                               (x0, y0, x0 + 0.41, y1), (x1 - 0.41, y0, x1, y1)):
        drawing.rect("tap", rx0, ry0, rx1, ry1)
        drawing.rect("psdm", rx0 - 0.125, ry0 - 0.125, rx1 + 0.125, ry1 + 0.125)
    for y_side in (y0, y1 - 0.41):
        drawing.rect("li", x0 + 0.04, y_side + 0.12, x1 - 0.04, y_side + 0.29)
        for index in range(int((x1 - x0 - 0.4) / 0.34)):
            drawing.square("licon", x0 + 0.3 + index * 0.34, y_side + 0.205, 0.17)


def ring_tie(drawing, x, y0):
    """Contact from the bottom side of a guard ring at y0 up to a via2 on a met2 pad; returns the pad's height."""
    drawing.square("mcon", x, y0 + 0.205, 0.17)
    drawing.rect("met1", x - 0.145, y0 + 0.05, x + 0.145, y0 + 0.36)
    drawing.rect("met1", x - 0.13, y0 + 0.05, x + 0.13, y0 + 0.7)
    drawing.via1(x, y0 + 0.7)
    drawing.square("via2", x, y0 + 0.7, 0.2)
    drawing.rect("met2", x - 0.185, y0 + 0.54, x + 0.185, y0 + 0.86)
    return y0 + 0.7


def write(cells, output):
    """Write cells into one GDS library in um."""
    library = gdstk.Library("weat", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
