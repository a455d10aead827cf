import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from measure import (MeasureError, average_power, check_log, counts_between, crossings, decisions, frequency,
                     lock_rise, numbered_ports, phase_errors, read_wrdata, rise_time, run_ngspice, settled,
                     slope, subckt_ports, device_path, drain_on_gate,
                     wrong_decisions)

REFERENCE_PERIOD = 1 / 150e6


def square(time, period, delay, rise=40e-12, high=1.2):
    """Trapezoid clock whose rising edge crosses high/2 at delay + k * period."""
    phase = np.mod(time - delay + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return high * (up - down)


# edge times

def test_crossings_rise_and_fall_at_known_times():
    time = np.linspace(0, 20e-9, 20001)
    clock = square(time, 4e-9, 1e-9)
    rises = crossings(time, clock, 0.6, "rise")
    falls = crossings(time, clock, 0.6, "fall")
    assert np.allclose(rises, 1e-9 + 4e-9 * np.arange(rises.size), atol=1e-15)
    assert np.allclose(falls, 3e-9 + 4e-9 * np.arange(falls.size), atol=1e-15)


def test_crossings_rejects_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(time, np.zeros(10), 0.6)
    with pytest.raises(MeasureError):
        crossings(time[::-1], np.zeros(11), 0.6)
    with pytest.raises(MeasureError):
        crossings(time, np.full(11, np.nan), 0.6)
    with pytest.raises(MeasureError):
        crossings(time, np.zeros(11), 0.6, "both")


def tank(time, phase):
    """A 4.8 GHz tank-like wave with second and third harmonics."""
    w = 2 * np.pi * 4.8e9
    return np.sin(w * time + phase) + 0.2 * np.sin(2 * w * time + 0.7) + 0.1 * np.sin(3 * w * time + 1.3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cubic_crossings_of_a_sampled_tank_wave(edge):
    dense = np.arange(0, 4e-9, 0.01e-12)
    exact = crossings(dense, tank(dense, 0.3), 0.0, edge)
    coarse = np.arange(0, 4e-9, 4e-12)  # 52 steps a cycle
    cubic = crossings(coarse, tank(coarse, 0.3), 0.0, edge, "cubic")
    linear = crossings(coarse, tank(coarse, 0.3), 0.0, edge)
    assert cubic.size == exact.size
    assert np.max(np.abs(cubic - exact)) < 2e-15
    assert np.max(np.abs(linear - exact)) > 5e-15


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.1])
def test_cubic_crossings_good_for_frequency_at_50_steps_a_cycle(phase):
    time = np.arange(0, 4e-9, 4e-12)
    edges = crossings(time, tank(time, phase), 0.0, "rise", "cubic")
    assert abs(frequency(edges) - 4.8e9) < 1e3
    assert crossings(time, -tank(time, phase), 0.0, "fall", "cubic") == pytest.approx(edges, abs=1e-18)


def test_cubic_crossings_drop_the_end_intervals():
    time = np.arange(6) * 1.0
    value = np.array([-1.0, 1.0, 2.0, 1.0, -1.0, 1.0])
    assert crossings(time, value, 0.0, "rise").size == 2
    assert crossings(time, value, 0.0, "rise", "cubic").size == 0
    assert crossings(time, value, 0.0, "fall", "cubic").size == 1
    with pytest.raises(MeasureError):
        crossings(time, value, 0.0, "rise", "spline")


# frequency

def test_frequency_of_known_clock():
    time = np.linspace(0, 100e-9, 200001)
    edges = crossings(time, square(time, 1 / 480e6, 0.3e-9), 0.6)
    assert frequency(edges) == pytest.approx(480e6, rel=1e-6)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        frequency([1e-9, 2e-9])
    with pytest.raises(MeasureError):
        frequency([3e-9, 2e-9, 1e-9])


# phase error

def test_phase_error_sign_and_size():
    reference = 10e-9 + REFERENCE_PERIOD * np.arange(20)
    late = phase_errors(reference, reference + 3e-12)
    early = phase_errors(reference, reference - 7e-12)
    assert np.allclose(late, 3e-12) and np.allclose(early, -7e-12)


