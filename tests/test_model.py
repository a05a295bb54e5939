import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import model  # noqa: E402
from ccia.model import Corner, ModelError  # noqa: E402

VALUES = dict(f_ch=1e5, cin=10e-12, cfb=0.1e-12, cp=0.9e-12, gm1=100e-6, g_fold=2e-6, gm2=200e-6,
              cc=2e-12, r_zero=10e3, c_load=10e-12, r_source=1e3)
BASE = Corner(**VALUES)

# r_zero exactly 1/gm2 and a negligible load leave an ideal integrator
IDEAL = BASE._replace(r_zero=1 / BASE.gm2, c_load=1e-21)

# a strong zero and a strong load pole, so both factors count
SHAPED = BASE._replace(r_zero=500e3, c_load=200e-12, gm2=100e-6)


def clock(count, f_ch, rate):
    halves = np.floor(2 * np.arange(count) * f_ch / rate + 1e-9)
    return np.where(halves % 2 == 0, 1.0, -1.0)


def stage_response(c, w):
    """Per-side output over o1 current from the node equations of o1, the Cc-Rz midpoint and out."""
    s = 1j * w
    gz = 1 / c.r_zero
    y = np.array([[gz, -gz, 0],
                  [-gz, gz + s * c.cc, -s * c.cc],
                  [c.gm2, -s * c.cc, s * (c.cc + c.c_load)]])
    return np.linalg.solve(y, np.array([1.0, 0.0, 0.0]))[2]


def fundamental(period_samples):
    return 2 * abs(np.fft.fft(period_samples)[1]) / len(period_samples)


