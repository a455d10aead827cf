import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import nonlinear  # noqa: E402
from model.logic_mirror import Settings  # noqa: E402
from model.parameters import plan_nominal_parameters  # noqa: E402
from model.plant import BankTable  # noqa: E402

PARAMS = plan_nominal_parameters()


def test_lock_from_reset_finds_the_band_and_locks():
    cycles, control = nonlinear.lock_from_reset(PARAMS, seed=1)
    frequency = PARAMS.bank.frequency(control.coarse, control.medium, control.fine, control.prop_units, 0)
    assert abs(frequency - 4.8e9) < 1e6
    # the nominal table's 62 MHz medium span counts 19 or 20 at W = 1536: round(176 / span) is 9
    assert control.n31 - control.n0 in (19, 20)
    assert control.prop_units == 9 and control.ratio in (33, 34)
    # bias and start 450, band search 6 x 272, trim 2 x 1552, acquire, boost 144 and ratio 1281 logic cycles
    assert 80e-6 < cycles * 2 / 150e6 < 95e-6
    assert [event[1] for event in control.events if event[1].isupper()][-1] == "TRACK" and control.calibrated


def test_false_losses_from_known_gaussian_window_sums():
    sigma = 6.0
    random = np.random.default_rng(5)
    sums = 2 * np.round(random.normal(0, sigma, (200, 2000)) / 2)
    result = nonlinear.false_losses_per_hour(PARAMS, sums=sums)
    window_s = 16 * 2 / 150e6
    single = math.erfc(21 / (result["window_sigma"] * math.sqrt(2)))
    expected = single ** Settings().LOSS_WINDOWS * 3600 / window_s
    assert result["neighbour_correlation"] == pytest.approx(0, abs=0.01)
    assert result["losses_per_hour"] == pytest.approx(expected, rel=0.05)


def test_correlated_windows_raise_the_loss_rate():
    random = np.random.default_rng(6)
    white = random.normal(0, 6.0, (200, 2001))
    correlated = 2 * np.round((white[:, 1:] + 0.8 * white[:, :-1]) / 1.28 / 2)
    independent = 2 * np.round(white[:, 1:] / 2)
    assert (nonlinear.false_losses_per_hour(PARAMS, sums=correlated)["losses_per_hour"]
            > 10 * nonlinear.false_losses_per_hour(PARAMS, sums=independent)["losses_per_hour"])


def test_window_sums_in_lock_are_centred_and_even():
    sums = nonlinear.window_sums(PARAMS, decisions=2e5, fine_codes=(20, 70), lanes_per_code=20)
    assert np.all(sums % 2 == 0)
    assert abs(sums.mean()) < 1.0
    assert 2.0 < sums.std() < 8.0


def test_step_response_starts_at_minus_the_step_and_recovers():
    trace = nonlinear.step_response(PARAMS, step_s=5e-12, cycles=120, before=10)
    assert abs(trace[:10]).max() < 1e-12
    # a later reference makes the feedback early
    assert trace[10] == pytest.approx(-5e-12 + trace[9], abs=0.3e-12)
    assert abs(trace[-40:]).max() < 1e-12


def test_forced_acquire_failure_recalibrates_and_locks():
    cycles, control = nonlinear.lock_from_reset(PARAMS, seed=1, fail_first_acquire=True)
    assert ("failure acquire" in [event[1] for event in control.events])
    assert [event[1] for event in control.events].count("BAND_SEARCH") == 2
    # a calibration to the failed acquire, then a second one to lock after its ratio
    assert 140e-6 < cycles * 2 / 150e6 < 170e-6


def test_relock_from_the_worst_grid_corner_holds():
    cycles = nonlinear.relock_once(PARAMS, 1, -104e-12, 1e6)
    assert 0.6e-6 < cycles * 2 / 150e6 < 1.35e-6
    with pytest.raises(ValueError):
        nonlinear.relock_once(PARAMS, 1, float("nan"), 1e6)


def test_locked_loop_gives_one_tap_rise_a_logic_cycle():
    # the DCO's phase walk crosses the edge both ways in lock, where a lost or repeated edge would show
    control, plant = nonlinear.settled_loop(PARAMS, seed=1, settle_cycles=500)
    assert plant.dco_cycle_jitter_s > 0
    rises = 0
    for _ in range(3000):
        first, second = nonlinear.logic_cycle(control, plant)
        rises += len(first["tap_edges"]) + len(second["tap_edges"])
    assert abs(rises - 3000) <= 1


