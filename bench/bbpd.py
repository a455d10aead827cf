#!/usr/bin/env python3
"""Bang-bang detector timing offset by a bracketing search of the feedback-to-reference skew."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, numbered_ports, read_wrdata, run_ngspice,  # noqa: E402
                     subckt_ports, run_niced)

REF_HZ = 150e6
PERIOD = 1.0 / REF_HZ
DIVIDE = 16

# search
# A 2 ps first grid over the +-3 ps row, then at most four skews a side a run: a threshold inside
# the grid is bracketed to 0.25 ps in three sweep runs, the last with two skews a side. The settle cycle, at -PRIME_PS, is the first
# sweep's forced 1.
SETTLE_CYCLES = 1
SWEEP = 4
FIRST_SKEWS_PS = [-4.0, -2.0, 0.0, 2.0, 4.0]
PRIME_PS = 50.0
RESOLUTION_PS = 0.25
# Near its threshold the detector's decision is noisy: 1s above 0s over up to 0.27 ps (tt sample 8).
# Such a region counts as the threshold; its worse end is the figure, and one wider than a third
# of the row's 3 ps is no threshold.
NOISE_REGION_PS = 1.0
MAX_RUNS = 7
TAIL_CYCLES = 0.6  # the last decision is read 0.95 of a period after its edge, some 0.55 cycle on

# trtol=50, and xtrtol=50 for any XSPICE part, leave the 4 ps maximum in charge, at which the
# detector's threshold holds. The error control had cut the step to a median of 1.6 ps at fast.
STEP_S = 4e-12
REF_EDGE_FULL = 187.5e-12  # 0-100 % of a 150 ps 10-90 edge
BUFFER_DELAY_GUESS = 120e-12  # the calibration run measures the edges

# Each fb edge is the 11th count of tspc_div16 after its release, which holds at count 5, and a
# hold after the edge sets the count again for the next cycle, so the divider runs a burst of 11
# counts a cycle and never the whole 16. The clock edges have 30 ps and about the resistance of the
# cml_to_cmos output inverter.
CLOCK_EDGE_FULL = 37.5e-12
CLOCK_SOURCE_OHM = 600
CLOCK_PERIOD_S = 1 / 2.4e9
RELEASE_COUNT = 11
RELEASE_LEAD_S = 0.5e-9
HOLD_AFTER_S = 0.6e-9  # fb stays high in hold
START_S = 3e-9  # the first cycle's burst and release come before its fb edge
DIVIDER_DELAY_GUESS = 540e-12  # clk edge to fb edge at tt; the calibration run measures it

# top-level wires and the logic's inputs
BB_WIRE_F = 20e-15
LOGIC_INPUT_F = 5e-15
FB_WIRE_F = 15e-15
CLOCK_LOGIC_WIRE_F = 10e-15

COLUMNS = ['time', 'v(vdd)', 'v(ref_clock)', 'v(fb)', 'v(bb)', 'v(bb_prev)']


def read_decisions(time, bb, ref_rising, vdd):
    """Logic level of bb late in each cycle, for the decision made at each given ref rising edge."""
    time = np.asarray(time, dtype=float)
    decisions = []
    for edge in ref_rising:
        at = edge + 0.95 * PERIOD
        if at < time[0] or at > time[-1]:
            raise MeasureError('sample time %.4g s lies outside the waveform' % at)
        level = float(np.interp(at, time, bb))
        if level > 0.9 * vdd:
            decisions.append(1)
        elif level < 0.1 * vdd:
            decisions.append(0)
        else:
            raise MeasureError('%.4f V is not a clean logic level at %.4g s' % (level, at))
    return decisions


def check_previous(bb, bb_prev):
    """bb_prev in each cycle must equal bb of the cycle before."""
    bb, bb_prev = list(bb), list(bb_prev)
    if len(bb) != len(bb_prev) or not bb:
        raise MeasureError('bb and bb_prev need equal lengths of one cycle or more')
    wrong = [k for k in range(1, len(bb)) if bb_prev[k] != bb[k - 1]]
    if wrong:
        raise MeasureError('bb_prev differs from the previous bb in cycles %s' % wrong)
    return len(bb) - 1


def bracket(skews, decisions, tolerance_ps=NOISE_REGION_PS):
    """(lo, hi) with bb = 1 at lo and bb = 0 at hi, next to each other; bb = 1 means fb early.

    Where 1s lie above 0s, (lo, hi) spans that noisy region instead."""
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


def divider_drive(fb_rise_times, divider_delay, vdd='{vdd}'):
    """PWL points of the divider clock and of run: one release and a burst of RELEASE_COUNT clock
    edges, the last of them divider_delay before the fb edge, for each fb edge.

    divider_delay is one delay or one for each fb edge."""
    fb = np.asarray(fb_rise_times, dtype=float)
    delays = np.broadcast_to(np.asarray(divider_delay, dtype=float), fb.shape)
    burst = (RELEASE_COUNT - 1) * CLOCK_PERIOD_S
    if fb.size < 1 or np.any(np.diff(fb) <= RELEASE_LEAD_S + burst + HOLD_AFTER_S + np.max(delays)):
        raise MeasureError('fb edges must be increasing and a reference period apart')
    if fb[0] - delays[0] - burst - RELEASE_LEAD_S < 0.2e-9:
        raise MeasureError('the first fb edge comes too early for its release')
    half = CLOCK_EDGE_FULL / 2
    clock, run = ['0 0'], ['0 0']
    for edge, delay in zip(fb, delays):
        last = edge - delay
        for count in range(RELEASE_COUNT):
            rise = last - (RELEASE_COUNT - 1 - count) * CLOCK_PERIOD_S
            clock += ['%.12e 0' % (rise - half), '%.12e %s' % (rise + half, vdd),
                      '%.12e %s' % (rise + CLOCK_PERIOD_S / 2 - half, vdd),
                      '%.12e 0' % (rise + CLOCK_PERIOD_S / 2 + half)]
        release, hold = last - burst - RELEASE_LEAD_S, edge + HOLD_AFTER_S
        run += ['%.12e 0' % (release - half), '%.12e %s' % (release + half, vdd),
                '%.12e %s' % (hold - half, vdd), '%.12e 0' % (hold + half)]
    return clock, run


def bank_ports(netlist):
    """Ports of dco_prop_bank, with half its units enabled; bb drives the bank's bb port."""
    ports = subckt_ports(netlist, 'dco_prop_bank')
    units = numbered_ports(ports, 'p')
    nets = []
    for port in ports:
        name = port.lower()
        if name in ('vdd', 'vss'):
            nets.append(name)
        elif name in ('tap_p', 'tap_n'):
            nets.append('vss')
        elif name == 'bb':
            nets.append('bb')
        elif name.startswith('p') and name[1:].isdigit():
            nets.append('vdd' if int(name[1:]) < units // 2 else 'vss')
        else:
            raise MeasureError('dco_prop_bank has an unknown port %s' % port)
    return nets


def write_deck(header, netlist, clock, run, ref_cycles):
    start = START_S
    ref = ['0 0.4']
    for k in range(ref_cycles):
        t0 = start + k * PERIOD
        # falling mid-crossing of ref_in at t0 + T/2 + edge/2 gives the ref_clock rising edge
        ref += ['%.12e 0' % t0, '%.12e 0.8' % (t0 + REF_EDGE_FULL),
                '%.12e 0.8' % (t0 + PERIOD / 2), '%.12e 0' % (t0 + PERIOD / 2 + REF_EDGE_FULL)]
    stop = start + (ref_cycles - 1 + TAIL_CYCLES) * PERIOD
    lines = ['bang-bang detector offset step',
             '.include %s' % header,
             '.include %s' % netlist,
             'vdd vdd 0 {vdd}',
             'vss vss 0 0',
             '',
             '* reference into the buffer, its divider on ref_clock',
             'vsource ref_source 0 pwl(' + ' '.join(ref) + ')',
             'rsource ref_source ref_in 50',
             'xbuffer vdd vss ref_in ref_clock ref_buffer',
             'xdivider vdd vss ref_clock clock_logic logic_clock_div',
             'cwire_clock_logic clock_logic vss %g' % CLOCK_LOGIC_WIRE_F,
             '',
             '* fb from the feedback divider, released for a burst of counts a cycle',
             'vrun run 0 pwl(' + ' '.join(run) + ')',
             'vclock clock_source 0 pwl(' + ' '.join(clock) + ')',
             'rclock clock_source clock_div %g' % CLOCK_SOURCE_OHM,
             'xdiv16 vdd vss clock_div run fb tspc_div16',
             'xtap vdd vss fb count_tap counter_div2',
             'cwire_fb fb vss %g' % FB_WIRE_F,
             '',
             '* detector, bb into the proportional bank and the logic',
             'xdetector vdd vss ref_clock fb bb bb_prev bang_bang_detector',
             'xprop ' + ' '.join(bank_ports(netlist)) + ' dco_prop_bank',
             'cwire_bb bb vss %g' % (BB_WIRE_F + LOGIC_INPUT_F),
             'cload_bb_prev bb_prev vss %g' % LOGIC_INPUT_F,
             '',
             '.options method=trap reltol=1e-4 trtol=50 xtrtol=50 klu',
             '.tran %g %.12e 0 %g' % (STEP_S, stop, STEP_S),
             '.control',
             'run',
             'set wr_singlescale',
             'set wr_vecnames',
             'option numdgt=12',
             'wrdata DATA_FILE ' + ' '.join(COLUMNS[1:]),
             '.endc',
             '.end', '']
    return '\n'.join(lines), stop


def read_data(path):
    columns = read_wrdata(path, COLUMNS)
    if columns['time'].size < 100:
        raise MeasureError('waveform file %s is short' % path)
    return columns


def ref_edges(time, ref_clock, vdd):
    return crossings(time, ref_clock, vdd / 2, 'rise')


class Bench:
    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.runs = 0
        self.cpu_s = 0.0
        self.nominal_edges = None
        self.divider_delay = DIVIDER_DELAY_GUESS
        self.cycle_delays = None
        self.previous_checked = 0

    def delays(self, count):
        """Divider delay of each cycle as the last run measured it, its last value beyond."""
        if self.cycle_delays is None:
            return np.full(count, self.divider_delay)
        known = self.cycle_delays[:count]
        return np.append(known, np.full(count - known.size, known[-1]))

    def learn_delays(self, fb_at, fb_plan):
        # The divider's first counts after the start are slower (by 2.5 ps in the second cycle and
        # 0.15 ps in the third at tt), so each cycle keeps its own delay.
        self.cycle_delays = self.delays(len(fb_plan)) + (np.asarray(fb_at) - np.asarray(fb_plan))
        self.divider_delay = float(np.median(self.cycle_delays))

    def simulate(self, fb_plan, cycles):
        self.runs += 1
        clock, run = divider_drive(fb_plan, self.delays(len(fb_plan)))
        text, stop = write_deck(self.header, self.netlist, clock, run, cycles)
        data, cpu_s = run_ngspice(self.folder, 'step%02d' % self.runs, text)
        self.cpu_s += cpu_s
        wave = read_data(data)
        if wave['time'][-1] < stop * 0.999:
            raise MeasureError('simulation %s stopped at %.4g s' % (data, wave['time'][-1]))
        return wave

    def calibrate(self):
        """A short run that measures the reference edges and the divider's delay for the search."""
        cycles = 3
        nominal = START_S + PERIOD / 2 + REF_EDGE_FULL / 2 + BUFFER_DELAY_GUESS + np.arange(cycles) * PERIOD
        fb_plan = nominal[:-1]
        wave = self.simulate(fb_plan, cycles)
        vdd = float(np.median(wave['v(vdd)']))
        chosen = self._reference_edges(wave, vdd, nominal)
        self.nominal_edges = np.append(chosen, chosen[-1] + PERIOD)
        fb_at = self._feedback_edges(wave, vdd, fb_plan)
        self.learn_delays(fb_at, fb_plan)
        # the drift of the reference edges over the run, which the search leaves to the measurement
        return float(np.ptp(chosen - PERIOD * np.arange(chosen.size)))

    def _reference_edges(self, wave, vdd, nominal):
        measured = ref_edges(wave['time'], wave['v(ref_clock)'], vdd)
        if measured.size == 0:
            raise MeasureError('no ref_clock rising edge found')
        chosen = []
        for k in range(nominal.size - 1):
            nearest = measured[np.argmin(np.abs(measured - nominal[k]))]
            if abs(nearest - nominal[k]) > PERIOD / 4:
                raise MeasureError('ref_clock edge of cycle %d missing' % k)
            chosen.append(nearest)
        return np.array(chosen)

    def _feedback_edges(self, wave, vdd, fb_plan):
        fb_edges = crossings(wave['time'], wave['v(fb)'], vdd / 2, 'rise')
        if fb_edges.size != len(fb_plan):
            raise MeasureError('%d fb edges for %d cycles' % (fb_edges.size, len(fb_plan)))
        return fb_edges

    def decide(self, skews_ps):
        """One run: settle cycles, then one cycle for each skew in the order given.

        Returns the skews as measured at the detector's inputs, the decisions, and the decision
        before each (bb_prev), which sets the threshold that the skew was tested against.
        """
        cycles = SETTLE_CYCLES + len(skews_ps) + 1
        edges = START_S + PERIOD / 2 + REF_EDGE_FULL / 2 + BUFFER_DELAY_GUESS + np.arange(cycles) * PERIOD
        if self.nominal_edges is not None:
            # measured edges where the last run had them, a period apart beyond
            known = self.nominal_edges[:cycles]
            edges = np.append(known, known[-1] + PERIOD * np.arange(1, cycles - known.size + 1))
        plan = [(-PRIME_PS if (SETTLE_CYCLES - k) % 2 else PRIME_PS) for k in range(SETTLE_CYCLES)]
        plan += list(skews_ps)
        fb_plan = np.array([edges[k] + plan[k] * 1e-12 for k in range(len(plan))])
        wave = self.simulate(fb_plan, cycles)
        time = wave['time']
        vdd = float(np.median(wave['v(vdd)']))

        chosen = self._reference_edges(wave, vdd, edges)
        fb_at = self._feedback_edges(wave, vdd, fb_plan)
        if np.max(np.abs(fb_at - fb_plan)) > PERIOD / 4:
            raise MeasureError('an fb edge lies over a quarter period from its plan')

        # every decision and bb_prev after the first cycle, whose bb_prev is the reset state
        every = [None] + read_decisions(time, wave['v(bb)'], chosen[1:], vdd)
        previous = [None] + read_decisions(time, wave['v(bb_prev)'], chosen[1:], vdd)
        self.previous_checked += check_previous(every[1:], previous[1:])
        # each settle decision read from bb_prev one cycle on, the first cycle's too
        for k in range(SETTLE_CYCLES):
            if previous[k + 1] != (1 if plan[k] < 0 else 0):
                raise MeasureError('settle cycle %d decided %d for a %+.0f ps skew' % (k, previous[k + 1], plan[k]))
        tests = range(SETTLE_CYCLES, len(plan))
        actual = [(fb_at[k] - chosen[k]) * 1e12 for k in tests]

        # the next run places fb against the edges and the divider delay measured in this one
        self.nominal_edges = np.append(chosen, chosen[-1] + PERIOD)
        self.learn_delays(fb_at, fb_plan)
        return actual, [every[k] for k in tests], [previous[k] for k in tests]


def inner_count(lo, hi):
    """Skews inside a bracket: SWEEP, or in the last run enough to reach the resolution where the
    skews land up to a third of a step off plan, at most twice SWEEP."""
    width = hi - lo
    if width > (SWEEP + 1) * RESOLUTION_PS * 1.5:
        return SWEEP
    return min(max(math.ceil(1.5 * width / RESOLUTION_PS - 1e-6) - 1, 2), 2 * SWEEP)


def sweeps(brackets, count=None, settled=()):
    """Skews of one run: upward through the bracket after a 1, which the last settle cycle forces;
    a 0 forced, then downward through the bracket after a 0. Below its threshold a skew decides 1,
    so each sweep keeps the history it is aimed at until it crosses its threshold. A settled side
    is left out."""
    def points(before):
        span = brackets[before]
        if len(span) != 2:
            return list(span)
        return inner_skews(span[0], span[1], count or inner_count(*span))

    plan = []
    if 1 not in settled:
        plan += points(1)
    if 0 not in settled:
        plan += [PRIME_PS] + points(0)[::-1]
    return plan


def search(bench, log=print):
    """Thresholds after a 1 and after a 0, each bracketed to RESOLUTION_PS; the offset is their mean,
    moved away from zero by the mean half-width of the two brackets.

    A side is settled when its bracket is that narrow, or when its decisions overlap in a noisy
    region no wider than NOISE_REGION_PS, which then stands for the bracket."""
    # the settle cycle's -PRIME_PS, checked to decide 1, bounds both thresholds from below
    found = {1: ([-PRIME_PS], [1]), 0: ([-PRIME_PS], [1])}
    brackets = {1: list(FIRST_SKEWS_PS), 0: list(FIRST_SKEWS_PS)}
    if hasattr(bench, 'calibrate'):
        drift = bench.calibrate()
        log('calibration: divider delay %.1f ps, reference period drift %.2f ps' % (bench.divider_delay * 1e12, drift * 1e12))
    settled = set()
    while len(settled) < 2:
        if bench.runs >= MAX_RUNS:
            raise MeasureError('no convergence to %.3f ps in %d runs' % (RESOLUTION_PS, MAX_RUNS))
        skews, decisions, history = bench.decide(sweeps(brackets, settled=settled))
        for skew, decision, before in zip(skews, decisions, history):
            found[before][0].append(skew)
            found[before][1].append(decision)
        for before in (1, 0):
            tried, taken = found[before]
            if not tried:
                raise MeasureError('no decision after a %d' % before)
            lo, hi = bracket(tried, taken)
            brackets[before] = (lo, hi)
            ones = [s for s, d in zip(tried, taken) if d == 1]
            zeros = [s for s, d in zip(tried, taken) if d == 0]
            if hi - lo <= RESOLUTION_PS or max(ones) > min(zeros):
                settled.add(before)
            inside = sorted((s, d) for s, d in zip(tried, taken) if abs(s) < PRIME_PS - 1)
            log('run %d after %d: ' % (bench.runs, before) + ' '.join('%+.3f:%d' % pair for pair in inside))
    thresholds = {before: 0.5 * (lo + hi) for before, (lo, hi) in brackets.items()}
    spans = {before: 0.5 * (hi - lo) for before, (lo, hi) in brackets.items()}
    centre = 0.5 * (thresholds[1] + thresholds[0])
    # the bracket's or noisy region's worse end: noise never brings the figure nearer zero
    worse = centre + math.copysign(0.5 * (spans[1] + spans[0]), centre)
    log('threshold after 1: %.3f +- %.3f ps, after 0: %.3f +- %.3f ps, hysteresis %.3f ps; offset %.3f ps, '
        'worse end %.3f ps' % (thresholds[1], spans[1], thresholds[0], spans[0], thresholds[1] - thresholds[0],
                               centre, worse))
    return worse


def main():
    run_niced()  # off the loop bench's serial chain
    missing = [name for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR') if not os.environ.get(name)]
    if missing:
        print('error: environment lacks ' + ' '.join(missing), file=sys.stderr)
        return 2
    folder = Path(os.environ['SIGNOFF_DIR']) / ('bbpd_seed_%s' % os.environ.get('SIGNOFF_SEED', 'none'))
    bench = Bench(os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'], folder)
    try:
        offset = search(bench, log=lambda text: print(text, file=sys.stderr))
    except MeasureError as problem:
        print('error: %s' % problem, file=sys.stderr)
        return 1
    print('offset_ps = %.3f' % offset)
    print('bbpd bench: %d runs, %.0f s CPU, bb_prev matched the previous bb in all %d cycles, '
          'divider delay %.1f ps' % (bench.runs, bench.cpu_s, bench.previous_checked, bench.divider_delay * 1e12),
          file=sys.stderr)
    return 0


if __name__ == '__main__':
    sys.exit(main())
