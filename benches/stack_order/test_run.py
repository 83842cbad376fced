import os
import tempfile
import unittest
from pathlib import Path

import run

NETLIST = """\
* test cell
.subckt ix_lat_x1 D WE RE Z VDD VSS
X0 q we_n D VDD sg13_lv_pmos w=0.92u l=0.13u
X1 prd qb VDD VDD sg13_lv_pmos w=0.92u l=0.13u
X2 qb q VDD VDD sg13_lv_pmos w=0.92u l=0.13u
X3 Z re_n prd VDD sg13_lv_pmos w=0.92u l=0.13u
X4 Z RE nrd VSS sg13_lv_nmos w=0.64u l=0.13u
X5 qb q VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X6 VSS qb nrd VSS sg13_lv_nmos w=0.64u l=0.13u
X7 re_n RE VSS VSS sg13_lv_nmos w=0.64u l=0.13u
C0 Z qb 2e-17
.ends ix_lat_x1
"""


def cell():
    return run.parse_cell(NETLIST, "test.spice")


def changes(before, after):
    # (line, field, old, new) for every field that differs
    found = []
    for number, (old, new) in enumerate(zip(before.body, after.body)):
        for field, (a, b) in enumerate(zip(old.split(), new.split())):
            if a != b:
                found.append((number, field, a, b))
    return found


def log(bench, values=None, drop=None, extra_lines=(), halts=1):
    lines = ["Circuit: stack order"]
    for arc in bench.arcs:
        if arc.name == drop:
            continue
        start, end = (0.0, 1.2) if arc.z_edge == "rise" else (1.2, 0.0)
        delay, before, after = (values or {}).get(arc.name, (30e-12, start, end))
        lines.append(f"{arc.name} = {delay:e}")
        lines.append(f"IXSO {arc.name} {delay:.5E} {before:g} {after:g}")
    lines += ["1 : condition met: stop  when time > 3.35e-09"] * halts
    return "\n".join([*lines, *extra_lines]) + "\n"


class NetlistTest(unittest.TestCase):

    def test_read_stacks_by_connectivity(self):
        self.assertEqual(run.read_stacks(cell()), {"n_bottom": "X6", "n_top": "X4", "p_bottom": "X1", "p_top": "X3"})

    def test_swap_changes_exactly_four_gates(self):
        built = cell()
        swapped = run.swap_stacks(built, run.read_stacks(built))
        self.assertEqual(changes(built, swapped), [
            (1, 2, "qb", "re_n"),
            (3, 2, "re_n", "qb"),
            (4, 2, "RE", "qb"),
            (6, 2, "qb", "RE"),
        ])
        self.assertEqual(swapped.ports, built.ports)

    def test_swapped_stack_has_stored_node_next_to_z(self):
        swapped = run.swap_stacks(cell(), run.read_stacks(cell()))
        self.assertEqual(run.find_device(swapped, "sg13_lv_nmos", "qb", ("Z", "nrd")), "X4")
        self.assertEqual(run.find_device(swapped, "sg13_lv_pmos", "qb", ("Z", "prd")), "X3")
        self.assertEqual(run.find_device(swapped, "sg13_lv_nmos", "RE", ("nrd", "VSS")), "X6")
        self.assertEqual(run.find_device(swapped, "sg13_lv_pmos", "re_n", ("prd", "VDD")), "X1")

    def test_cut_moves_the_data_gates_in_both_copies(self):
        copies = run.copies(cell())
        built, swapped = copies["cut", "built"], copies["cut", "swapped"]
        self.assertEqual(changes(cell(), built), [
            (1, 2, "qb", "data_gate"),
            (3, 2, "re_n", "select_n"),
            (6, 2, "qb", "data_gate"),
        ])
        self.assertEqual(built.ports[-2:], ["data_gate", "select_n"])
        self.assertEqual(changes(cell(), swapped), [
            (1, 2, "qb", "select_n"),
            (3, 2, "re_n", "data_gate"),
            (4, 2, "RE", "data_gate"),
            (6, 2, "qb", "RE"),
        ])

    def test_split_gives_each_stack_its_own_data_net(self):
        split = run.copies(cell())["split", "built"]
        self.assertEqual(split.ports[6:], ["data_n", "data_p", "select_n"])
        self.assertEqual(changes(cell(), split), [
            (1, 2, "qb", "data_p"),
            (3, 2, "re_n", "select_n"),
            (6, 2, "qb", "data_n"),
        ])

    def test_plan_copy_is_unchanged(self):
        self.assertEqual(run.copies(cell())["plan", "built"], cell())

    def test_unknown_device_fails(self):
        with self.assertRaisesRegex(run.BenchError, "X99 found 0 times"):
            run.set_gate(cell(), "X99", "qb", "data_gate")

    def test_wrong_old_gate_fails(self):
        with self.assertRaisesRegex(run.BenchError, "X6 has gate qb, expected RE"):
            run.set_gate(cell(), "X6", "RE", "qb")

    def test_missing_stack_device_fails(self):
        text = NETLIST.replace("X4 Z RE nrd", "X4 Z RE nrx")
        with self.assertRaisesRegex(run.BenchError, "0 sg13_lv_nmos devices with gate re"):
            run.read_stacks(run.parse_cell(text, "test.spice"))

    def test_duplicate_stack_device_fails(self):
        text = NETLIST.replace("C0 Z qb", "X8 VSS qb nrd VSS sg13_lv_nmos w=0.64u l=0.13u\nC0 Z qb")
        with self.assertRaisesRegex(run.BenchError, "2 sg13_lv_nmos devices with gate qb"):
            run.read_stacks(run.parse_cell(text, "test.spice"))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ix_lat_x1.spice"
            with self.assertRaisesRegex(run.BenchError, "netlist not found: .*ix_lat_x1.spice"):
                run.read_cell(path)

    def test_garbled_netlist_fails(self):
        cases = [
            ("no complete", NETLIST.replace(".ends ix_lat_x1\n", "")),
            ("continuation line", NETLIST.replace("l=0.13u\nX1", "\n+ l=0.13u\nX1", 1)),
            ("short device line", NETLIST.replace("X2 qb q VDD VDD sg13_lv_pmos w=0.92u l=0.13u", "X2 qb q VDD")),
            ("short device line", NETLIST.replace("X2 qb q VDD VDD sg13_lv_pmos", "X2 qb q VDD sg13_lv_pmos")),
            ("ports", NETLIST.replace("D WE RE Z VDD VSS", "D RE WE Z VDD VSS")),
            ("two definitions", NETLIST + NETLIST),
        ]
        for message, text in cases:
            with self.subTest(message), self.assertRaisesRegex(run.BenchError, message):
                run.parse_cell(text, "test.spice")


