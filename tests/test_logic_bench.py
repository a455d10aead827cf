import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb" / "logic"))

from cases import CaseError, load_case  # noqa: E402
from model.plant import BankTable, PlantError  # noqa: E402
from verdict import (Checks, VerdictError, false_locks, falls, mean_frequency_error,  # noqa: E402
                     mean_phase_error, ratio_verdict, rises, true_ratio)


def table(medium=None, fine=60e3):
    return BankTable(name="test", run="made up for a test", band_bottom_hz=[4.6e9 + 1e7 * k for k in range(32)],
                     medium_unit_hz=medium or [2e6] * 31, fine_unit_hz=fine, fine_units=95,
                     prop_unit_hz=25e3)


# frequency and phase means
def test_mean_frequency_error_reads_the_last_cycles_only():
    frequency = [4.9e9] * 10 + [4.8e9 + 1e5] * 4
    reference = [150e6] * 14
    assert mean_frequency_error(frequency, reference, 4) == pytest.approx(1e5)
    assert mean_frequency_error(frequency, reference, 6) == pytest.approx((2 * 1e8 + 4 * 1e5) / 6)


def test_mean_frequency_error_sign_and_divide():
    assert mean_frequency_error([4.8e9 - 2e5] * 3, [150e6] * 3, 3) == pytest.approx(-2e5)
    # a reference of 152 MHz wants 4.864 GHz, not 4.8
    assert mean_frequency_error([4.864e9] * 3, [152e6] * 3, 3) == pytest.approx(0, abs=1e-3)


def test_mean_frequency_error_rejects_short_or_bad_records():
    with pytest.raises(VerdictError):
        mean_frequency_error([4.8e9] * 3, [150e6] * 3, 4)
    with pytest.raises(VerdictError):
        mean_frequency_error([4.8e9, math.nan], [150e6] * 2, 2)
    with pytest.raises(VerdictError):
        mean_phase_error([1e-12, math.nan], 2)


def test_mean_phase_error():
    # pytest's default absolute tolerance is 1 ps, as large as the answer, so it is set to 0
    assert mean_phase_error([5e-12, -1e-12, 3e-12], 2) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert mean_phase_error([5e-12, -1e-12, 3e-12], 3) == pytest.approx(7e-12 / 3, rel=1e-9, abs=0)
    assert mean_phase_error([-5e-12, -3e-12], 2) == pytest.approx(-4e-12, rel=1e-9, abs=0)


# edges of flags
def test_rises_and_falls_in_order():
    times = [0, 1, 2, 3, 4, 5]
    levels = [0, 1, 1, 0, 1, 0]
    assert rises(times, levels) == [1, 4]
    assert falls(times, levels) == [3, 5]
    assert rises(times, levels, after=2) == [4]


def test_rises_reject_garbled_levels():
    with pytest.raises(VerdictError):
        rises([0, 1], [0, 2])
    with pytest.raises(VerdictError):
        rises([0, 1, 2], [0, 1])


def test_false_lock_found_at_150_mhz_off_and_not_at_the_target():
    times = [k / 150e6 for k in range(100)]
    reference = [150e6] * 100
    frequency = [4.95e9] * 50 + [4.8e9 + 2e5] * 50
    wrong = false_locks([times[40], times[95]], times, frequency, reference)
    assert len(wrong) == 1
    assert wrong[0][0] == times[40]
    assert wrong[0][1] == pytest.approx(1.5e8)


def test_false_lock_needs_history():
    times = [k / 150e6 for k in range(10)]
    with pytest.raises(VerdictError):
        false_locks([times[5]], times, [4.8e9] * 10, [150e6] * 10)


# ratio
def test_true_ratio_takes_the_unit_crossed_in_either_direction():
    medium = [2e6] * 31
    medium[9] = 2.4e6
    bank = table(medium)
    assert true_ratio(bank, 9, 10) == pytest.approx(40)
    assert true_ratio(bank, 10, 9) == pytest.approx(40)
    assert true_ratio(bank, 10, 11) == pytest.approx(2e6 / 60e3)
    assert true_ratio(bank, 9, 10, fine_unit_hz=48e3) == pytest.approx(50)


def test_true_ratio_rejects_a_step_of_two():
    with pytest.raises(VerdictError):
        true_ratio(table(), 9, 11)


def test_ratio_verdict():
    assert ratio_verdict(33, 0, 33.4)[0]
    assert ratio_verdict(34, 0, 33.4)[0]
    assert not ratio_verdict(35, 0, 33.4)[0]
    assert not ratio_verdict(17, 0, 33.4)[0]
    assert not ratio_verdict(33, 1, 33.4)[0]
    # clamped only with trim_fault
    assert ratio_verdict(60, 1, 66.0)[0]
    assert not ratio_verdict(60, 0, 66.0)[0]
    assert ratio_verdict(20, 1, 15.0)[0]
    assert not ratio_verdict(60, 1, 15.0)[0]


