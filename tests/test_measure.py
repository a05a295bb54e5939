import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import measure  # noqa: E402
from ccia.measure import MeasureError, NeverSettles, UndecidedFit  # noqa: E402

T = 10e-6


def uneven_time(t_end, step, seed=1):
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.2, 1.8, int(2 * t_end / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return np.append(t[t < t_end], t_end)


class PeriodMeans(unittest.TestCase):
    def test_linear_known_means(self):
        t = uneven_time(10.55 * T, T / 7)
        y = 2 + 5 * t / T
        centres, means = measure.period_means(t, y, T, t0=0.3 * T)
        np.testing.assert_allclose(centres / T, np.arange(10) + 0.8, atol=1e-9)
        np.testing.assert_allclose(means, 2 + 5 * centres / T, rtol=1e-12)

    def test_window_count(self):
        t = uneven_time(10.55 * T, T / 7)
        for t0, count in ((0.0, 10), (0.3 * T, 10), (-0.7 * T, 10), (0.6 * T, 9)):
            with self.subTest(t0=t0):
                centres, _ = measure.period_means(t, t, T, t0)
                self.assertEqual(len(centres), count)
                self.assertGreaterEqual(centres[0] - T / 2, 0)
                self.assertLessEqual(centres[-1] + T / 2, t[-1])

    def test_chop_ripple_removed(self):
        t = uneven_time(20 * T, T / 100)
        y = 1.5 + 0.8 * np.sin(2 * np.pi * t / T)
        _, means = measure.period_means(t, y, T)
        np.testing.assert_allclose(means, 1.5, atol=1e-3)

    def test_uneven_steps_weighted_by_time(self):
        # y = 1 on 50 dense samples 0..0.49 T, 0 on 5 sparse ones 0.5..0.9 T: the sample mean is 0.91,
        # the integral 0.49 + 0.01/2 + 0.1/2 = 0.545 of a period
        first = np.linspace(0, 0.5 * T, 50, endpoint=False)
        second = np.linspace(0.5 * T, T, 5, endpoint=False)
        t = np.concatenate([first, second, first + T, second + T, [2 * T]])
        y = np.where((t % T) < 0.5 * T * (1 - 1e-9), 1.0, 0.0)
        _, means = measure.period_means(t, y, T)
        np.testing.assert_allclose(means, 0.545, rtol=1e-9)

    def test_refused(self):
        t = uneven_time(10.55 * T, T / 7)
        y = np.ones_like(t)
        bad_y = y.copy()
        bad_y[5] = np.nan
        cases = {
            "shorter than a period": (t[t < 0.9 * T], y[t < 0.9 * T], {}),
            "not enough periods": (t, y, {"min_periods": 11}),
            "nan": (t, bad_y, {}),
            "unequal lengths": (t, y[:-1], {}),
            "backwards": (t[::-1], y, {}),
            "one sample": (t[:1], y[:1], {}),
        }
        for name, (tt, yy, kw) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.period_means(tt, yy, T, **kw)
        with self.assertRaises(MeasureError):
            measure.period_means(t, y, 0.0)


def gain_record(gain, phase_deg, t_end=4e-3, f=100.0, seed=2):
    t = uneven_time(t_end, T / 40, seed)
    w = 2 * np.pi * f
    vin = 5e-3 * np.sin(w * t + 0.3) + 1e-4
    vout = (gain * 5e-3 * np.sin(w * t + 0.3 + math.radians(phase_deg)) + 0.02 + 2.0 * t
            + 0.05 * np.sin(2 * np.pi * t / T))
    return t, vout, vin


def fitted_gain(t, vout, vin, start=1e-3, min_span=3e-3):
    tm, mo = measure.period_means(t, vout, T)
    _, mi = measure.period_means(t, vin, T)
    keep = tm - T / 2 >= start * (1 - 1e-9)
    return measure.fit_gain(tm[keep], mo[keep], mi[keep], 100.0, min_span, width=T)


class SineFit(unittest.TestCase):
    def test_known_sine(self):
        t = np.linspace(0, 5e-3, 400)
        y = 2.0 * np.sin(2 * np.pi * 100 * t + math.radians(30)) - 0.7 + 40 * t
        s = measure.fit_sine(t, y, 100.0, 3e-3)
        self.assertAlmostEqual(s.amplitude, 2.0, places=9)
        self.assertAlmostEqual(s.phase_deg, 30.0, places=7)

    def test_gain_40db(self):
        g = fitted_gain(*gain_record(100.0, -3.0))
        self.assertAlmostEqual(g.gain_db, 40.0, delta=0.001)
        self.assertAlmostEqual(g.phase_deg, -3.0, delta=0.01)

    def test_gain_factor_two_and_sign(self):
        g = fitted_gain(*gain_record(50.0, -3.0))
        self.assertAlmostEqual(g.gain_db, 20 * math.log10(50), delta=0.001)
        g = fitted_gain(*gain_record(-100.0, -3.0))
        self.assertAlmostEqual(g.gain_db, 40.0, delta=0.001)
        self.assertAlmostEqual(g.phase_deg, 177.0, delta=0.01)
        t, vout, vin = gain_record(100.0, -3.0)
        g = fitted_gain(t, vin, vout)
        self.assertAlmostEqual(g.gain_db, -40.0, delta=0.001)
        self.assertAlmostEqual(g.phase_deg, 3.0, delta=0.01)

    def test_exactly_three_ms(self):
        g = fitted_gain(*gain_record(100.0, 0.0, t_end=4e-3))
        self.assertAlmostEqual(g.gain_db, 40.0, delta=0.001)

    def test_short_record_refused(self):
        with self.assertRaisesRegex(MeasureError, "need 3 ms"):
            fitted_gain(*gain_record(100.0, 0.0, t_end=3.9e-3))

    def test_broken_records_refused(self):
        t, vout, vin = gain_record(100.0, 0.0)
        tm, mo = measure.period_means(t, vout, T)
        _, mi = measure.period_means(t, vin, T)
        bad = mo.copy()
        bad[10] = np.inf
        cases = {
            "inf": (tm, bad, mi),
            "flat input": (tm, mo, np.full_like(mi, 1e-4)),
            "flat output": (tm, np.full_like(mo, 0.3), mi),
            "unequal": (tm, mo[:-1], mi),
            "too few": (tm[:4], mo[:4], mi[:4]),
        }
        for name, (tt, yo, yi) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.fit_gain(tt, yo, yi, 100.0, 1e-5, width=T)



def chop_record(shape, periods=12, step=T / 150, seed=3):
    t = uneven_time(periods * T, step, seed)
    return t, shape(t)


def triangle(t, peak, delay=0.0):
    # rises from -peak to peak over the first half period, falls over the second
    x = ((t - delay) / T) % 1.0
    return peak * np.where(x < 0.5, 4 * x - 1, 3 - 4 * x)


class Fundamental(unittest.TestCase):
    def test_known_sine_with_offset_and_drift(self):
        t, y = chop_record(lambda t: 0.02 * np.sin(2 * np.pi * t / T + math.radians(40))
                           + 1.65 + 300 * t)
        s = measure.fundamental(t, y, 1 / T, 4 * T, 6)
        self.assertAlmostEqual(s.amplitude, 0.02, delta=2e-5)
        self.assertAlmostEqual(s.phase_deg, 40.0, delta=0.05)

    def test_triangle(self):
        # the fundamental of a triangle of peak A is 8 A / pi^2, a sine that peaks with it
        t, y = chop_record(lambda t: triangle(t, 0.01))
        s = measure.fundamental(t, y, 1 / T, 2 * T, 8)
        self.assertAlmostEqual(s.amplitude, 0.08 / math.pi ** 2, delta=2e-6)
        self.assertAlmostEqual(s.phase_deg, -90.0, delta=0.05)

    def test_square(self):
        # a square of level A has a fundamental of 4 A / pi
        t, y = chop_record(lambda t: np.where((t / T) % 1.0 < 0.5, 1e-7, -1e-7) + 5e-9 * t / T)
        s = measure.fundamental(t, y, 1 / T, 2 * T, 8)
        self.assertAlmostEqual(s.amplitude, 4e-7 / math.pi, delta=2e-10)
        self.assertAlmostEqual(s.phase_deg, 0.0, delta=1.0)

    def test_factor_of_two(self):
        one = measure.fundamental(*chop_record(lambda t: triangle(t, 0.01)), 1 / T, 2 * T, 8)
        two = measure.fundamental(*chop_record(lambda t: triangle(t, 0.02)), 1 / T, 2 * T, 8)
        self.assertAlmostEqual(two.amplitude / one.amplitude, 2.0, delta=1e-4)
        half = measure.fundamental(*chop_record(lambda t: triangle(t, 0.01)), 2 / T, 2 * T, 8)
        self.assertLess(half.amplitude, 0.01 * one.amplitude)

    def test_phase_shift_and_sign(self):
        base = measure.fundamental(*chop_record(lambda t: triangle(t, 0.01)), 1 / T, 2 * T, 8)
        late = measure.fundamental(*chop_record(lambda t: triangle(t, 0.01, delay=T / 4)),
                                   1 / T, 2 * T, 8)
        flipped = measure.fundamental(*chop_record(lambda t: -triangle(t, 0.01)), 1 / T, 2 * T, 8)
        self.assertAlmostEqual(late.amplitude, base.amplitude, delta=1e-5)
        shift = (late.phase_deg - base.phase_deg + 180) % 360 - 180
        self.assertAlmostEqual(shift, -90.0, delta=0.05)
        self.assertAlmostEqual(flipped.phase_deg, 90.0, delta=0.05)

    def test_refused(self):
        t, y = chop_record(lambda t: triangle(t, 0.01))
        bad = y.copy()
        bad[40] = np.nan
        sparse = np.linspace(0, 12 * T, 30)
        cases = {
            "window past the end": (t, y, 1 / T, 8 * T, 6),
            "window before the start": (t, y, 1 / T, -T, 3),
            "no whole period": (t, y, 1 / T, 2 * T, 0),
            "part of a period": (t, y, 1 / T, 2 * T, 2.5),
            "nan": (t, bad, 1 / T, 2 * T, 8),
            "unequal lengths": (t, y[:-1], 1 / T, 2 * T, 8),
            "backwards": (t[::-1], y, 1 / T, 2 * T, 8),
            "too coarse": (sparse, triangle(sparse, 0.01), 1 / T, 2 * T, 8),
            "zero frequency": (t, y, 0.0, 2 * T, 8),
        }
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.fundamental(*args)


def loop_record(tf, f_lo=1.0, f_hi=1e7, per_decade=20):
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(per_decade * math.log10(f_hi / f_lo)) + 1)
    t = tf(2j * np.pi * f)
    return f, t.real, t.imag


