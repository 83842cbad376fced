#!/usr/bin/env python3
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from ngspice_run import BenchError, check_kit, models, simulate  # noqa: E402

ROOT = HERE.parent.parent
NETLIST = ROOT / "build/extracted/ix_lat_x1.spice"
CELL = "ix_lat_x1"
PORTS = ("d", "we", "re", "z", "vdd", "vss")

# CORNER
SECTION = "mos_tt"
VDD = 1.20
TEMPERATURE = 25

# TIMING (seconds)
SLEW = 18.6e-12  # 20 to 80 %, the first slew index of the kit's Liberty
RAMP = SLEW / 0.6
T_STEP = 0.5e-12
WINDOW = 100e-12  # measures start looking this long before their input edge
SETTLE = 300e-12  # Z must have finished its edge this long after the input edge
LOAD = 1e-15

# Every run is halted by a stop condition at T_HALT and never reaches T_STOP.
# On ngspice 45 with the PSP model, runs can fail to converge on their final
# time point and end with "timestep too small" at T_STOP.
T_HALT = 3.35e-9
T_STOP = 3.45e-9

RAIL_MARGIN = 0.1  # of VDD, for Z before and after an arc
MAX_PROCESSES = 2


@dataclass
class Arc:
    name: str
    node: str  # input that arrives last
    edge: str  # of the input
    z_edge: str
    at: float  # 50 % point of the input edge
    companions: tuple = ()  # sources allowed to switch with the input


@dataclass
class Bench:
    name: str
    sources: dict  # node -> (start level, [(50 % time, new level), ...])
    arcs: list
    gates: dict  # read stack role -> net its gate is moved to, also a new port


# STIMULUS
# While neither stack drives Z, it is held through an ideal switch (hold,
# preset) as another driver on a shared read line would hold it, and released
# 100 ps before the next arc. A floating Z on 1 fF is pushed past the rails by
# coupling from the data edges, which distorts the following RE arc.
def low_high(level):
    return VDD if level else 0.0


PLAN = Bench(
    "plan",
    {
        "we": (1, [(1.6e-9, 0), (2.4e-9, 1), (2.7e-9, 0)]),
        "re": (1, [(1.2e-9, 0), (1.8e-9, 1), (2.2e-9, 0), (3.0e-9, 1)]),
        "d": (0, [(0.4e-9, 1), (0.8e-9, 0), (1.4e-9, 1), (2.5e-9, 0)]),
        "hold": (0, [(1.25e-9, 1), (1.7e-9, 0), (2.25e-9, 1), (2.9e-9, 0)]),
        "preset": (0, [(2.15e-9, 1)]),
    },
    [
        Arc("d_z_rise", "d", "rise", "rise", 0.4e-9),
        Arc("d_z_fall", "d", "fall", "fall", 0.8e-9),
        Arc("re_z_rise", "re", "rise", "rise", 1.8e-9),
        Arc("re_z_fall", "re", "rise", "fall", 3.0e-9),
    ],
    gates={},
)

# The latch is written to 0 and then held. With the data gates cut from qb,
# its state reaches Z only through coupling capacitance.
CUT = Bench(
    "cut",
    {
        "we": (1, [(0.2e-9, 0)]),
        "d": (0, []),
        "re": (1, [(1.2e-9, 0), (1.8e-9, 1), (2.2e-9, 0), (2.8e-9, 1)]),
        "select_n": (0, [(1.2e-9, 1), (1.8e-9, 0), (2.2e-9, 1), (2.8e-9, 0)]),
        "data_gate": (0, [(0.4e-9, 1), (0.8e-9, 0), (1.4e-9, 1), (2.4e-9, 0)]),
        "hold": (0, [(1.25e-9, 1), (1.7e-9, 0), (2.25e-9, 1), (2.7e-9, 0)]),
        "preset": (1, [(2.15e-9, 0)]),
    },
    [
        Arc("data_z_fall", "data_gate", "rise", "fall", 0.4e-9),
        Arc("data_z_rise", "data_gate", "fall", "rise", 0.8e-9),
        Arc("re_z_fall", "re", "rise", "fall", 1.8e-9, ("select_n",)),
        Arc("re_z_rise", "re", "rise", "rise", 2.8e-9, ("select_n",)),
    ],
    gates={"n_data": "data_gate", "p_data": "data_gate", "p_select": "select_n"},
)

