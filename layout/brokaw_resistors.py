"""Layout of the Brokaw resistor array: python3 layout/brokaw_resistors.py build/gds"""

import datetime
import os
import sys

import gdstk

from drawing import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, PIN_DATATYPE, PSD, THICK_OXIDE, VIA1,
                     VIA2, VIA3, kit_pcell)

CELL = "brokaw_resistors"

# Devices
UNIT = {"w": "1u", "l": "26.5u", "b": "0"}
SWITCH = {"w": "40u", "l": "0.45u", "ng": "4"}

# Series segments: name, first net, last net, units; S1 is two units in parallel
SEGMENTS = [
    ("R1", "e2", "e1", 8),
    ("R2", "e1", "t16", 19),
    ("S16", "t16", "t8", 8),
    ("S8", "t8", "t4", 4),
    ("S4", "t4", "t2", 2),
    ("S2", "t2", "t1", 1),
    ("S1", "t1", "vss", 2),
    ("RA", "vsns", "vbg", 6),
    ("RB", "vbg", "vss", 40),
]
PARALLEL = {"S1"}
R2_SEGMENTS = {"R2", "S16", "S8", "S4", "S2", "S1"}

# R2 slot pairs of rows A and B, from the row ends inwards. Each row holds half of
# what stays in R2 at code 14 (the fixed part, S16 and one LSB unit), and the
# rows mirror each other about the array centre.
R2_PAIRS = [
    [("R2", "R2"), ("S16", "S16"), ("R2", "R2"), ("S8", "S8"), ("R2", "R2"), ("S16", "S16"), ("R2", "R2"),
     ("S1", "S4"), ("R2", "R2")],
    [("R2", "R2"), ("S16", "S16"), ("R2", "R2"), ("S8", "S8"), ("R2", "R2"), ("S16", "S16"), ("R2", "R2"),
     ("R2", "S1"), ("S4", "S2")],
]

PORTS = ["vsns", "vbg", "e1", "e2"]
TAPS = ["t16", "t8", "t4", "t2", "t1"]

# Trim switches, bottom to top in one column beside both rows: gate, then the
# nets on either side of its segment
SWITCHES = [
    ("r2_trim0", "t1", "vss"),
    ("r2_trim1", "t2", "t1"),
    ("r2_trim2", "t4", "t2"),
    ("r2_trim3", "t8", "t4"),
    ("r2_trim4", "t16", "t8"),
]

# Array
PITCH = 1.9
STUB_OFFSET = 0.33

# Every wire is 0.3 um wide, under the widths at which Metal1 (0.3 um) and
# Metal2 to Metal4 (0.39 um) need the wide-line spacing, and wires on
# neighbouring tracks keep 0.5 um apart.
WIRE = 0.3
TRACK_PITCH = 0.8
TRACK_CLEARANCE = 0.8
TRACK_GAP = 0.6
VIA = 0.19
VIA_END = 0.25
BUS_PITCH = 0.8
BUS_CLEARANCE = 2.0

# Switches
# The HV switches are too tall for three beside one row, so the column also
# spans channel 1. Their straps run on Metal4 to cross its Metal2 tracks.
STRAP_INSET = 0.45
STACK_PAD = 0.4
GATE_BAR = 0.36
GATE_CONTACT_SPACE = 0.29
GATE_OVERHANG = 0.23
SWITCH_SPACE = 1.5
OXIDE_MARGIN = 0.27

# The ring ties the substrate around the array and switches, within LU.b's
# 20 um of every switch, and keeps its 0.8 um Metal1 2.5 um from other metal.
RING_WIDTH = 0.8
RING_CLEARANCE = 2.5
CONTACT = 0.16
CONTACT_PITCH = 0.36
PIN_LENGTH = 1.0

