import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / 'bench' / 'bbpd.py'
spec = importlib.util.spec_from_file_location('bbpd', BENCH)
bbpd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bbpd)


class FakeBench:
    """Decides bb = 1 for skews below a threshold that depends on the previous decision."""

    def __init__(self, offset_ps, hysteresis_ps=0.0, landing_ps=0.0):
        self.offset = offset_ps
        self.hysteresis = hysteresis_ps
        self.landing = landing_ps
        self.runs = 0

    def decide(self, skews):
        self.runs += 1
        # the bench's settle check: its cycle at -PRIME_PS must decide 1
        if -bbpd.PRIME_PS >= self.offset - 0.5 * self.hysteresis:
            raise bbpd.MeasureError('settle cycle decided 0')
        # skews land off plan by up to landing_ps, as the measured edges do
        skews = [s + self.landing * np.sin(7.0 * self.runs + i) for i, s in enumerate(skews)]
        last, decisions, previous = 1, [], []  # the settle cycles end on a 1
        for skew in skews:
            threshold = self.offset + (0.5 if last else -0.5) * self.hysteresis
            previous.append(last)
            last = 1 if skew < threshold else 0
            decisions.append(last)
        return list(skews), decisions, previous


# divider drive
def test_divider_drive_a_burst_and_release_per_fb_edge():
    fb = 7e-9 + np.arange(4) * bbpd.PERIOD + np.array([0.0, 50e-12, -60e-12, 0.0])
    clock, run = bbpd.divider_drive(fb, 150e-12, vdd='1.2')
    clock = np.array([[float(x) for x in p.split()] for p in clock]).T
    run = np.array([[float(x) for x in p.split()] for p in run]).T
    rises = bbpd.crossings(clock[0], clock[1], 0.6, 'rise')
    assert rises.size == 4 * bbpd.RELEASE_COUNT
    # the last count of each burst comes the divider's delay before its fb edge, at 2.4 GHz
    assert rises[bbpd.RELEASE_COUNT - 1::bbpd.RELEASE_COUNT] == pytest.approx(fb - 150e-12, abs=1e-16)
    assert np.diff(rises[:bbpd.RELEASE_COUNT]) == pytest.approx(1 / 2.4e9, rel=1e-9)
    releases = bbpd.crossings(run[0], run[1], 0.6, 'rise')
    holds = bbpd.crossings(run[0], run[1], 0.6, 'fall')
    firsts = rises[::bbpd.RELEASE_COUNT]
    assert np.all(releases < firsts) and np.all(holds > fb) and np.all(holds[:-1] < releases[1:])
    with pytest.raises(bbpd.MeasureError):
        bbpd.divider_drive(fb[::-1], 150e-12)
    with pytest.raises(bbpd.MeasureError):
        bbpd.divider_drive([3e-9], 150e-12)


def test_sweeps_aim_each_history():
    # the settle cycles end on a forced 1, so only the downward sweep needs its own prime
    plan = bbpd.sweeps({1: (-2.0, 2.0), 0: (-1.0, 1.0)}, 3)
    assert plan == [-1.0, 0.0, 1.0, bbpd.PRIME_PS, 0.5, 0.0, -0.5]
    assert bbpd.sweeps({1: (-2.0, 2.0), 0: (-1.0, 1.0)}, 3, settled={1}) == [bbpd.PRIME_PS, 0.5, 0.0, -0.5]


def test_sweeps_stop_at_the_resolution():
    # the last run takes half as many skews again, for skews that land off plan
    assert bbpd.inner_count(0.0, 1.0) == 5
    assert bbpd.inner_count(0.0, 0.4) == 2
    assert bbpd.inner_count(0.0, 0.1) == 2
    assert bbpd.inner_count(0.0, 2.0) == bbpd.SWEEP
    assert bbpd.inner_count(-50.0, 4.0) == bbpd.SWEEP
    plan = bbpd.sweeps({1: (1.0, 2.0), 0: (0.8, 1.2)})
    assert plan == pytest.approx([1 + k / 6 for k in range(1, 6)] + [bbpd.PRIME_PS, 0.8 + 0.8 / 3, 0.8 + 0.4 / 3])


# bb_prev
def test_previous_decision_check():
    assert bbpd.check_previous([1, 0, 0, 1], [0, 1, 0, 0]) == 3
    with pytest.raises(bbpd.MeasureError):
        bbpd.check_previous([1, 0, 0, 1], [0, 0, 0, 0])
    with pytest.raises(bbpd.MeasureError):
        bbpd.check_previous([1, 0, 0, 1], [1, 0, 0, 1])
    assert bbpd.check_previous([1], [0]) == 0
    with pytest.raises(bbpd.MeasureError):
        bbpd.check_previous([1, 0], [0])
    with pytest.raises(bbpd.MeasureError):
        bbpd.check_previous([], [])


