#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# olite_bias.py   Matched layout of the cascode bias tree
# ------------------------------------------------------------------------------
"""Draw olite_bias on sky130A layers.

Writes build/gds/olite_bias.gds and the generated picture
doc/olite_bias_layout.png. Run from the project's root.
"""

import pathlib
import sys

import gdstk
import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from olite_pump_dac import (SD, TAP_GAP, TAP_H, Array, Canvas, Heads, centroid_offsets,  # noqa: E402
                            fingers, picture, snap, write_png)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Width and length in um, and the number of drawn strips or fingers.
SIZES = {
    "input":          (4,     4,    10),   # NMOS mirror strips
    "vbp_sink":       (4.27,  4,    4),
    "vcp_sink":       (4,     4,    2),
    "input_cascode":  (4,     1,    10),
    "unit_source":    (11.3,  15,   1),    # PMOS unit, three in series
    "unit_cascode":   (1,     1,    4),    # lvt
    "unit_switch":    (1,     0.15, 4),
    "unit_branch":    (1,     1,    4),    # lvt
    "vcp_diode":      (0.42,  0.5,  1),
    "vcn_diode":      (0.42,  4,    1),
}
RESISTORS = [("VCP", "VCP2", 100), ("VCN2", "VCN", 98)]     # r0, r1, l
CAPS = [("VBP", "VDD"), ("VCP", "VDD"), ("VCP2", "VDD"),
        ("VBN", "VSS"), ("VCN", "VSS"), ("VCN2", "VSS")]
CAP_SIDE = 20.0

GDS_PATH = pathlib.Path("build/gds/olite_bias.gds")
PNG_PATH = pathlib.Path("doc/olite_bias_layout.png")
PORTS = ["VDD", "VSS", "IREF", "VBP", "VCP", "VCP2", "VBN", "VCN", "VCN2"]

RAW = {"polyres": (66, 13), "rpm": (86, 20)}
SPINE_PITCH = 1.0


