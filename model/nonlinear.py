"""The whole loop stepped reference cycle by reference cycle: plant and logic mirror."""
import math

import numpy as np

from . import logic_mirror as logic
from .linear import dco_cycle_jitter_s
from .plant import DIVIDE, Plant

LOGIC_DIVIDE = 2
SECONDS_PER_HOUR = 3600.0


class LoopError(RuntimeError):
    pass


def make_plant(params, seed, trimmed_release=False, **options):
    """The plant at params; the proportional path keeps its measured delay beyond the falling edge.

    trimmed_release puts the first feedback edge after a release where the release code and the
    measured release model put it; otherwise it lands release_error_s from its reference edge."""
    if trimmed_release and params.release_offset_s is not None:
        options.update(release_offset_s=params.release_offset_s, release_step_s=params.release_step_s,
                       release_spread_s=params.release_spread_s)
    return Plant(params.bank, reference_hz=options.pop("reference_hz", params.reference_hz),
                 detector_jitter_s=options.pop("detector_jitter_s", params.detector_input_jitter_rms_s),
                 seed=seed, dco_cycle_jitter_s=options.pop("dco_jitter_s", dco_cycle_jitter_s(params)),
                 retime_delay_s=params.proportional_delay_s - 0.5 / params.reference_hz,
                 first_cycle_share=params.prop_first_cycle_share, **options)


def logic_cycle(control, plant, standby=0):
    """Two reference cycles with the logic's codes, then the logic edge; the plant's two results."""
    codes = control.outputs()
    arguments = (codes["coarse"], codes["medium"], codes["fine"], codes["prop_units"], codes["dco_enable"],
                 codes["divider_run"])
    first = plant.cycle(*arguments, release_code=codes["release_code"])
    second = plant.cycle(*arguments, release_code=codes["release_code"])
    control.step(second["bb_prev"], second["bb"], len(first["tap_edges"]) + len(second["tap_edges"]), standby)
    return first, second


def lock_codes(table, target_hz, prop_units):
    """Coarse, medium and fine codes of target_hz: the band whose mid-scale lies nearest, as the band
    search and its check choose it, then the medium code that brings the fine code nearest mid-scale."""
    def base(coarse, medium):
        return table.frequency(coarse, medium, 0, prop_units, 0) - prop_units * table.prop_unit_hz / 2

    def centre(coarse):
        return base(coarse, logic.MEDIUM_MID) + logic.FINE_MID * table.fine_unit_hz

    coarse = min(range(32), key=lambda band: abs(centre(band) - target_hz))
    best = None
    for medium in range(32):
        fine = round((target_hz - base(coarse, medium)) / table.fine_unit_hz)
        if not 0 <= fine <= table.fine_units:
            continue
        score = abs(fine - logic.FINE_MID) + 1e-9 * abs(medium - logic.MEDIUM_MID)
        if best is None or score < best[0]:
            best = (score, coarse, medium, fine)
    if best is None:
        raise LoopError(f"no codes reach {target_hz / 1e9:.4f} GHz")
    return best[1:]


def settled_loop(params, seed, settings=None, fine_offset_codes=0.0, settle_cycles=3000, **plant_options):
    """Control and plant in track, locked, after settle_cycles logic cycles from preset codes."""
    plant = make_plant(params, seed, **plant_options)
    control = logic.Control(settings)
    target = DIVIDE * plant.reference_hz
    coarse, medium, fine = lock_codes(params.bank, target - fine_offset_codes * params.bank.fine_unit_hz,
                                      params.prop_units)
    control.start_in_track(coarse, medium, fine, params.prop_units, ratio=_ratio(params))
    plant.drift_hz += fine_offset_codes * params.bank.fine_unit_hz
    plant.set_phase_error(0.0, target)
    for _ in range(settle_cycles):
        logic_cycle(control, plant)
    return control, plant


def _ratio(params):
    return int(round(float(np.mean(params.bank.medium_unit_hz)) / params.bank.fine_unit_hz))