def test_bank_ports_from_the_port_list(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('.subckt dco_prop_bank VDD VSS tap_p tap_n bb\n+ '
                       + ' '.join('p%d' % i for i in range(20)) + '\n.ends\n')
    nets = bbpd.bank_ports(netlist)
    assert nets[:5] == ['vdd', 'vss', 'vss', 'vss', 'bb']
    assert nets[5:].count('vdd') == 10 and len(nets) == 25
    netlist.write_text('.subckt dco_prop_bank VDD VSS tap_p tap_n bb en p0 p1\n.ends\n')
    with pytest.raises(bbpd.MeasureError):
        bbpd.bank_ports(netlist)


# decisions
def test_decisions_read_late_in_each_cycle():
    period = bbpd.PERIOD
    time = np.linspace(0.0, 3 * period, 3001)
    bb = np.where(time < 1.5 * period, 1.2, 0.0)
    assert bbpd.read_decisions(time, bb, [0.0, period], 1.2) == [1, 0]


def test_mid_level_bb_raises():
    period = bbpd.PERIOD
    time = np.linspace(0.0, 2 * period, 101)
    with pytest.raises(bbpd.MeasureError):
        bbpd.read_decisions(time, np.full(101, 0.6), [0.0], 1.2)


def test_sample_outside_waveform_raises():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(bbpd.MeasureError):
        bbpd.read_decisions(time, np.full(11, 1.2), [0.5e-9], 1.2)


# bracketing
def test_bracket_in_either_order():
    skews = [-10.0, -2.0, 3.0, 8.0]
    decisions = [1, 1, 0, 0]
    assert bbpd.bracket(skews, decisions) == (-2.0, 3.0)
    assert bbpd.bracket(skews[::-1], decisions[::-1]) == (-2.0, 3.0)


@pytest.mark.parametrize('decisions', [[1, 1, 1], [0, 0, 0]])
def test_no_bracket_raises(decisions):
    with pytest.raises(bbpd.MeasureError):
        bbpd.bracket([-5.0, 0.0, 5.0], decisions)


def test_inverted_sign_raises():
    # bb = 1 for a late fb would be a swapped detector or a swapped skew
    with pytest.raises(bbpd.MeasureError):
        bbpd.bracket([-5.0, 0.0, 5.0], [0, 0, 1])


def test_garbled_decisions_raise():
    with pytest.raises(bbpd.MeasureError):
        bbpd.bracket([-5.0, 5.0], [1, 0.5])
    with pytest.raises(bbpd.MeasureError):
        bbpd.bracket([-5.0, 5.0], [1])


# search
@pytest.mark.parametrize('offset', [2.37, -1.62, 0.0])
def test_search_finds_a_known_offset_with_its_sign(offset):
    found = bbpd.search(FakeBench(offset), log=lambda text: None)
    assert found == pytest.approx(offset, abs=bbpd.RESOLUTION_PS)


def test_search_averages_the_two_histories():
    found = bbpd.search(FakeBench(1.25, hysteresis_ps=0.8), log=lambda text: None)
    assert found == pytest.approx(1.25, abs=bbpd.RESOLUTION_PS)


def test_search_tolerates_skews_landing_off_plan():
    found = bbpd.search(FakeBench(-2.5, landing_ps=0.08), log=lambda text: None)
    assert found == pytest.approx(-2.5, abs=bbpd.RESOLUTION_PS)


def test_search_out_of_range_raises():
    with pytest.raises(bbpd.MeasureError):
        bbpd.search(FakeBench(500.0), log=lambda text: None)
    with pytest.raises(bbpd.MeasureError):
        bbpd.search(FakeBench(-80.0), log=lambda text: None)


def test_search_run_count():
    bench = FakeBench(0.37, hysteresis_ps=0.6)
    bbpd.search(bench, log=lambda text: None)
    assert bench.runs <= 3


# files and environment
def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(bbpd.MeasureError):
        bbpd.read_data(tmp_path / 'absent.txt')


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / 'waves.txt'
    path.write_text('time v(ref_clock) v(bb)\n' + '0 0 0\n' * 200)
    with pytest.raises(bbpd.MeasureError):
        bbpd.read_data(path)


def test_short_file_raises(tmp_path):
    path = tmp_path / 'waves.txt'
    path.write_text(' '.join(bbpd.COLUMNS) + '\n0 1.2 0 0 0 0\n1e-12 1.2 0 0 0 0\n')
    with pytest.raises(bbpd.MeasureError):
        bbpd.read_data(path)


def test_missing_environment_fails(monkeypatch):
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'):
        monkeypatch.delenv(name, raising=False)
    assert bbpd.main() != 0


class NoisyBench(FakeBench):
    """Decides at random within region_ps about the offset, as the detector did at one mismatch sample."""

    def __init__(self, offset_ps, region_ps):
        super().__init__(offset_ps)
        self.region = region_ps
        self.random = np.random.default_rng(3)

    def decide(self, skews):
        self.runs += 1
        decisions = []
        for skew in skews:
            if abs(skew - self.offset) < self.region / 2:
                decisions.append(int(self.random.integers(2)))
            else:
                decisions.append(1 if skew < self.offset else 0)
        previous = [1] + decisions[:-1]
        return list(skews), decisions, previous


def test_bracket_noisy_region_spans_it():
    # a 1 at -1.52 between 0s at -1.64 and -1.45, as at tt sample 8
    skews = [-4.0, -1.64, -1.52, -1.45, 0.0]
    assert bbpd.bracket(skews, [1, 0, 1, 0, 0]) == pytest.approx((-1.64, -1.52))
    assert bbpd.bracket(skews[::-1], [0, 0, 1, 0, 1]) == pytest.approx((-1.64, -1.52))


def test_bracket_region_too_wide_raises():
    with pytest.raises(bbpd.MeasureError):
        bbpd.bracket([-4.0, -2.0, -0.5, 0.0], [1, 0, 1, 0])


@pytest.mark.parametrize('offset', [-1.5, 1.2])
def test_search_noisy_region_gives_its_worse_end(offset):
    found = bbpd.search(NoisyBench(offset, 0.3), log=lambda text: None)
    # never nearer zero than the offset less the resolution, never beyond the region's far end
    assert abs(found) >= abs(offset) - bbpd.RESOLUTION_PS
    assert abs(found) <= abs(offset) + 0.15 + bbpd.RESOLUTION_PS
    assert np.sign(found) == np.sign(offset)
