"""Closed loop in its two-run form at one corner, and the model's response to the same phase step."""
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import cosim  # noqa: E402
import dco  # noqa: E402
import measure  # noqa: E402
from measure import (MeasureError, average_power, counts_between, crossings, decisions, frequency,  # noqa: E402
                     phase_errors, read_wrdata, rise_time, run_ngspice, settled, wrong_decisions)

TOP = ROOT / "spice" / "vantank.spice"
REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 32
TARGET_HZ = RATIO * REFERENCE_HZ
REFERENCE_EDGE = 187e-12           # 0 to 100 %, 150 ps from 10 to 90 %
REFERENCE_HIGH = 0.8
FINE_EDGE = 8                      # the logic recentres below 8 and above the top less 8
FIT_WORKERS = 2
BAND_WINDOW = (4.0e9, 5.8e9, 37)   # wide enough for every corner, 50 MHz apart
MEDIUM_HALF = 200e6                # medium sweep about the band middle
FINE_HALF = 40e6
SWEEP_SPACING = 10e6

# transistor runs
STEP = 4e-12
PRE_RUN = 25e-9
SETTLE = 15e-9                     # DCO start-up, then counted cycles
# The run starts at the detector's threshold, placed to within about 0.7 ps, and its first change of
# decision came at the 5th cycle at tt (the model's from the same start at the 6th); the lock point
# needs three cycles after it before the step. 34 cycles follow the step.
STEP_CYCLE = 10                    # first counted reference edge that comes PHASE_STEP later
CYCLES = STEP_CYCLE + 34
# threshold run: codes held, the reference drawn across the detector's threshold in the loop
SWEEP_FROM = -3e-12                # feedback early at the first counted edge
SWEEP_RATE = 1e-12                 # and this much later each cycle
SWEEP_CYCLES = 9
THRESHOLD_SCATTER = 1e-12          # a 1 this far above a 0 fails
PHASE_STEP = 5e-12
OFFSET_BOUND = 3e-12               # the specification's detector offset limit, for the threshold
# Decisions are judged only beyond the threshold run's bracket, by this much more. The detector's
# threshold moves by a few tenths of a ps with its history and between the held and the acting loop.
DECISION_ALLOWANCE = 0.5e-12
JUDGED_LEAST = 8                   # the return from the step alone spans 13 to 32 cycles
CENTRE_SHARE = 0.25                # of the held step
# The pre-run holds the fine code this many units off the fit's, so that the step run's centring
# always moves the fine bank and a fine bank that does not follow its code shows in the centre.
FINE_PROBE = 10
WINDOW_DELAY = 0.4e-9              # falling reference edge to the proportional units switching, with margin
CORRECTION_RANGE = (0.7, 1.4)      # transistor correction over the fitted proportional step
RETURN_BAND = 1e-12

# reference buffer's settled input, set as the initial condition of every loop run
REFERENCE_BIAS_RUN = 400e-9
REFERENCE_BIAS_STEP = 20e-12

# behavioural settling run
SETTLE_ERROR = 10e-12              # feedback late at the start
SETTLE_RUN = 2e-6                  # lock rose at 0.87 to 1.30 us from about 15 ps, then HOLD_CYCLES
SETTLE_STEP = STEP                 # the detector's threshold moves by about 1 ps at a 20 ps step
HOLD_CYCLES = 50
PHASE_CHECK = 0.3e-12              # edge-measured against integrated feedback phase
BB_LOAD = 16e-15                   # gates of the 16 proportional NANDs
DIVIDER_OHM = 300                  # output inverter of the divide-by-16, estimated
FB_LOAD = 20e-15                   # wire and detector input
RELEASE_CODE_RESET = 128           # the logic's release code out of reset


class LoopError(RuntimeError):
    pass


# top netlist

