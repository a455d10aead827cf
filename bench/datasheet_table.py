#!/usr/bin/env python3
"""Datasheet performance table from a sign-off run's values.csv, and the model bench's bandwidth
against reference jitter from the same run's model folders.

Usage: python3 bench/datasheet_table.py VALUES_CSV "RUN NAME" [MODEL_FOLDER] > doc/performance.rst
       python3 bench/datasheet_table.py --markdown VALUES_CSV   (the README's results table)

MODEL_FOLDER holds one folder a corner (tt, slow, fast), each with the model bench's command.log.
"""
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCE = {
    "dco": "DCO bench, extracted banks",
    "pj": "periodic-jitter bench, extracted banks",
    "duty": "duty bench, extracted banks, 8 mismatch samples",
    "bbpd": "detector bench, extracted proportional bank as load, 8 mismatch samples",
    "model": "model on block figures measured at the corner, extracted banks",
    "loop": "loop bench, extracted banks",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "stock ORFS flow, routed",
    "prop_bank": "proportional-bank bench, extracted bank",
}
# rows whose runs differ from the rest of their bench's
ROW_SOURCE = {"release_error": "model bench's release runs, schematic cells",
              "release_race": "model bench's release phase sweep, schematic cells"}


def spec_rows(root=ROOT):
    """The specification's rows from the locked limits, then the project's own from its configuration."""
    rows = tomllib.loads((root / "signoff/vantank.limits.toml").read_text())["spec"]
    return rows + tomllib.loads((root / "signoff/vantank.toml").read_text()).get("spec", [])


def source(row):
    bench = row["figure"].split(".")[0]
    return ROW_SOURCE.get(row["name"], SOURCE.get(bench, bench))


def span(values):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


# what a row's figure leaves out or assumes, where its words do not say it
REFERENCE_JITTER = "at 1.2 ps rms of reference jitter"
LOCK_FLAG = ("the lock flag from the settling run, whose DCO and dividers are behavioural and fitted at the "
             "corner")
NOTES = {"power": "the control logic left out: it runs in co-simulation and draws nothing",
         "jtf_bandwidth": REFERENCE_JITTER, "jitter": REFERENCE_JITTER, "jitter_stretch": REFERENCE_JITTER,
         "lock_typical": LOCK_FLAG, "lock_corners": LOCK_FLAG}