# verdict of a case
def test_checks_reason_names_the_first_failure():
    checks = Checks()
    checks.add("a", True, "fine")
    checks.add("b", False, "bad b")
    checks.add("c", False, "bad c")
    assert not checks.passed()
    assert checks.reason() == "b: bad b"


def test_checks_without_any_check_fail():
    assert not Checks().passed()


# case files
def write_case(tmp_path, **changes):
    case = {"name": "c", "description": "d", "scenario": "lock_from_reset",
            "table": "bank_nominal.json", "reference_hz": 150e6}
    case.update(changes)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    return path


def test_case_loads_with_scaled_fine_unit(tmp_path):
    case = load_case(write_case(tmp_path, fine_unit_scale=1.2))
    assert case["bank"].fine_unit_hz == pytest.approx(72e3)
    assert case["table_note"] == ""


def test_case_missing_corner_table_runs_on_the_labelled_nominal(tmp_path):
    case = load_case(write_case(tmp_path, table="bank_unwritten.json"))
    assert "nominal" in case["table_note"]


def test_garbled_cases_fail(tmp_path):
    with pytest.raises(CaseError):
        load_case(write_case(tmp_path, surprise=1))
    with pytest.raises(CaseError):
        load_case(write_case(tmp_path, plant={"jitter": 1}))
    path = tmp_path / "bad.json"
    path.write_text("{")
    with pytest.raises(CaseError):
        load_case(path)


def test_every_case_file_loads():
    from cases import make_plant
    paths = sorted((ROOT / "tests" / "cases").glob("logic_*.json"))
    assert len(paths) >= 6
    for path in paths:
        make_plant(load_case(path))


def test_bad_table_fails(tmp_path):
    bad = tmp_path / "bank.json"
    bad.write_text(json.dumps({"name": "x"}))
    with pytest.raises(PlantError):
        BankTable.load(bad)


# status word, thermometer codes and the mirror's state sequence
def test_status_word_decodes_flags_state_and_failures():
    from registers import decode_status
    status = decode_status((1 << 12) | (6 << 8) | (1 << 7) | 0b1)
    assert status["state"] == "ACQUIRE"
    assert status["lock"] == 1 and status["ref_fault"] == 0 and status["divider_run"] == 1
    assert status["failures"] == 1
    assert decode_status(0b10)["ref_fault"] == 1 and decode_status(0b10)["lock"] == 0
    sticky = decode_status((1 << 14) | (1 << 3))
    assert sticky["ref_lost_seen"] == 1 and sticky["ref_lost"] == 1 and sticky["lock"] == 0
    assert decode_status(1 << 3)["ref_lost_seen"] == 0


def test_garbled_status_words_fail():
    from registers import decode_status
    with pytest.raises(ValueError):
        decode_status(14 << 8)
    with pytest.raises(ValueError):
        decode_status(1 << 15)
    with pytest.raises(ValueError):
        decode_status(-1)


def test_thermometer_count():
    from harness import BenchError, thermometer_count
    assert thermometer_count(0, 95, "fine") == 0
    assert thermometer_count((1 << 95) - 1, 95, "fine") == 95
    assert thermometer_count(0b111, 31, "medium") == 3
    with pytest.raises(BenchError):
        thermometer_count(0b101, 31, "medium")
    with pytest.raises(BenchError):
        thermometer_count(0b110, 31, "medium")


def test_state_sequences_fold_report_states_and_find_the_first_divergence():
    from mirror import first_divergence, state_entries
    rtl = state_entries([(0, "BIAS_WAIT"), (1, "BIAS_WAIT"), (2, "TRIM"), (3, "CONFIRM"),
                         (4, "TRACK"), (5, "RATIO"), (6, "TRACK")])
    assert rtl == [(0, "BIAS_WAIT"), (2, "TRIM"), (3, "BAND_STEP"), (4, "TRACK")]
    mirror = [(0, "BIAS_WAIT"), (2.5, "TRIM"), (3, "BAND_STEP"), (4, "TRACK")]
    assert first_divergence(rtl, mirror, 1.0) is None
    assert "entry 1" in first_divergence(rtl, mirror, 0.1)
    assert "entry 2" in first_divergence(rtl, [(0, "BIAS_WAIT"), (2, "TRIM"), (3, "ACQUIRE")], 1.0)


