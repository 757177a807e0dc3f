"""Known answers for tools/measure.py, on waveforms built here."""

import io
import json
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

VDD = 1.2
TCLK = 10e-9
STEP = 50e-12


def clock_level(time, edges):
    """Clock high in the first half of each period whose rising edge is listed."""
    for edge in edges:
        start = edge * TCLK
        if start <= time < start + TCLK / 2:
            return VDD
    return 0.0


def build(columns, stop, path):
    """Write a wrdata-style file: a header of names, then one row a time step."""
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    steps = int(round(stop / STEP))
    for index in range(steps + 1):
        time = index * STEP
        rows.append(" ".join(f"{value:.9e}" for value in [time] + [columns[name](time) for name in columns]))
    Path(path).write_text("\n".join(rows) + "\n")
    return path


def step(level_before, level_after, at):
    return lambda time: level_before if time < at else level_after


class MatchTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "waves.txt"

    def tearDown(self):
        self.folder.cleanup()

    def waves(self, vectors, edges=range(1, 9)):
        """vectors maps an edge to the match vector registered there (valid from it to the next edge)."""
        edges = list(edges)

        def output(word):
            def level(time):
                for edge, vector in vectors.items():
                    if edge * TCLK + 0.5e-9 <= time < (edge + 1) * TCLK + 0.5e-9:
                        return VDD if (vector >> word) & 1 else 0.0
                return 0.0
            return level

        def valid(time):
            return VDD if any(edge * TCLK + 0.5e-9 <= time < (edge + 1) * TCLK + 0.5e-9 for edge in vectors) else 0.0

        columns = {"v(clk)": lambda time: clock_level(time, edges), "v(c_match_valid)": valid}
        for word in range(measure.WORDS):
            columns[f"v(c_match{word})"] = output(word)
        build(columns, (edges[-1] + 1) * TCLK, self.path)
        return measure.read_waves(self.path)

    def case(self, searches, edges=range(1, 9)):
        return {"clocked_edges": list(edges),
                "searches": [{"edge": edge, "expected": vector, "latency": 3} for edge, vector in searches]}

    def test_correct_stream(self):
        waves = self.waves({4: 0x0001, 5: 0x8000})
        wrong, checked, latencies = measure.check_matches(waves, self.case([(1, 0x0001), (2, 0x8000)]), VDD)
        self.assertEqual((wrong, checked, latencies), (0, 32, [3, 3]))

    def test_counts_each_wrong_bit(self):
        waves = self.waves({4: 0x0003, 5: 0x8000})
        wrong, checked, _ = measure.check_matches(waves, self.case([(1, 0x0001), (2, 0x0000)]), VDD)
        self.assertEqual((wrong, checked), (2, 32))

    def test_swapped_vectors_fail(self):
        waves = self.waves({4: 0x8000, 5: 0x0001})
        wrong, _, _ = measure.check_matches(waves, self.case([(1, 0x0001), (2, 0x8000)]), VDD)
        self.assertEqual(wrong, 4)

    def test_missing_and_late_vectors_count_whole_words(self):
        waves = self.waves({5: 0x0001})
        wrong, checked, latencies = measure.check_matches(waves, self.case([(1, 0x0001)]), VDD)
        self.assertEqual((wrong, checked, latencies), (32, 16, [None]))

    def test_spurious_vector_counts(self):
        waves = self.waves({4: 0x0001, 6: 0x0000})
        wrong, _, _ = measure.check_matches(waves, self.case([(1, 0x0001)]), VDD)
        self.assertEqual(wrong, 16)

    def test_stopped_clock_maps_edges(self):
        edges = [1, 2, 3, 7, 8, 9, 10]
        waves = self.waves({9: 0x0004}, edges=edges)
        case = self.case([(7, 0x0004)], edges=edges)
        case["searches"][0]["latency"] = 5
        case["release_edge"] = 7
        wrong, _, latencies = measure.check_matches(waves, case, VDD)
        self.assertEqual(wrong, 0)
        self.assertEqual(measure.wake_cycles(case, latencies), 2)

    def test_wrong_vector_on_release_edge_is_no_wake(self):
        # The release search's vector is missing, and the next search's vector comes within its
        # window: it is counted wrong, and it gives no wake.
        edges = [1, 2, 3, 7, 8, 9, 10, 11]
        waves = self.waves({10: 0x0002}, edges=edges)
        case = self.case([(7, 0x0004), (8, 0x0002)], edges=edges)
        case["searches"][0]["latency"] = 5
        case["release_edge"] = 7
        wrong, _, latencies = measure.check_matches(waves, case, VDD)
        self.assertEqual((wrong, latencies), (2 + 16, [None, None]))
        with self.assertRaises(measure.MeasureError):
            measure.wake_cycles(case, latencies)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(Path(self.folder.name) / "none.txt")

    def test_garbled_file_fails(self):
        self.path.write_text("time v(clk)\n0 0\n1e-9 zz\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(self.path)
        self.path.write_text("time v(clk)\n0 0\n1e-9\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(self.path)

    def test_missing_vector_fails(self):
        build({"v(clk)": lambda time: clock_level(time, [1, 2])}, 3 * TCLK, self.path)
        with self.assertRaises(measure.MeasureError):
            measure.check_matches(measure.read_waves(self.path), self.case([(1, 1)], edges=[1, 2]), VDD)


class TimingTest(unittest.TestCase):
    """m1_0 settles at 7.0 ns into each cycle (a fall after a glitch) and m1_1 at 6.0 ns (a rise)."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "waves.txt"

    def tearDown(self):
        self.folder.cleanup()

    def waves(self, miss_settles, match_rises, hold):
        edges = [1, 2, 3]

        def miss(time):
            phase = time % TCLK
            if 1 * TCLK <= time < 3 * TCLK and 5.2e-9 <= phase < miss_settles:
                return VDD
            return 0.0

        def match(time):
            phase = time % TCLK
            if not 1 * TCLK <= time < 4 * TCLK:
                return 0.0
            if phase >= match_rises or (time >= 2 * TCLK and phase < hold):
                return VDD
            return 0.0

        columns = {"v(clk)": lambda time: clock_level(time, edges)}
        for segment in (1, 2, 3):
            for word in range(measure.WORDS):
                if (segment, word) == (1, 0):
                    columns[f"v(m{segment}_{word})"] = miss
                elif (segment, word) == (1, 1):
                    columns[f"v(m{segment}_{word})"] = match
                else:
                    columns[f"v(m{segment}_{word})"] = lambda time: 0.0
        build(columns, 4 * TCLK, self.path)
        return measure.read_waves(self.path)

    def test_known_settle_and_hold(self):
        settle, hold = measure.settle_and_hold(self.waves(7.0e-9, 6.0e-9, 0.3e-9), {}, VDD)
        self.assertAlmostEqual(settle * 1e9, 3.0, delta=0.06)
        self.assertAlmostEqual(hold * 1e9, 0.3, delta=0.06)

    def test_later_miss_is_the_worst(self):
        settle, _ = measure.settle_and_hold(self.waves(8.5e-9, 6.0e-9, 0.3e-9), {}, VDD)
        self.assertAlmostEqual(settle * 1e9, 1.5, delta=0.06)
        settle, _ = measure.settle_and_hold(self.waves(6.0e-9, 8.5e-9, 0.3e-9), {}, VDD)
        self.assertAlmostEqual(settle * 1e9, 1.5, delta=0.06)


class FuncTest(unittest.TestCase):
    """The main-function figures: the match stream of MatchTest and the hold of two sensed outputs."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "waves.txt"

    def tearDown(self):
        self.folder.cleanup()

    def waves(self, holds, with_outputs=True):
        """m1_0 and m1_1 are high in the evaluate phases from the first to the third edge, and stay
        high for their hold after each capturing edge. The registered match vector is right."""
        edges = list(range(1, 9))

        def sensed(hold):
            def level(time):
                phase = time % TCLK
                if not 1 * TCLK <= time < 4 * TCLK:
                    return 0.0
                return VDD if phase >= 6.0e-9 or (time >= 2 * TCLK and phase < hold) else 0.0
            return level

        def registered(word):
            return lambda time: VDD if word == 0 and 4 * TCLK + 0.5e-9 <= time < 5 * TCLK + 0.5e-9 else 0.0

        columns = {"v(clk)": lambda time: clock_level(time, edges),
                   "v(c_match_valid)": lambda time: VDD if 4 * TCLK + 0.5e-9 <= time < 5 * TCLK + 0.5e-9 else 0.0}
        for word in range(measure.WORDS):
            columns[f"v(c_match{word})"] = registered(word)
        if with_outputs:
            for segment in (1, 2, 3):
                for word in range(measure.WORDS):
                    if segment == 1 and word < 2:
                        columns[f"v(m{segment}_{word})"] = sensed(holds[word])
                    else:
                        columns[f"v(m{segment}_{word})"] = lambda time: 0.0
        build(columns, 9 * TCLK, self.path)
        return measure.read_waves(self.path)

    def case(self):
        return {"clocked_edges": list(range(1, 9)), "searches": [{"edge": 1, "expected": 0x0001, "latency": 3}]}

    def test_known_hold_in_both_orders(self):
        for holds in ((0.5e-9, 0.3e-9), (0.3e-9, 0.5e-9)):
            found = measure.figures("func", self.waves(holds), self.case(), VDD, TCLK)
            self.assertEqual((found["wrong_bits"], found["checked_bits"]), (0, 16))
            self.assertAlmostEqual(found["hold_ns"], 0.3, delta=0.06)
            self.assertAlmostEqual(found["hold_margin_ns"], 0.1, delta=0.06)

    def test_missing_outputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.figures("func", self.waves((0.3e-9, 0.3e-9), with_outputs=False), self.case(), VDD, TCLK)


class MarginTest(unittest.TestCase):
    """A column of two words: word 0 holds key 0, word 1 holds key 1. A missing match line falls
    linearly from 5.5 ns into its cycle. The sampled clock step is read half a step early, so the
    sensing instant is 8.475 ns into the cycle."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "waves.txt"
        self.trips = Path(self.folder.name) / measure.TRIP_FILE

    def tearDown(self):
        self.folder.cleanup()

    def waves(self, slope=0.3e9, match_level=1.15, falls=True, rises=True, match_low=False):
        edges = [1, 2, 3]
        # cycle 1 searches key 0, cycle 2 key 1
        missing = {0: 2, 1: 1}

        def line(word):
            def level(time):
                cycle = int(time // TCLK)
                phase = time - cycle * TCLK
                if cycle == missing[word] and phase > 5.5e-9:
                    return max(0.0, match_level - slope * (phase - 5.5e-9))
                return match_level
            return level

        # high in evaluate, falling 7 ns into the cycle where its word misses
        def output(word):
            def level(time):
                cycle = int(time // TCLK)
                phase = time - cycle * TCLK
                if phase <= 5e-9:
                    return 0.0
                if cycle == missing[word] and (not rises or (falls and phase > 7e-9)):
                    return 0.0
                if cycle != missing[word] and match_low:
                    return 0.0
                return VDD
            return level

        columns = {"v(clk)": lambda time: clock_level(time, edges)}
        for word in (0, 1):
            columns[f"v(ml{word})"] = line(word)
            columns[f"v(out{word})"] = output(word)
        build(columns, 4 * TCLK, self.path)
        return measure.read_waves(self.path)

    def case(self):
        return {"column": [0, 1], "keys": [0, 1], "edges": [1, 2]}

    def write_trips(self, text):
        self.trips.write_text(text)
        return measure.read_trips(self.trips)

    def margin(self, trips, **line):
        text = "".join(f"{measure.TRIP_PREFIX}{word} = {level}\n" for word, level in trips.items())
        return measure.sense_margin(self.waves(**line), self.case(), VDD, self.write_trips(text))

    def test_known_margin(self):
        # a missing line is at 1.15 - 0.3 * 2.975 = 0.2575 V when sensed, 0.3425 V under its trip point
        self.assertAlmostEqual(self.margin({0: 0.6, 1: 0.6}), 0.3425, delta=0.002)

    def test_match_side_is_the_worst(self):
        self.assertAlmostEqual(self.margin({0: 1.05, 1: 0.6}), 0.10, delta=0.002)
        self.assertAlmostEqual(self.margin({0: 0.6, 1: 1.05}), 0.10, delta=0.002)

    def test_miss_side_is_the_worst(self):
        self.assertAlmostEqual(self.margin({0: 0.3, 1: 0.6}), 0.0425, delta=0.002)
        self.assertAlmostEqual(self.margin({0: 0.6, 1: 0.3}), 0.0425, delta=0.002)

    def test_line_across_its_trip_point_is_negative(self):
        self.assertAlmostEqual(self.margin({0: 0.6, 1: 0.2}), -0.0575, delta=0.002)

    def test_miss_whose_output_never_falls_fails(self):
        text = "".join(f"{measure.TRIP_PREFIX}{word} = 0.6\n" for word in (0, 1))
        with self.assertRaises(measure.MeasureError):
            measure.sense_margin(self.waves(falls=False), self.case(), VDD, self.write_trips(text))

    def test_miss_whose_output_stays_low_counts(self):
        self.assertAlmostEqual(self.margin({0: 0.6, 1: 0.6}, rises=False), 0.3425, delta=0.002)

    def test_match_whose_output_stays_low_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.margin({0: 0.6, 1: 0.6}, match_low=True)

    def test_word_without_a_trip_point_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.margin({0: 0.6})

    def test_garbled_trip_points_fail(self):
        for text in ["", "trip_v_0 = 0.6\ntrip_v_1 = \n", "trip_v_0 = 0.6\ntrip_v_1 0.6\n",
                     "trip_v_0 = 0.6\ntrip_v_x = 0.6\n", "trip_v_0 = 0.6\ntrip_v_0 = 0.5\n",
                     "trip_v_0 = 0.6\ntrip_v_1 = nan\n", "trip0 = 0.6\n"]:
            with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                self.write_trips(text)

    def test_command_reads_the_trip_points(self):
        self.waves()
        case = Path(self.folder.name) / "case.json"
        case.write_text(json.dumps(self.case()))
        command = ["margin", str(case), "--waves", str(self.path), "--vdd", str(VDD)]
        self.trips.write_text("trip_v_0 = 0.6\ntrip_v_1 = 0.6\n")
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(measure.main(command), 0)
        self.assertIn("margin_mv = 342.5\n", output.getvalue())

    def test_command_without_trip_points_fails(self):
        self.waves()
        case = Path(self.folder.name) / "case.json"
        case.write_text(json.dumps(self.case()))
        command = ["margin", str(case), "--waves", str(self.path), "--vdd", str(VDD)]
        for text in [None, "trip_v_0 = 0.6\ntrip_v_1 = garbled\n"]:
            if text is None:
                self.trips.unlink(missing_ok=True)
            else:
                self.trips.write_text(text)
            with self.subTest(text=text), redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(measure.main(command), 1)


class EnergyTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "waves.txt"

    def tearDown(self):
        self.folder.cleanup()

    def waves(self, vdd_current, vddl_current):
        edges = list(range(1, 11))
        columns = {"v(clk)": lambda time: clock_level(time, edges),
                   "vdd_src": lambda time: 1.2, "vddl_src": lambda time: 0.6,
                   "i_vdd": vdd_current, "i_vddl": vddl_current}
        build(columns, 11 * TCLK, self.path)
        return measure.read_waves(self.path)

    def test_known_power(self):
        waves = self.waves(lambda time: 100e-6, lambda time: 50e-6)
        case = {"clocked_edges": list(range(1, 11)), "window_edges": [2, 8]}
        self.assertAlmostEqual(measure.search_power(waves, case, VDD), 150e-6, delta=3e-6)

    def test_ratio_in_both_orders(self):
        def burst(first, second):
            def current(time):
                if 2 * TCLK <= time < 5 * TCLK:
                    return first
                if 6 * TCLK <= time < 9 * TCLK:
                    return second
                return 0.0
            return current

        case = {"clocked_edges": list(range(1, 11)), "plain_window": [2, 5], "forced_window": [6, 9]}
        waves = self.waves(burst(40e-6, 100e-6), lambda time: 0.0)
        self.assertAlmostEqual(measure.energy_ratio(waves, case, VDD)[2], 0.40, delta=0.02)
        waves = self.waves(burst(100e-6, 40e-6), lambda time: 0.0)
        self.assertAlmostEqual(measure.energy_ratio(waves, case, VDD)[2], 2.50, delta=0.1)

    def test_record_needs_the_supply_currents(self):
        edges = list(range(1, 11))
        columns = {"v(clk)": lambda time: clock_level(time, edges), "v(c_match_valid)": lambda time: 0.0}
        columns.update({f"v(c_match{word})": lambda time: 0.0 for word in range(16)})
        build(columns, 11 * TCLK, self.path)
        case = {"clocked_edges": edges, "window_edges": [2, 8], "searches": []}
        waves = measure.read_waves(self.path)
        self.assertEqual(measure.check_matches(waves, case, VDD)[:2], (0, 0))
        with self.assertRaises(measure.MeasureError):
            measure.figures("record", waves, case, VDD, TCLK)

    def test_sleep_current(self):
        waves = self.waves(lambda time: 1.5e-6 if time > 5 * TCLK else 1e-3, lambda time: 0.5e-6)
        case = {"asleep_window_periods": [6.0, 8.0]}
        self.assertAlmostEqual(measure.sleep_current(waves, case, TCLK), 2.0e-6, delta=0.05e-6)


class LatchTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "latches.txt"
        self.case = {"pattern": [0x5A5A, 0x0001, 0x7FFF, 0x0000]}
        self.nodes = measure.latch_nodes(words=len(self.case["pattern"]))

    def tearDown(self):
        self.folder.cleanup()

    def write(self, flips=(), lines=None):
        """The latch file of the case's pattern, with the listed (word, bit) read the other way."""
        rows = ["node volts"]
        for word, bit, node in self.nodes:
            stored = (self.case["pattern"][word] >> bit) & 1
            level = stored ^ ((word, bit) in flips)
            rows.append(f"{node} {1.19 if level else 2.3e-05:.6E}")
        self.path.write_text("\n".join(rows if lines is None else lines) + "\n")
        return self.path

    def flipped(self):
        return measure.flipped_bits(measure.read_latches(self.path), self.case, VDD)

    def test_pattern_read_back(self):
        self.write()
        self.assertEqual(self.flipped(), 0)

    def test_flips_both_ways(self):
        self.write(flips=[(0, 1)])
        self.assertEqual(self.flipped(), 1)
        self.write(flips=[(0, 0)])
        self.assertEqual(self.flipped(), 1)
        self.write(flips=[(0, 0), (1, 0), (3, 14)])
        self.assertEqual(self.flipped(), 3)

    def test_half_supply_splits(self):
        lines = self.write().read_text().splitlines()
        word, bit, node = self.nodes[-1]
        self.assertEqual((self.case["pattern"][word] >> bit) & 1, 0)
        self.write(lines=lines[:-1] + [f"{node} {0.55 * VDD}"])
        self.assertEqual(self.flipped(), 1)
        self.write(lines=lines[:-1] + [f"{node} {0.45 * VDD}"])
        self.assertEqual(self.flipped(), 0)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_latches(self.path)

    def test_garbled_line_fails(self):
        lines = self.write().read_text().splitlines()
        for garbled in ("xarr.xw0s1.xc0_d", "xarr.xw0s1.xc0_d zz", "xarr.xw0s1.xc0_d nan", "xarr.xw0s1.xc0_d 1.2 0"):
            self.write(lines=[lines[0], garbled] + lines[2:])
            with self.assertRaises(measure.MeasureError):
                self.flipped()

    def test_missing_header_fails(self):
        lines = self.write().read_text().splitlines()
        self.write(lines=lines[1:])
        with self.assertRaises(measure.MeasureError):
            measure.read_latches(self.path)

    def test_missing_or_extra_latch_fails(self):
        lines = self.write().read_text().splitlines()
        for changed in (lines[:-1], lines + ["xarr.xw9s1.xc0_d 1.19"], lines + [lines[-1]]):
            self.write(lines=changed)
            with self.assertRaises(measure.MeasureError):
                self.flipped()

    def test_sleep_figures_from_the_command(self):
        edges = [1, 2, 3, 7, 8, 9, 10]
        columns = {"v(clk)": lambda time: clock_level(time, edges),
                   "v(c_match_valid)": lambda time: VDD if 9.05 * TCLK <= time < 10.05 * TCLK else 0.0,
                   "vdd_src": lambda time: VDD, "vddl_src": lambda time: 0.6,
                   "i_vdd": lambda time: 1e-6, "i_vddl": lambda time: 0.0}
        for word in range(measure.WORDS):
            columns[f"v(c_match{word})"] = lambda time: 0.0
        waves = build(columns, 11 * TCLK, Path(self.folder.name) / "waves.txt")
        self.case.update({"clocked_edges": edges, "release_edge": 7, "asleep_window_periods": [4.0, 6.0],
                          "searches": [{"edge": 7, "expected": 0, "latency": 5}]})
        case = Path(self.folder.name) / "case.json"
        case.write_text(json.dumps(self.case))
        command = ["match", str(case), "--waves", str(waves), "--vdd", str(VDD), "--tclk", str(TCLK)]
        self.write(flips=[(2, 7)])
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(measure.main(command), 0)
        self.assertIn("flipped_bits = 1\n", output.getvalue())
        self.path.unlink()
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            self.assertEqual(measure.main(command), 1)


class CommandTest(unittest.TestCase):
    def test_missing_waves_exit_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Path(folder) / "case.json"
            case.write_text(json.dumps({"searches": [], "clocked_edges": []}))
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                status = measure.main(["match", str(case), "--waves", str(Path(folder) / "none.txt"), "--vdd", "1.2"])
            self.assertEqual(status, 1)

    def test_garbled_case_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Path(folder) / "case.json"
            case.write_text("{not json")
            waves = build({"v(clk)": lambda time: 0.0}, 1e-9, Path(folder) / "waves.txt")
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                status = measure.main(["match", str(case), "--waves", str(waves), "--vdd", "1.2"])
            self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
