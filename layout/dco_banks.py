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
    return round(value / 0.005) * 0.005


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


def tie_ring(cell, tie, x0, y0, x1, y1):
    """Substrate ties on the inside of a box's edge, joined into a Metal1 frame."""
    for start, stop, fixed, vertical in (
        (x0, x1, y0, False), (x0, x1, y1 - 0.6, False),
        (y0 + 1.0, y1 - 1.0, x0, True), (y0 + 1.0, y1 - 1.0, x1 - 0.6, True),
    ):
        pieces = int((stop - start + 0.4) / (TIE + 0.4))
        first = snap((start + stop - pieces * TIE - (pieces - 1) * 0.4) / 2)
        for i in range(pieces):
            along = first + i * (TIE + 0.4)
            if vertical:
                place(cell, tie, fixed, along)
            else:
                place(cell, tie, along + TIE, fixed, rotation=math.pi / 2)
    for box in ((x0, y0, x1, y0 + 0.6), (x0, y1 - 0.6, x1, y1),
                (x0, y0, x0 + 0.6, y1), (x1 - 0.6, y0, x1, y1)):
        left, bottom, right, top = box
        rect(cell, METAL1, left + 0.1, bottom + 0.1, right - 0.1, top - 0.1)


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
MEDIUM_PITCH = 2.8  # column pitch
MEDIUM_COLUMNS = 11
MEDIUM_ROWS = 3
GATE_AXIS = 4.5  # tap bus centre above a varactor's origin, shared with the facing row


def medium_half(devices):
    """One side of a medium unit: the varactor with its gates joined at the top and its
    source and drain fingers joined at the bottom."""
    half = gdstk.Cell("dco_medium_half")
    place(half, devices["medium_varactor"], 0, 0)
    rect(half, GATPOLY, 0.25, 4.03, 2.09, 4.38)
    for k in range(4):
        x = 0.405 + 0.51 * k
        rect(half, CONT, x - 0.08, 4.13, x + 0.08, 4.29)
    rect(half, METAL1, 0.275, 4.08, 2.065, 4.34)
    for k in range(5):
        x = 0.07 + 0.51 * k
        rect(half, METAL1, x, -0.48, x + 0.16, 0)
    rect(half, METAL1, 0.07, -0.48, 2.27, -0.22)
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
    right = (MEDIUM_COLUMNS - 1) * MEDIUM_PITCH + 2.34
    x_start, x_trunk_p, x_trunk_n = -0.4, right + 1.0, right + 2.6
    for r in range(MEDIUM_ROWS):
        centre = -r * row_pitch
        row = sorted((slot for slot in slots if slot[1] == centre), reverse=True)
        for j, (x, _) in enumerate(row):
            place(bank, half, x, centre + offset)
            place(bank, half, x, centre - offset, x_reflection=True)
            track = centre + (j + 1) // 2 * (1 if j % 2 else -1) * TRACK
            code_line(bank, x + 1.17, centre - channel / 2 - 0.1, centre + channel / 2 + 0.1,
                      track, x_start - 3.0, f"m{code[(x, centre)]}")

    # Tap buses on Metal3 over the gate rows, joined by Metal4 trunks at the right. Every bus runs
    # under both trunks, so each tap crosses the other's trunk once.
    buses = [offset + GATE_AXIS - r * row_pitch for r in range(MEDIUM_ROWS + 1)]
    for r, y in enumerate(buses):
        trunk = x_trunk_p if r % 2 == 0 else x_trunk_n
        rect(bank, METAL3, x_start, y - 0.35, x_trunk_n + 1.0, y + 0.35)
        for c in range(MEDIUM_COLUMNS):
            x = c * MEDIUM_PITCH
            rect(bank, METAL1, x + 0.275, y - 0.42, x + 2.065, y + 0.42)
            rect(bank, METAL2, x + 0.275, y - 0.35, x + 2.065, y + 0.35)
            cuts(bank, VIA1, x + 0.325, y - 0.3, x + 2.015, y + 0.3)
            cuts(bank, VIA2, x + 0.325, y - 0.3, x + 2.015, y + 0.3)
        cuts(bank, VIA3, trunk + 0.05, y - 0.3, trunk + 0.95, y + 0.3)
    for name, trunk, ends in (("tap_p", x_trunk_p, buses[0::2]), ("tap_n", x_trunk_n, buses[1::2])):
        rect(bank, METAL4, trunk, min(ends) - 0.35, trunk + 1.0, max(ends) + 0.35)
        label(bank, METAL4, name, trunk + 0.5, (min(ends) + max(ends)) / 2)

    # substrate ties around the bank, and the port the schematic leaves open
    top, bottom = buses[0] + 2.0, buses[-1] - 2.0
    tie_ring(bank, devices["tie"], x_start - 2.0, bottom, x_trunk_n + 2.5, top)
    label(bank, METAL1, "VSS", x_start - 1.7, (top + bottom) / 2)
    rect(bank, METAL2, x_start - 3.0, bottom + 0.5, x_start - 2.5, bottom + 1.0)
    label(bank, METAL2, "VDD", x_start - 2.75, bottom + 0.75)
    return bank


# fine bank
FINE_PITCH = 3.2  # column pitch: one MIM plate, two resistors
FINE_COLUMNS = 19
FINE_ROWS = 5
FINE_BAND = 32.0  # channel edge to channel edge across a band of resistors
FINE_STRIP = (2.5, 6.0)  # a side's TopMetal1 tap strip above its channel edge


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
    for x in (1.14, 1.65):
        rect(side, METAL1, x, 0, x + 0.16, 0.48)
    rect(side, METAL1, 1.14, 0, 1.81, 0.26)
    rect(side, GATPOLY, 1.325, 1.59, 1.625, 1.98)
    rect(side, CONT, 1.395, 1.75, 1.555, 1.91)
    stack(side, 0, 4, 1.245, 1.70, 1.705, 2.16)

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
    view.max_hier()
    view.zoom_fit()
    PLOTS.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOTS / f"layout_{name}.png"), 640, 480)
    del db


# the banks' kit devices
DEVICE_SPECS = {
    "tie": ("ptap1", {"w": "0.6u", "l": f"{TIE}u"}),
    "medium_varactor": ("nmos", {"w": "15.4u", "l": "0.13u", "ng": "4"}),
    "fine_varactor": ("nmos", {"w": "1.04u", "l": "0.13u", "ng": "1"}),
    "fine_series": ("cmim", {"w": "1.75u", "l": "1.75u"}),
    "fine_bias": ("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}),
    "fine_tie": ("ptap1", {"w": "0.6u", "l": "1.0u"}),
}


def main():
    devices = kit_devices(DEVICE_SPECS)
    banks = [dco_medium_bank(devices), dco_fine_bank(devices)]
    for bank in banks:
        write(bank)
        if "--plots" in sys.argv:
            picture(bank.name)


if __name__ == "__main__":
    main()