# A 20 MHz drift is about 9 medium units. With 8 trimmed units the fall loses lock after the
# handover and recalibrates at seeds 1 to 9; at seed 10 it returns through acquire alone, so seed 10
# tests that path here.
@pytest.mark.parametrize("reference_hz, drift_hz, seed, searches",
                         [(152e6, 0.0, 1, 2), (None, 20e6, 1, 2), (None, -20e6, 10, 1)])
def test_reference_step_and_drift_while_locked_recover(reference_hz, drift_hz, seed, searches):
    fell, rose, control = nonlinear.recover_after_disturbance(PARAMS, seed, reference_hz, drift_hz)
    events = [event[1] for event in control.events]
    assert events.count("BAND_SEARCH") == searches and control.ref_fault == 0 and control.failures == 0
    reference = reference_hz or 150e6
    frequency = PARAMS.bank.frequency(control.coarse, control.medium, control.fine, control.prop_units, 0) + drift_hz
    assert abs(frequency - 32 * reference) < 1e6
    # the watch count catches the 64 MHz step within a few of its windows; the drift loses lock at once
    assert fell < (4000 if reference_hz else 400)
    assert rose * 2 / reference < 100e-6


def _start_codes():
    coarse, medium, fine = nonlinear.lock_codes(PARAMS.bank, 4.8e9, PARAMS.prop_units)
    return dict(coarse=coarse, medium=medium, fine=fine, prop_units=PARAMS.prop_units, ratio=33)


HALF_STEP_S = (1 / 150e6) * (PARAMS.prop_units * PARAMS.bank.prop_unit_hz / 2) / 4.8e9


def test_start_on_centre_dithers_about_zero():
    result = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, 0.0, 40, 60, step_s=0.0)
    errors = np.array(result["errors_s"])
    assert len(errors) == len(result["decisions"]) == 100
    assert errors[0] == 0.0
    assert abs(errors.mean()) < HALF_STEP_S
    assert np.abs(errors).max() < 1.01 * HALF_STEP_S
    assert 0.4 < np.mean(result["decisions"]) < 0.6


@pytest.mark.parametrize("centre_error_hz", [0.0, 50e3, -50e3])
def test_late_start_returns_at_the_fast_frequency(centre_error_hz):
    # feedback late: bb = 0, the DCO runs at its centre plus half the step and the edge comes earlier
    result = nonlinear.step_from_start(PARAMS, _start_codes(), centre_error_hz, 2e-12, 0, 8, step_s=0.0)
    errors = np.array(result["errors_s"])
    fast_hz = PARAMS.bank.prop_unit_hz * PARAMS.prop_units / 2 + centre_error_hz
    assert errors[0] == pytest.approx(2e-12, abs=1e-18)
    assert result["decisions"] == [0] * 8
    assert np.diff(errors) == pytest.approx(-(1 / 150e6) * fast_hz / (4.8e9 + fast_hz), rel=1e-3, abs=0)


def test_early_start_returns_later():
    result = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, -2e-12, 0, 40, step_s=0.0)
    errors = np.array(result["errors_s"])
    assert result["decisions"][:4] == [1] * 4
    assert np.all(np.diff(errors[1:6]) > 0.9 * HALF_STEP_S)
    assert abs(errors[-10:]).max() < 0.5e-12


@pytest.mark.parametrize("forced", [1, 0])
def test_decisions_before_the_step_are_taken_against_the_phase(forced):
    # on centre from a zero phase, where the detector alone would dither
    result = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, 0.0, 3, 6, step_s=5e-12,
                                       decisions_before=[forced] * 3)
    errors = np.array(result["errors_s"])
    assert result["decisions"][:3] == [forced] * 3
    # bb = 1 slows the DCO and the feedback edge comes later, a half step's walk in the held cycle
    sign = 1 if forced else -1
    assert errors[2] - errors[1] == pytest.approx(sign * HALF_STEP_S, rel=0.02)
    # then the detector's own: feedback early after the later reference, so 1
    assert errors[3] == pytest.approx(errors[2] + sign * HALF_STEP_S - 5e-12, abs=0.05e-12)
    assert result["decisions"][3:] == [1] * 6


def test_decisions_before_move_the_state_the_step_meets():
    free = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, 0.4e-12, 10, 20)
    forced = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, 0.4e-12, 10, 20,
                                       decisions_before=[1, 1] + free["decisions"][2:10])
    assert free["decisions"][:2] == [0, 0]
    assert forced["errors_s"][10] > free["errors_s"][10] + 0.1e-12


