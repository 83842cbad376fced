#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"

NO_ACCESS = "DRT-0073"  # a pin with no access point
SKIPPED = "ODB-0383"  # a dont_touch instance left out of global_connect
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\S+) (net|pin) violations\.")


class RouteError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RouteError(f"{path}: {error}")


def count(value, source, what):
    try:
        return int(value)
    except ValueError:
        raise RouteError(f"{source}: {what} is not a count: {value!r}")


def check(logs, reports):
    """Rows of (item, count, limit), the limit None where the count is only reported."""
    logs, reports = Path(logs), Path(reports)
    files = sorted(logs.glob("*.log"))
    if not (logs / ROUTE_LOG).is_file():
        raise RouteError(f"{logs / ROUTE_LOG}: missing, the flow did not reach detailed route")
    texts = {path.name: read(path) for path in files}
    rows = [
        (f"{NO_ACCESS} (no pin access) in logs", sum(t.count(NO_ACCESS) for t in texts.values()), 0),
        (f"{SKIPPED} (instance left out of global_connect)", sum(t.count(SKIPPED) for t in texts.values()), 0),
    ]

    # DETAILED ROUTE
    route = texts[ROUTE_LOG]
    if ROUTE_DONE not in route:
        raise RouteError(f"{logs / ROUTE_LOG}: detailed route did not complete")
    counts = VIOLATIONS.findall(route)
    if not counts:
        raise RouteError(f"{logs / ROUTE_LOG}: no violation count")
    rows.append(("violations after the last route iteration", count(counts[-1], ROUTE_LOG, "violations"), 0))

    drc = read(reports / DRC_REPORT)
    entries = sum(1 for line in drc.splitlines() if line.startswith("violation type:"))
    if drc.strip() and entries == 0:
        raise RouteError(f"{reports / DRC_REPORT}: text but no violation entries")
    rows.append((f"entries in {DRC_REPORT}", entries, 0))

    # ANTENNA
    read(reports / ANTENNA_REPORT)
    antenna = {}
    for kind, value, _ in ANTENNA.findall(route):
        antenna[kind] = count(value, ROUTE_LOG, "antenna violations")
    if set(antenna) != {"1", "2"}:
        raise RouteError(f"{logs / ROUTE_LOG}: no antenna check after detailed route")
    rows.append(("antenna nets after detailed route", antenna["2"], 0))
    rows.append(("antenna pins after detailed route", antenna["1"], 0))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin access and detailed-route violations of a flow run")
    parser.add_argument("logs", help="the run's log folder")
    parser.add_argument("reports", help="the run's report folder")
    args = parser.parse_args(argv)
    try:
        rows = check(args.logs, args.reports)
    except RouteError as error:
        print(f"route check: {error}", file=sys.stderr)
        return 1

    print(f"{'item':<50}{'count':>6}{'limit':>7}")
    failed = False
    for item, value, limit in rows:
        print(f"{item:<50}{value:>6}{'-' if limit is None else limit:>7}")
        failed |= limit is not None and value > limit
    if failed:
        print("route check: a count is above its limit", file=sys.stderr)
        return 1
    print("route check: no pin without access, no route violation and no antenna violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
