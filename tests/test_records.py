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


class Agreement(unittest.TestCase):
    LINES = ("tt 9 32 0.075 96.500 -96.500 -101.200 94.100 -94.100 -99.800\n"
             "tt 5 32 0.15 90.200 -90.200 -97.000 94.600 -94.600 -98.100\n")

    def write(self, folder, text):
        path = pathlib.Path(folder) / "records.txt"
        path.write_text(text)
        return str(path)

    def test_known_points(self):
        with tempfile.TemporaryDirectory() as folder:
            points = records.agreement(self.write(folder, self.LINES), "tt")
        self.assertEqual([(p["cycles"], p["count"]) for p in points], [(9, 32), (5, 32)])
        self.assertAlmostEqual(points[0]["amplitude"], 0.075, delta=1e-12)
        # the model's SFDR less the stage's: pessimistic is negative, optimistic positive
        self.assertAlmostEqual(points[0]["delta"], -2.4, delta=1e-9)
        self.assertAlmostEqual(points[1]["delta"], +4.4, delta=1e-9)
        self.assertAlmostEqual(points[1]["stage_hd3"], -97.0, delta=1e-9)

    def test_worst_point_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            points = records.agreement(self.write(folder, self.LINES), "tt")
        for order in (points, points[::-1]):
            self.assertEqual(records.worst(order)["cycles"], 5)
        # a pessimistic miss larger than an optimistic one is the worst, whichever comes first
        big = dict(points[0], delta=-6.0)
        for order in ([big, points[1]], [points[1], big]):
            self.assertAlmostEqual(records.worst(order)["delta"], -6.0, delta=1e-12)

    def test_garbled_fails(self):
        bad = (self.LINES.replace("96.500 -96.500", "96.500 nan"), self.LINES.replace(" -99.800", ""),
               self.LINES.replace("tt 5", "ss_hot 5"), self.LINES.replace("9 32", "16 32"),
               self.LINES.replace("9 32", "6 32"),
               self.LINES.replace("0.075", "x"), "")
        with tempfile.TemporaryDirectory() as folder:
            for text in bad:
                with self.assertRaises(SystemExit):
                    records.agreement(self.write(folder, text), "tt")
            with self.assertRaises(SystemExit):
                records.agreement(str(pathlib.Path(folder) / "missing.txt"), "tt")
        with self.assertRaises(SystemExit):
            records.worst([])


if __name__ == "__main__":
    unittest.main()
