import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import run

CELL = "ix_cell_x1"
PINS = ("A", "Y")


def placed_lines(cells=(CELL,), skip=(), extra=()):
    lines = []
    for cell in cells:
        for pair, flip in enumerate(run.FLIPS, 1):
            for k, phase in enumerate(run.PHASES):
                if (cell, flip, phase) in skip:
                    continue
                x = 480 * (k + 7 * pair)
                lines.append(f"cell {cell}_{flip}_{k} {cell} {flip} {x} {7560 * pair}")
                lines.append(f"kit {cell}_{flip}_{k}_left sg13g2_inv_1 R0 {x - 1440} {7560 * pair + 3780}")
    return lines + list(extra)


def access_lines(lines, zero=()):
    out = []
    for line in lines:
        fields = line.split()
        pins = PINS if fields[0] == "cell" else ("A", "Y")
        for pin in pins:
            out.append(f"access {fields[1]} {pin} {0 if (fields[1], pin) in zero else 1}")
    return out


def report_text(status="done", lines=None, zero=(), grid="grid Metal2 420 420"):
    lines = placed_lines() if lines is None else lines
    body = [run.HEADER, "units 1000", grid, "site IxbankSite2H 480 7560", *lines]
    if status == "done":
        body += access_lines(lines, zero)
    if status:
        body.append(f"pin_access {status}")
    return "\n".join(body) + "\n"


def report(**options):
    return run.parse_report(report_text(**options), "placed.txt")


def counts(text):
    instances = sum(1 for line in text.splitlines() if line.startswith(("cell ", "kit ")))
    pins = sum(1 for line in text.splitlines() if line.startswith("access "))
    return instances, pins


def log_text(scanned, pins, no_access=0, misses=(), extra=(), complete=True):
    lines = ["[INFO DRT-0164] Number of unique instances = 10.",
             "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Via1",
             "[INFO DRT-0165] Start pin access."]
    lines += [f"[ERROR DRT-0073] No access point for {instance}/{pin} ({master})." for instance, pin, master in misses]
    if misses:
        lines.append("Error: pin_access.tcl, 233 pin access failed: DRT-0073")
    if complete and not misses:
        lines += [f"#scanned instances     = {scanned}", f"#unique  instances     = {scanned}",
                  f"#stdCellPinNoAp        = {no_access}", f"#stdCellPinCnt         = {pins}",
                  "[INFO DRT-0166] Complete pin access."]
    return "\n".join(lines + list(extra)) + "\n"


def passing():
    text = report_text()
    return run.parse_report(text, "placed.txt"), run.parse_log(log_text(*counts(text)))


class ReportTest(unittest.TestCase):

    def test_complete_report_parses(self):
        parsed = report()
        self.assertEqual((parsed.origin, parsed.step, parsed.status), (420, 420, "done"))
        self.assertEqual(len(parsed.instances), 56)
        self.assertEqual(parsed.instances[f"{CELL}_MY_3"].orient, "MY")

    def test_missing_header_fails(self):
        with self.assertRaisesRegex(run.BenchError, "first line"):
            run.parse_report(report_text().split("\n", 1)[1], "placed.txt")

    def test_empty_report_fails(self):
        with self.assertRaisesRegex(run.BenchError, "first line"):
            run.parse_report("", "placed.txt")

    def test_garbled_line_fails(self):
        lines = placed_lines()
        lines[3] = lines[3].replace(" MY ", " ").replace(" R0 ", " ")
        with self.assertRaisesRegex(run.BenchError, "unparsed line"):
            report(lines=lines)

    def test_non_numeric_location_fails(self):
        lines = placed_lines()
        lines[0] = lines[0].rsplit(" ", 1)[0] + " 7.56"
        with self.assertRaisesRegex(run.BenchError, "unparsed line"):
            report(lines=lines)

    def test_missing_status_fails(self):
        with self.assertRaisesRegex(run.BenchError, "stopped early"):
            report(status="")

    def test_line_after_status_fails(self):
        with self.assertRaisesRegex(run.BenchError, "after the pin access status"):
            run.parse_report(report_text() + "access x A 1\n", "placed.txt")

    def test_duplicate_instance_fails(self):
        lines = placed_lines()
        with self.assertRaisesRegex(run.BenchError, "given twice"):
            report(lines=lines + [lines[0]])

    def test_access_of_unknown_instance_fails(self):
        text = report_text().replace("pin_access done", "access nowhere A 1\npin_access done")
        with self.assertRaisesRegex(run.BenchError, "unknown instance"):
            run.parse_report(text, "placed.txt")

    def test_access_lines_after_failed_pin_access_fail(self):
        text = report_text().replace("pin_access done", "pin_access failed")
        with self.assertRaisesRegex(run.BenchError, "failed pin access"):
            run.parse_report(text, "placed.txt")

    def test_other_track_pitch_fails(self):
        with self.assertRaisesRegex(run.BenchError, "420 pitch"):
            report(grid="grid Metal2 480 480")

    def test_other_track_layer_fails(self):
        with self.assertRaisesRegex(run.BenchError, "Metal2"):
            report(grid="grid Metal3 420 420")

    def test_other_units_fail(self):
        with self.assertRaisesRegex(run.BenchError, "units"):
            run.parse_report(report_text().replace("units 1000", "units 2000"), "placed.txt")

    def test_other_site_fails(self):
        with self.assertRaisesRegex(run.BenchError, "site"):
            run.parse_report(report_text().replace("480 7560", "480 3780"), "placed.txt")

    def test_missing_grid_fails(self):
        with self.assertRaisesRegex(run.BenchError, "before units, grid and site"):
            run.parse_report(report_text().replace("grid Metal2 420 420\n", ""), "placed.txt")


