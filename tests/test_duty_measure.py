import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import duty  # noqa: E402

F0 = 4.8e9


def clock(duty_cycle, stop=4e-9, step=2e-12):
    """Differential clock with 30 ps edges, high for duty_cycle of each period."""
    period, edge = 1 / F0, 30e-12
    starts = 0.05e-9 + period * np.arange(int(stop / period) + 1)
    points = []
    for start in starts:
        points += [(start - edge / 2, -0.2), (start + edge / 2, 0.2),
                   (start + duty_cycle * period - edge / 2, 0.2), (start + duty_cycle * period + edge / 2, -0.2)]
    knots, levels = np.array(points).T
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, knots, levels)


@pytest.mark.parametrize("value", [0.47, 0.5, 0.53])
def test_known_duty_and_its_complement(value):
    time, wave = clock(value)
    assert duty.duty_cycle(time, wave)["duty"] == pytest.approx(value, abs=1e-4)
    assert duty.duty_cycle(time, -wave)["duty"] == pytest.approx(1 - value, abs=1e-4)


@pytest.mark.parametrize("step", [2e-12, duty.STEP_S])
def test_duty_of_a_sampled_sine_with_an_offset(step):
    time = np.arange(0.0, 4e-9, step)
    wave = np.sin(2 * np.pi * F0 * time) + np.sin(np.pi * 0.02)
    # high while sin > -sin(0.02 pi), which is 0.52 of the cycle
    assert duty.duty_cycle(time, wave)["duty"] == pytest.approx(0.52, abs=2e-4)


def test_missing_or_extra_crossing_fails():
    time, wave = clock(0.5)
    glitch = wave.copy()
    middle = np.argmin(np.abs(time - 2.0e-9))
    glitch[middle:middle + 3] = -glitch[middle:middle + 3]
    with pytest.raises(duty.MeasureError):
        duty.duty_cycle(time, glitch)
    with pytest.raises(duty.MeasureError):
        duty.duty_cycle(time, np.full_like(wave, 0.2))
    with pytest.raises(duty.MeasureError):
        duty.duty_cycle(time[::-1], wave)


def test_measure_checks_the_record():
    time, wave = clock(0.49, stop=duty.SETTLE_S + duty.RECORD_S + 10e-12)
    tank = 0.5 * np.sin(2 * np.pi * F0 * time)
    record = {"time": time, "v(out_p)": 1.2 + tank, "v(out_n)": 1.2 - tank,
              "v(ck_p)": 0.9 + wave / 2, "v(ck_n)": 0.9 - wave / 2, "i(vdrv)": np.full_like(time, -10e-3)}
    result = duty.measure(record, 1.2)
    assert result["duty"] == pytest.approx(0.49, abs=1e-4)
    assert result["power"] == pytest.approx(12e-3, rel=1e-3)
    assert result["swing"] == pytest.approx(0.4, rel=1e-3)
    short = {key: value[: value.size // 2] for key, value in record.items()}
    with pytest.raises(duty.MeasureError):
        duty.measure(short, 1.2)
    dead = dict(record, **{"v(out_p)": np.full_like(time, 1.2)})
    with pytest.raises(duty.MeasureError):
        duty.measure(dead, 1.2)


def test_deck_follows_the_bank_sizes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_medium_bank VDD VSS tap_p tap_n " + " ".join(f"m{i}" for i in range(31))
                       + "\n.ends\n.subckt dco_fine_bank VDD VSS tap_p tap_n "
                       + " ".join(f"f{i}" for i in range(95))
                       + "\n.ends\n.subckt dco_prop_bank VDD VSS tap_p tap_n bb "
                       + " ".join(f"p{i}" for i in range(16)) + "\n.ends\n")
    units = duty.bank_units(netlist)
    assert units == dict(medium=31, fine=95, prop=16)
    text = duty.deck("h", netlist, units)
    fine = next(line for line in text.splitlines() if line.startswith("xfine")).split()[5:-1]
    assert len(fine) == 95 and fine.count("VDD") == 47
    assert "rline ck_p ck_n 100" in text and "cpad_n ck_n 0 3e-13" in text


def test_bench_without_environment_fails_and_prints_no_figure():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "duty.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
