"""Layout of the Brokaw cell: python3 layout/brokaw_cell.py build/gds"""

import datetime
import os
import sys

import gdstk

from drawing import (ACTIV, CONT, CUTS, GATPOLY, METAL1, METAL2, METAL3, METAL5, METALS, NWELL, PIN_DATATYPE,
                     PSD, THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA1, VIA2, kit_pcell)

CELL = "brokaw_cell"

# Device sizes
NPN_CELL = "npn13G2"
LV_UNIT = {"w": "1u", "l": "10u", "ng": "1"}
LEG_COPY = {"w": "0.6u", "l": "3u", "ng": "1"}
SENSE_COPY = {"w": "0.3u", "l": "3u", "ng": "1"}
CASCODE = {"w": "4u", "l": "1u", "ng": "1"}
SENSE_CASCODE = {"w": "2u", "l": "1u", "ng": "1"}
DRIVER = {"w": "2u", "l": "1u", "ng": "1"}
COLLECTOR_CASCODE = {"w": "4u", "l": "1u", "ng": "1"}
BIAS_NMOS = {"w": "2u", "l": "4u", "ng": "1"}
LATCH_BREAKER = {"w": "2u", "l": "1u", "ng": "1"}
LEG_NMOS = {"w": "1.6u", "l": "1u", "ng": "1"}
LEG_MIRROR = {"w": "2u", "l": "5u", "ng": "1"}
COMPENSATION = {"w": "36.5u", "l": "36.5u"}
DECOUPLING = {"w": "25.8u", "l": "25.8u"}
RC_SEGMENTS = 4
RC_LENGTH = 100.0
RC = {"w": "0.5u", "l": f"{RC_LENGTH / RC_SEGMENTS:g}u", "b": "0",
      "NumberOfSegments": str(RC_SEGMENTS), "SegmentConnection": "Serial"}

# NPN array, bottom row first. 1 is Q1, 2 a unit of Q2, C a dummy on Q1's
# collector and S a dummy on ground.
NPN_PATTERN = ["CCCCC", "C222C", "S212S", "S222S", "SSSSS"]
NPN_PITCH = (6.7, 7.11)
RING_GAP = 1.0

# LV mirror units as (drain, gate), bottom row first, between two dummy
# columns. MP1 and MP3 are point-symmetric about the centre column, which holds
# both units of MPB1.
LV_PATTERN = [
    [("a1", "x1"), ("pb", "vbp"), ("a2", "x1")],
    [("a2", "x1"), ("pb", "vbp"), ("a1", "x1")],
]
LV_X = 2.5
LV_GAP = 0.92

# Small copies of the mirror's diode side as (size, drain, gate), right of the
# group in its bottom row, so that their drains reach channel C without a riser
COPIES = [(LEG_COPY, "pl", "x1"), (SENSE_COPY, "ps", "x1")]

# Delta-VBE leg mirror drains, one HV unit above each LV column, MVA in the centre
LEG_MIRROR_DRAINS = ["kickb", "kickb", "pv", "kickb", "kickb"]

# Delta-VBE leg resistors as (name, kind, segment length, segments, first
# net, last net, x). An even count of segments puts both ends at the bottom.
# RV2 sits beside RG, so that the rhigh parts of the ratio match. RV keeps its
# pSD 1.4 um from theirs, since rhigh's pSD and nSD must be identical (Rhi.b).
LEG_RESISTORS = [("rg", "rhigh", 33.0, 20, "vs", "nv", 48.0),
                 ("rv2", "rhigh", 33.0, 2, "vss", "ev2", 64.0),
                 ("rv", "rppd", 34.5, 10, "ev2", "ev", 67.1)]
SEGMENT_PITCH = 0.8

# Rows above the array
HV_PITCH = 3.0
BIAS_PITCH = 6.0
NMOS_X = 1.5
ROW_M = 35.8