class PlacementTest(unittest.TestCase):

    def test_every_flip_and_phase_passes(self):
        placed = run.check_placed(report(), [CELL])
        self.assertEqual(len(placed), 28)

    def test_missing_phase_fails(self):
        with self.assertRaisesRegex(run.BenchError, f"not placed: {CELL} MX 360"):
            run.check_placed(report(lines=placed_lines(skip={(CELL, "MX", 360)})), [CELL])

    def test_missing_flip_fails(self):
        skip = {(CELL, "R180", phase) for phase in run.PHASES}
        with self.assertRaisesRegex(run.BenchError, f"not placed: {CELL} R180 0, "):
            run.check_placed(report(lines=placed_lines(skip=skip)), [CELL])

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(run.BenchError, "not placed: ix_other_x1 R0 0"):
            run.check_placed(report(), [CELL, "ix_other_x1"])

    def test_phase_placed_twice_fails(self):
        # a second R0 at phase 0.06, 0.42 um to the right of the first
        extra = [f"cell {CELL}_again {CELL} R0 {480 * 8 + 3360} 7560"]
        with self.assertRaisesRegex(run.BenchError, "are both"):
            run.check_placed(report(lines=placed_lines(extra=extra)), [CELL])

    def test_unexpected_flip_fails(self):
        extra = [f"cell {CELL}_turned {CELL} R90 0 7560"]
        with self.assertRaisesRegex(run.BenchError, "unexpected flip"):
            run.check_placed(report(lines=placed_lines(extra=extra)), [CELL])

    def test_cell_not_asked_for_fails(self):
        extra = ["cell stray_R0_0 ix_stray_x1 R0 0 7560"]
        with self.assertRaisesRegex(run.BenchError, "not asked for"):
            run.check_placed(report(lines=placed_lines(extra=extra)), [CELL])

    def test_cell_off_site_grid_fails(self):
        lines = placed_lines()
        lines[0] = re.sub(r" (\d+) (\d+)$", lambda m: f" {int(m[1]) + 5} {m[2]}", lines[0])
        with self.assertRaisesRegex(run.BenchError, "off the 480 by 7560 grid"):
            run.check_placed(report(lines=lines), [CELL])

    def test_cell_on_single_row_fails(self):
        lines = placed_lines()
        lines[0] = re.sub(r" (\d+)$", lambda m: f" {int(m[1]) + 3780}", lines[0])
        with self.assertRaisesRegex(run.BenchError, "off the 480 by 7560 grid"):
            run.check_placed(report(lines=lines), [CELL])

    def test_kit_cell_on_single_row_passes(self):
        self.assertEqual(len(run.check_placed(report(), [CELL])), 28)


