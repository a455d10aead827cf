#!/usr/bin/env python3
"""Model bench: measures the blocks at this corner and runs the loop model on them."""
import dataclasses
import json
import math
import os
import resource
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, linear, nonlinear  # noqa: E402
from model.blocks import FINE_MID, TARGET_HZ, dco  # noqa: E402
from model.parameters import LoopParameters  # noqa: E402
from model.plant import FINE_UNITS, MEDIUM_UNITS  # noqa: E402

OFFSET_HZ = 1e6
REFERENCE_JITTERS_S = (0.5e-12, 1e-12, 1.5e-12, 2e-12, 3e-12, 4e-12)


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
    workers = int(os.environ.get("MODEL_BENCH_WORKERS", blocks.WORKERS))
    runs = blocks.Runs(header, netlist, folder / "blocks", workers)
    parts = Parts()
    run_name = f"signoff sim model --corner {corner}, schematic"

    # The pool runs in the order of submission, so the chain to the twin runs goes first and the runs
    # that need no codes fill the workers beside it. The reference path takes the third worker while
    # the band AC and the band-0 run give the second calibration code.
    band_edges = runs.band_edges()
    low = runs.calibration((0, 0, FINE_MID))
    path = runs.reference_path(0.3 * vdd)

    # the second calibration point and the releases: the code nearest the target in the AC shifted by
    # the band-0 run
    middle = middle_ac = None
    parts.run("band_ac", band_edges)
    parts.run("low", low)
    parts.run("guess", lambda: blocks.calibration_code(blocks.shift_fit(float(parts["band_ac"][0][0]), parts["low"]),
                                                        *parts["band_ac"]), "band_ac", "low")
    if "guess" in parts.values:
        middle = runs.calibration(parts["guess"])
        middle_ac = runs.resonances("ac_middle", [(*parts["guess"], 0, 0)], [dco.AC_WIDE])
    stage_noise = runs.stage_noise()
    coil = runs.coil_conductance(TARGET_HZ)
    parts.run("middle", middle, "guess")
    parts.run("middle_ac", middle_ac, "guess")
    parts.run("fit", lambda: dco.fit_inverse_square([parts["band_ac"][0][0], parts["middle_ac"][0]],
                                                    [parts["low"], parts["middle"]])[0],
              "low", "middle", "middle_ac", "band_ac")

    # lock codes from the calibrated AC, as the logic's search would find them
    def lock_band():
        bottoms, tops = parts["band_ac"]
        return dco.lock_band(list(dco.calibrated(parts["fit"], bottoms)), list(dco.calibrated(parts["fit"], tops)),
                             TARGET_HZ)
    parts.run("coarse", lock_band, "fit", "band_ac")
    lock_ac = None
    if "coarse" in parts.values:
        coarse = parts["coarse"]
        lock_ac = runs.lock_band_codes(coarse, parts["band_ac"][0][coarse], parts["band_ac"][1][coarse])
    parts.run("lock_ac", lock_ac, "coarse")

    def lock_codes():
        fit = parts["fit"]
        medium_ac, fine_ends_ac = parts["lock_ac"]
        medium_hz = dco.calibrated(fit, medium_ac)
        fine_low, fine_high = dco.calibrated(fit, fine_ends_ac)
        fine_unit = float(fine_high - fine_low) / FINE_UNITS
        medium = dco.interpolate_code(range(MEDIUM_UNITS + 1), medium_hz, TARGET_HZ, MEDIUM_UNITS)
        fine = int(min(max(round(FINE_MID + (TARGET_HZ - medium_hz[medium]) / fine_unit), 0), FINE_UNITS))
        span = dco.tap_count(medium_hz[-1]) - dco.tap_count(medium_hz[0])
        return dict(coarse=parts["coarse"], medium=medium, fine=fine, units=dco.trim_units(span), span=span,
                    medium_hz=medium_hz, fine_unit=fine_unit,
                    predicted=float(medium_hz[medium] + (fine - FINE_MID) * fine_unit))
    parts.run("codes", lock_codes, "lock_ac", "fit")

    # twin runs and the wake, at the lock codes with the trimmed units
    twins = wake = None
    if "codes" in parts.values:
        codes = parts["codes"]
        twins = runs.twins(codes, codes["units"], codes["predicted"])
        wake = runs.wake(codes, codes["units"])
    release = None
    if "middle" in parts.values:
        release = runs.release(dict(zip(("coarse", "medium", "fine"), parts["guess"])), parts["middle"])
    parts.run("isf", twins, "codes")
    noise = None
    if "isf" in parts.values:
        noise = runs.weighted_noise(parts["codes"], parts["codes"]["units"], parts["isf"], parts["isf"]["frequency"],
                                    OFFSET_HZ)

    def modulation():
        isf = parts["isf"]
        if not (math.isfinite(isf["step"]) and isf["step"] > 0):
            raise blocks.BlockError(f"bb = 1 moves the frequency by {-isf['step'] / 1e3:.1f} kHz")
        if not isf["step_spread"] <= dco.SPREAD_LIMIT_HZ["step"]:
            raise blocks.BlockError(f"proportional step {isf['step'] / 1e3:.1f} kHz differs by "
                                    f"{isf['step_spread'] / 1e3:.1f} kHz between the halves of its window")
        return isf["free"], isf["step"], isf["step_spread"]
    parts.run("modulation", modulation, "isf")

    def table():
        codes, fit = parts["codes"], parts["fit"]
        dco.check_residual("lock point", codes["predicted"], parts["isf"]["settled"], blocks.LOCK_RESIDUAL_HZ)
        band_low = dco.calibrated(fit, parts["band_ac"][0])
        return blocks.table_from_ac(corner, run_name, band_low, codes["coarse"], codes["medium_hz"],
                                    codes["fine_unit"], parts["modulation"][1], codes["units"])
    parts.run("table", table, "codes", "modulation", "isf")
    if "table" in parts.values:
        parts["table"].save(folder / "bank_table.json")

    parts.run("wake", wake, "codes")
    parts.run("wake_error", lambda: parts["wake"]["frequency"] - parts["isf"]["settled"], "wake", "isf")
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
        return dict(noise_1mhz=noise_1mhz, corner_hz=corner_hz, power=vdd * abs(isf["tank_current"]), points=len(phases),
                    dc_ratio=dc_ratio)
    parts.run("phase_noise", phase_noise, "isf", "noise", "coil")

    def edge_jitter():
        referred, delays, released = parts["stage_noise"], parts["path"], parts["release"]
        return dict(buffer=blocks.edge_jitter(referred["buffer"], delays["reference_slew"]),
                    detector=blocks.edge_jitter(referred["detector"], released["feedback_slew"]),
                    divider=blocks.edge_jitter(referred["divider"], released["divider_slew"]))
    parts.run("edge_jitter", edge_jitter, "stage_noise", "path", "release")

    def parameters():
        table, noise, jitter = parts["table"], parts["phase_noise"], parts["edge_jitter"]
        values = dict(
            corner=corner, bank=table, prop_step_hz=parts["modulation"][1], prop_units=parts["codes"]["units"],
            fine_unit_hz=table.fine_unit_hz, medium_units_hz=tuple(table.medium_unit_hz),
            buffer_jitter_rms_s=jitter["buffer"], detector_jitter_rms_s=jitter["detector"],
            divider_jitter_rms_s=jitter["divider"], dco_noise_1mhz_dbc_hz=noise["noise_1mhz"],
            dco_flicker_corner_hz=noise["corner_hz"], dco_power_w=noise["power"],
            release_error_worst_s=parts["release"]["worst"], proportional_delay_s=parts["path"]["prop_delay"],
            runs={"blocks": run_name})
        # the relock figure alone needs the wake error, so a model without the field still gives the others
        if "wake_error_hz" in {field.name for field in dataclasses.fields(LoopParameters)}:
            values["wake_error_hz"] = parts["wake_error"]
        return LoopParameters(**values)
    params = parts.run("parameters", parameters, "table", "phase_noise", "edge_jitter", "release", "path",
                       "wake_error")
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
        if not hasattr(params, "wake_error_hz"):
            raise blocks.BlockError("the model's parameters take no wake error, so relock would start from none")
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
    if "parameters" in parts.values:
        def against_jitter():
            return linear.bandwidth_against_reference_jitter(params, REFERENCE_JITTERS_S)
        pairs = parts.run("bandwidth_against_jitter", against_jitter, "parameters")
        if pairs is not None:
            note("track-gear bandwidth against reference jitter (model on this corner's block figures): "
                 + ", ".join(f"{jitter * 1e12:g} ps {bandwidth / 1e6:.3f} MHz" for jitter, bandwidth in pairs))
            figures += [(f"jtf_bw_mhz_ref{round(jitter * 1e15)}fs", bandwidth / 1e6) for jitter, bandwidth in pairs]
    if "wake_error" in parts.values:
        note(f"wake error {parts['wake_error'] / 1e6:.3f} MHz: the wake run (standby, woken, "
             f"{parts['wake']['window'] * 1e9:g} ns window {parts['wake']['after'] * 1e9:g} ns after the wake) against "
             f"the settled twin run at the same codes and bb = 0, {run_name}")
        figures.append(("wake_error_mhz", parts["wake_error"] / 1e6))
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    simulator, model = (children.ru_utime + children.ru_stime) / 60, (own.ru_utime + own.ru_stime) / 60
    note(f"CPU {simulator + model:.1f} min: {simulator:.1f} min in {runs.count} ngspice runs (each run's process "
         f"counted once, as the kernel sums waited-for children) and {model:.1f} min in the model; "
         f"{time.time() - started:.0f} s wall with {workers} workers")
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
        isf = values["isf"]
        note(f"lock codes coarse {codes['coarse']} medium {codes['medium']} fine {codes['fine']}, trim span "
             f"{codes['span']} counts, {codes['units']} units; calibrated AC {codes['predicted'] / 1e9:.6f} GHz against "
             f"the twin run's settled {isf['settled'] / 1e9:.6f} GHz at bb = 0; proportional step {step / 1e3:.1f} kHz "
             f"from the bb step against the twin at {f_bb0 / 1e9:.6f} GHz ({spread / 1e3:.1f} kHz between halves)")
    if "table" in values:
        table = values["table"]
        note(f"bank table: band bottoms {table.band_bottom_hz[0] / 1e9:.4f} to {table.band_bottom_hz[-1] / 1e9:.4f} GHz, "
             f"medium units {min(table.medium_unit_hz) / 1e6:.3f} to {max(table.medium_unit_hz) / 1e6:.3f} MHz, "
             f"fine unit {table.fine_unit_hz / 1e3:.1f} kHz (AC calibrated by two settled transients)")
    if "phase_noise" in values and "isf" in values:
        noise = values["phase_noise"]
        isf = values["isf"]
        note(f"DCO {isf['frequency'] / 1e9:.4f} GHz, L(1 MHz) {noise['noise_1mhz']:.1f} dBc/Hz estimated from "
             f"charge-kick sensitivities (kicked run less its unkicked twin, edge by edge) and .noise at "
             f"{noise['points']} bias points, 1/f^3 corner {noise['corner_hz'] / 1e3:.1f} kHz (sensitivity mean over rms "
             f"squared {noise['dc_ratio']:.4f}), coil {values['coil'] * 1e3:.3f} mS, tank power "
             f"{noise['power'] * 1e3:.2f} mW")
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
