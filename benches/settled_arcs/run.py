#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE.parent / "stack_order"))
sys.path.append(str(HERE.parent / "cells_vs_kit"))

import bench as stack  # noqa: E402
import table  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

# Liberty tolerance against a re-simulation of the cell
SHARE = 0.05
FLOOR_PS = 2.0

# First slew and load index of the Liberty tables, as the stack-order bench drives them
SLEW_NS = 0.0186
LOAD_PF = 0.001

LIBERTY = "ixbank_{corner}_*.lib"  # under lib/
CELL = "ix_rdmux4_x1"
OUTPUT = "Y"

# The slowest side state of S2 and D2 falling: the other input of the pair and every other
# datum high, the other selects low. Each edge is the only one of its run, so the cell
# starts from the transient's operating point.
START = {"d0": 1, "d1": 1, "d2": 1, "d3": 1, "s0": 0, "s1": 0, "s2": 1, "s3": 0}
INPUTS = ("S2", "D2")


def cell_bench(pin):
    node = pin.lower()
    arc = stack.Arc(f"{node}_y_fall", node, "fall", "y", "fall")
    return stack.CellBench(
        CELL,
        stack.RDMUX4.pins,
        stack.RDMUX4.nets,
        ("y",),
        dict(START),
        [stack.Step({node: 0}, arc)],
        [],
    )


def liberty_path(corner, root=ROOT):
    pattern = LIBERTY.format(corner=corner)
    found = sorted((root / "lib").glob(pattern))
    if len(found) != 1:
        raise BenchError(f"corner {corner}: {len(found)} Liberty files match lib/{pattern}")
    return found[0]


def liberty_delays(path):
    """Liberty fall delays of Y from S2 and D2 at the first slew and load index, in ps."""
    try:
        library = table.read_library(path)
        cell = table.cell_of(library, CELL)
        found = {}
        for pin in INPUTS:
            group = table.timing(cell, OUTPUT, pin, "combinational")
            lookup = table.lookup(group, "cell_fall")
            if lookup.index_1[0] != SLEW_NS or lookup.index_2[0] != LOAD_PF:
                raise BenchError(f"{lookup.what}: first index point is {lookup.index_1[0]} ns, "
                                 f"{lookup.index_2[0]} pF, not {SLEW_NS} ns, {LOAD_PF} pF")
            found[pin] = lookup.values[0][0] * 1e3
    except table.TableError as error:
        raise BenchError(f"{path}: {error}") from None
    return found


def margin(cell_ps, liberty_ps):
    """How far the Liberty figure lies inside its tolerance of the cell's delay, in ps."""
    if not (math.isfinite(cell_ps) and math.isfinite(liberty_ps) and cell_ps > 0 and liberty_ps > 0):
        raise BenchError(f"delays {cell_ps} ps (cell) and {liberty_ps} ps (Liberty) are not both positive")
    return max(SHARE * liberty_ps, FLOOR_PS) - abs(cell_ps - liberty_ps)


def figures(cell_delays, liberty):
    lines, margins = [], {}
    for pin in INPUTS:
        if pin not in cell_delays or pin not in liberty:
            raise BenchError(f"no {pin} to {OUTPUT} delay")
        name = f"{pin.lower()}_fall"
        margins[name] = margin(cell_delays[pin], liberty[pin])
        lines += [
            f"{name}_cell_ps = {cell_delays[pin]:.3f}",
            f"{name}_liberty_ps = {liberty[pin]:.3f}",
            f"{name}_margin_ps = {stack.ps(margins[name] * 1e-12)}",
        ]
    label, value = stack.least(margins)
    lines.append(f"margin_ps = {stack.ps(value * 1e-12)}")
    lines.append(f"least at {label}")
    return lines


def simulate(folder, header, netlist, vdd):
    if not netlist.is_file():
        raise BenchError(f"netlist not found: {netlist}")
    cell = stack.parse_cell(netlist.read_text(), CELL, str(netlist))
    stack.check_pins(cell, stack.RDMUX4.pins)
    stack.check_kit()
    found = {}
    for pin in INPUTS:
        bench = cell_bench(pin)

        def make_deck(factor, bench=bench, pin=pin):
            text, timeline = stack.deck(bench, "fast", cell.ports, header.resolve(), netlist.resolve(), vdd,
                                        stack.STEP["fast"] * factor)
            title = f"settled {pin} to {OUTPUT} falling, {CELL}, written by benches/settled_arcs/run.py"
            return title + "\n" + text.split("\n", 1)[1], timeline

        delays, _ = stack.attempt_runs(folder, f"{CELL}_{pin.lower()}", make_deck, vdd)
        found[pin] = delays[f"{pin.lower()}_y_fall"] * 1e12
    return found


def main():
    argparse.ArgumentParser(description=f"{CELL} falling arcs from a settled state against the Liberty, "
                                        "run by signoff at each corner").parse_args()
    begin = time.monotonic()
    try:
        folder, header, netlist, vdd = stack.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set (the bench runs under signoff)")
        liberty = liberty_delays(liberty_path(corner))
        lines = figures(simulate(folder, header, netlist, vdd), liberty)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{CELL} at {corner}, {vdd:g} V, wall time {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
