#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# olite_pump_dac.py   Common-centroid layout of the pump and DAC
# ------------------------------------------------------------------------------
"""Draw olite_pump_dac on sky130A layers.

Writes build/gds/olite_pump_dac.gds and the generated picture
doc/olite_pump_dac_layout.png. Run from the project's root.
"""

import os
import pathlib

import gdstk
import numpy

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Width and length in um, and fingers. Every long device is drawn as separate
# unit devices, so their counts stand here too.
SIZES = {
    "unit_source":       (11.3, 15,   1),   # PMOS unit, three in series
    "finger":            (0.5,  20,   1),   # NMOS mirror, two in series
    "unit_cascode":      (1,    1,    1),   # source cascode, lvt
    "unit_switch":       (1,    0.15, 1),
    "unit_branch":       (2,    1,    1),   # branch cascodes, lvt
    "pump_cascode":      (47,   1,    4),
    "pump_switch":       (12,   0.35, 2),
    "pump_branch":       (16,   0.5,  2),
    "replica_cascode":   (47,   1,    4),
    "replica_switch":    (12,   0.35, 2),
    "replica_branch":    (16,   0.5,  2),
    "diode_branch":      (24,   0.5,  4),
    "diode_switch":      (4,    0.15, 1),
    "diode_cascode":     (48,   1,    8),
    "sink_cascode":      (48,   1,    8),
    "sink_switch":       (4,    0.15, 1),
    "sink_branch":       (24,   0.5,  4),
    "midscale_cascode":  (8,    1,    1),
    "midscale_switch":   (0.65, 0.15, 1),
    "midscale_branch":   (4,    0.5,  1),
    "trim_switch":       (0.42, 0.15, 1),
}
COUNTS = {
    "units":            15,
    "pump_units":       47,
    "diode_fingers":    376,
    "midscale_fingers": 58,
    "trim_chains":      3,
    "trim_bits":        5,
}

GDS_PATH = pathlib.Path("build/gds/olite_pump_dac.gds")
PNG_PATH = pathlib.Path("doc/olite_pump_dac_layout.png")
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

PORTS = (["VDD", "VSS", "VBP", "VCP", "VCP2", "VBN", "VCN", "VCN2", "UP", "UPB", "DN", "DNB"]
         + [f"DEN{k}" for k in range(15)] + [f"DENB{k}" for k in range(15)]
         + ["SEN", "SENB"] + [f"TRIM{b}" for b in range(5)] + ["TOP", "DUMP"])

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
PINS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

