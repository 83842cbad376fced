import os
import tempfile
import unittest
from pathlib import Path

import run

SCHEMATIC = """\
* test cell
.SUBCKT ix_lat_x1 D WE RE Z VDD VSS
*.PININFO D:I WE:I RE:I Z:O VDD:B VSS:B
MN_WEN we_n WE VSS VSS sg13_lv_nmos w=640.00n l=130.00n
MP_WEN we_n WE VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN_TG q WE D VSS sg13_lv_nmos w=640.00n l=130.00n
MP_TG q we_n D VDD sg13_lv_pmos w=920.00n
+ l=130.00n
MN_FBC nfb we_n VSS VSS sg13_lv_nmos w=640.00n l=130.00n
MN_RDS Z RE nrd VSS sg13_lv_nmos w=640.00n l=130.00n
.ENDS
"""


def latch(text=SCHEMATIC):
    return run.parse_schematic(text, "test.cdl")


def search(edge="rise", vdd=1.08):
    return run.Search("s=+20.0", -150e-12, 320e-12, edge, vdd, 20e-12)


def log_for(found, low_q, high_q, write_below, label="s=+20.0", steps=run.STEPS, inverter=None):
    # deck output for a bit that is written whenever setup >= write_below
    low, high = found.low, found.high
    lines = ["Circuit: write skew", f"IXWS search {label}", f"IXWS low {low:.5e} {low_q:g}"]
    if inverter is not None:
        lines.append(f"IXWS inverter {inverter:.5e}")
    lines.append(f"IXWS high {high:.5e} {high_q:g}")
    new, old = (found.vdd, 0.0) if found.edge == "rise" else (0.0, found.vdd)
    for count in range(steps):
        middle = (low + high) / 2
        written = middle >= write_below
        lines.append(f"IXWS step {count} {middle:.5e} {new if written else old:g}")
        if written:
            high = middle
        else:
            low = middle
    lines += ["1 : condition met: stop  when time > 3.000000e-09", "tran simulation interrupted"] * (steps + 2)
    return "\n".join(lines) + "\n"