def test_divider_edges_count_from_the_dco_start_and_find_the_first_divergence():
    from mirror import divider_divergence, divider_edges
    # two cycles of reset, then the DCO; the dividers run from its cycle 3 to 5 and from 8
    dco_enable = [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    divider_run = [0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1]
    assert divider_edges(dco_enable, divider_run) == [3, 6, 8]
    assert divider_edges([0] * 4, [0] * 4) == []
    assert divider_divergence([3, 6, 8], [3, 6, 8]) is None
    # the mirror's last cycles may reach one edge past the RTL's record
    assert divider_divergence([3, 6], [3, 6, 8]) is None
    assert "divider edge 2: RTL 8, mirror 7" in divider_divergence([3, 6, 8], [3, 6, 7])
    assert "3 divider edges in the RTL, 1 in the mirror" in divider_divergence([3, 6, 8], [3])


# loss hold after the ratio step
def test_mirror_counts_no_loud_window_in_the_settling_after_the_ratio_step():
    from model.logic_mirror import Control, Settings
    settings = Settings()
    outcomes = {}
    for held in (True, False):
        control = Control(settings)
        control.loss_hold = held
        loud = [control._lock_windows(2) for _ in range(settings.LOSS_WINDOWS * settings.LOCK_WINDOW)]
        outcomes[held] = [outcome for outcome in loud if outcome]
    assert outcomes[True] == []
    assert outcomes[False] == ["lost"]


# lock rises of the RTL against the mirror's
def test_lock_rises_and_their_divergence():
    from mirror import lock_rises, rise_divergence
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert lock_rises(times, [0, 1, 1, 0, 1, 1]) == [1.0, 4.0]
    assert lock_rises(times, [1, 1, 0, 0, 0, 0]) == []
    assert rise_divergence([1.0, 4.0], [1.2, 3.9], 0.25) is None
    assert "lock rise 1 at" in rise_divergence([1.0, 4.0], [1.2, 4.5], 0.25)
    assert "lock rise 0 at" in rise_divergence([1.0, 4.0], [0.5, 4.0], 0.25)
    assert "2 lock rises in the RTL, 1 in the mirror" in rise_divergence([1.0, 4.0], [1.0], 0.25)
    assert "1 lock rises in the RTL, 2 in the mirror" in rise_divergence([1.0], [1.0, 4.0], 0.25)


class FlagRecord:
    def __init__(self, logic_time_s, flag_time_s, locks):
        self.logic_time_s = logic_time_s
        self.flag_time_s = flag_time_s
        self.flags = [{"lock": level} for level in locks]


class FlagBench:
    def __init__(self, record):
        self.record = record


def test_flag_levels_hold_each_change_until_the_next_from_the_start():
    from mirror import flag_levels
    record = FlagRecord([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.5, 2.0, 4.5], [1, 0, 1])
    times, levels = flag_levels(FlagBench(record), "lock", 1.0)
    assert times == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert levels == [1, 0, 0, 0, 1]


# the room the band check guarantees
def test_band_check_room_known_answer():
    from verdict import band_check_room
    # span 16, margin 2 counts of 3.125 MHz at 150 MHz and W = 1536, and 47 fine codes of 50 kHz
    room, beyond = band_check_room(1534, 1550, 1536, 150e6, 50e3)
    assert room == pytest.approx(2 * 3.125e6 + 47 * 50e3) and beyond == 0
    room, beyond = band_check_room(1520, 1559, 1536, 150e6, 50e3)
    assert room == pytest.approx(4 * 3.125e6 + 47 * 50e3) and beyond == 12
    assert band_check_room(1534, 1550, 768, 150e6, 50e3)[0] == pytest.approx(2 * 6.25e6 + 47 * 50e3)


def test_band_check_room_refuses_garbled_counts():
    from verdict import VerdictError, band_check_room
    for arguments in [(1550, 1534, 1536, 150e6, 50e3), (0, 16, 1536, 150e6, 50e3), (1534, 1550, 0, 150e6, 50e3),
                      (1534, 1550, 1536, 150e6, 0.0)]:
        with pytest.raises(VerdictError):
            band_check_room(*arguments)


def test_tap_edge_on_the_reference_edge_goes_after_it():
    from harness import tap_time
    period = 1 / 150e6
    assert tap_time(period, period) == pytest.approx(period + 1e-12, abs=1e-18)
    assert tap_time(period - 0.4e-12, period) == pytest.approx(period + 1e-12, abs=1e-18)
    assert tap_time(period - 1.5e-12, period) == period - 1.5e-12
    assert tap_time(period - 104e-12, period) == period - 104e-12
    assert tap_time(0.5 * period, period) == 0.5 * period


# the mirror's plant at a reset release
class Pin:
    value = 0


class PinDut:
    def __init__(self):
        self.reset_n = Pin()

    def __getitem__(self, name):
        return Pin()


def decisions(plant, cycles):
    return [plant.cycle(16, 18, 67, 8, 1, 1)["bb"] for _ in range(cycles)]


def test_replay_plant_goes_on_from_the_bench_plant_at_the_reset_release():
    from harness import LogicBench
    from mirror import ReplayError, released_plant
    from model.plant import Plant
    bank = table()
    # 20 kHz above 4.8 GHz, inside the 200 kHz step, the phase dithers about zero and the detector's
    # noise decides; the first run draws noise, as a band search cut by a reset does
    bench = LogicBench(PinDut(), Plant(bank, seed=1))
    decisions(bench.plant, 300)
    bench.record.cycle_time_s.extend([0.0] * 300)
    bench.set_reset(1)
    later = decisions(bench.plant, 400)

    assert decisions(released_plant(bench, 300), 400) == later
    # each copy starts at the release again
    assert decisions(released_plant(bench, 300), 400) == later
    fresh = Plant(bank, seed=1)
    decisions(fresh, 1)
    assert decisions(fresh, 400) != later
    with pytest.raises(ReplayError):
        released_plant(bench, 299)
