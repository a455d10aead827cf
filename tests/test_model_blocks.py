import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402
from model.blocks import BlockError, dco  # noqa: E402


# counter

def test_tap_count_reads_window_in_lock():
    assert blocks.tap_count(4.8e9, 256) == 256
    assert blocks.tap_count(4.8e9 * 1.1, 3072) == math.floor(3072 * 1.1)


# bank table

def _ac_runs(bottom, medium, fine, band_step):
    """Calibrated resonances of an ideal bank: bands at medium 0 and fine 47 and the lock band's medium
    codes at fine 47."""
    bands = bottom + 47 * fine + band_step * (np.arange(32) - 10)
    mediums = bands[10] + medium * np.arange(32)
    return bands, mediums, fine


def test_table_from_ac_known_answer():
    bottom, medium, fine = 4.75e9, 2e6, 60e3
    bands, mediums, fine_unit = _ac_runs(bottom, medium, fine, 20e6)
    table = blocks.table_from_ac("case", "test", bands, 10, mediums, fine_unit, 200e3, 8)
    assert table.band_bottom_hz[10] == pytest.approx(bottom)
    assert table.medium_unit_hz == pytest.approx([medium] * 31)
    assert table.fine_unit_hz == pytest.approx(fine)
    assert table.prop_unit_hz == pytest.approx(25e3)
    assert table.frequency(10, 16, 47, 8, 1) == pytest.approx(bottom + 16 * medium + 47 * fine - 200e3)
    # a higher band's fine units are larger, in proportion to f^3, so its bottom lies further below
    assert bands[20] - table.band_bottom_hz[20] > 47 * fine * 1.01
    assert bands[0] - table.band_bottom_hz[0] < 47 * fine * 0.99


def test_band_tops_follow_f_cubed():
    bottoms = 4.6e9 + 20e6 * np.arange(32)
    spans = 70e6 * (bottoms / bottoms[16]) ** 3
    bands = (0, 16, 31)
    tops = blocks.band_tops(bottoms, bands, (bottoms + spans)[list(bands)])
    assert tops - bottoms == pytest.approx(spans, rel=1e-3)
    # spans taken in the other order are a garbled input
    with pytest.raises(BlockError):
        blocks.band_tops(bottoms, bands[::-1], (bottoms + spans)[list(bands[::-1])])
    with pytest.raises(BlockError):
        blocks.band_tops(bottoms, bands, bottoms[list(bands)] - 1e6)


def test_table_from_ac_rejects_falling_or_missing_runs():
    bands, mediums, fine_unit = _ac_runs(4.75e9, 2e6, 60e3, 20e6)
    with pytest.raises(BlockError):
        blocks.table_from_ac("case", "test", bands, 10, mediums[::-1], fine_unit, 2e5, 8)
    with pytest.raises(BlockError):
        blocks.table_from_ac("case", "test", bands, 10, mediums[:31], fine_unit, 2e5, 8)
    with pytest.raises(BlockError):
        blocks.table_from_ac("case", "test", bands, 10, mediums, -fine_unit, 2e5, 8)
    with pytest.raises(BlockError):
        blocks.table_from_ac("case", "test", bands[:31], 10, mediums, fine_unit, 2e5, 8)
    with pytest.raises(BlockError):
        blocks.table_from_ac("case", "test", bands, 10, mediums, fine_unit, -2e5, 8)
    with pytest.raises(BlockError):
        blocks.table_from_ac("case", "test", bands, 32, mediums, fine_unit, 2e5, 8)


# charge kicks and phase noise

def _twin_edges(f0, count, drift=0.0):
    """Rising edges of a DCO whose frequency drifts by `drift` Hz a second, as the core's bias settles."""
    t, edges = 0.0, []
    for _ in range(count):
        edges.append(t)
        t += 1 / (f0 + drift * t)
    return np.array(edges)


def test_twin_jumps_known_answer_both_signs():
    f0 = 5e9
    period = 1 / f0
    twin = _twin_edges(f0, 80, drift=2e15)
    kicks = twin[[10, 16, 22, 28]] + np.array([0.3, 0.5, 0.1, 0.8]) * period
    shifts = np.array([0.5e-12, -0.2e-12, 0.1e-12, -0.3e-12])
    kicked = twin.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[kicked > kick] += shift
    edges, shift = blocks.edge_shift(kicked, twin, kicks[0] - blocks.KICK_WIDTH)
    jumps = blocks.twin_jumps(edges, shift, kicks, 35 * period)
    assert jumps == pytest.approx(shifts, abs=1e-18)
    phases = blocks.kick_phases(edges, kicks)
    assert phases[0] == pytest.approx(0.3, abs=1e-3)
    ordered, h = blocks.sensitivity(phases, jumps, 10e-15, f0)
    # a late edge is a phase delay: negative sensitivity
    assert h[np.argmin(np.abs(ordered - 0.3))] == pytest.approx(-2 * np.pi * f0 * 0.5e-12 / 10e-15, rel=1e-3)
    assert h[np.argmin(np.abs(ordered - 0.5))] == pytest.approx(2 * np.pi * f0 * 0.2e-12 / 10e-15, rel=1e-3)


