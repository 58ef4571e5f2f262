import gdstk

from drawing import ACTIV, CONT, CUTS, GATPOLY, METAL1, METAL2, METAL3, METALS, PIN_DATATYPE, PSD, VIA2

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

    def head(self, up):
        """Poly head with one contact beyond the active area; returns the contact's y."""
        d, g = self.drawing, self.gate_x
        if up:
            edge, sign = self.y + self.w, 1
        else:
            edge, sign = self.y, -1
        d.rect(GATPOLY, g - 0.25, edge, g + 0.25, edge + sign * 0.43)
        d.rect(CONT, g - 0.08, edge + sign * 0.2, g + 0.08, edge + sign * 0.36)
        d.rect(METAL1, g - 0.14, edge + sign * 0.15, g + 0.14, edge + sign * 0.41)
        return edge + sign * 0.28

    def gate(self, channel, net, up):
        """Poly head, then a stub to the net's track."""
        self.drawing.stub(channel, net, self.gate_x, self.head(up), STUB)


def tap(d, x0, y0, x1, y1, p_type):
    d.rect(ACTIV, x0, y0, x1, y1)
    if p_type:
        d.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    d.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    d.rect(METAL1, x0, y0, x1, y1)
