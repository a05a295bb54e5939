import csv
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from ccia import trim  # noqa: E402
from ccia.trim import TrimError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 10.0e-6
# the trimmed current's share of the IMON budget
TOLERANCE = 0.02

# cases whose answer the procedure misses, each with its reason
RECORD_MISSES = {}
SKEW_MISSES = {
    "x16_9_code16": "near the procedure's upper bound of x16 the ratio of the two currents hardly moves, "
                    "so a 0.2 % skew puts the fitted x16 past 10 and the die is refused",
}
NOISY_MISSES = {
    "nominal_1pct": "1 % noise on each measurement leaves up to 2.3 % error after trim",
    "edge_code0_0p3pct": "the die lies within an LSB of code 0, and 0.3 % noise moves the fitted curve's "
                         "end past the target, so some draws are flagged as out of range",
    "edge_code0_1pct": "1 % noise near code 0 leaves up to 4.6 % error and flags a third of the draws",
    "edge_code31_0p3pct": "the die lies within an LSB of code 31, and 0.3 % noise flags some draws as out "
                          "of range",
    "edge_code31_1pct": "1 % noise near code 31 leaves up to 3.1 % error and flags a third of the draws",
}


def die_current(code, a, x16):
    x = x16 * (144 + code) / 160
    return a * x * (x - 2)


def brute_force(a, x16):
    """(code nearest the target, the runner-up's distance over the best's, target reachable)."""
    errors = sorted((abs(die_current(c, a, x16) - TARGET), c) for c in range(32))
    reachable = die_current(0, a, x16) <= TARGET <= die_current(31, a, x16)
    return errors[0][1], errors[1][0] - errors[0][0], reachable


def read_cases(name):
    with open(CASES / name, newline="") as f:
        return list(csv.DictReader(f))


def dies():
    return [(row["name"], float(row["a"]), float(row["x16"]))
            for row in read_cases("trim_dies.csv") if not row["refused"]]


def outcome(code_a, imon_a, code_b, imon_b):
    """("code", n) for a trimmed die, ("out_of_range", n) for a flagged one, ("refused", message)."""
    try:
        result = trim.trim(code_a, imon_a, code_b, imon_b)
    except TrimError as err:
        return "refused", str(err)
    return ("code" if result.in_range else "out_of_range"), result.code


def matches(got, expected):
    if got[0] != expected[0]:
        return False
    if got[0] == "refused":
        return re.search(expected[1], got[1]) is not None
    return got[1] == expected[1]


def read_record(name):
    """(code a, imon a, code b, imon b) of a die record as the tester writes it; absent fields are None."""
    rows = read_cases(name)
    first = rows[0] if rows else {}
    second = rows[1] if len(rows) > 1 else {}
    return first.get("code"), first.get("imon"), second.get("code"), second.get("imon")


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
        in_range = {c for c, _, ok in results.values() if ok}
        self.assertLessEqual({0, 16, 31}, in_range)
        flagged = {c for c, _, ok in results.values() if not ok}
        self.assertEqual(flagged, {0, 31})

    def test_swapped_measurements_refused(self):
        for _, a, x16 in dies():
            i8, i24 = die_current(8, a, x16), die_current(24, a, x16)
            with self.assertRaisesRegex(TrimError, "non-monotonic"):
                trim.trim(8, i24, 24, i8)

    def test_small_measurement_errors(self):
        missed = {}
        for name, a, x16 in dies():
            _, _, reachable = brute_force(a, x16)
            if not reachable:
                continue
            for e8, e24 in ((1.002, 0.998), (0.998, 1.002)):
                got = outcome(8, e8 * die_current(8, a, x16), 24, e24 * die_current(24, a, x16))
                if got[0] == "refused" or abs(die_current(got[1], a, x16) / TARGET - 1) > 0.025:
                    missed.setdefault(name, []).append((e8, got))
        self.assertEqual(set(missed), set(SKEW_MISSES), missed)

    def test_beyond_the_curve_refused(self):
        rows = [row for row in read_cases("trim_dies.csv") if row["refused"]]
        self.assertEqual(len(rows), 2)
        for row in rows:
            a, x16 = float(row["a"]), float(row["x16"])
            with self.subTest(row["name"]), self.assertRaisesRegex(TrimError, row["refused"]):
                trim.trim(8, die_current(8, a, x16), 24, die_current(24, a, x16))

    def test_curve(self):
        self.assertEqual(trim.N0, 160)
        self.assertEqual((trim.CODE_A, trim.CODE_B, trim.TARGET_A), (8, 24, 10.0e-6))
        for code in (0, 8, 16, 24, 31):
            self.assertAlmostEqual(trim.current(code, 2.5e-6, 3.24) / die_current(code, 2.5e-6, 3.24),
                                   1.0, places=12)


