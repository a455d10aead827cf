#!/usr/bin/env python3
"""DCO bench: band coverage, trim, unit ratios, current pulse phase and coil Q.

The code sweeps are AC resonances of the biased DCO, calibrated against a few settled transients.
"""

import json
import math
import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NOMINAL_HZ = 4.8e9
TRIM_WINDOW = 1536
LOGIC_HZ = 75e6
TAP_DIVIDE = 64
TRIM_CONSTANT = 176
TRIM_UNITS_MIN, TRIM_UNITS_MAX = 4, 16
TRIM_SPAN_MIN, TRIM_SPAN_MAX = 10, 40
TRIM_FAULT_UNITS = 8
MEDIUM_UNITS, FINE_UNITS, PROP_UNITS = 31, 95, 16
MEDIUM_MID, FINE_MID = 16, 47

# Fixed time step, 50 a cycle for band and code searches, 100 a cycle for single precise runs.
# The LTE control is loosened (trtol) because the 55 mohm series resistor inside
# cap_cmim otherwise forces 0.15 ps steps.
STEP_S = {"fast": 4e-12, "precise": 2e-12}
SETTLE_S = 15e-9
MEASURE_S = {"fast": 4e-9, "precise": 12e-9}
KICK = "PULSE(0 8m 0 10p 10p 100p)"

# Code runs: every code is its own run from the operating point. Within one run a medium step
# rang for more than 5 ns (2.4 MHz over the next 2 ns) and an opened coarse switch's plates
# take tens of ns to reach their bias, so codes never change within a run. Every run settles
# 15 ns. A window's spread is the difference of its two halves; windows of 2 to 3 ns at 4 ps
# show 100 to 200 kHz of spread from the crossing interpolation alone.
# The range ends settle 5 ns at 2 ps: at 4 ps a 5.25 GHz end had under 50 steps a cycle.
CODE_SETTLE_S = {"band": 15e-9, "lock": 15e-9, "end": 5e-9}
CODE_WINDOW_S = {"band": 3e-9, "lock": 3e-9, "end": 3e-9}
CODE_STEP_S = {"band": STEP_S["fast"], "lock": STEP_S["fast"], "end": STEP_S["precise"]}
SPREAD_LIMIT_HZ = {"band": 1e6, "lock": 400e3, "end": 1e6, "wake": 300e3, "step": 30e3, "held": 2e3}

# AC sweeps: resonance of the drain impedance, one operating point per code setting
AC_WIDE = (4.0e9, 5.8e9, 73)
AC_NARROW_HALF_HZ = 60e6
AC_NARROW_POINTS = 25

# calibration bounds: the model's error at a transient that no fit used
EDGE_RESIDUAL_HZ = 0.5e6

# bb: one reference period, and its edge through the kit inverters
BB_PERIOD_S = 1 / 150e6
BB_EDGE_S = 50e-12

# Held proportional step: twin runs, bb held low in one and stepped high in the other, compared
# crossing by crossing 8 to 12 ns after the edge. The tank's answer to the NAND edge lifts the step
# by up to a fifth for 3 to 4 ns (it is negative in the first ns). On the extracted banks at slow
# the step still moved by 2.4 kHz across a window from 6 ns, so the window starts at 8 ns.
# 2 ps gave the same step as 4 ps within 0.03 kHz at twice the CPU.
TWIN_STEP_AT_S = 12e-9
TWIN_SETTLE_S = 8e-9
TWIN_WINDOW_S = 4e-9
TWIN_STEP_S = STEP_S["fast"]
TWIN_MATCH_S = 20e-15
# a period past the window, so that a crossing lies beyond its end at any phase
TWIN_TAIL_S = 300e-12

# wake from standby
STANDBY_S = 4e-9
WAKE_AFTER_S = 50e-9
WAKE_WINDOW_S = 6e-9

PLACEHOLDER_LOAD_F = 30e-15
POOL = 3


MeasurementError = measure.MeasureError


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
    rising = measure.crossings(t, v, level, "rise", "cubic")
    falling = measure.crossings(t, v, level, "fall", "cubic")
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size, int), -np.ones(falling.size, int)])
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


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


def measure_frequency(t, v, t_start, t_stop=None):
    """Frequency of v in [t_start, t_stop], and the spread between the two halves of the window."""
    t, v = _check_trace(t, v, "frequency")
    keep = (t >= t_start) & (t <= (t[-1] if t_stop is None else t_stop))
    if keep.sum() < 8:
        raise MeasurementError("window after start-up is empty")
    times, directions = crossing_times(t[keep], v[keep])
    f_all = frequency_from_crossings(times, directions)
    half = times.size // 2
    f_first = frequency_from_crossings(times[:half], directions[:half])
    f_second = frequency_from_crossings(times[half:], directions[half:])
    return f_all, abs(f_second - f_first)


def checked_window(t, v, t_start, t_stop, step_s, limit_hz, name):
    """Trap-corrected frequency of one window; raises when its halves differ by more than limit_hz."""
    f_sim, spread = measure_frequency(t, v, t_start, t_stop)
    frequency = trap_corrected(f_sim, step_s)
    spread *= frequency / f_sim
    if not spread <= limit_hz:
        raise MeasurementError(f"{name}: window spread {spread / 1e3:.1f} kHz over {limit_hz / 1e3:.0f} kHz")
    return frequency, spread


def unit_steps(codes, frequencies):
    """Per-unit step of each measured code interval: list of (first code, last code, Hz a unit)."""
    codes = [int(c) for c in codes]
    frequencies = [float(f) for f in frequencies]
    if len(codes) < 2 or len(codes) != len(frequencies):
        raise MeasurementError("unit steps need two codes or more, one frequency each")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise MeasurementError("codes must increase")
    if not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise MeasurementError("bad frequency in a code sweep")
    steps = []
    for (c0, f0), (c1, f1) in zip(zip(codes, frequencies), zip(codes[1:], frequencies[1:])):
        steps.append((c0, c1, (f1 - f0) / (c1 - c0)))
    return steps


def largest_unit(steps):
    """Largest per-unit step over the measured intervals; every step must raise the frequency."""
    if not steps:
        raise MeasurementError("no unit steps")
    values = [step for _, _, step in steps]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasurementError("a unit step does not raise the frequency")
    return max(values)


def units_of_each_code(steps, count):
    """Hz of each unit 0..count-1, each taking the step of the interval that holds it."""
    units = [None] * count
    for c0, c1, step in steps:
        for i in range(c0, c1):
            if 0 <= i < count:
                units[i] = step
    if any(u is None for u in units):
        raise MeasurementError("the measured codes do not cover every unit")
    return units


def interpolate_code(codes, frequencies, target_hz, highest):
    """Code whose interpolated frequency lies nearest target_hz, within 0..highest."""
    codes = np.asarray(codes, float)
    frequencies = np.asarray(frequencies, float)
    if codes.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequency must rise with the code")
    code = float(np.interp(target_hz, frequencies, codes,
                           left=codes[0] - 1e9, right=codes[-1] + 1e9))
    return int(min(max(round(code), 0), highest))


