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
    assert dco.tap_count(4.8e9) == 1536
    assert dco.tap_count(4.8e9 - 1.0) == 1535
    assert dco.tap_count(4.8e9 + 3.125e6) == 1537
    assert dco.tap_count(4.8e9, 3072) == 3072
    with pytest.raises(dco.MeasurementError):
        dco.tap_count(float("nan"))
    with pytest.raises(dco.MeasurementError):
        dco.tap_count(-1.0)


def test_trim_units_round_half_up_and_clamp():
    assert dco.TRIM_CONSTANT == 176
    assert dco.trim_units(16) == 11
    assert dco.trim_units(32) == 6    # 5.5 rounds up, as the logic's divider does
    assert dco.trim_units(20) == 9
    assert dco.trim_units(13) == 14
    assert dco.trim_units(40) == 4
    assert dco.trim_units(10) == 16   # 17.6 clamps to the most units


def test_trim_follows_the_logic_window():
    for span in (10, 25, 40):
        assert not dco.trim_fault(span)
    for span in (9, 41, 0, -3, 100):
        assert dco.trim_fault(span)
        assert dco.trim_units(span) == 8
    with pytest.raises(dco.MeasurementError):
        dco.trim_fault(20.5)
    with pytest.raises(dco.MeasurementError):
        dco.trim_units(None)


def test_trim_of_a_62_mhz_span():
    f_low = 4.77e9
    span = dco.tap_count(f_low + 62e6) - dco.tap_count(f_low)
    assert span in (19, 20)
    assert dco.trim_units(span) == 9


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


def test_worst_pair_in_both_orders():
    wide = (4.84e9, 4.80e9, 60e6)
    narrow = (4.87e9, 4.86e9, 60e6)
    assert dco.worst_pair([wide, narrow, wide]) == 1
    assert dco.worst_pair([narrow, wide, wide]) == 0
    assert dco.worst_pair([wide, wide, narrow]) == 2


def test_overlap_of_three_transients():
    # band k from 4.80 to 4.86 GHz, band k+1 from 4.845 GHz: 15 of 60 MHz
    assert math.isclose(dco.overlap_ratio(4.86e9, 4.845e9, 60e6), 0.25)
    assert math.isclose(dco.overlap_ratio(4.845e9, 4.86e9, 60e6), -0.25)
    with pytest.raises(dco.MeasurementError):
        dco.overlap_ratio(4.86e9, 4.845e9, -60e6)
    with pytest.raises(dco.MeasurementError):
        dco.overlap_ratio(float("nan"), 4.845e9, 60e6)


def test_varactor_overdrive_takes_the_lower_tap():
    assert math.isclose(dco.varactor_overdrive([0.55, 0.60], [0.50, 0.50]), 0.05)
    assert math.isclose(dco.varactor_overdrive([0.60, 0.55], [0.50, 0.50]), 0.05)
    assert math.isclose(dco.varactor_overdrive([0.415, 0.415], [0.507, 0.507]), -0.092)
    with pytest.raises(dco.MeasurementError):
        dco.varactor_overdrive([0.55], [0.50, 0.50])
    with pytest.raises(dco.MeasurementError):
        dco.varactor_overdrive([0.55, float("nan")], [0.50, 0.50])
    with pytest.raises(dco.MeasurementError):
        dco.varactor_overdrive([], [])


def test_operating_point_file(tmp_path):
    good = tmp_path / "op.txt"
    good.write_text(" v-sweep tap_p tap_n vth_p vth_n\n 1.2 0.608 0.609 0.438 0.439\n")
    values = dco.read_operating_point(good, ["tap_p", "tap_n", "vth_p", "vth_n"])
    assert values == dict(tap_p=0.608, tap_n=0.609, vth_p=0.438, vth_n=0.439)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep tap_p tap_n vth_p vth_n\n 1.2 0.608 x 0.438 0.439\n")
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep tap_p tap_n\n 1.2 0.608 0.609\n")
    for path in (garbled, short, tmp_path / "missing.txt"):
        with pytest.raises(dco.MeasurementError):
            dco.read_operating_point(path, ["tap_p", "tap_n", "vth_p", "vth_n"])


