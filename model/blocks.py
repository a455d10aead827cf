"""Block runs at one corner for the loop model, through the corner's header and netlist."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))
import dco  # noqa: E402
import loop  # noqa: E402
from measure import (DATA_FILE, MeasureError, combined_netlist, crossings, drain_on_gate, read_wrdata,  # noqa: E402
                     run_ngspice, subckt_ports)

from .plant import COARSE_CODES, FINE_UNITS, MEDIUM_UNITS, BankTable  # noqa: E402

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 32 * REFERENCE_HZ
LOGIC_HZ = REFERENCE_HZ / 2
TAP_DIVIDE = 64
MEDIUM_MID, FINE_MID = 16, 47
BOLTZMANN = 1.380649e-23

# DCO runs at 50 steps a cycle; the trapezoidal rule's frequency error is corrected
STEP = 4e-12
SETTLE = 3.5e-9

# Calibration and bank-end runs are the DCO bench's settled runs (15 ns, then a 3 ns window), so that
# the trim span is counted from the same frequencies. The lock point is checked against the settled
# twin run.

# Twin runs at the lock codes: one with charge kicks and then a bb step, one without, the same deck
# otherwise. The kicks start once the bias has settled, 12 phases on each of out_p and tap_p, one
# every 5 1/12 cycles. The held step is read over the DCO bench's twin window after the bb edge.
KICK_START = 32e-9
KICK_PHASES = 12
KICK_CYCLES = 5
KICK_CHARGE = 10e-15
KICK_WIDTH = 20e-12
SETTLED_WINDOW = 3e-9
TWIN_MATCH = 20e-15

# After the last kick the edge shift kept moving for about 3 ns at tt (27 fs, falling with about
# 0.8 ns), so the bb step comes four kick spacings after it, and the first cycle is taken against a
# line through the shift over the quiet stretch before the step. The line may drift by at most
# QUIET_DRIFT of the held step's phase over a reference cycle.
STEP_SPACINGS = 4
QUIET_STRETCH = 1.5e-9
QUIET_DRIFT = 0.05

# Both twins hold vbn_dco to a copy of vbn, offset by the operating point's own difference, through
# 100 ohm until just before the first kick. From the operating point vbn settles 0.6 mV lower at tt
# and 1.4 mV lower at slow, where it comes within 0.05 mV only after about 30 ns; behind the
# 200 kohm filter vbn_dco would follow over microseconds, so the settled twin, the wake run's
# reference, would sit that far from its running value. Tied to vbn itself, vbn_dco's 8.6 pF slowed
# vbn's settling further.
PRESET_RELEASE = KICK_START - 0.5e-9
PRESET_ON_OHM = 100
PRESET_LIMIT_V = 0.1e-3

# Wake: the bias filter's bypass opens 82 to 112 ns after the wake (fast to slow). A run of the bias
# cell alone finds the opening, and the wake run is read 50 ns after the wake, as the DCO bench reads
# it, and again once the core has followed the opening. At tt the opening moved the DCO by +50 kHz
# and the frequency was flat within 2 kHz 3 ns later.
WAKE_BYPASS_SETTLE = 4e-9
WAKE_OPENING_LATEST = 200e-9
BIAS_STEP = 20e-12

# The DCO frequency runs leave out truncation-error control. Its occasional step cuts fell differently
# in the two twin runs, and each changed step left a phase error of a few fs: the edge shift after the
# bb step moved by -5 to +20 fs from edge to edge, and by 8.1 fs on every edge without it. The cuts
# also make the trapezoidal correction at 4 ps overshoot: the settled twin read 0.19 MHz higher with
# them, so the wake run takes the same setting as the twins. The DCO bench's settled runs keep it.
DCO_TRTOL = 1e6

# Divider release: the reference path, the logic's output flop and the release cell on transistors,
# the tank a 4.8 GHz stand-in. A release takes two logic cycles, and the reference runs slow by a
# share of a DCO period every release, so that the DCO phase at the retiming edge walks through the
# cycle. The reference is the loop bench's, with the buffer's coupled input started at its settled
# level, because its 50 ns settling moves the ref_clock edges by tens of ps and the phases would not
# walk evenly. The fit run takes the codes in turn, a quarter period apart for each code; a centre run
# takes six releases at the code that centres the first edge on the line through the fit's codes, a
# sixth apart. The delay is not quite linear in its code (about 9.5 ps a code near 0 and 8.2 near 255
# at tt), so further centre runs take the secant through the last one.
RELEASE_CODE_BITS = 8
RELEASE_FIT_CODES = (0, 255)
RELEASE_FIT_WALK = 1 / 4
RELEASE_CENTRE_RELEASES = 6
RELEASE_CENTRE_RUNS = 3
RELEASE_START = 12e-9
RELEASE_TANK_AMPLITUDE = 0.5
RELEASE_TANK_OHM = 200

# At slow a release that meets the DCO edge cml_div2 would count first (a window of 3 to 6 ps at the
# wrap) can put the first edge two DCO periods late. Six phases do not find it, so after the centre
# runs the DCO phase is stepped across each gap of the chosen run where the error rises, in 1.8 ps
# steps over three runs at once. The measured phases must then cover the gap at 2 ps or closer.
RELEASE_SWEEP_STEP = 1.8e-12
RELEASE_SWEEP_SPACING = 2e-12
RELEASE_SWEEP_RUNS = 3

# A release is a race when its first edge lies more than a DCO period above the sawtooth's low end.
# The tolerance covers the slower retiming right at the wrap, a few ps at slow.
RACE_TOLERANCE = 10e-12

# Reference path: two cycles of start-up, then one rising and one falling proportional control edge,
# each timed to the 4 ps step. The path holds no state that lasts longer than a cycle.
REFERENCE_CYCLES = 5
REFERENCE_SETTLE_CYCLES = 2

# lock point checks: calibrated AC against the toggling run's transient at the lock codes
LOCK_RESIDUAL_HZ = 1e6

# AC settings: band tops on five bands, the lock band's medium bank every fourth code
SPAN_BANDS = (0, 8, 16, 24, 31)
MEDIUM_POINTS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
WORKERS = 3


class BlockError(RuntimeError):
    pass


# counter arithmetic, as the logic does it

def tap_count(frequency_hz, window, reference_hz=REFERENCE_HZ):
    if not (frequency_hz > 0 and math.isfinite(frequency_hz)):
        raise BlockError(f"bad DCO frequency {frequency_hz}")
    return math.floor(frequency_hz / TAP_DIVIDE * window / (reference_hz / 2))


# bank table

def table_from_ac(name, run, band_low_hz, lock_band, medium_hz, fine_unit, prop_step_hz, prop_units):
    """BankTable from calibrated AC resonances.

    band_low_hz: every band at medium 0, fine 47; medium_hz: the lock band's 32 medium codes at fine 47;
    fine_unit: the lock band's mean fine unit. Other bands' fine units are the lock band's scaled by
    (f / f_lock)^3, since a fixed capacitance step moves the frequency in proportion to f^3.
    """
    band_low_hz, medium_hz = np.asarray(band_low_hz, float), np.asarray(medium_hz, float)
    if band_low_hz.shape != (COARSE_CODES,) or medium_hz.shape != (MEDIUM_UNITS + 1,):
        raise BlockError(f"bank table needs {COARSE_CODES} bands and {MEDIUM_UNITS + 1} medium codes")
    if not 0 <= lock_band < COARSE_CODES:
        raise BlockError(f"lock band {lock_band} outside 0..{COARSE_CODES - 1}")
    medium_units = np.diff(medium_hz)
    values = np.concatenate((band_low_hz, medium_units, [fine_unit, prop_step_hz]))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BlockError("a band, unit or the proportional step does not raise the frequency")
    if not (isinstance(prop_units, int) and 1 <= prop_units <= 16):
        raise BlockError(f"{prop_units!r} proportional units")
    lock_low = band_low_hz[lock_band]
    bottoms = band_low_hz - FINE_MID * fine_unit * (band_low_hz / lock_low) ** 3
    return BankTable(name=name, run=run, band_bottom_hz=[float(f) for f in bottoms],
                     medium_unit_hz=[float(u) for u in medium_units], fine_unit_hz=float(fine_unit),
                     fine_units=FINE_UNITS, prop_unit_hz=float(prop_step_hz / prop_units))


def settled_span(low_hz, high_hz):
    """The trim's span in counts between the lock band's settled medium ends, as the logic counts it."""
    if not (math.isfinite(low_hz) and math.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise BlockError(f"medium ends at {low_hz!r} and {high_hz!r} Hz give no span")
    return dco.tap_count(high_hz) - dco.tap_count(low_hz)


def scaled_medium(medium_hz, low_hz, high_hz):
    """The lock band's medium codes from calibrated AC, stretched so that the ends fall on the settled
    runs at medium 0 and 31, and the stretch (settled span over AC span)."""
    medium_hz = np.asarray(medium_hz, float)
    if medium_hz.shape != (MEDIUM_UNITS + 1,) or not np.all(np.isfinite(medium_hz)):
        raise BlockError(f"the medium bank needs {MEDIUM_UNITS + 1} finite codes")
    ac_span, span = medium_hz[-1] - medium_hz[0], high_hz - low_hz
    if not (ac_span > 0 and span > 0 and math.isfinite(span)):
        raise BlockError("a medium span does not raise the frequency")
    scale = span / ac_span
    return low_hz + (medium_hz - medium_hz[0]) * scale, float(scale)


def settled_fine_unit(low_hz, high_hz):
    """Mean fine unit from the settled runs at fine 0 and at the top fine code."""
    if not (math.isfinite(low_hz) and math.isfinite(high_hz) and 0 < low_hz < high_hz):
        raise BlockError(f"fine ends at {low_hz!r} and {high_hz!r} Hz give no span")
    return (high_hz - low_hz) / FINE_UNITS


def band_tops(bottoms, span_bands, tops):
    """Every band's top from its bottom and the spans of span_bands, with span / f^3 interpolated in the code."""
    bottoms, tops = np.asarray(bottoms, float), np.asarray(tops, float)
    if len(span_bands) < 2 or tops.shape != (len(span_bands),) or np.any(np.diff(span_bands) <= 0):
        raise BlockError("band tops need two or more bands in rising order, one top each")
    spans = tops - bottoms[list(span_bands)]
    if np.any(spans <= 0):
        raise BlockError("a band's top lies below its bottom")
    ratio = spans / bottoms[list(span_bands)] ** 3
    return bottoms + np.interp(np.arange(bottoms.size), span_bands, ratio) * bottoms ** 3


