import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.plant import BankTable, Plant, PlantError, plan_nominal_table  # noqa: E402

REFERENCE = 150e6
PERIOD = 1 / REFERENCE


def test_frequency_of_known_codes():
    table = plan_nominal_table()
    assert table.frequency(0, 0, 0, 8, 0) == pytest.approx(4.45e9)
    assert table.frequency(20, 13, 47, 8, 0) == pytest.approx(4.45e9 + 320e6 + 26e6 + 2.82e6)
    assert table.frequency(20, 13, 47, 8, 1) == pytest.approx(4.45e9 + 320e6 + 26e6 + 2.82e6 - 200e3)
    medium_bits = [1] * 13 + [0] * 18
    fine_bits = [1] * 47 + [0] * 48
    assert table.frequency(20, medium_bits, fine_bits, 8, 0) == pytest.approx(table.frequency(20, 13, 47, 8, 0))


def test_unequal_medium_units_add_in_order():
    table = plan_nominal_table()
    data = table.to_dict()
    data["medium_unit_hz"] = [1e6 * (k + 1) for k in range(31)]
    uneven = BankTable.from_dict(data)
    assert uneven.frequency(0, 3, 0, 0, 0) - uneven.frequency(0, 0, 0, 0, 0) == pytest.approx(6e6)


def test_table_round_trip(tmp_path):
    path = tmp_path / "bank.json"
    plan_nominal_table().save(path)
    assert BankTable.load(path).frequency(5, 7, 9, 4, 1) == plan_nominal_table().frequency(5, 7, 9, 4, 1)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("prop_unit_hz"),
    lambda d: d.pop("band_bottom_hz"),
    lambda d: d.update(band_bottom_hz=d["band_bottom_hz"][:31]),
    lambda d: d.update(medium_unit_hz=d["medium_unit_hz"] + [2e6]),
    lambda d: d.update(fine_unit_hz=float("nan")),
    lambda d: d.update(fine_unit_hz="60e3"),
    lambda d: d.update(fine_units=63),
    lambda d: d.update(name=""),
])
def test_missing_or_garbled_table_fails(tmp_path, change):
    data = plan_nominal_table().to_dict()
    change(data)
    path = tmp_path / "bank.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlantError):
        BankTable.load(path)


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "bank.json"
    path.write_text("{ not json")
    with pytest.raises(PlantError):
        BankTable.load(path)
    with pytest.raises(PlantError):
        BankTable.load(tmp_path / "absent.json")


def test_codes_outside_range_fail():
    table = plan_nominal_table()
    for codes in [(32, 0, 0, 0, 0), (0, 32, 0, 0, 0), (0, 0, 96, 0, 0), (0, 0, 0, 17, 0), (0, 0, 0, 0, 2)]:
        with pytest.raises(PlantError):
            table.frequency(*codes)


def locked_codes_error(table, error_hz):
    """Plant at the nominal table's codes for 4.8 GHz plus error_hz, prop units off."""
    plant = Plant(table, detector_jitter_s=0.0, drift_hz=4.8e9 + error_hz - table.frequency(0, 0, 0, 0, 0))
    return plant


def test_phase_advance_for_known_frequency_error():
    table = plan_nominal_table()
    plant = locked_codes_error(table, 1e6)
    plant.set_phase_error(0.0, 4.8e9)
    errors = [plant.cycle(0, 0, 0, 0, 1, 1)["phase_error_s"] for _ in range(11)]
    # a fast DCO brings the feedback edge earlier by T * df / f each cycle
    step = PERIOD * 1e6 / (4.8e9 + 1e6)
    assert errors[0] == pytest.approx(0.0, abs=1e-18)
    assert errors[10] == pytest.approx(-10 * step, rel=1e-6, abs=0)


def test_early_feedback_gives_bb_one_and_late_gives_zero():
    table = plan_nominal_table()
    for error, bb in [(-3e-12, 1), (3e-12, 0)]:
        plant = locked_codes_error(table, 0.0)
        plant.set_phase_error(error, 4.8e9)
        assert plant.cycle(0, 0, 0, 0, 1, 1)["bb"] == bb