class LogTest(unittest.TestCase):

    def test_misses_parse_in_either_severity(self):
        log = run.parse_log("[ERROR DRT-0073] No access point for u1/RE (ix_lat_x1).\n"
                            "[WARNING DRT-0073] No access point for u2/D (ix_lat_x1).\n")
        self.assertEqual(log.misses, [("u1", "RE", "ix_lat_x1"), ("u2", "D", "ix_lat_x1")])
        self.assertEqual(log.errors, [])

    def test_garbled_miss_fails(self):
        for line in ("[ERROR DRT-0073] No access point for u1 (ix_lat_x1).",
                     "[ERROR DRT-0073] No access point for u1/RE",
                     "[ERROR DRT-0073]"):
            with self.subTest(line=line), self.assertRaisesRegex(run.BenchError, "garbled DRT-0073"):
                run.parse_log(line + "\n")

    def test_other_error_is_recorded(self):
        log = run.parse_log("[ERROR DPL-0033] detailed placement checks failed.\nError: pin_access.tcl, 211 DPL-0033\n")
        self.assertEqual(len(log.errors), 2)

    def test_tcl_error_is_recorded(self):
        log = run.parse_log("Error: pin_access.tcl, 40 lef/ix_lat_x1.lef gives no macro ix_lat_x1\n")
        self.assertEqual(len(log.errors), 1)

    def test_unknown_warning_is_recorded(self):
        log = run.parse_log("[WARNING ODB-0220] something new\n")
        self.assertEqual(len(log.errors), 1)

    def test_known_warning_passes(self):
        log = run.parse_log("[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported.\n")
        self.assertEqual(log.errors, [])

    def test_statistics_parse(self):
        log = run.parse_log(log_text(12, 30, no_access=2))
        self.assertEqual(log.stats, {"scanned": 12, "stdCellPinCnt": 30, "stdCellPinNoAp": 2})
        self.assertEqual(log.complete, 1)

    def test_statistic_printed_twice_fails(self):
        with self.assertRaisesRegex(run.BenchError, "printed twice"):
            run.parse_log(log_text(12, 30, extra=["#stdCellPinCnt         = 30"]))


