"""Layout of the Brokaw cell: python3 layout/brokaw_cell.py build/gds"""

import datetime
import os
import sys

import gdstk

from brokaw_array import NPN_PITCH, SPINES, kit_npn, leg_npns, npn_array
from brokaw_clamps import collector_clamps
from brokaw_hold import hold_detector, hold_feeds
from brokaw_parts import MIN_TRACK, PAD, STUB, TRACK_PITCH, VIA, Drawing, Mos, microns, tap
from drawing import METAL1, METAL2, METAL5, NWELL, THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA1, VIA2, kit_pcell

CELL = "brokaw_cell"

# Device sizes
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
VCE_CASCODE = {"w": "0.5u", "l": "10u", "ng": "1"}
LEG_MIRROR = {"w": "2u", "l": "5u", "ng": "1"}
HOLD = {"w": "1u", "l": "5u", "ng": "1"}
COMPENSATION = {"w": "36.5u", "l": "36.5u"}
DECOUPLING = {"w": "25.8u", "l": "25.8u"}
RC_SEGMENTS = 4
RC_LENGTH = 100.0
RC = {"w": "0.5u", "l": f"{RC_LENGTH / RC_SEGMENTS:g}u", "b": "0",
      "NumberOfSegments": str(RC_SEGMENTS), "SegmentConnection": "Serial"}

# QVB units in a row right of QVA
QVB_UNITS = 8

# NPN array, bottom row first. 1 is Q1, 2 a unit of Q2, C a dummy on Q1's
# collector and S a dummy on ground.
NPN_PATTERN = ["CCCCC", "C222C", "S212S", "S222S", "SSSSS"]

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
LEG_RESISTORS = [("rg", "rhigh", 33.0, 18, "vs", "nv", 42.0),
                 ("rv2", "rhigh", 33.0, 6, "vss", "ev2", 58.0),
                 ("rv", "rppd", 34.5, 20, "ev2", "ev", 64.3)]
SEGMENT_PITCH = 0.8

# Rows above the array
HV_PITCH = 3.0
BIAS_PITCH = 6.0
NMOS_X = 1.5
ROW_M = 35.8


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
    vce_cascode = kit_pcell(library, "nmosHV", VCE_CASCODE, f"{CELL}_vce_cascode", folder)
    leg_mirror = kit_pcell(library, "pmosHV", LEG_MIRROR, f"{CELL}_leg_mirror", folder)
    hold = kit_pcell(library, "pmosHV", HOLD, f"{CELL}_hold", folder)
    compensation = kit_pcell(library, "cmim", COMPENSATION, f"{CELL}_compensation", folder)
    decoupling = kit_pcell(library, "cmim", DECOUPLING, f"{CELL}_decoupling", folder)
    resistor = kit_pcell(library, "rhigh", RC, f"{CELL}_rc", folder)

    # Rows and channels above the NPN array, bottom to top
    nmos_top = max(microns(COLLECTOR_CASCODE["w"]), microns(BIAS_NMOS["w"]))
    hv_top = max(microns(size["w"]) for size in (CASCODE, SENSE_CASCODE, DRIVER))
    lv_w, lv_l = microns(LV_UNIT["w"]), microns(LV_UNIT["l"])
    lv_pitch = lv_l + 0.68 + LV_GAP
    channels = [("B", ["pv", "kickb", "kickn", "x1", "vref", "y", "vbp", "sense", "vcp", "hold"]),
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

    inner, ring = npn_array(d, npn, NPN_PATTERN)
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
    device = Mos(d, vce_cascode, VCE_CASCODE, inner[2] + ring + 1.05, y_m)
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
    row += [(hold, HOLD, "vdd", "y", "hold")]
    row += [(cascode, CASCODE, "pl", "kickn", "vcp"),
            (sense_cascode, SENSE_CASCODE, "ps", "sense", "vcp"),
            (cascode, CASCODE, "pc", "vcp", "vcp")]
    x = 0.0
    for cell, size, source, drain, gate in row:
        device = Mos(d, cell, size, x, y_p)
        # XMH's drain faces the drivers, so y's track grows by its stub only
        source_side, drain_side = ("right", "left") if cell is hold else ("left", "right")
        device.terminal(source_side, "C", source, True)
        device.terminal(drain_side, "B", drain, False)
        device.gate("B", gate, False)
        if cell is hold:
            hold_x = device.gate_x
        x += device.l + 0.68 + HV_PITCH - 1.68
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

    # Hold detector above the strip; pv and kickb rise to it past the leg mirror
    tie_x, tie = hold_detector(d, library, folder, strip)
    for index, net in enumerate(("kickb", "pv")):
        d.riser(net, nmos_end + 1.3 + 0.8 * index, ["B", "L2", "H"])
    d.riser("hold", hold_x, ["B", "H"])

    hold_feeds(d, SPINES["vbg"], inner[0] - ring / 2, tie_x, tie)

    # Risers on the left of the PMOS rows
    for index, net in enumerate(("x1", "vbp", "vdd", "a1", "a2", "pb")):
        used = [name for name, _ in channels if (name, net) in d.spans]
        d.riser(net, -3.6 - 0.8 * index, used)

    # VCP resistor, turned so that both ends face up, its pSD 1.4 um from the
    # ring's and its ends clear of the qvc and vs risers
    rc_x, rc_y = 40.0, 31.6
    top.add(gdstk.Reference(resistor, (rc_x, rc_y), rotation=3.141592653589793))
    rc_ends = {"pc": rc_x - 0.25, "vdd": rc_x - 0.25 - 2 * (RC_SEGMENTS - 1)}
    for net, x in rc_ends.items():
        d.via(x, rc_y + 0.28, 1, 3)
        d.riser(net, x, ["C"], ends=[rc_y + 0.28])

    # Collector clamps right of MNVC, their detector above them, VDD from the resistor's riser
    collector_clamps(d, library, folder, nmos_end, y_m, inner, ring, SPINES["vbg"], rc_ends["vdd"])

    # Delta-VBE leg NPNs below the array
    qy = inner[1] - ring - 4.6
    leg_npns(d, npn, 3 * NPN_PITCH[0], qy, inner, ring, QVB_UNITS)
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
    d.pin(METAL2, hold_x + MIN_TRACK / 2, d.tracks[("B", "hold")], "hold", 0.2)
    x0, x1 = d.spans[("H", "vdd_hold")]
    d.pin(METAL2, (x0 + x1) / 2, d.tracks[("H", "vdd_hold")], "vdd_hold", 0.2)

    os.makedirs(out_folder, exist_ok=True)
    # fixed time stamp, so that the same drawing gives the same file
    library.write_gds(os.path.join(out_folder, CELL + ".gds"), timestamp=datetime.datetime(1970, 1, 1))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
