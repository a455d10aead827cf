#!/usr/bin/env python3
"""Bank bench: the code steps of one DCO bank alone at its DC bias, from its differential capacitance."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "dco_core.spice"
FREQUENCY_HZ = 4.8e9

MeasureError = measure.MeasureError


@dataclass(frozen=True)
class Bank:
    bus: tuple
    prefix: str
    inputs: int
    binary: bool = False
    held_high: tuple = ()
    on_drains: bool = False

    @property
    def codes(self):
        return 2 ** self.inputs if self.binary else self.inputs + 1

    def levels(self, code):
        """Code input k at 0 or 1 for one code of the bank."""
        if not 0 <= code < self.codes:
            raise MeasureError(f"code {code} is outside 0..{self.codes - 1}")
        if self.binary:
            return [code >> k & 1 for k in range(self.inputs)]
        return [int(k < code) for k in range(self.inputs)]

    def ports(self):
        return (["VDD", "VSS"] + list(self.bus) + list(self.held_high)
                + [f"{self.prefix}{k}" for k in range(self.inputs)])


BANKS = {
    "dco_coarse_bank": Bank(("out_p", "out_n"), "c", 5, binary=True, on_drains=True),
    "dco_medium_bank": Bank(("tap_p", "tap_n"), "m", 31),
    "dco_fine_bank": Bank(("tap_p", "tap_n"), "f", 95),
    # bb high, so that an enabled unit is switched
    "dco_prop_bank": Bank(("tap_p", "tap_n"), "p", 16, held_high=("bb",)),
}


# the bank in the netlist

def bank_in(netlist):
    """The one DCO bank that the netlist defines, and its subcircuit's ports, checked by name.

    An extracted netlist may list the ports in another order, so the deck wires them by name.
    """
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from error
    defined = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    found = [name for name in BANKS if name in defined]
    if len(found) != 1:
        raise MeasureError(f"{netlist}: defines {len(found)} DCO banks ({', '.join(found) or 'none'}), one expected")
    cell = found[0]
    bank = BANKS[cell]
    ports = measure.subckt_ports(netlist, cell)
    expected = {port.lower() for port in bank.ports()}
    given = [port.lower() for port in ports]
    if len(given) != len(set(given)) or set(given) != expected:
        extra = sorted(set(given) - expected)
        missing = sorted(expected - set(given))
        raise MeasureError(f"{cell}: ports do not match the bank (extra {extra}, missing {missing})")
    return cell, ports


# tap bias

STACK = ("XM_gate_enable", "XR_gate_top", "XM_gate_replica", "XM_gate_varactor")


def gate_bias_stack(core=CORE):
    """The core's gate-bias stack, enabled, as deck lines; its node stack sets the taps' DC level.

    The replica carries the core pair's current density, so the pair's gate-source drop equals the
    replica's and the taps settle at the stack node, one varactor-like diode drop up. The four
    devices are read from the core's schematic, so the level follows process, supply and temperature
    as the core's does. In the whole DCO at its operating point the taps sit within about 30 mV of
    this node, which moves a medium unit step by under a tenth and every unit alike, so the DNL
    hardly changes.
    """
    try:
        lines = Path(core).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"{core}: {error}") from error
    found = {}
    for line in lines:
        words = line.split(";")[0].split()
        if words and words[0] in STACK:
            found.setdefault(words[0], []).append(" ".join("VSS" if word == "en_b" else word for word in words))
    if any(len(found.get(name, [])) != 1 for name in STACK):
        raise MeasureError(f"{core}: the gate-bias stack {', '.join(STACK)} is not there once each")
    lines = [found[name][0] for name in STACK]
    if "stack" not in " ".join(lines).split():
        raise MeasureError(f"{core}: the gate-bias stack has no node stack")
    return lines


# deck

def deck(cell, ports, header, netlist, vdd, bias_file, core=CORE):
    """One run: the bank at its DC bias, a 1 V differential AC drive on its bus, and every code in
    turn, each code's frequency, code number and capacitance appended to DATA_FILE."""
    bank = BANKS[cell]
    if not (math.isfinite(vdd) and 0.5 < vdd < 2.0):
        raise MeasureError(f"supply {vdd} V is out of range")
    nodes = {"vdd": "VDD", "vss": "VSS", bank.bus[0].lower(): "bus_p", bank.bus[1].lower(): "bus_n"}
    nodes.update({name.lower(): f"hold_{name}" for name in bank.held_high})
    nodes.update({f"{bank.prefix}{k}": f"code{k}" for k in range(bank.inputs)})
    instance = "xbank " + " ".join(nodes[port.lower()] for port in ports) + f" {cell}"

    lines = [f"{cell} at its DC bias, every code at {FREQUENCY_HZ / 1e9:g} GHz",
             f".include {header}", f".include {netlist}", "",
             "* supplies", f"vdd VDD 0 {vdd:g}", "vss VSS 0 0"]
    lines += [f"vhold_{name} hold_{name} 0 {vdd:g}" for name in bank.held_high]
    lines.append("")
    if bank.on_drains:
        lines += ["* drains at the coil's centre tap, VDD", "ebus bus_dc 0 VDD 0 1"]
    else:
        lines += ["* taps at the core's gate-bias stack node, buffered"]
        lines += gate_bias_stack(core) + ["ebus bus_dc 0 stack 0 1"]
    lines += ["", "* 1 V differential", "vbus_p bus_p bus_dc dc 0 ac 0.5", "vbus_n bus_n bus_dc dc 0 ac 0.5 180",
              "", "* code inputs"]
    lines += [f"vcode{k} code{k} 0 0" for k in range(bank.inputs)]
    lines += ["", instance, ""]

    # Each plot is destroyed once written, so that an analysis that fails leaves no earlier plot
    # for the next lines to read from; its row is then missing.
    omega = 2 * math.pi * FREQUENCY_HZ
    control = [".control", "set wr_singlescale", "set appendwrite",
               "save vbus_p#branch vbus_n#branch bus_dc", "op", f"print v(bus_dc) > {bias_file}", "destroy all"]
    state = [0] * bank.inputs
    for code in range(bank.codes):
        for k, level in enumerate(bank.levels(code)):
            if level != state[k]:
                control.append(f"alter vcode{k} dc = {vdd * level:g}")
                state[k] = level
        control += [f"ac lin 1 {FREQUENCY_HZ:.6e} {FREQUENCY_HZ:.6e}",
                    f"let code = {code}",
                    f"let cap = imag(vbus_n#branch - vbus_p#branch) / (2 * {omega:.9e})",
                    "wrdata DATA_FILE code cap", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# results

def read_capacitances(path, codes):
    """C(code) in F from the run's rows of frequency, code and capacitance, every code once in order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != codes:
        raise MeasureError(f"{path}: {len(rows)} rows for {codes} codes")
    capacitances = []
    for index, row in enumerate(rows):
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise MeasureError(f"{path}: row {index + 1} is not numeric: {' '.join(row)}") from error
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: row {index + 1} is not frequency, code and capacitance")
        frequency, code, capacitance = values
        if abs(frequency / FREQUENCY_HZ - 1) > 1e-6:
            raise MeasureError(f"{path}: row {index + 1} is at {frequency:g} Hz")
        if code != index:
            raise MeasureError(f"{path}: row {index + 1} holds code {code:g}, code {index} expected")
        if not capacitance > 0:
            raise MeasureError(f"{path}: code {index} has a capacitance of {capacitance:g} F")
        capacitances.append(capacitance)
    return capacitances


def read_bias(path):
    """The bus's DC level from the operating point's printed line."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    found = re.findall(r"^\s*v\(bus_dc\)\s*=\s*(\S+)\s*$", text, re.M | re.I)
    try:
        level = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        level = math.nan
    if not 0 < level < 2:
        raise MeasureError(f"{path}: no bus level")
    return level


def code_steps(capacitances):
    """Differential nonlinearity of a bank from C(code): the largest |step / mean step - 1|.

    Returns the figure, the code k whose step C(k+1) - C(k) is worst, the mean step and the span.
    Every step must have the sign of the mean step.
    """
    values = [float(value) for value in capacitances]
    if len(values) < 3 or not all(math.isfinite(value) for value in values):
        raise MeasureError("three finite capacitances or more are needed")
    steps = [high - low for low, high in zip(values, values[1:])]
    span = values[-1] - values[0]
    mean = span / len(steps)
    if mean == 0 or any(step * mean <= 0 for step in steps):
        raise MeasureError("the code steps are not all of one sign")
    errors = [abs(step / mean - 1) for step in steps]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst, mean, span


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"missing environment {missing}") from None
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD: {error}") from None
    cell, ports = bank_in(netlist)
    bank = BANKS[cell]
    name = "bank"

    data, cpu_s = measure.run_ngspice(workdir, name, deck(cell, ports, header, netlist, vdd, f"{name}.bias.txt"))
    capacitances = read_capacitances(data, bank.codes)
    dnl, worst, mean, span = code_steps(capacitances)
    bias = read_bias(Path(workdir) / f"{name}.bias.txt")

    figures = [("dnl_lsb", dnl), ("unit_step_ff", mean * 1e15), ("span_ff", span * 1e15), ("codes", bank.codes)]
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    print(f"bank bench: {cell}, bus at {bias:.4f} V DC, C(0) {capacitances[0] * 1e15:.3f} fF, "
          f"C({bank.codes - 1}) {capacitances[-1] * 1e15:.3f} fF, worst step {worst} to {worst + 1} at "
          f"{(capacitances[worst + 1] - capacitances[worst]) * 1e15:.4f} fF, {cpu_s:.1f} CPU s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"bank bench: {error}", file=sys.stderr)
        sys.exit(1)