# Each stack alone, with the other stack off. Z is preset before every arc,
# so that no arc fights the other stack or its coupling.
SPLIT = Bench(
    "split",
    {
        "we": (1, [(0.2e-9, 0)]),
        "d": (0, []),
        "re": (1, [(0.72e-9, 0), (1.1e-9, 1), (1.42e-9, 0)]),
        "data_n": (0, [(0.4e-9, 1), (1.5e-9, 0)]),
        "select_n": (1, [(1.6e-9, 0), (2.32e-9, 1), (2.8e-9, 0)]),
        "data_p": (1, [(2.0e-9, 0)]),
        "hold": (1, [(0.3e-9, 0), (0.8e-9, 1), (1.0e-9, 0), (1.47e-9, 1), (1.9e-9, 0), (2.38e-9, 1), (2.7e-9, 0)]),
        "preset": (1, [(1.05e-9, 0)]),
    },
    [
        Arc("data_z_fall", "data_n", "rise", "fall", 0.4e-9),
        Arc("re_z_fall", "re", "rise", "fall", 1.1e-9),
        Arc("data_z_rise", "data_p", "fall", "rise", 2.0e-9),
        Arc("re_z_rise", "select_n", "fall", "rise", 2.8e-9),
    ],
    gates={"n_data": "data_n", "p_data": "data_p", "p_select": "select_n"},
)

BENCHES = (PLAN, CUT, SPLIT)


def pwl(node, start, events):
    points = [(0.0, low_high(start))]
    level = start
    for at, new in events:
        points += [(at - RAMP / 2, low_high(level)), (at + RAMP / 2, low_high(new))]
        level = new
    times = [point[0] for point in points]
    if times != sorted(times) or len(set(times)) != len(times):
        raise BenchError(f"source {node}: edges overlap")
    return f"V{node} {node} 0 pwl(" + " ".join(f"{at:.6e} {value:g}" for at, value in points) + ")"


def check_bench(bench):
    for arc in bench.arcs:
        if arc.at + SETTLE >= T_HALT:
            raise BenchError(f"bench {bench.name}: arc {arc.name} ends after the stop at {T_HALT}")
        if arc.node not in bench.sources:
            raise BenchError(f"bench {bench.name}: arc {arc.name} has no source {arc.node}")
        start, events = bench.sources[arc.node]
        levels = [start] + [new for _, new in events]
        edges = [(at, "rise" if new > old else "fall") for (at, new), old in zip(events, levels)]
        if (arc.at, arc.edge) not in edges:
            raise BenchError(f"bench {bench.name}: {arc.node} has no {arc.edge} at {arc.at} for arc {arc.name}")

        for node, (_, events) in bench.sources.items():
            if node in arc.companions:
                continue
            first = arc.at - (WINDOW + RAMP if node == arc.node else RAMP / 2)
            for at, _ in events:
                if node == arc.node and at == arc.at:
                    continue
                if at + RAMP / 2 > first and at - RAMP / 2 < arc.at + SETTLE:
                    raise BenchError(f"bench {bench.name}: {node} switches at {at} during arc {arc.name}")


# NETLIST
@dataclass
class Cell:
    ports: list
    body: list  # lines between .subckt and .ends


def parse_cell(text, source):
    lines = text.splitlines()
    start = end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == CELL:
            if start is not None:
                raise BenchError(f"{source}: two definitions of {CELL}")
            start = index
        elif fields[0].lower() == ".ends" and start is not None and end is None:
            end = index
    if start is None or end is None:
        raise BenchError(f"{source}: no complete .subckt {CELL}")
    body = lines[start + 1:end]
    for number, line in enumerate(body, start + 2):
        if line.lstrip().startswith("+"):
            raise BenchError(f"{source}: continuation line {number} is not handled")
        fields = line.split()
        if fields and fields[0][0] in "xX" and (len(fields) < 6 or any("=" in field for field in fields[1:6])):
            raise BenchError(f"{source}: short device line {number}: {line}")
    ports = lines[start].split()[2:]
    if [port.lower() for port in ports] != list(PORTS):
        raise BenchError(f"{source}: ports {ports}, expected {list(PORTS)}")
    return Cell(ports, body)


def read_cell(path):
    if not path.is_file():
        raise BenchError(f"netlist not found: {path}")
    return parse_cell(path.read_text(), str(path))


def devices(cell):
    found = {}
    for line in cell.body:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            found[fields[0]] = fields
    return found


def find_device(cell, model, gate, ends):
    ends = sorted(end.lower() for end in ends)
    matches = [name for name, fields in devices(cell).items()
               if fields[5].lower() == model and fields[2].lower() == gate.lower()
               and sorted((fields[1].lower(), fields[3].lower())) == ends]
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} {model} devices with gate {gate} between {ends[0]} and {ends[1]}, expected 1")
    return matches[0]


