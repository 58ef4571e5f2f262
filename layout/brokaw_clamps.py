from brokaw_parts import PAD, TRACK, TRACK_PITCH, Mos, microns, tap
from drawing import METAL1, METAL4, NWELL, THICK_OXIDE, kit_pcell

# Clamp row on the NMOS row's line, as (device, w, l, left, gate, right):
# two wells on c1 and c2, then XMID
C1_CLAMPS = [("pmosHV", "0.3u", "1u", "vss", "run", "c1"),
             ("pmosHV", "0.3u", "1u", "c1", "run", "vss"), "tap"]
C2_CLAMPS = ["tap", ("pmosHV", "0.3u", "1u", "c2", "run", "vss"),
             ("pmosHV", "0.3u", "1u", "vss", "run", "c2"),
             ("pmosHV", "0.3u", "2u", "c2", "run", "vss")]
VBG_SENSE = [("nmosHV", "0.5u", "10u", "vss", "vbg", "idle")]

# Detector row under channel B: XMIS and XMRN, then XMIU, XMIH, XMBP and XMRP
# on a VDD well, then XMBN and the latch's XMIF and XMIG
INVERTERS = [("nmosHV", "0.5u", "1u", "sense", "clamping", "vss"),
             ("nmosHV", "0.3u", "1u", "vss", "idle", "run")]
DETECTOR = [("pmosHV", "0.5u", "5u", "vdd", "pv", "idle"),
            ("pmosHV", "0.3u", "10u", "idle", "hold", "vdd"), "tap",
            ("pmosHV", "0.3u", "1u", "clamping", "run", "vdd"),
            ("pmosHV", "0.3u", "10u", "vdd", "idle", "run")]
LATCH = [("nmosHV", "0.3u", "1u", "vss", "run", "clamping"),
         ("nmosHV", "0.3u", "1u", "idle", "run", "latch"),
         ("nmosHV", "0.3u", "1u", "latch", "hold", "vss")]

# Channel K between the rows, first net lowest; idle on top meets XMRP's gate head
CHANNEL = ["latch", "clamping", "run", "vss", "vdd", "idle"]
ABOVE = {"pv", "hold", "sense"}

# Spacing; GAP keeps two PMOS's pSD 0.31 um apart (pSD.b), and the well rules
# around thick oxide are 0.62 um (NW.c1, NW.d1, NW.e1) and 1.8 um (NW.b1)
GAP = 0.7
TAP = 1.0
ENCLOSURE = 0.62
CLEARANCE = 0.72
WELL_SPACE = 2.0


def placed(d, library, folder, cells, row, x, y):
    """Devices and taps ("tap") of one row left to right from x; returns the devices, the taps' x and the row's end."""
    devices, taps = [], []
    for item in row:
        if item == "tap":
            taps.append(x)
            x += TAP + GAP
            continue
        kind, w, l, *nets = item
        key = (kind, w, l)
        if key not in cells:
            name = f"brokaw_cell_clamp_{kind}_{w}_{l}".replace(".", "p")
            cells[key] = kit_pcell(library, kind, {"w": w, "l": l, "ng": "1"}, name, folder)
        device = Mos(d, cells[key], {"w": w, "l": l}, x, y)
        devices.append((device, nets))
        x = device.x + device.l + 0.68 + GAP
    return devices, taps, x - GAP


def well(d, library, folder, cells, row, edge, y, net, channel, tap_y):
    """PMOS and taps of one N-well from its left edge; returns the devices and the well's right edge."""
    devices, taps, end = placed(d, library, folder, cells, row, edge + ENCLOSURE, y)
    for x in taps:
        tap(d, x, tap_y, x + TAP, tap_y + TAP, p_type=False)
        d.stub(channel, net, x + TAP / 2, tap_y + 0.1)
    top = max([tap_y + TAP] + [device.y + device.w for device, _ in devices])
    d.rect(NWELL, edge, min(tap_y, y) - ENCLOSURE, end + ENCLOSURE, top + ENCLOSURE)
    return devices, end + ENCLOSURE


