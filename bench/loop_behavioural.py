"""Behavioural closed loop at tt around the control RTL in d_cosim."""
import argparse
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cosim import OUTPUTS, compile_rtl, cosim_lines  # noqa: E402
from measure import MeasureError, crossings, phase_errors, read_wrdata, settled  # noqa: E402

VDD = 1.2
REFERENCE = 150e6
DIVIDE = 32
DCO = DIVIDE * REFERENCE
EDGE = 100e-12                 # reference 0 to 100 %
LOGIC_DELAY = 150e-12          # ref rising edge to clock_logic
FIRST_EDGE = 20e-9             # first reference rising edge at mid-swing

# DCO gains
COARSE_STEP = 30e6
MEDIUM_STEP = 2e6
FINE_STEP = 60e3
PROP_STEP = 25e3

WIDTHS = dict(OUTPUTS)
PRESETS = dict(PRESET_COARSE=16, PRESET_MEDIUM=16, PRESET_FINE=WIDTHS["fine"] // 2, PRESET_PROP_UNITS=8,
               RUN_DELAY=2)
SETTLING_BAND = 1.5e-12        # about the final mean, after the step
HOLD_CYCLES = 50
HOLD_BOUND = 10e-12


def _pwl(points):
    lines, row = [], []
    for time, value in points:
        row.append(f"{time:.12e} {value:g}")
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return lines