def two_pole(fc=1e4, pm=60.0):
    wc = 2 * np.pi * fc
    th1, th2 = math.radians(80.0), math.radians(180.0 - pm - 80.0)
    p1, p2 = wc / math.tan(th1), wc / math.tan(th2)
    a0 = 1 / (math.cos(th1) * math.cos(th2))
    return lambda s: a0 / ((1 + s / p1) * (1 + s / p2))


def bisect(fun, lo, hi, n=200):
    for _ in range(n):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if fun(lo) * fun(mid) > 0 else (lo, mid)
    return math.sqrt(lo * hi)


class LoopMargin(unittest.TestCase):
    def test_two_pole_60_deg(self):
        m = measure.loop_margin(*loop_record(two_pole()))
        self.assertAlmostEqual(m.pm_deg, 60.0, delta=0.05)
        self.assertAlmostEqual(m.fc_hz / 1e4, 1.0, delta=0.002)
        self.assertIsNone(m.gm_db)

    def test_two_pole_45_deg(self):
        m = measure.loop_margin(*loop_record(two_pole(fc=3e3, pm=45.0)))
        self.assertAlmostEqual(m.pm_deg, 45.0, delta=0.05)
        self.assertAlmostEqual(m.fc_hz / 3e3, 1.0, delta=0.002)

    def test_three_pole_gain_margin(self):
        p = 2 * np.pi * 1e3
        m = measure.loop_margin(*loop_record(lambda s: 4.0 / (1 + s / p) ** 3, per_decade=50))
        wc = math.sqrt(4.0 ** (2 / 3) - 1)
        self.assertAlmostEqual(m.fc_hz / (wc * 1e3), 1.0, delta=0.002)
        self.assertAlmostEqual(m.pm_deg, 180 - 3 * math.degrees(math.atan(wc)), delta=0.05)
        self.assertAlmostEqual(m.gm_db, 20 * math.log10(8 / 4.0), delta=0.02)

    def test_band_pass_takes_falling_crossing(self):
        z = 2 * np.pi * 200.0
        tp = two_pole()
        tf = lambda s: s / (s + z) * tp(s)  # noqa: E731
        f, re, im = loop_record(tf)
        db = 20 * np.log10(np.hypot(re, im))
        self.assertTrue(np.any((db[:-1] < 0) & (db[1:] >= 0)), "record lacks the rising crossing")
        fc = bisect(lambda x: abs(tf(2j * np.pi * x)) - 1, 1e3, 1e5)
        pm = 180 + math.degrees(np.angle(tf(2j * np.pi * fc)))
        self.assertGreater(pm, 60.5)
        m = measure.loop_margin(f, re, im)
        self.assertAlmostEqual(m.fc_hz / fc, 1.0, delta=0.002)
        self.assertAlmostEqual(m.pm_deg, pm, delta=0.05)

    def test_last_falling_crossing_either_order(self):
        f = np.logspace(2, 6, 41)
        x = np.log10(f)
        db = np.interp(x, [2, 3, 3.5, 4, 5, 6], [20, 0, -10, 10, -10, -30])
        for phase_at, pm in (([-100, -150], 30.0), ([-150, -100], 80.0)):
            with self.subTest(pm=pm):
                phi = np.interp(x, [2, 3, 4.5, 6], [-90, phase_at[0], phase_at[1], -170])
                t = 10 ** (db / 20) * np.exp(1j * np.radians(phi))
                m = measure.loop_margin(f, t.real, t.imag)
                self.assertAlmostEqual(m.fc_hz / 10 ** 4.5, 1.0, delta=1e-9)
                self.assertAlmostEqual(m.pm_deg, pm, delta=1e-6)

    def test_gain_margin_interpolated(self):
        f = np.logspace(2, 6, 5)
        db = np.array([20.0, 0.0, -10.0, -20.0, -30.0])
        phi = np.array([-90.0, -120.0, -170.0, -190.0, -200.0])
        t = 10 ** (db / 20) * np.exp(1j * np.radians(phi))
        m = measure.loop_margin(f, t.real, t.imag)
        self.assertAlmostEqual(m.pm_deg, 60.0, places=9)
        self.assertAlmostEqual(m.gm_db, 15.0, places=9)

    def test_never_reaches_0db(self):
        p = 2 * np.pi * 1e3
        with self.assertRaisesRegex(MeasureError, "no falling 0 dB crossing"):
            measure.loop_margin(*loop_record(lambda s: 0.5 / (1 + s / p)))

    def test_stays_above_0db(self):
        p = 2 * np.pi * 1e3
        with self.assertRaisesRegex(MeasureError, "no falling 0 dB crossing"):
            measure.loop_margin(*loop_record(lambda s: 1e6 / (1 + s / p), f_hi=1e8))

    def test_rising_crossing_only(self):
        z = 2 * np.pi * 200.0
        tp = two_pole()
        with self.assertRaisesRegex(MeasureError, "no falling 0 dB crossing"):
            measure.loop_margin(*loop_record(lambda s: s / (s + z) * tp(s), f_hi=1e3))

    def test_broken_records(self):
        f, re, im = loop_record(two_pole())
        bad = re.copy()
        bad[3] = np.nan
        cases = {
            "nan": (f, bad, im),
            "backwards": (f[::-1], re, im),
            "zero frequency": (np.concatenate(([0.0], f[1:])), re, im),
            "unequal": (f, re[:-1], im),
            "one point": (f[:1], re[:1], im[:1]),
        }
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.loop_margin(*args)


