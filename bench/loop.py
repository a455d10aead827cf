"""Closed loop in its two-run form: a settling run with a behavioural DCO and dividers fitted at
this corner, and ten reference cycles of the whole transistor loop started in lock."""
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
from measure import (MeasureError, average_power, counts_between, crossings, decisions, lock_rise,  # noqa: E402
                     phase_errors, read_wrdata, rise_time, settled, slope, wrong_decisions)

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 32
TARGET_HZ = RATIO * REFERENCE_HZ
REFERENCE_EDGE = 187e-12           # 0 to 100 %, 150 ps from 10 to 90 %
REFERENCE_HIGH = 0.8
SUPPLIES = ["dco", "div", "ref", "det", "bias", "drv"]
UNITS = {"medium": 31, "fine": 63, "prop": 16}
FINE_EDGE = 8                      # the logic recentres below 8 and above 55

# transistor runs
STEP = 4e-12
PRE_RUN = 25e-9
SETTLE = 15e-9                     # DCO start-up, then counted cycles
CYCLES = 10
START_ERROR = -8e-12               # feedback early, so bb = 1 and the proportional units act
OFFSET_BOUND = 3e-12               # detector offset limit; smaller errors are not judged

# behavioural settling run
SETTLE_ERROR = 20e-12              # feedback late at the start
SETTLE_RUN = 3e-6
SETTLE_STEP = 20e-12
BB_LOAD = 16e-15                   # gates of the 16 proportional NANDs
DIVIDER_OHM = 300                  # output inverter of the divide-by-16, estimated
FB_LOAD = 20e-15                   # wire and detector input