class DeckTest(unittest.TestCase):

    def setUp(self):
        self.saved = run.models
        run.models = lambda: Path("models.lib")

    def tearDown(self):
        run.models = self.saved

    def test_deck_measures_every_arc_once(self):
        for bench in run.BENCHES:
            text = run.deck(bench, "swapped", run.copies(cell())[bench.name, "swapped"])
            self.assertTrue(text.startswith(f"stack order {bench.name} swapped, written by benches/stack_order/run.py"))
            self.assertIn("set num_threads=1", text)
            for arc in bench.arcs:
                self.assertEqual(text.count(f"meas tran {arc.name} trig v({arc.node})"), 1)
                self.assertEqual(text.count(f"echo \"IXSO {arc.name} "), 1)

    def test_instance_carries_the_new_ports(self):
        text = run.deck(run.SPLIT, "built", run.copies(cell())["split", "built"])
        self.assertIn("Xcell d we re z vdd 0 data_n data_p select_n ix_lat_x1", text)
        self.assertIn(".subckt ix_lat_x1 D WE RE Z VDD VSS data_n data_p select_n", text)


class ParseTest(unittest.TestCase):

    def test_good_log(self):
        values = {"re_z_fall": (22.4e-12, 1.2, 0.0)}
        result = run.parse_log(log(run.PLAN, values), "plan_built", run.PLAN)
        self.assertEqual(list(result), [arc.name for arc in run.PLAN.arcs])
        self.assertAlmostEqual(result["re_z_fall"], 22.4e-12)

    def test_missing_measure_fails(self):
        with self.assertRaisesRegex(run.BenchError, "plan_built: measures missing: d_z_fall"):
            run.parse_log(log(run.PLAN, drop="d_z_fall"), "plan_built", run.PLAN)

    def test_garbled_number_fails(self):
        text = log(run.PLAN).replace("IXSO d_z_rise 3", "IXSO d_z_rise x3")
        with self.assertRaisesRegex(run.BenchError, "plan_built: unparsed line"):
            run.parse_log(text, "plan_built", run.PLAN)

    def test_empty_measure_fails(self):
        # ngspice prints an unset variable as an empty field
        lines = log(run.CUT).splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("IXSO re_z_rise"))
        lines[index] = "IXSO re_z_rise  0 1.2"
        with self.assertRaisesRegex(run.BenchError, "cut_swapped: unparsed line"):
            run.parse_log("\n".join(lines), "cut_swapped", run.CUT)

    def test_duplicate_measure_fails(self):
        text = log(run.PLAN) + "IXSO d_z_rise 3.00000E-11 0 1.2\n"
        with self.assertRaisesRegex(run.BenchError, "printed twice"):
            run.parse_log(text, "plan_built", run.PLAN)

    def test_unexpected_measure_fails(self):
        text = log(run.PLAN) + "IXSO data_z_rise 3.00000E-11 0 1.2\n"
        with self.assertRaisesRegex(run.BenchError, "unexpected measures: data_z_rise"):
            run.parse_log(text, "plan_built", run.PLAN)

    def test_fault_line_fails(self):
        for fault in ("Error: measure  d_z_rise  trig : out of interval",
                      "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09",
                      "Warning: singular matrix"):
            with self.subTest(fault), self.assertRaisesRegex(run.BenchError, "plan_built: ngspice reported a fault"):
                run.parse_log(log(run.PLAN, extra_lines=[fault]), "plan_built", run.PLAN)

    def test_halt_count(self):
        for halts in (0, 2):
            with self.subTest(halts), self.assertRaisesRegex(run.BenchError, "reached the stop condition"):
                run.parse_log(log(run.PLAN, halts=halts), "plan_built", run.PLAN)

    def test_empty_log_fails(self):
        with self.assertRaisesRegex(run.BenchError, "measures missing"):
            run.parse_log("", "split_built", run.SPLIT)