class JudgeTest(unittest.TestCase):

    def test_clean_run_passes(self):
        parsed, log = passing()
        self.assertEqual(run.judge(parsed, log, [CELL], 0), set())

    def test_misses_in_either_order_give_the_same_result(self):
        parsed = report(status="failed")
        first = (f"{CELL}_R0_1", "A", CELL)
        second = (f"{CELL}_MY_4", "Y", CELL)
        results = []
        for order in ((first, second), (second, first)):
            log = run.parse_log(log_text(0, 0, misses=order))
            results.append(run.judge(parsed, log, [CELL], 1))
        self.assertEqual(results[0], {(f"{CELL}_R0_1", "A"), (f"{CELL}_MY_4", "Y")})
        self.assertEqual(results[0], results[1])
        tables = [run.table(parsed, [CELL], result) for result in results]
        self.assertEqual(tables[0], tables[1])
        self.assertIn(f"| {CELL} | R0 | 0.06 | A |", tables[0])
        self.assertIn(f"| {CELL} | MY | 0.24 | Y |", tables[0])

    def test_kit_miss_is_listed(self):
        parsed = report(status="failed")
        log = run.parse_log(log_text(0, 0, misses=[(f"{CELL}_R0_0_left", "A", "sg13g2_inv_1")]))
        misses = run.judge(parsed, log, [CELL], 1)
        self.assertIn("| sg13g2_inv_1 (kit) | R0 | 0.24 | A |", run.table(parsed, [CELL], misses))

    def test_miss_on_unplaced_instance_fails(self):
        log = run.parse_log(log_text(0, 0, misses=[("nowhere", "A", CELL)]))
        with self.assertRaisesRegex(run.BenchError, "not placed"):
            run.judge(report(status="failed"), log, [CELL], 1)

    def test_miss_with_other_master_fails(self):
        log = run.parse_log(log_text(0, 0, misses=[(f"{CELL}_R0_1", "A", "ix_other_x1")]))
        with self.assertRaisesRegex(run.BenchError, "not placed"):
            run.judge(report(status="failed"), log, [CELL], 1)

    def test_failed_pin_access_without_miss_fails(self):
        log = run.parse_log(log_text(0, 0, complete=False))
        with self.assertRaisesRegex(run.BenchError, "without DRT-0073"):
            run.judge(report(status="failed"), log, [CELL], 1)

    def test_failed_pin_access_with_exit_zero_fails(self):
        log = run.parse_log(log_text(0, 0, misses=[(f"{CELL}_R0_1", "A", CELL)]))
        with self.assertRaisesRegex(run.BenchError, "exited with 0"):
            run.judge(report(status="failed"), log, [CELL], 0)

    def test_miss_after_complete_pin_access_counts(self):
        text = report_text()
        log = run.parse_log(log_text(*counts(text), no_access=1)
                            + f"[WARNING DRT-0073] No access point for {CELL}_MX_2/Y ({CELL}).\n")
        self.assertEqual(run.judge(run.parse_report(text, "placed.txt"), log, [CELL], 0), {(f"{CELL}_MX_2", "Y")})

    def test_error_in_log_fails(self):
        parsed, _ = passing()
        log = run.parse_log(log_text(*counts(report_text()), extra=["[ERROR DPL-0033] detailed placement checks failed."]))
        with self.assertRaisesRegex(run.BenchError, "DPL-0033"):
            run.judge(parsed, log, [CELL], 0)

    def test_nonzero_exit_after_complete_fails(self):
        parsed, log = passing()
        with self.assertRaisesRegex(run.BenchError, "exited with 1"):
            run.judge(parsed, log, [CELL], 1)

    def test_missing_completion_fails(self):
        text = report_text()
        log = run.parse_log(log_text(*counts(text)).replace("[INFO DRT-0166] Complete pin access.\n", ""))
        with self.assertRaisesRegex(run.BenchError, "completed 0 times"):
            run.judge(run.parse_report(text, "placed.txt"), log, [CELL], 0)

    def test_missing_statistic_fails(self):
        text = report_text()
        log = run.parse_log(re.sub(r"#stdCellPinNoAp.*\n", "", log_text(*counts(text))))
        with self.assertRaisesRegex(run.BenchError, "statistics missing: stdCellPinNoAp"):
            run.judge(run.parse_report(text, "placed.txt"), log, [CELL], 0)

    def test_one_instance_not_scanned_fails(self):
        text = report_text()
        instances, pins = counts(text)
        with self.assertRaisesRegex(run.BenchError, "scanned 55 instances, 56 were placed"):
            run.judge(run.parse_report(text, "placed.txt"), run.parse_log(log_text(instances - 1, pins)), [CELL], 0)

    def test_one_pin_not_counted_fails(self):
        text = report_text()
        instances, pins = counts(text)
        with self.assertRaisesRegex(run.BenchError, "counted 111 pins, the report has 112"):
            run.judge(run.parse_report(text, "placed.txt"), run.parse_log(log_text(instances, pins - 1)), [CELL], 0)

    def test_pin_with_no_access_point_is_a_miss(self):
        text = report_text(zero={(f"{CELL}_R180_6", "A")})
        log = run.parse_log(log_text(*counts(text), no_access=1))
        self.assertEqual(run.judge(run.parse_report(text, "placed.txt"), log, [CELL], 0), {(f"{CELL}_R180_6", "A")})

    def test_no_access_count_that_disagrees_fails(self):
        text = report_text(zero={(f"{CELL}_R180_6", "A")})
        log = run.parse_log(log_text(*counts(text), no_access=0))
        with self.assertRaisesRegex(run.BenchError, "found 0 pins with no access point"):
            run.judge(run.parse_report(text, "placed.txt"), log, [CELL], 0)


class InputTest(unittest.TestCase):

    def test_missing_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(run.BenchError, "cell LEF not found"):
                run.run(Path(folder), [Path(folder) / "ix_none_x1.lef"], run.SITE_LEF)

    def test_no_lef_fails(self):
        with self.assertRaisesRegex(run.BenchError, "no cell LEF"):
            run.cell_names([])

    def test_missing_site_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(run.BenchError, "site LEF not found"):
                run.run(Path(folder), [LATCH], Path(folder) / "site.lef")

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder + "/nokit"}):
            with self.assertRaisesRegex(run.BenchError, "kit LEF not found"):
                run.run(Path(folder), [LATCH], run.SITE_LEF)

    def test_missing_openroad_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaisesRegex(run.BenchError, "openroad not found"):
                run.run(Path(folder), [LATCH], run.SITE_LEF)


