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

    def decide(self, skews, history):
        self.runs += 1
        # skews land off plan by up to landing_ps, as the measured edges do
        skews = [s + self.landing * np.sin(7.0 * self.runs + i) for i, s in enumerate(skews)]
        decisions = []
        for skew, before in zip(skews, history):
            threshold = self.offset + (0.5 if before else -0.5) * self.hysteresis
            decisions.append(1 if skew < threshold else 0)
        return list(skews), decisions


# edge times
def test_rising_crossing_of_a_ramp():
    time = np.linspace(0.0, 100e-12, 101)
    value = np.clip((time - 40e-12) / 20e-12, 0.0, 1.0) * 1.2
    assert bbpd.crossings(time, value, 0.6, rising=True) == pytest.approx([50e-12], abs=1e-15)
    assert len(bbpd.crossings(time, value, 0.6, rising=False)) == 0


def test_falling_and_rising_edges_are_told_apart():
    time = np.linspace(0.0, 20e-9, 20001)
    value = 0.6 - 0.6 * np.cos(2 * np.pi * 150e6 * time)
    rising = bbpd.crossings(time, value, 0.6, rising=True)
    falling = bbpd.crossings(time, value, 0.6, rising=False)
    period = 1 / 150e6
    assert rising[0] == pytest.approx(period / 4, abs=1e-14)
    assert falling[0] == pytest.approx(3 * period / 4, abs=1e-14)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, period), abs=1e-14)


@pytest.mark.parametrize('time, value', [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float('nan'), 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_raise(time, value):
    with pytest.raises(bbpd.MeasureError):
        bbpd.crossings(time, value, 0.5)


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
    assert found == pytest.approx(-2.5, abs=0.1)


def test_search_out_of_range_raises():
    with pytest.raises(bbpd.MeasureError):
        bbpd.search(FakeBench(500.0), log=lambda text: None)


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
    path.write_text('time v(vdd) v(ref_clock) v(fb) v(bb)\n0 1.2 0 0 0\n')
    with pytest.raises(bbpd.MeasureError):
        bbpd.read_data(path)


def test_missing_environment_fails(monkeypatch):
    for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'):
        monkeypatch.delenv(name, raising=False)
    assert bbpd.main() != 0
