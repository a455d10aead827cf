#!/usr/bin/env python3
"""Periodic jitter bench: DCO, feedback divider and driver on a supply carrying a 50 MHz sine."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

RIPPLE_HZ = 50e6
RIPPLE_PEAK_V = 0.02
DCO_HZ = 4.8e9

# 200 steps a DCO cycle
STEP_S = 1e-12
SETTLE_S = 12e-9
RECORD_S = 40e-9
HARMONICS = 3
KICK_V = 0.032  # near the settled swing: the inductor starts with kick over its 1.43 ohm half

# on-chip grid and package ground share between the ideal source and the IP
SUPPLY_OHM = 0.2

LOAD_OHM = 100
LOAD_PAD_F = 0.3e-12

# mid codes
COARSE_CODE = 16
MEDIUM_ONES = 15
FINE_ONES = 31
PROP_ENABLED = 8
MEDIUM_UNITS, FINE_UNITS, PROP_UNITS = 31, 63, 16

# edge trains are checked against these before any fit
MIN_EDGES = 8
PERIOD_TOLERANCE = 0.2

# What the fit leaves of a noiseless record is numerical error and settling; above a fifth of the
# specification's 5 ps limit the record is not trusted.
REMAINDER_MAX_S = 1e-12

# CI runs the vdd ripple alone; make pj-rails adds the quiet run and the ripple on ground
RAILS = os.environ.get("PJ_RAILS", "vdd").split()

SAVES = ["v(ck_p)", "v(ck_n)", "v(out_p)", "v(out_n)"]


class PJError(RuntimeError):
    pass


# measurement

def _checked_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise PJError("time and value must be one-dimensional and of equal length")
    if t.size < 4:
        raise PJError(f"too few samples ({t.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PJError("time or value is not finite")
    if np.any(np.diff(t) <= 0):
        raise PJError("time does not increase")
    return t, v


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, from a cubic through the four nearest samples."""
    t, v = _checked_trace(t, v)
    x = v - level
    index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    index = index[(index >= 1) & (index <= x.size - 3)]
    times = []
    for i in index:
        tt = t[i - 1:i + 3] - t[i]
        coefficients = np.polyfit(tt, x[i - 1:i + 3], 3)
        lo, hi = 0.0, tt[2]
        flo = np.polyval(coefficients, lo)
        # bisection on the bracketing interval, where the cubic changes sign
        for _ in range(50):
            mid = 0.5 * (lo + hi)
            fmid = np.polyval(coefficients, mid)
            if (fmid < 0) == (flo < 0):
                lo, flo = mid, fmid
            else:
                hi = mid
        times.append(t[i] + 0.5 * (lo + hi))
    return np.array(times)


