"""Closed loop on transistors with the logic in d_cosim."""
import json
import os
import subprocess
import sys
import resource
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cosim  # noqa: E402
import dco  # noqa: E402
from measure import (MeasureError, average_power, crossings, frequency, lock_rise, phase_errors,  # noqa: E402
                     read_wrdata, settled)

REFERENCE_HZ = 150e6
RATIO = 32
TARGET_HZ = RATIO * REFERENCE_HZ
REFERENCE_EDGE = 187e-12           # 0 to 100 %, 150 ps from 10 to 90 %
REFERENCE_HIGH = 0.8
START_ERROR = 1e-12                # feedback late at the end of the pre-run
FINE_UNIT = 47e3                   # nominal units at tt
MEDIUM_UNIT = 1.77e6
STEP = 4e-12
SUPPLIES = ["dco", "div", "ref", "det", "bias", "drv"]
PRE_RUN = 50e-9
LOOP_RUN = 700e-9


def bits(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


CODE_NODES = bits("c", 5) + bits("m", 31) + bits("f", 63) + bits("p", 16)


def reference_pwl(delay, stop, step_at=None, step=0.0):
    """Trapezoid reference, first rising edge centred at delay, optional phase step."""
    period = 1 / REFERENCE_HZ
    points = [(0.0, 0.0)]
    edge = delay - period
    while edge < stop:
        for offset, level in ((0.0, REFERENCE_HIGH), (period / 2, 0.0)):
            centre = edge + offset
            if step_at is not None and centre > step_at:
                centre += step
            start, end = centre - REFERENCE_EDGE / 2, centre + REFERENCE_EDGE / 2
            if start > points[-1][0]:
                points += [(start, REFERENCE_HIGH - level), (end, level)]
        edge += period
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def preset_high(codes, prop_units):
    """Output nodes that the logic drives high out of reset."""
    coarse = [(codes["coarse"] >> bit) & 1 for bit in range(5)]
    medium = [int(unit < codes["medium"]) for unit in range(31)]
    fine = [int(unit < codes["fine"]) for unit in range(63)]
    prop = [int(unit < prop_units) for unit in range(16)]
    levels = dict(zip(CODE_NODES, coarse + medium + fine + prop), en=1, run=1)
    return [node for node, level in levels.items() if level]


def deck(header, netlist, body, stop, saves, data):
    supplies = "\n".join(f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES)
    ports = " ".join(["vdd_" + name for name in SUPPLIES] + ["0 ref_in ck_p ck_n clock_logic bb bb_prev count_tap en run"]
                     + CODE_NODES)
    return f"""vantank transistor loop
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice' / 'vantank.spice'}"
.options method=trap klu trtol=50 xtrtol=50
{supplies}
rref ref_source ref_in 50
xdut {ports} vantank
rload ck_p ck_n 100
cpad_p ck_p 0 0.3p
cpad_n ck_n 0 0.3p
{body}
.ic v(xdut.out_p)={{vdd+0.05}} v(xdut.out_n)={{vdd-0.05}}
.tran {STEP:g} {stop:.4e} 0 {STEP:g}
.save {' '.join(saves)}
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata {data} {' '.join(saves)}
.endc
.end
"""


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode or bad:
        raise RuntimeError(f"{name}: ngspice failed: {bad[:3] or result.returncode}")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


INPUTS = {"clock_logic": "clock_logic", "reset_n": "reset_n", "standby": "standby", "bb_prev": "bb_prev",
          "bb": "bb", "count_tap": "count_tap"}
OUTPUTS = {"coarse": "c", "medium": "m", "fine": "f", "prop_enable": "p", "dco_enable": "en",
           "divider_run": "run", "lock": "lock"}


def closed_run(folder, header, netlist, codes, delay, stop, saves, hold):
    """The whole deck with the logic in d_cosim; hold keeps the codes and leaves the proportional units off."""
    params = {"PRESET_COARSE": codes["coarse"], "PRESET_MEDIUM": codes["medium"], "PRESET_FINE": codes["fine"],
              "PRESET_PROP_UNITS": 0 if hold else codes["prop_units"], "START_GEAR": 1, "WARM_START": 1,
              "HOLD_CODES": int(hold)}
    vvp = cosim.compile_rtl(folder, params)
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = cosim.cosim_lines(vvp, INPUTS, OUTPUTS, vdd, delay=1e-12,
                             high_at_start=preset_high(codes, params["PRESET_PROP_UNITS"]))
    # reset falls 1 ps into the run, so the logic holds its reset values long before the start pulse ends
    body += ["vreset reset_n 0 PWL(0 {vdd} 1p {vdd} 2p 0 2n 0 2.03n {vdd})", "vstandby standby 0 0",
             f"vref ref_source 0 PWL({reference_pwl(delay, stop)})"]
    data = folder / "wave.txt"
    cpu = simulate(folder, "loop", deck(header, netlist, "\n".join(body), stop, saves, data))
    return read_wrdata(data, ["time"] + saves), cpu


def edges(wave, node, after=0.0):
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    times = crossings(wave["time"], wave[node], level)
    return times[times > after]


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / REFERENCE_HZ

    # codes from the DCO at this corner. The loop deck runs at a fixed 4 ps step, where the trapezoidal
    # rule slows a 4.8 GHz tank by 0.12 %, so the codes aim at the true frequency that simulates as 4.8 GHz.
    codes = dco.find_codes(header, netlist, folder / "dco", dco.trap_corrected(TARGET_HZ, STEP))
    frequencies = [dco.frequency_hz(header, netlist, folder / "dco", codes["coarse"], codes["medium"],
                                    codes["fine"], codes["prop_units"], bb) for bb in (0, 1)]
    step = frequencies[0] - frequencies[1]
    if not 0 < step < 5e6:
        raise RuntimeError(f"proportional step {step:.0f} Hz")

    # pre-run with held codes: loaded frequency, then fine code and reference phase
    saves = ["v(xdut.ref_clock)", "v(xdut.fb)"]
    for attempt in range(3):
        wave, cpu = closed_run(folder / f"pre{attempt}", header, netlist, codes, 0.0, PRE_RUN, saves, hold=True)
        feedback, reference = edges(wave, "v(xdut.fb)", PRE_RUN / 3), edges(wave, "v(xdut.ref_clock)", PRE_RUN / 3)
        error = RATIO * frequency(feedback) - step / 2 - TARGET_HZ
        print(f"pre-run {attempt}: codes {codes}, centre error {error:.0f} Hz, {cpu:.0f} s CPU")
        if abs(error) < FINE_UNIT / 2 or attempt == 2:
            break
        fine = codes["fine"] - error / FINE_UNIT
        if not 8 <= fine <= 55:
            medium = int(round((fine - 32) * FINE_UNIT / MEDIUM_UNIT))
            codes["medium"] = min(max(codes["medium"] + medium, 0), 31)
            fine -= medium * MEDIUM_UNIT / FINE_UNIT
        codes["fine"] = int(min(max(round(fine), 0), 63))
    if abs(error) > step / 2:
        raise RuntimeError(f"centre frequency {error:.0f} Hz off, beyond the proportional reach")
    delay = np.mod(feedback[-1] - START_ERROR - reference[-1], period)

    # closed loop
    saves += ["v(lock)", "v(bb)"] + [f"i(vsup_{name})" for name in SUPPLIES]
    wave, cpu = closed_run(folder / "loop", header, netlist, codes, delay, LOOP_RUN, saves, hold=False)

    # verdict
    time = wave["time"]
    end = time[-1] - period
    rose = lock_rise(time, wave["v(lock)"], vdd / 2, end)
    reference = edges(wave, "v(xdut.ref_clock)", 20e-9)
    reference = reference[reference < end]
    errors = phase_errors(reference, edges(wave, "v(xdut.fb)"))
    held, mean, spread = settled(errors)
    start = reference[-50]
    power = {name: average_power(time, wave[f"i(vsup_{name})"], vdd, start, reference[-1]) for name in SUPPLIES}
    summary = {"codes": codes, "step_hz": step, "reference_delay_s": delay, "lock_rise_s": rose,
               "phase_mean_s": mean, "phase_spread_s": spread, "power_w": power, "loop_cpu_s": cpu,
               "simulated_s": float(time[-1]), "errors_s": errors.tolist()}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1))
    print(f"loop: lock rose at {rose}, last 50 cycles mean {mean * 1e12:.2f} ps, spread {spread * 1e12:.2f} ps,"
          f" {cpu:.0f} s CPU for {time[-1] * 1e9:.0f} ns")
    print(f"locked = {int(rose is not None and held)}")
    print(f"power_mw = {sum(power.values()) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