# lock from reset
def lock_from_reset(params, seed, settings=None, reference_hz=None, limit_cycles=40000, fail_first_acquire=False):
    """Logic cycles from reset to the lock flag, with the sequencer's events.

    fail_first_acquire holds the logic's bb pair at 'slow' through the first acquire, so that the medium
    code runs to its top end and the acquire fails there, as a drift beyond the medium span would.
    """
    reference_hz = reference_hz or params.reference_hz
    plant = make_plant(params, seed, trimmed_release=True, reference_hz=reference_hz,
                       release_error_s=params.release_error_worst_s)
    control = logic.Control(settings)
    for cycle in range(1, limit_cycles + 1):
        if (fail_first_acquire and control.state == "ACQUIRE"
                and not any("failure" in event[1] for event in control.events)):
            codes = control.outputs()
            arguments = [codes[name] for name in ("coarse", "medium", "fine", "prop_units", "dco_enable",
                                                   "divider_run")]
            taps = sum(len(plant.cycle(*arguments, release_code=codes["release_code"])["tap_edges"])
                       for _ in range(2))
            control.step(0, 0, taps)
        else:
            logic_cycle(control, plant)
        if control.lock:
            return cycle, control
        if control.state == "FAULT":
            raise LoopError(f"fault from reset at {reference_hz / 1e6:.2f} MHz: {control.events[-8:]}")
    raise LoopError(f"no lock within {limit_cycles} logic cycles at {reference_hz / 1e6:.2f} MHz: "
                    f"{control.events[-8:]}")


def _event_cycle(control, name, last=False):
    cycles = [c for c, state in control.events if state == name]
    if not cycles:
        raise LoopError(f"no {name} in {control.events[-8:]}")
    return cycles[-1] if last else cycles[0]


REFERENCE_SWEEP_HZ = tuple(147e6 + 0.1e6 * step for step in range(61))


def lock_time_s(params, seed=1, settings=None, references_hz=REFERENCE_SWEEP_HZ):
    """Worst lock time from reset over the reference range, and the worst with one recalibration.

    The reference range is swept in 0.1 MHz steps so that a band step of the trim is among the runs.

    The recalibration case adds, to the latest acquire entry seen, the longest failed attempt and then
    the longest calibration seen (band search to lock flag). A failed attempt is an acquire that runs to
    its window limit, or one that hands over and then loses lock before the flag, at the latest at the
    end of the boost and the ratio measurement. Every other piece is a simulated duration, so the sum
    bounds the case.
    """
    settings = settings or logic.Settings()
    logic_period = LOGIC_DIVIDE / params.reference_hz
    normal, to_acquire, calibration, band_steps = [], [], [], []
    for index, reference in enumerate(references_hz):
        cycles, control = lock_from_reset(params, seed + index, settings, reference)
        if any(state == "BAND_STEP" for _, state in control.events):
            band_steps.append(reference)
        normal.append(cycles)
        to_acquire.append(_event_cycle(control, "ACQUIRE"))
        calibration.append(cycles - _event_cycle(control, "BAND_SEARCH"))
    ratio_cycles = 2 * settings.RATIO_SETTLE + 2 * (1 << settings.RATIO_AVERAGE_LOG2) + 1
    failed_attempt = (settings.RELEASE_CYCLES + settings.ACQUIRE_LIMIT * settings.ACQUIRE_WINDOW
                      + settings.BOOST_STAGES * settings.BOOST_CYCLES + ratio_cycles
                      + settings.LOSS_WINDOWS * settings.LOCK_WINDOW)
    worst_recalibration = max(to_acquire) + failed_attempt + max(calibration)

    forced, control = lock_from_reset(params, seed, settings, fail_first_acquire=True)
    if not any("failure" in e[1] for e in control.events):
        raise LoopError("the forced acquire failure did not happen")
    return {"lock_s": max(normal) * logic_period,
            "lock_with_recalibration_s": worst_recalibration * logic_period,
            "forced_recalibration_s": forced * logic_period,
            "per_reference_s": [c * logic_period for c in normal], "band_step_references_hz": band_steps}