def read_stacks(cell):
    return {
        "n_bottom": find_device(cell, "sg13_lv_nmos", "qb", ("nrd", "vss")),
        "n_top": find_device(cell, "sg13_lv_nmos", "re", ("z", "nrd")),
        "p_bottom": find_device(cell, "sg13_lv_pmos", "qb", ("prd", "vdd")),
        "p_top": find_device(cell, "sg13_lv_pmos", "re_n", ("z", "prd")),
    }


def set_gate(cell, name, old, new):
    body = []
    hits = 0
    for line in cell.body:
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            if fields[2].lower() != old.lower():
                raise BenchError(f"device {name} has gate {fields[2]}, expected {old}")
            fields[2] = new
            line = " ".join(fields)
            hits += 1
        body.append(line)
    if hits != 1:
        raise BenchError(f"device {name} found {hits} times in the netlist, expected once")
    return Cell(list(cell.ports), body)


def swap_stacks(cell, stacks):
    cell = set_gate(cell, stacks["n_bottom"], "qb", "RE")
    cell = set_gate(cell, stacks["n_top"], "RE", "qb")
    cell = set_gate(cell, stacks["p_bottom"], "qb", "re_n")
    return set_gate(cell, stacks["p_top"], "re_n", "qb")


GATE_NETS = {"n_data": "qb", "p_data": "qb", "n_select": "RE", "p_select": "re_n"}
ROLES = {
    "built": {"n_data": "n_bottom", "n_select": "n_top", "p_data": "p_bottom", "p_select": "p_top"},
    "swapped": {"n_data": "n_top", "n_select": "n_bottom", "p_data": "p_top", "p_select": "p_bottom"},
}


def cut_gates(cell, stacks, copy, gates):
    ports = list(cell.ports)
    for role, net in gates.items():
        cell = set_gate(cell, stacks[ROLES[copy][role]], GATE_NETS[role], net)
        if net not in ports:
            ports.append(net)
    return Cell(ports, cell.body)


def copies(cell):
    stacks = read_stacks(cell)
    variants = {"built": cell, "swapped": swap_stacks(cell, stacks)}
    return {(bench.name, copy): cut_gates(variants[copy], stacks, copy, bench.gates)
            for bench in BENCHES for copy in variants}


def subckt(cell):
    return "\n".join([f".subckt {CELL} " + " ".join(cell.ports), *cell.body, f".ends {CELL}"]) + "\n"


# DECK
def deck(bench, copy, cell):
    half = VDD / 2
    check_bench(bench)
    extra = [port for port in cell.ports if port.lower() not in PORTS]
    nets = " ".join(["d we re z vdd 0", *extra])
    sources = "\n".join(pwl(node, start, events) for node, (start, events) in bench.sources.items())
    text = f"""\
stack order {bench.name} {copy}, written by benches/stack_order/run.py
.lib {models()} {SECTION}
.temp {TEMPERATURE}

{subckt(cell)}
Vdd vdd 0 {VDD:g}
{sources}
Xcell {nets} {CELL}
Cz z 0 {LOAD:g}
Shold z preset hold 0 hold_switch
.model hold_switch sw vt={half:g} vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
set rndseed=1
stop when time > {T_HALT:.6e}
tran {T_STEP:g} {T_STOP:.6e} 0 {T_STEP:g}
"""
    for arc in bench.arcs:
        look = arc.at - WINDOW
        text += (f"meas tran {arc.name} trig v({arc.node}) val={half:g} td={look:.6e} {arc.edge}=1 "
                 f"targ v(z) val={half:g} td={look:.6e} {arc.z_edge}=1\n"
                 f"meas tran {arc.name}_before find v(z) at={arc.at - RAMP:.6e}\n"
                 f"meas tran {arc.name}_after find v(z) at={arc.at + SETTLE:.6e}\n"
                 f"echo \"IXSO {arc.name} $&{arc.name} $&{arc.name}_before $&{arc.name}_after\"\n")
    return text + ".endc\n.end\n"


# PARSING
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"IXSO (\w+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
FAULT = re.compile(r"\berror\b|\bfailed\b|\bwarning\b|aborted|no such vector|no such variable|fatal|timestep too small",
                   re.IGNORECASE)
HALT = re.compile(r"^\s*\d+ : condition met: stop\b", re.MULTILINE)


