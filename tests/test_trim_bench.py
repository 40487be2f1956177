"""Failure paths of rtl/run_bench.sh, with stand-in simulators."""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "rtl", "run_bench.sh")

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


if __name__ == "__main__":
    unittest.main()
