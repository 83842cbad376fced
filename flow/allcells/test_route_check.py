import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import route_check

HERE = Path(__file__).resolve().parent

VIOLATION = """violation type: Metal Spacing
\tsrcs: net:lat_bl0 net:VDD
\tbbox = ( 69.6, 70.1 ) - ( 69.8, 70.3 ) on Layer Metal2
"""


def route_log(counts=(38, 5, 3, 0), done=True, antenna=(0, 0), extra=""):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, value in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {value} violations.",
                  f"[INFO DRT-0199]   Number of violations = {value}."]
    if done:
        lines.append(route_check.ROUTE_DONE)
    if antenna is not None:
        lines += [f"[INFO ANT-0002] Found {antenna[0]} net violations.",
                  f"[INFO ANT-0001] Found {antenna[1]} pin violations."]
    lines.append(extra)
    return "\n".join(lines) + "\n"


class RouteCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.logs = Path(self.folder.name) / "logs"
        self.reports = Path(self.folder.name) / "reports"
        self.logs.mkdir()
        self.reports.mkdir()
        self.write(route_log(), drc="", pdn="[INFO PDN-0001] Inserting grid: grid\n")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, route=None, drc=None, pdn=None, antenna=""):
        if route is not None:
            (self.logs / route_check.ROUTE_LOG).write_text(route)
        if drc is not None:
            (self.reports / route_check.DRC_REPORT).write_text(drc)
        if pdn is not None:
            (self.logs / "2_4_floorplan_pdn.log").write_text(pdn)
        if antenna is not None:
            (self.reports / route_check.ANTENNA_REPORT).write_text(antenna)

    def counts(self):
        return {item: value for item, value, _ in route_check.check(self.logs, self.reports)}

    def command(self):
        return subprocess.run([sys.executable, str(HERE / "route_check.py"), str(self.logs), str(self.reports)],
                              capture_output=True, text=True)

    def assert_refused(self, says):
        with self.assertRaises(route_check.RouteError) as caught:
            route_check.check(self.logs, self.reports)
        self.assertIn(says, str(caught.exception))
        self.assertEqual(self.command().returncode, 1)

    # COUNTS
    def test_clean_run_passes(self):
        self.assertEqual(set(self.counts().values()), {0})
        result = self.command()
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_last_iteration_counts_not_the_first(self):
        self.write(route_log(counts=(0, 4)))
        self.assertEqual(self.counts()["violations after the last route iteration"], 4)

    def test_one_violation_left_fails(self):
        self.write(route_log(counts=(38, 1)))
        result = self.command()
        self.assertEqual(result.returncode, 1)
        self.assertIn("violations after the last route iteration", result.stdout)

    def test_one_report_entry_fails(self):
        self.write(drc=VIOLATION)
        self.assertEqual(self.counts()[f"entries in {route_check.DRC_REPORT}"], 1)
        self.assertEqual(self.command().returncode, 1)

    def test_one_drt_0073_fails(self):
        self.write(pdn="[ERROR DRT-0073] No access point for lat_w0_b0/RE.\n")
        self.assertEqual(self.counts()["DRT-0073 (no pin access) in logs"], 1)
        self.assertEqual(self.command().returncode, 1)

    def test_skipped_global_connection_fails(self):
        self.write(pdn="[WARNING ODB-0383] lat_w0_b0 is marked do not touch and will be skipped "
                       "in global connections.\n")
        self.assertEqual(self.counts()["ODB-0383 (instance left out of global_connect)"], 1)
        self.assertEqual(self.command().returncode, 1)

    def test_antenna_violation_fails(self):
        self.write(route_log(antenna=(2, 3)))
        counts = self.counts()
        self.assertEqual((counts["antenna nets after detailed route"], counts["antenna pins after detailed route"]), (2, 3))
        self.assertEqual(self.command().returncode, 1)

    def test_one_antenna_pin_fails_and_none_passes(self):
        self.write(route_log(antenna=(0, 1)))
        self.assertEqual(self.command().returncode, 1)
        self.write(route_log(antenna=(0, 0)))
        self.assertEqual(self.command().returncode, 0)

    # MISSING OR GARBLED
    def test_missing_route_log_fails(self):
        (self.logs / route_check.ROUTE_LOG).unlink()
        self.assert_refused("the flow did not reach detailed route")

    def test_missing_logs_folder_fails(self):
        self.logs = self.logs / "absent"
        self.assert_refused("the flow did not reach detailed route")

    def test_unfinished_route_fails(self):
        self.write(route_log(done=False))
        self.assert_refused("detailed route did not complete")

    def test_route_log_without_counts_fails(self):
        self.write(route_log(counts=()))
        self.assert_refused("no violation count")

    def test_count_that_is_no_number_fails(self):
        self.write(route_log().replace("Number of violations = 0.", "Number of violations = many."))
        self.assert_refused("violations is not a count: 'many'")

    def test_missing_drc_report_fails(self):
        (self.reports / route_check.DRC_REPORT).unlink()
        self.assert_refused(route_check.DRC_REPORT)

    def test_garbled_drc_report_fails(self):
        self.write(drc="\x00\x01 cut off\n")
        self.assert_refused("text but no violation entries")

    def test_missing_antenna_report_fails(self):
        (self.reports / route_check.ANTENNA_REPORT).unlink()
        self.assert_refused(route_check.ANTENNA_REPORT)

    def test_route_log_without_antenna_check_fails(self):
        self.write(route_log(antenna=None))
        self.assert_refused("no antenna check after detailed route")


if __name__ == "__main__":
    unittest.main()
