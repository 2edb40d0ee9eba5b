"""Block deck composition tests"""

import tempfile
import unittest
from pathlib import Path

from model import blocks

NETLIST = """* cells
.subckt integrator1 a b
X0 xnet_sump a cap_cmim w=1u l=1u
.ends integrator1
.subckt ota a b
.ends ota
"""

DECK = """Title of a test deck
.include part.inc
.param u=0.9 fs=0.5
.subckt ota a b
R1 a b 1k
.ends ota
.subckt local a b
R1 a b 1k
.ends local
.control
save v(xint1.xnet.sump) v(xint1.np)
.endc
"""


class Compose(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "part.inc").write_text("* part\nvsup vdd 0 1.2\n")
        (self.folder / "deck.sp").write_text(DECK)
        (self.folder / "cells.spice").write_text(NETLIST)
        (self.folder / "header.spice").write_text("* header\n")

    def compose(self, params=None, netlist=None):
        run = blocks.compose(self.folder / "deck.sp", self.folder, self.folder / "header.spice",
                             netlist or self.folder / "cells.spice", params)
        return run.read_text()

    def test_cells_params_and_probes(self):
        print("blocks: a deck composed against an extracted integrator1")
        text = self.compose({"u": 0.25})
        self.assertTrue(text.startswith("Title of a test deck\n.include "))
        self.assertIn("vsup vdd 0 1.2", text)
        self.assertNotIn(".subckt ota", text)
        self.assertIn(".subckt local", text)
        self.assertIn(".param u=0.25 fs=0.5", text)
        self.assertIn("v(xint1.xnet_sump) v(xint1.np)", text)

    def test_schematic_probes_stay(self):
        netlist = self.folder / "schematic.spice"
        netlist.write_text(".subckt integrator1 a b\nxnet a b int1_net\n.ends integrator1\n")
        self.assertIn("v(xint1.xnet.sump)", self.compose(netlist=netlist))

    def test_missing_param_and_include(self):
        with self.assertRaises(blocks.BlockError):
            self.compose({"dcin": 0.25})
        (self.folder / "part.inc").unlink()
        with self.assertRaises(blocks.BlockError):
            self.compose()


if __name__ == "__main__":
    unittest.main()
