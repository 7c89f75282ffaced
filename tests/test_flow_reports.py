"""Known-answer tests of the flow's report reader"""

import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import reports  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def corner_case(name):
    return reports.parse_corner_report(reports.read_text(case(name)), name)


def run_main(*paths):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = reports.main(["reports.py", *paths])
    return status, output.getvalue()


class CornerReport(unittest.TestCase):
    def test_known_answer(self):
        figures = reports.corner_figures(corner_case("flow_corners_known.rpt"))
        self.assertAlmostEqual(figures["slow"][0], 0.812, places=6)
        self.assertEqual(figures["slow"][1], 0)
        self.assertAlmostEqual(figures["fast"][0], -0.052, places=6)
        self.assertEqual(figures["fast"][1], 1)

    def test_every_endpoint_read(self):
        sections = corner_case("flow_corners_known.rpt")
        self.assertEqual(len(sections[("slow", "max")]), 3)
        self.assertEqual(len(sections[("slow", "min")]), 3)
        self.assertEqual(len(sections[("fast", "min")]), 2)

    def test_hold_worse_at_slow(self):
        figures = reports.corner_figures(corner_case("flow_corners_slow_hold_worse.rpt"))
        self.assertAlmostEqual(figures["slow"][0], 0.5, places=6)
        self.assertAlmostEqual(figures["fast"][0], 0.4, places=6)

    def test_setup_worse_at_slow(self):
        figures = reports.corner_figures(corner_case("flow_corners_slow_setup_worse.rpt"))
        self.assertAlmostEqual(figures["slow"][0], 0.5, places=6)
        self.assertAlmostEqual(figures["fast"][0], 0.4, places=6)

    def test_missing_report_fails(self):
        with self.assertRaises(reports.ReportError):
            corner_case("flow_corners_none.rpt")

    def test_garbled_row_fails(self):
        with self.assertRaises(reports.ReportError):
            corner_case("flow_corners_garbled.rpt")

    def test_missing_section_fails(self):
        with self.assertRaises(reports.ReportError):
            corner_case("flow_corners_no_fast_hold.rpt")

    def test_hold_slack_of_the_wrong_sign_fails(self):
        # a hold row whose slack was taken as required minus actual
        text = reports.read_text(case("flow_corners_known.rpt"))
        text = text.replace("1.742    0.812 (MET)", "1.742   -0.812 (VIOLATED)")
        with self.assertRaises(reports.ReportError):
            reports.parse_corner_report(text)

    def test_state_against_slack_fails(self):
        text = reports.read_text(case("flow_corners_known.rpt"))
        text = text.replace("-0.052 (VIOLATED)", "-0.052 (MET)")
        with self.assertRaises(reports.ReportError):
            reports.parse_corner_report(text)

    def test_setup_group_under_hold_fails(self):
        text = reports.read_text(case("flow_corners_known.rpt"))
        text = text.replace("min_delay/hold group asynchronous", "max_delay/setup group asynchronous")
        with self.assertRaises(reports.ReportError):
            reports.parse_corner_report(text)


class RouteMetrics(unittest.TestCase):
    def test_known_answer(self):
        counts = reports.parse_route_metrics(reports.read_text(case("flow_route_known.json")))
        self.assertEqual(counts["detailedroute__route__drc_errors"], 3)
        self.assertEqual(counts["detailedroute__antenna__violating__nets"], 1)
        self.assertEqual(counts["detailedroute__antenna__violating__pins"], 2)

    def test_missing_antenna_count_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.parse_route_metrics(reports.read_text(case("flow_route_no_antenna.json")))

    def test_garbled_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.parse_route_metrics(reports.read_text(case("flow_route_garbled.json")))


class Figures(unittest.TestCase):
    def test_printed_once_each(self):
        status, output = run_main(case("flow_corners_known.rpt"), case("flow_route_known.json"))
        self.assertEqual(status, 0)
        figures = [line for line in output.splitlines() if " = " in line]
        self.assertEqual(figures, ["violations = 7", "slack_slow_ns = 0.812", "slack_fast_ns = -0.052"])

    def test_bad_input_prints_no_figure(self):
        for corners, route in (("flow_corners_garbled.rpt", "flow_route_known.json"),
                               ("flow_corners_known.rpt", "flow_route_garbled.json"),
                               ("flow_corners_known.rpt", "flow_route_none.json")):
            with self.subTest(corners=corners, route=route):
                status, output = run_main(case(corners), case(route))
                self.assertNotEqual(status, 0)
                self.assertNotIn(" = ", output)


if __name__ == "__main__":
    unittest.main()
