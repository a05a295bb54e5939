"""Measurements of ccia: chop-period means, sine fit, chop-frequency fundamental, loop margins, settling, decay to a settled level, peak-to-peak, worst of a set."""

import math
from typing import NamedTuple, Optional

import numpy as np


class MeasureError(ValueError):
    pass


def _record(t, *ys, what="record", min_len=2):
    t = np.asarray(t, dtype=float)
    ys = [np.asarray(y, dtype=float) for y in ys]
    if t.ndim != 1 or len(t) < min_len:
        raise MeasureError(f"{what}: {t.size} samples, need at least {min_len}")
    for y in ys:
        if y.shape != t.shape:
            raise MeasureError(f"{what}: {y.size} values against {t.size} x points")
    if not all(np.all(np.isfinite(a)) for a in (t, *ys)):
        raise MeasureError(f"{what}: not finite (NaN or inf)")
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{what}: x does not increase")
    return (t, *ys)


def _positive(value, what):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} must be finite and > 0, got {value}")
    return value


# means over whole chop periods

def period_means(t, y, period, t0=0.0, min_periods=1):
    """Mean of y over [t0 + k T, t0 + (k+1) T] for each whole window inside the record."""
    t, y = _record(t, y, what="period means")
    period = _positive(period, "period")
    eps = 1e-9 * period
    k_first = math.ceil((t[0] - t0 - eps) / period)
    k_last = math.floor((t[-1] - t0 + eps) / period) - 1
    if k_last - k_first + 1 < min_periods:
        raise MeasureError(f"period means: record {t[0]:.6g}..{t[-1]:.6g} s holds "
                           f"{max(k_last - k_first + 1, 0)} whole periods of {period:.6g} s, "
                           f"need {min_periods}")
    edges = t0 + period * np.arange(k_first, k_last + 2)
    edges = np.clip(edges, t[0], t[-1])
    area = _integral_at(t, y, edges)
    return (edges[:-1] + edges[1:]) / 2, np.diff(area) / period


def _integral_at(t, y, tau):
    """Trapezoidal integral of y from t[0] to each tau, y linear between samples."""
    cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    i = np.clip(np.searchsorted(t, tau, side="right") - 1, 0, len(t) - 2)
    y_tau = y[i] + (y[i + 1] - y[i]) * (tau - t[i]) / (t[i + 1] - t[i])
    return cum[i] + (tau - t[i]) * (y[i] + y_tau) / 2


# in-phase / quadrature fit

class Sine(NamedTuple):
    amplitude: float
    phase_deg: float


def fit_sine(t, y, freq, min_span, width=0.0):
    """Least squares y = a sin(w t) + b cos(w t) + c + d t; y = R sin(w t + phi).

    The samples cover t[0] - width/2 .. t[-1] + width/2 (width: the window of each mean).
    """
    t, y = _record(t, y, what="sine fit", min_len=5)
    freq = _positive(freq, "frequency")
    span = t[-1] - t[0] + width
    if span < min_span * (1 - 1e-9):
        raise MeasureError(f"sine fit: record covers {span * 1e3:.4g} ms, need {min_span * 1e3:.4g} ms")
    w = 2 * math.pi * freq
    m = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t), t - t.mean()])
    (a, b, _, _), _, rank, _ = np.linalg.lstsq(m, y, rcond=None)
    if rank < 4:
        raise MeasureError("sine fit: samples do not resolve sin, cos, offset and drift")
    return Sine(math.hypot(a, b), math.degrees(math.atan2(b, a)))