def clock_points(first, period, cycles, step_time, step, edge, duty_high):
    """PWL corners of a clock whose rising edges cross mid-swing at first + k * period, later by
    step from the first edge after step_time; duty_high is the time from a rise to the next fall."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        mid = first + k * period
        if mid > step_time:
            mid += step
        rise = mid - edge / 2
        fall = rise + duty_high
        points += [(rise, 0.0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0.0)]
    return points


def deck(vvp, stop, step_time, step, phase, frequency, prop_units):
    """The loop deck: behavioural DCO, dividers and detector, RTL in d_cosim."""
    period = 1 / REFERENCE
    cycles = int((stop - FIRST_EDGE) / period) + 2
    reference = clock_points(FIRST_EDGE, period, cycles, step_time, step, EDGE, period / 2)
    logic = clock_points(FIRST_EDGE + LOGIC_DELAY, 2 * period, cycles // 2 + 1, step_time, step, 50e-12, period)

    # frequency less 32 x reference, Hz
    coarse = "+".join(f"{COARSE_STEP * 2 ** i:g}*v(c{i})" for i in range(5))
    medium = "+".join(f"v(m{i})" for i in range(WIDTHS["medium"]))
    fine = "+".join(f"v(f{i})" for i in range(WIDTHS["fine"]))
    prop = "+".join(f"v(p{i})" for i in range(WIDTHS["prop_enable"]))
    offset = (frequency + PROP_STEP * prop_units / 2 - COARSE_STEP * PRESETS["PRESET_COARSE"]
              - MEDIUM_STEP * PRESETS["PRESET_MEDIUM"] - FINE_STEP * PRESETS["PRESET_FINE"])

    lines = [
        "vantank behavioural loop",
        ".options method=trap reltol=1e-4",
        f".param vdd={VDD}",
        "",
        "* supplies and controls",
        "vreset reset_n 0 pwl(0 0 10n 0 10.1n {vdd})",
        "vstandby standby 0 0",
        "",
        "* reference and logic clock, shifted together by the step",
        "vref ref 0 pwl(",
        *_pwl(reference), "+ )",
        "vclock clock_logic 0 pwl(",
        *_pwl(logic), "+ )",
        f"vshift shift 0 pwl(0 0 {step_time:.12e} 0 {step_time + 10e-12:.12e} {step * 1e12:g})",
        "",
        "* DCO phase less the reference's, in DCO cycles, from divider release",
        f"bfrequency frequency 0 v=({coarse})/{{vdd}}+{MEDIUM_STEP:g}*({medium})/{{vdd}}"
        f"+{FINE_STEP:g}*({fine})/{{vdd}}-{PROP_STEP:g}*v(bb)/{{vdd}}*({prop})/{{vdd}}+{offset:g}",
        "bphase 0 dco_phase i=v(frequency)*v(run)/{vdd}",
        f"cphase dco_phase 0 1 ic={phase * DCO:g}",
        "",
        "* dividers: fb rises at the reference edge less the lead, count_tap at half the rate",
        f"bfb fb 0 v={{vdd}}*0.5*(1+tanh(5*sin(2*pi*({REFERENCE:g}*(time-{FIRST_EDGE:g})+v(dco_phase)/32))))",
        f"btap count_tap 0 v={{vdd}}*0.5*(1+tanh(5*sin(pi*({REFERENCE:g}*(time-{FIRST_EDGE:g})+v(dco_phase)/32))))",
        "",
        "* feedback lead on the reference in ps, and the detector's input",
        f"blead lead 0 v=v(dco_phase)/{DCO:g}*1e12+v(shift)",
        "bearly early 0 v={vdd}*0.5*(1+tanh(v(lead)/0.01))",
        "",
        "* detector: sample on the ref rising edge, retime on the falling edge, one cycle older",
        "adetect_adc [ref early] [d_ref d_early] detect_adc",
        "ainvert d_ref d_ref_b detect_inverter",
        "asample d_early d_ref null null d_sample null detect_flop",
        "aretime d_sample d_ref_b null null d_bb null detect_flop",
        "aolder d_bb d_ref_b null null d_bb_prev null detect_flop",
        "adetect_dac [d_bb d_bb_prev] [bb bb_prev] detect_dac",
        ".model detect_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model detect_inverter d_inverter(rise_delay=10p fall_delay=10p)",
        ".model detect_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0)",
        ".model detect_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
        "",
    ]
    nodes_in = dict(clock_logic="clock_logic", reset_n="reset_n", standby="standby", bb_prev="bb_prev", bb="bb",
                    count_tap="count_tap")
    nodes_out = dict(coarse="c", medium="m", fine="f", prop_enable="p", dco_enable="en", divider_run="run",
                     lock="lock")
    lines += cosim_lines(vvp, nodes_in, nodes_out, "vdd")
    lines += [
        "",
        f".tran 5p {stop:.6e} 0 25p uic",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(ref) v(fb) v(lead) v(lock) v(run)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample(time, value, at):
    """value interpolated at the times at, all of which must lie inside the waveform."""
    time, value, at = (np.asarray(x, float) for x in (time, value, at))
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and value must be one-dimensional, of equal length, time increasing")
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(at))):
        raise MeasureError("values that are not finite")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample times outside the waveform")
    return np.interp(at, time, value)


def lock_held(time, flag, level, end):
    """(first rise of flag, whether it stays above level from then to end); (None, False) if it never rises."""
    rises = crossings(time, flag, level, "rise")
    falls = crossings(time, flag, level, "fall")
    if end > time[-1] or end <= time[0]:
        raise MeasureError("end lies outside the waveform")
    if rises.size == 0:
        return None, False
    first = rises[0]
    return first, bool(np.all((falls <= first) | (falls > end)))


def settling(edge_times, errors, step_time, band, cycles=HOLD_CYCLES):
    """Time from step_time to the last reference edge whose phase error lies outside band about the
    mean of the last cycles errors."""
    edge_times, errors = np.asarray(edge_times, float), np.asarray(errors, float)
    if edge_times.shape != errors.shape or edge_times.ndim != 1:
        raise MeasureError("edge times and errors must be one-dimensional and of equal length")
    after = edge_times > step_time
    if after.sum() < 2 * cycles:
        raise MeasureError(f"{after.sum()} edges after the step, {2 * cycles} needed")
    final = errors[-cycles:].mean()
    outside = np.nonzero(after & (np.abs(errors - final) > band))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= errors.size - cycles:
        raise MeasureError("phase error still outside the band in the last cycles")
    return edge_times[outside[-1]] - step_time


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, default=None)
    parser.add_argument("--stop-ns", type=float, default=10000)
    parser.add_argument("--phase-ps", type=float, default=50, help="initial feedback lead")
    parser.add_argument("--frequency-khz", type=float, default=300, help="initial DCO error")
    parser.add_argument("--step-ps", type=float, default=5)
    parser.add_argument("--start-gear", type=int, choices=(0, 1, 2), default=1, help="0 acquire, 1 track, 2 boost")
    args = parser.parse_args()

    run_dir = args.run_dir or Path(tempfile.mkdtemp(prefix="loop_behavioural_", dir="/tmp"))
    run_dir.mkdir(parents=True, exist_ok=True)
    stop = args.stop_ns * 1e-9
    period = 1 / REFERENCE
    # step between a falling edge and the next rising edge near the middle
    step_time = FIRST_EDGE + np.ceil((stop / 2 - FIRST_EDGE) / period) * period - period / 4
    step = args.step_ps * 1e-12

    vvp = compile_rtl(run_dir, dict(PRESETS, START_GEAR=args.start_gear))
    (run_dir / "loop.cir").write_text(deck(vvp, stop, step_time, step, args.phase_ps * 1e-12,
                                           args.frequency_khz * 1e3, PRESETS["PRESET_PROP_UNITS"]))
    waves = run_dir / "waves.txt"
    if waves.exists():
        waves.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log_text = (run_dir / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log_text.lower():
        raise SystemExit(f"ngspice failed, see {run_dir / 'run.log'}")

    data = read_wrdata(waves, ["time", "v(ref)", "v(fb)", "v(lead)", "v(lock)", "v(run)"])
    time = data["time"]
    reference = crossings(time, data["v(ref)"], VDD / 2, "rise")
    feedback = crossings(time, data["v(fb)"], VDD / 2, "rise")
    release = crossings(time, data["v(run)"], VDD / 2, "rise")
    if release.size != 1:
        raise MeasureError("divider_run did not rise once")
    reference = reference[(reference > release[0] + 2 / REFERENCE) & (reference < time[-1] - 1 / REFERENCE)]
    late = phase_errors(reference, feedback)

    # the edge measurement and the integrated lead must agree
    lead = sample(time, data["v(lead)"], reference) * 1e-12
    if np.max(np.abs(late + lead)) > 0.1e-12:
        raise MeasureError(f"edge phase error and integrated lead differ by {np.max(np.abs(late + lead)):.3g} s")

    lock_time, held = lock_held(time, data["v(lock)"], VDD / 2, time[-1])
    hold, mean, spread = settled(late, HOLD_CYCLES, HOLD_BOUND)
    locked = lock_time is not None and lock_time < step_time and held and hold
    settle = settling(reference, late, step_time, SETTLING_BAND) if locked else float("nan")

    print(f"locked = {int(locked)}")
    print(f"lock_ns = {lock_time * 1e9 if lock_time is not None else float('nan'):.1f}")
    print(f"settling_ns = {settle * 1e9:.1f}")
    print(f"last {HOLD_CYCLES} cycles: mean {mean * 1e12:.2f} ps, spread {spread * 1e12:.2f} ps;"
          f" ngspice cpu {cpu:.1f} s; run folder {run_dir}")
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