def top_ports(path=TOP):
    """Port names of the vantank subcircuit, in order."""
    text = Path(path).read_text()
    match = re.search(r"(?im)^\.subckt\s+vantank\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise LoopError(f"{path}: no .subckt vantank")
    return match.group(1).replace("\n+", " ").split()


def bank_units(ports):
    """Unit counts of the code buses from the top's ports, checked against the DCO bench and the logic."""
    units = {}
    for bank, prefix in (("coarse", "c"), ("medium", "m"), ("fine", "f"), ("prop", "p")):
        indices = sorted(int(name[1:]) for name in ports if re.fullmatch(prefix + r"\d+", name))
        if not indices or indices != list(range(len(indices))):
            raise LoopError(f"the top's {bank} ports are not {prefix}0 upward without a gap")
        units[bank] = len(indices)
    widths = dict(cosim.OUTPUTS)
    others = {"DCO bench": (5, dco.MEDIUM_UNITS, dco.FINE_UNITS, dco.PROP_UNITS),
              "co-simulation wrapper": (widths["coarse"], widths["medium"], widths["fine"], widths["prop_enable"])}
    for name, counts in others.items():
        if counts != (units["coarse"], units["medium"], units["fine"], units["prop"]):
            raise LoopError(f"the top netlist has {units['coarse']}, {units['medium']}, {units['fine']} and "
                            f"{units['prop']} code bits, the {name} {', '.join(map(str, counts))}")
    return units


def bits(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def code_nodes(units):
    return (bits("c", units["coarse"]) + bits("m", units["medium"]) + bits("f", units["fine"])
            + bits("p", units["prop"]))


INPUTS = {"clock_logic": "clock_logic", "reset_n": "reset_n", "standby": "standby", "bb_prev": "bb_prev",
          "bb": "bb", "count_tap": "count_tap"}
OUTPUTS = {"coarse": "c", "medium": "m", "fine": "f", "prop_enable": "p", "dco_enable": "en",
           "divider_run": "run", "lock": "lock", "release_code": "d"}


# DCO fit at this corner

def local_slope(codes, frequencies, code):
    """Hz a unit about code, from the two sampled codes that bracket it (the nearest pair at an end)."""
    codes = np.asarray(codes, float)
    frequencies = np.asarray(frequencies, float)
    if codes.size < 2 or codes.shape != frequencies.shape or np.any(np.diff(codes) <= 0):
        raise MeasureError("a local slope needs two increasing codes or more, one frequency each")
    if not np.all(np.isfinite(frequencies)):
        raise MeasureError("a code sweep holds a frequency that is not finite")
    upper = int(np.clip(np.searchsorted(codes, code, side="right"), 1, codes.size - 1))
    slope = (frequencies[upper] - frequencies[upper - 1]) / (codes[upper] - codes[upper - 1])
    if not slope > 0:
        raise MeasureError(f"codes {codes[upper - 1]:g} to {codes[upper]:g} do not raise the frequency")
    return float(slope)


def dco_fit(header, netlist, folder, units, pool, wait=True):
    """Lock codes and the medium and fine units about them, from AC resonances calibrated by
    settled transients, as the DCO bench finds its codes.

    The calibration runs are the medium bank's ends in the band nearest in AC, so they also give the
    medium span; the fine bank's ends at the lock codes give the fine span, by which the fine slope
    is scaled. When the calibrated band differs from that guess, the medium ends run again in it and
    calibrate the lock band's sweeps.
    Without wait, the codes and the unscaled units come back at once with a function that waits
    for the bank ends and returns the whole fit.
    The medium and fine sweeps sample a few codes only: ngspice holds on to memory with every AC
    setting, and 96 fine settings took 15 GB, too much for three corners side by side.
    """
    mid, target = dco.FINE_MID, dco.trap_corrected(TARGET_HZ, STEP)
    top = units["medium"]

    def medium_ends(band):
        return [pool.submit(dco.settled_run, header, netlist, folder, (band, medium, mid)) for medium in (0, top)]

    def settled_hz(runs):
        return [run.result()[1]["frequency"] for run in runs]

    settings = [(band, dco.MEDIUM_MID, mid, 0, 0) for band in range(2 ** units["coarse"])]
    band_ac = dco.ac_resonances(header, netlist, folder, "ac_bands", settings, [BAND_WINDOW] * len(settings))
    guess = int(np.argmin(np.abs(np.asarray(band_ac) - target)))
    ends = medium_ends(guess)
    guess_ac = dco.ac_resonances(header, netlist, folder, "ac_guess", [(guess, 0, mid, 0, 0), (guess, top, mid, 0, 0)],
                                 [dco.AC_WIDE] * 2)
    transients = settled_hz(ends)
    calibration, _ = dco.fit_inverse_square(guess_ac, transients)
    band_mid = dco.calibrated(calibration, band_ac)
    coarse = int(np.argmin(np.abs(band_mid - target)))
    runs = 2
    if coarse != guess:
        ends, runs = medium_ends(coarse), runs + 2

    def sweep(name, settings, centre, half):
        window = (centre - half, centre + half, int(round(half / SWEEP_SPACING)) + 1)
        found = dco.ac_resonances(header, netlist, folder, name, settings, [window] * len(settings))
        return dco.calibrated(calibration, found), found

    medium_codes = sorted(set(range(0, top + 1, 4)) | {dco.MEDIUM_MID, top})
    medium_hz, medium_ac = sweep("ac_medium", [(coarse, m, mid, 0, 0) for m in medium_codes], band_ac[coarse], MEDIUM_HALF)
    if coarse != guess:
        # calibrated again on the lock band's own medium ends: at fast the guess band's calibration,
        # three bands away, put the lock codes 4.7 MHz off and the step run never turned
        transients = settled_hz(ends)
        calibration, _ = dco.fit_inverse_square([medium_ac[0], medium_ac[-1]], transients)
        medium_hz = dco.calibrated(calibration, medium_ac)
    if np.any(np.diff(medium_hz) <= 0):
        raise LoopError("DCO fit: the medium bank does not raise the frequency at every sampled code")
    medium = dco.interpolate_code(medium_codes, medium_hz, target, top)
    centre_ac = float(np.interp(medium, medium_codes, medium_ac))
    fine_ends = [pool.submit(dco.settled_run, header, netlist, folder, (coarse, medium, fine))
                 for fine in (0, units["fine"])]
    fine_codes = sorted(set(range(0, units["fine"] + 1, 16)) | {mid, units["fine"]})
    fine_hz, _ = sweep("ac_fine", [(coarse, medium, f, 0, 0) for f in fine_codes], centre_ac, FINE_HALF)
    if np.any(np.diff(fine_hz) <= 0):
        raise LoopError("DCO fit: the fine bank does not raise the frequency at every sampled code")
    fine = dco.interpolate_code(fine_codes, fine_hz, target, units["fine"])
    span_counts = dco.tap_count(medium_hz[-1]) - dco.tap_count(medium_hz[0])
    codes = dict(coarse=coarse, medium=medium, fine=fine, prop_units=dco.trim_units(span_counts))

    fit = dict(codes=codes, medium_unit_hz=local_slope(medium_codes, medium_hz, medium),
               fine_unit_hz=local_slope(fine_codes, fine_hz, fine),
               band_mid_hz={str(band): float(f) for band, f in enumerate(band_mid)},
               calibration=list(calibration), transients_hz=transients, guess=guess, runs=runs + 2)

    # The banks' units move the swinging tank by 0.96 to 1.26 times their AC step (DCO bench's fine
    # scale at fast and slow). The calibration passes through the medium ends of its own band, so
    # there the medium scale is 1 by construction.
    def finish():
        medium_span, fine_span = (np.diff(settled_hz(ends))[0], np.diff(settled_hz(fine_ends))[0])
        scales = {"medium": medium_span / float(medium_hz[-1] - medium_hz[0]),
                  "fine": fine_span / float(fine_hz[-1] - fine_hz[0])}
        if not all(0.5 < scale < 2.0 for scale in scales.values()):
            raise LoopError(f"DCO fit: bank scales {scales} from the settled spans")
        fine_ac = np.interp(fine, fine_codes, fine_hz)
        residuals = [float(hz - ac) for hz, ac in zip(settled_hz(fine_ends), (fine_hz[0], fine_hz[-1]))]
        return dict(fit, medium_unit_hz=scales["medium"] * fit["medium_unit_hz"],
                    fine_unit_hz=scales["fine"] * fit["fine_unit_hz"], scales=scales,
                    lock_ac_hz=float(fine_ac), fine_end_residuals_hz=residuals)

    return finish() if wait else (fit, finish)


def twin_fit(header, netlist, folder, codes):
    """Free frequency (bb low), the held proportional step and the first reference cycle's share of it,
    from twin runs with bb held and stepped, read as the DCO bench reads them."""
    args = (header, netlist, folder, codes["coarse"], codes["medium"], codes["fine"], codes["prop_units"])
    result = held_step(*dco.twin_step_runs(*args))
    step, spread, share = result["step"], result["spread"], result["first_share"]
    if not (math.isfinite(step) and step > 0 and spread <= dco.SPREAD_LIMIT_HZ["held"]):
        raise LoopError(f"DCO fit: held step {step / 1e3:.1f} kHz, halves {spread / 1e3:.2f} kHz apart")
    if not 0 < share < 2:
        raise LoopError(f"DCO fit: the first reference cycle carries {share:.3f} of the held step")
    return dict(free_hz=result["frequency"], step_hz=step, step_spread_hz=spread, first_share=share)


def held_step(held, stepped, step_s=dco.TWIN_STEP_S):
    """The DCO bench's held step of a twin pair of (time, differential output)."""
    try:
        return dco.held_step(held, stepped, dco.TWIN_STEP_AT_S, dco.twin_window(), step_s)
    except dco.MeasurementError as problem:
        raise LoopError(f"DCO fit: twin step runs: {problem}") from problem


def fitted_hz(fit, medium, fine):
    """Free-running frequency (proportional units off) at other medium and fine codes."""
    codes = fit["codes"]
    return (fit["free_hz"] + (medium - codes["medium"]) * fit["medium_unit_hz"]
            + (fine - codes["fine"]) * fit["fine_unit_hz"])


def codes_for(fit, centre_hz, units):
    """Codes whose centre (free less half the proportional step) lies nearest centre_hz.

    The medium code is chosen to bring the fine code nearest mid-scale, so that the pre-run's
    correction keeps it inside the recentring thresholds.
    """
    codes = dict(fit["codes"])
    fine = codes["fine"] + (centre_hz - fit["free_hz"] + fit["step_hz"] / 2) / fit["fine_unit_hz"]
    shift = int(round((fine - dco.FINE_MID) * fit["fine_unit_hz"] / fit["medium_unit_hz"]))
    medium = min(max(codes["medium"] + shift, 0), units["medium"])
    fine -= (medium - codes["medium"]) * fit["medium_unit_hz"] / fit["fine_unit_hz"]
    codes["medium"] = medium
    codes["fine"] = int(min(max(round(fine), 0), units["fine"]))
    return codes


# decks

def reference_pwl(delay, stop, step_time=math.inf, step=0.0, drift=0.0):
    """Trapezoid reference whose rising edges are centred at delay + k * (PERIOD + drift), every
    edge after step_time step later.

    It starts at its mean level in the middle of a falling edge, and the time before its first whole
    edge holds a short pulse, low first, with equal high and low parts. The buffer's coupled input
    then sees a clock of balanced duty from the start, whatever the delay, and moves by the same
    step when it starts; a hold at the mean level let it relax by up to 38 mV before the clock came,
    and a pulse that went high first moved it the other way.
    """
    mean = REFERENCE_HIGH / 2
    points = [(0.0, mean)]
    edge = delay - PERIOD
    while edge < stop:
        for offset, level in ((0.0, REFERENCE_HIGH), (PERIOD / 2, 0.0)):
            centre = (edge + offset + (step if edge + offset > step_time else 0.0)
                      + drift * (edge + offset - delay) / PERIOD)
            start, end = centre - REFERENCE_EDGE / 2, centre + REFERENCE_EDGE / 2
            if len(points) == 1 and start > 0:
                # low first, as in the reference path runs, and at the level before this edge at its end
                # (the first half edge is short, so a rising first edge needs its pulse a quarter edge later)
                if level == 0.0 and centre > 3 * REFERENCE_EDGE:
                    corners = [(0.0, 0.0), (0.5 * centre, REFERENCE_HIGH)]
                elif level > 0.0 and centre > 5 * REFERENCE_EDGE:
                    late = REFERENCE_EDGE / 4
                    corners = [(0.0, 0.0), (0.25 * centre + late, REFERENCE_HIGH), (0.75 * centre, 0.0)]
                else:
                    corners = []
                for middle, height in corners:
                    if middle:
                        points.append((middle - REFERENCE_EDGE / 2, points[-1][1]))
                    points.append((middle + REFERENCE_EDGE / 2, height))
                points += [(start, points[-1][1] if corners else mean), (end, level)]
            elif len(points) > 1:
                points += [(start, REFERENCE_HIGH - level), (end, level)]
        edge += PERIOD
    return " ".join(f"{t:.12e} {v:g}" for t, v in points)


def preset_high(codes, units):
    """Output nodes that the logic drives high out of reset."""
    coarse = [(codes["coarse"] >> bit) & 1 for bit in range(units["coarse"])]
    medium = [int(unit < codes["medium"]) for unit in range(units["medium"])]
    fine = [int(unit < codes["fine"]) for unit in range(units["fine"])]
    prop = [int(unit < codes["prop_units"]) for unit in range(units["prop"])]
    release = {f"d{bit}": (RELEASE_CODE_RESET >> bit) & 1 for bit in range(8)}
    levels = dict(zip(code_nodes(units), coarse + medium + fine + prop), en=1, run=1, **release)
    return [node for node, level in levels.items() if level]


def logic_lines(folder, codes, units, hold, vdd, reference):
    """The control RTL in d_cosim, in the track gear from the preset codes, with reset and reference.

    hold stops the filter and leaves the proportional units off.
    """
    params = {"PRESET_COARSE": codes["coarse"], "PRESET_MEDIUM": codes["medium"], "PRESET_FINE": codes["fine"],
              "PRESET_PROP_UNITS": codes["prop_units"], "START_GEAR": 1, "WARM_START": 1, "HOLD_CODES": int(hold)}
    if "PRESET_RATIO" in cosim.PARAMETERS and "ratio" in codes:
        params["PRESET_RATIO"] = codes["ratio"]
    if hold:
        codes = dict(codes, prop_units=0)
        params["PRESET_PROP_UNITS"] = 0
    vvp = cosim.compile_rtl(folder, params)
    lines = cosim.cosim_lines(vvp, INPUTS, OUTPUTS, vdd, delay=1e-12, high_at_start=preset_high(codes, units))
    # reset falls 1 ps into the run, so the logic holds its reset values long before the start pulse ends
    return lines + ["vreset reset_n 0 PWL(0 {vdd} 1p {vdd} 2p 0 2n 0 2.03n {vdd})", "vstandby standby 0 0",
                    f"vref ref_source 0 PWL({reference})"]


def control_block(step, stop, saves, max_step=None):
    # the stop to 1e-9, as simulate() checks the run reached it
    return f""".tran {step:g} {stop:.9e} 0 {max_step or step:g}
.save {' '.join(saves)}
.control
set wr_singlescale
set wr_vecnames
run
wrdata DATA_FILE {' '.join(saves)}
.endc
.end
"""


def _sum(nodes):
    terms = [f"v({node})" for node in nodes]
    return "\n+ + ".join(" + ".join(terms[index:index + 8]) for index in range(0, len(terms), 8))


def transistor_deck(header, netlist, ports, units, body, stop, saves, bias):
    supplies = [name for name in ports if name.startswith("vdd_")]
    nodes = " ".join("0" if name.upper() == "VSS" else name for name in ports)
    vdd = float(os.environ["SIGNOFF_VDD"])
    return f"""vantank transistor loop
.include "{header}"
.include "{netlist}"
.include "{TOP}"
.options method=trap klu trtol=50 xtrtol=50
{chr(10).join(f"vsup_{name[4:]} {name} 0 {{vdd}}" for name in supplies)}
rref ref_source ref_in 50
xdut {nodes} vantank
rload ck_p ck_n 100
cpad_p ck_p 0 0.3p
cpad_n ck_n 0 0.3p
{body}

* code probes for the measurement, loading nothing
bprobe_medium medium_code 0 v = ({_sum(bits('m', units['medium']))}) / {vdd:g}
bprobe_fine fine_code 0 v = ({_sum(bits('f', units['fine']))}) / {vdd:g}
* The release flop's slave starts passing the run request and the delay node starts low, so the
* dividers leave their hold at the same moment in every run, whatever the reference. The first
* ref_clock rise moves with the coupled input's start level, and a release from it can meet
* another DCO edge in cml_div2.
.ic v(xdut.out_p)={{vdd+0.05}} v(xdut.out_n)={{vdd-0.05}} v(xdut.xref.bias_in)={bias:.6f} v(xdut.ref_clock)=0
+ v(xdut.xrelease.slave_in)=0 v(xdut.xrelease.delay)=0
""" + control_block(STEP, stop, saves)


def behavioural_deck(header, netlist, units, body, fit, codes, sharpness, stop, saves, bias):
    """Reference path and detector on transistors; the DCO and dividers as one phase integrator.

    dphase holds the DCO phase in cycles ahead of an ideal 4.8 GHz, on a 1 nF capacitor fed
    with 1 nA a hertz of frequency error. The feedback and count tap are tanh-shaped clocks of
    that phase, sharpened to the feedback edge of the transistor run.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = fitted_hz(fit, 0, 0) - TARGET_HZ
    per_prop = fit["step_hz"] / codes["prop_units"]
    return f"""vantank settling run, behavioural DCO and dividers
.include "{header}"
.include "{netlist}"
.options method=trap klu trtol=50 xtrtol=50
vsup_ref vdd_ref 0 {{vdd}}
vsup_det vdd_det 0 {{vdd}}
rref ref_source ref_in 50
xref vdd_ref 0 ref_in ref_clock ref_buffer
xlogic_clock vdd_ref 0 ref_clock clock_logic logic_clock_div
xdetector vdd_det 0 ref_clock fb bb bb_prev bang_bang_detector
cwire_fb fb 0 15f
cwire_ref_clock ref_clock 0 15f
cwire_bb bb 0 20f
cload_bb bb 0 {BB_LOAD:g}
cwire_clock_logic clock_logic 0 10f
cwire_count_tap count_tap 0 10f

* DCO phase, fitted at this corner
cphase dphase 0 1n
rphase dphase 0 1e12
bfrequency 0 dphase i = 1e-9 * ({offset:.6e}
+ + {fit['medium_unit_hz']:.6e} / {vdd:g} * ({_sum(bits('m', units['medium']))})
+ + {fit['fine_unit_hz']:.6e} / {vdd:g} * ({_sum(bits('f', units['fine']))})
+ - {per_prop:.6e} / {vdd * vdd:g} * v(bb) * ({_sum(bits('p', units['prop']))}))

* divide by 32 and by 64
bfb fb_drive 0 v = {vdd / 2:g} * (1 + tanh({sharpness:.4g} * sin(2 * pi * ({REFERENCE_HZ:g} * time + v(dphase) / 32))))
rfb fb_drive fb {DIVIDER_OHM}
btap tap_drive 0 v = {vdd / 2:g} * (1 + tanh({sharpness:.4g} * sin(pi * ({REFERENCE_HZ:g} * time + v(dphase) / 32))))
rtap tap_drive count_tap {DIVIDER_OHM}
{body}
.ic v(dphase)=0 v(xref.bias_in)={bias:.6f}
""" + control_block(STEP / 2, stop, saves, SETTLE_STEP)


def reference_deck(header, netlist, stop, delay, bias=None):
    """Reference buffer with its loads, clocked from its mean level, its coupled input from the
    operating point or from bias."""
    start = "" if bias is None else f".ic v(xref.bias_in)={bias:.6f}\n"
    return f"""vantank reference path
.include "{header}"
.include "{netlist}"
.options method=trap klu trtol=50 xtrtol=50
vsup_ref vdd_ref 0 {{vdd}}
vsup_det vdd_det 0 {{vdd}}
rref ref_source ref_in 50
vref ref_source 0 PWL({reference_pwl(delay, stop)})
xref vdd_ref 0 ref_in ref_clock ref_buffer
xlogic_clock vdd_ref 0 ref_clock clock_logic logic_clock_div
xdetector vdd_det 0 ref_clock 0 bb bb_prev bang_bang_detector
cwire_ref_clock ref_clock 0 15f
cwire_clock_logic clock_logic 0 10f
{start}""" + control_block(STEP, stop, ["v(xref.bias_in)"], REFERENCE_BIAS_STEP)


def cycle_means(wave, node, first, last):
    """Mean of node over each whole reference cycle from first to last."""
    return np.array([window_mean(wave, node, k * PERIOD, (k + 1) * PERIOD) for k in range(first, last + 1)])


def start_bias(start_a, early_a, start_b, early_b, settled):
    """Initial level of the coupled input whose early cycles already sit at the settled level.

    When the clock starts, the gate charge of the gain stage moves the input's mean at once by some
    25 mV, and the coupling's 50 ns time constant then takes it to its settled level. The early mean
    is linear in the starting level, so two runs place the start.
    """
    values = np.array([start_a, early_a, start_b, early_b, settled], float)
    if not np.all(np.isfinite(values)) or abs(start_b - start_a) < 1e-3 or abs(early_b - early_a) < 1e-4:
        raise MeasureError("the two reference path runs do not set the start level apart")
    return float(start_a + (settled - early_a) * (start_b - start_a) / (early_b - early_a))


def reference_bias(header, netlist, folder, vdd, delay):
    """Starting level of the buffer's coupled input for a loop run whose reference has this delay.

    From the operating point the input drifts with the 50 ns time constant of its coupling and bias,
    and the ref_clock rising edges come up to 1.4 ps a cycle earlier at first. How far it moves
    when the clock starts depends on the first pulse, so each delay gets its own pair of runs, one
    from the operating point and one from 0.45 vdd; both show the early and the settled mean.
    """
    names = ["time", "v(xref.bias_in)"]
    jobs = [lambda bias=bias, index=index: simulate(folder / f"start{index}", "reference",
                                                    reference_deck(header, netlist, REFERENCE_BIAS_RUN, delay,
                                                                   bias),
                                                    names, REFERENCE_BIAS_RUN)
            for index, bias in enumerate((None, 0.45 * vdd))]
    (wave_a, _), (wave_b, _) = concurrently(*jobs)
    last = int(REFERENCE_BIAS_RUN / PERIOD) - 2
    first = int(delay // PERIOD) + 1
    early = [cycle_means(wave, "v(xref.bias_in)", first, first + 2).mean() for wave in (wave_a, wave_b)]
    settled = np.mean([cycle_means(wave, "v(xref.bias_in)", last - 1, last).mean() for wave in (wave_a, wave_b)])
    bias = start_bias(wave_a["v(xref.bias_in)"][0], early[0], wave_b["v(xref.bias_in)"][0], early[1], settled)
    return dict(bias_v=bias, settled_v=float(settled), operating_point_v=float(wave_a["v(xref.bias_in)"][0]))


def simulate(folder, name, text, names, stop):
    """One ngspice run through the shared runner; its columns, checked to reach stop, and its CPU."""
    data, cpu = run_ngspice(folder, name, text)
    wave = read_wrdata(data, names)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise LoopError(f"{name}: the run stopped at {wave['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return wave, cpu


def edges(wave, node, after=0.0, edge="rise"):
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    times = crossings(wave["time"], wave[node], level, edge)
    return times[times > after]


def nearest_offset(times, grid_delay):
    """Mean offset of times from the grid grid_delay + k * PERIOD, within half a period."""
    offsets = np.mod(np.asarray(times) - grid_delay + PERIOD / 2, PERIOD) - PERIOD / 2
    return float(np.mean(offsets))


def tank_frequency(wave, start, stop):
    """True frequency of the tank from its rising zero crossings in [start, stop]."""
    tank = wave["v(xdut.out_p)"] - wave["v(xdut.out_n)"]
    inside = (wave["time"] >= start - 20e-12) & (wave["time"] <= stop + 20e-12)
    times = crossings(wave["time"][inside], tank[inside], 0.0, "rise", method="cubic")
    times = times[(times >= start) & (times <= stop)]
    return dco.trap_corrected(frequency(times), STEP)


def window_mean(wave, node, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if inside.sum() < 2:
        raise LoopError(f"no samples of {node} between {start:.4e} and {stop:.4e} s")
    return float(np.trapezoid(wave[node][inside], wave["time"][inside]) / (stop - start))


# verdict arithmetic

def first_lock(time, flag, level, hold_from):
    """(time of the first rise of flag, True if it rose before hold_from and never fell after it).

    The time is None when the flag never rose; a flag high from the start counts as no rise.
    """
    time, flag = np.asarray(time, float), np.asarray(flag, float)
    if time.ndim != 1 or time.shape != flag.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the lock flag needs a time axis and one value a point")
    if not np.all(np.isfinite(flag)):
        raise MeasureError("the lock flag holds values that are not finite")
    if not time[0] < hold_from < time[-1]:
        raise MeasureError("the hold window does not lie inside the run")
    rises = crossings(time, flag, level, "rise")
    if rises.size == 0:
        return None, False
    falls = crossings(time, flag, level, "fall")
    first = float(rises[0])
    return first, bool(first < hold_from and not np.any(falls > first))


def first_turn(taken, step_index):
    """Cycle of the first change of decision, which must come three cycles or more before the step."""
    taken = np.asarray(taken)
    if taken.ndim != 1 or taken.size < step_index or not np.all(np.isin(taken, (0, 1))):
        raise MeasureError("one decision of 0 or 1 is needed for each cycle before the step")
    turns = np.nonzero(np.diff(taken[:step_index].astype(int)))[0] + 1
    if turns.size == 0 or step_index - turns[0] < 3:
        raise MeasureError("the loop does not turn about its lock point for 3 cycles before the step")
    return int(turns[0])


def lock_point(errors, step_index, taken=None):
    """Mean phase error before the step, from the point where the loop first turns about its lock.

    With the decisions given, that is the first change of decision; the transistor trace also
    alternates by about 0.2 ps from the logic clock divider, whatever the loop does. Without them,
    the first reversal of the error's motion, as in the model's noiseless trace.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not 0 < step_index < errors.size or not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error trace with a step inside it is needed")
    before = errors[:step_index]
    if taken is not None:
        return float(before[first_turn(taken, step_index):].mean())
    else:
        # The model's noiseless trace holds equal values between moves, so only the moves count.
        motion = np.sign(np.diff(before))
        moves = np.nonzero(motion)[0]
        turns = moves[1:][motion[moves[1:]] * motion[moves[:-1]] < 0]
    if turns.size == 0 or step_index - turns[0] < 3:
        raise MeasureError("the loop does not turn about its lock point for 3 cycles before the step")
    return float(before[turns[0]:].mean())


def return_cycles(errors, step_index, band=RETURN_BAND, taken=None):
    """Cycles from the step until the phase error first lies within band of its pre-step lock point,
    interpolated between reference edges.

    The slew back from the step is what both a 45-cycle transistor run and the model show; the
    integral's overshoot and its slow return come later and would cut an area short.
    """
    errors = np.asarray(errors, float)
    centre = lock_point(errors, step_index, taken)
    distance = np.abs(errors[step_index:] - centre)
    if distance[0] <= band:
        raise MeasureError("the step did not move the phase error out of the band")
    inside = np.nonzero(distance <= band)[0]
    if inside.size == 0:
        raise MeasureError(f"the phase error did not return within {band * 1e12:g} ps of its lock point "
                           f"in {distance.size} cycles")
    k = inside[0]
    return float(k - 1 + (distance[k - 1] - band) / (distance[k - 1] - distance[k]))


def threshold_bracket(errors, taken, scatter=THRESHOLD_SCATTER):
    """(latest error that decided 1, earliest that decided 0) of a sweep across the detector's
    threshold, where the detector turns from 1 (feedback early) to 0."""
    errors, taken = np.asarray(errors, float), np.asarray(taken)
    if errors.ndim != 1 or errors.shape != taken.shape or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("one finite phase error is needed for each decision")
    if not np.all(np.isin(taken, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    if taken.min() == taken.max():
        raise MeasureError(f"the sweep did not cross the detector's threshold (every decision {int(taken[0])}, "
                           f"{errors.min() * 1e12:.2f} to {errors.max() * 1e12:.2f} ps)")
    late_one, early_zero = errors[taken == 1].max(), errors[taken == 0].min()
    if late_one - early_zero > scatter:
        raise MeasureError(f"a 1 at {late_one * 1e12:.2f} ps lies above a 0 at {early_zero * 1e12:.2f} ps")
    return float(late_one), float(early_zero)


def decision_margin(threshold):
    """Distance from the threshold beyond which a decision is judged: half the threshold run's
    bracket and the allowance."""
    late_one, early_zero = threshold["bracket_s"]
    return abs(early_zero - late_one) / 2 + DECISION_ALLOWANCE


def centre_offset(tank_hz, predicted, first):
    """Mean of the measured less the predicted frequency over the cycles from first on."""
    tank_hz, predicted = np.asarray(tank_hz, float), np.asarray(predicted, float)
    if tank_hz.ndim != 1 or tank_hz.shape != predicted.shape or not 0 <= first < tank_hz.size:
        raise MeasureError("one measured and one predicted frequency are needed for each cycle")
    if not (np.all(np.isfinite(tank_hz)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a measured or predicted frequency is not finite")
    return float(np.mean(tank_hz[first:] - predicted[first:]))


def centre_bound_hz(step_hz):
    """The centre check's bound, a share of the held proportional step."""
    if not (math.isfinite(step_hz) and step_hz > 0):
        raise MeasureError(f"held step {step_hz!r} Hz")
    return CENTRE_SHARE * float(step_hz)


def held_hz(pre, fit, medium, fine):
    """The held pre-run's frequency moved by the fitted units to other medium and fine codes."""
    return (pre["held_hz"] + (fine - pre["codes"]["fine"]) * fit["fine_unit_hz"]
            + (medium - pre["codes"]["medium"]) * fit["medium_unit_hz"])


def predicted_hz(pre, fit, medium_codes, fine_codes, taken):
    """The held pre-run's frequency for the codes the logic drove, less the held step while bb is 1,
    one a cycle."""
    return [held_hz(pre, fit, medium, fine) - bit * fit["step_hz"]
            for medium, fine, bit in zip(medium_codes, fine_codes, taken)]


def centre_verdict(step, pre, fit):
    """(True when the step run's frequency follows the held pre-run for its driven codes, the offset,
    the bound, how far the step run's fine code lies from the pre-run's in Hz), over the cycles from
    the first change of decision on.

    The fine code must have moved by twice the bound or more, or a fine bank that does not follow its
    code would pass; a dead fine bank reads at the pre-run as if the DCO lay there, so the centring
    moves nothing and the check fails on the move.
    """
    bound = centre_bound_hz(fit["step_hz"])
    moved = abs(step["codes"]["fine"] - pre["codes"]["fine"]) * fit["fine_unit_hz"]
    predicted = predicted_hz(pre, fit, step["medium_codes"], step["fine_codes"], step["decisions"])
    offset = centre_offset(step["tank_hz"], predicted, first_turn(step["decisions"], STEP_CYCLE))
    return abs(offset) <= bound and moved >= 2 * bound, offset, bound, float(moved)


def decisions_verdict(step, threshold):
    """(True when no decision of the step run lies on the wrong side of the measured threshold by
    more than its margin and enough of them were that far out, wrong, judged)."""
    wrong, judged = wrong_decisions(np.asarray(step["errors_s"])[:-1], step["decisions"],
                                    decision_margin(threshold), threshold["threshold_s"])
    swung = 0 < sum(step["decisions"]) < len(step["decisions"])
    return wrong == 0 and judged >= JUDGED_LEAST and swung, wrong, judged


def trace_agreement(transistor, transistor_taken, model, model_taken, step_index, step_s=PHASE_STEP):
    """The model's trace against the transistors', both taken about their own lock points.

    return_pct is the difference of the return cycles over the transistors'; rms_pct the rms
    difference of the two traces from the step to the end, over the step.
    """
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.shape != model.shape or transistor.ndim != 1 or transistor.size <= step_index:
        raise MeasureError(f"traces of {transistor.size} and {model.size} cycles cannot be compared cycle by cycle")
    if not step_s > 0:
        raise MeasureError(f"phase step {step_s!r} s")
    cycles = {name: return_cycles(trace, step_index, taken=taken)
              for name, trace, taken in (("transistor", transistor, transistor_taken), ("model", model, model_taken))}
    difference = ((model - lock_point(model, step_index, model_taken))
                  - (transistor - lock_point(transistor, step_index, transistor_taken)))[step_index:]
    return dict(transistor_cycles=cycles["transistor"], model_cycles=cycles["model"],
                return_pct=agreement_pct(cycles["transistor"], cycles["model"]),
                rms_pct=float(100 * np.sqrt(np.mean(difference ** 2)) / step_s))


def agreement_pct(transistor_cycles, model_cycles):
    """Model's settling figure against the transistors', in percent of the transistors'."""
    for value in (transistor_cycles, model_cycles):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"settling figure {value!r} is not a positive number")
    return 100 * abs(model_cycles - transistor_cycles) / transistor_cycles


def corrections(drops, taken):
    """Frequency moves at each change of decision, in the direction of the change.

    drops holds the DCO frequency below its held run, one a cycle; taken the decision acting in
    that cycle. Returns the moves down (0 to 1) and up (1 to 0), both positive when right.
    """
    drops, taken = np.asarray(drops, float), np.asarray(taken)
    if drops.ndim != 1 or drops.shape != taken.shape or drops.size < 2 or not np.all(np.isfinite(drops)):
        raise MeasureError("one frequency drop is needed for each decision")
    if not np.all(np.isin(taken, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    change = np.diff(taken.astype(int))
    moves = np.diff(drops)
    return moves[change == 1], -moves[change == -1]


def correction_ratios(drops, taken, step_hz):
    """Mean frequency move down and up at the decision changes, over the fitted proportional step."""
    if not (math.isfinite(step_hz) and step_hz > 0):
        raise MeasureError(f"fitted step {step_hz!r} Hz")
    down, up = corrections(drops, taken)
    if down.size == 0 or up.size == 0:
        raise MeasureError(f"decision changes: {down.size} from 0 to 1 and {up.size} from 1 to 0; "
                           "corrections of both signs are needed")
    return float(down.mean() / step_hz), float(up.mean() / step_hz)


# runs

def pre_run(header, netlist, ports, units, folder, codes, vdd, bias):
    """Whole deck with the codes held and the proportional units off: loaded frequency, feedback phase."""
    saves = ["v(xdut.ref_clock)", "v(xdut.fb)", "v(xdut.out_p)", "v(xdut.out_n)"]
    body = "\n".join(logic_lines(folder / "pre", codes, units, True, vdd, reference_pwl(0.0, PRE_RUN)))
    wave, cpu = simulate(folder / "pre", "pre",
                         transistor_deck(header, netlist, ports, units, body, PRE_RUN, saves, bias),
                         ["time"] + saves, PRE_RUN)
    return dict(codes=codes, cpu_s=cpu, held_hz=float(tank_frequency(wave, SETTLE, PRE_RUN)),
                feedback_s=float(edges(wave, "v(xdut.fb)", SETTLE)[0]),
                reference_delay_s=nearest_offset(edges(wave, "v(xdut.ref_clock)", SETTLE), 0.0),
                fb_rise_s=rise_time(wave["time"], wave["v(xdut.fb)"], 0.0, vdd))


def probe_codes(codes, units):
    """The fit's codes with the fine code FINE_PROBE units lower, or higher near the bank's bottom."""
    for fine in (codes["fine"] - FINE_PROBE, codes["fine"] + FINE_PROBE):
        if FINE_EDGE <= fine <= units["fine"] - FINE_EDGE:
            return dict(codes, fine=fine)
    raise LoopError(f"no fine code {FINE_PROBE} units from {codes['fine']} inside the recentring thresholds")


def step_codes(pre, fit, units):
    """Codes that put the loaded centre (held less half the step) where the deck simulates 4.8 GHz,
    and the feedback phase that they give at the pre-run's first counted edge.

    Every frequency here is true (trap-corrected), as the DCO fit's are.
    """
    codes = dict(pre["codes"], ratio=int(round(fit["medium_unit_hz"] / fit["fine_unit_hz"])))
    error = pre["held_hz"] - fit["step_hz"] / 2 - dco.trap_corrected(TARGET_HZ, STEP)
    fine = codes["fine"] - error / fit["fine_unit_hz"]
    if not FINE_EDGE <= fine <= units["fine"] - FINE_EDGE:
        shift = int(round((fine - dco.FINE_MID) * fit["fine_unit_hz"] / fit["medium_unit_hz"]))
        codes["medium"] = min(max(codes["medium"] + shift, 0), units["medium"])
        fine -= (codes["medium"] - pre["codes"]["medium"]) * fit["medium_unit_hz"] / fit["fine_unit_hz"]
    codes["fine"] = int(min(max(round(fine), FINE_EDGE), units["fine"] - FINE_EDGE))
    moved_hz = ((codes["fine"] - pre["codes"]["fine"]) * fit["fine_unit_hz"]
                + (codes["medium"] - pre["codes"]["medium"]) * fit["medium_unit_hz"])

    # the codes' change moves the feedback edge from the DCO start on
    feedback = pre["feedback_s"] * (1 - moved_hz / TARGET_HZ)
    return codes, float(np.mod(feedback, PERIOD)), float(error)


def step_centre_error(pre, fit, codes):
    """Centre (held less half the step) at the step run's codes, less the frequency the deck
    simulates as 4.8 GHz, from the held pre-run and the fitted units."""
    moved_hz = ((codes["fine"] - pre["codes"]["fine"]) * fit["fine_unit_hz"]
                + (codes["medium"] - pre["codes"]["medium"]) * fit["medium_unit_hz"])
    return float(pre["held_hz"] + moved_hz - fit["step_hz"] / 2 - dco.trap_corrected(TARGET_HZ, STEP))


def step_delay(pre, fit, units, threshold):
    """Reference delay that puts the step run's first counted feedback edge at the detector's threshold."""
    _, feedback_phase, _ = step_codes(pre, fit, units)
    return float(np.mod(feedback_phase - pre["reference_delay_s"] - threshold, PERIOD))


def sweep_reference(pre):
    """Reference delay and drift a period that take the held pre-run's feedback from SWEEP_FROM to
    later by SWEEP_RATE a cycle, its own frequency error included."""
    error = (pre["held_hz"] - dco.trap_corrected(TARGET_HZ, STEP)) / TARGET_HZ
    drift = -PERIOD * error - SWEEP_RATE
    start = float(np.mod(pre["feedback_s"] - pre["reference_delay_s"] - SWEEP_FROM, PERIOD))
    first = math.ceil((SETTLE - pre["reference_delay_s"] - start) / PERIOD)
    return float(np.mod(start - first * drift, PERIOD)), float(drift)


def threshold_run(header, netlist, ports, units, folder, pre, vdd, bias):
    """The pre-run's deck and held codes, with the reference drawn across the detector's threshold."""
    delay, drift = sweep_reference(pre)
    stop = SETTLE + (SWEEP_CYCLES + 1.5) * PERIOD
    saves = ["v(xdut.ref_clock)", "v(xdut.fb)", "v(bb)"]
    body = "\n".join(logic_lines(folder / "threshold", pre["codes"], units, True, vdd,
                                 reference_pwl(delay, stop, drift=drift)))
    wave, cpu = simulate(folder / "threshold", "threshold",
                         transistor_deck(header, netlist, ports, units, body, stop, saves, bias),
                         ["time"] + saves, stop)
    reference = edges(wave, "v(xdut.ref_clock)", SETTLE)[:SWEEP_CYCLES + 1]
    if reference.size < SWEEP_CYCLES + 1:
        raise LoopError(f"threshold run: {reference.size} reference edges after the DCO start, "
                        f"{SWEEP_CYCLES + 1} needed")
    errors = phase_errors(reference, edges(wave, "v(xdut.fb)", SETTLE - PERIOD / 2))[:-1]
    taken = decisions(wave["time"], wave["v(bb)"], vdd / 2, reference[:-1], 0.75 * PERIOD)
    bracket = threshold_bracket(errors, taken)
    return dict(cpu_s=cpu, delay_s=delay, drift_s=drift, errors_s=errors.tolist(), decisions=taken.tolist(),
                bracket_s=bracket, threshold_s=float(np.mean(bracket)))


def settle_delay(pre):
    """Reference delay that starts the settling run's feedback SETTLE_ERROR late."""
    return float(np.mod(-SETTLE_ERROR - pre["reference_delay_s"], PERIOD))


def step_run(header, netlist, ports, units, folder, fit, pre, threshold, vdd, bias):
    """Whole deck, logic acting, started at the detector's threshold; the reference steps later at STEP_CYCLE."""
    codes, _, _ = step_codes(pre, fit, units)
    stop = SETTLE + (CYCLES + 1.5) * PERIOD
    delay = step_delay(pre, fit, units, threshold)
    first = math.ceil((SETTLE - pre["reference_delay_s"] - delay) / PERIOD)
    # the buffer inverts, so the source edge behind a ref_clock rise may be a falling one
    step_time = delay + pre["reference_delay_s"] + (first + STEP_CYCLE) * PERIOD - PERIOD / 4
    supplies = [name[4:] for name in ports if name.startswith("vdd_")]
    saves = (["v(xdut.ref_clock)", "v(xdut.fb)", "v(xdut.out_p)", "v(xdut.out_n)", "v(bb)", "v(count_tap)",
              "v(fine_code)", "v(medium_code)"] + [f"i(vsup_{name})" for name in supplies])
    reference = reference_pwl(delay, stop, step_time, PHASE_STEP)
    body = "\n".join(logic_lines(folder / "step", codes, units, False, vdd, reference))
    wave, cpu = simulate(folder / "step", "step",
                         transistor_deck(header, netlist, ports, units, body, stop, saves, bias),
                         ["time"] + saves, stop)

    reference = edges(wave, "v(xdut.ref_clock)", SETTLE)[:CYCLES + 1]
    moved = np.diff(reference) - PERIOD
    if reference.size < CYCLES + 1 or abs(moved[STEP_CYCLE - 1] - PHASE_STEP) > 1e-12:
        raise LoopError(f"the reference step did not land before counted edge {STEP_CYCLE}")
    feedback = edges(wave, "v(xdut.fb)", SETTLE - PERIOD / 2)
    errors = phase_errors(reference, feedback)
    tank = wave["v(xdut.out_p)"] - wave["v(xdut.out_n)"]
    tank_edges = crossings(wave["time"], tank, 0.0)
    gates = feedback[(feedback > reference[0] - PERIOD / 2) & (feedback < reference[-1])]
    counts = counts_between(tank_edges, gates)
    tap_edges = edges(wave, "v(count_tap)", gates[0])
    taps = counts_between(feedback, tap_edges[tap_edges < feedback[-1]])
    taken = decisions(wave["time"], wave["v(bb)"], vdd / 2, reference[:-1], 0.75 * PERIOD)

    # each decision acts from its falling reference edge to the next
    falls = edges(wave, "v(xdut.ref_clock)", reference[0], "fall")[:CYCLES + 1]
    drops, fine_codes, medium_codes, tank_hz = [], [], [], []
    for start, end in zip(falls[:-1] + WINDOW_DELAY, falls[1:]):
        fine = window_mean(wave, "v(fine_code)", start, end)
        medium = window_mean(wave, "v(medium_code)", start, end)
        tank_hz.append(tank_frequency(wave, start, end))
        drops.append(held_hz(pre, fit, medium, fine) - tank_hz[-1])
        fine_codes.append(fine)
        medium_codes.append(medium)
    down, up = correction_ratios(drops, taken, fit["step_hz"])
    power = sum(average_power(wave["time"], wave[f"i(vsup_{name})"], vdd, reference[0], reference[-1])
                for name in supplies)
    return dict(codes=codes, cpu_s=cpu, stop_s=float(wave["time"][-1]), errors_s=errors.tolist(),
                dco_counts=counts.tolist(), tap_counts=taps.tolist(), decisions=taken.tolist(), drops_hz=[float(x) for x in drops], fine_codes=fine_codes, medium_codes=medium_codes,
                tank_hz=[float(x) for x in tank_hz], down_ratio=down, up_ratio=up, power_w=float(power))


def settling_run(header, netlist, units, folder, fit, pre, vdd, bias):
    """Behavioural DCO and dividers fitted at this corner, logic acting, from SETTLE_ERROR."""
    codes = codes_for(fit, TARGET_HZ, units)
    codes["ratio"] = int(round(fit["medium_unit_hz"] / fit["fine_unit_hz"]))
    # 10 to 90 % of tanh(a sin) spans 2 atanh(0.8) of its argument; the output RC adds 2.2 RC in quadrature
    filtered = 2.2 * DIVIDER_OHM * FB_LOAD
    source = np.sqrt(max(pre["fb_rise_s"] ** 2 - filtered ** 2, (0.5 * pre["fb_rise_s"]) ** 2))
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * REFERENCE_HZ * source)
    delay = settle_delay(pre)
    saves = ["v(ref_clock)", "v(fb)", "v(lock)", "v(bb)", "v(dphase)"]
    body = "\n".join(logic_lines(folder / "settle", codes, units, False, vdd, reference_pwl(delay, SETTLE_RUN)))
    wave, cpu = simulate(folder / "settle", "settle",
                         behavioural_deck(header, netlist, units, body, fit, codes, sharpness, SETTLE_RUN, saves,
                                          bias),
                         ["time"] + saves, SETTLE_RUN)
    end = wave["time"][-1] - PERIOD
    reference = edges(wave, "v(ref_clock)", 5e-9)
    reference = reference[reference < end]
    feedback = edges(wave, "v(fb)")
    errors = phase_errors(reference, feedback)
    hold_from = reference[-HOLD_CYCLES]
    rose, held_flag = first_lock(wave["time"], wave["v(lock)"], vdd / 2, hold_from)
    held, mean, spread = settled(errors, HOLD_CYCLES)

    # feedback edges against the integrated DCO phase: the sine's zero at whole cycles of the reference
    feedback = feedback[(feedback > 5e-9) & (feedback < end)]
    cycles = REFERENCE_HZ * feedback + np.interp(feedback, wave["time"], wave["v(dphase)"]) / RATIO
    residual = (cycles - np.round(cycles)) / REFERENCE_HZ
    phase_spread = float(np.max(np.abs(residual - residual.mean())))
    return dict(codes=codes, cpu_s=cpu, lock_rise_s=rose, flag_held=held_flag, held=held, mean_s=mean,
                spread_s=spread, start_error_s=float(errors[0]), errors_s=errors.tolist(),
                sharpness=float(sharpness), phase_check_s=phase_spread, stop_s=float(wave["time"][-1]))


PARTS = {"reference": "reference paths", "dco": "DCO fit", "pre": "held pre-run", "threshold": "threshold run",
         "step": "step run", "settle": "settling run"}


def run_cpu(folder):
    """CPU of every ngspice run of this bench under folder, each run and summed by part."""
    folder = Path(folder).resolve()
    runs, parts = [], {name: 0.0 for name in PARTS.values()}
    for deck, seconds in measure.RUNS:
        relative = Path(deck).resolve().relative_to(folder)
        if relative.parts[0] not in PARTS:
            raise LoopError(f"run {relative} belongs to no part of the bench")
        parts[PARTS[relative.parts[0]]] += seconds
        runs.append((str(relative.with_suffix("")), seconds))
    return dict(runs=runs, parts=parts)


def concurrently(*jobs):
    """Run the jobs side by side and return their results in order."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# model

def model_parameters(fit, corner, units):
    """The model's loop parameters from this bench's own DCO fit.

    Only the band in use is measured near its codes; the others come from the code search's
    mid-scale runs, as lines through them. The noise figures stay at the plan's values, which a
    step response without detector or DCO jitter does not read.
    """
    from model.parameters import plan_nominal_parameters
    from model.plant import BankTable

    codes, medium_unit, fine_unit = fit["codes"], fit["medium_unit_hz"], fit["fine_unit_hz"]
    offset = dco.MEDIUM_MID * medium_unit + dco.FINE_MID * fine_unit
    bands = np.array(sorted(int(band) for band in fit["band_mid_hz"]))
    bottoms = np.array([fit["band_mid_hz"][str(band)] - offset for band in bands])
    if bands.size >= 2:
        slope, intercept = np.polyfit(bands, bottoms, 1)
        table_bottoms = [float(intercept + slope * band) for band in range(2 ** units["coarse"])]
    else:
        table_bottoms = [float(bottoms[0])] * 2 ** units["coarse"]
    table_bottoms[codes["coarse"]] = float(fitted_hz(fit, 0, 0))
    table = BankTable(name=corner, run=f"loop bench DCO fit at {corner}", band_bottom_hz=table_bottoms,
                      medium_unit_hz=[medium_unit] * units["medium"], fine_unit_hz=fine_unit,
                      fine_units=units["fine"], prop_unit_hz=fit["step_hz"] / codes["prop_units"])
    return plan_nominal_parameters(corner=corner, bank=table, prop_step_hz=fit["step_hz"],
                                   prop_first_cycle_share=fit["first_share"],
                                   prop_units=codes["prop_units"], fine_unit_hz=fine_unit,
                                   medium_units_hz=(medium_unit,) * units["medium"])


def model_step(fit, corner, units, codes, centre_error_hz, start_phase_s, cycles, decisions_before):
    """The model's phase errors and decisions from the step run's own start, without jitter.

    Before the step the model takes the transistor loop's decisions, so that it meets the step with
    the codes and accumulator they leave. The detector's threshold is known only to within the
    threshold run's bracket, about 1.4 ps, and a first decision either way moves the fine code.
    """
    from model.nonlinear import step_from_start

    params = model_parameters(fit, corner, units)
    start = {name: int(codes[name]) for name in ("coarse", "medium", "fine", "prop_units", "ratio")}
    result = step_from_start(params, start, float(centre_error_hz), float(start_phase_s), STEP_CYCLE,
                             cycles - STEP_CYCLE, step_s=PHASE_STEP,
                             decisions_before=[int(bit) for bit in decisions_before[:STEP_CYCLE]])
    return np.asarray(result["errors_s"], float), np.asarray(result["decisions"], int)


# bench

def main():
    header = os.environ["SIGNOFF_HEADER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = measure.combined_netlist(os.environ["SIGNOFF_NETLIST"], folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    ports = top_ports()
    units = bank_units(ports)

    started = time.monotonic()
    wall = {}

    def lap(name):
        wall[name] = time.monotonic() - started - sum(wall.values())

    references = {"pre": reference_bias(header, netlist, folder / "reference" / "pre", vdd, 0.0)}
    bias = references["pre"]["bias_v"]
    lap("reference path")

    # The pre-run and threshold run hold the codes, so the logic never uses the medium to fine
    # ratio there, and they start before the fine bank's ends have scaled the fit.
    with ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool, ThreadPoolExecutor(max_workers=2) as branches:
        provisional, finish_fit = dco_fit(header, netlist, folder / "dco", units, pool, wait=False)
        lap("DCO code search")
        held = dict(probe_codes(provisional["codes"], units),
                    ratio=int(round(provisional["medium_unit_hz"] / provisional["fine_unit_hz"])))

        pending_pre = branches.submit(pre_run, header, netlist, ports, units, folder, held, vdd, bias)

        def fit_step_and_settle_reference():
            fit = finish_fit()
            fit.update(twin_fit(header, netlist, folder / "dco", fit["codes"]))
            references["settle"] = reference_bias(header, netlist, folder / "reference" / "settle", vdd,
                                                  settle_delay(pending_pre.result()))
            return fit

        side = branches.submit(fit_step_and_settle_reference)
        pre = pending_pre.result()
        references["threshold"] = reference_bias(header, netlist, folder / "reference" / "threshold", vdd,
                                                 sweep_reference(pre)[0])
        pre["threshold"] = threshold_run(header, netlist, ports, units, folder, pre, vdd,
                                         references["threshold"]["bias_v"])
        fit = side.result()
    threshold = pre["threshold"]
    lap("bank ends, twin runs and settling reference path beside pre-run, threshold run and its reference path")
    run_codes, _, centre_error = step_codes(pre, fit, units)
    print(f"DCO fit: codes {fit['codes']} (AC guess band {fit['guess']}), proportional step "
          f"{fit['step_hz'] / 1e3:.1f} kHz held in the twin runs (halves {fit['step_spread_hz'] / 1e3:.2f} kHz apart, "
          f"{fit['first_share']:.3f} of it in the first reference cycle), medium unit {fit['medium_unit_hz'] / 1e6:.3f} MHz, "
          f"fine unit {fit['fine_unit_hz'] / 1e3:.2f} kHz, {fit['runs']} settled runs and two twin runs; AC slopes scaled by {fit['scales']['medium']:.3f} medium "
          f"and {fit['scales']['fine']:.3f} fine; fine ends against the calibrated AC "
          f"{' and '.join(f'{r / 1e3:.1f}' for r in fit['fine_end_residuals_hz'])} kHz, lock codes' held "
          f"twin {(fit['free_hz'] - fit['lock_ac_hz']) / 1e3:.1f} kHz", file=sys.stderr)
    print(f"held pre-run: codes {held} ({FINE_PROBE} fine units off the fit's), {pre['held_hz'] / 1e9:.6f} GHz, "
          f"{(pre['held_hz'] - fitted_hz(fit, held['medium'], held['fine'])) / 1e3:.1f} "
          f"kHz from the fit's free frequency at its codes, centre {centre_error / 1e3:.1f} kHz from 4.8 GHz, "
          f"codes for the step run {run_codes}", file=sys.stderr)
    sweep = np.array(threshold["errors_s"]) * 1e12
    print(f"threshold run (whole deck, codes held): decisions {''.join(map(str, threshold['decisions']))} over "
          f"{' '.join(f'{e:.2f}' for e in sweep)} ps, threshold {threshold['threshold_s'] * 1e12:.2f} ps",
          file=sys.stderr)
    references["step"] = reference_bias(header, netlist, folder / "reference" / "step", vdd,
                                        step_delay(pre, fit, units, threshold["threshold_s"]))
    lap("step reference path")
    for name, reference in references.items():
        print(f"reference path for the {name} run: coupled input starts at {reference['bias_v']:.4f} V (operating "
              f"point {reference['operating_point_v']:.4f} V, settled {reference['settled_v']:.4f} V)",
              file=sys.stderr)
    step, settle = concurrently(
        lambda: step_run(header, netlist, ports, units, folder, fit, pre, threshold["threshold_s"], vdd,
                         references["step"]["bias_v"]),
        lambda: settling_run(header, netlist, units, folder, fit, pre, vdd, references["settle"]["bias_v"]))
    lap("step run beside settling run")

    # the settling figure of both traces; the record and the run lines come first even when one fails
    failure, transistor_cycles, model = None, None, None
    try:
        transistor_cycles = return_cycles(step["errors_s"], STEP_CYCLE, taken=step["decisions"])
        start_phase = step["errors_s"][0] - threshold["threshold_s"]
        trace, taken = model_step(fit, corner, units, run_codes, step_centre_error(pre, fit, run_codes), start_phase,
                                  len(step["errors_s"]), step["decisions"])
        model = dict(errors_s=trace.tolist(), decisions=taken.tolist(), start_phase_s=start_phase,
                     centre_error_hz=step_centre_error(pre, fit, run_codes),
                     **trace_agreement(step["errors_s"], step["decisions"], trace, taken, STEP_CYCLE))
    except ImportError as error:
        print(f"model: not run, {error}", file=sys.stderr)
    except MeasureError as error:
        failure = error
    (folder / "loop.json").write_text(json.dumps(dict(fit=fit, references=references, pre=pre, step=step,
                                                      settle=settle, model=model,
                                                      transistor_return_cycles=transistor_cycles), indent=1,
                                                 default=float))

    # verdicts
    counts_ok = all(count == RATIO for count in step["dco_counts"]) and all(count == 2 for count in step["tap_counts"])
    low, high = CORRECTION_RANGE
    correction_ok = low <= step["down_ratio"] <= high and low <= step["up_ratio"] <= high
    offset_ok = abs(threshold["threshold_s"]) <= OFFSET_BOUND
    print(f"threshold check: {threshold['threshold_s'] * 1e12:.2f} ps, bound +-{OFFSET_BOUND * 1e12:g} ps, "
          f"{'passed' if offset_ok else 'failed'}", file=sys.stderr)
    decisions_ok, wrong = False, None
    try:
        decisions_ok, wrong, judged = decisions_verdict(step, threshold)
        print(f"decisions check: {wrong} of {judged} decisions wrong, judged where the phase error lies more than "
              f"{decision_margin(threshold) * 1e12:.2f} ps from the {threshold['threshold_s'] * 1e12:.2f} ps "
              f"threshold (half its {abs(np.diff(threshold['bracket_s'])[0]) * 1e12:.2f} ps bracket and "
              f"{DECISION_ALLOWANCE * 1e12:g} ps), {JUDGED_LEAST} judged needed, "
              f"{'passed' if decisions_ok else 'failed'}", file=sys.stderr)
    except MeasureError as error:
        print(f"decisions check: not judged, failed: {error}", file=sys.stderr)
    settle_ok = settle["flag_held"] and settle["held"] and settle["phase_check_s"] <= PHASE_CHECK
    centre_ok = False
    try:
        centre_ok, centre_hz, centre_bound, fine_moved = centre_verdict(step, pre, fit)
        print(f"centre check: step run {centre_hz / 1e3:.1f} kHz from the held pre-run moved to the driven codes, "
              f"less the held step while bb is 1, over the cycles from the first change of decision; bound "
              f"+-{centre_bound / 1e3:.1f} kHz ({CENTRE_SHARE:g} of the {fit['step_hz'] / 1e3:.1f} kHz held step); "
              f"fine code {step['codes']['fine'] - pre['codes']['fine']:+d} units from the pre-run's, "
              f"{fine_moved / 1e3:.1f} kHz against the {2 * centre_bound / 1e3:.1f} kHz needed; "
              f"{'passed' if centre_ok else 'failed'}", file=sys.stderr)
    except MeasureError as error:
        print(f"centre check: not judged, failed: {error}", file=sys.stderr)
    for name, ok in (("counts", counts_ok), ("correction", correction_ok), ("threshold", offset_ok),
                     ("decisions", decisions_ok), ("settling", settle_ok), ("centre", centre_ok)):
        if not ok:
            print(f"loop bench: {name} check failed", file=sys.stderr)
    errors = np.array(step["errors_s"]) * 1e12
    print(f"transistor step run (whole deck, schematic): {len(step['dco_counts'])} feedback cycles of "
          f"{sorted(set(step['dco_counts']))} DCO cycles, tap {sorted(set(step['tap_counts']))} feedback cycles, "
          f"decisions {''.join(map(str, step['decisions']))}, "
          f"phase error {errors.min():.2f} to {errors.max():.2f} ps, step at edge {STEP_CYCLE}, correction "
          f"{step['down_ratio']:.3f} down and {step['up_ratio']:.3f} up of the fitted step, {step['cpu_s']:.0f} s CPU",
          file=sys.stderr)
    print(f"transistor step run: phase error per cycle (ps) {' '.join(f'{e:.2f}' for e in errors)}", file=sys.stderr)
    print(f"settling run (behavioural DCO and dividers): from {settle['start_error_s'] * 1e12:.1f} ps, lock first "
          f"rose at {settle['lock_rise_s']} s and held {settle['flag_held']}, last {HOLD_CYCLES} cycles mean "
          f"{settle['mean_s'] * 1e12:.2f} ps, spread {settle['spread_s'] * 1e12:.2f} ps, edge phase against "
          f"integrated phase {settle['phase_check_s'] * 1e12:.3f} ps, {settle['cpu_s']:.0f} s CPU", file=sys.stderr)
    parts = run_cpu(folder)
    print(f"CPU at {corner}: {', '.join(f'{name} {seconds:.0f} s' for name, seconds in parts['parts'].items())}, "
          f"{sum(parts['parts'].values()):.0f} s in all; wall "
          f"{', '.join(f'{name} {seconds:.0f} s' for name, seconds in wall.items())}, "
          f"{sum(wall.values()):.0f} s in all", file=sys.stderr)

    if failure is not None:
        raise failure
    centre = lock_point(step["errors_s"], STEP_CYCLE, step["decisions"])
    print(f"transistor step run: back within {RETURN_BAND * 1e12:g} ps of its lock point ({centre * 1e12:.2f} ps) "
          f"{transistor_cycles:.2f} cycles after the step", file=sys.stderr)
    figures = [
        ("locked", int(counts_ok and correction_ok and offset_ok and decisions_ok and settle_ok and centre_ok),
         "lock flag of the settling run (behavioural DCO and dividers) with the threshold run's offset and the "
         "transistor step run's counts, corrections, decisions and centre"),
        ("settle_lock_ns", settle["lock_rise_s"] * 1e9 if settle["lock_rise_s"] is not None else None,
         "settling run (behavioural DCO and dividers)"),
        ("wrong_decisions", wrong, "transistor step run, about the threshold run's threshold"),
        ("correction_down_ratio", step["down_ratio"], "transistor step run against the DCO fit"),
        ("correction_up_ratio", step["up_ratio"], "transistor step run against the DCO fit"),
        ("return_cycles", transistor_cycles, "transistor step run"),
        ("power_mw", step["power_w"] * 1e3, "transistor step run"),
    ]
    if model is not None:
        print(f"model from the step run's start (codes {run_codes}, centre {model['centre_error_hz'] / 1e3:.1f} kHz "
              f"from 4.8 GHz, first edge {model['start_phase_s'] * 1e12:.2f} ps from the threshold, the step run's "
              f"{STEP_CYCLE} decisions before the step): phase error "
              f"per cycle (ps) {' '.join(f'{e * 1e12:.2f}' for e in model['errors_s'])}", file=sys.stderr)
        print(f"model_error_pct: return cycles {model['model_cycles']:.2f} (model) against {model['transistor_cycles']:.2f} "
              f"(transistor step run), {model['return_pct']:.1f} %; rms difference of the traces about their lock "
              f"points from the step on, {model['rms_pct']:.1f} % of the step", file=sys.stderr)
        figures += [("model_return_cycles", model["model_cycles"],
                     "model nonlinear loop on the DCO fit, from the step run's start"),
                    ("model_error_pct", max(model["return_pct"], model["rms_pct"]),
                     "model nonlinear loop against the transistor step run, cycle by cycle")]
    for name, value, run in figures:
        if value is None:
            print(f"{name}: not measured in the {run}", file=sys.stderr)
            continue
        print(f"{name} comes from the {run}", file=sys.stderr)
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, LoopError, dco.MeasurementError, cosim.CosimError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        for name, seconds in run_cpu(os.environ["SIGNOFF_DIR"])["runs"]:
            print(f"CPU of run {name}: {seconds:.0f} s", file=sys.stderr)