GRID = 0.005
SD = 0.29            # source and drain length of the long devices
TAP_GAP = 0.27       # diffusion to tap
TAP_H = 0.41         # tap row height
IMPLANT = 0.125      # implant enclosure of diffusion
TRACK = 0.6          # m2 track pitch
TRUNK = 0.9          # m3 trunk pitch
CHANNEL_SLOTS = 9    # m2 tracks under the small devices
LOCAL = 5            # first track of a head's own nets


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, kind = LAYERS[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, name, x0, y0, x1, y1):
        number, kind = PINS[layer]
        self.box(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=kind))
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=kind))

    # contacts
    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.square("li", x, y, 0.165)
        self.square("m1", x, y, 0.15)

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.square("m1", x, y, 0.16)
        self.square("m2", x, y, 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("m2", x, y, 0.185)
        self.square("m3", x, y, 0.25)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.square("m3", x, y, 0.25)
        self.square("m4", x, y, 0.25)

    def stack(self, x, y, top, bottom="m1"):
        order = ["li", "m1", "m2", "m3", "m4"]
        steps = {"m1": self.mcon, "m2": self.via1, "m3": self.via2, "m4": self.via3}
        for layer in order[order.index(bottom) + 1:order.index(top) + 1]:
            steps[layer](x, y)

    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.165)
        self.square("licon", x, y, 0.085)
        self.square("npc", x, y, 0.185)
        self.mcon(x, y)

    def diff_contacts(self, x0, x1, y0, y1):
        """Licons over a diffusion rectangle, li and m1 over them."""
        nx = max(1, int((x1 - x0 - 0.17) / 0.34) + 1)
        ny = max(1, int((y1 - y0 - 0.17) / 0.34) + 1)
        xs = [snap((x0 + x1) / 2 + (i - (nx - 1) / 2) * 0.34) for i in range(nx)]
        ys = [snap((y0 + y1) / 2 + (j - (ny - 1) / 2) * 0.34) for j in range(ny)]
        for x in xs:
            for y in ys:
                self.square("licon", x, y, 0.085)
        self.box("li", xs[0] - 0.165, ys[0] - 0.165, xs[-1] + 0.165, ys[-1] + 0.165)
        mx = max(1, int((xs[-1] - xs[0]) / 0.36) + 1)
        my = max(1, int((ys[-1] - ys[0]) / 0.36) + 1)
        for i in range(mx):
            for j in range(my):
                cx = (xs[0] + xs[-1]) / 2 + (i - (mx - 1) / 2) * 0.36
                cy = (ys[0] + ys[-1]) / 2 + (j - (my - 1) / 2) * 0.36
                self.square("mcon", snap(cx), snap(cy), 0.085)
        self.box("m1", xs[0] - 0.15, ys[0] - 0.15, xs[-1] + 0.15, ys[-1] + 0.15)

    def mim_plate(self, x0, y0, side):
        """Top plate of a square MIM capacitor, covered by m4 through a via3 array."""
        self.box("capm", x0, y0, x0 + side, y0 + side)
        self.box("m4", x0, y0, x0 + side, y0 + side)
        count = int((side - 0.28 - 0.2) / 0.8) + 1
        start = (side - (count - 1) * 0.8) / 2
        for i in range(count):
            for j in range(count):
                self.square("via3", x0 + start + i * 0.8, y0 + start + j * 0.8, 0.1)

    def tap_row(self, x0, x1, y0, y1, kind, inset=0.04):
        """Substrate or well tap with its contacts."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT,
                 x1 + IMPLANT, y1 + IMPLANT)
        horizontal = x1 - x0 > y1 - y0
        dx, dy = (inset, 0.04) if horizontal else (0.04, inset)
        self.diff_contacts(x0 + dx, x1 - dx, y0 + dy, y1 - dy)


# ------------------------------------------------------------------------------
# Array plans
# ------------------------------------------------------------------------------
def reflect_pairs(cells, mirror):
    """Canonical cell of each point-symmetric pair, in order of distance."""
    seen, pairs = set(), []
    for cell in cells:
        if cell in seen:
            continue
        partner = mirror(cell)
        seen.update((cell, partner))
        pairs.append((cell, partner))
    return pairs


def nmos_plan():
    """Top and bottom net of every strip of the NMOS finger array.

    A finger is an upper device (drain to stack) and a lower device (stack to
    VSS) in adjacent strips that share the stack contact. Each group takes
    point-symmetric pairs of fingers, and the partner of a finger has its two
    strips in the opposite order, so every device set has its centroid at the
    centre of the array. The trim chains fill the middle band, each bit split
    into mirrored halves.
    """
    bands, strips = 7, 258
    middle = bands // 2
    grid = [[None] * strips for _ in range(bands)]
    groups = {}

    # trim chains in the middle band
    trim_width = 3 * sum(2 ** (5 - bit) for bit in range(5))
    first = (strips - trim_width) // 2
    halves = [(bit, "left") for bit in range(5)] + [(bit, "right") for bit in reversed(range(5))]
    strip = first
    for bit, side in halves:
        length = 2 ** (5 - bit)
        positions = range(length // 2) if side == "left" else range(length // 2, length)
        nets = ["VSS"] + [f"trim{bit}_chain{j}" for j in range(1, length)] + [f"trim{bit}_steer"]
        for position in positions:
            low, high = nets[position], nets[position + 1]
            top, bottom = (high, low) if position % 2 == 0 else (low, high)
            for _ in range(COUNTS["trim_chains"]):
                grid[middle][strip] = (top, bottom)
                groups.setdefault(f"trim{bit}", []).append((middle, strip))
                strip += 1

    # finger cells and their point-symmetric partners
    cells = [(band, cell) for band in range(bands) for cell in range(strips // 2)
             if grid[band][2 * cell] is None]
    centre = ((bands - 1) / 2, (strips // 2 - 1) / 2)
    cells.sort(key=lambda c: (abs(c[0] - centre[0]) * 21.5) ** 2 + (abs(c[1] - centre[1]) * 1.6) ** 2)
    pairs = reflect_pairs(cells, lambda c: (bands - 1 - c[0], strips // 2 - 1 - c[1]))

    # mid-scale sink spread evenly by distance, diode and sink on a checkerboard
    total = len(pairs)
    wanted = {"midscale": COUNTS["midscale_fingers"] // 2, "diode": COUNTS["diode_fingers"] // 2,
              "sink": COUNTS["diode_fingers"] // 2}
    assert sum(wanted.values()) == total
    step = total / wanted["midscale"]
    midscale = {int((k + 0.5) * step) for k in range(wanted["midscale"])}
    choice, left = [], dict(wanted)
    for index, (cell, _) in enumerate(pairs):
        if index in midscale:
            name = "midscale"
        else:
            name = "diode" if (cell[0] + cell[1]) % 2 == 0 else "sink"
            if left[name] == 0:
                name = "sink" if name == "diode" else "diode"
        left[name] -= 1
        choice.append(name)
    assert all(count == 0 for count in left.values())

    nets = {"diode": ("diode_drain", "diode_stack"), "sink": ("sink_drain", "sink_stack"),
            "midscale": ("sum", "midscale_stack")}
    for (cell, partner), name in zip(pairs, choice):
        drain, stack = nets[name]
        for (band, index), flipped in ((cell, False), (partner, True)):
            upper, lower = (2 * index + 1, 2 * index) if flipped else (2 * index, 2 * index + 1)
            grid[band][upper] = (drain, stack)
            grid[band][lower] = ("VSS", stack)
            groups.setdefault(name + "_upper", []).append((band, upper))
            groups.setdefault(name + "_lower", []).append((band, lower))
    return grid, groups


def pmos_plan():
    """Group of every three-strip stack slot of the PMOS array.

    The pump takes the centre and 23 pairs, the replica 22 pairs and a
    balanced triplet beside the centre, the units six pairs and the reflected
    triplet, so all three sets have their centroid at the centre. Units 2k and
    2k+1 sit at mirrored places, so every even code is centred as well.
    """
    bands, slots = 13, 9
    centre = (bands // 2, slots // 2)
    plan = {centre: "pump"}
    triplet = [(0, 1), (1, -1), (-1, 0)]
    for k, (dr, dc) in enumerate(triplet):
        plan[(centre[0] + dr, centre[1] + dc)] = "replica"
        plan[(centre[0] - dr, centre[1] - dc)] = f"unit{12 + k}"
    spares = [(band, 0) for band in range(4)]
    for band, slot in spares:
        plan[(band, slot)] = "spare"
        plan[(bands - 1 - band, slots - 1 - slot)] = "spare"

    cells = [(band, slot) for band in range(bands) for slot in range(slots) if (band, slot) not in plan]
    cells.sort(key=lambda c: ((c[0] - centre[0]) * 16.5) ** 2 + ((c[1] - centre[1]) * 35.4) ** 2)
    pairs = reflect_pairs(cells, lambda c: (bands - 1 - c[0], slots - 1 - c[1]))
    for k, (cell, partner) in enumerate(pairs[:6]):
        plan[cell], plan[partner] = f"unit{2 * k}", f"unit{2 * k + 1}"
    left = {"pump": COUNTS["pump_units"] // 2, "replica": COUNTS["pump_units"] // 2 - 1}
    for cell, partner in pairs[6:]:
        name = "pump" if (cell[0] + cell[1]) % 2 == 0 else "replica"
        if left[name] == 0:
            name = "replica" if name == "pump" else "pump"
        left[name] -= 1
        plan[cell] = plan[partner] = name
    assert all(count == 0 for count in left.values())
    mirrored = {partner for _, partner in pairs} | {(centre[0] - dr, centre[1] - dc) for dr, dc in triplet}
    return plan, mirrored


def centroid_offsets(groups, pitch_x, pitch_y):
    """Largest distance in um of each group's centroid from the array centre."""
    points = [p for members in groups.values() for p in members]
    centre = numpy.mean([p for p in points], axis=0)
    result = {}
    for name, members in groups.items():
        offset = numpy.mean(members, axis=0) - centre
        result[name] = float(numpy.hypot(offset[0] * pitch_y, offset[1] * pitch_x))
    return result


