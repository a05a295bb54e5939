import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ccia import rules  # noqa: E402
from ccia.rules import ACTIV, METAL1, METAL2, METAL3, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK  # noqa: E402
from ccia.rules import IND, TOPMETAL1, TOPMETAL2, RulesError  # noqa: E402

TOLERANCE_UM = 0.005


def draw(folder, shapes, name="case.gds", top="core"):
    """Boxes in um, (layer, x0, y0, x1, y1), drawn in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / name
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def strip_with_tie(reach, y=0.0):
    """An N+ strip whose far end lies reach um from a tie on its left."""
    return [*tie(-1.0, y, -0.5, y + 2.0), (ACTIV, 0.0, y, reach - 0.5, y + 2.0)]


def wide_pair(layer, wide, narrow, gap, run=5.0, x=0.0):
    """A line wide um across, and beside it a line narrow um across at gap um, both run um long."""
    return [(layer, x, 0.0, x + wide, run), (layer, x + wide + gap, 0.0, x + wide + gap + narrow, run)]


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, shapes, **kwargs):
        return draw(self.folder.name, shapes, **kwargs)


class TieDistance(Folder):
    def test_19_and_21(self):
        for reach in (19.0, 21.0):
            with self.subTest(reach=reach):
                result = rules.lub(self.draw(strip_with_tie(reach)), "core")
                self.assertAlmostEqual(result.distance_um, reach, delta=TOLERANCE_UM)
                self.assertAlmostEqual(result.x_um, reach - 0.5, delta=0.01)

    def test_euclidean(self):
        shapes = [*tie(0.0, 0.0, 1.0, 1.0), (ACTIV, 5.0, 5.0, 13.0, 17.0)]
        result = rules.lub(self.draw(shapes), "core")
        self.assertAlmostEqual(result.distance_um, 20.0, delta=TOLERANCE_UM)
        self.assertAlmostEqual(result.x_um, 13.0, delta=0.01)
        self.assertAlmostEqual(result.y_um, 17.0, delta=0.01)

    def test_farthest_point_inside_area(self):
        ring = [*tie(-20.0, -20.0, 20.0, -19.0), *tie(-20.0, 19.0, 20.0, 20.0),
                *tie(-20.0, -19.0, -19.0, 19.0), *tie(19.0, -19.0, 20.0, 19.0)]
        result = rules.lub(self.draw([*ring, (ACTIV, -5.0, -5.0, 5.0, 5.0)]), "core")
        self.assertAlmostEqual(result.distance_um, 19.0, delta=TOLERANCE_UM)
        self.assertAlmostEqual(result.x_um, 0.0, delta=0.01)
        self.assertAlmostEqual(result.y_um, 0.0, delta=0.01)

    def test_worst_area_either_order(self):
        far, near = strip_with_tie(21.0, y=0.0), strip_with_tie(12.0, y=100.0)
        for name, shapes in (("far first", far + near), ("far last", near + far)):
            with self.subTest(name):
                result = rules.lub(self.draw(shapes), "core")
                self.assertAlmostEqual(result.distance_um, 21.0, delta=TOLERANCE_UM)
                self.assertLess(result.y_um, 50.0)

    def test_nearest_tie_either_order(self):
        area = [(ACTIV, 0.0, 0.0, 0.5, 2.0)]
        near, far = tie(19.0, 0.0, 19.5, 2.0), tie(21.0, 30.0, 21.5, 32.0)
        for name, shapes in (("near first", near + far + area), ("near last", far + near + area)):
            with self.subTest(name):
                result = rules.lub(self.draw(shapes), "core")
                self.assertAlmostEqual(result.distance_um, 19.0, delta=TOLERANCE_UM)

    def test_nwell_and_blocks(self):
        shapes = strip_with_tie(10.0)
        cases = {
            "n+ in nwell ignored": [(ACTIV, 30.0, 0.0, 40.0, 2.0), (NWELL, 29.0, -1.0, 41.0, 3.0)],
            "n+ under pwell block ignored": [(ACTIV, 30.0, 0.0, 40.0, 2.0),
                                             (PWELL_BLOCK, 29.0, -1.0, 41.0, 3.0)],
            "nsd block is not n+": [(ACTIV, 30.0, 0.0, 40.0, 2.0), (NSD_BLOCK, 29.0, -1.0, 41.0, 3.0)],
            "p+ in nwell is no tie": [*tie(12.0, 0.0, 12.5, 2.0), (NWELL, 11.0, -1.0, 13.5, 3.0)],
        }
        for name, extra in cases.items():
            with self.subTest(name):
                result = rules.lub(self.draw(shapes + extra), "core")
                self.assertAlmostEqual(result.distance_um, 10.0, delta=TOLERANCE_UM)

    def test_no_tie_or_no_area(self):
        cases = {
            "no tie": [(ACTIV, 0.0, 0.0, 5.0, 2.0), (METAL1, 0.0, 0.0, 5.0, 2.0)],
            "tie in nwell only": [*tie(-1.0, 0.0, -0.5, 2.0), (NWELL, -2.0, -1.0, 0.0, 3.0),
                                  (ACTIV, 1.0, 0.0, 5.0, 2.0)],
            "no n+": [*tie(0.0, 0.0, 1.0, 1.0)],
        }
        for name, shapes in cases.items():
            with self.subTest(name), self.assertRaises(RulesError):
                rules.lub(self.draw(shapes), "core")


class WideSpace(Folder):
    def margin(self, shapes):
        return rules.wide_space(self.draw(shapes), "core")

    def test_metal1_at_spacing_and_inside(self):
        for gap, expected in ((0.22, 0.0), (0.21, -0.01), (0.32, 0.1)):
            with self.subTest(gap=gap):
                result = self.margin(wide_pair(METAL1, 0.5, 0.16, gap))
                self.assertTrue(result.found)
                self.assertEqual(result.rule.name, "M1.e")
                self.assertAlmostEqual(result.margin_um, expected, delta=1e-9)
                self.assertAlmostEqual(result.gap_um, gap, delta=1e-9)

    def test_metal2_at_spacing_and_inside(self):
        for gap, expected in ((0.24, 0.0), (0.23, -0.01)):
            with self.subTest(gap=gap):
                result = self.margin(wide_pair(METAL2, 0.4, 0.2, gap))
                self.assertEqual((result.rule.name, result.rule.layer_name), ("Mn.e", "Metal2"))
                self.assertAlmostEqual(result.margin_um, expected, delta=1e-9)

    def test_worst_pair_either_order(self):
        worse, better = wide_pair(METAL1, 0.5, 0.16, 0.21, x=0.0), wide_pair(METAL1, 0.5, 0.16, 0.22, x=20.0)
        for name, shapes in (("worse first", worse + better), ("worse last", better + worse)):
            with self.subTest(name):
                result = self.margin(shapes)
                self.assertAlmostEqual(result.margin_um, -0.01, delta=1e-9)
                self.assertLess(result.x_um, 10.0)
        zero, clear = wide_pair(METAL2, 0.4, 0.2, 0.24, x=0.0), wide_pair(METAL2, 0.4, 0.2, 0.34, x=20.0)
        for name, shapes in (("zero first", zero + clear), ("zero last", clear + zero)):
            with self.subTest(name):
                result = self.margin(shapes)
                self.assertAlmostEqual(result.margin_um, 0.0, delta=1e-9)
                self.assertLess(result.x_um, 10.0)

    def test_worst_layer_either_order(self):
        metal1, metal2 = wide_pair(METAL1, 0.5, 0.16, 0.25), wide_pair(METAL2, 0.4, 0.2, 0.26)
        for name, shapes in (("metal1 first", metal1 + metal2), ("metal1 last", metal2 + metal1)):
            with self.subTest(name):
                result = self.margin(shapes)
                self.assertEqual(result.rule.layer_name, "Metal2")
                self.assertAlmostEqual(result.margin_um, 0.02, delta=1e-9)

    def test_rule_does_not_apply(self):
        window = 2.0
        cases = {
            "metal1 narrow pair": wide_pair(METAL1, 0.3, 0.3, 0.18),
            "metal2 narrow pair": wide_pair(METAL2, 0.39, 0.2, 0.21),
            "run of exactly 1 um": wide_pair(METAL1, 0.5, 0.16, 0.2, run=1.0),
            "other layer": [(METAL1, 0.0, 0.0, 0.5, 5.0), (METAL2, 0.7, 0.0, 0.9, 5.0)],
            "topmetal1 has no wide rule": wide_pair(TOPMETAL1, 6.0, 2.0, 1.64, run=60.0),
            "topmetal2 in an inductor": [*wide_pair(TOPMETAL2, 6.0, 2.0, 4.0, run=60.0),
                                         (IND, -1.0, -1.0, 7.0, 61.0)],
        }
        for name, shapes in cases.items():
            with self.subTest(name):
                result = rules.wide_space(self.draw(shapes), "core", window)
                self.assertFalse(result.found)
                self.assertEqual(result.margin_um, window)

    def test_run_just_over_1_um(self):
        result = self.margin(wide_pair(METAL1, 0.5, 0.16, 0.2, run=1.005))
        self.assertAlmostEqual(result.margin_um, -0.02, delta=1e-9)

    def test_past_10_um(self):
        for gap, expected in ((0.6, 0.0), (0.59, -0.01)):
            with self.subTest(gap=gap):
                result = self.margin(wide_pair(METAL3, 10.5, 0.2, gap, run=12.0))
                self.assertEqual(result.rule.name, "Mn.f")
                self.assertAlmostEqual(result.margin_um, expected, delta=1e-9)
        result = self.margin(wide_pair(METAL3, 10.5, 0.2, 0.3, run=9.0))
        self.assertEqual(result.rule.name, "Mn.e")
        self.assertAlmostEqual(result.margin_um, 0.06, delta=1e-9)

    def test_topmetal2(self):
        for gap, expected in ((5.0, 0.0), (4.99, -0.01)):
            with self.subTest(gap=gap):
                result = self.margin(wide_pair(TOPMETAL2, 6.0, 2.0, gap, run=60.0))
                self.assertEqual(result.rule.name, "TM2.bR")
                self.assertAlmostEqual(result.margin_um, expected, delta=1e-9)

    def test_no_metal(self):
        with self.assertRaises(RulesError):
            self.margin([(ACTIV, 0.0, 0.0, 1.0, 1.0)])


class BrokenInput(Folder):
    def broken(self):
        good = self.draw([*strip_with_tie(10.0), *wide_pair(METAL1, 0.5, 0.16, 0.22)], name="good.gds")
        folder = Path(self.folder.name)
        (folder / "empty.gds").write_bytes(b"")
        (folder / "garbled.gds").write_bytes(bytes(range(256)) * 4)
        (folder / "text.gds").write_text("lub_max_um = 1\n")
        (folder / "truncated.gds").write_bytes(Path(good).read_bytes()[:200])
        blank = db.Layout()
        blank.create_cell("core")
        blank.write(str(folder / "blank.gds"))
        return {
            "missing": (str(folder / "missing.gds"), "core"),
            "empty": (str(folder / "empty.gds"), "core"),
            "garbled": (str(folder / "garbled.gds"), "core"),
            "text": (str(folder / "text.gds"), "core"),
            "truncated": (str(folder / "truncated.gds"), "core"),
            "no shapes": (str(folder / "blank.gds"), "core"),
            "no top cell": (good, "ccia"),
            "a folder": (str(folder), "core"),
        }

    def test_functions_raise(self):
        for name, (path, top) in self.broken().items():
            for function in (rules.lub, rules.wide_space):
                with self.subTest(name, function=function.__name__), self.assertRaises(RulesError):
                    function(path, top)

    def test_bench_fails(self):
        for name, (path, top) in self.broken().items():
            with self.subTest(name):
                run = bench(path, "--top", top)
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn(" = ", run.stdout)


def bench(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rules.py"), *args],
                          capture_output=True, text=True, cwd=ROOT, env=dict(os.environ))


class Bench(Folder):
    def test_prints_figures(self):
        shapes = [*strip_with_tie(19.0), *wide_pair(METAL1, 0.5, 0.16, 0.21, x=40.0)]
        run = bench(self.draw(shapes))
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        figures = dict(line.split(" = ") for line in lines if " = " in line)
        self.assertEqual(sorted(figures), ["lub_max_um", "wide_space_margin_um"])
        self.assertAlmostEqual(float(figures["lub_max_um"]), 19.0, delta=TOLERANCE_UM)
        self.assertAlmostEqual(float(figures["wide_space_margin_um"]), -0.01, delta=1e-9)
        self.assertEqual(len(lines), 4)
        self.assertTrue(any(line.startswith("wide_space ") and "M1.e" in line for line in lines))

    def test_no_wide_pair_prints_bound(self):
        run = bench(self.draw([*strip_with_tie(5.0), *wide_pair(METAL1, 0.3, 0.3, 0.18)]), "--window", "1.5")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("wide_space_margin_um = 1.500", run.stdout)
        self.assertIn("at least", run.stdout)


if __name__ == "__main__":
    unittest.main()