# Wiring
TRACK_PITCH = 0.6
TRACK = 0.3
STUB = 0.28
VIA = 0.19
PAD = 0.29
INNER_PAD = 0.4
MIN_TRACK = 1.0
CONTACT = 0.16
CONTACT_PITCH = 0.5
STUB_CLEARANCE = 0.45
class Drawing:
    def __init__(self, top):
        self.top = top
        self.tracks = {}
        self.spans = {}
        self.stubs = []

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        """Cuts and pads from metal level low to metal level high (1 is Metal1)."""
        for level in range(low, high + 1):
            # Pads between two cuts meet the minimum metal area alone
            self.square(METALS[level - 1], x, y, PAD if level in (low, high) else INNER_PAD)
        for level in range(low, high):
            self.square(CUTS[level - 1], x, y, VIA)

    def contacts(self, x0, y0, x1, y1):
        """A row or column of contacts centred in a box."""
        count_x = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH) + 1)
        count_y = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH) + 1)
        start_x = (x0 + x1) / 2 - (count_x - 1) * CONTACT_PITCH / 2
        start_y = (y0 + y1) / 2 - (count_y - 1) * CONTACT_PITCH / 2
        for i in range(count_x):
            for j in range(count_y):
                self.square(CONT, start_x + i * CONTACT_PITCH, start_y + j * CONTACT_PITCH, CONTACT)

    def channel(self, name, base, nets):
        """Metal2 tracks of a routing channel, first net lowest."""
        for index, net in enumerate(nets):
            self.tracks[(name, net)] = base + index * TRACK_PITCH

    def reach(self, channel, net, x):
        span = self.spans.setdefault((channel, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def stub(self, channel, net, x, y, width=CONTACT):
        """Metal1 from a device terminal at (x, y) to its track, with Via1."""
        ty = self.tracks[(channel, net)]
        self.rect(METAL1, x - width / 2, y, x + width / 2, ty)
        self.via(x, ty, 1, 2)
        self.reach(channel, net, x)
        self.stubs.append((channel, net, x, min(y, ty) - PAD / 2, max(y, ty) + PAD / 2))

    def riser(self, net, x, channels, ends=()):
        """Metal3 across channels with Via2 on the net's track in each; ends are extra y."""
        ys = [self.tracks[(channel, net)] for channel in channels] + list(ends)
        self.rect(METAL3, x - TRACK / 2, min(ys) - PAD / 2, x + TRACK / 2, max(ys) + PAD / 2)
        for channel in channels:
            self.square(VIA2, x, self.tracks[(channel, net)], VIA)
            self.reach(channel, net, x)

    def draw_tracks(self):
        for (channel, net), (x0, x1) in self.spans.items():
            y = self.tracks[(channel, net)]
            if x1 - x0 < MIN_TRACK:
                x1 = x0 + MIN_TRACK
            self.rect(METAL2, x0 - PAD / 2, y - TRACK / 2, x1 + PAD / 2, y + TRACK / 2)

    def check_stubs(self):
        """Stubs of two nets in one channel must not touch; LVS would only see a short."""
        for index, (channel, net, x, y0, y1) in enumerate(self.stubs):
            for other in self.stubs[index + 1:]:
                if other[0] == channel and other[1] != net and abs(other[2] - x) < STUB_CLEARANCE \
                        and other[3] < y1 and y0 < other[4]:
                    raise RuntimeError(f"stubs of {net} and {other[1]} meet in {channel} at x {x:.2f}")

    def pin(self, layer, x, y, name, size=0.3):
        self.rect((layer[0], PIN_DATATYPE), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=PIN_DATATYPE))


def kit_npn(library):
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
    source = gdstk.read_gds(path)
    cell = [c for c in source.cells if c.name == NPN_CELL][0]
    for dependency in cell.dependencies(True):
        library.add(dependency)
    library.add(cell)
    return cell


def microns(value):
    return float(value.rstrip("u"))


class Mos:
    """A one-finger kit MOS placed with its active area's lower left at (x, y)."""

    def __init__(self, drawing, cell, size, x, y):
        self.drawing, self.x, self.y = drawing, x, y
        self.w, self.l = microns(size["w"]), microns(size["l"])
        drawing.top.add(gdstk.Reference(cell, (x, y)))
        self.left = x + 0.15
        self.right = x + self.l + 0.53
        self.gate_x = x + 0.34 + self.l / 2

    def terminal(self, side, channel, net, up):
        x = self.left if side == "left" else self.right
        self.drawing.stub(channel, net, x, self.y + (self.w if up else 0.0) + (-0.1 if up else 0.1))

    def gate(self, channel, net, up):
        """Poly head with one contact beyond the active area, then a stub."""
        d, g = self.drawing, self.gate_x
        if up:
            edge, sign = self.y + self.w, 1
        else:
            edge, sign = self.y, -1
        d.rect(GATPOLY, g - 0.25, edge, g + 0.25, edge + sign * 0.43)
        d.rect(CONT, g - 0.08, edge + sign * 0.2, g + 0.08, edge + sign * 0.36)
        d.rect(METAL1, g - 0.14, edge + sign * 0.15, g + 0.14, edge + sign * 0.41)
        d.stub(channel, net, g, edge + sign * 0.28, STUB)


def tap(d, x0, y0, x1, y1, p_type):
    d.rect(ACTIV, x0, y0, x1, y1)
    if p_type:
        d.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    d.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    d.rect(METAL1, x0, y0, x1, y1)


def npn_array(d, npn):
    px, py = NPN_PITCH
    rows = len(NPN_PATTERN)
    cols = len(NPN_PATTERN[0])

    # Channels with the collectors of the row below and the bases and emitters of the row above
    below = {1: ["c1"], 2: ["c1", "c2"], 3: ["c2", "c1"], 4: ["c2"]}
    above = {0: ["vbg"], 1: ["vbg", "e2"], 2: ["vbg", "e2", "e1"], 3: ["vbg", "e2"]}
    for row, nets in below.items():
        d.channel(f"n{row}", (row - 1) * py + 1.75, nets)
    for row, nets in above.items():
        for index, net in enumerate(nets):
            d.tracks[(f"n{row}", net)] = row * py - 1.76 - index * TRACK_PITCH

    # Substrate ring
    gap = RING_GAP
    inner = (-3.15 - gap, -3.13 - gap, (cols - 1) * px + 3.15 + gap, (rows - 1) * py + 3.58 + gap)
    ring = 0.6
    x0, y0, x1, y1 = inner
    for box in ((x0 - ring, y0 - ring, x1 + ring, y0), (x0 - ring, y1, x1 + ring, y1 + ring),
                (x0 - ring, y0, x0, y1), (x1, y0, x1 + ring, y1)):
        tap(d, *box, p_type=True)

    for row, line in enumerate(NPN_PATTERN):
        for col, kind in enumerate(line):
            x, y = col * px, row * py
            d.top.add(gdstk.Reference(npn, (x, y)))
            if kind == "S":
                # Collector, base and emitter strapped on one side, then to the ring
                side = -1 if col == 0 else 1
                bar = x + side * 1.35
                d.rect(METAL1, x + side * 0.9, y - 1.26, bar + side * 0.15, y - 1.02)
                d.rect(METAL1, x + side * 0.9, y + 1.01, bar + side * 0.15, y + 1.25)
                d.rect(METAL1, bar - 0.15, y - 1.26, bar + 0.15, y + 1.25)
                d.rect(METAL2, x + side * 0.8, y - 0.3, bar + side * 0.25, y + 0.3)
                d.square(VIA1, bar, y, VIA)
                if col in (0, cols - 1):
                    edge = x0 - ring / 2 if col == 0 else x1 + ring / 2
                    d.rect(METAL1, edge, y - 0.15, bar, y + 0.15)
                else:
                    d.rect(METAL1, bar - 0.15, y, bar + 0.15, y1 + ring / 2)
                continue
            collector = {"1": "c1", "2": "c2", "C": "c1"}[kind]
            emitter = {"1": "e1", "2": "e2", "C": "vbg"}[kind]
            d.stub(f"n{row + 1}", collector, x + 0.5, y + 1.1, STUB)
            d.stub(f"n{row}", "vbg", x - 0.5, y - 1.1, STUB)
            d.square(VIA2, x, y, VIA)
            d.rect(METAL3, x - TRACK / 2, y + PAD / 2, x + TRACK / 2, d.tracks[(f"n{row}", emitter)] - PAD / 2)
            d.square(VIA2, x, d.tracks[(f"n{row}", emitter)], VIA)
            d.reach(f"n{row}", emitter, x)

    # Spines on the left
    spines = {"vbg": -5.2, "e2": -6.0, "e1": -6.8, "c2": -7.6, "c1": -8.4}
    for net, sx in spines.items():
        channels = [name for (name, n) in d.tracks if n == net and name.startswith("n")]
        if net in ("c1", "c2"):
            d.riser(net, sx, channels + ["A"])
        else:
            top_y = max(d.tracks[(channel, net)] for channel in channels) + 1.0
            d.riser(net, sx, channels, ends=[top_y])
            d.pin(METAL3, sx, top_y - 0.3, net, 0.2)
    return inner, ring


def build(out_folder):
    library = gdstk.Library(CELL)
    top = library.new_cell(CELL)
    d = Drawing(top)
    folder = os.path.join(out_folder, "pcells")

    npn = kit_npn(library)
    lv = kit_pcell(library, "pmos", LV_UNIT, f"{CELL}_lv_unit", folder)
    copies = {"pl": kit_pcell(library, "pmos", LEG_COPY, f"{CELL}_leg_copy", folder),
              "ps": kit_pcell(library, "pmos", SENSE_COPY, f"{CELL}_sense_copy", folder)}
    cascode = kit_pcell(library, "pmosHV", CASCODE, f"{CELL}_cascode", folder)
    sense_cascode = kit_pcell(library, "pmosHV", SENSE_CASCODE, f"{CELL}_sense_cascode", folder)
    driver = kit_pcell(library, "pmosHV", DRIVER, f"{CELL}_driver", folder)
    collector_cascode = kit_pcell(library, "nmosHV", COLLECTOR_CASCODE, f"{CELL}_collector_cascode", folder)
    bias = kit_pcell(library, "nmosHV", BIAS_NMOS, f"{CELL}_bias", folder)
    breaker = kit_pcell(library, "nmosHV", LATCH_BREAKER, f"{CELL}_latch_breaker", folder)
    leg_nmos = kit_pcell(library, "nmosHV", LEG_NMOS, f"{CELL}_leg_nmos", folder)
    leg_mirror = kit_pcell(library, "pmosHV", LEG_MIRROR, f"{CELL}_leg_mirror", folder)
    compensation = kit_pcell(library, "cmim", COMPENSATION, f"{CELL}_compensation", folder)
    decoupling = kit_pcell(library, "cmim", DECOUPLING, f"{CELL}_decoupling", folder)
    resistor = kit_pcell(library, "rhigh", RC, f"{CELL}_rc", folder)

    # Rows and channels above the NPN array, bottom to top
    nmos_top = max(microns(COLLECTOR_CASCODE["w"]), microns(BIAS_NMOS["w"]))
    hv_top = max(microns(size["w"]) for size in (CASCODE, SENSE_CASCODE, DRIVER))
    lv_w, lv_l = microns(LV_UNIT["w"]), microns(LV_UNIT["l"])
    lv_pitch = lv_l + 0.68 + LV_GAP
    channels = [("B", ["pv", "kickb", "kickn", "x1", "vref", "y", "vbp", "sense", "vcp"]),
                ("C", ["pc", "ps", "pl", "vdd", "a1", "a2", "pb"]),
                ("L01", ["x1", "vbp", "vdd", "a1", "pb", "a2"]),
                ("L2", ["x1", "vbp", "vdd", "kickb", "pv"])]
    span = {name: (len(nets) - 1) * TRACK_PITCH for name, nets in channels}
    y_m = ROW_M
    base_b = y_m + nmos_top + 1.1
    y_p = base_b + span["B"] + 1.1
    base_c = y_p + hv_top + 0.7
    y_l = [base_c + span["C"] + 0.7]
    base_l01 = y_l[0] + lv_w + 1.0
    y_l.append(base_l01 + span["L01"] + 0.7)
    base_l2 = y_l[1] + lv_w + 1.0
    y_v = base_l2 + span["L2"] + 1.1
    d.channel("A", y_m - 1.8, ["c1", "c2", "vs"])
    d.channel("D", -7.4, ["qvc", "nv", "ev", "vs", "vss", "ev2"])
    for (name, nets), base in zip(channels, (base_b, base_c, base_l01, base_l2)):
        d.channel(name, base, nets)

    inner, ring = npn_array(d, npn)
    ring_top = inner[3] + ring / 2

    # MN5, collector cascodes and bias leg NMOS, gates up; their gate and drain
    # stubs sit between those of the PMOS row above
    cascodes = ((leg_nmos, LEG_NMOS, "vs", "kickb"), (collector_cascode, COLLECTOR_CASCODE, "c1", "x1"),
                (collector_cascode, COLLECTOR_CASCODE, "c2", "y"))
    for index, (cell, size, source, drain) in enumerate(cascodes):
        device = Mos(d, cell, size, NMOS_X + index * HV_PITCH, y_m)
        d.stub("A", source, device.left, y_m + 0.1)
        device.gate("B", "kickb", True)
        device.terminal("right", "B", drain, True)
    for index, drain in enumerate(("vbp", "kickn", "vcp")):
        device = Mos(d, bias, BIAS_NMOS, NMOS_X + len(cascodes) * HV_PITCH - 0.75 + index * BIAS_PITCH, y_m)
        d.rect(METAL1, device.left - 0.08, ring_top, device.left + 0.08, y_m + 0.1)
        device.gate("B", "kickn", True)
        device.terminal("right", "B", drain, True)

    # MNVC right of the array, its source straight down to QVB on Metal3
    device = Mos(d, leg_nmos, LEG_NMOS, inner[2] + ring + 1.05, y_m)
    d.via(device.left, y_m + 0.3, 1, 3)
    d.riser("qvc", device.left, ["D"], ends=[y_m + 0.3])
    device.gate("B", "kickb", True)
    device.terminal("right", "B", "pv", True)
    nmos_end = device.x + device.l + 0.68

    # Latch breaker left of the cascodes, so only vref's track grows and y's stays as it was
    breaker_x = NMOS_X - HV_PITCH
    device = Mos(d, breaker, LATCH_BREAKER, breaker_x, y_m)
    d.stub("A", "vs", device.left, y_m + 0.1)
    device.gate("B", "vref", True)
    device.terminal("right", "B", "x1", True)
    d.rect(THICK_OXIDE, breaker_x - 0.27, y_m - 0.62, nmos_end + 0.27, y_m + nmos_top + 0.62)

    # HV PMOS row of cascodes and driver units, gates down
    row = [(cascode, CASCODE, "pb", "vbp", "vcp"),
           (cascode, CASCODE, "a1", "x1", "vcp"),
           (cascode, CASCODE, "a2", "y", "vcp")]
    row += [(driver, DRIVER, "vdd", "vref", "y")] * 5
    row += [(cascode, CASCODE, "pl", "kickn", "vcp"),
            (sense_cascode, SENSE_CASCODE, "ps", "sense", "vcp"),
            (cascode, CASCODE, "pc", "vcp", "vcp")]
    for index, (cell, size, source, drain, gate) in enumerate(row):
        device = Mos(d, cell, size, HV_PITCH * index, y_p)
        device.terminal("left", "C", source, True)
        device.terminal("right", "B", drain, False)
        device.gate("B", gate, False)
    p_end = device.x + device.l + 0.68
    d.rect(THICK_OXIDE, -0.62, y_p - 0.62, p_end + 0.62, y_p + hv_top + 0.62)
    for x in (-2.4, p_end + 1.3):
        tap(d, x, y_p + 1.0, x + 1.0, y_p + 2.0, p_type=False)
        d.stub("C", "vdd", x + 0.5, y_p + 1.9)

    # LV mirror group, with the small copies right of its bottom row
    lv_end = LV_X + 4 * lv_pitch + lv_l + 0.68
    end = lv_end
    for size, drain, gate in COPIES:
        device = Mos(d, copies[drain], size, end + LV_GAP, y_l[0])
        device.terminal("left", "C", "vdd", False)
        device.terminal("right", "C", drain, False)
        device.gate("L01", gate, True)
        end = device.x + device.l + 0.68
    row_ends = [end, lv_end]
    for level, y in enumerate(y_l):
        nets = [("vdd", "vdd")] + LV_PATTERN[level] + [("vdd", "vdd")]
        below, above = ("C", "L01") if level == 0 else ("L01", "L2")
        for col, (drain, gate) in enumerate(nets):
            device = Mos(d, lv, LV_UNIT, LV_X + col * lv_pitch, y)
            device.terminal("left", below, "vdd", False)
            device.terminal("right", below, drain, False)
            device.gate(above, gate, True)
        for x in (0.6, row_ends[level] + 0.62):
            tap(d, x, y, x + 1.0, y + 1.0, p_type=False)
            d.stub(below, "vdd", x + 0.5, y + 0.1)

    # Delta-VBE leg mirror above the LV group, gates down
    for col, drain in enumerate(LEG_MIRROR_DRAINS):
        device = Mos(d, leg_mirror, LEG_MIRROR, LV_X + col * lv_pitch, y_v)
        device.terminal("left", "L2", "vdd", False)
        device.terminal("right", "L2", drain, False)
        device.gate("L2", "pv", False)
    leg_w = microns(LEG_MIRROR["w"])
    d.rect(THICK_OXIDE, LV_X - 0.27, y_v - 0.62, lv_end + 0.27, y_v + leg_w + 0.62)
    # N-taps at both ends and along the top, so the middle units keep LU.a
    strip = y_v + leg_w + 1.0
    for x in (0.6, lv_end + 0.62):
        tap(d, x, y_v, x + 1.0, y_v + leg_w, p_type=False)
        d.stub("L2", "vdd", x + 0.5, y_v + 0.1)
        d.rect(METAL1, x, y_v, x + 1.0, strip + 1.0)
    tap(d, 0.6, strip, lv_end + 1.62, strip + 1.0, p_type=False)
    d.rect(NWELL, -2.9, y_p - 0.62, row_ends[0] + 2.2, strip + 1.8)
    for index, net in enumerate(("kickb", "pv")):
        d.riser(net, nmos_end + 1.3 + 0.8 * index, ["B", "L2"])

    # Risers on the left of the PMOS rows
    for index, net in enumerate(("x1", "vbp", "vdd", "a1", "a2", "pb")):
        used = [name for name, _ in channels if (name, net) in d.spans]
        d.riser(net, -3.6 - 0.8 * index, used)

    # VCP resistor, turned so that both ends face up
    rc_x, rc_y = 38.0 + 2 * RC_SEGMENTS - 1.5, 31.6
    top.add(gdstk.Reference(resistor, (rc_x, rc_y), rotation=3.141592653589793))
    rc_ends = {"pc": rc_x - 0.25, "vdd": rc_x - 0.25 - 2 * (RC_SEGMENTS - 1)}
    for net, x in rc_ends.items():
        d.via(x, rc_y + 0.28, 1, 3)
        d.riser(net, x, ["C"], ends=[rc_y + 0.28])

    # Delta-VBE leg NPNs below the array: QVA a diode on nv with its emitter
    # on the ring, QVB with its base on QVA's strap
    qx, qy = 3 * NPN_PITCH[0], inner[1] - ring - 4.6
    qx2 = qx + NPN_PITCH[0]
    for x in (qx, qx2):
        top.add(gdstk.Reference(npn, (x, qy)))
    d.rect(METAL1, qx + 0.9, qy + 1.01, qx + 1.5, qy + 1.25)
    d.rect(METAL1, qx + 0.9, qy - 1.26, qx2 - 0.9, qy - 1.02)
    d.rect(METAL1, qx + 1.2, qy - 1.26, qx + 1.5, qy + 1.25)
    d.rect(METAL2, qx - 1.6, qy - 0.3, qx - 0.8, qy + 0.3)
    d.square(VIA1, qx - 1.35, qy, VIA)
    d.rect(METAL1, qx - 1.5, qy - 0.15, qx - 1.2, inner[1] - ring / 2)
    d.stub("D", "nv", qx + 1.35, qy + 1.1, STUB)
    d.stub("D", "qvc", qx2 + 0.5, qy + 1.1, STUB)
    d.square(VIA2, qx2, qy, VIA)
    d.riser("ev", qx2, ["D"], ends=[qy])
    d.stub("D", "vss", inner[2] + ring / 2, inner[1] - ring / 2, PAD)
    d.riser("vs", inner[2] + ring + 3.5, ["D", "A"])

    # Delta-VBE leg resistors right of the VCP resistor, ends down to channel D
    head_y = -3.0
    for name, kind, length, segments, first, last, x in LEG_RESISTORS:
        parameters = {"w": "0.5u", "l": f"{length:g}u", "b": "0", "NumberOfSegments": str(segments),
                      "SegmentConnection": "Serial", "SegmentSpacing": f"{SEGMENT_PITCH:g}u"}
        cell = kit_pcell(library, kind, parameters, f"{CELL}_{name}", folder)
        top.add(gdstk.Reference(cell, (x, head_y + 0.28)))
        d.stub("D", first, x + 0.25, head_y, STUB)
        d.stub("D", last, x + 0.25 + (segments - 1) * SEGMENT_PITCH, head_y, STUB)

    # Capacitors in a column on the right, each with a TopMetal1 tab from its top
    # plate and a Metal5 tab from its bottom plate to risers on its left
    cap_x = 82.0
    caps = [(compensation, COMPENSATION, "c2", "A", 78.0, True, "vref", "B", 78.8),
            (decoupling, DECOUPLING, "vdd", "C", 78.0, False, "vbp", "B", 79.6),
            (decoupling, DECOUPLING, "vdd", "C", 78.0, False, "vcp", "B", 80.4)]
    y = qy - 3.2
    for cell, size, top_net, top_channel, top_x, top_low, bottom_net, bottom_channel, bottom_x in caps:
        side = microns(size["l"])
        top.add(gdstk.Reference(cell, (cap_x, y)))
        top_y, bottom_y = (y + 3.0, y + side - 3.0) if top_low else (y + side - 3.0, y + 3.0)

        d.rect(TOPMETAL1, top_x - 0.63, top_y - 0.82, cap_x + 1.5, top_y + 0.82)
        d.square(TOPVIA1, top_x, top_y, 0.42)
        d.square(METAL5, top_x, top_y, 0.62)
        d.via(top_x, top_y, 3, 5)
        d.riser(top_net, top_x, [top_channel], ends=[top_y])

        d.rect(METAL5, bottom_x - 0.15, bottom_y - 0.3, cap_x - 0.3, bottom_y + 0.3)
        d.via(bottom_x, bottom_y, 3, 5)
        d.riser(bottom_net, bottom_x, [bottom_channel], ends=[bottom_y])
        y += microns(size["w"]) + 2.0

    d.check_stubs()
    d.draw_tracks()

    # Ports
    d.pin(METAL1, inner[0] - ring / 2, 10.0, "vss")
    d.pin(METAL2, 40.0, d.tracks[("C", "vdd")], "vdd")
    for net in ("vref", "vbp", "vcp", "kickb", "kickn", "sense"):
        x0, x1 = d.spans[("B", net)]
        d.pin(METAL2, max((x0 + x1) / 2, x0 + MIN_TRACK / 2), d.tracks[("B", net)], net, 0.2)

    os.makedirs(out_folder, exist_ok=True)
    # fixed time stamp, so that the same drawing gives the same file
    library.write_gds(os.path.join(out_folder, CELL + ".gds"), timestamp=datetime.datetime(1970, 1, 1))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
