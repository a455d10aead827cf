import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco  # noqa: E402


def sine(frequency, stop, step, phase=0.3, harmonic=0.0):
    t = np.arange(0.0, stop, step)
    v = np.sin(2 * np.pi * frequency * t + phase) + harmonic * np.sin(3 * (2 * np.pi * frequency * t + phase))
    return t, v


# zero-crossing frequency

def test_frequency_of_a_sine_to_a_part_per_million():
    t, v = sine(4.8e9, 20e-9, 4e-12, harmonic=0.1)
    f, spread = dco.measure_frequency(t, v, 2e-9)
    assert abs(f - 4.8e9) < 4.8e3
    assert spread < 1e3


def test_frequency_resolves_a_proportional_step():
    step_hz = 200e3
    f_low = dco.measure_frequency(*sine(4.8e9 - step_hz, 24e-9, 4e-12), 2e-9)[0]
    f_high = dco.measure_frequency(*sine(4.8e9, 24e-9, 4e-12), 2e-9)[0]
    assert abs((f_high - f_low) - step_hz) < 2e3


def test_frequency_with_uneven_steps_and_duty_offset():
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(2e-12, 4e-12, 8000))
    v = np.sin(2 * np.pi * 4.7e9 * t) + 0.2
    f, _ = dco.measure_frequency(t, v, 1e-9)
    assert abs(f / 4.7e9 - 1) < 1e-6


def test_crossing_directions_alternate_and_start_rising():
    t, v = sine(1e9, 5e-9, 1e-11, phase=-0.5)
    times, directions = dco.crossing_times(t, v)
    assert directions[0] == 1
    assert np.all(directions[1:] == -directions[:-1])
    assert abs(times[0] - 0.5 / (2 * np.pi * 1e9)) < 1e-14


def test_frequency_rejects_garbled_traces():
    t, v = sine(4.8e9, 5e-9, 4e-12)
    with pytest.raises(dco.MeasurementError):
        dco.measure_frequency(t, np.full_like(v, 0.5), 1e-9)
    with pytest.raises(dco.MeasurementError):
        dco.measure_frequency(t[::-1], v, 1e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(dco.MeasurementError):
        dco.measure_frequency(t, bad, 1e-9)
    with pytest.raises(dco.MeasurementError):
        dco.measure_frequency(t, v[:-1], 1e-9)
    with pytest.raises(dco.MeasurementError):
        dco.measure_frequency(t, v, 10e-9)


def test_trap_correction_raises_the_frequency():
    corrected = dco.trap_corrected(4.8e9, 4e-12)
    assert corrected > 4.8e9
    expected = 4.8e9 * (1 + (2 * np.pi * 4.8e9 * 4e-12) ** 2 / 12)
    assert abs(corrected / expected - 1) < 1e-5


# pulse phase

def drain_pair(lag_deg, frequency=4.8e9):
    t = np.arange(0.0, 10e-9, 2e-12)
    angle = 2 * np.pi * frequency * t
    v_drain = 1.2 + 0.6 * np.cos(angle)
    # narrow current pulse centred on the trough, shifted by lag_deg
    shifted = angle - np.pi - np.radians(lag_deg)
    current = 1e-3 + 10e-3 * np.exp(8 * (np.cos(shifted) - 1))
    return t, v_drain, current


@pytest.mark.parametrize("lag", [-30.0, 0.0, 15.0, 40.0])
def test_pulse_phase_sign_and_size(lag):
    t, v_drain, current = drain_pair(lag)
    phase = dco.pulse_phase_deg(t, v_drain, current, 4.8e9, 1e-9)
    assert abs(phase - lag) < 1.0


def test_pulse_phase_rejects_missing_inputs():
    t, v_drain, current = drain_pair(10.0)
    with pytest.raises(dco.MeasurementError):
        dco.pulse_phase_deg(t, v_drain, current[:-5], 4.8e9, 1e-9)
    with pytest.raises(dco.MeasurementError):
        dco.pulse_phase_deg(t, v_drain, current, float("nan"), 1e-9)
    with pytest.raises(dco.MeasurementError):
        dco.pulse_phase_deg(t, v_drain, current, 4.8e9, 9.9e-9)


# trim arithmetic

def test_tap_count_is_floored_counts_of_the_divide_by_64_tap():
    assert dco.tap_count(4.8e9) == 3072
    assert dco.tap_count(4.8e9 - 1.0) == 3071
    assert dco.tap_count(4.8e9 + 1.5625e6) == 3073
    with pytest.raises(dco.MeasurementError):
        dco.tap_count(float("nan"))
    with pytest.raises(dco.MeasurementError):
        dco.tap_count(-1.0)


def test_trim_units_round_and_clamp():
    assert dco.trim_units(40) == 8
    assert dco.trim_units(30) == 11
    assert dco.trim_units(10) == 16
    assert dco.trim_units(200) == 4
    with pytest.raises(dco.MeasurementError):
        dco.trim_units(0)


def test_trim_of_a_62_mhz_span():
    f_low = 4.77e9
    span = dco.tap_count(f_low + 62e6) - dco.tap_count(f_low)
    assert span in (39, 40)
    assert dco.trim_units(span) == 8


# coil Q

def test_q_from_impedance_of_a_series_coil():
    omega = 2 * np.pi * 4.8e9
    z = complex(3.3, omega * 1.2e-9)
    assert abs(dco.q_from_impedance(z) - omega * 1.2e-9 / 3.3) < 1e-9


def test_q_rejects_a_lossless_or_garbled_impedance():
    with pytest.raises(dco.MeasurementError):
        dco.q_from_impedance(complex(0.0, 36.0))
    with pytest.raises(dco.MeasurementError):
        dco.q_from_impedance(complex(float("nan"), 36.0))
    with pytest.raises(dco.MeasurementError):
        dco.q_from_impedance(complex(-1.0, 36.0))


# band overlap

def test_least_overlap_in_both_orders():
    wide = (4.84e9, 4.80e9, 60e6)
    narrow = (4.87e9, 4.86e9, 60e6)
    assert math.isclose(dco.least_overlap([wide, narrow]), 1 / 6)
    assert math.isclose(dco.least_overlap([narrow, wide]), 1 / 6)


def test_least_overlap_reports_a_gap_as_negative():
    gap = (4.80e9, 4.81e9, 50e6)
    assert dco.least_overlap([gap]) < 0


def test_least_overlap_rejects_missing_pairs():
    with pytest.raises(dco.MeasurementError):
        dco.least_overlap([])
    with pytest.raises(dco.MeasurementError):
        dco.least_overlap([(4.8e9, float("nan"), 60e6)])
    with pytest.raises(dco.MeasurementError):
        dco.least_overlap([(4.8e9, 4.79e9, 0.0)])
