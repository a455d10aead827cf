#!/usr/bin/env python3
"""Bang-bang detector timing offset by a bracketing search of the feedback-to-reference skew."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

REF_HZ = 150e6
PERIOD = 1.0 / REF_HZ
SETTLE_CYCLES = 6
DECISIONS = 10
FIRST_SKEWS_PS = [-60.0, -25.0, -8.0, 8.0, 25.0, 60.0]
PRIME_PS = 50.0
RESOLUTION_PS = 0.05
NOISE_FLOOR_PS = 0.2  # skews land within about 0.1 ps of plan, and decisions scatter by some 0.03 ps
MAX_RUNS = 8
FB_EDGE_FULL = 50e-12  # 0-100 % of a 40 ps 10-90 edge
REF_EDGE_FULL = 187.5e-12  # 0-100 % of a 150 ps 10-90 edge
BUFFER_DELAY_GUESS = 140e-12  # first run only; later runs use the measured edges


class MeasureError(Exception):
    pass


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError('time and value must be equal 1-D arrays of two or more points')
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError('waveform holds a non-finite sample')
    if np.any(np.diff(time) <= 0):
        raise MeasureError('time is not strictly increasing')
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, at):
    time = np.asarray(time, dtype=float)
    if at < time[0] or at > time[-1]:
        raise MeasureError('sample time %.4g s lies outside the waveform' % at)
    return float(np.interp(at, time, value))


def read_decisions(time, bb, ref_rising, vdd):
    """Logic level of bb late in each cycle, for the decision made at each given ref rising edge."""
    decisions = []
    for edge in ref_rising:
        level = level_at(time, bb, edge + 0.95 * PERIOD)
        if level > 0.9 * vdd:
            decisions.append(1)
        elif level < 0.1 * vdd:
            decisions.append(0)
        else:
            raise MeasureError('bb at %.4f V is not a clean logic level at %.4g s' % (level, edge + 0.95 * PERIOD))
    return decisions


def bracket(skews, decisions, tolerance_ps=NOISE_FLOOR_PS):
    """(lo, hi) with bb = 1 at lo and bb = 0 at hi, next to each other; bb = 1 means fb early."""
    if len(skews) != len(decisions) or not skews:
        raise MeasureError('skews and decisions differ in length or are empty')
    if any(d not in (0, 1) for d in decisions):
        raise MeasureError('a decision is not 0 or 1')
    pairs = sorted(zip(skews, decisions))
    ones = [s for s, d in pairs if d == 1]
    zeros = [s for s, d in pairs if d == 0]
    if not ones or not zeros:
        raise MeasureError('the skews do not bracket the offset (all decisions %d)' % decisions[0])
    lo, hi = max(ones), min(zeros)
    if lo > hi:
        if lo - hi > tolerance_ps:
            raise MeasureError('decisions are not monotonic in skew over %.3f ps' % (lo - hi))
        return hi, lo
    return lo, hi


def inner_skews(lo, hi, count):
    step = (hi - lo) / (count + 1)
    return [lo + step * (i + 1) for i in range(count)]


def write_deck(path, header, netlist, fb_mid_times, ref_cycles, data_file):
    start = 1e-9
    ref = ['0 0.4']
    for k in range(ref_cycles):
        t0 = start + k * PERIOD
        # falling mid-crossing of ref_in at t0 + T/2 + edge/2 gives the ref_clock rising edge
        ref += ['%.6e 0' % t0, '%.6e 0.8' % (t0 + REF_EDGE_FULL),
                '%.6e 0.8' % (t0 + PERIOD / 2), '%.6e 0' % (t0 + PERIOD / 2 + REF_EDGE_FULL)]
    fb = ['0 0']
    for mid in fb_mid_times:
        fb += ['%.6e 0' % (mid - FB_EDGE_FULL / 2), '%.6e {vdd}' % (mid + FB_EDGE_FULL / 2),
               '%.6e {vdd}' % (mid + PERIOD / 2 - FB_EDGE_FULL / 2), '%.6e 0' % (mid + PERIOD / 2 + FB_EDGE_FULL / 2)]
    stop = start + ref_cycles * PERIOD
    lines = ['bang-bang detector offset step',
             '.include %s' % header,
             '.include %s' % netlist,
             'vdd vdd 0 {vdd}',
             'vsource ref_source 0 pwl(' + ' '.join(ref) + ')',
             'rsource ref_source ref_in 50',
             'vfb fb 0 pwl(' + ' '.join(fb) + ')',
             'xbuffer vdd 0 ref_in ref_clock ref_buffer',
             'xdivider vdd 0 ref_clock clock_logic logic_clock_div',
             'xdetector vdd 0 ref_clock fb bb bb_prev bang_bang_detector',
             'cload_bb bb 0 45f',
             'cload_bb_prev bb_prev 0 5f',
             'cload_clock_logic clock_logic 0 5f',
             '.options method=trap reltol=1e-4',
             '.tran 2p %.6e 0 5p' % stop,
             '.control',
             'run',
             'set wr_singlescale',
             'set wr_vecnames',
             'option numdgt=12',
             'wrdata %s v(vdd) v(ref_clock) v(fb) v(bb)' % data_file,
             '.endc',
             '.end', '']
    Path(path).write_text('\n'.join(lines))
    return stop


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError('no waveform file %s' % path)
    with path.open() as handle:
        names = handle.readline().split()
    if names != ['time', 'v(vdd)', 'v(ref_clock)', 'v(fb)', 'v(bb)']:
        raise MeasureError('unexpected waveform columns %s' % names)
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 100:
        raise MeasureError('waveform file %s is short or malformed' % path)
    return data


def ref_edges(time, ref_clock, vdd):
    return crossings(time, ref_clock, vdd / 2, rising=True)


class Bench:
    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.runs = 0
        self.nominal_edges = None

    def simulate(self, fb_mid_times, cycles):
        self.runs += 1
        run_dir = self.folder / ('step%02d' % self.runs)
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / 'bbpd_step.sp'
        data_file = run_dir / 'waves.txt'
        stop = write_deck(deck, self.header, self.netlist, fb_mid_times, cycles, data_file.name)
        result = subprocess.run(['ngspice', '-b', deck.name], cwd=run_dir, capture_output=True, text=True)
        (run_dir / 'run.log').write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError('ngspice failed in %s' % run_dir)
        for line in (result.stdout + result.stderr).splitlines():
            if line.lower().startswith('error') or 'timestep too small' in line.lower():
                raise MeasureError('ngspice reported "%s" in %s' % (line.strip(), run_dir))
        data = read_data(data_file)
        if data[-1, 0] < stop * 0.999:
            raise MeasureError('simulation in %s stopped at %.4g s' % (run_dir, data[-1, 0]))
        return data

    def decide(self, skews_ps, history):
        """One run: settle cycles, then per test a priming cycle that fixes the previous decision.

        history[i] is the decision forced just before test i (1: fb 50 ps early, 0: 50 ps late).
        Every slot is two cycles, so each test sees the divider on ref_clock in the same state.
        """
        if len(history) != len(skews_ps):
            raise MeasureError('one history value is needed per skew')
        cycles = SETTLE_CYCLES + 2 * len(skews_ps) + 1
        if self.nominal_edges is None:
            edges = 1e-9 + PERIOD / 2 + REF_EDGE_FULL / 2 + BUFFER_DELAY_GUESS + np.arange(cycles) * PERIOD
        else:
            edges = self.nominal_edges
        test_cycles = [SETTLE_CYCLES + 2 * i + 1 for i in range(len(skews_ps))]
        plan = [(-50.0 if k % 2 else 50.0) for k in range(SETTLE_CYCLES)]
        for skew, before in zip(skews_ps, history):
            plan += [-PRIME_PS if before else PRIME_PS, skew]
        fb_mid = [edges[k] + plan[k] * 1e-12 for k in range(len(plan))]
        data = self.simulate(fb_mid, cycles)
        time, vdd_wave, ref_clock, fb, bb = data.T
        vdd = float(np.median(vdd_wave))
        measured = ref_edges(time, ref_clock, vdd)
        nominal = 1e-9 + PERIOD / 2 + REF_EDGE_FULL / 2 + BUFFER_DELAY_GUESS + np.arange(cycles) * PERIOD
        chosen = []
        for k in range(cycles - 1):
            if len(measured) == 0:
                raise MeasureError('no ref_clock rising edge found')
            nearest = measured[np.argmin(np.abs(measured - nominal[k]))]
            if abs(nearest - nominal[k]) > PERIOD / 4:
                raise MeasureError('ref_clock edge of cycle %d missing' % k)
            chosen.append(nearest)
        chosen = np.array(chosen)
        fb_edges = crossings(time, fb, vdd / 2, rising=True)
        actual = []
        for k in test_cycles:
            fb_edge = fb_edges[np.argmin(np.abs(fb_edges - chosen[k]))]
            actual.append((fb_edge - chosen[k]) * 1e12)
        primes = read_decisions(time, bb, chosen[[k - 1 for k in test_cycles]], vdd)
        if primes != list(history):
            raise MeasureError('a priming cycle decided %s, expected %s' % (primes, list(history)))
        decisions = read_decisions(time, bb, chosen[test_cycles], vdd)
        # the next run places fb against the edges measured in this one
        self.nominal_edges = np.append(chosen, chosen[-1] + PERIOD)
        return actual, decisions


def search(bench, log=print):
    """Thresholds after a 1 and after a 0, each bracketed to RESOLUTION_PS; the offset is their mean."""
    grid = FIRST_SKEWS_PS
    skews, decisions = bench.decide(grid + grid, [1] * len(grid) + [0] * len(grid))
    brackets = {}
    for before, part in ((1, slice(0, len(grid))), (0, slice(len(grid), 2 * len(grid)))):
        log('run %d after %d: ' % (bench.runs, before) + ' '.join('%+.3f:%d' % p for p in sorted(zip(skews[part], decisions[part]))))
        brackets[before] = bracket(skews[part], decisions[part])
    settled = {before: hi - lo <= RESOLUTION_PS for before, (lo, hi) in brackets.items()}
    while not all(settled.values()):
        if bench.runs >= MAX_RUNS:
            raise MeasureError('no convergence to %.3f ps in %d runs' % (RESOLUTION_PS, MAX_RUNS))
        plan, history = [], []
        for before in (1, 0):
            if settled[before]:
                continue
            lo, hi = brackets[before]
            points = inner_skews(lo, hi, DECISIONS // 2)
            plan += points
            history += [before] * len(points)
        tried, found = bench.decide(plan, history)
        for before in (1, 0):
            if settled[before]:
                continue
            pick = [i for i, h in enumerate(history) if h == before]
            part_skews = [tried[i] for i in pick]
            part_found = [found[i] for i in pick]
            log('run %d after %d: ' % (bench.runs, before) + ' '.join('%+.3f:%d' % p for p in sorted(zip(part_skews, part_found))))
            lo, hi = brackets[before]
            if not any(lo < s < hi for s in part_skews):
                # the plan can no longer split a bracket this narrow
                if hi - lo > NOISE_FLOOR_PS:
                    raise MeasureError('no skew of run %d fell inside the bracket %.3f to %.3f ps' % (bench.runs, lo, hi))
                settled[before] = True
                continue
            brackets[before] = bracket(part_skews + [lo, hi], part_found + [1, 0], NOISE_FLOOR_PS)
            lo, hi = brackets[before]
            settled[before] = hi - lo <= RESOLUTION_PS
    thresholds = {before: 0.5 * (lo + hi) for before, (lo, hi) in brackets.items()}
    log('threshold after 1: %.3f ps, after 0: %.3f ps, hysteresis %.3f ps'
        % (thresholds[1], thresholds[0], thresholds[1] - thresholds[0]))
    return 0.5 * (thresholds[1] + thresholds[0])


def main():
    missing = [name for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR') if not os.environ.get(name)]
    if missing:
        print('error: environment lacks ' + ' '.join(missing), file=sys.stderr)
        return 2
    folder = Path(os.environ['SIGNOFF_DIR']) / ('bbpd_seed_%s' % os.environ.get('SIGNOFF_SEED', 'none'))
    bench = Bench(os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'], folder)
    try:
        offset = search(bench)
    except MeasureError as problem:
        print('error: %s' % problem, file=sys.stderr)
        return 1
    print('offset_ps = %.3f' % offset)
    return 0


if __name__ == '__main__':
    sys.exit(main())
