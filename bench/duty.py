#!/usr/bin/env python3
"""Duty cycle, swing and power of the forwarded clock, with the driver on the DCO's tank."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, average_power, crossings, numbered_ports, read_wrdata,  # noqa: E402
                     run_ngspice, subckt_ports, run_niced)

# The step is fixed by trtol. 4 ps (50 steps a cycle) gave 50.048 % against 50.04 % at 2 ps in 237
# CPU seconds instead of 344, an error 40 times inside the row's margin.
STEP_S = 4e-12

# The single-cycle duty is within 0.002 % of its final value 4 ns after the kick at tt.
SETTLE_S = 4e-9
RECORD_S = 4e-9
KICK = "PULSE(0 8m 0 10p 10p 100p)"

COARSE_MID = 16
LINE_OHM = 100
PAD_F = 0.3e-12
MIN_CYCLES = 15

SAVES = ["v(out_p)", "v(out_n)", "v(ck_p)", "v(ck_n)", "i(vdrv)"]


def duty_cycle(time, differential):
    """High time over period of a differential clock, over whole cycles from rise to rise.

    Also gives the number of cycles and the spread of the single-cycle duty cycles.
    """
    rises = crossings(time, differential, 0.0, "rise", "cubic")
    falls = crossings(time, differential, 0.0, "fall", "cubic")
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    cycles = rises.size - 1
    if falls.size != cycles:
        raise MeasureError(f"{falls.size} falling crossings in {cycles} cycles")
    periods = np.diff(rises)
    if np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasureError("rising and falling crossings do not alternate")
    median = np.median(periods)
    if np.max(np.abs(periods / median - 1)) > 0.2:
        raise MeasureError("cycle lengths differ by over 20 %: a missing or extra crossing")
    single = (falls - rises[:-1]) / periods
    duty = float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))
    return dict(duty=duty, cycles=cycles, spread=float(np.ptp(single)), start=rises[0], stop=rises[-1],
                period=float(median))


def bank_units(netlist):
    return dict(medium=numbered_ports(subckt_ports(netlist, "dco_medium_bank"), "m"),
                fine=numbered_ports(subckt_ports(netlist, "dco_fine_bank"), "f"),
                prop=numbered_ports(subckt_ports(netlist, "dco_prop_bank"), "p"))


def _bits(count, ones):
    return " ".join("VDD" if i < ones else "VSS" for i in range(count))


def deck(header, netlist, units):
    coarse = " ".join("VDD" if COARSE_MID >> bit & 1 else "VSS" for bit in range(5))
    medium, fine, prop = units["medium"], units["fine"], units["prop"]
    stop = SETTLE_S + RECORD_S
    lines = [
        "duty: driver on the DCO at mid codes",
        f".include {header}",
        f".include {netlist}",
        "",
        "* the driver on its own supply for its power",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "vdrv VDRV 0 {vdd}",
        "xbias VDD VSS vbn vbn_dco VDD bias",
        "cwire_vbn vbn VSS 40f",
        "",
        "* oscillator at mid codes, half the proportional units enabled and bb low",
        "xcoil out_p out_n VDD coil",
        "xcore VDD VSS out_p out_n tap_p tap_n vbn_dco VDD dco_core",
        f"xcoarse VDD VSS out_p out_n {coarse} dco_coarse_bank",
        f"xmedium VDD VSS tap_p tap_n {_bits(medium, (medium + 1) // 2)} dco_medium_bank",
        f"xfine VDD VSS tap_p tap_n {_bits(fine, fine // 2)} dco_fine_bank",
        f"xprop VDD VSS tap_p tap_n VSS {_bits(prop, prop // 2)} dco_prop_bank",
        "xdivider VDD VSS out_p out_n divider_p divider_n vbn VDD cml_div2",
        "",
        "* driver into the line, pad and line capacitance a side",
        "xdriver VDRV VSS out_p out_n ck_p ck_n vbn cml_driver",
        f"rline ck_p ck_n {LINE_OHM:g}",
        f"cpad_p ck_p 0 {PAD_F:g}",
        f"cpad_n ck_n 0 {PAD_F:g}",
        "",
        "* start-up kick",
        f"ikick out_n out_p {KICK}",
        "",
        ".options method=trap reltol=1e-4 trtol=50 klu",
        f".save {' '.join(SAVES)}",
        f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata DATA_FILE {' '.join(SAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(wave, vdd):
    time = wave["time"]
    if time[-1] < (SETTLE_S + RECORD_S) * 0.999:
        raise MeasureError(f"transient stopped at {time[-1]:g} s")
    keep = time >= SETTLE_S
    if keep.sum() < 100:
        raise MeasureError("record holds too few points")
    time = time[keep]
    tank = 0.5 * np.ptp(wave["v(out_p)"][keep])
    if tank < 0.1:
        raise MeasureError(f"DCO not oscillating (tank peak {tank:.3f} V)")
    differential = wave["v(ck_p)"][keep] - wave["v(ck_n)"][keep]
    cycles = duty_cycle(time, differential)
    if cycles["cycles"] < MIN_CYCLES:
        raise MeasureError(f"{cycles['cycles']} cycles, {MIN_CYCLES} needed")
    inside = (time >= cycles["start"]) & (time <= cycles["stop"])
    swing = float(np.ptp(differential[inside]))
    power = average_power(time, wave["i(vdrv)"][keep], vdd, cycles["start"], cycles["stop"])
    return dict(cycles, swing=swing, power=power, tank=tank)


def main():
    run_niced()  # off the loop bench's serial chain
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"duty bench: environment: {problem}", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    data, cpu_s = run_ngspice(workdir, f"duty_seed_{seed}", deck(header, netlist, bank_units(netlist)))
    result = measure(read_wrdata(data, ["time"] + SAVES), vdd)
    figures = [("duty_pct", result["duty"] * 100), ("swing_mv", result["swing"] * 1e3),
               ("power_mw", result["power"] * 1e3)]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    print(f"duty bench: {result['cycles']} cycles at {1e-9 / result['period']:.4f} GHz, single-cycle duty "
          f"spread {result['spread'] * 100:.3f} %, tank {result['tank']:.3f} V peak a side, "
          f"{cpu_s:.0f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"duty bench: {error}", file=sys.stderr)
        sys.exit(1)
