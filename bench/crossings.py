#!/usr/bin/env python3
"""Runs each block bench once at the crossed corners and writes doc/crossings.rst."""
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


def run(bench, corner, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out / f"{corner}_{bench}")]
    if bench in SAMPLED:
        command += ["--samples", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{corner}_{bench}.out").write_text(result.stdout + result.stderr)
    values = figures_from(result.stdout, bench, corner)
    if result.returncode != 0 or not values:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return dict(bench=bench, corner=corner, ok=False, values=values, note=" ".join(tail))
    return dict(bench=bench, corner=corner, ok=True, values=values, note="")


def table(results, date):
    lines = [
        "Crossed corners",
        "===============",
        "",
        f"Run by ``bench/crossings.py`` (``make crossings``) on {date}. Each block's shortest bench",
        "ran once, on the schematics, at the crossings of process, supply, temperature and passives below.",
        "A miss names the specification's limit that the figure leaves.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - crossing",
        "     - process, supply, temperature, passives",
    ]
    settings = {"slow_cold": "ss, 1.14 V, -40 C, wcs", "fast_hot_low": "ff, 1.14 V, 125 C, bcs",
                "slow_passives_fast": "ss, 1.14 V, 125 C, bcs", "fast_passives_slow": "ff, 1.26 V, -40 C, wcs"}
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {settings[corner]}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 12 18 50 20", "",
              "   * - bench", "     - crossing", "     - figures", "     - state"]
    for entry in results:
        figures = ", ".join(f"{name} {shown(value)}" for name, value in entry["values"].items())
        if not entry["ok"]:
            state = f"failed: {entry['note']}"
        else:
            misses = verdicts(entry["values"])
            state = "missed: " + "; ".join(misses) if misses else "within limits"
        lines += [f"   * - {entry['bench']}", f"     - {entry['corner']}", f"     - {figures or 'none'}",
                  f"     - {state}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    benches = args.benches.split(",")
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        raise CrossingError(f"unknown benches {', '.join(unknown)}")
    out = ROOT / args.out
    jobs = [(bench, corner) for bench in benches for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))
    (ROOT / "doc" / "crossings.rst").write_text(table(results, datetime.date.today().isoformat()))
    failed = [f"{entry['bench']} at {entry['corner']}" for entry in results if not entry["ok"]]
    if failed:
        print("crossings: no figures from " + ", ".join(failed), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