@pytest.mark.parametrize("decisions", [[1] * 3, [1] * 5, [1, 2, 0, 1], [True, 0, 0, 1], 7, "1010"])
def test_decisions_before_garbled(decisions):
    arguments = dict(codes=_start_codes(), centre_error_hz=0.0, start_phase_s=0.0, before=4, after=4)
    with pytest.raises(nonlinear.LoopError):
        nonlinear.step_from_start(PARAMS, **arguments, decisions_before=decisions)


def test_centre_error_shifts_the_share_of_slow_decisions():
    # a fast DCO is held back by more bb = 1 decisions; a fall of the accumulator's zero fraction takes
    # the fine code down at once, so the share moves less for a positive error
    shares = [np.mean(nonlinear.step_from_start(PARAMS, _start_codes(), error, 0.0, 0, 16, step_s=0.0)["decisions"])
              for error in (-80e3, 0.0, 80e3)]
    assert shares[0] < shares[1] - 0.1 and shares[2] > shares[1] + 0.1


def test_step_after_start_lands_at_its_cycle():
    result = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, 0.0, 11, 40, step_s=5e-12)
    errors = np.array(result["errors_s"])
    assert len(errors) == 51
    assert abs(errors[:11]).max() < 0.2e-12
    assert errors[11] == pytest.approx(errors[10] - 5e-12, abs=0.2e-12)
    assert errors[12] > errors[11]


@pytest.mark.parametrize("change", [dict(before=-1), dict(after=-3), dict(before=2.5), dict(codes="drop ratio"),
                                    dict(codes=None), dict(codes="fractional fine"),
                                    dict(start_phase_s=float("nan"))])
def test_step_from_start_refuses_garbled_input(change):
    arguments = dict(codes=_start_codes(), centre_error_hz=0.0, start_phase_s=0.0, before=4, after=4)
    if change.get("codes") == "drop ratio":
        del arguments["codes"]["ratio"]
        change = {}
    elif change.get("codes") == "fractional fine":
        arguments["codes"]["fine"] += 0.5
        change = {}
    arguments.update(change)
    with pytest.raises(nonlinear.LoopError):
        nonlinear.step_from_start(PARAMS, **arguments)


def test_relock_grid_centres_on_the_wake_error():
    results = {wake: nonlinear.relock_time_s(PARAMS.with_changes(wake_error_hz=wake), seeds=(1,), points=2)
               for wake in (0.4e6, 3e6)}
    for wake, result in results.items():
        assert result["drift_centre_hz"] == wake
        assert result["worst_point"][1] in (pytest.approx(wake - 1e6, abs=1.0), pytest.approx(wake + 1e6, abs=1.0))
    # a DCO that wakes 3 MHz off pulls the fine code further before the lock windows fall quiet
    assert results[3e6]["relock_s"] > results[0.4e6]["relock_s"] + 0.2e-6


def test_reference_sweep_covers_the_range_in_tenth_megahertz_steps():
    sweep = np.array(nonlinear.REFERENCE_SWEEP_HZ)
    assert sweep.size == 61 and sweep[0] == 147e6 and sweep[-1] == pytest.approx(153e6, abs=1.0)
    assert np.diff(sweep) == pytest.approx(0.1e6, abs=1e-3)


def test_band_step_reference_sets_the_worst_lock_in_either_order():
    # bands 44 MHz apart leave 18 MHz of overlap: at 150.8 MHz the target lies within an eighth of the
    # span of the trim's first band, and the trim steps the band
    table = BankTable(name="sparse", run="test", band_bottom_hz=[4.325e9 + 44e6 * k for k in range(32)],
                      medium_unit_hz=[2e6] * 31, fine_unit_hz=60e3, fine_units=95, prop_unit_hz=25e3)
    params = plan_nominal_parameters(bank=table)
    results = [nonlinear.lock_time_s(params, references_hz=order) for order in ((150e6, 150.8e6), (150.8e6, 150e6))]
    for result in results:
        assert result["band_step_references_hz"] == [150.8e6]
        assert result["lock_s"] == max(result["per_reference_s"])
        assert 5e-6 < result["lock_s"] - min(result["per_reference_s"]) < 15e-6
    assert results[0]["lock_s"] == pytest.approx(results[1]["lock_s"], rel=1e-3, abs=0)
    # the recalibration case takes the band step twice, in the first calibration and in the second
    without = nonlinear.lock_time_s(params, references_hz=(150e6,))
    assert without["band_step_references_hz"] == []
    step_s = results[0]["lock_s"] - without["lock_s"]
    for result in results:
        assert (result["lock_with_recalibration_s"] - without["lock_with_recalibration_s"]
                == pytest.approx(2 * step_s, abs=0.5e-6))