def recover_after_disturbance(params, seed=1, reference_hz=None, drift_hz=0.0, settings=None, hold_cycles=600,
                              limit_cycles=30000):
    """Lock from reset, then the reference moved to reference_hz or the DCO drifted by drift_hz: logic
    cycles from the disturbance to the fall of the lock flag and to its return, with the control."""
    plant = make_plant(params, seed, trimmed_release=True, release_error_s=params.release_error_worst_s)
    control = logic.Control(settings)
    for _ in range(limit_cycles):
        logic_cycle(control, plant)
        if control.lock:
            break
    for _ in range(hold_cycles):
        logic_cycle(control, plant)
    if not control.lock:
        raise LoopError(f"no lock held before the disturbance: {control.events[-8:]}")
    if reference_hz:
        plant.reference_hz = reference_hz
    plant.drift_hz += drift_hz
    fell = None
    for cycle in range(1, limit_cycles + 1):
        logic_cycle(control, plant)
        if fell is None and not control.lock:
            fell = cycle
        if fell is not None and control.lock:
            return fell, cycle, control
        if control.state == "FAULT":
            break
    raise LoopError(f"no lock after the disturbance (fell at {fell}): {control.events[-8:]}")


# relock from standby
def relock_once(params, seed, release_error_s, drift_hz, settings=None, standby_cycles=40, limit_cycles=600,
                hold_cycles=400, fine_offset_codes=0.0):
    """Logic cycles from the standby pin's fall to the rise of a lock flag that then holds for
    hold_cycles, with kept codes and drift on wake."""
    control, plant = settled_loop(params, seed, settings, fine_offset_codes=fine_offset_codes)
    if not control.lock:
        raise LoopError("the loop did not lock before standby")
    for _ in range(standby_cycles):
        logic_cycle(control, plant, standby=1)
    if control.state != "STANDBY":
        raise LoopError("standby not entered")
    plant.release_error_s = release_error_s
    plant.drift_hz += drift_hz
    rise = None
    for cycle in range(1, limit_cycles + hold_cycles + 1):
        logic_cycle(control, plant, standby=0)
        if control.lock and rise is None:
            rise = cycle
        elif not control.lock:
            rise = None
        if rise is not None and cycle - rise >= hold_cycles:
            return rise
        if rise is None and cycle > limit_cycles:
            break
    raise LoopError(f"no held relock within {limit_cycles} logic cycles from {release_error_s * 1e12:.0f} ps, "
                    f"{drift_hz / 1e6:.2f} MHz: {control.events[-6:]}")


def relock_time_s(params, settings=None, seeds=tuple(range(1, 11)), points=5, drift_span_hz=1e6, limit_cycles=600):
    """Worst relock over a grid of release error (+- the measured worst, and the raced release's error
    where one raced) by drift on wake (the measured wake error +- drift_span_hz), with jitter. A point
    with no held relock within limit_cycles counts as one cycle beyond it."""
    logic_period = LOGIC_DIVIDE / params.reference_hz
    centre = float(params.wake_error_hz)
    releases = list(np.linspace(-params.release_error_worst_s, params.release_error_worst_s, points))
    if params.release_race_error_s is not None:
        releases.append(params.release_race_error_s)
    worst, missed = (0, None), []
    for release in releases:
        for drift in centre + np.linspace(-drift_span_hz, drift_span_hz, points):
            for seed in seeds:
                point = (float(release), float(drift), seed)
                try:
                    cycles = relock_once(params, seed, float(release), float(drift), settings,
                                         limit_cycles=limit_cycles)
                except LoopError:
                    cycles = limit_cycles + 1
                    missed.append(point)
                if cycles > worst[0]:
                    worst = (cycles, point)
    return {"relock_s": worst[0] * logic_period, "worst_point": worst[1], "drift_centre_hz": centre,
            "missed": missed}