# calibration

def shift_fit(f_ac, f_transient):
    """Fit (a, 1) of 1/f^2 = a + 1/f_ac^2 through one settled run, a fixed capacitance beside the AC's."""
    if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in (f_ac, f_transient)):
        raise BlockError(f"the one-point calibration needs two frequencies, not {f_ac!r} and {f_transient!r}")
    return 1 / f_transient ** 2 - 1 / f_ac ** 2, 1.0


def calibration_code(fit, bottoms, tops, target_hz=TARGET_HZ):
    """(coarse, medium, fine) whose calibrated AC lies nearest target_hz, medium interpolated across the band.

    The band's medium ends are the calibration's second and third runs, so that the fit is pinned at
    the lock frequency: a 1/f^2 fit through band 0 and the band nearest in raw AC missed the settled
    lock point by 2.6 MHz at fast, four bands further up.
    """
    bottoms, tops = np.asarray(bottoms, float), np.asarray(tops, float)
    if bottoms.shape != (COARSE_CODES,) or tops.shape != bottoms.shape or np.any(tops <= bottoms):
        raise BlockError(f"the calibration code needs {COARSE_CODES} bands, each top above its bottom")
    low, high = dco.calibrated(fit, bottoms), dco.calibrated(fit, tops)
    coarse = dco.lock_band(list(low), list(high), target_hz)
    medium = dco.interpolate_code([0, MEDIUM_UNITS], [low[coarse], high[coarse]], target_hz, MEDIUM_UNITS)
    return coarse, medium, FINE_MID


# waveform arithmetic

def rising_edges(time, value, start=0.0):
    edges = crossings(time, value, 0.0, "rise", method="cubic")
    edges = edges[edges >= start]
    if edges.size < 6:
        raise BlockError(f"only {edges.size} rising edges after {start:g} s")
    return edges


def frequency_from_edges(edges):
    count = np.arange(len(edges), dtype=float)
    period = np.polyfit(count, edges, 1)[0]
    if not period > 0:
        raise BlockError("edges do not advance")
    return 1.0 / period


def edge_shift(kicked, twin, before):
    """Kicked run's rising edges less the twin's, edge by edge; the two must agree before `before`."""
    kicked, twin = np.asarray(kicked, float), np.asarray(twin, float)
    count = min(kicked.size, twin.size)
    if count < 6:
        raise BlockError(f"only {count} edges in the twin runs")
    shift = kicked[:count] - twin[:count]
    quiet = twin[:count] < before
    if quiet.sum() < 3:
        raise BlockError("fewer than three edges before the first kick")
    if np.max(np.abs(shift[quiet])) > TWIN_MATCH:
        raise BlockError(f"the twin runs differ by {np.max(np.abs(shift[quiet])) * 1e15:.1f} fs before the first kick")
    if np.any(np.abs(shift) > 0.25 * np.median(np.diff(twin[:count]))):
        raise BlockError("the kicked run's edges moved by more than a quarter cycle against the twin's")
    return twin[:count], shift


def twin_jumps(twin_edges, shift, kick_times, end, width=KICK_WIDTH, cycles=KICK_CYCLES):
    """Timing shift that each kick adds: the edge shift at the last edge before the next kick (or
    end) less the one at the last edge before this kick, both clear of the kick's width."""
    twin_edges, shift = np.asarray(twin_edges, float), np.asarray(shift, float)
    kick_times = np.asarray(kick_times, float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0) or not end > kick_times[-1]:
        raise BlockError("kicks must be two or more, in time order, before the end")
    bounds = np.concatenate((kick_times, [end])) - width / 2
    if twin_edges[0] >= bounds[0] or twin_edges[-1] < kick_times[-1]:
        raise BlockError("the edges do not cover the kicks")
    last = np.searchsorted(twin_edges, bounds) - 1
    if np.any(np.diff(last) < cycles):
        raise BlockError(f"fewer than {cycles} cycles between two kicks")
    return shift[last[1:]] - shift[last[:-1]]


def twin_step(twin_edges, shift, start, stop, step):
    """Frequency of the twin and the fall of the kicked run's frequency after its bb step, both over
    [start, stop] and trap-corrected; the third value is the difference of the fall over the halves."""
    twin_edges, shift = np.asarray(twin_edges, float), np.asarray(shift, float)
    inside = (twin_edges >= start) & (twin_edges <= stop)
    if inside.sum() < 12:
        raise BlockError(f"{inside.sum()} edges in the step window")
    edges, moved = twin_edges[inside], shift[inside]

    def fall(edges, moved):
        simulated = frequency_from_edges(edges)
        slope = np.polyfit(edges, moved, 1)[0]
        return dco.trap_corrected(simulated, step) - dco.trap_corrected(simulated / (1 + slope), step)

    half = edges.size // 2
    frequency = dco.trap_corrected(frequency_from_edges(edges), step)
    return frequency, fall(edges, moved), abs(fall(edges[half:], moved[half:]) - fall(edges[:half], moved[:half]))


def single_fall(time, trace, after, what, event):
    """Time of the one fall of a control trace through half the level it holds at `after`, which must
    be high, with no rise after it."""
    time, trace = np.asarray(time, float), np.asarray(trace, float)
    if time.shape != trace.shape or not np.all(np.isfinite(trace)):
        raise BlockError(f"the {what} trace is missing or not finite")
    keep = time >= after
    if keep.sum() < 3:
        raise BlockError(f"the {what} trace ends before the {event}")
    high = float(trace[keep][0])
    if not high > 0:
        raise BlockError(f"the {what} is not high at the {event}")
    falls = crossings(time[keep], trace[keep], high / 2, "fall")
    rises = crossings(time[keep], trace[keep], high / 2, "rise")
    if falls.size != 1 or rises.size != 0:
        raise BlockError(f"the {what} fell {falls.size} and rose {rises.size} times after the {event}")
    return float(falls[0])


def switch_time(time, control, after):
    """Fall of a proportional unit's control after `after`, the moment bb = 1 takes the unit on."""
    return single_fall(time, control, after, "control", "bb step")


def first_cycle_kick(twin_edges, shift, switch, period, quiet, window):
    """The first reference cycle's phase after the proportional units switch, against the held step.

    shift is the stepped run's edges less the held run's, a later edge positive. Its level at the
    switch comes from a line through the quiet stretch before the bb edge, and the held step's phase
    over one cycle from its slope over the window. Returns the first cycle's share of the held
    phase, the kick (the first cycle's phase less the held phase, in seconds of edge time) and the
    quiet stretch's drift over one cycle.
    """
    twin_edges, shift = np.asarray(twin_edges, float), np.asarray(shift, float)
    if twin_edges.shape != shift.shape or not np.all(np.isfinite(shift)):
        raise BlockError("one finite shift is needed for each edge")
    if not (period > 0 and quiet[0] < quiet[1] <= switch < window[0] < window[1]):
        raise BlockError("the quiet stretch, the switch and the window must follow each other")
    if twin_edges[-1] < switch + period:
        raise BlockError("the edges end before the first reference cycle after the switch")

    inside = (twin_edges >= quiet[0]) & (twin_edges <= quiet[1])
    if inside.sum() < 6:
        raise BlockError(f"{inside.sum()} edges in the quiet stretch before the bb step")
    drift, level = np.polyfit(twin_edges[inside] - switch, shift[inside], 1)
    inside = (twin_edges >= window[0]) & (twin_edges <= window[1])
    if inside.sum() < 12:
        raise BlockError(f"{inside.sum()} edges in the step window")
    held = np.polyfit(twin_edges[inside], shift[inside], 1)[0] * period
    if not held > 0:
        raise BlockError("bb = 1 does not make the stepped run's edges later")
    if abs(drift * period) > QUIET_DRIFT * held:
        raise BlockError(f"the edge shift drifts by {drift * period * 1e15:.1f} fs a cycle before the bb step, "
                         f"against {held * 1e15:.1f} fs of held step")
    first = float(np.interp(switch + period, twin_edges, shift)) - level
    return dict(share=first / held, kick=first - held, held=held, drift=drift * period)


