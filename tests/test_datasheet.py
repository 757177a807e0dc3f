import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet


MIN_ROW = {"name": "margin", "min": 100}
MAX_ROW = {"name": "power", "max": 0.4}


def values_file(folder, text):
    path = Path(folder) / "values.csv"
    path.write_text(text)
    return path


class WorstTest(unittest.TestCase):
    def test_least_of_a_minimum_in_both_orders(self):
        self.assertEqual(datasheet.worst(MIN_ROW, [480.0, 120.0]), 120.0)
        self.assertEqual(datasheet.worst(MIN_ROW, [120.0, 480.0]), 120.0)

    def test_greatest_of_a_maximum_in_both_orders(self):
        self.assertEqual(datasheet.worst(MAX_ROW, [0.35, 0.2]), 0.35)
        self.assertEqual(datasheet.worst(MAX_ROW, [0.2, 0.35]), 0.35)

    def test_margin_sign(self):
        self.assertAlmostEqual(datasheet.margin(MIN_ROW, 479.0), 379.0)
        self.assertAlmostEqual(datasheet.margin(MIN_ROW, 60.0), -40.0)
        self.assertAlmostEqual(datasheet.margin(MAX_ROW, 0.3), 0.1)
        self.assertAlmostEqual(datasheet.margin(MAX_ROW, 0.8), -0.4)


class ValuesTest(unittest.TestCase):
    def test_samples_and_worst_by_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = values_file(folder, "row,where,value,unit,netlist\n"
                                       "margin,tt sample 1,500,mV,schematic\n"
                                       "margin,tt sample 2,450,mV,schematic\n"
                                       "margin,ss_cold sample 1,300,mV,schematic\n")
            lines = datasheet.summarise({"margin": MIN_ROW}, datasheet.load_values(path))
        self.assertEqual(lines, [("margin", "tt", 450.0, 2, 350.0), ("margin", "ss_cold", 300.0, 1, 200.0)])

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.load_values("/nonexistent/values.csv")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = values_file(folder, "row,where,value,unit,netlist\nmargin,tt,4x5,mV,schematic\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.load_values(path)

    def test_unknown_row_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.summarise({"margin": MIN_ROW}, [("other", "tt", None, 1.0, "mV")])

    def test_main_exits_non_zero_without_folders(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(datasheet.main(["table", folder, str(Path(folder) / "table.rst")]), 1)


class SourceTest(unittest.TestCase):
    def test_each_kind_of_row(self):
        self.assertEqual(datasheet.source_of("model_error_rate", datasheet.CAM_SOURCES), "model")
        self.assertEqual(datasheet.source_of("flow_hold_slack", datasheet.CAM_SOURCES), "routed controller")
        self.assertIn("routed controller", datasheet.source_of("sleep_current", datasheet.CAM_SOURCES))
        self.assertIn("routed controller", datasheet.source_of("wake_cycles", datasheet.CAM_SOURCES))
        self.assertEqual(datasheet.source_of("search_power", datasheet.CAM_SOURCES),
                         "schematic, segment and receiver extracted")

    def test_unknown_source_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.source_of("power", [(r"model_.*", "model")])


class EnergyPlotTest(unittest.TestCase):
    def test_missing_or_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.plot_energy(folder, folder, None)
            log = Path(folder) / "cam/spec/model_energy/tt/command.log"
            log.parent.mkdir(parents=True)
            log.write_text("model_pj = 4.0\ntransistor_pj = 4.3\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.plot_energy(folder, folder, None)


if __name__ == "__main__":
    unittest.main()
