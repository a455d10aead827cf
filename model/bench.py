#!/usr/bin/env python3
"""Model bench: measures the blocks at this corner and runs the loop model on them."""
import json
import math
import os
import resource
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, linear, nonlinear  # noqa: E402
import loop  # noqa: E402  (bench/loop.py)
from model.blocks import FINE_MID, MEDIUM_MID, TARGET_HZ, dco  # noqa: E402
from model.parameters import LoopParameters  # noqa: E402
from model.plant import FINE_UNITS, MEDIUM_UNITS  # noqa: E402

OFFSET_HZ = 1e6
KICK_UNITS = 8


def note(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


class Parts:
    """Results by name; a part that raises is recorded as failed, and every part that needs it is skipped."""

    def __init__(self):
        self.values, self.failed = {}, {}

    def run(self, name, function, *needs):
        missing = [need for need in needs if need not in self.values]
        if missing:
            self.failed[name] = f"needs {', '.join(missing)}"
            return None
        try:
            self.values[name] = function()
        except Exception as error:  # every failure is reported by name and fails the bench
            self.failed[name] = f"{type(error).__name__}: {error}"
            note(f"{name} failed: {error}")
            traceback.print_exc(file=sys.stderr)
            return None
        return self.values[name]

    def __getitem__(self, name):
        return self.values[name]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        note(f"environment: {error!r}")
        return 2
    started = time.time()
    runs = blocks.Runs(header, netlist, folder / "blocks")
    parts = Parts()
    run_name = f"signoff sim model --corner {corner}, schematic"

    # Lock codes, units and the proportional step from the loop bench's own fit at this corner: the
    # same decks, so the two benches share their runs through the deck cache.
    def loop_fit():
        fit_folder = folder / "blocks" / "loop_fit"
        with ThreadPoolExecutor(max_workers=2) as pool:
            fit = loop.dco_fit(header, netlist, fit_folder, loop.bank_units(loop.top_ports()), pool)
        fit.update(loop.modulation_fit(header, netlist, fit_folder, fit["codes"]))
        return fit
    fit_future = runs.call(loop_fit)

    # runs that need no codes
    band_edges = runs.band_edges()
    low = runs.settled((0, 0, FINE_MID))
    path = runs.reference_path(0.3 * vdd)
    stage_noise = runs.stage_noise()
    coil = runs.coil_conductance(TARGET_HZ)

    # the band nearest the target in raw AC, settled at mid-scale: calibration point, kicks and releases
    middle = middle_ac = kicks = release = None
    parts.run("band_ac", band_edges)
    parts.run("guess", lambda: dco.lock_band(*(list(edges) for edges in parts["band_ac"]), TARGET_HZ), "band_ac")
    if "guess" in parts.values:
        middle_code = (parts["guess"], MEDIUM_MID, FINE_MID)
        middle = runs.settled(middle_code)
        middle_ac = runs.resonances("ac_middle", [(*middle_code, 0, 0)], [dco.AC_WIDE])
    parts.run("middle", middle, "guess")
    mid_codes = dict(coarse=parts["guess"], medium=MEDIUM_MID, fine=FINE_MID) if "guess" in parts.values else None
    if "middle" in parts.values:
        # the proportional units barely load the tank, so the kicks take a mid count rather than the trim's
        kicks = runs.kicks(mid_codes, KICK_UNITS, parts["middle"])
        release = runs.release(mid_codes, parts["middle"])
    parts.run("middle_ac", middle_ac, "guess")
    parts.run("low", low)
    parts.run("fit", lambda: dco.fit_inverse_square([parts["band_ac"][0][0], parts["middle_ac"][0]],
                                                    [parts["low"], parts["middle"]])[0],
              "low", "middle", "middle_ac", "band_ac")

    parts.run("loop_fit", fit_future.result)
    parts.run("coarse", lambda: parts["loop_fit"]["codes"]["coarse"], "loop_fit")
    lock_ac = None
    if "coarse" in parts.values and "band_ac" in parts.values:
        coarse = parts["coarse"]
        lock_ac = runs.lock_band_codes(coarse, parts["band_ac"][0][coarse], parts["band_ac"][1][coarse])
    parts.run("lock_ac", lock_ac, "coarse", "band_ac")

    def lock_codes():
        fit, codes = parts["fit"], parts["loop_fit"]["codes"]
        medium_ac, fine_ends_ac = parts["lock_ac"]
        medium_hz = dco.calibrated(fit, medium_ac)
        fine_low, fine_high = dco.calibrated(fit, fine_ends_ac)
        fine_unit = float(fine_high - fine_low) / FINE_UNITS
        medium, fine = codes["medium"], codes["fine"]
        span = dco.tap_count(medium_hz[-1]) - dco.tap_count(medium_hz[0])
        return dict(coarse=codes["coarse"], medium=medium, fine=fine, units=codes["prop_units"], span=span,
                    medium_hz=medium_hz, fine_unit=fine_unit,
                    predicted=float(medium_hz[medium] + (fine - FINE_MID) * fine_unit))
    parts.run("codes", lock_codes, "lock_ac", "fit")

    # the step's halves are judged in loop.modulation_fit, as in the DCO bench
    def modulation():
        fit = parts["loop_fit"]
        return fit["free_hz"], fit["step_hz"], fit["step_spread_hz"]

    # DCO noise from the kicks
    noise = None
    parts.run("isf", kicks, "middle")
    if "isf" in parts.values:
        noise = runs.weighted_noise(mid_codes, KICK_UNITS, parts["isf"], parts["isf"]["frequency"], OFFSET_HZ)

    parts.run("modulation", modulation, "loop_fit")

    def table():
        codes, fit = parts["codes"], parts["fit"]
        f_bb0, step, _ = parts["modulation"]
        dco.check_residual("lock point", codes["predicted"], f_bb0, blocks.LOCK_RESIDUAL_HZ)
        band_low = dco.calibrated(fit, parts["band_ac"][0])
        return blocks.table_from_ac(corner, run_name, band_low, codes["coarse"], codes["medium_hz"],
                                    codes["fine_unit"], step, codes["units"])
    parts.run("table", table, "codes", "modulation")
    if "table" in parts.values:
        parts["table"].save(folder / "bank_table.json")

    parts.run("noise", noise, "isf")
    parts.run("coil", coil)
    parts.run("path", path)
    parts.run("stage_noise", stage_noise)
    parts.run("release", release, "middle")
    runs.pool.shutdown(wait=True)

    def phase_noise():
        isf, (white, low_noise) = parts["isf"], parts["noise"]
        phases = isf["sample_phases"]
        out_p = blocks.periodic_sample(*isf["out"], phases)
        out_n = blocks.periodic_sample(*isf["out"], phases + 0.5)
        coil_psd = 4 * blocks.BOLTZMANN * (temperature + 273.15) * parts["coil"]
        tank_white = white + (out_p - out_n) ** 2 * coil_psd
        noise_1mhz = blocks.hajimiri_dbc(tank_white, OFFSET_HZ)
        core = out_p - blocks.periodic_sample(*isf["tap"], phases)
        dc_ratio = float(np.mean(core) ** 2 / np.mean(core ** 2))
        corner_hz = blocks.flicker_corner(white, low_noise, OFFSET_HZ, dc_ratio)
        return dict(noise_1mhz=noise_1mhz, corner_hz=corner_hz, power=vdd * abs(isf["tank_current"]), points=len(phases))
    parts.run("phase_noise", phase_noise, "isf", "noise", "coil")

    def edge_jitter():
        referred, delays, released = parts["stage_noise"], parts["path"], parts["release"]
        return dict(buffer=blocks.edge_jitter(referred["buffer"], delays["reference_slew"]),
                    detector=blocks.edge_jitter(referred["detector"], released["feedback_slew"]),
                    divider=blocks.edge_jitter(referred["divider"], released["divider_slew"]))
    parts.run("edge_jitter", edge_jitter, "stage_noise", "path", "release")

    def parameters():
        table, noise, jitter = parts["table"], parts["phase_noise"], parts["edge_jitter"]
        return LoopParameters(
            corner=corner, bank=table, prop_step_hz=parts["modulation"][1], prop_units=parts["codes"]["units"],
            fine_unit_hz=table.fine_unit_hz, medium_units_hz=tuple(table.medium_unit_hz),
            buffer_jitter_rms_s=jitter["buffer"], detector_jitter_rms_s=jitter["detector"],
            divider_jitter_rms_s=jitter["divider"], dco_noise_1mhz_dbc_hz=noise["noise_1mhz"],
            dco_flicker_corner_hz=noise["corner_hz"], dco_power_w=noise["power"],
            release_error_worst_s=parts["release"]["worst"], proportional_delay_s=parts["path"]["prop_delay"],
            runs={"blocks": run_name})
    params = parts.run("parameters", parameters, "table", "phase_noise", "edge_jitter", "release", "path")
    report_blocks(parts, runs, started)
    if params is not None:
        (folder / "loop_parameters.json").write_text(json.dumps(
            {key: value for key, value in vars(params).items() if key != "bank"}, indent=1, default=str) + "\n")

    # model figures, each on its own
    figures = []

    def bandwidth():
        return linear.jtf_bandwidth_hz(params) / 1e6

    def jitter():
        parts_s = linear.integrated_jitter_s(params)
        note("jitter parts: " + ", ".join(f"{k} {v * 1e12:.3f} ps" for k, v in parts_s.items()))
        return parts_s["total"] * 1e12

    def fom():
        noise = parts["phase_noise"]
        # the figure of merit takes the whole L(1 MHz), the 1/f^3 part included
        total = noise["noise_1mhz"] + 10 * math.log10(1 + noise["corner_hz"] / OFFSET_HZ)
        return linear.dco_fom_db(total, parts["isf"]["frequency"], noise["power"])

    def lock():
        result = nonlinear.lock_time_s(params)
        note(f"lock {result['lock_s'] * 1e6:.1f} us, with a recalibration {result['lock_with_recalibration_s'] * 1e6:.1f} us, "
             f"forced recalibration {result['forced_recalibration_s'] * 1e6:.1f} us")
        return max(result["lock_s"], result["lock_with_recalibration_s"], result["forced_recalibration_s"]) * 1e6

    def relock():
        result = nonlinear.relock_time_s(params)
        note(f"relock worst at {result['worst_point']}")
        return result["relock_s"] * 1e6

    def losses():
        result = nonlinear.false_losses_per_hour(params)
        note(f"window sums: sigma {result['window_sigma']:.2f}, largest {result['largest_sum']}, "
             f"{result['windows']} windows")
        return result["losses_per_hour"]

    for name, function, needs in (("jtf_bw_mhz", bandwidth, ["parameters"]), ("jitter_rms_ps", jitter, ["parameters"]),
                                  ("dco_fom_db", fom, ["phase_noise", "isf"]), ("lock_us", lock, ["parameters"]),
                                  ("relock_us", relock, ["parameters"]),
                                  ("false_losses_per_hour", losses, ["parameters"])):
        value = parts.run(name, function, *needs)
        if value is not None:
            if math.isfinite(value):
                figures.append((name, value))
            else:
                parts.failed[name] = "not finite"
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    note(f"CPU {(children.ru_utime + children.ru_stime) / 60:.1f} min in {runs.count} ngspice runs (each run's "
         f"process counted once, as the kernel sums waited-for children), {(own.ru_utime + own.ru_stime) / 60:.1f} "
         f"min in the model; {time.time() - started:.0f} s wall")
    if parts.failed:
        for name, reason in parts.failed.items():
            note(f"FAILED {name}: {reason}")
        return 1
    return 0


def report_blocks(parts, runs, started):
    values = parts.values
    if "codes" in values and "modulation" in values:
        codes = values["codes"]
        f_bb0, step, spread = values["modulation"]
        note(f"lock codes coarse {codes['coarse']} medium {codes['medium']} fine {codes['fine']}, trim span "
             f"{codes['span']} counts, {codes['units']} units; calibrated AC {codes['predicted'] / 1e9:.6f} GHz against "
             f"the toggling run's {f_bb0 / 1e9:.6f} GHz at bb = 0; proportional step {step / 1e3:.1f} kHz "
             f"({spread / 1e3:.1f} kHz between halves)")
    if "table" in values:
        table = values["table"]
        note(f"bank table: band bottoms {table.band_bottom_hz[0] / 1e9:.4f} to {table.band_bottom_hz[-1] / 1e9:.4f} GHz, "
             f"medium units {min(table.medium_unit_hz) / 1e6:.3f} to {max(table.medium_unit_hz) / 1e6:.3f} MHz, "
             f"fine unit {table.fine_unit_hz / 1e3:.1f} kHz (AC calibrated by two settled transients)")
    if "phase_noise" in values and "isf" in values:
        noise = values["phase_noise"]
        note(f"DCO {values['isf']['frequency'] / 1e9:.4f} GHz, L(1 MHz) {noise['noise_1mhz']:.1f} dBc/Hz estimated from "
             f"charge-kick sensitivities and .noise at {noise['points']} bias points, 1/f^3 corner "
             f"{noise['corner_hz'] / 1e3:.1f} kHz, tank power {noise['power'] * 1e3:.2f} mW")
    if "edge_jitter" in values:
        jitter = values["edge_jitter"]
        note(f"edge jitter (input-referred .noise over input slew): buffer {jitter['buffer'] * 1e15:.1f} fs, "
             f"detector {jitter['detector'] * 1e15:.1f} fs, divider {jitter['divider'] * 1e15:.1f} fs")
    if "path" in values and "release" in values:
        delays, released = values["path"], values["release"]
        note(f"proportional delay {delays['prop_delay'] * 1e9:.3f} ns from ref_clock, bb {delays['bb_delay'] * 1e9:.3f} ns; "
             f"release errors {', '.join(f'{e * 1e12:.0f}' for e in released['errors'])} ps, worst taken "
             f"{released['worst'] * 1e12:.1f} ps")
    note(f"{runs.count} ngspice runs, {time.time() - started:.0f} s wall for the blocks")


if __name__ == "__main__":
    sys.exit(main())