class ArcLimitTest(unittest.TestCase):
    arc = run.Arc("re_z_fall", "re", "rise", "fall", 1.8e-9)

    def check(self, delay=30e-12, before=1.2, after=0.0):
        run.check_arc(self.arc, delay, before, after, "deck")

    def test_delay_limits(self):
        self.check(delay=run.SETTLE * 0.999)
        for delay in (run.SETTLE * 1.001, 0.0, -1e-12):
            with self.subTest(delay), self.assertRaisesRegex(run.BenchError, "outside"):
                self.check(delay=delay)

    def test_start_level_limits(self):
        margin = run.RAIL_MARGIN * run.VDD
        self.check(before=1.2 - margin * 0.99)
        self.check(before=1.2 + margin * 0.99)
        for before in (1.2 - margin * 1.01, 1.2 + margin * 1.01, 0.0):
            with self.subTest(before), self.assertRaisesRegex(run.BenchError, "starts at"):
                self.check(before=before)

    def test_end_level_limits(self):
        margin = run.RAIL_MARGIN * run.VDD
        self.check(after=margin * 0.99)
        for after in (margin * 1.01, -margin * 1.01, 1.2):
            with self.subTest(after), self.assertRaisesRegex(run.BenchError, "ends at"):
                self.check(after=after)

    def test_rising_arc_uses_the_other_rails(self):
        arc = run.Arc("re_z_rise", "re", "rise", "rise", 2.8e-9)
        run.check_arc(arc, 30e-12, 0.0, 1.2, "deck")
        with self.assertRaisesRegex(run.BenchError, "starts at"):
            run.check_arc(arc, 30e-12, 1.2, 1.2, "deck")