class Settling(unittest.TestCase):
    def test_last_exit_counts(self):
        t = np.arange(8.0)
        y = np.array([0, 0.5, 0.995, 1.02, 0.999, 1.005, 1.0, 1.0])
        self.assertEqual(measure.settle_time(t, y, 0.5, 1.0, 0.01), 3.5)
        self.assertEqual(measure.settle_time(t, -y, 0.5, -1.0, 0.01), 3.5)
        self.assertEqual(measure.settle_time(t, y, 0.5, 1.0, 0.03), 1.5)

    def test_exponential(self):
        tau, t90 = 20e-6, 37e-6
        tm = np.arange(0, 400e-6, T) + T / 2
        y = np.where(tm > t90, 1.2 * (1 - np.exp(-(tm - t90) / tau)), 0.0)
        expected = tm[np.argmax(tm - t90 >= tau * math.log(100))] - t90
        got = measure.settle_time(tm, y, t90, 1.2, 0.01)
        self.assertAlmostEqual(got, expected, delta=1e-12)
        self.assertAlmostEqual(got, tau * math.log(100), delta=T)

    def test_means_before_start_ignored(self):
        t = np.arange(6.0)
        y = np.array([5.0, 1.0, 1.0, 1.0, 1.0, 1.0])
        self.assertEqual(measure.settle_time(t, y, 0.25, 1.0), 0.75)

    def test_never_settles(self):
        t = np.arange(6.0)
        y = np.array([0, 0.5, 1.0, 1.0, 1.0, 1.05])
        with self.assertRaisesRegex(NeverSettles, "never settles"):
            measure.settle_time(t, y, 0.0, 1.0)

    def test_refused(self):
        t = np.arange(6.0)
        y = np.ones(6)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, y, 0.0, 0.0)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, y, 6.0, 1.0)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, np.array([1, 1, np.nan, 1, 1, 1.0]), 0.0, 1.0)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, y, float("nan"), 1.0)

    def test_final_in_gain_window(self):
        self.assertAlmostEqual(measure.check_final(1.0, 0.01), 40.0, places=9)
        self.assertAlmostEqual(measure.check_final(-1.05, -0.01), 20 * math.log10(105), places=9)
        for final, vin in ((-1.0, 0.01), (1.0, -0.01), (0.5, 0.01), (2.0, 0.01), (1.07, 0.01),
                           (3.0, 0.01), (1.0, 0.0), (float("nan"), 0.01)):
            with self.subTest(final=final, vin=vin), self.assertRaisesRegex(NeverSettles, "never settles"):
                measure.check_final(final, vin)


class Crossing(unittest.TestCase):
    def test_ramp(self):
        t = uneven_time(2e-3, 7e-6)
        vdd = np.clip((t - 1e-4) / 1e-3, 0, 1) * 3.3
        self.assertAlmostEqual(measure.first_crossing(t, vdd, 0.9 * 3.3), 1.0e-3, delta=1e-12)

    def test_never(self):
        with self.assertRaisesRegex(MeasureError, "never reaches"):
            measure.first_crossing([0, 1, 2], [0, 1, 2], 3)


