"""Reads the stock flow's reports of dr_calctl and prints the flow's figures:

    route_violations       detailed routing's last violation count, with its antenna nets
    setup_slack_slow_ns    each corner's worst slack over its path groups (6_corners.rpt,
    hold_slack_slow_ns     written at the final report), held against the worst_slack line
    setup_slack_fast_ns    there and against the flow's metrics of the worst over corners
    hold_slack_fast_ns     (6_report.json)

    python3 logic/flow_report.py [build/flow]

A missing report, or one whose lines do not read as expected, exits non-zero."""

import json
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/dr_calctl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# a row of report_checks -format end: endpoint, required, actual, slack (MET|VIOLATED)
ROW = re.compile(r"^\S.*?\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
# the reports round to 4 digits
AGREE_NS = 0.006


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what, path):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"{path} has no line for {what}")
    return int(found[-1])


def route_violations(log_path, drc_path):
    """Detailed routing's final count; the DRC report must list as many; plus post-route antenna nets."""
    log = read(log_path)
    drc = last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "the violation count", log_path)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    listed = len(re.findall(r"^\s*violation type:", read(drc_path), re.M))
    if listed != drc:
        raise ReportError(f"{drc_path} lists {listed} violations, the route log counts {drc}")
    antenna = last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna nets", log_path)
    return drc + antenna


def corner_slacks(path):
    """{(corner, check): worst slack in ns} from the sections '== corner C check' of 6_corners.rpt."""
    sections, name = {}, None
    for number, line in enumerate(read(path).splitlines(), 1):
        line = line.rstrip()
        if line.startswith("=="):
            match = re.fullmatch(r"== corner (\w+) (\w+)", line)
            name = (match[1], match[2]) if match else None
            if name in sections:
                raise ReportError(f"{path}:{number}: {' '.join(name)} twice")
            if name:
                sections[name] = {"summary": None, "rows": []}
            continue
        if name is None:
            continue
        if line.startswith("worst slack"):
            match = re.fullmatch(r"worst slack (-?\d+\.\d+)", line)
            if not match or sections[name]["summary"] is not None:
                raise ReportError(f"{path}:{number}: cannot read '{line}'")
            sections[name]["summary"] = float(match[1])
        elif line.endswith(("(MET)", "(VIOLATED)")):
            match = ROW.match(line)
            if not match:
                raise ReportError(f"{path}:{number}: cannot read '{line}'")
            slack = float(match[3])
            if (slack < 0) != (match[4] == "VIOLATED"):
                raise ReportError(f"{path}:{number}: slack {slack} marked {match[4]}")
            sections[name]["rows"].append(slack)
    found = {}
    for corner in CORNERS:
        for check in CHECKS:
            section = sections.get((corner, check))
            if section is None:
                raise ReportError(f"{path} has no section '== corner {corner} {check}'")
            if section["summary"] is None or not section["rows"]:
                raise ReportError(f"{path}: the {corner} {check} section lacks its worst slack or its paths")
            worst = min(section["rows"])
            if abs(worst - section["summary"]) > AGREE_NS:
                raise ReportError(f"{path}: {corner} {check}: worst path {worst} against worst slack {section['summary']}")
            found[corner, check] = worst
    return found


def check_metrics(path, slacks):
    """The flow's own metrics hold the worst over both corners: it must be the worse of the two."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if not isinstance(metrics.get(key), (int, float)):
            raise ReportError(f"{path} has no number {key}")
        worst = min(slacks[corner, check] for corner in CORNERS)
        if abs(metrics[key] - worst) > AGREE_NS:
            raise ReportError(f"{path}: {key} is {metrics[key]}, the corners give {worst}")


def figures(work):
    work = Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    slacks = corner_slacks(reports / "6_corners.rpt")
    check_metrics(logs / "6_report.json", slacks)
    result = {"route_violations": violations}
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return result


def main(argv):
    work = argv[1] if len(argv) > 1 else "build/flow"
    try:
        result = figures(work)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
