import os
import subprocess
import sys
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
            (Path(folder) / "nokit").mkdir()
            os.environ["PDK_ROOT"] = folder
            with self.assertRaisesRegex(ngspice_run.BenchError, "model library not found: PDK_ROOT .* no ihp-sg13g2"):
                ngspice_run.models()
            with self.assertRaisesRegex(ngspice_run.BenchError, "OSDI model not found: PDK_ROOT .* no ihp-sg13g2"):
                ngspice_run.spiceinit()
            with self.assertRaisesRegex(ngspice_run.BenchError, "PDK_ROOT"):
                ngspice_run.check_kit()

    def test_unset_kit_fails(self):
        for value in (None, ""):
            with self.subTest(value):
                if value is None:
                    os.environ.pop("PDK_ROOT", None)
                else:
                    os.environ["PDK_ROOT"] = value
                with self.assertRaisesRegex(ngspice_run.BenchError, "PDK_ROOT is not set"):
                    ngspice_run.models()
                with self.assertRaisesRegex(ngspice_run.BenchError, "PDK_ROOT is not set"):
                    ngspice_run.check_kit()

    def test_unset_kit_ignores_working_folder(self):
        # an unset PDK_ROOT once resolved the kit against the working folder
        saved = os.getcwd()
        with tempfile.TemporaryDirectory() as folder:
            library = Path(folder) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
            library.parent.mkdir(parents=True)
            library.write_text("* empty\n")
            os.environ.pop("PDK_ROOT", None)
            os.chdir(folder)
            try:
                with self.assertRaisesRegex(ngspice_run.BenchError, "PDK_ROOT is not set"):
                    ngspice_run.models()
            finally:
                os.chdir(saved)

    def test_kit_without_models_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "ihp-sg13g2").mkdir()
            os.environ["PDK_ROOT"] = folder
            with self.assertRaisesRegex(ngspice_run.BenchError, "kit file not found under PDK_ROOT: .*cornerMOSlv.lib"):
                ngspice_run.models()

    def test_kit_files_are_found(self):
        if self.saved is None:
            self.fail("PDK_ROOT must name the kit folder")
        self.assertTrue(ngspice_run.models().is_file())
        self.assertEqual(ngspice_run.spiceinit().count("osdi '"), 2)
        ngspice_run.check_kit()


class SimulateTest(unittest.TestCase):

    def test_failed_run_is_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice_run.BenchError):
                ngspice_run.simulate(Path(folder), "broken", "broken deck\n.control\nquit 3\n.endc\n.end\n")


class BenchScriptTest(unittest.TestCase):

    def test_each_bench_without_kit_exits_with_error(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        for bench in ("write_skew", "stack_order"):
            script = Path(__file__).resolve().parent / bench / "run.py"
            with self.subTest(bench), tempfile.TemporaryDirectory() as folder:
                done = subprocess.run([sys.executable, str(script), "--folder", f"{folder}/run"],
                                      env=environment, capture_output=True, text=True, timeout=60)
                self.assertEqual(done.returncode, 1)
                self.assertRegex(done.stderr, "^error: model library not found: PDK_ROOT is not set")
                self.assertEqual(done.stdout, "")
                self.assertFalse((Path(folder) / "run").exists())


if __name__ == "__main__":
    unittest.main()
