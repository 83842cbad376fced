import os
import tempfile
import unittest
from pathlib import Path

import ngspice_run


class KitTest(unittest.TestCase):

    def setUp(self):
        self.saved = os.environ.get("PDK_ROOT")

    def tearDown(self):
        if self.saved is None:
            os.environ.pop("PDK_ROOT", None)
        else:
            os.environ["PDK_ROOT"] = self.saved

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["PDK_ROOT"] = folder
            with self.assertRaisesRegex(ngspice_run.BenchError, "model library not found"):
                ngspice_run.models()
            with self.assertRaisesRegex(ngspice_run.BenchError, "OSDI model not found"):
                ngspice_run.spiceinit()

    def test_unset_kit_fails(self):
        os.environ.pop("PDK_ROOT", None)
        with self.assertRaises(ngspice_run.BenchError):
            ngspice_run.models()

    def test_kit_files_are_found(self):
        if self.saved is None:
            self.fail("PDK_ROOT must name the kit folder")
        self.assertTrue(ngspice_run.models().is_file())
        self.assertEqual(ngspice_run.spiceinit().count("osdi '"), 2)


class SimulateTest(unittest.TestCase):

    def test_failed_run_is_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice_run.BenchError):
                ngspice_run.simulate(Path(folder), "broken", "broken deck\n.control\nquit 3\n.endc\n.end\n")


if __name__ == "__main__":
    unittest.main()
