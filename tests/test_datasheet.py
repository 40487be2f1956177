"""Datasheet generators: the curves and the characteristics table."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import characteristics  # noqa: E402
import plots  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class GainCurves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def fill(self, corners):
        for corner in corners:
            write(os.path.join(self.folder, f"{corner}_trim_code_8.0", "ac_gain.txt"),
                  "".join(f"{f:g} {30.0 - index:g}\n" for index, f in enumerate((1e3, 1e5, 1e7))))

    def test_every_corner_gives_a_picture(self):
        self.fill(plots.CORNERS)
        curves = plots.gain_curves(self.folder)
        self.assertEqual(sorted(curves), sorted(plots.CORNERS))
        self.assertEqual(curves["ss_hot"][2], [1e7, 28.0])
        out = os.path.join(self.folder, "gain.png")
        plots.plot_gain(curves, curves, out)
        with open(out, "rb") as handle:
            self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n")

    def test_missing_corner_fails(self):
        self.fill(("tt", "ss_cold", "ss_hot", "ff_cold"))
        with self.assertRaises(plots.PlotError):
            plots.gain_curves(self.folder)

    def test_garbled_line_fails(self):
        self.fill(plots.CORNERS)
        write(os.path.join(self.folder, "tt_trim_code_8.0", "ac_gain.txt"), "1e3 30\n1e5 nan-ish\n")
        with self.assertRaises(plots.PlotError):
            plots.gain_curves(self.folder)

    def test_longest_corner_name_wins(self):
        self.assertEqual(plots.corner_of("ss_hot_temp_27_vdd_1.8_sample_3"), "ss_hot")
        self.assertEqual(plots.corner_of("tt"), "tt")
        with self.assertRaises(plots.PlotError):
            plots.corner_of("nokit_hot")


class TrimCurve(unittest.TestCase):
    def test_sixteen_codes_or_none(self):
        folder = tempfile.mkdtemp()
        log = os.path.join(folder, "replay.log")
        write(log, "".join(f"room_gain_{code} = {28 + 0.3 * code}\n" for code in range(16)))
        gains = plots.room_gains(log)
        self.assertAlmostEqual(gains[15] - gains[0], 4.5)
        write(log, "".join(f"room_gain_{code} = {28 + 0.3 * code}\n" for code in range(15)))
        with self.assertRaises(plots.PlotError):
            plots.room_gains(log)


class Characteristics(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.config = os.path.join(self.folder, "demo.toml")
        write(self.config, '[[spec]]\nname = "f_high"\nfigure = "ac.fh_mhz"\nmin = 2\nunit = "MHz"\n'
                           '[[spec]]\nname = "gain"\nfigure = "trim.gain_db"\nmin = 26\nmax = 34\n')
        self.values = os.path.join(self.folder, "values.csv")

    def test_min_and_max_in_either_order(self):
        for order in ((3.2, 5.1), (5.1, 3.2)):
            write(self.values, "row,where,value,unit,netlist\n"
                               f"f_high,ss_hot,{order[0]},MHz,schematic\n"
                               "f_high,tt,4.2,MHz,schematic\n"
                               f"f_high,ff_cold,{order[1]},MHz,schematic\n")
            lines = characteristics.table(self.config, self.values)
            self.assertEqual(lines[0][2:5], ("3.2", "4.2", "5.1"))
            self.assertEqual(lines[1][-1], "not measured")

    def test_missing_values_fail(self):
        with self.assertRaises(characteristics.TableError):
            characteristics.table(self.config, os.path.join(self.folder, "none.csv"))

    def test_garbled_value_fails(self):
        write(self.values, "row,where,value,unit,netlist\nf_high,tt,fast,MHz,schematic\n")
        with self.assertRaises(characteristics.TableError):
            characteristics.table(self.config, self.values)

    def test_readme_block_between_its_markers(self):
        write(self.values, "row,where,value,unit,netlist\nf_high,tt,4.2,MHz,schematic\n")
        readme = os.path.join(self.folder, "README.md")
        begin = "<!-- demo: written by doc/characteristics.py (make characteristics); do not edit -->"
        write(readme, f"# Demo\n\n{begin}\nold table\n<!-- end of demo -->\n\nafter\n")
        out = os.path.join(self.folder, "demo.rst")
        self.assertEqual(characteristics.main(["--readme", readme, out, "From ``run``.",
                                               self.config, self.values]), 0)
        text = open(readme).read()
        self.assertNotIn("old table", text)
        self.assertIn("| f_high | >= 2 | 4.2 | 4.2 | 4.2 |", text)
        self.assertIn("From `run`.", text)
        self.assertTrue(text.endswith("<!-- end of demo -->\n\nafter\n"))

    def test_readme_without_markers_fails(self):
        write(self.values, "row,where,value,unit,netlist\nf_high,tt,4.2,MHz,schematic\n")
        readme = os.path.join(self.folder, "README.md")
        write(readme, "# Demo\n")
        out = os.path.join(self.folder, "demo.rst")
        self.assertEqual(characteristics.main(["--readme", readme, out, "t", self.config, self.values]), 1)


if __name__ == "__main__":
    unittest.main()
