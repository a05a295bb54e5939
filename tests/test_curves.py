import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import curves  # noqa: E402
from ccia.curves import CurveError  # noqa: E402
from ccia.waves import WaveError  # noqa: E402

# a run's folders are written afresh for each test run, so no run output is kept in the project
LOGS_TEXT = {
    "dc/tt_sample_1/run.log": "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                              "vo_0                =  1.0e-04 from=  1.4e-04 to=  1.6e-04\n"
                              "vos_uv = 1.5\ndrift_uv = 0.01\n",
    "dc/tt_sample_2/run.log": "vos_uv = -4.5\n",
    "dc/tt_sample_3/run.log": "vos_uv = 6\n",
    "dc/ss_cold_sample_1/run.log": "vos_uv = 1\n",
    "dc/ss_cold_sample_3/run.log": "vos_uv = 2\n",
    "dc/ff_hot_sample_1/run.log": "vos_uv = 1\n",
    "dc/ff_hot_sample_2/run.log": "drift_uv = 0.2\n",
    "ic/tt_temp_-55/run.log": "gm_ut_id = 0.40\n",
    "ic/tt_temp_27/run.log": "gm_ut_id = 0.39\n",
    "ic/tt_temp_125/run.log": "gm_ut_id = 0.37\n",
    "ic/ss_cold_temp_27/run.log": "gm_ut_id = 0.39\n",
    "logs/letter.log": "imon_ua = 1O.0\n",
    "logs/meas_only.log": "imon_ua  =  10.0 at= 3e-4\ncode_read = 16\n",
    "logs/nan.log": "imon_ua = nan\n",
    "logs/twice.log": "imon_ua = 10.0\nimon_ua = 10.1\n",
}

# model bench corners: triangle peak (mV), error (%), inject_na, inject_check_pct, ripple_ratio
CORNERS = {"tt": (10.0, 6.0, 100.0, -2.0, 200.0), "ss_cold": (8.0, -4.0, 92.5, -2.4, 160.0),
           "ff_hot": (12.0, 15.0, 110.3, -2.6, 240.0)}
F_CHOP = 100e3
QUIET_UNTIL = 52e-6


def triangle(t):
    """Unit triangle at the chop frequency: 0 at t = 0, +1 a quarter period later."""
    phase = (t * F_CHOP + 0.25) % 1.0
    return 1 - 4 * np.abs(phase - 0.5)


def ripple_record(peak_mv, inject_na, check_pct, rows=177):
    t = np.arange(rows) * 0.625e-6
    on = t > QUIET_UNTIL
    vout = -3e-3 + np.where(on, peak_mv, 0.05) * 1e-3 * triangle(t)
    # a triangle of peak p has the fundamental 8 p / pi^2, the printed square's 4 I / pi
    inject = np.where(on, inject_na * (1 + check_pct / 100) * math.pi / 2, 0.0) * 1e-9 * triangle(t)
    return t, vout, inject


def record_text(t, vout, inject):
    lines = [" " + " ".join(f"{n:<17s}" for n in ("time", "vout", "inject"))]
    lines += [" " + " ".join(f"{v: .10e}" for v in row) for row in zip(t, vout, inject)]
    return "\n".join(lines) + "\n"


def command_text(peak_mv, error_pct, inject_na, check_pct, ratio, **changes):
    tran = 8 * peak_mv / math.pi ** 2
    printed = {"gain_db": "39.9995", "ripple_err_pct": f"{error_pct:.3f}",
               "ripple_model_mv": f"{tran * (1 + error_pct / 100):.4f}", "ripple_tran_mv": f"{tran:.4f}",
               "ripple_quiet_mv": "0.04053", "ripple_ratio": f"{ratio:.1f}",
               "inject_na": f"{inject_na:.4f}", "inject_check_pct": f"{check_pct:.3f}", "cin_pf": "9.7936"}
    printed.update(changes)
    lines = ["model: model_whole 28.0 s", "model: model_ripple 44.9 s"]
    for name, value in printed.items():
        for text in value if isinstance(value, list) else [value]:
            if text is not None:
                lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


def write_run(root):
    for name, text in LOGS_TEXT.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    for corner, (peak, error, inject_na, check, ratio) in CORNERS.items():
        folder = root / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_text(peak, error, inject_na, check, ratio))
        (folder / "model_ripple.txt").write_text(record_text(*ripple_record(peak, inject_na, check)))

    # the tt run, each with one slip
    peak, error, inject_na, check, ratio = CORNERS["tt"]
    tran = 8 * peak / math.pi ** 2
    good = record_text(*ripple_record(peak, inject_na, check))
    t, vout, inject = ripple_record(peak, inject_na, check)
    bad = {
        "doubled": dict(ripple_tran_mv=f"{2 * tran:.4f}", ripple_err_pct="-47.000", ripple_ratio="400.0"),
        "swapped": dict(ripple_tran_mv=f"{tran * (1 + error / 100):.4f}",
                        ripple_model_mv=f"{tran:.4f}", ripple_err_pct="-5.660", ripple_ratio="212.0"),
        "error_sign": dict(ripple_err_pct=f"{-error:.3f}"),
        "no_model_figure": dict(ripple_model_mv=None),
        "printed_twice": dict(ripple_tran_mv=[f"{tran:.4f}", f"{tran:.4f}"]),
        "garbled_record": {}, "short_record": {}, "no_current": {}, "no_record": {},
    }
    records = {
        "garbled_record": good.replace(f"{inject[100]: .10e}", "1.2e-O7", 1),
        "short_record": "\n".join(good.splitlines()[:98]) + "\n",
        "no_current": record_text(t, vout, 0 * inject),
        "no_record": None,
    }
    for case, changes in bad.items():
        folder = root / "ripple_bad" / case
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(command_text(peak, error, inject_na, check, ratio, **changes))
        record = records.get(case, good)
        if record is not None:
            (folder / "model_ripple.txt").write_text(record)


_folder = tempfile.TemporaryDirectory()
RUN = Path(_folder.name) / "curves_run"
LOGS = RUN / "logs"
RIPPLE_BAD = RUN / "ripple_bad"


def setUpModule():
    write_run(RUN)


def tearDownModule():
    _folder.cleanup()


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