def twin_crossings(held, stepped, start_s, before_s, match_s=TWIN_MATCH_S):
    """Crossings of the held twin after start_s, their directions, and the stepped twin's delay at
    each, paired crossing by crossing. The twins must agree to match_s before before_s."""
    paired = []
    for name, (t, v) in (("held", held), ("stepped", stepped)):
        t, v = _check_trace(t, v, f"{name} twin")
        keep = t >= start_s
        if keep.sum() < 8:
            raise MeasurementError(f"{name} twin ends before {start_s:g} s")
        paired.append(crossing_times(t[keep], v[keep]))
    (times, directions), (times_stepped, directions_stepped) = paired
    count = min(times.size, times_stepped.size)
    if count < 12:
        raise MeasurementError(f"only {count} crossings in the twin runs")
    times, directions = times[:count], directions[:count]
    if np.any(directions != directions_stepped[:count]) or np.any(directions[1:] == directions[:-1]):
        raise MeasurementError("the twins' crossings do not pair up")
    delay = times_stepped[:count] - times
    quiet = times < before_s
    if quiet.sum() < 3:
        raise MeasurementError("fewer than three crossings before the bb edge")
    if np.max(np.abs(delay[quiet])) > match_s:
        raise MeasurementError(f"the twins differ by {np.max(np.abs(delay[quiet])) * 1e15:.1f} fs before the bb edge")
    if np.any(np.abs(delay) > 0.5 * np.median(np.diff(times))):
        raise MeasurementError("the stepped twin moved by more than a quarter cycle")
    return times, directions, delay


def _delay_fit(times, directions, delay):
    """Least-squares slope of the delay in time, with a duty term per crossing direction."""
    design = np.column_stack([np.ones_like(times), times - times[0], directions])
    solution, *_ = np.linalg.lstsq(design, delay, rcond=None)
    return solution[1], solution[2]


def held_step(held, stepped, edge_s, window, step_s, period_s=BB_PERIOD_S):
    """Proportional step held after a bb edge, from the twin pair's (time, differential output).

    Returns the held twin's frequency over the window, the step (held less stepped frequency),
    both trap-corrected, the difference of the step over the window's halves, and the share of the
    held step that the first period_s after the edge carries in phase.
    """
    start, stop = window
    if not edge_s < start < stop:
        raise MeasurementError("the held-step window must follow the bb edge")
    times, directions, delay = twin_crossings(held, stepped, edge_s - 1e-9, edge_s)
    if times[-1] < stop or times[0] > edge_s:
        raise MeasurementError("the twin runs do not cover the bb edge and the window")
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if inside.size < 24:
        raise MeasurementError(f"{inside.size} crossings in the held-step window")

    def step_over(index):
        f_sim = frequency_from_crossings(times[index], directions[index])
        slope, duty = _delay_fit(times[index], directions[index], delay[index])
        return f_sim, f_sim - f_sim / (1 + slope), duty

    f_sim, step_sim, duty = step_over(inside)
    frequency = trap_corrected(f_sim, step_s)
    step = frequency - trap_corrected(f_sim - step_sim, step_s)
    half = inside.size // 2
    halves = step_over(inside[half:])[1] - step_over(inside[:half])[1]
    spread = abs(halves * step / step_sim) if step_sim != 0 else math.inf

    # phase the stepped twin has lost one period after the edge, against the held step alone
    rising = delay - duty * directions
    lost = np.interp(edge_s + period_s, times, rising) - np.interp(edge_s, times, rising)
    share = lost * f_sim / (step_sim * period_s) if step_sim != 0 else math.nan
    return dict(frequency=float(frequency), step=float(step), spread=float(spread), first_share=float(share))


def gate_drain_max(t, plates, gate, t_start):
    """Largest plate-to-gate voltage of a switch while its gate is low (off), after t_start."""
    t = np.asarray(t, float)
    gate = np.asarray(gate, float)
    off = (t >= t_start) & (gate < 0.3)
    if not off.any():
        return None
    return float(max(np.max(np.asarray(plate, float)[off] - gate[off]) for plate in plates))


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


def trim_fault(span_counts):
    """The logic's trim_fault: a medium span outside its window of counts."""
    if not isinstance(span_counts, (int, np.integer)):
        raise MeasurementError(f"medium span of {span_counts!r} counts")
    return not TRIM_SPAN_MIN <= span_counts <= TRIM_SPAN_MAX


def trim_units(span_counts):
    """Proportional units as the logic sets them: round half up, clamped, 8 on a trim fault."""
    if trim_fault(span_counts):
        return TRIM_FAULT_UNITS
    units = (2 * TRIM_CONSTANT + span_counts) // (2 * span_counts)
    return int(min(max(units, TRIM_UNITS_MIN), TRIM_UNITS_MAX))


def q_from_impedance(z):
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z.real <= 0:
        raise MeasurementError(f"impedance {z} has no valid Q")
    return z.imag / z.real


def overlap_ratio(top, bottom, span):
    """Overlap of band k's top over band k+1's bottom, as a share of the medium span."""
    if not (span > 0 and math.isfinite(span) and math.isfinite(top) and math.isfinite(bottom)):
        raise MeasurementError("bad band pair")
    return (top - bottom) / span


def worst_pair(pairs):
    """Index k of the pair (top of band k, bottom of band k+1, medium span) of least overlap."""
    if not pairs:
        raise MeasurementError("no coarse band pairs")
    ratios = [overlap_ratio(*pair) for pair in pairs]
    return int(np.argmin(ratios))


def least_overlap(pairs):
    """pairs: (top of band k, bottom of band k+1, medium span) -> least overlap / span."""
    return overlap_ratio(*pairs[worst_pair(pairs)])


def varactor_overdrive(tap_levels, thresholds):
    """Least tap level above the on varactor's threshold, over the two taps (V)."""
    tap_levels = [float(v) for v in tap_levels]
    thresholds = [float(v) for v in thresholds]
    if not tap_levels or len(tap_levels) != len(thresholds):
        raise MeasurementError("one threshold is needed for each tap")
    if not all(math.isfinite(v) and 0 < v < 2 for v in tap_levels + thresholds):
        raise MeasurementError("a tap level or threshold is missing or out of range")
    return min(v - vth for v, vth in zip(tap_levels, thresholds))


# small-signal resonance

