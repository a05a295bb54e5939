import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# MIM.g: the kit's largest MIM device
MIM_MAX_UM2 = 5625.0
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


def mim_areas(path):
    """(instance, area in um2) of every cap_cmim in a netlist."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or "cap_cmim" not in words:
            continue
        sizes = {key: float(value) * SCALE[unit]
                 for key, value, unit in re.findall(r"\b([wl])=([\d.]+)([unm])\b", line)}
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"{path}: {words[0]} has no plain w and l")
        found.append((words[0], sizes["w"] * sizes["l"]))
    return found


class MimSizes(unittest.TestCase):
    def test_cells_within_the_largest_device(self):
        count = 0
        for path in sorted((ROOT / "cells").glob("*.spice")):
            for name, area in mim_areas(path):
                count += 1
                with self.subTest(cell=path.name, instance=name):
                    self.assertLessEqual(area, MIM_MAX_UM2)
        self.assertGreater(count, 200)

    def test_known_answers(self):
        areas = dict(mim_areas(ROOT / "tests/cases/mim_too_large.spice"))
        self.assertAlmostEqual(areas["XC1"], 7225.0)
        self.assertAlmostEqual(areas["XC2"], 3612.01)
        self.assertGreater(areas["XC1"], MIM_MAX_UM2)
        self.assertLess(areas["XC2"], MIM_MAX_UM2)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            mim_areas(ROOT / "tests/cases/mim_no_width.spice")
        with self.assertRaises(OSError):
            mim_areas(ROOT / "tests/cases/absent.spice")


if __name__ == "__main__":
    unittest.main()
