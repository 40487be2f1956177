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
sys.path.insert(0, os.path.join(ROOT, "doc"))
import ber  # noqa: E402
import plots  # noqa: E402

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
held_errors = 1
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
        self.assertEqual(ber.run(self.binary, 400, BITS, noise_uvrms=0), (BITS, 0, 0))

    def test_swapped_inputs_miss_every_bit(self):
        self.assertEqual(ber.run(self.binary, -400, BITS, noise_uvrms=0), (BITS, BITS, BITS))

    def test_output_under_the_slicer_level_misses_every_bit(self):
        # 1 mVpp gives about 17 mV at the output, which only the zero-threshold slicer reads
        self.assertEqual(ber.run(self.binary, 1, BITS, noise_uvrms=0), (BITS, BITS, 0))

    def test_swapped_inputs_at_small_amplitude(self):
        self.assertEqual(ber.run(self.binary, -1, BITS, noise_uvrms=0), (BITS, BITS, BITS))


class Counts(unittest.TestCase):

    def test_clean_output(self):
        self.assertEqual(ber.counts(OUTPUT, 400, BITS, 0), (BITS, 3, 1))

    def test_missing_held_count_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT.replace("held_errors = 1\n", ""), 400, BITS, 0)

    def test_garbled_held_count_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT.replace("held_errors = 1", "held_errors = one"), 400, BITS, 0)

    def test_more_held_errors_than_bits_fails(self):
        with self.assertRaises(ber.BerError):
            ber.counts(OUTPUT.replace("held_errors = 1", "held_errors = 41"), 400, BITS, 0)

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


class Curves(unittest.TestCase):

    CSV = ("# corner tt\n"
           "amplitude_mvpp,bits,errors,ber,held_errors,held_ber\n"
           "0.5,2000,2000,1,400,0.2\n"
           "4,2000,3,0.0015,0,0\n")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "ber.csv")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_both_slicers_read(self):
        self.write(self.CSV)
        amplitude, bits, rates = plots.error_curves(self.path)
        self.assertEqual(amplitude, [0.5, 4.0])
        self.assertEqual(bits, [2000, 2000])
        self.assertEqual(rates["window"], [1.0, 0.0015])
        self.assertEqual(rates["held"], [0.2, 0.0])

    def test_picture_written(self):
        self.write(self.CSV)
        out = os.path.join(self.folder.name, "errors.png")
        plots.plot_errors(self.path, out)
        self.assertGreater(os.path.getsize(out), 1000)

    def test_record_without_the_second_slicer_fails(self):
        self.write("amplitude_mvpp,bits,errors,ber\n0.5,2000,2000,1\n")
        with self.assertRaises(plots.PlotError):
            plots.error_curves(self.path)

    def test_garbled_ratio_fails(self):
        self.write(self.CSV.replace("0.0015", "O.0015"))
        with self.assertRaises(plots.PlotError):
            plots.error_curves(self.path)

    def test_ratio_above_one_fails(self):
        self.write(self.CSV.replace(",0.2\n", ",2\n"))
        with self.assertRaises(plots.PlotError):
            plots.error_curves(self.path)

    def test_missing_record_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.error_curves(self.path)


if __name__ == "__main__":
    unittest.main()
