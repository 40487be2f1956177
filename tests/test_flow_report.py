"""Report reading of the flow bench (flow/figures.py and flow/run.sh)."""

import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402

KNOWN = {
    "setup_slack_ns": "78.0060",
    "hold_slack_ns": "0.2072",
    "derate_pct": "5.00",
    "route_violations": "0",
}


class FlowReports(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="flow_report_")
        self.logs = os.path.join(self.folder, "logs")
        self.reports = os.path.join(self.folder, "reports")
        os.makedirs(self.logs)
        os.makedirs(self.reports)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def lay(self, final="6_report.json", route="5_2_route.json",
            corners="6_corners.rpt", drc="5_route_drc.rpt"):
        """Put case files in place under the names that the flow gives them."""
        for case, folder, name in ((final, self.logs, "6_report.json"),
                                   (route, self.logs, "5_2_route.json"),
                                   (corners, self.reports, "6_corners.rpt"),
                                   (drc, self.reports, "5_route_drc.rpt")):
            if case is not None:
                shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = figures.main([self.logs, self.reports])
        return status, out.getvalue(), err.getvalue()

    def assert_fails(self, reason):
        status, out, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertEqual(len(err.strip().splitlines()), 1, err)
        self.assertIn(reason, err)

    # Known answers

    def test_known_answer(self):
        self.lay()
        status, out, err = self.run_main()
        self.assertEqual(status, 0, err)
        self.assertEqual(out.splitlines(), [f"{name} = {value}" for name, value in KNOWN.items()])
        self.assertIn("slow corner, setup slack 78.0060 ns, hold slack 0.6815 ns", err)
        self.assertIn("63 cells (17 flip-flops) and 46 taps", err)

    def test_route_violations_counted(self):
        self.lay(route="5_2_route_three.json", drc="5_route_drc_three.rpt")
        values, _ = figures.figures(self.logs, self.reports)
        self.assertEqual(values["route_violations"], "3")

    def test_one_sided_derate_reads_zero(self):
        self.lay(corners="6_corners_one_sided.rpt")
        values, _ = figures.figures(self.logs, self.reports)
        self.assertEqual(values["derate_pct"], "0.00")

    # Missing reports and sections

    def test_missing_corners_report(self):
        self.lay(corners=None)
        self.assert_fails("missing")

    def test_missing_route_metrics(self):
        self.lay(route=None)
        self.assert_fails("5_2_route.json")

    def test_missing_drc_report(self):
        self.lay(drc=None)
        self.assert_fails("5_route_drc.rpt")

    def test_missing_corner_table(self):
        self.lay(corners="6_corners_no_table.rpt")
        self.assert_fails("no corner table")

    def test_missing_fast_corner(self):
        self.lay(corners="6_corners_no_fast.rpt")
        self.assert_fails("no row for corner fast")

    # Garbled or inconsistent lines

    def test_garbled_row(self):
        self.lay(corners="6_corners_garbled.rpt")
        self.assert_fails("unreadable row 'fast")

    def test_untimed_design(self):
        self.lay(final="6_report_untimed.json")
        self.assert_fails("nothing was timed")

    def test_corners_disagree_with_metrics(self):
        self.lay(corners="6_corners_disagree.rpt")
        self.assert_fails("differs from the flow's")

    def test_drc_report_disagrees_with_metrics(self):
        self.lay(drc="5_route_drc_three.rpt")
        self.assert_fails("lists 3 violations")


class RunScript(unittest.TestCase):
    """run.sh against a stand-in flow whose make target is given by each test."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="flow_run_")
        self.project = os.path.join(self.folder, "project")
        shutil.copytree(os.path.join(ROOT, "flow"), os.path.join(self.project, "flow"),
                        ignore=shutil.ignore_patterns("__pycache__"))
        os.makedirs(os.path.join(self.project, "rtl"))
        with open(os.path.join(self.project, "rtl", "chala_trim.sv"), "w") as handle:
            handle.write("module chala_trim; endmodule\n")

        self.flow_home = os.path.join(self.folder, "orfs")
        self.bin = os.path.join(self.folder, "bin")
        pdk = os.path.join(self.folder, "pdk")
        os.makedirs(self.flow_home)
        os.makedirs(self.bin)
        os.makedirs(os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib"))
        for tool in ("yosys", "openroad", "klayout"):
            path = os.path.join(self.bin, tool)
            with open(path, "w") as handle:
                handle.write("#!/bin/sh\nexit 0\n")
            os.chmod(path, 0o755)

        self.env = dict(os.environ, FLOW_HOME=self.flow_home, PDK_ROOT=pdk,
                        PATH=self.bin + os.pathsep + os.environ["PATH"],
                        HOME=tempfile.mkdtemp(dir=self.folder),
                        SIGNOFF_DIR=os.path.join(self.folder, "work"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def stand_in_flow(self, recipe):
        with open(os.path.join(self.flow_home, "Makefile"), "w") as handle:
            handle.write(f"finish:\n\t{recipe}\n")

    def run_script(self):
        return subprocess.run(["bash", "flow/run.sh"], cwd=self.project, env=self.env,
                              capture_output=True, text=True, timeout=60)

    def assert_fails(self, result, reason):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(reason, result.stderr.strip().splitlines()[-1])

    def test_missing_rtl(self):
        self.stand_in_flow("true")
        os.remove(os.path.join(self.project, "rtl", "chala_trim.sv"))
        self.assert_fails(self.run_script(), "missing rtl/chala_trim.sv")

    def test_unknown_flow_home(self):
        self.env["FLOW_HOME"] = os.path.join(self.folder, "nokit")
        self.assert_fails(self.run_script(), "FLOW_HOME")

    def test_flow_stops(self):
        self.stand_in_flow("false")
        self.assert_fails(self.run_script(), "the flow stopped")

    def test_flow_leaves_no_reports(self):
        self.stand_in_flow("true")
        self.assert_fails(self.run_script(), "missing")


if __name__ == "__main__":
    unittest.main()