def fundamental(t, y, freq, t_from, periods, per_period=4096, min_samples=8):
    """Component of y at freq over whole periods from t_from, y = R sin(w t + phi).

    y is taken as linear between samples, so unevenly spaced simulator steps carry no weight of
    their own. A straight line through the period means is taken off first: it holds the offset
    and any drift, and no harmonic of freq reaches a period mean.
    """
    t, y = _record(t, y, what="fundamental")
    freq = _positive(freq, "frequency")
    t_from = float(t_from)
    if not math.isfinite(t_from):
        raise MeasureError("fundamental: start time is not finite")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"fundamental: {periods} periods, need a whole number of at least 1")
    periods = int(periods)
    t_to = t_from + periods / freq
    slack = 1e-9 / freq
    if t_from < t[0] - slack or t_to > t[-1] + slack:
        raise MeasureError(f"fundamental: window {t_from:.6g}..{t_to:.6g} s outside the record "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")
    inside = np.count_nonzero((t >= t_from) & (t <= t_to))
    if inside < min_samples * periods:
        raise MeasureError(f"fundamental: {inside} samples in {periods} periods, "
                           f"need {min_samples} a period")

    # midpoints of a uniform grid: exact for every harmonic below per_period / 2
    phase = (np.arange(periods * per_period) + 0.5) / per_period
    values = np.interp(t_from + phase / freq, t, y).reshape(periods, per_period)
    means = values.mean(axis=1)
    centres = np.arange(periods) + 0.5
    slope = np.polyfit(centres, means, 1)[0] if periods > 1 else 0.0
    trend = means.mean() + slope * (phase - periods / 2)
    residue = values.ravel() - trend

    w_t = 2 * math.pi * (freq * t_from + phase)
    a = 2 * np.mean(residue * np.sin(w_t))
    b = 2 * np.mean(residue * np.cos(w_t))
    return Sine(math.hypot(a, b), math.degrees(math.atan2(b, a)))


class Gain(NamedTuple):
    gain_db: float
    phase_deg: float


def fit_gain(t, y_out, y_in, freq, min_span, width=0.0):
    """Output over input at freq: 20 log10(R_out / R_in), phi_out - phi_in in (-180, 180]."""
    out = fit_sine(t, y_out, freq, min_span, width)
    inp = fit_sine(t, y_in, freq, min_span, width)
    for what, fit, y in (("input", inp, y_in), ("output", out, y_out)):
        if not fit.amplitude > 1e-6 * np.sqrt(np.mean(np.square(y))):
            raise MeasureError(f"gain fit: {what} has no component at {freq:g} Hz")
    return Gain(20 * math.log10(out.amplitude / inp.amplitude),
                _wrap_deg(out.phase_deg - inp.phase_deg))


def _wrap_deg(phi):
    phi = math.fmod(phi, 360.0)
    if phi > 180:
        phi -= 360
    elif phi <= -180:
        phi += 360
    return phi


# loop margins

class Margin(NamedTuple):
    fc_hz: float
    pm_deg: float
    gm_db: Optional[float]


def loop_phase_deg(t_re, t_im):
    """arg T unwrapped from the lowest frequency, the first value in (-180, 180]."""
    phi = np.degrees(np.unwrap(np.arctan2(t_im, t_re)))
    if phi[0] <= -180:
        phi = phi + 360
    return phi


def loop_margin(freq, t_re, t_im):
    """Margins at the last falling 0 dB crossing of the loop gain T = t_re + j t_im."""
    f, t_re, t_im = _record(freq, t_re, t_im, what="loop gain", min_len=2)
    if f[0] <= 0:
        raise MeasureError("loop gain: frequencies must be > 0")
    mag = np.hypot(t_re, t_im)
    if np.any(mag == 0):
        raise MeasureError("loop gain: |T| = 0 at some frequency")
    x = np.log10(f)
    db = 20 * np.log10(mag)
    phi = loop_phase_deg(t_re, t_im)

    falling = np.flatnonzero((db[:-1] > 0) & (db[1:] <= 0))
    if len(falling) == 0:
        raise MeasureError(f"loop gain: no falling 0 dB crossing "
                           f"(|T| {db.min():.3g} .. {db.max():.3g} dB over "
                           f"{f[0]:.3g} .. {f[-1]:.3g} Hz)")
    i = falling[-1]
    s = db[i] / (db[i] - db[i + 1])
    xc = x[i] + s * (x[i + 1] - x[i])
    phi_c = phi[i] + s * (phi[i + 1] - phi[i])

    above = slice(i + 1, None)
    xs = np.concatenate(([xc], x[above]))
    ps = np.concatenate(([phi_c], phi[above])) + 180
    ds = np.concatenate(([0.0], db[above]))
    gm = None
    cross = np.flatnonzero(ps[:-1] * ps[1:] <= 0)
    if ps[0] == 0:
        gm = 0.0
    elif len(cross):
        j = cross[0]
        u = ps[j] / (ps[j] - ps[j + 1])
        gm = -(ds[j] + u * (ds[j + 1] - ds[j]))
    return Margin(10 ** xc, 180 + phi_c, gm)


def drift_pct(value, reference):
    """Relative change of a figure against its reference value, in percent."""
    try:
        value, reference = float(value), float(reference)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"drift: not a number ({err})") from None
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError("drift: value or reference is not finite")
    if reference <= 0 or value <= 0:
        raise MeasureError(f"drift: value {value:g} and reference {reference:g} must be > 0")
    return 100.0 * (value / reference - 1.0)


