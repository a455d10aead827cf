"""Case files of the logic bench and the plant each one asks for."""

import json
from pathlib import Path

from model.plant import BankTable, Plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# Corner tables come from the DCO bench. Until one is written the case runs on the plan's nominal
# table, and its verdict line says so.
NOMINAL_TABLE = "bank_nominal.json"

KEYS = {"name", "description", "scenario", "table", "reference_hz", "plant", "fine_unit_scale",
        "parameters", "settings"}
PLANT_KEYS = {"seed", "detector_jitter_s", "drift_hz", "release_error_s", "dead", "release_offset_s",
              "release_step_s", "release_spread_s"}


class CaseError(ValueError):
    pass


def load_case(path):
    try:
        case = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CaseError(f"cannot read case {path}: {error}") from error
    if not isinstance(case, dict):
        raise CaseError(f"case {path} is not a JSON object")
    missing = {"name", "description", "scenario", "table", "reference_hz"} - set(case)
    unknown = set(case) - KEYS
    if missing or unknown:
        raise CaseError(f"case {path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    unknown = set(case.get("plant", {})) - PLANT_KEYS
    if unknown:
        raise CaseError(f"case {path}: unknown plant settings {sorted(unknown)}")
    case.setdefault("plant", {})
    case.setdefault("fine_unit_scale", 1.0)
    case.setdefault("parameters", {})
    case.setdefault("settings", {})

    table_path = CASES / case["table"]
    case["table_note"] = ""
    if not table_path.exists() and case["table"] != NOMINAL_TABLE:
        case["table_note"] = f"nominal table, {case['table']} not written yet"
        table_path = CASES / NOMINAL_TABLE
    table = BankTable.load(table_path)
    if case["fine_unit_scale"] != 1.0:
        data = table.to_dict()
        data["fine_unit_hz"] *= case["fine_unit_scale"]
        data["name"] = f"{table.name}, fine unit x{case['fine_unit_scale']}"
        table = BankTable.from_dict(data)
    case["bank"] = table
    return case


def make_plant(case):
    settings = dict(case["plant"])
    return Plant(case["bank"], reference_hz=case["reference_hz"], **settings)


def case_files(patterns=("logic_*.json",)):
    found = []
    for pattern in patterns:
        found.extend(sorted(CASES.glob(pattern)))
    return found
