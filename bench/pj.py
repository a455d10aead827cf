#!/usr/bin/env python3
"""Periodic jitter bench: DCO at its lock codes, feedback divider and driver on a supply carrying a 50 MHz sine."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
from measure import (MeasureError, combined_netlist, crossings, numbered_ports, read_wrdata, run_ngspice, run_niced,  # noqa: E402
                     subckt_ports)

RIPPLE_HZ = 50e6
RIPPLE_PEAK_V = 0.02
DCO_HZ = 4.8e9

# 100 steps a DCO cycle: at tt, 2 ps gave 1.622 ps pp and a 0.127 ps remainder, as 1 ps did, at half the CPU
STEP_S = 2e-12

# The record stays two ripple periods: at the 1 ps remainder the check allows, the fit of a 40 ns
# record is within 0.3 ps of the true ripple, and a 30 ns record can be 1 ps off. The settling
# left after 8 ns is taken up by the quadratic, and the remainder check fails a record that is not.
SETTLE_S = 8e-9
RECORD_S = 40e-9
HARMONICS = 3

# on-chip grid and package ground share between the ideal source and the IP
SUPPLY_OHM = 0.2

LOAD_OHM = 100
LOAD_PAD_F = 0.3e-12


# edge trains are checked against these before any fit
MIN_EDGES = 8
PERIOD_TOLERANCE = 0.2

# What the fit leaves of a noiseless record is numerical error and settling; above a fifth of the
# specification's 5 ps limit the record is not trusted.
REMAINDER_MAX_S = 1e-12

# CI runs the vdd ripple alone; make pj-rails adds the quiet run and the ripple on ground
RAILS = os.environ.get("PJ_RAILS", "vdd").split()

SAVES = ["v(ck_p)", "v(ck_n)", "v(out_p)", "v(out_n)"]


# measurement

def check_edge_train(edges):
    """Edges must be many, increasing and evenly spaced within the tolerance."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < MIN_EDGES:
        raise MeasureError(f"only {edges.size} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edge times are not finite")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times do not increase")
    median = np.median(periods)
    worst = np.max(np.abs(periods / median - 1))
    if worst > PERIOD_TOLERANCE:
        raise MeasureError(f"edge spacing varies by {worst:.0%}: a missing or extra edge")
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
        raise MeasureError(f"bad ripple frequency {ripple_hz}")
    span = edges[-1] - edges[0]
    if span * ripple_hz < 1.0:
        raise MeasureError("record shorter than one ripple period")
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
        raise MeasureError("non-positive period")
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
        raise MeasureError("bad ripple amplitude or period")
    f0 = 1.0 / fit["period"]
    omega = 2 * math.pi * ripple_hz
    return fit["cosine"] * omega * f0 / ripple_peak_v


def driver_edges(t, ck_p, ck_n):
    """Rising zero crossings of the differential driver output."""
    t, ck_p, ck_n = (np.asarray(x, dtype=float) for x in (t, ck_p, ck_n))
    if ck_p.shape != ck_n.shape:
        raise MeasureError("ck_p and ck_n differ in length")
    return crossings(t, ck_p - ck_n, 0.0, "rise", "cubic")


# deck

def bank_units(netlist):
    """Unit counts of the medium, fine and proportional banks, from their port lists."""
    return dict(medium=numbered_ports(subckt_ports(netlist, "dco_medium_bank"), "m"),
                fine=numbered_ports(subckt_ports(netlist, "dco_fine_bank"), "f"),
                prop=numbered_ports(subckt_ports(netlist, "dco_prop_bank"), "p"))


def _bits(count, ones, high="vdd_ip", low="vss_ip"):
    if not 0 <= ones <= count:
        raise MeasureError(f"code {ones} outside a bank of {count} units")
    return " ".join(high if i < ones else low for i in range(count))


