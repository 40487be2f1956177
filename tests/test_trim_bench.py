"""The trim bench's search and figures, and failure paths of rtl/run_bench.sh."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "rtl", "run_bench.sh")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks  # noqa: E402
import trim  # noqa: E402

# tools that the script calls besides the simulators
TOOLS = ["bash", "dirname", "mkdir", "grep", "sed", "tail"]

COMPILER = """#!/bin/sh
while [ $# -gt 0 ]; do
  if [ "$1" = -o ]; then : > "$2"; fi
  shift
done
"""

CASES = """case_one             expected code 3, 4 comparisons   got code 3, 4 comparisons   pass
"""


def simulator(text, status=0):
    return "#!/bin/sh\nprintf '%%s' '%s'\nexit %d\n" % (text, status)


class RunBenchTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.bin = os.path.join(self.folder, "bin")
        os.mkdir(self.bin)
        for tool in TOOLS:
            path = shutil.which(tool)
            self.assertIsNotNone(path, tool + " is needed by the test")
            os.symlink(path, os.path.join(self.bin, tool))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def install(self, name, text):
        path = os.path.join(self.bin, name)
        with open(path, "w") as handle:
            handle.write(text)
        os.chmod(path, 0o755)

    def run_script(self):
        environment = {"PATH": self.bin, "SIGNOFF_DIR": os.path.join(self.folder, "out")}
        return subprocess.run([os.path.join(self.bin, "bash"), SCRIPT], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=30)

    def test_missing_icarus(self):
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog is not installed", result.stderr)

    def test_no_failures_line(self):
        self.install("iverilog", COMPILER)
        self.install("vvp", simulator(CASES + "unknown_outputs = 0\n"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("'failures = N'", result.stderr)
        self.assertNotIn("unknown_outputs = 0", result.stdout)

    def test_garbled_figure(self):
        self.install("iverilog", COMPILER)
        self.install("vvp", simulator(CASES + "failures = many\nunknown_outputs = 0\n"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("'failures = N'", result.stderr)

    def test_crashed_simulation(self):
        self.install("iverilog", COMPILER)
        self.install("vvp", simulator(CASES + "failures = 0\nunknown_outputs = 0\n", status=1))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("simulation failed", result.stderr)

    def test_failed_compilation(self):
        self.install("iverilog", "#!/bin/sh\nexit 2\n")
        self.install("vvp", simulator(CASES + "failures = 0\nunknown_outputs = 0\n"))
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("compilation failed", result.stderr)

    def test_figures_printed(self):
        # the same stand-ins with both lines, so the cases above fail for their own reason
        self.install("iverilog", COMPILER)
        self.install("vvp", simulator(CASES + "failures = 2\nunknown_outputs = 0\n"))
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-2:], ["failures = 2", "unknown_outputs = 0"])


def steps(first=28.0, step=0.3):
    return [first + step * code for code in range(16)]


class Search(unittest.TestCase):

    def test_highest_code_at_or_below_the_target(self):
        # 30.1 dB at code 7, 30.4 dB at code 8
        self.assertEqual(trim.search(steps(), 30.31, 0.01), 7)
        self.assertEqual(trim.search(steps(), 30.41, 0.01), 8)

    def test_a_reading_within_the_tie_counts_as_low(self):
        self.assertEqual(trim.search(steps(), 30.395, 0.01), 8)
        self.assertEqual(trim.search(steps(), 30.385, 0.01), 7)

    def test_ends_of_the_range(self):
        self.assertEqual(trim.search(steps(), 20.0, 0.01), 0)
        self.assertEqual(trim.search(steps(), 40.0, 0.01), 15)

    def test_falling_gain_is_not_searched_as_rising(self):
        # The SAR reads four codes only, so on a falling table it runs to
        # code 15 and never finds the code near the target.
        self.assertEqual(trim.search(steps()[::-1], 30.31, 0.01), 15)

    def test_short_sweep_fails(self):
        with self.assertRaises(blocks.BlockError):
            trim.search(steps()[:15])

    def test_nearest_code(self):
        self.assertEqual(trim.nearest(steps()), 7)
        self.assertEqual(trim.nearest(steps(28.15)), 6)
        self.assertEqual(trim.nearest(steps(27.85)), 7)
        self.assertEqual(trim.nearest(steps(27.7)), 8)
        with self.assertRaises(blocks.BlockError):
            trim.nearest([])

    def test_nearest_takes_the_lower_code_on_a_tie(self):
        gains = [29.8, 30.2] + [31.0] * 14
        self.assertEqual(trim.nearest(gains), 0)
        self.assertEqual(trim.nearest(gains[::-1]), 14)


class Figures(unittest.TestCase):

    def test_expansion_follows_the_square_of_the_amplitude(self):
        readings = trim.tester_readings(steps(), 7, 0.14)
        self.assertAlmostEqual(readings[7], steps()[7] + 0.14)
        # 0.3 dB higher is 1.072 times the power
        self.assertAlmostEqual(readings[8] - steps()[8], 0.14 * 10 ** 0.03, places=9)
        self.assertLess(readings[6] - steps()[6], 0.14)

    def test_target_midway_between_codes(self):
        # even steps of 0.3 dB and no expansion: half a step above 30 dB
        gains = [28.0 + 0.3 * code for code in range(16)]
        self.assertAlmostEqual(trim.aim(gains, 7, 0.0), 30.15, places=9)
        # the expansion at code k + 1 adds to the target
        self.assertAlmostEqual(trim.aim(gains, 6, 0.1),
                               30.15 + sum(0.1 * 10 ** ((gains[k + 1] - gains[6]) / 10)
                                           for k in range(4, 8)) / 4, places=9)

    def test_target_follows_the_steps_at_the_searched_codes(self):
        gains = [28.0 + 0.3 * code for code in range(16)]
        wide = list(gains)
        for code in range(5, 16):
            wide[code] += 0.1 * min(code - 4, 4)
        # steps of 0.4 dB between codes 4 and 8 move the target by 0.05 dB
        self.assertAlmostEqual(trim.aim(wide, 7, 0.0), 30.2, places=9)
        far = list(gains)
        far[12] += 1.0
        self.assertAlmostEqual(trim.aim(far, 7, 0.0), 30.15, places=9)

    def parameters(self, alpha=0.9):
        legs = [0.04, 0.08, 0.16, 0.32]
        params = {"IN_ALPHA": alpha, "IN_TAIL_BASE": 0.68}
        params.update({f"IN_TAIL_LEG{leg}": weight for leg, weight in enumerate(legs)})
        return params

    def law(self, params, small_db, code):
        legs = [params[f"IN_TAIL_LEG{leg}"] for leg in range(4)]
        tails = [blocks.trim_tail(other, params["IN_TAIL_BASE"], legs) for other in range(16)]
        return [small_db + 20 * params["IN_ALPHA"] * math.log10(tail / tails[code])
                for tail in tails]

    def test_law_matching_the_sweep(self):
        params = self.parameters()
        gains = self.law(params, 30.1, 7)
        self.assertAlmostEqual(trim.law_error(params, gains, 7, 30.1), 0.0, places=12)
        self.assertAlmostEqual(trim.law_error(params, gains, 7, 30.08), -0.02, places=12)

    def test_worst_code_by_magnitude_either_sign(self):
        params = self.parameters()
        gains = self.law(params, 30.1, 7)
        for low, high in ((-0.05, 0.03), (-0.03, 0.05)):
            sweep = list(gains)
            sweep[3] -= low
            sweep[12] -= high
            worst = low if abs(low) > abs(high) else high
            self.assertAlmostEqual(trim.law_error(params, sweep, 7, 30.1), worst, places=12)

    def test_codes_of_the_fit_are_left_out(self):
        params = self.parameters()
        gains = self.law(params, 30.1, 7)
        sweep = list(gains)
        for code in blocks.TRIM_CODES:
            sweep[code] -= 0.2
        sweep[13] -= 0.01
        self.assertAlmostEqual(trim.law_error(params, sweep, 7, 30.1), 0.01, places=12)


if __name__ == "__main__":
    unittest.main()
