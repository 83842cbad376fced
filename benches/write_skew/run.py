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
SCHEMATIC = ROOT / "cdl/ix_lat_x1.cdl"
CELL = "ix_lat_x1"
ARRAY_CELL = "array_bit"

# CORNERS
CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
}

# TIMING (seconds)
SLEW = 18.6e-12  # 20 to 80 %, the first slew index of the kit's Liberty
RAMP = SLEW / 0.6
T_FALL = 1.5e-9  # 50 % point of the WE or WWL fall
T_SAMPLE = 2.995e-9
T_STEP = 2e-12

# Every run is halted by a stop condition at T_HALT and never reaches T_STOP.
# On ngspice 45 with the PSP model, many runs failed to converge on their final
# time point and ended with "timestep too small" at T_STOP.
T_HALT = 3.0e-9
T_STOP = 3.1e-9
STEPS = 12
BELOW = 150e-12  # bracket end past the last closing edge, never writes
ABOVE = 300e-12  # bracket end before the first closing edge, always writes
SKEWS = (0.0, 20e-12, 40e-12, 60e-12)
OVERLAP_HELD = 1e-9  # WWL_N held high this long before WWL falls
REPLAY_TOLERANCE = 0.01e-12
INVERTER_LIMIT = 1e-9  # WE to WE_N delay, exclusive

MAX_PROCESSES = 2


@dataclass
class Search:
    label: str
    low: float
    high: float
    edge: str
    vdd: float
    skew: float | None = None  # WWL_N rise ahead of the WWL fall, None for the local inverter


@dataclass
class Result:
    label: str
    setup: float
    resolution: float
    skew: float | None = None
    inverter: float | None = None


# NETLIST
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE = re.compile(rf"(\w+)=({NUMBER}(?:meg|[afpnumkgt])?)$", re.IGNORECASE)
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
WE = "we"
WE_N = "we_n"  # local inverter output, driven as WWL_N in the array bit

# bench node of each cell port, RE held low so the read port stays off
LATCH_NODES = {"d": "d", "we": "we", "re": "0", "z": "z", "vdd": "vdd", "vss": "0"}
ARRAY_NODES = {"d": "d", "we": "wwl", "we_n": "wwl_n", "re": "0", "z": "z", "vdd": "vdd", "vss": "0"}


@dataclass
class Device:
    name: str
    nets: list  # drain, gate, source, bulk
    model: str
    sizes: list  # key=value fields as written


@dataclass
class Cell:
    name: str
    ports: list
    devices: list


def schematic_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def parse_device(line, number, source):
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    sizes = fields[len(positional):]
    if fields[0][0] not in "mM" or len(positional) != 6 or positional != fields[:6]:
        raise BenchError(f"{source}: cannot parse device line {number}: {line}")
    if positional[5].lower() not in MODELS:
        raise BenchError(f"{source}: unknown model {positional[5]} on line {number}: {line}")
    keys = []
    for size in sizes:
        match = SIZE.match(size)
        if not match:
            raise BenchError(f"{source}: cannot parse size {size} on line {number}: {line}")
        keys.append(match.group(1).lower())
    if "w" not in keys or "l" not in keys or len(set(keys)) != len(keys):
        raise BenchError(f"{source}: device line {number} needs one w and one l: {line}")
    return Device(fields[0], positional[1:5], positional[5].lower(), sizes)