def test_overdrive_deck_reads_an_on_medium_unit(tmp_path):
    cells = tmp_path / "cells.spice"
    units = " ".join(f"m{k}" for k in range(31))
    cells.write_text(".subckt bias VDD VSS vbn vbn_dco en\n.ends bias\n"
                     f".subckt dco_medium_bank VDD VSS tap_p tap_n {units}\n"
                     + "".join(f"X{2 * k + i} m{k} tap_{side} m{k} VSS sg13_lv_nmos w=3.85u l=0.13u\n"
                               for k in range(31) for i, side in enumerate("np"))
                     + ".ends dco_medium_bank\n")
    text = dco.overdrive_deck("header.sp", cells, (14, 16, 47), "DATA_FILE")
    medium = next(line for line in text.splitlines() if line.startswith("xmedium")).split()[4:-1]
    assert medium[dco.OVERDRIVE_UNIT] == "VSS"
    unit = dco.OVERDRIVE_UNIT
    assert f"@n.xmedium.x{2 * unit + 1}.nsg13_lv_nmos[vth]" in text and "\nop\n" in text
    assert f"@n.xmedium.x{2 * unit}.nsg13_lv_nmos[vth]" in text
    with pytest.raises(dco.MeasurementError):
        dco.overdrive_deck("header.sp", cells, (14, 31, 47), "DATA_FILE")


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


# worst picks over measured steps

def test_largest_unit_in_both_orders():
    rising = dco.unit_steps([0, 4, 8], [4.80e9, 4.808e9, 4.8168e9])
    assert math.isclose(dco.largest_unit(rising), 2.2e6)
    falling = dco.unit_steps([0, 4, 8], [4.80e9, 4.8088e9, 4.8168e9])
    assert math.isclose(dco.largest_unit(falling), 2.2e6)


def test_unit_steps_divide_by_the_code_interval():
    steps = dco.unit_steps([0, 24, 48, 72, 95], [0.0 + 4.8e9 + 60e3 * c for c in (0, 24, 48, 72, 95)])
    assert all(math.isclose(step, 60e3, rel_tol=1e-6) for _, _, step in steps)
    units = dco.units_of_each_code(steps, 95)
    assert len(units) == 95 and math.isclose(units[94], 60e3, rel_tol=1e-6)


def test_unit_steps_reject_garbled_sweeps():
    with pytest.raises(dco.MeasurementError):
        dco.unit_steps([0], [4.8e9])
    with pytest.raises(dco.MeasurementError):
        dco.unit_steps([0, 4, 4], [4.8e9, 4.81e9, 4.82e9])
    with pytest.raises(dco.MeasurementError):
        dco.unit_steps([0, 4], [4.8e9, float("nan")])
    with pytest.raises(dco.MeasurementError):
        dco.largest_unit(dco.unit_steps([0, 4], [4.81e9, 4.80e9]))
    with pytest.raises(dco.MeasurementError):
        dco.units_of_each_code(dco.unit_steps([0, 4], [4.80e9, 4.81e9]), 31)


def test_every_band_pair_counts_and_the_worst_is_found_anywhere():
    spans = 60e6
    tops = [4.5e9 + 20e6 * k + spans for k in range(31)]
    bottoms = [4.5e9 + 20e6 * (k + 1) for k in range(31)]
    pairs = [(top, bottom, spans) for top, bottom in zip(tops, bottoms)]
    pairs[17] = (pairs[17][0], pairs[17][0] - 6e6, spans)
    assert math.isclose(dco.least_overlap(pairs), 0.1)
    assert math.isclose(dco.least_overlap(pairs[::-1]), 0.1)


# proportional step from the modulation

