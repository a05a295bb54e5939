import importlib.util
import io
import math
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "python"))

from ccia import model, model_long  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.BenchError

T = 1 / bench.F_CH
W = 2 * math.pi * bench.F_CH


class Figures(unittest.TestCase):
    TEXT = "note: x\ngain_db = 39.95\nloop_re = -1.5e+04\nloop_im = 3.2e2\n"

    def test_known(self):
        v = bench.figures(self.TEXT, ["gain_db", "loop_re", "loop_im"], "run")
        self.assertEqual(v, {"gain_db": 39.95, "loop_re": -15000.0, "loop_im": 320.0})
        self.assertEqual(bench.phasor(v, "loop"), complex(-15000.0, 320.0))

    def test_refused(self):
        cases = {
            "missing": self.TEXT.replace("gain_db = 39.95\n", ""),
            "twice": self.TEXT + "gain_db = 40.1\n",
            "nan": self.TEXT.replace("39.95", "nan"),
            "inf": self.TEXT.replace("39.95", "inf"),
            "text": self.TEXT.replace("39.95", "gain_db"),
            "two points": self.TEXT.replace("39.95", "39.9.5"),
            "unit": self.TEXT.replace("39.95", "39.95dB"),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(BenchError):
                bench.figures(text, ["gain_db"], "run")


class Switch(unittest.TestCase):
    def test_values(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_TRANSIENT", None)
            self.assertTrue(bench.switch("transient", 1))
            self.assertFalse(bench.switch("transient", 0))
            for text, want in (("0", False), ("1", True), ("1.0", True), ("0.0", False)):
                os.environ["SIGNOFF_TRANSIENT"] = text
                self.assertEqual(bench.switch("transient", 1), want)
            for text in ("2", "yes", "-1", "0.5"):
                os.environ["SIGNOFF_TRANSIENT"] = text
                with self.subTest(text), self.assertRaises(BenchError):
                    bench.switch("transient", 1)

    def test_scale(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_INJECT", None)
            self.assertEqual(bench.scale("inject", 1, 4), 1.0)
            for text, want in (("2", 2.0), ("0.5", 0.5), ("4", 4.0)):
                os.environ["SIGNOFF_INJECT"] = text
                self.assertEqual(bench.scale("inject", 1, 4), want)
            for text in ("0", "-2", "4.5", "two", "nan", "inf"):
                os.environ["SIGNOFF_INJECT"] = text
                with self.subTest(text), self.assertRaises(BenchError):
                    bench.scale("inject", 1, 4)

    def test_supply(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "3.3"}):
            self.assertEqual(bench.supply(), 3.3)
        for text in ("", "3,3", "nan", "33"):
            with self.subTest(text), mock.patch.dict(os.environ, {"SIGNOFF_VDD": text}):
                with self.assertRaises(BenchError):
                    bench.supply()


class InstanceParameters(unittest.TestCase):
    def test_continuation_and_case(self):
        path = CASES / "model_instances.spice"
        self.assertEqual(bench.instance_parameters(path, "Xchin"), "wn=14u wp=24u ngn=4 ngp=6")
        self.assertEqual(bench.instance_parameters(path, "xchfb"), "wn=1u wp=2u ngn=1 ngp=1")

    def test_refused(self):
        path = CASES / "model_instances.spice"
        for name in ("Xnone", "Xtwice", "Xplain"):
            with self.subTest(name), self.assertRaises(BenchError):
                bench.instance_parameters(path, name)
        with self.assertRaises(BenchError):
            bench.instance_parameters(CASES / "no_such.spice", "Xchin")

    def test_core_choppers(self):
        chin = bench.instance_parameters(ROOT / "cells/core.spice", "Xchin")
        chfb = bench.instance_parameters(ROOT / "cells/core.spice", "Xchfb")
        self.assertIn("wn=", chin)
        self.assertNotEqual(chin, chfb)


def virtual_node(cin, cfb, cp, g=1e-4, omega=W):
    """ac solutions of one side's virtual node for the three runs of the core deck."""
    side = g + 1j * omega * (cin + cfb + cp)
    probe = 2 / side
    drive_in = 0.98 - 0.03j
    drive_fb = -1.01 + 0.02j
    g_in = 1j * omega * cin * drive_in / side
    g_fb = 1j * omega * cfb * drive_fb / side
    return probe, g_in, drive_in, g_fb, drive_fb


class Capacitances(unittest.TestCase):
    def test_known(self):
        cin, cfb, cp = bench.capacitances(W, *virtual_node(9.7e-12, 97e-15, 1.2e-12))
        self.assertAlmostEqual(cin / 9.7e-12, 1.0, places=9)
        self.assertAlmostEqual(cfb / 97e-15, 1.0, places=9)
        self.assertAlmostEqual(cp / 1.2e-12, 1.0, places=9)

    def test_two_feedback_units(self):
        one = bench.capacitances(W, *virtual_node(9.7e-12, 97e-15, 1.2e-12))
        two = bench.capacitances(W, *virtual_node(9.7e-12, 194e-15, 1.2e-12))
        self.assertAlmostEqual(two[1] / one[1], 2.0, places=9)
        self.assertAlmostEqual(two[0] / one[0], 1.0, places=9)

    def test_refused(self):
        probe, g_in, drive_in, g_fb, drive_fb = virtual_node(9.7e-12, 97e-15, 1.2e-12)
        cases = {
            "zero probe": (0, g_in, drive_in, g_fb, drive_fb),
            "zero drive": (probe, g_in, 0, g_fb, drive_fb),
            "input swapped in sign": (probe, -g_in, drive_in, g_fb, drive_fb),
            "feedback larger than all": (probe, g_in, drive_in, 20 * g_fb, drive_fb),
            "nan": (probe, complex(math.nan, 0), drive_in, g_fb, drive_fb),
        }
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(BenchError):
                bench.capacitances(W, *args)


class SmallSignal(unittest.TestCase):
    def test_pair_gm_both_signs(self):
        v = 3e-3 - 1e-4j
        for sign in (1, -1):
            self.assertAlmostEqual(bench.pair_gm(v, sign * 150e-6 * v / 2), 150e-6, places=12)
        with self.assertRaises(BenchError):
            bench.pair_gm(0, 1e-6)

    def test_fold_conductance(self):
        g, gm_c, c = 1.2e-6, 60e-6, 200e-15
        y = g + gm_c + 1j * 2 * math.pi * 1e3 * c
        v = 1 / y
        cascode = g * v + 1j * 2 * math.pi * 1e3 * c * v - 1
        for sign in (1, -1):
            with self.subTest(sign=sign):
                self.assertAlmostEqual(bench.fold_conductance(v, sign * cascode), g, delta=1e-12)
        for name, short in (("no current to the cascode", 0.2), ("fold node conducts back", 1.0 + v * 1e-6)):
            with self.subTest(name), self.assertRaises(BenchError):
                bench.fold_conductance(v, short)

    def test_driver_gm(self):
        v = -0.5 + 0j
        out = -60e-6 * v + 1j * 2 * math.pi * 1e3 * 20e-12 * v
        self.assertAlmostEqual(bench.driver_gm(v, out), 60e-6, places=12)
        self.assertAlmostEqual(bench.driver_gm(-v, -out), 60e-6, places=12)
        with self.assertRaises(BenchError):
            bench.driver_gm(v, -out)

    def test_miller_branch(self):
        r, cc = 130e3, 20e-12
        z = r + 1 / (1j * W * cc)
        v = 0.5 - 0.1j
        got = bench.miller_branch(W, v, v / z)
        self.assertAlmostEqual(got[0] / r, 1.0, places=9)
        self.assertAlmostEqual(got[1] / cc, 1.0, places=9)
        double = bench.miller_branch(W, v, v / (r + 1 / (1j * W * 2 * cc)))
        self.assertAlmostEqual(double[1] / cc, 2.0, places=9)
        with self.assertRaises(BenchError):
            bench.miller_branch(W, v, -v / z)
        with self.assertRaises(BenchError):
            bench.miller_branch(W, v, 0)

    def test_forward_gain_sign(self):
        self.assertEqual(bench.forward_gain(-2e4 + 10j, 0.009 + 0.001j), 2e4 - 10j)
        self.assertEqual(bench.forward_gain(2e4 + 10j, -0.009 + 0.001j), 2e4 + 10j)
        with self.assertRaises(BenchError):
            bench.forward_gain(0, 0.01)


def phases(t, dead=20e-9, first=T / 4, rise=2e-9):
    """p1 on from dead after each rising CLK edge to the falling one, p2 likewise from the falling edge."""
    def phase(start):
        x = (t - start - dead) % T
        return 3.3 * np.clip(np.minimum(x / rise, (T / 2 - dead - x) / rise), 0, 1)
    return phase(first), phase(first + T / 2)


def running(t, steps):
    """A running charge that steps by q at each (time, q)."""
    q = np.zeros_like(t)
    for when, size in steps:
        q += size * 0.5 * (1 + np.tanh((t - when) / 2e-9))
    return q


class Charges(unittest.TestCase):
    def setUp(self):
        edges = T / 4 + T / 2 * np.arange(8)
        dense = np.concatenate([np.linspace(e - 1e-7, e + 1e-7, 400) for e in edges])
        self.t = np.unique(np.concatenate([np.linspace(0, 3.75 * T, 600), dense[dense < 3.75 * T]]))
        self.first = 1.25 * T

    def test_windows(self):
        np.testing.assert_allclose(bench.edge_windows(bench.F_CH, self.first, 4) / T,
                                   [1.0, 1.5, 2.0, 2.5, 3.0])

    def test_dead_times(self):
        p1, p2 = phases(self.t, dead=20e-9)
        spans = bench.dead_times(self.t, p1, p2, 1.65, bench.F_CH, self.first, 4)
        for k, (off, on) in enumerate(spans):
            edge = self.first + k * T / 2
            self.assertAlmostEqual((off - edge) * 1e9, -1.0, delta=0.05)
            self.assertAlmostEqual((on - edge) * 1e9, 21.0, delta=0.05)

    def test_overlap_refused(self):
        p1, p2 = phases(self.t, dead=-10e-9)
        with self.assertRaisesRegex(BenchError, "before the old one is off"):
            bench.dead_times(self.t, p1, p2, 1.65, bench.F_CH, self.first, 4)

    def test_swapped_phases_refused(self):
        p1, p2 = phases(self.t)
        with self.assertRaises(ValueError):
            bench.dead_times(self.t, p2, p1, 1.65, bench.F_CH, self.first, 4)

    def test_charge_in_the_dead_time(self):
        p1, p2 = phases(self.t, dead=20e-9)
        spans = bench.dead_times(self.t, p1, p2, 1.65, bench.F_CH, self.first, 4)
        edges = [T / 4 + k * T / 2 for k in range(8)]
        # 2 fC (P) and 1.5 fC (N) out at each turn-off, back after the turn-on
        q_p = running(self.t, [(e + 8e-9, 2e-15) for e in edges] + [(e + 40e-9, -2e-15) for e in edges])
        q_n = running(self.t, [(e + 8e-9, 1.5e-15) for e in edges] + [(e + 40e-9, -1.5e-15) for e in edges])
        dq, q = bench.charge_between(self.t, q_p, q_n, spans, "in")
        self.assertAlmostEqual(dq / 0.5e-15, 1.0, delta=1e-3)
        self.assertAlmostEqual(q / 2e-15, 1.0, delta=1e-3)
        swapped, _ = bench.charge_between(self.t, q_n, q_p, spans, "in")
        self.assertAlmostEqual(swapped / dq, -1.0, delta=1e-9)
        whole = bench.edge_windows(bench.F_CH, self.first, 4)
        net, _ = bench.charge_between(self.t, q_p, q_n, np.column_stack([whole[:-1], whole[1:]]), "in")
        self.assertLess(abs(net), 1e-3 * abs(dq))

    def test_refused(self):
        q = running(self.t, [(T, 1e-15)])
        spans = [(1.25 * T, 1.26 * T)]
        bad = q.copy()
        bad[5] = np.nan
        cases = {
            "nan": (self.t, bad, q, spans),
            "unequal": (self.t, q[:-1], q, spans),
            "backwards": (self.t[::-1], q, q, spans),
            "past the end": (self.t, q, q, [(3.7 * T, 3.8 * T)]),
            "no spans": (self.t, q, q, []),
        }
        for name, args in cases.items():
            with self.subTest(name), self.assertRaises(BenchError):
                bench.charge_between(*args, "in")


class Square(unittest.TestCase):
    def test_known_points(self):
        points = bench.square_pwl(10e-6, 52.5e-6, 71e-6, 0.2, 5e-9)
        self.assertEqual(points[:3], [(0.0, 0.0), (52.5e-6, 0.0), (52.5e-6 + 5e-9, 0.2)])
        edges = [t for t, _ in points[3::2]]
        np.testing.assert_allclose(edges, [55e-6, 60e-6, 65e-6, 70e-6], rtol=1e-12)
        levels = [v for _, v in points[2:]]
        self.assertEqual(levels, [0.2, 0.2, -0.2, -0.2, 0.2, 0.2, -0.2, -0.2, 0.2])

    def test_start_in_a_low_half(self):
        points = bench.square_pwl(10e-6, 57.5e-6, 62e-6, 0.2, 5e-9)
        self.assertEqual(points[2][1], -0.2)
        self.assertEqual(points[-1][1], 0.2)

    def test_refused(self):
        with self.assertRaises(BenchError):
            bench.square_pwl(10e-6, 5e-6, 1e-6, 0.2, 5e-9)
        with self.assertRaises(BenchError):
            bench.square_pwl(10e-6, 1e-6, 5e-6, 0.2, 5e-6)

    def test_injection_strings(self):
        text = bench.injection_lines(bench.square_pwl(T, 0.25 * T, 2 * T, 0.2, 5e-9))
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("vinj jp0 jn pwl(0 0 "))
        self.assertEqual(lines[1], "vimeas jpe o1p 0")
        rppd = [line.split() for line in lines if " rppd " in line]
        self.assertEqual(len(rppd), 2 * bench.INJECT_SEGMENTS)
        nodes = [n for words in rppd for n in words[1:3]]
        for node in ("jpe", "o1n", "jp0", "jn"):
            self.assertEqual(nodes.count(node), 1, node)
        inner = [n for n in nodes if n not in ("jpe", "o1n", "jp0", "jn")]
        self.assertTrue(all(inner.count(n) == 2 for n in inner))


def triangle(t, peak):
    x = (t / T) % 1.0
    return peak * np.where(x < 0.5, 4 * x - 1, 3 - 4 * x)


def ripple_record(quiet_peak=0.1e-3, peak=15e-3, growth=0.0):
    t = np.linspace(0, (bench.SETTLE_FROM + 2 * bench.WINDOW_PERIODS) * T, 6000)
    start = (bench.INJECT_AT + 0.25) * T
    scale = np.where(t < start, 0.0, peak * (1 + growth * (t - start) / T))
    return t, 2e-3 + triangle(t, quiet_peak) + triangle(t, 1.0) * scale


class Ripple(unittest.TestCase):
    def test_known(self):
        t, v = ripple_record()
        ripple, quiet = bench.ripple_figures(t, v, bench.F_CH)
        self.assertAlmostEqual(ripple, 8 * 15.1e-3 / math.pi ** 2, delta=1e-6)
        self.assertAlmostEqual(quiet, 8 * 0.1e-3 / math.pi ** 2, delta=1e-7)
        t2, v2 = ripple_record(peak=30e-3)
        self.assertAlmostEqual(bench.ripple_figures(t2, v2, bench.F_CH)[0] / ripple, 30.1 / 15.1, delta=1e-4)

    def test_unsettled(self):
        with self.assertRaisesRegex(BenchError, "still moves"):
            bench.ripple_figures(*ripple_record(growth=0.05), bench.F_CH)

    def test_buried(self):
        with self.assertRaisesRegex(BenchError, "less than"):
            bench.ripple_figures(*ripple_record(quiet_peak=1e-3), bench.F_CH)

    def test_short_or_garbled(self):
        t, v = ripple_record()
        keep = t < 0.9 * t[-1]
        with self.assertRaises(ValueError):
            bench.ripple_figures(t[keep], v[keep], bench.F_CH)
        v[100] = np.inf
        with self.assertRaises(ValueError):
            bench.ripple_figures(t, v, bench.F_CH)

    def test_injection_fundamental(self):
        t = np.linspace(0, (bench.SETTLE_FROM + 2 * bench.WINDOW_PERIODS) * T, 20001)
        square = np.where((t / T) % 1.0 < 0.5, 100e-9, -100e-9)
        self.assertAlmostEqual(bench.injection_fundamental(t, square, bench.F_CH), 400e-9 / math.pi,
                               delta=0.5e-9)


class Noise(unittest.TestCase):
    def test_band(self):
        f, d = bench.read_noise(CASES / "model_noise_good.txt")
        self.assertGreaterEqual(f[0], bench.NOISE_BAND[0])
        self.assertLessEqual(f[-1], bench.NOISE_BAND[1])
        white, corner = model.fit_noise(f, d)
        self.assertAlmostEqual(white, 20e-9, delta=0.02e-9)
        self.assertAlmostEqual(corner, 3e3, delta=10)

    def test_refused(self):
        for name in ("model_noise_narrow.txt", "model_noise_garbled.txt", "no_such.txt", "wr_empty.txt"):
            with self.subTest(name), self.assertRaises(ValueError):
                bench.read_noise(CASES / name)


def corner_values(cfb=97e-15):
    return {"corner": dict(f_ch=1e5, cin=9.7e-12, cfb=cfb, cp=1.2e-12, gm1=150e-6, g_fold=1e-6,
                           gm2=60e-6, cc=20e-12, r_zero=130e3, c_load=10e-12, r_source=1e3),
            "a_ol": 1e6 + 0j, "loop": 9e3 + 0j, "beta_ac": 0.0089, "q_in": 1e-15, "dq_in": 0.0,
            "q_fb": 1e-16, "dq_fb": 0.0, "q_demod": 1e-16, "dq_demod": 0.0, "vos1": 0.0,
            "v_unchopped": 0.0, "dvth_cascode": 0.0}


class Report(unittest.TestCase):
    def test_gain_and_ripple(self):
        ripple = {"i_block": 4e-7 / math.pi, "i_tran": 4e-7 / math.pi, "ripple": 0.03, "quiet": 1e-4}
        lines = bench.report(corner_values(), ripple, model)
        self.assertAlmostEqual(float(lines["gain_db"]), 40.0, delta=0.01)
        self.assertAlmostEqual(float(lines["inject_na"]), 100.0, delta=1e-3)
        c = model.corner_from_dict(corner_values()["corner"])
        predicted = model.ripple_amplitude(c, 100e-9)
        self.assertAlmostEqual(float(lines["ripple_err_pct"]), 100 * (predicted / 0.03 - 1), delta=1e-3)
        self.assertAlmostEqual(float(lines["ripple_ratio"]), 300.0, delta=0.1)

    def test_two_feedback_units(self):
        lines = bench.report(corner_values(cfb=194e-15), None, model)
        self.assertAlmostEqual(float(lines["gain_db"]), 20 * math.log10(50), delta=0.01)
        self.assertNotIn("ripple_err_pct", lines)

    def test_refused(self):
        values = corner_values()
        values["corner"]["gm2"] = -1.0
        with self.assertRaises(ValueError):
            bench.report(values, None, model)


FAKE = """#!/bin/sh
{body}
"""


class Runs(unittest.TestCase):
    def fake(self, folder, body):
        path = Path(folder) / "fake_ngspice"
        path.write_text(FAKE.format(body=body))
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        return str(path)

    def test_run_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            good = self.fake(folder, 'echo "gain_db = 40"')
            with mock.patch.dict(os.environ, {"NGSPICE": good}):
                out = bench.run_deck(Path(folder), "deck", "title\n.end\n")
            self.assertIn("gain_db = 40", out)
            self.assertTrue((Path(folder) / "deck.sp").exists())
            for body in ('echo "error: the power-up switch is closed"', "exit 1",
                         'echo "Error: no such vector" >&2'):
                ngspice = self.fake(folder, body)
                with self.subTest(body), mock.patch.dict(os.environ, {"NGSPICE": ngspice}):
                    with self.assertRaises(BenchError):
                        bench.run_deck(Path(folder), "deck", "title\n.end\n")

    def test_main_fails_without_its_folder(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, env, clear=True), \
                mock.patch("sys.stderr", new_callable=io.StringIO):
            self.assertEqual(bench.main(), 1)

    def test_main_fails_on_a_garbled_run(self):
        with tempfile.TemporaryDirectory() as folder:
            ngspice = self.fake(folder, 'echo "tloop_re = nan"')
            env = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                   "SIGNOFF_VDD": "3.3", "NGSPICE": ngspice}
            with mock.patch.dict(os.environ, env), \
                    mock.patch("sys.stderr", new_callable=io.StringIO):
                self.assertEqual(bench.main(), 1)