# settling

class NeverSettles(MeasureError):
    pass


def check_final(final, amplitude_in, lo_db=39.5, hi_db=40.5):
    """Gain of the final value over the input in dB; outside lo..hi it never settles."""
    final, amplitude_in = float(final), float(amplitude_in)
    if not (math.isfinite(final) and math.isfinite(amplitude_in)) or amplitude_in == 0:
        raise NeverSettles(f"never settles: final {final:.6g} over input {amplitude_in:.6g}")
    ratio = final / amplitude_in
    if ratio <= 0:
        raise NeverSettles(f"never settles: final/input = {ratio:.4g} has the wrong sign")
    gain_db = 20 * math.log10(ratio)
    if not lo_db <= gain_db <= hi_db:
        raise NeverSettles(f"never settles: final/input = {gain_db:.3f} dB, "
                           f"outside {lo_db}..{hi_db} dB")
    return gain_db


def settle_time(t, y, t_start, final, tol=0.01):
    """From t_start to the first mean after which every mean stays within tol |final|."""
    t, y = _record(t, y, what="settling", min_len=1)
    final, t_start = float(final), float(t_start)
    if not (math.isfinite(final) and final != 0):
        raise MeasureError(f"settling: final value {final} must be finite and non-zero")
    if not math.isfinite(t_start):
        raise MeasureError("settling: start time is not finite")
    _positive(tol, "tolerance")
    after = t > t_start
    if not after.any():
        raise MeasureError(f"settling: no mean after the start at {t_start:.6g} s")
    t, y = t[after], y[after]
    outside = np.flatnonzero(np.abs(y - final) > tol * abs(final))
    if len(outside) == 0:
        return t[0] - t_start
    k = outside[-1] + 1
    if k == len(t):
        raise NeverSettles(f"never settles: last mean {y[-1]:.6g} is more than "
                           f"{tol:.3g} of {final:.6g} away")
    return t[k] - t_start


def first_crossing(t, y, level):
    """First time y reaches level (rising), linear between samples."""
    t, y = _record(t, y, what="crossing")
    if y[0] >= level:
        return t[0]
    above = np.flatnonzero(y >= level)
    if len(above) == 0:
        raise MeasureError(f"crossing: never reaches {level:.6g} (max {y.max():.6g})")
    k = above[0]
    return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])


def last_fall(t, y, level):
    """Last time y falls through level, linear between samples; y must end below it."""
    t, y = _record(t, y, what="falling edge")
    down = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    if len(down) == 0:
        raise MeasureError(f"falling edge: never falls through {level:.6g}")
    if y[-1] >= level:
        raise MeasureError(f"falling edge: ends at {y[-1]:.6g}, above {level:.6g}")
    k = down[-1]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def settle_below(t, y, t_start, bound):
    """From t_start to the first mean after which every |mean| stays within bound."""
    t, y = _record(t, y, what="settling", min_len=1)
    t_start = float(t_start)
    if not math.isfinite(t_start):
        raise MeasureError("settling: start time is not finite")
    _positive(bound, "bound")
    after = t > t_start
    if not after.any():
        raise MeasureError(f"settling: no mean after the start at {t_start:.6g} s")
    t, y = t[after], y[after]
    outside = np.flatnonzero(np.abs(y) > bound)
    if len(outside) == 0:
        return t[0] - t_start
    k = outside[-1] + 1
    if k == len(t):
        raise NeverSettles(f"never settles: last mean {y[-1]:.6g} is beyond {bound:.3g}")
    return t[k] - t_start


# decay to a settled level