def check_edge_train(edges):
    """Edges must be many, increasing and evenly spaced within the tolerance."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < MIN_EDGES:
        raise PJError(f"only {edges.size} edges")
    if not np.all(np.isfinite(edges)):
        raise PJError("edge times are not finite")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise PJError("edge times do not increase")
    median = np.median(periods)
    worst = np.max(np.abs(periods / median - 1))
    if worst > PERIOD_TOLERANCE:
        raise PJError(f"edge spacing varies by {worst:.0%}: a missing or extra edge")
    return edges


def periodic_error(edges, ripple_hz=RIPPLE_HZ, harmonics=HARMONICS):
    """Time error of an edge train that follows the ripple, after removing the free-running line.

    The line, a slow quadratic drift (the tank amplitude still settling) and the ripple's first
    harmonics are fitted together: over two ripple periods a bare line would absorb a large share
    of a sine-phase modulation. Returns the peak-to-peak of the fitted ripple part, the
    peak-to-peak of what is left, the fitted period and the sine and cosine parts (s) of the
    fundamental, with phase zero at time zero.
    """
    edges = check_edge_train(edges)
    if not (ripple_hz > 0 and math.isfinite(ripple_hz)):
        raise PJError(f"bad ripple frequency {ripple_hz}")
    span = edges[-1] - edges[0]
    if span * ripple_hz < 1.0:
        raise PJError("record shorter than one ripple period")
    k = np.arange(edges.size, dtype=float)
    omega = 2 * math.pi * ripple_hz
    ripple = []
    for order in range(1, harmonics + 1):
        ripple += [np.sin(order * omega * edges), np.cos(order * omega * edges)]
    centred = (k - k.mean()) / k.size
    design = np.column_stack([np.ones_like(k), k, centred ** 2] + ripple)
    solution, *_ = np.linalg.lstsq(design, edges, rcond=None)
    offset, period, sine, cosine = solution[0], solution[1], solution[3], solution[4]
    if not period > 0:
        raise PJError("non-positive period")
    error = design[:, 3:] @ solution[3:]
    remainder = edges - design @ solution
    return dict(pp=float(np.ptp(error)), remainder_pp=float(np.ptp(remainder)), period=float(period),
                sine=float(sine), cosine=float(cosine), error=error)


def push_hz_per_v(fit, ripple_hz=RIPPLE_HZ, ripple_peak_v=RIPPLE_PEAK_V):
    """Frequency pushing implied by the cosine part of the time error.

    A frequency f0 + K v sin(w t) puts the edges late by K v cos(w t) / (w f0) seconds, so
    the cosine part of the time error is K v / (w f0); the sine part is delay modulation.
    """
    if not (ripple_peak_v != 0 and fit["period"] > 0):
        raise PJError("bad ripple amplitude or period")
    f0 = 1.0 / fit["period"]
    omega = 2 * math.pi * ripple_hz
    return fit["cosine"] * omega * f0 / ripple_peak_v


def driver_edges(t, ck_p, ck_n):
    """Rising zero crossings of the differential driver output."""
    t, ck_p = _checked_trace(t, ck_p)
    _, ck_n = _checked_trace(t, ck_n)
    return rising_crossings(t, ck_p - ck_n)


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise PJError(f"{path}: {error}") from error
    if not header or data.ndim != 2 or len(header) != data.shape[1]:
        raise PJError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise PJError(f"{path}: too few rows or values that are not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise PJError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


# deck

def _bits(count, ones, high="vdd_ip", low="vss_ip"):
    return " ".join(high if i < ones else low for i in range(count))


def deck(header, netlist, ripple_on, data_file):
    """ripple_on is 'vdd', 'vss' or None."""
    if ripple_on not in ("vdd", "vss", None):
        raise PJError(f"unknown ripple node {ripple_on!r}")
    sine = f"SIN(0 {RIPPLE_PEAK_V:g} {RIPPLE_HZ:g} 0 0 0)"
    vdd_ripple = sine if ripple_on == "vdd" else "0"
    vss_ripple = sine if ripple_on == "vss" else "0"
    coarse = " ".join("vdd_ip" if COARSE_CODE >> bit & 1 else "vss_ip" for bit in range(5))
    stop = SETTLE_S + RECORD_S
    lines = [
        f"periodic jitter, ripple on {ripple_on or 'neither rail'}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and ground with the ripple in series",
        "vsupply supply_source 0 {vdd}",
        f"vripple_vdd supply_ripple supply_source {vdd_ripple}",
        f"rsupply supply_ripple vdd_ip {SUPPLY_OHM:g}  ; grid and package",
        f"vripple_vss ground_ripple 0 {vss_ripple}",
        f"rground ground_ripple vss_ip {SUPPLY_OHM:g}",
        "",
        "* bias",
        "xbias vdd_ip vss_ip vbn vbn_dco bias",
        "cwire_vbn vbn vss_ip 40f",
        "",
        "* oscillator at mid codes",
        "xcoil out_p out_n vdd_ip coil",
        "xcore vdd_ip vss_ip out_p out_n tap_p tap_n vbn_dco vdd_ip dco_core",
        f"xcoarse vdd_ip vss_ip out_p out_n {coarse} dco_coarse_bank",
        f"xmedium vdd_ip vss_ip tap_p tap_n {_bits(MEDIUM_UNITS, MEDIUM_ONES)} dco_medium_bank",
        f"xfine vdd_ip vss_ip tap_p tap_n {_bits(FINE_UNITS, FINE_ONES)} dco_fine_bank",
        f"xprop vdd_ip vss_ip tap_p tap_n vss_ip {_bits(PROP_UNITS, PROP_ENABLED)} dco_prop_bank",
        "",
        "* feedback divider and count tap",
        "xdiv2 vdd_ip vss_ip out_p out_n div_p div_n vbn vdd_ip cml_div2",
        "xconvert vdd_ip vss_ip div_p div_n clock_div vbn cml_to_cmos",
        "xdiv16 vdd_ip vss_ip clock_div vdd_ip fb tspc_div16",
        "xtap vdd_ip vss_ip fb count_tap counter_div2",
        "cwire_fb fb vss_ip 15f",
        "cwire_count_tap count_tap vss_ip 10f",
        "",
        "* driver into the line termination, pad and receiver capacitance to the outside ground",
        "xdriver vdd_ip vss_ip out_p out_n ck_p ck_n vbn cml_driver",
        f"rload ck_p ck_n {LOAD_OHM:g}",
        f"cload_p ck_p 0 {LOAD_PAD_F:g}",
        f"cload_n ck_n 0 {LOAD_PAD_F:g}",
        "",
        "* tank kick",
        f".ic v(out_p)={{vdd+{KICK_V:g}}} v(out_n)={{vdd-{KICK_V:g}}}",
        "",
        ".options method=trap reltol=1e-4 trtol=50",
        f".save {' '.join(SAVES)}",
        f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(SAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def simulate(header, netlist, workdir, ripple_on, cpu_log):
    name = f"ripple_{ripple_on or 'none'}"
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    data_path = folder / f"{name}.txt"
    for stale in (log_path, data_path):
        if stale.exists():
            stale.unlink()
    deck_path.write_text(deck(header, netlist, ripple_on, data_path.name))
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_log.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    if result.returncode != 0:
        raise PJError(f"ngspice failed on {deck_path}")
    for line in log_path.read_text(errors="replace").splitlines():
        low = line.lower()
        if low.startswith("error") or "aborted" in low or "timestep too small" in low:
            raise PJError(f"{deck_path}: {line.strip()}")
    wave = read_wrdata(data_path, ["time"] + SAVES)
    t = wave["time"]
    if t[-1] < (SETTLE_S + RECORD_S) * 0.999:
        raise PJError(f"{name}: transient stopped at {t[-1]:g} s")
    keep = t >= SETTLE_S
    record = {key: value[keep] for key, value in wave.items()}
    swing = 0.5 * (np.max(record["v(out_p)"]) - np.min(record["v(out_p)"]))
    if swing < 0.1:
        raise PJError(f"{name}: DCO not oscillating (tank peak {swing:.3f} V)")
    return record


def measure(record):
    t = record["time"]
    driver = periodic_error(driver_edges(t, record["v(ck_p)"], record["v(ck_n)"]))
    # tank amplitude drift over the record, a settling check
    window = int(np.searchsorted(t, t[0] + 5e-9))
    first = np.ptp(record["v(out_p)"][:window])
    last = np.ptp(record["v(out_p)"][-window:])
    return dict(driver=driver, drift=(last - first) / first)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"pj bench: missing environment {missing}", file=sys.stderr)
        return 2
    cpu_log = []
    results = {}
    unknown = sorted(set(RAILS) - {"vdd", "vss", "none"})
    if unknown or "vdd" not in RAILS:
        raise PJError(f"PJ_RAILS must hold vdd and may hold none and vss, not {' '.join(RAILS)}")
    for rail in RAILS:
        ripple_on = None if rail == "none" else rail
        results[rail] = measure(simulate(header, netlist, workdir, ripple_on, cpu_log))

    vdd = results["vdd"]
    figures = [
        ("jitter_pp_ps", vdd["driver"]["pp"] * 1e12),
        ("remainder_pp_ps", vdd["driver"]["remainder_pp"] * 1e12),
        ("push_mhz_per_v", push_hz_per_v(vdd["driver"]) / 1e6),
    ]
    if "vss" in results:
        figures.append(("jitter_vss_pp_ps", results["vss"]["driver"]["pp"] * 1e12))
    if "none" in results:
        figures.append(("floor_pp_ps", results["none"]["driver"]["pp"] * 1e12))
    for name, value in figures:
        if not math.isfinite(value):
            raise PJError(f"{name} is not finite")
    if vdd["driver"]["remainder_pp"] > REMAINDER_MAX_S:
        raise PJError(f"{vdd['driver']['remainder_pp'] * 1e12:.2f} ps left beside the ripple: record not settled")
    for name, value in figures:
        print(f"{name} = {value:.4g}")

    f_free = 1.0 / vdd["driver"]["period"]
    print(f"pj bench: {f_free / 1e9:.4f} GHz (trap, uncorrected); "
          f"tank swing drift over the record {vdd['drift']:+.2%}; "
          f"delay part of the ripple {abs(vdd['driver']['sine']) * 1e12:.3f} ps peak; "
          f"CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu_log),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PJError as error:
        print(f"pj bench: {error}", file=sys.stderr)
        sys.exit(1)