def deck(header, netlist, ripple_on, codes, units):
    """ripple_on is 'vdd', 'vss' or None; codes as dco.find_codes_fast returns them."""
    if ripple_on not in ("vdd", "vss", None):
        raise MeasureError(f"unknown ripple node {ripple_on!r}")
    if not 0 <= codes["coarse"] <= 31:
        raise MeasureError(f"coarse code {codes['coarse']} out of range")
    sine = f"SIN(0 {RIPPLE_PEAK_V:g} {RIPPLE_HZ:g} 0 0 0)"
    vdd_ripple = sine if ripple_on == "vdd" else "0"
    vss_ripple = sine if ripple_on == "vss" else "0"
    coarse = " ".join("vdd_ip" if codes["coarse"] >> bit & 1 else "vss_ip" for bit in range(5))
    medium = _bits(units["medium"], codes["medium"])
    fine = _bits(units["fine"], codes["fine"])
    prop = _bits(units["prop"], codes["prop_units"])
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
        "xbias vdd_ip vss_ip vbn vbn_dco vdd_ip bias",
        "cwire_vbn vbn vss_ip 40f",
        "",
        f"* oscillator at the lock codes, trimmed proportional units enabled with bb low",
        "xcoil out_p out_n vdd_ip coil",
        "xcore vdd_ip vss_ip out_p out_n tap_p tap_n vbn_dco vdd_ip dco_core",
        f"xcoarse vdd_ip vss_ip out_p out_n {coarse} dco_coarse_bank",
        f"xmedium vdd_ip vss_ip tap_p tap_n {medium} dco_medium_bank",
        f"xfine vdd_ip vss_ip tap_p tap_n {fine} dco_fine_bank",
        f"xprop vdd_ip vss_ip tap_p tap_n vss_ip {prop} dco_prop_bank",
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
        "* start-up kick, the DCO bench's: an .ic of the drains failed the operating point at fast",
        f"ikick out_n out_p {dco.KICK}",
        "",
        "* Guesses for the operating point, which failed at fast with the 1.08u proportional units and",
        "* converges with the rails and drains given",
        ".nodeset v(vdd_ip)={vdd} v(vss_ip)=0 v(out_p)={vdd} v(out_n)={vdd}",
        "",
        ".options method=trap reltol=1e-4 trtol=50 klu",
        f".save {' '.join(SAVES)}",
        f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata DATA_FILE {' '.join(SAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def lock_codes(header, netlist, folder, units, cpu_log):
    """The DCO bench's fast code search for 4.8 GHz, on its own runs in a folder of this bench."""
    for name, count in (("medium", dco.MEDIUM_UNITS), ("fine", dco.FINE_UNITS), ("prop", dco.PROP_UNITS)):
        if units[name] != count:
            raise MeasureError(f"{name} bank has {units[name]} units, the DCO bench's search {count}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    codes = dco.find_codes_fast(header, netlist, folder, dco.NOMINAL_HZ)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_log.append(("code search", after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    return codes


def simulate(header, netlist, workdir, ripple_on, codes, units, cpu_log):
    name = f"ripple_{ripple_on or 'none'}"
    data, cpu_s = run_ngspice(workdir, name, deck(header, netlist, ripple_on, codes, units))
    cpu_log.append((name, cpu_s))
    wave = read_wrdata(data, ["time"] + SAVES)
    t = wave["time"]
    if t[-1] < (SETTLE_S + RECORD_S) * 0.999:
        raise MeasureError(f"{name}: transient stopped at {t[-1]:g} s")
    keep = t >= SETTLE_S
    record = {key: value[keep] for key, value in wave.items()}
    swing = 0.5 * (np.max(record["v(out_p)"]) - np.min(record["v(out_p)"]))
    if swing < 0.1:
        raise MeasureError(f"{name}: DCO not oscillating (tank peak {swing:.3f} V)")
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
    run_niced()  # off the loop bench's serial chain
    try:
        header = os.environ["SIGNOFF_HEADER"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        netlist = combined_netlist(os.environ["SIGNOFF_NETLIST"], workdir)
    except KeyError as missing:
        print(f"pj bench: missing environment {missing}", file=sys.stderr)
        return 2
    unknown = sorted(set(RAILS) - {"vdd", "vss", "none"})
    if unknown or "vdd" not in RAILS:
        raise MeasureError(f"PJ_RAILS must hold vdd and may hold none and vss, not {' '.join(RAILS)}")

    cpu_log = []
    units = bank_units(netlist)
    codes = lock_codes(header, netlist, workdir / "codes", units, cpu_log)
    results = {}
    for rail in RAILS:
        ripple_on = None if rail == "none" else rail
        results[rail] = measure(simulate(header, netlist, workdir, ripple_on, codes, units, cpu_log))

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
            raise MeasureError(f"{name} is not finite")
    if vdd["driver"]["remainder_pp"] > REMAINDER_MAX_S:
        raise MeasureError(f"{vdd['driver']['remainder_pp'] * 1e12:.2f} ps left beside the ripple: record not settled")
    for name, value in figures:
        print(f"{name} = {value:.4g}")

    f_free = 1.0 / vdd["driver"]["period"]
    print(f"pj bench: lock codes coarse {codes['coarse']} medium {codes['medium']} fine {codes['fine']} "
          f"with {codes['prop_units']} proportional units enabled, {codes['frequency'] / 1e9:.4f} GHz "
          f"from the calibrated AC sweep; "
          f"{f_free / 1e9:.4f} GHz (trap at {STEP_S * 1e12:g} ps, uncorrected); "
          f"tank swing drift over the record {vdd['drift']:+.2%}; "
          f"delay part of the ripple {abs(vdd['driver']['sine']) * 1e12:.3f} ps peak; "
          f"CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu_log),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, dco.MeasurementError) as error:
        print(f"pj bench: {error}", file=sys.stderr)
        sys.exit(1)