class UndecidedFit(MeasureError):
    pass


class Decay(NamedTuple):
    a: float
    r: float
    b: float
    residual: float


def fit_decay(y, min_len=10, flat=0.0, steps=1000):
    """Least squares y_k = A r^k + B over k = 0..N-1 with 0 <= r < 1; residual is the rms of y - fit.

    A and B are linear for each r, so r is searched on steps points of [0, 1) and refined between
    the neighbours of the best. A best r at the top of the search is a drift that no r below 1 fits:
    it is refused, unless every mean lies within flat of the others, where the means have settled and
    A = r = 0 with B their mean.
    """
    try:
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"decay fit: not a number ({err})") from None
    if y.ndim != 1 or len(y) < min_len:
        raise MeasureError(f"decay fit: {y.size} values, need at least {min_len}")
    if not np.all(np.isfinite(y)):
        raise MeasureError("decay fit: not finite (NaN or inf)")
    n = len(y)
    k = np.arange(n)
    mean = float(np.mean(y))
    settled = Decay(0.0, 0.0, mean, float(np.sqrt(np.mean((y - mean) ** 2))))
    if np.ptp(y) == 0:
        return settled

    def solve(r):
        m = np.column_stack([r ** k, np.ones(n)])
        (a, b), *_ = np.linalg.lstsq(m, y, rcond=None)
        return float(np.sum((y - a * r ** k - b) ** 2)), float(a), float(b)

    grid = np.arange(steps) / steps
    s_grid = [solve(r)[0] for r in grid]
    j = int(np.argmin(s_grid))
    if j == steps - 1:
        if np.ptp(y) <= flat:
            return settled
        raise UndecidedFit(f"decay fit: no r below 1 fits (means from {y[0]:.6g} to {y[-1]:.6g} "
                           f"keep drifting)")
    lo, hi = grid[max(j - 1, 0)], grid[j + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        r1, r2 = hi - golden * (hi - lo), lo + golden * (hi - lo)
        if solve(r1)[0] <= solve(r2)[0]:
            hi = r2
        else:
            lo = r1
    r = (lo + hi) / 2
    if solve(r)[0] > s_grid[j]:
        r = grid[j]
    s, a, b = solve(r)
    return Decay(a, float(r), b, math.sqrt(s / n))


def decay_after(t, y, period, t0, t_start, periods, flat=0.0):
    """fit_decay of the first periods whole chop-period means of y that begin at or after t_start."""
    centres, means = period_means(t, y, period, t0)
    after = means[centres - period / 2 >= t_start - 1e-9 * period]
    if len(after) < periods:
        raise MeasureError(f"decay fit: {len(after)} whole chop periods after {t_start * 1e6:.1f} us, "
                           f"need {periods}")
    return fit_decay(after[:periods], min_len=periods, flat=flat)


# peak-to-peak

def peak_to_peak(t, y, t_from, t_to, min_samples=3):
    """Largest minus least of y over the samples with t_from <= t <= t_to."""
    t, y = _record(t, y, what="peak-to-peak")
    t_from, t_to = float(t_from), float(t_to)
    if not (math.isfinite(t_from) and math.isfinite(t_to) and t_from < t_to):
        raise MeasureError(f"peak-to-peak: window {t_from:.6g}..{t_to:.6g} s is empty")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"peak-to-peak: window {t_from:.6g}..{t_to:.6g} s outside the record "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < min_samples:
        raise MeasureError(f"peak-to-peak: {np.count_nonzero(inside)} samples in the window, "
                           f"need {min_samples}")
    return float(np.max(y[inside]) - np.min(y[inside]))


# worst of a set

def _checked(values):
    values = dict(values)
    if not values:
        raise MeasureError("worst of nothing: no values")
    for name, v in values.items():
        if v is None or not math.isfinite(float(v)):
            raise MeasureError(f"worst: {name} is {v}")
    return values


def worst_max(values):
    """(name, value) of the largest value."""
    values = _checked(values)
    name = max(values, key=lambda n: float(values[n]))
    return name, float(values[name])


def worst_min(values):
    """(name, value) of the least value."""
    values = _checked(values)
    name = min(values, key=lambda n: float(values[n]))
    return name, float(values[name])