class Noisy(unittest.TestCase):
    """Seeded measurement noise on both currents: every draw must land within the budget and keep the
    die's own reachability."""

    def draws(self, row):
        a, x16 = float(row["a"]), float(row["x16"])
        sigma, count = float(row["sigma_pct"]) / 100, int(row["draws"])
        rng = np.random.default_rng(int(row["seed"]))
        errors = 1 + sigma * rng.standard_normal((count, 2))
        return a, x16, [(e8 * die_current(8, a, x16), e24 * die_current(24, a, x16)) for e8, e24 in errors]

    def test_noisy(self):
        rows = read_cases("trim_noisy.csv")
        self.assertEqual(len({row["name"] for row in rows}), len(rows))
        missed = set()
        for row in rows:
            a, x16, pairs = self.draws(row)
            _, _, reachable = brute_force(a, x16)
            self.assertTrue(reachable, row["name"])
            for i8, i24 in pairs:
                result = trim.trim(8, i8, 24, i24)
                error = die_current(result.code, a, x16) / TARGET - 1
                if abs(error) > TOLERANCE or not result.in_range:
                    missed.add(row["name"])
        self.assertEqual(missed, set(NOISY_MISSES))

    def test_misses_are_cases(self):
        names = {row["name"] for row in read_cases("trim_noisy.csv")}
        self.assertLessEqual(set(NOISY_MISSES), names)
        self.assertTrue(all(NOISY_MISSES.values()))


class Records(unittest.TestCase):
    """Die records as the tester writes them (code,imon), read field by field so that a missing or
    garbled field reaches the procedure."""

    EXPECTED = {
        "trim_record_nominal.csv": ("code", 16),
        "trim_record_rows_reversed.csv": ("code", 16),
        "trim_record_edge_code31.csv": ("code", 31),
        "trim_record_beyond_code0.csv": ("out_of_range", 0),
        "trim_record_empty.csv": ("refused", "code a: missing"),
        "trim_record_header_only.csv": ("refused", "code a: missing"),
        "trim_record_one_row.csv": ("refused", "code b: missing"),
        "trim_record_no_imon_column.csv": ("refused", "imon a: missing"),
        "trim_record_short_row.csv": ("refused", "imon b: missing"),
        "trim_record_text.csv": ("refused", "imon a: not a number"),
        "trim_record_swapped_codes.csv": ("refused", "non-monotonic"),
        "trim_record_microamperes.csv": ("refused", "not a reading of this reference in amperes"),
        "trim_record_decimal_comma.csv": ("refused", "not a reading of this reference in amperes"),
        "trim_record_negative_exponent.csv": ("refused", "must be > 0"),
    }

    def test_every_record_listed(self):
        on_disk = {p.name for p in CASES.glob("trim_record_*.csv")}
        self.assertEqual(on_disk, set(self.EXPECTED))
        self.assertLessEqual(set(RECORD_MISSES), on_disk)

    def test_records(self):
        missed = set()
        for name, expected in self.EXPECTED.items():
            got = outcome(*read_record(name))
            with self.subTest(name, got=got):
                if name in RECORD_MISSES:
                    self.assertFalse(matches(got, expected))
                    missed.add(name)
                else:
                    self.assertTrue(matches(got, expected))
        self.assertEqual(missed, set(RECORD_MISSES))


class Garbled(unittest.TestCase):
    def test_refused(self):
        with open(CASES / "trim_garbled.csv", newline="") as f:
            rows = list(csv.DictReader(f))
        self.assertGreaterEqual(len(rows), 10)
        for row in rows:
            with self.subTest(row["name"]), self.assertRaisesRegex(TrimError, row["reason"]):
                trim.trim(row["code_a"], row["imon_a"], row["code_b"], row["imon_b"])

    def test_not_in_amperes(self):
        ratio = 1.18718e-5 / 8.25887e-6
        for imon_a in (0.9e-6, 80e-6, 8.25887, 8.25887e3):
            with self.subTest(imon_a), self.assertRaisesRegex(TrimError, "in amperes"):
                trim.trim(8, imon_a, 24, imon_a * ratio)
        self.assertEqual(trim.trim(8, 1.2e-6, 24, 1.2e-6 * ratio).in_range, False)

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

    def test_swapped_codes(self):
        code_a, imon_a, code_b, imon_b = read_record("trim_record_swapped_codes.csv")
        p = run_cli("--code-a", code_a, "--imon-a", imon_a, "--code-b", code_b, "--imon-b", imon_b)
        self.assertEqual(p.returncode, 1)
        self.assertEqual(p.stdout, "")
        self.assertIn("non-monotonic", p.stderr)

    def test_negative_exponent_refused(self):
        code_a, imon_a, code_b, imon_b = read_record("trim_record_negative_exponent.csv")
        for args in (("--code-a", code_a, "--imon-a", imon_a, "--code-b", code_b, "--imon-b", imon_b),
                     ("--code-a", code_b, "--imon-a", imon_b, "--code-b", code_a, "--imon-b", imon_a)):
            with self.subTest(args=args):
                p = run_cli(*args)
                self.assertEqual(p.returncode, 1, p.stderr)
                self.assertEqual(p.stdout, "")
                self.assertIn("must be > 0", p.stderr)

    def test_value_missing_after_option(self):
        p = run_cli("--imon-a", "--imon-b", "1.18507e-5")
        self.assertEqual(p.returncode, 2)
        self.assertEqual(p.stdout, "")
        self.assertIn("--imon-a", p.stderr)

    def test_no_measurements(self):
        p = run_cli()
        self.assertEqual(p.returncode, 2)
        self.assertEqual(p.stdout, "")
        self.assertIn("--imon-a", p.stderr)

    def test_record(self):
        code_a, imon_a, code_b, imon_b = read_record("trim_record_nominal.csv")
        p = run_cli("--code-a", code_a, "--imon-a", imon_a, "--code-b", code_b, "--imon-b", imon_b)
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(p.stdout, "code = 16\n")


if __name__ == "__main__":
    unittest.main()
