import tempfile
import unittest
from pathlib import Path

import run
from ngspice_run import BenchError


def timing(pin, first):
    return f"""
      timing () {{
        related_pin : "{pin}";
        timing_type : combinational;
        cell_fall (delay) {{
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("{first}, 0.2", "0.3, 0.4");
        }}
      }}"""


def liberty(s2="0.1", d2="0.11", cell="ix_rdmux4_x1"):
    return f"""library (test) {{
  cell ({cell}) {{
    pin (Y) {{
      direction : output;{timing("S2", s2)}{timing("D2", d2)}
    }}
  }}
}}
"""


class Margin(unittest.TestCase):
    def test_five_percent_of_the_liberty(self):
        self.assertAlmostEqual(run.margin(105.0, 100.0), 0.0)
        self.assertLess(run.margin(105.01, 100.0), 0.0)
        self.assertLess(run.margin(94.99, 100.0), 0.0)
        self.assertGreater(run.margin(104.99, 100.0), 0.0)

    def test_two_ps_below_forty(self):
        self.assertAlmostEqual(run.margin(22.0, 20.0), 0.0)
        self.assertLess(run.margin(22.01, 20.0), 0.0)
        self.assertLess(run.margin(17.99, 20.0), 0.0)

    def test_a_delay_that_is_not_positive_fails(self):
        for cell, table in ((0.0, 100.0), (100.0, -1.0), (float("nan"), 100.0)):
            with self.assertRaises(BenchError):
                run.margin(cell, table)


class Figures(unittest.TestCase):
    def least(self, lines):
        return dict(line.split(" = ") for line in lines if " = " in line)["margin_ps"]

    def test_the_lesser_margin_in_either_order(self):
        liberty = {"S2": 100.0, "D2": 100.0}
        self.assertEqual(self.least(run.figures({"S2": 106.0, "D2": 101.0}, liberty)), "-1.000")
        self.assertEqual(self.least(run.figures({"S2": 101.0, "D2": 106.0}, liberty)), "-1.000")

    def test_a_missing_delay_fails(self):
        with self.assertRaises(BenchError):
            run.figures({"S2": 100.0}, {"S2": 100.0, "D2": 100.0})


class Liberty(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / "lib" / name
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        return path

    def test_first_entries_in_ps(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "ixbank_tt_1p20V_25C.lib", liberty())
            found = run.liberty_delays(run.liberty_path("tt", Path(folder)))
            self.assertEqual(path.name, "ixbank_tt_1p20V_25C.lib")
            self.assertAlmostEqual(found["S2"], 100.0)
            self.assertAlmostEqual(found["D2"], 110.0)

    def test_none_or_two_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                run.liberty_path("tt", Path(folder))
            self.write(folder, "ixbank_tt_1p20V_25C.lib", liberty())
            self.write(folder, "ixbank_tt_1p10V_25C.lib", liberty())
            with self.assertRaises(BenchError):
                run.liberty_path("tt", Path(folder))

    def test_garbled_or_wrong_tables_fail(self):
        cases = {
            "garbled": liberty().replace("}\n}", ""),
            "not a number": liberty(s2="fast"),
            "no such cell": liberty(cell="ix_lat_x1"),
            "another first index": liberty().replace('"0.0186, 0.0966"', '"0.02, 0.0966"'),
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name):
                    path = self.write(folder, "ixbank_tt_1p20V_25C.lib", text)
                    with self.assertRaises(BenchError):
                        run.liberty_delays(path)
            with self.assertRaises(BenchError):
                run.liberty_delays(Path(folder) / "lib" / "missing.lib")


class Netlist(unittest.TestCase):
    def test_a_missing_or_foreign_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            with self.assertRaises(BenchError):
                run.simulate(folder, folder / "header.spice", folder / "missing.spice", 1.2)
            other = folder / "other.spice"
            other.write_text(".subckt ix_lat_x1 D WE RE Z VDD VSS\n.ends ix_lat_x1\n")
            with self.assertRaises(BenchError):
                run.simulate(folder, folder / "header.spice", other, 1.2)
            pins = folder / "pins.spice"
            pins.write_text(".subckt ix_rdmux4_x1 D0 D1 D2 S0 S1 S2 Y VDD VSS\n.ends ix_rdmux4_x1\n")
            with self.assertRaises(BenchError):
                run.simulate(folder, folder / "header.spice", pins, 1.2)


class Bench(unittest.TestCase):
    def test_one_edge_from_the_side_state(self):
        bench = run.cell_bench("D2")
        timeline = run.stack.build_timeline(bench.start, bench.steps, run.stack.FAST_SLEW)
        self.assertEqual([edge.node for edge in timeline.edges], ["d2"])
        self.assertEqual(timeline.start["s2"], 1)
        self.assertEqual([timeline.start[f"d{index}"] for index in range(4)], [1, 1, 1, 1])
        self.assertEqual([timeline.start[f"s{index}"] for index in (0, 1, 3)], [0, 0, 0])


if __name__ == "__main__":
    unittest.main()
