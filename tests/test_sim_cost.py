"""Known answers for tools/sim_cost.py, on logs written here in ngspice's rusage format."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sim_cost  # noqa: E402

RUSAGE = """Total iterations = 1400
Transient iterations = 1200
Transient timepoints = 400
Accepted timepoints = 300
Rejected timepoints = 100
Total analysis time (seconds) = 50
Transient analysis time = 40
Transient load time = 30
Transient factor time = 2
Transient solve time = 1
Netlist loading time = 4
Subckt and Param expansion time = 2
Netlist parsing time = 1
"""

DECK = """tiny bench
.param tclk=10n
v1 a 0 1
.tran 0.5n {tstop}

.control
run
wrdata waves.txt v(a)
.endc
.end
"""


def step_log(steps, tclk=10e-9):
    """A profile log: each step is (end time, new accepted points, iterations, rejected points)."""
    lines = [f"profile_tclk = {tclk:g}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    points = iterations = rejected = 0
    for time, accepted, its, rejects in steps:
        points += accepted + rejects
        iterations += its
        rejected += rejects
        lines += [f"time[length(time)-1] = {time:.6e}", f"Transient timepoints = {points}",
                  f"Transient iterations = {iterations}", f"Rejected timepoints = {rejected}"]
    return "\n".join(lines) + "\n"


class Counters(unittest.TestCase):
    def test_known_answer(self):
        found = sim_cost.counters(RUSAGE)
        self.assertEqual(found["accepted"], 300)
        derived = sim_cost.figures(found)
        self.assertAlmostEqual(derived["rejected_pct"], 25.0)
        self.assertAlmostEqual(derived["iterations_per_point"], 4.0)
        self.assertAlmostEqual(derived["load_pct"], 75.0)
        self.assertAlmostEqual(derived["outside_transient_s"], 10.0)
        self.assertAlmostEqual(derived["netlist_s"], 7.0)

    def test_last_block_counts(self):
        earlier = RUSAGE.replace("= 1200", "= 5")
        found = sim_cost.counters(earlier + RUSAGE)
        self.assertEqual(found["iterations"], 1200)

    def test_missing_counter_fails(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.counters(RUSAGE.replace("Rejected timepoints = 100\n", ""))

    def test_garbled_counter_fails(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.counters(RUSAGE.replace("= 1200", "= 12x0"))

    def test_more_points_than_counted_fail(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.counters(RUSAGE.replace("Accepted timepoints = 300", "Accepted timepoints = 310"))

    def test_stopped_run_fails(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.counters("doAnalyses: TRAN:  Timestep too small; time = 8.2e-08\n" + RUSAGE)

    def test_report_names_bench_and_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spec" / "power" / "ss_cold" / "run.log"
            path.parent.mkdir(parents=True)
            path.write_text(RUSAGE)
            out = io.StringIO()
            rows = sim_cost.report([path], out)
            self.assertEqual(rows[0][0], "power/ss_cold")
            self.assertIn("power/ss_cold", out.getvalue())

    def test_missing_log_fails_from_the_command_line(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(sim_cost.main(["report", "/nonexistent/run.log"]), 1)


class ProfileDeck(unittest.TestCase):
    def test_control_block_replaced(self):
        text = sim_cost.profile_deck(DECK, 3, 5)
        self.assertNotIn("wrdata", text)
        self.assertIn("stop when time > 3e-08", text)
        self.assertIn(">= 5e-08", text)
        self.assertIn("profile_tclk = 1e-08", text)
        self.assertIn(".tran 0.5n {tstop}", text)

    def test_stop_before_start_fails(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.profile_deck(DECK, 5, 3)

    def test_deck_without_period_fails(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.profile_deck(DECK.replace(".param tclk=10n\n", ""), 3, 5)

    def test_config_points_at_profile_decks(self):
        config = 'include = "x"\n[[bench]]\nname = "power"\ndeck = "benches/power.sp"\npost = "python3 m.py"\nminutes = 60\n'
        text = sim_cost.profile_config(config, "build/profile")
        self.assertIn('deck = "build/profile/power.sp"', text)
        self.assertNotIn("post =", text)
        self.assertIn("minutes = 180", text)


class Phases(unittest.TestCase):
    def test_known_answer(self):
        # steps ending at 0.5 ns and 5.5 ns after a rising edge at 30 ns
        log = step_log([(30.0e-9, 1, 3, 0), (30.5e-9, 1, 5, 2), (30.6e-9, 1, 4, 1), (35.5e-9, 1, 2, 0)])
        tclk, records = sim_cost.steps(log)
        self.assertAlmostEqual(tclk, 10e-9)
        table = sim_cost.phases(tclk, records)
        self.assertEqual(table[0]["rejected"], 3)
        self.assertEqual(table[0]["accepted"], 2)
        self.assertEqual(table[0]["iterations"], 9)
        self.assertAlmostEqual(table[0]["least_step"], 0.1e-9)
        self.assertEqual(table[5]["accepted"], 1)
        self.assertAlmostEqual(table[5]["least_step"], 4.9e-9)
        self.assertEqual(table[9]["accepted"], 0)

    def test_least_step_in_both_orders(self):
        short_first = step_log([(30.0e-9, 1, 1, 0), (30.01e-9, 1, 1, 0), (30.5e-9, 1, 1, 0)])
        long_first = step_log([(30.0e-9, 1, 1, 0), (30.49e-9, 1, 1, 0), (30.5e-9, 1, 1, 0)])
        for log in (short_first, long_first):
            tclk, records = sim_cost.steps(log)
            self.assertAlmostEqual(sim_cost.phases(tclk, records)[0]["least_step"], 0.01e-9)

    def test_table_has_a_column_a_profile(self):
        with tempfile.TemporaryDirectory() as folder:
            first, second = Path(folder) / "a.txt", Path(folder) / "b.txt"
            first.write_text(step_log([(30.0e-9, 1, 3, 0), (30.5e-9, 1, 5, 2)]))
            second.write_text(step_log([(30.0e-9, 1, 3, 0), (35.5e-9, 1, 7, 1)]))
            out = io.StringIO()
            with redirect_stdout(out):
                self.assertEqual(sim_cost.main(["table", f"tt={first}", f"ss_cold={second}"]), 0)
            lines = out.getvalue().splitlines()
            row = lines.index("   * - 0 to 1")
            self.assertEqual(lines[row + 1], "     - 1, 2, 5, 500.0")
            self.assertEqual(lines[row + 2], "     - 0, 0, 0, -")
            row = lines.index("   * - 5 to 6")
            self.assertEqual(lines[row + 2], "     - 1, 1, 7, 5500.0")

    def test_table_without_names_fails(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(sim_cost.main(["table", "a.txt"]), 1)

    def test_not_a_profile_fails(self):
        with self.assertRaises(sim_cost.CostError):
            sim_cost.steps(RUSAGE)

    def test_garbled_step_fails(self):
        log = step_log([(30.0e-9, 1, 1, 0), (30.5e-9, 1, 1, 0)]).replace("Transient iterations = 2", "Transient iterations = two")
        with self.assertRaises(sim_cost.CostError):
            sim_cost.steps(log)

    def test_step_missing_a_counter_fails(self):
        log = step_log([(30.0e-9, 1, 1, 0), (30.5e-9, 1, 1, 0), (31.0e-9, 1, 1, 0)])
        log = log.replace("Rejected timepoints = 0\n", "", 1)
        with self.assertRaises(sim_cost.CostError):
            sim_cost.steps(log)

    def test_time_going_back_fails(self):
        tclk, records = sim_cost.steps(step_log([(30.5e-9, 1, 1, 0), (30.0e-9, 1, 1, 0)]))
        with self.assertRaises(sim_cost.CostError):
            sim_cost.phases(tclk, records)


if __name__ == "__main__":
    unittest.main()
