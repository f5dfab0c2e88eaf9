"""Tests of the model's fitting"""
import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402


class OtaCurve(unittest.TestCase):
    def test_known_curve(self):
        # vid = 50 uV + u / 4000 + 30 uV/V^2 u^2 - 90 uV/V^3 u^3, u = out - 0.9
        out = np.linspace(0.5, 1.3, 41)
        u = out - 0.9
        c = fit.ota_curve(out, 50e-6 + u / 4000 + 30e-6 * u ** 2 - 90e-6 * u ** 3)
        self.assertEqual(len(c), 9)
        for got, want in zip(c, (50e-6, 2.5e-4, 30e-6, -90e-6, 0.0, 0.0, 0.0, 0.0, 0.0)):
            self.assertAlmostEqual(got, want, delta=1e-9)

    def test_sign_of_bend(self):
        out = np.linspace(0.5, 1.3, 41)
        up = fit.ota_curve(out, 1e-4 * (out - 0.9) ** 2)
        down = fit.ota_curve(out, -1e-4 * (out - 0.9) ** 2)
        self.assertGreater(up[2], 0)
        self.assertLess(down[2], 0)

    def test_bent_curve_refused(self):
        # a knee that eight degrees cannot follow to 0.25 uV
        out = np.linspace(0.5, 1.3, 81)
        with self.assertRaises(fit.FitError):
            fit.ota_curve(out, 1e-3 * np.maximum(out - 1.1, 0) ** 1.5)

    def test_short_range_fails(self):
        out = np.linspace(0.7, 1.1, 41)
        with self.assertRaises(fit.FitError):
            fit.ota_curve(out, out * 1e-4)

    def test_garbled_fails(self):
        out = np.linspace(0.5, 1.3, 41)
        vid = out * 1e-4
        vid[7] = math.nan
        with self.assertRaises(fit.FitError):
            fit.ota_curve(out, vid)
        with self.assertRaises(fit.FitError):
            fit.ota_curve(out, vid[:-1])


class TrackingError(unittest.TestCase):
    def record(self, taus, d2):
        t = np.linspace(0, 1e-6, 10001)
        w = 2 * math.pi * 4.84375e6
        vin = 0.9 + 0.15 * np.sin(w * t)
        s = 0.15 * w * np.cos(w * t) * 1e-9
        u = vin - 0.9
        error = 2e-4 + 0.01 * u + (taus[0] + taus[1] * u + taus[2] * u * u) * s + d2 * s * s
        return vin, s, error

    def test_known_terms(self):
        vin, s, error = self.record((0.22, 0.006, 0.023), -1.8)
        taus, d2 = fit.tracking_error(vin, s, error, 0.9)
        for got, want in zip(taus, (0.22, 0.006, 0.023)):
            self.assertAlmostEqual(got, want, delta=1e-6)
        self.assertAlmostEqual(d2, -1.8, delta=1e-4)

    def test_sign_of_slope_term(self):
        vin, s, error = self.record((0.22, -0.006, 0.0), 1.8)
        taus, d2 = fit.tracking_error(vin, s, error, 0.9)
        self.assertLess(taus[1], 0)
        self.assertGreater(d2, 0)

    def test_still_input_fails(self):
        vin = np.full(100, 0.9)
        with self.assertRaises(fit.FitError):
            fit.tracking_error(vin, np.zeros(100), np.zeros(100), 0.9)


