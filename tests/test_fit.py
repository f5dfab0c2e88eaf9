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


def sines(stimuli=((15, 0.15), (1, 0.15), (7, 0.10))):
    """u, s (V/ns) and the record label at the samples of coherent sines of 32 samples at 10 MS/s, as the bench
    takes them"""
    u, s, record = [], [], []
    for k, (cycles, amplitude) in enumerate(stimuli):
        w = 2 * math.pi * cycles / 32 * 1e7
        t = (np.arange(32) * 100 + 51.9) * 1e-9
        u.append(amplitude * np.sin(w * t))
        s.append(amplitude * w * np.cos(w * t) * 1e-9)
        record.append(np.full(32, k))
    return np.concatenate(u), np.concatenate(s), np.concatenate(record)


class TrackingError(unittest.TestCase):
    def record(self, taus, d2, e2, stimuli=((15, 0.15), (1, 0.15), (7, 0.10))):
        u, s, record = sines(stimuli)
        # an offset and a gain that differ from record to record, as a second-order response's do with frequency
        error = 2e-4 + 1e-5 * record + (0.01 + 2e-3 * record) * u + e2 * u * u
        error = error + (taus[0] + taus[1] * u + taus[2] * u * u) * s + d2 * s * s
        return 0.9 + u, s, error, record

    def test_known_terms(self):
        vin, s, error, record = self.record((1.465, 0.006, -0.037), -0.2, 2.8e-5)
        taus, d2, e2 = fit.tracking_error(vin, s, error, 0.9, record)
        for got, want in zip(taus, (1.465, 0.006, -0.037)):
            self.assertAlmostEqual(got, want, delta=1e-6)
        self.assertAlmostEqual(d2, -0.2, delta=1e-4)
        self.assertAlmostEqual(e2, 2.8e-5, delta=1e-8)

    def test_square_of_slope_told_from_static_square(self):
        # a static bend alone, and a square of the slope alone: each is found where it is, not in the other
        vin, s, error, record = self.record((0.0, 0.0, 0.0), 0.0, 1e-4)
        taus, d2, e2 = fit.tracking_error(vin, s, error, 0.9, record)
        self.assertAlmostEqual(e2, 1e-4, delta=1e-9)
        self.assertAlmostEqual(d2, 0.0, delta=1e-5)
        vin, s, error, record = self.record((0.0, 0.0, 0.0), -0.2, 0.0)
        taus, d2, e2 = fit.tracking_error(vin, s, error, 0.9, record)
        self.assertAlmostEqual(d2, -0.2, delta=1e-5)
        self.assertAlmostEqual(e2, 0.0, delta=1e-9)

    def test_sign_of_slope_term(self):
        vin, s, error, record = self.record((0.22, -0.006, 0.0), 1.8, -3e-5)
        taus, d2, e2 = fit.tracking_error(vin, s, error, 0.9, record)
        self.assertLess(taus[1], 0)
        self.assertGreater(d2, 0)
        self.assertLess(e2, 0)

    def test_one_frequency_fails(self):
        # one sine, or two of one frequency: the square of the slope is a static square of the input
        for stimuli in (((15, 0.15),), ((15, 0.15), (15, 0.10))):
            vin, s, error, record = self.record((0.22, 0.0, 0.0), -0.2, 0.0, stimuli)
            with self.assertRaises(fit.FitError):
                fit.tracking_error(vin, s, error, 0.9, record)

    def test_still_input_fails(self):
        vin = np.full(100, 0.9)
        with self.assertRaises(fit.FitError):
            fit.tracking_error(vin, np.zeros(100), np.zeros(100), 0.9, np.zeros(100))

    def test_garbled_fails(self):
        vin, s, error, record = self.record((0.22, 0.0, 0.0), -0.2, 0.0)
        error[5] = math.nan
        with self.assertRaises(fit.FitError):
            fit.tracking_error(vin, s, error, 0.9, record)
        with self.assertRaises(fit.FitError):
            fit.tracking_error(vin, s, vin - 0.9, 0.9, record[:-1])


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

    def test_tail_window_moved_earlier(self):
        # a settling of 3.5 ns whose last microvolts sink under a -0.7 uV floor from 205 ns: the windows from 190 and
        # 180 ns cross zero, the one from 170 ns holds the settling alone
        t = np.linspace(0, 300, 3001)
        residual = 3e-3 * np.exp(-(t - 170.0) / 3.5) - 0.7e-6 * (t > 205.0)
        tau, start = fit.tail_tau_before(t, residual, 190, 220)
        print(f"  tail from {start} ns: tau {tau:.4f} ns")
        self.assertEqual(start, 170)
        self.assertAlmostEqual(tau, 3.5, delta=1e-3)
        # a clean tail keeps its own window
        tau, start = fit.tail_tau_before(t, -20e-6 * np.exp(-t / 15.0), 190, 220)
        self.assertEqual(start, 190)
        self.assertAlmostEqual(tau, 15.0, delta=1e-3)
        # one that never decays, or decays too late for three steps back, fails
        with self.assertRaises(fit.FitError):
            fit.tail_tau_before(t, 20e-6 * np.exp(t / 15.0), 190, 220)
        with self.assertRaises(fit.FitError):
            fit.tail_tau_before(t, residual, 190, 220, tries=1)

    def test_tail_law(self):
        # the fit's records: falls from where amplify starts, with an offset and a gain of each record and a delay term
        # on top, a term in the square of the slope, which the slow record tells from the falls' static part, and a lag
        # that moves with the level
        u, s, record = sines()
        falls = 0.12 - 2 * u - 11.6 * s
        tail = np.where(falls > 0, 5e-6 * falls + 3e-5 * falls ** 2 - 4e-5 * falls ** 3, 0.0) + 0.3 * s ** 2
        lag = (0.005 * u + 0.056 * u * u) * s
        for sign in (+1, -1):
            k1, k2, k3, ks, l1, l2 = fit.tail_law(falls, 1e-4 * record + (2e-3 - 1e-3 * record) * u - 0.05 * s
                                                  + sign * (tail + lag), u, s, record)
            self.assertAlmostEqual(k1, sign * 5e-6, delta=1e-10)
            self.assertAlmostEqual(k2, sign * 3e-5, delta=1e-9)
            self.assertAlmostEqual(k3, sign * -4e-5, delta=1e-9)
            self.assertAlmostEqual(ks, sign * 0.3, delta=1e-6)
            self.assertAlmostEqual(l1, sign * 0.005, delta=1e-7)
            self.assertAlmostEqual(l2, sign * 0.056, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.tail_law(-np.abs(falls), tail, u, s, record)
        with self.assertRaises(fit.FitError):
            fit.tail_law(falls, tail, u, s, record[:-1])
        bad = tail.copy()
        bad[3] = math.inf
        with self.assertRaises(fit.FitError):
            fit.tail_law(falls, bad, u, s, record)

    def test_settled_gain(self):
        # a linear OTA of 4000 in the amplify network: g0 / (1 + ib / 4000)
        self.assertAlmostEqual(fit.settled_gain([0.0, 2.5e-4], 2.0, 0.0, 3.2, 0.9), 2.0 / (1 + 3.2 * 2.5e-4),
                               delta=1e-9)
        self.assertAlmostEqual(fit.settled_gain([0.0, 2.5e-4], 2.0, 0.0, 6.4, 0.9), 2.0 / (1 + 6.4 * 2.5e-4),
                               delta=1e-9)

    def test_tail_law_one_sine_fails(self):
        # on one sine the square of the slope is a static square of the input, which the falls carry
        u, s, record = sines(((15, 0.15),))
        falls = 0.12 - 2 * u - 11.6 * s
        with self.assertRaises(fit.FitError):
            fit.tail_law(falls, 0.3 * s ** 2, u, s, record)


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