def bits(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


CODE_NODES = bits("c", 5) + bits("m", 31) + bits("f", 63) + bits("p", 16)
INPUTS = {"clock_logic": "clock_logic", "reset_n": "reset_n", "standby": "standby", "bb_prev": "bb_prev",
          "bb": "bb", "count_tap": "count_tap"}
OUTPUTS = {"coarse": "c", "medium": "m", "fine": "f", "prop_enable": "p", "dco_enable": "en",
           "divider_run": "run", "lock": "lock"}


class LoopError(RuntimeError):
    pass


# DCO fit at this corner

def dco_fit(header, netlist, folder):
    """Lock codes and the unit steps around them, all as true (trap-corrected) frequencies."""
    memo = {}

    def fast(coarse, medium, fine):
        if (coarse, medium, fine) not in memo:
            memo[coarse, medium, fine] = dco.frequency_hz(header, netlist, folder, coarse, medium, fine, 0, 0,
                                                          "fast")
        return memo[coarse, medium, fine]

    codes = dco.find_codes(header, netlist, folder, dco.trap_corrected(TARGET_HZ, STEP), measure=fast)
    coarse, medium, fine, units = codes["coarse"], codes["medium"], codes["fine"], codes["prop_units"]
    medium_unit = (fast(coarse, UNITS["medium"], dco.FINE_MID) - fast(coarse, 0, dco.FINE_MID)) / UNITS["medium"]
    fine_unit = (fast(coarse, medium, dco.FINE_MID) - fast(coarse, medium, 0)) / dco.FINE_MID
    # precise runs: 4 ns windows gave a quarter of the step
    free, early = [dco.frequency_hz(header, netlist, folder, coarse, medium, fine, units, bb)
                   for bb in (0, 1)]
    step = free - early
    if not (medium_unit > 0 and fine_unit > 0 and 0 < step < 5e6):
        raise LoopError(f"DCO fit: medium unit {medium_unit:.0f} Hz, fine unit {fine_unit:.0f} Hz, "
                        f"proportional step {step:.0f} Hz")
    return dict(codes=codes, free_hz=free, step_hz=step, medium_unit_hz=medium_unit, fine_unit_hz=fine_unit,
                runs=len(memo) + 2)


def fitted_hz(fit, medium, fine):
    """Free-running frequency (proportional units off) at other medium and fine codes."""
    codes = fit["codes"]
    return (fit["free_hz"] + (medium - codes["medium"]) * fit["medium_unit_hz"]
            + (fine - codes["fine"]) * fit["fine_unit_hz"])


def codes_for(fit, centre_hz):
    """Codes whose centre (free less half the proportional step) lies nearest centre_hz.

    The medium code is chosen to bring the fine code nearest mid-scale, so that the pre-run's
    correction keeps it inside the recentring thresholds.
    """
    codes = dict(fit["codes"])
    fine = codes["fine"] + (centre_hz - fit["free_hz"] + fit["step_hz"] / 2) / fit["fine_unit_hz"]
    shift = int(round((fine - dco.FINE_MID) * fit["fine_unit_hz"] / fit["medium_unit_hz"]))
    medium = min(max(codes["medium"] + shift, 0), UNITS["medium"])
    fine -= (medium - codes["medium"]) * fit["medium_unit_hz"] / fit["fine_unit_hz"]
    codes["medium"] = medium
    codes["fine"] = int(min(max(round(fine), 0), UNITS["fine"]))
    return codes


# decks

def reference_pwl(delay, stop):
    """Trapezoid reference whose rising edges are centred at delay + k * PERIOD.

    It starts at its mean level, so the buffer's coupling capacitor starts charged as if the
    clock had always run; from 0 V it took some 50 ns to settle, moving the edges 6 ps a cycle.
    """
    points = [(0.0, REFERENCE_HIGH / 2)]
    edge = delay - PERIOD
    while edge < stop:
        for offset, level in ((0.0, REFERENCE_HIGH), (PERIOD / 2, 0.0)):
            start, end = edge + offset - REFERENCE_EDGE / 2, edge + offset + REFERENCE_EDGE / 2
            if start > points[-1][0]:
                points += [(start, REFERENCE_HIGH - level), (end, level)]
        edge += PERIOD
    return " ".join(f"{t:.12e} {v:g}" for t, v in points)


def preset_high(codes):
    """Output nodes that the logic drives high out of reset."""
    coarse = [(codes["coarse"] >> bit) & 1 for bit in range(5)]
    medium = [int(unit < codes["medium"]) for unit in range(31)]
    fine = [int(unit < codes["fine"]) for unit in range(63)]
    prop = [int(unit < codes["prop_units"]) for unit in range(16)]
    levels = dict(zip(CODE_NODES, coarse + medium + fine + prop), en=1, run=1)
    return [node for node, level in levels.items() if level]


def logic_lines(folder, codes, hold, vdd, reference_delay, stop):
    """The control RTL in d_cosim, in the track gear from the preset codes, with reset and reference.

    hold stops the filter and leaves the proportional units off.
    """
    params = {"PRESET_COARSE": codes["coarse"], "PRESET_MEDIUM": codes["medium"], "PRESET_FINE": codes["fine"],
              "PRESET_PROP_UNITS": codes["prop_units"], "START_GEAR": 1, "WARM_START": 1, "HOLD_CODES": int(hold)}
    if hold:
        codes = dict(codes, prop_units=0)
        params["PRESET_PROP_UNITS"] = 0
    vvp = cosim.compile_rtl(folder, params)
    lines = cosim.cosim_lines(vvp, INPUTS, OUTPUTS, vdd, delay=1e-12, high_at_start=preset_high(codes))
    # reset falls 1 ps into the run, so the logic holds its reset values long before the start pulse ends
    return lines + ["vreset reset_n 0 PWL(0 {vdd} 1p {vdd} 2p 0 2n 0 2.03n {vdd})", "vstandby standby 0 0",
                    f"vref ref_source 0 PWL({reference_pwl(reference_delay, stop)})"]


def control_block(step, stop, saves, data, max_step=None):
    return f""".tran {step:g} {stop:.4e} 0 {max_step or step:g}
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


def transistor_deck(header, netlist, body, stop, saves, data):
    supplies = "\n".join(f"vsup_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES)
    ports = " ".join(["vdd_" + name for name in SUPPLIES]
                     + ["0 ref_in ck_p ck_n clock_logic bb bb_prev count_tap en run"] + CODE_NODES)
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
""" + control_block(STEP, stop, saves, data)


def _sum(nodes):
    terms = [f"v({node})" for node in nodes]
    return "\n+ + ".join(" + ".join(terms[index:index + 8]) for index in range(0, len(terms), 8))


def behavioural_deck(header, netlist, body, fit, codes, sharpness, stop, saves, data):
    """Reference path and detector on transistors; the DCO and dividers as one phase integrator.

    dphase holds the DCO phase in cycles ahead of an ideal 4.8 GHz, on a 1 nF capacitor fed
    with 1 nA a hertz of frequency error. The feedback and count tap are tanh-shaped clocks of
    that phase, sharpened to the feedback edge of the transistor run.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = fitted_hz(fit, 0, 0) - TARGET_HZ
    per_prop = fit["step_hz"] / codes["prop_units"]
    return f"""vantank settling run, behavioural DCO and dividers
.include "{header}"
.include "{netlist}"
.options method=trap klu trtol=50 xtrtol=50
vsup_ref vdd_ref 0 {{vdd}}
vsup_det vdd_det 0 {{vdd}}
rref ref_source ref_in 50
xref vdd_ref 0 ref_in ref_clock ref_buffer
xlogic_clock vdd_ref 0 ref_clock clock_logic logic_clock_div
xdetector vdd_det 0 ref_clock fb bb bb_prev bang_bang_detector
cwire_fb fb 0 15f
cwire_ref_clock ref_clock 0 15f
cwire_bb bb 0 20f
cload_bb bb 0 {BB_LOAD:g}
cwire_clock_logic clock_logic 0 10f
cwire_count_tap count_tap 0 10f

* DCO phase, fitted at this corner
cphase dphase 0 1n
rphase dphase 0 1e12
bfrequency 0 dphase i = 1e-9 * ({offset:.6e}
+ + {fit['medium_unit_hz']:.6e} / {vdd:g} * ({_sum(bits('m', 31))})
+ + {fit['fine_unit_hz']:.6e} / {vdd:g} * ({_sum(bits('f', 63))})
+ - {per_prop:.6e} / {vdd * vdd:g} * v(bb) * ({_sum(bits('p', 16))}))

* divide by 32 and by 64
bfb fb_drive 0 v = {vdd / 2:g} * (1 + tanh({sharpness:.4g} * sin(2 * pi * ({REFERENCE_HZ:g} * time + v(dphase) / 32))))
rfb fb_drive fb {DIVIDER_OHM}
btap tap_drive 0 v = {vdd / 2:g} * (1 + tanh({sharpness:.4g} * sin(pi * ({REFERENCE_HZ:g} * time + v(dphase) / 32))))
rtap tap_drive count_tap {DIVIDER_OHM}
{body}
.ic v(dphase)=0
""" + control_block(2e-12, stop, saves, data, SETTLE_STEP)


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode or bad:
        raise LoopError(f"{name}: ngspice failed: {bad[:3] or result.returncode}")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


def edges(wave, node, after=0.0, edge="rise"):
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    times = crossings(wave["time"], wave[node], level, edge)
    return times[times > after]


def nearest_offset(times, grid_delay):
    """Mean offset of times from the grid grid_delay + k * PERIOD, within half a period."""
    offsets = np.mod(np.asarray(times) - grid_delay + PERIOD / 2, PERIOD) - PERIOD / 2
    return float(np.mean(offsets))


# runs

def transistor_runs(header, netlist, folder, fit, vdd):
    """Held pre-run for the loaded frequency and feedback phase, then ten cycles started in lock."""
    codes = codes_for(fit, dco.trap_corrected(TARGET_HZ, STEP))
    tank = ["v(xdut.out_p)", "v(xdut.out_n)"]
    saves = ["v(xdut.ref_clock)", "v(xdut.fb)"] + tank
    body = "\n".join(logic_lines(folder / "pre", codes, True, vdd, 0.0, PRE_RUN))
    data = folder / "pre" / "wave.txt"
    cpu = simulate(folder / "pre", "pre", transistor_deck(header, netlist, body, PRE_RUN, saves, data))
    wave = read_wrdata(data, ["time"] + saves)
    held, _ = dco.measure_frequency(wave["time"], wave[tank[0]] - wave[tank[1]], SETTLE)
    error = held - fit["step_hz"] / 2 - TARGET_HZ
    print(f"pre-run: codes {codes}, centre error {error:.0f} Hz, {cpu:.0f} s CPU", file=sys.stderr)
    if abs(error) > fit["fine_unit_hz"] / 2:
        fine = int(min(max(round(codes["fine"] - error / fit["fine_unit_hz"]), FINE_EDGE),
                       UNITS["fine"] - FINE_EDGE))
        held += (fine - codes["fine"]) * fit["fine_unit_hz"]
        codes["fine"] = fine
    reference_delay = nearest_offset(edges(wave, "v(xdut.ref_clock)", SETTLE), 0.0)
    feedback_phase = np.mod(edges(wave, "v(xdut.fb)", SETTLE)[-1], PERIOD)

    # ten cycles: the reference edge placed so that the feedback comes START_ERROR late
    stop = SETTLE + (CYCLES + 1.5) * PERIOD
    delay = np.mod(feedback_phase - START_ERROR - reference_delay, PERIOD)
    saves += ["v(bb)", "v(count_tap)"] + [f"i(vsup_{name})" for name in SUPPLIES]
    body = "\n".join(logic_lines(folder / "cycles", codes, False, vdd, delay, stop))
    data = folder / "cycles" / "wave.txt"
    cpu += simulate(folder / "cycles", "cycles", transistor_deck(header, netlist, body, stop, saves, data))
    wave = read_wrdata(data, ["time"] + saves)

    reference = edges(wave, "v(xdut.ref_clock)", SETTLE)[:CYCLES + 1]
    feedback = edges(wave, "v(xdut.fb)", SETTLE - PERIOD / 2)
    errors = phase_errors(reference, feedback)
    tank_edges = crossings(wave["time"], wave[tank[0]] - wave[tank[1]], 0.0)
    gates = feedback[(feedback > reference[0] - PERIOD / 2) & (feedback < reference[-1])]
    counts = counts_between(tank_edges, gates)
    tap_edges = edges(wave, "v(count_tap)", gates[0])
    taps = counts_between(feedback, tap_edges[tap_edges < feedback[-1]])
    taken = decisions(wave["time"], wave["v(bb)"], vdd / 2, reference[:-1], 0.75 * PERIOD)
    wrong, judged = wrong_decisions(errors[:-1], taken, OFFSET_BOUND)
    # the first decision acts from the falling reference edge on
    running, _ = dco.measure_frequency(wave["time"], wave[tank[0]] - wave[tank[1]], reference[0] + PERIOD / 2)
    power = sum(average_power(wave["time"], wave[f"i(vsup_{name})"], vdd, reference[0], reference[-1])
                for name in SUPPLIES)
    sharp = rise_time(wave["time"], wave["v(xdut.fb)"], 0.0, vdd)
    return dict(codes=codes, cpu_s=cpu, errors_s=errors.tolist(), dco_counts=counts.tolist(),
                tap_counts=taps.tolist(), decisions=taken.tolist(), wrong=wrong, judged=judged,
                slope_s=slope(errors), held_hz=float(held), running_hz=float(running),
                power_w=float(power), fb_rise_s=sharp, reference_delay_s=reference_delay)


def settling_run(header, netlist, folder, fit, cycles, vdd):
    """Behavioural DCO and dividers fitted at this corner, logic acting, from SETTLE_ERROR."""
    codes = codes_for(fit, TARGET_HZ)
    # 10 to 90 % of tanh(a sin) spans 2 atanh(0.8) of its argument; the output RC adds 2.2 RC in quadrature
    filtered = 2.2 * DIVIDER_OHM * FB_LOAD
    source = np.sqrt(max(cycles["fb_rise_s"] ** 2 - filtered ** 2, (0.5 * cycles["fb_rise_s"]) ** 2))
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * REFERENCE_HZ * source)
    delay = np.mod(-SETTLE_ERROR - cycles["reference_delay_s"], PERIOD)
    saves = ["v(ref_clock)", "v(fb)", "v(lock)", "v(bb)", "v(dphase)"]
    body = "\n".join(logic_lines(folder / "settle", codes, False, vdd, delay, SETTLE_RUN))
    data = folder / "settle" / "wave.txt"
    cpu = simulate(folder / "settle", "settle",
                   behavioural_deck(header, netlist, body, fit, codes, sharpness, SETTLE_RUN, saves, data))
    wave = read_wrdata(data, ["time"] + saves)
    end = wave["time"][-1] - PERIOD
    rose = lock_rise(wave["time"], wave["v(lock)"], vdd / 2, end)
    reference = edges(wave, "v(ref_clock)", 5e-9)
    reference = reference[reference < end]
    errors = phase_errors(reference, edges(wave, "v(fb)"))
    held, mean, spread = settled(errors)
    return dict(codes=codes, cpu_s=cpu, lock_rise_s=rose, held=held, mean_s=mean, spread_s=spread,
                start_error_s=float(errors[0]), errors_s=errors.tolist(), sharpness=float(sharpness),
                predicted_hz=fitted_hz(fit, codes["medium"], codes["fine"]) - fit["step_hz"] / 2)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    fit = dco_fit(header, netlist, folder / "dco")
    cycles = transistor_runs(header, netlist, folder, fit, vdd)
    settle = settling_run(header, netlist, folder, fit, cycles, vdd)
    (folder / "loop.json").write_text(json.dumps(dict(fit=fit, cycles=cycles, settle=settle), indent=1))

    # bb = 1 throughout: the units must pull the DCO down from its held frequency by about the step
    correction = cycles["held_hz"] - cycles["running_hz"]
    count_ok = all(count == RATIO for count in cycles["dco_counts"]) and all(
        count == 2 for count in cycles["tap_counts"])
    sign_ok = cycles["wrong"] == 0 and cycles["judged"] >= CYCLES // 2 and correction > fit["step_hz"] / 2
    settle_ok = settle["lock_rise_s"] is not None and settle["held"]
    print(f"ten transistor cycles: {cycles['dco_counts']} DCO cycles a feedback cycle, "
          f"{cycles['tap_counts']} feedback cycles a tap cycle, {cycles['wrong']} of {cycles['judged']} "
          f"judged decisions wrong, phase error {cycles['errors_s'][0] * 1e12:.2f} to "
          f"{cycles['errors_s'][-1] * 1e12:.2f} ps, DCO {correction / 1e3:.0f} kHz below the held run "
          f"(step {fit['step_hz'] / 1e3:.0f} kHz), {cycles['cpu_s']:.0f} s CPU", file=sys.stderr)
    print(f"settling run (behavioural DCO and dividers): from {settle['start_error_s'] * 1e12:.1f} ps, lock rose "
          f"at {settle['lock_rise_s']}, last 50 cycles mean {settle['mean_s'] * 1e12:.2f} ps, spread "
          f"{settle['spread_s'] * 1e12:.2f} ps, {settle['cpu_s']:.0f} s CPU", file=sys.stderr)
    print(f"locked = {int(count_ok and sign_ok and settle_ok)}")
    print(f"settle_lock_ns = {settle['lock_rise_s'] * 1e9 if settle['lock_rise_s'] else -1:.1f}")
    print(f"wrong_decisions = {cycles['wrong']}")
    print(f"correction_khz = {correction / 1e3:.2f}")
    print(f"power_mw = {cycles['power_w'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, LoopError, dco.MeasurementError, cosim.CosimError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
