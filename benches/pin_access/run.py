#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SCRIPT = HERE / "pin_access.tcl"
SITE_LEF = ROOT / "lef/ixbank_site.lef"
KIT_LEFS = "libs.ref/sg13g2_stdcell/lef"
PLATFORM = "platforms/ihp-sg13g2"
HEADER = "# Written by benches/pin_access/pin_access.tcl"


class BenchError(Exception):
    pass


# PLACEMENT (database units)
UNITS = 1000
SITE = ("IxbankSite2H", 480, 7560)
TRACKS = ("Metal2", 420)
PHASES = tuple(range(0, 420, 60))
FLIPS = ("R0", "MY", "MX", "R180")

# RUN
THREADS = 2

# The kit's tech LEF has LEF58_ENCLOSURE rules without a cut class, which
# the router skips with this warning. Every other warning fails the bench.
KNOWN_WARNINGS = {"DRT-0349"}


@dataclass
class Placed:
    role: str  # cell or kit
    master: str
    orient: str
    x: int
    y: int


@dataclass
class Report:
    origin: int
    step: int
    instances: dict = field(default_factory=dict)  # name -> Placed
    access: dict = field(default_factory=dict)  # (instance, pin) -> access points
    status: str = ""  # done or failed


@dataclass
class Log:
    misses: list = field(default_factory=list)  # (instance, pin, master)
    errors: list = field(default_factory=list)
    stats: dict = field(default_factory=dict)
    complete: int = 0
    failed_line: bool = False


# REPORT
def parse_report(text, source):
    lines = text.splitlines()
    if not lines or lines[0] != HEADER:
        raise BenchError(f"{source}: first line is not {HEADER!r}")
    fixed = {}
    report = None
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        kind = fields[0] if fields else ""
        if report is not None and report.status:
            raise BenchError(f"{source}: line {number} after the pin access status: {line}")
        if kind in ("units", "grid", "site") and report is None:
            if kind in fixed:
                raise BenchError(f"{source}: {kind} given twice")
            fixed[kind] = fields[1:]
            if len(fixed) == 3:
                report = check_fixed(fixed, source)
        elif report is None:
            raise BenchError(f"{source}: unparsed line {number} before units, grid and site: {line}")
        elif kind in ("cell", "kit") and len(fields) == 6 and re.fullmatch(r"-?\d+", fields[4]) \
                and re.fullmatch(r"-?\d+", fields[5]):
            if report.access:
                raise BenchError(f"{source}: instance line {number} after the access lines")
            if fields[1] in report.instances:
                raise BenchError(f"{source}: instance {fields[1]} given twice")
            report.instances[fields[1]] = Placed(kind, fields[2], fields[3], int(fields[4]), int(fields[5]))
        elif kind == "access" and len(fields) == 4 and fields[3].isdigit():
            if fields[1] not in report.instances:
                raise BenchError(f"{source}: access line {number} names unknown instance {fields[1]}")
            if (fields[1], fields[2]) in report.access:
                raise BenchError(f"{source}: access of {fields[1]}/{fields[2]} given twice")
            report.access[fields[1], fields[2]] = int(fields[3])
        elif line in ("pin_access done", "pin_access failed"):
            report.status = fields[1]
        else:
            raise BenchError(f"{source}: unparsed line {number}: {line}")
    if report is None:
        raise BenchError(f"{source}: units, grid or site missing")
    if not report.status:
        raise BenchError(f"{source}: no pin access status, the run stopped early")
    if report.status == "failed" and report.access:
        raise BenchError(f"{source}: access lines from a failed pin access")
    return report


def check_fixed(fixed, source):
    units, grid, site = fixed["units"], fixed["grid"], fixed["site"]
    if units != [str(UNITS)]:
        raise BenchError(f"{source}: units {' '.join(units)}, expected {UNITS}")
    if len(site) != 3 or site != [SITE[0], str(SITE[1]), str(SITE[2])]:
        raise BenchError(f"{source}: site {' '.join(site)}, expected {' '.join(map(str, SITE))}")
    if len(grid) != 3 or grid[0] != TRACKS[0] or not grid[1].isdigit() or grid[2] != str(TRACKS[1]):
        raise BenchError(f"{source}: grid {' '.join(grid)}, expected {TRACKS[0]} tracks at a {TRACKS[1]} pitch")
    return Report(int(grid[1]), int(grid[2]))


def phase(report, placed):
    return (placed.x - report.origin) % report.step