JITTER_FIGURE = re.compile(r"^jtf_bw_mhz_ref(\d+)fs = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class TableError(RuntimeError):
    pass


def bandwidth_against_jitter(text):
    """{reference jitter in fs: bandwidth in MHz} from the lines of one model bench log."""
    found = {}
    for line in text.splitlines():
        if line.startswith("jtf_bw_mhz_ref"):
            match = JITTER_FIGURE.match(line.strip())
            if not match or not float(match.group(2)) > 0:
                raise TableError(f"unreadable bandwidth line {line!r}")
            found[int(match.group(1))] = float(match.group(2))
    if not found:
        raise TableError("no bandwidth against reference jitter in the log")
    return found


def holding_range(by_corner, low, high):
    """(least, most) reference jitter in fs over which the bandwidth lies within low to high MHz at
    every corner, interpolated on logarithmic scales between the printed jitters.

    The bandwidth falls as the jitter rises; a corner that never enters the range, or an end that
    lies beyond the printed jitters, fails.
    """
    least, most = [], []
    for corner, found in by_corner.items():
        jitters = np.array(sorted(found), float)
        bandwidths = np.array([found[int(jitter)] for jitter in jitters])
        if jitters.size < 2 or np.any(np.diff(bandwidths) >= 0):
            raise TableError(f"{corner}: the bandwidth does not fall at every printed reference jitter")
        inside = (bandwidths >= low) & (bandwidths <= high)
        if not inside.any() or inside[0] or inside[-1]:
            raise TableError(f"{corner}: the printed reference jitters do not bracket {low:g} to {high:g} MHz")
        logs = np.log(jitters), np.log(bandwidths)
        # np.interp wants a rising abscissa, so the falling bandwidth is read backwards
        least.append(float(np.exp(np.interp(np.log(high), logs[1][::-1], logs[0][::-1]))))
        most.append(float(np.exp(np.interp(np.log(low), logs[1][::-1], logs[0][::-1]))))
    return max(least), min(most)


def jitter_table(folder, run_name, corners=("tt", "slow", "fast"), limits=(1.5, 4.0)):
    by_corner = {}
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise TableError(f"{log} is missing")
        by_corner[corner] = bandwidth_against_jitter(log.read_text())
    jitters = sorted(set().union(*by_corner.values()))
    if any(set(found) != set(jitters) for found in by_corner.values()):
        raise TableError("the corners list different reference jitters")
    lines = ["", f".. Generated by bench/datasheet_table.py from the model bench logs of {run_name}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - reference jitter (ps rms)"]
    lines += [f"     - {corner} (MHz)" for corner in corners]
    for jitter in jitters:
        lines.append(f"   * - {jitter / 1000:g}")
        lines += [f"     - {by_corner[corner][jitter]:.3g}" for corner in corners]
    least, most = holding_range(by_corner, *limits)
    lines += ["", f"The bandwidth lies within the specification's {limits[0]:g} to {limits[1]:g} MHz at every corner "
              f"for reference jitter from {least / 1000:.2f} to {most / 1000:.2f} ps rms, interpolated on "
              "logarithmic scales between the printed points."]
    return lines


def figure_words(row):
    """The row's words, with what its figure leaves out."""
    return row.get("about", row["name"]) + (f", {NOTES[row['name']]}" if row["name"] in NOTES else "")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split("_")[0]
            values[record["row"]][corner].append(float(record["value"]))
    return values


def judged_corners(row):
    """The corners a row is judged at: its own list, typical for a row of mismatch samples, else all."""
    return row.get("corners") or (["tt"] if row.get("samples") else ["tt", "slow", "fast"])


def within(row, found):
    numbers = [value for corner in found.values() for value in corner]
    return all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in numbers)


def state(row, found, pending):
    stretch = " (stretch)" if row.get("stretch") else ""
    listed = f"vantank:spec:{row['name']}" in pending
    if not found:
        return "not built, pending" if listed else "not run"
    if within(row, found):
        return "met" + stretch
    return "missed" + stretch + (", pending" if listed else "")


def markdown(values, limits, pending):
    lines = ["| row | figure | limit | tt | slow | fast | source | state |", "|---|---|---|---|---|---|---|---|"]
    for row in limits:
        found = values.get(row["name"], {})
        unit = f" ({row['unit']})" if row.get("unit") else ""
        judged = judged_corners(row)
        cells = [span(found.get(corner, [])) if corner in judged and found else "" for corner in ("tt", "slow", "fast")]
        limit = limit_text({key: value for key, value in row.items() if key != "unit"})
        lines.append(f"| {row['name']} | {figure_words(row)}{unit} | {limit} | {' | '.join(cells)} | "
                     f"{source(row) if found else 'not built'} | {state(row, found, pending)} |")
    return lines


def main():
    limits = spec_rows()
    if len(sys.argv) == 3 and sys.argv[1] == "--markdown":
        pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()}
        print("\n".join(markdown(read_values(sys.argv[2]), limits, pending)))
        return
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    values = read_values(sys.argv[1])

    lines = [f".. Generated by bench/datasheet_table.py from the values of {sys.argv[2]}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 12 12 12 16", "",
             "   * - figure", "     - limit", "     - tt", "     - slow", "     - fast", "     - source"]
    for row in limits:
        found = values.get(row["name"], {})
        cells = [figure_words(row) + (" (stretch)" if row.get("stretch") else ""), limit_text(row)]
        for corner in ("tt", "slow", "fast"):
            cells.append(span(found.get(corner, [])) if corner in judged_corners(row) else "")
        cells.append(source(row))
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    if len(sys.argv) == 4:
        bandwidth = next(row for row in limits if row["name"] == "jtf_bandwidth")
        lines += jitter_table(sys.argv[3], sys.argv[2], limits=(bandwidth["min"], bandwidth["max"]))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
