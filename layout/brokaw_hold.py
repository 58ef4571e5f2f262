from brokaw_parts import TRACK, TRACK_PITCH, Mos, microns, tap
from drawing import METAL1, METAL2, METAL4, NWELL, THICK_OXIDE, kit_pcell

# PMOS row on VDD's well below channel H, gates up, as (device, size, source, gate, drain)
PMOS_ROW = [("pmosHV", {"w": "8u", "l": "4u"}, "vdd_hold", "hm", "hold"),
            ("pmosHV", {"w": "1u", "l": "4u"}, "vdd_hold", "hm", "hm"),
            ("pmosHV", {"w": "1u", "l": "1u"}, "hs", "vbg", "hn"),
            ("pmosHV", {"w": "2u", "l": "5u"}, "vdd_hold", "pv", "hr"),
            ("pmosHV", {"w": "0.5u", "l": "7.5u"}, "vdd_hold", "pv", "hl")]

# NMOS row above channel H, gates down; a vss source goes up to the tap strip
NMOS_ROW = [("nmosHV", {"w": "1u", "l": "4u"}, "vss", "hl", "hl"),
            ("nmosHV", {"w": "1u", "l": "4u"}, "vss", "hl", "hold"),
            ("nmosHV", {"w": "1u", "l": "1u"}, "hw", "hold", "hm"),
            ("nmosHV", {"w": "8u", "l": "4u"}, "vss", "hn", "hn"),
            ("nmosHV", {"w": "1u", "l": "4u"}, "vss", "hn", "hm"),
            ("nmosHV", {"w": "4u", "l": "4u"}, "vss", "hn", "hw")]

# LV PMOS in its own well on hr, right of the NMOS row
SENSE = ("pmos", {"w": "10u", "l": "2u"}, "hr", "kickb", "hs")

# Channel H, first net lowest: pv next to the PMOS row and vdd_hold only
CHANNEL = ["pv", "vdd_hold", "hr", "hs", "kickb", "vbg", "hl", "hn", "hw", "hm", "hold"]

# NMOS row offset from the PMOS row, so that stubs of two nets in channel H never meet
PMOS_X = 10.0
NMOS_X = 9.0
GAP = 1.32
SENSE_GAP = 5.0

# vss feed on Metal4, left of the array's spines
VSS_X = -9.4
VSS_JOG = 3.5


def placed(d, library, folder, cells, row, x, y, top=None):
    """Devices of one row left to right from x; returns them and the row's end.

    With top given, the active areas end there instead of starting at y.
    """
    devices = []
    for kind, size, source, gate, drain in row:
        key = (kind, size["w"], size["l"])
        if key not in cells:
            name = f"brokaw_cell_hold_{kind}_{size['w']}_{size['l']}".replace(".", "p")
            cells[key] = kit_pcell(library, kind, dict(size, ng="1"), name, folder)
        device = Mos(d, cells[key], size, x, y if top is None else top - microns(size["w"]))
        devices.append((device, source, gate, drain))
        x = device.x + device.l + 0.68 + GAP
    return devices, x - GAP


def hold_detector(d, library, folder, strip):
    """Rows above the N-tap strip at strip; returns the vss tap strip's left end and middle."""
    cells = {}
    y_p = strip + 2.0
    p_top = max(microns(size["w"]) for _, size, *_ in PMOS_ROW)
    base = y_p + p_top + 1.1
    d.channel("H", base, CHANNEL)
    y_n = base + (len(CHANNEL) - 1) * TRACK_PITCH + 1.1
    n_top = max(microns(size["w"]) for _, size, *_ in NMOS_ROW)
    tie = y_n + n_top + 1.0

    # Tops in line, so the narrow devices' stubs to channel H stay short
    pmos, p_end = placed(d, library, folder, cells, PMOS_ROW, PMOS_X, y_p, top=y_p + p_top)
    for device, source, gate, drain in pmos:
        device.terminal("left", "H", source, True)
        device.terminal("right", "H", drain, True)
        device.gate("H", gate, True)
    d.rect(THICK_OXIDE, PMOS_X - 0.62, y_p - 0.62, p_end + 0.62, y_p + p_top + 0.62)
    # VDD's well, tied by the strip below
    d.rect(NWELL, PMOS_X - 1.0, strip, p_end + 1.0, y_p + p_top + 0.8)

    nmos, n_end = placed(d, library, folder, cells, NMOS_ROW, NMOS_X, y_n)
    for device, source, gate, drain in nmos:
        if source == "vss":
            d.rect(METAL1, device.left - 0.08, y_n + device.w - 0.1, device.left + 0.08, tie)
        else:
            device.terminal("left", "H", source, False)
        device.terminal("right", "H", drain, False)
        device.gate("H", gate, False)
    d.rect(THICK_OXIDE, NMOS_X - 0.62, y_n - 0.62, n_end + 0.62, y_n + n_top + 0.62)
    tap(d, NMOS_X - 0.6, tie, n_end + 0.6, tie + 1.0, p_type=True)

    # LV PMOS with its bulk tap on hr
    x = n_end + SENSE_GAP
    (device, source, gate, drain), = placed(d, library, folder, cells, [SENSE], x, y_n)[0]
    device.terminal("left", "H", source, False)
    device.terminal("right", "H", drain, False)
    device.gate("H", gate, False)
    tap(d, x - 2.0, y_n, x - 1.0, y_n + 1.0, p_type=False)
    d.stub("H", source, x - 1.5, y_n + 0.1)
    d.rect(NWELL, x - 2.6, y_n - 0.6, device.x + device.l + 1.3, y_n + device.w + 0.6)
    return NMOS_X - 0.6, tie + 0.5


def hold_feeds(d, vbg_x, ring_x, tie_x, tie):
    """vbg from its spine at vbg_x and vss from the ring's side at ring_x up to the detector."""
    vbg_top = max(y for (name, net), y in d.tracks.items() if net == "vbg" and name.startswith("n")) + 1.0
    vbg_y = d.tracks[("H", "vbg")]
    d.via(vbg_x, vbg_top, 3, 4)
    d.rect(METAL4, vbg_x - TRACK / 2, vbg_top, vbg_x + TRACK / 2, vbg_y)
    d.via(vbg_x, vbg_y, 2, 4)
    d.reach("H", "vbg", vbg_x)

    d.via(ring_x, VSS_JOG, 1, 2)
    d.rect(METAL2, VSS_X, VSS_JOG - TRACK / 2, ring_x, VSS_JOG + TRACK / 2)
    d.via(VSS_X, VSS_JOG, 2, 4)
    d.rect(METAL4, VSS_X - TRACK / 2, VSS_JOG, VSS_X + TRACK / 2, tie)
    d.via(VSS_X, tie, 1, 4)
    d.rect(METAL1, VSS_X, tie - TRACK / 2, tie_x, tie + TRACK / 2)
