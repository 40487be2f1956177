"""Tests of the crossings record in benches/crossings.py."""

import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402

LOOPS_LOG = """\
loops fast_hot_low_vdd: stage1_loop_gain=1.6335, stage1_pm_deg=90.483, stage1_gm_db=13.294, \
stage2_loop_gain=1.5471, stage2_pm_deg=96.747, stage2_gm_db=13.102, dcoc_loop_gain=18.412, \
dcoc_pm_deg=91.53, dcoc_gm_db=34.48
row stage1_phase_margin, met on the schematic: 90.4832 deg (at least 45) at fast_hot_low_vdd
row stage1_loop_gain, met on the schematic: 1.6335 (at least 1.2, at most 1.8) at fast_hot_low_vdd
Not a sign-off. Schematic of chala_bias, chala_input; runs in build/crossings/loops/fast_hot_low_vdd/spec
"""

AC_LOG = """\
ac slow_cold trim_code=0.0: gain_db=26.1, fl_khz=25.8, fh_mhz=3.18, peaking_db=0.01
ac slow_cold trim_code=15.0: gain_db=31.0, fl_khz=25.6, fh_mhz=3.2, peaking_db=0.02
row f_high, met on the schematic: 3.18 MHz (at least 2) at slow_cold trim_code=0.0; 2 values from 3.18 to 3.2
"""

LOOP_GAIN = {"row": "stage1_loop_gain", "figure": "stage1_loop_gain", "min": 1.2, "max": 1.8,
             "unit": "", "stretch": False}
PHASE_MARGIN = {"row": "stage1_phase_margin", "figure": "stage1_pm_deg", "min": 45, "max": None,
                "unit": "deg", "stretch": False}
F_HIGH = {"row": "f_high", "figure": "fh_mhz", "min": 2, "max": None, "unit": "MHz", "stretch": False}


class Parse(unittest.TestCase):

    def test_run_line_gives_its_figures(self):
        runs = crossings.parse_log(LOOPS_LOG, "loops", "fast_hot_low_vdd")
        self.assertEqual(list(runs), [None])
        self.assertEqual(len(runs[None]), 9)
        self.assertEqual(runs[None]["stage1_loop_gain"], 1.6335)
        self.assertEqual(runs[None]["stage2_pm_deg"], 96.747)
        self.assertEqual(runs[None]["dcoc_gm_db"], 34.48)

    def test_trim_codes_are_told_apart(self):
        runs = crossings.parse_log(AC_LOG, "ac", "slow_cold")
        self.assertEqual(runs[0]["gain_db"], 26.1)
        self.assertEqual(runs[15]["gain_db"], 31.0)

    def test_other_corner_is_not_taken(self):
        self.assertEqual(crossings.parse_log(LOOPS_LOG, "loops", "fast_cold_low_vdd"), {})

    def test_verdict_lines_are_read(self):
        verdicts = crossings.parse_verdicts(AC_LOG)
        self.assertEqual(verdicts["f_high"]["status"], "met")
        self.assertEqual(verdicts["f_high"]["value"], "3.18 MHz")
        self.assertEqual(verdicts["f_high"]["limit"], "at least 2")
        self.assertEqual(verdicts["f_high"]["where"], "slow_cold trim_code=0.0")
        verdicts = crossings.parse_verdicts(LOOPS_LOG)
        self.assertEqual(verdicts["stage1_loop_gain"]["value"], "1.6335")


class Judge(unittest.TestCase):

    def test_rows_met_by_signoff_are_met(self):
        lines, failures = crossings.judge("loops", "fast_hot_low_vdd", LOOPS_LOG, [LOOP_GAIN, PHASE_MARGIN])
        self.assertEqual([line["result"] for line in lines], ["met", "met"])
        self.assertEqual(failures, [])

    def test_row_missed_by_signoff_is_a_failure(self):
        log = LOOPS_LOG.replace("row stage1_loop_gain, met on the schematic: 1.6335",
                                "row stage1_loop_gain, missed on the schematic: 1.0989")
        lines, failures = crossings.judge("loops", "fast_hot_low_vdd", log, [LOOP_GAIN, PHASE_MARGIN])
        self.assertEqual([line["result"] for line in lines], ["missed", "met"])
        self.assertEqual(len(failures), 1)
        self.assertIn("stage1_loop_gain missed, 1.0989", failures[0])

    def test_missed_stretch_is_shown_but_not_a_failure(self):
        stretch = dict(PHASE_MARGIN, stretch=True)
        log = LOOPS_LOG.replace("row stage1_phase_margin, met", "row stage1_phase_margin, missed")
        lines, failures = crossings.judge("loops", "fast_hot_low_vdd", log, [stretch])
        self.assertEqual(lines[0]["result"], "missed, stretch")
        self.assertEqual(failures, [])