def parse_schematic(text, source):
    lines = schematic_lines(text)
    starts = [index for index, (_, line) in enumerate(lines)
              if [field.lower() for field in line.split()[:2]] == [".subckt", CELL]]
    if not starts:
        raise BenchError(f"{source}: no .SUBCKT {CELL}")
    if len(starts) > 1:
        raise BenchError(f"{source}: two definitions of {CELL}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index][1].split()[0].lower() == ".ends"]
    if not ends:
        raise BenchError(f"{source}: .SUBCKT {CELL} has no .ENDS")

    ports = lines[start][1].split()[2:]
    if any("=" in port for port in ports) or len({port.lower() for port in ports}) != len(ports):
        raise BenchError(f"{source}: cannot parse the ports of {CELL}: {' '.join(ports)}")
    devices = [parse_device(line, number, source) for number, line in lines[start + 1:ends[0]]]
    if not devices:
        raise BenchError(f"{source}: .SUBCKT {CELL} has no devices")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise BenchError(f"{source}: {CELL} names a device twice")
    return Cell(CELL, ports, devices)


def read_schematic(path):
    if not path.is_file():
        raise BenchError(f"schematic not found: {path}")
    return parse_schematic(path.read_text(), str(path))


# The array bit is ix_lat_x1 with its local WE_N inverter removed and we_n
# made a port, so that WE and we_n are driven as WWL and WWL_N.
def array_bit(cell):
    inverter = [device for device in cell.devices
                if WE_N in (device.nets[0].lower(), device.nets[2].lower())]
    kinds = sorted(MODELS[device.model] for device in inverter)
    if kinds != ["n", "p"] or any(device.nets[1].lower() != WE for device in inverter):
        found = ", ".join(device.name for device in inverter) or "none"
        raise BenchError(f"{cell.name}: expected one NMOS and one PMOS from {WE} to {WE_N}, found {found}")
    if WE_N in (port.lower() for port in cell.ports):
        raise BenchError(f"{cell.name}: {WE_N} is already a port")
    devices = [device for device in cell.devices if device not in inverter]
    return Cell(ARRAY_CELL, [*cell.ports, WE_N], devices)


def subckt(cell):
    # the kit's MOSFETs are subcircuits, so every M line becomes an X line
    lines = [f".subckt {cell.name} " + " ".join(cell.ports)]
    lines += [" ".join([f"X{device.name}", *device.nets, device.model, *device.sizes]) for device in cell.devices]
    return "\n".join([*lines, f".ends {cell.name}"]) + "\n"


def instance(cell, nodes):
    ports = [port.lower() for port in cell.ports]
    if sorted(ports) != sorted(nodes):
        raise BenchError(f"{cell.name}: ports {' '.join(cell.ports)}, expected {' '.join(nodes)}")
    return "Xb " + " ".join(nodes[port] for port in ports) + f" {cell.name}"


def set_step(step):
    global T_STEP
    T_STEP = step


def pulse(name, node, start, end, delay):
    return f"V{name} {node} 0 pulse({start:g} {end:g} {delay:.6e} {RAMP:.6e} {RAMP:.6e} 10n 20n)"


def levels(edge, vdd):
    if edge == "rise":
        return 0.0, vdd
    if edge == "fall":
        return vdd, 0.0
    raise BenchError(f"unknown data edge {edge!r}")


def header(corner, title, cell):
    section, _, temperature = CORNERS[corner]
    return f"""\
write skew {title} {corner}, written by benches/write_skew/run.py
.lib {models()} {section}
.temp {temperature}

{subckt(cell)}"""


def run_block(search, quantity):
    start, end = levels(search.edge, search.vdd)
    return f"""\
let tdd = {T_FALL:.6e} - {quantity} - {RAMP / 2:.6e}
alter @vd[pulse] = [ {start:g} {end:g} $&tdd {RAMP:.6e} {RAMP:.6e} 10n 20n ]
tran {T_STEP:g} {T_STOP:.6e} 0 {T_STEP:g}
meas tran qend find v(xb.q) at={T_SAMPLE:.6e}
"""


def search_block(search, inverter_measure=False):
    comparison = ">" if search.edge == "rise" else "<"
    lines = [
        f"echo \"IXWS search {search.label}\"",
        "setplot const",
        f"let low = {search.low:.6e}",
        f"let high = {search.high:.6e}",
        "let t = 0",
        "let k = 0",
        run_block(search, "const.low"),
        "echo \"IXWS low $&const.low $&qend\"",
    ]
    if inverter_measure:
        half = search.vdd / 2
        lines += [
            f"meas tran tinv trig v(we) val={half:g} fall=1 targ v(xb.{WE_N}) val={half:g} rise=1",
            "echo \"IXWS inverter $&tinv\"",
        ]
    lines += [
        "destroy all",
        run_block(search, "const.high"),
        "echo \"IXWS high $&const.high $&qend\"",
        "destroy all",
        f"repeat {STEPS}",
        "let const.t = (const.low + const.high) / 2",
        run_block(search, "const.t"),
        "echo \"IXWS step $&const.k $&const.t $&qend\"",
        f"if qend {comparison} {search.vdd / 2:g}",
        "let const.high = const.t",
        "else",
        "let const.low = const.t",
        "end",
        "let const.k = const.k + 1",
        "destroy all",
        "end",
    ]
    return "\n".join(lines) + "\n"


def array_searches(corner, edge, inverter):
    vdd = CORNERS[corner][1]
    skews = sorted([-inverter, *SKEWS, inverter, OVERLAP_HELD])
    return [
        Search(f"s={skew * 1e12:+.1f}", -max(0.0, -skew) - BELOW, max(0.0, skew) + ABOVE, edge, vdd, skew)
        for skew in skews
    ]


def array_deck(corner, edge, searches, cell):
    vdd = CORNERS[corner][1]
    start, _ = levels(edge, vdd)
    text = header(corner, "array", cell) + f"""
Vdd vdd 0 {vdd:g}
{pulse("wwl", "wwl", vdd, 0, T_FALL - RAMP / 2)}
{pulse("wwl_n", "wwl_n", 0, vdd, T_FALL - RAMP / 2)}
{pulse("d", "d", start, start, 0)}
{instance(cell, ARRAY_NODES)}
Cz z 0 5f

.control
set num_threads=1
set rndseed=1
stop when time > {T_HALT:.6e}
"""
    for search in searches:
        rise = T_FALL - search.skew - RAMP / 2
        text += f"alter @vwwl_n[pulse] = [ 0 {vdd:g} {rise:.6e} {RAMP:.6e} {RAMP:.6e} 10n 20n ]\n"
        text += search_block(search)
    return text + ".endc\n.end\n"


def lat_searches(corner, edge):
    return [Search("local", -BELOW, ABOVE, edge, CORNERS[corner][1])]


def lat_deck(corner, edge, searches, cell):
    vdd = CORNERS[corner][1]
    start, _ = levels(edge, vdd)
    text = header(corner, "lat", cell) + f"""
Vdd vdd 0 {vdd:g}
{pulse("we", "we", vdd, 0, T_FALL - RAMP / 2)}
{pulse("d", "d", start, start, 0)}
{instance(cell, LATCH_NODES)}
Cz z 0 5f

.control
set num_threads=1
set rndseed=1
stop when time > {T_HALT:.6e}
"""
    text += search_block(searches[0], inverter_measure=True)
    return text + ".endc\n.end\n"


# PARSING
LINE = {
    "search": re.compile(r"IXWS search (\S+)$"),
    "low": re.compile(rf"IXWS low ({NUMBER}) ({NUMBER})$"),
    "high": re.compile(rf"IXWS high ({NUMBER}) ({NUMBER})$"),
    "inverter": re.compile(rf"IXWS inverter ({NUMBER})$"),
    "step": re.compile(rf"IXWS step (\d+) ({NUMBER}) ({NUMBER})$"),
}
FAULT = re.compile(r"\berror\b|\bfailed\b|\bwarning\b|aborted|no such vector|no such variable|fatal|timestep too small",
                   re.IGNORECASE)

HALT = re.compile(r"^\s*\d+ : condition met: stop\b", re.MULTILINE)


def tokens(text, deck):
    parsed = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if FAULT.search(line):
            raise BenchError(f"{deck}: ngspice reported a fault on log line {number}: {line}")
        if not line.startswith("IXWS"):
            continue
        for kind, pattern in LINE.items():
            match = pattern.match(line)
            if match:
                parsed.append((kind, match.groups(), number))
                break
        else:
            raise BenchError(f"{deck}: unparsed line {number}: {line}")
    return parsed


def written(search, value):
    return value > search.vdd / 2 if search.edge == "rise" else value < search.vdd / 2


def same(a, b):
    return abs(a - b) <= REPLAY_TOLERANCE


def check_search(search, records, deck, with_inverter):
    expected = ["low", *(["inverter"] if with_inverter else []), "high", *["step"] * STEPS]
    kinds = [kind for kind, _, _ in records]
    if kinds != expected:
        raise BenchError(f"{deck}: search {search.label} printed {kinds}, expected {expected}")
    fields = {kind: values for kind, values, _ in records if kind != "step"}

    low_time, low_q = map(float, fields["low"])
    high_time, high_q = map(float, fields["high"])
    if not same(low_time, search.low) or not same(high_time, search.high):
        raise BenchError(f"{deck}: search {search.label} ran bracket {low_time}, {high_time}, "
                         f"expected {search.low}, {search.high}")
    if written(search, low_q) or not written(search, high_q):
        raise BenchError(f"{deck}: search {search.label} bracket does not straddle the write "
                         f"(q = {low_q} at {low_time}, q = {high_q} at {high_time})")

    low, high = search.low, search.high
    steps = [values for kind, values, _ in records if kind == "step"]
    for index, (count, middle, q_end) in enumerate(steps):
        middle, q_end = float(middle), float(q_end)
        if int(count) != index or not same(middle, (low + high) / 2):
            raise BenchError(f"{deck}: search {search.label} step {count} at {middle} "
                             f"does not follow the bisection ({(low + high) / 2})")
        if written(search, q_end):
            high = middle
        else:
            low = middle

    inverter = check_inverter(float(fields["inverter"][0]), deck) if with_inverter else None
    return Result(search.label, high, high - low, search.skew, inverter)


def check_inverter(delay, deck):
    if not 0 < delay < INVERTER_LIMIT:
        raise BenchError(f"{deck}: inverter delay {delay} outside 0 to {INVERTER_LIMIT}")
    return delay


def parse_log(text, deck, searches, with_inverter=False):
    parsed = tokens(text, deck)
    groups = []
    for kind, values, number in parsed:
        if kind == "search":
            groups.append((values[0], []))
        elif not groups:
            raise BenchError(f"{deck}: line {number} comes before any search")
        else:
            groups[-1][1].append((kind, values, number))

    labels = [label for label, _ in groups]
    if labels != [search.label for search in searches]:
        raise BenchError(f"{deck}: searches printed {labels}, expected {[s.label for s in searches]}")

    halted = len(HALT.findall(text))
    if halted != len(searches) * (STEPS + 2):
        raise BenchError(f"{deck}: {halted} runs reached the stop condition, expected {len(searches) * (STEPS + 2)}")
    return [check_search(search, records, deck, with_inverter)
            for search, (_, records) in zip(searches, groups)]


# RUNNING
def run_all(jobs, folder):
    with ThreadPoolExecutor(MAX_PROCESSES) as pool:
        futures = [(deck, pool.submit(simulate, folder, deck, text)) for deck, text, _, _ in jobs]
        logs = {deck: future.result() for deck, future in futures}
    return {deck: parse_log(logs[deck], deck, searches, inverter)
            for deck, _, searches, inverter in jobs}


def study(folder, schematic):
    check_kit()
    latch = read_schematic(schematic)
    array = array_bit(latch)
    rows = []
    inverters = {}

    # ix_lat_x1 with its local inverter
    jobs = []
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            searches = lat_searches(corner, edge)
            jobs.append((f"lat_{corner}_{edge}", lat_deck(corner, edge, searches, latch), searches, True))
    for deck, results in run_all(jobs, folder).items():
        _, corner, edge = deck.split("_")
        inverters[corner, edge] = results[0].inverter
        rows.append(("ix_lat_x1", corner, edge, results[0]))

    # ix_rf1r1w_x1 with ideal WWL and WWL_N
    jobs = []
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            searches = array_searches(corner, edge, inverters[corner, edge])
            jobs.append((f"rf1r1w_{corner}_{edge}", array_deck(corner, edge, searches, array), searches, False))
    for deck, results in run_all(jobs, folder).items():
        _, corner, edge = deck.split("_")
        rows += [("ix_rf1r1w_x1", corner, edge, result) for result in results]
    return rows


def ps(value):
    return f"{value * 1e12:.1f}"


def tables(rows):
    columns = [(corner, edge) for corner in CORNERS for edge in ("rise", "fall")]
    latch = {(corner, edge): result for cell, corner, edge, result in rows if cell == "ix_lat_x1"}
    array = {}
    for cell, corner, edge, result in rows:
        if cell != "ix_rf1r1w_x1":
            continue
        inverter = latch[corner, edge].inverter
        if result.skew == inverter:
            key = "+inverter"
        elif result.skew == -inverter:
            key = "-inverter"
        else:
            key = result.skew
        array[key, corner, edge] = result.setup

    # SUMMARY
    out = ["| corner | D edge | WE to WE_N delay (ps) | ix_lat_x1 setup (ps) | ix_rf1r1w_x1 setup, s = 0 (ps) "
           "| ix_rf1r1w_x1 setup, s = +delay (ps) | change (ps) |",
           "|---|---|---|---|---|---|---|"]
    for corner, edge in columns:
        zero = array[0.0, corner, edge]
        late = array["+inverter", corner, edge]
        out.append(f"| {corner} | {edge} | {ps(latch[corner, edge].inverter)} | {ps(latch[corner, edge].setup)} "
                   f"| {ps(zero)} | {ps(late)} | {float(ps(late)) - float(ps(zero)):+.1f} |")

    # SKEW SWEEP
    names = {"-inverter": "-delay", "+inverter": "+delay", 0.0: "0", OVERLAP_HELD: f"+{ps(OVERLAP_HELD)} (held)"}
    out += ["", "| WWL_N lead s (ps) | " + " | ".join(f"{corner} {edge}" for corner, edge in columns) + " |",
            "|---" * (len(columns) + 1) + "|"]
    for key in ("-inverter", 0.0, "+inverter", *(skew for skew in SKEWS if skew), OVERLAP_HELD):
        name = names[key] if key in names else f"+{ps(key)}"
        out.append(f"| {name} | " + " | ".join(ps(array[key, corner, edge]) for corner, edge in columns) + " |")

    coarsest = max(result.resolution for _, _, _, result in rows)
    out.append(f"\nsetup to the 50 % fall of WE or WWL, bisection bracket at most {coarsest * 1e12:.2f} ps")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="setup of ix_rf1r1w_x1 and ix_lat_x1 against word-line skew")
    parser.add_argument("--folder", type=Path, default=HERE / "run", help="run folder")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="CDL schematic of ix_lat_x1")
    parser.add_argument("--step", type=float, default=T_STEP * 1e12, help="time step limit in ps")
    arguments = parser.parse_args()
    set_step(arguments.step * 1e-12)

    begin = time.monotonic()
    try:
        rows = study(arguments.folder, arguments.schematic)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(tables(rows))
    print(f"\nwall time {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