def boxes(cell, layer):
    return sorted((tuple(polygon.bounding_box()[0]) + tuple(polygon.bounding_box()[1]))
                  for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]))


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(cell, layer, x0, y0, x1, y1, name):
    rectangle(cell, (layer[0], PIN_DATATYPE), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=PIN_DATATYPE))


def half_row(counts):
    """Even spread of unit pairs from the row end to the centre, by largest deficit."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for position in range(total):
        name = max(counts, key=lambda key: (counts[key] * (position + 1) / total - placed[key], counts[key]))
        placed[name] += 1
        order.append(name)
    return order


def array_pattern():
    """Group of each active slot, mirrored about the centre slot; both rows alike."""
    units = {name: count for name, _, _, count in SEGMENTS}
    r2_units = sum(units[name] for name in R2_SEGMENTS)
    half = half_row({"R1": units["R1"] // 4, "R2": r2_units // 4, "RA": units["RA"] // 4, "RB": units["RB"] // 4})
    return half + ["RA"] + half[::-1]


def segment_slots(pattern):
    """Row and slot of each unit of each segment, in series order."""
    slots = {name: [[], []] for name, _, _, _ in SEGMENTS}
    for row in (0, 1):
        for group in ("R1", "RA", "RB"):
            slots[group][row] = [slot for slot, other in enumerate(pattern) if other == group]
        r2_slots = [slot for slot, other in enumerate(pattern) if other == "R2"]
        for index, (left, right) in enumerate(R2_PAIRS[row]):
            slots[left][row].append(r2_slots[index])
            slots[right][row].append(r2_slots[-1 - index])
    return {name: [(0, slot) for slot in sorted(rows[0])] + [(1, slot) for slot in sorted(rows[1], reverse=True)]
            for name, rows in slots.items()}


def channel_of(row, side):
    return {(0, "bottom"): 0, (0, "top"): 1, (1, "bottom"): 1, (1, "top"): 2}[(row, side)]


def place_units(pattern):
    """Orientation and channel pins of every unit.

    A net inside a segment stays in one channel, so a run of units in row A
    that continues in row B must leave row A at the top. Ports, taps and vss
    may have pins in several channels, which the buses beside the array join.
    """
    free = set(PORTS + TAPS + ["vss"])
    sides = ("bottom", "top")
    pins = {}
    units = []
    order = segment_slots(pattern)
    for name, first_net, last_net, count in SEGMENTS:
        if name in PARALLEL:
            links = [(first_net, last_net)] * count
        else:
            nets = [first_net] + [f"{name.lower()}_{index}" for index in range(1, count)] + [last_net]
            links = list(zip(nets, nets[1:]))
        places = order[name]
        assert len(places) == len(links), name
        for index, ((row, slot), (first, second)) in enumerate(zip(places, links)):
            channels = [channel for channel, _ in pins.get(first, [])]
            known = [side for side in sides if channel_of(row, side) in channels]
            if first not in free:
                entry = known[0]
            else:
                run = 1
                while index + run < len(places) and places[index + run][0] == row:
                    run += 1
                if index + run < len(places) and links[index + run - 1][1] not in free:
                    leave = "top" if row == 0 else "bottom"
                    entry = leave if run % 2 == 0 else sides[1 - sides.index(leave)]
                else:
                    entry = known[0] if known else "bottom"
            exit_side = sides[1 - sides.index(entry)]
            units.append((row, slot + 1, entry, exit_side, first, second))
            for net, where in ((first, entry), (second, exit_side)):
                pins.setdefault(net, []).append((channel_of(row, where), (row, slot + 1, where)))

    for net, where in pins.items():
        assert net in free or len({channel for channel, _ in where}) == 1, net
    return units, pins


def assign_tracks(spans):
    """First free track for each (net, low, high) span of one channel, longest first."""
    tracks = []
    assignment = {}
    for net, low, high in sorted(spans, key=lambda span: (span[1] - span[2], span[1])):
        for index, taken in enumerate(tracks):
            if all(high + TRACK_GAP < other_low or low - TRACK_GAP > other_high for other_low, other_high in taken):
                taken.append((low, high))
                assignment[net] = index
                break
        else:
            tracks.append([(low, high)])
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)


def draw_switch(top, switch, x, y, gate, nets, bus_x, pin_x):
    """One trim switch with its straps to the buses and its gate pin; returns the strap heights."""
    strips = boxes(switch, METAL1)
    fingers = boxes(switch, GATPOLY)
    bottom = min(strip[1] for strip in strips)
    height = max(strip[3] for strip in strips) - bottom
    top.add(gdstk.Reference(switch, (x, y)))

    # Source and drain straps
    levels = []
    for net, parity, level in ((nets[0], 0, STRAP_INSET), (nets[1], 1, height - STRAP_INSET)):
        wire_y = y + bottom + level
        for strip in strips[parity::2]:
            centre = x + (strip[0] + strip[2]) / 2
            square(top, METAL1, centre, wire_y, VIA + 0.1)
            for cut, pad in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, None)):
                square(top, cut, centre, wire_y, VIA)
                if pad:
                    square(top, pad, centre, wire_y, STACK_PAD)
        start = x + (strips[0][0] + strips[0][2]) / 2 - VIA_END
        rectangle(top, METAL4, start, wire_y - WIRE / 2, bus_x[net] + VIA_END, wire_y + WIRE / 2)
        square(top, VIA3, bus_x[net], wire_y, VIA)
        levels.append((net, wire_y))

    # Gate bar and pin
    poly_top = y + max(finger[3] for finger in fingers)
    gate_x = x + strips[0][0] - GATE_CONTACT_SPACE - CONTACT / 2
    gate_y = poly_top + GATE_BAR / 2
    rectangle(top, GATPOLY, gate_x - GATE_OVERHANG, poly_top, x + max(finger[2] for finger in fingers),
              poly_top + GATE_BAR)
    square(top, CONT, gate_x, gate_y, CONTACT)
    square(top, METAL1, gate_x, gate_y, WIRE)
    square(top, VIA1, gate_x, gate_y, VIA)
    rectangle(top, METAL2, pin_x - PIN_LENGTH, gate_y - WIRE / 2, gate_x + VIA_END, gate_y + WIRE / 2)
    pin(top, METAL2, pin_x - PIN_LENGTH, gate_y - WIRE / 2, pin_x, gate_y + WIRE / 2, gate)
    return levels


def draw_ring(top, left, bottom, right, upper):
    """Substrate ring with its lower left corner at (left, bottom) and its upper right at (right, upper)."""
    inner = (left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, upper - RING_WIDTH)
    sides = [
        (left, bottom, right, inner[1]),
        (left, inner[3], right, upper),
        (left, bottom, inner[0], upper),
        (inner[2], bottom, right, upper),
    ]
    for x0, y0, x1, y1 in sides:
        rectangle(top, ACTIV, x0, y0, x1, y1)
        rectangle(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        rectangle(top, METAL1, x0, y0, x1, y1)
    count = int((right - left - RING_WIDTH) / CONTACT_PITCH)
    start = (left + right) / 2 - (count - 1) * CONTACT_PITCH / 2
    for y in (bottom + RING_WIDTH / 2, upper - RING_WIDTH / 2):
        for index in range(count):
            square(top, CONT, start + index * CONTACT_PITCH, y, CONTACT)
    count = int((upper - bottom - 2 * RING_WIDTH) / CONTACT_PITCH) - 1
    start = (bottom + upper) / 2 - (count - 1) * CONTACT_PITCH / 2
    for x in (left + RING_WIDTH / 2, right - RING_WIDTH / 2):
        for index in range(count):
            square(top, CONT, x, start + index * CONTACT_PITCH, CONTACT)
    pin(top, METAL1, left, bottom, right, inner[1], "vss")


def build(out_folder):
    library = gdstk.Library(CELL)
    top = library.new_cell(CELL)
    folder = os.path.join(out_folder, "pcells")
    unit = kit_pcell(library, "rppd", UNIT, f"{CELL}_unit", folder)
    switch = kit_pcell(library, "nmosHV", SWITCH, f"{CELL}_switch", folder)
    (unit_left, unit_bottom), (unit_right, unit_top) = unit.bounding_box()
    heads = boxes(unit, METAL1)
    head_bottom, head_top = min(head[3] for head in heads), max(head[1] for head in heads)
    unit_centre = (heads[0][0] + heads[0][2]) / 2
    (_, switch_bottom), (switch_width, switch_top) = switch.bounding_box()

    # Units with the end dummies of both rows
    pattern = array_pattern()
    units, pins = place_units(pattern)
    columns = len(pattern) + 2
    for row in (0, 1):
        for column in (0, columns - 1):
            units.append((row, column, "bottom", "top", "vss", "vss"))
            for where in ("bottom", "top"):
                pins["vss"].append((channel_of(row, where), (row, column, where)))

    # Horizontal plan
    bus_nets = TAPS + ["vss"]
    bus_x = {net: unit_left - BUS_CLEARANCE - index * BUS_PITCH for index, net in enumerate(bus_nets)}
    switch_x = min(bus_x.values()) - BUS_CLEARANCE - switch_width
    ring_left = switch_x - GATE_CONTACT_SPACE - 2 * CONTACT - RING_CLEARANCE - RING_WIDTH
    joined = [net for net in PORTS if len({channel for channel, _ in pins[net]}) > 1]
    join_x = {net: unit_right + (columns - 1) * PITCH + BUS_CLEARANCE + index * BUS_PITCH
              for index, net in enumerate(joined)}
    ring_right = max(join_x.values(), default=unit_right + (columns - 1) * PITCH) + RING_CLEARANCE + RING_WIDTH
    ring_centre = (ring_left + RING_WIDTH / 2, ring_right - RING_WIDTH / 2)
    port_end = ring_right + PIN_LENGTH + 0.5

    def via_x(column, row, channel):
        # Rows A and B face each other across channel 1, so their stubs there take the two sides of a unit
        if channel == 1:
            return column * PITCH + unit_centre + (STUB_OFFSET if row else -STUB_OFFSET)
        return column * PITCH + unit_centre

    # Track spans in each channel
    spans = {0: [], 1: [], 2: []}
    for net, where in pins.items():
        for channel in sorted({channel for channel, _ in where}):
            xs = [via_x(column, row, channel) for other, (row, column, _) in where if other == channel]
            low, high = min(xs) - VIA_END, max(xs) + VIA_END
            if net == "vss":
                low, high = ring_centre[0] - VIA_END, ring_centre[1] + VIA_END
                if channel == 1:
                    low = bus_x[net] - VIA_END
            elif net in TAPS:
                low = bus_x[net] - VIA_END
            elif net in PORTS:
                high = port_end
            spans[channel].append((net, low, high))
    tracks = {}
    counts = {}
    for channel in spans:
        tracks[channel], counts[channel] = assign_tracks(spans[channel])

    # Vertical plan
    channel_1_low = unit_top + TRACK_CLEARANCE
    row_y = [0.0, channel_1_low + (counts[1] - 1) * TRACK_PITCH + TRACK_CLEARANCE - unit_bottom]

    def track_y(channel, net):
        index = tracks[channel][net]
        if channel == 0:
            return unit_bottom - TRACK_CLEARANCE - index * TRACK_PITCH
        if channel == 1:
            return channel_1_low + index * TRACK_PITCH
        return row_y[1] + unit_top + TRACK_CLEARANCE + index * TRACK_PITCH

    ring_bottom = unit_bottom - TRACK_CLEARANCE - (counts[0] - 1) * TRACK_PITCH - RING_CLEARANCE - RING_WIDTH
    ring_top = row_y[1] + unit_top + TRACK_CLEARANCE + (counts[2] - 1) * TRACK_PITCH + RING_CLEARANCE + RING_WIDTH

    # Units and their stubs
    for row, column, entry, exit_side, first, second in units:
        x, y = column * PITCH, row_y[row]
        top.add(gdstk.Reference(unit, (x, y)))
        for net, where in ((first, entry), (second, exit_side)):
            channel = channel_of(row, where)
            centre = via_x(column, row, channel)
            wire_y = track_y(channel, net)
            head = y + (head_bottom if where == "bottom" else head_top)
            end = wire_y - WIRE / 2 if where == "bottom" else wire_y + WIRE / 2
            rectangle(top, METAL1, centre - WIRE / 2, head, centre + WIRE / 2, end)
            square(top, VIA1, centre, wire_y, VIA)

    # Channel tracks
    for channel, items in spans.items():
        for net, low, high in items:
            wire_y = track_y(channel, net)
            rectangle(top, METAL2, low, wire_y - WIRE / 2, high, wire_y + WIRE / 2)
            if net == "vss":
                for x in ring_centre:
                    if low < x < high:
                        square(top, VIA1, x, wire_y, VIA)
            if net in bus_nets:
                square(top, VIA2, bus_x[net], wire_y, VIA)
            if net in join_x:
                square(top, VIA2, join_x[net], wire_y, VIA)

    # Trim switches beside rows A and B
    ends = {net: [track_y(channel, net) for channel, items in spans.items() for name, _, _ in items if name == net]
            for net in bus_nets + joined}
    switch_pitch = switch_top - switch_bottom + GATE_BAR + SWITCH_SPACE
    first_y = unit_bottom + SWITCH_SPACE - switch_bottom
    for index, (gate, *nets) in enumerate(SWITCHES):
        y = first_y + index * switch_pitch
        for net, wire_y in draw_switch(top, switch, switch_x, y, gate, nets, bus_x, ring_left - 0.5):
            ends[net].append(wire_y)
    column_top = y + switch_top + GATE_BAR
    assert column_top + SWITCH_SPACE < row_y[1] + unit_top

    # One thick-oxide marker over the column, gate bars included, so no gap
    # between two switches needs TGO.e's 0.86 um
    gate_left = switch_x + boxes(switch, METAL1)[0][0] - GATE_CONTACT_SPACE - CONTACT - GATE_OVERHANG
    rectangle(top, THICK_OXIDE, gate_left - OXIDE_MARGIN, first_y + switch_bottom, switch_x + switch_width,
              column_top + OXIDE_MARGIN)

    # Bus and join verticals
    for net, x in list(bus_x.items()) + list(join_x.items()):
        rectangle(top, METAL3, x - WIRE / 2, min(ends[net]) - VIA_END, x + WIRE / 2, max(ends[net]) + VIA_END)

    # Port pins at the right edge
    for net in PORTS:
        channel = min(channel for channel, _ in pins[net])
        wire_y = track_y(channel, net)
        pin(top, METAL2, port_end - PIN_LENGTH, wire_y - WIRE / 2, port_end, wire_y + WIRE / 2, net)

    draw_ring(top, ring_left, ring_bottom, ring_right, ring_top)

    # Origin at the lower left corner
    (left, bottom), _ = top.bounding_box()
    shift = (-left, -bottom)
    for polygon in top.polygons:
        polygon.translate(shift)
    for item in top.references + top.labels:
        item.origin = (item.origin[0] + shift[0], item.origin[1] + shift[1])

    # fixed time stamp, so that the same drawing gives the same file
    library.write_gds(os.path.join(out_folder, CELL + ".gds"), timestamp=datetime.datetime(1970, 1, 1))


if __name__ == "__main__":
    build(sys.argv[1])