class Ripple(unittest.TestCase):
    samples = 4096

    def square(self, i_amp):
        return np.where(np.arange(self.samples) < self.samples // 2, i_amp, -i_amp)

    def test_closed_form_ideal(self):
        for f_ch in (1e5, 2.5e5):
            with self.subTest(f_ch=f_ch):
                c = IDEAL._replace(f_ch=f_ch)
                expected = 4 * 1e-6 / (math.pi ** 2 * f_ch * c.cc)
                self.assertAlmostEqual(model.ripple_amplitude(c, 1e-6) / expected, 1, delta=1e-3)

    def test_closed_form_shaped(self):
        c = SHAPED
        w = 2 * math.pi * c.f_ch
        zero = abs(1 + 1j * w * c.cc * (c.r_zero - 1 / c.gm2))
        pole = abs(1 + 1j * w * c.c_load / c.gm2)
        expected = 4 * 1e-6 / (math.pi ** 2 * c.f_ch * c.cc) * zero / pole
        self.assertAlmostEqual(model.ripple_amplitude(c, 1e-6) / expected, 1, delta=1e-9)
        ideal = c._replace(r_zero=1 / c.gm2, c_load=1e-21)
        self.assertLess(model.ripple_amplitude(c, 1e-6) / model.ripple_amplitude(ideal, 1e-6), 0.8)

    def test_integrated_square_ideal(self):
        # time domain: the square current integrated on Cc, a side, then the difference of the two sides
        for f_ch in (1e5, 2.5e5):
            with self.subTest(f_ch=f_ch):
                c = IDEAL._replace(f_ch=f_ch)
                dt = 1 / (f_ch * self.samples)
                side = np.cumsum(self.square(3e-6)) * dt / c.cc
                difference = 2 * (side - side.mean())
                measured = fundamental(difference)
                self.assertAlmostEqual(model.ripple_amplitude(c, 3e-6) / measured, 1, delta=0.01)

    def test_filtered_square_shaped(self):
        # frequency domain: every harmonic through the node equations, then the fundamental
        for c in (BASE, SHAPED, SHAPED._replace(f_ch=2.5e5)):
            with self.subTest(c=c):
                spectrum = np.fft.fft(self.square(3e-6))
                k = np.fft.fftfreq(self.samples, 1 / self.samples)
                response = np.array([0 if n == 0 else stage_response(c, 2 * math.pi * n * c.f_ch) for n in k])
                side = np.fft.ifft(spectrum * response)
                self.assertLess(np.max(np.abs(side.imag)), 1e-9 * np.max(np.abs(side.real)))
                measured = fundamental(2 * side.real)
                self.assertAlmostEqual(model.ripple_amplitude(c, 3e-6) / measured, 1, delta=0.01)

    def test_zero_current(self):
        self.assertEqual(model.ripple_amplitude(BASE, 0.0), 0.0)

    def test_refused(self):
        for i_amp in (-1e-6, math.nan, math.inf, "1e-6", None):
            with self.subTest(i_amp=i_amp), self.assertRaises(ModelError):
                model.ripple_amplitude(BASE, i_amp)
        with self.assertRaises(ModelError):
            model.ripple_amplitude(VALUES, 1e-6)
        with self.assertRaises(ModelError):
            model.ripple_amplitude(BASE._replace(cc=0.0), 1e-6)


class Gain(unittest.TestCase):
    def test_loop_gain(self):
        self.assertAlmostEqual(model.loop_gain(BASE, 110e3), 1000, delta=1e-9)
        self.assertAlmostEqual(model.loop_gain(BASE, -2.2e3j), -20j, delta=1e-12)

    def test_known_ratio_and_loop_gain(self):
        self.assertAlmostEqual(model.gain(BASE, 110e3), 100 * 1000 / 1001, delta=1e-9)
        self.assertAlmostEqual(model.gain(BASE, 110e3j), 100 * 1000 / abs(1 + 1000j), delta=1e-9)
        self.assertAlmostEqual(model.gain_db(BASE, 110e3), 20 * math.log10(100 * 1000 / 1001), delta=1e-9)
        self.assertAlmostEqual(model.gain(BASE, 1.1e3), 100 * 10 / 11, delta=1e-9)
        self.assertAlmostEqual(model.gain_db(BASE, 1e15), 40.0, delta=1e-6)

    def test_ratio_and_cp(self):
        c = BASE._replace(cfb=0.2e-12, cp=1.8e-12)
        self.assertAlmostEqual(model.loop_gain(c, 60e3), 1000, delta=1e-9)
        self.assertAlmostEqual(model.gain(c, 60e3), 50 * 1000 / 1001, delta=1e-9)

    def test_refused(self):
        for a_ol in (0, math.nan, complex(1, math.inf), "1e5", None, True):
            with self.subTest(a_ol=a_ol), self.assertRaises(ModelError):
                model.gain(BASE, a_ol)


class Offset(unittest.TestCase):
    zero = dict(dq_in=0.0, dq_fb=0.0, dq_demod=0.0, vos1=0.0, duty=0.5, dvth_cascode=0.0)

    # (cin + cfb + cp) / cin = 1.1 for the terms at ota1's input
    cases = {
        "input_chopper": (dict(dq_in=1e-15), 2e-7),
        "feedback_chopper": (dict(dq_fb=1e-14), 1e-7),
        "demodulator": (dict(dq_demod=1e-15), 2.2e-6),
        "duty": (dict(vos1=1e-3, duty=0.501), 2.2e-6),
        "cascode": (dict(dvth_cascode=1e-3), 2.2e-5),
    }

    def test_each_term_alone_with_sign(self):
        for name, (change, expected) in self.cases.items():
            for sign in (1, -1):
                with self.subTest(name, sign=sign):
                    args = dict(self.zero)
                    args.update({k: (v if k == "duty" else sign * v) for k, v in change.items()})
                    terms = model.offset_terms(BASE, **args)
                    self.assertEqual(set(terms), set(self.cases))
                    self.assertAlmostEqual(terms[name] / (sign * expected), 1, delta=1e-9)
                    for other, value in terms.items():
                        if other != name:
                            self.assertEqual(value, 0.0)

    def test_duty_below_half(self):
        terms = model.offset_terms(BASE, 0.0, 0.0, 0.0, 1e-3, 0.499, 0.0)
        self.assertAlmostEqual(terms["duty"] / -2.2e-6, 1, delta=1e-9)
        self.assertEqual(model.offset_terms(BASE, 0.0, 0.0, 0.0, 1e-3, 0.5, 0.0)["duty"], 0.0)

    def test_total_and_rss(self):
        terms = {"a": 3e-6, "b": -4e-6}
        self.assertAlmostEqual(model.offset_total(terms), -1e-6, delta=1e-15)
        self.assertAlmostEqual(model.offset_rss(terms), 5e-6, delta=1e-15)
        terms = model.offset_terms(BASE, 1e-15, 1e-14, -1e-15, 1e-3, 0.501, 1e-3)
        self.assertAlmostEqual(model.offset_total(terms), 2e-7 + 1e-7 - 2.2e-6 + 2.2e-6 + 2.2e-5, delta=1e-15)

    def test_refused(self):
        for change in (dict(duty=0.0), dict(duty=1.0), dict(dq_in=math.nan), dict(vos1="1m"),
                       dict(dvth_cascode=math.inf), dict(dq_fb=None)):
            args = dict(self.zero)
            args.update(change)
            with self.subTest(change), self.assertRaises(ModelError):
                model.offset_terms(BASE, **args)
        for terms in ({}, {"a": math.nan}, {"a": "1"}, [1e-6]):
            with self.subTest(terms=terms), self.assertRaises(ModelError):
                model.offset_total(terms)
            with self.subTest(terms=terms), self.assertRaises(ModelError):
                model.offset_rss(terms)


class Spectrum(unittest.TestCase):
    rate = 1e6

    def test_white_level(self):
        sigma = 1e-6
        record = np.random.default_rng(5).normal(0, sigma, 200_000)
        freq, density = model.spectrum(record, self.rate, 1024)
        self.assertAlmostEqual(freq[0], self.rate / 1024, delta=1e-9)
        self.assertAlmostEqual(freq[-1], self.rate / 2, delta=1e-9)
        self.assertAlmostEqual(np.mean(density ** 2) / (2 * sigma ** 2 / self.rate), 1, delta=0.02)

    def test_sine_power(self):
        segment = 1024
        f0 = 100 * self.rate / segment
        t = np.arange(16 * segment) / self.rate
        freq, density = model.spectrum(0.3 + 2e-3 * np.sin(2 * math.pi * f0 * t), self.rate, segment)
        peak = np.abs(freq - f0) <= 1.5 * self.rate / segment
        power = np.sum(density[peak] ** 2) * self.rate / segment
        self.assertAlmostEqual(power / (2e-3 ** 2 / 2), 1, delta=0.01)
        self.assertAlmostEqual(freq[np.argmax(density)], f0, delta=1e-6)

    def test_refused(self):
        record = np.zeros(4096)
        garbled = record.copy()
        garbled[7] = np.nan
        cases = {
            "short": (record[:100], self.rate, 1024),
            "nan": (garbled, self.rate, 1024),
            "zero rate": (record, 0.0, 1024),
            "tiny segment": (record, self.rate, 4),
            "float segment": (record, self.rate, 1024.0),
            "two rows": (record.reshape(2, -1), self.rate, 512),
            "text": (["a"] * 4096, self.rate, 1024),
        }
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(ModelError):
                model.spectrum(*args)


class Noise(unittest.TestCase):
    white = 20e-9
    corner = 5e3
    rate = 1e6

    def record(self, seed=7, seconds=0.5, corner=None):
        corner = self.corner if corner is None else corner
        return model.output_record(BASE, 1e9, seconds, self.rate, seed, self.white, corner, 0.0, 0.0)

    def test_exact_density(self):
        freq = np.logspace(0, 5, 51)
        density = self.white * np.sqrt(1 + self.corner / freq)
        white, corner = model.fit_noise(freq, density)
        self.assertAlmostEqual(white / self.white, 1, delta=1e-9)
        self.assertAlmostEqual(corner / self.corner, 1, delta=1e-9)

    def test_white_only(self):
        freq = np.linspace(1e3, 1e5, 20)
        white, corner = model.fit_noise(freq, np.full_like(freq, self.white))
        self.assertAlmostEqual(white / self.white, 1, delta=1e-9)
        self.assertAlmostEqual(corner, 0, delta=1e-6)

    def test_held_from_record(self):
        # demodulating the record again undoes the chop and leaves the held noise, gain aside
        record = self.record()
        held = record * clock(record.size, BASE.f_ch, self.rate) / model.gain(BASE, 1e9)
        freq, density = model.spectrum(held, self.rate, 2048)
        keep = freq <= 100e3
        white, corner = model.fit_noise(freq[keep], density[keep])
        self.assertAlmostEqual(white / self.white, 1, delta=0.02)
        self.assertAlmostEqual(corner / self.corner, 1, delta=0.10)

    def test_chopped_from_record(self):
        corner = 20e3
        record = self.record(corner=corner) / model.gain(BASE, 1e9)
        freq, density = model.spectrum(record, self.rate, 2048)
        keep = freq <= 50e3
        expected = model.noise_density(freq[keep], self.white, corner, BASE.f_ch)
        self.assertAlmostEqual(np.mean(density[keep] ** 2 / expected ** 2), 1, delta=0.02)
        held = model.noise_density(freq[keep], self.white, corner, BASE.f_ch, chopped=False)
        self.assertLess(np.mean(density[keep][:5] / held[:5]), 0.3)

        low = freq <= 10e3
        white, fitted_corner = model.fit_noise(freq[low], density[low])
        floor = self.white * math.sqrt(1 + sum(8 / (math.pi ** 2 * n ** 3) * corner / BASE.f_ch
                                               for n in range(1, 100, 2)))
        self.assertAlmostEqual(floor / self.white, 1.082, delta=0.001)
        self.assertAlmostEqual(white / floor, 1, delta=0.02)
        self.assertLess(fitted_corner, 0.05 * corner)

    def test_density_formulas(self):
        held = model.noise_density([100.0, 5e3], self.white, self.corner, BASE.f_ch, chopped=False)
        np.testing.assert_allclose(held, self.white * np.sqrt([51.0, 2.0]), rtol=1e-12)
        baseband = model.noise_density([1e-3], self.white, self.corner, BASE.f_ch)[0]
        floor = self.white * math.sqrt(1 + sum(8 / (math.pi ** 2 * n ** 3) * self.corner / BASE.f_ch
                                               for n in range(1, 100, 2)))
        self.assertAlmostEqual(baseband / floor, 1, delta=1e-6)
        near_line = model.noise_density([99e3], self.white, self.corner, BASE.f_ch)[0]
        line = BASE.f_ch * np.arange(1, 100, 2)
        folded = np.sum(4 / (math.pi * line / BASE.f_ch) ** 2 * (1 / np.abs(line - 99e3) + 1 / (line + 99e3)))
        self.assertAlmostEqual(near_line / (self.white * math.sqrt(1 + self.corner * folded)), 1, delta=1e-9)
        self.assertGreater(near_line, 1.6 * baseband)
        self.assertEqual(model.noise_density([1e3], self.white, 0.0, BASE.f_ch)[0], self.white)

    def test_fit_refused(self):
        freq = np.logspace(2, 5, 10)
        density = self.white * np.sqrt(1 + self.corner / freq)
        unsorted = freq.copy()
        unsorted[[3, 4]] = unsorted[[4, 3]]
        repeated = freq.copy()
        repeated[4] = repeated[3]
        cases = {
            "three points": (freq[:3], density[:3]),
            "nan": (freq, np.where(freq == freq[2], np.nan, density)),
            "inf": (np.where(freq == freq[2], np.inf, freq), density),
            "zero density": (freq, np.where(freq == freq[2], 0.0, density)),
            "negative frequency": (freq - freq[1], density),
            "unsorted": (unsorted, density),
            "repeated": (repeated, density),
            "unequal": (freq, density[:-1]),
            "text": (freq, ["x"] * 10),
            "two rows": (freq.reshape(2, 5), density.reshape(2, 5)),
            "pure 1/f squared": (freq, 1e-3 / freq),
        }
        for name, (f, d) in cases.items():
            with self.subTest(name), self.assertRaises(ModelError):
                model.fit_noise(f, d)

    def test_density_refused(self):
        for args in (([0.0], self.white, self.corner, 1e5), ([np.nan], self.white, self.corner, 1e5),
                     ([1e3], -1e-9, self.corner, 1e5), ([1e3], self.white, self.corner, 0.0),
                     ([1e5], self.white, self.corner, 1e5)):
            with self.subTest(args=args), self.assertRaises(ModelError):
                model.noise_density(*args)


class Record(unittest.TestCase):
    def test_same_seed_same_record(self):
        args = (BASE, 1e5, 2e-3, 2e6)
        first = model.output_record(*args, 11, 20e-9, 5e3, 1e-6, 1e-7)
        again = model.output_record(*args, 11, 20e-9, 5e3, 1e-6, 1e-7)
        other = model.output_record(*args, 12, 20e-9, 5e3, 1e-6, 1e-7)
        self.assertEqual(first.size, 4000)
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.allclose(first, other))

    def test_offset_only(self):
        record = model.output_record(BASE, 110e3, 1e-3, 2e6, 1, 0.0, 0.0, 5e-6, 0.0)
        np.testing.assert_allclose(record, 5e-6 * 100 * 1000 / 1001, rtol=1e-12)

    def test_ripple_only(self):
        for c in (IDEAL, SHAPED):
            with self.subTest(c=c):
                per_chop = 64
                record = model.output_record(c, 1e9, 10 / c.f_ch, per_chop * c.f_ch, 1, 0.0, 0.0, 0.0, 2e-7)
                self.assertEqual(record.size, 10 * per_chop)
                measured = 2 * abs(np.fft.rfft(record)[10]) / record.size
                self.assertAlmostEqual(measured / model.ripple_amplitude(c, 2e-7), 1, delta=0.01)
                self.assertAlmostEqual(np.mean(record), 0, delta=1e-6 * np.max(record))

        # the difference rises while CLK is high: lowest at the rising edge, highest at the falling one
        record = model.output_record(IDEAL, 1e9, 10 / IDEAL.f_ch, 64 * IDEAL.f_ch, 1, 0.0, 0.0, 0.0, 2e-7)
        triangle = 2e-7 / (2 * IDEAL.f_ch * IDEAL.cc)
        self.assertAlmostEqual(record[0] / triangle, -1, delta=0.05)
        self.assertAlmostEqual(record[32] / triangle, 1, delta=0.05)
        self.assertGreater(record[16], record[8])

    def test_refused(self):
        good = dict(c=BASE, a_ol=1e5, seconds=1e-3, rate=2e6, seed=1, white=20e-9, corner=5e3, vos=0.0,
                    i_ripple=1e-7)
        changes = (dict(rate=0.9e6), dict(seconds=5e-6), dict(seconds=0.0), dict(seed=None),
                   dict(seed=1.0), dict(seed=-1), dict(seed=True), dict(white=-1e-9), dict(corner=math.nan),
                   dict(vos=math.inf), dict(i_ripple=-1e-7), dict(a_ol=0.0), dict(c=VALUES))
        for change in changes:
            args = dict(good)
            args.update(change)
            with self.subTest(change), self.assertRaises(ModelError):
                model.output_record(**args)


