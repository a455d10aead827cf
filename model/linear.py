"""The loop linearised on the detector's input jitter, at the reference rate."""
import math

import numpy as np

from .logic_mirror import FRACTION_BITS
from .parameters import JITTER_HIGH_HZ, JITTER_LOW_HZ, flat_psd_s2_hz

MEGAHERTZ = 1e6


def detector_gain_per_s(sigma_s):
    """Mean of the detector's +-1 output per second of phase error, for Gaussian input jitter."""
    if not sigma_s > 0:
        raise ValueError("detector jitter must be positive")
    return math.sqrt(2.0 / math.pi) / sigma_s


def detector_dither_s2(sigma_s):
    """Variance, referred to the detector input, of what the sign detector adds beyond its linear gain.

    The output sign(e + n) is K (e + n + r); r = sign(n) / K - n is uncorrelated with n and its
    variance is (pi/2 - 1) sigma^2.
    """
    if not sigma_s > 0:
        raise ValueError("detector jitter must be positive")
    return (math.pi / 2 - 1) * sigma_s ** 2


def dco_fom_db(noise_1mhz_dbc_hz, frequency_hz, power_w):
    return noise_1mhz_dbc_hz + 10 * math.log10(power_w / 1e-3) - 20 * math.log10(frequency_hz / MEGAHERTZ)


def dco_phase_psd_s2_hz(params, frequency_hz):
    """DCO jitter PSD (one-sided, s^2/Hz) from L(f) with its 1/f^2 part and 1/f^3 corner."""
    frequency_hz = np.asarray(frequency_hz, float)
    noise = 10 ** (params.dco_noise_1mhz_dbc_hz / 10) * (MEGAHERTZ / frequency_hz) ** 2
    noise = noise * (1 + params.dco_flicker_corner_hz / frequency_hz)
    return 2 * noise / (2 * math.pi * params.dco_frequency_hz) ** 2


def dco_cycle_jitter_s(params):
    """rms growth of the free-running DCO's timing over one reference cycle, from the 1/f^2 part."""
    diffusion = 4 * math.pi ** 2 * MEGAHERTZ ** 2 * 10 ** (params.dco_noise_1mhz_dbc_hz / 10)
    return math.sqrt(diffusion / params.reference_hz) / (2 * math.pi * params.dco_frequency_hz)


def open_loop(params, frequency_hz, sigma_s=None, prop_step_hz=None):
    """Loop gain L(z) on the unit circle: proportional path from its measured delay after the decision,
    integral path through the pair register and the accumulator."""
    sigma = sigma_s if sigma_s is not None else params.detector_input_jitter_rms_s
    step = prop_step_hz if prop_step_hz is not None else params.prop_step_hz
    period = 1.0 / params.reference_hz
    z = np.exp(2j * math.pi * np.asarray(frequency_hz, float) * period)
    gain = detector_gain_per_s(sigma) * period / params.dco_frequency_hz

    # The old decision holds the frequency for the proportional delay, the new one for the rest of the
    # cycle. The first cycle after a change carries only its share of the held step's phase.
    delayed = params.proportional_delay_s / period
    kick = params.prop_first_cycle_share - 1.0
    proportional = (step / 2) * ((1 - delayed) + delayed / z + kick * (1 - 1 / z))
    # a pair's decisions reach the fine code 3 and 4 reference cycles later with one logic latency
    latency = 2 * params.integral_latency_logic_cycles
    integral_step = params.fine_unit_hz / 2 ** FRACTION_BITS
    integral = integral_step * (z ** -(latency - 1) + z ** -latency) / 2 / (1 - 1 / z)
    return gain * (proportional + integral) / (z - 1)


def jitter_transfer(params, frequency_hz, **options):
    loop = open_loop(params, frequency_hz, **options)
    return loop / (1 + loop)


def minus_3db_hz(transfer, low_hz, high_hz):
    """Lowest frequency at which |transfer| falls to -3 dB, on a log grid refined by bisection."""
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 2000)
    magnitude = np.abs(transfer(grid))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point inside the grid")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transfer(middle)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def jtf_bandwidth_hz(params, **options):
    return minus_3db_hz(lambda f: jitter_transfer(params, f, **options), 1e3, params.reference_hz / 2)


def bandwidth_against_reference_jitter(params, jitters_s=(0.5e-12, 1e-12, 1.2e-12, 2e-12, 3e-12, 4e-12)):
    """(reference jitter, JTF bandwidth) pairs; the buffer, detector and divider keep their jitter."""
    if len(jitters_s) == 0:
        raise ValueError("no reference jitter given")
    return [(jitter, jtf_bandwidth_hz(params.with_changes(reference_jitter_rms_s=jitter))) for jitter in jitters_s]


def _input_psd(params, spectrum, rms_s, frequency_hz):
    return spectrum(frequency_hz) if spectrum is not None else np.full_like(frequency_hz, flat_psd_s2_hz(rms_s))


def integrate_psd(frequency_hz, psd):
    """Integral of a PSD over its frequency grid (trapezoid in log frequency)."""
    frequency_hz, psd = np.asarray(frequency_hz, float), np.asarray(psd, float)
    integrand = psd * frequency_hz
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(np.log(frequency_hz))))


def integrated_jitter_s(params, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ, points=4000):
    """Output jitter over low_hz to high_hz, rms, by source; each an estimate from the block runs'
    noise and sensitivities passed through the linearised loop."""
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    loop = open_loop(params, frequency)
    tracked = np.abs(loop / (1 + loop)) ** 2
    rejected = np.abs(1 / (1 + loop)) ** 2
    period = 1.0 / params.reference_hz
    sigma = params.detector_input_jitter_rms_s
    nyquist = params.reference_hz / 2

    reference = np.full_like(frequency, flat_psd_s2_hz(params.reference_jitter_rms_s))
    path = (_input_psd(params, params.buffer_spectrum, params.buffer_jitter_rms_s, frequency)
            + _input_psd(params, params.detector_spectrum, params.detector_jitter_rms_s, frequency)
            + _input_psd(params, params.divider_spectrum, params.divider_jitter_rms_s, frequency))

    # the detector's residual beyond its linear gain, white over the reference Nyquist band
    dither = np.full_like(frequency, detector_dither_s2(sigma) / nyquist)

    # fine code rounding taken as white frequency noise at the logic rate
    logic_nyquist = params.reference_hz / 4
    fine_frequency_psd = params.fine_unit_hz ** 2 / 12 / logic_nyquist
    fine = fine_frequency_psd * (period / params.dco_frequency_hz) ** 2 / np.abs(
        np.exp(2j * math.pi * frequency * period) - 1) ** 2

    dco = dco_phase_psd_s2_hz(params, frequency)
    parts = {"reference": reference * tracked, "dither": dither * tracked, "buffer_detector_divider": path * tracked,
             "fine_toggling": fine * rejected, "dco": dco * rejected}
    result = {name: math.sqrt(integrate_psd(frequency, psd)) for name, psd in parts.items()}
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result
