import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import linear  # noqa: E402
from model.parameters import flat_psd_s2_hz, plan_nominal_parameters  # noqa: E402


def test_minus_3db_of_a_first_order_loop():
    corner = 2.5e6
    assert linear.minus_3db_hz(lambda f: 1 / (1 + 1j * f / corner), 1e3, 75e6) == pytest.approx(corner, rel=1e-6)


def test_proportional_loop_bandwidth_in_closed_form():
    # integral path negligible, small loop gain: -3 dB at g * f_ref / (2 pi)
    params = plan_nominal_parameters(fine_unit_hz=1e-6, reference_jitter_rms_s=8e-12)
    sigma = params.detector_input_jitter_rms_s
    gain = math.sqrt(2 / math.pi) / sigma * (params.prop_step_hz / 2) / params.reference_hz / params.dco_frequency_hz
    expected = gain * params.reference_hz / (2 * math.pi)
    assert linear.jtf_bandwidth_hz(params) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("delay", [0.5 / 150e6, 3.9e-9])
def test_proportional_path_weighs_old_and_new_decisions_by_its_delay(delay):
    # integral path negligible; at a quarter of the reference z = j
    params = plan_nominal_parameters(fine_unit_hz=1e-6, proportional_delay_s=delay)
    gain = linear.detector_gain_per_s(params.detector_input_jitter_rms_s) / 150e6 / 4.8e9
    held = delay * 150e6
    expected = gain * (params.prop_step_hz / 2) * ((1 - held) - 1j * held) / (1j - 1)
    assert linear.open_loop(params, 150e6 / 4) == pytest.approx(expected, rel=1e-6)


def test_bandwidth_falls_with_reference_jitter():
    params = plan_nominal_parameters()
    pairs = linear.bandwidth_against_reference_jitter(params)
    assert [jitter for jitter, _ in pairs] == [0.5e-12, 1e-12, 1.2e-12, 2e-12, 3e-12, 4e-12]
    bandwidths = [bandwidth for _, bandwidth in pairs]
    assert all(wide > narrow for wide, narrow in zip(bandwidths, bandwidths[1:]))
    reversed_pairs = linear.bandwidth_against_reference_jitter(params, (4e-12, 0.5e-12))
    assert reversed_pairs[0][1] == bandwidths[-1] and reversed_pairs[1][1] == bandwidths[0]
    for garbled in ((), (-1e-12,), (float("nan"),)):
        with pytest.raises(ValueError):
            linear.bandwidth_against_reference_jitter(params, garbled)


def test_bandwidth_at_the_budget_jitter_with_half_a_cycle_of_delay():
    # 1.2 ps of reference with 0.2 ps each from buffer, detector and divider is 1.25 ps at the detector:
    # gain g = 0.089 a cycle and, proportional path only, the -3 dB point g f_ref / (2 pi sqrt(1 - 2 g))
    params = plan_nominal_parameters(fine_unit_hz=1e-6)
    sigma = math.sqrt(1.2 ** 2 + 3 * 0.2 ** 2) * 1e-12
    gain = math.sqrt(2 / math.pi) / sigma * (1 / 150e6) * 100e3 / 4.8e9
    assert gain == pytest.approx(0.089, abs=0.001)
    expected = gain * 150e6 / (2 * math.pi * math.sqrt(1 - 2 * gain))
    bandwidth = dict(linear.bandwidth_against_reference_jitter(params))[1.2e-12]
    assert bandwidth == pytest.approx(expected, rel=0.01)
    assert 2.25e6 < bandwidth < 2.4e6


def test_detector_gain_from_a_simulated_sign_detector():
    sigma = 1.25e-12
    random = np.random.default_rng(7)
    offsets = np.array([-0.2e-12, 0.2e-12])
    noise = sigma * random.standard_normal((2, 400000))
    output = np.where(offsets[:, None] + noise > 0, 1.0, -1.0).mean(axis=1)
    measured = (output[1] - output[0]) / (offsets[1] - offsets[0])
    assert measured == pytest.approx(linear.detector_gain_per_s(sigma), rel=0.03)
    assert linear.detector_gain_per_s(sigma) == pytest.approx(0.638e12, rel=1e-3)


def test_white_noise_integral():
    frequency = np.logspace(4, math.log10(75e6), 3000)
    psd = np.full_like(frequency, flat_psd_s2_hz(1.2e-12))
    assert math.sqrt(linear.integrate_psd(frequency, psd)) == pytest.approx(1.2e-12, rel=1e-4, abs=0)


def test_fom_formula():
    assert linear.dco_fom_db(-100.0, 1e6, 1e-3) == pytest.approx(-100.0)
    assert linear.dco_fom_db(-106.0, 4.8e9, 6e-3) == pytest.approx(-106 + 7.7815 - 73.6248, abs=1e-3)


