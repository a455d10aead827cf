#!/usr/bin/env python3
"""Bank tables of the logic bench from DCO bench runs, and the tracking range that calibration leaves.

Usage: python3 bench/bank_tables.py --run                   (the DCO bench at tt, slow and fast, one at a time)
       python3 bench/bank_tables.py --from tt=DIR slow=DIR fast=DIR   (folders of such runs of this tree)
       python3 bench/bank_tables.py --tracking              (tracking range from the committed tables)
"""
import argparse
import datetime
import hashlib
import json
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic_mirror  # noqa: E402
from model.plant import DIVIDE, BankTable, Plant, PlantError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CASES = ROOT / "tests" / "cases"
SPICE = ROOT / "spice"
LAYOUT = ROOT / "layout" / "dco_banks.py"
GENERATOR = "bench/bank_tables.py"
HASH_RULE = ("sha256 over the files under spice/ in name order, each as its path and its lines with comment "
             "lines, end-of-line comments (from ' ;' or ' $ ') and blank lines left out, so that an edit of "
             "comments alone keeps the hash, then over the bank layout script's lines with blank and '#' "
             "lines left out, because the drawn banks are simulated from their extraction")
# 20 kHz of reference is 0.64 MHz at the DCO, a fifth of a trim count
TRACKING_REFERENCES_HZ = tuple(147e6 + 0.02e6 * step for step in range(301))


class TableError(RuntimeError):
    pass


# netlists
def netlist_lines(text):
    """The lines of a SPICE file that the simulator reads, comments and blank lines left out and
    continuation lines joined to the line they continue."""
    kept = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        for marker in (" ;", "\t;", " $ ", "\t$ "):
            if marker in stripped:
                stripped = stripped[:stripped.index(marker)]
        stripped = " ".join(stripped.split())
        if stripped.startswith("+"):
            if not kept:
                raise TableError("a continuation line opens the netlist")
            kept[-1] = f"{kept[-1]} {stripped[1:].strip()}".rstrip()
        elif stripped:
            kept.append(stripped)
    return kept


