import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12


def flag(levels, step=1e-9):
    """A lock flag of levels, one per ns, with 10 ps edges."""
    time, value = [0.0], [levels[0]]
    for index, level in enumerate(levels[1:], start=1):
        if level != value[-1]:
            time += [index * step - 10e-12]
            value += [value[-1]]
        time.append(index * step)
        value.append(level)
    return np.array(time), np.array(value, float)


def test_first_lock_held():
    time, value = flag([0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    rose, held = loop.first_lock(time, value, 0.6, 6.5e-9)
    assert rose == pytest.approx(2.995e-9, abs=1e-12)
    assert held


def test_first_lock_chattering_flag_fails():
    # the last rise alone would pass
    time, value = flag([0, 1.2, 1.2, 0, 1.2, 0, 1.2, 1.2, 1.2, 1.2])
    rose, held = loop.first_lock(time, value, 0.6, 8.5e-9)
    assert rose == pytest.approx(0.995e-9, abs=1e-12)
    assert not held


def test_first_lock_rise_inside_hold_window_fails():
    time, value = flag([0, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.2])
    rose, held = loop.first_lock(time, value, 0.6, 6.5e-9)
    assert rose == pytest.approx(7.995e-9, abs=1e-12)
    assert not held


def test_first_lock_never_rises():
    time, value = flag([0] * 10)
    assert loop.first_lock(time, value, 0.6, 5e-9) == (None, False)


@pytest.mark.parametrize("hold_from", [-1.0, 20e-9])
def test_first_lock_window_outside_run(hold_from):
    time, value = flag([0, 1.2, 1.2])
    with pytest.raises(MeasureError):
        loop.first_lock(time, value, 0.6, hold_from)


def test_first_lock_garbled():
    time, value = flag([0, 1.2, 1.2, 1.2])
    value[2] = np.nan
    with pytest.raises(MeasureError):
        loop.first_lock(time, value, 0.6, 2e-9)
    with pytest.raises(MeasureError):
        loop.first_lock(time[::-1], value, 0.6, 2e-9)


def step_trace(offset=-1 * PS, slew=0.2 * PS, step_index=13, cycles=60):
    """Dither about offset, then a 5 ps step recovered at slew a cycle, then dither again."""
    errors = []
    for k in range(cycles):
        if k < step_index:
            errors.append(offset + (0.1 * PS if k % 2 else -0.1 * PS))
        else:
            errors.append(min(offset - 5 * PS + slew * (k - step_index), offset + 0.1 * PS))
    return np.array(errors)


def test_return_cycles_known_answer():
    # 5 ps less the 1 ps band at 0.2 ps a cycle
    assert loop.return_cycles(step_trace(), 13) == pytest.approx(20.0, abs=1e-9)
    # half the slew takes twice as long
    assert loop.return_cycles(step_trace(slew=0.1 * PS), 13) == pytest.approx(40.0, abs=1e-9)


def test_return_cycles_interpolates():
    assert loop.return_cycles(step_trace(slew=0.3 * PS), 13) == pytest.approx(4 / 0.3, abs=1e-9)


def test_return_cycles_sign_of_step():
    later = step_trace()
    earlier = 2 * later.mean() - later
    assert loop.return_cycles(earlier, 13) == pytest.approx(loop.return_cycles(later, 13))


def test_return_cycles_ignores_approach_before_lock():
    trace = step_trace()
    trace[:5] = np.linspace(0, -0.8 * PS, 5)
    assert loop.lock_point(trace, 13) == pytest.approx(trace[5:13].mean())
    assert loop.return_cycles(trace, 13) == pytest.approx(20.0, abs=0.5)


def test_lock_point_over_plateaus():
    # noiseless dither with equal values between moves, as the model gives
    trace = step_trace()
    trace[:13] = np.array([0, -0.14, -0.14, 0, 0, -0.14, -0.14, 0, 0, -0.14, -0.14, 0, 0]) * PS
    assert loop.lock_point(trace, 13) == pytest.approx(trace[3:13].mean())


def test_lock_point_flat_trace_fails():
    trace = step_trace()
    trace[:13] = -1 * PS
    with pytest.raises(MeasureError):
        loop.lock_point(trace, 13)


def test_return_cycles_no_return_fails():
    with pytest.raises(MeasureError):
        loop.return_cycles(step_trace(slew=0.05 * PS), 13)


def test_return_cycles_no_lock_before_step_fails():
    trace = step_trace()
    trace[:13] = np.linspace(0, -1 * PS, 13)
    with pytest.raises(MeasureError):
        loop.return_cycles(trace, 13)


def test_return_cycles_garbled():
    trace = step_trace()
    trace[20] = np.nan
    with pytest.raises(MeasureError):
        loop.return_cycles(trace, 13)
    with pytest.raises(MeasureError):
        loop.return_cycles(step_trace(), 60)


def test_agreement_both_orders():
    assert loop.agreement_pct(20.0, 22.0) == pytest.approx(10.0)
    assert loop.agreement_pct(22.0, 20.0) == pytest.approx(100 * 2 / 22)
    assert loop.agreement_pct(20.0, 10.0) == pytest.approx(50.0)


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan"), None])
def test_agreement_garbled(value):
    with pytest.raises(MeasureError):
        loop.agreement_pct(value, 20.0)
    with pytest.raises(MeasureError):
        loop.agreement_pct(20.0, value)


def test_correction_ratios_known_answer():
    step = 200e3
    taken = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    drops = 180e3 * taken + 5e3
    down, up = loop.correction_ratios(drops, taken, step)
    assert down == pytest.approx(0.9)
    assert up == pytest.approx(0.9)


def test_correction_ratios_directions_apart():
    # the units pull down by 220 kHz but release by only 100 kHz
    taken = np.array([0, 1, 0])
    drops = np.array([0.0, 220e3, 120e3])
    assert loop.correction_ratios(drops, taken, 200e3) == pytest.approx((1.1, 0.5))
    drops = np.array([120e3, 220e3, 0.0])
    assert loop.correction_ratios(drops, taken, 200e3) == pytest.approx((0.5, 1.1))


def test_correction_ratios_swapped_sign():
    # frequency rising with bb = 1 gives negative ratios, which the range rejects
    taken = np.array([0, 1, 0, 1])
    drops = -200e3 * taken
    down, up = loop.correction_ratios(drops, taken, 200e3)
    assert down == pytest.approx(-1.0) and up == pytest.approx(-1.0)


def test_correction_ratios_one_sign_only_fails():
    with pytest.raises(MeasureError):
        loop.correction_ratios(np.full(10, 200e3), np.ones(10, int), 200e3)
    with pytest.raises(MeasureError):
        loop.correction_ratios(np.array([0.0, 200e3, 200e3]), np.array([0, 1, 1]), 200e3)


def test_correction_ratios_garbled():
    with pytest.raises(MeasureError):
        loop.correction_ratios([0.0, 1.0], [0, 1, 0], 200e3)
    with pytest.raises(MeasureError):
        loop.correction_ratios([0.0, 1.0, 2.0], [0, 2, 0], 200e3)
    with pytest.raises(MeasureError):
        loop.correction_ratios([0.0, np.nan, 2.0], [0, 1, 0], 200e3)
    with pytest.raises(MeasureError):
        loop.correction_ratios([0.0, 1.0, 2.0], [0, 1, 0], 0.0)


def test_bank_units_from_ports(monkeypatch):
    ports = (["vdd_dco", "VSS", "ref_in"] + loop.bits("c", 5) + loop.bits("m", 31) + loop.bits("f", 95)
             + loop.bits("p", 16))
    monkeypatch.setattr(loop.dco, "FINE_UNITS", 95)
    monkeypatch.setattr(loop.cosim, "OUTPUTS", (("coarse", 5), ("medium", 31), ("fine", 95), ("prop_enable", 16)))
    assert loop.bank_units(ports) == dict(coarse=5, medium=31, fine=95, prop=16)


def test_bank_units_disagreement_fails(monkeypatch):
    ports = loop.bits("c", 5) + loop.bits("m", 31) + loop.bits("f", 63) + loop.bits("p", 16)
    monkeypatch.setattr(loop.dco, "FINE_UNITS", 95)
    monkeypatch.setattr(loop.cosim, "OUTPUTS", (("coarse", 5), ("medium", 31), ("fine", 95), ("prop_enable", 16)))
    with pytest.raises(loop.LoopError):
        loop.bank_units(ports)


def test_bank_units_gap_fails():
    ports = loop.bits("c", 5) + loop.bits("m", 31) + ["f0", "f2"] + loop.bits("p", 16)
    with pytest.raises(loop.LoopError):
        loop.bank_units(ports)


def test_top_ports(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.subckt vantank vdd_dco VSS ref_in\n+ c0 c1\n+ m0\nx1 a b c\n.ends vantank\n")
    assert loop.top_ports(netlist) == ["vdd_dco", "VSS", "ref_in", "c0", "c1", "m0"]
    netlist.write_text("* no top here\n.subckt other a b\n.ends\n")
    with pytest.raises(loop.LoopError):
        loop.top_ports(netlist)


def fake_run(tmp_path, stop):
    data = tmp_path / "run.txt"
    time = np.linspace(0, stop, 11)
    data.write_text("time v(a)\n" + "\n".join(f"{t:.6e} {0.5:g}" for t in time) + "\n")
    return lambda folder, name, text: (data, 1.0)


def test_simulate_stop_time_checked(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_ngspice", fake_run(tmp_path, 90e-9))
    with pytest.raises(loop.LoopError):
        loop.simulate(tmp_path, "run", "", ["time", "v(a)"], 100e-9)
    monkeypatch.setattr(loop, "run_ngspice", fake_run(tmp_path, 100e-9))
    wave, cpu = loop.simulate(tmp_path, "run", "", ["time", "v(a)"], 100e-9)
    assert wave["time"][-1] == pytest.approx(100e-9) and cpu == 1.0


def test_simulate_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_ngspice", fake_run(tmp_path, 100e-9))
    with pytest.raises(MeasureError):
        loop.simulate(tmp_path, "run", "", ["time", "v(b)"], 100e-9)


def rising_centres(text):
    values = np.array(text.split(), float).reshape(-1, 2)
    time, level = values[:, 0], values[:, 1]
    return loop.crossings(time, level, loop.REFERENCE_HIGH / 2, "rise")


def test_reference_step_moves_later_edges_only():
    delay = 1e-9
    plain = rising_centres(loop.reference_pwl(delay, 60e-9))
    stepped = rising_centres(loop.reference_pwl(delay, 60e-9, 30e-9, 5 * PS))
    assert plain.size == stepped.size
    moved = stepped - plain
    assert np.allclose(moved[plain < 30e-9], 0, atol=1e-15)
    assert np.allclose(moved[plain > 30e-9], 5 * PS, atol=1e-15)
    whole = plain[plain > delay - loop.REFERENCE_EDGE]
    assert np.allclose(np.mod(whole - delay + loop.PERIOD / 2, loop.PERIOD), loop.PERIOD / 2, atol=1e-15)


def area_to(time, level, centre):
    mean = loop.REFERENCE_HIGH / 2
    inside = time <= centre
    return np.trapezoid(np.append(level[inside], mean) - mean, np.append(time[inside], centre))


def first_whole_edge(delay):
    edges = delay + loop.PERIOD / 2 * np.arange(-2, 4)
    return edges[edges > loop.REFERENCE_EDGE / 2][0]


@pytest.mark.parametrize("delay", [0.0, 0.3e-9, 1.2e-9, 4.1e-9, 6.5e-9])
def test_reference_starts_balanced(delay):
    # from the mean level at 0, as long above the mean as below it up to the first whole edge
    values = np.array(loop.reference_pwl(delay, 40e-9).split(), float).reshape(-1, 2)
    time, level = values[:, 0], values[:, 1]
    assert level[0] == pytest.approx(loop.REFERENCE_HIGH / 2)
    assert area_to(time, level, first_whole_edge(delay)) == pytest.approx(0, abs=0.02 * loop.REFERENCE_EDGE)


def test_reference_pulse_held_high_is_unbalanced():
    values = np.array(loop.reference_pwl(4.1e-9, 40e-9).split(), float).reshape(-1, 2)
    values[1:5, 1] = loop.REFERENCE_HIGH
    assert abs(area_to(values[:, 0], values[:, 1], first_whole_edge(4.1e-9))) > 0.02 * loop.REFERENCE_EDGE


def test_local_slope_known_answer():
    codes = [0, 16, 32, 47, 48]
    frequencies = [0.0, 16e3, 32e3, 47e3, 49e3]
    assert loop.local_slope(codes, frequencies, 20) == pytest.approx(1e3)
    assert loop.local_slope(codes, frequencies, 47.5) == pytest.approx(2e3)
    # beyond the ends, the nearest pair
    assert loop.local_slope(codes, frequencies, 60) == pytest.approx(2e3)
    assert loop.local_slope(codes, frequencies, -3) == pytest.approx(1e3)


@pytest.mark.parametrize("codes, frequencies", [([0, 4, 8], [0.0, 2.0, 1.0]), ([0, 4, 4], [0.0, 1.0, 2.0]),
                                                ([0, 4, 8], [0.0, np.nan, 2.0]), ([0], [1.0])])
def test_local_slope_garbled(codes, frequencies):
    with pytest.raises(MeasureError):
        loop.local_slope(codes, frequencies, 6)


def test_lock_point_from_first_decision_change():
    # approach, then dither about -1 ps; the 0.2 ps alternation turns the trace every cycle
    trace = step_trace()
    trace[:5] = np.array([1.0, 0.8, 0.6, 0.4, 0.2]) * PS + np.array([0.15, -0.15, 0.15, -0.15, 0.15]) * PS
    taken = np.array([0, 0, 0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0] + [1] * (trace.size - 13))
    assert loop.lock_point(trace, 13, taken) == pytest.approx(trace[5:13].mean(), abs=1e-16)
    # the alternation alone would start the lock on the approach
    assert loop.lock_point(trace, 13) == pytest.approx(trace[1:13].mean(), abs=1e-16)
    assert loop.return_cycles(trace, 13, taken=taken) == pytest.approx(20.0, abs=0.5)


def test_lock_point_no_decision_change_fails():
    trace = step_trace()
    with pytest.raises(MeasureError):
        loop.lock_point(trace, 13, np.ones(trace.size, int))
    late = np.ones(trace.size, int)
    late[11] = 0
    with pytest.raises(MeasureError):
        loop.lock_point(trace, 13, late)


def test_lock_point_garbled_decisions():
    trace = step_trace()
    with pytest.raises(MeasureError):
        loop.lock_point(trace, 13, [0, 1] * 3)
    with pytest.raises(MeasureError):
        loop.lock_point(trace, 13, np.full(trace.size, 2))


def test_threshold_bracket_known_answer():
    errors = np.arange(-3, 6) * PS
    taken = (errors < 1.5 * PS).astype(int)
    assert loop.threshold_bracket(errors, taken) == pytest.approx((1 * PS, 2 * PS))
    # order of the sweep does not matter
    assert loop.threshold_bracket(errors[::-1], taken[::-1]) == pytest.approx((1 * PS, 2 * PS))


def test_threshold_bracket_swapped_sign():
    # 0 when early and 1 when late: a detector of the wrong sign fails
    errors = np.arange(-3, 6) * PS
    with pytest.raises(MeasureError):
        loop.threshold_bracket(errors, (errors > 1.5 * PS).astype(int))


def test_threshold_bracket_scatter():
    errors = np.arange(-3, 6) * 0.4 * PS
    taken = (errors < 0.3 * PS).astype(int)
    taken[np.argmin(np.abs(errors - 0.4 * PS))] = 1     # a 1 just above the first 0
    taken[np.argmin(np.abs(errors - 0.0))] = 0
    # a 1 above a 0 by no more than the scatter leaves the bracket turned over
    assert loop.threshold_bracket(errors, taken) == pytest.approx((0.4 * PS, 0.0))
    taken = (errors < 0.3 * PS).astype(int)
    taken[-1] = 1
    with pytest.raises(MeasureError):
        loop.threshold_bracket(errors, taken)


def test_threshold_bracket_not_crossed_fails():
    errors = np.arange(-3, 6) * PS
    with pytest.raises(MeasureError):
        loop.threshold_bracket(errors, np.ones(errors.size, int))
    with pytest.raises(MeasureError):
        loop.threshold_bracket(errors[:-1], np.ones(errors.size, int))
    bad = errors.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        loop.threshold_bracket(bad, (errors < 0).astype(int))


def test_reference_drift_moves_each_edge():
    delay, drift = 1e-9, -3 * PS
    plain = rising_centres(loop.reference_pwl(delay, 60e-9))
    drawn = rising_centres(loop.reference_pwl(delay, 60e-9, drift=drift))
    whole = plain > delay - loop.REFERENCE_EDGE
    cycles = np.round((plain[whole] - delay) / loop.PERIOD)
    assert np.allclose(drawn[whole] - plain[whole], drift * cycles, atol=1e-15)


def test_sweep_reference_plan():
    # a DCO 1 MHz fast moves the feedback 1.39 ps earlier a cycle; the drift must undo that and add the sweep
    held = loop.dco.trap_corrected(loop.TARGET_HZ, loop.STEP) + 1e6
    pre = dict(held_hz=held, feedback_s=15.4e-9, reference_delay_s=0.15e-9)
    delay, drift = loop.sweep_reference(pre)
    assert drift == pytest.approx(-loop.PERIOD * 1e6 / loop.TARGET_HZ - loop.SWEEP_RATE, rel=1e-3)
    fb = pre["feedback_s"] + np.arange(4) * loop.PERIOD * (1 - 1e6 / loop.TARGET_HZ)
    edges = delay + pre["reference_delay_s"] + np.arange(12) * (loop.PERIOD + drift)
    first = np.nonzero(edges > loop.SETTLE)[0][0]
    errors = fb - edges[first:first + 4]
    assert errors[0] == pytest.approx(loop.SWEEP_FROM, abs=0.05 * PS)
    assert np.diff(errors) == pytest.approx(loop.SWEEP_RATE, abs=0.01 * PS)


# the step run's start, with the step at STEP_CYCLE

def dithered(trace, step_index):
    """Decisions that first change at cycle 2, so the lock point averages whole pairs of cycles."""
    return np.array([int(k >= 2 and k % 2 == 0) for k in range(step_index)] + [1] * (trace.size - step_index))


def test_lock_point_needs_three_cycles_before_the_short_step():
    step_index = loop.STEP_CYCLE
    trace = step_trace(step_index=step_index, cycles=loop.CYCLES + 1)
    taken = dithered(trace, step_index)
    assert loop.first_turn(taken, step_index) == 2
    assert loop.return_cycles(trace, step_index, taken=taken) == pytest.approx(20.0, abs=1e-9)
    late = taken.copy()
    late[:step_index - 2] = 0
    with pytest.raises(MeasureError):
        loop.first_turn(late, step_index)
    with pytest.raises(MeasureError):
        loop.return_cycles(trace, step_index, taken=late)


# model against transistors, cycle by cycle

def test_trace_agreement_known_answer_both_orders():
    step_index = loop.STEP_CYCLE
    transistor = step_trace(offset=2 * PS, slew=0.2 * PS, step_index=step_index, cycles=40)
    model = step_trace(offset=0.0, slew=0.25 * PS, step_index=step_index, cycles=40)
    taken = dithered(transistor, step_index)
    found = loop.trace_agreement(transistor, taken, model, taken, step_index)
    # returns in 20 and 16 cycles; the lock points differ by 2 ps, which the comparison removes
    assert found["transistor_cycles"] == pytest.approx(20.0, abs=1e-9)
    assert found["model_cycles"] == pytest.approx(16.0, abs=1e-9)
    assert found["return_pct"] == pytest.approx(20.0)
    steps = np.arange(40 - step_index)
    difference = np.minimum(-5 * PS + 0.25 * PS * steps, 0.1 * PS) - np.minimum(-5 * PS + 0.2 * PS * steps, 0.1 * PS)
    assert found["rms_pct"] == pytest.approx(100 * np.sqrt(np.mean(difference ** 2)) / (5 * PS))
    swapped = loop.trace_agreement(model, taken, transistor, taken, step_index)
    assert swapped["return_pct"] == pytest.approx(100 * 4 / 16)
    assert swapped["rms_pct"] == pytest.approx(found["rms_pct"])


def test_trace_agreement_identical_traces_agree():
    step_index = loop.STEP_CYCLE
    trace = step_trace(step_index=step_index, cycles=40)
    taken = dithered(trace, step_index)
    found = loop.trace_agreement(trace, taken, trace + 3 * PS, taken, step_index)
    assert found["return_pct"] == pytest.approx(0.0) and found["rms_pct"] == pytest.approx(0.0, abs=1e-9)


def test_trace_agreement_garbled():
    step_index = loop.STEP_CYCLE
    trace = step_trace(step_index=step_index, cycles=40)
    taken = dithered(trace, step_index)
    with pytest.raises(MeasureError):
        loop.trace_agreement(trace, taken, trace[:-1], taken, step_index)
    with pytest.raises(MeasureError):
        loop.trace_agreement(trace, taken, trace, np.ones(trace.size, int), step_index)
    broken = trace.copy()
    broken[20] = np.nan
    with pytest.raises(MeasureError):
        loop.trace_agreement(trace, taken, broken, taken, step_index)


# the step run's frequency against the held pre-run

FIT = dict(codes=dict(coarse=18, medium=15, fine=47, prop_units=9), free_hz=4.8002e9, medium_unit_hz=3e6,
           fine_unit_hz=35e3, step_hz=200e3)

# held step and fine unit as CI measures them: the held steps of the twin runs at tt, slow and fast, the
# DCO bench's fine units, and the top of the step row with slow's fine unit for the widest bound
CI_FIGURES = {"tt": (157.4e3, 47.9e3), "slow": (184.3e3, 43.0e3), "fast": (153.0e3, 51.3e3),
              "row top": (240e3, 43.0e3)}
TARGET = loop.dco.trap_corrected(loop.TARGET_HZ, loop.STEP)


class Tank:
    """A DCO whose centre lies error_codes fine units above what the fit predicts at its lock codes;
    fine_gain scales how far the tank follows the fine code (1 wired right, 0 stuck, -1 reversed)."""

    def __init__(self, fit, error_codes, fine_gain=1.0, stuck_at=None):
        self.fit, self.error_codes, self.fine_gain, self.stuck_at = fit, error_codes, fine_gain, stuck_at

    def hz(self, medium, fine, bit=0):
        codes, unit = self.fit["codes"], self.fit["fine_unit_hz"]
        fine = self.stuck_at if self.stuck_at is not None else fine
        return (TARGET + self.fit["step_hz"] / 2 + self.error_codes * unit
                + self.fine_gain * (fine - codes["fine"]) * unit
                + (medium - codes["medium"]) * self.fit["medium_unit_hz"] - bit * self.fit["step_hz"])


def ci_fit(corner):
    step, fine_unit = CI_FIGURES[corner]
    return dict(FIT, step_hz=step, fine_unit_hz=fine_unit, medium_unit_hz=1.7e6)


def bench_runs(fit, tank, correction=1.0, scatter_hz=5e3):
    """The pre-run and step run records as the bench makes them on this tank: the pre-run at the probe
    codes, the step run at the codes its centring gives, dithering, then bb at 1 after the step
    while the integral moves the fine code up by one unit."""
    held = loop.probe_codes(fit["codes"], UNITS)
    pre = dict(codes=held, held_hz=tank.hz(held["medium"], held["fine"]), feedback_s=15.4e-9)
    codes, _, _ = loop.step_codes(pre, fit, UNITS)
    cycles = loop.CYCLES
    taken = [int(k % 2 == 1) for k in range(loop.STEP_CYCLE)] + [1] * (cycles - loop.STEP_CYCLE)
    fine = [codes["fine"] + (k - loop.STEP_CYCLE) / (cycles - loop.STEP_CYCLE) if k >= loop.STEP_CYCLE
            else codes["fine"] for k in range(cycles)]
    medium = [codes["medium"]] * cycles
    tank_hz = [tank.hz(m, f) - bit * correction * fit["step_hz"] + (scatter_hz if k % 3 else -2 * scatter_hz)
               for k, (m, f, bit) in enumerate(zip(medium, fine, taken))]
    return pre, dict(codes=codes, decisions=taken, medium_codes=medium, fine_codes=fine, tank_hz=tank_hz)


def test_predicted_frequency_for_driven_codes_and_decisions():
    pre = dict(codes=dict(medium=15, fine=37), held_hz=4.8061e9)
    predicted = loop.predicted_hz(pre, FIT, [15, 15, 16], [37, 39, 37], [0, 1, 1])
    assert predicted == pytest.approx([4.8061e9, 4.8061e9 + 70e3 - 200e3, 4.8061e9 + 3e6 - 200e3])


def test_centre_bound_is_a_share_of_the_held_step():
    assert loop.centre_bound_hz(200e3) == pytest.approx(loop.CENTRE_SHARE * 200e3)
    assert loop.centre_bound_hz(100e3) == pytest.approx(loop.centre_bound_hz(200e3) / 2)
    # smaller than half the step, the whole move of one decision
    assert loop.centre_bound_hz(157.4e3) < 157.4e3 / 2
    for step in (0.0, -200e3, float("nan")):
        with pytest.raises(MeasureError):
            loop.centre_bound_hz(step)


@pytest.mark.parametrize("corner", CI_FIGURES)
@pytest.mark.parametrize("error_codes", [-5, 0, 5])
def test_centre_passes_a_tank_that_follows_its_codes(corner, error_codes):
    fit = ci_fit(corner)
    pre, step = bench_runs(fit, Tank(fit, error_codes), correction=0.95)
    ok, offset, bound, moved = loop.centre_verdict(step, pre, fit)
    assert bound == pytest.approx(loop.CENTRE_SHARE * fit["step_hz"])
    assert ok and abs(offset) < bound / 2 and moved >= 2 * bound


@pytest.mark.parametrize("corner", CI_FIGURES)
@pytest.mark.parametrize("error_codes", [-5, 0, 5])
@pytest.mark.parametrize("wiring", [dict(fine_gain=0.0), dict(fine_gain=-1.0), dict(fine_gain=0.5),
                                    dict(stuck_at=47)])
def test_centre_fails_a_fine_bank_wired_wrong_at_the_bound_ci_produces(corner, error_codes, wiring):
    # the fine bank disconnected, reversed, with half its units, or stuck at a code of its own
    fit = ci_fit(corner)
    pre, step = bench_runs(fit, Tank(fit, error_codes, **wiring))
    ok, offset, bound, moved = loop.centre_verdict(step, pre, fit)
    assert not ok
    # a bank that answers its code wrongly misses the centre; a dead one leaves the centring no move
    assert abs(offset) > bound or moved < 2 * bound


def test_centre_offset_sign_both_ways():
    fit = ci_fit("tt")
    pre, step = bench_runs(fit, Tank(fit, 0), scatter_hz=0.0)
    predicted = loop.predicted_hz(pre, fit, step["medium_codes"], step["fine_codes"], step["decisions"])
    assert loop.centre_offset(np.array(predicted) + 30e3, predicted, 1) == pytest.approx(30e3)
    assert loop.centre_offset(np.array(predicted) - 30e3, predicted, 1) == pytest.approx(-30e3)
    high = dict(step, tank_hz=list(np.array(step["tank_hz"]) + 1.01 * loop.centre_bound_hz(fit["step_hz"])))
    assert not loop.centre_verdict(high, pre, fit)[0]
    low = dict(step, tank_hz=list(np.array(step["tank_hz"]) - 1.01 * loop.centre_bound_hz(fit["step_hz"])))
    assert not loop.centre_verdict(low, pre, fit)[0]


def test_centre_fails_when_the_fine_code_hardly_moved():
    fit = ci_fit("tt")
    pre, step = bench_runs(fit, Tank(fit, 0))
    # a pre-run one unit from the step run's fine code would pass a stuck fine bank
    near = dict(pre, codes=dict(pre["codes"], fine=step["codes"]["fine"] - 1),
                held_hz=pre["held_hz"] + (step["codes"]["fine"] - 1 - pre["codes"]["fine"]) * fit["fine_unit_hz"])
    ok, offset, bound, moved = loop.centre_verdict(step, near, fit)
    assert abs(offset) < bound and moved == pytest.approx(fit["fine_unit_hz"]) and not ok


def test_centre_offset_garbled():
    with pytest.raises(MeasureError):
        loop.centre_offset([1.0, 2.0], [1.0], 0)
    with pytest.raises(MeasureError):
        loop.centre_offset([1.0, np.nan], [1.0, 2.0], 0)
    with pytest.raises(MeasureError):
        loop.centre_offset([1.0, 2.0], [1.0, 2.0], 2)


def test_probe_codes_move_the_fine_code():
    codes = dict(coarse=18, medium=15, fine=47, prop_units=9)
    assert loop.probe_codes(codes, UNITS) == dict(codes, fine=47 - loop.FINE_PROBE)
    low = dict(codes, fine=loop.FINE_EDGE + loop.FINE_PROBE - 1)
    assert loop.probe_codes(low, UNITS)["fine"] == low["fine"] + loop.FINE_PROBE
    with pytest.raises(loop.LoopError):
        loop.probe_codes(codes, dict(UNITS, fine=loop.FINE_PROBE + 2 * loop.FINE_EDGE - 1))


# the step run's decisions about the threshold run's threshold

THRESHOLD = 2.26 * PS
# the threshold run at tt after the change: a 1 at 1.55 ps and a 0 at 2.96 ps
MEASURED = dict(threshold_s=THRESHOLD, bracket_s=(1.55 * PS, 2.96 * PS))


def decision_record(threshold=THRESHOLD, step_s=5 * PS, slew=0.2 * PS, detector_at=None):
    """A step run dithering about the threshold, stepped early by step_s at STEP_CYCLE and slewing
    back; the detector decides about detector_at (the threshold unless given)."""
    cycles = loop.CYCLES
    errors = np.array([threshold + (0.2 * PS if k % 2 else -0.2 * PS) if k < loop.STEP_CYCLE
                       else min(threshold - step_s + slew * (k - loop.STEP_CYCLE), threshold + 0.2 * PS)
                       for k in range(cycles + 1)])
    decide_at = threshold if detector_at is None else detector_at
    taken = (errors[:-1] < decide_at).astype(int)
    return dict(errors_s=errors.tolist(), decisions=taken.tolist())


def test_decision_margin_from_the_bracket():
    assert loop.decision_margin(MEASURED) == pytest.approx(0.705 * PS + loop.DECISION_ALLOWANCE)
    # a bracket turned over by scatter counts by its width as well
    turned = dict(MEASURED, bracket_s=(2.96 * PS, 1.55 * PS))
    assert loop.decision_margin(turned) == pytest.approx(loop.decision_margin(MEASURED))


def test_decisions_judged_about_the_threshold():
    ok, wrong, judged = loop.decisions_verdict(decision_record(), MEASURED)
    # the step's 5 ps less the 1.205 ps margin at 0.2 ps a cycle
    assert ok and wrong == 0 and judged == 19
    # about zero, as before, a bound of 3 ps judged a handful only
    record = decision_record()
    assert loop.wrong_decisions(np.array(record["errors_s"][:-1]), record["decisions"], 3 * PS)[1] < loop.JUDGED_LEAST


def test_decisions_of_the_tt_step_run_pass():
    # phase errors and decisions of the step run at tt after the change, about the threshold run's bracket;
    # the 0 at 1.24 ps lies 0.31 ps early of the bracket, inside the allowance
    errors = [2.58, 1.96, 2.19, 1.57, 1.85, 1.47, 1.75, 1.37, 1.66, 1.28, -3.42, -3.74, -3.23, -3.55, -3.04,
              -3.36, -2.84, -3.13, -2.54, -2.80, -2.21, -2.46, -1.87, -2.12, -1.52, -1.77, -1.18, -1.43, -0.83,
              -1.08, -0.49, -0.73, -0.14, -0.39, 0.21, -0.04, 0.55, 0.30, 0.90, 0.65, 1.24, 0.94, 1.31, 1.01, 1.37]
    taken = [int(bit) for bit in "00010101011111111111111111111111111111110101"]
    ok, wrong, judged = loop.decisions_verdict(dict(errors_s=list(np.array(errors) * PS), decisions=taken), MEASURED)
    assert ok and wrong == 0 and judged == 32
    # about the threshold alone with a 1 ps margin it failed on that decision
    assert loop.wrong_decisions(np.array(errors[:-1]) * PS, taken, 1 * PS, THRESHOLD) == (1, 33)


def test_decisions_of_a_detector_off_its_threshold_fail():
    # the step run's detector turns at zero, 2.26 ps from where the threshold run found it
    ok, wrong, _ = loop.decisions_verdict(decision_record(detector_at=0.0), MEASURED)
    assert not ok and wrong > 0
    # and the other way: a threshold found early at -2.26 ps and a detector turning 2.26 ps earlier still
    early = dict(threshold_s=-THRESHOLD, bracket_s=(-2.96 * PS, -1.55 * PS))
    ok, wrong, _ = loop.decisions_verdict(decision_record(threshold=-THRESHOLD, detector_at=-2 * THRESHOLD), early)
    assert not ok and wrong > 0


def test_decisions_of_swapped_sign_fail():
    record = decision_record()
    swapped = dict(record, decisions=[1 - bit for bit in record["decisions"]])
    ok, wrong, judged = loop.decisions_verdict(swapped, MEASURED)
    assert not ok and wrong == judged == 19


def test_decisions_too_few_judged_fail():
    ok, wrong, judged = loop.decisions_verdict(decision_record(step_s=2 * PS), MEASURED)
    assert not ok and wrong == 0 and judged < loop.JUDGED_LEAST


def test_decisions_garbled():
    record = decision_record()
    with pytest.raises(MeasureError):
        loop.decisions_verdict(dict(record, decisions=record["decisions"][:-1]), MEASURED)
    with pytest.raises(MeasureError):
        loop.decisions_verdict(record, dict(MEASURED, threshold_s=float("nan")))


def test_step_centre_error_follows_the_code_change():
    pre = dict(codes=dict(medium=15, fine=47), held_hz=4.8061e9)
    base = loop.step_centre_error(pre, FIT, dict(medium=15, fine=47))
    assert base == pytest.approx(4.8061e9 - 100e3 - loop.dco.trap_corrected(loop.TARGET_HZ, loop.STEP))
    assert loop.step_centre_error(pre, FIT, dict(medium=15, fine=45)) == pytest.approx(base - 70e3)
    assert loop.step_centre_error(pre, FIT, dict(medium=16, fine=47)) == pytest.approx(base + 3e6)


def test_run_cpu_by_part(tmp_path, monkeypatch):
    runs = [(tmp_path / "dco" / "a.sp", 10.0), (tmp_path / "step" / "step.sp", 30.0),
            (tmp_path / "reference" / "pre" / "start0" / "reference.sp", 2.0)]
    monkeypatch.setattr(loop.measure, "RUNS", runs)
    found = loop.run_cpu(tmp_path)
    assert found["parts"]["DCO fit"] == 10.0 and found["parts"]["step run"] == 30.0
    assert found["parts"]["reference paths"] == 2.0 and found["parts"]["settling run"] == 0.0
    assert found["runs"][1] == ("step/step", 30.0)
    monkeypatch.setattr(loop.measure, "RUNS", runs + [(tmp_path / "other" / "x.sp", 1.0)])
    with pytest.raises(loop.LoopError):
        loop.run_cpu(tmp_path)


# DCO fit on a DCO of known units

class FakeDCO:
    """Settled frequency 4.4 GHz + 20 MHz a band + 2 MHz a medium unit + 55 kHz a fine unit; the
    AC resonance scales it by ac_scale and sees 50 kHz fine units."""

    def __init__(self, ac_scale, skew_hz=0.0):
        self.ac_scale, self.skew_hz, self.settled = ac_scale, skew_hz, []

    def frequency(self, coarse, medium, fine, fine_unit=55e3):
        return 4.4e9 + 20e6 * coarse + 2e6 * (medium - loop.dco.MEDIUM_MID) + fine_unit * (fine - loop.dco.FINE_MID)

    def settled_run(self, header, netlist, folder, code):
        self.settled.append(tuple(code))
        return tuple(code), dict(frequency=self.frequency(*code)), None

    def ac_resonances(self, header, netlist, folder, name, settings, windows):
        return [self.ac_scale * self.frequency(c, m, f, 50e3) + self.skew_hz * c for c, m, f, _, _ in settings]


class Pool:
    def submit(self, function, *args):
        class Done:
            def __init__(self, value):
                self.value = value

            def result(self):
                return self.value
        return Done(function(*args))


UNITS = dict(coarse=5, medium=31, fine=95, prop=16)


@pytest.mark.parametrize("ac_scale, runs", [(1.0, 4), (1.01, 6)])
def test_dco_fit_known_units(monkeypatch, ac_scale, runs):
    fake = FakeDCO(ac_scale)
    monkeypatch.setattr(loop.dco, "settled_run", fake.settled_run)
    monkeypatch.setattr(loop.dco, "ac_resonances", fake.ac_resonances)
    fit = loop.dco_fit("h", "n", "f", UNITS, Pool())
    target = loop.dco.trap_corrected(loop.TARGET_HZ, loop.STEP)
    assert fit["codes"]["coarse"] == 20 and fit["codes"]["medium"] == 16 + round((target - 4.8e9) / 2e6)
    # the medium ends run in the calibrated band; with the AC 1 % high the guess lay two bands lower
    assert len(fake.settled) == runs == fit["runs"]
    assert (20, 0, loop.dco.FINE_MID) in fake.settled and (20, 31, loop.dco.FINE_MID) in fake.settled
    assert fit["guess"] == (20 if ac_scale == 1.0 else 18)
    assert fit["medium_unit_hz"] == pytest.approx(2e6, rel=1e-3)
    assert fit["fine_unit_hz"] == pytest.approx(55e3, rel=1e-3)
    assert fit["scales"]["fine"] == pytest.approx(1.1, rel=1e-3)


def test_dco_fit_calibrates_again_in_a_lock_band_far_from_the_guess(monkeypatch):
    # the AC strays 2 MHz more each band: calibrated in the guess band four bands down, the lock
    # band's medium code would come out about four units off
    fake = FakeDCO(1.01, skew_hz=2e6)
    monkeypatch.setattr(loop.dco, "settled_run", fake.settled_run)
    monkeypatch.setattr(loop.dco, "ac_resonances", fake.ac_resonances)
    fit = loop.dco_fit("h", "n", "f", UNITS, Pool())
    target = loop.dco.trap_corrected(loop.TARGET_HZ, loop.STEP)
    assert fit["guess"] == 16 and fit["codes"]["coarse"] == 20 and fit["runs"] == 6
    assert fit["codes"]["medium"] == 16 + round((target - 4.8e9) / 2e6)
    assert fit["transients_hz"] == [fake.frequency(20, 0, loop.dco.FINE_MID), fake.frequency(20, 31, loop.dco.FINE_MID)]


def test_tran_line_keeps_the_step_runs_stop():
    # 45.5 reference periods after the settling time: four digits wrote 318.33 ns, and the run ended
    # 3 ps before the stop that simulate() checks
    stop = loop.SETTLE + (loop.CYCLES + 1.5) * loop.PERIOD
    written = float(loop.control_block(4e-12, stop, ["time"]).split("\n")[0].split()[2])
    assert abs(written / stop - 1) < 1e-9
    assert written >= stop * (1 - 1e-6)


def twin_pair(fall_hz, f0=4.8e9, step_at=12e-9, stop=loop.dco.twin_window()[1] + 0.3e-9, dt=1e-12):
    t = np.arange(0.0, stop, dt)
    phase_held = f0 * t
    phase_stepped = phase_held - fall_hz * np.clip(t - step_at, 0.0, None)
    return (t, np.sin(2 * np.pi * phase_held)), (t, np.sin(2 * np.pi * phase_stepped))


def test_held_step_known_answer_and_sign():
    held, stepped = twin_pair(160e3)
    result = loop.held_step(held, stepped, step_s=1e-13)
    assert result["step"] == pytest.approx(160e3, rel=0.02)
    assert result["spread"] < 5e3
    assert result["first_share"] == pytest.approx(1.0, abs=0.02)
    # the runs swapped read a rise, not a fall
    assert loop.held_step(stepped, held, step_s=1e-13)["step"] == pytest.approx(-160e3, rel=0.02)


def test_held_step_tells_two_steps_apart():
    small = loop.held_step(*twin_pair(100e3), step_s=1e-13)["step"]
    large = loop.held_step(*twin_pair(200e3), step_s=1e-13)["step"]
    assert large / small == pytest.approx(2.0, rel=0.03)


def test_held_step_refuses_garbled_twins():
    held, stepped = twin_pair(160e3)
    t, v = stepped
    early = (t, np.sin(2 * np.pi * (4.8e9 * t + 0.05)))     # differs before the step
    with pytest.raises(loop.LoopError):
        loop.held_step(held, early, step_s=1e-13)
    with pytest.raises(loop.LoopError):
        loop.held_step(held, (t[:2000], v[:2000]), step_s=1e-13)    # stops before the window
    with pytest.raises(loop.LoopError):
        loop.held_step(held, (t, np.zeros_like(v)), step_s=1e-13)   # no edges


def test_model_takes_the_fits_step_and_first_cycle_share():
    fit = dict(FIT, first_share=0.85, band_mid_hz={"17": 4.75e9, "18": 4.7805e9, "19": 4.81e9})
    params = loop.model_parameters(fit, "tt", UNITS)
    assert params.prop_step_hz == pytest.approx(200e3)
    assert params.prop_first_cycle_share == pytest.approx(0.85)
    assert params.bank.prop_unit_hz == pytest.approx(200e3 / 9)
    # a fit without the share must not fall back to a whole held step in the first cycle
    del fit["first_share"]
    with pytest.raises(KeyError):
        loop.model_parameters(fit, "tt", UNITS)


def test_model_step_takes_the_step_runs_decisions_before_the_step():
    fit = dict(FIT, first_share=0.85, band_mid_hz={"17": 4.75e9, "18": 4.7805e9, "19": 4.81e9})
    codes = dict(FIT["codes"], ratio=33)
    cycles = loop.STEP_CYCLE + 20
    taken = [1, 1, 0, 1, 0, 1, 0, 1, 0, 1] + [0] * 20
    trace, decisions = loop.model_step(fit, "tt", UNITS, codes, 0.0, 0.4e-12, cycles, taken)
    assert list(decisions[:loop.STEP_CYCLE]) == taken[:loop.STEP_CYCLE]
    # after the step the model's own detector: the later reference leaves the feedback early
    assert decisions[loop.STEP_CYCLE] == 1 and trace[loop.STEP_CYCLE] < -3e-12
    from model.nonlinear import LoopError as ModelLoopError
    with pytest.raises(ModelLoopError):
        loop.model_step(fit, "tt", UNITS, codes, 0.0, 0.4e-12, cycles, taken[:loop.STEP_CYCLE - 1])
