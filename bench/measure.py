"""Simulation runs and waveform measurements shared by the benches."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ngspice runs

DATA_FILE = "DATA_FILE"
LOG_FAILURES = ("timestep too small", "simulation(s) aborted", "aborted", "fatal error",
                "no such vector", "cannot open", "unknown subckt")

# Benches off the loop bench's serial chain (DCO rows, periodic jitter, duty, detector offset) run
# their simulators at the lowest priority. signoff starts every bench run at once, and at nice 10
# their 22 runs would still take about a fifth of the cores from the loop's chains.
# Results do not depend on it.
NICE = 0


# every run of this process with its CPU seconds
RUNS = []


def run_niced(increment=19):
    global NICE
    NICE = increment


def run_ngspice(folder, name, text):
    """Write text as folder/name.sp, run it in batch and return the data file and the CPU seconds.

    The deck names its data file DATA_FILE, which becomes folder/name.txt, and needs a .control
    block, where one thread is set before the first analysis.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not re.match(r"^[\w.+-]+$", name):
        raise MeasureError(f"run name {name!r} is not a plain file name")

    # outputs of an earlier run in this folder must be neither read nor kept
    for stale in folder.glob(f"{name}.*"):
        if stale.is_file() and stale.suffix != ".sp":
            stale.unlink()
    return _run_ngspice(folder, name, text)


def _deck_lines(deck, text, data_name):
    lines = text.replace(DATA_FILE, data_name).splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise MeasureError(f"{deck}: the deck needs one .control block, has {len(control)}")
    lines.insert(control[0] + 1, "set num_threads=1")
    return lines


def _run_ngspice(folder, name, text):
    deck, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.txt"
    deck.write_text("\n".join(_deck_lines(deck, text, data.name)) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=env,
                                   preexec_fn=(lambda: os.nice(NICE)) if NICE else None)
        # The run's own usage, not the process-wide children's, as runs of other threads end meanwhile.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    RUNS.append((deck, cpu_s))

    if process.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exit code {process.returncode}")
    check_log(log)
    if not data.is_file() or data.stat().st_size == 0:
        raise MeasureError(f"{deck}: no data written")
    return data, cpu_s


def check_log(path):
    """Fail on an error line, an aborted simulation or a step that became too small."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or any(failure in low for failure in LOG_FAILURES):
            raise MeasureError(f"{path}: {line.strip()}")


def _netlist_lines(netlist):
    """A netlist file's lines, continuation lines joined, comments and blank lines left out."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0].rstrip())
    return [line for line in lines if line.strip()]


def subckt_ports(netlist, cell):
    """Port names of a subcircuit in a netlist file, continuation lines joined."""
    found = [line.split()[2:] for line in _netlist_lines(netlist)
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
             and line.split()[1].lower() == cell.lower()]
    if len(found) != 1:
        raise MeasureError(f"{netlist}: {len(found)} definitions of subcircuit {cell}")
    return [port for port in found[0] if "=" not in port and port.lower() != "params:"]


