"""Block-run reduction for the model: fits, the two-excitation solve and the readers."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import blocks  # noqa: E402


def sweep():
    return [10 ** (2 + index / 40) for index in range(241)]


def pole(gain, hz):
    return [gain / complex(1, f / hz) for f in sweep()]


class Fits(unittest.TestCase):
    def test_single_pole_cell(self):
        gain, hz = blocks.cell_fit(sweep(), pole(2.2, 4e6))
        self.assertAlmostEqual(gain, 2.2, places=3)
        self.assertAlmostEqual(hz / 4e6, 1.0, places=2)

    def test_high_pass_corner_searched_down(self):
        frequency = sweep()
        highpass = [0.98 * complex(0, f / 16e3) / complex(1, f / 16e3) for f in frequency]
        corner = blocks.corner_frequency(frequency, highpass, 0.98, "down")
        self.assertAlmostEqual(corner / 16e3, 1.0, places=2)

    def test_no_corner_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.corner_frequency(sweep(), [1.0] * len(sweep()), 1.0, "up")

    def test_two_excitations_separate_forward_and_feedback(self):
        forward, feedback = complex(2.1, -0.2), complex(-0.29, 0.03)
        first = {"x": 1.0, "fb": 3.7, "y": 0}
        second = {"x": 0.02, "fb": 1.0, "y": 0}
        for run in (first, second):
            run["y"] = forward * run["x"] + feedback * run["fb"]
        x, y = blocks.solve_pair(first, second, "y", "x", "fb")
        self.assertAlmostEqual(abs(x - forward), 0, places=12)
        self.assertAlmostEqual(abs(y - feedback), 0, places=12)
        # swapped runs give the same answer
        x, y = blocks.solve_pair(second, first, "y", "x", "fb")
        self.assertAlmostEqual(abs(y - feedback), 0, places=12)

    def test_dependent_excitations_fail(self):
        run = {"x": 1.0, "fb": 2.0, "y": 3.0}
        with self.assertRaises(blocks.BlockError):
            blocks.solve_pair(run, dict(run), "y", "x", "fb")

    def test_trim_tail(self):
        self.assertAlmostEqual(blocks.input_tail(0), 0.70)
        self.assertAlmostEqual(blocks.input_tail(15), 1.30)


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_echoed_once(self):
        values = blocks.echoed("idd_ua = 34.5\nother = 1\n", ["idd_ua"])
        self.assertEqual(values["idd_ua"], 34.5)
        with self.assertRaises(blocks.BlockError):
            blocks.echoed("idd_ua = 34.5\nidd_ua = 35\n", ["idd_ua"])
        with self.assertRaises(blocks.BlockError):
            blocks.echoed("idd_ua = nan\n", ["idd_ua"])
        with self.assertRaises(blocks.BlockError):
            blocks.echoed("", ["idd_ua"])

    def test_complex_columns(self):
        path = os.path.join(self.folder, "ac.txt")
        with open(path, "w") as handle:
            handle.write("100 1 0 100 0 -2\n200 0.5 0.5 200 1 1\n")
        frequency, columns = blocks.read_complex(path, ("a", "b"))
        self.assertEqual(frequency, [100.0, 200.0])
        self.assertEqual(columns["b"][0], complex(0, -2))

    def test_short_or_garbled_file_fails(self):
        path = os.path.join(self.folder, "ac.txt")
        with open(path, "w") as handle:
            handle.write("100 1 0 100 0\n")
        with self.assertRaises(blocks.BlockError):
            blocks.read_complex(path, ("a", "b"))
        with self.assertRaises(blocks.BlockError):
            blocks.read_complex(os.path.join(self.folder, "none.txt"), ("a",))

    def test_parameters_file(self):
        path = os.path.join(self.folder, "p.svh")
        blocks.write_parameters(path, {"B": 2.0, "A": 1.5e-6})
        with open(path) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[1:], ["  .A(1.5e-06),", "  .B(2)"])


if __name__ == "__main__":
    unittest.main()