# held step from the twin pair

EDGE_S, WINDOW = 12e-9, (18e-9, 22e-9)


def twin_pair(step_hz, excess=-1.2, tau_s=0.8e-9, f0=4.8e9, h=4e-12, stop=22.1e-9, edge_s=EDGE_S):
    """Held and stepped differential outputs; after the edge the stepped twin runs step_hz slow, with
    an excess of excess * step_hz that decays with tau_s."""
    t = np.arange(0.0, stop, h)
    after = np.clip(t - edge_s, 0.0, None)
    lost = step_hz * (after + excess * tau_s * (1 - np.exp(-after / tau_s)))
    return (t, np.sin(2 * np.pi * f0 * t + 0.3) + 0.02), (t, np.sin(2 * np.pi * (f0 * t - lost) + 0.3) + 0.02)


def first_share(excess=-1.2, tau_s=0.8e-9, period_s=dco.BB_PERIOD_S):
    return 1 + excess * tau_s * (1 - math.exp(-period_s / tau_s)) / period_s


@pytest.mark.parametrize("step_hz", [200e3, 100e3, -200e3])
def test_held_step_size_sign_and_first_cycle(step_hz):
    h = 4e-12
    held = dco.held_step(*twin_pair(step_hz), EDGE_S, WINDOW, h)
    expected = dco.trap_corrected(4.8e9, h) - dco.trap_corrected(4.8e9 - step_hz, h)
    assert abs(held["step"] - expected) < 0.5e3
    assert abs(held["frequency"] - dco.trap_corrected(4.8e9, h)) < 5e3
    assert held["spread"] < 0.5e3
    assert abs(held["first_share"] - first_share()) < 0.01
    assert abs(first_share() - 0.856) < 0.001


def test_held_step_is_not_the_transient_and_an_early_window_is_not_flat():
    pair = twin_pair(200e3, excess=0.5, tau_s=1.2e-9)
    settled = dco.held_step(*pair, EDGE_S, WINDOW, 4e-12)
    assert abs(settled["step"] / (dco.trap_corrected(4.8e9, 4e-12) - dco.trap_corrected(4.8e9 - 200e3, 4e-12)) - 1) < 0.005
    early = dco.held_step(*pair, EDGE_S, (EDGE_S + 1e-9, EDGE_S + 5e-9), 4e-12)
    assert early["step"] > 1.04 * settled["step"]
    assert early["spread"] > dco.SPREAD_LIMIT_HZ["held"]


def test_held_step_rejects_garbled_twins():
    held, stepped = twin_pair(200e3)
    with pytest.raises(dco.MeasurementError):    # twins apart before the edge
        dco.held_step(held, (stepped[0], np.roll(stepped[1], 3)), EDGE_S, WINDOW, 4e-12)
    with pytest.raises(dco.MeasurementError):    # runs end inside the window
        short = [(t[t < 20e-9], v[t < 20e-9]) for t, v in (held, stepped)]
        dco.held_step(*short, EDGE_S, WINDOW, 4e-12)
    with pytest.raises(dco.MeasurementError):    # window before the edge
        dco.held_step(held, stepped, EDGE_S, (10e-9, 14e-9), 4e-12)
    with pytest.raises(dco.MeasurementError):    # a flat trace
        dco.held_step(held, (stepped[0], np.full_like(stepped[1], 0.5)), EDGE_S, WINDOW, 4e-12)
    with pytest.raises(dco.MeasurementError):    # a missing sample
        broken = stepped[1].copy()
        broken[4000] = np.nan
        dco.held_step(held, (stepped[0], broken), EDGE_S, WINDOW, 4e-12)
    with pytest.raises(dco.MeasurementError, match="quarter cycle"):    # a stepped twin 0.3 cycle off
        dco.held_step(held, twin_pair(200e3, excess=750.0, tau_s=2e-9)[1], EDGE_S, (18e-9, 21.5e-9), 4e-12)