def subckt_lines(netlist, cell):
    """The body of a subcircuit in a netlist file, continuation lines joined, comments left out."""
    lines = _netlist_lines(netlist)
    starts = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise MeasureError(f"{netlist}: {len(starts)} definitions of subcircuit {cell}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            return body
        body.append(line)
    raise MeasureError(f"{netlist}: subcircuit {cell} has no .ends")


def _terminals(words):
    """An instance line's nodes and its subcircuit or model, without its name and parameters."""
    return [word for word in words[1:] if "=" not in word]


def device_path(netlist, cell, unit_cell, unit_path, model, nodes):
    """Path below an instance of cell to one device, in the schematic or in a flat extraction.

    The schematic reaches it through an instance of unit_cell (unit_path, e.g. xunit30.xm_varactor_p);
    an extracted cell is flat and renumbers its devices, so there it is the first instance of model
    on exactly these nodes.
    """
    body = subckt_lines(netlist, cell)
    words = [line.split() for line in body if line[0].lower() == "x"]
    if any(unit_cell.lower() in (word.lower() for word in line) for line in words):
        return unit_path.lower()
    wanted = [node.lower() for node in nodes]
    for line in words:
        terminals = _terminals(line)
        if len(terminals) == len(wanted) + 1 and terminals[-1].lower() == model.lower() \
                and [node.lower() for node in terminals[:-1]] == wanted:
            return line[0].lower()
    raise MeasureError(f"{netlist}: no {model} on {' '.join(nodes)} in {cell}")


def drain_on_gate(netlist, cell, unit_cell, model, gate):
    """Net in cell that the first model device gated by cell's port gate drains, in either netlist.

    The schematic reaches the device through an instance of unit_cell, so there the net is the
    instance's node on the unit port the device drains. An extracted cell is flat, and its internal
    nets are named by place, not by the schematic, wherever units are alike.
    """
    lines = [line.split() for line in subckt_lines(netlist, cell) if line[0].lower() == "x"]
    for line in lines:
        terminals = _terminals(line)
        if terminals[-1].lower() == unit_cell.lower() and gate.lower() in (t.lower() for t in terminals):
            ports = subckt_ports(netlist, unit_cell)
            if len(ports) != len(terminals) - 1:
                raise MeasureError(f"{netlist}: {line[0]} has {len(terminals) - 1} nodes for {len(ports)} ports")
            nodes = dict(zip((port.lower() for port in ports), terminals[:-1]))
            inner = [port for port, node in nodes.items() if node.lower() == gate.lower()]
            for device in subckt_lines(netlist, unit_cell):
                words = _terminals(device.split())
                if device[0].lower() == "x" and words[-1].lower() == model.lower() \
                        and words[1].lower() in inner and words[0].lower() in nodes:
                    return nodes[words[0].lower()]
            raise MeasureError(f"{netlist}: no {model} in {unit_cell} gated by {gate} drains a port")
    for line in lines:
        terminals = _terminals(line)
        if terminals[-1].lower() == model.lower() and len(terminals) == 5 and terminals[1].lower() == gate.lower():
            return terminals[0]
    raise MeasureError(f"{netlist}: no {model} gated by {gate} in {cell}")


# parallel fingers

# The kit's lv MOS subcircuits: given as = 0 they compute as, ad, ps and pd from w, z1 and wmin
# (one gate finger), whatever ad, ps and pd say.
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_Z1, KIT_WMIN = 0.34e-6, 0.15e-6
AREAS = ("as", "ad", "ps", "pd")
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A plain SPICE number with its scale suffix; anything else (an expression) is None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def _finger(words):
    """(key, multiplier, areas) of a kit lv MOS line with one gate finger and plain numbers, else None."""
    nodes = _terminals(words)
    if len(nodes) != 5 or nodes[4].lower() not in KIT_MOS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            params[name.lower()] = value
    if set(params) - {"w", "l", "ng", "m", "pre_layout", *AREAS} or "w" not in params or "l" not in params:
        return None
    values = {name: spice_number(value) for name, value in params.items()}
    if any(value is None for value in values.values()) or values.get("ng", 1.0) != 1.0:
        return None
    width = values["w"]
    if values.get("as", 0.0) <= 1e-50:
        area, perimeter = max(width, KIT_WMIN) * KIT_Z1, 2 * (max(width, KIT_WMIN) + KIT_Z1)
        areas = (area, area, perimeter, perimeter)
    else:
        areas = tuple(values.get(name, 0.0) for name in AREAS)
    fixed = tuple(sorted((name, values[name]) for name in params if name not in AREAS + ("m",)))
    key = (tuple(node.lower() for node in nodes), fixed)
    return key, values.get("m", 1.0), areas


def combine_fingers(lines):
    """Netlist lines with the parallel fingers of each extracted device as one instance.

    Kit lv MOS lines inside one subcircuit on the same five nodes, with the same w, l and one gate
    finger each, become the first of them with m their summed multiplier and the multiplier-weighted
    mean of their source and drain areas and perimeters, the kit's computed ones where a finger gives
    as = 0. The model's multiplier scales every current and charge, so the circuit is the same.
    Not for mismatch samples: the kit draws dw and dl once an instance, whatever m.
    Continuation lines are joined first. Other lines pass unchanged, in order.
    """
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:]
        else:
            joined.append(line)
    out, groups, found, inside = [], [], {}, False
    for line in joined:
        words = line.split(";")[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise MeasureError(f"a .subckt inside a .subckt: {line.strip()}")
            inside, found = True, {}
        elif head == ".ends":
            if not inside:
                raise MeasureError(f".ends without .subckt: {line.strip()}")
            inside = False
        finger = _finger(words) if inside and head.startswith("x") else None
        line = line if line.endswith("\n") else line + "\n"
        if finger is None:
            out.append(line)
            continue
        key, multiplier, areas = finger
        if key not in found:
            found[key] = dict(index=len(out), words=words, line=line, fingers=[])
            groups.append(found[key])
            out.append(None)
        found[key]["fingers"].append((multiplier, areas))
    if inside:
        raise MeasureError("a .subckt has no .ends")
    for group in groups:
        out[group["index"]] = group["line"] if len(group["fingers"]) == 1 else _combined_line(group)
    return out


def _combined_line(group):
    words, fingers = group["words"], group["fingers"]
    total = sum(multiplier for multiplier, _ in fingers)
    means = [sum(multiplier * areas[k] for multiplier, areas in fingers) / total for k in range(4)]
    kept = [word for word in words if "=" not in word or word.split("=", 1)[0].lower() not in AREAS + ("m",)]
    return " ".join(kept + [f"m={total:.12g}"] + [f"{name}={value:.12g}" for name, value in zip(AREAS, means)]) + "\n"


def combined_netlist(netlist, folder):
    """A copy of netlist in folder with parallel fingers combined (combine_fingers), for the decks."""
    try:
        lines = Path(netlist).read_text().splitlines(keepends=True)
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from error
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines):
        raise MeasureError(f"{netlist}: no subcircuit")
    target = Path(folder) / "cells_combined.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {netlist} with the parallel fingers of each device combined, written by "
                      f"bench/measure.py (combined_netlist)\n" + "".join(combine_fingers(lines)))
    return str(target)


