import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ANNOTATION = re.compile(r"Found (\d+) (partially )?unannotated drivers\.$")
SLACK_ROW = re.compile(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class ReportError(Exception):
    pass


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif line.startswith(("Warning", "Error")):
            raise ReportError(f"timer says: {line}")
        elif name is not None and line.strip():
            found[name].append(line.strip())
    return found


def check_constraints(lines):
    for line in lines:
        match = ANNOTATION.match(line)
        if not match:
            raise ReportError(f"unexpected line in check_setup: {line}")
        if match.group(2) and int(match.group(1)) > 0:
            raise ReportError(line)


def worst_slack(lines, where):
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ReportError(f"{where}: no slack table")
    slacks = []
    for line in lines[2:]:
        match = SLACK_ROW.fullmatch(line)
        if not match:
            raise ReportError(f"{where}: unread line {line}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def timing(path):
    found = sections(Path(path).read_text())
    if "check_setup" not in found:
        raise ReportError("check_setup section missing")
    check_constraints(found["check_setup"])
    worst = {}
    for check in CHECKS:
        per_corner = []
        for corner in CORNERS:
            name = f"{corner} {check}"
            if name not in found:
                raise ReportError(f"section {name} missing")
            per_corner.append(worst_slack(found[name], name))
        worst[check] = min(per_corner)
    return worst


def route_violations(path):
    text = Path(path).read_text()
    if "Complete detail routing." not in text:
        raise ReportError("detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(VIOLATIONS.match, text.splitlines()) if match]
    if not counts:
        raise ReportError("no violation count in the route log")
    return counts[-1]


def design_size(path):
    metrics = json.loads(Path(path).read_text())
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"cell count or area missing: {error}")


def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py TIMING_REPORT ROUTE_LOG FINAL_METRICS", file=sys.stderr)
        return 2
    try:
        worst = timing(arguments[0])
        violations = route_violations(arguments[1])
        cells, area = design_size(arguments[2])
    except (OSError, ValueError, ReportError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
