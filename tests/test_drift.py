import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import drift  # noqa: E402

HEADER = "* run at tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_header_takes_the_new_temperature():
    text = drift.header_at(HEADER, -40)
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert ".param vdd=1.2" in text


def test_header_without_or_with_two_temperatures_fails():
    with pytest.raises(drift.MeasurementError):
        drift.header_at("* run\n.param vdd=1.2\n", 125)
    with pytest.raises(drift.MeasurementError):
        drift.header_at(HEADER + ".temp 85\n", 125)


def test_moves_from_the_calibration_temperature():
    moves = drift.drift_figures({27.0: 4.800e9, -40.0: 4.810e9, 125.0: 4.786e9})
    assert moves["spread"] == pytest.approx(24e6)
    assert moves["up"] == pytest.approx(10e6)
    assert moves["down"] == pytest.approx(14e6)


def test_moves_keep_their_sides_in_either_order():
    moves = drift.drift_figures({27.0: 4.800e9, 125.0: 4.810e9, -40.0: 4.786e9})
    assert moves["up"] == pytest.approx(10e6) and moves["down"] == pytest.approx(14e6)


def test_one_temperature_or_a_bad_frequency_fails():
    with pytest.raises(drift.MeasurementError):
        drift.drift_figures({27.0: 4.8e9})
    with pytest.raises(drift.MeasurementError):
        drift.drift_figures({27.0: 4.8e9, 125.0: float("nan")})