def check_placed(report, cells):
    placed = {}
    for name, item in report.instances.items():
        row = SITE[2] if item.role == "cell" else SITE[2] // 2
        if item.x % SITE[1] or item.y % row:
            raise BenchError(f"{name} at ({item.x}, {item.y}) is off the {SITE[1]} by {row} grid")
        if item.role != "cell":
            continue
        if item.master not in cells:
            raise BenchError(f"{name} is a {item.master}, which was not asked for")
        key = (item.master, item.orient, phase(report, item))
        if key in placed:
            raise BenchError(f"{name} and {placed[key]} are both {' '.join(map(str, key))}")
        placed[key] = name
    missing = [f"{cell} {flip} {at}" for cell in cells for flip in FLIPS for at in PHASES
               if (cell, flip, at) not in placed]
    if missing:
        raise BenchError(f"not placed: {', '.join(missing)}")
    extra = sorted(" ".join(map(str, key)) for key in placed if key[1] not in FLIPS or key[2] not in PHASES)
    if extra:
        raise BenchError(f"placed at an unexpected flip or phase: {', '.join(extra)}")
    for cell in cells:
        pins = [pin for (name, pin) in report.access if report.instances[name].master == cell]
        if report.status == "done" and not pins:
            raise BenchError(f"{cell} has no signal pin in the report")
    return placed