# reference phase step
def step_response(params, step_s=5e-12, cycles=300, settings=None, detector_jitter_s=0.0, seeds=(1,),
                  before=10):
    """Phase error per reference cycle, starting `before` cycles ahead of a reference step of step_s,
    from lock in track; averaged over seeds when the detector has jitter."""
    traces = []
    for seed in seeds:
        control, plant = settled_loop(params, seed, settings, detector_jitter_s=detector_jitter_s, dco_jitter_s=0.0)
        trace = []
        for index in range((before + cycles + 1) // 2):
            if 2 * index == before:
                plant.shift_reference(step_s)
            first, second = logic_cycle(control, plant)
            trace += [first["phase_error_s"], second["phase_error_s"]]
        traces.append(trace[:before + cycles])
    return np.mean(np.asarray(traces), axis=0)


CODE_NAMES = ("coarse", "medium", "fine", "prop_units", "ratio")


def step_from_start(params, codes, centre_error_hz, start_phase_s, before, after, step_s=5e-12, settings=None,
                    decisions_before=None):
    """Phase error and decision per reference cycle in track from given codes, without jitter.

    The accumulator holds the fine code with a zero fraction. The DCO is moved so that its dither
    centre, the mean of the bb = 0 and bb = 1 frequencies at these codes, lies centre_error_hz from
    DIVIDE times the reference, and the first feedback edge comes start_phase_s after its reference
    edge. The reference steps later by step_s at reference cycle `before`; a logic cycle starts with
    the first reference cycle. decisions_before, one 0 or 1 for each cycle before the step, are
    taken in place of the detector's, so that the loop meets the step in the state they leave.
    """
    if not isinstance(codes, dict) or any(name not in codes for name in CODE_NAMES):
        raise LoopError(f"codes need {', '.join(CODE_NAMES)}, got {codes!r}")
    if any(isinstance(codes[name], bool) or not isinstance(codes[name], (int, np.integer)) for name in CODE_NAMES):
        raise LoopError(f"codes must be whole numbers, got {codes!r}")
    for count in (before, after):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise LoopError(f"cycle counts must be whole and not negative, got {before!r} and {after!r}")
    for value in (centre_error_hz, start_phase_s, step_s):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"centre error, start phase and step must be finite numbers, got {value!r}")
    if decisions_before is not None:
        forced = list(decisions_before) if isinstance(decisions_before, (list, tuple, np.ndarray)) else None
        if forced is None or len(forced) != before or any(isinstance(bit, bool) or bit not in (0, 1) for bit in forced):
            raise LoopError(f"decisions_before needs {before} decisions of 0 or 1, got {decisions_before!r}")
    coarse, medium, fine, units = (int(codes[name]) for name in CODE_NAMES[:4])

    plant = make_plant(params, 1, detector_jitter_s=0.0, dco_jitter_s=0.0)
    fast = params.bank.frequency(coarse, medium, fine, units, 0)
    slow = params.bank.frequency(coarse, medium, fine, units, 1)
    plant.drift_hz = DIVIDE * plant.reference_hz + centre_error_hz - (fast + slow) / 2
    plant.set_phase_error(float(start_phase_s), fast + plant.drift_hz)
    control = logic.Control(settings)
    control.start_in_track(coarse, medium, fine, units, ratio=int(codes["ratio"]))
    offset = plant.detector_offset_s

    errors, decisions = [], []
    edges = 0
    for cycle in range(before + after):
        if cycle == before:
            plant.shift_reference(step_s)
        if decisions_before is not None:
            # an offset beyond any phase error forces the decision
            plant.detector_offset_s = (-1.0 if forced[cycle] else 1.0) if cycle < before else offset
        if cycle % 2 == 0:
            outputs = control.outputs()
            arguments = [outputs[name] for name in ("coarse", "medium", "fine", "prop_units", "dco_enable",
                                                     "divider_run")]
        result = plant.cycle(*arguments)
        errors.append(result["phase_error_s"])
        decisions.append(result["bb"])
        edges += len(result["tap_edges"])
        if cycle % 2 == 1:
            control.step(result["bb_prev"], result["bb"], edges)
            edges = 0
    return {"errors_s": errors, "decisions": decisions}


