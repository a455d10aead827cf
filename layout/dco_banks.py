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
}


def main():
    devices = kit_devices(DEVICE_SPECS)
    banks = [dco_medium_bank(devices)]
    for bank in banks:
        write(bank)
        if "--plots" in sys.argv:
            picture(bank.name)


if __name__ == "__main__":
    main()