class ParseTest(unittest.TestCase):

    def test_good_log_converges(self):
        for edge in ("rise", "fall"):
            found = search(edge)
            new, old = (1.08, 0.0) if edge == "rise" else (0.0, 1.08)
            result = run.parse_log(log_for(found, old, new, 61e-12), "deck", [found])[0]
            self.assertLess(abs(result.setup - 61e-12), 0.2e-12)
            self.assertGreaterEqual(result.setup, 61e-12)

    def test_inverter_line(self):
        found = search()
        text = log_for(found, 0.0, 1.08, 30e-12, inverter=32e-12)
        result = run.parse_log(text, "deck", [found], with_inverter=True)[0]
        self.assertAlmostEqual(result.inverter, 32e-12)

    def test_missing_inverter_fails(self):
        found = search()
        with self.assertRaises(run.BenchError):
            run.parse_log(log_for(found, 0.0, 1.08, 30e-12), "deck", [found], with_inverter=True)

    def test_garbled_number_fails(self):
        found = search()
        text = log_for(found, 0.0, 1.08, 61e-12).replace("IXWS step 3 ", "IXWS step 3 x", 1)
        with self.assertRaisesRegex(run.BenchError, "deck: unparsed line"):
            run.parse_log(text, "deck", [found])

    def test_empty_measure_fails(self):
        found = search()
        text = log_for(found, 0.0, 1.08, 61e-12)
        lines = text.splitlines()
        lines[5] = " ".join(lines[5].split()[:4])
        with self.assertRaisesRegex(run.BenchError, "deck: unparsed line"):
            run.parse_log("\n".join(lines), "deck", [found])

    def test_ngspice_error_line_fails(self):
        found = search()
        text = "Error: measure  qend  find(AT) : out of interval\n" + log_for(found, 0.0, 1.08, 61e-12)
        with self.assertRaisesRegex(run.BenchError, "deck: ngspice reported a fault"):
            run.parse_log(text, "deck", [found])

    def test_aborted_run_fails(self):
        found = search()
        text = log_for(found, 0.0, 1.08, 61e-12) + "tran simulation(s) aborted\n"
        with self.assertRaises(run.BenchError):
            run.parse_log(text, "deck", [found])

    def test_missing_step_fails(self):
        found = search()
        with self.assertRaisesRegex(run.BenchError, "expected"):
            run.parse_log(log_for(found, 0.0, 1.08, 61e-12, steps=run.STEPS - 1), "deck", [found])

    def test_extra_step_fails(self):
        found = search()
        with self.assertRaisesRegex(run.BenchError, "expected"):
            run.parse_log(log_for(found, 0.0, 1.08, 61e-12, steps=run.STEPS + 1), "deck", [found])

    def test_run_not_halted_fails(self):
        found = search()
        text = log_for(found, 0.0, 1.08, 61e-12).replace("1 : condition met", "condition met", 1)
        with self.assertRaisesRegex(run.BenchError, "reached the stop condition"):
            run.parse_log(text, "deck", [found])

    def test_missing_search_fails(self):
        found = search()
        with self.assertRaisesRegex(run.BenchError, "searches printed"):
            run.parse_log("IXWS search s=+20.0\n", "deck", [found, found])
        with self.assertRaisesRegex(run.BenchError, "searches printed"):
            run.parse_log("", "deck", [found])

    def test_wrong_label_fails(self):
        found = search()
        with self.assertRaisesRegex(run.BenchError, "searches printed"):
            run.parse_log(log_for(found, 0.0, 1.08, 61e-12, label="s=+40.0"), "deck", [found])

    def test_step_off_bisection_fails(self):
        found = search()
        text = log_for(found, 0.0, 1.08, 61e-12)
        lines = text.splitlines()
        head, count, middle, q_end = lines[6].rsplit(" ", 3)
        lines[6] = f"{head} {count} {float(middle) + 2 * run.REPLAY_TOLERANCE:.6e} {q_end}"
        with self.assertRaisesRegex(run.BenchError, "does not follow the bisection"):
            run.parse_log("\n".join(lines), "deck", [found])

    def test_bracket_other_than_asked_fails(self):
        found = search()
        moved = run.Search(found.label, found.low - 1e-12, found.high, found.edge, found.vdd, found.skew)
        with self.assertRaisesRegex(run.BenchError, "ran bracket"):
            run.parse_log(log_for(moved, 0.0, 1.08, 61e-12), "deck", [found])


class BracketTest(unittest.TestCase):

    def test_both_ends_written_fails(self):
        found = search()
        with self.assertRaisesRegex(run.BenchError, "does not straddle"):
            run.parse_log(log_for(found, 1.08, 1.08, -1.0), "deck", [found])

    def test_both_ends_lost_fails(self):
        found = search()
        with self.assertRaisesRegex(run.BenchError, "does not straddle"):
            run.parse_log(log_for(found, 0.0, 0.0, 1.0), "deck", [found])

    def test_ends_swapped_fails(self):
        for edge, low_q, high_q in (("rise", 1.08, 0.0), ("fall", 0.0, 1.08)):
            found = search(edge)
            with self.assertRaisesRegex(run.BenchError, "does not straddle"):
                run.parse_log(log_for(found, low_q, high_q, 61e-12), "deck", [found])

    def test_threshold_just_past_half_supply(self):
        half = 1.08 / 2
        rise, fall = search("rise"), search("fall")
        self.assertTrue(run.written(rise, half + 1e-6))
        self.assertFalse(run.written(rise, half - 1e-6))
        self.assertTrue(run.written(fall, half - 1e-6))
        self.assertFalse(run.written(fall, half + 1e-6))

    def test_bracket_ends_just_past_half_supply(self):
        half = 1.08 / 2
        found = search("fall")
        run.parse_log(log_for(found, half + 1e-4, half - 1e-4, 61e-12), "deck", [found])
        with self.assertRaisesRegex(run.BenchError, "does not straddle"):
            run.parse_log(log_for(found, half - 1e-4, half - 1e-4, 61e-12), "deck", [found])


