"""Waveform measurements shared by the loop benches."""
import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or len(header) != data.shape[1]:
        raise MeasureError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or values that are not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: columns[name.lower()] for name in names}


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency from a list of edge times of one polarity (least-squares slope)."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    if period <= 0:
        raise MeasureError("edges do not increase")
    return 1.0 / period


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time less the nearest reference edge time, one value per reference edge.

    Positive means the feedback comes late. Every reference edge must have a feedback edge within
    half a reference period, else the loop is not near lock and the measurement fails.
    """
    reference = np.asarray(reference_edges, float)
    feedback = np.asarray(feedback_edges, float)
    if reference.size < 3 or feedback.size < 1:
        raise MeasureError("too few edges for phase errors")
    half = 0.5 * np.median(np.diff(reference))
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before, after = feedback[index - 1], feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    errors = nearest - reference
    if np.any(np.abs(errors) >= half):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return errors


def settled(errors, cycles=50, bound=10e-12):
    """True when the last cycles' mean lies within bound and every one within bound of that mean."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles, {cycles} needed")
    last = errors[-cycles:]
    mean = last.mean()
    return bool(abs(mean) <= bound and np.all(np.abs(last - mean) <= bound)), mean, np.max(np.abs(last - mean))


def lock_rise(time, flag, level, end):
    """Time at which flag last rose above level, or None if it is low at end or never rose."""
    time, flag = _checked(time, flag)
    if end > time[-1] or end <= time[0]:
        raise MeasureError("end lies outside the waveform")
    high_at_end = np.interp(end, time, flag) > level
    rises = crossings(time, flag, level, "rise")
    if not high_at_end:
        return None
    if rises.size == 0:
        return time[0] if flag[0] > level else None
    return rises[-1]


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply source over [start, stop]. ngspice gives a source's current
    flowing into its positive node, so a supply that delivers power shows a negative current."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("window holds too few points")
    energy = np.trapezoid(-current[inside] * volts, time[inside])
    return energy / (time[inside][-1] - time[inside][0])


def counts_between(edges, gates):
    """Number of edges in each interval [gates[k], gates[k + 1])."""
    edges, gates = np.asarray(edges, float), np.asarray(gates, float)
    if gates.ndim != 1 or gates.size < 2 or edges.ndim != 1:
        raise MeasureError("counting needs two gate edges or more")
    if np.any(np.diff(gates) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    if edges.size == 0 or edges[0] > gates[0] or edges[-1] < gates[-1]:
        raise MeasureError("the counted edges do not span the gates")
    return np.diff(np.searchsorted(edges, gates))


def decisions(time, value, level, reference_edges, delay):
    """value sampled delay after each reference edge, as 1 above level and 0 below."""
    time, value = _checked(time, value)
    samples = np.asarray(reference_edges, float) + delay
    if samples.size == 0 or samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError("a decision falls outside the waveform")
    return (np.interp(samples, time, value) > level).astype(int)


def wrong_decisions(errors, taken, bound):
    """Decisions of the wrong sign where the phase error exceeds bound, and how many were judged.

    A late feedback edge (positive error) means a slow DCO, which the detector must answer with 0
    (proportional units off, frequency up); an early one with 1.
    """
    errors, taken = np.asarray(errors, float), np.asarray(taken, int)
    if errors.shape != taken.shape or errors.size == 0:
        raise MeasureError("one decision is needed for each phase error")
    if not np.all(np.isin(taken, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    judged = np.abs(errors) > bound
    expected = (errors < 0).astype(int)
    return int(np.sum(judged & (taken != expected))), int(np.sum(judged))


def slope(values):
    """Least-squares change of values per step."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a slope needs three finite values or more")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def rise_time(time, value, low, high):
    """Mean 10 to 90 % rise time of value between the levels low and high."""
    if not high > low:
        raise MeasureError("high level must exceed low level")
    span = high - low
    starts = crossings(time, value, low + 0.1 * span, "rise")
    ends = crossings(time, value, low + 0.9 * span, "rise")
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no rising edge")
    index = np.searchsorted(ends, starts)
    keep = index < ends.size
    durations = ends[index[keep]] - starts[keep]
    if durations.size == 0:
        raise MeasureError("no complete rising edge")
    return float(np.mean(durations))
