import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cosim  # noqa: E402
from cosim import CosimError, compile_rtl, cosim_lines  # noqa: E402
from loop_behavioural import clock_points, lock_held, sample, settling  # noqa: E402
from measure import MeasureError  # noqa: E402

NODES_IN = dict(clock_logic="clock_logic", reset_n="reset_n", standby="standby", bb_prev="bb_prev", bb="bb",
                count_tap="count_tap")
NODES_OUT = dict(coarse="c", medium="m", fine="f", prop_enable="p", dco_enable="en", divider_run="run", lock="lock",
                 release_code="d")


def instance_nodes(lines):
    """Input and output node lists of the d_cosim instance."""
    text = " ".join(line[1:] if line.startswith("+") else line for line in lines)
    match = re.search(r"acosim \[([^\]]*)\]\s+\[([^\]]*)\] null cosim_control", text)
    assert match, "no d_cosim instance"
    return match.group(1).split(), match.group(2).split()


# SPICE lines

def test_bit_order_most_significant_first():
    inputs, outputs = instance_nodes(cosim_lines("x.vvp", NODES_IN, NODES_OUT, "vdd"))
    assert inputs == ["cosim_in_" + name for name in
                      ("clock_logic", "reset_n", "standby", "bb_prev", "bb", "count_tap")]
    expected = ([f"c{i}" for i in range(4, -1, -1)] + [f"m{i}" for i in range(30, -1, -1)]
                + [f"f{i}" for i in range(94, -1, -1)] + [f"p{i}" for i in range(15, -1, -1)]
                + ["en", "run", "lock"] + [f"d{i}" for i in range(7, -1, -1)])
    assert outputs == ["cosim_out_" + name for name in expected]
    assert len(outputs) == 158


def test_every_bit_bridged_to_its_node():
    lines = cosim_lines("x.vvp", NODES_IN, NODES_OUT, "vdd")
    for node in NODES_IN.values():
        assert f"acosim_adc_{node} [{node}] [cosim_in_{node}] cosim_adc" in lines
    dac = [line for line in lines if line.startswith("acosim_dac_")]
    assert len(dac) == 158
    assert "acosim_dac_f94 [cosim_out_f94] [f94] cosim_dac" in lines
    assert "acosim_dac_c0 [cosim_out_c0] [c0] cosim_dac" in lines
    assert "acosim_dac_lock [cosim_out_lock] [lock] cosim_dac" in lines


def test_bridge_models_levels_and_delays():
    lines = cosim_lines("x.vvp", NODES_IN, NODES_OUT, "vdd", delay=200e-12)
    adc = next(line for line in lines if "adc_bridge" in line)
    dac = next(line for line in lines if "dac_bridge" in line)
    model = next(line for line in lines if line.startswith(".model cosim_control"))
    assert "in_low={vdd*0.5}" in adc and "in_high={vdd*0.5}" in adc
    assert "rise_delay=1p" in adc and "fall_delay=1p" in adc
    assert "out_low=0" in dac and "out_high={vdd}" in dac and "t_rise=30p" in dac and "t_fall=30p" in dac
    assert 'simulation="ivlng"' in model and "delay=2e-10" in model
    assert f'sim_args=["{Path("x.vvp").resolve()}"]' in model
    numeric = cosim_lines("x.vvp", NODES_IN, NODES_OUT, 1.26)
    assert "in_low=0.63" in next(line for line in numeric if "adc_bridge" in line)
    assert "out_high=1.26" in next(line for line in numeric if "dac_bridge" in line)


def test_missing_extra_or_bad_nodes_raise():
    with pytest.raises(CosimError):
        cosim_lines("x.vvp", {k: v for k, v in NODES_IN.items() if k != "bb"}, NODES_OUT, "vdd")
    with pytest.raises(CosimError):
        cosim_lines("x.vvp", NODES_IN, dict(NODES_OUT, spare="s"), "vdd")
    with pytest.raises(CosimError):
        cosim_lines("x.vvp", dict(NODES_IN, bb="b b"), NODES_OUT, "vdd")
    with pytest.raises(CosimError):
        cosim_lines("x.vvp", NODES_IN, dict(NODES_OUT, lock=""), "vdd")