NOMINAL_LOG = """model: model_whole done
gain_db = 39.96
f_ch_khz = 100
cin_pf = 9.7
cfb_ff = 97
cp_pf = 1.2
gm1_us = 150
g_fold_us = 1
gm2_us = 60
cc_pf = 20
r_zero_kohm = 130
c_load_pf = 10
r_source_kohm = 1
a_ol_db = 120
a_ol_deg = -90
noise_white_nv = 20
noise_corner_hz = 3000
"""


def die_log(k):
    return (f"dq_in_fc = {0.01 * (k - 2):g}\ndq_fb_fc = {0.002 * (k - 2):g}\n"
            f"dq_demod_fc = {0.003 * (2 - k):g}\nvos1_uv = {100 * (k - 2):g}\n"
            f"dvth_cascode_mv = {0.5 * (k - 2):g}\n")


class ModelLong(unittest.TestCase):
    def tree(self, folder, nominal_corners=model_long.CORNERS, samples=5, garble=None):
        top = Path(folder)
        for corner in nominal_corners:
            run = top / "sim/spec/model" / corner
            run.mkdir(parents=True)
            (run / "command.log").write_text(NOMINAL_LOG if corner != garble else
                                             NOMINAL_LOG.replace("cp_pf = 1.2", "cp_pf = x"))
        for corner in model_long.CORNERS:
            run = top / "sim/spec/model" / f"{corner}_noise_0_transient_0"
            run.mkdir(parents=True)
            (run / "command.log").write_text("gain_db = 39.9\n")
            for k in range(1, samples + 1):
                run = top / "sim/spec/model" / f"{corner}_noise_0_transient_0_sample_{k}"
                run.mkdir(parents=True)
                (run / "command.log").write_text(die_log(k))
        return top

    def test_folder_names(self):
        self.assertEqual(model_long.corner_of("tt"), ("tt", None))
        self.assertEqual(model_long.corner_of("ss_cold_sample_12"), ("ss_cold", 12))
        self.assertEqual(model_long.corner_of("ff_hot_transient_0_sample_3"), ("ff_hot", 3))
        self.assertEqual(model_long.corner_of("fs_hot"), (None, None))
        self.assertEqual(model_long.corner_of("ttx"), (None, None))

    def test_spreads(self):
        with tempfile.TemporaryDirectory() as folder:
            top = self.tree(folder)
            found = model_long.runs(top / "sim")
            self.assertEqual(len(found), 3 * 6)
            self.assertEqual(found[("tt", None)].parent.name, "tt")
            logs = [log for (c, s), log in found.items() if c == "tt" and s is not None]
            sigma = model_long.spreads(logs)
            self.assertAlmostEqual(sigma["vos1"], 100e-6 * np.std([-1, 0, 1, 2, 3], ddof=1), delta=1e-12)
            self.assertAlmostEqual(sigma["dq_in"], 0.01e-15 * np.std([-1, 0, 1, 2, 3], ddof=1), delta=1e-24)
            with self.assertRaises(model_long.LongError):
                model_long.spreads(logs[:2])

    def test_dies_scale_with_spread(self):
        c = model.corner_from_dict(corner_values()["corner"])
        sigma = {"dq_in": 1e-17, "dq_fb": 1e-18, "dq_demod": 1e-18, "vos1": 1e-4, "dvth_cascode": 1e-3}
        one, _ = model_long.draw_dies(c, sigma, 500, 7)
        again, _ = model_long.draw_dies(c, sigma, 500, 7)
        two, _ = model_long.draw_dies(c, {k: 2 * v for k, v in sigma.items()}, 500, 7)
        np.testing.assert_array_equal(one, again)
        self.assertAlmostEqual(np.std(two) / np.std(one), 2.0, delta=0.01)

    def test_whole_run(self):
        with tempfile.TemporaryDirectory() as folder:
            top = self.tree(folder)
            out = top / "out"
            with mock.patch.object(model_long, "SECONDS", 0.05), \
                    mock.patch.object(model_long, "SEGMENT", 1 << 14), \
                    mock.patch.object(model_long, "DIES", 200), \
                    mock.patch("sys.stdout", new_callable=io.StringIO):
                status = model_long.main(["--runs", str(top / "sim"), "--out", str(out)])
            self.assertEqual(status, 0)
            rows = (out / "summary.csv").read_text().splitlines()
            self.assertEqual(len(rows), 4)
            self.assertTrue((out / "record_ss_cold.npy").exists())
            record = np.load(out / "record_tt.npy")
            self.assertEqual(record.size, 50000)

    def test_refused(self):
        for name, kwargs in (("a corner missing", {"nominal_corners": ("tt", "ff_hot")}),
                             ("garbled", {"garble": "ss_cold"}),
                             ("too few dies", {"samples": 2})):
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                top = self.tree(folder, **kwargs)
                with mock.patch("sys.stderr", new_callable=io.StringIO):
                    status = model_long.main(["--runs", str(top / "sim"), "--out", str(top / "out")])
                self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
