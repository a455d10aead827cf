"""DCO banks, one leaf cell each, in gdstk on devices from the kit's PCells"""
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


def main():
    banks = []
    for bank in banks:
        write(bank)
        if "--plots" in sys.argv:
            picture(bank.name)


if __name__ == "__main__":
    main()
