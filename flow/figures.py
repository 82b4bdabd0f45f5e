import json
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2", "kavga_ctrl", "base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})") from None
    # the key without an iteration suffix holds the count after the last pass
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ReportError("route metrics hold no detailedroute__route__drc_errors count")
    return count


def worst_slack(text):
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        value, status = float(match.group(1)), match.group(2)
        if (status == "MET" and value < 0) or (status == "VIOLATED" and not value < 0):
            raise ReportError(f"slack {match.group(1)} disagrees with its status {status}")
        slacks.append(value)
    if not slacks:
        raise ReportError("no slack in the timing report")
    return min(slacks)


def check_clean(text):
    if text.strip():
        first = text.strip().splitlines()[0]
        raise ReportError(f"check_setup is not clean: {first}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"no report {path} ({error.strerror})") from None


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    found = {"route_violations": route_violations(read(work / "logs" / STAGE / "5_2_route.json"))}
    for corner in CORNERS:
        check_clean(read(reports / f"timing_{corner}_check.rpt"))
        found[f"setup_slack_{corner}_ns"] = worst_slack(read(reports / f"timing_{corner}_setup.rpt"))
        found[f"hold_slack_{corner}_ns"] = worst_slack(read(reports / f"timing_{corner}_hold.rpt"))
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
