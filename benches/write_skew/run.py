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

from ngspice_run import BenchError, models, simulate  # noqa: E402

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
DEVICES = """\
XMN_TG q we d vss sg13_lv_nmos w=0.64u l=0.13u
XMP_TG q we_n d vdd sg13_lv_pmos w=0.92u l=0.13u
XMN_FBD q qb nfb vss sg13_lv_nmos w=0.64u l=0.13u
XMN_FBC nfb we_n vss vss sg13_lv_nmos w=0.64u l=0.13u
XMP_FBD q qb pfb vdd sg13_lv_pmos w=0.92u l=0.13u
XMP_FBC pfb we vdd vdd sg13_lv_pmos w=0.92u l=0.13u
XMN_FWD qb q vss vss sg13_lv_nmos w=0.64u l=0.13u
XMP_FWD qb q vdd vdd sg13_lv_pmos w=0.92u l=0.13u
XMN_RDD nrd qb vss vss sg13_lv_nmos w=0.64u l=0.13u
XMN_RDS z re nrd vss sg13_lv_nmos w=0.64u l=0.13u
XMP_RDD prd qb vdd vdd sg13_lv_pmos w=0.92u l=0.13u
XMP_RDS z re_n prd vdd sg13_lv_pmos w=0.92u l=0.13u
"""

LOCAL_INVERTER = """\
XMN_WEN we_n we vss vss sg13_lv_nmos w=0.64u l=0.13u
XMP_WEN we_n we vdd vdd sg13_lv_pmos w=0.92u l=0.13u
"""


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


def header(corner, cell):
    section, vdd, temperature = CORNERS[corner]
    ports = "d we z vdd vss" if cell == "lat" else "d we we_n z vdd vss"
    body = DEVICES + (LOCAL_INVERTER if cell == "lat" else "")
    return f"""\
write skew {cell} {corner}, written by benches/write_skew/run.py
.lib {models()} {section}
.temp {temperature}

.subckt bit {ports}
{body}Vre re vss 0
Vre_n re_n vss {vdd:g}
.ends
"""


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
            f"meas tran tinv trig v(we) val={half:g} fall=1 targ v(xb.we_n) val={half:g} rise=1",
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


def array_deck(corner, edge, searches):
    vdd = CORNERS[corner][1]
    start, _ = levels(edge, vdd)
    text = header(corner, "array") + f"""
Vdd vdd 0 {vdd:g}
{pulse("wwl", "wwl", vdd, 0, T_FALL - RAMP / 2)}
{pulse("wwl_n", "wwl_n", 0, vdd, T_FALL - RAMP / 2)}
{pulse("d", "d", start, start, 0)}
Xb d wwl wwl_n z vdd 0 bit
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


def lat_deck(corner, edge, searches):
    vdd = CORNERS[corner][1]
    start, _ = levels(edge, vdd)
    text = header(corner, "lat") + f"""
Vdd vdd 0 {vdd:g}
{pulse("we", "we", vdd, 0, T_FALL - RAMP / 2)}
{pulse("d", "d", start, start, 0)}
Xb d we z vdd 0 bit
Cz z 0 5f

.control
set num_threads=1
set rndseed=1
stop when time > {T_HALT:.6e}
"""
    text += search_block(searches[0], inverter_measure=True)
    return text + ".endc\n.end\n"


# PARSING
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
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

    inverter = float(fields["inverter"][0]) if with_inverter else None
    if inverter is not None and not 0 < inverter < 1e-9:
        raise BenchError(f"{deck}: inverter delay {inverter} out of range")
    return Result(search.label, high, high - low, search.skew, inverter)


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


def study(folder):
    rows = []
    inverters = {}

    # ix_lat_x1 with its local inverter
    jobs = []
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            searches = lat_searches(corner, edge)
            jobs.append((f"lat_{corner}_{edge}", lat_deck(corner, edge, searches), searches, True))
    for deck, results in run_all(jobs, folder).items():
        _, corner, edge = deck.split("_")
        inverters[corner, edge] = results[0].inverter
        rows.append(("ix_lat_x1", corner, edge, results[0]))

    # ix_rf1r1w_x1 with ideal WWL and WWL_N
    jobs = []
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            searches = array_searches(corner, edge, inverters[corner, edge])
            jobs.append((f"rf1r1w_{corner}_{edge}", array_deck(corner, edge, searches), searches, False))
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
    parser.add_argument("--step", type=float, default=T_STEP * 1e12, help="time step limit in ps")
    arguments = parser.parse_args()
    set_step(arguments.step * 1e-12)

    begin = time.monotonic()
    try:
        rows = study(arguments.folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(tables(rows))
    print(f"\nwall time {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