# LOG
NOTE = re.compile(r"^\[(ERROR|WARNING|INFO) ([A-Z]+-\d{4})\] (.*)$")
MISS = re.compile(r"^\[(?:ERROR|WARNING) DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
STAT = re.compile(r"^#(\w+)(?:\s+instances)?\s*=\s*(\d+)$")
FAILED = re.compile(r"^Error: pin_access\.tcl, \d+ pin access failed: DRT-0073$")
STATS = ("scanned", "stdCellPinCnt", "stdCellPinNoAp")


def parse_log(text):
    log = Log()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if "DRT-0073" in line and not FAILED.match(line):
            match = MISS.match(line)
            if not match:
                raise BenchError(f"garbled DRT-0073 on log line {number}: {line}")
            log.misses.append(match.groups())
            continue
        if FAILED.match(line):
            log.failed_line = True
            continue
        if line.startswith("Error") or ("[ERROR" in line and not NOTE.match(line)):
            log.errors.append(f"line {number}: {line}")
            continue
        note = NOTE.match(line)
        if note:
            severity, tag, _ = note.groups()
            if severity == "ERROR" or severity == "WARNING" and tag not in KNOWN_WARNINGS:
                log.errors.append(f"line {number}: {line}")
            elif tag == "DRT-0166":
                log.complete += 1
            continue
        stat = STAT.match(line)
        if stat and stat.group(1) in STATS:
            if stat.group(1) in log.stats:
                raise BenchError(f"#{stat.group(1)} printed twice, line {number}")
            log.stats[stat.group(1)] = int(stat.group(2))
    return log


# VERDICT
def judge(report, log, cells, returncode):
    """Returns the pins with no access point as {(instance, pin)}; a run that cannot be judged is an error."""
    if log.errors:
        raise BenchError("OpenROAD reported: " + "; ".join(log.errors))
    check_placed(report, cells)
    misses = set()
    for instance, pin, master in log.misses:
        placed = report.instances.get(instance)
        if placed is None or placed.master != master:
            raise BenchError(f"DRT-0073 names {instance} ({master}), which was not placed")
        misses.add((instance, pin))

    if report.status == "failed":
        if not log.misses or not log.failed_line:
            raise BenchError("pin access failed without DRT-0073")
        if returncode == 0:
            raise BenchError("pin access failed but OpenROAD exited with 0")
        return misses

    if returncode != 0 or log.failed_line:
        raise BenchError(f"OpenROAD exited with {returncode} after pin access completed")
    if log.complete != 1:
        raise BenchError(f"pin access completed {log.complete} times in the log, expected once")
    missing = [name for name in STATS if name not in log.stats]
    if missing:
        raise BenchError(f"pin access statistics missing: {', '.join(missing)}")
    if log.stats["scanned"] != len(report.instances):
        raise BenchError(f"pin access scanned {log.stats['scanned']} instances, {len(report.instances)} were placed")
    if log.stats["stdCellPinCnt"] != len(report.access):
        raise BenchError(f"pin access counted {log.stats['stdCellPinCnt']} pins, the report has {len(report.access)}")
    unreached = {key for key, count in report.access.items() if count == 0}
    if log.stats["stdCellPinNoAp"] != len(unreached | misses):
        raise BenchError(f"pin access found {log.stats['stdCellPinNoAp']} pins with no access point, "
                         f"the report and log give {len(unreached | misses)}")
    return misses | unreached


# TABLE
def table(report, cells, misses):
    by_instance = {}
    for instance, pin in misses:
        by_instance.setdefault(instance, []).append(pin)
    rows = []
    for name, item in report.instances.items():
        if item.role == "cell" or name in by_instance:
            label = item.master if item.role == "cell" else f"{item.master} (kit)"
            order = (item.role != "cell", cells.index(item.master) if item.role == "cell" else 0,
                     FLIPS.index(item.orient) if item.orient in FLIPS else len(FLIPS), phase(report, item), name)
            pins = " ".join(sorted(by_instance.get(name, []))) or "-"
            rows.append((order, f"| {label} | {item.orient} | {phase(report, item) / UNITS:.2f} | {pins} |"))
    out = ["| cell | flip | phase (um) | pins with no access point |", "|---|---|---|---|"]
    return "\n".join(out + [row for _, row in sorted(rows)])


# RUNNING
def kit_lefs():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / KIT_LEFS
    paths = (folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef")
    for path in paths:
        if not path.is_file():
            raise BenchError(f"kit LEF not found: {path}")
    return paths


def platform():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BenchError("FLOW_HOME is not set: it names the OpenROAD-flow-scripts flow folder")
    folder = Path(flow) / PLATFORM
    for name in ("make_tracks.tcl", "fastroute.tcl"):
        if not (folder / name).is_file():
            raise BenchError(f"platform file not found: {folder / name}")
    return folder


def cell_names(lefs):
    names = []
    for lef in lefs:
        if not lef.is_file():
            raise BenchError(f"cell LEF not found: {lef}")
        if lef.stem in names:
            raise BenchError(f"two LEFs for {lef.stem}")
        names.append(lef.stem)
    if not names:
        raise BenchError("no cell LEF given")
    return names


def run(folder, lefs, site):
    cells = cell_names(lefs)
    if not site.is_file():
        raise BenchError(f"site LEF not found: {site}")
    tech, stdcell = kit_lefs()
    flow = platform()
    program = shutil.which("openroad")
    if program is None:
        raise BenchError("openroad not found on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("openroad.log", "placed.txt", "pin_access.v"):
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ,
                       PIN_ACCESS_TECH_LEF=str(tech), PIN_ACCESS_KIT_LEF=str(stdcell),
                       PIN_ACCESS_SITE_LEF=str(site.resolve()),
                       PIN_ACCESS_CELL_LEFS=" ".join(str(lef.resolve()) for lef in lefs),
                       PIN_ACCESS_PLATFORM=str(flow), PIN_ACCESS_FOLDER=str(folder.resolve()))
    try:
        done = subprocess.run([program, "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(SCRIPT)],
                              cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except OSError as error:
        raise BenchError(f"openroad did not start: {error}") from error
    (folder / "openroad.log").write_text(done.stdout)

    log = parse_log(done.stdout)
    if log.errors:
        raise BenchError("OpenROAD reported: " + "; ".join(log.errors))
    report_path = folder / "placed.txt"
    if not report_path.is_file():
        raise BenchError(f"OpenROAD exited with {done.returncode} and wrote no {report_path}")
    report = parse_report(report_path.read_text(), str(report_path))
    return report, cells, judge(report, log, cells, done.returncode)


def main():
    parser = argparse.ArgumentParser(description="pin access of ix cells at every Metal2 track phase and flip")
    parser.add_argument("lefs", nargs="*", type=Path, help="cell LEFs, default every lef/ix_*.lef")
    parser.add_argument("--site", type=Path, default=SITE_LEF, help="LEF with the IxbankSite2H site")
    parser.add_argument("--folder", type=Path, default=HERE / "run", help="run folder")
    arguments = parser.parse_args()
    lefs = arguments.lefs or sorted((ROOT / "lef").glob("ix_*.lef"))

    begin = time.monotonic()
    try:
        report, cells, misses = run(arguments.folder, lefs, arguments.site)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(report, cells, misses))
    print(f"\n{len(cells)} cells, {len(FLIPS)} flips, {len(PHASES)} phases, {len(misses)} pins with no access point, "
          f"{THREADS} threads, wall time {time.monotonic() - begin:.0f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
