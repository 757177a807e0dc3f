"""Known answers for the wrong-bit model (model/errors.py) and its bench's readers (model/error_bench.py)."""

import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import error_bench, errors  # noqa: E402

# upper normal tails from tables
Q3 = 1.349898e-3
Q6 = 9.865876e-10

HEADER = """* ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-3 klu noopiter
.temp -40
.param vdd=1.08
"""


class Equations(unittest.TestCase):
    def test_q_function(self):
        self.assertAlmostEqual(errors.q_function(0.0), 0.5, places=12)
        self.assertAlmostEqual(errors.q_function(3.0) / Q3, 1.0, places=5)
        self.assertAlmostEqual(errors.q_function(6.0) / Q6, 1.0, places=5)
        self.assertAlmostEqual(errors.q_function(-3.0), 1.0 - Q3, places=9)

    def test_margin_of_six_sigma(self):
        self.assertAlmostEqual(errors.error_probability(0.6, 0.1, 0.0, 0.0) / Q6, 1.0, places=5)

    def test_sigma_doubled(self):
        self.assertAlmostEqual(errors.error_probability(0.6, 0.2, 0.0, 0.0) / Q3, 1.0, places=5)

    def test_noise_adds_to_mismatch(self):
        # 0.08 and 0.06 add to 0.1 in quadrature
        self.assertAlmostEqual(errors.error_probability(0.6, 0.08, 0.0, 0.06) / Q6, 1.0, places=5)

    def test_supply_loss_subtracts(self):
        self.assertAlmostEqual(errors.error_probability(0.9, 0.1, 0.3, 0.0) / Q6, 1.0, places=5)

    def test_no_spread_fails(self):
        with self.assertRaises(errors.ModelError):
            errors.error_probability(0.6, 0.0, 0.0, 0.0)

    def test_margin_statistics(self):
        mean, sigma = errors.margin_statistics([1.0, 2.0, 3.0, 4.0])
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(sigma, math.sqrt(5.0 / 3.0))

    def test_margin_statistics_needs_two(self):
        for margins in ([], [0.5], [0.5, float("nan")]):
            with self.assertRaises(errors.ModelError):
                errors.margin_statistics(margins)

    def test_supply_sensitivity_sign(self):
        self.assertAlmostEqual(errors.supply_sensitivity(0.55, 0.45, 0.1), 0.5)
        self.assertAlmostEqual(errors.supply_sensitivity(0.45, 0.55, 0.1), -0.5)

    def test_supply_loss_worse_direction_both_orders(self):
        self.assertAlmostEqual(errors.supply_loss(0.5, 0.45, 0.52), 0.05)
        self.assertAlmostEqual(errors.supply_loss(0.5, 0.52, 0.45), 0.05)
        self.assertAlmostEqual(errors.supply_loss(0.5, 0.48, 0.44), 0.06)
        self.assertAlmostEqual(errors.supply_loss(0.5, 0.44, 0.48), 0.06)
        self.assertEqual(errors.supply_loss(0.5, 0.51, 0.52), 0.0)

    def test_worse_side_both_orders(self):
        low = {"probability": 1e-12, "margin_mean": 0.5}
        high = {"probability": 1e-9, "margin_mean": 0.6}
        self.assertEqual(errors.worse_side({"match": low, "miss": high}), "miss")
        self.assertEqual(errors.worse_side({"match": high, "miss": low}), "match")
        # equal probabilities, as when both tails underflow: the smaller margin
        near = {"probability": 0.0, "margin_mean": 0.4}
        far = {"probability": 0.0, "margin_mean": 0.7}
        self.assertEqual(errors.worse_side({"match": near, "miss": far}), "match")
        self.assertEqual(errors.worse_side({"match": far, "miss": near}), "miss")


