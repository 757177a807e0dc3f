"""Known answers for tools/netlist_spice.py, against the kit's own cell netlist."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import netlist_spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class NetlistSpiceTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = Path(self.folder.name) / "out.spice"

    def tearDown(self):
        self.folder.cleanup()

    def run_tool(self, *arguments):
        with redirect_stderr(io.StringIO()) as errors:
            status = netlist_spice.main([str(argument) for argument in arguments])
        return status, errors.getvalue()

    def test_kit_pin_order(self):
        self.assertIn("PDK_ROOT", os.environ, "the kit's cell netlist is read from $PDK_ROOT")
        cells = netlist_spice.kit_pin_order(Path(os.environ["PDK_ROOT"]) / netlist_spice.KIT_CELLS)
        self.assertEqual(cells["sg13g2_dfrbp_1"], ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(cells["sg13g2_mux2_1"], ["X", "A0", "A1", "S", "VDD", "VSS"])

    def test_tiny_netlist(self):
        status, errors = self.run_tool(CASES / "netlist_tiny.v", self.output)
        self.assertEqual(status, 0, errors)
        self.assertEqual(self.output.read_text(), (CASES / "netlist_tiny.spice").read_text())

    def test_garbled_netlist_fails(self):
        status, errors = self.run_tool(CASES / "netlist_garbled.v", self.output)
        self.assertEqual(status, 1)
        self.assertIn("expected ')'", errors)
        self.assertFalse(self.output.exists())

    def test_missing_netlist_fails(self):
        status, errors = self.run_tool(CASES / "no_such_netlist.v", self.output)
        self.assertEqual(status, 1)
        self.assertIn("no netlist", errors)

    def test_unknown_cell_and_pin_fail(self):
        text = (CASES / "netlist_tiny.v").read_text()
        for wrong, message in ((text.replace("sg13g2_inv_1", "sg13g2_inv_9"), "does not have"),
                               (text.replace(".S(a[0])", ".SEL(a[0])"), "has no pin SEL"),
                               (text.replace(".S(a[0]),", ""), "input S"),
                               (text.replace(".B(a[1])", ".B(a[2])"), "outside its declared range")):
            source = Path(self.folder.name) / "wrong.v"
            source.write_text(wrong)
            status, errors = self.run_tool(source, self.output)
            self.assertEqual(status, 1)
            self.assertIn(message, errors)


if __name__ == "__main__":
    unittest.main()