class InverterLimitTest(unittest.TestCase):

    def test_limits(self):
        for delay in (1e-15, run.INVERTER_LIMIT * 0.999):
            self.assertEqual(run.check_inverter(delay, "deck"), delay)
        for delay in (-1e-15, 0.0, run.INVERTER_LIMIT, run.INVERTER_LIMIT * 1.001):
            with self.subTest(delay), self.assertRaisesRegex(run.BenchError, "deck: inverter delay .* outside"):
                run.check_inverter(delay, "deck")

    def test_limit_applies_to_the_log(self):
        found = search()
        for inverter in (0.0, run.INVERTER_LIMIT * 1.001):
            text = log_for(found, 0.0, 1.08, 30e-12, inverter=inverter)
            with self.subTest(inverter), self.assertRaisesRegex(run.BenchError, "inverter delay"):
                run.parse_log(text, "deck", [found], with_inverter=True)


class TableTest(unittest.TestCase):

    def rows(self, resolutions):
        rows = []
        for corner in run.CORNERS:
            for edge in ("rise", "fall"):
                inverter = 30e-12
                rows.append(("ix_lat_x1", corner, edge, run.Result("local", 40e-12, 0.1e-12, None, inverter)))
                for found in run.array_searches(corner, edge, inverter):
                    setup = 60e-12 + max(0.0, found.skew)
                    rows.append(("ix_rf1r1w_x1", corner, edge, run.Result(found.label, setup, 0.1e-12, found.skew)))
        rows[1][3].resolution, rows[2][3].resolution = resolutions
        return rows

    def test_coarsest_bracket_in_both_orders(self):
        for resolutions in ((0.12e-12, 0.35e-12), (0.35e-12, 0.12e-12)):
            self.assertIn("at most 0.35 ps", run.tables(self.rows(resolutions)))

    def test_summary_change(self):
        text = run.tables(self.rows((0.1e-12, 0.1e-12)))
        self.assertIn("| ss | rise | 30.0 | 40.0 | 60.0 | 90.0 | +30.0 |", text)
        self.assertIn("| +1000.0 (held) | 1060.0 | 1060.0 | 1060.0 | 1060.0 |", text)

    def test_missing_row_fails(self):
        rows = [row for row in self.rows((0.1e-12, 0.1e-12)) if row[3].skew != 0.0]
        with self.assertRaises(KeyError):
            run.tables(rows)


class DeckTest(unittest.TestCase):

    def test_skews_bracket_both_closing_edges(self):
        searches = run.array_searches("ss", "rise", 32e-12)
        skews = [found.skew for found in searches]
        self.assertEqual(skews, sorted(skews))
        for found in searches:
            self.assertLessEqual(found.low, min(0.0, found.skew) - run.BELOW)
            self.assertGreaterEqual(found.high, max(0.0, found.skew) + run.ABOVE)
            self.assertGreater(run.T_FALL - found.high - run.RAMP, 0.0)

    def test_bracket_follows_the_later_edge_in_both_orders(self):
        lead, lag = (found for found in run.array_searches("ss", "rise", 32e-12) if abs(found.skew) == 32e-12)
        self.assertEqual((lead.skew, lag.skew), (-32e-12, 32e-12))
        self.assertAlmostEqual(lead.low, -32e-12 - run.BELOW)
        self.assertAlmostEqual(lead.high, run.ABOVE)
        self.assertAlmostEqual(lag.low, -run.BELOW)
        self.assertAlmostEqual(lag.high, 32e-12 + run.ABOVE)

    def test_skews_sorted_for_inverter_below_and_above_the_sweep(self):
        for inverter in (10e-12, 50e-12):
            skews = [found.skew for found in run.array_searches("tt", "fall", inverter)]
            with self.subTest(inverter):
                self.assertEqual(skews, sorted(skews))
                self.assertEqual(skews[0], -inverter)
                self.assertIn(inverter, skews)

    def test_unknown_edge_fails(self):
        with self.assertRaises(run.BenchError):
            run.levels("both", 1.2)