class Broken(unittest.TestCase):

    def assertFails(self, log, bench="loops", corner="fast_hot_low_vdd", rows=(LOOP_GAIN,)):
        lines, failures = crossings.judge(bench, corner, log, list(rows))
        self.assertTrue(failures)
        self.assertTrue(all(line["result"] in ("no verdict", "no figure") for line in lines))
        return failures

    def test_missing_log_fails(self):
        self.assertIn("no log", self.assertFails(None)[0])

    def test_empty_log_fails(self):
        self.assertFails("")

    def test_configuration_error_fails(self):
        failures = self.assertFails("SIGNOFF ERROR: there is no corner fast_hot_low_vdd\n")
        self.assertIn("SIGNOFF ERROR", failures[0])

    def test_run_without_figures_fails(self):
        self.assertFails("loops fast_hot_low_vdd: no line 'name = number' was printed\n")

    def test_failed_post_fails(self):
        self.assertFails("loops fast_hot_low_vdd: the post of bench loops exited with 1: "
                         "measure: the loop gain never falls through unity above the reference\n")

    def test_garbled_figures_fail(self):
        self.assertFails("loops fast_hot_low_vdd: stage1_loop_gain=1.6x, stage1_pm_deg=90\n")
        self.assertFails("loops fast_hot_low_vdd: stage1_loop_gain=nan, stage1_pm_deg=90\n")

    def test_row_without_verdict_fails(self):
        log = "loops fast_hot_low_vdd: stage1_pm_deg=90.483\n"
        failures = self.assertFails(log)
        self.assertIn("no verdict from signoff", failures[0])

    def test_unread_verdict_fails(self):
        log = LOOPS_LOG.replace("row stage1_loop_gain, met on the schematic: 1.6335",
                                "row stage1_loop_gain, not measured: 1.6335")
        failures = self.assertFails(log)
        self.assertIn("not measured", failures[0])

    def test_one_code_missing_fails(self):
        log = AC_LOG.splitlines()[0] + "\n" + AC_LOG.splitlines()[2] + "\n"
        lines, failures = crossings.judge("ac", "slow_cold", log, [F_HIGH])
        self.assertEqual([line["result"] for line in lines], ["met"])
        self.assertEqual(len(failures), 1)
        self.assertIn("code 15", failures[0])


class Record(unittest.TestCase):

    def test_runs_without_logs_all_fail(self):
        corners = [{"name": "slow_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high"}]
        rows = {bench: [LOOP_GAIN] for bench in crossings.BENCHES}
        text, failures = crossings.record(corners, rows, {}, "0")
        self.assertTrue(text.startswith(".. Generated by benches/crossings.py"))
        self.assertEqual(len(failures), sum(len(codes) for codes in crossings.BENCHES.values()))
        self.assertNotIn("Every run printed its figures", text)

    def test_inputs_changed_during_the_runs_fail(self):
        corners = [{"name": "slow_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high"}]
        rows = {bench: [F_HIGH] for bench in crossings.BENCHES}
        logs = {("ac", "slow_cold"): AC_LOG}
        steady = crossings.record(corners, rows, logs, "0")[1]
        changed = crossings.record(corners, rows, logs, "0", changed=True)[1]
        self.assertEqual(len(changed), len(steady) + 1)
        self.assertIn("changed during the runs", changed[0])


class Configuration(unittest.TestCase):

    def test_crossings_and_rows_are_read(self):
        self.addCleanup(os.chdir, os.getcwd())
        os.chdir(ROOT)
        corners, specs = crossings.load(crossings.CONFIG)
        self.assertGreaterEqual(len(corners), 7)
        rows = crossings.bench_rows(specs)
        for bench in crossings.BENCHES:
            self.assertTrue(rows[bench], bench)
        figures = [row["figure"] for row in rows["loops"]]
        self.assertIn("stage1_loop_gain", figures)
        self.assertNotIn("idd_ua", [row["figure"] for row in rows["burst"]])
        self.assertIn("supply_current", crossings.rows_held_elsewhere(specs))

    def test_limit_text(self):
        self.assertEqual(crossings.limit_text(LOOP_GAIN), "1.2 to 1.8")
        self.assertEqual(crossings.limit_text(PHASE_MARGIN), "at least 45 deg")


if __name__ == "__main__":
    unittest.main()