def test_twin_jumps_reject_close_kicks_and_garbled_runs():
    period = 1 / 5e9
    twin = _twin_edges(5e9, 60)
    kicks = np.array([10.3, 14.5, 22.1]) * period
    with pytest.raises(BlockError):
        blocks.twin_jumps(twin, np.zeros_like(twin), kicks, 30 * period)
    with pytest.raises(BlockError):
        blocks.twin_jumps(twin, np.zeros_like(twin), kicks[::-1], 30 * period)
    # runs that differ before the first kick are not twins
    with pytest.raises(BlockError):
        blocks.edge_shift(twin + 1e-13, twin, 10 * period)
    with pytest.raises(BlockError):
        blocks.edge_shift(twin[:3], twin[:3], 10 * period)


def test_twin_step_known_answer_and_swapped_runs():
    f0, step = 4.8e9, 250e3
    twin = _twin_edges(f0, 400, drift=1e13)
    start = twin[100]
    kicked = twin.copy()
    # after the bb step the kicked run's cycles are longer by the ratio of the two frequencies
    later = twin > start
    kicked[later] = start + (twin[later] - start) * f0 / (f0 - step)
    edges, shift = blocks.edge_shift(kicked, twin, start)
    # a step as short as this leaves the trapezoidal correction at 1 + 1e-15
    frequency, fall, spread = blocks.twin_step(edges, shift, twin[120], twin[-1], 1e-20)
    assert frequency == pytest.approx(f0, rel=1e-3)
    assert fall == pytest.approx(step, rel=2e-3)
    assert spread < 1e3
    edges, shift = blocks.edge_shift(twin, kicked, start)
    assert blocks.twin_step(edges, shift, twin[120], twin[-1], 1e-20)[1] == pytest.approx(-step, rel=2e-3)
    with pytest.raises(BlockError):
        blocks.twin_step(edges, shift, twin[-5], twin[-1], 1e-20)


def test_differential_conductance():
    assert blocks.differential_conductance(complex(125, 0), 0.5) == pytest.approx(1 / 250)
    # half the current across the same voltage is half the conductance
    assert blocks.differential_conductance(complex(100, 300), 0.5) == pytest.approx((0.5 / complex(100, 300)).real)
    with pytest.raises(BlockError):
        blocks.differential_conductance(complex(-100, 0), 0.5)
    with pytest.raises(BlockError):
        blocks.differential_conductance(0j, 0.5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_resistor_conductance_from_ngspice(tmp_path):
    element = ["ra a ct 100", "rb ct b 150"]
    assert blocks.differential_admittance(tmp_path, "resistor", element, 4.8e9) == pytest.approx(1 / 250, rel=1e-9)


def test_hajimiri_known_answer():
    # Gamma_rms^2 i^2 / (2 q^2 w^2), with h = Gamma / q
    gamma_rms, charge, noise = 0.5, 1e-12, 1e-23
    psd = np.full(12, (gamma_rms / charge) ** 2 * noise)
    expected = 10 * math.log10(gamma_rms ** 2 * noise / (2 * charge ** 2 * (2 * math.pi * 1e6) ** 2))
    assert blocks.hajimiri_dbc(psd, 1e6) == pytest.approx(expected)
    assert blocks.hajimiri_dbc(psd * 2, 1e6) == pytest.approx(expected + 10 * math.log10(2))
    with pytest.raises(BlockError):
        blocks.hajimiri_dbc(np.array([1.0, np.nan]), 1e6)
    with pytest.raises(BlockError):
        blocks.hajimiri_dbc(np.array([]), 1e6)


def test_flicker_corner():
    white = np.full(4, 1.0)
    assert blocks.flicker_corner(white, white * 3, 1e6, 0.1) == pytest.approx(2e5)
    with pytest.raises(BlockError):
        blocks.flicker_corner(white, white * 3, 1e6, 2.0)


def test_periodic_sample_wraps():
    phases = np.array([0.0, 0.25, 0.5, 0.75])
    values = np.array([0.0, 1.0, 0.0, -1.0])
    assert blocks.periodic_sample(phases, values, np.array([0.875, 1.25]))[0] == pytest.approx(-0.5)
    assert blocks.periodic_sample(phases, values, np.array([1.25]))[0] == pytest.approx(1.0)


# edge noise

def test_integrated_and_input_referred_noise():
    frequency = np.logspace(4, 11, 71)
    density = np.full_like(frequency, 1e-9)
    rms = blocks.integrated_rms(frequency, density, 1e4, 1e11)
    assert rms == pytest.approx(1e-9 * math.sqrt(1e11 - 1e4), rel=1e-6)
    referred = blocks.input_referred_rms(frequency, density * 10, density, 1e4, 1e11)
    assert referred == pytest.approx(rms)
    with pytest.raises(BlockError):
        blocks.integrated_rms(frequency[:40], density[:40], 1e4, 1e11)
    with pytest.raises(BlockError):
        blocks.input_referred_rms(frequency, density, -density, 1e4, 1e11)


def test_edge_jitter_and_slew():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 2e9 * t)
    slew = blocks.slew_at(t, v, 0.6)
    assert slew == pytest.approx(2 * np.pi * 2e9 * 0.6, rel=1e-3)
    assert blocks.edge_jitter(1e-3, slew) == pytest.approx(1e-3 / slew)
    with pytest.raises(BlockError):
        blocks.slew_at(t, np.zeros_like(t), 0.6)
    with pytest.raises(BlockError):
        blocks.edge_jitter(1e-3, 0.0)


