#!/usr/bin/env python3
"""Runs each block bench once at the crossed corners and updates its rows in doc/crossings.rst."""
import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
CORNERS = ["slow_cold", "fast_hot_low", "slow_passives_fast", "fast_passives_slow"]

# shortest bench of each block; the mismatch benches run two samples, the fewest signoff takes
BENCHES = {
    "bias": "bias",
    "divider": "cml_div2, cml_to_cmos, tspc_div16, counter_div2",
    "ref_path": "ref_buffer, logic_clock_div, bang_bang_detector",
    "bbpd": "bang_bang_detector",
    "duty": "cml_driver",
    "dco": "dco_core and its banks",
    "pj": "DCO, divider and driver",
}
SAMPLED = {"bbpd", "duty"}

# the specification's limits that a crossing can miss, by printed figure
LIMITS = {
    "fmin_ghz": (None, 4.68), "fmax_ghz": (4.92, None), "band_overlap": (0.25, None),
    "fine_unit_ratio": (None, 1.0), "fine_span_ratio": (1.5, None), "pulse_phase_deg": (-20, 20),
    "coil_q": (10, 12), "prop_step_khz": (160, 240), "jitter_pp_ps": (None, 5),
    "duty_pct": (48, 52), "offset_ps": (-3, 3),
}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# one run prints name=value; samples print name=least..greatest(sigma s)
FIGURES = re.compile(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?(?=[,;( ]|$)")


class CrossingError(RuntimeError):
    pass


def figures_from(output, bench, corner):
    """name -> value from the lines signoff sim prints for one bench at one corner."""
    values = {}
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}"):
            for name, least, greatest in FIGURES.findall(line.split(":", 1)[-1]):
                values[name] = (float(least), float(greatest or least))
    return values


def shown(value):
    least, greatest = value
    return f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"


def verdicts(values):
    """Figures that leave the specification's limits, as 'name value (limit)'."""
    misses = []
    for name, value in values.items():
        if name not in LIMITS:
            continue
        low, high = LIMITS[name]
        least, greatest = value
        if (low is not None and least < low) or (high is not None and greatest > high):
            misses.append(f"{name} {shown(value)} (limit {low if low is not None else ''} to "
                          f"{high if high is not None else ''})")
    return misses


def outcome(output, bench, corner):
    """The bench's figures, and whether its run broke (as against a row it missed)."""
    values = figures_from(output, bench, corner)
    summaries = [line.split(":", 1)[-1] for line in output.splitlines() if line.startswith(f"{bench} {corner}")]
    broke = not values or any(re.search(r"runs failed|exited with|no line 'name = number'", line) for line in summaries)
    note = " ".join(line.strip() for line in summaries).replace(f"{ROOT}/", "")[:300] if broke else ""
    return dict(bench=bench, corner=corner, ok=not broke, values=values, note=note or "no figures")


def run(bench, corner, out, rerun=True):
    """One bench at one crossing; with rerun False, the output a former run kept is read again."""
    kept = out / f"{corner}_{bench}.out"
    if rerun:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                   "--out", str(out / f"{corner}_{bench}")]
        if bench in SAMPLED:
            command += ["--samples", "2"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        kept.write_text(result.stdout + result.stderr)
    elif not kept.is_file():
        raise CrossingError(f"{kept} is missing")
    date = datetime.date.fromtimestamp(kept.stat().st_mtime).isoformat()
    return dict(outcome(kept.read_text(), bench, corner), date=date)


SETTINGS = {"slow_cold": "ss, 1.14 V, -40 C, wcs", "fast_hot_low": "ff, 1.14 V, 125 C, bcs",
            "slow_passives_fast": "ss, 1.14 V, 125 C, bcs", "fast_passives_slow": "ff, 1.26 V, -40 C, wcs"}


def row(entry, date):
    """(figures, state, date) of one bench's run at one crossing."""
    figures = ", ".join(f"{name} {shown(value)}" for name, value in entry["values"].items())
    if not entry["ok"]:
        state = f"failed: {entry['note']}"
    else:
        misses = verdicts(entry["values"])
        state = "missed: " + "; ".join(misses) if misses else "within limits"
    return figures or "none", state, date


def kept_rows(text):
    """(bench, corner) -> (figures, state, date) from an earlier table; rows without a date of their
    own take the date in the table's opening paragraph."""
    dated = re.search(r"from its runs of (\d{4}-\d{2}-\d{2})", text)
    cells, rows = [], []
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows.append(cells)
        elif line.startswith("     - ") and cells:
            cells.append(line[7:])
    kept = {}
    for cells in rows:
        if cells[0] not in BENCHES:
            continue
        if len(cells) == 4 and dated:
            cells = cells + [dated.group(1)]
        if len(cells) != 5 or cells[1] not in CORNERS:
            raise CrossingError(f"an earlier row cannot be read: {' | '.join(cells)[:120]}")
        kept[(cells[0], cells[1])] = tuple(cells[2:])
    return kept


def table(rows):
    """rows: (bench, corner) -> (figures, state, date), written in the order of BENCHES and CORNERS."""
    lines = [
        "Crossed corners",
        "===============",
        "",
        "Generated by ``bench/crossings.py`` (``make crossings``). Each block's shortest bench ran once, on the",
        "schematics, at the crossings of process, supply, temperature and passives below, on the date its row",
        "gives; a run of some benches keeps the other rows as they stood. A miss names the specification's limit",
        "that the figure leaves.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - process, supply, temperature, passives",
    ]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {SETTINGS[corner]}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 10 16 48 16 10", "",
              "   * - bench", "     - crossing", "     - figures", "     - state", "     - run"]
    for bench in BENCHES:
        for corner in CORNERS:
            if (bench, corner) in rows:
                figures, state, date = rows[(bench, corner)]
                lines += [f"   * - {bench}", f"     - {corner}", f"     - {figures}", f"     - {state}",
                          f"     - {date}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table-only", action="store_true", help="read the outputs kept by the last run")
    args = parser.parse_args()
    benches = args.benches.split(",")
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        raise CrossingError(f"unknown benches {', '.join(unknown)}")
    out = ROOT / args.out
    jobs = [(bench, corner) for bench in benches for corner in CORNERS]
    document = ROOT / "doc" / "crossings.rst"
    rows = kept_rows(document.read_text()) if document.is_file() else {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out, not args.table_only), jobs))
    rows.update({(entry["bench"], entry["corner"]): row(entry, entry["date"]) for entry in results})
    document.write_text(table(rows))
    failed = [f"{entry['bench']} at {entry['corner']}" for entry in results if not entry["ok"]]
    if failed:
        print("crossings: no figures from " + ", ".join(failed), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