def test_twin_window_follows_the_edge_by_six_to_ten_ns():
    start, stop = dco.twin_window()
    assert (start - dco.TWIN_STEP_AT_S, stop - dco.TWIN_STEP_AT_S) == pytest.approx((8e-9, 12e-9))


def test_twin_decks_differ_only_in_the_bb_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    held = dco.twin_step_deck("header.spice", str(netlist), 17, 9, 38, 8, "DATA_FILE", False)
    stepped = dco.twin_step_deck("header.spice", str(netlist), 17, 9, 38, 8, "DATA_FILE", True)
    differing = [(a, b) for a, b in zip(held.splitlines(), stepped.splitlines()) if a != b]
    assert len(differing) == 2
    assert "held" in differing[0][0] and "stepped" in differing[0][1]
    assert differing[1][0].endswith(" 0)") and differing[1][1].endswith(" {vdd})")
    assert f".tran 4e-12 {dco.twin_window()[1] + dco.TWIN_TAIL_S:g}" in held


# window check, coarse switches, codes, table

def test_checked_window_raises_on_a_drifting_window():
    t = np.arange(0.0, 8e-9, 4e-12)
    chirp = np.sin(2 * np.pi * (4.8e9 * t + 0.5 * 2e6 / 8e-9 * t * t))
    with pytest.raises(dco.MeasurementError):
        dco.checked_window(t, chirp, 0.0, 8e-9, 4e-12, 30e3, "chirp")
    steady = np.sin(2 * np.pi * 4.8e9 * t)
    frequency, spread = dco.checked_window(t, steady, 0.0, 8e-9, 4e-12, 30e3, "steady")
    assert abs(frequency - dco.trap_corrected(4.8e9, 4e-12)) < 5e3


def test_gate_drain_max_only_while_the_switch_is_off():
    t = np.linspace(0.0, 10e-9, 1001)
    gate = np.where(t < 5e-9, 1.2, 0.0)
    plate = 0.8 + 0.4 * np.sin(2 * np.pi * 1e9 * t)
    other = np.where(t < 5e-9, 1.9, 0.5)
    assert abs(dco.gate_drain_max(t, [plate, other], gate, 0.0) - 1.2) < 1e-3
    assert abs(dco.gate_drain_max(t, [other, plate], gate, 0.0) - 1.2) < 1e-3
    assert dco.gate_drain_max(t, [plate], np.full_like(t, 1.2), 0.0) is None


def test_interpolated_code_and_lock_band():
    assert dco.interpolate_code([0, 31], [4.77e9, 4.832e9], 4.8e9, 31) == 15
    assert dco.interpolate_code([0, 31], [4.77e9, 4.832e9], 5.0e9, 31) == 31
    with pytest.raises(dco.MeasurementError):
        dco.interpolate_code([0, 31], [4.832e9, 4.77e9], 4.8e9, 31)
    bottoms = [4.5e9 + 20e6 * k for k in range(32)]
    tops = [b + 50e6 for b in bottoms]
    assert dco.lock_band(bottoms, tops) == 14
    with pytest.raises(dco.MeasurementError):
        dco.lock_band(bottoms, tops, 6e9)


def test_bank_table_fields_and_rejects():
    table = dco.band_table("tt", "run", [4.5e9 + 20e6 * k for k in range(32)], [2e6] * 31, 60e3, 25e3)
    assert table["fine_units"] == 95 and len(table["band_bottom_hz"]) == 32
    with pytest.raises(dco.MeasurementError):
        dco.band_table("tt", "run", [4.5e9] * 31, [2e6] * 31, 60e3, 25e3)
    with pytest.raises(dco.MeasurementError):
        dco.band_table("tt", "run", [4.5e9] * 32, [2e6] * 30 + [float("nan")], 60e3, 25e3)


