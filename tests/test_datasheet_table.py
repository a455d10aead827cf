import sys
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
        (tmp_path / corner / "command.log").write_text(f"jtf_bw_mhz_ref1000fs = {value}\n")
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
                    "DCO bench, schematic | missed |")


def test_sampled_rows_are_judged_at_typical_only():
    sampled = dict(ROW, samples=8)
    assert datasheet_table.judged_corners(sampled) == ["tt"]
    assert datasheet_table.judged_corners(dict(ROW, corners=["tt"])) == ["tt"]
    assert datasheet_table.judged_corners(ROW) == ["tt", "slow", "fast"]
    line = datasheet_table.markdown({"dco_prop_step": {"tt": [200.0]}}, [sampled], set())[2]
    assert "| 200 |  |  |" in line
