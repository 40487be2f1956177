"""The macro's views for an integrator: the Verilog stub against the top cell,
the LEF's pin directions and uses against the stub, and the generated
top-level wire loads against their generator."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
STUB = os.path.join(ROOT, "verilog", "chala.v")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import top_wires  # noqa: E402


def subckt_ports(path, name):
    text = pathlib.Path(path).read_text().replace("\n+", " ")
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise AssertionError(f"no subckt {name} in {path}")
    return found.group(1).split()


def stub_ports(text):
    """(direction, name) of each port of the stub's module, in order."""
    body = re.search(r"module\s+chala\s*\((.*?)\);", text, re.DOTALL).group(1)
    return re.findall(r"\b(input|output|inout)\s+wire\s+(?:\[[^]]*\]\s*)?(\w+)", body)


class Stub(unittest.TestCase):

    def setUp(self):
        self.text = pathlib.Path(STUB).read_text()

    def test_ports_are_the_top_cells_in_its_order(self):
        names = [name for _, name in stub_ports(self.text)]
        self.assertEqual(names, subckt_ports(os.path.join(ROOT, "cells", "chala.spice"), "chala"))

    def test_supplies_only_under_the_power_pin_define(self):
        guarded = re.search(r"`ifdef USE_POWER_PINS(.*?)`endif", self.text, re.DOTALL).group(1)
        self.assertEqual(re.findall(r"inout\s+wire\s+(\w+)", guarded), ["vdd", "vss"])

    def test_directions(self):
        directions = dict((name, direction) for direction, name in stub_ports(self.text))
        for name in ["inp", "inn", "trim3", "trim2", "trim1", "trim0", "en"]:
            self.assertEqual(directions[name], "input")
        for name in ["outp", "outn"]:
            self.assertEqual(directions[name], "output")

    def test_compiles_with_and_without_power_pins(self):
        if shutil.which("iverilog") is None:
            self.fail("iverilog is not installed")
        with tempfile.TemporaryDirectory() as folder:
            for defines in ([], ["-DUSE_POWER_PINS"]):
                result = subprocess.run(["iverilog", *defines, "-o", os.path.join(folder, "stub"),
                                         STUB],
                                        capture_output=True, text=True)
                self.assertEqual(result.returncode, 0, result.stderr)


def lef_pins(text):
    """{pin: (DIRECTION, USE)} of each PIN of a LEF macro, None where it has none."""
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text,
                                 re.MULTILINE | re.DOTALL):
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.MULTILINE)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.MULTILINE)
        pins[name] = (direction.group(1) if direction else None, use.group(1) if use else None)
    return pins


class Lef(unittest.TestCase):
    """The LEF that make layout writes (make test draws it first)."""

    LEF = os.path.join(ROOT, "build", "layout", "chala.lef")
    USES = {"vdd": "POWER", "vss": "GROUND"}

    def test_every_pin_has_the_stubs_direction_and_its_use(self):
        if not os.path.isfile(self.LEF):
            self.fail(f"{self.LEF} is missing; make layout writes it")
        pins = lef_pins(pathlib.Path(self.LEF).read_text())
        expected = dict((name, (direction.upper(), self.USES.get(name, "SIGNAL")))
                        for direction, name in stub_ports(pathlib.Path(STUB).read_text()))
        self.assertEqual(pins, expected)

    def test_a_pin_with_no_direction_or_use_reads_as_none(self):
        text = "\n".join(["  PIN vdd", "    PORT", "      LAYER met4 ;", "    END", "  END vdd",
                          "  PIN en", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "  END en"])
        self.assertEqual(lef_pins(text), {"vdd": (None, None), "en": ("INPUT", "SIGNAL")})


class TopWires(unittest.TestCase):

    def test_ports_are_the_ones_the_fixture_wires(self):
        ports = subckt_ports(os.path.join(ROOT, "cells", "wires", "chala.spice"), "chala_wires")
        self.assertEqual(ports, top_wires.NETS + ["vss"])
        fixture = pathlib.Path(os.path.join(ROOT, "benches", "fixture.spice")).read_text()
        line = re.search(r"^Xwires (.*) chala_wires$", fixture, re.MULTILINE).group(1).split()
        self.assertEqual([net.replace("xdut.", "") for net in line], top_wires.NETS + ["0"])

    def test_couplings_stay_between_inner_nets_and_the_rest_goes_to_vss(self):
        netlist = "\n".join([
            "* NGSPICE file created from chala.ext",
            "C0 in_outp in_outn 30f",
            "C1 in_outp vss 10f",
            "C2 in_outp VSUBS 2f",
            "C3 vdd in_outp 0.5f",
            "C4 trim0 in_outp 0",
            "C5 outp outn 0.03p",
        ] + [f"C{9 + k} {net} vss 1f" for k, net in enumerate(top_wires.NETS)])
        to_vss, between = top_wires.loads(netlist)
        self.assertAlmostEqual(to_vss["in_outp"], 13.5)
        self.assertAlmostEqual(between[("in_outp", "in_outn")], 30.0)
        self.assertAlmostEqual(between[("outp", "outn")], 30.0)

    def test_an_unknown_net_is_refused(self):
        with self.assertRaises(top_wires.WireError):
            top_wires.loads("C0 in_outp a_100_200# 1f\n")

    def test_an_unread_line_is_refused(self):
        with self.assertRaises(top_wires.WireError):
            top_wires.loads("R0 in_outp vss 10\n")

    def test_a_net_with_no_capacitance_is_refused(self):
        netlist = "\n".join(f"C{k} {net} vss 1f" for k, net in enumerate(top_wires.NETS[1:]))
        with self.assertRaises(top_wires.WireError):
            top_wires.loads(netlist)


if __name__ == "__main__":
    unittest.main()
