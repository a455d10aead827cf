import sys

import pytest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402


def test_figures_of_one_bench_and_corner():
    output = ("dco slow_cold: fmin_ghz=4.61, fmax_ghz=4.95, band_overlap=0.4\n"
              "dco fast_hot_low: fmin_ghz=4.9\n"
              "Not a sign-off.\n")
    assert crossings.figures_from(output, "dco", "slow_cold") == {"fmin_ghz": (4.61, 4.61),
                                                                   "fmax_ghz": (4.95, 4.95),
                                                                   "band_overlap": (0.4, 0.4)}
    assert crossings.figures_from(output, "dco", "fast_hot_low") == {"fmin_ghz": (4.9, 4.9)}


def test_exponents_and_signs():
    values = crossings.figures_from("bbpd slow_cold: offset_ps=-1.5e0, x=2E-3", "bbpd", "slow_cold")
    assert values == {"offset_ps": (-1.5, -1.5), "x": (0.002, 0.002)}


def test_samples_give_their_range():
    output = "bbpd slow_cold mismatch: offset_ps=-2.5..-1(sigma 1.06), runs=3\n"
    assert crossings.figures_from(output, "bbpd", "slow_cold") == {"offset_ps": (-2.5, -1.0), "runs": (3.0, 3.0)}
    assert crossings.figures_from("bbpd slow_cold: offset_ps=-2.5..-1..4", "bbpd", "slow_cold") == {}


def test_garbled_output_gives_no_figures():
    assert crossings.figures_from("dco slow_cold: crashed\nTraceback", "dco", "slow_cold") == {}
    assert crossings.figures_from("", "dco", "slow_cold") == {}


def test_limits_both_sides():
    assert crossings.verdicts({"fmin_ghz": (4.70, 4.70)}) == ["fmin_ghz 4.7 (limit  to 4.68)"]
    assert crossings.verdicts({"fmin_ghz": (4.60, 4.60)}) == []
    assert crossings.verdicts({"pulse_phase_deg": (-21, -21)}) and crossings.verdicts({"pulse_phase_deg": (21, 21)})
    assert crossings.verdicts({"pulse_phase_deg": (19.9, 19.9)}) == []
    assert crossings.verdicts({"unlisted": (1e9, 1e9)}) == []


def test_a_range_misses_at_either_end():
    assert crossings.verdicts({"offset_ps": (-3.5, 1.0)}) == ["offset_ps -3.5 to 1 (limit -3 to 3)"]
    assert crossings.verdicts({"offset_ps": (-1.0, 3.5)}) == ["offset_ps -1 to 3.5 (limit -3 to 3)"]
    assert crossings.verdicts({"offset_ps": (-2.9, 2.9)}) == []


def test_a_missed_row_keeps_its_figures_and_a_broken_run_has_none():
    missed = ("dco fast_hot_low: fmin_ghz=4.6271, pulse_phase_deg=-35.021\n"
              "row dco_pulse_phase, missed on the schematic: -35.021 deg (at least -20, at most 20)\n")
    entry = crossings.outcome(missed, "dco", "fast_hot_low")
    assert entry["ok"] and crossings.verdicts(entry["values"]) == ["pulse_phase_deg -35.021 (limit -20 to 20)"]
    broken = "pj slow_cold: the command of bench pj exited with 1: pj bench: ngspice exit code 1\n"
    assert not crossings.outcome(broken, "pj", "slow_cold")["ok"]
    sampled = "bbpd slow_cold mismatch: 1 of 2 runs failed: the command of bench bbpd exited with 1\n"
    assert not crossings.outcome(sampled, "bbpd", "slow_cold")["ok"]
    assert not crossings.outcome("", "dco", "slow_cold")["ok"]


def test_table_only_needs_the_kept_output(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.run("dco", "slow_cold", tmp_path, rerun=False)
    (tmp_path / "slow_cold_dco.out").write_text("dco slow_cold: fmin_ghz=4.29\n")
    assert crossings.run("dco", "slow_cold", tmp_path, rerun=False)["values"] == {"fmin_ghz": (4.29, 4.29)}
