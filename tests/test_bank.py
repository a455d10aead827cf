import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import bank  # noqa: E402

VDD = 1.2


def falling(steps, start=100e-15):
    """C(code) from a start value and its steps."""
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


def rows(capacitances, codes=None, frequency=4.8e9):
    codes = range(len(capacitances)) if codes is None else codes
    return "".join(f" {frequency:.10e}  {code:.10e}  {value:.10e} \n" for code, value in zip(codes, capacitances))


# step arithmetic

def test_equal_steps_give_zero_and_the_signed_unit_step():
    dnl, worst, mean, span = bank.code_steps(falling([-4e-15] * 31))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert mean == pytest.approx(-4e-15)
    assert span == pytest.approx(-124e-15)


def test_known_answer_for_one_long_step():
    # steps 1.6, then four of 0.85: mean 1, so the first step is 0.6 LSB off and the rest 0.15
    steps = [1.6e-15] + [0.85e-15] * 4
    dnl, worst, mean, span = bank.code_steps(falling(steps))
    assert dnl == pytest.approx(0.6, rel=1e-9)
    assert worst == 0
    assert mean == pytest.approx(1e-15)
    assert span == pytest.approx(5e-15)


def test_worst_step_is_found_at_either_end():
    steps = [0.85e-15] * 4 + [1.6e-15]
    assert bank.code_steps(falling(steps))[:2] == (pytest.approx(0.6), 4)
    short = [0.4e-15] + [1.15e-15] * 4
    assert bank.code_steps(falling(short))[:2] == (pytest.approx(0.6), 0)
    assert bank.code_steps(falling(short[::-1]))[:2] == (pytest.approx(0.6), 4)


def test_falling_bank_keeps_its_sign():
    steps = [-1.6e-15] + [-0.85e-15] * 4
    dnl, worst, mean, span = bank.code_steps(falling(steps))
    assert dnl == pytest.approx(0.6)
    assert mean == pytest.approx(-1e-15)
    assert span == pytest.approx(-5e-15)


def binary_bank(weights, unit=-8e-15):
    return [100e-15 + unit * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(2 ** len(weights))]


def test_binary_bank_with_a_long_carry():
    capacitances = binary_bank([1, 2, 4, 8, 16.8])
    dnl, worst, mean, span = bank.code_steps(capacitances)
    assert worst == 15
    assert dnl == pytest.approx(1.8 / (31.8 / 31) - 1, rel=1e-9)
    assert mean == pytest.approx(-8e-15 * 31.8 / 31)


def test_binary_bank_with_a_short_carry():
    dnl, worst, _, _ = bank.code_steps(binary_bank([1, 2, 4, 8, 15.4]))
    assert worst == 15
    assert dnl == pytest.approx(1 - 0.4 / (30.4 / 31), rel=1e-9)


def test_binary_bank_whose_carry_reverses_fails():
    with pytest.raises(bank.MeasureError, match="one sign"):
        bank.code_steps(binary_bank([1, 2, 4, 8, 14.5]))


@pytest.mark.parametrize("values", [
    [1e-15, 2e-15],
    [1e-15, 2e-15, math.nan, 4e-15],
    [1e-15, 1e-15, 1e-15],
    [1e-15, 2e-15, 3e-15, 2.9e-15, 5e-15],
    [1e-15, 2e-15, 2e-15, 3e-15],
])
def test_step_arithmetic_rejects_bad_sets(values):
    with pytest.raises(bank.MeasureError):
        bank.code_steps(values)


# reading the run

def test_capacitances_are_read_in_code_order(tmp_path):
    values = falling([-1e-15] * 4)
    path = tmp_path / "bank.txt"
    path.write_text(rows(values))
    assert bank.read_capacitances(path, 5) == pytest.approx(values)


@pytest.mark.parametrize("text", [
    rows(falling([-1e-15] * 3)),
    rows(falling([-1e-15] * 5)),
    rows(falling([-1e-15] * 4), codes=[0, 1, 3, 2, 4]),
    rows(falling([-1e-15] * 4), codes=[0, 1, 2, 3, 3]),
    rows(falling([-1e-15] * 4), frequency=2.4e9),
    rows(falling([-1e-15] * 4)).replace("3.0000000000e+00  ", "3.0000000000e+00  x", 1),
    rows(falling([-1e-15] * 4)).replace("3.0000000000e+00  ", "3.0000000000e+00  nan ", 1),
    rows(falling([-1e-15] * 3)) + " 4.8e9  4\n",
    rows([-value for value in falling([-1e-15] * 4)]),
    "",
])
def test_missing_or_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "bank.txt"
    path.write_text(text)
    with pytest.raises(bank.MeasureError):
        bank.read_capacitances(path, 5)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(bank.MeasureError):
        bank.read_capacitances(tmp_path / "none.txt", 5)