SCHEMATIC_COARSE = (".subckt dco_coarse_unit VSS out_p out_n switch lift\n.ends dco_coarse_unit\n"
                    ".subckt dco_coarse_bank VDD VSS out_p out_n c0 c1 c2 c3 c4\n"
                    + "".join(f"Xbit{k}_0 VSS out_p out_n switch_{k} lift_{k} dco_coarse_unit\n" for k in range(5))
                    + ".ends dco_coarse_bank\n")


def extracted_coarse(swap_bit=None, drop_bit=None):
    """A flat coarse bank: per bit, an inverter and lift inverter on the gate line, then a switch
    between plates a and b, with a on out_p unless swap_bit turns that unit round."""
    lines = [".subckt dco_coarse_bank VDD VSS out_p out_n c0 c1 c2 c3 c4"]
    for k in range(5):
        a, b = f"net_{k}_a", f"net_{k}_b"
        lines += [f"X{10 * k} lift_{k} switch_{k} VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
                  f"X{10 * k + 1} switch_{k} c{k} VDD VDD sg13_lv_pmos w=1u l=0.13u"]
        if k != drop_bit:
            lines.append(f"X{10 * k + 2} {b} switch_{k} {a} VSS sg13_lv_nmos w=6.25u l=0.13u")
        top_a, top_b = ("out_n", "out_p") if k == swap_bit else ("out_p", "out_n")
        lines += [f"X{10 * k + 3} {top_a} {a} cap_cmim l=4u w=4u", f"X{10 * k + 4} {top_b} {b} cap_cmim l=4u w=4u"]
    return "\n".join(lines + [".ends dco_coarse_bank", ""])


def test_coarse_plates_in_schematic_and_extracted_banks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(SCHEMATIC_COARSE)
    assert dco.coarse_plates(cells)[3] == ("xbit3_0.plate_p", "xbit3_0.plate_n")
    cells.write_text(extracted_coarse())
    assert dco.coarse_plates(cells)[2] == ("net_2_a", "net_2_b")
    cells.write_text(extracted_coarse(swap_bit=4))
    plates = dco.coarse_plates(cells)
    assert plates[4] == ("net_4_b", "net_4_a") and plates[0] == ("net_0_a", "net_0_b")
    cells.write_text(extracted_coarse(drop_bit=1))
    with pytest.raises(dco.MeasurementError):
        dco.coarse_plates(cells)