def test_proportional_units_act_half_a_cycle_after_the_decision():
    table = plan_nominal_table()
    plant = locked_codes_error(table, 0.0)
    plant.set_phase_error(-2e-12, 4.8e9)
    first = plant.cycle(0, 0, 0, 16, 1, 1)
    second = plant.cycle(0, 0, 0, 16, 1, 1)
    third = plant.cycle(0, 0, 0, 16, 1, 1)
    slope = PERIOD * 16 * 25e3 / 4.8e9
    assert first["bb"] == 1
    assert second["phase_error_s"] - first["phase_error_s"] == pytest.approx(slope / 2, rel=1e-3, abs=0)
    assert third["phase_error_s"] - second["phase_error_s"] == pytest.approx(slope, rel=1e-3, abs=0)


@pytest.mark.parametrize("delay", [0.5e-9, -0.2e-9])
def test_retime_delay_moves_the_proportional_switch(delay):
    table = plan_nominal_table()
    plant = Plant(table, detector_jitter_s=0.0, drift_hz=4.8e9 - table.frequency(0, 0, 0, 0, 0),
                  retime_delay_s=delay)
    plant.set_phase_error(-2e-12, 4.8e9)
    first = plant.cycle(0, 0, 0, 16, 1, 1)
    second = plant.cycle(0, 0, 0, 16, 1, 1)
    slope = PERIOD * 16 * 25e3 / 4.8e9
    slow_share = (PERIOD / 2 - delay) / PERIOD
    assert second["phase_error_s"] - first["phase_error_s"] == pytest.approx(slope * slow_share, rel=1e-3, abs=0)
    assert first["frequency_hz"] == pytest.approx(4.8e9 - 16 * 25e3 * slow_share, rel=1e-12, abs=0)


def test_retime_delay_beyond_the_period_fails():
    table = plan_nominal_table()
    plant = Plant(table, detector_jitter_s=0.0, retime_delay_s=PERIOD / 2)
    plant.set_phase_error(0.0, 4.8e9)
    with pytest.raises(PlantError):
        plant.cycle(0, 0, 0, 16, 1, 1)
    with pytest.raises(PlantError):
        Plant(table, retime_delay_s=float("nan"))


def test_tap_edges_count_the_dco_over_64():
    table = plan_nominal_table()
    plant = locked_codes_error(table, 4.8e9 * 0.01)
    plant.set_phase_error(0.0, 4.8e9)
    edges = sum(len(plant.cycle(0, 0, 0, 0, 1, 1)["tap_edges"]) for _ in range(512))
    assert abs(edges - 256 * 1.01) <= 1


def test_release_lands_first_edge_at_the_release_error():
    table = plan_nominal_table()
    for release in (-50e-12, 30e-12):
        plant = locked_codes_error(table, 0.0)
        plant.release_error_s = release
        held = plant.cycle(0, 0, 0, 0, 1, 0)
        assert held["tap_edges"] == [] and math.isnan(held["phase_error_s"])
        plant.cycle(0, 0, 0, 0, 1, 1)
        assert plant.cycle(0, 0, 0, 0, 1, 1)["phase_error_s"] == pytest.approx(release, abs=1e-15)


RELEASE_MODEL = dict(release_offset_s=-520e-12, release_step_s=7.3e-12, release_spread_s=0.0)


def release_plant(**model):
    """Plant at the nominal table's codes for 4.8 GHz, prop units off, with a release model."""
    table = plan_nominal_table()
    return Plant(table, detector_jitter_s=0.0, drift_hz=4.8e9 - table.frequency(0, 0, 0, 0, 0), release_error_s=-104e-12,
                 **model)


def released(plant, code):
    """Holds the dividers a cycle, releases them at code; the release cycle and the first decision."""
    plant.cycle(0, 0, 0, 0, 1, 0, release_code=code)
    release = plant.cycle(0, 0, 0, 0, 1, 1, release_code=code)
    return release, plant.cycle(0, 0, 0, 0, 1, 1, release_code=code)


@pytest.mark.parametrize("code, error", [(0, -520e-12), (70, -9e-12), (100, 210e-12), (255, 1341.5e-12)])
def test_release_model_puts_the_first_edge_at_the_offset_and_the_code_steps(code, error):
    plant = release_plant(**RELEASE_MODEL)
    release, first = released(plant, code)
    assert first["phase_error_s"] == pytest.approx(error, abs=1e-15)
    assert first["bb"] == int(error < 0)
    # an early first edge comes within the release cycle, before the next reference edge
    assert release["tap_edges"] == ([pytest.approx(PERIOD + error, abs=1e-15)] if error < 0 else [])


