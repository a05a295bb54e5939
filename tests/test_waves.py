import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ccia.waves import WaveError, read_wrdata, signoff_path  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class ReadWrdata(unittest.TestCase):
    def test_good(self):
        w = read_wrdata(CASES / "wr_good.txt", ["v(outp,outn)", "vin"], x="time")
        self.assertEqual(list(w), ["time", "v(outp,outn)", "vin"])
        np.testing.assert_array_equal(w["time"], [0.0, 1e-6, 3e-6])
        np.testing.assert_array_equal(w["v(outp,outn)"], [1e-3, 2e-3, 4e-3])
        np.testing.assert_array_equal(w["vin"], [1e-5, 2e-5, -4e-5])

    def test_refused(self):
        cases = {
            "wr_empty.txt": "empty",
            "wr_header_only.txt": "0 rows",
            "wr_no_header.txt": "no header",
            "wr_nan.txt": "not finite",
            "wr_inf.txt": "not finite",
            "wr_text.txt": "not a number",
            "wr_short_row.txt": "2 fields",
            "wr_backwards.txt": "does not increase",
            "wr_complex.txt": "repeated column",
            "wr_missing.txt": "cannot read",
        }
        for name, reason in cases.items():
            with self.subTest(name), self.assertRaisesRegex(WaveError, reason):
                read_wrdata(CASES / name, ["vin"])

    def test_missing_column(self):
        with self.assertRaisesRegex(WaveError, "missing column vout"):
            read_wrdata(CASES / "wr_good.txt", ["vin", "vout"])

    def test_wrong_x(self):
        with self.assertRaisesRegex(WaveError, "expected 'frequency'"):
            read_wrdata(CASES / "wr_good.txt", ["vin"], x="frequency")

    def test_too_few_rows(self):
        with self.assertRaisesRegex(WaveError, "3 rows of data, need at least 4"):
            read_wrdata(CASES / "wr_good.txt", ["vin"], min_rows=4)


class SignoffPath(unittest.TestCase):
    def test_folder(self):
        from unittest import mock
        with mock.patch.dict("os.environ", {"SIGNOFF_DIR": str(CASES)}):
            self.assertEqual(signoff_path("gain.txt"), CASES / "gain.txt")
        with mock.patch.dict("os.environ", {"SIGNOFF_DIR": ""}):
            with self.assertRaisesRegex(WaveError, "not set"):
                signoff_path("gain.txt")
        with mock.patch.dict("os.environ", {"SIGNOFF_DIR": str(CASES / "nofolder")}):
            with self.assertRaisesRegex(WaveError, "not a folder"):
                signoff_path("gain.txt")


if __name__ == "__main__":
    unittest.main()
