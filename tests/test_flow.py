import contextlib
import io
import os
import re
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

import flow.__main__ as runner

from flow.reports import (ReportError, antenna_violations, derate_pct, drc_markers,
                          net_load_ff, route_violations, worst_slack)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class Slack(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(worst_slack(CASES / "flow_setup.rpt", "max"), 4.3343)

    def test_negative_slack_reads_negative(self):
        self.assertEqual(worst_slack(CASES / "flow_hold_negative.rpt", "min"), -0.0412)

    def test_wrong_kind_fails(self):
        with self.assertRaises(ReportError):
            worst_slack(CASES / "flow_setup.rpt", "min")

    def test_garbled_or_missing_fails(self):
        with self.assertRaises(ReportError):
            worst_slack(CASES / "flow_garbled.rpt", "max")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ReportError):
                worst_slack(Path(folder) / "sta_slow.setup.rpt", "max")


class Violations(unittest.TestCase):

    def test_last_router_count(self):
        self.assertEqual(route_violations(CASES / "flow_route.log"), 3)

    def test_last_antenna_check(self):
        self.assertEqual(antenna_violations(CASES / "flow_route.log"), 3)

    def test_log_without_counts_fails(self):
        with self.assertRaises(ReportError):
            route_violations(CASES / "flow_garbled.rpt")
        with self.assertRaises(ReportError):
            antenna_violations(CASES / "flow_garbled.rpt")

    def test_density_counted_apart(self):
        self.assertEqual(drc_markers(CASES / "flow_drc.lyrdb"), (1, 2))

    def test_truncated_or_missing_database_fails(self):
        with self.assertRaises(ReportError):
            drc_markers(CASES / "flow_drc_truncated.lyrdb")
        with self.assertRaises(ReportError):
            drc_markers(CASES / "flow_setup.rpt")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ReportError):
                drc_markers(Path(folder) / "6_drc.lyrdb")


class Derate(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(derate_pct(CASES / "flow_timing.sdc"), 5)

    def test_one_sided_derate_fails(self):
        with self.assertRaises(ReportError):
            derate_pct(CASES / "flow_timing_late_only.sdc")


class Load(unittest.TestCase):

    def test_range_in_femtofarads(self):
        low, high = net_load_ff(CASES / "flow_comp_load.rpt")
        self.assertAlmostEqual(low, 4.2)
        self.assertAlmostEqual(high, 4.58)

    def test_single_value(self):
        low, high = net_load_ff(CASES / "flow_single_load.rpt")
        self.assertAlmostEqual(low, 4.2)
        self.assertAlmostEqual(high, 4.2)

    def test_other_report_or_missing_fails(self):
        with self.assertRaises(ReportError):
            net_load_ff(CASES / "flow_setup.rpt")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ReportError):
                net_load_ff(Path(folder) / "sta_slow.comp_load.rpt")


class Constraints(unittest.TestCase):
    """The logic's constraints on READY and COMP against the rows that hold the comparator to them."""

    def setUp(self):
        self.sdc = (ROOT / "flow" / "readout_ctrl.sdc").read_text()
        rows = tomllib.loads((ROOT / "signoff" / "readout.toml").read_text())["spec"]
        self.rows = {row["name"]: row for row in rows}

    def number(self, pattern):
        matches = re.findall(pattern, self.sdc, re.MULTILINE)
        self.assertEqual(len(matches), 1, pattern)
        return float(matches[0])

    def test_period_within_shortest_bit(self):
        period = self.number(r"^create_clock -name ready -period (\S+) ")
        self.assertEqual(period, self.rows["ready_period"]["min"])

    def test_input_delays_from_the_lead(self):
        period = self.number(r"^create_clock -name ready -period (\S+) ")
        latest = self.number(r"^set_input_delay -clock ready -max (\S+) \[get_ports comp\]")
        earliest = self.number(r"^set_input_delay -clock ready -min (\S+) \[get_ports comp\]")
        self.assertAlmostEqual(period - latest, self.rows["comp_lead"]["min"] / 1000)
        self.assertAlmostEqual(period - earliest, self.rows["comp_lead_max"]["max"] / 1000)


class Runner(unittest.TestCase):

    def run_main(self, arguments, environment):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), \
                mock.patch.object(sys, "argv", ["flow"] + arguments), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = runner.main()
        return status, output.getvalue()

    def test_failure_prints_no_figure(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("FLOW_HOME", None)
            status, output = self.run_main([], {})
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_folder_outside_build_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = self.run_main([folder], {"FLOW_HOME": folder})
            self.assertEqual(status, 1)
            self.assertEqual(output, "")
            self.assertTrue(Path(folder).is_dir())


if __name__ == "__main__":
    unittest.main()
