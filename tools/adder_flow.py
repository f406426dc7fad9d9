#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "suipa_adder" / "base"
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def read_corners(text):
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("corner "):
            corner = line.split(maxsplit=1)[1]
            if corner in slacks:
                raise ReportError(f"corner {corner} is reported twice")
            slacks[corner] = {}
            continue
        match = SLACK.match(line)
        if not match or corner is None:
            raise ReportError(f"unparsed line in the corner report: {line!r}")
        side = "setup" if match.group(1) == "max" else "hold"
        slacks[corner][side] = float(match.group(2))
    for corner in CORNERS:
        for side in ("setup", "hold"):
            if side not in slacks.get(corner, {}):
                raise ReportError(f"the corner report has no {side} slack at {corner}")
    return slacks


def count_violations(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    return metrics[key]


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise ReportError(f"{drc} is missing")
    route_json = logs / "5_2_route.json"
    violations = metric(read_json(route_json), "detailedroute__route__drc_errors", route_json)
    if not isinstance(violations, int) or violations != count_violations(drc.read_text()):
        raise ReportError(f"{route_json} gives {violations} violations, which {drc} does not list")

    corner_report = reports / "6_corners.rpt"
    if not corner_report.is_file():
        raise ReportError(f"{corner_report} is missing")
    slacks = read_corners(corner_report.read_text())
    setup = min(slacks[corner]["setup"] for corner in CORNERS)
    hold = min(slacks[corner]["hold"] for corner in CORNERS)

    # the flow's own worst slacks cover every corner and must agree with the worst of the two
    final_json = logs / "6_report.json"
    final = read_json(final_json)
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if abs(float(metric(final, key, final_json)) - value) > 1e-3:
            raise ReportError(f"{final_json} gives {key} = {final[key]}, against {value} from {corner_report}")

    # a net without parasitics is timed as if it had no wire
    final_log = logs / "6_report.log"
    if not final_log.is_file():
        raise ReportError(f"{final_log} is missing")
    unannotated = [line for line in final_log.read_text().splitlines() if "STA-1648" in line or "STA-1650" in line]
    if unannotated:
        raise ReportError(f"{len(unannotated)} SPEF entries were not matched to the netlist: {unannotated[0]}")

    result = {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: adder_flow.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
