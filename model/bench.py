#!/usr/bin/env python3
"""Model bench: measures the blocks at this corner and runs the loop model on them."""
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
    try:
        netlist = blocks.combined_netlist(netlist, folder)
    except blocks.MeasureError as error:
        note(f"netlist: {error}")
        return 1
    workers = int(os.environ.get("MODEL_BENCH_WORKERS", blocks.WORKERS))
    runs = blocks.Runs(header, netlist, folder / "blocks", workers)
    parts = Parts()
    run_name = f"signoff sim model --corner {corner}, extracted banks"

    # The pool runs in the order of submission, so the chain to the twin runs goes first and the runs
    # that need no codes fill the workers beside it.
    band_edges = runs.band_edges()
    low = runs.settled((0, 0, FINE_MID))
    opening = runs.bypass_opening()
    path = runs.reference_path(0.3 * vdd)
    release = runs.release(vdd)

    # The band-0 run shifts the AC to a first guess of the lock band, whose medium ends (the DCO bench's
    # settled runs) pin the calibration there and, once the calibrated AC keeps that band, give the
    # trim's span.
    parts.run("band_ac", band_edges)
    parts.run("low", low)
    parts.run("guess", lambda: blocks.calibration_code(blocks.shift_fit(float(parts["band_ac"][0][0]), parts["low"]),
                                                        *parts["band_ac"]), "band_ac", "low")
    guess_ends = guess_top = None
    if "guess" in parts.values:
        band = parts["guess"][0]
        guess_ends = runs.settled_pair((band, 0, FINE_MID), (band, MEDIUM_UNITS, FINE_MID))
        guess_top = runs.resonances("ac_guess_top", [(band, MEDIUM_UNITS, FINE_MID, 0, 0)], [dco.AC_WIDE])
    stage_noise = runs.stage_noise()
    coil = runs.coil_conductance(TARGET_HZ)
    parts.run("guess_ends", guess_ends, "guess")
    parts.run("guess_top", guess_top, "guess")

    def fit():
        bottoms, band = parts["band_ac"][0], parts["guess"][0]
        return dco.fit_inverse_square([bottoms[0], bottoms[band], parts["guess_top"][0]],
                                      [parts["low"], *parts["guess_ends"]])
    parts.run("fit", lambda: fit()[0], "low", "guess_ends", "guess_top", "band_ac")

    # lock band from the calibrated AC, as the logic's search would find it
    def lock_band():
        bottoms, tops = parts["band_ac"]
        return dco.lock_band(list(dco.calibrated(parts["fit"], bottoms)), list(dco.calibrated(parts["fit"], tops)),
                             TARGET_HZ)
    parts.run("coarse", lock_band, "fit", "band_ac")
    lock_ac = ends = None
    if "coarse" in parts.values:
        coarse = parts["coarse"]
        lock_ac = runs.lock_band_codes(coarse, parts["band_ac"][0][coarse], parts["band_ac"][1][coarse])
        ends = ((lambda: parts["guess_ends"]) if coarse == parts["guess"][0]
                else runs.settled_pair((coarse, 0, FINE_MID), (coarse, MEDIUM_UNITS, FINE_MID)))
    parts.run("lock_ac", lock_ac, "coarse")
    parts.run("ends", ends, "coarse")

    # lock codes: the medium bank stretched onto its settled ends, the fine code from the calibrated AC
    def lock_codes():
        fit = parts["fit"]
        medium_ac, fine_ends_ac = parts["lock_ac"]
        medium_hz, medium_scale = blocks.scaled_medium(dco.calibrated(fit, medium_ac), *parts["ends"])
        fine_low, fine_high = dco.calibrated(fit, fine_ends_ac)
        fine_unit = float(fine_high - fine_low) / FINE_UNITS
        medium = dco.interpolate_code(range(MEDIUM_UNITS + 1), medium_hz, TARGET_HZ, MEDIUM_UNITS)
        fine = int(min(max(round(FINE_MID + (TARGET_HZ - medium_hz[medium]) / fine_unit), 0), FINE_UNITS))
        span = blocks.settled_span(*parts["ends"])
        return dict(coarse=parts["coarse"], medium=medium, fine=fine, units=dco.trim_units(span), span=span,
                    trim_fault=dco.trim_fault(span), medium_hz=medium_hz, medium_scale=medium_scale,
                    fine_unit_ac=fine_unit, predicted=float(medium_hz[medium] + (fine - FINE_MID) * fine_unit))
    parts.run("codes", lock_codes, "lock_ac", "fit", "ends")

    # twin runs and the wake at the lock codes with the trimmed units, then the fine bank's ends there
    twins = wake = fine_ends = None
    parts.run("opening", opening)
    if "codes" in parts.values:
        codes = parts["codes"]
        twins = runs.twins(codes, codes["units"], codes["predicted"])
        if "opening" in parts.values:
            wake = runs.wake(codes, codes["units"], parts["opening"])
        fine_ends = runs.settled_pair((codes["coarse"], codes["medium"], 0), (codes["coarse"], codes["medium"], FINE_UNITS))
    parts.run("isf", twins, "codes")
    noise = None
    if "isf" in parts.values:
        noise = runs.weighted_noise(parts["codes"], parts["codes"]["units"], parts["isf"], parts["isf"]["frequency"],
                                    OFFSET_HZ)

    def modulation():
        isf = parts["isf"]
        if not (math.isfinite(isf["step"]) and isf["step"] > 0):
            raise blocks.BlockError(f"bb = 1 moves the frequency by {-isf['step'] / 1e3:.1f} kHz")
        if not isf["step_spread"] <= dco.SPREAD_LIMIT_HZ["held"]:
            raise blocks.BlockError(f"proportional step {isf['step'] / 1e3:.1f} kHz differs by "
                                    f"{isf['step_spread'] / 1e3:.1f} kHz between the halves of its window")
        return isf["free"], isf["step"], isf["step_spread"]
    parts.run("modulation", modulation, "isf")
    parts.run("fine_ends", fine_ends, "codes")

    def table():
        codes, fit = parts["codes"], parts["fit"]
        fine_unit = blocks.settled_fine_unit(*parts["fine_ends"])
        predicted = float(codes["medium_hz"][codes["medium"]] + (codes["fine"] - FINE_MID) * fine_unit)
        dco.check_residual("lock point", predicted, parts["isf"]["settled"], blocks.LOCK_RESIDUAL_HZ)
        band_low = dco.calibrated(fit, parts["band_ac"][0])
        band_low[codes["coarse"]] = codes["medium_hz"][0]
        return blocks.table_from_ac(corner, run_name, band_low, codes["coarse"], codes["medium_hz"], fine_unit,
                                    parts["modulation"][1], codes["units"])
    parts.run("table", table, "codes", "modulation", "isf", "fine_ends")
    if "table" in parts.values:
        parts["table"].save(folder / "bank_table.json")

    parts.run("wake", wake, "codes", "opening")
    parts.run("wake_errors", lambda: {read: parts["wake"][read] - parts["isf"]["settled"] for read in ("early", "late")},
              "wake", "isf")
    parts.run("wake_error", lambda: blocks.worse_wake_error(parts["wake_errors"]["early"],
                                                            parts["wake_errors"]["late"])[0], "wake_errors")
    parts.run("noise", noise, "isf")
    parts.run("coil", coil)
    parts.run("path", path)
    parts.run("stage_noise", stage_noise)
    parts.run("release", release)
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
            release_error_worst_s=parts["release"]["worst"], release_offset_s=parts["release"]["offset"],
            release_step_s=parts["release"]["step"], release_spread_s=parts["release"]["spread"],
            release_race_error_s=parts["release"]["race_error"],
            proportional_delay_s=parts["path"]["prop_delay"],
            prop_first_cycle_share=parts["isf"]["share"], wake_error_hz=parts["wake_error"], runs={"blocks": run_name})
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
        result = nonlinear.relock_time_s(params)
        note(f"relock worst at {result['worst_point']}")
        if result["missed"]:
            note(f"no held relock within the limit at {len(result['missed'])} points (release s, drift Hz, seed): "
                 + ", ".join(f"({release:.4g}, {drift:.4g}, {seed})" for release, drift, seed in result["missed"]))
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
    figures += block_figures(parts, run_name)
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