def test_phase_error_picks_nearest_feedback_edge():
    reference = 10e-9 + REFERENCE_PERIOD * np.arange(10)
    feedback = np.sort(np.concatenate([reference + 2e-12, reference + 0.4 * REFERENCE_PERIOD]))
    assert np.allclose(phase_errors(reference, feedback), 2e-12)


def test_phase_error_fails_far_from_lock():
    reference = 10e-9 + REFERENCE_PERIOD * np.arange(10)
    with pytest.raises(MeasureError):
        phase_errors(reference, reference[:3])
    with pytest.raises(MeasureError):
        phase_errors(reference[:2], reference[:2])


def test_settled_window():
    quiet = np.concatenate([np.full(30, 40e-12), 2e-12 + 1e-12 * np.sin(np.arange(50))])
    ok, mean, spread = settled(quiet)
    assert ok and mean == pytest.approx(2e-12, abs=0.2e-12) and spread < 1.1e-12
    offset = np.full(50, 12e-12)
    assert not settled(offset)[0]
    spike = np.zeros(50)
    spike[10] = 11e-12
    assert not settled(spike)[0]
    spike_last = np.zeros(50)
    spike_last[-1] = -11e-12
    assert not settled(spike_last)[0]
    with pytest.raises(MeasureError):
        settled(np.zeros(49))


# lock flag

def test_lock_rise_time_and_drop():
    time = np.linspace(0, 1e-6, 10001)
    flag = np.where(time > 0.4e-6, 1.2, 0.0)
    assert lock_rise(time, flag, 0.6, 0.99e-6) == pytest.approx(0.4e-6, abs=1e-9)
    dropped = np.where((time > 0.4e-6) & (time < 0.8e-6), 1.2, 0.0)
    assert lock_rise(time, dropped, 0.6, 0.99e-6) is None
    twice = np.where((time > 0.2e-6) & (time < 0.3e-6) | (time > 0.6e-6), 1.2, 0.0)
    assert lock_rise(time, twice, 0.6, 0.99e-6) == pytest.approx(0.6e-6, abs=1e-9)
    with pytest.raises(MeasureError):
        lock_rise(time, flag, 0.6, 2e-6)


# power

def test_average_power_sign_and_window():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -1e-3, -3e-3)
    assert average_power(time, current, 1.2, 0.0, 0.5e-6) == pytest.approx(1.2e-3, rel=1e-2)
    assert average_power(time, current, 1.2, 0.5e-6, 1e-6) == pytest.approx(3.6e-3, rel=1e-2)
    with pytest.raises(MeasureError):
        average_power(time, current, 1.2, 0.5e-6, 2e-6)


# wrdata files

