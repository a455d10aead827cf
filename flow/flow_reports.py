"""Figures of a routed ORFS run, read from the flow's own reports."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
POWER_CORNER = "fast"

# A worst slack of no constrained path comes out near 1e30 s.
LARGEST_SLACK_NS = 1000.0
# The corner report and the flow's metric print the same slack to 4 and 6 digits.
SLACK_AGREEMENT_NS = 0.001


class ReportError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {word!r} is not finite")
    return value


def read_corner_slack(path):
    """Worst setup and hold slack in ns at each corner: {corner: {check: ns}}."""
    slack = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{where}: unparsed line {line!r}")
        corner, check, word = fields
        value = _number(word, where)
        if abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{where}: {check} slack {value} ns at {corner} times no path")
        if check in slack.get(corner, {}):
            raise ReportError(f"{where}: {check} slack at {corner} given twice")
        slack.setdefault(corner, {})[check] = value
    for corner in CORNERS:
        for check in CHECKS:
            if check not in slack.get(corner, {}):
                raise ReportError(f"{path}: no {check} slack at {corner}")
    return slack


def worst_slack(slack, check):
    """The corner with the least slack of one check, and that slack."""
    corner = min(CORNERS, key=lambda name: slack[name][check])
    return corner, slack[corner][check]


def read_metric(path, key):
    """One number from a stage's metrics file, its last value where the stage wrote it more than once.

    The route stage writes its violation count after each run of the router, and runs it again after
    an antenna repair, so the last count is the final one.
    """
    values = []

    def collect(pairs):
        values.extend(value for name, value in pairs if name == key)
        return dict(pairs)

    try:
        metrics = json.loads(_text(path), object_pairs_hook=collect)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or not values:
        raise ReportError(f"{path}: no metric {key}")
    value = values[-1]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is {value!r}")
    return value


def read_power(path):
    """Total power in W at each corner, from the report_power section of a stage report."""
    lines = _text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if re.fullmatch(r"\S+ report_power", line.strip())]
    if len(starts) != 1:
        raise ReportError(f"{path}: {len(starts)} report_power sections, not one")
    power = {}
    corner = None
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        where = f"{path}:{number}"
        if line.startswith("====="):
            break
        heading = re.fullmatch(r"Corner: (\S+)", line.strip())
        if heading:
            corner = heading.group(1)
            if corner in power:
                raise ReportError(f"{where}: corner {corner} given twice")
            continue
        fields = line.split()
        if fields[:1] != ["Total"] or len(fields) == 1 or not re.match(r"[-+\d.]", fields[1]):
            continue
        if corner is None or corner in power:
            raise ReportError(f"{where}: a total outside a corner")
        if len(fields) != 6 or not fields[5].endswith("%"):
            raise ReportError(f"{where}: unparsed total {line!r}")
        power[corner] = _number(fields[4], where)
    for name in CORNERS:
        if name not in power:
            raise ReportError(f"{path}: no total power at {name}")
        if power[name] <= 0:
            raise ReportError(f"{path}: total power {power[name]} W at {name}")
    return power


def read_run(reports, logs):
    """Every figure of one routed run, from its reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    final = logs / "6_report.json"
    figures = {"corners": slack}
    for check in CHECKS:
        corner, value = worst_slack(slack, check)
        flow_value = read_metric(final, f"finish__timing__{check}__ws")
        if abs(flow_value - value) > SLACK_AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {value} ns at {corner} in the corner report, "
                              f"{flow_value} ns in {final}")
        figures[f"{check}_slack_ns"] = value
        figures[f"{check}_corner"] = corner

    violations = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise ReportError(f"router's violation count is {violations}")
    figures["route_violations"] = int(violations)

    figures["area_um2"] = read_metric(final, "finish__design__instance__area__stdcell")
    figures["cells"] = int(read_metric(final, "finish__design__instance__count__stdcell"))
    figures["utilisation"] = read_metric(final, "finish__design__instance__utilization")
    if figures["area_um2"] <= 0 or figures["cells"] <= 0:
        raise ReportError(f"{final}: no cells")

    figures["power_mw"] = read_power(reports / "6_finish.rpt")[POWER_CORNER] * 1e3
    return figures
