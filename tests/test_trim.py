import csv
import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import trim  # noqa: E402
from ccia.trim import TrimError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 10.0e-6


def die_current(code, a, x16):
    x = x16 * (144 + code) / 160
    return a * x * (x - 2)


def brute_force(a, x16):
    """(code nearest the target, the runner-up's distance over the best's, target reachable)."""
    errors = sorted((abs(die_current(c, a, x16) - TARGET), c) for c in range(32))
    reachable = die_current(0, a, x16) <= TARGET <= die_current(31, a, x16)
    return errors[0][1], errors[1][0] - errors[0][0], reachable


def dies():
    with open(CASES / "trim_dies.csv", newline="") as f:
        return [(row["name"], float(row["a"]), float(row["x16"])) for row in csv.DictReader(f)]


class KnownDies(unittest.TestCase):
    def test_dies(self):
        names = set()
        for name, a, x16 in dies():
            names.add(name)
            with self.subTest(name):
                code, gap, reachable = brute_force(a, x16)
                self.assertGreater(gap, 1e-3 * TARGET, "die too close to a tie between two codes")
                i8, i24 = die_current(8, a, x16), die_current(24, a, x16)
                r = trim.trim(8, i8, 24, i24)
                self.assertEqual(r.code, code)
                self.assertEqual(r.in_range, reachable)
                self.assertAlmostEqual(r.x16, x16, places=9)
                self.assertAlmostEqual(r.a / a, 1.0, places=9)
                self.assertEqual(trim.trim(24, i24, 8, i8).code, code)
                i4, i28 = die_current(4, a, x16), die_current(28, a, x16)
                self.assertEqual(trim.trim(4, i4, 28, i28).code, code)
        self.assertIn("nominal", names)

    def test_dies_span_the_range(self):
        results = {name: brute_force(a, x16) for name, a, x16 in dies()}
        self.assertEqual(results["nominal"][0], 16)
        self.assertEqual(results["out_of_range_low"][0], 31)
        self.assertFalse(results["out_of_range_low"][2])
        self.assertEqual(results["out_of_range_high"][0], 0)
        self.assertFalse(results["out_of_range_high"][2])
        in_range = [c for c, _, ok in results.values() if ok]
        self.assertLess(min(in_range), 8)
        self.assertGreater(max(in_range), 24)

    def test_swapped_measurements_refused(self):
        for _, a, x16 in dies():
            i8, i24 = die_current(8, a, x16), die_current(24, a, x16)
            with self.assertRaisesRegex(TrimError, "non-monotonic"):
                trim.trim(8, i24, 24, i8)

    def test_small_measurement_errors(self):
        for name, a, x16 in dies():
            _, _, reachable = brute_force(a, x16)
            if not reachable:
                continue
            for e8, e24 in ((1.002, 0.998), (0.998, 1.002)):
                with self.subTest(name, e8=e8):
                    r = trim.trim(8, e8 * die_current(8, a, x16), 24, e24 * die_current(24, a, x16))
                    self.assertLess(abs(die_current(r.code, a, x16) / TARGET - 1), 0.025)

    def test_curve(self):
        self.assertEqual(trim.N0, 160)
        self.assertEqual((trim.CODE_A, trim.CODE_B, trim.TARGET_A), (8, 24, 10.0e-6))
        for code in (0, 8, 16, 24, 31):
            self.assertAlmostEqual(trim.current(code, 2.5e-6, 3.24) / die_current(code, 2.5e-6, 3.24),
                                   1.0, places=12)


class Garbled(unittest.TestCase):
    def test_refused(self):
        with open(CASES / "trim_garbled.csv", newline="") as f:
            rows = list(csv.DictReader(f))
        self.assertGreaterEqual(len(rows), 10)
        for row in rows:
            with self.subTest(row["name"]), self.assertRaisesRegex(TrimError, row["reason"]):
                trim.trim(row["code_a"], row["imon_a"], row["code_b"], row["imon_b"])

    def test_missing_values(self):
        for args in ((None, 8e-6, 24, 12e-6), (8, None, 24, 12e-6), (8, 8e-6, 24, None),
                     (8, [8e-6], 24, 12e-6), (8, True, 24, 12e-6)):
            with self.subTest(args=args), self.assertRaises(TrimError):
                trim.trim(*args)


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "ccia.trim", *args], env=env,
                          capture_output=True, text=True)


class Cli(unittest.TestCase):
    def test_nominal(self):
        a, x16 = 2.489048e-6, 3.24
        p = run_cli("--code-a", "8", "--imon-a", repr(die_current(8, a, x16)),
                    "--code-b", "24", "--imon-b", repr(die_current(24, a, x16)))
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(p.stdout, "code = 16\n")

    def test_out_of_range_flagged(self):
        a, x16 = 1.493429e-6, 3.24
        p = run_cli("--imon-a", repr(die_current(8, a, x16)), "--imon-b", repr(die_current(24, a, x16)))
        self.assertEqual(p.returncode, 3)
        self.assertEqual(p.stdout, "code = 31\n")
        self.assertIn("outside the reachable range", p.stderr)

    def test_garbled(self):
        p = run_cli("--imon-a", "7.9e-6", "--imon-b", "garbage")
        self.assertEqual(p.returncode, 1)
        self.assertEqual(p.stdout, "")
        self.assertIn("imon b: not a number", p.stderr)


if __name__ == "__main__":
    unittest.main()