class BenchTest(unittest.TestCase):

    def bench(self, sources, arc):
        return run.Bench("test", sources, [arc], {})

    def test_study_benches_are_quiet(self):
        for bench in run.BENCHES:
            run.check_bench(bench)

    def test_other_source_just_inside_arc_fails(self):
        arc = run.Arc("a", "re", "rise", "fall", 1.0e-9)
        late = 1.0e-9 + run.SETTLE + run.RAMP / 2
        run.check_bench(self.bench({"re": (0, [(1.0e-9, 1)]), "hold": (0, [(late + 1e-12, 1)])}, arc))
        with self.assertRaisesRegex(run.BenchError, "hold switches"):
            run.check_bench(self.bench({"re": (0, [(1.0e-9, 1)]), "hold": (0, [(late - 1e-12, 1)])}, arc))
        early = 1.0e-9 - run.RAMP
        run.check_bench(self.bench({"re": (0, [(1.0e-9, 1)]), "hold": (1, [(early - 1e-12, 0)])}, arc))
        with self.assertRaisesRegex(run.BenchError, "hold switches"):
            run.check_bench(self.bench({"re": (0, [(1.0e-9, 1)]), "hold": (1, [(early + 1e-12, 0)])}, arc))

    def test_companion_may_switch_with_input(self):
        arc = run.Arc("a", "re", "rise", "fall", 1.0e-9, ("select_n",))
        run.check_bench(self.bench({"re": (0, [(1.0e-9, 1)]), "select_n": (1, [(1.0e-9, 0)])}, arc))

    def test_input_edge_must_match_arc(self):
        arc = run.Arc("a", "re", "rise", "fall", 1.0e-9)
        for sources in ({"re": (1, [(1.0e-9, 0)])}, {"re": (0, [(1.1e-9, 1)])}, {"we": (0, [(1.0e-9, 1)])}):
            with self.subTest(sources), self.assertRaises(run.BenchError):
                run.check_bench(self.bench(sources, arc))

    def test_input_edge_just_before_window_fails(self):
        arc = run.Arc("a", "re", "rise", "fall", 1.0e-9)
        last = 1.0e-9 - run.WINDOW - run.RAMP - run.RAMP / 2
        run.check_bench(self.bench({"re": (1, [(last - 1e-12, 0), (1.0e-9, 1)])}, arc))
        with self.assertRaisesRegex(run.BenchError, "re switches"):
            run.check_bench(self.bench({"re": (1, [(last + 1e-12, 0), (1.0e-9, 1)])}, arc))

    def test_arc_past_the_stop_fails(self):
        arc = run.Arc("a", "re", "rise", "fall", run.T_HALT - run.SETTLE)
        with self.assertRaisesRegex(run.BenchError, "after the stop"):
            run.check_bench(self.bench({"re": (0, [(arc.at, 1)])}, arc))

    def test_overlapping_edges_fail(self):
        with self.assertRaisesRegex(run.BenchError, "edges overlap"):
            run.pwl("re", 0, [(1.0e-9, 1), (1.0e-9 + run.RAMP / 2, 0)])


class TableTest(unittest.TestCase):

    def results(self, late, select):
        values = {name: 30e-12 for name in ("d_z_rise", "d_z_fall", "data_z_rise", "data_z_fall",
                                            "re_z_rise", "re_z_fall")}
        values["data_z_fall"], values["re_z_fall"] = late, select
        return {f"{bench.name}_{copy}": dict(values) for bench in run.BENCHES for copy in ("built", "swapped")}

    def test_slower_in_both_orders(self):
        self.assertTrue(run.slower(27.3e-12, 24.2e-12))
        self.assertFalse(run.slower(24.2e-12, 27.3e-12))
        self.assertFalse(run.slower(24.2e-12, 24.2e-12))

    def test_table_rows_in_both_orders(self):
        text = run.table(self.results(27.3e-12, 24.2e-12))
        self.assertIn("| split | swapped | fall | data gate | 27.3 | 24.2 | +3.1 | yes |", text)
        text = run.table(self.results(24.2e-12, 27.3e-12))
        self.assertIn("| split | swapped | fall | data gate | 24.2 | 27.3 | -3.1 | no |", text)

    def test_missing_result_fails(self):
        results = self.results(27.3e-12, 24.2e-12)
        del results["cut_built"]["re_z_rise"]
        with self.assertRaises(KeyError):
            run.table(results)


class StudyTest(unittest.TestCase):

    def setUp(self):
        self.saved = os.environ.get("PDK_ROOT"), run.simulate, run.check_kit
        run.simulate = self.fail

    def tearDown(self):
        root, run.simulate, run.check_kit = self.saved
        if root is None:
            os.environ.pop("PDK_ROOT", None)
        else:
            os.environ["PDK_ROOT"] = root

    def test_missing_or_garbled_netlist_stops_before_any_run(self):
        run.check_kit = lambda: None
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "ix_lat_x1.spice"
            with self.assertRaisesRegex(run.BenchError, "netlist not found"):
                run.study(Path(folder) / "run", netlist)
            netlist.write_text(NETLIST.replace("ix_lat_x1", "ix_lat_x2"))
            with self.assertRaisesRegex(run.BenchError, "no complete .subckt ix_lat_x1"):
                run.study(Path(folder) / "run", netlist)
            self.assertFalse((Path(folder) / "run").exists())

    def test_study_without_kit_stops_before_any_run(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "ix_lat_x1.spice"
            netlist.write_text(NETLIST)
            (Path(folder) / "nokit").mkdir()
            for root in (None, folder):
                if root is None:
                    os.environ.pop("PDK_ROOT", None)
                else:
                    os.environ["PDK_ROOT"] = root
                with self.subTest(root), self.assertRaisesRegex(run.BenchError, "PDK_ROOT"):
                    run.study(Path(folder) / "run", netlist)
            self.assertFalse((Path(folder) / "run").exists())


if __name__ == "__main__":
    unittest.main()
