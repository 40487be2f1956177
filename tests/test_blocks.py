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

    def test_excess_pole(self):
        modelled = 1.13 / complex(1, 450e3 / 3.3e6)
        measured = modelled / complex(1, 450e3 / 5.6e6)
        self.assertAlmostEqual(blocks.excess_pole(measured, modelled) / 5.6e6, 1.0, places=9)

    def test_lead_fits_no_pole(self):
        modelled = 1.13 / complex(1, 450e3 / 3.3e6)
        with self.assertRaises(blocks.BlockError):
            blocks.excess_pole(modelled * complex(1, 450e3 / 5.6e6), modelled)
        with self.assertRaises(blocks.BlockError):
            blocks.excess_pole(modelled, modelled)


def law_gains(alpha, base, legs, scale=2.0):
    return {code: scale * blocks.trim_tail(code, base, legs) ** alpha for code in blocks.TRIM_CODES}


class TrimLaw(unittest.TestCase):
    # unequal legs, as the narrow legs carry their own error
    LEGS = [0.0412, 0.0797, 0.1633, 0.3210]
    BASE = 1 - 0.3210

    def test_known_law(self):
        alpha, base, legs = blocks.trim_law(law_gains(0.87, self.BASE, self.LEGS))
        self.assertAlmostEqual(alpha, 0.87, places=9)
        self.assertAlmostEqual(base, self.BASE, places=9)
        for found, leg in zip(legs, self.LEGS):
            self.assertAlmostEqual(found, leg, places=9)

    def test_every_code_from_its_legs(self):
        alpha, base, legs = blocks.trim_law(law_gains(0.95, self.BASE, self.LEGS))
        self.assertAlmostEqual(blocks.trim_tail(8, base, legs), 1.0, places=12)
        self.assertAlmostEqual(blocks.trim_tail(7, base, legs),
                               self.BASE + sum(self.LEGS[:3]), places=9)
        self.assertAlmostEqual(blocks.trim_tail(0, base, legs), self.BASE, places=9)

    def test_the_nominal_law_is_not_assumed(self):
        nominal = [0.04 / 1.02, 0.08 / 1.02, 0.16 / 1.02, 0.32 / 1.02]
        _, _, legs = blocks.trim_law(law_gains(0.9, self.BASE, self.LEGS))
        self.assertGreater(abs(legs[0] - nominal[0]), 1e-3)

    def test_missing_code_fails(self):
        gains = law_gains(0.9, self.BASE, self.LEGS)
        del gains[4]
        with self.assertRaises(blocks.BlockError):
            blocks.trim_law(gains)

    def test_dead_leg_fails(self):
        gains = law_gains(0.9, self.BASE, self.LEGS)
        gains[1] = gains[0]
        with self.assertRaises(blocks.BlockError):
            blocks.trim_law(gains)

    def test_legs_that_never_add_up_fail(self):
        gains = law_gains(0.9, self.BASE, self.LEGS)
        gains[15] = gains[0]
        with self.assertRaises(blocks.BlockError):
            blocks.trim_law(gains)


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
