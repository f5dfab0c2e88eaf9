"""Tests of the spectrum script"""
import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "spectrum.py"
CASES = ROOT / "tests" / "cases"


def tones(count, parts, offset=0.9):
    """Samples of a sum of sines: parts is a list of (cycles, amplitude, phase)."""
    n = np.arange(count)
    return offset + sum(amplitude * np.sin(2 * np.pi * cycles * n / count + phase) for cycles, amplitude, phase in parts)


def run(measure, samples=None, path=None, count=64, cycles=31, extra=(), column=1):
    with tempfile.TemporaryDirectory() as folder:
        if path is None:
            path = pathlib.Path(folder) / "samples.txt"
            # column 2 is written as ngspice's wrdata writes a vector: scale, then value
            lines = (f"{value:.12f}" if column == 1 else f" {index:.12e} {value:.12e}" for index, value in enumerate(samples))
            path.write_text("\n".join(lines) + "\n")
        done = subprocess.run([sys.executable, str(SCRIPT), measure, str(path), "--count", str(count), "--cycles", str(cycles),
                               *extra], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


class KnownAnswers(unittest.TestCase):
    def test_harmonic_levels(self):
        # 0.15 V carrier, HD2 at -70 dBc and HD3 at -80 dBc, on 31 cycles in 64 samples
        carrier = 0.15
        samples = tones(64, [(31, carrier, 0.3), (62, carrier * 10 ** (-70 / 20), 1.1), (93, carrier * 10 ** (-80 / 20), 2.0)])
        code, figures, _ = run("sfdr", samples)
        print(f"  known record: {figures}")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["hd2_dbc"], -70, delta=0.01)
        self.assertAlmostEqual(figures["hd3_dbc"], -80, delta=0.01)
        self.assertAlmostEqual(figures["sfdr_dbc"], 70, delta=0.01)
        self.assertAlmostEqual(figures["carrier_vpp"], 0.3, delta=1e-6)
        self.assertEqual(figures["worst_spur_bin"], 2)

    def test_harmonics_swapped(self):
        # the louder of HD2 and HD3 is found in either order
        for second, third in ((-66, -75), (-75, -66)):
            samples = tones(100, [(1, 0.15, 0), (2, 0.15 * 10 ** (second / 20), 0.4), (3, 0.15 * 10 ** (third / 20), 0.9)])
            code, figures, _ = run("harmonics", samples, count=100, cycles=1)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["hd2_dbc"], second, delta=0.01)
            self.assertAlmostEqual(figures["hd3_dbc"], third, delta=0.01)
            self.assertNotIn("sfdr_dbc", figures)

    def test_worst_spur_in_both_orders(self):
        for loud, quiet in ((5, 20), (20, 5)):
            samples = tones(64, [(31, 0.15, 0), (loud, 0.15e-3, 0.2), (quiet, 0.15e-4, 0.7)])
            code, figures, _ = run("sfdr", samples)
            self.assertEqual(code, 0)
            self.assertEqual(figures["worst_spur_bin"], loud)
            self.assertAlmostEqual(figures["sfdr_dbc"], 60, delta=0.01)

    def test_spur_twice_as_large(self):
        # doubling a spur costs 6.02 dB: a factor of 2 in amplitude is caught
        _, single, _ = run("sfdr", tones(64, [(31, 0.15, 0), (9, 1e-4, 0)]))
        _, double, _ = run("sfdr", tones(64, [(31, 0.15, 0), (9, 2e-4, 0)]))
        self.assertAlmostEqual(single["sfdr_dbc"] - double["sfdr_dbc"], 20 * math.log10(2), delta=0.01)

    def test_second_column(self):
        # the value column of wrdata, not its index, is the record
        samples = tones(100, [(1, 0.15, 0), (2, 0.15 * 10 ** (-95 / 20), 0.4), (3, 0.15 * 10 ** (-110 / 20), 0.9)])
        code, figures, _ = run("harmonics", samples, count=100, cycles=1, extra=("--column", "2"), column=2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["hd2_dbc"], -95, delta=0.01)
        self.assertAlmostEqual(figures["hd3_dbc"], -110, delta=0.05)

    def test_prefix(self):
        samples = tones(100, [(1, 0.15, 0), (2, 0.15e-3, 0.4), (3, 0.15e-4, 0.9)])
        code, figures, _ = run("harmonics", samples, count=100, cycles=1, extra=("--prefix", "tgate_"))
        self.assertEqual(code, 0)
        self.assertEqual(sorted(figures), ["tgate_carrier_vpp", "tgate_hd2_dbc", "tgate_hd3_dbc"])
        self.assertAlmostEqual(figures["tgate_hd2_dbc"], -60, delta=0.01)
        self.assertAlmostEqual(figures["tgate_hd3_dbc"], -80, delta=0.01)

    def test_offset_is_not_a_spur(self):
        _, low, _ = run("sfdr", tones(64, [(31, 0.15, 0), (7, 1e-4, 0)], offset=0.0))
        _, high, _ = run("sfdr", tones(64, [(31, 0.15, 0), (7, 1e-4, 0)], offset=1.1))
        self.assertAlmostEqual(low["sfdr_dbc"], high["sfdr_dbc"], delta=1e-6)


class BadInputs(unittest.TestCase):
    def refused(self, path, says, **options):
        code, figures, message = run("sfdr", path=path, **options)
        print(f"  {pathlib.Path(path).name}: {message.strip()}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(says, message)

    def test_missing_file(self):
        self.refused(CASES / "no_such_file.txt", "cannot read")

    def test_short_record(self):
        self.refused(CASES / "short_63.txt", "63 samples, expected 64")

    def test_garbled_line(self):
        self.refused(CASES / "garbled.txt", "is not a number")

    def test_two_columns(self):
        self.refused(CASES / "two_columns.txt", "expected 1 field, found 2")

    def test_one_column_read_as_two(self):
        self.refused(CASES / "short_63.txt", "expected 2 fields, found 1", extra=("--column", "2"))

    def test_bad_prefix(self):
        self.refused(CASES / "short_63.txt", "is not a name", extra=("--prefix", "a b"))

    def test_not_a_number(self):
        self.refused(CASES / "nan.txt", "sample is nan")

    def test_empty(self):
        self.refused(CASES / "empty.txt", "0 samples")

    def test_no_carrier(self):
        self.refused(CASES / "flat_64.txt", "no carrier")

    def test_wrong_cycles(self):
        self.refused(CASES / "cycles_32_of_64.txt", "not a coherent record", cycles=32)

    def test_cycles_not_prime_to_count(self):
        # 30 of 64 passes the range check but shares a factor of 2 with the count
        code, figures, message = run("sfdr", tones(64, [(30, 0.15, 0.3)]), cycles=30)
        print(f"  30 of 64: {message.strip()}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("not a coherent record", message)

    def test_carrier_read_at_another_bin(self):
        # a 31-cycle record read as 29 cycles has its carrier in a spur's place
        code, figures, message = run("sfdr", tones(64, [(31, 0.15, 0.3), (29, 1e-5, 0.1)]), cycles=29)
        print(f"  31 read as 29: {message.strip()}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("no carrier at bin 29", message)

if __name__ == "__main__":
    unittest.main()