class Record(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.record = errors.search_record(searches=200_000, seed=7)

    def test_rates_of_random_keys(self):
        # a random 5-bit field matches with 1/32 and misses by one bit with 5/32
        segment_one, segment_two = self.record[0], self.record[1]
        self.assertAlmostEqual(segment_one["matches"] / (16 / 32), 1.0, delta=0.02)
        self.assertAlmostEqual(segment_one["near_misses"] / (16 * 5 / 32), 1.0, delta=0.02)
        self.assertAlmostEqual(segment_one["wide_misses"] / (16 * 26 / 32), 1.0, delta=0.02)
        # segment two is sensed only for the words that matched segment one
        self.assertAlmostEqual(segment_two["matches"] / (16 / 1024), 1.0, delta=0.1)
        self.assertAlmostEqual(segment_two["near_misses"] / (16 * 5 / 1024), 1.0, delta=0.05)
        self.assertLess(self.record[2]["near_misses"], 2 * 16 * 5 / 32768)

    def test_fixed_seed_repeats(self):
        self.assertEqual(errors.search_record(searches=1000, seed=3), errors.search_record(searches=1000, seed=3))
        self.assertNotEqual(errors.search_record(searches=1000, seed=3), errors.search_record(searches=1000, seed=4))

    def test_empty_record_fails(self):
        with self.assertRaises(errors.ModelError):
            errors.search_record(searches=0)

    def test_wrong_bits_per_search(self):
        record = [{"matches": 0.5, "near_misses": 2.5, "wide_misses": 13.0},
                  {"matches": 0.25, "near_misses": 0.5, "wide_misses": 1.0}]
        self.assertAlmostEqual(errors.wrong_bits_per_search(record, 1e-6, 1e-3), 0.75e-6 + 3.0e-3)
        self.assertAlmostEqual(errors.wrong_bits_per_search(record, 1e-3, 1e-6), 0.75e-3 + 3.0e-6)

    def test_projection(self):
        record = [{"matches": 0.5, "near_misses": 2.5, "wide_misses": 13.0}]
        # match side 6 sigma from its trip point, miss side far off
        match = [0.5, 0.7] * 4
        sigma = errors.margin_statistics(match)[1]
        match = [0.6 + (margin - 0.6) * 0.1 / sigma for margin in match]
        miss = [1.0, 1.01, 0.99, 1.0]
        supply = {"match": (0.6, 0.6, 0.6), "miss": (1.0, 1.0, 1.0)}
        sides, wrong_bits = errors.project(match, miss, supply, 0.1, 0.0, record, searches=1e9)
        self.assertAlmostEqual(sides["match"]["margin_sigma"], 0.1)
        self.assertAlmostEqual(wrong_bits / (1e9 * 0.5 * Q6), 1.0, places=4)
        # a supply step that costs 0.3 V on the lowered side takes the match to 3 sigma
        supply = {"match": (0.6, 0.62, 0.3), "miss": (1.0, 1.0, 1.0)}
        sides, wrong_bits = errors.project(match, miss, supply, 0.1, 0.0, record, searches=1e9)
        self.assertAlmostEqual(wrong_bits / (1e9 * 0.5 * Q3), 1.0, places=4)


class BenchReaders(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="model_errors_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = self.folder / "results.txt"
        path.write_text(text)
        return path

    def test_results_read(self):
        path = self.write("supply = 1.08\nml0 = 1.07\ntrip0 = 6.1E-01\n")
        self.assertEqual(error_bench.read_results(path, ["supply", "ml0", "trip0"]),
                         {"supply": 1.08, "ml0": 1.07, "trip0": 0.61})

    def test_results_missing_file(self):
        with self.assertRaises(error_bench.BenchError):
            error_bench.read_results(self.folder / "none.txt", ["trip0"])

    def test_results_garbled(self):
        # a failed measure leaves ngspice's echo empty; the others are cut or doubled lines
        for text in ("ml0 = \ntrip0 = 0.6\n", "ml0 = 1.07\ntrip0 0.6\n", "ml0 = 1.07\ntrip0 = 0.6v\n",
                     "ml0 = nan\ntrip0 = 0.6\n", "ml0 = 1.07\nml0 = 1.06\ntrip0 = 0.6\n",
                     "Error: &ml0: no such variable.\ntrip0 = 0.6\n"):
            with self.subTest(text=text), self.assertRaises(error_bench.BenchError):
                error_bench.read_results(self.write(text), ["ml0", "trip0"])

    def test_results_missing_name(self):
        with self.assertRaises(error_bench.BenchError):
            error_bench.read_results(self.write("ml0 = 1.07\n"), ["ml0", "trip0"])

    def test_column_margins(self):
        values = {"supply": 1.2}
        for index, word in enumerate(error_bench.WORDS):
            matched = word == error_bench.KEY
            values[f"ml{index}"] = 1.15 if matched else 0.02
            values[f"trip{index}"] = 0.7
            values[f"decided{index}"] = 1.2 if matched else 0.0
        match, miss, wrong = error_bench.column_margins(values)
        self.assertEqual(len(match), error_bench.MATCH_WORDS)
        self.assertEqual(len(miss), len(error_bench.WORDS) - error_bench.MATCH_WORDS)
        self.assertTrue(all(abs(margin - 0.45) < 1e-12 for margin in match))
        self.assertTrue(all(abs(margin - 0.68) < 1e-12 for margin in miss))
        self.assertEqual(wrong, 0)
        # a miss left high sits above its trip point: negative margin and a wrong decision
        last = len(error_bench.WORDS) - 1
        values[f"ml{last}"], values[f"decided{last}"] = 0.9, 1.2
        match, miss, wrong = error_bench.column_margins(values)
        self.assertAlmostEqual(miss[-1], -0.2)
        self.assertEqual(wrong, 1)

    def test_mismatch_header(self):
        text = error_bench.mismatch_header(HEADER, 5)
        self.assertIn("cornerMOSlv.lib mos_ss_mismatch\n", text)
        self.assertIn("cornerMOShv.lib mos_ss_mismatch\n", text)
        self.assertIn("res_wcs\n", text)
        self.assertIn(".option seed=5 method=gear", text)
        self.assertNotIn("seed=1 ", text)

    def test_mismatch_header_unknown(self):
        for text in ("* no models\n.option seed=1\n", HEADER.replace(".option seed=1 ", ".option ")):
            with self.subTest(text=text), self.assertRaises(error_bench.BenchError):
                error_bench.mismatch_header(text, 5)

    def test_noise_header_drops_klu(self):
        text = error_bench.noise_header(HEADER)
        self.assertIn(".option seed=1 method=gear reltol=1e-3 noopiter\n", text)

    def test_node_names(self):
        flat = ".subckt cam_segment bl0 out vdd vss\nX0 vdd ml xsa_mlb vdd sg13_lv_pmos\n.ends\n"
        hierarchical = flat + ".subckt mlsa ml pre en out vdd vss\n.ends\n"
        self.assertEqual(error_bench.node_names(flat)["latch"].format(segment="xs", bit=2, node="d"), "xs.xc2_d")
        self.assertEqual(error_bench.node_names(hierarchical)["mlb"].format(segment="xs"), "xs.xsa.mlb")
        with self.assertRaises(error_bench.BenchError):
            error_bench.node_names(".subckt mlsa ml pre en out vdd vss\n.ends\n")

    def test_failing_deck(self):
        deck = "bad deck\nv1 1 0 1\nxq 1 nosuchcell\n.control\nop\necho \"a = 1\" > results.txt\n.endc\n.end\n"
        with self.assertRaises(error_bench.BenchError):
            error_bench.run_deck(self.folder / "bad", deck)

    def test_ngspice_missing_fails(self):
        path = os.environ.get("PATH", "")
        os.environ["PATH"] = str(self.folder)
        try:
            with self.assertRaises(OSError):
                error_bench.run_deck(self.folder / "none", "deck\n.end\n")
        finally:
            os.environ["PATH"] = path

    def test_outside_signoff_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(error_bench.BenchError):
                error_bench.main()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