class PeakToPeak(unittest.TestCase):
    def test_known_answer_in_window(self):
        t = np.linspace(0, 60e-6, 6001)
        y = 0.9 + 0.15 * np.sign(np.sin(2 * np.pi * t / T))
        # a 1 V spike before the window does not count
        y[(t > 5e-6) & (t < 6e-6)] = 1.9
        self.assertAlmostEqual(measure.peak_to_peak(t, y, 30e-6, 60e-6), 0.30, delta=1e-9)
        self.assertAlmostEqual(measure.peak_to_peak(t, y, 0.0, 60e-6), 1.15, delta=1e-9)

    def test_negative_dip_counts(self):
        t = np.linspace(0, 60e-6, 6001)
        y = np.full_like(t, 0.9)
        y[(t > 40e-6) & (t < 40.05e-6)] = 0.5
        self.assertAlmostEqual(measure.peak_to_peak(t, y, 30e-6, 60e-6), 0.4, delta=1e-9)

    def test_refused(self):
        t = np.linspace(0, 60e-6, 601)
        y = np.zeros_like(t)
        for args in ((t, y, 40e-6, 30e-6), (t, y, 30e-6, 70e-6), (t, y, 30e-6, 30.01e-6),
                     (t[:1], y[:1], 0.0, 1e-6), (t, y[:-1], 30e-6, 60e-6)):
            with self.assertRaises(MeasureError):
                measure.peak_to_peak(*args)
        y_nan = y.copy()
        y_nan[300] = np.nan
        with self.assertRaises(MeasureError):
            measure.peak_to_peak(t, y_nan, 30e-6, 60e-6)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        for values in ({"fast": 120e-6, "slow": 300e-6}, {"slow": 300e-6, "fast": 120e-6}):
            self.assertEqual(measure.worst_max(values), ("slow", 300e-6))
            self.assertEqual(measure.worst_min(values), ("fast", 120e-6))
        for values in ({"fast": 300e-6, "slow": 120e-6}, {"slow": 120e-6, "fast": 300e-6}):
            self.assertEqual(measure.worst_max(values), ("fast", 300e-6))
            self.assertEqual(measure.worst_min(values), ("slow", 120e-6))

    def test_refused(self):
        for values in ({}, {"fast": float("nan"), "slow": 1.0}, {"fast": None}):
            with self.subTest(values=values):
                with self.assertRaises(MeasureError):
                    measure.worst_max(values)
                with self.assertRaises(MeasureError):
                    measure.worst_min(values)


# the post scripts on synthetic records

def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    lines = [" " + " ".join(f"{n:<15s}" for n in names)]
    lines += [" " + " ".join(f"{v: .8e}" for v in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder, *args, env=None):
    base = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env = dict(base, SIGNOFF_DIR=str(folder), **(env or {}))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / script), *args],
                       env=env, capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return p.returncode, figures, p.stderr