def test_code_deck_ties_the_codes_and_probes_the_coarse_switches(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias VDD VSS vbn vbn_dco en\n.ends bias\n" + SCHEMATIC_COARSE)
    text = dco.code_deck("header.sp", cells, (5, 3, 47), 5e-9, 2e-9, "DATA_FILE")
    instance = next(line for line in text.splitlines() if line.startswith("xcoarse"))
    assert instance.split()[5:10] == ["VDD", "VSS", "VDD", "VSS", "VSS"]
    fine = next(line for line in text.splitlines() if line.startswith("xfine")).split()[5:-1]
    assert fine.count("VDD") == 47 and len(fine) == 95
    assert "v(xcoarse.xbit4_0.plate_p)" in text and ".tran 4e-12 7.02e-09" in text
    assert ".tran 2e-12" in dco.code_deck("header.sp", cells, (5, 3, 47), 5e-9, 2e-9, "DATA_FILE", 2e-12)
    with pytest.raises(dco.MeasurementError):
        dco.code_deck("header.sp", cells, (32, 0, 0), 5e-9, 2e-9, "DATA_FILE")


def test_coarse_vgd_reads_the_probe_columns_of_a_code_run(tmp_path):
    t = np.linspace(0.0, 4e-9, 401)
    columns = [t, np.zeros_like(t), np.zeros_like(t), np.full_like(t, 5e-3)]
    for k in range(5):
        off = k == 2
        plate = 0.8 + 0.35 * np.sin(2 * np.pi * 1e9 * t) if off else np.zeros_like(t)
        columns += [plate, plate, np.zeros_like(t) if off else np.full_like(t, 1.2)]
    columns += [np.full_like(t, 0.6), np.full_like(t, 0.6)]
    table = np.column_stack(columns)
    assert abs(dco.coarse_vgd(table, 0.0) - 1.15) < 1e-3
    cells = tmp_path / "cells.spice"
    cells.write_text(SCHEMATIC_COARSE)
    assert len(columns) == 1 + len(dco.code_vectors(cells))


# AC resonance

def parallel_tank(frequencies, resistance=-300.0, inductance=1.2e-9, capacitance=0.9e-12):
    omega = 2 * np.pi * np.asarray(frequencies)
    return 1.0 / (1.0 / resistance + 1j * omega * capacitance + 1.0 / (1j * omega * inductance))


def test_resonance_of_a_tank_with_negative_conductance():
    f0 = 1.0 / (2 * np.pi * math.sqrt(1.2e-9 * 0.9e-12))
    grid = np.linspace(4.0e9, 5.8e9, 73)
    assert abs(dco.resonance_hz(grid, parallel_tank(grid)) - f0) < 1e3
    assert abs(dco.resonance_hz(grid, parallel_tank(grid, resistance=250.0)) - f0) < 1e3


def test_resonance_rejects_a_sweep_without_one_resonance():
    grid = np.linspace(4.0e9, 5.8e9, 73)
    with pytest.raises(dco.MeasurementError):
        dco.resonance_hz(grid, parallel_tank(grid, capacitance=0.3e-12))
    with pytest.raises(dco.MeasurementError):
        dco.resonance_hz(grid[:3], parallel_tank(grid[:3]))
    z = parallel_tank(grid)
    z[10] = complex(float("nan"), 0.0)
    with pytest.raises(dco.MeasurementError):
        dco.resonance_hz(grid, z)
    with pytest.raises(dco.MeasurementError):
        dco.resonance_hz(grid[::-1], parallel_tank(grid)[::-1])


# calibration

def test_inverse_square_fit_recovers_a_known_map():
    f_ac = np.array([4.48e9, 4.80e9, 5.15e9])
    a, b = 2e-22, 0.97
    f_transient = 1.0 / np.sqrt(a + b / f_ac ** 2)
    fit, residual = dco.fit_inverse_square(f_ac, f_transient)
    assert math.isclose(fit[0], a, rel_tol=1e-6, abs_tol=1e-30) and math.isclose(fit[1], b, rel_tol=1e-9)
    assert residual < 1.0
    assert abs(float(dco.calibrated(fit, 4.6e9)) - 1.0 / math.sqrt(a + b / 4.6e9 ** 2)) < 1.0


def test_unit_scale_and_a_factor_two_error_is_caught():
    fit = (0.0, 1.0)
    assert math.isclose(dco.step_scale(fit, 4.77e9, 4.83e9, 4.70e9, 4.754e9), 0.9)
    scale = dco.step_scale(fit, 4.800e9, 4.806e9, 4.7e9, 4.703e9)
    assert math.isclose(scale, 0.5)
    predicted = 1.0 * 200e3
    with pytest.raises(dco.MeasurementError):
        dco.check_residual("step", predicted * scale * 2, predicted * scale, 0.1, relative=True)
    assert dco.check_residual("step", 205e3, 200e3, 0.1, relative=True) == 5e3
    with pytest.raises(dco.MeasurementError):
        dco.check_residual("edge", 4.8012e9, 4.8e9, 0.5e6)
    with pytest.raises(dco.MeasurementError):
        dco.step_scale(fit, 4.83e9, 4.77e9, 4.70e9, 4.754e9)


def test_calibration_rejects_garbled_points():
    with pytest.raises(dco.MeasurementError):
        dco.fit_inverse_square([4.8e9], [4.7e9])
    with pytest.raises(dco.MeasurementError):
        dco.fit_inverse_square([4.8e9, 4.8e9], [4.7e9, 4.71e9])
    with pytest.raises(dco.MeasurementError):
        dco.fit_inverse_square([4.6e9, float("nan")], [4.7e9, 4.71e9])
    with pytest.raises(dco.MeasurementError):
        dco.check_residual("edge", float("nan"), 4.8e9, 0.5e6)


def test_largest_fine_unit_in_both_orders():
    rising = dco.unit_steps(range(4), [4.8e9, 4.80006e9, 4.80013e9, 4.80019e9])
    falling = dco.unit_steps(range(4), [4.8e9, 4.80007e9, 4.80013e9, 4.80019e9])
    assert math.isclose(dco.largest_unit(rising), 70e3, rel_tol=1e-6)
    assert math.isclose(dco.largest_unit(falling), 70e3, rel_tol=1e-6)


def test_ac_deck_alters_only_changed_bits(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.14\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias VDD VSS vbn vbn_dco\n.ends bias\n")
    text = dco.ac_deck(header, cells, [(1, 0, 0, 0, 0), (1, 2, 0, 3, 1)], [dco.AC_WIDE] * 2, "stem")
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert alters[0] == "alter vcode_c0 dc = 1.14"
    assert "alter vcode_m1 dc = 1.14" in alters and "alter vcode_m2 dc = 1.14" not in alters
    assert "alter vcode_bb dc = 1.14" in alters and "alter vcode_p2 dc = 1.14" in alters
    assert text.count("ac lin 73") == 2 and "wrdata stem.001.txt zr zi" in text
    fine = next(line for line in text.splitlines() if line.startswith("xfine")).split()
    assert fine[5:100] == [f"code_f{k}" for k in range(95)]
    header.write_text("* no supply\n")
    with pytest.raises(dco.MeasurementError):
        dco.ac_deck(header, cells, [(1, 0, 0, 0, 0)], [dco.AC_WIDE], "stem")


# lock band line

def test_lock_band_line_known_answer():
    x = [4.77e9, 4.80e9, 4.83e9]
    y = [1.5 * f - 2.4e9 for f in x]
    (scale, offset), errors = dco.lock_band_line(x, y)
    assert math.isclose(scale, 1.5, rel_tol=1e-9)
    assert math.isclose(offset, -2.4e9, rel_tol=1e-6)
    assert max(abs(e) for e in errors) < 1.0
    bent = list(y)
    bent[1] += 0.3e6
    _, errors = dco.lock_band_line(x, bent)
    assert math.isclose(errors[1], -0.2e6, rel_tol=1e-3)
    assert math.isclose(errors[0], 0.1e6, rel_tol=1e-3)


def test_lock_band_line_rejects_bad_input():
    with pytest.raises(dco.MeasurementError):
        dco.lock_band_line([4.8e9, 4.81e9], [4.8e9, 4.81e9])
    with pytest.raises(dco.MeasurementError):
        dco.lock_band_line([4.8e9, 4.81e9, 4.82e9], [4.8e9, float("nan"), 4.82e9])
    with pytest.raises(dco.MeasurementError):
        dco.lock_band_line([4.8e9, 4.81e9, 4.82e9], [4.82e9, 4.81e9, 4.8e9])


@pytest.mark.parametrize("phase", np.linspace(0.0, 1.0, 10, endpoint=False))
def test_twin_runs_as_long_as_the_decks_read_at_every_phase(phase):
    t = np.arange(0.0, dco.twin_window()[1] + dco.TWIN_TAIL_S, 4e-12)
    lost = 200e3 * np.clip(t - dco.TWIN_STEP_AT_S, 0.0, None)
    held = (t, np.sin(2 * np.pi * (4.8e9 * t + phase)))
    stepped = (t, np.sin(2 * np.pi * (4.8e9 * t - lost + phase)))
    result = dco.held_step(held, stepped, dco.TWIN_STEP_AT_S, dco.twin_window(), 4e-12)
    assert result["step"] == pytest.approx(200e3, rel=0.02)
