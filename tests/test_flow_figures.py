# Known-answer tests of flow/figures.py on reports written in the flow's formats
import io
import os
import unittest
from contextlib import redirect_stderr, redirect_stdout

from script_module import ROOT, load

CASES = os.path.join(ROOT, "tests", "cases")
figures = load("flow/figures.py")


def path(name):
    return os.path.join(CASES, name)


def case(name):
    with open(path(name)) as handle:
        return handle.read()


class Timing(unittest.TestCase):
    def test_one_corner(self):
        corner, values = figures.parse_timing(case("flow_timing_slow.log"))
        self.assertEqual(corner, "slow")
        self.assertEqual(values["setup_slack_ns"], -0.125)
        self.assertEqual(values["hold_slack_ns"], 0.3615)
        self.assertEqual(values["cells"], 103)
        self.assertEqual(values["die_width_um"], 107.28)

    def test_worst_in_both_orders(self):
        slow = figures.parse_timing(case("flow_timing_slow.log"))
        fast = figures.parse_timing(case("flow_timing_fast.log"))
        for corners in ([slow, fast], [fast, slow]):
            result = figures.worst(corners)
            self.assertEqual(result["setup_slack_ns"], -0.125)
            self.assertEqual(result["hold_slack_ns"], 0.0936)

    def test_untimed_corner_fails(self):
        with self.assertRaisesRegex(figures.FigureError, "no path was timed"):
            figures.parse_timing(case("flow_timing_untimed.log"))

    def test_warning_fails(self):
        with self.assertRaisesRegex(figures.FigureError, "unconstrained"):
            figures.parse_timing(case("flow_timing_warning.log"))

    def test_garbled_or_missing_figure_fails(self):
        text = case("flow_timing_fast.log")
        with self.assertRaisesRegex(figures.FigureError, "can't read"):
            figures.parse_timing(text.replace("hold_slack_ns 0.0936", "hold_slack_ns 0.09.36"))
        with self.assertRaisesRegex(figures.FigureError, "no hold_slack_ns"):
            figures.parse_timing(text.replace("hold_slack_ns 0.0936\n", ""))
        with self.assertRaisesRegex(figures.FigureError, "no corner"):
            figures.parse_timing(text.replace("corner fast\n", ""))

    def test_same_corner_twice_fails(self):
        slow = figures.parse_timing(case("flow_timing_slow.log"))
        with self.assertRaisesRegex(figures.FigureError, "twice"):
            figures.worst([slow, slow])


class Router(unittest.TestCase):
    def test_count(self):
        self.assertEqual(figures.parse_drc(case("flow_route_drc.rpt")), 3)
        self.assertEqual(figures.last_router_count(case("flow_route.log")), 3)
        self.assertEqual(figures.last_router_count(case("flow_route_clean.log")), 0)

    def test_empty_report_is_clean(self):
        self.assertEqual(figures.parse_drc(""), 0)

    def test_cut_or_garbled_report_fails(self):
        with self.assertRaisesRegex(figures.FigureError, "no bbox"):
            figures.parse_drc(case("flow_route_drc_cut.rpt"))
        with self.assertRaisesRegex(figures.FigureError, "can't read"):
            figures.parse_drc(case("flow_route_drc.rpt").replace("on Layer Metal3", "somewhere"))

    def test_log_without_count_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.last_router_count("[INFO DRT-0198] Complete detail routing.\n")


class Command(unittest.TestCase):
    def run_main(self, arguments):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = figures.main(arguments)
        return status, out.getvalue(), err.getvalue()

    def test_figures_printed(self):
        status, out, _ = self.run_main(["--drc", path("flow_route_drc.rpt"), "--route-log", path("flow_route.log"),
                                        path("flow_timing_fast.log"), path("flow_timing_slow.log")])
        self.assertEqual(status, 0)
        self.assertIn("setup_slack_ns = -0.1250\n", out)
        self.assertIn("hold_slack_ns = 0.0936\n", out)
        self.assertIn("route_violations = 3\n", out)

    def test_missing_report_fails(self):
        status, out, err = self.run_main(["--drc", path("no_such_report.rpt"), "--route-log", path("flow_route.log"),
                                          path("flow_timing_slow.log")])
        self.assertEqual(status, 1)
        self.assertNotIn("route_violations", out)
        self.assertIn("no_such_report.rpt", err)

    def test_report_and_log_must_agree(self):
        status, out, err = self.run_main(["--drc", path("flow_route_drc.rpt"), "--route-log",
                                          path("flow_route_clean.log"), path("flow_timing_slow.log")])
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("counts 0 violations and its report 3", err)


if __name__ == "__main__":
    unittest.main()
