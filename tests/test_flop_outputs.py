"""Tests of the registered-output check"""
import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "flop_outputs.py"
CASES = ROOT / "tests" / "cases"


def run(name, top="top"):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), "--top", top], capture_output=True, text=True)
    lines = done.stdout.splitlines()
    print(f"  {name}: exit {done.returncode}, {lines[-1] if lines else done.stderr.strip()}")
    return done.returncode, lines


class KnownAnswers(unittest.TestCase):
    def test_every_output_from_a_flop(self):
        code, lines = run("netlist_registered.json")
        self.assertEqual(code, 0)
        self.assertEqual(lines, ["unregistered_outputs = 0"])

    def test_inverter_and_input_counted(self):
        # y through an inverter after a flop, q[1] wired straight to an input; q[0] is a flop's
        code, lines = run("netlist_two_unregistered.json")
        self.assertEqual(code, 0)
        self.assertEqual(lines[-1], "unregistered_outputs = 2")
        self.assertTrue(any(line.startswith("UNREGISTERED q[1]") for line in lines))
        self.assertTrue(any(line.startswith("UNREGISTERED y: driven by $_NOT_") for line in lines))
        self.assertFalse(any(line.startswith("UNREGISTERED q[0]") for line in lines))


class BadInput(unittest.TestCase):
    def test_garbled_missing_or_wrong_top_fails(self):
        for name, top in (("garbled.txt", "top"), ("no_such_netlist.json", "top"), ("netlist_registered.json", "other_top"),
                          ("empty.txt", "top")):
            code, lines = run(name, top)
            self.assertNotEqual(code, 0, name)
            self.assertFalse(any(line.startswith("unregistered_outputs") for line in lines), name)


if __name__ == "__main__":
    unittest.main()