def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(fb) v(ref)\n 0 0 1.2\n 1e-12 0.1 1.1\n")
    columns = read_wrdata(good, ["time", "v(fb)"])
    assert np.allclose(columns["v(fb)"], [0, 0.1])
    with pytest.raises(MeasureError):
        read_wrdata(good, ["v(lock)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(fb)\n 0 0\n 1e-12 zz\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["time"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", ["time"])


# cycle counts

def test_counts_between_known_ratio():
    fast = 0.1e-9 + np.arange(400) / 4.8e9
    gates = 1e-9 + 32 / 4.8e9 * np.arange(11)
    assert counts_between(fast, gates).tolist() == [32] * 10
    slipped = np.delete(fast, 100)
    assert counts_between(slipped, gates).tolist().count(31) == 1


def test_counts_between_rejects_short_or_garbled_input():
    fast = np.arange(100) * 1e-10
    with pytest.raises(MeasureError):
        counts_between(fast, [1e-9])
    with pytest.raises(MeasureError):
        counts_between(fast, [2e-9, 1e-9])
    with pytest.raises(MeasureError):
        counts_between(fast, [1e-9, 20e-9])


# detector decisions

def test_decisions_sampled_after_edges():
    time = np.linspace(0, 10e-9, 10001)
    bb = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    assert decisions(time, bb, 0.6, [1e-9, 3e-9, 5e-9, 7e-9], 0.5e-9).tolist() == [0, 1, 1, 0]
    with pytest.raises(MeasureError):
        decisions(time, bb, 0.6, [9.8e-9], 0.5e-9)


def test_wrong_decisions_sign_and_bound():
    errors = np.array([5e-12, -5e-12, 1e-12, -4e-12])
    assert wrong_decisions(errors, [0, 1, 1, 1], 3e-12) == (0, 3)
    assert wrong_decisions(errors, [1, 0, 0, 1], 3e-12) == (2, 3)
    assert wrong_decisions(errors[::-1], [1, 1, 1, 0], 3e-12) == (0, 3)
    with pytest.raises(MeasureError):
        wrong_decisions(errors, [0, 1], 3e-12)
    with pytest.raises(MeasureError):
        wrong_decisions(errors, [0, 1, 2, 1], 3e-12)
    with pytest.raises(MeasureError):
        wrong_decisions([5e-12, np.nan], [0, 1], 3e-12)
    with pytest.raises(MeasureError):
        wrong_decisions(errors, [0, 1, 1, 1], 1e-12, threshold=np.nan)


def test_wrong_decisions_about_the_threshold():
    # threshold 2 ps late: a 0 at 0.5 ps is wrong, the 1s at 1.5 and 2.5 ps are not judged
    errors = np.array([1.5e-12, 0.5e-12, 2.5e-12, 4e-12, -1e-12])
    taken = [1, 0, 1, 0, 1]
    assert wrong_decisions(errors, taken, 1e-12, threshold=2e-12) == (1, 3)
    # about zero the 1s at 1.5 and 2.5 ps read wrong and the 0 at 0.5 ps goes unjudged
    assert wrong_decisions(errors, taken, 1e-12) == (2, 3)
    # the threshold early by as much turns the signs about it
    assert wrong_decisions(-errors, [0, 1, 0, 1, 0], 1e-12, threshold=-2e-12) == (1, 3)


def test_slope_sign_and_size():
    assert slope([5.0, 4.8, 4.6, 4.4]) == pytest.approx(-0.2)
    assert slope([4.4, 4.6, 4.8, 5.0]) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        slope([1.0, 2.0])
    with pytest.raises(MeasureError):
        slope([1.0, np.nan, 2.0])


def test_rise_time_of_known_ramp():
    time = np.linspace(0, 20e-9, 200001)
    clock = square(time, 4e-9, 1e-9, rise=50e-12)
    assert rise_time(time, clock, 0.0, 1.2) == pytest.approx(40e-12, rel=1e-2)
    slower = square(time, 4e-9, 1e-9, rise=100e-12)
    assert rise_time(time, slower, 0.0, 1.2) == pytest.approx(80e-12, rel=1e-2)
    with pytest.raises(MeasureError):
        rise_time(time, clock, 1.2, 0.0)
    with pytest.raises(MeasureError):
        rise_time(time, np.zeros_like(time), 0.0, 1.2)


# ngspice runs

RC_DECK = """rc charge
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata DATA_FILE v(out)
.endc
.end
"""


def test_run_ngspice_rc_time_constant(tmp_path):
    data, cpu_s = run_ngspice(tmp_path, "rc", RC_DECK)
    wave = read_wrdata(data, ["time", "v(out)"])
    assert crossings(wave["time"], wave["v(out)"], 1 - np.exp(-1))[0] == pytest.approx(1e-9, rel=0.02)
    assert cpu_s >= 0
    assert "set num_threads=1" in (tmp_path / "rc.sp").read_text()


def test_run_ngspice_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path, "broken", RC_DECK.replace("c1 out 0 1p", "x1 out 0 nosuchcell"))
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path, "nocontrol", ".title rc\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path, "nodata", RC_DECK.replace("wrdata DATA_FILE v(out)", "print v(out)"))
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path, "../escape", RC_DECK)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 out 0 nosuchcell",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "ngspice-45 done, simulation(s) aborted"])
def test_check_log_failures(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text("Circuit: rc\n" + line + "\n")
    with pytest.raises(MeasureError):
        check_log(log)
    log.write_text("Circuit: rc\nNo. of Data Rows : 512\n")
    check_log(log)
    with pytest.raises(MeasureError):
        check_log(tmp_path / "missing.log")


# port lists

def test_subckt_ports_and_bank_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    first = " ".join(f"f{i}" for i in range(50))
    second = " ".join(f"f{i}" for i in range(50, 95))
    netlist.write_text(".subckt other a b\n.ends\n"
                       f".SUBCKT dco_fine_bank VDD VSS tap_p tap_n\n+ {first}\n+ {second}\n"
                       "r1 tap_p tap_n 1k\n.ends\n"
                       ".subckt dco_prop_bank VDD VSS tap_p tap_n bb p0 p1 p2 w=1u\n.ends\n")
    fine = subckt_ports(netlist, "dco_fine_bank")
    assert fine[:4] == ["VDD", "VSS", "tap_p", "tap_n"] and len(fine) == 99
    assert numbered_ports(fine, "f") == 95
    assert numbered_ports(subckt_ports(netlist, "dco_prop_bank"), "p") == 3
    with pytest.raises(MeasureError):
        subckt_ports(netlist, "dco_medium_bank")
    with pytest.raises(MeasureError):
        subckt_ports(tmp_path / "missing.spice", "dco_fine_bank")
    with pytest.raises(MeasureError):
        numbered_ports(["f0", "f1", "f3"], "f")
    with pytest.raises(MeasureError):
        numbered_ports(["VDD", "VSS"], "f")


SCHEMATIC_MEDIUM = """.subckt dco_medium_unit VSS tap_p tap_n control
XM_varactor_p control tap_p control VSS sg13_lv_nmos w=15.4u l=0.13u ng=4
.ends dco_medium_unit
.subckt dco_medium_bank VDD VSS tap_p tap_n m0 m1
Xunit0 VSS tap_p tap_n m0 dco_medium_unit
Xunit1 VSS tap_p tap_n m1 dco_medium_unit
.ends dco_medium_bank
"""

EXTRACTED_MEDIUM = """* dco_medium_bank, extracted
.subckt dco_medium_bank VDD VSS tap_p tap_n m0 m1
X0 m1 tap_n m1 VSS sg13_lv_nmos ad=0.7p w=3.85u l=0.13u
X1 m0 tap_p m0 VSS sg13_lv_nmos ad=0.7p w=3.85u l=0.13u
X2 m1 tap_p
+ m1 VSS sg13_lv_nmos ad=0.7p w=3.85u l=0.13u
Cw0 VSS tap_p 2.2e-14
.ends dco_medium_bank
"""


def test_device_path_in_schematic_and_extracted_banks(tmp_path):
    nodes = ["m1", "tap_p", "m1", "VSS"]
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_MEDIUM)
    assert device_path(schematic, "dco_medium_bank", "dco_medium_unit", "xunit1.xm_varactor_p",
                       "sg13_lv_nmos", nodes) == "xunit1.xm_varactor_p"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_MEDIUM)
    assert device_path(extracted, "dco_medium_bank", "dco_medium_unit", "xunit1.xm_varactor_p",
                       "sg13_lv_nmos", nodes) == "x2"
    assert device_path(extracted, "dco_medium_bank", "dco_medium_unit", "xunit1.xm_varactor_p",
                       "sg13_lv_nmos", ["m1", "tap_n", "m1", "VSS"]) == "x0"
    for cell, wanted in (("dco_medium_bank", ["m2", "tap_p", "m2", "VSS"]), ("dco_fine_bank", nodes)):
        with pytest.raises(MeasureError):
            device_path(extracted, cell, "dco_medium_unit", "xunit1.xm_varactor_p", "sg13_lv_nmos", wanted)
    unended = tmp_path / "unended.spice"
    unended.write_text(EXTRACTED_MEDIUM.replace(".ends dco_medium_bank\n", ""))
    with pytest.raises(MeasureError):
        device_path(unended, "dco_medium_bank", "dco_medium_unit", "x", "sg13_lv_nmos", nodes)


