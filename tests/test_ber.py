"""Known-answer tests of the bit-error bench and its sweep in benches/ber.py."""

import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ber  # noqa: E402

BITS = 40

# The model's own defaults, with one of them named so that the list is not empty
DEFAULT_PARAMETERS = "  .HP_GAIN(0.98)\n"

# A coarse step and a short lead-in keep every run well under a second.
# With no noise there is nothing to settle, and 400 mVpp limits hard.
QUICK = {"STEP_NS": 10.0, "LEAD_IN_NS": 20000.0, "SKIP_BITS": 8}

OUTPUT = """\
amplitude_mvpp = 400
bits = 40
errors = 3
input_noise_uvrms = 0.000
"""


class Bench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        parameters = os.path.join(cls.folder.name, "model_parameters.svh")
        with open(parameters, "w") as handle:
            handle.write(DEFAULT_PARAMETERS)
        cls.binary = ber.compile_bench(os.path.join(cls.folder.name, "runs"), parameters, QUICK)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_large_amplitude_has_no_errors(self):
        self.assertEqual(ber.run(self.binary, 400, BITS, noise_uvrms=0), (BITS, 0))

    def test_swapped_inputs_miss_every_bit(self):
        self.assertEqual(ber.run(self.binary, -400, BITS, noise_uvrms=0), (BITS, BITS))

    def test_output_under_the_slicer_level_misses_every_bit(self):
        # 1 mVpp gives about 17 mV at the output
        self.assertEqual(ber.run(self.binary, 1, BITS, noise_uvrms=0), (BITS, BITS))


class Counts(unittest.TestCase):

    def test_clean_output(self):
        self.assertEqual(ber.counts(OUTPUT, 400, BITS, 0), (BITS, 3))

    def test_missing_count_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT.replace("errors = 3\n", ""), 400, BITS, 0)

    def test_repeated_count_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT + "errors = 0\n", 400, BITS, 0)

    def test_garbled_count_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT.replace("errors = 3", "errors = 3x"), 400, BITS, 0)

    def test_short_record_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT, 400, 2 * BITS, 0)

    def test_other_amplitude_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT, 40, BITS, 0)

    def test_noise_off_its_rms_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT.replace("0.000", "80.000"), 400, BITS, 90)


class Sweep(unittest.TestCase):

    def test_corner_from_the_model_bench_folder(self):
        self.assertEqual(ber.corner_of("build/ber/blocks/spec/model/ss_cold/model_parameters.svh"),
                         "ss_cold")

    def test_corner_missing_from_the_path_fails(self):
        with self.assertRaises(ber.BerError):
            ber.corner_of("build/model_parameters.svh")

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "ber.csv")
            result = subprocess.run(
                [sys.executable, os.path.join(ROOT, "benches", "ber.py"), "--corner", "tt",
                 os.path.join(folder, "missing.svh"), output],
                capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no such file", result.stderr)
            self.assertFalse(os.path.exists(output))

    def test_garbled_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            parameters = os.path.join(folder, "model_parameters.svh")
            with open(parameters, "w") as handle:
                handle.write("  .HP_GAIN(0.98\n")
            output = os.path.join(folder, "ber.csv")
            with open(output, "w") as handle:
                handle.write("amplitude_mvpp,bits,errors,ber\n400,40,0,0\n")
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()) as errors:
                status = ber.main(["--corner", "tt", "--bits", "8", "--amplitudes", "400",
                                   parameters, output])
            self.assertEqual(status, 1)
            self.assertIn("iverilog failed", errors.getvalue())
            self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
