import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import curves  # noqa: E402
from ccia.curves import CurveError  # noqa: E402
from ccia.waves import WaveError  # noqa: E402

RUN = Path(__file__).resolve().parent / "cases" / "curves_run"
LOGS = RUN / "logs"
RIPPLE_BAD = RUN / "ripple_bad"


class Figures(unittest.TestCase):
    def test_known_log(self):
        values = curves.figures(RUN / "dc" / "tt_sample_1" / "run.log")
        self.assertEqual(values, {"vos_uv": 1.5, "drift_uv": 0.01})

    def test_measure_lines_are_not_figures(self):
        self.assertEqual(curves.figures(LOGS / "meas_only.log"), {"code_read": 16.0})
        with self.assertRaisesRegex(CurveError, "no imon_ua"):
            curves.figure(LOGS / "meas_only.log", "imon_ua")

    def test_refused(self):
        for name, reason in (("twice.log", "printed twice"), ("letter.log", "reads '1O.0'"),
                             ("nan.log", "is nan"), ("absent.log", "cannot read")):
            with self.subTest(name), self.assertRaisesRegex(CurveError, reason):
                curves.figures(LOGS / name)


class Sweeps(unittest.TestCase):
    def test_sorted_by_value(self):
        runs = curves.swept(RUN / "ic", "tt", "temp")
        self.assertEqual([value for value, _ in runs], [-55.0, 27.0, 125.0])
        self.assertEqual([curves.figure(p / "run.log", "gm_ut_id") for _, p in runs], [0.40, 0.39, 0.37])

    def test_single_point_refused(self):
        with self.assertRaisesRegex(CurveError, "1 runs"):
            curves.swept(RUN / "ic", "ss_cold", "temp")

    def test_missing_folder_refused(self):
        with self.assertRaisesRegex(CurveError, "0 runs"):
            curves.swept(RUN / "imon", "tt", "code")


class Dies(unittest.TestCase):
    def test_known_spread(self):
        values = curves.die_figures(RUN / "dc", "tt", "vos_uv")
        self.assertEqual(list(values), [1.5, -4.5, 6.0])
        low, high = curves.three_sigma(values)
        sigma = math.sqrt(55.5 / 2)
        self.assertAlmostEqual(low, 1.0 - 3 * sigma, places=9)
        self.assertAlmostEqual(high, 1.0 + 3 * sigma, places=9)
        reversed_low, reversed_high = curves.three_sigma(values[::-1])
        self.assertAlmostEqual(reversed_low, low, places=9)
        self.assertAlmostEqual(reversed_high, high, places=9)

    def test_gap_in_samples_refused(self):
        with self.assertRaisesRegex(CurveError, r"\[1, 3\]"):
            curves.die_figures(RUN / "dc", "ss_cold", "vos_uv")

    def test_die_without_figure_refused(self):
        with self.assertRaisesRegex(CurveError, "ff_hot_sample_2.*no vos_uv"):
            curves.die_figures(RUN / "dc", "ff_hot", "vos_uv")

    def test_no_dies_refused(self):
        with self.assertRaisesRegex(CurveError, "no mismatch samples"):
            curves.die_figures(RUN / "ic", "tt", "vos_uv")
        with self.assertRaisesRegex(CurveError, "no such run folder"):
            curves.die_figures(RUN / "duty", "tt", "vos_uv")

    def test_one_die_refused(self):
        with self.assertRaisesRegex(CurveError, "no spread"):
            curves.three_sigma([2.0])
        with self.assertRaisesRegex(CurveError, "no spread"):
            curves.three_sigma([2.0, float("nan")])


class Ripple(unittest.TestCase):
    # each case's output is a triangle of known peak, whose fundamental is 8 peak / pi^2
    def test_known_corners(self):
        points = curves.ripple_corners(RUN / "model")
        self.assertEqual(list(points), ["tt", "ss_cold", "ff_hot"])
        for corner, peak, error, inject in (("tt", 10.0, 6.0, 100.0), ("ss_cold", 8.0, -4.0, 92.5),
                                            ("ff_hot", 12.0, 15.0, 110.3)):
            with self.subTest(corner):
                p = points[corner]
                tran = 8 * peak / math.pi ** 2
                self.assertAlmostEqual(p["tran_mv"], tran, delta=1e-4 * tran)
                self.assertAlmostEqual(p["model_mv"], tran * (1 + error / 100), delta=1e-4)
                self.assertAlmostEqual(p["error_pct"], error, delta=0.01)
                self.assertEqual(p["inject_na"], inject)
                self.assertAlmostEqual(p["window"], 90e-6, delta=1e-12)

    def test_model_above_and_below(self):
        points = curves.ripple_corners(RUN / "model")
        self.assertGreater(points["tt"]["model_mv"], points["tt"]["tran_mv"])
        self.assertLess(points["ss_cold"]["model_mv"], points["ss_cold"]["tran_mv"])

    def test_refused(self):
        for case, error, reason in (
                ("no_record", WaveError, "cannot read"),
                ("garbled_record", WaveError, "not a number"),
                ("doubled", CurveError, "record's fundamental"),
                ("swapped", CurveError, "record's fundamental"),
                ("short_record", CurveError, "record's fundamental"),
                ("error_sign", CurveError, "ripple_err_pct"),
                ("no_model_figure", CurveError, "no ripple_model_mv"),
                ("printed_twice", CurveError, "printed twice"),
                ("no_current", CurveError, "injected fundamental")):
            with self.subTest(case), self.assertRaisesRegex(error, reason):
                curves.ripple_corner(RIPPLE_BAD / case)

    def test_missing_corner_refused(self):
        with self.assertRaisesRegex(CurveError, "tt/command.log: cannot read"):
            curves.ripple_corners(RIPPLE_BAD)
        with self.assertRaisesRegex(CurveError, "no such run folder"):
            curves.ripple_corners(RUN / "no_model")


if __name__ == "__main__":
    unittest.main()
