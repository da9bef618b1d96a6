import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import conditions  # noqa: E402


class Conditions(unittest.TestCase):
    def test_corner_alone(self):
        self.assertEqual(conditions.options("ff"), ["--corner", "ff_hot"])

    def test_temperature_and_supply(self):
        self.assertEqual(conditions.options("ss", "-40", "1.7"),
                         ["--corner", "ss_cold", "--at", "temp=-40", "--at", "vdd=1.7"])

    def test_skewed_process_picks_its_corner(self):
        self.assertEqual(conditions.options("fs", "125", "1.95"),
                         ["--corner", "fs_cold", "--at", "temp=125", "--at", "vdd=1.95"])

    def test_edges_are_allowed(self):
        self.assertEqual(conditions.options("tt", "125", "1.95")[-1], "vdd=1.95")

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(ValueError, "tt, ss, ff, fs"):
            conditions.options("nokit")

    def test_out_of_range_fails(self):
        with self.assertRaisesRegex(ValueError, "-40 to 125"):
            conditions.options("tt", "150")
        with self.assertRaisesRegex(ValueError, "1.7 to 1.95"):
            conditions.options("tt", "", "1.6")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(ValueError, "not a number"):
            conditions.options("tt", "hot")


if __name__ == "__main__":
    unittest.main()