# compilation

def test_compile_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "rtl"
    broken.mkdir()
    (broken / "control_cosim.sv").write_text("module control_cosim (input logic a; endmodule\n")
    monkeypatch.setattr(cosim, "RTL", broken)
    with pytest.raises(CosimError, match="iverilog failed"):
        compile_rtl(tmp_path / "out", {})
    assert not (tmp_path / "out" / "control.vvp").exists()


def test_unknown_parameter_raises(tmp_path):
    with pytest.raises(CosimError, match="unknown parameters"):
        compile_rtl(tmp_path, {"PRESET_FINES": 3})


def test_empty_rtl_folder_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "RTL", tmp_path / "nothing")
    with pytest.raises(CosimError):
        compile_rtl(tmp_path / "out", {})


def test_presets_reach_their_nodes_through_ngspice(tmp_path):
    """Warm start from preset codes chosen so that a reversed or shifted bit order shows, then standby
    and a calibrated wake, which releases the dividers RUN_DELAY cycles after the wake wait."""
    vvp = compile_rtl(tmp_path, dict(PRESET_COARSE=22, PRESET_MEDIUM=5, PRESET_FINE=70, PRESET_PROP_UNITS=9,
                                     START_GEAR=1, RUN_DELAY=3, WARM_START=1, HOLD_CODES=1))
    deck = ["d_cosim order", ".param vdd=1.2",
            "vreset reset_n 0 pwl(0 0 5n 0 5.1n {vdd})", "vstandby standby 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)",
            "vclock clock_logic 0 pulse(0 {vdd} 1n 50p 50p 6.617n 13.333n)",
            "vbb bb 0 0", "vbbp bb_prev 0 0", "vtap count_tap 0 0"]
    deck += cosim_lines(vvp, NODES_IN, NODES_OUT, "vdd")
    probes = ["c0", "c1", "c2", "c3", "c4", "m4", "m5", "f69", "f70", "f94", "p8", "p9", "en", "run", "lock", "d6",
              "d7"]
    deck += [".tran 10p 280n 0 100p", ".control", "run"]
    deck += [f"meas tran {node}_warm find v({node}) at=30n" for node in probes]
    deck += [f"meas tran {node}_woken find v({node}) at=270n" for node in probes]
    deck += ["meas tran en_sleep find v(en) at=95n", "meas tran run_sleep find v(run) at=95n",
             "meas tran en_rise when v(en)=0.6 rise=2", "meas tran run_rise when v(run)=0.6 rise=2",
             ".endc", ".end"]
    (tmp_path / "order.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "order.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    expected = dict(c0=False, c1=True, c2=True, c3=False, c4=True, m4=True, m5=False, f69=True, f70=False,
                    f94=False, p8=True, p9=False, en=True, run=True, lock=False, d6=False, d7=True)
    for moment in ("warm", "woken"):
        assert {node: float(values[f"{node}_{moment}"]) > 0.6 for node in probes} == expected, moment
    # standby stops the DCO and the dividers
    assert float(values["en_sleep"]) < 0.6 and float(values["run_sleep"]) < 0.6
    # dividers released 4 wake cycles and 3 release cycles after the DCO restarts
    assert float(values["run_rise"]) - float(values["en_rise"]) == pytest.approx(7 * 13.333e-9, abs=0.1e-9)


# behavioural bench measurements

def test_clock_points_edges_and_step():
    points = np.array(clock_points(10e-9, 5e-9, 6, 22e-9, 2e-12, 100e-12, 2.5e-9))
    time, value = points[:, 0], points[:, 1]
    rises = [np.interp(0.6, value[i:i + 2], time[i:i + 2]) for i in range(1, len(time) - 1, 4)]
    expected = 10e-9 + 5e-9 * np.arange(6) + np.where(10e-9 + 5e-9 * np.arange(6) > 22e-9, 2e-12, 0)
    assert np.allclose(rises, expected, atol=1e-16)
    assert np.all(np.diff(time) >= 0)
    # rising corners go up, falling corners come down
    assert np.all(value[2::4] == 1.2) and np.all(value[4::4] == 0)


def test_sample_known_values_and_bad_input():
    time = np.linspace(0, 1e-9, 11)
    value = 3 * time / 1e-9
    assert np.allclose(sample(time, value, [0.25e-9, 0.5e-9]), [0.75, 1.5])
    with pytest.raises(MeasureError):
        sample(time, value, [1.1e-9])
    with pytest.raises(MeasureError):
        sample(time[::-1], value, [0.5e-9])
    with pytest.raises(MeasureError):
        sample(time, np.where(time > 0.5e-9, np.nan, value), [0.2e-9])
    with pytest.raises(MeasureError):
        sample(time, value[:-1], [0.2e-9])


def lock_wave(rise, fall=None):
    time = np.linspace(0, 10e-6, 10001)
    flag = np.where(time >= rise, 1.2, 0.0)
    if fall is not None:
        flag = np.where(time >= fall, 0.0, flag)
    return time, flag


def test_lock_held_rise_and_hold():
    time, flag = lock_wave(3e-6)
    first, held = lock_held(time, flag, 0.6, time[-1])
    assert first == pytest.approx(3e-6, abs=1e-9) and held


def test_lock_lost_after_rise_is_not_held():
    time, flag = lock_wave(3e-6, fall=7e-6)
    first, held = lock_held(time, flag, 0.6, time[-1])
    assert first == pytest.approx(3e-6, abs=1e-9) and not held


def test_lock_never_rising_and_inverted_flag():
    time, flag = lock_wave(20e-6)
    assert lock_held(time, flag, 0.6, time[-1]) == (None, False)
    time, flag = lock_wave(3e-6)
    first, held = lock_held(time, 1.2 - flag, 0.6, time[-1])
    assert first is None and not held
    with pytest.raises(MeasureError):
        lock_held(time, flag, 0.6, 11e-6)
    with pytest.raises(MeasureError):
        lock_held(time[:5], flag, 0.6, 1e-9)


def step_response(size, settle_cycles, cycles=400, step_at=100):
    edges = np.arange(cycles) / 150e6
    errors = np.zeros(cycles)
    errors[step_at:step_at + settle_cycles] = size * np.linspace(1, 0.1, settle_cycles)
    return edges, errors, edges[step_at] - 1e-12


@pytest.mark.parametrize("size", [5e-12, -5e-12])
def test_settling_known_time_either_sign(size):
    edges, errors, step_time = step_response(size, 40)
    # last sample above 1.5 ps: size * (1 - 0.9 k / 39) > 1.5 ps
    k = int(np.floor((1 - 1.5 / 5) * 39 / 0.9 - 1e-9))
    assert settling(edges, errors, step_time, 1.5e-12) == pytest.approx(edges[100 + k] - step_time)


def test_settling_longer_for_slower_response():
    fast = settling(*step_response(5e-12, 20), 1.5e-12)
    slow = settling(*step_response(5e-12, 80), 1.5e-12)
    assert slow > 3 * fast


def test_settling_fails_when_not_settled_or_too_short():
    edges, errors, step_time = step_response(5e-12, 40)
    errors[-10:] += 5e-12
    with pytest.raises(MeasureError):
        settling(edges, errors, step_time, 1.5e-12)
    with pytest.raises(MeasureError):
        settling(edges[:120], errors[:120], step_time, 1.5e-12)
    with pytest.raises(MeasureError):
        settling(edges, errors[:-1], step_time, 1.5e-12)
