import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import datasheet_table  # noqa: E402

LOG = """model bench: lock 89.4 us
jtf_bw_mhz = 2.16387
jtf_bw_mhz_ref500fs = 4.98281
jtf_bw_mhz_ref4000fs = 0.89504
wake_error_mhz = 0.204265
"""


def test_bandwidth_lines_known_answer():
    assert datasheet_table.bandwidth_against_jitter(LOG) == {500: 4.98281, 4000: 0.89504}


def test_garbled_or_missing_bandwidth_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.bandwidth_against_jitter(LOG.replace("4.98281", "none"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.bandwidth_against_jitter(LOG.replace("0.89504", "-0.9"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.bandwidth_against_jitter("jtf_bw_mhz = 2.1\n")


def test_table_keeps_each_corner_in_its_column(tmp_path):
    for corner, value in (("tt", "2.5"), ("slow", "3.1"), ("fast", "1.9")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(
            f"jtf_bw_mhz_ref500fs = 6.5\njtf_bw_mhz_ref1000fs = {value}\njtf_bw_mhz_ref4000fs = 0.9\n")
    lines = datasheet_table.jitter_table(tmp_path, "run x")
    row = lines[lines.index("   * - 1") + 1:]
    assert row[:3] == ["     - 2.5", "     - 3.1", "     - 1.9"]
    (tmp_path / "fast" / "command.log").unlink()
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.jitter_table(tmp_path, "run x")


ROW = {"name": "dco_prop_step", "figure": "dco.prop_step_khz", "min": 160, "max": 240, "unit": "kHz",
       "about": "proportional step after trim"}


def test_state_of_a_row_both_ways():
    assert datasheet_table.state(ROW, {"tt": [200.0], "fast": [239.0]}, set()) == "met"
    assert datasheet_table.state(ROW, {"tt": [241.0], "fast": [200.0]}, set()) == "missed"
    assert datasheet_table.state(ROW, {"tt": [200.0], "fast": [159.0]}, {"vantank:spec:dco_prop_step"}) == "missed, pending"
    assert datasheet_table.state(ROW, {}, {"vantank:spec:dco_prop_step"}) == "not built, pending"


def test_markdown_row_keeps_corners_in_order():
    values = {"dco_prop_step": {"tt": [227.0], "slow": [228.3], "fast": [150.0]}}
    line = datasheet_table.markdown(values, [ROW], set())[2]
    assert line == ("| dco_prop_step | proportional step after trim (kHz) | 160 to 240 | 227 | 228.3 | 150 | "
                    "DCO bench, extracted banks | missed |")


def test_sampled_rows_are_judged_at_typical_only():
    sampled = dict(ROW, samples=8)
    assert datasheet_table.judged_corners(sampled) == ["tt"]
    assert datasheet_table.judged_corners(dict(ROW, corners=["tt"])) == ["tt"]
    assert datasheet_table.judged_corners(ROW) == ["tt", "slow", "fast"]
    line = datasheet_table.markdown({"dco_prop_step": {"tt": [200.0]}}, [sampled], set())[2]
    assert "| 200 |  |  |" in line


def test_rows_carry_their_conditions():
    for name in ("jtf_bandwidth", "jitter", "jitter_stretch"):
        assert "1.2 ps rms of reference jitter" in datasheet_table.figure_words(dict(ROW, name=name, about="x"))
    for name in ("lock_typical", "lock_corners"):
        assert "lock flag from the settling run" in datasheet_table.figure_words(dict(ROW, name=name, about="x"))
    assert datasheet_table.figure_words(ROW) == "proportional step after trim"


def falling(scale):
    """Bandwidth as 2.5 MHz at 1 ps over the jitter, times scale."""
    return {jitter: scale * 2.5e3 / jitter for jitter in (500, 1000, 1500, 2000, 4000)}


def test_holding_range_known_answer():
    # 1/jitter: 4 MHz at 0.625 ps and 1.5 MHz at 1.667 ps
    least, most = datasheet_table.holding_range({"tt": falling(1.0)}, 1.5, 4.0)
    assert least == pytest.approx(625.0) and most == pytest.approx(2500 / 1.5)


def test_holding_range_narrowest_over_corners_in_either_order():
    corners = {"tt": falling(1.0), "slow": falling(1.2)}
    expected = (1.2 * 625.0, 2500 / 1.5)
    assert datasheet_table.holding_range(corners, 1.5, 4.0) == pytest.approx(expected)
    assert datasheet_table.holding_range(dict(reversed(corners.items())), 1.5, 4.0) == pytest.approx(expected)


def test_holding_range_needs_bracketing_and_falling_figures():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.holding_range({"tt": falling(3.0)}, 1.5, 4.0)      # 1.875 MHz at 4 ps, still inside
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.holding_range({"tt": falling(0.5)}, 1.5, 4.0)      # 2.5 MHz at 0.5 ps, inside at the start
    rising = {jitter: 1e-3 * jitter for jitter in (500, 1000, 4000)}
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.holding_range({"tt": rising}, 1.5, 4.0)


def test_table_states_the_range(tmp_path):
    for corner in ("tt", "slow", "fast"):
        (tmp_path / corner).mkdir()
        lines = [f"jtf_bw_mhz_ref{jitter}fs = {value:.6g}" for jitter, value in falling(1.0).items()]
        (tmp_path / corner / "command.log").write_text("\n".join(lines) + "\n")
    text = "\n".join(datasheet_table.jitter_table(tmp_path, "run x"))
    assert "from 0.62 to 1.67 ps rms" in text


def test_own_rows_follow_the_specification_rows(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/vantank.limits.toml").write_text(
        '[[spec]]\nname = "a"\nfigure = "dco.a"\nmax = 1\n\n[[spec]]\nname = "b"\nfigure = "pj.b"\nmax = 2\n')
    (tmp_path / "signoff/vantank.toml").write_text('[[spec]]\nname = "own"\nfigure = "model.own"\nmax = 3\n')
    rows = datasheet_table.spec_rows(tmp_path)
    assert [row["name"] for row in rows] == ["a", "b", "own"]
    (tmp_path / "signoff/vantank.toml").write_text('include = "x"\n')
    assert [row["name"] for row in datasheet_table.spec_rows(tmp_path)] == ["a", "b"]
    (tmp_path / "signoff/vantank.toml").write_text('[[spec]\nname = ')
    with pytest.raises(tomllib.TOMLDecodeError):
        datasheet_table.spec_rows(tmp_path)


def test_row_source_before_the_bench_source():
    assert datasheet_table.source({"name": "release_error", "figure": "model.release_error_ps"}).startswith("model bench's release")
    assert datasheet_table.source({"name": "release_race", "figure": "model.release_races"}) \
        == "model bench's release phase sweep, schematic cells"
    assert datasheet_table.source({"name": "lock_time", "figure": "model.lock_us"}) == datasheet_table.SOURCE["model"]