# ------------------------------------------------------------------------------
# Long-device arrays
# ------------------------------------------------------------------------------
class Array:
    """Bands of one-device-high strips under continuous gate sheets.

    Every band is a row of vertical diffusion strips crossed by one poly
    sheet, with a contact row at either end of the strips and a tap row
    between bands, so every source and drain lies within a micron of a tap.
    The sheet is contacted in a margin inside the dummy strips at both ends
    of the band; the dummies have their own poly on the rail. Contacts of one
    net next to each other in a row are joined by an m1 bar, rail contacts
    reach the tap rows directly, and every other net runs on m2 tracks over
    the sheet to m3 trunks beside the array.
    """

    def __init__(self, canvas, kind, x0, y0, width, length, pitch, bands, strips):
        self.canvas, self.kind = canvas, kind
        self.width, self.length, self.pitch = width, length, pitch
        self.bands, self.strips = bands, strips
        self.rail = "VSS" if kind == "n" else "VDD"
        self.height = 2 * SD + length
        self.band_pitch = self.height + 2 * TAP_GAP + TAP_H
        pdiff = kind == "p"
        self.licon_gap = 0.235 if pdiff else 0.19
        self.margin = self.licon_gap + 0.17 + 0.08          # sheet beyond the last strip
        self.dummy_gap = self.margin + 0.21 + 0.13             # diffusion gap to the dummy
        self.x0 = x0                                           # centre of strip 0
        self.y0 = y0                                           # bottom of the lowest tap row
        self.tracks = {}
        self.gate_points = {"left": [], "right": []}

    def strip_x(self, index):
        return self.x0 + index * self.pitch

    def band_y(self, band):
        """Bottom of the diffusion of band 0 .. bands+1 (0 and the last are dummies)."""
        return self.y0 + band * self.band_pitch + TAP_H + TAP_GAP

    def tap_y(self, row):
        return self.y0 + row * self.band_pitch

    @property
    def left(self):
        return self.strip_x(0) - self.width / 2

    @property
    def right(self):
        return self.strip_x(self.strips - 1) + self.width / 2

    def dummy_x(self, side):
        offset = self.dummy_gap + self.width / 2
        return self.left - offset if side == "left" else self.right + offset

    def dummy_licon_x(self, side):
        offset = self.width / 2 + self.licon_gap + 0.085
        return self.dummy_x(side) - offset if side == "left" else self.dummy_x(side) + offset

    def outer(self, side):
        """Outer edge of the dummy poly."""
        return (self.dummy_licon_x(side) - 0.165 if side == "left"
                else self.dummy_licon_x(side) + 0.165)

    def tap_x(self, side):
        return (self.outer("left") - 0.3 - TAP_H, self.outer("left") - 0.3) if side == "left" else \
            (self.outer("right") + 0.3, self.outer("right") + 0.3 + TAP_H)

    @property
    def top(self):
        return self.tap_y(self.bands + 2) + TAP_H

    # geometry
    def draw_frame(self, spares=None, spare_strips=3):
        """Taps, dummies, sheets and gate contacts.

        spares[band] names the side of an active band whose end slot holds a
        shorted spare stack; there the spare's own poly replaces the dummy
        strip and the gate contact, and the sheet is contacted on the other
        side only.
        """
        spares = spares or {}
        canvas = self.canvas
        implant = "nsdm" if self.kind == "n" else "psdm"
        tap_kind = "p" if self.kind == "n" else "n"
        x_left, x_right = self.tap_x("left")[0], self.tap_x("right")[1]
        for row in range(self.bands + 3):
            y = self.tap_y(row)
            canvas.tap_row(self.tap_x("left")[1], self.tap_x("right")[0], y, y + TAP_H, tap_kind, inset=0.1)
            canvas.box("li", x_left + 0.04, y + TAP_H / 2 - 0.165, x_right - 0.04, y + TAP_H / 2 + 0.165)
            canvas.box("m1", x_left, y + TAP_H / 2 - 0.275, x_right, y + TAP_H / 2 + 0.275)
        for side in ("left", "right"):
            x_a, x_b = self.tap_x(side)
            y_a, y_b = self.tap_y(0), self.top
            canvas.tap_row(x_a, x_b, y_a, y_b, tap_kind)
            canvas.box("m1", x_a - 0.07, y_a, x_b + 0.07, y_b)
        for band in range(self.bands + 2):
            y = self.band_y(band)
            canvas.box(implant, self.dummy_x("left") - self.width / 2 - IMPLANT - 0.01, y - 0.135,
                   self.dummy_x("right") + self.width / 2 + IMPLANT + 0.01, y + self.height + 0.135)
            spare = spares.get(band)
            for side in ("left", "right"):
                if side != spare:
                    self.draw_strip(self.dummy_x(side), y, self.rail, self.rail)
            dummy = band in (0, self.bands + 1)
            sheet_l = self.outer("left") if dummy else self.left - self.margin
            sheet_r = self.outer("right") if dummy else self.right + self.margin
            half = self.width / 2
            if spare == "left":
                sheet_l = self.strip_x(spare_strips) - half - 0.13
            if spare == "right":
                sheet_r = self.strip_x(self.strips - 1 - spare_strips) + half + 0.13
            canvas.box("poly", sheet_l, y + SD, sheet_r, y + SD + self.length)
            y_mid = y + SD + self.length / 2
            for side in ("left", "right"):
                if side == spare:
                    inner, outer = ((self.strip_x(spare_strips - 1) + half + 0.13, self.left)
                                    if side == "left" else
                                    (self.strip_x(self.strips - spare_strips) - half - 0.13, self.right))
                    xl = outer - self.licon_gap - 0.085 if side == "left" else outer + self.licon_gap + 0.085
                    canvas.box("poly", inner, y + SD, xl - 0.165 if side == "left" else xl + 0.165,
                           y + SD + self.length)
                    canvas.poly_contact(xl, y_mid)
                    x_tap = self.tap_x(side)[1] if side == "left" else self.tap_x(side)[0]
                    canvas.box("m1", min(xl, x_tap), y_mid - 0.15, max(xl, x_tap), y_mid + 0.15)
                    continue
                if not dummy:
                    piece = (self.outer(side), self.dummy_x(side) + (self.width / 2 + 0.13)
                             * (1 if side == "left" else -1))
                    canvas.box("poly", piece[0], y + SD, piece[1], y + SD + self.length)
                xl = self.dummy_licon_x(side)
                canvas.poly_contact(xl, y_mid)
                x_tap = self.tap_x(side)[1] if side == "left" else self.tap_x(side)[0]
                canvas.box("m1", min(xl, x_tap), y_mid - 0.15, max(xl, x_tap), y_mid + 0.15)
                if dummy:
                    continue
                xg = self.left - self.licon_gap - 0.085 if side == "left" else self.right + self.licon_gap + 0.085
                canvas.poly_contact(xg, y_mid)
                self.gate_points[side].append((xg, y_mid))
            for index in range(self.strips) if dummy else ():
                self.draw_strip(self.strip_x(index), y, self.rail, self.rail)

    def draw_strip(self, x, y, top, bottom):
        """One device; a rail contact reaches the tap row beside it."""
        canvas = self.canvas
        half = self.width / 2
        canvas.box("diff", x - half, y, x + half, y + self.height)
        for y_c, net, toward in ((y + SD / 2, bottom, -1), (y + self.height - SD / 2, top, 1)):
            canvas.diff_contacts(x - half + 0.04, x + half - 0.04, y_c - 0.085, y_c + 0.085)
            if net == self.rail:
                y_tap = y_c + toward * (SD / 2 + TAP_GAP + TAP_H / 2)
                reach = max(0.15, half - 0.15)
                canvas.box("m1", x - reach, min(y_c, y_tap), x + reach, max(y_c, y_tap))

    def draw_band(self, band, nets):
        """nets[i] = (top, bottom) of strip i in active band (1-based band)."""
        canvas = self.canvas
        y = self.band_y(band)
        for index, (top, bottom) in enumerate(nets):
            self.draw_strip(self.strip_x(index), y, top, bottom)

        # bars over runs of one net
        for row, y_c in ((1, y + self.height - SD / 2), (0, y + SD / 2)):
            index = 0
            while index < len(nets):
                end = index
                while end + 1 < len(nets) and nets[end + 1][1 - row] == nets[index][1 - row]:
                    end += 1
                if end > index:
                    canvas.box("m1", self.strip_x(index) - 0.15, y_c - 0.145, self.strip_x(end) + 0.15, y_c + 0.145)
                    if nets[index][1 - row] == self.rail:
                        y_tap = y_c + (1 if row else -1) * (SD / 2 + TAP_GAP + TAP_H / 2)
                        canvas.box("m1", self.strip_x(index) - 0.15, min(y_c, y_tap),
                               self.strip_x(end) + 0.15, max(y_c, y_tap))
                    canvas.box("li", self.strip_x(index) - self.width / 2 + 0.02, y_c - 0.165,
                           self.strip_x(end) + self.width / 2 - 0.02, y_c + 0.165)
                index = end + 1
        return y

    def stub(self, band, index, row, slot, net, via_x=None):
        """m1 from a contact into the sheet and a via onto m2 track slot."""
        canvas = self.canvas
        y = self.band_y(band)
        x = self.strip_x(index) if via_x is None else via_x
        if row == 0:
            y_c, y_t = y + SD / 2, y + SD + 0.6 + slot * TRACK
        else:
            y_c, y_t = y + self.height - SD / 2, y + SD + self.length - 0.6 - slot * TRACK
        canvas.box("m1", x - 0.16, min(y_c, y_t) - (0.15 if y_c < y_t else 0.16),
               x + 0.16, max(y_c, y_t) + (0.16 if y_c < y_t else 0.15))
        canvas.via1(x, y_t)
        self.tracks.setdefault((band, row, slot), [net, []])[1].append(x)
        return y_t

    def track_y(self, band, row, slot):
        y = self.band_y(band)
        return y + SD + 0.6 + slot * TRACK if row == 0 else y + SD + self.length - 0.6 - slot * TRACK

    def trunk_x(self, side, index):
        if side == "left":
            return self.tap_x("left")[0] - 1.0 - index * TRUNK
        return self.tap_x("right")[1] + 1.0 + index * TRUNK

    def draw_tracks(self, trunks):
        """m2 tracks to their trunks; returns the trunks' y extents."""
        canvas = self.canvas
        extent = {}
        for (band, row, slot), (net, xs) in self.tracks.items():
            y = self.track_y(band, row, slot)
            if net in trunks:
                side, index = trunks[net]
                xt = self.trunk_x(side, index)
                canvas.via2(xt, y)
                xs = xs + [xt]
                low, high = extent.get(net, (y, y))
                extent[net] = (min(low, y), max(high, y))
            canvas.box("m2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
        for net, (low, high) in extent.items():
            side, index = trunks[net]
            xt = self.trunk_x(side, index)
            canvas.box("m3", xt - 0.25, low - 0.25, xt + 0.25, high + 0.25)
        return extent

    def draw_gate_lines(self):
        canvas = self.canvas
        lines = {}
        for side, points in self.gate_points.items():
            for x, y in points:
                canvas.stack(x, y, "m3")
            x = points[0][0]
            low, high = min(p[1] for p in points), max(p[1] for p in points)
            canvas.box("m3", x - 0.25, low - 0.25, x + 0.25, high + 0.25)
            lines[side] = (x, low, high)
        return lines


def nmos_array(canvas, x0, y0):
    """Diode, pump sink, mid-scale sink and trim fingers; returns the array."""
    width, length, _ = SIZES["finger"]
    grid, groups = nmos_plan()
    array = Array(canvas, "n", x0, y0, width, length, 0.8, len(grid), len(grid[0]))
    array.draw_frame()
    fixed = {1: ["diode_drain", "sink_drain", "sum"],
             0: ["diode_stack", "sink_stack", "midscale_stack"]}
    for band, nets in enumerate(grid, start=1):
        array.draw_band(band, nets)
        for row in (1, 0):
            column = [n[1 - row] for n in nets]
            runs = []
            for index, net in enumerate(column):
                if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
                    runs[-1][2] = index
                else:
                    runs.append([net, index, index])
            slots = {net: k for k, net in enumerate(fixed[row])}
            count = {}
            for net, _, _ in runs:
                count[net] = count.get(net, 0) + 1
            for net, first, last in runs:
                if net == "VSS" or (net.startswith("trim") and "chain" in net and count[net] == 1):
                    continue
                if net not in slots:
                    slots[net] = len(slots)
                if net.startswith("trim"):
                    inner = first if first > len(column) // 2 else last
                    array.stub(band, inner, row, slots[net], net)
                else:
                    for index in range(first, last + 1):
                        array.stub(band, index, row, slots[net], net)
    trunks = {"diode_stack": ("left", 0), "sink_stack": ("left", 1), "midscale_stack": ("left", 2),
              "diode_drain": ("right", 0), "sink_drain": ("right", 1), "sum": ("right", 2)}
    for bit in range(5):
        trunks[f"trim{bit}_steer"] = ("right", 3 + bit)
    array.trunks = trunks
    array.extent = array.draw_tracks(trunks)
    array.gate_lines = array.draw_gate_lines()
    array.groups = groups
    return array


def pmos_array(canvas, x0, y0):
    """Pump, replica and unit source stacks; returns the array."""
    width, length, _ = SIZES["unit_source"]
    plan, mirrored = pmos_plan()
    bands, slots = 13, 9
    array = Array(canvas, "p", x0, y0, width, length, width + 0.5, bands, 3 * slots)
    spares = {}
    for (band, slot), name in plan.items():
        if name == "spare":
            spares[band + 1] = "left" if slot == 0 else "right"
    array.draw_frame(spares)
    canvas.box("nwell", array.tap_x("left")[0] - 0.3, array.tap_y(0) - 0.3,
           array.tap_x("right")[1] + 0.3, array.top + 0.3)
    groups = {}
    trunks = {"pump_stack1": ("left", 0), "pump_stack2": ("left", 1), "replica_stack1": ("left", 2),
              "replica_stack2": ("left", 3), "pump_drain": ("left", 4), "replica_drain": ("left", 5)}
    for k in range(COUNTS["units"]):
        trunks[f"unit{k}_drain"] = ("left", 6 + k)
    for band in range(1, bands + 1):
        nets = []
        for slot in range(slots):
            name = plan[(band - 1, slot)]
            if name == "spare":
                stack = [(array.rail, array.rail)] * 3
            else:
                prefix = name
                s1, s2, drain = f"{prefix}_stack1", f"{prefix}_stack2", f"{prefix}_drain"
                stack = [("VDD", s1), (s2, s1), (s2, drain)]
                if (band - 1, slot) in mirrored:
                    stack.reverse()
                group = "units" if name.startswith("unit") else name
                groups.setdefault(group, []).append((band - 1, 3 * slot + 1))
            nets.extend(stack)
        array.draw_band(band, nets)
        bottom_slots = {"pump_stack1": 0, "replica_stack1": 1, "pump_drain": 2, "replica_drain": 3}
        for index, (top, bottom) in enumerate(nets):
            if top in ("pump_stack2", "replica_stack2"):
                array.stub(band, index, 1, 0 if top.startswith("pump") else 1, top)
            if bottom in bottom_slots:
                array.stub(band, index, 0, bottom_slots[bottom], bottom)
            elif bottom.endswith("_drain"):
                bottom_slots[bottom] = len(bottom_slots)
                array.stub(band, index, 0, bottom_slots[bottom], bottom)
    array.trunks = trunks
    array.extent = array.draw_tracks(trunks)
    array.gate_lines = array.draw_gate_lines()
    array.groups = groups
    return array


# ------------------------------------------------------------------------------
# Cascodes, switches and trim
# ------------------------------------------------------------------------------
# Bare node between two gates in series. It keeps the LVT implant of a branch
# cascode 0.35 um clear of the switch gate beside it.
SHARED = 0.55


class Heads:
    """One row of small devices, bottom-aligned, gates up and diffusions down.

    Every contacted source and drain reaches its net's m2 track in the
    channel below the row. A gate on a bias or rail net rises in poly to its
    m2 lane above the row; a steering gate gets a via stack at a pad just
    above its device and an m3 riser down to the pin row.
    """

    def __init__(self, canvas, y_bottom, tallest, slots, lanes):
        self.canvas, self.y_b = canvas, y_bottom
        self.y_top = y_bottom + tallest
        self.slots, self.lanes = slots, lanes          # global net -> index
        self.tracks = {}                               # (kind, index, net) -> xs
        self.row_tracks = {}
        self.risers = []                               # (x, y, net)
        self.devices = []                              # (x0, x1, top, kind, lvt)

    def slot_y(self, index):
        return self.y_b - 0.8 - index * TRACK

    def lane_y(self, index):
        return self.y_top + 1.2 + index * TRACK

    @property
    def channel_bottom(self):
        return self.slot_y(CHANNEL_SLOTS)

    def fet(self, x0, kind, lvt, width, parts, local=None, riser_side=0):
        """parts alternate source or drain nets and (gate net, length)."""
        canvas, local = self.canvas, local or {}
        y0, y1 = self.y_b, self.y_b + width
        x, contacts, gates = x0, [], {}
        for part in parts:
            if isinstance(part, tuple):
                net, length = part
                gates.setdefault(net, []).append((x, x + length))
                x += length
            else:
                short = any(isinstance(p, tuple) and p[1] < 0.3 for p in parts)
                length = 0.35 if short else SD
                contacts.append((x + length / 2, part))
                canvas.diff_contacts(x + 0.04, x + length - 0.04, y0 + 0.04, y1 - 0.04)
                x += length
        canvas.box("diff", x0, y0, x, y1)
        self.devices.append((x0, x, y1, kind, lvt))
        self.connect(gates, contacts, y1 + 0.45 + riser_side, local)
        return x, contacts

    def chain(self, x0, kind, parts, local, shifts=None):
        """Devices in series in one diffusion.

        parts alternate nodes and gates (net, length, width, lvt). A node is a
        contacted net or None, which leaves the node between two gates bare.
        Every node is as wide as the wider gate beside it, and a bare node
        steps between the two widths at its middle. shifts[net] moves a
        riser's gate pad sideways.
        """
        canvas = self.canvas
        y0 = self.y_b
        short = any(isinstance(p, tuple) and p[1] < 0.3 for p in parts)
        x, contacts, gates = x0, [], {}
        for index, part in enumerate(parts):
            if isinstance(part, tuple):
                net, length, width, lvt = part
                canvas.box("diff", x, y0, x + length, y0 + width)
                gates.setdefault(net, []).append((x, x + length))
                if lvt:
                    self.devices.append((x, x + length, y0 + width, kind, True))
                x += length
                continue
            before = parts[index - 1][2] if index > 0 else 0
            after = parts[index + 1][2] if index + 1 < len(parts) else 0
            if part is None:
                canvas.box("diff", x, y0, x + SHARED / 2, y0 + before)
                canvas.box("diff", x + SHARED / 2, y0, x + SHARED, y0 + after)
                x += SHARED
                continue
            length = 0.35 if short else SD
            width = max(before, after)
            contacts.append((x + length / 2, part))
            canvas.diff_contacts(x + 0.04, x + length - 0.04, y0 + 0.04, y0 + width - 0.04)
            canvas.box("diff", x, y0, x + length, y0 + width)
            x += length
        y1 = y0 + max(p[2] for p in parts if isinstance(p, tuple))
        self.devices.append((x0, x, y1, kind, False))
        self.connect(gates, contacts, y1 + 0.45, local, shifts)
        return x, contacts

    def connect(self, gates, contacts, y_riser, local, shifts=None):
        """Gates up to their lanes or riser pads, nodes down to their tracks."""
        canvas, shifts = self.canvas, shifts or {}
        y0 = self.y_b

        # gates
        for net, spans in gates.items():
            centre = snap((spans[0][0] + spans[-1][1]) / 2 + shifts.get(net, 0))
            if net in self.lanes:
                y_pad = self.lane_y(self.lanes[net])
            else:
                y_pad = y_riser
            for a, b in spans:
                canvas.box("poly", a, y0 - 0.13, b, y_pad)
            canvas.box("poly", min(spans[0][0], centre - 0.165), y_pad - 0.165,
                       max(spans[-1][1], centre + 0.165), y_pad + 0.165)
            canvas.poly_contact(centre, y_pad)
            if net in self.lanes:
                canvas.via1(centre, y_pad)
                self.tracks.setdefault(("lane", self.lanes[net], net), []).append(centre)
            else:
                canvas.stack(centre, y_pad, "m3")
                self.risers.append((centre, y_pad, net))

        # sources and drains to their tracks
        for xc, net in contacts:
            index = self.slots[net] if net in self.slots else local[net]
            y_t = self.slot_y(index)
            canvas.box("m1", xc - 0.16, y_t - 0.16, xc + 0.16, y0 + 0.3)
            canvas.via1(xc, y_t)
            self.tracks.setdefault(("slot", index, net), []).append(xc)

    def close(self, extra=None):
        """Implants and local tracks of one head; global nets are left to the row."""
        extra = extra or {}
        x0, x1 = min(d[0] for d in self.devices), max(d[1] for d in self.devices)
        top = max(d[2] for d in self.devices)
        implant = "nsdm" if self.devices[0][3] == "n" else "psdm"
        self.canvas.box(implant, x0 - IMPLANT, self.y_b - IMPLANT, x1 + IMPLANT, top + IMPLANT)
        runs = []
        for a, b, height, _, lvt in self.devices:
            if not lvt:
                continue
            if runs and a - runs[-1][1] < 1.0:
                runs[-1][1], runs[-1][2] = b, max(runs[-1][2], height)
            else:
                runs.append([a, b, height])
        for a, b, height in runs:
            self.canvas.box("lvtn", a - 0.2, self.y_b - 0.2, b + 0.2, height + 0.2)
        self.devices = []
        for (kind, index, net), xs in self.tracks.items():
            if net in self.slots or kind == "lane":
                self.row_tracks.setdefault((kind, index, net), []).extend(xs)
                continue
            xs = xs + extra.get(net, [])
            y = self.slot_y(index)
            self.canvas.box("m2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
        self.tracks = {}

    def draw_row_tracks(self, extend=None):
        """Global tracks and lanes; extend[net] adds x positions to reach."""
        extend = extend or {}
        ends = {}
        for (kind, index, net), xs in self.row_tracks.items():
            xs = xs + extend.get(net, [])
            y = self.lane_y(index) if kind == "lane" else self.slot_y(index)
            self.canvas.box("m2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
            ends[net] = (min(xs) - 0.16, max(xs) + 0.16, y)
        return ends


def unit_head(heads, x, k):
    """Source cascode, then both branches in one diffusion about the steer contact."""
    w_c, l_c, _ = SIZES["unit_cascode"]
    w_s, l_s, _ = SIZES["unit_switch"]
    w_b, l_b, _ = SIZES["unit_branch"]
    local = {"drain": LOCAL, "steer": LOCAL + 1}
    names = {key: f"unit{k}_{key}" for key in local}
    slots = {names[key]: index for key, index in local.items()}
    right, _ = heads.fet(x, "p", True, w_c, [names["drain"], ("VCP", l_c), names["steer"]], slots)

    # The source of an idle branch cascode drifts and refills at every turn-on,
    # so top_side and dump_side are left as bare diffusion with no wire.
    branches = ["TOP", ("VCP2", l_b, w_b, True), None, (f"DENB{k}", l_s, w_s, False), names["steer"],
                (f"DEN{k}", l_s, w_s, False), None, ("VCP2", l_b, w_b, True), "DUMP"]
    right, _ = heads.chain(right + 0.9, "p", branches, slots, {f"DENB{k}": -0.2, f"DEN{k}": 0.2})
    drop = x - 0.8
    heads.close({names["drain"]: [drop]})
    return right, {names["drain"]: (drop, heads.slot_y(local["drain"]))}


def pump_head(heads, x, prefix):
    """Pump source or replica cascode, switches and branch cascodes."""
    w_c, l_c, nf_c = SIZES[f"{prefix}_cascode"]
    w_s, l_s, nf_s = SIZES[f"{prefix}_switch"]
    w_b, l_b, nf_b = SIZES[f"{prefix}_branch"]
    drain, steer = f"{prefix}_drain", f"{prefix}_steer"
    slots = {drain: LOCAL, steer: LOCAL + 1, f"{prefix}_top": LOCAL + 2, f"{prefix}_dump": LOCAL + 3,
             f"{prefix}_side": LOCAL + 2}

    right, _ = heads.fet(x, "p", True, w_c / nf_c, fingers(drain, steer, "VCP", l_c, nf_c), slots)
    if prefix == "pump":
        for gate, side, rail in (("UPB", "pump_top", "TOP"), ("UP", "pump_dump", "DUMP")):
            right, _ = heads.fet(right + 1.2, "p", True, w_s / nf_s, fingers(steer, side, gate, l_s, nf_s), slots)
            right, _ = heads.fet(right + 0.8, "p", True, w_b / nf_b, fingers(rail, side, "VCP2", l_b, nf_b), slots)
    else:
        right, _ = heads.fet(right + 1.2, "p", True, w_s / nf_s,
                             fingers(steer, "replica_side", "VSS", l_s, nf_s), slots)
        right, _ = heads.fet(right + 0.8, "p", True, w_b / nf_b,
                             fingers("ngate", "replica_side", "VCP2", l_b, nf_b), slots)
    drop = x - 0.8
    heads.close({drain: [drop]})
    return right, {drain: (drop, heads.slot_y(slots[drain]))}


def fingers(outer, inner, gate, length, count):
    parts = [outer]
    for index in range(count):
        parts += [(gate, length), inner if index % 2 == 0 else outer]
    return parts


def diode_head(heads, x):
    """Diode branch: cascode, closed switch and branch cascode onto ngate."""
    w_c, l_c, nf_c = SIZES["diode_cascode"]
    w_s, l_s, _ = SIZES["diode_switch"]
    w_b, l_b, nf_b = SIZES["diode_branch"]
    slots = {"diode_drain": LOCAL, "diode_steer": LOCAL + 1, "diode_side": LOCAL + 2}
    right, _ = heads.fet(x, "n", True, w_c / nf_c, fingers("diode_drain", "diode_steer", "VCN", l_c, nf_c), slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_s, ["diode_side", ("VDD", l_s), "diode_steer"], slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_b / nf_b, fingers("ngate", "diode_side", "VCN2", l_b, nf_b), slots)
    drop = x - 0.8
    heads.close({"diode_drain": [drop]})
    return right, {"diode_drain": (drop, heads.slot_y(LOCAL))}


def sink_head(heads, x):
    """Pump sink: cascode, steering pair and branch cascodes."""
    w_c, l_c, nf_c = SIZES["sink_cascode"]
    w_s, l_s, _ = SIZES["sink_switch"]
    w_b, l_b, nf_b = SIZES["sink_branch"]
    slots = {"sink_drain": LOCAL, "sink_steer": LOCAL + 1, "sink_top": LOCAL + 2, "sink_dump": LOCAL + 3}
    right, _ = heads.fet(x, "n", True, w_c / nf_c, fingers("sink_drain", "sink_steer", "VCN", l_c, nf_c), slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_s, ["sink_top", ("DN", l_s), "sink_steer"], slots)
    right, _ = heads.fet(right + 1.0, "n", True, w_s, ["sink_steer", ("DNB", l_s), "sink_dump"], slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_b / nf_b, fingers("TOP", "sink_top", "VCN2", l_b, nf_b), slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_b / nf_b, fingers("DUMP", "sink_dump", "VCN2", l_b, nf_b), slots)
    drop = x - 0.8
    heads.close({"sink_drain": [drop]})
    return right, {"sink_drain": (drop, heads.slot_y(LOCAL))}


def midscale_head(heads, x):
    """Mid-scale sink: cascode, steering pair and branch cascodes."""
    w_c, l_c, _ = SIZES["midscale_cascode"]
    w_s, l_s, _ = SIZES["midscale_switch"]
    w_b, l_b, _ = SIZES["midscale_branch"]
    slots = {"midscale_steer": LOCAL, "midscale_top": LOCAL + 1, "midscale_dump": LOCAL + 2}
    right, _ = heads.fet(x, "n", True, w_c, ["sum", ("VCN", l_c), "midscale_steer"], slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_s, ["midscale_top", ("SEN", l_s), "midscale_steer"], slots)
    right, _ = heads.fet(right + 1.0, "n", True, w_s, ["midscale_steer", ("SENB", l_s), "midscale_dump"], slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_b, ["TOP", ("VCN2", l_b), "midscale_top"], slots)
    right, _ = heads.fet(right + 0.8, "n", True, w_b, ["DUMP", ("VCN2", l_b), "midscale_dump"], slots)
    heads.close()
    return right


def trim_head(heads, x, bit):
    """Static trim steering of one bit; its gates come up from the inverters."""
    w, l, _ = SIZES["trim_switch"]
    steer = f"trim{bit}_steer"
    slots = {steer: LOCAL}
    right, _ = heads.fet(x, "n", False, w, [steer, (f"trim_off{bit}", l), "DUMP"], slots)
    gap = 3.0 - (right - x)
    right, _ = heads.fet(right + gap, "n", False, w, ["sum", (f"trim_on{bit}", l), steer], slots)
    drop = x - 0.8
    heads.close({steer: [drop]})
    return right, {steer: (drop, heads.slot_y(LOCAL))}


def inverters(canvas, kit, x_off, x_on, bit, y, y_pin):
    """Inverter and buffer of one trim bit, placed under the trim switches."""
    x = x_off - 2.0
    for offset in (0, 3.0):
        canvas.cell.add(gdstk.Reference(kit, (x + offset, y)))
    a_inv, y_inv, a_buf, y_buf = (x + 0.485, y + 1.195), (x + 0.885, y + 2.0), \
        (x + 3.485, y + 1.195), (x + 3.885, y + 0.6)
    for point in (a_inv, y_inv, a_buf, y_buf):
        canvas.square("mcon", *point, 0.085)

    # TRIM in from the pin row
    canvas.box("m1", x - 0.95, a_inv[1] - 0.15, a_inv[0] + 0.15, a_inv[1] + 0.15)
    canvas.stack(x - 0.8, a_inv[1], "m3")
    canvas.box("m3", x - 0.95, y_pin, x - 0.65, a_inv[1])
    canvas.label("m3", f"TRIM{bit}", x - 0.95, y_pin, x - 0.65, y_pin + 1.0)

    # inverter out to the buffer and the off switch
    canvas.box("m1", y_inv[0] - 0.15, y_inv[1] - 0.15, a_buf[0] + 0.15, y_inv[1] + 0.15)
    canvas.box("m1", a_buf[0] - 0.15, a_buf[1] - 0.15, a_buf[0] + 0.15, y_inv[1] + 0.15)
    canvas.stack(x_off, y_inv[1], "m3")

    # buffer out to the on switch
    canvas.box("m1", y_buf[0] - 0.15, y_buf[1] - 0.15, x_on + 0.16, y_buf[1] + 0.15)
    canvas.stack(x_on, y_buf[1], "m3")
    return y_inv[1], y_buf[1]


def inverter_row(canvas, x0, x1, y, x_vdd, y_vdd, y_vss):
    """Well, taps and rails of the trim inverters."""
    canvas.box("nwell", x0 - 0.5, y + 1.305, x1 + 0.5, y + 4.1)
    canvas.tap_row(x0, x1, y + 3.35, y + 3.76, "n")
    canvas.tap_row(x0, x1, y - 0.95, y - 0.54, "p")
    for level in (0.0, 2.72):
        canvas.box("m1", x0, y + level - 0.24, x1, y + level + 0.24)
    for xs in (x0 + 0.3, x1 - 0.3):
        canvas.box("m1", xs - 0.15, y + 2.72, xs + 0.15, y + 3.6)
        canvas.box("m1", xs - 0.15, y - 0.8, xs + 0.15, y)
    canvas.via1(x0 + 0.3, y + 2.72)
    canvas.box("m2", x_vdd - 0.16, y + 2.72 - 0.16, x0 + 0.46, y + 2.72 + 0.16)
    canvas.box("m2", x_vdd - 0.16, y + 2.72 - 0.16, x_vdd + 0.16, y_vdd)
    canvas.via1(x_vdd, y_vdd)
    canvas.via1(x1 - 0.3, y)
    canvas.box("m2", x1 - 0.46, y - 0.16, x1 + 1.0, y + 0.16)
    canvas.box("m2", x1 + 0.68, y - 0.16, x1 + 1.0, y_vss)
    canvas.via1(x1 + 0.84, y_vss)


def dump_caps(canvas, pmos, nmos, y_dump):
    """Two MIM capacitors from DUMP to VSS, stacked between the arrays.

    The bottom plate is held on the finger array's tap rows, and the top
    plates drop straight to the DUMP track, since no jog crosses the gap.
    """
    side = 22.3
    gap = 2.0
    x_low = pmos.tap_x("right")[1] + 1.5
    x_high = nmos.trunk_x(*nmos.trunks["midscale_stack"]) - 0.25 - 1.2
    ledge = 1.2
    x0 = snap((x_low + x_high - side - ledge) / 2)
    assert x_high - x_low > side + ledge + 0.3
    y0 = nmos.tap_y(1) + 1.0
    plate = (x0 - 0.14, y0 - 0.14, x0 + side + ledge, y0 + 2 * side + gap + 0.14)
    canvas.box("m3", *plate)

    # no via may sit under the capacitor, so the plate's ledge takes them
    for row in range(nmos.bands + 3):
        y = nmos.tap_y(row) + TAP_H / 2
        if not plate[1] + 0.4 < y < plate[3] - 0.4:
            continue
        x = x0 + side + ledge / 2
        canvas.box("m1", x, y - 0.2, nmos.tap_x("left")[1], y + 0.2)
        canvas.via1(x, y)
        canvas.via2(x, y)
    x_tab = x0 + side / 2
    for index in range(2):
        canvas.mim_plate(x0, y0 + index * (side + gap), side)
    canvas.box("m4", x_tab - 0.25, y_dump, x_tab + 0.25, y0 + side + gap)
    canvas.via3(x_tab, y_dump)
    canvas.via2(x_tab, y_dump)


def pmos_heads(heads, x, drops):
    """Pump, replica and unit heads from x; returns the right end."""
    x, found = unit_head(heads, x, 0)
    drops.update(found)
    for k in range(1, COUNTS["units"]):
        x, found = unit_head(heads, x + 3.0, k)
        drops.update(found)
    x, found = pump_head(heads, x + 3.0, "replica")
    drops.update(found)
    x, found = pump_head(heads, x + 3.0, "pump")
    drops.update(found)
    return x


def heads_row(canvas, lib, kit, pmos, nmos):
    """All small devices, their channel and lanes, jogs from the trunks, pins."""
    tallest = max(w / nf for name, (w, _, nf) in SIZES.items() if name not in ("unit_source", "finger"))
    y_b = -32.0
    # TOP keeps a free track between itself and DUMP
    slots = {"TOP": 0, "DUMP": 2, "ngate": 3, "sum": 4}
    lanes = {"VCP2": 0, "VCN2": 0, "VCP": 1, "VCN": 1, "VSS": 2, "VDD": 3}
    heads = Heads(canvas, y_b, tallest, slots, lanes)
    drops = {}

    # PMOS heads at the right end of their side, next to the sink, so TOP stays short
    scratch = Heads(Canvas(gdstk.Cell("scratch")), y_b, tallest, slots, lanes)
    width = pmos_heads(scratch, 0.0, {})
    p_right = pmos_heads(heads, pmos.right - 2.0 - width, drops)

    # NMOS heads
    x = nmos.left + 2.0
    x, found = diode_head(heads, x)
    drops.update(found)
    x, found = sink_head(heads, x + 3.0)
    drops.update(found)
    sum_drop = x + 3.0 - 0.8
    drops["sum"] = (sum_drop, heads.slot_y(slots["sum"]))
    x = midscale_head(heads, x + 3.0)
    trims = []
    for bit in range(COUNTS["trim_bits"]):
        x0 = x + 3.0
        x, found = trim_head(heads, x0, bit)
        drops.update(found)
        trims.append(bit)
    n_right = x

    # global tracks, lanes and their pins
    y_lo = heads.channel_bottom - 0.6
    y_hi = heads.lane_y(3) + 0.8
    x_edge = pmos.trunk_x("left", len(pmos.trunks)) - 2.0
    x_far = nmos.trunk_x("right", len(nmos.trunks)) + 2.0
    ngate_x = nmos.gate_lines["left"][0]
    ends = heads.draw_row_tracks({"ngate": [ngate_x],
                                  "sum": [sum_drop], "VCP": [x_edge], "VCP2": [x_edge],
                                  "VCN": [x_far], "VCN2": [x_far], "VDD": [x_edge], "VSS": [x_far]})
    for net in ("TOP", "DUMP", "VCP", "VCP2"):
        x0, _, y = ends[net]
        canvas.label("m2", net, x0, y - 0.16, x0 + 1.0, y + 0.16)
    for net in ("VCN", "VCN2"):
        _, x1, y = ends[net]
        canvas.label("m2", net, x1 - 1.0, y - 0.16, x1, y + 0.16)

    # taps above and below, well over the PMOS side
    spans = {"n": (pmos.tap_x("left")[0], pmos.tap_x("right")[1]),
             "p": (nmos.tap_x("left")[0], nmos.tap_x("right")[1])}
    for kind, (x0, x1) in spans.items():
        for y in (y_lo, y_hi):
            canvas.tap_row(x0, x1, y, y + TAP_H, kind)
            canvas.box("m1", x0, y + TAP_H / 2 - 0.2, x1, y + TAP_H / 2 + 0.2)
        for xs in (x0 + 0.2, x1 - 0.2):
            canvas.box("m1", xs - 0.2, y_lo, xs + 0.2, 0.2)
    canvas.box("nwell", spans["n"][0] - 0.3, y_lo - 0.3, spans["n"][1] + 0.3, 0.0)

    # rails onto their lanes
    _, _, y_vdd = ends["VDD"]
    x_vdd = spans["n"][0] + 0.2
    canvas.via1(x_vdd, y_vdd)
    _, _, y_vss = ends["VSS"]
    x_vss = spans["p"][1] - 0.2
    canvas.via1(x_vss, y_vss)
    canvas.box("m2", ends["VSS"][1] - 0.16, y_vss - 0.16, x_vss + 0.16, y_vss + 0.16)
    canvas.box("m2", x_vdd - 0.16, y_vdd - 0.16, ends["VDD"][0] + 0.16, y_vdd + 0.16)

    # jogs from the trunks
    jog = {"p": 0, "n": 0}
    for net, (x_d, y_d) in sorted(drops.items()):
        array = nmos if net in nmos.trunks else pmos
        side, index = array.trunks[net]
        x_t = array.trunk_x(side, index)
        key = array.kind
        y_j = -1.5 - jog[key] * 0.8
        jog[key] += 1
        low = array.extent[net][0]
        canvas.box("m3", x_t - 0.25, y_j - 0.25, x_t + 0.25, low)
        canvas.via3(x_t, y_j)
        canvas.box("m4", min(x_t, x_d) - 0.25, y_j - 0.25, max(x_t, x_d) + 0.25, y_j + 0.25)
        canvas.via3(x_d, y_j)
        canvas.box("m3", x_d - 0.25, y_d, x_d + 0.25, y_j)
        canvas.via2(x_d, y_d)

    # ngate from the finger array's gate line
    x_g, low, _ = nmos.gate_lines["left"]
    y_g = heads.slot_y(slots["ngate"])
    canvas.box("m3", x_g - 0.25, y_g, x_g + 0.25, low)
    canvas.via2(x_g, y_g)

    # steering gates down to the pin row, trim gates down to the inverters
    y_pin = y_lo - 9.0
    offs = {}
    for x_r, y_r, net in heads.risers:
        if net.startswith("trim_"):
            offs[net] = (x_r, y_r)
            continue
        canvas.box("m3", x_r - 0.15, y_pin, x_r + 0.15, y_r)
        canvas.label("m3", net, x_r - 0.15, y_pin, x_r + 0.15, y_pin + 1.0)
    y_inv = y_lo - 4.5
    for bit in trims:
        x_off, y_off = offs[f"trim_off{bit}"]
        x_on, y_on = offs[f"trim_on{bit}"]
        y_a, y_c = inverters(canvas, kit, x_off, x_on, bit, y_inv, y_pin)
        canvas.box("m3", x_off - 0.15, y_a, x_off + 0.15, y_off)
        canvas.box("m3", x_on - 0.15, y_c, x_on + 0.15, y_on)
    first, last = offs["trim_off0"][0] - 3.5, offs[f"trim_on{trims[-1]}"][0] + 1.0
    inverter_row(canvas, first, last, y_inv, spans["n"][1] - 1.0, y_lo + TAP_H / 2, y_lo + TAP_H / 2)
    dump_caps(canvas, pmos, nmos, heads.slot_y(slots["DUMP"]))
    return heads, ends, (p_right, n_right, y_lo, y_hi, y_inv, y_pin)


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
def build():
    lib = gdstk.Library("olite_pump_dac", unit=1e-6, precision=1e-9)
    top = lib.new_cell("olite_pump_dac")
    kit_lib = gdstk.read_gds(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS)
    kit = [c for c in kit_lib.cells if c.name == "sky130_fd_sc_hd__inv_1"][0]
    lib.add(kit)
    canvas = Canvas(top)
    pmos = pmos_array(canvas, 0, 0)
    nmos = nmos_array(canvas, pmos.trunk_x("right", 0) + 33, 0)
    for array in (pmos, nmos):
        offsets = centroid_offsets(array.groups, array.pitch, array.band_pitch)
        assert max(offsets.values()) < 1e-6, offsets
    heads_row(canvas, lib, kit, pmos, nmos)

    # bias and supply pins
    y_strap = pmos.top + 1.0
    for side in ("left", "right"):
        x, _, high = pmos.gate_lines[side]
        canvas.box("m3", x - 0.25, high, x + 0.25, y_strap)
        canvas.via3(x, y_strap)
    x_l, x_r = pmos.gate_lines["left"][0], pmos.gate_lines["right"][0]
    canvas.box("m4", x_l - 0.25, y_strap - 0.25, x_r + 0.25, y_strap + 0.25)
    canvas.label("m4", "VBP", x_l - 0.25, y_strap - 0.25, x_l + 1.0, y_strap + 0.25)
    x_vbn = pmos.trunk_x("left", 0)
    canvas.label("m4", "VBN", x_vbn - 0.5, y_strap - 0.25, x_vbn + 0.5, y_strap + 0.25)
    for array, net in ((pmos, "VDD"), (nmos, "VSS")):
        x0, x1 = array.tap_x("left")
        y = array.tap_y(array.bands // 2 + 1) + TAP_H / 2
        canvas.label("m1", net, x0 - 0.07, y - 0.275, x1 + 0.07, y + 0.275)
    labels = sorted({label.text for label in top.labels})
    assert labels == sorted(PORTS), set(labels) ^ set(PORTS)
    return lib, top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
PICTURE = [("nwell", (0.85, 0.95, 0.80), 0.5), ("diff", (0.20, 0.65, 0.25), 0.8),
           ("tap", (0.45, 0.45, 0.15), 0.8), ("poly", (0.85, 0.20, 0.20), 0.55),
           ("m1", (0.25, 0.35, 0.90), 0.45), ("m2", (0.70, 0.30, 0.80), 0.45),
           ("m3", (0.15, 0.70, 0.75), 0.55), ("m4", (0.95, 0.60, 0.15), 0.5),
           ("capm", (0.40, 0.40, 0.40), 0.5)]


def write_png(path, image):
    """Write an RGB array as PNG with the standard library alone."""
    import struct
    import zlib
    height, width, _ = image.shape
    rows = b"".join(b"\x00" + image[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return (struct.pack(">I", len(data)) + kind + data
                + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF))

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b""))


def picture(top, width=1400):
    """Layers of the flattened cell blended onto a white canvas."""
    flat = top.copy("picture").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    scale = (width - 1) / (x1 - x0)
    height = int((y1 - y0) * scale) + 1
    masks = {name: numpy.zeros((height, width), bool) for name, _, _ in PICTURE}
    numbers = {LAYERS[name]: name for name, _, _ in PICTURE}
    for polygon in flat.polygons:
        name = numbers.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        (a, b), (c, d) = polygon.bounding_box()
        i0, i1 = int((a - x0) * scale), int((c - x0) * scale) + 1
        j0, j1 = int((y1 - d) * scale), int((y1 - b) * scale) + 1
        masks[name][j0:j1, i0:i1] = True
    image = numpy.ones((height, width, 3))
    for name, colour, alpha in PICTURE:
        mask = masks[name][:, :, None]
        image = numpy.where(mask, image * (1 - alpha) + numpy.array(colour) * alpha, image)
    return (image * 255).round().astype(numpy.uint8)


def main():
    lib, top = build()
    GDS_PATH.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(GDS_PATH)
    write_png(PNG_PATH, picture(top))


if __name__ == "__main__":
    main()