def resonance_hz(frequencies, impedances):
    """Frequency where Im(Z) falls through zero, from a sweep of the drain impedance.

    The zero of the susceptance Im(1/Z) is the same point and is nearly linear in frequency, so it
    is interpolated with the cubic through the four nearest points.
    """
    f = np.asarray(frequencies, float)
    z = np.asarray(impedances, complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 4:
        raise MeasurementError("impedance sweep needs four points or more, one impedance each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(np.diff(f) <= 0):
        raise MeasurementError("impedance sweep is not finite or not increasing")
    if np.any(z == 0):
        raise MeasurementError("impedance sweep holds a zero")
    falls = np.nonzero((z.imag[:-1] > 0) & (z.imag[1:] <= 0))[0]
    if falls.size != 1:
        raise MeasurementError(f"{falls.size} resonances in {f[0] / 1e9:.3f} to {f[-1] / 1e9:.3f} GHz")
    susceptance = (1.0 / z).imag
    found = measure.crossings(f, susceptance, 0.0, "rise", "cubic")
    if found.size != 1:
        found = measure.crossings(f, susceptance, 0.0, "rise", "linear")
    if found.size != 1 or not f[falls[0]] <= found[0] <= f[falls[0] + 1]:
        raise MeasurementError("susceptance and reactance disagree on the resonance")
    return float(found[0])


# calibration of the AC resonances against settled transients

def fit_inverse_square(f_ac, f_transient):
    """Least-squares (a, b) of 1/f_transient^2 = a + b / f_ac^2 and the largest residual in Hz."""
    x = 1.0 / np.asarray(f_ac, float) ** 2
    y = 1.0 / np.asarray(f_transient, float) ** 2
    if x.size < 2 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("the calibration needs two pairs or more of finite frequencies")
    if np.ptp(x) <= 1e-3 * np.mean(x):
        raise MeasurementError("the calibration points are too close together")
    b, a = np.polyfit(x, y, 1)
    fit = (float(a), float(b))
    residual = float(np.max(np.abs(calibrated(fit, f_ac) - np.asarray(f_transient, float))))
    return fit, residual


def calibrated(fit, f_ac):
    a, b = fit
    value = a + b / np.asarray(f_ac, float) ** 2
    if np.any(value <= 0) or not np.all(np.isfinite(value)):
        raise MeasurementError("the calibration gives no frequency")
    return 1.0 / np.sqrt(value)


def step_scale(fit, ac_low, ac_high, transient_low, transient_high):
    """Transient span over the calibrated AC span of the same two codes."""
    ac_span = float(calibrated(fit, ac_high) - calibrated(fit, ac_low))
    span = transient_high - transient_low
    if not (ac_span > 0 and span > 0 and math.isfinite(span)):
        raise MeasurementError("a bank span does not raise the frequency")
    return span / ac_span


def lock_band_line(f_calibrated, f_transient):
    """Least-squares (scale, offset) of f_transient = scale * f_calibrated + offset over the lock
    band's edges and middle, and the residual at each point in Hz."""
    x = np.asarray(f_calibrated, float)
    y = np.asarray(f_transient, float)
    if x.size < 3 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("the lock band line needs three finite pairs or more")
    if not np.ptp(x) > 0:
        raise MeasurementError("the lock band points coincide")
    centre = float(x.mean())
    scale, offset = np.polyfit(x - centre, y, 1)
    if not scale > 0:
        raise MeasurementError("the medium bank does not raise the frequency")
    offset -= scale * centre
    return (float(scale), float(offset)), [float(e) for e in scale * x + offset - y]


def check_residual(name, predicted, measured, bound, relative=False):
    """Error of a calibrated figure at a transient no fit used; raises beyond bound."""
    if not (math.isfinite(predicted) and math.isfinite(measured)):
        raise MeasurementError(f"{name}: not finite")
    error = predicted - measured
    size = abs(error / measured) if relative else abs(error)
    if not size <= bound:
        unit = f"{100 * size:.1f} %" if relative else f"{size / 1e6:.3f} MHz"
        limit = f"{100 * bound:.0f} %" if relative else f"{bound / 1e6:.2f} MHz"
        raise MeasurementError(f"{name}: calibrated AC misses the transient by {unit} (bound {limit})")
    return error


def vdd_of(header):
    text = Path(header).read_text(errors="replace")
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{header}: no single .param vdd")
    return float(found[0])


def ac_netlist_lines(netlist):
    """The DCO of dco_netlist_lines with every code bit on its own source, for alter between sweeps."""
    lines = dco_netlist_lines(netlist, 0, 0, 0, 0, 0)
    counts = {"xcoarse": ("c", 5), "xmedium": ("m", MEDIUM_UNITS), "xfine": ("f", FINE_UNITS),
              "xprop": ("p", PROP_UNITS)}
    replaced = []
    for line in lines:
        words = line.split()
        if words and words[0] in counts:
            prefix, count = counts[words[0]]
            start = 6 if words[0] == "xprop" else 5
            if words[0] == "xprop":
                words[5] = "code_bb"
            words[start:start + count] = [f"code_{prefix}{k}" for k in range(count)]
            line = " ".join(words)
        replaced.append(line)
    sources = ["vcode_bb code_bb 0 0"]
    for prefix, count in counts.values():
        sources += [f"vcode_{prefix}{k} code_{prefix}{k} 0 0" for k in range(count)]
    return replaced + ["", "* code bits, altered between sweeps"] + sources


def _code_levels(setting):
    coarse, medium, fine, prop_units, bb = setting
    _check_codes(coarse, medium, fine, prop_units, bb)
    levels = {"bb": bb}
    levels.update({f"c{k}": coarse >> k & 1 for k in range(5)})
    levels.update({f"m{k}": int(k < medium) for k in range(MEDIUM_UNITS)})
    levels.update({f"f{k}": int(k < fine) for k in range(FINE_UNITS)})
    levels.update({f"p{k}": int(k < prop_units) for k in range(PROP_UNITS)})
    return levels


def ac_deck(header, netlist, settings, windows, stem):
    """One run: for each setting (coarse, medium, fine, prop units, bb) alter the code sources
    and sweep the drain impedance over its window (start, stop, points); data to stem.NNN.txt."""
    if len(settings) != len(windows) or not settings:
        raise MeasurementError("one window is needed for each AC setting")
    vdd = vdd_of(header)
    body = ac_netlist_lines(netlist) + ["", "* 1 A differential into the drains",
                                        "iac_p 0 out_p dc 0 ac 0.5", "iac_n 0 out_n dc 0 ac 0.5 180"]
    # Only the drains are saved and every plot is destroyed once written: with all vectors kept,
    # 37 settings held 8 GB.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option klu", "save v(out_p) v(out_n)"]
    state = {name: 0 for name in _code_levels((0, 0, 0, 0, 0))}
    for index, (setting, (start, stop, points)) in enumerate(zip(settings, windows)):
        for name, level in _code_levels(setting).items():
            if state[name] != level:
                control.append(f"alter vcode_{name} dc = {vdd * level:g}")
                state[name] = level
        control += [f"ac lin {int(points)} {start:.9e} {stop:.9e}",
                    "let zr = real(v(out_p) - v(out_n))", "let zi = imag(v(out_p) - v(out_n))",
                    f"wrdata {stem}.{index:03d}.txt zr zi"]
        if index == len(settings) - 1:
            control.append("wrdata DATA_FILE zr zi")
        control.append("destroy all")
    control += [".endc", ".end"]
    return "\n".join([f"dco code sweep, {len(settings)} settings", f".include {header}",
                      f".include {netlist}", ""] + body + [""] + control) + "\n"


def ac_resonances(header, netlist, workdir, name, settings, windows):
    """Resonance in Hz of each setting, from one ngspice run."""
    runner = _runner(workdir)
    stem = runner.stem(name)
    data, _ = measure.run_ngspice(runner.workdir, stem, ac_deck(header, netlist, settings, windows, stem))
    found = []
    for index, setting in enumerate(settings):
        columns = measure.read_wrdata(runner.workdir / f"{stem}.{index:03d}.txt", ["frequency", "zr", "zi"])
        try:
            found.append(resonance_hz(columns["frequency"], columns["zr"] + 1j * columns["zi"]))
        except MeasurementError as error:
            raise MeasurementError(f"AC setting {setting}: {error}") from error
    return found


def narrow_windows(guesses):
    return [(g - AC_NARROW_HALF_HZ, g + AC_NARROW_HALF_HZ, AC_NARROW_POINTS) for g in guesses]


# decks

def _netlist_has(netlist, cell):
    text = Path(netlist).read_text().lower()
    return f".subckt {cell} " in text or f".subckt {cell}\n" in text


def _code_nodes(count, value):
    return " ".join("VDD" if i < value else "VSS" for i in range(count))


def _check_codes(coarse, medium, fine, prop_units, bb):
    if not (0 <= coarse <= 31 and 0 <= medium <= MEDIUM_UNITS
            and 0 <= fine <= FINE_UNITS and 0 <= prop_units <= PROP_UNITS and bb in (0, 1)):
        raise MeasurementError(f"code out of range: {coarse} {medium} {fine} {prop_units} {bb}")


def dco_netlist_lines(netlist, coarse, medium, fine, prop_units, bb, enable="VDD", bb_node=None):
    """The DCO as the loop places it, with its loads, supplies and bias.

    enable is the source value of en (VDD, or a PWL for a wake); bb_node replaces the static bb tie.
    """
    _check_codes(coarse, medium, fine, prop_units, bb)
    coarse_nodes = " ".join("VDD" if coarse >> k & 1 else "VSS" for k in range(5))
    medium_nodes = _code_nodes(MEDIUM_UNITS, medium)
    fine_nodes = _code_nodes(FINE_UNITS, fine)
    lines = [
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"ven en 0 {'{vdd}' if enable == 'VDD' else enable}",
    ]
    if _netlist_has(netlist, "bias"):
        lines.append("xbias VDD VSS vbn vbn_dco en bias")
    else:
        lines += [
            "* bench bias until the bias cell exists",
            "ibias VDD vbn 100u",
            "XM_bias_diode vbn vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
            "vbn_dco_tie vbn_dco vbn 0",
        ]
    bb_text = bb_node if bb_node is not None else ("VDD" if bb else "VSS")
    lines += [
        "xcoil out_p out_n VDD coil",
        "xcore VDD VSS out_p out_n tap_p tap_n vbn_dco en dco_core",
        f"xcoarse VDD VSS out_p out_n {coarse_nodes} dco_coarse_bank",
        f"xmedium VDD VSS tap_p tap_n {medium_nodes} dco_medium_bank",
        f"xfine VDD VSS tap_p tap_n {fine_nodes} dco_fine_bank",
        f"xprop VDD VSS tap_p tap_n {bb_text} "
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


CORE_CURRENT = "@n.xcore.xm_core_p.nsg13_lv_nmos[ids]"


def _deck(title, header, netlist, body, stop_s, step_s, vectors, data_file):
    # KLU: 2 ns of the tt deck took 37 CPU-s against 65 with the default solver
    lines = [title, f".include {header}", f".include {netlist}", ""] + body + [
        "",
        ".options method=trap reltol=1e-4 trtol=50 klu",
        f".save {' '.join(vectors)}",
        f".tran {step_s:g} {stop_s:g} 0 {step_s:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dco_deck(header, netlist, coarse, medium, fine, prop_units, bb, stop_s, step_s, data_file):
    body = dco_netlist_lines(netlist, coarse, medium, fine, prop_units, bb)
    body += ["", "* start-up kick", f"ikick out_n out_p {KICK}"]
    return _deck(f"dco coarse {coarse} medium {medium} fine {fine} prop {prop_units} bb {bb}",
                 header, netlist, body, stop_s, step_s, ["v(out_p)", "v(out_n)", CORE_CURRENT], data_file)


def coarse_plates(netlist):
    """Plates of one unit of each coarse bit: the bit's first unit in the schematic; in a flat
    extraction, whose inner nets have no schematic names, the first switch on the bit's gate line
    whose two ends each reach out_p or out_n through a MIM."""
    body = measure.subckt_lines(netlist, "dco_coarse_bank")
    instances = [[word.lower() for word in line.split() if "=" not in word] for line in body
                 if line[0].lower() == "x"]
    if any(words[-1] == "dco_coarse_unit" for words in instances):
        return {k: (f"xbit{k}_0.plate_p", f"xbit{k}_0.plate_n") for k in range(5)}
    side = {words[2]: words[1][-1] for words in instances
            if len(words) == 4 and words[-1] == "cap_cmim" and words[1] in ("out_p", "out_n")}
    plates = {}
    for k in range(5):
        for words in instances:
            if len(words) == 6 and words[-1] == "sg13_lv_nmos" and words[2] == f"switch_{k}":
                ends = {side.get(words[1]): words[1], side.get(words[3]): words[3]}
                if set(ends) == {"p", "n"}:
                    plates[k] = (ends["p"], ends["n"])
                    break
        else:
            raise MeasurementError(f"{netlist}: no switch of coarse bit {k} between two MIM plates")
    return plates


def code_vectors(netlist):
    """Vectors of a code run: the drains, the core current, the plates and switch gate of one unit
    of each coarse bit, and the taps."""
    plates = coarse_plates(netlist)
    probes = [vector for k in range(5) for vector in
              (f"v(xcoarse.{plates[k][0]})", f"v(xcoarse.{plates[k][1]})", f"v(xcoarse.switch_{k})")]
    return ["v(out_p)", "v(out_n)", CORE_CURRENT] + probes + ["v(tap_p)", "v(tap_n)"]


def code_deck(header, netlist, code, settle_s, window_s, data_file, step_s=STEP_S["fast"]):
    """One code (coarse, medium, fine) at bb 0 without proportional units, coarse switches probed."""
    coarse, medium, fine = code
    body = dco_netlist_lines(netlist, coarse, medium, fine, 0, 0)
    body += ["", "* start-up kick", f"ikick out_n out_p {KICK}"]
    return _deck(f"dco coarse {coarse} medium {medium} fine {fine}", header, netlist, body,
                 settle_s + window_s + 20e-12, step_s, code_vectors(netlist), data_file)


# bb from bb_source through two inverters of the kit's devices, as the detector's retimer drives it
BB_DRIVER = [
    "XM_bb1_n bb_b bb_source VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u",
    "XM_bb1_p bb_b bb_source VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
    "XM_bb2_n bb bb_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
    "XM_bb2_p bb bb_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
    "cwire_bb bb VSS 20f",
]


def twin_window():
    start = TWIN_STEP_AT_S + TWIN_SETTLE_S
    return start, start + TWIN_WINDOW_S


def twin_step_deck(header, netlist, coarse, medium, fine, prop_units, data_file, stepped, step_s=TWIN_STEP_S):
    """DCO at fixed codes with bb low, then high from TWIN_STEP_AT_S when stepped; both decks hold the
    same source corners, so that their time points and interpolation errors agree."""
    high = "{vdd}" if stepped else "0"
    edge = TWIN_STEP_AT_S
    body = dco_netlist_lines(netlist, coarse, medium, fine, prop_units, 0, bb_node="bb")
    body += ["", "* bb through two inverters of the kit's devices",
             f"vbb_source bb_source 0 PWL(0 0 {edge - BB_EDGE_S:.9e} 0 {edge:.9e} {high})",
             *BB_DRIVER,
             "", "* start-up kick", f"ikick out_n out_p {KICK}"]
    stop = twin_window()[1] + TWIN_TAIL_S
    return _deck(f"dco bb {'stepped' if stepped else 'held'}, coarse {coarse} medium {medium} fine {fine} prop {prop_units}",
                 header, netlist, body, stop, step_s, ["v(out_p)", "v(out_n)"], data_file)


def wake_deck(header, netlist, coarse, medium, fine, prop_units, data_file, step_s=STEP_S["fast"]):
    """DCO in standby from the operating point, woken at STANDBY_S."""
    enable = f"PWL(0 0 {STANDBY_S:g} 0 {STANDBY_S + BB_EDGE_S:g} {{vdd}})"
    body = dco_netlist_lines(netlist, coarse, medium, fine, prop_units, 0, enable=enable)
    body += ["", "* start-up kick at the wake",
             f"ikick out_n out_p PULSE(0 8m {STANDBY_S:g} 10p 10p 100p)"]
    stop = STANDBY_S + WAKE_AFTER_S + WAKE_WINDOW_S / 2
    return _deck(f"dco wake, coarse {coarse} medium {medium} fine {fine} prop {prop_units}",
                 header, netlist, body, stop, step_s, ["v(out_p)", "v(out_n)"], data_file)


def coil_deck(header, frequency, data_file):
    lines = ["coil impedance", f".include {header}", "",
             "xcoil a b ct coil", "vct ct 0 0",
             "ia 0 a dc 0 ac 0.5", "ib 0 b dc 0 ac -0.5", "",
             ".control", f"ac lin 3 {0.999 * frequency:.6e} {1.001 * frequency:.6e}",
             "let z = v(a) - v(b)",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {data_file} real(z) imag(z)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

class Runner:
    """Names each run in one folder and reads its vectors; safe across threads."""

    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.lock = threading.Lock()

    def stem(self, name):
        with self.lock:
            self.count += 1
            return f"{self.count:02d}_{name}"

    def run(self, name, text, vectors):
        stem = self.stem(name)
        data, _ = measure.run_ngspice(self.workdir, stem, text)
        scale = "frequency" if text.lstrip().lower().startswith("coil") else "time"
        columns = measure.read_wrdata(data, [scale] + list(vectors))
        return np.column_stack([columns[scale]] + [columns[name] for name in vectors])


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
    table = _runner(workdir).run(name, text, ["v(out_p)", "v(out_n)", CORE_CURRENT])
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
    table = _runner(workdir).run("coil", coil_deck(header, frequency, "DATA_FILE"), ["real(z)", "imag(z)"])
    if table.shape != (3, 3):
        raise MeasurementError("coil data has missing rows or columns")
    # the middle of three points sits at the frequency
    real, imag = table[1, 1], table[1, 2]
    return q_from_impedance(complex(real, imag))


def run_code(header, netlist, workdir, code, kind):
    """Frequency of one code in its window after settling, with the run's data for further probes."""
    settle, window, step = CODE_SETTLE_S[kind], CODE_WINDOW_S[kind], CODE_STEP_S[kind]
    text = code_deck(header, netlist, code, settle, window, "DATA_FILE", step)
    table = _runner(workdir).run(f"{kind}_c{code[0]}_m{code[1]}_f{code[2]}", text, code_vectors(netlist))
    t = table[:, 0]
    if t[-1] < (settle + window) * 0.999:
        raise MeasurementError(f"run of {code} stopped at {t[-1]:g} s")
    window_mask = t >= settle
    swing = 0.5 * (np.max(table[window_mask, 1]) - np.min(table[window_mask, 1]))
    if swing < 0.1:
        raise MeasurementError(f"DCO not oscillating at {code} (swing {swing:.3f} V)")
    frequency, spread = checked_window(t, table[:, 1] - table[:, 2], settle, settle + window, step,
                                       SPREAD_LIMIT_HZ[kind], f"codes {code}")
    phase = pulse_phase_deg(t, table[:, 1], table[:, 3], frequency, settle)
    taps = [float(np.mean(table[window_mask, column])) for column in (-2, -1)]
    return tuple(code), dict(frequency=frequency, spread=spread, swing=swing, phase=phase, taps=taps,
                             window=(settle, settle + window)), table


def coarse_vgd(table, t_start):
    """Largest plate-to-gate voltage of the off coarse switches in a code run."""
    t = table[:, 0]
    worst = None
    for k in range(5):
        base = 4 + 3 * k
        value = gate_drain_max(t, [table[:, base], table[:, base + 1]], table[:, base + 2], t_start)
        if value is not None:
            worst = value if worst is None else max(worst, value)
    return worst


def band_table(name, run, bottoms, medium_units, fine_unit, prop_unit):
    if len(bottoms) != 32 or len(medium_units) != MEDIUM_UNITS:
        raise MeasurementError("bank table needs 32 band bottoms and 31 medium units")
    values = list(bottoms) + list(medium_units) + [fine_unit, prop_unit]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasurementError("bank table holds a value that is not positive")
    return dict(name=name, run=run, band_bottom_hz=[float(f) for f in bottoms],
                medium_unit_hz=[float(u) for u in medium_units], fine_unit_hz=float(fine_unit),
                fine_units=FINE_UNITS, prop_unit_hz=float(prop_unit))


def lock_band(bottoms, tops, target_hz=NOMINAL_HZ):
    """Band whose medium range is centred nearest the target."""
    inside = [k for k in range(len(bottoms)) if bottoms[k] <= target_hz <= tops[k]]
    if not inside:
        raise MeasurementError(f"no band holds {target_hz / 1e9:.3f} GHz")
    return min(inside, key=lambda k: abs(0.5 * (bottoms[k] + tops[k]) - target_hz))


def cpu_s():
    """CPU seconds of every finished child process of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ac_band_settings():
    """Every band's bottom and top at fine 0, then the highest code."""
    return [(k, m, 0, 0, 0) for k in range(32) for m in (0, MEDIUM_UNITS)] + [(31, MEDIUM_UNITS, FINE_UNITS, 0, 0)]


def settled_run(header, netlist, workdir, code):
    """One 15 ns settled transient at (coarse, medium, fine), no proportional units."""
    return run_code(header, netlist, workdir, code, "lock")


def end_run(header, netlist, workdir, code):
    """A range end: 5 ns settled at 2 ps."""
    return run_code(header, netlist, workdir, code, "end")


OVERDRIVE_UNIT = MEDIUM_UNITS - 1


def overdrive_deck(header, netlist, code, data_file):
    """Operating point at (coarse, medium, fine): the taps and the threshold of an on medium varactor."""
    coarse, medium, fine = code
    if not medium <= OVERDRIVE_UNIT:
        raise MeasurementError("the overdrive needs the last medium unit on (code below 31)")
    body = dco_netlist_lines(netlist, coarse, medium, fine, 0, 0)
    unit = OVERDRIVE_UNIT
    paths = [measure.device_path(netlist, "dco_medium_bank", "dco_medium_unit", f"xunit{unit}.xm_varactor_{side}",
                                 "sg13_lv_nmos", [f"m{unit}", f"tap_{side}", f"m{unit}", "VSS"])
             for side in "pn"]
    device = "@n.xmedium.{}.nsg13_lv_nmos[vth]"
    control = [".control", "op", "let tap_p = v(tap_p)", "let tap_n = v(tap_n)",
               f"let vth_p = {device.format(paths[0])}", f"let vth_n = {device.format(paths[1])}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {data_file} tap_p tap_n vth_p vth_n",
               ".endc", ".end"]
    return "\n".join([f"dco operating point, coarse {coarse} medium {medium} fine {fine}",
                      f".include {header}", f".include {netlist}", ""] + body + [""] + control) + "\n"


def read_operating_point(path, names):
    """The one row of an operating point's wrdata file, by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise MeasurementError(f"{path}: expected a header and one row")
    try:
        values = dict(zip([name.lower() for name in rows[0]], [float(word) for word in rows[1]]))
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return {name: values[name] for name in names}


def operating_point(header, netlist, workdir, code):
    runner = _runner(workdir)
    stem = runner.stem(f"op_c{code[0]}_m{code[1]}_f{code[2]}")
    data, _ = measure.run_ngspice(runner.workdir, stem, overdrive_deck(header, netlist, code, "DATA_FILE"))
    return read_operating_point(data, ["tap_p", "tap_n", "vth_p", "vth_n"])


def lock_medium(fit, ac_medium, target_hz=NOMINAL_HZ):
    return interpolate_code(range(MEDIUM_UNITS + 1), calibrated(fit, ac_medium), target_hz, MEDIUM_UNITS)


def find_codes_fast(header, netlist, workdir, target_hz, pool=None):
    """Lock codes near target_hz from AC sweeps calibrated by two settled transients.

    One AC run gives every band's edges at fine mid-scale, a transient at the chosen band's medium
    mid-scale and one at band 0 fix the 1/f^2 calibration, and a second AC run gives the medium
    and fine codes. Returns coarse, medium, fine, prop_units and the calibrated frequency.
    """
    band_settings = [(k, m, FINE_MID, 0, 0) for k in range(32) for m in (0, MEDIUM_UNITS)]
    edges = ac_resonances(header, netlist, workdir, "ac_find_bands", band_settings,
                          [AC_WIDE] * len(band_settings))
    bottoms_ac, tops_ac = edges[0::2], edges[1::2]
    executor = pool or ThreadPoolExecutor(2)
    low = executor.submit(settled_run, header, netlist, workdir, (0, 0, FINE_MID))
    # the band nearest in AC is only the second calibration point; the fit then picks the band
    guess = lock_band(bottoms_ac, tops_ac, target_hz)
    middle = executor.submit(settled_run, header, netlist, workdir, (guess, MEDIUM_MID, FINE_MID))
    f_low = low.result()[1]["frequency"]
    f_middle = middle.result()[1]["frequency"]
    if pool is None:
        executor.shutdown()
    middle_ac = ac_resonances(header, netlist, workdir, "ac_find_middle", [(guess, MEDIUM_MID, FINE_MID, 0, 0)],
                              [AC_WIDE])[0]
    fit, _ = fit_inverse_square([bottoms_ac[0], middle_ac], [f_low, f_middle])
    coarse = lock_band(list(calibrated(fit, bottoms_ac)), list(calibrated(fit, tops_ac)), target_hz)

    medium_settings = [(coarse, m, FINE_MID, 0, 0) for m in range(MEDIUM_UNITS + 1)]
    guesses = np.interp(range(MEDIUM_UNITS + 1), [0, MEDIUM_UNITS], [bottoms_ac[coarse], tops_ac[coarse]])
    medium_ac = ac_resonances(header, netlist, workdir, "ac_find_medium", medium_settings, narrow_windows(guesses))
    medium = lock_medium(fit, medium_ac, target_hz)
    fine_settings = [(coarse, medium, f, 0, 0) for f in range(FINE_UNITS + 1)]
    fine_ac = ac_resonances(header, netlist, workdir, "ac_find_fine", fine_settings,
                            narrow_windows([medium_ac[medium]] * (FINE_UNITS + 1)))
    fine = interpolate_code(range(FINE_UNITS + 1), calibrated(fit, fine_ac), target_hz, FINE_UNITS)
    span_counts = tap_count(calibrated(fit, medium_ac[-1])) - tap_count(calibrated(fit, medium_ac[0]))
    return dict(coarse=coarse, medium=medium, fine=fine, prop_units=trim_units(span_counts),
                frequency=float(calibrated(fit, fine_ac[fine])))


def twin_run(header, netlist, workdir, coarse, medium, fine, units, stepped):
    """(time, differential output) of the held or the stepped twin."""
    name = f"twin_c{coarse}_m{medium}_f{fine}_p{units}_{'stepped' if stepped else 'held'}"
    table = _runner(workdir).run(name, twin_step_deck(header, netlist, coarse, medium, fine, units, "DATA_FILE",
                                                      stepped), ["v(out_p)", "v(out_n)"])
    if table[-1, 0] < twin_window()[1]:
        raise MeasurementError(f"twin run stopped at {table[-1, 0]:g} s")
    return table[:, 0], table[:, 1] - table[:, 2]


def twin_step_runs(header, netlist, workdir, coarse, medium, fine, units):
    """(time, differential output) of the held and the stepped twin, run side by side."""
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(twin_run, header, netlist, workdir, coarse, medium, fine, units, stepped)
                for stepped in (False, True)]
        return [job.result() for job in jobs]


def log(text):
    print(f"dco bench: {text}", file=sys.stderr, flush=True)


def main():
    measure.run_niced()  # off the loop bench's serial chain
    try:
        header = os.environ["SIGNOFF_HEADER"]
        workdir = os.environ["SIGNOFF_DIR"]
        netlist = measure.combined_netlist(os.environ["SIGNOFF_NETLIST"], workdir)
    except KeyError as missing:
        print(f"dco bench: missing environment {missing}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    runner = _runner(workdir)
    pool = ThreadPoolExecutor(POOL)
    transient, vgd, futures = {}, [], {}

    def start(code, kind="lock"):
        """Each code runs once; a later request for it waits for the same run."""
        if code not in futures:
            futures[code] = pool.submit(end_run if kind == "end" else settled_run, header, netlist, workdir, code)
        return futures[code]

    def collect(codes):
        for code in codes:
            if code in transient:
                continue
            _, result, table = start(code).result()
            transient[code] = result
            worst = coarse_vgd(table, result["window"][0])
            if worst is not None:
                vgd.append(worst)

    # every band's edges in AC, with the range ends as transients
    lowest, highest = (0, 0, 0), (31, MEDIUM_UNITS, FINE_UNITS)
    for code in (lowest, highest):
        start(code, "end")
    settings = ac_band_settings()
    band_ac = pool.submit(ac_resonances, header, netlist, workdir, "ac_bands", settings,
                          [AC_WIDE] * len(settings)).result()
    bottoms_ac, tops_ac = band_ac[0:64:2], band_ac[1:64:2]

    # The worst pair's rank does not depend on the medium scale, so its three transients (band k's
    # bottom and top, band k+1's bottom, all at fine 0) start now.
    pairs_ac = [(tops_ac[k], bottoms_ac[k + 1], tops_ac[k] - bottoms_ac[k]) for k in range(31)]
    pair = worst_pair(pairs_ac)
    pair_codes = ((pair, 0, 0), (pair, MEDIUM_UNITS, 0), (pair + 1, 0, 0))
    for code in pair_codes:
        start(code, "end")
    collect((lowest, highest))

    # The lock band is picked once from a two-point calibration and kept, as the logic keeps its
    # band search's result.
    first_fit, _ = fit_inverse_square([bottoms_ac[0], tops_ac[31]], [transient[lowest]["frequency"],
                                                                      transient[highest]["frequency"]])
    coarse = lock_band(list(calibrated(first_fit, bottoms_ac)), list(calibrated(first_fit, tops_ac)))
    edge_low, edge_high, middle = (coarse, 0, FINE_MID), (coarse, MEDIUM_UNITS, FINE_MID), (coarse, MEDIUM_MID, FINE_MID)
    for code in (edge_low, edge_high, middle):
        start(code)
    medium_settings = [(coarse, m, FINE_MID, 0, 0) for m in range(MEDIUM_UNITS + 1)]
    guesses = np.interp(range(MEDIUM_UNITS + 1), [0, MEDIUM_UNITS], [bottoms_ac[coarse], tops_ac[coarse]])
    medium_ac = pool.submit(ac_resonances, header, netlist, workdir, "ac_medium", medium_settings,
                            narrow_windows(guesses)).result()
    medium_code = lock_medium(first_fit, medium_ac)
    fine_low, fine_high = (coarse, medium_code, 0), (coarse, medium_code, FINE_UNITS)
    for code in (fine_low, fine_high):
        start(code)
    fine_settings = [(coarse, medium_code, f, 0, 0) for f in range(FINE_UNITS + 1)]
    fine_ac = pool.submit(ac_resonances, header, netlist, workdir, "ac_fine", fine_settings,
                          narrow_windows([medium_ac[medium_code]] * (FINE_UNITS + 1))).result()
    fine_code = interpolate_code(range(FINE_UNITS + 1), calibrated(first_fit, fine_ac), NOMINAL_HZ, FINE_UNITS)

    # trim from the lock band's transient edges, as the logic counts them
    collect((edge_low, edge_high))
    span_counts = tap_count(transient[edge_high]["frequency"]) - tap_count(transient[edge_low]["frequency"])
    units, fault = trim_units(span_counts), trim_fault(span_counts)
    lock_codes = (coarse, medium_code, fine_code)
    log(f"lock codes {lock_codes}, trim span {span_counts} counts, {units} proportional units")
    twins = [pool.submit(twin_run, header, netlist, workdir, *lock_codes, units, stepped) for stepped in (False, True)]
    bias_point = operating_point(header, netlist, workdir, middle)
    collect((middle, fine_low, fine_high) + pair_codes)
    held = held_step(*[twin.result() for twin in twins], TWIN_STEP_AT_S, twin_window(), TWIN_STEP_S)
    pool.shutdown()
    f_bb0, prop_step, step_spread = held["frequency"], held["step"], held["spread"]
    log(f"held proportional step {prop_step / 1e3:.2f} kHz, spread {step_spread / 1e3:.2f} kHz, first reference "
        f"cycle {held['first_share']:.3f} of it")
    if not step_spread <= SPREAD_LIMIT_HZ["held"]:
        raise MeasurementError(f"the held proportional step differs by {step_spread / 1e3:.2f} kHz between the "
                               f"halves of its window (bound {SPREAD_LIMIT_HZ['held'] / 1e3:.0f} kHz)")
    if not prop_step > 0:
        raise MeasurementError("bb = 1 does not lower the frequency")

    # coarse calibration on the three coarse points, unit scales on the lock band's spans
    ac_at = {lowest: bottoms_ac[0], highest: band_ac[64], middle: medium_ac[MEDIUM_MID],
             edge_low: medium_ac[0], edge_high: medium_ac[MEDIUM_UNITS], fine_low: fine_ac[0],
             fine_high: fine_ac[FINE_UNITS]}
    points = (lowest, middle, highest)
    fit, fit_residual = fit_inverse_square([ac_at[c] for c in points], [transient[c]["frequency"] for c in points])
    band_points = (edge_low, middle, edge_high)
    medium_line, band_errors = lock_band_line([float(calibrated(fit, ac_at[c])) for c in band_points],
                                              [transient[c]["frequency"] for c in band_points])
    medium_scale = medium_line[0]
    fine_scale = step_scale(fit, ac_at[fine_low], ac_at[fine_high], transient[fine_low]["frequency"],
                            transient[fine_high]["frequency"])

    def medium_model(f_ac):
        """Calibrated frequency of a medium setting of the lock band at fine mid-scale."""
        return medium_line[0] * float(calibrated(fit, f_ac)) + medium_line[1]

    for code in (lowest, middle, highest, edge_low, edge_high, fine_low, fine_high):
        log(f"code {code}: AC {ac_at[code] / 1e9:.6f} GHz, calibrated {float(calibrated(fit, ac_at[code])) / 1e9:.6f}"
            f" GHz, transient {transient[code]['frequency'] / 1e9:.6f} GHz (spread {transient[code]['spread'] / 1e3:.0f} kHz)")
    log(f"lock point bb = 0 (held twin) {f_bb0 / 1e9:.6f} GHz, held proportional step {prop_step / 1e3:.1f} kHz, "
        f"scales medium {medium_scale:.4f} fine {fine_scale:.4f}")

    # the lock band's line through its three transients, then a check at a transient that no fit used
    for code, error in zip(band_points, band_errors):
        if not abs(error) <= EDGE_RESIDUAL_HZ:
            raise MeasurementError(f"lock band line misses {code} by {error / 1e6:.3f} MHz "
                                   f"(bound {EDGE_RESIDUAL_HZ / 1e6:.2f} MHz)")
    lock_predicted = (medium_model(medium_ac[medium_code]) + fine_scale * float(
        calibrated(fit, fine_ac[fine_code]) - calibrated(fit, fine_ac[FINE_MID])))
    lock_error = check_residual("lock point", lock_predicted, f_bb0, EDGE_RESIDUAL_HZ)

    # calibrated units; the worst pair's overlap from its own transients
    medium_calibrated = np.array([medium_model(f) for f in medium_ac])
    medium_units = np.diff(medium_calibrated)
    fine_units = fine_scale * np.diff(calibrated(fit, fine_ac))
    if not (np.all(medium_units > 0) and np.all(fine_units > 0)):
        raise MeasurementError("a calibrated medium or fine unit does not raise the frequency")
    bottoms = calibrated(fit, bottoms_ac)
    tops = bottoms + medium_scale * (calibrated(fit, tops_ac) - bottoms)
    pair_bottom, pair_top, next_bottom = (transient[code]["frequency"] for code in pair_codes)
    overlap = overlap_ratio(pair_top, next_bottom, pair_top - pair_bottom)
    overlap_ac = overlap_ratio(tops[pair], bottoms[pair + 1], tops[pair] - bottoms[pair])
    fine_span = transient[fine_high]["frequency"] - transient[fine_low]["frequency"]
    largest_medium = largest_unit(unit_steps(range(MEDIUM_UNITS + 1), medium_calibrated))
    largest_fine = float(np.max(fine_units))
    overdrive_static = varactor_overdrive([bias_point["tap_p"], bias_point["tap_n"]],
                                          [bias_point["vth_p"], bias_point["vth_n"]])
    overdrive = varactor_overdrive(transient[middle]["taps"], [bias_point["vth_p"], bias_point["vth_n"]])

    mid = transient[middle]
    q = coil_q(header, workdir, f_bb0)
    if not vgd:
        raise MeasurementError("no run had a coarse switch off")
    figures = [
        ("fmin_ghz", transient[lowest]["frequency"] / 1e9),
        ("fmax_ghz", transient[highest]["frequency"] / 1e9),
        ("band_overlap", overlap),
        ("fine_unit_ratio", largest_fine / prop_step),
        ("fine_span_ratio", fine_span / largest_medium),
        ("pulse_phase_deg", mid["phase"]),
        ("coil_q", q),
        ("prop_step_khz", prop_step / 1e3),
        ("prop_first_share", held["first_share"]),
        ("trim_fault", float(fault)),
        ("trim_span_counts", float(span_counts)),
        ("prop_units", float(units)),
        ("prop_medium_ratio", prop_step / units / float(np.mean(medium_units))),
        ("fine_medium_ratio", fine_span / FINE_UNITS / float(np.mean(medium_units))),
        ("varactor_overdrive_mv", 1e3 * overdrive),
        ("coarse_vgd_max_v", max(vgd)),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")

    run = f"signoff sim dco --corner {corner or 'unknown'}, schematic"
    table = band_table(corner or "unknown", run, bottoms, medium_units, fine_span / FINE_UNITS, prop_step / units)
    table.update(band_top_hz=[float(f) for f in tops], fine_unit_each_hz=[float(u) for u in fine_units],
                 lock_codes=dict(coarse=coarse, medium=medium_code, fine=fine_code, prop_units=units),
                 trim_fault=bool(fault),
                 source="bands and units: AC resonances calibrated by settled transients; fine span, "
                        "proportional step and the worst pair's overlap: transients")
    Path(workdir, "bank_table.json").write_text(json.dumps(table, indent=1) + "\n")

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    log("transient figures: fmin and fmax (5 ns settled, 2 ps), the worst pair's overlap (5 ns, 2 ps), fine "
        "span, pulse phase, coarse vgd (15 ns, 4 ps), held proportional step (twin pair, "
        f"{(twin_window()[0] - TWIN_STEP_AT_S) * 1e9:.0f} to {(twin_window()[1] - TWIN_STEP_AT_S) * 1e9:.0f} ns "
        f"after the bb edge, {TWIN_STEP_S * 1e12:.0f} ps), all trap-corrected")
    log("AC calibrated by transients: the worst pair's rank, every medium and fine unit")
    log(f"calibration 1/f^2 = a + b/f_ac^2 on {points}: fit residual {fit_residual / 1e3:.0f} kHz; "
        f"medium scale {medium_scale:.4f}, fine scale {fine_scale:.4f}")
    log(f"lock band line residuals {' '.join(f'{e / 1e3:+.0f}' for e in band_errors)} kHz; lock point at a "
        f"transient no fit used {lock_error / 1e3:+.0f} kHz (bound {EDGE_RESIDUAL_HZ / 1e3:.0f} kHz)")
    log(f"least overlap at bands {pair}/{pair + 1}: transients {pair_bottom / 1e9:.6f}, {pair_top / 1e9:.6f} and "
        f"{next_bottom / 1e9:.6f} GHz give {overlap:.4f}; calibrated AC gave {overlap_ac:.4f}")
    log(f"varactor overdrive at {middle}: {1e3 * overdrive_static:+.0f} mV at the operating point, "
        f"{1e3 * overdrive:+.0f} mV from the mean tap level while oscillating (threshold "
        f"{1e3 * bias_point['vth_p']:.0f} mV)")
    log(f"lock codes coarse {coarse} medium {medium_code} fine {fine_code}, trim span {span_counts} counts, "
        f"{units} proportional units, trim_fault {int(fault)}, "
        f"largest medium unit {largest_medium / 1e6:.3f} MHz, largest fine unit {largest_fine / 1e3:.1f} kHz, "
        f"held step {prop_step / units / 1e3:.2f} kHz a unit, spread {step_spread / 1e3:.2f} kHz, first reference "
        f"cycle {held['first_share']:.3f} of it")
    log(f"{runner.count} ngspice runs, {cpu_s() / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"dco bench: {error}", file=sys.stderr)
        sys.exit(1)