# END TO END
LATCH = run.ROOT / "lef/ix_lat_x1.lef"
REACHABLE = run.ROOT / "tests/cases/pin_access/ix_reach_x1.lef"
PLANTED_PIN = "D"


def obstruct(text, pin):
    """Covers every Metal1 shape of pin with Metal2 obstruction, so no Via1 can land on it."""
    block = re.search(rf"^\s*PIN {pin}\n(.*?)^\s*END {pin}\n", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise ValueError(f"no pin {pin}")
    rects = re.findall(r"RECT ([-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+) ;", block.group(1))
    if not rects:
        raise ValueError(f"pin {pin} has no RECT")
    layer = "        LAYER Metal2 ;\n" + "".join(f"            RECT {rect} ;\n" for rect in rects)
    if re.search(r"^\s*OBS\n", text, re.MULTILINE):
        return re.sub(r"^(\s*OBS\n)", lambda match: match.group(1) + layer, text, count=1, flags=re.MULTILINE)
    macro = re.search(r"^MACRO (\S+)", text, re.MULTILINE).group(1)
    return re.sub(rf"^END {macro}\n", f"    OBS\n{layer}    END\nEND {macro}\n", text, count=1, flags=re.MULTILINE)


def bench(folder, lef):
    return subprocess.run([sys.executable, str(run.HERE / "run.py"), "--folder", str(folder), str(lef)],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


class EndToEndTest(unittest.TestCase):

    def test_obstruction_repeats_the_pin_shapes_on_metal2(self):
        text = LATCH.read_text()
        planted = obstruct(text, PLANTED_PIN)
        pin = re.search(rf"PIN {PLANTED_PIN}\n.*?END {PLANTED_PIN}\n", text, re.DOTALL).group(0)
        for rect in re.findall(r"RECT [^;]*;", pin):
            self.assertEqual(planted.count(rect), text.count(rect) + 1, rect)
        self.assertEqual(planted.count("LAYER Metal2"), text.count("LAYER Metal2") + 1)

    def test_obstruction_of_missing_pin_fails(self):
        with self.assertRaisesRegex(ValueError, "no pin"):
            obstruct(LATCH.read_text(), "NOPIN")

    def test_obstructed_pin_fails_at_every_phase_and_flip(self):
        with tempfile.TemporaryDirectory() as folder:
            lef = Path(folder) / LATCH.name
            lef.write_text(obstruct(LATCH.read_text(), PLANTED_PIN))
            done = bench(Path(folder) / "run", lef)
            self.assertEqual(done.returncode, 1, done.stderr)
            log = (Path(folder) / "run/openroad.log").read_text()
        missed = set(re.findall(r"DRT-0073\] No access point for (\S+)/" + PLANTED_PIN + r" ", log))
        expected = {f"ix_lat_x1_{flip}_{k}" for flip in run.FLIPS for k in range(len(run.PHASES))}
        self.assertEqual(missed, expected)
        rows = [line for line in done.stdout.splitlines() if line.startswith("| ix_lat_x1 |")]
        self.assertEqual(len(rows), 28)
        for row in rows:
            self.assertIn(PLANTED_PIN, row.split("|")[4].split(), row)

    def test_reachable_cell_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            done = bench(Path(folder) / "run", REACHABLE)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        rows = [line for line in done.stdout.splitlines() if line.startswith("| ix_reach_x1 |")]
        self.assertEqual(len(rows), 28)
        self.assertTrue(all(row.endswith("| - |") for row in rows))



class PlatformTest(unittest.TestCase):

    def test_missing_flow_home_fails(self):
        saved = os.environ.pop("FLOW_HOME", None)
        try:
            with self.assertRaisesRegex(run.BenchError, "FLOW_HOME is not set"):
                run.platform()
        finally:
            if saved is not None:
                os.environ["FLOW_HOME"] = saved

    def test_flow_home_without_the_platform_fails(self):
        saved = os.environ.get("FLOW_HOME")
        with tempfile.TemporaryDirectory() as folder:
            os.environ["FLOW_HOME"] = folder
            try:
                with self.assertRaisesRegex(run.BenchError, "platform file not found"):
                    run.platform()
            finally:
                if saved is None:
                    os.environ.pop("FLOW_HOME", None)
                else:
                    os.environ["FLOW_HOME"] = saved

if __name__ == "__main__":
    unittest.main()