SCHEMATIC_PROP = """.subckt dco_prop_unit VDD VSS bb enable control
XM_nand_nb stack enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM_nand_pa control bb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM_nand_pb control enable VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends dco_prop_unit
.subckt dco_prop_bank VDD VSS bb p0 p1
Xunit1 VDD VSS bb p1 control1 dco_prop_unit
Xunit0 VDD VSS bb p0 control0 dco_prop_unit
.ends dco_prop_bank
"""

EXTRACTED_PROP = """* dco_prop_bank, extracted
.subckt dco_prop_bank VDD VSS bb p0 p1
X0 net_a p1 VDD VDD sg13_lv_pmos ad=0.1p w=0.3u l=0.13u
X1 net_s0 p0 VSS VSS sg13_lv_nmos ad=0.1p w=0.3u l=0.13u
X2 net_b bb VDD VDD sg13_lv_pmos ad=0.1p w=0.3u l=0.13u
X3 net_b p0
+ VDD VDD sg13_lv_pmos ad=0.1p w=0.3u l=0.13u
.ends dco_prop_bank
"""


def test_drain_on_gate_in_schematic_and_extracted_banks(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_PROP)
    assert drain_on_gate(schematic, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p0") == "control0"
    assert drain_on_gate(schematic, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p1") == "control1"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_PROP)
    assert drain_on_gate(extracted, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p0") == "net_b"
    assert drain_on_gate(extracted, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p1") == "net_a"
    assert drain_on_gate(extracted, "dco_prop_bank", "dco_prop_unit", "sg13_lv_nmos", "p0") == "net_s0"


def test_drain_on_gate_rejects_missing_and_garbled_netlists(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_PROP)
    with pytest.raises(MeasureError):
        drain_on_gate(schematic, "dco_prop_bank", "dco_prop_unit", "sg13_lv_nmos", "p0")
    with pytest.raises(MeasureError):
        drain_on_gate(schematic, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p2")
    short = tmp_path / "short.spice"
    short.write_text(SCHEMATIC_PROP.replace("Xunit1 VDD VSS bb p1 control1", "Xunit1 VDD VSS bb p1"))
    with pytest.raises(MeasureError):
        drain_on_gate(short, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p1")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_PROP)
    with pytest.raises(MeasureError):
        drain_on_gate(extracted, "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p2")
    with pytest.raises(MeasureError):
        drain_on_gate(tmp_path / "absent.spice", "dco_prop_bank", "dco_prop_unit", "sg13_lv_pmos", "p0")


# every run simulates

CELLS = """* cells
.subckt load a b
r1 a b 1k
.ends
"""


def cell_deck(cells):
    return RC_DECK.replace("r1 in out 1k", f".include {cells}\nx1 in out load")


def time_constant(data):
    wave = read_wrdata(data, ["time", "v(out)"])
    return crossings(wave["time"], wave["v(out)"], 1 - np.exp(-1))[0]


def test_a_changed_cell_changes_the_figure(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    data, _ = run_ngspice(tmp_path / "run", "rc", cell_deck(cells))
    assert time_constant(data) == pytest.approx(1e-9, rel=0.02)
    cells.write_text(CELLS.replace("r1 a b 1k", "r1 a b 2k"))
    data, cpu_s = run_ngspice(tmp_path / "run", "rc", cell_deck(cells))
    assert time_constant(data) == pytest.approx(2e-9, rel=0.02)
    assert cpu_s > 0


def test_stale_outputs_of_a_folder_are_not_kept(tmp_path):
    folder = tmp_path / "a"
    folder.mkdir()
    (folder / "rc.000.txt").write_text("stale\n")
    (folder / "rc.txt").write_text("stale\n")
    run_ngspice(folder, "rc", RC_DECK)
    assert not (folder / "rc.000.txt").exists()
    assert time_constant(folder / "rc.txt") == pytest.approx(1e-9, rel=0.02)