# delays and release

def test_paired_delay():
    sources = np.array([0.0, 10e-9, 20e-9])
    targets = np.array([3.5e-9, 13.7e-9, 23.6e-9])
    assert blocks.paired_delay(sources, targets) == pytest.approx(3.6e-9)
    with pytest.raises(BlockError):
        blocks.paired_delay(sources, np.array([]))


def test_first_edge_errors_against_one_divided_period():
    period = 1 / 4.8e9
    retimed = np.array([10e-9, 50e-9, 90e-9])
    errors = np.array([-120e-12, 35e-12, 80e-12])
    first = retimed + 32 * period + errors
    assert blocks.first_edge_errors(retimed, first, period) == pytest.approx(errors, abs=1e-15)
    # the order of the releases does not matter
    assert blocks.first_edge_errors(retimed[::-1], first[::-1], period) == pytest.approx(errors[::-1], abs=1e-15)
    # half the period puts every edge 3.3 ns late, beyond half a reference period
    with pytest.raises(BlockError):
        blocks.first_edge_errors(retimed, first, period / 2)
    with pytest.raises(BlockError):
        blocks.first_edge_errors(retimed, retimed - 1e-9, period)
    with pytest.raises(BlockError):
        blocks.first_edge_errors(retimed, first[:2], period)
    with pytest.raises(BlockError):
        blocks.first_edge_errors(retimed, first, float("nan"))


def test_centre_code_where_the_error_crosses_zero():
    codes = (0, 128, 255)
    errors = [np.array([-510e-12, -490e-12]), np.array([430e-12, 450e-12]), np.array([1.4e-9, 1.42e-9])]
    # -500 ps at 0 and +440 ps at 128: zero at 68
    assert blocks.centre_code(codes, errors) == 68
    # a late edge at code 0 has no centring code, nor has an error that falls with the code
    with pytest.raises(BlockError):
        blocks.centre_code(codes, [e + 0.6e-9 for e in errors])
    with pytest.raises(BlockError):
        blocks.centre_code(codes, [-e for e in errors])
    with pytest.raises(BlockError):
        blocks.centre_code(codes[:2], errors)


