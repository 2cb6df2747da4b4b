"""The flow bench's three figures, read from the flow's and OpenSTA's reports.

    python3 flow/figures.py --drc 5_route_drc.rpt --route-log 5_2_route.log \
        --antenna drt_antennas.log --slow sta_slow.rpt --fast sta_fast.rpt

prints violations, slack_slow_ns and slack_fast_ns. Anything missing, empty where it must not be,
or unreadable raises ReportError, and the command exits 1 with the reason.
"""

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    """A report is missing, incomplete or can't be read."""


NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", re.M)
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
SECTIONS = ("setup", "hold")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(encoding="utf-8", errors="replace")


def count(text, what, path):
    try:
        value = int(text)
    except ValueError:
        raise ReportError(f"{path}: {what} {text!r} is not a count") from None
    if value < 0:
        raise ReportError(f"{path}: negative {what} {value}")
    return value


def router_violations(drc_report, route_log):
    """Violations left by the detailed router: the entries of its DRC report, which must agree
    with the count it logged at its last iteration."""
    entries = len(DRC_ENTRY.findall(read(drc_report)))
    logged = ROUTER_COUNT.findall(read(route_log))
    if not logged:
        raise ReportError(f"{route_log}: the detailed router logged no count of violations")
    last = count(logged[-1], "router violations", route_log)
    if last != entries:
        raise ReportError(f"{drc_report} lists {entries} violations, but {route_log} counts {last}")
    return entries


def antenna_violations(route_log, antenna_report):
    """Nets with antenna violations after detailed routing: the last count that check_antennas
    logged, which must agree with the nets marked (*) in its report."""
    logged = ANTENNA_COUNT.findall(read(route_log))
    if not logged:
        raise ReportError(f"{route_log}: no antenna check was logged")
    last = count(logged[-1], "antenna net violations", route_log)
    marked = 0
    for block in re.split(r"^Net - ", read(antenna_report), flags=re.M)[1:]:
        if "*" in block:
            marked += 1
    if marked != last:
        raise ReportError(f"{antenna_report} marks {marked} nets, but {route_log} counts {last}")
    return last


def worst_slacks(report):
    """(setup, hold): the worst slack in each section of one corner's OpenSTA report, in ns."""
    text = read(report)
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise ReportError(f"{report}: the report's time unit is not 1ns")
    sections = re.split(r"^== (\w+)\s*$", text, flags=re.M)
    found = dict(zip(sections[1::2], sections[2::2]))
    worst = []
    for name in SECTIONS:
        if name not in found:
            raise ReportError(f"{report}: no {name} section")
        worst.append(section_worst(found[name], f"{report} ({name})"))
    return tuple(worst)


def section_worst(text, where):
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{where}: can't read {line.strip()!r}")
        value = float(match.group(1))
        if (match.group(2) == "MET" and value < 0) or (match.group(2) == "VIOLATED" and value > 0):
            raise ReportError(f"{where}: {line.strip()!r} contradicts itself")
        slacks.append(value)
    paths = len(re.findall(r"^Startpoint:", text, re.M))
    if not slacks:
        raise ReportError(f"{where}: no path was timed")
    if paths != len(slacks):
        raise ReportError(f"{where}: {paths} paths but {len(slacks)} slacks; the report is cut or garbled")
    return min(slacks)


def figures(drc, route_log, antenna, slow, fast):
    return {
        "violations": router_violations(drc, route_log) + antenna_violations(route_log, antenna),
        "slack_slow_ns": min(worst_slacks(slow)),
        "slack_fast_ns": min(worst_slacks(fast)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the flow's detailed-routing log")
    parser.add_argument("--antenna", required=True, help="check_antennas' report after detailed routing")
    parser.add_argument("--slow", required=True, help="OpenSTA's report at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA's report at the fast corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.drc, args.route_log, args.antenna, args.slow, args.fast)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