def raw_box(cell, layer, x0, y0, x1, y1):
    number, kind = RAW[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------
def mirror_plan():
    """Drain net of every strip of the NMOS mirror band, mirrored about the centre."""
    half = ["VBN", "VBN", "VBP", "VBN", "VCP2", "VBN", "VBP", "VBN"]
    plan = half + half[::-1]
    counts = {net: plan.count(net) for net in set(plan)}
    assert counts == {"VBN": SIZES["input"][2], "VBP": SIZES["vbp_sink"][2], "VCP2": SIZES["vcp_sink"][2]}
    return plan


def source_plan():
    """Stack of every three-strip slot of the PMOS array.

    The two bands hold point-symmetric pairs of slots, and the second band
    has its stacks in the opposite order, so each series position of the VBP
    and VCN sources has its centroid at the centre of the array.
    """
    rows = [["vbp", "vcn", "vbp"], ["vbp", "vcn", "vbp"]]
    bands, groups = [], {}
    for band, names in enumerate(rows):
        nets = []
        for slot, name in enumerate(names):
            drain = "vbp_drain" if name == "vbp" else "VCN2"
            stack = [("VDD", f"{name}_stack1"), (f"{name}_stack2", f"{name}_stack1"),
                     (f"{name}_stack2", drain)]
            parts = ["upper", "middle", "lower"]
            if band == 1:
                stack.reverse()
                parts.reverse()
            for offset, part in enumerate(parts):
                groups.setdefault(f"{name}_{part}", []).append((band, 3 * slot + offset))
            nets.extend(stack)
        bands.append(nets)
    return bands, groups


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------
class MirrorArray(Array):
    """Finger array whose strips may differ in width."""

    def __init__(self, canvas, x0, y0, widths, length, pitch):
        super().__init__(canvas, "n", x0, y0, min(widths), length, pitch, 1, len(widths))
        self.widths = {snap(self.strip_x(index)): width for index, width in enumerate(widths)}

    def draw_strip(self, x, y, top, bottom):
        common = self.width
        self.width = self.widths.get(snap(x), common)
        super().draw_strip(x, y, top, bottom)
        self.width = common


class Spine:
    """m3 verticals, one per port, which every branch reaches on m2 or m4."""

    def __init__(self, canvas, x0):
        self.canvas = canvas
        self.x = {net: x0 + index * SPINE_PITCH for index, net in enumerate(PORTS)}
        self.bottom = None

    def reach(self, y):
        self.bottom = y if self.bottom is None else min(self.bottom, y)

    def branch(self, net, x, y):
        """m2 from x to the spine at height y."""
        x_s = self.x[net]
        self.canvas.box("m2", x - 0.16, y - 0.16, x_s + 0.16, y + 0.16)
        self.canvas.via2(x_s, y)
        self.reach(y)

    def lane(self, net, x, y):
        """m4 from x to the spine at height y."""
        x_s = self.x[net]
        self.canvas.box("m4", x - 0.25, y - 0.25, x_s + 0.25, y + 0.25)
        self.canvas.via3(x_s, y)
        self.reach(y)

    def draw(self, top):
        for net, x in self.x.items():
            self.canvas.box("m3", x - 0.25, self.bottom - 0.25, x + 0.25, top)
            self.canvas.label("m3", net, x - 0.25, top - 1.0, x + 0.25, top)


def band_stack_height(length):
    """One active band between two dummy bands, with all four tap rows."""
    return 3 * (2 * SD + length + 2 * TAP_GAP + TAP_H) + TAP_H


def drop(canvas, array, index, y_track):
    """m1 from a strip's top contact down to y_track, and a via onto m2."""
    x = array.strip_x(index)
    y_c = array.band_y(1) + array.height - SD / 2
    canvas.box("m1", x - 0.16, y_track - 0.16, x + 0.16, y_c + 0.15)
    canvas.via1(x, y_track)


def mirror_block(canvas, spine, x_centre, y0):
    """NMOS mirror band with the input cascode band above it."""
    width_a, length, _ = SIZES["input"]
    width_b = SIZES["vbp_sink"][0]
    plan = mirror_plan()
    pitch = 4.7
    widths = [width_b if net == "VBP" else width_a for net in plan]
    mirror = MirrorArray(canvas, x_centre - pitch * (len(plan) - 1) / 2, y0, widths, length, pitch)
    mirror.draw_frame()
    mirror.draw_band(1, [(net, "VSS") for net in plan])

    # drains to their tracks, gate line on the VBN track
    y = mirror.band_y(1)
    y_gate = y + SD + length / 2
    tracks = {"VBP": y + SD + length - 0.6, "VCP2": y + SD + length - 1.2, "VBN": y_gate}
    for index, net in enumerate(plan):
        drop(canvas, mirror, index, tracks[net])
    for x, y_g in mirror.gate_points["left"] + mirror.gate_points["right"]:
        canvas.stack(x, y_g, "m2")
    x_left = mirror.gate_points["left"][0][0]
    for net, y_t in tracks.items():
        spine.branch(net, x_left if net == "VBN" else mirror.strip_x(plan.index(net)), y_t)

    # input cascode, drain and gate on IREF, source on VBN
    w_c, l_c, count = SIZES["input_cascode"]
    cascode = Array(canvas, "n", x_centre - pitch * (count - 1) / 2, mirror.top + 1.0,
                    w_c, l_c, pitch, 1, count)
    cascode.draw_frame()
    cascode.draw_band(1, [("IREF", "VBN")] * count)
    y = cascode.band_y(1)
    x_last = cascode.strip_x(count - 1)
    for y_c, net in ((y + SD / 2, "VBN"), (y + cascode.height - SD / 2, "IREF")):
        canvas.via1(x_last, y_c)
        spine.branch(net, x_last, y_c)
    x_g, y_g = cascode.gate_points["right"][0]
    canvas.stack(x_g, y_g, "m2")
    spine.branch("IREF", x_g, y_g)

    # substrate taps to VSS
    for array in (mirror, cascode):
        x_a, x_b = array.tap_x("right")
        y = array.tap_y(0) + TAP_H / 2
        canvas.via1((x_a + x_b) / 2, y)
        spine.branch("VSS", (x_a + x_b) / 2, y)


def source_block(canvas, spine, x0, y0):
    """PMOS unit-source stacks, their taps and well."""
    width, length, _ = SIZES["unit_source"]
    bands, groups = source_plan()
    array = Array(canvas, "p", x0, y0, width, length, width + 0.5, len(bands), len(bands[0]))
    array.draw_frame()
    top_slots = {"vbp_stack2": 0, "vcn_stack2": 1}
    bottom_slots = {"vbp_stack1": 0, "vcn_stack1": 1, "vbp_drain": 2, "VCN2": 3}
    for band, nets in enumerate(bands, start=1):
        array.draw_band(band, nets)
        for index, (top, bottom) in enumerate(nets):
            if top in top_slots:
                array.stub(band, index, 1, top_slots[top], top)
            if bottom in bottom_slots:
                array.stub(band, index, 0, bottom_slots[bottom], bottom)
    trunks = {"vbp_stack1": ("left", 0), "vbp_stack2": ("left", 1), "vcn_stack1": ("left", 2),
              "vcn_stack2": ("left", 3), "vbp_drain": ("right", 0), "VCN2": ("right", 1)}
    array.trunks = trunks
    array.extent = array.draw_tracks(trunks)
    array.gate_lines = array.draw_gate_lines()
    array.groups = groups

    # VCN2 and the gate sheets out to the spine
    x_vcn2 = array.trunk_x(*trunks["VCN2"])
    for (band, row, slot), (net, _) in array.tracks.items():
        if net == "VCN2":
            spine.branch("VCN2", x_vcn2, array.track_y(band, row, slot))
    for x, y in array.gate_points["right"]:
        spine.branch("VBP", x, y)

    # taps to VDD
    x_a, x_b = array.tap_x("right")
    y = array.tap_y(0) + TAP_H / 2
    canvas.via1((x_a + x_b) / 2, y)
    spine.branch("VDD", (x_a + x_b) / 2, y)
    return array


def heads_block(canvas, spine, array, x0, y_top):
    """Source cascodes, closed switches, branch cascodes and both diodes."""
    slots = {"VBP": 0, "VCP": 1, "VDD": 2, "VSS": 3, "VCN": 4}
    local = {"vbp_drain": 5, "vbp_steer": 6, "vbp_side": 7}
    lanes = {"VCP": 0, "VCP2": 1, "VSS": 2, "VCN": 3}
    heads = Heads(canvas, y_top - 1.0, 1.0, slots, lanes)

    # PMOS devices under the sources
    w_c, l_c, n_c = SIZES["unit_cascode"]
    w_s, l_s, n_s = SIZES["unit_switch"]
    w_b, l_b, n_b = SIZES["unit_branch"]
    w_d, l_d, _ = SIZES["vcp_diode"]
    right, _ = heads.fet(x0, "p", True, w_c, fingers("vbp_drain", "vbp_steer", "VCP", l_c, n_c), local)
    right, _ = heads.fet(right + 0.9, "p", False, w_s,
                         fingers("vbp_side", "vbp_steer", "VSS", l_s, n_s), local)
    right, _ = heads.fet(right + 0.9, "p", True, w_b, fingers("VBP", "vbp_side", "VCP2", l_b, n_b), local)
    right, _ = heads.fet(right + 0.9, "p", False, w_d, ["VDD", ("VCP", l_d), "VCP"], local)
    x_drain = array.trunk_x(*array.trunks["vbp_drain"])
    heads.close({"vbp_drain": [x_drain]})
    p_right = right

    # VCN diode beyond the well
    w_n, l_n, _ = SIZES["vcn_diode"]
    x_n = max(p_right, array.tap_x("right")[1]) + 3.0
    n_right, _ = heads.fet(x_n, "n", False, w_n, ["VSS", ("VCN", l_n), "VCN"], local)
    heads.close()

    # vbp_drain trunk down to its track
    y_drain = heads.slot_y(local["vbp_drain"])
    low = array.extent["vbp_drain"][0]
    canvas.box("m3", x_drain - 0.25, y_drain - 0.25, x_drain + 0.25, low)
    canvas.via2(x_drain, y_drain)

    # taps below the channel, joined to their tracks
    y_lo = heads.channel_bottom - 0.6
    x_vdd, x_vss = x0 - 0.8, n_right + 0.8
    n_span = (min(x_vdd, array.tap_x("left")[0]) - 0.2, array.tap_x("right")[1])
    p_span = (x_n - 1.0, x_vss + 0.5)
    for kind, (a, b), x_j, net in (("n", n_span, x_vdd, "VDD"), ("p", p_span, x_vss, "VSS")):
        canvas.tap_row(a, b, y_lo, y_lo + TAP_H, kind)
        canvas.box("m1", a, y_lo + TAP_H / 2 - 0.2, b, y_lo + TAP_H / 2 + 0.2)
        y_t = heads.slot_y(slots[net])
        canvas.box("m1", x_j - 0.16, y_lo + TAP_H / 2, x_j + 0.16, y_t + 0.16)
        canvas.via1(x_j, y_t)
    canvas.box("nwell", n_span[0] - 0.3, y_lo - 0.3, n_span[1] + 0.3, array.top + 0.3)

    # every track and lane runs on to the spine
    extend = {net: [spine.x[net]] for net in PORTS}
    extend["VDD"].append(x_vdd)
    extend["VSS"].append(x_vss)
    heads.draw_row_tracks(extend)
    for kind, index, net in heads.row_tracks:
        y = heads.lane_y(index) if kind == "lane" else heads.slot_y(index)
        canvas.via2(spine.x[net], y)
        spine.reach(y)
    return y_lo


def resistor(canvas, x0, y, length):
    """Straight high-resistance poly resistor; returns both terminal points."""
    cell = canvas.cell
    head = 2.08
    x1 = x0 + length
    half = 0.175
    canvas.box("poly", x0 - head, y - half, x1 + head, y + half)
    raw_box(cell, "polyres", x0, y - half, x1, y + half)
    raw_box(cell, "rpm", x0 - head - 0.2, y - 0.635, x1 + head + 0.2, y + 0.635)
    canvas.box("psdm", x0 - head - 0.11, y - 0.285, x1 + head + 0.11, y + 0.285)
    canvas.box("npc", x0 - head - 0.095, y - 0.27, x1 + head + 0.095, y + 0.27)
    # contacts are the kit's 0.19 by 2.0 resistor slots placed as its PCell
    # places them, so that Magic reads the body as the drawn length
    ends = []
    for inner, sign in ((x0, -1), (x1, 1)):
        outer = inner + sign * 2.0
        canvas.box("licon", inner, y - 0.095, outer, y + 0.095)
        canvas.box("li", inner - sign * 0.08, y - half, outer + sign * 0.08, y + half)
        for k in range(6):
            canvas.square("mcon", inner + sign * (0.095 + k * 0.36), y, 0.085)
        canvas.box("m1", inner - sign * 0.055, y - 0.125, outer + sign * 0.05, y + 0.125)
        ends.append(inner + sign * 1.0)
    return ends


def resistor_block(canvas, spine, x0, y_top):
    """Both level shifters, each terminal on its own branch."""
    y = y_top
    for r0, r1, length in RESISTORS:
        left, right = resistor(canvas, x0, y, length)
        for x, net, offset in ((left, r0, 1.2), (right, r1, -1.2)):
            y_t = y + offset
            canvas.box("m1", x - 0.16, min(y, y_t) - 0.16, x + 0.16, max(y, y_t) + 0.16)
            canvas.via1(x, y_t)
            spine.branch(net, x, y_t)
        y -= 4.0


def cap_block(canvas, spine, x0, y0):
    """Six MIM decoupling capacitors on two bottom plates."""
    gap = 1.5
    xs = []
    x = x0
    for index, (_, bottom) in enumerate(CAPS):
        if index and bottom != CAPS[index - 1][1]:
            x += 1.5
        xs.append(x)
        x += CAP_SIDE + gap

    # bottom plates, VDD reached below and VSS above
    for rail, y_via in (("VDD", y0 - 0.9), ("VSS", y0 + CAP_SIDE + 0.9)):
        members = [xs[i] for i, (_, bottom) in enumerate(CAPS) if bottom == rail]
        a, b = members[0] - 0.5, members[-1] + CAP_SIDE + 0.5
        low, high = (y0 - 1.4, y0 + CAP_SIDE + 0.5) if rail == "VDD" else (y0 - 0.5, y0 + CAP_SIDE + 1.4)
        canvas.box("m3", a, low, b, high)
        for k in range(int((b - a - 1.0) / 2.0) + 1):
            canvas.via2(a + 0.5 + k * 2.0, y_via)
        spine.branch(rail, a + 0.5, y_via)

    # top plates, each on its own m4 lane
    for index, (net, _) in enumerate(CAPS):
        x = xs[index]
        canvas.mim_plate(x, y0, CAP_SIDE)
        y_lane = y0 + CAP_SIDE + 2.5 + (len(CAPS) - 1 - index) * 1.0
        x_tab = x + CAP_SIDE / 2
        canvas.box("m4", x_tab - 0.25, y0 + CAP_SIDE, x_tab + 0.25, y_lane + 0.25)
        spine.lane(net, x_tab, y_lane)
    return y0 + CAP_SIDE + 2.5 + len(CAPS) * 1.0


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
def build():
    lib = gdstk.Library("olite_bias", unit=1e-6, precision=1e-9)
    top = lib.new_cell("olite_bias")
    canvas = Canvas(top)

    # placement, left trunks of the PMOS array at x = 1
    width, length, _ = SIZES["unit_source"]
    probe = Array(Canvas(gdstk.Cell("probe")), "p", 0, 0, width, length, width + 0.5, 2, 9)
    x_sources = 1.25 - probe.trunk_x("left", 3)
    spine = Spine(canvas, x_sources + probe.tap_x("right")[1] + 10.5)

    sources = source_block(canvas, spine, x_sources, 0.0)
    y_lo = heads_block(canvas, spine, sources, sources.strip_x(3), -4.5)
    x_centre = (sources.strip_x(0) + sources.strip_x(sources.strips - 1)) / 2
    y_mirror = (y_lo - 2.0 - band_stack_height(SIZES["input_cascode"][1]) - 1.0
                - band_stack_height(SIZES["input"][1]))
    mirror_block(canvas, spine, x_centre, y_mirror)
    resistor_block(canvas, spine, sources.tap_x("left")[0] + 2.5, y_mirror - 4.0)
    y_lanes = cap_block(canvas, spine, sources.tap_x("left")[0], sources.top + 2.5)
    spine.draw(y_lanes + 1.5)

    # matching of the arrays
    offsets = centroid_offsets(sources.groups, sources.pitch, sources.band_pitch)
    assert max(offsets.values()) < 1e-6, offsets
    plan = mirror_plan()
    middle = (len(plan) - 1) / 2
    for net in set(plan):
        positions = [index for index, name in enumerate(plan) if name == net]
        assert abs(numpy.mean(positions) - middle) < 1e-9, net

    labels = [label.text for label in top.labels]
    assert labels == PORTS, labels
    return lib, top


def main():
    lib, top = build()
    GDS_PATH.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(GDS_PATH)
    write_png(PNG_PATH, picture(top, width=900))


if __name__ == "__main__":
    main()
