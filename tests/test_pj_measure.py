import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pj  # noqa: E402

F0 = 4.8e9 * (1 + 2e-3)  # free-running frequency away from nominal
FM = pj.RIPPLE_HZ
V = pj.RIPPLE_PEAK_V


def modulated_phase(t, push_hz_per_v, delay_s=0.0):
    """Cycles of a DCO pushed by V sin(2 pi FM t), seen through a delay modulated in phase with it."""
    omega = 2 * math.pi * FM
    t_seen = t - delay_s * np.sin(omega * t)
    return F0 * t_seen + push_hz_per_v * V / omega * (1 - np.cos(omega * t_seen))


def expected_pp(push_hz_per_v):
    return 2 * abs(push_hz_per_v) * V / (2 * math.pi * FM * F0)


def driver_wave(push_hz_per_v, stop=63e-9, step=1e-12, delay_s=0.0):
    t = np.arange(0.0, stop, step)
    cycles = modulated_phase(t, push_hz_per_v, delay_s)
    v = 0.2 * np.sin(2 * math.pi * cycles)
    return t, v, -v


# edge trains with a known modulation

@pytest.mark.parametrize("amplitude, phase", [(1e-12, 0.0), (2.5e-12, 1.1), (0.3e-12, 2.7)])
def test_pp_of_a_sinusoidal_time_error_with_a_frequency_offset(amplitude, phase):
    period = 1 / F0
    k = np.arange(int(63e-9 / period))
    edges = 1e-9 + k * period + amplitude * np.sin(2 * math.pi * FM * k * period + phase)
    fit = pj.periodic_error(edges)
    assert fit["pp"] == pytest.approx(2 * amplitude, rel=0.02)
    assert fit["period"] == pytest.approx(period, rel=1e-7)


def test_bare_line_would_absorb_the_modulation():
    # the reason the line is fitted together with the ripple sinusoid
    period = 1 / F0
    k = np.arange(int(60e-9 / period))
    edges = k * period + 2e-12 * np.sin(2 * math.pi * FM * k * period)
    line = np.polyval(np.polyfit(k, edges, 1), k)
    assert abs(np.ptp(edges - line) / 4e-12 - 1) > 0.1
    assert pj.periodic_error(edges)["pp"] == pytest.approx(4e-12, rel=0.02)


def test_slow_drift_is_not_periodic_jitter():
    period = 1 / F0
    k = np.arange(int(40e-9 / period))
    drift = 3e-12 * ((k - k.mean()) / k.size) ** 2 * 4
    edges = 2e-9 + k * period + drift + 1e-12 * np.sin(2 * math.pi * FM * k * period)
    fit = pj.periodic_error(edges)
    assert fit["pp"] == pytest.approx(2e-12, rel=0.02)
    assert fit["remainder_pp"] < 0.01e-12


def test_second_harmonic_counts():
    period = 1 / F0
    k = np.arange(int(40e-9 / period))
    edges = 2e-9 + k * period + 1e-12 * np.cos(2 * 2 * math.pi * FM * k * period)
    assert pj.periodic_error(edges)["pp"] == pytest.approx(2e-12, rel=0.02)


def test_remainder_shows_what_does_not_follow_the_ripple():
    period = 1 / F0
    k = np.arange(int(40e-9 / period))
    # a tone at 0.37 of the DCO rate is neither ripple nor drift
    edges = 2e-9 + k * period + 1e-12 * np.sin(2 * math.pi * 0.37 * k)
    fit = pj.periodic_error(edges)
    assert fit["remainder_pp"] > 1.5e-12
    assert fit["pp"] < 0.3e-12


def test_no_modulation_gives_no_jitter():
    period = 1 / F0
    edges = 3e-9 + np.arange(300) * period
    assert pj.periodic_error(edges)["pp"] < 1e-16


# waveforms

@pytest.mark.parametrize("push", [100e6, -100e6, 250e6])
def test_driver_wave_gives_pp_and_signed_push(push):
    t, ck_p, ck_n = driver_wave(push)
    fit = pj.periodic_error(pj.driver_edges(t, ck_p, ck_n))
    assert fit["pp"] == pytest.approx(expected_pp(push), rel=0.03)
    assert pj.push_hz_per_v(fit) == pytest.approx(push, rel=0.03)


def test_delay_modulation_is_jitter_but_not_push():
    delay = 1.5e-12
    t, ck_p, ck_n = driver_wave(0.0, delay_s=delay)
    fit = pj.periodic_error(pj.driver_edges(t, ck_p, ck_n))
    assert fit["pp"] == pytest.approx(2 * delay, rel=0.03)
    assert abs(pj.push_hz_per_v(fit)) < 2e6


def test_rising_edges_of_p_minus_n():
    t, ck_p, ck_n = driver_wave(0.0, stop=5e-9)
    edges = pj.driver_edges(t, ck_p, ck_n)
    cycles = F0 * edges
    assert np.max(np.abs(cycles - np.round(cycles))) < 1e-4
    # swapped outputs give the falling edges, half a cycle away
    swapped = F0 * pj.driver_edges(t, ck_n, ck_p)
    assert np.min(np.abs(swapped - np.round(swapped))) > 0.49