def wire(d, device, nets, low, strip):
    """Collectors down to channel A, pv, hold and sense up to channel B, the rest to channel K."""
    left, gate, right = nets
    for side, net in (("left", left), ("right", right)):
        x = device.left if side == "left" else device.right
        if net in ("c1", "c2"):
            device.terminal(side, "A", net, False)
        elif net == "vss" and low:
            d.rect(METAL1, x - 0.08, strip, x + 0.08, device.y + 0.1)
            # listed with channel A's stubs, so that check_stubs keeps the collectors' clear of it
            d.stubs.append(("A", "vss", x, strip, device.y + 0.1))
        else:
            device.terminal(side, "B" if net in ABOVE else "K", net, low or net in ABOVE)
    if gate != "vbg":
        device.gate("B" if gate in ABOVE else "K", gate, low or gate in ABOVE)


def collector_clamps(d, library, folder, nmos_end, y, inner, ring, vbg_x, vdd_x):
    """Clamps right of the NMOS row's end at height y, detector above them; inner and ring are the substrate ring's."""
    cells = {}
    base = y + 1.5
    d.channel("K", base, CHANNEL)
    y_top = base + (len(CHANNEL) - 1) * TRACK_PITCH + 0.35
    ring_x, ring_bottom, ring_top = inner[2] + ring / 2, inner[3], inner[3] + ring
    strip = (ring_bottom + ring_top) / 2

    # Clamp row
    start = nmos_end + CLEARANCE
    c1, edge = well(d, library, folder, cells, C1_CLAMPS, start, y, "c1", "A", y - 0.7)
    c2, edge = well(d, library, folder, cells, C2_CLAMPS, edge + WELL_SPACE, y, "c2", "A", y - 0.7)
    vbg_sense, _, low_end = placed(d, library, folder, cells, VBG_SENSE, edge + CLEARANCE, y)
    for device, nets in c1 + c2 + vbg_sense:
        wire(d, device, nets, True, strip)

    # Substrate strip on the ring's top edge, for the clamp drains and XMID
    (device, _), = vbg_sense
    tap(d, start, ring_bottom, device.left + 0.3, ring_top, p_type=True)
    d.rect(METAL1, ring_x, ring_bottom, start, ring_top)

    # vbg on Metal4 from its spine to XMID's gate
    head = device.head(True)
    d.via(device.gate_x, head, 1, 4)
    # head metal widened, since a via pad alone is under Metal1's minimum area (M1.d)
    d.rect(METAL1, device.gate_x - 0.25, head - PAD / 2, device.gate_x + 0.25, head + PAD / 2)
    d.rect(METAL4, vbg_x - TRACK / 2, head - TRACK / 2, device.gate_x, head + TRACK / 2)

    # Detector row; the inverters sit over MNVC between its gate and drain stubs
    length = sum(microns(l) + 0.68 for _, _, l, *_ in INVERTERS) + GAP * (len(INVERTERS) - 1)
    inverters_x = nmos_end - 0.82 - length
    inverters, _, end = placed(d, library, folder, cells, INVERTERS, inverters_x, y_top)
    detector, end = well(d, library, folder, cells, DETECTOR, end + CLEARANCE, y_top, "vdd", "K", y_top)
    latch, _, end = placed(d, library, folder, cells, LATCH, end + CLEARANCE, y_top)
    for device, nets in inverters + detector + latch:
        wire(d, device, nets, False, strip)

    # Supplies and thick oxide
    d.stub("K", "vss", ring_x, strip)
    d.riser("vdd", vdd_x, ["K"])
    d.rect(THICK_OXIDE, inverters_x - 0.5, y - 0.97, max(low_end, end) + ENCLOSURE, y_top + TAP + 0.27)
