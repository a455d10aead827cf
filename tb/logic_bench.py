"""Logic bench: the RTL `control` in Icarus under cocotb, driven by the phase-domain plant."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tb" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(LOGIC))

from cases import case_files, load_case  # noqa: E402


def build_key(parameters):
    if not parameters:
        return "default"
    return "_".join(f"{name}{value}" for name, value in sorted(parameters.items()))


def build(out, parameters, always=True):
    """Compiles the RTL once for a parameter set; a worker's call finds it up to date."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build_dir = out / "build" / build_key(parameters)
    if always:
        build_dir.mkdir(parents=True, exist_ok=True)
        lines = [f"defparam dut.{name} = {value};" for name, value in sorted(parameters.items())]
        (build_dir / "logic_overrides.svh").write_text("\n".join(lines or ["// none"]) + "\n")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [LOGIC / "logic_top.sv"]
    runner.build(sources=sources, hdl_toplevel="logic_top", includes=[build_dir],
                 build_dir=build_dir, build_args=["-g2012"], log_file=build_dir / "build.log",
                 always=always)
    return runner


def run_case(case_path, parameters, out):
    name = Path(case_path).stem
    case_dir = out / name
    case_dir.mkdir(parents=True, exist_ok=True)
    result_path = case_dir / "result.json"
    result_path.unlink(missing_ok=True)
    environment = {"LOGIC_CASE": str(case_path), "LOGIC_RESULT": str(result_path),
                   "PYTHONPATH": os.pathsep.join([str(LOGIC), str(ROOT)])}
    started = time.time()
    try:
        build(out, parameters, always=False).test(
            test_module="test_logic", hdl_toplevel="logic_top", test_dir=case_dir,
            extra_env=environment, log_file=case_dir / "sim.log", seed=1)
    except Exception as error:
        return {"case": name, "passed": False, "reason": f"simulation failed: {error}"}
    if not result_path.exists():
        return {"case": name, "passed": False,
                "reason": f"simulation ended without a verdict, see {case_dir / 'sim.log'}"}
    result = json.loads(result_path.read_text())
    result["wall_s"] = time.time() - started
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cases", nargs="*", help="case file patterns in tests/cases")
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    paths = case_files(arguments.cases or ["logic_*.json"])
    if not paths:
        print("no logic case found", file=sys.stderr)
        return 1
    cases = {path: load_case(path) for path in paths}

    built = set()
    for case in cases.values():
        key = build_key(case["parameters"])
        if key not in built:
            build(out, case["parameters"])
            built.add(key)

    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run_case, path, case["parameters"], out)
                   for path, case in cases.items()]
        results = [future.result() for future in futures]

    failures = 0
    for result in results:
        verdict = "PASS" if result.get("passed") else "MISS"
        failures += verdict == "MISS"
        note = f" [{result['table_note']}]" if result.get("table_note") else ""
        print(f"{verdict} {result['case']}: {result.get('reason', '')}{note}")
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"logic bench CPU time {cpu:.0f} s over {len(results)} cases")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
