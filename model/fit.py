"""Fitting of the stage model's parameters from block simulations"""
import math

import numpy as np


class FitError(Exception):
    pass


def _checked(name, *arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    size = len(arrays[0])
    for a in arrays:
        if a.ndim != 1 or len(a) != size:
            raise FitError(f"{name}: arrays of unequal length")
        if not np.all(np.isfinite(a)):
            raise FitError(f"{name}: a value is not finite")
    return arrays


def ota_curve(vout, vid, degree=8, centre=0.9):
    """Coefficients c0..cN of vid = sum c_k (vout - centre)^k, the OTA input that holds its output at vout"""
    vout, vid = _checked("ota_curve", vout, vid)
    if len(vout) < degree + 3:
        raise FitError(f"ota_curve: {len(vout)} points for degree {degree}")
    if vout.min() > 0.6 or vout.max() < 1.2:
        raise FitError(f"ota_curve: output {vout.min():.3f} to {vout.max():.3f} V does not span 0.6 to 1.2 V")
    coefficients = np.polynomial.polynomial.polyfit(vout - centre, vid, degree)
    residual = vid - np.polynomial.polynomial.polyval(vout - centre, coefficients)
    # the curve's error times the noise gain (about 4) must stay under 1 uV at the output, -110 dBc
    if np.abs(residual).max() > 0.25e-6:
        raise FitError(f"ota_curve: fit residual {np.abs(residual).max():.2e} V")
    return [float(c) for c in coefficients]


def vid(coefficients, vout, centre=0.9):
    return float(np.polynomial.polynomial.polyval(vout - centre, coefficients))


def _records(name, record, size):
    """A column for each record, 1 on its points: an offset of each record, and a gain once the caller multiplies by u"""
    record = np.asarray(record)
    if record.ndim != 1 or len(record) != size:
        raise FitError(f"{name}: record labels of unequal length")
    labels = np.unique(record)
    return [(record == label).astype(float) for label in labels]


def _two_frequencies(name, u, slope, own):
    """Refuses records that do not hold two sines at least a factor of 2 apart in frequency"""
    omega = [math.sqrt(np.sum((m * slope) ** 2) / np.sum((m * u) ** 2)) for m in own if np.sum((m * u) ** 2) > 0]
    if len(omega) < 2 or max(omega) < 2 * min(omega):
        raise FitError(f"{name}: the records do not hold two frequencies a factor of 2 apart")


def tracking_error(vin, slope, error, vcm, record):
    """tau0..tau2 (ns), d2 and e2 of error = c_r + k_r u + e2 u^2 + (tau0 + tau1 u + tau2 u^2) s + d2 s^2

    u = vin - vcm, s in V/ns, r the record (one coherent sine) that each point belongs to. c_r and k_r, an offset and
    a gain of each record, are fitted so as not to bias the rest, and dropped: the second derivative of a sine is
    -w^2 u, so a gain of the sampling network may move with the frequency. On one sine s^2 = (A w)^2 - w^2 u^2, so
    d2 and e2 need two frequencies."""
    vin, slope, error = _checked("tracking_error", vin, slope, error)
    if len(vin) < 20:
        raise FitError(f"tracking_error: {len(vin)} points")
    u = vin - vcm
    own = _records("tracking_error", record, len(u))
    _two_frequencies("tracking_error", u, slope, own)
    basis = np.column_stack(own + [m * u for m in own] + [u * u, slope, u * slope, u * u * slope, slope * slope])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise FitError("tracking_error: the records do not tell the terms apart (two frequencies, moving inputs)")
    terms, *_ = np.linalg.lstsq(basis, error, rcond=None)
    rest = [float(t) for t in terms[2 * len(own):]]
    return rest[1:4], rest[4], rest[0]


def line(x, y):
    """Offset and slope of a straight line through the points"""
    x, y = _checked("line", x, y)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("line: fewer than two distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


def plane(x, y, z):
    """a, b, c of z = a + b x + c y, least squares"""
    x, y, z = _checked("plane", x, y, z)
    basis = np.column_stack([np.ones_like(x), x, y])
    if len(x) < 4 or np.linalg.matrix_rank(basis) < 3:
        raise FitError("plane: the points do not span a plane")
    terms, *_ = np.linalg.lstsq(basis, z, rcond=None)
    return float(terms[0]), float(terms[1]), float(terms[2])


def slew_rate(time_ns, v, sign):
    """Largest slope (V/ns) of a step response in the direction of sign (+1 rising, -1 falling)"""
    time_ns, v = _checked("slew_rate", time_ns, v)
    dt = np.diff(time_ns)
    if len(dt) < 2 or np.any(dt <= 0):
        raise FitError("slew_rate: time does not increase")
    rate = float((sign * np.diff(v) / dt).max())
    if rate <= 0:
        raise FitError("slew_rate: the response never moves that way")
    return rate


def settling_tau(time_ns, residual, start_ns, high=10e-3, low=1e-3):
    """Time constant from the last times the residual leaves high and low (V) after start_ns"""
    time_ns, residual = _checked("settling_tau", time_ns, residual)
    after = time_ns > start_ns
    t, r = time_ns[after], np.abs(residual[after])
    if len(t) < 2 or r.max() < high or r[-1] > low:
        raise FitError(f"settling_tau: the response does not settle from {high} V to {low} V")
    t_high = t[np.nonzero(r > high)[0][-1]]
    t_low = t[np.nonzero(r > low)[0][-1]]
    if t_low <= t_high:
        raise FitError("settling_tau: the residual does not fall")
    return float((t_low - t_high) / math.log(high / low))


def tail_tau(time_ns, residual, t1, t2):
    """Time constant of an exponential tail, from its values at t1 and t2 (ns)"""
    time_ns, residual = _checked("tail_tau", time_ns, residual)
    r1, r2 = np.interp([t1, t2], time_ns, residual)
    if not (r1 > r2 > 0 or r1 < r2 < 0) or t2 <= t1:
        raise FitError(f"tail_tau: residual {r1:.3g} V at {t1} ns and {r2:.3g} V at {t2} ns is no decaying tail")
    return float((t2 - t1) / math.log(r1 / r2))


def tail_tau_before(time_ns, residual, t1, t2, step=10.0, tries=3):
    """tail_tau over [t1, t2], or over the same window moved earlier by step (ns), up to tries times

    Where the slow tail has died into the solver's floor before t1 (a microvolt or less, crossing zero), the settling
    that precedes it is what is left at the read, and its time constant stands in. Returns tau and the window's start."""
    for k in range(tries + 1):
        try:
            return tail_tau(time_ns, residual, t1 - k * step, t2 - k * step), t1 - k * step
        except FitError as error:
            last = error
    raise last


def static_terms(levels, outs, coefficients, vcm):
    """g0, vos and ib of out = vcm + vos + g0 (vs - vcm) - ib (vid(out) - vid(out_p1)), from settled samples"""
    levels, outs = _checked("static_terms", levels, outs)
    if len(levels) < 3 or len(set(levels)) < 3:
        raise FitError("static_terms: fewer than three distinct levels")
    out_p1 = reset_output(coefficients, vcm)
    bend = np.array([vid(coefficients, o) - vid(coefficients, out_p1) for o in outs])
    basis = np.column_stack([levels - vcm, np.ones_like(levels), -bend])
    terms, *_ = np.linalg.lstsq(basis, outs - vcm, rcond=None)
    return float(terms[0]), float(terms[1]), float(terms[2])


def reset_output(coefficients, vcm):
    """Output in p1: the OTA in unity gain, out = vcm - vid(out)"""
    out_p1 = vcm
    for _ in range(50):
        out_p1 = vcm - vid(coefficients, out_p1)
    return out_p1


def settled(coefficients, g0, vos, ib, vcm, vs):
    """The model's settled amplify output for the sample vs"""
    out_p1 = reset_output(coefficients, vcm)
    v = vcm + vos + g0 * (vs - vcm)
    for _ in range(50):
        v = vcm + vos + g0 * (vs - vcm) - ib * (vid(coefficients, v) - vid(coefficients, out_p1))
    return v


def settled_gain(coefficients, g0, vos, ib, vcm, step=1e-3):
    """Slope of the settled amplify output against the sample at vcm"""
    return (settled(coefficients, g0, vos, ib, vcm, vcm + step) - settled(coefficients, g0, vos, ib, vcm, vcm - step)) \
        / (2 * step)


def tail_law(falls, residuals, u, slope, record):
    """k1, k2, k3, ks, l1 and l2 of the read's residual, least squares:

        residual = c_r + k_r u + (kv + l1 u + l2 u^2) s + (k1 F + k2 F^2 + k3 F^3 where F > 0) + ks s^2

    F is the fall from where amplify starts to the settled output, s the input slope at sampling (V/ns), r the record
    of each point. c_r, k_r and kv, an offset and a gain of each record and a delay left by the static terms, are
    fitted so as not to bias the rest, and dropped; l1 and l2 are a lag of the read that moves with the level."""
    falls, residuals, u, slope = _checked("tail_law", falls, residuals, u, slope)
    if np.count_nonzero(falls > 0) < 5:
        raise FitError("tail_law: fewer than five falls")
    rising = np.maximum(falls, 0.0)
    own = _records("tail_law", record, len(u))
    _two_frequencies("tail_law", u, slope, own)
    basis = np.column_stack(own + [m * u for m in own] + [slope, rising, rising ** 2, rising ** 3, slope ** 2,
                                                          u * slope, u * u * slope])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise FitError("tail_law: the records do not tell the terms apart")
    terms, *_ = np.linalg.lstsq(basis, residuals, rcond=None)
    rest = [float(t) for t in terms[2 * len(own):]]
    return rest[1], rest[2], rest[3], rest[4], rest[5], rest[6]


def corners(time, v, tol):
    """Indices of the points of a waveform that a piecewise-linear copy keeps, within tol of every point

    Greedy: from each kept point, the next is the last one that the straight line to it passes within tol of all
    the points between. The first and last points are always kept."""
    time, v = _checked("corners", time, v)
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise FitError("corners: time must rise through two or more points")
    if not tol > 0:
        raise FitError(f"corners: tolerance {tol}")
    keep, i = [0], 0
    while i < len(time) - 1:
        j = i + 1
        while j + 1 < len(time):
            span = slice(i, j + 2)
            line = v[i] + (v[j + 1] - v[i]) * (time[span] - time[i]) / (time[j + 1] - time[i])
            if np.max(np.abs(line - v[span])) > tol:
                break
            j += 1
        keep.append(j)
        i = j
    return keep


def write_params(path, params):
    with open(path, "w") as stream:
        for name, value in params.items():
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is {value}")
            stream.write(f"{name} {value:.12e}\n")
