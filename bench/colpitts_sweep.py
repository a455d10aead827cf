#!/usr/bin/env python3
"""C2/C1 sweep of the Colpitts core in transient simulation, at tt and mid codes.

Writes doc/plots/colpitts_ratio.csv and doc/plots/colpitts_ratio.png.
Run it with `make colpitts-sweep`, which gives it the models through SIGNOFF_HEADER and a run folder.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import dco  # noqa: E402

RATIOS = [0.4, 0.64, 1.0, 1.5, 2.0, 2.5]     # drawn C2/C1
CMIM_F_PER_UM2 = 1.5e-15


def sides(ratio, series_f):
    """cap_cmim squares for a C2/C1 ratio at a fixed series capacitance, so the band stays put."""
    c1 = series_f * (1 + ratio) / ratio
    c2 = series_f * (1 + ratio)
    return math.sqrt(c1 / CMIM_F_PER_UM2), math.sqrt(c2 / CMIM_F_PER_UM2)


CAPACITOR = re.compile(r"^(XC([12])_[pn] \S+ \S+ cap_cmim) w=([0-9.]+)u l=([0-9.]+)u", re.M)


def drawn_sides(core):
    """C1 and C2 squares (um) of the core netlist; both sides of the pair must agree."""
    found = {}
    for match in CAPACITOR.finditer(core):
        if match.group(3) != match.group(4):
            raise dco.MeasurementError(f"{match.group(1)} is not square")
        found.setdefault(match.group(2), set()).add(float(match.group(3)))
    if sorted(found) != ["1", "2"] or any(len(sides) != 1 for sides in found.values()):
        raise dco.MeasurementError("the core needs one C1 and one C2 size")
    return found["1"].pop(), found["2"].pop()


def resized_core(core, side1, side2):
    sides = {"1": side1, "2": side2}
    return CAPACITOR.sub(lambda m: f"{m.group(1)} w={sides[m.group(2)]:.2f}u l={sides[m.group(2)]:.2f}u", core)


def netlist(folder, side1, side2):
    """Every cell from spice/, the core with C1 and C2 resized."""
    cells = [path for path in sorted((ROOT / "spice").glob("*.spice"))
             if path.name not in ("vantank.spice", "coil.spice", "dco_core.spice")]
    core = (ROOT / "spice" / "dco_core.spice").read_text()
    text = "".join(path.read_text() for path in cells) + resized_core(core, side1, side2)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def main():
    header, folder = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"])
    c1_side, c2_side = drawn_sides((ROOT / "spice" / "dco_core.spice").read_text())
    c1 = CMIM_F_PER_UM2 * c1_side ** 2
    c2 = CMIM_F_PER_UM2 * c2_side ** 2
    series = c1 * c2 / (c1 + c2)
    rows = []
    for ratio in RATIOS:
        side1, side2 = sides(ratio, series)
        run = folder / f"ratio_{ratio:g}"
        run.mkdir(parents=True, exist_ok=True)
        cells = netlist(run, side1, side2)
        result = dco.simulate_dco(header, cells, run, 16, dco.MEDIUM_MID, dco.FINE_MID, 0, 0, "fast")
        rows.append((ratio, result["frequency"] / 1e9, result["phase"], result["swing"]))
        print(f"C2/C1 {ratio:g}: {result['frequency'] / 1e9:.4f} GHz, phase {result['phase']:.1f} deg,"
              f" swing {result['swing']:.3f} V", flush=True)

    chosen = c2 / c1
    table = np.array(rows)
    np.savetxt(ROOT / "doc/plots/colpitts_ratio.csv", table, fmt="%.5g", delimiter=",",
               header=f"bench/colpitts_sweep.py at tt, codes 16/16/47; chosen C2/C1 {chosen:.2f}\n"
                      "c2_over_c1,frequency_ghz,pulse_phase_deg,swing_v")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=90)
    left.plot(table[:, 0], table[:, 2], "o-")
    left.axhspan(-20, 20, color="0.9")
    left.axvline(chosen, color="C1", ls="--")
    left.set_xlabel("drawn C2/C1")
    left.set_ylabel("pulse phase (deg)")
    right.plot(table[:, 0], table[:, 3], "o-")
    right.axvline(chosen, color="C1", ls="--")
    right.set_xlabel("drawn C2/C1")
    right.set_ylabel("swing a side (V)")
    figure.suptitle("Colpitts ratio at tt, mid codes (bench/colpitts_sweep.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/colpitts_ratio.png")


if __name__ == "__main__":
    main()
