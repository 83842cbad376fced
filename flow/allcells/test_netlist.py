import re
import subprocess
import sys
import tempfile
import unittest
from collections import Counter
from pathlib import Path

import netlist

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent


class Netlist(unittest.TestCase):
    def text(self, cells=("ix_lat_x1",)):
        return netlist.verilog(netlist.build(list(cells)), "test")

    def test_every_listed_cell_is_used(self):
        for cell in netlist.read_cells(ROOT / "signoff/ixbank.toml"):
            self.assertGreaterEqual(self.text().count(f"  {cell} "), netlist.PLACEMENTS, cell)

    def test_latch_file_shares_each_bit_line_among_four_drivers(self):
        text = self.text()
        drivers = Counter(re.findall(r"\.Z\((\w+)\)", text))
        self.assertEqual(drivers, Counter({f"lat_bl{bit}": 4 for bit in range(8)}))
        for bit in range(8):
            self.assertIn(f"sg13g2_inv_1 lat_rinv{bit} (.A(lat_bl{bit}), .Y(lat_qn[{bit}]));", text)

    def test_each_word_has_its_own_enables(self):
        text = self.text()
        for word in range(4):
            self.assertEqual(text.count(f".WE(lat_wdec_w{word})"), 8)
            self.assertEqual(text.count(f".RE(lat_rdec_w{word})"), 8)

    def test_decoder_selects_one_word_per_address(self):
        text = self.text()
        nands = dict(re.findall(r"sg13g2_nand2_1 lat_wdec_w(\d)_nand0 \(\.A\((\S+?)\), \.B\(\S+?\)", text))
        self.assertEqual(nands, {"0": "lat_wdec_n1", "1": "lat_wdec_n1",
                                 "2": "lat_wa[1]", "3": "lat_wa[1]"})

    def test_cell_without_wiring_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "ix_rdmux4_x1 has no wiring"):
            netlist.build(["ix_lat_x1", "ix_rdmux4_x1"])

    def test_too_few_instances_fail(self):
        wirings = dict(netlist.WIRINGS)
        netlist.WIRINGS["ix_lat_x1"] = lambda module, cell: netlist.PLACEMENTS - 1
        try:
            with self.assertRaisesRegex(netlist.NetlistError, "27 instances, the placement needs 28"):
                netlist.build(["ix_lat_x1"])
        finally:
            netlist.WIRINGS.clear()
            netlist.WIRINGS.update(wirings)

    def test_config_without_cells_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "cells.toml"
            config.write_text("[library]\ncells = []\n")
            result = subprocess.run([sys.executable, str(HERE / "netlist.py"), str(config),
                                     str(Path(folder) / "allcells.v")], capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("[library] cells is not a list", result.stderr)
            self.assertFalse((Path(folder) / "allcells.v").exists())

    def test_writes_netlist_and_cell_list(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "cells.toml"
            config.write_text('[library]\ncells = ["ix_lat_x1"]\n')
            output = Path(folder) / "allcells.v"
            result = subprocess.run([sys.executable, str(HERE / "netlist.py"), str(config), str(output)],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertTrue(output.read_text().startswith("// Written by flow/allcells/netlist.py"))
            self.assertIn("IX_CELLS = ix_lat_x1\n", (Path(folder) / "cells.mk").read_text())


if __name__ == "__main__":
    unittest.main()
