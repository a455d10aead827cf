"""DCO banks, one leaf cell each, in gdstk on devices from the kit's PCells"""
import math
import os
import pathlib
import sys
import tempfile

import gdstk

BUILD = pathlib.Path("build/layout")
PLOTS = pathlib.Path("doc/plots")

# kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)


# devices
def kit_devices(specs):
    """Kit PCells as gdstk cells: specs maps our cell name to (PCell, parameters as strings)."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        sys.path.insert(0, str(kit / folder))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, parameters) in specs.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        layout.delete_cell(variant.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "devices.gds"
        layout.write(str(path))
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    missing = set(specs) - set(cells)
    if missing:
        raise SystemExit(f"PCells not written: {sorted(missing)}")
    return cells


# drawing
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def place(cell, device, x, y, rotation=0.0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


# vias, ties and code lines
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]
TRACK = 0.42  # code line pitch on Metal2


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def cuts(cell, layer, x0, y0, x1, y1, size=0.19, space=0.22):
    """As many square cuts as fit in a box, centred in it."""
    columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    if columns > 3 and rows > 3:
        space = max(space, 0.29)
        columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal pads from one metal up to another over a box, with their vias (0 is Metal1)."""
    for level in range(bottom, top + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(bottom, top):
        cuts(cell, CUTS[level], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)


TIE = 2.4  # length of one substrate tie piece, 0.6 um wide


def tie_pieces(start, stop):
    """Starts of as many tie pieces, 0.4 um apart, as fit between two points, centred."""
    pieces = int((stop - start + 0.4) / (TIE + 0.4))
    first = snap((start + stop - pieces * TIE - (pieces - 1) * 0.4) / 2)
    return [first + i * (TIE + 0.4) for i in range(pieces)]


def tie_ring(cell, tie, x0, y0, x1, y1):
    """Substrate ties on the inside of a box's edge, joined into a Metal1 frame."""
    for start, stop, fixed, vertical in (
        (x0, x1, y0, False), (x0, x1, y1 - 0.6, False),
        (y0 + 1.0, y1 - 1.0, x0, True), (y0 + 1.0, y1 - 1.0, x1 - 0.6, True),
    ):
        for along in tie_pieces(start, stop):
            if vertical:
                place(cell, tie, fixed, along)
            else:
                place(cell, tie, along + TIE, fixed, rotation=math.pi / 2)
    for box in ((x0, y0, x1, y0 + 0.6), (x0, y1 - 0.6, x1, y1),
                (x0, y0, x0 + 0.6, y1), (x1 - 0.6, y0, x1, y1)):
        left, bottom, right, top = box
        rect(cell, METAL1, left + 0.1, bottom + 0.1, right - 0.1, top - 0.1)


def channel_ties(cell, tie, track, stubs, left, right):
    """Substrate ties along a free channel track between the units' Metal1 stubs, on a Metal2
    ground line from the ring's left side to its right side."""
    edges = [left + 0.6] + [x for stub in sorted(stubs) for x in (stub - 0.13, stub + 0.13)] + [right - 0.6]
    for start, stop in zip(edges[0::2], edges[1::2]):
        for along in tie_pieces(start + 0.3, stop - 0.3):
            place(cell, tie, along + TIE, track - 0.2, rotation=math.pi / 2)
            rect(cell, METAL1, along + 0.05, track - 0.13, along + TIE - 0.05, track + 0.13)
            cuts(cell, VIA1, along + 0.1, track - 0.095, along + TIE - 0.1, track + 0.095)
    rect(cell, METAL2, left + 0.1, track - 0.1, right - 0.1, track + 0.1)
    for x in (left + 0.3, right - 0.3):
        rect(cell, VIA1, x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def code_line(cell, stub, low, high, track, left, name):
    """A unit's Metal1 stub across the channel from one side's drains to the other's, and its
    Metal2 code line from the stub to the bank's left edge."""
    rect(cell, METAL1, stub - 0.13, low, stub + 0.13, high)
    rect(cell, VIA1, stub - 0.095, track - 0.095, stub + 0.095, track + 0.095)
    rect(cell, METAL2, left, track - 0.1, stub + 0.145, track + 0.1)
    label(cell, METAL2, name, left + 0.1, track)


def centroid_order(slots):
    """Slots in code order: the centre first, then each slot with its reflection through the
    centre, nearest pairs first, the pair's sign alternating, so a linear gradient cancels at
    every second code."""
    cx = sum(x for x, _ in slots) / len(slots)
    cy = sum(y for _, y in slots) / len(slots)
    left = {(round(x - cx, 3), round(y - cy, 3)): (x, y) for x, y in slots}
    order = []
    if (0.0, 0.0) in left:
        order.append(left.pop((0.0, 0.0)))
    positive = sorted((d for d in left if d[0] > 0 or (d[0] == 0 and d[1] > 0)),
                      key=lambda d: (d[0] ** 2 + d[1] ** 2, math.atan2(d[1], d[0])))
    for k, (dx, dy) in enumerate(positive):
        pair = [left.pop((dx, dy)), left.pop((round(-dx, 3), round(-dy, 3)))]
        order.extend(pair if k % 2 == 0 else pair[::-1])
    if left:
        raise SystemExit(f"slots without a partner through the centre: {sorted(left.values())}")
    return order


# medium bank
MEDIUM_PITCH = 3.82  # column pitch
MEDIUM_COLUMNS = 11
MEDIUM_ROWS = 3
MEDIUM_FINGER = 5.0  # varactor finger width, as in the schematic
GATE_AXIS = MEDIUM_FINGER + 0.65  # tap bus centre above a varactor's origin, shared with the facing row


def medium_half(devices):
    """One side of a medium unit: the varactor with its gates joined at the top and its
    source and drain fingers joined at the bottom."""
    half = gdstk.Cell("dco_medium_half")
    place(half, devices["medium_varactor"], 0, 0)
    top = MEDIUM_FINGER + 0.18  # gate bar above the fingers
    rect(half, GATPOLY, 0.25, top, 3.11, top + 0.35)
    for k in range(6):
        x = 0.405 + 0.51 * k
        rect(half, CONT, x - 0.08, top + 0.1, x + 0.08, top + 0.26)
    rect(half, METAL1, 0.275, top + 0.05, 3.085, top + 0.31)
    for k in range(7):
        x = 0.07 + 0.51 * k
        rect(half, METAL1, x, -0.48, x + 0.16, 0)
    rect(half, METAL1, 0.07, -0.48, 3.29, -0.22)
    return half


def dco_medium_bank(devices):
    """The bank sits left of the core above the fine bank, its tap ports on the right edge
    facing the core's tap_p and tap_n and its code lines leaving on the left edge."""
    bank = gdstk.Cell("dco_medium_bank")
    half = medium_half(devices)
    channel = MEDIUM_COLUMNS * TRACK + 0.6
    offset = channel / 2 + 0.48  # varactor origin above the channel centre
    row_pitch = 2 * (offset + GATE_AXIS)

    # slots, the middle row's ends left empty so that 31 units sit about a centre unit
    slots = [(c * MEDIUM_PITCH, -r * row_pitch) for r in range(MEDIUM_ROWS)
             for c in range(MEDIUM_COLUMNS)
             if not (r == MEDIUM_ROWS // 2 and c in (0, MEDIUM_COLUMNS - 1))]
    order = centroid_order(slots)
    code = {slot: k for k, slot in enumerate(order)}

    # Units, p above the channel in even rows and below it in odd rows. The longest code lines take
    # the middle of the channel, so that no line runs the row's length beside one side's gates.
    right = (MEDIUM_COLUMNS - 1) * MEDIUM_PITCH + 3.36
    x_start, x_trunk_p, x_trunk_n = -0.4, right + 1.0, right + 2.6
    for r in range(MEDIUM_ROWS):
        centre = -r * row_pitch
        row = sorted((slot for slot in slots if slot[1] == centre), reverse=True)
        for j, (x, _) in enumerate(row):
            place(bank, half, x, centre + offset)
            place(bank, half, x, centre - offset, x_reflection=True)
            track = centre + (j + 1) // 2 * (1 if j % 2 else -1) * TRACK
            code_line(bank, x + 1.68, centre - channel / 2 - 0.1, centre + channel / 2 + 0.1,
                      track, x_start - 3.0, f"m{code[(x, centre)]}")

    # Tap buses on Metal3 over the gate rows, joined by Metal4 trunks at the right. Every bus runs
    # under both trunks, so each tap crosses the other's trunk once.
    buses = [offset + GATE_AXIS - r * row_pitch for r in range(MEDIUM_ROWS + 1)]
    for r, y in enumerate(buses):
        trunk = x_trunk_p if r % 2 == 0 else x_trunk_n
        rect(bank, METAL3, x_start, y - 0.35, x_trunk_n + 1.0, y + 0.35)
        for c in range(MEDIUM_COLUMNS):
            x = c * MEDIUM_PITCH
            rect(bank, METAL1, x + 0.275, y - 0.42, x + 3.085, y + 0.42)
            rect(bank, METAL2, x + 0.275, y - 0.35, x + 3.085, y + 0.35)
            cuts(bank, VIA1, x + 0.325, y - 0.3, x + 3.035, y + 0.3)
            cuts(bank, VIA2, x + 0.325, y - 0.3, x + 3.035, y + 0.3)
        cuts(bank, VIA3, trunk + 0.05, y - 0.3, trunk + 0.95, y + 0.3)
    for name, trunk, ends in (("tap_p", x_trunk_p, buses[0::2]), ("tap_n", x_trunk_n, buses[1::2])):
        rect(bank, METAL4, trunk, min(ends) - 0.35, trunk + 1.0, max(ends) + 0.35)
        label(bank, METAL4, name, trunk + 0.5, (min(ends) + max(ends)) / 2)

    # Substrate ties around the bank and in the middle channel, whose varactors lie up to 24 um
    # from the ring; the channel's ties take its free track beside the p varactors.
    top, bottom = buses[0] + 2.0, buses[-1] - 2.0
    left, right_edge = x_start - 2.0, x_trunk_n + 2.5
    tie_ring(bank, devices["tie"], left, bottom, right_edge, top)
    middle = -(MEDIUM_ROWS // 2) * row_pitch
    stubs = [x + 1.68 for x, y in slots if y == middle]
    channel_ties(bank, devices["channel_tie"], middle - 5 * TRACK, stubs, left, right_edge)
    label(bank, METAL1, "VSS", x_start - 1.7, (top + bottom) / 2)
    rect(bank, METAL2, x_start - 3.0, bottom + 0.5, x_start - 2.5, bottom + 1.0)
    label(bank, METAL2, "VDD", x_start - 2.75, bottom + 0.75)
    return bank


# fine bank
FINE_PITCH = 3.45  # column pitch: one MIM plate, two resistors
FINE_COLUMNS = 19
FINE_ROWS = 5
FINE_BAND = 32.3  # channel edge to channel edge across a band of resistors
FINE_STRIP = (2.5, 6.3)  # a side's TopMetal1 tap strip above its channel edge
FINE_FINGER = 1.5  # varactor finger width, as in the schematic


def fine_far_end():
    """The resistor's far end stacked up to TopMetal1, in the side's own frame."""
    end = gdstk.Cell("dco_fine_far_end")
    rect(end, METAL1, 0.445, 26.15, 0.905, 26.87)
    stack(end, 0, 4, 0.445, 26.41, 0.905, 26.87)
    rect(end, METAL5, 0.365, 26.41, 0.985, 27.03)
    rect(end, TOPVIA1, 0.465, 26.51, 0.885, 26.93)
    return end


def fine_side(devices, far_end):
    """One side of a fine unit above its channel edge: the varactor, its substrate tie, the
    series MIM, and the bias resistor rising from the MIM's plate into the band, whose far end
    reaches the facing side's TopMetal1 strip. The facing side is this one turned half a turn."""
    side = gdstk.Cell("dco_fine_side")

    # varactor, source and drain joined at the channel, gate stacked up to the MIM's plate
    place(side, devices["fine_varactor"], 1.07, 0.48)
    for x in (1.14, 1.65, 2.16):
        rect(side, METAL1, x, 0, x + 0.16, 0.48)
    rect(side, METAL1, 1.14, 0, 2.32, 0.26)
    gate = 0.48 + FINE_FINGER + 0.07  # gate bar above the fingers
    rect(side, GATPOLY, 1.325, gate, 2.135, gate + 0.39)
    rect(side, CONT, 1.395, gate + 0.16, 1.555, gate + 0.32)
    stack(side, 0, 4, 1.245, gate + 0.11, 1.705, gate + 0.57)

    # substrate tie onto the row's Metal2 ground line
    place(side, devices["fine_tie"], 0.2, 0.48)
    rect(side, METAL1, 0.37, 0.8, 0.63, 1.2)
    rect(side, VIA1, 0.405, 0.905, 0.595, 1.095)

    # series MIM, its bottom plate the gate node
    place(side, devices["fine_series"], 0.6, 2.3)

    # bias resistor, its near end on the plate
    place(side, devices["fine_bias"], 0.425, 6.0)
    rect(side, METAL1, 0.445, 5.13, 0.905, 5.85)
    stack(side, 0, 4, 0.445, 5.13, 0.905, 5.59)
    rect(side, METAL5, 0.445, 4.65, 0.905, 5.13)
    place(side, far_end, 0, 0)
    return side


def dco_fine_bank(devices):
    """The bank sits left of the core below the medium bank, its tap ports on the right edge
    facing the core's tap_p and tap_n and its code lines leaving on the left edge."""
    bank = gdstk.Cell("dco_fine_bank")
    far_end = fine_far_end()
    side = fine_side(devices, far_end)
    channel = FINE_COLUMNS * TRACK + 0.6
    row_pitch = FINE_BAND + channel

    # slots, 95 units about a centre unit
    slots = [(c * FINE_PITCH, -r * row_pitch)
             for r in range(FINE_ROWS) for c in range(FINE_COLUMNS)]
    order = centroid_order(slots)
    code = {slot: k for k, slot in enumerate(order)}

    # Units: the side above a channel is p in even rows, and the side below is the same side
    # turned half a turn, so that the sides facing across a band share one polarity.
    right = FINE_COLUMNS * FINE_PITCH
    x_start, x_trunk_p, x_trunk_n = -2.0, right + 2.0, right + 5.0
    strips = []
    for r in range(FINE_ROWS):
        centre = -r * row_pitch
        top, bottom = centre + channel / 2, centre - channel / 2
        polarity = ("tap_p", "tap_n") if r % 2 == 0 else ("tap_n", "tap_p")
        strips.append((polarity[0], top + FINE_STRIP[0], top + FINE_STRIP[1]))
        strips.append((polarity[1], bottom - FINE_STRIP[1], bottom - FINE_STRIP[0]))
        row = sorted((slot for slot in slots if slot[1] == centre), reverse=True)
        for j, (x, _) in enumerate(row):
            place(bank, side, x, top)
            place(bank, side, x + 2.95, bottom, rotation=math.pi)
            track = centre + (j + 1) // 2 * (1 if j % 2 else -1) * TRACK
            code_line(bank, x + 1.475, bottom - 0.1, top + 0.1, track, x_start - 1.5,
                      f"f{code[(x, centre)]}")
        for y in (top + 0.8, bottom - 1.2):
            rect(bank, METAL2, x_start - 0.5, y, x_trunk_n + 3.0, y + 0.4)
            cuts(bank, VIA1, x_start - 0.4, y + 0.05, x_start - 0.1, y + 0.35)
            cuts(bank, VIA1, x_trunk_n + 2.6, y + 0.05, x_trunk_n + 2.9, y + 0.35)

        # Far ends with no resistor where a side has no facing neighbour: beside the end
        # columns, and along the outer sides, so that every plate sees the same tap metal.
        place(bank, far_end, -FINE_PITCH + 2.95, top + FINE_BAND, rotation=math.pi)
        place(bank, far_end, right, bottom - FINE_BAND)
        for c in range(FINE_COLUMNS):
            if r == 0:
                place(bank, far_end, c * FINE_PITCH + 2.95, top + FINE_BAND, rotation=math.pi)
            if r == FINE_ROWS - 1:
                place(bank, far_end, c * FINE_PITCH, bottom - FINE_BAND)

    # the outer sides' resistors end on strips of their own
    edge = channel / 2 + FINE_BAND - FINE_STRIP[1]
    lowest = -(FINE_ROWS - 1) * row_pitch
    strips.append(("tap_p", edge, edge + 1.7))
    strips.append(("tap_n", lowest - edge - 1.7, lowest - edge))

    # TopMetal1 strips over the MIMs, joined by Metal5 trunks at the right; every strip runs
    # over both trunks
    for name, y0, y1 in strips:
        trunk = x_trunk_p if name == "tap_p" else x_trunk_n
        rect(bank, TOPMETAL1, x_start, y0, x_trunk_n + 1.1, y1)
        cuts(bank, TOPVIA1, trunk + 0.1, y0 + 0.42, trunk + 0.7, y1 - 0.42, 0.42, 0.42)
    for name, trunk in (("tap_p", x_trunk_p), ("tap_n", x_trunk_n)):
        ends = [y for strip, y0, y1 in strips if strip == name for y in (y0, y1)]
        rect(bank, METAL5, trunk, min(ends), trunk + 0.8, max(ends))
        label(bank, METAL5, name, trunk + 0.4, (min(ends) + max(ends)) / 2)

    # substrate ties around the bank, and the port the schematic leaves open
    top = max(y1 for _, _, y1 in strips) + 2.0
    bottom = min(y0 for _, y0, _ in strips) - 2.0
    tie_ring(bank, devices["tie"], x_start - 0.5, bottom, x_trunk_n + 3.0, top)
    label(bank, METAL1, "VSS", x_start - 0.2, (top + bottom) / 2)
    rect(bank, METAL2, x_start - 1.5, bottom + 0.5, x_start - 1.0, bottom + 1.0)
    label(bank, METAL2, "VDD", x_start - 1.25, bottom + 0.75)
    return bank


# switched banks: device specs, vias, gate contacts
VIA_METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIA_CUTS = [(VIA1, 0.19), (VIA2, 0.19), (VIA3, 0.19), (VIA4, 0.19), (TOPVIA1, 0.42), (TOPVIA2, 0.9)]
VIA_PADS = [0.31, 0.4, 0.4, 0.4, 0.62, 1.9, 2.0]  # TopMetal1 1.64 where no TopVia2 lands

SWITCHED_DEVICES = {
    "coarse_cap": ("cmim", {"w": "4u", "l": "4u"}),
    "coarse_switch": ("nmos", {"w": "12.5u", "l": "0.13u", "ng": "2"}),
    "coarse_resistor_40": ("rhigh", {"w": "0.5u", "l": "40u", "b": "0"}),
    "coarse_resistor_80": ("rhigh", {"w": "0.5u", "l": "80u", "b": "0"}),
    "coarse_bias_cap": ("cmim", {"w": "20u", "l": "20u"}),
    "coarse_nmos_0.3": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "coarse_pmos_0.3": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "coarse_strip": ("ptap1", {"w": "1u", "l": "66.5u"}),
    "coarse_strip_west": ("ptap1", {"w": "1u", "l": "14u"}),
    "coarse_well_tap": ("ntap1", {"w": "24.4u", "l": "1u"}),
}
SWITCHED_DEVICES.update({
    "prop_series_cap": ("cmim", {"w": "1.75u", "l": "1.75u"}),
    "prop_shunt_cap": ("cmim", {"w": "1.15u", "l": "1.15u"}),
    "prop_resistor": ("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}),
    "prop_varactor": ("nmos", {"w": "1.75u", "l": "0.13u", "ng": "1"}),
    "prop_nmos": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "prop_pmos": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "prop_strip": ("ptap1", {"w": "1u", "l": "54.4u"}),
    "prop_well_tap": ("ntap1", {"w": "1u", "l": "54.4u"}),
})
COARSE_INVERTERS = [("0.5", "1"), ("0.707", "1.414"), ("1", "2"), ("1.414", "2.828"), ("2", "4")]
for n_width, p_width in COARSE_INVERTERS:
    SWITCHED_DEVICES[f"coarse_nmos_{n_width}"] = ("nmos", {"w": f"{n_width}u", "l": "0.13u", "ng": "1"})
    SWITCHED_DEVICES[f"coarse_pmos_{p_width}"] = ("pmos", {"w": f"{p_width}u", "l": "0.13u", "ng": "1"})


def via(cell, x, y, bottom, top):
    """Stacked vias centred on (x, y) from metal bottom to metal top, each metal padded."""
    first, last = VIA_METALS.index(bottom), VIA_METALS.index(top)
    for level in range(first, last + 1):
        half = (1.64 if VIA_METALS[level] == top == TOPMETAL1 else VIA_PADS[level]) / 2
        rect(cell, VIA_METALS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last):
        layer, size = VIA_CUTS[level]
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def gate_contact(cell, fingers, edge, direction):
    """Poly bar and contact beyond the gate ends, its Metal1 pad 0.2 um clear of the strips."""
    centre = (fingers[0][0] + fingers[-1][1]) / 2
    near, middle, far = edge + 0.2 * direction, edge + 0.35 * direction, edge + 0.5 * direction
    for left, right in fingers:
        rect(cell, GATPOLY, left, edge, right, far)
    rect(cell, GATPOLY, min(fingers[0][0], centre - 0.15), near, max(fingers[-1][1], centre + 0.15), far)
    rect(cell, CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    rect(cell, METAL1, centre - 0.15, near, centre + 0.15, far)
    return centre, middle


def resistor(cell, device, x, y, length, direction=1):
    """Straight rhigh along x (east for direction 1, west for -1), its body from x, centred on y.
    Returns the Metal1 pad centres of the near and the far end."""
    place(cell, device, x, y + 0.25 * direction, rotation=-math.pi / 2 * direction)
    return (x - 0.28 * direction, y), (x + (length + 0.28) * direction, y)


def active_height(device):
    """Height of a MOSFET's active area as the PCell drew it, on the kit's 5 nm grid."""
    heights = [y for polygon in device.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]) for _, y in polygon.points]
    return round(max(heights) - min(heights), 3)


def wire(cell, layer, x0, y0, x1, y1, width=0.2):
    """Straight wire of the given width between two points on one axis."""
    half = width / 2
    rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# coarse bank
ROW = 7.6  # unit row pitch: the switch's 6.25 um fingers, its gate contact and its drain below
TRACKS = (0.8, 2.4, 5.2, 6.8)  # plate resistor tracks in a row, two for each unit of a tile
BAND = 20.6  # west end of the resistor band, clear of the unit's second plate
TILE = 2 * BAND + 40  # two units back to back, the second turned by 180 degrees about the tile's centre
LIFT = 1.6  # a unit's lift stub, between its resistors
GATE = 8.3  # its switch stub, 1.4 um from the turned unit's above it
MARGIN = 3.0  # from the substrate strips to the tile
COARSE_WIDTH = 2 * MARGIN + TILE
SLOTS = [
    # bit of each unit slot, rows from the core side, columns A and B; each bit but bit 0 is
    # symmetric about the array's centre
    [4, 3],
    [3, 4],
    [4, 2],
    [2, 4],
    [4, 3],
    [3, 4],
    [4, 4],
    [0, 1],
    [1, None],
    [4, 4],
    [4, 3],
    [3, 4],
    [4, 2],
    [2, 4],
    [4, 3],
    [3, 4],
]
COARSE_TOP = len(SLOTS) * ROW
DRIVER_BASE = 60.8  # array top in the frame the drivers and the divider are drawn in
SWITCHED_DEVICES["coarse_rail"] = ("ptap1", {"w": f"{COARSE_WIDTH:g}u", "l": "1u"})
SWITCHED_DEVICES["coarse_strip"] = ("ptap1", {"w": "1u", "l": f"{COARSE_TOP + 5.7:g}u"})
CHANNEL = [f"switch_{bit}" for bit in range(5)] + [f"lift_{bit}" for bit in range(5)]


def coarse_unit(devices):
    """One unit as drawn for column A: MIM_p, switch, MIM_n, and the plate resistors heading east.
    Nothing but the MIM lies under a plate, and the p and n metal meet only in the switch: the
    drain leaves below the fingers, the sources from their outer sides."""
    unit = gdstk.Cell("dco_coarse_unit")

    # MIMs 12.2 um apart, so that their drain strips stand beyond Magic's 8 um coupling halo. The
    # plates fill the row where no line passes, shielding the strips from the substrate.
    place(unit, devices["coarse_cap"], 2.2, 2.2)
    place(unit, devices["coarse_cap"], 14.4, 2.2)
    rect(unit, METAL5, 1.6, 0.3, 6.8, 7.3)
    rect(unit, METAL5, 13.8, 1.45, 19.0, 7.3)

    # switch midway, gate contact above
    place(unit, devices["coarse_switch"], 9.64, 1.3)
    gate_contact(unit, [(9.98, 10.11), (10.49, 10.62)], 7.55, 1)
    via(unit, 10.3, 7.9, METAL1, METAL2)
    rect(unit, METAL2, 10.1, 7.7, 10.5, GATE + 0.1)

    # drain below the fingers, on Metal1 to its resistor and up beside the switch to a tab from MIM_p
    rect(unit, METAL1, 10.22, 0.7, 10.38, 1.3)
    plate_via(unit, 9.0, TRACKS[0])
    rect(unit, METAL5, 6.7, TRACKS[0] - 0.23, 9.23, TRACKS[0] + 0.23)
    head_p, tail_p = resistor(unit, devices["coarse_resistor_40"], 12.3, TRACKS[0], 40)
    rect(unit, METAL1, 9.0, TRACKS[0] - 0.1, head_p[0], TRACKS[0] + 0.1)

    # sources from their outer sides: the west one over the drain on Metal2, the east one up to a
    # Metal5 tab to MIM_n
    rect(unit, METAL1, 9.41, 4.2, 9.87, 4.66)
    via(unit, 9.64, 4.43, METAL1, METAL2)
    stack(unit, 0, 4, 10.73, 4.2, 11.19, 4.66)
    wire(unit, METAL2, 9.64, 4.43, 10.96, 4.43)
    rect(unit, METAL5, 10.73, 4.28, 13.9, 4.58)

    # MIM_n's resistor in the band, its head on a tab from the plate
    head_n, tail_n = resistor(unit, devices["coarse_resistor_40"], BAND, TRACKS[1], 40)
    plate_via(unit, *head_n)
    rect(unit, METAL5, 18.9, TRACKS[1] - 0.15, head_n[0], TRACKS[1] + 0.15)

    # tails joined for the lift line
    via(unit, *tail_p, METAL1, METAL2)
    via(unit, *tail_n, METAL1, METAL2)
    wire(unit, METAL2, tail_p[0], TRACKS[0], tail_p[0], LIFT)
    wire(unit, METAL2, tail_p[0], LIFT, tail_n[0], LIFT)
    wire(unit, METAL2, tail_n[0], LIFT, tail_n[0], TRACKS[1])
    return unit


def plate_via(cell, x, y):
    """Metal1 to Metal5 on 0.46 um pads, for a plate's small nodes."""
    stack(cell, 0, 4, x - 0.23, y - 0.23, x + 0.23, y + 0.23)


def coarse_drains(bank, top):
    """Drain strips on TopMetal1 over the MIM columns, joined on TopMetal2 below the array: out_p
    on the upper spine, out_n on the lower, 8 um apart. Every strip runs down to the lower spine,
    so both buses carry the same metal and each spine crosses one strip of the other bus. The
    ports sit on the outer strips at the lower spine, at mirror positions."""
    columns = {"out_p": [2.2, TILE - 18.4], "out_n": [14.4, TILE - 6.2]}
    upper, lower = -3.0, -13.0
    for net, left in columns.items():
        level = upper if net == "out_p" else lower
        xs = [MARGIN + x + 2 for x in left]
        for x in xs:
            rect(bank, TOPMETAL1, x - 1.89, lower - 0.95, x + 1.89, top)
            via(bank, x, level, TOPMETAL1, TOPMETAL2)
        wire(bank, TOPMETAL2, xs[0], level, xs[1], level, 2.0)
        port = xs[0] if net == "out_p" else xs[1]
        if level != lower:
            via(bank, port, lower, TOPMETAL1, TOPMETAL2)
        label(bank, TOPMETAL2, net, port, lower)


def coarse_drivers(bank, devices, first, bus_y):
    """For each bit the code inverter, whose output drives the switch gates, and the lift inverter,
    which takes the plates to plate_bias while the switches are open. Returns the outputs' x."""
    outputs = {}
    drivers = [first + 5 * bit for bit in range(5)]
    rect(bank, NWELL, first - 0.8, 71.69, drivers[-1] + 3.8, 78.3)
    place(bank, devices["coarse_well_tap"], first - 0.5, 77.0)
    for bit, x in enumerate(drivers):
        for offset, nmos, pmos, output in (
            (0, f"coarse_nmos_{COARSE_INVERTERS[bit][0]}", f"coarse_pmos_{COARSE_INVERTERS[bit][1]}", f"switch_{bit}"),
            (2.2, "coarse_nmos_0.3", "coarse_pmos_0.3", f"lift_{bit}"),
        ):
            left = x + offset
            n_top = 68.5 + active_height(devices[nmos])
            p_top = 72.0 + active_height(devices[pmos])
            place(bank, devices[nmos], left, 68.5)
            place(bank, devices[pmos], left, 72.0)
            gate_contact(bank, [(left + 0.34, left + 0.47)], n_top, 1)
            gate_contact(bank, [(left + 0.34, left + 0.47)], 72.0, -1)
            rect(bank, METAL1, left + 0.255, n_top + 0.2, left + 0.555, 71.8)

            # sources: VSS below, VDD above, the lift inverter's PMOS to plate_bias on Metal2
            rect(bank, METAL1, left + 0.07, 67.8, left + 0.23, 68.6)
            if output.startswith("switch"):
                rect(bank, METAL1, left + 0.07, p_top - 0.1, left + 0.23, 77.2)
            else:
                rect(bank, METAL1, left + 0.07, p_top - 0.1, left + 0.23, 73.0)
                via(bank, left + 0.15, 72.85, METAL1, METAL2)
                wire(bank, METAL2, left + 0.15, 72.85, left + 0.15, 79.0)

            # drains joined on Metal3, down to the output's bus line
            n_drain, p_drain = snap((68.5 + n_top) / 2), snap((72.0 + p_top) / 2)
            via(bank, left + 0.66, n_drain, METAL1, METAL3)
            via(bank, left + 0.66, p_drain, METAL1, METAL3)
            wire(bank, METAL3, left + 0.66, p_drain, left + 0.66, bus_y[output])
            via(bank, left + 0.66, bus_y[output], METAL2, METAL3)
            outputs[output] = left + 0.66

        # code in from the north edge, switch line on to the lift inverter's gate
        rect(bank, METAL1, x - 0.6, 71.0, x + 0.4, 71.3)
        via(bank, x - 0.45, 71.15, METAL1, METAL3)
        wire(bank, METAL3, x - 0.45, 71.15, x - 0.45, 83.5)
        label(bank, METAL3, f"c{bit}", x - 0.45, 83.4)
        via(bank, x + 0.66, 71.15, METAL2, METAL3)
        wire(bank, METAL2, x + 0.66, 71.15, x + 2.605, 71.15)
        via(bank, x + 2.605, 71.15, METAL1, METAL2)
    return outputs


def shifted(bank, cell, dy):
    """Everything drawn in a scratch cell, moved up by dy into the bank."""
    for polygon in cell.polygons:
        bank.add(polygon.translate(0, dy))
    for reference in cell.references:
        reference.origin = (reference.origin[0], reference.origin[1] + dy)
        bank.add(reference)
    for text in cell.labels:
        text.origin = (text.origin[0], text.origin[1] + dy)
        bank.add(text)


def dco_coarse_bank(devices):
    """dco_coarse_bank: 31 units common-centroid in one tile of sixteen rows.

    The bank sits below the core, its south edge against the core's drains: out_p leaves there at
    the west corner and out_n at the east corner, at mirror positions. Codes enter at the north edge.
    """
    bank = gdstk.Cell("dco_coarse_bank")
    unit = coarse_unit(devices)
    width = COARSE_WIDTH
    top = COARSE_TOP
    centre = MARGIN + TILE / 2

    # units and their switch and lift stubs into the channel down the tile's middle
    lift_x = 12.3 + 40.28
    line_x = {name: centre - 2.7 + 0.6 * index for index, name in enumerate(CHANNEL)}
    for row, bits in enumerate(SLOTS):
        y = row * ROW
        for turned, bit in enumerate(bits):
            if bit is None:
                continue
            if turned:
                place(bank, unit, MARGIN + TILE, y + ROW, rotation=math.pi)
                gate, lift = (MARGIN + TILE - 10.3, y + ROW - GATE), (MARGIN + TILE - lift_x, y + ROW - LIFT)
            else:
                place(bank, unit, MARGIN, y)
                gate, lift = (MARGIN + 10.3, y + GATE), (MARGIN + lift_x, y + LIFT)
            for name, (stub_x, stub_y) in ((f"switch_{bit}", gate), (f"lift_{bit}", lift)):
                wire(bank, METAL2, stub_x, stub_y, line_x[name], stub_y)
                via(bank, line_x[name], stub_y, METAL2, METAL3)

    # substrate strips at the edges, joined by the rail under the drivers
    for x in (0, width - 1):
        place(bank, devices["coarse_strip"], x, 0)
    coarse_drains(bank, top)

    # Drivers, divider and bias connections are drawn for an array top at DRIVER_BASE and moved up
    # to the array's top.
    upper = gdstk.Cell("coarse_upper")
    base = DRIVER_BASE
    for x in (0, width - 1):
        rect(upper, METAL1, x + 0.08, base + 5.2, x + 0.92, base + 6.7)
    place(upper, devices["coarse_rail"], 0, base + 6.2)
    place(upper, devices["coarse_strip_west"], 0, base + 7.7)
    rect(upper, METAL1, 0.08, base + 6.7, 0.92, base + 8.2)
    label(upper, METAL1, "VSS", 10, base + 6.7)

    # channel lines on Metal3 down the tile's middle, fed by a Metal2 bus above the array
    bus_y = {name: base + 1.6 + 0.6 * index for index, name in enumerate(CHANNEL)}
    for name, x in line_x.items():
        wire(bank, METAL3, x, -1.0, x, bus_y[name] + top - base)
        via(upper, x, bus_y[name], METAL2, METAL3)
    first = centre - 28.0
    outputs = coarse_drivers(upper, devices, first, bus_y)
    for name, y in bus_y.items():
        xs = [line_x[name], outputs[name]]
        wire(upper, METAL2, min(xs), y, max(xs), y)
    label(upper, METAL1, "VDD", first, 77.5)

    # plate bias capacitor in the tile's middle, where only the plate resistors run beneath; its
    # straps clear of the drivers on the west and of the bus lines on the east
    place(upper, devices["coarse_bias_cap"], centre - 10, base - 21.4)
    rect(upper, METAL5, centre + 7.5, base - 2, centre + 9.5, 67.5)
    via(upper, centre + 8.5, 67.5, METAL1, METAL5)
    rect(upper, TOPMETAL1, centre - 8.5, base - 3, centre - 6.5, 79.8)
    via(upper, centre - 7.5, 79.0, METAL2, TOPMETAL1)

    # plate bias divider, its Metal2 line along the lift inverters' sources
    bottom_west, bottom_east = resistor(upper, devices["coarse_resistor_80"], 2.5, 80.6, 80)
    top_west, top_east = resistor(upper, devices["coarse_resistor_40"], first + 1, 82.2, 40)
    rect(upper, METAL1, 0.08, 80.4, bottom_west[0] + 0.13, 80.8)
    rect(upper, METAL1, top_west[0] - 0.13, 77.2, top_west[0] + 0.13, top_west[1])
    via(upper, *bottom_east, METAL1, METAL2)
    via(upper, *top_east, METAL1, METAL2)
    wire(upper, METAL2, first + 2.35, 79.0, bottom_east[0], 79.0)
    wire(upper, METAL2, bottom_east[0], 79.0, bottom_east[0], bottom_east[1])
    wire(upper, METAL2, top_east[0], 79.0, top_east[0], top_east[1])
    shifted(bank, upper, top - base)
    return bank

# proportional bank
PROP_ROW = 3.4  # unit row pitch, set by the series MIM's Metal5 plate
PROP_ORDER = [15, 13, 11, 9, 7, 5, 3, 1, 0, 2, 4, 6, 8, 10, 12, 14]  # enable of each row from the core side
PROP_LINES = [f"p{index}" for index in range(4)] + ["bb"] + [f"p{index}" for index in range(4, 16)]


def prop_side(unit, devices, sign):
    """Varactor side of a unit, drawn east of the NAND for tap_p (sign 1) and mirrored for tap_n.

    The gate node is kept small: its Metal5 stands 0.95 um clear of the VSS column and reaches the
    varactor and the shunt MIM's top plate through a narrow neck, since every fF there shrinks the step.
    """
    def x(value):
        return sign * value

    # shunt MIM, its bottom plate on the VSS column, its top plate carried to the gate node on TopMetal1
    shunt = float(SWITCHED_DEVICES["prop_shunt_cap"][1]["w"].rstrip("u"))
    place(unit, devices["prop_shunt_cap"], min(x(5.6), x(5.6 + shunt)), 1.7 - shunt / 2)
    rect(unit, TOPMETAL1, x(5.455), 0.88, x(9.63), 2.52)
    via(unit, x(8.81), 1.7, METAL5, TOPMETAL1)

    # series MIM under the inner tap strip, its bottom plate necked over the varactor to the via
    place(unit, devices["prop_series_cap"], min(x(11.215), x(12.965)), 0.825)
    rect(unit, METAL5, x(8.5), 1.39, x(10.615), 2.3)

    # varactor, source and drain on the control line, gate straight up to the gate node
    place(unit, devices["prop_varactor"], min(x(9.5), x(10.31)), 1.64 - active_height(devices["prop_varactor"]))
    gate_contact(unit, [(min(x(9.84), x(9.97)), max(x(9.84), x(9.97)))], 1.64, 1)
    via(unit, x(9.905), 1.99, METAL1, METAL5)
    for strip in (9.65, 10.16):
        via(unit, x(strip), 1.05, METAL1, METAL2)
    rect(unit, METAL2, x(9.45), 0.85, x(10.36), 1.25)

    # bias resistor from the gate node out to the outer tap strip
    near, far = resistor(unit, devices["prop_resistor"], x(11.32), 1.7, 20, sign)
    rect(unit, METAL1, x(9.755), 1.84, x(11.17), 2.14)
    via(unit, *far, METAL1, TOPMETAL1)


def prop_unit(devices):
    """One unit: the NAND of bb and its enable on the axis, a varactor side for each tap."""
    unit = gdstk.Cell("dco_prop_unit")

    # NAND: bb on the west pair, the enable on the east pair, the NMOS in series outside the NWell
    for left, device in ((-3.2, "prop_nmos"), (-1.77, "prop_pmos"), (0.96, "prop_pmos"), (2.39, "prop_nmos")):
        place(unit, devices[device], left, 0.9)
        gate_contact(unit, [(left + 0.34, left + 0.47)], 1.2, 1)
    rect(unit, METAL1, -2.945, 1.4, -1.215, 1.7)
    rect(unit, METAL1, 1.215, 1.4, 2.945, 1.7)
    via(unit, -2.4, 1.65, METAL1, METAL2)
    rect(unit, METAL1, 1.93, 1.7, 2.23, 2.75)
    via(unit, 2.08, 2.6, METAL1, METAL2)

    # PMOS sources to the NWell tap, NMOS stack across the axis on Metal2, east NMOS source to VSS
    rect(unit, METAL1, -1.19, 0.9, -0.42, 1.2)
    rect(unit, METAL1, 0.42, 0.9, 1.19, 1.2)
    rect(unit, METAL1, -3.13, 0.2, -2.97, 0.9)
    rect(unit, METAL1, 2.46, 0.2, 2.62, 0.9)
    via(unit, -3.05, 0.35, METAL1, METAL2)
    via(unit, 2.54, 0.35, METAL1, METAL2)
    wire(unit, METAL2, -3.05, 0.35, 2.54, 0.35)
    rect(unit, METAL1, 2.97, 0.9, 3.78, 1.2)

    # control: the west NMOS and PMOS drains, the east PMOS drain and both varactors on one Metal2 line
    rect(unit, METAL1, -2.62, 0.9, -1.54, 1.2)
    via(unit, -1.62, 1.05, METAL1, METAL2)
    via(unit, 1.62, 1.05, METAL1, METAL2)
    wire(unit, METAL2, -10.16, 1.05, 10.16, 1.05)

    for sign in (1, -1):
        prop_side(unit, devices, sign)
    return unit


def dco_prop_bank(devices):
    """dco_prop_bank: 16 units in one column, enabled from the middle row outwards.

    The bank sits below the core, its south edge against the core's source taps: tap_n leaves there
    west of the axis and tap_p east of it. bb and the enables enter at the north edge.
    """
    bank = gdstk.Cell("dco_prop_bank")
    unit = prop_unit(devices)
    top = len(PROP_ORDER) * PROP_ROW
    line_x = {name: -4.8 + 0.6 * index for index, name in enumerate(PROP_LINES)}

    # units, each enable's stub at its row, bb down the axis as one spine
    for row, enable in enumerate(PROP_ORDER):
        y = row * PROP_ROW
        place(bank, unit, 0, y)
        line = line_x[f"p{enable}"]
        wire(bank, METAL2, line, y + 2.6, 2.08, y + 2.6)
        via(bank, line, y + 2.6, METAL2, METAL3)
        wire(bank, METAL3, line, y + 2.6, line, top + 1.0)
        via(bank, line_x["bb"], y + 1.65, METAL2, METAL3)
    wire(bank, METAL3, line_x["bb"], 1.65, line_x["bb"], top + 1.0)
    for name, x in line_x.items():
        label(bank, METAL3, name, x, top + 0.9)

    # wells and substrate: the NWell tap on the axis, substrate strips either side of the NAND
    rect(bank, NWELL, -2.08, -0.3, 2.08, top + 0.3)
    place(bank, devices["prop_well_tap"], -0.5, 0)
    label(bank, METAL1, "VDD", 0, top - 1)
    for sign in (1, -1):
        place(bank, devices["prop_strip"], min(sign * 3.7, sign * 4.7), 0)
        rect(bank, METAL1, sign * 3.78, -1.9, sign * 4.62, 0.2)

        # VSS column of the shunt MIMs' bottom plates, down to the rail
        rect(bank, METAL5, sign * 5.0, 0.225, sign * 7.55, top)
        via(bank, sign * 6.3, -1.5, METAL1, METAL5)
        rect(bank, METAL5, sign * 5.0, -1.81, sign * 7.55, 0.225)

        # tap strips over the series MIMs and over the resistors' far ends, joined below the array
        rect(bank, TOPMETAL1, sign * 11.27, -3.8, sign * 12.91, top)
        rect(bank, TOPMETAL1, sign * 30.78, -3.8, sign * 32.42, top)
        rect(bank, TOPMETAL1, sign * 11.27, -3.8, sign * 32.42, -2.16)
    rect(bank, METAL1, -7.0, -1.9, 7.0, -1.1)
    label(bank, METAL1, "VSS", 0, -1.5)
    label(bank, TOPMETAL1, "tap_n", -21.8, -2.98)
    label(bank, TOPMETAL1, "tap_p", 21.8, -2.98)
    return bank


# output
def write(bank):
    BUILD.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(bank, *bank.dependencies(True))
    library.write_gds(str(BUILD / f"{bank.name}.gds"))


def picture(name):
    """Small PNG of a bank from its GDS, with the kit's layer colours."""
    import klayout.db as db
    import klayout.lay as lay

    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech"
    view = lay.LayoutView()
    view.load_layout(str(BUILD / f"{name}.gds"))
    view.load_layer_props(str(kit / "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    PLOTS.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOTS / f"layout_{name}.png"), 640, 480)
    del db


# the banks' kit devices
DEVICE_SPECS = {
    "tie": ("ptap1", {"w": "0.6u", "l": f"{TIE}u"}),
    "channel_tie": ("ptap1", {"w": "0.4u", "l": f"{TIE}u"}),  # one free track
    "medium_varactor": ("nmos", {"w": f"{6 * MEDIUM_FINGER:g}u", "l": "0.13u", "ng": "6"}),
    "fine_varactor": ("nmos", {"w": f"{2 * FINE_FINGER:g}u", "l": "0.13u", "ng": "2"}),
    "fine_series": ("cmim", {"w": "2u", "l": "2u"}),
    "fine_bias": ("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}),
    "fine_tie": ("ptap1", {"w": "0.6u", "l": "1.0u"}),
}


def main():
    devices = kit_devices({**DEVICE_SPECS, **SWITCHED_DEVICES})
    banks = [dco_coarse_bank(devices), dco_medium_bank(devices), dco_fine_bank(devices), dco_prop_bank(devices)]
    for bank in banks:
        write(bank)
        if "--plots" in sys.argv:
            picture(bank.name)


if __name__ == "__main__":
    main()
