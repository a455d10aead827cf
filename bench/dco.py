#!/usr/bin/env python3
"""DCO bench: band coverage, trim, unit ratios, current pulse phase and coil Q."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

NOMINAL_HZ = 4.8e9
TRIM_WINDOW = 3072
LOGIC_HZ = 75e6
TAP_DIVIDE = 64
TRIM_CONSTANT = 320
TRIM_UNITS_MIN, TRIM_UNITS_MAX = 4, 16
MEDIUM_UNITS, FINE_UNITS, PROP_UNITS = 31, 63, 16
MEDIUM_MID, FINE_MID = 16, 32

# Fixed time step, 50 a cycle for band and code searches, 100 a cycle for the
# proportional step, where 4 ps steps leave about 70 kHz of scatter between windows.
# The LTE control is loosened (trtol) because the 55 mohm series resistor inside
# cap_cmim otherwise forces 0.15 ps steps.
STEP_S = {"fast": 4e-12, "precise": 2e-12}
SETTLE_S = 4e-9
MEASURE_S = {"fast": 4e-9, "precise": 12e-9}
KICK = "PULSE(0 8m 0 10p 10p 100p)"

PLACEHOLDER_LOAD_F = 30e-15


class MeasurementError(RuntimeError):
    pass


# measurement arithmetic

def _check_trace(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"{name}: time and value shapes differ")
    if t.size < 8:
        raise MeasurementError(f"{name}: too few points ({t.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name}: non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{name}: time is not increasing")
    return t, v


def crossing_times(t, v, level=0.0):
    """Times where v crosses level, cubic interpolation, and their directions (+1 rising)."""
    t, v = _check_trace(t, v, "crossing")
    x = v - level
    index = np.where((x[:-1] < 0) != (x[1:] < 0))[0]
    index = index[(index >= 1) & (index <= x.size - 3)]
    times, directions = [], []
    for i in index:
        tt = t[i - 1:i + 3]
        xx = x[i - 1:i + 3]
        coefficients = np.polyfit(tt - t[i], xx, 3)
        lo, hi = 0.0, t[i + 1] - t[i]
        flo = np.polyval(coefficients, lo)
        if flo == 0.0:
            times.append(t[i])
            directions.append(1 if x[i + 1] > x[i] else -1)
            continue
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            fmid = np.polyval(coefficients, mid)
            if (fmid < 0) == (flo < 0):
                lo, flo = mid, fmid
            else:
                hi = mid
        times.append(t[i] + 0.5 * (lo + hi))
        directions.append(1 if x[i + 1] > x[i] else -1)
    return np.array(times), np.array(directions)


def frequency_from_crossings(times, directions):
    """Least-squares period over alternating crossings, with a duty offset term."""
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions, dtype=float)
    if times.size < 6:
        raise MeasurementError(f"only {times.size} crossings")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasurementError("crossings do not alternate")
    k = np.arange(times.size, dtype=float)
    design = np.column_stack([np.ones_like(k), k, directions])
    solution, *_ = np.linalg.lstsq(design, times - times[0], rcond=None)
    half_period = solution[1]
    if not half_period > 0:
        raise MeasurementError("non-positive period")
    return 1.0 / (2.0 * half_period)


def trap_corrected(f_simulated, step_s):
    """Undo the frequency warping of the trapezoidal rule at a fixed step."""
    return math.tan(math.pi * f_simulated * step_s) / (math.pi * step_s)


def measure_frequency(t, v, t_start):
    """Frequency of v after t_start, and the spread between the two halves of the window."""
    t, v = _check_trace(t, v, "frequency")
    keep = t >= t_start
    if keep.sum() < 8:
        raise MeasurementError("window after start-up is empty")
    times, directions = crossing_times(t[keep], v[keep])
    f_all = frequency_from_crossings(times, directions)
    half = times.size // 2
    f_first = frequency_from_crossings(times[:half], directions[:half])
    f_second = frequency_from_crossings(times[half:], directions[half:])
    return f_all, abs(f_second - f_first)


def _parabola_extreme(t, y, i):
    if i < 1 or i > y.size - 2:
        return t[i]
    t0, t1, t2 = t[i - 1], t[i], t[i + 1]
    y0, y1, y2 = y[i - 1], y[i], y[i + 1]
    coefficients = np.polyfit([t0 - t1, 0.0, t2 - t1], [y0, y1, y2], 2)
    if coefficients[0] == 0:
        return t1
    offset = -coefficients[1] / (2 * coefficients[0])
    return t1 + min(max(offset, t0 - t1), t2 - t1)


def pulse_phase_deg(t, v_drain, i_drain, frequency, t_start):
    """Mean phase of the drain current peak after the drain voltage trough, per cycle (signed)."""
    t, v_drain = _check_trace(t, v_drain, "drain voltage")
    _, i_drain = _check_trace(t, i_drain, "drain current")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasurementError("bad frequency for pulse phase")
    period = 1.0 / frequency
    edges = np.arange(t_start, t[-1] - period, period)
    if edges.size < 3:
        raise MeasurementError("fewer than three cycles for pulse phase")
    phases = []
    for begin in edges:
        window = np.where((t >= begin) & (t < begin + period))[0]
        if window.size < 5:
            raise MeasurementError("too few points in a cycle")
        trough = _parabola_extreme(t, v_drain, window[np.argmin(v_drain[window])])
        # current peak taken within half a period of this trough
        near = np.where((t >= trough - period / 2) & (t < trough + period / 2))[0]
        peak = _parabola_extreme(t, i_drain, near[np.argmax(i_drain[near])])
        phase = (peak - trough) / period * 360.0
        phases.append((phase + 180.0) % 360.0 - 180.0)
    return float(np.mean(phases))


def tap_count(f_dco, window=TRIM_WINDOW):
    if not (f_dco > 0 and math.isfinite(f_dco)):
        raise MeasurementError(f"bad DCO frequency {f_dco}")
    return math.floor(f_dco / TAP_DIVIDE * window / LOGIC_HZ)


def trim_units(span_counts):
    if span_counts <= 0:
        raise MeasurementError(f"medium span of {span_counts} counts")
    return int(min(max(round(TRIM_CONSTANT / span_counts), TRIM_UNITS_MIN), TRIM_UNITS_MAX))


def q_from_impedance(z):
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z.real <= 0:
        raise MeasurementError(f"impedance {z} has no valid Q")
    return z.imag / z.real


def least_overlap(pairs):
    """pairs: (top of band k, bottom of band k+1, medium span) -> least overlap / span."""
    if not pairs:
        raise MeasurementError("no coarse band pairs")
    ratios = []
    for top, bottom, span in pairs:
        if not (span > 0 and math.isfinite(top) and math.isfinite(bottom)):
            raise MeasurementError("bad band pair")
        ratios.append((top - bottom) / span)
    return min(ratios)


# decks

def _netlist_has(netlist, cell):
    text = Path(netlist).read_text().lower()
    return f".subckt {cell} " in text or f".subckt {cell}\n" in text


def _code_nodes(count, value):
    return " ".join("VDD" if i < value else "VSS" for i in range(count))


def dco_netlist_lines(netlist, coarse, medium, fine, prop_units, bb):
    """The DCO as the loop places it, with its loads, supplies and bias."""
    if not (0 <= coarse <= 31 and 0 <= medium <= MEDIUM_UNITS
            and 0 <= fine <= FINE_UNITS and 0 <= prop_units <= PROP_UNITS and bb in (0, 1)):
        raise MeasurementError(f"code out of range: {coarse} {medium} {fine} {prop_units} {bb}")
    coarse_nodes = " ".join("VDD" if coarse >> k & 1 else "VSS" for k in range(5))
    lines = [
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "ven en 0 {vdd}",
    ]
    if _netlist_has(netlist, "bias"):
        lines.append("xbias VDD VSS vbn vbn_dco bias")
    else:
        lines += [
            "* bench bias until the bias cell exists",
            "ibias VDD vbn 100u",
            "XM_bias_diode vbn vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
            "vbn_dco_tie vbn_dco vbn 0",
        ]
    lines += [
        "xcoil out_p out_n VDD coil",
        "xcore VDD VSS out_p out_n tap_p tap_n vbn_dco en dco_core",
        f"xcoarse VDD VSS out_p out_n {coarse_nodes} dco_coarse_bank",
        f"xmedium VDD VSS tap_p tap_n {_code_nodes(MEDIUM_UNITS, medium)} dco_medium_bank",
        f"xfine VDD VSS tap_p tap_n {_code_nodes(FINE_UNITS, fine)} dco_fine_bank",
        f"xprop VDD VSS tap_p tap_n {'VDD' if bb else 'VSS'} "
        f"{_code_nodes(PROP_UNITS, prop_units)} dco_prop_bank",
    ]
    if _netlist_has(netlist, "cml_div2"):
        lines.append("xdivider VDD VSS out_p out_n divider_p divider_n vbn VDD cml_div2")
    else:
        lines += ["* placeholder for the cml_div2 input until the cell exists",
                  f"cload_divider_p out_p VSS {PLACEHOLDER_LOAD_F:g}",
                  f"cload_divider_n out_n VSS {PLACEHOLDER_LOAD_F:g}"]
    if _netlist_has(netlist, "cml_driver"):
        lines += ["xdriver VDD VSS out_p out_n ck_p ck_n vbn cml_driver",
                  "rline ck_p ck_n 100"]
    else:
        lines += ["* placeholder for the cml_driver input until the cell exists",
                  f"cload_driver_p out_p VSS {PLACEHOLDER_LOAD_F:g}",
                  f"cload_driver_n out_n VSS {PLACEHOLDER_LOAD_F:g}"]
    return lines


def dco_deck(header, netlist, coarse, medium, fine, prop_units, bb, stop_s, step_s, data_file):
    probe = "@n.xcore.xm_core_p.nsg13_lv_nmos[ids]"
    lines = [f"dco coarse {coarse} medium {medium} fine {fine} prop {prop_units} bb {bb}",
             f".include {header}", f".include {netlist}", ""]
    lines += dco_netlist_lines(netlist, coarse, medium, fine, prop_units, bb)
    lines += [
        "",
        "* start-up kick",
        f"ikick out_n out_p {KICK}",
        "",
        f".options method=trap reltol=1e-4 trtol=50",
        f".save v(out_p) v(out_n) {probe}",
        f".tran {step_s:g} {stop_s:g} 0 {step_s:g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {data_file} v(out_p) v(out_n) {probe}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def coil_deck(header, frequency, data_file):
    lines = ["coil impedance", f".include {header}", "",
             "xcoil a b ct coil", "vct ct 0 0",
             "ia 0 a dc 0 ac 0.5", "ib 0 b dc 0 ac -0.5", "",
             ".control", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
             "let z = v(a) - v(b)",
             f"wrdata {data_file} real(z) imag(z)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

class Runner:
    """Writes decks into one folder, runs ngspice and keeps CPU time per run."""

    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.cpu_s = []

    def run(self, name, text):
        self.count += 1
        stem = f"{self.count:02d}_{name}"
        deck = self.workdir / f"{stem}.sp"
        log = self.workdir / f"{stem}.log"
        data = self.workdir / f"{stem}.txt"
        deck.write_text(text.replace("DATA_FILE", data.name))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        env = dict(os.environ)
        env.setdefault("PDK", "ihp-sg13g2")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                    stdout=handle, stderr=subprocess.STDOUT, env=env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
        log_text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck}")
        for line in log_text.splitlines():
            low = line.lower()
            if low.startswith("error") or "simulation(s) aborted" in low or "timestep too small" in low:
                raise MeasurementError(f"{deck}: {line.strip()}")
        if not data.exists():
            raise MeasurementError(f"{deck}: no data written")
        table = np.loadtxt(data, ndmin=2)
        if table.size == 0:
            raise MeasurementError(f"{deck}: empty data")
        return table


_runners = {}


def _runner(workdir):
    key = str(Path(workdir).resolve())
    if key not in _runners:
        _runners[key] = Runner(workdir)
    return _runners[key]


def simulate_dco(header, netlist, workdir, coarse, medium, fine, prop_units, bb,
                 precision="precise"):
    """One DCO transient; returns frequency (trap-corrected), window spread and the pulse phase."""
    stop = SETTLE_S + MEASURE_S[precision]
    step = STEP_S[precision]
    text = dco_deck(header, netlist, coarse, medium, fine, prop_units, bb, stop, step, "DATA_FILE")
    name = f"c{coarse}_m{medium}_f{fine}_p{prop_units}_b{bb}"
    table = _runner(workdir).run(name, text)
    if table.shape[1] < 4:
        raise MeasurementError("DCO data has missing columns")
    t, v_p, v_n, i_core = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    if t[-1] < stop * 0.999:
        raise MeasurementError(f"transient stopped at {t[-1]:g} s")
    f_sim, spread = measure_frequency(t, v_p - v_n, SETTLE_S)
    window = t >= SETTLE_S
    swing = 0.5 * (np.max(v_p[window]) - np.min(v_p[window]))
    if swing < 0.1:
        raise MeasurementError(f"DCO not oscillating (swing {swing:.3f} V)")
    return dict(frequency=trap_corrected(f_sim, step),
                spread=spread * trap_corrected(f_sim, step) / f_sim,
                phase=pulse_phase_deg(t, v_p, i_core, f_sim, SETTLE_S),
                swing=swing)


def frequency_hz(header, netlist, workdir, coarse, medium, fine, prop_units, bb,
                 precision="precise"):
    return simulate_dco(header, netlist, workdir, coarse, medium, fine, prop_units, bb,
                        precision)["frequency"]


def find_codes(header, netlist, workdir, target_hz, measure=None):
    """Coarse by binary search at mid-scale, medium and fine by interpolation.

    measure(coarse, medium, fine) -> Hz may be given to share runs with a caller.
    """
    def f(coarse, medium, fine):
        if measure is not None:
            return measure(coarse, medium, fine)
        return frequency_hz(header, netlist, workdir, coarse, medium, fine, 0, 0, "fast")

    coarse, mid_f = 0, {}
    for bit in range(4, -1, -1):
        trial = coarse | 1 << bit
        mid_f[trial] = f(trial, MEDIUM_MID, FINE_MID)
        if mid_f[trial] <= target_hz:
            coarse = trial
    if coarse not in mid_f:
        mid_f[coarse] = f(coarse, MEDIUM_MID, FINE_MID)
    if coarse < 31:
        upper = coarse + 1
        if upper not in mid_f:
            mid_f[upper] = f(upper, MEDIUM_MID, FINE_MID)
        if abs(mid_f[upper] - target_hz) < abs(mid_f[coarse] - target_hz):
            coarse = upper

    f_mid = mid_f[coarse]
    f_low = f(coarse, 0, FINE_MID)
    f_high = f(coarse, MEDIUM_UNITS, FINE_MID)
    if not f_high > f_low:
        raise MeasurementError("medium bank does not raise the frequency")
    if target_hz < f_mid:
        medium = MEDIUM_MID * (target_hz - f_low) / (f_mid - f_low)
    else:
        medium = MEDIUM_MID + (MEDIUM_UNITS - MEDIUM_MID) * (target_hz - f_mid) / (f_high - f_mid)
    medium = int(min(max(round(medium), 0), MEDIUM_UNITS))

    f_fine_mid = f(coarse, medium, FINE_MID)
    f_fine_zero = f(coarse, medium, 0)
    fine_unit = (f_fine_mid - f_fine_zero) / FINE_MID
    if not fine_unit > 0:
        raise MeasurementError("fine bank does not raise the frequency")
    fine = int(min(max(round(FINE_MID + (target_hz - f_fine_mid) / fine_unit), 0), FINE_UNITS))
    units = trim_units(tap_count(f_high) - tap_count(f_low))
    return dict(coarse=coarse, medium=medium, fine=fine, prop_units=units)


def coil_q(header, workdir, frequency):
    table = _runner(workdir).run("coil", coil_deck(header, frequency, "DATA_FILE"))
    if table.shape[1] < 2:
        raise MeasurementError("coil data has missing columns")
    # wrdata writes the scale before each vector
    row = table[0]
    real, imag = row[1], row[-1]
    return q_from_impedance(complex(real, imag))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"dco bench: missing environment {missing}", file=sys.stderr)
        return 2
    runner = _runner(workdir)
    memo = {}

    def sim(coarse, medium, fine, prop_units=0, bb=0, precision="precise"):
        key = (coarse, medium, fine, prop_units, bb, precision)
        if key not in memo:
            memo[key] = simulate_dco(header, netlist, workdir, coarse, medium, fine,
                                     prop_units, bb, precision)
        return memo[key]

    # lock codes and trim
    def fast(coarse, medium, fine):
        return sim(coarse, medium, fine, precision="fast")["frequency"]

    codes = find_codes(header, netlist, workdir, NOMINAL_HZ, measure=fast)
    band, medium, fine = codes["coarse"], codes["medium"], codes["fine"]
    f_medium_low = fast(band, 0, FINE_MID)
    f_medium_high = fast(band, MEDIUM_UNITS, FINE_MID)
    span_counts = tap_count(f_medium_high) - tap_count(f_medium_low)
    units = trim_units(span_counts)
    if units != codes["prop_units"]:
        raise MeasurementError("trim disagrees with the code search")
    medium_span = f_medium_high - f_medium_low
    medium_unit = medium_span / MEDIUM_UNITS
    # the first medium unit is the largest: later units see a heavier tap
    largest_medium_unit = fast(band, 1, FINE_MID) - f_medium_low

    # proportional step at the lock codes
    lock_free = sim(band, medium, fine, units, 0)
    lock_early = sim(band, medium, fine, units, 1)
    prop_step = lock_free["frequency"] - lock_early["frequency"]

    # fine bank over its whole span at the lock medium code
    fine_span = fast(band, medium, FINE_UNITS) - fast(band, medium, 0)
    fine_unit = fine_span / FINE_UNITS

    # coverage
    f_min = fast(0, 0, 0)
    f_max = fast(31, MEDIUM_UNITS, FINE_UNITS)

    # band overlap at the major carry, where the binary bank's step is largest
    pairs = []
    for lower in (15,):
        top = fast(lower, MEDIUM_UNITS, FINE_MID)
        bottom = fast(lower + 1, 0, FINE_MID)
        span = top - fast(lower, 0, FINE_MID)
        pairs.append((top, bottom, span))
    overlap = least_overlap(pairs)

    q = coil_q(header, workdir, lock_free["frequency"])

    figures = [
        ("fmin_ghz", f_min / 1e9),
        ("fmax_ghz", f_max / 1e9),
        ("band_overlap", overlap),
        ("fine_unit_ratio", fine_unit / prop_step),
        ("fine_span_ratio", fine_span / largest_medium_unit),
        ("pulse_phase_deg", lock_free["phase"]),
        ("coil_q", q),
        ("prop_step_khz", prop_step / 1e3),
        ("prop_medium_ratio", prop_step / units / medium_unit),
        ("fine_medium_ratio", fine_unit / medium_unit),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            print(f"dco bench: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    spreads = [entry["spread"] for key, entry in memo.items() if key[-1] == "precise"]
    swings = {key[:5]: entry["swing"] for key, entry in memo.items()}
    print(f"dco bench: swing {swings[(0, 0, 0, 0, 0)]:.3f} V a side at the lowest code, "
          f"least {min(swings.values()):.3f} V over {len(swings)} codes", file=sys.stderr)
    print(f"dco bench: lock codes coarse {band} medium {medium} fine {fine}, "
          f"trim span {span_counts} counts, {units} proportional units, "
          f"largest window spread {max(spreads) / 1e3:.2f} kHz, "
          f"{runner.count} runs, {sum(runner.cpu_s):.1f} s CPU "
          f"(longest run {max(runner.cpu_s):.1f} s)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"dco bench: {error}", file=sys.stderr)
        sys.exit(1)