class SchematicTest(unittest.TestCase):

    def test_devices_keep_names_and_sizes(self):
        cell = latch()
        self.assertEqual(cell.ports, ["D", "WE", "RE", "Z", "VDD", "VSS"])
        self.assertEqual([device.name for device in cell.devices],
                         ["MN_WEN", "MP_WEN", "MN_TG", "MP_TG", "MN_FBC", "MN_RDS"])
        text = run.subckt(cell)
        self.assertIn("\nXMN_TG q WE D VSS sg13_lv_nmos w=640.00n l=130.00n\n", text)
        self.assertIn("\nXMP_TG q we_n D VDD sg13_lv_pmos w=920.00n l=130.00n\n", text)
        self.assertTrue(text.startswith(".subckt ix_lat_x1 D WE RE Z VDD VSS\n"))
        self.assertTrue(text.endswith(".ends ix_lat_x1\n"))

    def test_committed_schematic_builds_both_cells(self):
        cell = run.read_schematic(run.SCHEMATIC)
        array = run.array_bit(cell)
        self.assertEqual(len(array.devices), len(cell.devices) - 2)
        run.instance(cell, run.LATCH_NODES)
        run.instance(array, run.ARRAY_NODES)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(run.BenchError, "schematic not found: .*ix_lat_x1.cdl"):
                run.read_schematic(Path(folder) / "ix_lat_x1.cdl")

    def test_missing_subcircuit_fails(self):
        cases = [
            ("no .SUBCKT ix_lat_x1", ""),
            ("no .SUBCKT ix_lat_x1", SCHEMATIC.replace("ix_lat_x1 D", "ix_lat_x2 D")),
            ("has no .ENDS", SCHEMATIC.replace(".ENDS\n", "")),
            ("two definitions", SCHEMATIC + SCHEMATIC),
            ("has no devices", ".SUBCKT ix_lat_x1 D WE RE Z VDD VSS\n.ENDS\n"),
            ("ports", SCHEMATIC.replace("VDD VSS\n*.PININFO", "VDD VDD\n*.PININFO")),
        ]
        for message, text in cases:
            with self.subTest(message), self.assertRaisesRegex(run.BenchError, message):
                latch(text)

    def test_garbled_device_line_fails(self):
        line = "MN_TG q WE D VSS sg13_lv_nmos w=640.00n l=130.00n"
        cases = [
            ("cannot parse device line 6", "MN_TG q WE D sg13_lv_nmos w=640.00n l=130.00n"),
            ("cannot parse device line 6", "MN_TG q WE D VSS VSS sg13_lv_nmos w=640.00n l=130.00n"),
            ("cannot parse device line 6", "MN_TG q WE w=640.00n D VSS sg13_lv_nmos l=130.00n"),
            ("cannot parse device line 6", "XN_TG q WE D VSS sg13_lv_nmos w=640.00n l=130.00n"),
            ("cannot parse device line 6", "RN_TG q WE 1k"),
            ("unknown model nokit_nmos", "MN_TG q WE D VSS nokit_nmos w=640.00n l=130.00n"),
            ("cannot parse size w=640.00x", "MN_TG q WE D VSS sg13_lv_nmos w=640.00x l=130.00n"),
            ("cannot parse size w=", "MN_TG q WE D VSS sg13_lv_nmos w= l=130.00n"),
            ("needs one w and one l", "MN_TG q WE D VSS sg13_lv_nmos w=640.00n"),
            ("needs one w and one l", "MN_TG q WE D VSS sg13_lv_nmos w=640.00n l=130.00n w=1u"),
            ("names a device twice", "MN_WEN q WE D VSS sg13_lv_nmos w=640.00n l=130.00n"),
        ]
        for message, garbled in cases:
            with self.subTest(garbled), self.assertRaisesRegex(run.BenchError, f"test.cdl: .*{message}"):
                latch(SCHEMATIC.replace(line, garbled))


