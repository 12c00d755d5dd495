# ------------------------------------------------------------------------------
# flow_report.py           route and timing figures of the routed sequencer
# ------------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path

from table import MeasureError

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^flow_slack (setup|hold) (\w+) (\S+)$", re.M)
CHECKS = ("clock gating setup", "clock gating hold", "recovery", "removal",
          "synchroniser recovery", "synchroniser removal")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", re.M)
PATH_TYPE = re.compile(r"^Path Type: (min|max)", re.M)

# OpenSTA prints a huge slack where nothing is timed
LARGEST_SLACK_NS = 1e3


def route_violations(metrics_path, drc_report_path):
    """Detailed routing violations, from the router's metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{metrics_path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise MeasureError(f"{metrics_path}: no detailedroute__route__drc_errors")
    try:
        listed = Path(drc_report_path).read_text().count("violation type:")
    except OSError as error:
        raise MeasureError(f"{drc_report_path}: {error}")
    if listed != count:
        raise MeasureError(f"{drc_report_path} lists {listed} violations, the metrics {count}")
    return count


def limit_violations(metrics_path):
    """Slew, capacitance and fanout violations in the flow's final report."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{metrics_path}: {error}")
    counts = [metrics.get(f"finish__timing__drv__max_{limit}") for limit in ("slew", "cap", "fanout")]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise MeasureError(f"{metrics_path}: no slew, capacitance and fanout violation counts")
    return sum(counts)


def corner_slacks(text, corner, source):
    """(setup, hold) worst slack in ns of one corner's report."""
    found = {}
    for check, name, value in SLACK.findall(text):
        if name != corner or check in found:
            raise MeasureError(f"{source}: unexpected slack line for {check} at {name}")
        try:
            found[check] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: {check} slack {value!r} is not a number")
        if not abs(found[check]) < LARGEST_SLACK_NS:
            raise MeasureError(f"{source}: {check} slack {value} ns, so no path was timed")
    if set(found) != {"setup", "hold"}:
        raise MeasureError(f"{source}: no setup and hold slack of {corner}")
    return found["setup"], found["hold"]


def check_kind(block):
    """Check of one reported path: clock gating setup or hold, recovery, removal, or None."""
    endpoint = block.partition("Path Group:")[0]
    path_type = PATH_TYPE.search(block)
    if "clock gating-check" in endpoint and path_type:
        return "clock gating " + ("setup" if path_type.group(1) == "max" else "hold")
    for check in ("recovery", "removal"):
        if f"({check} check against" in endpoint:
            return check
    return None


def exception_checks(text, source):
    """{check: worst slack in ns} of the checks listed under the en exception."""
    _, marker, listed = text.partition(": under the en exception")
    if not marker:
        raise MeasureError(f"{source}: no list of the checks under the en exception")
    slacks = {}
    for block in listed.split("Startpoint:")[1:]:
        kind = check_kind(block)
        slack = PATH_SLACK.search(block)
        if kind is None or slack is None:
            continue
        try:
            value = float(slack.group(1))
        except ValueError:
            raise MeasureError(f"{source}: {kind} slack {slack.group(1)!r} is not a number")
        kinds = [kind]
        if kind in ("recovery", "removal") and "synchroniser" in block.partition("Path Group:")[0]:
            kinds.append("synchroniser " + kind)
        for name in kinds:
            slacks[name] = min(value, slacks.get(name, value))
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)} check listed under the en exception")
    return {check: slacks[check] for check in CHECKS}


def main():
    if len(sys.argv) != 2:
        print("usage: flow_report.py WORK", file=sys.stderr)
        return 1
    work = Path(sys.argv[1])
    try:
        violations = route_violations(work / "logs/ihp-sg13g2/sequencer/base/5_2_route.json",
                                      work / "reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt")
        limits = limit_violations(work / "logs/ihp-sg13g2/sequencer/base/6_report.json")
        setup, hold, listed = {}, {}, {}
        for corner in CORNERS:
            path = work / f"timing_{corner}.rpt"
            try:
                text = path.read_text()
            except OSError as error:
                raise MeasureError(f"{path}: {error}")
            setup[corner], hold[corner] = corner_slacks(text, corner, path)
            listed[corner] = exception_checks(text, path)
    except MeasureError as error:
        print(f"error: flow_report.py: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
        for check, slack in listed[corner].items():
            print(f"{corner}: {check} {slack:.3f} ns under the en exception, not signed")
    print(f"slew, capacitance and fanout limits: {limits} violations in the flow's final report")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