def kick_phases(edges, kick_times):
    """Phase of each kick within its cycle, 0 at the rising crossing before it, in cycles."""
    edges = np.asarray(edges, float)
    phases = []
    for kick in kick_times:
        index = np.searchsorted(edges, kick) - 1
        if index < 0 or index + 1 >= edges.size:
            raise BlockError("a kick lies outside the edges")
        phases.append((kick - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(phases)


def sensitivity(phases, jumps, charge, frequency):
    """Phase shift per injected charge (rad/C), sorted by phase; an earlier edge is a phase advance."""
    phases, jumps = np.asarray(phases, float), np.asarray(jumps, float)
    if phases.shape != jumps.shape or phases.size < 4:
        raise BlockError("one jump is needed for each kick phase")
    if not (charge > 0 and frequency > 0):
        raise BlockError("charge and frequency must be positive")
    order = np.argsort(phases)
    return phases[order], -2 * math.pi * frequency * jumps[order] / charge


def periodic_sample(phases, values, at):
    """values known at phases (cycles, sorted) sampled at other phases, periodic linear interpolation."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    wrapped = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    extended = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.mod(at, 1.0), wrapped, extended)


def hajimiri_dbc(psd_white, offset_hz):
    """L(offset) in dBc/Hz from the cycle mean of h(t)^2 S_i(t) (rad^2/s^2/Hz, one-sided)."""
    psd_white = np.asarray(psd_white, float)
    if psd_white.size == 0 or np.any(psd_white < 0) or not np.all(np.isfinite(psd_white)):
        raise BlockError("phase noise needs finite, non-negative weighted noise at every bias point")
    mean = float(np.mean(psd_white))
    if not mean > 0:
        raise BlockError("weighted noise is zero")
    return 10 * math.log10(mean / (2 * (2 * math.pi * offset_hz) ** 2))


def flicker_corner(psd_white, psd_low, low_hz, dc_ratio):
    """1/f^3 corner of the phase noise: the device noise's own 1/f corner times (Gamma_dc/Gamma_rms)^2."""
    white, low = float(np.mean(psd_white)), float(np.mean(psd_low))
    if not (white > 0 and low > 0 and 0 <= dc_ratio <= 1):
        raise BlockError("bad inputs for the flicker corner")
    device_corner = low_hz * max(low / white - 1.0, 0.0)
    return max(device_corner * dc_ratio, 1.0)


def differential_conductance(z, current):
    """Re(I / z): z is v(a) - v(b) with I driven into a and out of b."""
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z == 0 or not current > 0:
        raise BlockError(f"impedance {z} with {current} A gives no conductance")
    value = (current / z).real
    if not value > 0:
        raise BlockError(f"conductance {value}")
    return value


def integrated_rms(frequency, density, low_hz, high_hz):
    """rms of a spectral density given in units/sqrt(Hz), integrated from low_hz to high_hz."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 3 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise BlockError("noise spectrum needs three or more rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BlockError("noise spectrum holds bad values")
    if frequency[0] > low_hz * 1.0001 or frequency[-1] < high_hz * 0.9999:
        raise BlockError("noise spectrum does not cover the band")
    keep = (frequency >= low_hz * 0.9999) & (frequency <= high_hz * 1.0001)
    power = density[keep] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[keep]))))


def input_referred_rms(frequency, output_density, input_density, low_hz, high_hz, gain_at_hz=100e6):
    """Output noise integrated over the band, referred to the input by the gain at gain_at_hz."""
    frequency = np.asarray(frequency, float)
    output_density, input_density = np.asarray(output_density, float), np.asarray(input_density, float)
    if output_density.shape != frequency.shape or input_density.shape != frequency.shape:
        raise BlockError("noise columns differ in length")
    if np.any(input_density <= 0):
        raise BlockError("input-referred noise is not positive")
    index = int(np.argmin(np.abs(np.log(frequency / gain_at_hz))))
    gain = output_density[index] / input_density[index]
    if not gain > 0:
        raise BlockError("stage has no gain")
    return integrated_rms(frequency, output_density, low_hz, high_hz) / gain


def edge_jitter(noise_rms_v, slew_v_s):
    if not (noise_rms_v >= 0 and slew_v_s > 0):
        raise BlockError("edge jitter needs a noise and a positive slew")
    return noise_rms_v / slew_v_s


def slew_at(time, value, level):
    """Mean |dv/dt| at the level's crossings, from the samples on either side."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size < 2:
        raise BlockError(f"fewer than two crossings of {level:g} V")
    slopes = np.abs((value[index + 1] - value[index]) / (time[index + 1] - time[index]))
    return float(np.mean(slopes))


def paired_delay(sources, targets):
    """Mean time from each source edge to the first target edge after it."""
    sources, targets = np.asarray(sources, float), np.asarray(targets, float)
    if sources.size == 0 or targets.size == 0:
        raise BlockError("no edges for a delay")
    delays = []
    for edge in sources:
        later = targets[targets > edge]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise BlockError("no target edge follows a source edge")
    return float(np.mean(delays))


def retime_delay(rises, falls, targets):
    """Mean time from each falling reference edge to the next target edge, checked to fall before the
    next rising edge: the retiming flop's delay to the proportional units."""
    rises, falls, targets = (np.asarray(a, float) for a in (rises, falls, targets))
    if rises.size < 2 or falls.size < 1:
        raise BlockError("the retime delay needs two rising and one falling reference edge")
    delays = []
    for fall in falls:
        later = targets[targets > fall]
        next_rise = rises[rises > fall]
        if later.size and next_rise.size:
            if later[0] >= next_rise[0]:
                raise BlockError("a proportional edge comes after the next rising reference edge")
            delays.append(later[0] - fall)
    if not delays:
        raise BlockError("no proportional edge follows a falling reference edge")
    return float(np.mean(delays))


def first_edge_errors(retime_edges, first_edges, dco_period, ratio=32):
    """Each first feedback edge against its aim, one divided period of the DCO after the reference
    edge that retimed the release. Positive is late."""
    retime_edges, first_edges = np.asarray(retime_edges, float), np.asarray(first_edges, float)
    if retime_edges.size == 0 or retime_edges.shape != first_edges.shape:
        raise BlockError("one first feedback edge is needed for each retiming edge")
    if not (math.isfinite(dco_period) and dco_period > 0):
        raise BlockError(f"bad DCO period {dco_period!r}")
    if np.any(first_edges <= retime_edges):
        raise BlockError("a first feedback edge comes before its retiming edge")
    errors = first_edges - retime_edges - ratio * dco_period
    if np.any(np.abs(errors) > ratio * dco_period / 2):
        raise BlockError("a first feedback edge lies more than half a reference period from its aim")
    return errors


def release_phases(retimed, tank_phase=0.0):
    """DCO phase (cycles, 0 to 1) at each retiming edge, with the tank's sine started at tank_phase degrees."""
    retimed = np.asarray(retimed, float)
    if retimed.ndim != 1 or retimed.size == 0 or not np.all(np.isfinite(retimed)):
        raise BlockError("DCO phases need one finite retiming edge or more")
    if isinstance(tank_phase, bool) or not isinstance(tank_phase, (int, float)) or not math.isfinite(tank_phase):
        raise BlockError(f"bad tank phase {tank_phase!r}")
    return np.mod(retimed * TARGET_HZ + tank_phase / 360, 1.0)


def wrap_gaps(phases, errors):
    """(low, high) phases in cycles of each gap between neighbouring releases, sorted cyclically by the
    DCO phase, across which the first-edge error rises; high is above low, past 1 where the gap wraps."""
    phases, errors = np.asarray(phases, float), np.asarray(errors, float)
    if phases.ndim != 1 or phases.size < 2 or phases.shape != errors.shape:
        raise BlockError("the wrap needs two or more releases, one error each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(errors))) or np.any((phases < 0) | (phases >= 1)):
        raise BlockError("phases must lie in 0..1 and errors be finite")
    order = np.argsort(phases)
    phases, errors = phases[order], errors[order]
    following = np.append(phases[1:], phases[0] + 1)
    rising = np.roll(errors, -1) > errors
    gaps = [(float(low), float(high)) for low, high in zip(phases[rising], following[rising])]
    if not gaps:
        raise BlockError("the first-edge error rises across no gap of the DCO phase")
    return gaps


def _slots(retimed, walk):
    """Half reference periods from the reference source's start to the source edge before each
    retiming edge, and the buffer's delay from that edge, in a release run at walk. The buffer must
    take less than half a period."""
    retimed = np.asarray(retimed, float)
    if retimed.ndim != 1 or retimed.size < 2 or not np.all(np.isfinite(retimed)):
        raise BlockError("the sweep needs the retiming edges of two releases or more")
    if not (isinstance(walk, (int, float)) and math.isfinite(walk) and 0 < walk < 1):
        raise BlockError(f"bad walk {walk!r}")
    half = (PERIOD + walk / TARGET_HZ / 4) / 2
    slots = np.floor((retimed - RELEASE_START / 2) / half)
    if slots[0] < 0 or np.any(np.diff(slots) != 8):
        raise BlockError("the retiming edges do not come every four reference periods")
    return slots, retimed - RELEASE_START / 2 - slots * half


def sweep_plan(retimed, walk, low, high, step=RELEASE_SWEEP_STEP, runs=RELEASE_SWEEP_RUNS):
    """Runs that step the DCO phase at the release from one step below low to one step beyond high
    (cycles), predicted from the retiming edges of a run at `walk`: each run's tank phase (degrees),
    walk (the step in DCO periods) and the phases its releases will meet (cycles, 0 to 1).

    A release's source edge keeps its place in the reference's edges, so a change of walk moves it by
    its count of periods times the change of drift. The buffer's delay is taken from a line through
    the measured run's releases."""
    slots, delays = _slots(retimed, walk)
    if not (math.isfinite(low) and math.isfinite(high) and low < high <= low + 1):
        raise BlockError(f"no gap from {low!r} to {high!r}")
    if not (0 < step and math.isfinite(step) and isinstance(runs, int) and runs >= 1):
        raise BlockError(f"bad step {step!r} or run count {runs!r}")
    cycle = step * TARGET_HZ
    count = math.ceil((high - low) / cycle) + 3
    planned = low - cycle + cycle * np.arange(count)
    if count < runs:
        raise BlockError(f"{count} releases for {runs} runs")
    line = np.polyfit(np.arange(slots.size), delays, 1)
    half = (PERIOD + cycle / TARGET_HZ / 4) / 2
    plans = []
    for chunk in np.array_split(planned, runs):
        index = np.arange(chunk.size)
        edges = RELEASE_START / 2 + np.polyval(line, index) + (slots[0] + 8 * index) * half
        tank_phase = 360 * float(np.mod(chunk[0] - edges[0] * TARGET_HZ, 1.0))
        plans.append(dict(tank_phase=tank_phase, walk=cycle, phases=release_phases(edges, tank_phase)))
    return plans


def sweep_coverage(phases, low, high, spacing=RELEASE_SWEEP_SPACING):
    """Largest spacing (s) of the measured sweep phases (cycles) across the gap from low to high;
    raises unless a release lies at or beyond each end and neighbours lie no further apart than spacing."""
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise BlockError("the sweep's coverage needs two or more finite phases")
    if not (math.isfinite(low) and math.isfinite(high) and low < high < low + 1):
        raise BlockError(f"no gap from {low!r} to {high!r}")
    middle = (low + high) / 2
    unwrapped = np.sort(middle + np.mod(phases - middle + 0.5, 1.0) - 0.5)
    below, above = unwrapped[unwrapped <= low], unwrapped[unwrapped >= high]
    if below.size == 0 or above.size == 0:
        raise BlockError(f"the sweep from {unwrapped[0]:.4f} to {unwrapped[-1]:.4f} cycles does not reach both "
                         f"ends of the gap {low:.4f} to {high:.4f}")
    across = unwrapped[(unwrapped >= below[-1]) & (unwrapped <= above[0])]
    largest = float(np.max(np.diff(across))) / TARGET_HZ
    if largest > spacing:
        raise BlockError(f"the sweep leaves {largest * 1e12:.2f} ps between releases across the gap "
                         f"{low:.4f} to {high:.4f} cycles (bound {spacing * 1e12:.1f} ps)")
    return largest


def raced_errors(errors, dco_period, tolerance=RACE_TOLERANCE):
    """Errors of the releases whose first edge lies more than a DCO period and the tolerance above the
    lowest, in rising order."""
    try:
        errors = np.asarray(errors, float)
    except (TypeError, ValueError) as error:
        raise BlockError(f"unreadable first-edge errors: {error}") from None
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise BlockError("races need one finite first-edge error or more")
    if isinstance(dco_period, bool) or not isinstance(dco_period, (int, float)) \
            or not (math.isfinite(dco_period) and dco_period > 0):
        raise BlockError(f"bad DCO period {dco_period!r}")
    return np.sort(errors[errors > errors.min() + dco_period + tolerance])


def count_races(errors, dco_period, tolerance=RACE_TOLERANCE):
    """Races among the releases at one code, and the largest raced error (None when none)."""
    raced = raced_errors(errors, dco_period, tolerance)
    return int(raced.size), (float(raced[-1]) if raced.size else None)


def centre_code(codes, errors, top=(1 << RELEASE_CODE_BITS) - 1):
    """The code at which the mean first-edge error crosses zero, on the line through the codes' means,
    piecewise; the error must rise with the code and change sign inside the range."""
    codes = np.asarray(codes, float)
    means = np.asarray([np.mean(e) for e in errors], float)
    if codes.size < 2 or codes.size != means.size or np.any(np.diff(codes) <= 0):
        raise BlockError("two or more rising codes are needed, each with its errors")
    if np.any(np.diff(means) <= 0):
        raise BlockError(f"the first-edge error does not rise with the code: {means * 1e12} ps")
    if not means[0] <= 0 <= means[-1]:
        raise BlockError(f"no code from {codes[0]:g} to {codes[-1]:g} centres the first edge "
                         f"({means[0] * 1e12:.0f} to {means[-1] * 1e12:.0f} ps)")
    return int(min(max(round(float(np.interp(0.0, means, codes))), 0), top))


# decks

def _dco_lines(netlist, coarse, medium, fine, prop_units, bb_node=None, sense_tank=False, coil=True):
    lines = dco.dco_netlist_lines(netlist, coarse, medium, fine, prop_units, 0)
    out, seen = [], set()
    for line in lines:
        words = line.split()
        if words and words[0] == "xprop" and bb_node:
            words[5] = bb_node
            line = " ".join(words)
            seen.add("xprop")
        if words and words[0] == "xcoil":
            seen.add("xcoil")
            if not coil:
                continue
            if sense_tank:
                line = "xcoil out_p out_n tank_ct coil"
                out.append("vtank_sense VDD tank_ct 0")
        out.append(line)
    if "xcoil" not in seen or (bb_node and "xprop" not in seen):
        raise BlockError("the DCO lines lack the coil or the proportional bank")
    return out


def _bias_line(netlist):
    """The bias cell enabled, whether or not it has an enable port."""
    try:
        ports = subckt_ports(netlist, "bias")
    except MeasureError as error:
        raise BlockError(str(error)) from error
    nodes = {"VDD": "VDD", "VSS": "VSS", "vbn": "vbn", "vbn_dco": "vbn_dco", "en": "VDD"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BlockError(f"the bias cell has ports {', '.join(unknown)} that the bench does not drive")
    return "xbias " + " ".join(nodes[port] for port in ports) + " bias"


def _header(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', ""]


def _tran(step, stop, saves, klu=True, trtol=50, before_run=()):
    solver = " klu" if klu else ""
    return [f".options method=trap reltol=1e-4 trtol={trtol:g}{solver}",
            f".tran {step:g} {stop:.6e} 0 {step:g}",
            f".save {' '.join(saves)}",
            ".control", *before_run, "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"wrdata {DATA_FILE} {' '.join(saves)}", ".endc", ".end"]


def wake_enable():
    """The enable's source for a wake from standby at dco.STANDBY_S, as the DCO bench wakes it."""
    return f"PWL(0 0 {dco.STANDBY_S:g} 0 {dco.STANDBY_S + dco.BB_EDGE_S:g} {{vdd}})"


# The operating point's own difference of vbn_dco against vbn (the filter's leakage) is kept while
# the preset holds the filter.
PRESET_CONTROL = ("op", "let preset_offset = v(vbn_dco) - v(vbn)", "alter vpreset_offset dc = $&preset_offset")


def preset_lines(release, edge=50e-12):
    """vbn_dco held through PRESET_ON_OHM to a copy of vbn, offset as PRESET_CONTROL sets it, from just
    after the operating point to `release`."""
    if not release > 2 * edge:
        raise BlockError(f"the preset cannot end at {release:g} s")
    control = [(0.0, 0), (edge, 1), (release - edge, 1), (release, 0)]
    return ["* tail filter preset to its running value: a copy of vbn that does not load it",
            "epreset preset_copy 0 vbn 0 1",
            "vpreset_offset preset preset_copy 0",
            "spreset preset vbn_dco preset_control 0 preset_switch",
            f".model preset_switch sw vt=0.5 vh=0 ron={PRESET_ON_OHM:g} roff=1e12",
            f"vpreset_control preset_control 0 PWL({_pwl(control)})"]


def _kick_source():
    return ["* start-up kick", f"ikick out_n out_p {dco.KICK}"]


def _pwl(points):
    return " ".join(f"{t:.13e} {v}" for t, v in points)


class Runs:
    """One corner's runs in one folder, at most `workers` ngspice runs at once.

    Every run, the DCO bench's included, goes through the pool, so that no more than `workers`
    simulators run at once; nothing waits on the pool from inside it.
    """

    def __init__(self, header, netlist, folder, workers=WORKERS):
        self.header, self.netlist = str(header), str(netlist)
        self.folder = Path(folder)
        # first unit's control, by its enable PMOS: an extraction names alike units' nets by place
        node = drain_on_gate(netlist, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p0").lower()
        self.control = f"v(xprop.{node})"
        self.dco_folder = self.folder / "dco"
        self.count = 0
        self.pool = ThreadPoolExecutor(max_workers=workers)

    def submit(self, name, text, columns):
        def job():
            data, _ = run_ngspice(self.folder, name, text)
            return read_wrdata(data, columns)
        return self.call(job)

    def call(self, function, *args):
        self.count += 1
        return self.pool.submit(function, *args)

    # DCO bank from the DCO bench's AC sweeps and transients
    def band_edges(self):
        """Every band's bottom (medium 0, fine 47) and top (medium 31), in one AC run.

        An AC setting costs an operating point (about 2 CPU seconds), so the tops are run on SPAN_BANDS
        only; the medium span of the others follows span / f^3, interpolated in the code.
        """
        settings = [(k, 0, FINE_MID, 0, 0) for k in range(COARSE_CODES)]
        settings += [(k, MEDIUM_UNITS, FINE_MID, 0, 0) for k in SPAN_BANDS]
        future = self.call(dco.ac_resonances, self.header, self.netlist, self.dco_folder, "ac_bands", settings,
                           [dco.AC_WIDE] * len(settings))

        def result():
            found = future.result()
            bottoms = np.array(found[:COARSE_CODES])
            return bottoms, band_tops(bottoms, SPAN_BANDS, found[COARSE_CODES:])
        return result

    def lock_band_codes(self, coarse, bottom_ac, top_ac):
        """The lock band's medium codes at MEDIUM_POINTS and its fine ends at medium 16, in one AC run."""
        guesses = np.interp(MEDIUM_POINTS, [0, MEDIUM_UNITS], [bottom_ac, top_ac])
        settings = [(coarse, m, FINE_MID, 0, 0) for m in MEDIUM_POINTS]
        settings += [(coarse, MEDIUM_MID, f, 0, 0) for f in (0, FINE_UNITS)]
        middle = float(np.interp(MEDIUM_MID, MEDIUM_POINTS, guesses))
        windows = dco.narrow_windows(list(guesses) + [middle, middle])
        future = self.call(dco.ac_resonances, self.header, self.netlist, self.dco_folder, "ac_lock_band", settings,
                           windows)

        def result():
            found = future.result()
            medium = np.interp(np.arange(MEDIUM_UNITS + 1), MEDIUM_POINTS, found[:len(MEDIUM_POINTS)])
            return medium, found[len(MEDIUM_POINTS):]
        return result

    def resonances(self, name, settings, windows):
        future = self.call(dco.ac_resonances, self.header, self.netlist, self.dco_folder, name, settings, windows)
        return future.result

    def settled(self, code):
        """Frequency of the DCO bench's settled run at (coarse, medium, fine), proportional units off."""
        future = self.call(dco.settled_run, self.header, self.netlist, self.dco_folder, tuple(code))
        return lambda: future.result()[1]["frequency"]

    def settled_pair(self, first, second):
        """Settled runs at two codes; a function that waits for both frequencies."""
        pair = [self.settled(first), self.settled(second)]
        return lambda: [frequency() for frequency in pair]

    # twin runs at the lock codes: impulse sensitivity, proportional step and its first cycle, and the
    # settled frequency that the wake is read against
    def twins(self, codes, units, frequency):
        period = 1 / frequency
        spacing = (KICK_CYCLES + 1 / KICK_PHASES) * period
        times = np.array([KICK_START + period / 2 + k * spacing for k in range(2 * KICK_PHASES)])
        step_time = times[-1] + STEP_SPACINGS * spacing
        window = (step_time + dco.TWIN_SETTLE_S, step_time + dco.TWIN_SETTLE_S + dco.TWIN_WINDOW_S)
        stop = max(window[1], step_time + 1e-9 + PERIOD) + 50e-12
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        common = _header("DCO twin runs at the lock codes", self.header, self.netlist)
        common += dco.dco_netlist_lines(self.netlist, codes["coarse"], codes["medium"], codes["fine"], units, 0,
                                        bb_node="bb")
        common = [("xcoil out_p out_n tank_ct coil\nvtank_sense VDD tank_ct 0" if line.split()[:1] == ["xcoil"]
                   else line) for line in common]
        if not any(line.startswith("xcoil out_p out_n tank_ct") for line in common):
            raise BlockError("the DCO lines lack the coil")
        common += _kick_source() + [
            "* bb through two inverters of the kit's devices", *dco.BB_DRIVER] + preset_lines(PRESET_RELEASE)
        saves = ["v(out_p)", "v(out_n)", "v(tap_p)", "v(tap_n)", "i(vtank_sense)", "v(vbn)", "v(vbn_dco)",
                 self.control]
        edge = 50e-12
        futures = {}
        # Both runs hold the same source corners, the twin's at zero: the corners are breakpoints, and
        # with different breakpoints the two runs' time points fall apart and the edges' interpolation
        # errors, several fs, no longer cancel.
        for name, kicked in (("twin", False), ("kicked", True)):
            lines = list(common)
            for node, chosen in (("out_p", times[:KICK_PHASES]), ("tap_p", times[KICK_PHASES:])):
                points = [(0.0, 0)]
                for t in chosen:
                    points += [(t - KICK_WIDTH / 2, 0), (t, peak if kicked else 0), (t + KICK_WIDTH / 2, 0)]
                lines.append(f"ikick_{node} 0 {node} PWL({_pwl(points)})")
            high = "{vdd}" if kicked else 0
            # no corner at the stop time, where ngspice would write the last point twice
            bb = [(0.0, 0), (step_time - edge, 0), (step_time, high)]
            lines.append(f"vbb_source bb_source 0 PWL({_pwl(bb)})")
            lines += _tran(STEP, stop, saves, trtol=DCO_TRTOL, before_run=PRESET_CONTROL)
            futures[name] = self.submit(f"{name}_c{codes['coarse']}_m{codes['medium']}_f{codes['fine']}_p{units}",
                                        "\n".join(lines), ["time"] + saves)

        def result():
            return twin_analysis(futures["twin"].result(), futures["kicked"].result(), times, step_time, window,
                                 self.control)
        return result

    # wake from standby at the lock codes
    def bypass_opening(self):
        """Time from the wake to the opening of the bias filter's bypass, in a run of the bias cell alone."""
        wake_at = dco.STANDBY_S
        lines = _header("bias filter bypass after a wake", self.header, self.netlist)
        lines += ["vdd VDD 0 {vdd}", "vss VSS 0 0", f"ven en 0 {wake_enable()}", "xbias VDD VSS vbn vbn_dco en bias"]
        saves = ["v(xbias.short)"]
        # no time point at the stop, where ngspice would write the last point twice
        lines += _tran(BIAS_STEP, wake_at + WAKE_OPENING_LATEST + BIAS_STEP / 2, saves, klu=False)
        future = self.submit("bypass", "\n".join(lines), ["time"] + saves)
        return lambda: bypass_opening(future.result()["time"], future.result()["v(xbias.short)"], wake_at)

    def wake(self, codes, units, opening):
        """Frequency 50 ns after a wake from standby, as the DCO bench reads it, and once the core has
        followed the opening of the bias filter's bypass, expected `opening` after the wake."""
        wake_at, width = dco.STANDBY_S, dco.WAKE_WINDOW_S
        stop = wake_at + max(dco.WAKE_AFTER_S + width / 2, opening + WAKE_BYPASS_SETTLE + width) + 0.2e-9
        lines = _header(f"DCO woken at {codes['coarse']} {codes['medium']} {codes['fine']}", self.header, self.netlist)
        lines += dco.dco_netlist_lines(self.netlist, codes["coarse"], codes["medium"], codes["fine"], units, 0,
                                       enable=wake_enable())
        lines += ["* start-up kick at the wake", f"ikick out_n out_p PULSE(0 8m {wake_at:g} 10p 10p 100p)"]
        saves = ["v(out_p)", "v(out_n)", "v(xbias.short)"]
        lines += _tran(STEP, stop, saves, trtol=DCO_TRTOL)
        future = self.submit(f"wake_c{codes['coarse']}_m{codes['medium']}_f{codes['fine']}_p{units}",
                             "\n".join(lines), ["time"] + saves)

        def result():
            wave = future.result()
            return wake_reads(wave["time"], wave["v(out_p)"] - wave["v(out_n)"], wave["v(xbias.short)"], wake_at)
        return result

    # device noise at the cycle's bias points, weighted by the sensitivities
    def weighted_noise(self, codes, units, isf, frequency, low_hz=1e6):
        """Noise of sum_n h_n(phase) i_n at each bias point, with the tank nodes held by sources.

        The coil is left out of these runs: held nodes make its series resistance a short at low
        frequencies. Its loss is added from its admittance at the oscillation frequency.
        """
        phases = isf["sample_phases"]
        gains = {
            "out_p": periodic_sample(*isf["out"], phases),
            "out_n": periodic_sample(*isf["out"], phases + 0.5),
            "tap_p": periodic_sample(*isf["tap"], phases),
            "tap_n": periodic_sample(*isf["tap"], phases + 0.5),
        }
        lines = _header("DCO device noise at bias points", self.header, self.netlist)
        params = []
        for node in gains:
            params.append(f".param v_{node} = {isf['bias'][node][0]:.9g} h_{node} = {gains[node][0]:.9g}")
        lines += params
        lines += _dco_lines(self.netlist, codes["coarse"], codes["medium"], codes["fine"], units, "VSS",
                            coil=False)
        chain = "0"
        for index, node in enumerate(gains):
            lines.append(f"vhold_{node} {node} 0 DC {{v_{node}}}" + (" AC 1" if index == 0 else ""))
            lines.append(f"hprobe_{node} probe{index} {chain} vhold_{node} {{h_{node}}}")
            chain = f"probe{index}"
        control = [".control"]
        for point in range(len(phases)):
            for node in gains:
                control.append(f"alterparam v_{node} = {isf['bias'][node][point]:.9g}")
                control.append(f"alterparam h_{node} = {gains[node][point]:.9g}")
            # One analysis gives both frequencies, which halves the operating points. The spectrum is
            # in plot noise1 only while the earlier plots are destroyed.
            control += ["reset", f"noise v({chain}) vhold_out_p lin 2 {low_hz:.6e} {frequency:.6e}",
                        "setplot noise1", "let low_point = onoise_spectrum[0]", "let white_point = onoise_spectrum[1]",
                        f"echo white {point} $&white_point >> noise_points.txt",
                        f"echo low {point} $&low_point >> noise_points.txt", "destroy all"]
        control += ["let done = 1", f"wrdata {DATA_FILE} done", ".endc", ".end"]
        lines += control
        folder = self.folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "noise_points.txt").unlink(missing_ok=True)
        future = self.call(run_ngspice, folder, "dco_noise", "\n".join(lines))

        def result():
            future.result()
            return read_noise_points(folder / "noise_points.txt", len(phases))
        return result

    def coil_conductance(self, frequency):
        future = self.call(differential_admittance, self.folder, "coil", ["xcoil a b ct coil"], frequency,
                           self.header)
        return future.result

    # reference buffer, detector and proportional bank: loop delay and edge slews
    def reference_path(self, tap_volts):
        cycles = REFERENCE_CYCLES
        start = 1e-9
        edge = 187.5e-12
        ref = [(0.0, 0.4)]
        for k in range(cycles + 1):
            t0 = start + k * PERIOD
            ref += [(t0, 0.0), (t0 + edge, 0.8), (t0 + PERIOD / 2, 0.8), (t0 + PERIOD / 2 + edge, 0.0)]
        # the buffer inverts: ref_clock rises at the falling mid-crossing of ref_in
        ref_clock_rise = [start + k * PERIOD + PERIOD / 2 + edge / 2 for k in range(cycles + 1)]
        fb = [(0.0, 0)]
        guess = 140e-12
        for k, rise in enumerate(ref_clock_rise[:-1]):
            mid = rise + guess + (80e-12 if k % 2 else -80e-12)
            fb += [(mid - 25e-12, 0), (mid + 25e-12, "{vdd}"), (mid + PERIOD / 2 - 25e-12, "{vdd}"),
                   (mid + PERIOD / 2 + 25e-12, 0)]
        stop = start + cycles * PERIOD
        enables = " ".join(["VDD"] * 16)
        lines = _header("reference path to the proportional units", self.header, self.netlist)
        lines += ["vdd VDD 0 {vdd}", "vss VSS 0 0",
                  f"vref ref_source 0 PWL({_pwl(ref)})", "rref ref_source ref_in 50",
                  f"vfb fb_source 0 PWL({_pwl(fb)})", "rfb fb_source fb 300", "cwire_fb fb VSS 15f",
                  "xref VDD VSS ref_in ref_clock ref_buffer",
                  "xlogic_clock VDD VSS ref_clock clock_logic logic_clock_div",
                  "xdetector VDD VSS ref_clock fb bb bb_prev bang_bang_detector",
                  f"xprop VDD VSS tap_p tap_n bb {enables} dco_prop_bank",
                  "* tank taps held at their mean level",
                  f"vtap_p tap_p 0 {tap_volts:.6g}", f"vtap_n tap_n 0 {tap_volts:.6g}",
                  "cwire_bb bb VSS 20f", "cwire_ref_clock ref_clock VSS 15f", "cload_bb_prev bb_prev VSS 5f",
                  "cload_clock_logic clock_logic VSS 5f"]
        saves = ["v(ref_in)", "v(ref_clock)", "v(bb)", self.control]
        # trtol as in the DCO runs: the cap_cmim series resistors of the proportional units
        # otherwise cut the step far below the detector's 4 ps
        lines += [".options method=trap reltol=1e-4 trtol=50", f".tran 2p {stop:.6e} 0 4p", f".save {' '.join(saves)}",
                  ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"wrdata {DATA_FILE} {' '.join(saves)}", ".endc", ".end"]
        future = self.submit("reference_path", "\n".join(lines), ["time"] + saves)

        def result():
            wave = future.result()
            t = wave["time"]
            vdd = float(np.max(wave["v(ref_clock)"]))
            keep = t > start + REFERENCE_SETTLE_CYCLES * PERIOD
            ref_edges = crossings(t[keep], wave["v(ref_clock)"][keep], vdd / 2, "rise")
            ref_falls = crossings(t[keep], wave["v(ref_clock)"][keep], vdd / 2, "fall")
            control = np.concatenate([crossings(t[keep], wave[self.control][keep], vdd / 2, edge)
                                      for edge in ("rise", "fall")])
            bb_edges = np.concatenate([crossings(t[keep], wave["v(bb)"][keep], vdd / 2, edge)
                                       for edge in ("rise", "fall")])
            return dict(prop_delay=paired_delay(ref_edges, np.sort(control)),
                        retime_delay=retime_delay(ref_edges, ref_falls, np.sort(control)),
                        bb_delay=paired_delay(ref_edges, np.sort(bb_edges)),
                        reference_slew=slew_at(t[keep], wave["v(ref_in)"][keep], 0.4))
        return result

    # node noise at the switching point of the first stage of each timing path
    def stage_noise(self, low_hz=1e4, high_hz=1e11):
        decks = {
            "buffer": (["vref ref_source 0 DC 0.4 AC 1", "rref ref_source ref_in 50",
                        "xref VDD VSS ref_in ref_clock ref_buffer", "cwire_ref_clock ref_clock VSS 15f",
                        "xdetector VDD VSS ref_clock fb_low bb bb_prev bang_bang_detector", "vfb_low fb_low 0 0"],
                       None, "xref.gain_out", "vref"),
            "detector": (["vref ref_low 0 0", "vfb fb 0 DC 0.6 AC 1",
                          "xdetector VDD VSS ref_low fb bb bb_prev bang_bang_detector"],
                         "vfb", "xdetector.fb_b", "vfb"),
            "divider": ([_bias_line(self.netlist), "vcm in_n 0 DC {vdd-0.3}", "vin in_p 0 DC {vdd-0.3} AC 1",
                         "xconvert VDD VSS in_p in_n clock_div vbn cml_to_cmos",
                         "xdiv16 VDD VSS clock_div VSS fb tspc_div16"],
                        "vin", "xconvert.amp_b", "vin"),
        }
        futures = {}
        for name, (body, sweep, node, source) in decks.items():
            lines = _header(f"{name} noise at its switching point", self.header, self.netlist)
            lines += ["vdd VDD 0 {vdd}", "vss VSS 0 0"] + body + [".control"]
            if sweep:
                lines += [f"dc {sweep} 0 1.3 0.002",
                          "let half = v(VDD)[0] / 2", "let trip = -1",
                          f"meas dc trip when v({node})=$&half cross=1",
                          "if trip < 0", "echo error: no switching point found", "end",
                          f"alter {sweep} dc = $&trip"]
            lines += [f"noise v({node}) {source} dec 10 {low_hz:g} {high_hz:g}", "setplot noise1",
                      "let output = onoise_spectrum", "let input = inoise_spectrum",
                      f"wrdata {DATA_FILE} output input", ".endc", ".end"]
            folder = self.folder
            futures[name] = self.call(run_ngspice, folder, f"noise_{name}", "\n".join(lines))

        def result():
            referred = {}
            for name, future in futures.items():
                data, _ = future.result()
                table = np.loadtxt(data, ndmin=2)
                if table.shape[1] != 4:
                    raise BlockError(f"noise_{name}: {table.shape[1]} columns, 4 expected")
                referred[name] = input_referred_rms(table[:, 0], table[:, 1], table[:, 3], low_hz, high_hz)
            return referred
        return result

    # divider release against the reference edge
    def release_run(self, name, codes, walk, bias, tank_phase=0.0):
        """Releases at codes in turn, the reference slowed by walk DCO periods a release, the buffer's
        coupled input started at bias and the tank's sine at tank_phase degrees; a function that waits
        for (retiming edges, first feedback edges, codes, wave)."""
        if isinstance(tank_phase, bool) or not isinstance(tank_phase, (int, float)) or not math.isfinite(tank_phase):
            raise BlockError(f"{name}: bad tank phase {tank_phase!r}")
        dco_period = 1 / TARGET_HZ
        drift = walk * dco_period / 4
        period = PERIOD + drift
        releases = len(codes)
        stop = RELEASE_START + (4 * releases + 2) * period
        request = [(0.0, 0.0)]
        bits = {bit: [(0.0, 0.0)] for bit in range(RELEASE_CODE_BITS)}
        # the logic's flop takes the request on clock_logic, every other reference edge; the request
        # changes between edges, so the flop holds it two reference cycles and drops it two
        for index, code in enumerate(codes):
            up = RELEASE_START + 4 * index * period + period / 2
            request += [(up - 25e-12, 0.0), (up + 25e-12, "{vdd}"), (up + 2 * period - 25e-12, "{vdd}"),
                        (up + 2 * period + 25e-12, 0.0)]
            # The code changes while the dividers are held, whichever edges clock_logic takes: a
            # capacitor switched under a released delay kicks its node and glitches run.
            change = up + period / 2
            for bit in range(RELEASE_CODE_BITS):
                level = "{vdd}" if (code >> bit) & 1 else 0.0
                bits[bit] += [(change - 25e-12, bits[bit][-1][1]), (change + 25e-12, level)]
        lines = _header("divider release against the reference edge", self.header, self.netlist)
        if "PDK_ROOT" not in os.environ:
            raise BlockError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
        lines += [f'.include "{Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS}"', "vdd VDD 0 {vdd}", "vss VSS 0 0", _bias_line(self.netlist),
                  "* tank stand-in",
                  f"vtank_p tank_p 0 SIN({{vdd}} {RELEASE_TANK_AMPLITUDE:g} {TARGET_HZ:.9e} 0 0 {tank_phase:.9f})",
                  f"vtank_n tank_n 0 SIN({{vdd}} {-RELEASE_TANK_AMPLITUDE:g} {TARGET_HZ:.9e} 0 0 {tank_phase:.9f})",
                  f"rtank_p tank_p out_p {RELEASE_TANK_OHM:g}", f"rtank_n tank_n out_n {RELEASE_TANK_OHM:g}",
                  "* reference path",
                  f"vref ref_source 0 PWL({loop.reference_pwl(RELEASE_START / 2, stop, drift=drift)})",
                  "rref ref_source ref_in 50",
                  "xref VDD VSS ref_in ref_clock ref_buffer",
                  "xlogic_clock VDD VSS ref_clock clock_logic logic_clock_div",
                  "cwire_ref_clock ref_clock VSS 15f", "cwire_clock_logic clock_logic VSS 10f",
                  "* the logic's output flop, its buffer and the route to the analog top",
                  f"vrequest request_d 0 PWL({_pwl(request)})",
                  "* the flop's reset holds it through the operating point",
                  f"vreset reset_b 0 PWL(0 0 {RELEASE_START / 4:g} 0 {RELEASE_START / 4 + 50e-12:g} {{vdd}})",
                  "xflop request_q request_qn clock_logic request_d reset_b VDD VSS sg13g2_dfrbp_1",
                  "xbuffer request_buffered request_q VDD VSS sg13g2_buf_4",
                  "rroute request_buffered request 100", "croute request VSS 20f"]
        lines += [f"vcode{bit} d{bit} 0 PWL({_pwl(bits[bit])})" for bit in range(RELEASE_CODE_BITS)]
        lines += ["* release and dividers as the top wires them",
                  "xrelease VDD VSS ref_clock request " + " ".join(f"d{bit}" for bit in range(RELEASE_CODE_BITS))
                  + " run_release divider_release",
                  "cwire_run_release run_release VSS 10f",
                  "xdiv2 VDD VSS out_p out_n div_p div_n vbn run_release cml_div2",
                  "xconvert VDD VSS div_p div_n clock_div vbn cml_to_cmos",
                  "xdiv16 VDD VSS clock_div run_release fb tspc_div16",
                  "xtap VDD VSS fb count_tap counter_div2",
                  "xdetector VDD VSS ref_clock fb bb bb_prev bang_bang_detector",
                  "cwire_fb fb VSS 15f", "cwire_count_tap count_tap VSS 10f", "cwire_bb bb VSS 20f"]
        lines += [f".ic v(xref.bias_in)={bias:.6f}"]
        saves = ["v(ref_clock)", "v(run_release)", "v(fb)", "v(div_p)", "v(div_n)"]
        lines += _tran(STEP, stop, saves)
        future = self.submit(name, "\n".join(lines), ["time"] + saves)

        def result():
            wave = future.result()
            t = wave["time"]
            vdd = float(np.max(wave["v(ref_clock)"]))
            ref = crossings(t, wave["v(ref_clock)"], vdd / 2, "rise")
            runs = crossings(t, wave["v(run_release)"], vdd / 2, "rise")
            fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
            if runs.size != releases:
                raise BlockError(f"{name}: {runs.size} releases of the dividers, {releases} requested")
            retimed, first = [], []
            for run in runs:
                before = ref[ref < run]
                after = fb[fb > run]
                if before.size == 0 or after.size == 0:
                    raise BlockError(f"{name}: no retiming edge or no feedback edge about the release at {run:.4g} s")
                retimed.append(before[-1])
                first.append(after[0])
            return np.array(retimed), np.array(first), list(codes), wave
        return result

    def release(self, vdd):
        """First feedback edge against its reference edge over the code and the DCO phase: the fit
        run's codes, then runs at the code that centres the edge, each placed on the secant through the
        last run and the fit's code on the other side of zero, until the mean lies within the spacing
        of the phases. The centre run of smallest mean is then swept across its wrap.

        The first edge falls on a DCO edge, so at one code its error is a sawtooth of one DCO period
        over the DCO phase at the release, and its worst is half a period beyond its mean. The figure
        is that, or the worst sampled in the chosen centre run and the sweep where it is larger."""
        dco_period = 1 / TARGET_HZ
        centre_walk = 1 / RELEASE_CENTRE_RELEASES
        chain = ThreadPoolExecutor(max_workers=1)

        def centre():
            bias = loop.reference_bias(self.header, self.netlist, self.folder / "release_reference", vdd,
                                       RELEASE_START / 2)["bias_v"]
            fit_codes = [code for _ in range(4) for code in RELEASE_FIT_CODES]
            retimed, first, codes, _ = self.release_run("release_fit", fit_codes,
                                                        RELEASE_FIT_WALK / len(RELEASE_FIT_CODES), bias)()
            errors = first_edge_errors(retimed, first, dco_period)
            low, high = (errors[np.array(codes) == code] for code in RELEASE_FIT_CODES)
            code = centre_code(RELEASE_FIT_CODES, [low, high])
            runs = []
            for attempt in range(RELEASE_CENTRE_RUNS):
                retimed, first, _, wave = self.release_run(f"release_centre{attempt}", [code] * RELEASE_CENTRE_RELEASES,
                                                           centre_walk, bias)()
                centred = first_edge_errors(retimed, first, dco_period)
                runs.append((code, centred, first, wave, retimed))
                mean = float(np.mean(centred))
                if abs(mean) <= dco_period / (2 * RELEASE_CENTRE_RELEASES) or attempt == RELEASE_CENTRE_RUNS - 1:
                    break
                if mean > 0:
                    code = centre_code((RELEASE_FIT_CODES[0], code), [low, centred])
                else:
                    code = centre_code((code, RELEASE_FIT_CODES[1]), [centred, high])

            # phase sweep across the chosen run's wrap, every run submitted before any is waited on
            chosen = min(runs, key=lambda run: abs(float(np.mean(run[1]))))
            gaps = wrap_gaps(release_phases(chosen[4]), chosen[1])
            plans = [(gap, plan) for gap in gaps for plan in sweep_plan(chosen[4], centre_walk, *gap)]
            waiting = [(gap, plan, self.release_run(f"release_sweep{index}", [chosen[0]] * plan["phases"].size,
                                                    plan["walk"], bias, plan["tank_phase"]))
                       for index, (gap, plan) in enumerate(plans)]
            swept = [(gap, plan, wait()[:2]) for gap, plan, wait in waiting]
            return bias, low, high, runs, chosen, swept
        pending = chain.submit(centre)

        def result():
            bias, low, high, runs, chosen, swept = pending.result()
            chain.shutdown()
            code, errors, first, wave, _ = chosen
            offset = float(np.mean(low))
            if code > RELEASE_FIT_CODES[0]:
                step = (float(np.mean(errors)) - offset) / (code - RELEASE_FIT_CODES[0])
            else:
                step = float(np.mean(high) - offset) / (RELEASE_FIT_CODES[1] - RELEASE_FIT_CODES[0])
            # the centre runs sample the phase evenly, so their span is (n - 1)/n of the sawtooth's
            spread = max(float(np.ptp(run[1])) for run in runs) * RELEASE_CENTRE_RELEASES / (RELEASE_CENTRE_RELEASES - 1)

            # sweep phases from the measured retiming edges, and the coverage of each gap
            sweep_errors, sweep_phases, by_gap, missed = [], [], {}, 0.0
            for gap, plan, (retimed, first_edges) in swept:
                phases = release_phases(retimed, plan["tank_phase"])
                sweep_errors.append(first_edge_errors(retimed, first_edges, dco_period))
                sweep_phases.append(phases)
                by_gap.setdefault(gap, []).append(phases)
                offsets = np.mod(phases - plan["phases"] + 0.5, 1.0) - 0.5
                missed = max(missed, float(np.max(np.abs(offsets))) / TARGET_HZ)
            spacing = max(sweep_coverage(np.concatenate(found), *gap) for gap, found in by_gap.items())
            sweep_errors, sweep_phases = np.concatenate(sweep_errors), np.concatenate(sweep_phases)

            # a raced release leaves the sawtooth, so it goes to the relock grid and not into the worst
            at_code = np.concatenate((errors, sweep_errors))
            races, race_error = count_races(at_code, dco_period)
            raced = raced_errors(at_code, dco_period)
            sampled = float(np.max(np.abs(at_code[~np.isin(at_code, raced)])))
            mean = float(np.mean(errors))
            t = wave["time"]
            level = float(np.max(wave["v(fb)"]))
            # the dividers run from a quarter period before the first feedback edge on, both edges of fb inside
            running = (t > first[0] - PERIOD / 4) & (t < first[0] + 3 * PERIOD / 4)
            return dict(code=code, errors=errors, sampled=sampled, mean=mean,
                        worst=max(sampled, dco_period / 2 + abs(mean)),
                        fit_errors={RELEASE_FIT_CODES[0]: low, RELEASE_FIT_CODES[1]: high},
                        centre_runs=[(run[0], run[1]) for run in runs], bias=bias,
                        offset=offset, step=step, spread=spread,
                        gaps=sorted(by_gap), sweep_errors=sweep_errors, sweep_phases=sweep_phases,
                        sweep_runs=len(swept), sweep_spacing=spacing, sweep_missed=missed,
                        races=races, race_error=race_error, raced=raced,
                        divider_slew=slew_at(t[running], (wave["v(div_p)"] - wave["v(div_n)"])[running], 0.0),
                        feedback_slew=slew_at(t[running], wave["v(fb)"][running], level / 2))
        return result


def differential_admittance(folder, name, element, frequency, header=None):
    """Differential conductance between a and b of element (nodes a, b and a centre ct held at 0 V),
    from an AC run that drives 0.5 A into a and out of b."""
    lines = [f"{name} differential admittance"] + ([f'.include "{header}"'] if header else []) + [""]
    lines += list(element) + ["vct ct 0 0", "ia 0 a dc 0 ac 0.5", "ib 0 b dc 0 ac -0.5", "",
                              ".control", f"ac lin 3 {0.999 * frequency:.9e} {1.001 * frequency:.9e}",
                              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                              "let zr = real(v(a) - v(b))", "let zi = imag(v(a) - v(b))",
                              f"wrdata {DATA_FILE} zr zi", ".endc", ".end"]
    data, _ = run_ngspice(folder, name, "\n".join(lines))
    columns = read_wrdata(data, ["frequency", "zr", "zi"])
    if columns["zr"].size != 3 or abs(columns["frequency"][1] / frequency - 1) > 1e-6:
        raise BlockError(f"{name}: the admittance run did not sweep three points about {frequency:g} Hz")
    return differential_conductance(complex(columns["zr"][1], columns["zi"][1]), 0.5)


def twin_analysis(twin, kicked, times, step_time, window, control):
    """Sensitivities at out_p (first half of the kicks) and tap_p, bias points and tank current, the
    held proportional step and its first cycle, and the settled frequency, from the twin runs."""
    t = twin["time"]
    twin_edges = rising_edges(t, twin["v(out_p)"] - twin["v(out_n)"], KICK_START - 1e-9)
    kicked_edges = rising_edges(kicked["time"], kicked["v(out_p)"] - kicked["v(out_n)"], KICK_START - 1e-9)
    twin_edges, shift = edge_shift(kicked_edges, twin_edges, times[0] - KICK_WIDTH)
    quiet = twin_edges[twin_edges < times[0] - KICK_WIDTH]
    frequency = frequency_from_edges(twin_edges[twin_edges < step_time])
    spacing = times[1] - times[0]
    jumps = twin_jumps(twin_edges, shift, times, times[-1] + spacing)
    phases = kick_phases(twin_edges, times)
    half = times.size // 2
    out = sensitivity(phases[:half], jumps[:half], KICK_CHARGE, frequency)
    tap = sensitivity(phases[half:], jumps[half:], KICK_CHARGE, frequency)
    free, step, spread = twin_step(twin_edges, shift, window[0], window[1], STEP)

    # the first reference cycle after the units switch, against the quiet stretch before the bb edge
    switch = switch_time(kicked["time"], kicked[control], step_time - 0.5e-9)
    kick = first_cycle_kick(twin_edges, shift, switch, PERIOD,
                            (step_time - QUIET_STRETCH, step_time - 50e-12), window)

    # bias points over the last whole cycle before the first kick, tank current over the settled window
    cycle_start = quiet[-2]
    sample_phases = np.arange(half) / half
    at = cycle_start + sample_phases / frequency
    bias = {node: np.interp(at, t, twin[f"v({node})"]) for node in ("out_p", "out_n", "tap_p", "tap_n")}
    settled_from = t[-1] - SETTLED_WINDOW
    settled, settled_spread = dco.checked_window(t, twin["v(out_p)"] - twin["v(out_n)"], settled_from, t[-1], STEP,
                                                 dco.SPREAD_LIMIT_HZ["lock"], "settled twin window")
    whole = twin_edges[twin_edges >= settled_from]
    inside = (t >= whole[0]) & (t <= whole[-1])
    tank_current = float(np.trapezoid(twin["i(vtank_sense)"][inside], t[inside]) / (whole[-1] - whole[0]))
    offset = filter_offset(t, twin["v(vbn)"], twin["v(vbn_dco)"], whole)
    return dict(frequency=frequency, out=out, tap=tap, sample_phases=sample_phases, bias=bias,
                tank_current=tank_current, free=free, step=step, step_spread=spread, settled=settled,
                settled_spread=settled_spread, largest_shift=float(np.max(np.abs(shift))),
                window=(window[0] - step_time, window[1] - step_time), switch_after_edge=switch - step_time,
                share=kick["share"], kick=kick["kick"],
                quiet_drift=kick["drift"], filter_offset=offset)


def filter_offset(time, vbn, vbn_dco, edges):
    """How far the tail filter sits from its running value over whole DCO cycles from edges[0] to
    edges[-1]: the mean of vbn_dco - vbn there, less its value at the operating point (the first
    sample), which the filter's leakage sets. Raises beyond PRESET_LIMIT_V."""
    time, vbn, vbn_dco = (np.asarray(a, float) for a in (time, vbn, vbn_dco))
    edges = np.asarray(edges, float)
    if not (time.shape == vbn.shape == vbn_dco.shape) or time.size < 3 or edges.size < 2:
        raise BlockError("the filter offset needs vbn and vbn_dco over two DCO edges or more")
    if not (np.all(np.isfinite(vbn)) and np.all(np.isfinite(vbn_dco))):
        raise BlockError("vbn or vbn_dco is not finite")
    inside = (time >= edges[0]) & (time <= edges[-1])
    if inside.sum() < 3:
        raise BlockError("no samples between the edges")
    difference = vbn_dco - vbn
    offset = float(np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0])) - difference[0]
    if not abs(offset) <= PRESET_LIMIT_V:
        raise BlockError(f"vbn_dco sits {offset * 1e3:+.3f} mV from its running value in the settled twin window "
                         f"(bound {PRESET_LIMIT_V * 1e3:.2f} mV)")
    return offset


def bypass_opening(time, short, wake_at):
    """Time from wake_at to the one fall of the bypass control `short`, where the bias filter's bypass
    opens."""
    return single_fall(time, short, wake_at, "bypass control", "wake") - wake_at


def wake_reads(time, differential, short, wake_at, after=None, width=None, settle=WAKE_BYPASS_SETTLE):
    """The woken DCO's frequency over a window `after` the wake, and over one starting `settle` after
    the bias filter's bypass opens; both trap-corrected and checked for spread."""
    after = dco.WAKE_AFTER_S if after is None else after
    width = dco.WAKE_WINDOW_S if width is None else width
    time = np.asarray(time, float)
    opening = bypass_opening(time, short, wake_at)
    late = wake_at + opening + settle
    if time[-1] < late + width * 0.999 or time[-1] < wake_at + after + width / 2 * 0.999:
        raise BlockError(f"the wake run stopped at {time[-1]:g} s, before its windows ended")
    early_hz = dco.checked_window(time, differential, wake_at + after - width / 2, wake_at + after + width / 2, STEP,
                                  dco.SPREAD_LIMIT_HZ["wake"], "wake")[0]
    late_hz = dco.checked_window(time, differential, late, late + width, STEP, dco.SPREAD_LIMIT_HZ["wake"],
                                 "wake after the bypass opens")[0]
    return dict(early=early_hz, late=late_hz, opening=opening, after=after, late_after=late - wake_at, window=width)


def worse_wake_error(early_hz, late_hz):
    """The wake error of larger size and the read it came from, 'early' or 'late'."""
    for value in (early_hz, late_hz):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"wake errors must be finite numbers, got {early_hz!r} and {late_hz!r}")
    return (float(early_hz), "early") if abs(early_hz) >= abs(late_hz) else (float(late_hz), "late")


def read_noise_points(path, count):
    """Lines 'white k value' and 'low k value' (V/sqrt(Hz) at the probe, which reads rad/s)."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no noise points in {path}")
    found = {"white": {}, "low": {}}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in found:
            raise BlockError(f"{path}: unreadable line {line!r}")
        try:
            found[words[0]][int(words[1])] = float(words[2])
        except ValueError as error:
            raise BlockError(f"{path}: unreadable line {line!r}") from error
    for kind, values in found.items():
        if sorted(values) != list(range(count)):
            raise BlockError(f"{path}: {len(values)} {kind} bias points, {count} expected")
    values = np.array([[found["white"][k], found["low"][k]] for k in range(count)])
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BlockError(f"{path}: noise that is not finite or negative")
    return values[:, 0] ** 2, values[:, 1] ** 2
