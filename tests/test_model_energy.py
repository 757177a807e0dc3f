"""Known answers for the energy model and its bench's block arithmetic."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
from model import energy  # noqa: E402
import energy_bench  # noqa: E402
import energy_split  # noqa: E402
import measure  # noqa: E402


def word(first, second, third):
    return first | second << 5 | third << 10


# Word 0 matches the first key in all three segments, word 1 in segments one and two, word 2 in
# segment one alone; every other word differs from each key in segment one.
PATTERN = [word(3, 5, 7), word(3, 5, 8), word(3, 9, 9)] + [word(16 + index, 0, 0) for index in range(13)]
KEYS = {1: word(3, 5, 7), 2: word(3, 5, 7), 3: word(0, 5, 7)}


class EventCounts(unittest.TestCase):
    def setUp(self):
        self.counts = energy.count_events(PATTERN, KEYS, 1, 5)

    def test_segment_one(self):
        # three cycles of 16 enabled words, then two disabled cycles
        self.assertEqual(self.counts["sense_match_s1"], 3 + 3)
        self.assertEqual(self.counts["sense_miss_s1"], 13 + 13 + 16)
        # all 16 lines charge in cycle 1, the misses again in cycle 2, all but the three hits in 3
        self.assertEqual(self.counts["match_line_charge_s1"], 16 + 13 + 13)
        self.assertEqual(self.counts["segment_idle_s1"], 32)
        self.assertEqual(self.counts["enable_toggle_s1"], 32)
        self.assertEqual(self.counts["column_clock_s1"], 3)
        self.assertEqual(self.counts["column_idle_s1"], 2)
        self.assertEqual(self.counts["receiver_evaluation_s1"], 15)
        self.assertEqual(self.counts["receiver_enable_toggle_s1"], 2)
        # 3 = 00011 from reset, then 0 clears both bits
        self.assertEqual(self.counts["line_toggle_s1"], 2 + 0 + 2)

    def test_segment_two(self):
        # cycles 2 and 3 carry the first two keys' segment two on words 0 to 2; the third key hit no word
        self.assertEqual(self.counts["sense_match_s2"], 2 + 2)
        self.assertEqual(self.counts["sense_miss_s2"], 1 + 1)
        # cycle 2 charges three lines, cycle 3 only word 2's, which missed
        self.assertEqual(self.counts["match_line_charge_s2"], 3 + 1)
        self.assertEqual(self.counts["enable_toggle_s2"], 3 + 3)
        self.assertEqual(self.counts["column_clock_s2"], 2)
        self.assertEqual(self.counts["receiver_enable_toggle_s2"], 2)
        # 5 = 00101 from reset, then held: the third key's cycle has no hit and moves no line
        self.assertEqual(self.counts["line_toggle_s2"], 2)

    def test_segment_three(self):
        # cycles 3 and 4 on words 0 and 1
        self.assertEqual(self.counts["sense_match_s3"], 1 + 1)
        self.assertEqual(self.counts["sense_miss_s3"], 1 + 1)
        self.assertEqual(self.counts["match_line_charge_s3"], 2 + 1)
        self.assertEqual(self.counts["column_clock_s3"], 2)
        self.assertEqual(self.counts["line_toggle_s3"], 3)
        self.assertEqual(self.counts["segment_idle_s3"], 16 * 5 - 4)

    def test_every_cycle(self):
        self.assertEqual(self.counts["array_clock"], 5)
        self.assertEqual(self.counts["write_driver_idle"], 75)
        self.assertEqual(self.counts["write_column"], 0)
        for segment in (1, 2, 3):
            self.assertEqual(self.counts[f"driver_idle_s{segment}"], 25)

    def test_window_leaves_out_earlier_cycles(self):
        later = energy.count_events(PATTERN, KEYS, 2, 5)
        self.assertEqual(later["match_line_charge_s1"], 13 + 13)
        self.assertEqual(later["line_toggle_s1"], 2)

    def test_garbled_inputs(self):
        with self.assertRaises(energy.ModelError):
            energy.count_events(PATTERN[:15], KEYS, 1, 5)
        with self.assertRaises(energy.ModelError):
            energy.count_events(PATTERN, KEYS, 5, 4)


class Sum(unittest.TestCase):
    def test_known_sum_and_factor_of_two(self):
        counts = energy.count_events(PATTERN, KEYS, 1, 5)
        energies = {name: 1.0 for name in energy.event_names()}
        base = energy.total_energy(counts, energies)
        self.assertEqual(base, sum(counts.values()))
        energies["match_line_charge_s1"] = 2.0
        self.assertEqual(energy.total_energy(counts, energies), base + 42)

    def test_missing_energy_fails(self):
        counts = energy.count_events(PATTERN, KEYS, 1, 5)
        energies = {name: 1.0 for name in energy.event_names() if name != "sense_miss_s2"}
        with self.assertRaises(energy.ModelError):
            energy.total_energy(counts, energies)

    def test_split_by_event_sums_segments(self):
        counts = {"sense_miss_s1": 3, "sense_miss_s2": 1, "array_clock": 2, "write_column": 0}
        energies = {"sense_miss_s1": 1.0, "sense_miss_s2": 4.0, "array_clock": 5.0}
        parts = energy.split_by_event(counts, energies)
        self.assertEqual(parts, {"array_clock": 10.0, "sense_miss": 7.0})
        self.assertEqual(list(parts), ["array_clock", "sense_miss"])
        energies["array_clock"] = 1.0
        self.assertEqual(list(energy.split_by_event(counts, energies)), ["sense_miss", "array_clock"])
        with self.assertRaises(energy.ModelError):
            energy.split_by_event({"sense_match_s3": 1}, energies)

    def test_agreement_both_orders(self):
        self.assertAlmostEqual(energy.agreement_pct(1.1, 1.0), 10.0)
        self.assertAlmostEqual(energy.agreement_pct(0.9, 1.0), 10.0)
        self.assertAlmostEqual(energy.agreement_pct(1.0, 0.8), 25.0)
        with self.assertRaises(energy.ModelError):
            energy.agreement_pct(1.0, 0.0)


def column_energies(**changes):
    """Cycle energies of a column run, each rail's cycles 1 to 10, with known differences. The last
    cycle is the idle baseline."""
    cycles = len(energy_bench.COLUMN_CYCLES)
    energies = {rail: [1.0] * cycles for rail in energy_bench.COLUMN_RAILS}
    for rail, values in changes.items():
        for index, value in values.items():
            energies[rail][index] = value
    return energies


class BlockArithmetic(unittest.TestCase):
    def test_charge_and_sense(self):
        events = energy_bench.column_events(column_energies(segment={2: 3.0, 3: 5.0, 4: 12.0}), 2)
        self.assertEqual(events["sense_match_s2"], 3.0)
        self.assertEqual(events["sense_miss_s2"], 5.0)
        self.assertEqual(events["match_line_charge_s2"], 7.0)
        # the charge and the miss swapped would give a negative charge
        swapped = energy_bench.column_events(column_energies(segment={3: 12.0, 4: 5.0}), 2)
        self.assertLess(swapped["match_line_charge_s2"], 0)

    def test_line_toggle_both_edges(self):
        rising = energy_bench.column_events(column_energies(driver={1: 5.0}), 1)
        falling = energy_bench.column_events(column_energies(driver={4: 5.0}), 1)
        self.assertEqual(rising["line_toggle_s1"], 2.0)
        self.assertEqual(falling["line_toggle_s1"], 2.0)
        both = energy_bench.column_events(column_energies(driver={1: 5.0}, driver_low={4: 3.0}), 1)
        self.assertEqual(both["line_toggle_s1"], 3.0)

    def test_receiver_and_write(self):
        events = energy_bench.column_events(column_energies(receiver={3: 4.0, 5: 6.0}, writer={7: 3.0, 8: 2.0}), 3)
        self.assertEqual(events["receiver_evaluation_s3"], 5.0)
        self.assertEqual(events["receiver_idle_s3"], 1.0)
        self.assertEqual(events["write_column_s3"], 3.0)

    def test_column_clock_leaves_out_the_truncated_cycle(self):
        events = energy_bench.column_events(column_energies(precharge={8: 50.0, 9: 0.5}), 1)
        self.assertEqual(events["column_clock_s1"], 1.0)
        self.assertEqual(events["column_idle_s1"], 0.5)

    def test_idle_from_the_last_cycle(self):
        # the first cycle settles from the preload and must not set any idle figure
        events = energy_bench.column_events(column_energies(segment={0: -7.0, 9: 0.25}, receiver={0: -3.0}), 2)
        self.assertEqual(events["segment_idle_s2"], 0.25)
        self.assertEqual(events["receiver_idle_s2"], 1.0)


class Waves(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "waves.txt"
        path.write_text(text)
        return path

    def test_cycle_energy_known_answer(self):
        # 1 mA for the first half of cycle 1, 2 mA through cycle 2, at 1.2 V
        rows = ["time i_clock"]
        for step in range(0, 311):
            time = step * 0.1e-9
            if 10e-9 <= time < 15e-9:
                current = 1e-3
            elif 20e-9 <= time <= 30e-9:
                current = 2e-3
            else:
                current = 0.0
            rows.append(f"{time:.6e} {current:.6e}")
        waves = measure.read_waves(self.write("\n".join(rows) + "\n"))
        energies = energy_bench.cycle_energies(waves, ["clock"], {"clock": 1.2}, 2)["clock"]
        self.assertAlmostEqual(energies[0] / 6e-12, 1.0, delta=0.03)
        self.assertAlmostEqual(energies[1] / 24e-12, 1.0, delta=0.03)

    def test_garbled_and_missing_waves_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(self.write("time i_clock\n0 1e-3\n1e-9 abc\n"))
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(Path(tempfile.mkdtemp()) / "waves.txt")
        waves = measure.read_waves(self.write("time i_other\n0 0\n40e-9 0\n"))
        with self.assertRaises(measure.MeasureError):
            energy_bench.cycle_energies(waves, ["clock"], {"clock": 1.2}, 2)
        short = measure.read_waves(self.write("time i_clock\n0 0\n15e-9 0\n"))
        with self.assertRaises(measure.MeasureError):
            energy_bench.cycle_energies(short, ["clock"], {"clock": 1.2}, 2)

    def test_failed_ngspice_log(self):
        folder = Path(tempfile.mkdtemp())
        log = folder / "run.log"
        log.write_text("Circuit: x\nError: unknown subckt: xseg0\n")
        with self.assertRaises(energy_bench.BenchError):
            energy_bench.check_log(log, 0)
        log.write_text("Circuit: x\ntran: timestep too small; time = 1e-9\n")
        with self.assertRaises(energy_bench.BenchError):
            energy_bench.check_log(log, 0)
        log.write_text("Circuit: x\nNo. of Data Rows : 300\n")
        energy_bench.check_log(log, 0)
        with self.assertRaises(energy_bench.BenchError):
            energy_bench.check_log(log, 1)

    def test_bench_outside_signoff_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(energy_bench.BenchError):
                energy_bench.environment("SIGNOFF_DIR")
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


class Wires(unittest.TestCase):
    def test_wire_estimates_parsed(self):
        wires = energy_bench.wire_estimates("cw_pre1 pre1 vss 27.47f\ncw_lsl0 lsl0 vss 3.33f\nxfoo a b c\n")
        self.assertAlmostEqual(wires["pre1"], 27.47e-15)
        self.assertAlmostEqual(energy_bench.mean_wire(wires, ["lsl0", "lsl1"]), 3.33e-15 / 2)
        with self.assertRaises(energy_bench.BenchError):
            energy_bench.wire_estimates("* nothing here\n")


class Split(unittest.TestCase):
    def log(self, names):
        path = Path(tempfile.mkdtemp()) / "command.log"
        path.write_text("agreement_pct = 7\n" + "".join(f"{name}_fj = 2\n" for name in names))
        return path

    def test_energies_read_and_more_matches_cost_more(self):
        energies = energy_split.read_energies(self.log(energy.event_names()))
        self.assertEqual(energies["sense_miss_s1"], 2e-15)
        rows = energy_split.split(energies)
        self.assertEqual([matching for matching, _ in rows], [0, 4, 8, 16])
        self.assertLess(rows[0][1], rows[-1][1])

    def test_missing_energy_fails(self):
        with self.assertRaises(energy.ModelError):
            energy_split.read_energies(self.log(energy.event_names()[1:]))
        self.assertEqual(energy_split.main([str(Path(tempfile.mkdtemp()) / "none.log")]), 1)




class Record(unittest.TestCase):
    def test_worst_agreement_both_orders(self):
        from model import energy_record
        self.assertAlmostEqual(energy_record.worst_agreement({0: (1.1, 1.0), 4: (0.7, 1.0)}), 30.0)
        self.assertAlmostEqual(energy_record.worst_agreement({0: (0.7, 1.0), 4: (1.1, 1.0)}), 30.0)
        with self.assertRaises(energy.ModelError):
            energy_record.worst_agreement({})

    def test_record_streams_match_segment_one(self):
        from model import energy_record
        for matching in (0, 4, 16):
            _, pattern, searches = energy_record.record_stream(matching)
            self.assertEqual(len(searches), energy_record.SEARCHES)
            for search in searches:
                same = sum(energy.segment_value(word, 1) == energy.segment_value(search["key"], 1) for word in pattern)
                self.assertEqual(same, matching)


if __name__ == "__main__":
    unittest.main()