def check_arc(arc, delay, before, after, deck_name):
    start, end = (0.0, VDD) if arc.z_edge == "rise" else (VDD, 0.0)
    if not 0 < delay < SETTLE:
        raise BenchError(f"{deck_name}: {arc.name} delay {delay} outside 0 to {SETTLE}")
    if abs(before - start) > RAIL_MARGIN * VDD:
        raise BenchError(f"{deck_name}: {arc.name} Z starts at {before} V, not within {RAIL_MARGIN * VDD:g} V of {start:g} V")
    if abs(after - end) > RAIL_MARGIN * VDD:
        raise BenchError(f"{deck_name}: {arc.name} Z ends at {after} V, not within {RAIL_MARGIN * VDD:g} V of {end:g} V")


def parse_log(text, deck_name, bench):
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if FAULT.search(line):
            raise BenchError(f"{deck_name}: ngspice reported a fault on log line {number}: {line}")
        if not line.startswith("IXSO"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{deck_name}: unparsed line {number}: {line}")
        name = match.group(1)
        if name in found:
            raise BenchError(f"{deck_name}: measure {name} printed twice")
        found[name] = tuple(float(value) for value in match.groups()[1:])

    names = [arc.name for arc in bench.arcs]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck_name}: measures missing: {', '.join(missing)}")
    extra = sorted(set(found) - set(names))
    if extra:
        raise BenchError(f"{deck_name}: unexpected measures: {', '.join(extra)}")
    halted = len(HALT.findall(text))
    if halted != 1:
        raise BenchError(f"{deck_name}: {halted} runs reached the stop condition, expected 1")

    for arc in bench.arcs:
        check_arc(arc, *found[arc.name], deck_name)
    return {name: found[name][0] for name in names}


# RUNNING
def study(folder, netlist):
    check_kit()
    cell = read_cell(netlist)
    print("read stacks: " + ", ".join(f"{role} {name}" for role, name in read_stacks(cell).items()))
    variants = copies(cell)
    jobs = []
    for bench in BENCHES:
        for copy in ("built", "swapped"):
            jobs.append((f"{bench.name}_{copy}", bench, deck(bench, copy, variants[bench.name, copy])))
    with ThreadPoolExecutor(MAX_PROCESSES) as pool:
        futures = [(name, bench, pool.submit(simulate, folder, name, text)) for name, bench, text in jobs]
        return {name: parse_log(future.result(), name, bench) for name, bench, future in futures}


def set_step(step):
    global T_STEP
    T_STEP = step


# TABLE
def slower(late, other):
    return late > other


def ps(value):
    return f"{value * 1e12:.1f}"


ROWS = (
    ("plan", "D", "d_z_rise", "re_z_rise", "rise"),
    ("plan", "D", "d_z_fall", "re_z_fall", "fall"),
    ("cut", "data gate", "data_z_rise", "re_z_rise", "rise"),
    ("cut", "data gate", "data_z_fall", "re_z_fall", "fall"),
    ("split", "data gate", "data_z_rise", "re_z_rise", "rise"),
    ("split", "data gate", "data_z_fall", "re_z_fall", "fall"),
)


def table(results):
    out = ["| bench | copy | Z edge | input | input to Z (ps) | select to Z (ps) | difference (ps) | input slower |",
           "|---|---|---|---|---|---|---|---|"]
    for bench, label, late, select, z_edge in ROWS:
        for copy in ("built", "swapped"):
            values = results[f"{bench}_{copy}"]
            first, second = values[late], values[select]
            verdict = "yes" if slower(first, second) else "no"
            out.append(f"| {bench} | {copy} | {z_edge} | {label} | {ps(first)} | {ps(second)} "
                       f"| {float(ps(first)) - float(ps(second)):+.1f} | {verdict} |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="stack-order bench of ix_lat_x1 on the built and a swapped read stack")
    parser.add_argument("--folder", type=Path, default=HERE / "run", help="run folder")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted netlist of ix_lat_x1")
    parser.add_argument("--step", type=float, default=T_STEP * 1e12, help="time step limit in ps")
    arguments = parser.parse_args()
    set_step(arguments.step * 1e-12)

    begin = time.monotonic()
    try:
        results = study(arguments.folder, arguments.netlist)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(results))
    print(f"\ntt, {VDD:g} V, {TEMPERATURE} C, {SLEW * 1e12:g} ps input edges, {LOAD * 1e15:g} fF on Z, "
          f"step limit {T_STEP * 1e12:g} ps, wall time {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