def test_noise_points_file(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("white 0 2e-6\nlow 0 4e-6\nwhite 1 1e-6\nlow 1 3e-6\n")
    white, low = blocks.read_noise_points(path, 2)
    assert white == pytest.approx([4e-12, 1e-12])
    assert low == pytest.approx([16e-12, 9e-12])
    with pytest.raises(BlockError):
        blocks.read_noise_points(path, 3)
    path.write_text("white 0 2e-6 4e-6\n")
    with pytest.raises(BlockError):
        blocks.read_noise_points(path, 1)
    with pytest.raises(BlockError):
        blocks.read_noise_points(tmp_path / "missing.txt", 1)


def test_bias_line_drives_the_enable_high(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias VDD VSS vbn vbn_dco en\n.ends bias\n")
    assert blocks._bias_line(netlist) == "xbias VDD VSS vbn vbn_dco VDD bias"
    netlist.write_text(".subckt bias VDD VSS vbn vbn_dco\n.ends bias\n")
    assert blocks._bias_line(netlist) == "xbias VDD VSS vbn vbn_dco bias"
    netlist.write_text(".subckt bias VDD VSS vbn vbn_dco sleep\n.ends bias\n")
    with pytest.raises(BlockError):
        blocks._bias_line(netlist)
    with pytest.raises(BlockError):
        blocks._bias_line(tmp_path / "missing.spice")


# calibration

def test_shift_fit_known_answer():
    fit = blocks.shift_fit(5.0e9, 4.9e9)
    assert blocks.dco.calibrated(fit, 5.0e9) == pytest.approx(4.9e9, rel=1e-12)
    # a fixed extra capacitance pulls a lower resonance down by less
    assert blocks.dco.calibrated(fit, 4.0e9) == pytest.approx((4.0e9 ** -2 + 4.9e9 ** -2 - 5.0e9 ** -2) ** -0.5)
    assert 4.0e9 - blocks.dco.calibrated(fit, 4.0e9) == pytest.approx(51.4e6, rel=1e-2)


@pytest.mark.parametrize("pair", [(5e9, float("nan")), (0.0, 4.9e9), (5e9, -4.9e9), (None, 4.9e9), ([5e9], 4.9e9)])
def test_shift_fit_rejects_garbled_input(pair):
    with pytest.raises(BlockError):
        blocks.shift_fit(*pair)


def _bands(step=20e6, span=62e6):
    bottoms = 4.6e9 + step * np.arange(32)
    return bottoms, bottoms + span


def test_calibration_code_known_answer():
    bottoms, tops = _bands()
    # raw AC: band 8 (4.760 to 4.822 GHz) is centred nearest 4.8 GHz, which medium 20 of 31 reaches
    assert blocks.calibration_code((0.0, 1.0), bottoms, tops) == (8, 20, blocks.FINE_MID)
    # the AC 50 MHz high: band 11 (4.7709 to 4.8310 GHz once shifted), medium 15
    fit = blocks.shift_fit(4.85e9, 4.8e9)
    low, high = blocks.dco.calibrated(fit, bottoms), blocks.dco.calibrated(fit, tops)
    coarse, medium, fine = blocks.calibration_code(fit, bottoms, tops)
    assert (coarse, medium, fine) == (11, 15, blocks.FINE_MID)
    assert abs(low[coarse] + medium / 31 * (high[coarse] - low[coarse]) - 4.8e9) < 1.5e6


def test_calibration_code_rejects_garbled_bands():
    bottoms, tops = _bands()
    with pytest.raises(BlockError):
        blocks.calibration_code((0.0, 1.0), bottoms[:-1], tops[:-1])
    with pytest.raises(BlockError):
        blocks.calibration_code((0.0, 1.0), tops, bottoms)
    with pytest.raises(Exception, match="no band holds"):
        blocks.calibration_code((0.0, 1.0), bottoms + 1e9, tops + 1e9)


# trim span and bank scaling from settled runs

def test_settled_span_counts_as_the_logic_does():
    # W = 1536 over the tap of a 64th: 0.32 counts a megahertz
    assert blocks.settled_span(4.77e9, 4.83e9) == 1545 - 1526
    assert blocks.settled_span(4.71e9, 4.83e9) == 1545 - 1507
    for ends in ((4.83e9, 4.77e9), (4.8e9, 4.8e9), (float("nan"), 4.83e9), (-4.77e9, 4.83e9)):
        with pytest.raises(BlockError):
            blocks.settled_span(*ends)


def test_scaled_medium_puts_the_ends_on_the_settled_runs():
    medium_ac = 4.77e9 + 1.7e6 * np.arange(32) + 2e3 * np.arange(32) ** 2
    low, high = 4.7703e9, 4.7703e9 + 56.0e6
    scaled, scale = blocks.scaled_medium(medium_ac, low, high)
    assert scaled[0] == pytest.approx(low) and scaled[-1] == pytest.approx(high)
    assert scale == pytest.approx(56.0e6 / (medium_ac[-1] - medium_ac[0]))
    # the units keep their shape and grow by the scale
    assert np.diff(scaled) == pytest.approx(scale * np.diff(medium_ac))
    with pytest.raises(BlockError):
        blocks.scaled_medium(medium_ac, high, low)
    with pytest.raises(BlockError):
        blocks.scaled_medium(medium_ac[::-1], low, high)
    with pytest.raises(BlockError):
        blocks.scaled_medium(medium_ac[:31], low, high)


def test_settled_fine_unit():
    assert blocks.settled_fine_unit(4.8e9, 4.8e9 + 95 * 48e3) == pytest.approx(48e3)
    with pytest.raises(BlockError):
        blocks.settled_fine_unit(4.8e9 + 95 * 48e3, 4.8e9)
    with pytest.raises(BlockError):
        blocks.settled_fine_unit(float("nan"), 4.8e9)


# held step and its first cycle

def _stepped_twin(share, drift=0.0, f0=4.8e9, step=160e3, switch=40.1e-9, decay=0.7e-9):
    """Held run's edges and the stepped run's shift: a level from the kicks, the held step's phase from
    the switch on, and a kick that settles with `decay`, sized so that the first cycle carries `share`."""
    edges = np.arange(6000) / f0
    held = step / f0
    period = 1 / 150e6
    kick = (share - 1) * held * period / (1 - math.exp(-period / decay))
    after = np.clip(edges - switch, 0, None)
    shift = -7.3e-15 + drift * (edges - switch) + held * after + kick * (1 - np.exp(-after / decay))
    return edges, shift, held * period


def test_first_cycle_kick_known_answer():
    edges, shift, held = _stepped_twin(0.88)
    result = blocks.first_cycle_kick(edges, shift, 40.1e-9, 1 / 150e6, (36.5e-9, 40.0e-9), (46.0e-9, 50.0e-9))
    assert result["share"] == pytest.approx(0.88, abs=2e-3)
    assert result["kick"] == pytest.approx(-0.12 * held, rel=0.02)
    assert result["held"] == pytest.approx(held, rel=1e-3)
    # a kick the other way
    edges, shift, held = _stepped_twin(1.2)
    assert blocks.first_cycle_kick(edges, shift, 40.1e-9, 1 / 150e6, (36.5e-9, 40.0e-9),
                                   (46.0e-9, 50.0e-9))["share"] == pytest.approx(1.2, abs=2e-3)


def test_first_cycle_kick_refuses_swapped_runs_drift_and_short_runs():
    edges, shift, _ = _stepped_twin(0.88)
    arguments = (40.1e-9, 1 / 150e6, (36.5e-9, 40.0e-9), (46.0e-9, 50.0e-9))
    with pytest.raises(BlockError, match="later"):
        blocks.first_cycle_kick(edges, -shift, *arguments)
    edges_drifting, drifting, _ = _stepped_twin(0.88, drift=4e-6)
    with pytest.raises(BlockError, match="drifts"):
        blocks.first_cycle_kick(edges_drifting, drifting, *arguments)
    short = edges < 45e-9
    with pytest.raises(BlockError):
        blocks.first_cycle_kick(edges[short], shift[short], *arguments)
    with pytest.raises(BlockError):
        blocks.first_cycle_kick(edges, shift, 40.1e-9, 1 / 150e6, (40.0e-9, 36.5e-9), (46.0e-9, 50.0e-9))


def test_switch_time_takes_the_fall_of_the_control():
    time = np.arange(0, 50e-9, 4e-12)
    control = np.clip(1.2 - (time - 40.05e-9) / 40e-12 * 1.2, 0, 1.2)
    assert blocks.switch_time(time, control, 39.5e-9) == pytest.approx(40.05e-9 + 20e-12, abs=1e-15)
    with pytest.raises(BlockError):
        blocks.switch_time(time, 1.2 - control, 39.5e-9)
    with pytest.raises(BlockError):
        blocks.switch_time(time, np.full_like(time, 1.2), 39.5e-9)
    bouncing = control + 1.2 * ((time > 42e-9) & (time < 43e-9))
    with pytest.raises(BlockError):
        blocks.switch_time(time, bouncing, 39.5e-9)


# tail filter preset and wake

def test_filter_offset_against_the_operating_point():
    time = np.arange(0, 50e-9, 4e-12)
    ripple = 1.8e-3 * np.sin(2 * np.pi * 9.6e9 * time) * (time > 1e-9)
    vbn = 0.5524 + 0.0006 * np.exp(-time / 8e-9) + ripple
    edges = np.arange(47e-9, 50e-9, 1 / 4.8e9)
    # the filter holds the operating point's own difference (-0.086 mV) about vbn's running value
    held = 0.5524 - 0.086e-3 + 0.0006 * (time == 0)
    assert blocks.filter_offset(time, vbn, held, edges) == pytest.approx(0.0, abs=2e-6)
    assert blocks.filter_offset(time, vbn, held + 0.04e-3 * (time > 0), edges) == pytest.approx(0.04e-3, abs=2e-6)
    with pytest.raises(BlockError, match="running value"):
        blocks.filter_offset(time, vbn, held + 0.5e-3 * (time > 0), edges)
    with pytest.raises(BlockError):
        blocks.filter_offset(time, vbn, np.full_like(time, np.nan), edges)
    with pytest.raises(BlockError):
        blocks.filter_offset(time, vbn[:-1], held, edges)


def test_preset_lines_open_the_switch_at_the_release():
    lines = blocks.preset_lines(25.5e-9)
    control = next(line for line in lines if line.startswith("vpreset_control"))
    values = [float(word) for word in control.split("PWL(")[1].rstrip(")").split()]
    assert values == pytest.approx([0, 0, 50e-12, 1, 25.45e-9, 1, 25.5e-9, 0])
    assert any(line.startswith("spreset preset vbn_dco") for line in lines)
    assert "epreset preset_copy 0 vbn 0 1" in lines
    assert any(line.startswith("vpreset_offset preset preset_copy") for line in lines)
    assert "alter vpreset_offset dc = $&preset_offset" in blocks.PRESET_CONTROL
    with pytest.raises(BlockError):
        blocks.preset_lines(80e-12)


def _bypass_control(time, wake_at=4e-9, opening=103e-9):
    return np.where(time < wake_at + opening, 1.2, np.clip(1.2 - (time - wake_at - opening) / 30e-12 * 1.2, 0, 1.2))


def test_bypass_opening_known_answer():
    time = np.arange(0, 204e-9, 20e-12)
    assert blocks.bypass_opening(time, _bypass_control(time), 4e-9) == pytest.approx(103e-9 + 15e-12, abs=1e-15)
    with pytest.raises(BlockError):
        blocks.bypass_opening(time, 1.2 - _bypass_control(time), 4e-9)
    with pytest.raises(BlockError):
        blocks.bypass_opening(time, np.full_like(time, 1.2), 4e-9)
    with pytest.raises(BlockError):
        blocks.bypass_opening(time[:-5], _bypass_control(time), 4e-9)


def test_wake_reads_both_windows():
    step = 1e-12
    time = np.arange(0, 130e-9, step)
    wake_at, opening = 4e-9, 103e-9
    early_hz, late_hz = 4.8004e9, 4.7991e9
    change = wake_at + opening + 2e-9
    phase = np.where(time < change, early_hz * time, early_hz * change + late_hz * (time - change))
    differential = np.sin(2 * np.pi * phase)
    reads = blocks.wake_reads(time, differential, _bypass_control(time), wake_at)
    assert reads["opening"] == pytest.approx(103e-9 + 15e-12, abs=1e-15)
    assert reads["early"] == pytest.approx(dco.trap_corrected(early_hz, blocks.STEP), abs=2e3)
    assert reads["late"] == pytest.approx(dco.trap_corrected(late_hz, blocks.STEP), abs=2e3)
    assert reads["late_after"] == pytest.approx(103e-9 + 15e-12 + blocks.WAKE_BYPASS_SETTLE)
    short = time < 115e-9
    with pytest.raises(BlockError, match="stopped"):
        blocks.wake_reads(time[short], differential[short], _bypass_control(time[short]), wake_at)


def test_worse_wake_error_in_both_orders():
    assert blocks.worse_wake_error(0.2e6, -0.35e6) == (-0.35e6, "late")
    assert blocks.worse_wake_error(-0.35e6, 0.2e6) == (-0.35e6, "early")
    assert blocks.worse_wake_error(0.3e6, 0.1e6) == (0.3e6, "early")
    for garbled in ((float("nan"), 0.1e6), (0.1e6, None), (True, 0.1e6)):
        with pytest.raises(BlockError):
            blocks.worse_wake_error(*garbled)


def test_retime_delay_from_the_falling_edge():
    period = 1 / 150e6
    rises = np.arange(6) * period
    falls = rises[:-1] + 0.48 * period
    targets = falls + 0.45e-9
    assert blocks.retime_delay(rises, falls, targets) == pytest.approx(0.45e-9)
    # measured from the rising edges it would read half a period more, which the decision's own delay holds
    assert blocks.paired_delay(rises, targets) == pytest.approx(0.48 * period + 0.45e-9)
    with pytest.raises(BlockError):
        blocks.retime_delay(rises, falls, falls + 0.6 * period)
    with pytest.raises(BlockError):
        blocks.retime_delay(rises, falls, np.array([]))


# release races and the phase sweep

DCO_PERIOD = 1 / blocks.TARGET_HZ


def _sawtooth(count=30, top=60e-12):
    """First-edge errors over `count` DCO phases a step apart, falling one period a cycle."""
    phases = np.arange(count) / count
    return top - phases * DCO_PERIOD


def test_count_races_on_a_sawtooth_in_both_orders():
    errors = _sawtooth()
    # the plain wrap spans 29/30 of a period: no race
    assert blocks.count_races(errors, DCO_PERIOD) == (0, None)
    raced = errors.copy()
    raced[[27, 28]] += 2 * DCO_PERIOD
    # -127.5 and -134.4 ps two periods late; the lowest stays at -141.4 ps
    for order in (raced, raced[::-1], np.roll(raced, 11)):
        count, worst = blocks.count_races(order, DCO_PERIOD)
        assert count == 2
        assert worst == pytest.approx(60e-12 - 27 / 30 * DCO_PERIOD + 2 * DCO_PERIOD, abs=1e-15)
    # one period late in the middle of the sawtooth lies a period above its neighbours, so it counts
    raced[10] += DCO_PERIOD
    assert blocks.count_races(raced, DCO_PERIOD)[0] == 3
    assert blocks.count_races(raced[::-1], DCO_PERIOD)[0] == 3
    assert blocks.raced_errors(raced, DCO_PERIOD) == pytest.approx(np.sort(raced[[10, 27, 28]]), abs=1e-15)


def test_count_races_tolerance_at_the_high_end():
    low = -100e-12
    assert blocks.count_races([low, low + DCO_PERIOD + 5e-12], DCO_PERIOD) == (0, None)
    count, worst = blocks.count_races([low + DCO_PERIOD + 15e-12, low], DCO_PERIOD)
    assert count == 1 and worst == pytest.approx(low + DCO_PERIOD + 15e-12, abs=1e-18)


@pytest.mark.parametrize("errors, period", [
    ([], DCO_PERIOD), ([1e-12, float("nan")], DCO_PERIOD), ([[1e-12, 2e-12], [3e-12]], DCO_PERIOD),
    ([[1e-12, 2e-12], [3e-12, 4e-12]], DCO_PERIOD), ([1e-12, 2e-12], 0.0), ([1e-12, 2e-12], -DCO_PERIOD),
    ([1e-12, 2e-12], float("nan")), ([1e-12, 2e-12], True), (["a", "b"], DCO_PERIOD),
])
def test_count_races_rejects_garbled_input(errors, period):
    with pytest.raises(BlockError):
        blocks.count_races(errors, period)


def test_release_phases_follow_the_tank_phase():
    edges = np.array([10e-9, 10e-9 + 0.25 * DCO_PERIOD])
    assert blocks.release_phases(edges) == pytest.approx([0.0, 0.25], abs=1e-6)
    # a later start of the sine puts the release later in the DCO cycle
    assert blocks.release_phases(edges, 90.0) == pytest.approx([0.25, 0.5], abs=1e-6)
    for bad in (np.array([]), np.array([float("nan")])):
        with pytest.raises(BlockError):
            blocks.release_phases(bad)
    with pytest.raises(BlockError):
        blocks.release_phases(edges, float("inf"))


def test_wrap_gaps_find_the_rise_in_any_order():
    phases = np.array([0.05, 0.22, 0.38, 0.55, 0.72, 0.88])
    # the sawtooth falls with the phase and wraps between 0.38 and 0.55
    errors = np.array([-10e-12, -45e-12, -80e-12, 95e-12, 60e-12, 25e-12])
    assert blocks.wrap_gaps(phases, errors) == [pytest.approx((0.38, 0.55))]
    assert blocks.wrap_gaps(phases[::-1], errors[::-1]) == [pytest.approx((0.38, 0.55))]
    # a wrap between the last phase and the first lies past 1
    assert blocks.wrap_gaps(np.mod(phases + 0.5, 1.0), errors) == [pytest.approx((0.88, 1.05))]
    with pytest.raises(BlockError):
        blocks.wrap_gaps(phases, -np.arange(6.0) * 0 - 1e-12)
    with pytest.raises(BlockError):
        blocks.wrap_gaps(phases, errors[:5])
    with pytest.raises(BlockError):
        blocks.wrap_gaps(phases + 1, errors)


SOURCE_START = blocks.RELEASE_START / 2
BUFFER = 0.4e-9


def _retimed(walk, count, slot=5, buffer=BUFFER):
    """Retiming edges of a release run: the buffer's delay after the source edge `slot` half periods
    on, then one every four reference periods, the reference slowed by walk DCO periods a release."""
    half = (blocks.PERIOD + walk * DCO_PERIOD / 4) / 2
    return SOURCE_START + buffer + (slot + 8 * np.arange(count)) * half


def test_sweep_plan_known_answer():
    plans = blocks.sweep_plan(_retimed(1 / 6, 6), 1 / 6, 0.30, 0.30 + 1 / 6)
    step = 1.8e-12 * 4.8e9
    assert [plan["phases"].size for plan in plans] == [8, 8, 7]
    assert all(plan["walk"] == pytest.approx(step, rel=1e-12) for plan in plans)
    # the first release at 6.4 ns + 2.5 periods of 6.667 ns + 0.45 fs meets 0.7254 cycles of an
    # unshifted sine, so the sine starts 0.29136 - 0.7254 cycles on to meet 0.29136
    assert plans[0]["tank_phase"] == pytest.approx(203.7456, abs=0.01)
    assert plans[1]["tank_phase"] == pytest.approx(228.6288, abs=0.01)
    assert plans[0]["phases"] == pytest.approx(0.29136 + step * np.arange(8), abs=1e-6)
    planned = np.concatenate([plan["phases"] for plan in plans])
    assert planned[0] < 0.30 and planned[-1] > 0.30 + 1 / 6 + step
    # releases placed as planned are measured where the plan put them
    for plan in plans:
        edges = _retimed(plan["walk"], plan["phases"].size)
        assert blocks.release_phases(edges, plan["tank_phase"]) == pytest.approx(plan["phases"], abs=1e-6)


def test_sweep_plan_rejects_garbled_runs():
    retimed = _retimed(1 / 6, 6)
    with pytest.raises(BlockError):
        blocks.sweep_plan(retimed[::-1], 1 / 6, 0.3, 0.45)
    with pytest.raises(BlockError):
        blocks.sweep_plan(retimed[[0, 1, 3]], 1 / 6, 0.3, 0.45)
    with pytest.raises(BlockError):
        blocks.sweep_plan(retimed, 1 / 6, 0.45, 0.3)
    with pytest.raises(BlockError):
        blocks.sweep_plan(retimed, 0.0, 0.3, 0.45)


def test_sweep_coverage_needs_both_ends_and_close_steps():
    step = 1.8e-12 * 4.8e9
    phases = 0.30 - step + step * np.arange(23)
    assert blocks.sweep_coverage(phases, 0.30, 0.30 + 1 / 6) == pytest.approx(1.8e-12, rel=1e-6)
    assert blocks.sweep_coverage(np.mod(phases + 0.65, 1.0)[::-1], 0.95, 0.95 + 1 / 6) == pytest.approx(1.8e-12, rel=1e-6)
    # 3 ps late everywhere: nothing at or below the low end
    with pytest.raises(BlockError):
        blocks.sweep_coverage(phases + 3e-12 * 4.8e9, 0.30, 0.30 + 1 / 6)
    with pytest.raises(BlockError):
        blocks.sweep_coverage(phases[:-3], 0.30, 0.30 + 1 / 6)
    with pytest.raises(BlockError):
        blocks.sweep_coverage(np.delete(phases, 11), 0.30, 0.30 + 1 / 6)
    with pytest.raises(BlockError):
        blocks.sweep_coverage(np.append(phases, float("nan")), 0.30, 0.30 + 1 / 6)


WRAP = 0.41


def _fake_runs(tmp_path, monkeypatch, race=0.02, late=0.0):
    """Runs whose release runs follow a sawtooth of one DCO period, 8 ps a code and zero at code 100,
    wrapping at WRAP; releases up to `race` cycles below the wrap land two periods late, and releases
    at a shifted tank phase `late` seconds after the plan."""
    monkeypatch.setattr(blocks.loop, "reference_bias", lambda *args: {"bias_v": 0.4})
    runs = object.__new__(blocks.Runs)
    runs.header, runs.netlist, runs.folder = "header", "netlist", tmp_path
    calls = []

    def release_run(name, codes, walk, bias, tank_phase=0.0):
        calls.append((name, len(codes), walk, tank_phase))
        retimed = _retimed(walk, len(codes)) + (late if tank_phase else 0.0)
        below = np.mod(WRAP - blocks.release_phases(retimed, tank_phase), 1.0)
        errors = (np.array(codes) - 100) * 8e-12 + DCO_PERIOD * (below - 0.5)
        errors[(below > 0) & (below <= race)] += 2 * DCO_PERIOD
        time = np.arange(0, retimed[-1] + 10e-9, 10e-12)
        wave = {"time": time, "v(fb)": 0.6 + 0.6 * np.sin(2 * np.pi * 150e6 * time),
                "v(div_p)": np.sin(2 * np.pi * 2.4e9 * time), "v(div_n)": np.zeros_like(time)}
        return lambda: (retimed, retimed + 32 * DCO_PERIOD + errors, list(codes), wave)
    runs.release_run = release_run
    return runs, calls


def test_release_sweeps_the_wrap_and_counts_races(tmp_path, monkeypatch):
    runs, calls = _fake_runs(tmp_path, monkeypatch)
    result = runs.release(1.2)()
    assert abs(result["code"] - 100) <= 2
    sweeps = [call for call in calls if call[0].startswith("release_sweep")]
    assert len(sweeps) == 3 and sum(call[1] for call in sweeps) == result["sweep_errors"].size == 23
    assert result["sweep_spacing"] == pytest.approx(1.8e-12, rel=1e-3) and result["sweep_missed"] < 1e-15
    # 0.02 cycles below the wrap is 4.2 ps: two or three releases at 1.8 ps
    raced = result["raced"]
    assert result["races"] == raced.size in (2, 3)
    assert np.all(raced > 1.4 * DCO_PERIOD) and result["race_error"] == raced[-1]
    # the raced releases stay out of the sawtooth's worst
    assert DCO_PERIOD / 2 <= result["worst"] < 0.6 * DCO_PERIOD
    assert result["sampled"] < raced[0] - DCO_PERIOD / 2


def test_release_without_a_race(tmp_path, monkeypatch):
    runs, _ = _fake_runs(tmp_path, monkeypatch, race=0.0)
    result = runs.release(1.2)()
    assert result["races"] == 0 and result["race_error"] is None
    assert result["worst"] <= DCO_PERIOD / 2 + abs(result["mean"]) + 1e-15


def test_release_refuses_a_sweep_that_misses_the_gap(tmp_path, monkeypatch):
    runs, _ = _fake_runs(tmp_path, monkeypatch, late=3e-12)
    with pytest.raises(BlockError):
        runs.release(1.2)()


def test_release_run_sets_the_tank_phase(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt bias VDD VSS vbn vbn_dco en\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    runs = object.__new__(blocks.Runs)
    runs.header, runs.netlist, runs.folder = "header", str(netlist), tmp_path
    decks = []
    runs.submit = lambda name, text, columns: decks.append(text)
    runs.release_run("phase", [100, 100], 0.01, 0.4, 147.5)
    tank = [line for line in decks[0].splitlines() if line.startswith("vtank_")]
    assert len(tank) == 2 and all(line.endswith(" 0 0 147.500000000)") for line in tank)
    with pytest.raises(BlockError):
        runs.release_run("phase", [100], 0.01, 0.4, float("nan"))