class ArrayBitTest(unittest.TestCase):

    def test_local_inverter_removed_and_we_n_made_a_port(self):
        cell, array = latch(), run.array_bit(latch())
        self.assertEqual(array.name, run.ARRAY_CELL)
        self.assertEqual(array.ports, [*cell.ports, "we_n"])
        self.assertEqual([device.name for device in array.devices], ["MN_TG", "MP_TG", "MN_FBC", "MN_RDS"])
        self.assertEqual(array.devices, cell.devices[2:])

    def test_missing_or_changed_inverter_fails(self):
        cases = [
            SCHEMATIC.replace("MN_WEN we_n WE VSS VSS sg13_lv_nmos w=640.00n l=130.00n\n", ""),
            SCHEMATIC.replace("MP_WEN we_n WE VDD", "MP_WEN we_n D VDD"),
            SCHEMATIC.replace("MP_WEN we_n WE VDD VDD sg13_lv_pmos", "MP_WEN we_n WE VDD VDD sg13_lv_nmos"),
            SCHEMATIC.replace("MN_RDS Z RE nrd", "MN_RDS we_n RE nrd"),
            SCHEMATIC.replace("we_n", "wen"),
        ]
        for text in cases:
            with self.subTest(text), self.assertRaisesRegex(run.BenchError, "expected one NMOS and one PMOS"):
                run.array_bit(latch(text))

    def test_we_n_port_already_present_fails(self):
        text = SCHEMATIC.replace("VDD VSS\n*.PININFO", "VDD VSS we_n\n*.PININFO")
        with self.assertRaisesRegex(run.BenchError, "already a port"):
            run.array_bit(latch(text))


class InstanceTest(unittest.TestCase):

    def setUp(self):
        self.saved = run.models
        run.models = lambda: Path("models.lib")

    def tearDown(self):
        run.models = self.saved

    def test_ports_mapped_by_name(self):
        self.assertEqual(run.instance(latch(), run.LATCH_NODES), "Xb d we 0 z vdd 0 ix_lat_x1")
        self.assertEqual(run.instance(run.array_bit(latch()), run.ARRAY_NODES), "Xb d wwl 0 z vdd 0 wwl_n array_bit")
        text = SCHEMATIC.replace("D WE RE Z VDD VSS\n", "VSS Z RE WE D VDD\n")
        self.assertEqual(run.instance(latch(text), run.LATCH_NODES), "Xb 0 z 0 we d vdd ix_lat_x1")

    def test_missing_or_extra_port_fails(self):
        for ports in ("D WE Z VDD VSS", "D WE RE Z VDD VSS CLK"):
            text = SCHEMATIC.replace("D WE RE Z VDD VSS\n", ports + "\n")
            with self.subTest(ports), self.assertRaisesRegex(run.BenchError, "ports .* expected"):
                run.instance(latch(text), run.LATCH_NODES)
        with self.assertRaisesRegex(run.BenchError, "ports .* expected"):
            run.instance(latch(), run.ARRAY_NODES)

    def test_decks_carry_the_built_cells(self):
        cell = latch()
        text = run.lat_deck("tt", "rise", run.lat_searches("tt", "rise"), cell)
        self.assertIn(run.subckt(cell), text)
        self.assertIn("\nXb d we 0 z vdd 0 ix_lat_x1\n", text)
        self.assertIn("targ v(xb.we_n)", text)
        self.assertIn("set num_threads=1", text)
        array = run.array_bit(cell)
        text = run.array_deck("ss", "fall", run.array_searches("ss", "fall", 30e-12), array)
        self.assertIn(run.subckt(array), text)
        self.assertNotIn("WEN", text)
        self.assertIn("\nXb d wwl 0 z vdd 0 wwl_n array_bit\n", text)


class KitTest(unittest.TestCase):

    def setUp(self):
        self.saved = os.environ.get("PDK_ROOT"), run.simulate
        run.simulate = self.fail

    def tearDown(self):
        root, run.simulate = self.saved
        if root is None:
            os.environ.pop("PDK_ROOT", None)
        else:
            os.environ["PDK_ROOT"] = root

    def test_study_stops_before_any_run(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "nokit").mkdir()
            for root in (None, folder):
                if root is None:
                    os.environ.pop("PDK_ROOT", None)
                else:
                    os.environ["PDK_ROOT"] = root
                with self.subTest(root), self.assertRaisesRegex(run.BenchError, "PDK_ROOT"):
                    run.study(Path(folder) / "run", Path(folder) / "missing.cdl")
                self.assertFalse((Path(folder) / "run").exists())


if __name__ == "__main__":
    unittest.main()
