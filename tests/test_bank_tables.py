import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import bank_tables  # noqa: E402
from model.plant import BankTable  # noqa: E402

CELL = """* a cell
.subckt cell a b
XM1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u  ; one finger
+ ng=1

XC1 a VSS cap_cmim w=2u l=2u
.ends cell
"""


# the committed tables against the netlists
@pytest.mark.parametrize("corner", bank_tables.CORNERS)
def test_committed_tables_come_from_the_netlists(corner):
    table = json.loads((bank_tables.CASES / f"bank_{corner}.json").read_text())
    assert table.get("netlist_hash") == bank_tables.netlist_hash(), (
        f"tests/cases/bank_{corner}.json was made from other netlists than spice/ holds now; run "
        f"python3 {bank_tables.GENERATOR} --run and commit the tables (comments and blank lines do not count)")
    assert table["name"] == corner and bank_tables.GENERATOR in table["generated"]
    assert f"--corner {corner}" in table["run"]
    BankTable.from_dict(table)


# netlist text and hash
def test_netlist_lines_drop_comments_and_join_continuations():
    assert bank_tables.netlist_lines(CELL) == [
        ".subckt cell a b", "XM1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "XC1 a VSS cap_cmim w=2u l=2u", ".ends cell"]
    with pytest.raises(bank_tables.TableError):
        bank_tables.netlist_lines("+ ng=1\n")


def hash_of(tmp_path, files):
    folder = tmp_path / "spice"
    folder.mkdir(exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    for name, text in files.items():
        (folder / name).write_text(text)
    return bank_tables.netlist_hash(folder, layout=None)


def test_hash_sees_the_layout_script_but_not_its_comments(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text(CELL)
    script = tmp_path / "banks.py"
    script.write_text("width = 1.75\n")
    first = bank_tables.netlist_hash(tmp_path / "spice", layout=script)
    assert first != bank_tables.netlist_hash(tmp_path / "spice", layout=None)
    script.write_text("# strap\n\nwidth = 1.75\n")
    assert bank_tables.netlist_hash(tmp_path / "spice", layout=script) == first
    script.write_text("width = 1.64\n")
    assert bank_tables.netlist_hash(tmp_path / "spice", layout=script) != first
    with pytest.raises(bank_tables.TableError):
        bank_tables.netlist_hash(tmp_path / "spice", layout=tmp_path / "missing.py")


def test_hash_keeps_comment_edits_and_sees_values_and_names(tmp_path):
    first = hash_of(tmp_path, {"cell.spice": CELL})
    assert hash_of(tmp_path, {"cell.spice": "* new comment\n\n" + CELL.replace("; one finger", "; 1 finger")}) == first
    assert hash_of(tmp_path, {"cell.spice": CELL.replace("w=2u", "w=4u")}) != first
    assert hash_of(tmp_path, {"other.spice": CELL}) != first
    assert hash_of(tmp_path, {"cell.spice": CELL, "coil.spice": "L1 a b 1n\n"}) != first
    with pytest.raises(bank_tables.TableError):
        hash_of(tmp_path, {})


def test_run_netlists_must_match_the_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text(CELL)
    run = tmp_path / "run" / "netlists"
    run.mkdir(parents=True)
    (run / "cell.schematic.spice").write_text(CELL.replace("w=1u l=0.13u  ; one finger\n+ ng=1", "w=1u l=0.13u ng=1"))
    (run / "bank.spice").write_text("* bank, extracted by Magic\n.subckt bank a b\n.ends bank\n")
    bank_tables.check_run_netlists(tmp_path / "run", tmp_path / "spice", drawn=("bank",))
    with pytest.raises(bank_tables.TableError, match="no extracted netlist"):
        bank_tables.check_run_netlists(tmp_path / "run", tmp_path / "spice", drawn=("bank", "other_bank"))
    with pytest.raises(bank_tables.TableError, match="simulated as its schematic"):
        bank_tables.check_run_netlists(tmp_path / "run", tmp_path / "spice", drawn=("bank", "cell"))
    (run / "cell.schematic.spice").write_text(CELL.replace("w=2u", "w=3u"))
    with pytest.raises(bank_tables.TableError, match="not made from this tree"):
        bank_tables.check_run_netlists(tmp_path / "run", tmp_path / "spice", drawn=("bank",))
    with pytest.raises(bank_tables.TableError):
        bank_tables.check_run_netlists(tmp_path / "empty", tmp_path / "spice", drawn=("bank",))


# a run's table
def plain_table(name="tt", bottom_hz=4.70e9, step_hz=20e6):
    return {"name": name, "run": "made up for a test", "band_bottom_hz": [bottom_hz + step_hz * k for k in range(32)],
            "medium_unit_hz": [2e6] * 31, "fine_unit_hz": 60e3, "fine_units": 95, "prop_unit_hz": 25e3}


def test_find_table_takes_exactly_one(tmp_path):
    with pytest.raises(bank_tables.TableError):
        bank_tables.find_table(tmp_path)
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "bank_table.json").write_text("{}")
    assert bank_tables.find_table(tmp_path) == tmp_path / "a" / "bank_table.json"
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "bank_table.json").write_text("{}")
    with pytest.raises(bank_tables.TableError):
        bank_tables.find_table(tmp_path)


def test_corner_table_names_run_generator_and_hash(tmp_path):
    path = tmp_path / "bank_table.json"
    path.write_text(json.dumps(dict(plain_table(), lock_codes={"coarse": 5})))
    table = bank_tables.corner_table("tt", path, "the run", "abc")
    assert table["run"] == "the run" and table["netlist_hash"] == "abc" and table["lock_codes"] == {"coarse": 5}
    assert bank_tables.GENERATOR in table["generated"] and table["band_bottom_hz"][1] == 4.72e9


@pytest.mark.parametrize("change", [
    dict(name="slow"), dict(fine_unit_hz=-1.0), dict(medium_unit_hz=[2e6] * 30), dict(trim_fault=True)])
def test_corner_table_refuses_a_wrong_or_garbled_table(tmp_path, change):
    path = tmp_path / "bank_table.json"
    path.write_text(json.dumps(dict(plain_table(), **change)))
    with pytest.raises(bank_tables.TableError):
        bank_tables.corner_table("tt", path, "the run", "abc")
    path.write_text("{not json")
    with pytest.raises(bank_tables.TableError):
        bank_tables.corner_table("tt", path, "the run", "abc")


# tracking range
def test_tracking_room_known_answer():
    table = BankTable.from_dict(plain_table())
    room = bank_tables.tracking_room(table, 3, 8, 150e6)
    # band 3 from 4.76 GHz: 40 MHz below 4.8 GHz plus half of 8 units of 25 kHz, and 62 MHz of medium
    # and 5.7 MHz of fine above the bottom
    assert room["up_hz"] == pytest.approx(40.1e6, abs=1)
    assert room["down_hz"] == pytest.approx(62e6 + 5.7e6 - 0.1e6 - 40e6, abs=1)


def test_tracking_range_takes_the_least_in_either_order(monkeypatch):
    table = BankTable.from_dict(plain_table())
    bands = {150.0e6: 3, 150.1e6: 4}
    monkeypatch.setattr(bank_tables, "lock_codes", lambda table, reference, seed: (bands[reference], 0, 0, 8))
    for order in ((150.0e6, 150.1e6), (150.1e6, 150.0e6)):
        result = bank_tables.tracking_range(table, order)
        # band 4 leaves 20 MHz less below the lock point at 150 MHz, and 3.2 MHz more at 150.1 MHz
        assert result["up_reference_hz"] == 150.1e6 and result["up_coarse"] == 4
        assert result["up_hz"] == pytest.approx(40.1e6 - 20e6 + 3.2e6, abs=1)
        assert result["down_reference_hz"] == 150.0e6 and result["down_coarse"] == 3
        assert result["fine_half_span_hz"] == pytest.approx(2.85e6)


def test_lock_codes_on_a_plain_table_and_a_reference_out_of_reach():
    table = BankTable.from_dict(plain_table())
    coarse, medium, fine, units = bank_tables.lock_codes(table, 150e6)
    centre = table.frequency(coarse, medium, fine, units, 0) - units * table.prop_unit_hz / 2
    assert abs(centre - 4.8e9) < 3 * table.fine_unit_hz
    with pytest.raises(bank_tables.TableError):
        bank_tables.lock_codes(table, 130e6)