def numbered_ports(ports, prefix):
    """How many ports are named prefix0, prefix1, ... in order, with no gap."""
    numbers = [int(port[len(prefix):]) for port in ports
               if port.lower().startswith(prefix.lower()) and port[len(prefix):].isdigit()]
    if not numbers or numbers != list(range(len(numbers))):
        raise MeasureError(f"ports {prefix}0.. are missing or out of order")
    return len(numbers)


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


def crossings(time, value, level, edge="rise", method="linear"):
    """Times at which value crosses level; edge is 'rise' or 'fall'.

    method 'linear' interpolates between the two samples about the crossing. 'cubic' finds the
    root of the cubic through the four nearest samples, for edge times of a sampled sine, and
    drops a crossing in the first or last sample interval, which has no such cubic.
    """
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    if method not in ("linear", "cubic"):
        raise MeasureError(f"unknown interpolation {method!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if method == "cubic":
        return _cubic_crossings(time, value - level, index[(index >= 1) & (index <= time.size - 3)])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _cubic_crossings(time, offset, index):
    if index.size == 0:
        return np.zeros(0)
    stencil = index[:, None] + np.arange(-1, 3)
    interval = time[index + 1] - time[index]
    local = (time[stencil] - time[index][:, None]) / interval[:, None]
    vandermonde = local[:, :, None] ** np.arange(3, -1, -1)
    coefficients = np.linalg.solve(vandermonde, offset[stencil][:, :, None])[:, :, 0]

    # bisection on the sample interval, where the cubic passes through both end samples
    low, high = np.zeros(index.size), np.ones(index.size)
    low_sign = np.sign(offset[index])
    for _ in range(50):
        middle = 0.5 * (low + high)
        same = np.sign(_cubic(coefficients, middle)) == low_sign
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    return time[index] + 0.5 * (low + high) * interval


def _cubic(coefficients, x):
    return ((coefficients[:, 0] * x + coefficients[:, 1]) * x + coefficients[:, 2]) * x + coefficients[:, 3]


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


def wrong_decisions(errors, taken, bound, threshold=0.0):
    """Decisions of the wrong sign where the phase error lies more than bound from the detector's
    threshold, and how many were judged.

    A feedback edge later than the threshold (positive error) means a slow DCO, which the detector
    must answer with 0 (proportional units off, frequency up); an earlier one with 1.
    """
    errors, taken = np.asarray(errors, float), np.asarray(taken)
    if errors.ndim != 1 or errors.shape != taken.shape or errors.size == 0:
        raise MeasureError("one decision is needed for each phase error")
    if not np.all(np.isin(taken, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    if not (np.all(np.isfinite(errors)) and math.isfinite(threshold) and bound >= 0):
        raise MeasureError("phase errors, threshold and bound must be finite")
    errors = errors - threshold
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