@pytest.mark.parametrize("share", [0.5, 0.88, 1.3])
def test_first_cycle_share_kicks_the_phase_at_the_first_change(share):
    # the early start decides bb = 1 at once, a change from the plant's bb = 0, and holds it for a while
    held = nonlinear.step_from_start(PARAMS, _start_codes(), 0.0, -2e-12, 0, 6, step_s=0.0)
    kicked = nonlinear.step_from_start(PARAMS.with_changes(prop_first_cycle_share=share), _start_codes(), 0.0,
                                       -2e-12, 0, 6, step_s=0.0)
    assert held["decisions"][:4] == kicked["decisions"][:4] == [1] * 4
    step_hz = PARAMS.prop_units * PARAMS.bank.prop_unit_hz
    expected = (share - 1) * (1 / 150e6) * step_hz / PARAMS.bank.frequency(*(_start_codes()[name] for name in
                                                                             ("coarse", "medium", "fine")), 8, 0)
    # a share below 1 lags by less, so the feedback edge comes earlier against its reference edge
    difference = np.array(kicked["errors_s"][1:4]) - np.array(held["errors_s"][1:4])
    assert difference == pytest.approx([-expected] * 3, rel=0.02)


def test_lanes_take_the_kick_at_each_change_of_decision():
    period = 1 / 150e6
    frequency = np.full(4, 4.8e9)
    previous = np.array([False, True, False, True])
    new = np.array([True, False, False, True])
    plain = nonlinear.advance_lanes(np.zeros(4), frequency, previous, new, 200e3, 0.55, 0.0, period)
    kicked = nonlinear.advance_lanes(np.zeros(4), frequency, previous, new, 200e3, 0.55, -0.12 * period * 200e3,
                                     period)
    lag = 0.12 * period * 200e3 / 4.8e9
    assert kicked - plain == pytest.approx([-lag, lag, 0.0, 0.0], rel=1e-3, abs=1e-21)
    # bb = 1 slows the DCO: a lane that decides 1 falls behind one that decides 0
    assert plain[0] > plain[2]


@pytest.mark.parametrize("race", [None, 310e-12])
def test_relock_grid_takes_the_raced_release(monkeypatch, race):
    calls = []

    def relock_once(params, seed, release_error_s, drift_hz, settings=None, limit_cycles=600):
        calls.append((release_error_s, drift_hz, seed))
        return 100 + int(release_error_s * 1e12)
    monkeypatch.setattr(nonlinear, "relock_once", relock_once)
    params = PARAMS.with_changes(release_race_error_s=race, wake_error_hz=0.5e6)
    result = nonlinear.relock_time_s(params, seeds=(1, 2), points=2)
    releases = sorted({call[0] for call in calls})
    expected = [-104e-12, 104e-12] + ([race] if race else [])
    assert releases == pytest.approx(expected, abs=1e-18)
    # every release point at every drift and seed
    assert len(calls) == len(expected) * 2 * 2
    assert sorted({call[1] for call in calls}) == pytest.approx([-0.5e6, 1.5e6])
    assert result["worst_point"][0] == pytest.approx(expected[-1], abs=1e-18)
    assert result["relock_s"] == pytest.approx((100 + round(expected[-1] * 1e12)) * 2 / 150e6)


def test_relock_grid_counts_a_point_that_never_relocks_beyond_the_limit(monkeypatch):
    def relock_once(params, seed, release_error_s, drift_hz, settings=None, limit_cycles=600):
        if release_error_s > 200e-12 and seed == 2:
            raise nonlinear.LoopError("no held relock")
        return 90
    monkeypatch.setattr(nonlinear, "relock_once", relock_once)
    params = PARAMS.with_changes(release_race_error_s=330e-12, wake_error_hz=0.0)
    result = nonlinear.relock_time_s(params, seeds=(1, 2), points=2, limit_cycles=300)
    assert result["relock_s"] == pytest.approx(301 * 2 / 150e6)
    assert result["worst_point"] == pytest.approx((330e-12, -1e6, 2))
    assert [point[2] for point in result["missed"]] == [2, 2]
    assert {point[0] for point in result["missed"]} == {330e-12}
