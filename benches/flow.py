#!/usr/bin/env python3
# Slack, violations and area of the routed SAR logic

import json
import re
import sys
from pathlib import Path

RUN = Path("build/flow")
RESULTS = RUN / "results/ihp-sg13g2/sar_logic/base"
REPORTS = RUN / "reports/ihp-sg13g2/sar_logic/base"
LOGS = RUN / "logs/ihp-sg13g2/sar_logic/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing, run make flow first")
    return path.read_text()


def metric(path, key):
    try:
        values = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: unreadable ({error})")
    if not isinstance(values.get(key), (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return values[key]


# Worst setup and hold slack of each corner, with the SDC's derate
def corner_slacks():
    path = REPORTS / "6_corner_slack.rpt"
    slacks = {}
    for line in read(path).splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?[0-9.]+(?:e[-+]?[0-9]+)?)", line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line '{line}'")
        slacks[match[1], match[2]] = float(match[3])
    wanted = {(corner, check) for corner in CORNERS for check in CHECKS}
    if set(slacks) != wanted:
        raise ReportError(f"{path}: expected setup and hold at {' and '.join(CORNERS)}, found {sorted(slacks)}")
    return slacks


# Items in the KLayout report of the platform's DRC deck on the filled GDS, by rule
def klayout_items():
    path = REPORTS / "6_filled_drc.lyrdb"
    gds = RESULTS / "6_filled.gds"
    text = read(path)
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ReportError(f"{path}: not a complete KLayout report database")
    if "<top-cell>sar_logic</top-cell>" not in text:
        raise ReportError(f"{path}: not a report on the cell sar_logic")
    if not gds.is_file() or gds.stat().st_mtime > path.stat().st_mtime:
        raise ReportError(f"{path}: older than the filled GDS {gds}, or that GDS is missing")
    rules = re.findall(r"<item>.*?<category>'?([^<']*)'?</category>.*?</item>", text, re.S)
    by_rule = {}
    for rule in rules:
        by_rule[rule] = by_rule.get(rule, 0) + 1
    return by_rule


def main():
    print(f"flow: reading {REPORTS}", flush=True)
    try:
        slacks = corner_slacks()
        route_drc = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna_nets = metric(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets")
        read(REPORTS / "5_route_drc.rpt")
        klayout = klayout_items()
        area = metric(LOGS / "6_report.json", "finish__design__die__area")
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        return 1

    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow: {check} slack at {corner} {slack:.3f} ns")
    print(f"flow: detailed routing DRC {route_drc}, antenna nets {antenna_nets}, KLayout DRC {sum(klayout.values())}")
    for rule, count in sorted(klayout.items()):
        print(f"flow: KLayout DRC {rule}: {count}")

    print(f"slack_ns = {min(slacks.values()):.3f}")
    print(f"violations = {route_drc + antenna_nets + sum(klayout.values())}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