def test_release_code_without_a_release_model_keeps_the_release_error():
    plant = locked_codes_error(plan_nominal_table(), 0.0)
    plant.release_error_s = 30e-12
    assert released(plant, 200)[1]["phase_error_s"] == pytest.approx(30e-12, abs=1e-15)


def test_release_spread_is_uniform_seeded_and_leaves_the_detector_noise_alone():
    table = plan_nominal_table()
    drift = 4.8e9 - table.frequency(0, 0, 0, 0, 0)
    errors = []
    for seed in (4, 4):
        plant = Plant(table, detector_jitter_s=0.0, drift_hz=drift, seed=seed,
                      **dict(RELEASE_MODEL, release_spread_s=208e-12))
        errors.append([released(plant, 70)[1]["phase_error_s"] for _ in range(2000)])
    assert errors[0] == errors[1]
    centre = -520e-12 + 70 * 7.3e-12
    assert min(errors[0]) >= centre - 104e-12 and max(errors[0]) <= centre + 104e-12
    assert max(errors[0]) - min(errors[0]) == pytest.approx(208e-12, abs=2e-12)
    assert np.mean(errors[0]) == pytest.approx(centre, abs=5e-12)

    # the same detector noise after releases with and without the model
    decisions = []
    for model in ({}, dict(RELEASE_MODEL, release_spread_s=208e-12)):
        plant = Plant(table, detector_jitter_s=1e-12, drift_hz=drift, seed=5, **model)
        for _ in range(3):
            released(plant, 70)
        plant.set_phase_error(0.5e-12, 4.8e9)
        decisions.append([plant.cycle(0, 0, 0, 0, 1, 1)["bb"] for _ in range(500)])
    assert decisions[0] == decisions[1]


@pytest.mark.parametrize("change", [dict(release_step_s=0.0), dict(release_step_s=-7.3e-12),
                                    dict(release_step_s=float("nan")), dict(release_offset_s=float("inf")),
                                    dict(release_spread_s=-1e-12), dict(release_spread_s=float("nan")),
                                    dict(release_offset_s="-520e-12"), dict(release_step_s=True),
                                    dict(release_spread_s=None)])
def test_garbled_release_model_fails(change):
    with pytest.raises(PlantError):
        Plant(plan_nominal_table(), **dict(RELEASE_MODEL, **change))


@pytest.mark.parametrize("code", [None, -1, 256, 7.0, True])
def test_release_model_needs_a_release_code(code):
    plant = Plant(plan_nominal_table(), **RELEASE_MODEL)
    plant.cycle(0, 0, 0, 0, 1, 0)
    with pytest.raises(PlantError):
        plant.cycle(0, 0, 0, 0, 1, 1, release_code=code)


def test_release_beyond_half_a_feedback_period_fails():
    plant = release_plant(release_offset_s=0.0, release_step_s=14e-12, release_spread_s=0.0)
    with pytest.raises(PlantError):
        released(plant, 255)


def test_no_edges_and_bb_held_without_dco_or_divider():
    table = plan_nominal_table()
    plant = locked_codes_error(table, 0.0)
    plant.set_phase_error(-5e-12, 4.8e9)
    assert plant.cycle(0, 0, 0, 0, 1, 1)["bb"] == 1
    for enable, run in [(0, 1), (1, 0)]:
        result = plant.cycle(0, 0, 0, 0, enable, run)
        assert result["bb"] == 1 and result["tap_edges"] == []
    plant.dead = True
    assert plant.cycle(0, 0, 0, 0, 1, 1)["tap_edges"] == []


def test_detector_jitter_is_seeded_and_gaussian():
    table = plan_nominal_table()
    decisions = []
    for seed in (3, 3):
        plant = Plant(table, detector_jitter_s=1e-12, seed=seed, drift_hz=4.8e9 - table.frequency(0, 0, 0, 0, 0))
        plant.set_phase_error(0.5e-12, 4.8e9)
        decisions.append([plant.cycle(0, 0, 0, 0, 1, 1)["bb"] for _ in range(4000)])
    assert decisions[0] == decisions[1]
    # the phase holds at 0.5 ps, so bb = 1 with probability Q(0.5)
    assert np.mean(decisions[0]) == pytest.approx(0.3085, abs=0.03)



@pytest.mark.parametrize("share", [0.0, 2.5, float("nan"), "0.9", True])
def test_garbled_first_cycle_share_fails(share):
    with pytest.raises(PlantError):
        Plant(plan_nominal_table(), first_cycle_share=share)
