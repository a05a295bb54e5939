import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import curves  # noqa: E402
from ccia.curves import CurveError  # noqa: E402

RUN = Path(__file__).resolve().parent / "cases" / "curves_run"
LOGS = RUN / "logs"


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


if __name__ == "__main__":
    unittest.main()