# lock detector in lock, many lanes at once
def advance_lanes(error, frequency, previous, new, prop_step, delayed, kick, period):
    """Each lane's phase error at the next reference edge (a late feedback edge positive): the previous
    decision holds the proportional units for `delayed` of the cycle, the new one for the rest, and a
    change of decision adds its kick (Hz s, negative when the first cycle carries less than the held
    step)."""
    previous, new = np.asarray(previous, float), np.asarray(new, float)
    mean = delayed * (frequency - previous * prop_step) + (1 - delayed) * (frequency - new * prop_step)
    return error - (period * mean / DIVIDE - 1.0) * DIVIDE / mean + (new - previous) * kick / mean


def track_lanes(params, fine_codes, cycles, seed=1, lanes_per_code=100, settings=None, noise=None):
    """Window sums of the lock detector with the loop held in track, vectorised over lanes.

    Each fine code in fine_codes gets lanes_per_code lanes whose drift places the lock there; the
    result has one row per lane and one column per lock window.
    """
    settings = settings or logic.Settings()
    table = params.bank
    fine_codes = np.repeat(np.asarray(fine_codes, int), lanes_per_code)
    lanes = fine_codes.size
    period = 1.0 / params.reference_hz
    target = DIVIDE * params.reference_hz
    units = params.prop_units
    coarse, medium0, fine0 = lock_codes(table, target, units)
    medium = np.full(lanes, medium0)
    base = table.band_bottom_hz[coarse]
    medium_sum = np.concatenate(([0.0], np.cumsum(table.medium_unit_hz)))
    drift = (fine0 - fine_codes) * table.fine_unit_hz
    prop_step = units * table.prop_unit_hz
    shift = settings.FRACTION_BITS
    accumulator = fine_codes.astype(np.int64) << shift
    top = ((logic.FINE_MAX + 1) << shift) - 1
    ratio = _ratio(params)
    sigma = params.detector_input_jitter_rms_s
    walk = dco_cycle_jitter_s(params)
    delayed = params.proportional_delay_s / period
    kick = (params.prop_first_cycle_share - 1.0) * period * prop_step
    random = np.random.default_rng(seed)

    error = np.zeros(lanes)
    bb = np.zeros(lanes, bool)
    registered = np.zeros(lanes, np.int64)
    window_sum = np.zeros(lanes, np.int64)
    windows = np.zeros((lanes, cycles // settings.LOCK_WINDOW), np.int8)

    def decide_and_advance(frequency):
        nonlocal error, bb
        draw = noise(lanes) if noise else random.standard_normal(lanes)
        new = error + sigma * draw < 0
        error = advance_lanes(error, frequency, bb, new, prop_step, delayed, kick, period)
        if walk:
            error = error + walk * random.standard_normal(lanes)
        previous, bb = bb, new
        return previous

    for cycle in range(cycles):
        fine = np.minimum(accumulator >> shift, logic.FINE_MAX)
        frequency = base + medium_sum[medium] + fine * table.fine_unit_hz + drift
        decide_and_advance(frequency)
        older = decide_and_advance(frequency)
        pair = 2 * (~older & ~bb).astype(np.int64) - 2 * (older & bb).astype(np.int64)
        value, registered = registered, pair

        total = accumulator + value
        code = total >> shift
        down = (code < settings.RECENTRE_LOW) & (medium > 0)
        up = (code > settings.RECENTRE_HIGH) & (medium < logic.MEDIUM_MAX) & ~down
        medium = medium - down + up
        total = total + (down.astype(np.int64) - up) * (ratio << shift)
        accumulator = np.clip(total, 0, top)

        window_sum += value
        if (cycle + 1) % settings.LOCK_WINDOW == 0:
            windows[:, cycle // settings.LOCK_WINDOW] = window_sum
            window_sum[:] = 0
    return windows


def window_sums(params, decisions=2e7, fine_codes=(12, 30, 47, 64, 82), seed=1, settings=None,
                lanes_per_code=200, settle_windows=8):
    """Lock-window sums in lock at several fine codes, about `decisions` detector decisions in all."""
    settings = settings or logic.Settings()
    lanes = len(fine_codes) * lanes_per_code
    cycles = int(decisions / LOGIC_DIVIDE / lanes)
    cycles -= cycles % settings.LOCK_WINDOW
    sums = track_lanes(params, fine_codes, cycles + settle_windows * settings.LOCK_WINDOW, seed,
                       lanes_per_code, settings)
    return sums[:, settle_windows:]


def _gaussian_tail(threshold, sigma):
    return math.erfc(threshold / (sigma * math.sqrt(2.0)))


def false_losses_per_hour(params, decisions=2e7, settings=None, seed=1, sums=None):
    """Expected false losses of lock an hour, extrapolated from a Gaussian fit of the window sum.

    The window sum is an even integer, so a sum beyond LOSS_THRESHOLD is one of at least
    LOSS_THRESHOLD + 2 and the Gaussian tail is taken from halfway between. Successive windows are
    joined as a Gaussian Markov chain with the measured correlation of neighbouring windows. The
    histogram itself rarely reaches the threshold, so the figure is an extrapolation of its tail.
    """
    settings = settings or logic.Settings()
    if sums is None:
        sums = window_sums(params, decisions, seed=seed, settings=settings)
    values = sums.astype(float)
    sigma = float(values.std())
    mean = float(values.mean())
    if not sigma > 0:
        raise LoopError("window sums do not vary")
    rho = float(np.mean((values[:, 1:] - mean) * (values[:, :-1] - mean)) / sigma ** 2)
    threshold = settings.LOSS_THRESHOLD + 1.0

    # P(|S| > t) and the chance that the next window is beyond t as well, integrated over the first
    grid = np.linspace(threshold, 12 * sigma, 4000)
    density = np.exp(-0.5 * (grid / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    conditional_sigma = sigma * math.sqrt(max(1.0 - rho ** 2, 1e-12))
    beyond_same = 0.5 * np.vectorize(math.erfc)((threshold - rho * grid) / (conditional_sigma * math.sqrt(2)))
    beyond_other = 0.5 * np.vectorize(math.erfc)((threshold + rho * grid) / (conditional_sigma * math.sqrt(2)))
    single = _gaussian_tail(threshold, sigma)
    if single == 0:
        chained = 0.0
    else:
        step = grid[1] - grid[0]
        joint = 2 * float(np.sum(density * (beyond_same + beyond_other)) * step)
        onward = joint / single
        chained = single * onward ** (settings.LOSS_WINDOWS - 1)
    window_s = settings.LOCK_WINDOW * LOGIC_DIVIDE / params.reference_hz
    beyond = np.abs(sums) > settings.LOSS_THRESHOLD
    length = settings.LOSS_WINDOWS
    runs = np.ones((beyond.shape[0], max(beyond.shape[1] - length + 1, 0)), bool)
    for offset in range(length):
        runs &= beyond[:, offset:offset + runs.shape[1]]
    return {"losses_per_hour": chained * SECONDS_PER_HOUR / window_s,
            "window_sigma": sigma, "window_mean": mean, "neighbour_correlation": rho,
            "beyond_threshold_fraction": single, "observed_beyond": int(beyond.sum()),
            "observed_loss_runs": int(runs.sum()),
            "largest_sum": int(np.abs(sums).max()), "windows": int(sums.size),
            "histogram": dict(zip(*[a.tolist() for a in np.unique(sums, return_counts=True)]))}