class PostGain(unittest.TestCase):
    def test_figures(self):
        with tempfile.TemporaryDirectory() as d:
            t, vout, vin = gain_record(100.0, -3.0)
            write_wrdata(Path(d) / "gain.txt", {"time": t, "v(outp,outn)": vout, "v(inp,inn)": vin})
            rc, fig, err = run_post("post_gain.py", d, "--out", "v(outp,outn)", "--in", "v(inp,inn)")
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["gain_db"], 40.0, delta=0.001)
            self.assertAlmostEqual(fig["phase_deg"], -3.0, delta=0.01)

    def test_failures(self):
        with tempfile.TemporaryDirectory() as d:
            rc, fig, err = run_post("post_gain.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("gain.txt", err)
            t, vout, vin = gain_record(100.0, -3.0, t_end=3.5e-3)
            write_wrdata(Path(d) / "gain.txt", {"time": t, "vout": vout, "vin": vin})
            rc, fig, err = run_post("post_gain.py", d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(fig, {})
            self.assertIn("need 3 ms", err)
            rc, fig, err = run_post("post_gain.py", d, "--out", "v(outp,outn)")
            self.assertNotEqual(rc, 0)
            self.assertIn("missing column", err)


class PostStab(unittest.TestCase):
    def write(self, d, name, tf, **kw):
        f, re, im = loop_record(tf, **kw)
        write_wrdata(Path(d) / f"stab_{name}.txt", {"frequency": f, f"{name}_re": re, f"{name}_im": im})

    def test_figures(self):
        z, p = 2 * np.pi * 200.0, 2 * np.pi * 1e3
        tp = two_pole()
        with tempfile.TemporaryDirectory() as d:
            self.write(d, "loop", lambda s: s / (s + z) * tp(s))
            self.write(d, "cmfb1", tp)
            self.write(d, "cmfb2", two_pole(fc=3e3, pm=45.0))
            self.write(d, "ref", lambda s: 4.0 / (1 + s / p) ** 3, per_decade=50)
            rc, fig, err = run_post("post_stab.py", d)
            self.assertEqual(rc, 0, err)
            self.assertGreater(fig["pm_loop_deg"], 60.5)
            self.assertAlmostEqual(fig["pm_cmfb1_deg"], 60.0, delta=0.05)
            self.assertAlmostEqual(fig["fc_cmfb1_hz"], 1e4, delta=20)
            self.assertAlmostEqual(fig["pm_cmfb2_deg"], 45.0, delta=0.05)
            self.assertAlmostEqual(fig["gm_ref_db"], 6.02, delta=0.02)
            self.assertNotIn("gm_cmfb1_db", fig)
            self.write(d, "cmfb2", lambda s: 0.5 / (1 + s / p))
            (Path(d) / "stab_ref.txt").unlink()
            rc, fig, err = run_post("post_stab.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("cmfb2: loop gain: no falling 0 dB crossing", err)
            self.assertIn("stab_ref.txt", err)
            self.assertNotIn("pm_cmfb2_deg", fig)
            self.assertIn("pm_cmfb1_deg", fig)


class Drift(unittest.TestCase):
    def test_known_answer_both_orders(self):
        self.assertAlmostEqual(measure.drift_pct(12e3, 10e3), 20.0, places=9)
        self.assertAlmostEqual(measure.drift_pct(10e3, 12e3), -100.0 / 6, places=9)

    def test_garbled(self):
        for value, reference in ((1.0, 0.0), (1.0, -2.0), (-1.0, 2.0), (float("nan"), 1.0),
                                 (1.0, float("inf")), ("x", 1.0), (None, 1.0)):
            with self.assertRaises(measure.MeasureError):
                measure.drift_pct(value, reference)


class LastFall(unittest.TestCase):
    def test_known_answer(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
        y = np.array([0.0, 3.0, 0.0, 3.0, 3.0, 0.0])
        self.assertAlmostEqual(measure.last_fall(t, y, 1.0), 4 + 2 / 3, places=12)

    def test_rising_edge_only(self):
        t = np.array([0.0, 1.0, 2.0])
        with self.assertRaises(MeasureError):
            measure.last_fall(t, np.array([0.0, 1.0, 3.0]), 1.5)
        with self.assertRaises(MeasureError):
            measure.last_fall(t, np.array([3.0, 0.0, 3.0]), 1.5)


class SettleBelow(unittest.TestCase):
    def test_known_answer_both_signs(self):
        t = np.arange(10.0)
        for sign in (1, -1):
            y = sign * np.array([5, 4, 3, 2, 0.5, 1.5, 0.5, 0.2, 0.1, 0.0])
            self.assertEqual(measure.settle_below(t, y, 0.5, 1.0), 5.5)

    def test_never_and_garbled(self):
        t = np.arange(4.0)
        with self.assertRaises(NeverSettles):
            measure.settle_below(t, np.array([0.1, 0.1, 0.1, 2.0]), 0.0, 1.0)
        with self.assertRaises(MeasureError):
            measure.settle_below(t, np.array([0.1, np.nan, 0.1, 0.1]), 0.0, 1.0)
        with self.assertRaises(MeasureError):
            measure.settle_below(t, np.zeros(4), 5.0, 1.0)


class DecayFit(unittest.TestCase):
    def test_known_answers_both_signs(self):
        k = np.arange(12)
        for a, r, b in ((1e-3, 0.5, 5e-5), (-8e-4, 0.45, -5e-5), (-1e-3, 0.6, 7e-5),
                        (1e-3, 0.3, -2e-5), (5e-4, 0.9, 1e-5)):
            with self.subTest(a=a, r=r, b=b):
                fit = measure.fit_decay(a * r ** k + b)
                self.assertAlmostEqual(fit.b, b, delta=1e-9)
                self.assertAlmostEqual(fit.a, a, delta=1e-9)
                self.assertAlmostEqual(fit.r, r, delta=1e-6)
                self.assertLess(fit.residual, 1e-12)

    def test_first_mean_alone(self):
        fit = measure.fit_decay(np.r_[1.2e-3, np.full(9, 3e-5)])
        self.assertAlmostEqual(fit.r, 0.0, delta=1e-9)
        self.assertAlmostEqual(fit.a, 1.17e-3, delta=1e-12)
        self.assertAlmostEqual(fit.b, 3e-5, delta=1e-12)

    def test_noisy(self):
        # 2 uV of scatter on 1 mV decaying by half each period towards 50 uV
        k = np.arange(15)
        noise = np.random.default_rng(4).normal(0.0, 2e-6, len(k))
        fit = measure.fit_decay(1e-3 * 0.5 ** k + 5e-5 + noise)
        self.assertAlmostEqual(fit.b, 5e-5, delta=2e-6)
        self.assertAlmostEqual(fit.r, 0.5, delta=0.01)
        self.assertAlmostEqual(fit.residual, 2e-6, delta=1e-6)

    def test_constant(self):
        for level in (4e-5, -4e-5, 0.0):
            with self.subTest(level=level):
                fit = measure.fit_decay(np.full(12, level))
                self.assertEqual((fit.a, fit.r, fit.b, fit.residual), (0.0, 0.0, level, 0.0))

    def test_settled_drift(self):
        # 1.1 uV of drift over 12 means: settled within 2 uV, undecided within 1 uV
        y = -6.3e-5 - 1e-7 * np.arange(12)
        fit = measure.fit_decay(y, flat=2e-6)
        self.assertEqual((fit.a, fit.r), (0.0, 0.0))
        self.assertAlmostEqual(fit.b, -6.355e-5, delta=1e-12)
        with self.assertRaises(UndecidedFit):
            measure.fit_decay(y, flat=1e-6)
        fit = measure.fit_decay(1e-3 * 0.5 ** np.arange(12) + 4e-5, flat=1e-3)
        self.assertAlmostEqual(fit.b, 4e-5, delta=1e-9)
        self.assertAlmostEqual(fit.r, 0.5, delta=1e-6)

    def test_no_r_below_one(self):
        k = np.arange(12)
        for name, y in (("drift", 1e-5 * k), ("growth", 1e-6 * 2.0 ** k),
                        ("too slow", 1e-3 * 0.9995 ** k), ("drift down", 5e-5 - 1e-5 * k)):
            with self.subTest(name), self.assertRaisesRegex(UndecidedFit, "no r below 1"):
                measure.fit_decay(y)

    def test_refused(self):
        good = 1e-3 * 0.5 ** np.arange(12)
        for name, y in (("nine means", good[:9]), ("empty", []), ("nan", np.r_[good[:11], np.nan]),
                        ("inf", np.r_[np.inf, good[1:]]), ("text", ["a"] * 12), ("none", None),
                        ("two rows", np.vstack([good, good]))):
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.fit_decay(y)
        self.assertAlmostEqual(measure.fit_decay(good[:10]).r, 0.5, delta=1e-6)

    def test_after_the_opening(self):
        # 3 mV before 123 us, then a decay by half a period towards B under a chop-frequency ripple:
        # the fit starts with the period from 130 us
        t = uneven_time(300e-6, 0.1e-6, seed=6)
        ripple = 2e-3 * np.sin(2 * np.pi * t / T)
        for b in (4e-5, -4e-5):
            with self.subTest(b=b):
                tail = 1e-3 * 0.5 ** ((t - 130e-6) / T) + b
                y = np.where(t < 123e-6, 3e-3, tail) + ripple
                fit = measure.decay_after(t, y, T, 0.0, 123e-6, 12)
                self.assertAlmostEqual(fit.b, b, delta=2e-7)
                self.assertAlmostEqual(fit.r, 0.5, delta=1e-3)
                self.assertAlmostEqual(fit.a, 1e-3 * 0.5 / math.log(2), delta=1e-5)
        with self.assertRaisesRegex(MeasureError, "10 whole chop periods"):
            measure.decay_after(t, y, T, 0.0, 193e-6, 12)


class PostStabDrift(unittest.TestCase):
    def test_drift_figure(self):
        with tempfile.TemporaryDirectory() as d:
            for name, fc in (("loop", 12e3), ("loop27", 10e3)):
                f, re, im = loop_record(two_pole(fc=fc))
                write_wrdata(Path(d) / f"stab_{name}.txt",
                             {"frequency": f, f"{name}_re": re, f"{name}_im": im})
            rc, fig, err = run_post("post_stab.py", d, "loop", "--reference", "loop=loop27")
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["bw_drift_pct"], 20.0, delta=0.1)
            self.assertAlmostEqual(fig["fc_loop27_hz"], 10e3, delta=20)
            (Path(d) / "stab_loop27.txt").unlink()
            rc, fig, err = run_post("post_stab.py", d, "loop", "--reference", "loop=loop27")
            self.assertNotEqual(rc, 0)
            self.assertNotIn("bw_drift_pct", fig)
            rc, fig, err = run_post("post_stab.py", d, "loop", "--reference", "loop")
            self.assertNotEqual(rc, 0)

    def test_reference_param(self):
        args = ("loop", "--reference", "loop=loop27", "--reference-param", "ref27")
        with tempfile.TemporaryDirectory() as d:
            f, re, im = loop_record(two_pole(fc=12e3))
            write_wrdata(Path(d) / "stab_loop.txt", {"frequency": f, "loop_re": re, "loop_im": im})
            # no reference asked: no drift figure, and no missing file
            for env in ({}, {"SIGNOFF_REF27": "0"}):
                rc, fig, err = run_post("post_stab.py", d, *args, env=env)
                self.assertEqual(rc, 0, err)
                self.assertNotIn("bw_drift_pct", fig)
                self.assertIn("pm_loop_deg", fig)
            # asked for, and its record missing
            rc, fig, err = run_post("post_stab.py", d, *args, env={"SIGNOFF_REF27": "1"})
            self.assertNotEqual(rc, 0)
            self.assertIn("stab_loop27.txt", err)
            f, re, im = loop_record(two_pole(fc=10e3))
            write_wrdata(Path(d) / "stab_loop27.txt", {"frequency": f, "loop27_re": re, "loop27_im": im})
            rc, fig, err = run_post("post_stab.py", d, *args, env={"SIGNOFF_REF27": "1.0"})
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["bw_drift_pct"], 20.0, delta=0.1)
            rc, fig, err = run_post("post_stab.py", d, *args, env={"SIGNOFF_REF27": "yes"})
            self.assertNotEqual(rc, 0)
            self.assertIn("not a number", err)

    def test_loop_param(self):
        args = ("loop", "cmfb1", "cmfb2", "ref", "--loop-param", "loop=main",
                "--loop-param", "cmfb1=cmfb", "--loop-param", "cmfb2=cmfb", "--loop-param", "ref=ref")
        with tempfile.TemporaryDirectory() as d:
            f, re, im = loop_record(two_pole(fc=3e3))
            write_wrdata(Path(d) / "stab_ref.txt", {"frequency": f, "ref_re": re, "ref_im": im})
            # the reference's loop alone
            rc, fig, err = run_post("post_stab.py", d, *args,
                                    env={"SIGNOFF_MAIN": "0", "SIGNOFF_CMFB": "0"})
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["fc_ref_hz"], 3e3, delta=10)
            self.assertNotIn("pm_loop_deg", fig)
            # a loop left in whose record is missing
            for env in ({"SIGNOFF_CMFB": "0"}, {"SIGNOFF_MAIN": "0"}, {}):
                rc, fig, err = run_post("post_stab.py", d, *args, env=env)
                self.assertNotEqual(rc, 0)
            rc, fig, err = run_post("post_stab.py", d, *args,
                                    env={"SIGNOFF_MAIN": "0", "SIGNOFF_CMFB": "0", "SIGNOFF_REF": "0"})
            self.assertNotEqual(rc, 0)
            self.assertIn("every loop is left out", err)
            rc, fig, err = run_post("post_stab.py", d, *args,
                                    env={"SIGNOFF_MAIN": "no", "SIGNOFF_CMFB": "0"})
            self.assertNotEqual(rc, 0)
            self.assertIn("not a number", err)
            rc, fig, err = run_post("post_stab.py", d, "loop", "--loop-param", "cmfb1=cmfb")
            self.assertNotEqual(rc, 0)


def startup_record(t_ramp, tau, gain=100.0, t_end=1.6e-3, imon_end=10e-6, seed=3,
                   t_release=None, vg0=5e-3, tau_vg=20e-6, vg_level=0.0, t_arrive=20e-6,
                   step=1e-6):
    t = uneven_time(t_end, step, seed)
    vdd = 3.3 * np.clip(t / t_ramp, 0, 1)
    t90 = 0.9 * t_ramp
    vin = 10e-3 + 2e-3 * np.sin(2 * np.pi * t / T)
    vout = gain * 10e-3 * (1 - np.exp(-np.clip(t - t90, 0, None) / tau)) + 0.2 * np.sin(2 * np.pi * t / T)
    imon = imon_end * (1 - np.exp(-t / 20e-6))
    t_release = t_ramp + 100e-6 if t_release is None else t_release
    hold = np.where(t < t_release, vdd, 0.0)
    holdi = np.where(t < t_release + 1e-6, vdd, 0.0)
    vgd = (vg0 * np.exp(-np.clip(t - t_release, 0, None) / tau_vg) + vg_level) * (t >= t_release)
    vgd = vgd + 0.01 * np.sin(2 * np.pi * t / T)
    vpins = 10e-3 * vdd / 3.3 * (t >= t_release + t_arrive)
    return {"time": t, "vdd": vdd, "vout": vout, "vin": vin, "imon": imon, "hold": hold, "vgd": vgd,
            "holdi": holdi, "vpins": vpins}


class PostStartup(unittest.TestCase):
    def test_worst_of_both_orders(self):
        for tau_fast, tau_slow, i_fast, i_slow in ((30e-6, 60e-6, 9e-6, 11e-6),
                                                   (60e-6, 30e-6, 11e-6, 9e-6)):
            with self.subTest(tau_fast=tau_fast), tempfile.TemporaryDirectory() as d:
                write_wrdata(Path(d) / "startup_fast.txt", startup_record(1e-6, tau_fast, imon_end=i_fast))
                write_wrdata(Path(d) / "startup_slow.txt", startup_record(1e-3, tau_slow, imon_end=i_slow))
                rc, fig, err = run_post("post_startup.py", d)
                self.assertEqual(rc, 0, err)
                self.assertAlmostEqual(fig["settle_fast_us"], 1e6 * tau_fast * math.log(100), delta=10)
                self.assertAlmostEqual(fig["settle_slow_us"], 1e6 * tau_slow * math.log(100), delta=10)
                self.assertEqual(fig["settle_us"], max(fig["settle_fast_us"], fig["settle_slow_us"]))
                self.assertAlmostEqual(fig["imon_fast_ua"], 1e6 * i_fast, delta=1e-3)
                self.assertAlmostEqual(fig["imon_slow_ua"], 1e6 * i_slow, delta=1e-3)
                self.assertAlmostEqual(fig["iref_min_ua"], 9.0, delta=1e-3)

    def test_release_both_orders(self):
        # 5 mV falling with 20 us, then 8 mV with 40 us: 1 mV is passed after 32 us and 83 us
        for fast, slow in (((5e-3, 20e-6), (8e-3, 40e-6)), ((8e-3, 40e-6), (5e-3, 20e-6))):
            with self.subTest(fast=fast), tempfile.TemporaryDirectory() as d:
                write_wrdata(Path(d) / "startup_fast.txt",
                             startup_record(1e-6, 30e-6, vg0=fast[0], tau_vg=fast[1], t_release=203e-6))
                write_wrdata(Path(d) / "startup_slow.txt",
                             startup_record(1e-3, 30e-6, vg0=slow[0], tau_vg=slow[1], t_release=1.1035e-3))
                rc, fig, err = run_post("post_startup.py", d)
                self.assertEqual(rc, 0, err)
                self.assertAlmostEqual(fig["release_settle_us"], 1e6 * 40e-6 * math.log(8), delta=10)
                first = 8e-3 * np.exp(-12e-6 / 40e-6)
                self.assertAlmostEqual(fig["release_vg_mv"], 1e3 * first, delta=1.5)
                self.assertGreater(fig["release_vg_mv"], 4.0)
                self.assertAlmostEqual(fig["release_peak_mv"], fig["release_vg_mv"], delta=0.01)

    def test_release_ends_with_holdi(self):
        # hold falls at 198 us, holdi ramps down from 200 us to 206 us and crosses 10 % at 205.4 us:
        # 4 mV of one polarity from 203 us to 210 us, 0.5 mV after, so the window from hold's fall
        # (200-210 us) reads 2.8 mV and the one after the release (210-220 us) 0.5 mV
        with tempfile.TemporaryDirectory() as d:
            for name, ramp in (("fast", 1e-6), ("slow", 1e-3)):
                w = startup_record(ramp, 30e-6, t_release=1.098e-3 if name == "slow" else 198e-6)
                t, t_hold = w["time"], (1.098e-3 if name == "slow" else 198e-6)
                t_fall = t_hold + 2e-6
                w["holdi"] = 3.3 * np.clip(1 - (t - t_fall) / 6e-6, 0, 1)
                w["vgd"] = np.where(t < t_hold + 5e-6, 0.0, np.where(t < t_hold + 12e-6, 4e-3, 0.5e-3))
                write_wrdata(Path(d) / f"startup_{name}.txt", w)
            rc, fig, err = run_post("post_startup.py", d)
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["release_vg_mv"], 0.5, delta=0.05)

    def test_release_never_settles(self):
        with tempfile.TemporaryDirectory() as d:
            write_wrdata(Path(d) / "startup_fast.txt", startup_record(1e-6, 30e-6, vg0=20e-3, tau_vg=0.1, step=0.1e-6))
            write_wrdata(Path(d) / "startup_slow.txt", startup_record(1e-3, 30e-6))
            rc, fig, err = run_post("post_startup.py", d)
            self.assertEqual(rc, 0, err)
            self.assertIn("virtual nodes: never settles", err)
            self.assertNotIn("release_settle_us", fig)
            self.assertAlmostEqual(fig["release_vg_mv"], 20.0, delta=0.1)
            self.assertIn("settle_us", fig)
            self.assertIn("fast ramp, charge that stays: decay fit: no r below 1 fits", err)
            self.assertNotIn("release_charge_mv", fig)

    def test_charge_both_orders(self):
        # decays by exp(-10/20) and exp(-10/15) a period towards +30 uV and -80 uV
        for fast, slow in (((3e-5, 20e-6), (-8e-5, 15e-6)), ((-8e-5, 15e-6), (3e-5, 20e-6))):
            with self.subTest(fast=fast), tempfile.TemporaryDirectory() as d:
                for name, ramp, (level, tau_vg) in (("fast", 1e-6, fast), ("slow", 1e-3, slow)):
                    write_wrdata(Path(d) / f"startup_{name}.txt",
                                 startup_record(ramp, 30e-6, vg0=2e-3, vg_level=level, tau_vg=tau_vg,
                                                step=0.1e-6))
                rc, fig, err = run_post("post_startup.py", d)
                self.assertEqual(rc, 0, err)
                self.assertAlmostEqual(fig["release_charge_mv"], 0.08, delta=0.002)
                self.assertAlmostEqual(fig["release_b_fast_mv"], 1e3 * fast[0], delta=0.002)
                self.assertAlmostEqual(fig["release_b_slow_mv"], 1e3 * slow[0], delta=0.002)
                self.assertAlmostEqual(fig["release_r"], math.exp(-10 / 15), delta=0.05)

    def test_charge_after_the_signal(self):
        # the signal reaches the pins 45 us after release, after a 1 mV bump from 20 us to 40 us that
        # must stay out of the fit, which sees 50 uV alone
        with tempfile.TemporaryDirectory() as d:
            for name, ramp in (("fast", 1e-6), ("slow", 1e-3)):
                w = startup_record(ramp, 30e-6, vg0=0.0, vg_level=5e-5, t_arrive=45e-6, step=0.1e-6)
                t = w["time"]
                t_release = ramp + 100e-6
                bump = (t > t_release + 20e-6) & (t < t_release + 40e-6)
                w["vgd"] = w["vgd"] + 1e-3 * bump
                write_wrdata(Path(d) / f"startup_{name}.txt", w)
            rc, fig, err = run_post("post_startup.py", d)
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["release_charge_mv"], 0.05, delta=0.001)
            # the bump fills two whole periods, so the largest mean is the bump on the level
            self.assertAlmostEqual(fig["release_peak_mv"], 1.05, delta=0.01)

    def test_charge_after_the_supply(self):
        # on the slow ramp holdi falls at 801 us, the signal reaches the pins at 821 us and the supply
        # reaches 99.9 % at 999 us: a 1 mV bump from 905 us to 990 us must stay out of the fit
        with tempfile.TemporaryDirectory() as d:
            write_wrdata(Path(d) / "startup_fast.txt",
                         startup_record(1e-6, 30e-6, vg0=0.0, vg_level=5e-5, step=0.1e-6))
            w = startup_record(1e-3, 30e-6, t_release=0.8e-3, vg0=0.0, vg_level=5e-5, step=0.1e-6)
            t = w["time"]
            w["vgd"] = w["vgd"] + 1e-3 * ((t > 905e-6) & (t < 990e-6))
            w["vpins"] = 10e-3 * (t >= 821e-6)
            write_wrdata(Path(d) / "startup_slow.txt", w)
            rc, fig, err = run_post("post_startup.py", d)
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["release_b_slow_mv"], 0.05, delta=0.001)
            self.assertAlmostEqual(fig["release_charge_mv"], 0.05, delta=0.001)

    def test_charge_record_too_short(self):
        with tempfile.TemporaryDirectory() as d:
            write_wrdata(Path(d) / "startup_fast.txt", startup_record(1e-6, 30e-6, t_arrive=1.445e-3))
            write_wrdata(Path(d) / "startup_slow.txt", startup_record(1e-3, 30e-6))
            rc, fig, err = run_post("post_startup.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("5 whole chop periods", err)
            self.assertNotIn("release_charge_mv", fig)
            self.assertIn("imon_fast_ua", fig)

    def test_hold_never_falls(self):
        with tempfile.TemporaryDirectory() as d:
            write_wrdata(Path(d) / "startup_fast.txt", startup_record(1e-6, 30e-6, t_release=1.0))
            write_wrdata(Path(d) / "startup_slow.txt", startup_record(1e-3, 30e-6))
            rc, fig, err = run_post("post_startup.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("falling edge", err)

    def test_never_settles(self):
        for gain in (30.0, -100.0, 200.0):
            with self.subTest(gain=gain), tempfile.TemporaryDirectory() as d:
                write_wrdata(Path(d) / "startup_fast.txt", startup_record(1e-6, 30e-6, gain=gain))
                write_wrdata(Path(d) / "startup_slow.txt", startup_record(1e-3, 30e-6))
                rc, fig, err = run_post("post_startup.py", d)
                self.assertEqual(rc, 0, err)
                self.assertIn("fast ramp: never settles", err)
                self.assertNotIn("settle_us", fig)
                self.assertIn("iref_min_ua", fig)

    def test_missing_ramp(self):
        with tempfile.TemporaryDirectory() as d:
            write_wrdata(Path(d) / "startup_fast.txt", startup_record(1e-6, 30e-6))
            rc, fig, err = run_post("post_startup.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("startup_slow.txt", err)
            self.assertNotIn("settle_us", fig)
            self.assertNotIn("iref_min_ua", fig)


def release_record(t_end, level, tau_vg=15e-6, t_release=190e-6, t_arrive=25e-6):
    t = uneven_time(t_end, 0.1e-6, seed=7)
    vdd = np.full_like(t, 3.3)
    vgd = (2e-3 * np.exp(-np.clip(t - t_release, 0, None) / tau_vg) + level) * (t >= t_release)
    vgd = vgd + 0.01 * np.sin(2 * np.pi * t / T)
    vin = np.where(t < t_release + t_arrive, 4e-5, 10e-3)
    return {"time": t, "vdd": vdd, "vgd": vgd, "holdi": np.where(t < t_release, 3.3, 0.0),
            "vin": vin}


class PostRelease(unittest.TestCase):
    def test_known_answer_both_signs(self):
        # the signal reaches the pins at 215 us, so the fit runs from 220 us
        for level in (5e-5, -1e-4):
            with self.subTest(level=level), tempfile.TemporaryDirectory() as d:
                write_wrdata(Path(d) / "release.txt", release_record(340e-6, level))
                rc, fig, err = run_post("post_release.py", d)
                self.assertEqual(rc, 0, err)
                self.assertAlmostEqual(fig["release_charge_mv"], 1e3 * abs(level), delta=0.002)
                self.assertAlmostEqual(fig["release_b_mv"], 1e3 * level, delta=0.002)
                self.assertAlmostEqual(fig["release_r"], math.exp(-10 / 15), delta=0.05)
                # the largest mean is the first whole period after holdi's fall, 200-210 us, of the
                # 2 mV decay from 190 us
                first = 2e-3 * 1.5 * (math.exp(-10 / 15) - math.exp(-20 / 15)) + level
                self.assertAlmostEqual(fig["release_peak_mv"], 1e3 * first, delta=0.01)

    def test_fit_waits_for_the_signal(self):
        # a 1 mV bump while the signal is still arriving at 245 us must stay out of the fit
        with tempfile.TemporaryDirectory() as d:
            w = release_record(400e-6, 5e-5, t_arrive=60e-6)
            t = w["time"]
            w["vgd"] = w["vgd"] + 1e-3 * ((t > 230e-6) & (t < 248e-6))
            write_wrdata(Path(d) / "release.txt", w)
            rc, fig, err = run_post("post_release.py", d)
            self.assertEqual(rc, 0, err)
            self.assertAlmostEqual(fig["release_b_mv"], 0.05, delta=0.002)

    def test_record_ends_too_soon(self):
        with tempfile.TemporaryDirectory() as d:
            write_wrdata(Path(d) / "release.txt", release_record(330e-6, 5e-5))
            rc, fig, err = run_post("post_release.py", d)
            self.assertEqual(rc, 0, err)
            self.assertIn("no fit", err)
            self.assertIn("need 340.0 us", err)
            self.assertNotIn("release_charge_mv", fig)
            self.assertIn("release_peak_mv", fig)
            # a record that ends within five periods of the signal's arrival has no peak
            write_wrdata(Path(d) / "release.txt", release_record(270e-6, 5e-5, t_arrive=45e-6))
            rc, fig, err = run_post("post_release.py", d)
            self.assertEqual(rc, 0, err)
            self.assertIn("before the bridge signal has arrived", err)
            self.assertNotIn("release_peak_mv", fig)
            # no signal at the pins yet
            write_wrdata(Path(d) / "release.txt", release_record(270e-6, 5e-5, t_arrive=100e-6))
            rc, fig, err = run_post("post_release.py", d)
            self.assertEqual(rc, 0, err)
            self.assertIn("no fit", err)
            self.assertEqual(fig, {})

    def test_undecided_and_missing(self):
        with tempfile.TemporaryDirectory() as d:
            # growing by e in 1 ms
            write_wrdata(Path(d) / "release.txt", release_record(420e-6, 5e-5, tau_vg=-1e-3))
            rc, fig, err = run_post("post_release.py", d)
            self.assertEqual(rc, 0, err)
            self.assertIn("no r below 1", err)
            self.assertNotIn("release_charge_mv", fig)
            (Path(d) / "release.txt").unlink()
            rc, fig, err = run_post("post_release.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("release.txt", err)
            self.assertEqual(fig, {})


def glitch_record(pp_a, pp_b):
    t = uneven_time(60e-6, 20e-9, seed=5)
    sq = np.sign(np.sin(2 * np.pi * t / T))
    return {"time": t, "fa": 0.9 + pp_a / 2 * sq, "fb": 0.9 - pp_b / 2 * sq}


class PostGlitch(unittest.TestCase):
    def test_worst_of_both_orders(self):
        for pp_a, pp_b in ((0.08, 0.40), (0.40, 0.08)):
            with self.subTest(pp_a=pp_a), tempfile.TemporaryDirectory() as d:
                write_wrdata(Path(d) / "glitch.txt", glitch_record(pp_a, pp_b))
                rc, fig, err = run_post("post_glitch.py", d)
                self.assertEqual(rc, 0, err)
                self.assertAlmostEqual(fig["fa_pp_mv"], 1e3 * pp_a, delta=0.5)
                self.assertAlmostEqual(fig["fb_pp_mv"], 1e3 * pp_b, delta=0.5)
                self.assertAlmostEqual(fig["fold_glitch_mv"], 400.0, delta=0.5)

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            rc, fig, err = run_post("post_glitch.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("glitch.txt", err)
            self.assertEqual(fig, {})
            rec = glitch_record(0.1, 0.1)
            rec["fb"][100] = np.nan
            write_wrdata(Path(d) / "glitch.txt", rec)
            rc, fig, err = run_post("post_glitch.py", d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(fig, {})
            rec = glitch_record(0.1, 0.1)
            short = {k: v[rec["time"] < 40e-6] for k, v in rec.items()}
            write_wrdata(Path(d) / "glitch.txt", short)
            rc, fig, err = run_post("post_glitch.py", d)
            self.assertNotEqual(rc, 0)
            self.assertIn("outside the record", err)


if __name__ == "__main__":
    unittest.main()