def netlist_hash(folder=SPICE, layout=LAYOUT):
    folder = Path(folder)
    files = sorted(path for path in folder.rglob("*") if path.is_file())
    if not files:
        raise TableError(f"no netlist under {folder}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(folder).as_posix().encode() + b"\n")
        for line in netlist_lines(path.read_text()):
            digest.update(line.encode() + b"\n")
    if layout is not None:
        try:
            text = Path(layout).read_text()
        except OSError as error:
            raise TableError(f"no bank layout script: {error}") from error
        digest.update(b"layout\n")
        for line in text.splitlines():
            if line.strip() and not line.strip().startswith("#"):
                digest.update(line.rstrip().encode() + b"\n")
    return digest.hexdigest()


DRAWN = ("dco_coarse_bank", "dco_medium_bank", "dco_fine_bank", "dco_prop_bank")


def check_run_netlists(run_dir, folder=SPICE, drawn=DRAWN):
    """A run's copies of the cells must read as spice/CELL.spice does (netlists/CELL.schematic.spice),
    and each drawn bank must have been simulated from its extraction (netlists/CELL.spice)."""
    copies = sorted(Path(run_dir).rglob("netlists/*.schematic.spice"))
    if not copies:
        raise TableError(f"no cell netlists under {run_dir}")
    for copy in copies:
        cell = copy.name.removesuffix(".schematic.spice")
        if cell in drawn:
            raise TableError(f"{copy}: the drawn bank {cell} was simulated as its schematic")
        source = Path(folder) / f"{cell}.spice"
        if not source.is_file():
            raise TableError(f"{copy} has no source {source}")
        if netlist_lines(copy.read_text()) != netlist_lines(source.read_text()):
            raise TableError(f"{copy} differs from {source}: the run was not made from this tree")
    for cell in drawn:
        extracted = sorted(Path(run_dir).rglob(f"netlists/{cell}.spice"))
        if len(extracted) != 1 or "extracted" not in extracted[0].read_text().split("\n", 1)[0]:
            raise TableError(f"{run_dir}: no extracted netlist of the drawn bank {cell}")


# tables
def find_table(run_dir):
    """The one bank_table.json a DCO bench run wrote under run_dir."""
    found = sorted(Path(run_dir).rglob("bank_table.json"))
    if len(found) != 1:
        raise TableError(f"{len(found)} bank_table.json under {run_dir}, expected one")
    return found[0]


def corner_table(corner, table_path, run, hash_value):
    """The committed table of one corner: the run's table with its run, generator and netlist hash."""
    try:
        data = json.loads(Path(table_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {table_path}: {error}") from error
    if not isinstance(data, dict) or data.get("name") != corner:
        raise TableError(f"{table_path} is not a table of corner {corner}")
    if data.get("trim_fault"):
        raise TableError(f"{table_path}: the DCO bench's trim set trim_fault")
    try:
        BankTable.from_dict(data)
    except PlantError as error:
        raise TableError(f"{table_path}: {error}") from error
    table = {"name": corner, "run": run,
             "generated": f"by {GENERATOR} from the run's bank_table.json; regenerate, do not edit",
             "netlist_hash": hash_value, "netlist_hash_rule": HASH_RULE}
    table.update({key: value for key, value in data.items() if key not in table})
    return table


def run_dco_bench(corner, out):
    command = ["signoff", "sim", "signoff/vantank.toml", "dco", "--corner", corner, "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    # signoff sim also exits non-zero for a row the run missed; the table stands if the run wrote it
    if result.returncode:
        print(f"the DCO bench at {corner} exited {result.returncode}; its table is taken if it wrote one",
              flush=True)
    return " ".join(command)


def write_tables(folders, commands, hash_value, date):
    for corner in CORNERS:
        check_run_netlists(folders[corner])
    for corner in CORNERS:
        run = (f"{commands[corner]}, extracted banks and schematic blocks, {date}, on the netlists of "
               "netlist_hash (its schematic cells checked against spice/, its banks extracted from the "
               "layout script's GDS); copied from that run's bank_table.json")
        table = corner_table(corner, find_table(folders[corner]), run, hash_value)
        (CASES / f"bank_{corner}.json").write_text(json.dumps(table, indent=1) + "\n")
        print(f"wrote tests/cases/bank_{corner}.json from {find_table(folders[corner])}")


# tracking range after calibration
def lock_codes(table, reference_hz, seed=1, limit_cycles=40000):
    """The mirror of the logic from reset on the table's plant: coarse, medium, fine and units at lock."""
    plant = Plant(table, reference_hz=reference_hz, seed=seed)
    control = logic_mirror.Control()
    for _ in range(limit_cycles):
        codes = control.outputs()
        arguments = [codes[name] for name in ("coarse", "medium", "fine", "prop_units", "dco_enable",
                                               "divider_run")]
        first, second = plant.cycle(*arguments), plant.cycle(*arguments)
        control.step(second["bb_prev"], second["bb"], len(first["tap_edges"]) + len(second["tap_edges"]))
        if control.lock:
            return control.coarse, control.medium, control.fine, control.prop_units
        if control.state == "FAULT":
            break
    raise TableError(f"no lock on {table.name} at {reference_hz / 1e6:.2f} MHz: {control.events[-6:]}")


def tracking_room(table, coarse, prop_units, reference_hz):
    """DCO drift that track can follow in the calibrated band, up and down: the distance from the lock
    point to the band's ends with the medium and fine banks both at their ends, the proportional path
    at its mean."""
    target = DIVIDE * reference_hz
    mean_prop = prop_units * table.prop_unit_hz / 2
    lowest = table.frequency(coarse, 0, 0, prop_units, 0) - mean_prop
    highest = table.frequency(coarse, logic_mirror.MEDIUM_MAX, table.fine_units, prop_units, 0) - mean_prop
    return {"up_hz": target - lowest, "down_hz": highest - target}


def tracking_range(table, references_hz=TRACKING_REFERENCES_HZ, seed=1):
    """The least room for an upward and a downward drift over the references, with the reference of
    each, and the fine bank's share of it."""
    worst = {}
    for reference in references_hz:
        coarse, _, _, units = lock_codes(table, reference, seed)
        room = tracking_room(table, coarse, units, reference)
        for direction in ("up", "down"):
            value = room[f"{direction}_hz"]
            if direction not in worst or value < worst[direction][0]:
                worst[direction] = (value, reference, coarse)
    fine_half_span = table.fine_units * table.fine_unit_hz / 2
    return {"up_hz": worst["up"][0], "up_reference_hz": worst["up"][1], "up_coarse": worst["up"][2],
            "down_hz": worst["down"][0], "down_reference_hz": worst["down"][1], "down_coarse": worst["down"][2],
            "fine_half_span_hz": fine_half_span}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--run", action="store_true", help="run the DCO bench at each corner")
    source.add_argument("--from", dest="folders", nargs=3, metavar="CORNER=DIR")
    source.add_argument("--tracking", action="store_true", help="tracking range from the committed tables")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bank_tables")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    arguments = parser.parse_args()

    if arguments.tracking:
        for corner in CORNERS:
            table = BankTable.load(CASES / f"bank_{corner}.json")
            result = tracking_range(table)
            print(f"{corner}: up {result['up_hz'] / 1e6:.2f} MHz (reference {result['up_reference_hz'] / 1e6:.2f} "
                  f"MHz, band {result['up_coarse']}), down {result['down_hz'] / 1e6:.2f} MHz (reference "
                  f"{result['down_reference_hz'] / 1e6:.2f} MHz, band {result['down_coarse']}), fine half "
                  f"span {result['fine_half_span_hz'] / 1e6:.2f} MHz")
        return 0

    hash_value = netlist_hash()
    if arguments.run:
        folders, commands = {}, {}
        for corner in CORNERS:
            folders[corner] = arguments.out / corner
            commands[corner] = run_dco_bench(corner, folders[corner].relative_to(ROOT)
                                             if folders[corner].is_relative_to(ROOT) else folders[corner])
    else:
        folders = {}
        for item in arguments.folders:
            corner, _, folder = item.partition("=")
            if corner not in CORNERS or not folder:
                raise TableError(f"{item!r} is not CORNER=DIR with a corner of {', '.join(CORNERS)}")
            folders[corner] = Path(folder)
        if set(folders) != set(CORNERS):
            raise TableError(f"need one folder for each of {', '.join(CORNERS)}")
        commands = {corner: f"signoff sim signoff/vantank.toml dco --corner {corner} --out {folders[corner]}"
                    for corner in CORNERS}
    if netlist_hash() != hash_value:
        raise TableError("spice/ changed while the DCO bench ran")
    write_tables(folders, commands, hash_value, arguments.date)
    return 0


if __name__ == "__main__":
    sys.exit(main())