class Parameters(unittest.TestCase):
    def test_accepted(self):
        c = model.corner_from_dict(dict(VALUES, cc=np.float64(2e-12), gm1=1))
        self.assertEqual(c, BASE._replace(gm1=1.0))
        self.assertIsInstance(c.gm1, float)

    def test_refused(self):
        missing = dict(VALUES)
        del missing["cp"]
        cases = {
            "missing": missing,
            "unknown": dict(VALUES, cpar=1e-12),
            "text": dict(VALUES, gm2="200u"),
            "numeric text": dict(VALUES, gm2="2e-4"),
            "none": dict(VALUES, cc=None),
            "bool": dict(VALUES, r_zero=True),
            "nan": dict(VALUES, cin=math.nan),
            "inf": dict(VALUES, c_load=math.inf),
            "minus inf": dict(VALUES, r_source=-math.inf),
            "zero": dict(VALUES, cfb=0.0),
            "negative": dict(VALUES, g_fold=-1e-6),
            "complex": dict(VALUES, f_ch=1e5 + 0j),
            "not a mapping": list(VALUES.items()),
        }
        for name, values in cases.items():
            with self.subTest(name), self.assertRaises(ModelError):
                model.corner_from_dict(values)

    def test_corner_checked_in_use(self):
        for bad in (BASE._replace(cin=0.0), BASE._replace(gm2=math.nan), BASE._replace(cp=-1e-12)):
            with self.subTest(bad=bad), self.assertRaises(ModelError):
                model.gain(bad, 1e5)


if __name__ == "__main__":
    unittest.main()
