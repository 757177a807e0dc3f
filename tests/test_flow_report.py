"""Tests of tools/flow_report.py on hand-written report excerpts in tests/cases/flow_*."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "flow_report.py"


def case(name):
    return str(CASES / name)


def arguments(sta=None, drc=None, route_logs=None):
    sta = sta or {("cam_ctrl_core", "slow"): "flow_core_slow.log",
                  ("cam_ctrl_core", "fast"): "flow_core_fast.log",
                  ("cam_ctrl_aon", "slow"): "flow_aon_slow.log",
                  ("cam_ctrl_aon", "fast"): "flow_aon_fast.log"}
    drc = drc or {"cam_ctrl_core": "flow_core_route_drc.rpt", "cam_ctrl_aon": "flow_aon_route_drc.rpt"}
    route_logs = route_logs or {"cam_ctrl_core": "flow_core_route.log", "cam_ctrl_aon": "flow_aon_route.log"}
    result = []
    for module, path in drc.items():
        result += ["--drc", f"{module}={case(path)}"]
    for module, path in route_logs.items():
        result += ["--route-log", f"{module}={case(path)}"]
    for (module, corner), path in sta.items():
        result += ["--sta", f"{module}:{corner}={case(path)}"]
    return result


def run(args):
    done = subprocess.run([sys.executable, str(TOOL)] + args, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        # setup -0.25 ns (core, slow) is the worst and the only negative slack; hold 0.04 ns (core,
        # fast); three markers in the core, none in the always-on half
        status, figures = run(arguments())
        self.assertEqual(status, 0)
        self.assertEqual(figures["route_violations"], 3)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.25, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.04, places=6)
        self.assertAlmostEqual(figures["core_setup_slack_ns"], -0.25, places=6)
        self.assertAlmostEqual(figures["aon_setup_slack_ns"], 0.12, places=6)
        self.assertAlmostEqual(figures["core_hold_slack_ns"], 0.04, places=6)
        self.assertAlmostEqual(figures["aon_hold_slack_ns"], 0.09, places=6)
        self.assertEqual(figures["core_route_violations"], 3)
        self.assertEqual(figures["aon_route_violations"], 0)

    def test_first_lines_are_the_rows(self):
        done = subprocess.run([sys.executable, str(TOOL)] + arguments(), capture_output=True, text=True)
        names = [line.split(" = ")[0] for line in done.stdout.splitlines()[:3]]
        self.assertEqual(names, ["route_violations", "setup_slack_ns", "hold_slack_ns"])

    def test_modules_swapped(self):
        # the worst slack now sits in the other module and is still picked
        status, figures = run(arguments(sta={("cam_ctrl_core", "slow"): "flow_aon_slow.log",
                                             ("cam_ctrl_core", "fast"): "flow_aon_fast.log",
                                             ("cam_ctrl_aon", "slow"): "flow_core_slow.log",
                                             ("cam_ctrl_aon", "fast"): "flow_core_fast.log"}))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.25, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.04, places=6)
        self.assertAlmostEqual(figures["aon_setup_slack_ns"], -0.25, places=6)
        self.assertAlmostEqual(figures["core_setup_slack_ns"], 0.12, places=6)

    def test_worst_in_both_orders(self):
        self.assertEqual(flow_report.worst([0.3, -0.1]), -0.1)
        self.assertEqual(flow_report.worst([-0.1, 0.3]), -0.1)
        self.assertEqual(flow_report.worst([0.2, 0.05]), 0.05)
        self.assertEqual(flow_report.worst([0.05, 0.2]), 0.05)

    def test_setup_and_hold_kept_apart(self):
        text = Path(case("flow_core_slow.log")).read_text()
        self.assertEqual(flow_report.read_slacks(text, "slow"), (-0.25, 0.31))
        flipped = text.replace("worst slack max", "worst slack TMP").replace(
            "worst slack min", "worst slack max").replace("worst slack TMP", "worst slack min")
        self.assertEqual(flow_report.read_slacks(flipped, "slow"), (0.31, -0.25))

    def test_markers(self):
        self.assertEqual(flow_report.count_markers(Path(case("flow_core_route_drc.rpt")).read_text()), 3)
        self.assertEqual(flow_report.count_markers(""), 0)
        self.assertEqual(flow_report.router_count(Path(case("flow_core_route.log")).read_text()), 3)


class Refused(unittest.TestCase):
    def assertFails(self, args):
        status, figures = run(args)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_corner(self):
        args = arguments()
        index = args.index(f"cam_ctrl_aon:fast={case('flow_aon_fast.log')}")
        del args[index - 1:index + 1]
        self.assertFails(args)

    def test_missing_module_reports(self):
        args = arguments()
        index = args.index(f"cam_ctrl_core={case('flow_core_route_drc.rpt')}")
        del args[index - 1:index + 1]
        self.assertFails(args)

    def test_missing_file(self):
        sta = {("cam_ctrl_core", "slow"): "flow_core_slow.log",
               ("cam_ctrl_core", "fast"): "flow_core_fast.log",
               ("cam_ctrl_aon", "slow"): "flow_aon_slow.log",
               ("cam_ctrl_aon", "fast"): "flow_no_such_report.log"}
        self.assertFails(arguments(sta=sta))

    def test_garbled_slack(self):
        sta = {("cam_ctrl_core", "slow"): "flow_core_slow.log",
               ("cam_ctrl_core", "fast"): "flow_core_fast.log",
               ("cam_ctrl_aon", "slow"): "flow_aon_slow.log",
               ("cam_ctrl_aon", "fast"): "flow_aon_fast_garbled.log"}
        self.assertFails(arguments(sta=sta))

    def test_missing_hold(self):
        sta = {("cam_ctrl_core", "slow"): "flow_core_slow.log",
               ("cam_ctrl_core", "fast"): "flow_core_fast.log",
               ("cam_ctrl_aon", "slow"): "flow_aon_slow.log",
               ("cam_ctrl_aon", "fast"): "flow_aon_fast_no_hold.log"}
        self.assertFails(arguments(sta=sta))

    def test_wrong_corner(self):
        sta = {("cam_ctrl_core", "slow"): "flow_core_slow.log",
               ("cam_ctrl_core", "fast"): "flow_core_fast.log",
               ("cam_ctrl_aon", "slow"): "flow_aon_slow.log",
               ("cam_ctrl_aon", "fast"): "flow_aon_wrong_corner.log"}
        self.assertFails(arguments(sta=sta))

    def test_garbled_drc_report(self):
        self.assertFails(arguments(drc={"cam_ctrl_core": "flow_route_drc_garbled.rpt",
                                        "cam_ctrl_aon": "flow_aon_route_drc.rpt"}))

    def test_report_disagrees_with_router(self):
        # an empty report beside a router that ended with three violations
        self.assertFails(arguments(drc={"cam_ctrl_core": "flow_aon_route_drc.rpt",
                                        "cam_ctrl_aon": "flow_aon_route_drc.rpt"}))

    def test_router_log_without_count(self):
        self.assertFails(arguments(route_logs={"cam_ctrl_core": "flow_core_slow.log",
                                               "cam_ctrl_aon": "flow_aon_route.log"}))


if __name__ == "__main__":
    unittest.main()
