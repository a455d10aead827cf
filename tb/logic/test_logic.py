"""cocotb entry: runs the case named by LOGIC_CASE and writes its verdict to LOGIC_RESULT."""

import json
import os
import sys
import time
import traceback
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cases import load_case, make_plant  # noqa: E402
from harness import LogicBench  # noqa: E402
from scenarios import SCENARIOS  # noqa: E402
from verdict import Checks  # noqa: E402


@cocotb.test()
async def logic_case(dut):
    case_path = os.environ["LOGIC_CASE"]
    result_path = Path(os.environ["LOGIC_RESULT"])
    started = time.process_time()
    result = {"case": Path(case_path).stem}
    try:
        case = load_case(case_path)
        result["case"] = case["name"]
        result["table_note"] = case["table_note"]
        plant = make_plant(case)
        bench = LogicBench(dut, plant)
        await bench.start()
        checks = await SCENARIOS[case["scenario"]](bench, case)
        result["passed"] = checks.passed()
        result["reason"] = checks.reason()
        result["checks"] = checks.items
        result["sim_time_us"] = bench.time_s * 1e6
    except Exception as error:
        checks = Checks()
        checks.add("run", False, f"{type(error).__name__}: {error}")
        result["passed"] = False
        result["reason"] = checks.reason()
        result["checks"] = checks.items
        result["traceback"] = traceback.format_exc()
    result["cpu_s"] = time.process_time() - started
    result_path.write_text(json.dumps(result, indent=1) + "\n")
