import os

import gdstk

from brokaw_parts import PAD, STUB, TRACK, TRACK_PITCH, VIA, tap
from drawing import METAL1, METAL2, METAL3, VIA1, VIA2

NPN_CELL = "npn13G2"
NPN_PITCH = (6.7, 7.11)
RING_GAP = 1.0
SPINES = {"vbg": -5.2, "e2": -6.0, "e1": -6.8, "c2": -7.6, "c1": -8.4}


def kit_npn(library):
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
    source = gdstk.read_gds(path)
    cell = [c for c in source.cells if c.name == NPN_CELL][0]
    for dependency in cell.dependencies(True):
        library.add(dependency)
    library.add(cell)
    return cell


def npn_array(d, npn, pattern):
    """Units in rows of pattern, bottom row first; returns the substrate ring's inner box and width."""
    px, py = NPN_PITCH
    rows = len(pattern)
    cols = len(pattern[0])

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

    for row, line in enumerate(pattern):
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
    for net, sx in SPINES.items():
        channels = [name for (name, n) in d.tracks if n == net and name.startswith("n")]
        if net in ("c1", "c2"):
            d.riser(net, sx, channels + ["A"])
        else:
            top_y = max(d.tracks[(channel, net)] for channel in channels) + 1.0
            d.riser(net, sx, channels, ends=[top_y])
            d.pin(METAL3, sx, top_y - 0.3, net, 0.2)
    return inner, ring


def leg_npns(d, npn, qx, qy, inner, ring, units):
    """QVA at (qx, qy), a diode on nv with its emitter on the ring, and a row of QVB units right of it."""
    px = NPN_PITCH[0]
    first, last = qx + px, qx + units * px
    for index in range(units + 1):
        d.top.add(gdstk.Reference(npn, (qx + index * px, qy)))

    # QVA
    d.rect(METAL1, qx + 0.9, qy + 1.01, qx + 1.5, qy + 1.25)
    d.rect(METAL1, qx + 1.2, qy - 1.26, qx + 1.5, qy + 1.25)
    d.rect(METAL2, qx - 1.6, qy - 0.3, qx - 0.8, qy + 0.3)
    d.square(VIA1, qx - 1.35, qy, VIA)
    d.rect(METAL1, qx - 1.5, qy - 0.15, qx - 1.2, inner[1] - ring / 2)
    d.stub("D", "nv", qx + 1.35, qy + 1.1, STUB)

    # QVB bases on QVA's strap, collectors and emitters on one bar each
    d.rect(METAL1, qx + 0.9, qy - 1.26, last + 0.975, qy - 1.02)
    d.rect(METAL1, first - 0.925, qy + 1.01, last + 0.925, qy + 1.25)
    d.rect(METAL2, first - 0.925, qy - 0.3, last + 0.925, qy + 0.3)
    d.stub("D", "qvc", first + 0.5, qy + 1.1, STUB)
    d.square(VIA2, first, qy, VIA)
    d.riser("ev", first, ["D"], ends=[qy])

    # Substrate strip under the row, joined to the ring left of QVA, so that
    # the far units keep LU.b
    strip = qy - 3.13 - RING_GAP
    left = qx - 3.15 - RING_GAP - ring
    tap(d, left, strip - ring, last + 3.15, strip, p_type=True)
    tap(d, left, strip, left + ring, inner[1] - ring, p_type=True)