def block_figures(parts, run_name):
    """The block measurements that the DCO bench also makes, to be set beside its figures."""
    values, figures = parts.values, []
    if "codes" in values:
        codes = values["codes"]
        note(f"trim from the settled medium ends of band {codes['coarse']}: {codes['span']} counts, {codes['units']} "
             f"units, trim_fault {int(codes['trim_fault'])}, {run_name}")
        figures += [("trim_span_counts", codes["span"]), ("prop_units", codes["units"]),
                    ("trim_fault", int(codes["trim_fault"]))]
    if "modulation" in values:
        isf = values["isf"]
        note(f"held proportional step {isf['step'] / 1e3:.1f} kHz (stepped less held twin, {isf['window'][0] * 1e9:g} to "
             f"{isf['window'][1] * 1e9:g} ns after the bb edge); the first reference cycle after the units switch "
             f"({isf['switch_after_edge'] * 1e12:.0f} ps after the bb edge) carries {isf['share']:.3f} of its phase, a "
             f"kick of {isf['kick'] * 1e15:+.1f} fs (quiet stretch drifting {isf['quiet_drift'] * 1e15:+.1f} fs a cycle), "
             f"{run_name}")
        figures += [("prop_step_khz", isf["step"] / 1e3), ("prop_first_cycle_share", isf["share"]),
                    ("prop_kick_fs", isf["kick"] * 1e15)]
    if "wake_errors" in values and "wake_error" in values:
        wake, errors = values["wake"], values["wake_errors"]
        note(f"wake error {errors['early'] / 1e6:+.3f} MHz {wake['after'] * 1e9:g} ns after the wake and "
             f"{errors['late'] / 1e6:+.3f} MHz {wake['late_after'] * 1e9:.1f} ns after it (the bias filter's bypass opened "
             f"at {wake['opening'] * 1e9:.1f} ns), {wake['window'] * 1e9:g} ns windows against the settled twin with "
             f"its tail filter preset ({values['isf']['filter_offset'] * 1e6:+.1f} uV from its running value); relock "
             f"takes {values['wake_error'] / 1e6:+.3f} MHz, {run_name}")
        figures += [("wake_error_early_mhz", errors["early"] / 1e6), ("wake_error_late_mhz", errors["late"] / 1e6),
                    ("wake_error_mhz", values["wake_error"] / 1e6)]
    if "release" in values:
        released = values["release"]
        fits = ", ".join(f"code {code} {' '.join(f'{e * 1e12:.0f}' for e in errors)}"
                         for code, errors in list(released["fit_errors"].items()) + released["centre_runs"][:-1])
        note(f"first feedback edge against its reference edge (reference path, logic flop, release cell and "
             f"dividers on transistors, tank a 4.8 GHz stand-in), ps: {fits}; centring code {released['code']}: "
             f"{' '.join(f'{e * 1e12:.0f}' for e in released['errors'])}, worst {released['worst'] * 1e12:.1f} ps ("
             f"mean {released['mean'] * 1e12:+.1f} ps, sampled worst {released['sampled'] * 1e12:.1f} ps, half a DCO "
             f"period beyond the mean {(0.5 / TARGET_HZ + abs(released['mean'])) * 1e12:.1f} ps); "
             f"the model takes {released['offset'] * 1e12:.1f} ps at code 0, {released['step'] * 1e12:.2f} ps a code "
             f"and a {released['spread'] * 1e12:.0f} ps spread; {released['races']} races at the centring code "
             f"(more than a DCO period and {blocks.RACE_TOLERANCE * 1e12:g} ps above the lowest edge), raced errors "
             f"ps: {' '.join(f'{e * 1e12:.0f}' for e in released['raced']) or 'none'}, {run_name}")
        gaps = ", ".join(f"{low * 360:.1f} to {high * 360:.1f} deg" for low, high in released["gaps"])
        note(f"release phase sweep at code {released['code']} across the wrap ({gaps} of DCO phase): "
             f"{released['sweep_errors'].size} releases in {released['sweep_runs']} runs, at most "
             f"{released['sweep_spacing'] * 1e12:.2f} ps apart, within {released['sweep_missed'] * 1e12:.2f} ps of "
             f"their planned phases; errors ps by phase: "
             + " ".join(f"{phase * 360:.1f}:{error * 1e12:.0f}" for phase, error in
                        sorted(zip(released["sweep_phases"], released["sweep_errors"])))
             + f", {run_name}")
        figures += [("release_error_ps", released["worst"] * 1e12), ("release_code", released["code"]),
                    ("release_step_ps", released["step"] * 1e12), ("release_races", released["races"]),
                    ("release_sweep_releases", released["sweep_errors"].size)]
    if "path" in values:
        path = values["path"]
        note(f"proportional units switch {path['retime_delay'] * 1e9:.3f} ns after the falling reference edge, "
             f"{path['prop_delay'] * 1e9:.3f} ns after the rising one, which the model takes, {run_name}")
        figures += [("retime_delay_ns", path["retime_delay"] * 1e9), ("prop_delay_ns", path["prop_delay"] * 1e9)]
    return figures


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
        table, codes = values["table"], values["codes"]
        note(f"bank table: band bottoms {table.band_bottom_hz[0] / 1e9:.4f} to {table.band_bottom_hz[-1] / 1e9:.4f} GHz, "
             f"medium units {min(table.medium_unit_hz) / 1e6:.3f} to {max(table.medium_unit_hz) / 1e6:.3f} MHz "
             f"(span {table.medium_span_hz / 1e6:.2f} MHz, calibrated AC stretched by {codes['medium_scale']:.4f}), "
             f"fine unit {table.fine_unit_hz / 1e3:.2f} kHz from the settled fine ends ({codes['fine_unit_ac'] / 1e3:.2f} "
             f"kHz in calibrated AC); AC calibrated on band 0 and the lock band's medium ends, settled runs as the DCO "
             f"bench's")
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
             f"release worst {released['worst'] * 1e12:.1f} ps at code {released['code']}, {released['races']} races")
    note(f"{runs.count} ngspice runs, {time.time() - started:.0f} s wall for the blocks")


if __name__ == "__main__":
    sys.exit(main())