def test_bias_line(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("v(bus_dc) = 5.3627915335e-01\n")
    assert bank.read_bias(path) == pytest.approx(0.53627915335)
    for text in ("", "v(bus_dc) = x\n", "v(bus_dc) = 0.5\nv(bus_dc) = 0.6\n", "v(bus_dc) = -0.1\n"):
        path.write_text(text)
        with pytest.raises(bank.MeasureError):
            bank.read_bias(path)


# the bank in the netlist

def test_each_bank_is_found_with_its_ports():
    for cell, entry in bank.BANKS.items():
        found, ports = bank.bank_in(ROOT / "spice" / f"{cell}.spice")
        assert found == cell
        assert [port.lower() for port in ports] == [port.lower() for port in entry.ports()]


def subckt(name, ports):
    return f".subckt {name} {' '.join(ports)}\nr1 VDD VSS 1k\n.ends {name}\n"


def test_netlist_with_no_bank_or_two_fails(tmp_path):
    medium = bank.BANKS["dco_medium_bank"].ports()
    fine = bank.BANKS["dco_fine_bank"].ports()
    for text in (subckt("dco_core", ["VDD", "VSS"]),
                 subckt("dco_medium_bank", medium) + subckt("dco_fine_bank", fine)):
        path = tmp_path / "cells.spice"
        path.write_text(text)
        with pytest.raises(bank.MeasureError, match="DCO banks"):
            bank.bank_in(path)


@pytest.mark.parametrize("change", ["missing", "extra", "renamed", "doubled"])
def test_wrong_port_list_fails(tmp_path, change):
    ports = bank.BANKS["dco_prop_bank"].ports()
    if change == "missing":
        ports = ports[:-1]
    elif change == "extra":
        ports = ports + ["p16"]
    elif change == "renamed":
        ports = [port if port != "bb" else "bb_n" for port in ports]
    else:
        ports = ports + ["p3"]
    path = tmp_path / "cells.spice"
    path.write_text(subckt("dco_prop_bank", ports))
    with pytest.raises(bank.MeasureError):
        bank.bank_in(path)


def test_ports_in_another_order_are_wired_by_name(tmp_path):
    ports = bank.BANKS["dco_medium_bank"].ports()[::-1]
    path = tmp_path / "cells.spice"
    path.write_text(subckt("dco_medium_bank", ports))
    cell, found = bank.bank_in(path)
    text = bank.deck(cell, found, "header.spice", path, VDD, "bias.txt")
    instance = next(line.split() for line in text.splitlines() if line.startswith("xbank "))
    assert instance[1:3] == ["code30", "code29"]
    assert instance[-6:] == ["code0", "bus_n", "bus_p", "VSS", "VDD", "dco_medium_bank"]


# tap bias

def test_gate_bias_stack_from_the_core():
    lines = bank.gate_bias_stack()
    assert [line.split()[0] for line in lines] == list(bank.STACK)
    assert "en_b" not in " ".join(lines).split()
    assert lines[0].split()[2] == "VSS"


def test_core_without_its_stack_fails(tmp_path):
    text = (ROOT / "spice" / "dco_core.spice").read_text()
    path = tmp_path / "dco_core.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XM_gate_replica")))
    with pytest.raises(bank.MeasureError, match="gate-bias stack"):
        bank.gate_bias_stack(path)


# the deck

def replay(text, inputs):
    """Code input levels in volts at each AC analysis of a deck, with the code number it writes."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("vcode") and len(words) == 4:
            levels[int(words[0][5:])] = float(words[3])
    assert sorted(levels) == list(range(inputs))
    analyses, code = [], None
    for line in text[text.index(".control"):].splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            assert words[1].startswith("vcode") and words[2:4] == ["dc", "="]
            levels[int(words[1][5:])] = float(words[4])
        elif words[:1] == ["ac"]:
            assert words[1:3] == ["lin", "1"] and float(words[3]) == float(words[4]) == 4.8e9
            analyses.append([levels[k] for k in range(inputs)])
        elif words[:3] == ["let", "code", "="]:
            code = int(words[3])
            assert code == len(analyses) - 1
        elif words[:1] == ["wrdata"]:
            assert words[1:] == ["DATA_FILE", "code", "cap"] and code == len(analyses) - 1
    return analyses


@pytest.mark.parametrize("cell", list(bank.BANKS))
def test_deck_gives_every_code_of_each_bank(cell):
    entry = bank.BANKS[cell]
    netlist = ROOT / "spice" / f"{cell}.spice"
    found, ports = bank.bank_in(netlist)
    text = bank.deck(found, ports, "header.spice", netlist, VDD, "bias.txt")
    analyses = replay(text, entry.inputs)
    assert all(level in (0.0, VDD) for analysis in analyses for level in analysis)
    bits = [[int(level == VDD) for level in analysis] for analysis in analyses]
    if entry.binary:
        assert [sum(bit << k for k, bit in enumerate(word)) for word in bits] == list(range(32))
    else:
        assert bits == [[int(k < code) for k in range(entry.inputs)] for code in range(entry.inputs + 1)]
    assert len(analyses) == {"dco_coarse_bank": 32, "dco_medium_bank": 32, "dco_fine_bank": 96,
                             "dco_prop_bank": 17}[cell]


@pytest.mark.parametrize("cell", list(bank.BANKS))
def test_deck_biases_the_bus_and_holds_bb_high(cell):
    netlist = ROOT / "spice" / f"{cell}.spice"
    text = bank.deck(*bank.bank_in(netlist), "header.spice", netlist, VDD, "bias.txt")
    lines = text.splitlines()
    assert "vdd VDD 0 1.2" in lines
    assert "vbus_p bus_p bus_dc dc 0 ac 0.5" in lines and "vbus_n bus_n bus_dc dc 0 ac 0.5 180" in lines
    if cell == "dco_coarse_bank":
        assert "ebus bus_dc 0 VDD 0 1" in lines
    else:
        assert "ebus bus_dc 0 stack 0 1" in lines
    instance = next(line.split() for line in lines if line.startswith("xbank "))
    if cell == "dco_prop_bank":
        assert "vhold_bb hold_bb 0 1.2" in lines and instance[5] == "hold_bb"
    assert instance[3:5] == ["bus_p", "bus_n"]
