import math
import sys
from dataclasses import fields
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.parameters import LoopParameters, ParameterError, Spectrum, plan_nominal_parameters  # noqa: E402


def nominal_data():
    params = plan_nominal_parameters()
    return {f.name: getattr(params, f.name) for f in fields(params)}


def test_detector_input_jitter_adds_in_quadrature():
    params = plan_nominal_parameters(reference_jitter_rms_s=1.2e-12, buffer_jitter_rms_s=0.3e-12,
                                     detector_jitter_rms_s=0.4e-12, divider_jitter_rms_s=0.1e-12)
    assert params.detector_input_jitter_rms_s == pytest.approx(math.sqrt(1.44 + 0.09 + 0.16 + 0.01) * 1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["bank", "prop_step_hz", "dco_noise_1mhz_dbc_hz", "release_error_worst_s",
                                  "divider_jitter_rms_s"])
def test_missing_field_fails(name):
    data = nominal_data()
    del data[name]
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)
    with pytest.raises(TypeError):
        LoopParameters(**data)


@pytest.mark.parametrize("name, value", [
    ("prop_step_hz", float("nan")), ("prop_step_hz", -200e3), ("prop_units", 8.0), ("prop_units", 0),
    ("detector_jitter_rms_s", "1e-12"), ("dco_noise_1mhz_dbc_hz", 106.0), ("release_error_worst_s", -1e-12),
    ("medium_units_hz", (2e6,) * 30), ("wake_error_hz", float("nan")), ("proportional_delay_s", 7e-9), ("wake_error_hz", "3e6"),
    ("prop_first_cycle_share", 0.0), ("prop_first_cycle_share", 2.0), ("prop_first_cycle_share", float("nan")),
    ("prop_first_cycle_share", True), ("bank", {}), ("buffer_spectrum", [1, 2]),
])
def test_garbled_field_fails(name, value):
    data = nominal_data()
    data[name] = value
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


def test_unknown_field_fails():
    data = nominal_data()
    data["prop_step_khz"] = 200
    with pytest.raises(ParameterError):
        LoopParameters.from_dict(data)


def test_spectrum_interpolates_in_log_log_and_rejects_garbage():
    spectrum = Spectrum((1e4, 1e6), (1e-30, 1e-34))
    assert spectrum(1e5) == pytest.approx(1e-32, rel=1e-9, abs=0)
    for frequency, psd in [((1e6, 1e4), (1e-30, 1e-34)), ((1e4,), (1e-30,)), ((1e4, 1e6), (1e-30, 0.0))]:
        with pytest.raises(ParameterError):
            Spectrum(frequency, psd)


def test_release_model_all_or_none_and_sound():
    assert plan_nominal_parameters().release_offset_s is None
    kept = plan_nominal_parameters(release_offset_s=-5e-10, release_step_s=8e-12, release_spread_s=2.08e-10)
    assert kept.release_step_s == 8e-12
    for bad in (dict(release_offset_s=-5e-10), dict(release_offset_s=-5e-10, release_step_s=-8e-12, release_spread_s=2e-10),
                dict(release_offset_s=-5e-10, release_step_s=8e-12, release_spread_s=float("inf"))):
        with pytest.raises(ParameterError):
            plan_nominal_parameters(**bad)


def test_release_race_error_is_none_or_positive():
    assert plan_nominal_parameters().release_race_error_s is None
    assert plan_nominal_parameters(release_race_error_s=3.1e-10).release_race_error_s == 3.1e-10
    for bad in (0.0, -3.1e-10, float("nan"), float("inf"), True, "3.1e-10"):
        data = nominal_data()
        data["release_race_error_s"] = bad
        with pytest.raises(ParameterError):
            LoopParameters.from_dict(data)