def test_jitter_breakdown_adds_in_quadrature_and_reference_tracks():
    params = plan_nominal_parameters()
    parts = linear.integrated_jitter_s(params)
    names = ["reference", "dither", "buffer_detector_divider", "fine_toggling", "dco"]
    assert parts["total"] == pytest.approx(math.sqrt(sum(parts[n] ** 2 for n in names)))
    # the reference is tracked inside a bandwidth of a few MHz out of 75 MHz, so only part reaches the output
    assert 0.1e-12 < parts["reference"] < 1.2e-12


def test_dco_cycle_jitter_from_phase_noise():
    params = plan_nominal_parameters(dco_noise_1mhz_dbc_hz=-106.0)
    diffusion = 4 * math.pi ** 2 * 1e12 * 10 ** -10.6
    expected = math.sqrt(diffusion / 150e6) / (2 * math.pi * 4.8e9)
    assert linear.dco_cycle_jitter_s(params) == pytest.approx(expected, rel=1e-9, abs=0)
    assert 50e-15 < expected < 150e-15


def test_detector_residual_from_a_simulated_sign_detector():
    sigma = 1.25e-12
    noise = sigma * np.random.default_rng(11).standard_normal(400000)
    residual = np.sign(noise) / linear.detector_gain_per_s(sigma) - noise
    assert abs(np.mean(residual * noise)) < 0.01 * sigma ** 2
    assert np.var(residual) == pytest.approx(linear.detector_dither_s2(sigma), rel=0.01, abs=0)
    assert linear.detector_dither_s2(sigma) == pytest.approx((math.pi / 2 - 1) * sigma ** 2, rel=1e-9, abs=0)


def _sign_detector_loop_rms(params, sigma, lanes=200, cycles=6000, settle=1000, seed=3):
    """Feedback edge rms of the loop of open_loop with a true sign detector and white reference jitter."""
    scale = 1 / params.reference_hz / params.dco_frequency_hz
    half_step = params.prop_step_hz / 2
    integral_step = params.fine_unit_hz / 2 ** 5
    latency = 2 * params.integral_latency_logic_cycles
    random = np.random.default_rng(seed)
    feedback = np.zeros(lanes)
    integral = np.zeros(lanes)
    decisions = [np.zeros(lanes)] * (latency + 1)
    total = 0.0
    for cycle in range(cycles):
        reference = sigma * random.standard_normal(lanes)
        if cycle >= settle:
            total += float(np.sum(feedback ** 2))
        decisions = [np.where(reference > feedback, 1.0, -1.0)] + decisions[:-1]
        integral += integral_step * (decisions[latency - 1] + decisions[latency]) / 2
        feedback = feedback + scale * (half_step * (decisions[0] + decisions[1]) / 2 + integral)
    return math.sqrt(total / (lanes * (cycles - settle)))


def test_tracked_reference_and_dither_match_a_sign_detector_loop():
    # the old (1 - 2/pi) factor predicts 6 % less, beyond the tolerance
    sigma = 1.2e-12
    params = plan_nominal_parameters(reference_jitter_rms_s=sigma, buffer_jitter_rms_s=1e-16,
                                     detector_jitter_rms_s=1e-16, divider_jitter_rms_s=1e-16)
    parts = linear.integrated_jitter_s(params)
    predicted = math.hypot(parts["reference"], parts["dither"])
    assert _sign_detector_loop_rms(params, sigma) == pytest.approx(predicted, rel=0.015, abs=0)
    assert 0.3e-12 < predicted < 0.42e-12


def test_first_cycle_share_acts_as_a_later_switch():
    # a first cycle that carries 1 - (d2 - d1) of the held phase after a switch at d1 of the cycle is
    # the same loop as a switch at d2
    frequency = np.logspace(5, math.log10(75e6), 50)
    early = plan_nominal_parameters(proportional_delay_s=0.52 / 150e6, prop_first_cycle_share=1 - 0.3)
    late = plan_nominal_parameters(proportional_delay_s=0.82 / 150e6)
    assert linear.open_loop(early, frequency) == pytest.approx(linear.open_loop(late, frequency), rel=1e-9)
    assert linear.jtf_bandwidth_hz(early) == pytest.approx(linear.jtf_bandwidth_hz(late), rel=1e-6)
    # a smaller first cycle delays the correction, which peaks the response and moves its -3 dB point up
    nominal = plan_nominal_parameters()
    assert (linear.jtf_bandwidth_hz(nominal.with_changes(prop_first_cycle_share=0.88))
            > linear.jtf_bandwidth_hz(nominal)
            > linear.jtf_bandwidth_hz(nominal.with_changes(prop_first_cycle_share=1.12)))
