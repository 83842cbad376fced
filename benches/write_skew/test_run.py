import unittest

import run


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

    def test_unknown_edge_fails(self):
        with self.assertRaises(run.BenchError):
            run.levels("both", 1.2)


if __name__ == "__main__":
    unittest.main()