class Amplify(unittest.TestCase):
    def step(self, final, start=1.03, sr=0.08, tau=1.5):
        t = np.linspace(0, 300, 30001)
        d = final - start
        t_slew = (abs(d) - sr * tau) / sr
        v = np.where(t < t_slew, start + math.copysign(sr, d) * t,
                     final - math.copysign(sr * tau, d) * np.exp(-(t - t_slew) / tau))
        return t, v

    def test_slew_rates_both_ways(self):
        t, fall = self.step(0.6, sr=0.075)
        t, rise = self.step(1.2, start=0.9, sr=0.085)
        self.assertAlmostEqual(fit.slew_rate(t, fall, -1), 0.075, delta=1e-6)
        self.assertAlmostEqual(fit.slew_rate(t, rise, +1), 0.085, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.slew_rate(t, np.full_like(t, 0.9), +1)

    def test_settling_tau(self):
        t, v = self.step(1.2, start=0.9, tau=1.5)
        self.assertAlmostEqual(fit.settling_tau(t, v - 1.2, 0.0), 1.5, delta=0.02)
        t, v = self.step(1.2, start=0.9, tau=3.0)
        self.assertAlmostEqual(fit.settling_tau(t, v - 1.2, 0.0), 3.0, delta=0.04)

    def test_tail(self):
        t = np.linspace(0, 300, 3001)
        self.assertAlmostEqual(fit.tail_tau(t, 20e-6 * np.exp(-t / 15.0), 90, 120), 15.0, delta=1e-3)
        self.assertAlmostEqual(fit.tail_tau(t, -20e-6 * np.exp(-t / 7.0), 90, 120), 7.0, delta=1e-3)
        with self.assertRaises(fit.FitError):
            fit.tail_tau(t, 20e-6 * np.exp(t / 15.0), 90, 120)

    def test_tail_law(self):
        # samples of a sine: falls from where amplify starts, with an offset, a gain and a delay term on top, and a
        # term in the square of the slope
        k = np.arange(64)
        u = 0.15 * np.sin(2 * np.pi * 31 / 64 * k)
        s = 0.0045 * np.cos(2 * np.pi * 31 / 64 * k)
        falls = 0.17 - 2 * u - 10 * s
        tail = np.where(falls > 0, 3e-5 * falls ** 2 - 4e-5 * falls ** 3, 0.0) + 0.8 * s ** 2
        for sign in (+1, -1):
            k2, k3, ks = fit.tail_law(falls, 1e-4 + 2e-3 * u - 0.05 * s + sign * tail, u, s)
            self.assertAlmostEqual(k2, sign * 3e-5, delta=1e-9)
            self.assertAlmostEqual(k3, sign * -4e-5, delta=1e-9)
            self.assertAlmostEqual(ks, sign * 0.8, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.tail_law(-np.abs(falls), tail, u, s)


class Plane(unittest.TestCase):
    def test_known_plane(self):
        x = np.array([0.1, -0.1, 0.12, -0.05, 0.0, 0.15])
        y = np.array([0.004, -0.002, -0.003, 0.001, 0.0045, -0.004])
        a, b, c = fit.plane(x, y, 0.13 - 0.03 * x - 6.4 * y)
        self.assertAlmostEqual(a, 0.13, delta=1e-12)
        self.assertAlmostEqual(b, -0.03, delta=1e-10)
        self.assertAlmostEqual(c, -6.4, delta=1e-9)
        with self.assertRaises(fit.FitError):
            fit.plane(x, 2 * x, x)


class StaticTerms(unittest.TestCase):
    def test_known_stage(self):
        c = [40e-6, 2.5e-4, 25e-6, 120e-6, 0.0]
        g0, vos, ib = 1.9995, 1.2e-3, 3.2

        def settle(vs):
            out_p1 = 0.9
            for _ in range(50):
                out_p1 = 0.9 - fit.vid(c, out_p1)
            v = 0.9
            for _ in range(50):
                v = 0.9 + vos + g0 * (vs - 0.9) - ib * (fit.vid(c, v) - fit.vid(c, out_p1))
            return v

        levels = [0.75, 0.825, 0.9, 1.05]
        got = fit.static_terms(levels, [settle(v) for v in levels], c, 0.9)
        self.assertAlmostEqual(got[0], g0, delta=1e-7)
        self.assertAlmostEqual(got[1], vos, delta=1e-8)
        self.assertAlmostEqual(got[2], ib, delta=1e-3)

    def test_two_levels_fail(self):
        with self.assertRaises(fit.FitError):
            fit.static_terms([0.75, 1.05, 1.05], [0.6, 1.2, 1.2], [0, 2.5e-4, 0, 0, 0], 0.9)


class Params(unittest.TestCase):
    def test_written_and_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            fit.write_params(path, {"g0": 1.9983, "vos": -2.5e-3})
            self.assertEqual(path.read_text().split(), ["g0", "1.998300000000e+00", "vos", "-2.500000000000e-03"])
            with self.assertRaises(fit.FitError):
                fit.write_params(path, {"g0": math.inf})


class Corners(unittest.TestCase):
    def test_trapezoid(self):
        # a phase edge: low, a 0.2 ns ramp, high; on a 10 ps grid the corners are all that is kept
        t = np.round(np.arange(0, 1.001, 0.01), 6)
        v = np.clip((t - 0.3) / 0.2, 0.0, 1.0) * 1.8
        keep = fit.corners(t, v, 1e-4)
        self.assertEqual([round(float(t[k]), 6) for k in keep], [0.0, 0.3, 0.5, 1.0])

    def test_tolerance_holds(self):
        t = np.linspace(0, 1, 2001)
        v = np.sin(2 * np.pi * t)
        for tol in (1e-3, 2e-3):
            keep = fit.corners(t, v, tol)
            error = np.abs(np.interp(t, t[keep], v[keep]) - v).max()
            self.assertLessEqual(error, tol)
            self.assertGreater(error, tol / 4)
        # on a smooth curve the count goes as one over the square root of the tolerance: a quarter keeps twice as many
        ratio = len(fit.corners(t, v, 5e-4)) / len(fit.corners(t, v, 2e-3))
        self.assertAlmostEqual(ratio, 2.0, delta=0.3)

    def test_falling_edge(self):
        t = np.round(np.arange(0, 1.001, 0.01), 6)
        v = 1.8 - np.clip((t - 0.6) / 0.1, 0.0, 1.0) * 1.8
        keep = fit.corners(t, v, 1e-4)
        self.assertEqual([round(float(t[k]), 6) for k in keep], [0.0, 0.6, 0.7, 1.0])

    def test_bad_input(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(fit.FitError):
            fit.corners(t[::-1], t, 1e-3)
        with self.assertRaises(fit.FitError):
            fit.corners(t, np.where(t > 0.5, np.nan, t), 1e-3)
        with self.assertRaises(fit.FitError):
            fit.corners(t, t[:5], 1e-3)
        with self.assertRaises(fit.FitError):
            fit.corners(t, t, 0.0)


if __name__ == "__main__":
    unittest.main()