# missing or garbled input

def test_too_few_edges_raise():
    with pytest.raises(pj.MeasureError):
        pj.periodic_error(np.arange(5) / F0)


def test_missing_edge_raises():
    edges = np.arange(300) / F0
    with pytest.raises(pj.MeasureError):
        pj.periodic_error(np.delete(edges, 150))


def test_extra_edge_raises():
    edges = np.arange(300) / F0
    with pytest.raises(pj.MeasureError):
        pj.periodic_error(np.sort(np.append(edges, edges[100] + 0.3 / F0)))


def test_record_shorter_than_a_ripple_period_raises():
    with pytest.raises(pj.MeasureError):
        pj.periodic_error(np.arange(50) / F0)


@pytest.mark.parametrize("bad", ["nan", "reversed", "shape"])
def test_garbled_waveform_raises(bad):
    t, ck_p, ck_n = driver_wave(0.0, stop=2e-9)
    if bad == "nan":
        ck_p = ck_p.copy()
        ck_p[100] = np.nan
    elif bad == "reversed":
        t = t[::-1]
    else:
        ck_n = ck_n[:-1]
    with pytest.raises(pj.MeasureError):
        pj.driver_edges(t, ck_p, ck_n)


def test_flat_output_raises():
    t = np.arange(0.0, 63e-9, 1e-12)
    flat = np.zeros_like(t)
    with pytest.raises(pj.MeasureError):
        pj.periodic_error(pj.driver_edges(t, flat + 0.1, flat))


def test_deck_follows_the_bank_sizes_and_codes():
    units = dict(medium=31, fine=95, prop=16)
    codes = dict(coarse=19, medium=12, fine=60, prop_units=9)
    text = pj.deck("h", "n", "vdd", codes, units)
    fine = next(line for line in text.splitlines() if line.startswith("xfine")).split()[5:-1]
    coarse = next(line for line in text.splitlines() if line.startswith("xcoarse")).split()[5:-1]
    prop = next(line for line in text.splitlines() if line.startswith("xprop")).split()[6:-1]
    assert len(fine) == 95 and fine.count("vdd_ip") == 60 and fine[59] == "vdd_ip" and fine[60] == "vss_ip"
    assert coarse == ["vdd_ip", "vdd_ip", "vss_ip", "vss_ip", "vdd_ip"]
    assert len(prop) == 16 and prop.count("vdd_ip") == 9
    with pytest.raises(pj.MeasureError):
        pj.deck("h", "n", "vdd", dict(codes, fine=96), units)


def test_bank_units_from_the_port_lists(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_medium_bank VDD VSS tap_p tap_n " + " ".join(f"m{i}" for i in range(31))
                       + "\n.ends\n.subckt dco_fine_bank VDD VSS tap_p tap_n\n+ "
                       + " ".join(f"f{i}" for i in range(95))
                       + "\n.ends\n.subckt dco_prop_bank VDD VSS tap_p tap_n bb "
                       + " ".join(f"p{i}" for i in range(16)) + "\n.ends\n")
    assert pj.bank_units(netlist) == dict(medium=31, fine=95, prop=16)
    netlist.write_text(netlist.read_text().replace("f94", "f95"))
    with pytest.raises(pj.MeasureError):
        pj.bank_units(netlist)


def test_unknown_ripple_node_raises():
    with pytest.raises(pj.MeasureError):
        pj.deck("h", "n", "vcc", dict(coarse=16, medium=16, fine=47, prop_units=8),
                dict(medium=31, fine=95, prop=16))


def test_bench_without_environment_fails_and_prints_no_figure():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "pj.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# record length

def settling_worst(record_s, settle_s=8e-9):
    """Largest error of the fitted pp over settling drifts scaled to a 1 ps remainder."""
    omega = 2 * math.pi * FM
    period = 1 / F0
    worst = 0.0
    for tau in (2e-9, 4e-9, 8e-9, 15e-9, 40e-9):
        for phase in np.linspace(0, 2 * math.pi, 6, endpoint=False):
            t = settle_s + period * np.arange(int(record_s / period))
            ripple = (1.2e-12 * np.cos(omega * t + phase) + 0.3e-12 * np.sin(omega * t + phase)
                      + 0.15e-12 * np.cos(2 * omega * t + 1.0 + phase))
            drift = np.exp(-(t - settle_s) / tau)
            scale = 1e-12 / pj.periodic_error(t + ripple + 1e-12 * drift)["remainder_pp"]
            for sign in (1, -1):
                fit = pj.periodic_error(t + ripple + sign * scale * 1e-12 * drift)
                worst = max(worst, abs(fit["pp"] - np.ptp(ripple)))
    return worst


def test_two_ripple_periods_hold_the_figure_at_the_remainder_limit():
    assert pj.RECORD_S * FM >= 2
    assert settling_worst(pj.RECORD_S) < 0.3e-12
    # a record of one and a half periods lets settling pass as ripple
    assert settling_worst(30e-9) > 0.8e-12
