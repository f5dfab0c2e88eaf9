"""Tests of the model's long-record figures"""
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import records  # noqa: E402


class Ramp(unittest.TestCase):
    def write(self, folder, vin, out):
        path = pathlib.Path(folder) / "ramp.txt"
        path.write_text("".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(vin, out)))
        return str(path)

    def test_gain_and_bow(self):
        vin = np.linspace(0.75, 1.05, records.COUNT)
        # gain 1.998 and a bow of 20 uV at mid-range: the least-squares line sits 2/3 of the bow above the ends
        for sign in (+1, -1):
            bow = sign * 20e-6 * (1 - ((vin - 0.9) / 0.15) ** 2)
            with tempfile.TemporaryDirectory() as folder:
                gain, inl, where = records.ramp_figures(self.write(folder, vin, 0.9 + 1.998 * (vin - 0.9) + bow))
            self.assertAlmostEqual(gain, 1.998, delta=1e-7)
            self.assertAlmostEqual(inl, 2 / 3 * 20e-6, delta=0.2e-6)
            self.assertIn(round(where, 3), (0.75, 1.05))

    def test_worst_point_in_both_orders(self):
        # two bumps of 50 and 30 uV on a straight line: the larger is picked wherever it stands
        vin = np.linspace(0.75, 1.05, records.COUNT)
        low, high = 1000, 3000
        for big, small in ((low, high), (high, low)):
            out = 0.9 + 2.0 * (vin - 0.9)
            out[big] += 50e-6
            out[small] += 30e-6
            with tempfile.TemporaryDirectory() as folder:
                gain, inl, where = records.ramp_figures(self.write(folder, vin, out))
            print(f"  bump of 50 uV at {vin[big]:.4f} V: inl {inl * 1e6:.3f} uV at {where:.4f} V")
            self.assertAlmostEqual(where, vin[big], delta=1e-9)
            self.assertAlmostEqual(inl, 50e-6, delta=0.1e-6)
            self.assertAlmostEqual(gain, 2.0, delta=1e-6)

    def test_garbled_fails(self):
        vin = np.linspace(0.75, 1.05, records.COUNT)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                records.ramp_figures(self.write(folder, vin[:-1], vin[:-1]))
            out = vin.copy()
            out[10] = np.nan
            with self.assertRaises(SystemExit):
                records.ramp_figures(self.write(folder, vin, out))


if __name__ == "__main__":
    unittest.main()
