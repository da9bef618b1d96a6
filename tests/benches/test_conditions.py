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


class Ripple(unittest.TestCase):
    def test_known_good(self):
        self.assertEqual(conditions.ripple_options("50", "63e3", "90"),
                         ["--at", "ripple_amplitude=0.05", "--at", "ripple_hz=63000", "--at", "ripple_phase=90",
                          "--at", "waveforms=1"])

    def test_phase_defaults_to_zero(self):
        self.assertIn("ripple_phase=0", conditions.ripple_options("50", "297000"))

    def test_no_ripple_without_amplitude(self):
        self.assertEqual(conditions.ripple_options(), [])
        self.assertEqual(conditions.ripple_options("", "", ""), [])

    def test_frequency_or_phase_alone_fails(self):
        with self.assertRaisesRegex(ValueError, "need RIPPLE_MV"):
            conditions.ripple_options("", "63e3")
        with self.assertRaisesRegex(ValueError, "need RIPPLE_MV"):
            conditions.ripple_options("", "", "90")

    def test_amplitude_without_frequency_fails(self):
        with self.assertRaisesRegex(ValueError, "needs RIPPLE_HZ"):
            conditions.ripple_options("50")

    def test_out_of_range_fails(self):
        with self.assertRaisesRegex(ValueError, "RIPPLE_MV=500 is outside"):
            conditions.ripple_options("500", "63e3")
        with self.assertRaisesRegex(ValueError, "RIPPLE_MV=0 is outside"):
            conditions.ripple_options("0", "63e3")
        with self.assertRaisesRegex(ValueError, "RIPPLE_HZ=5e\\+07 is outside"):
            conditions.ripple_options("50", "50e6")
        with self.assertRaisesRegex(ValueError, "RIPPLE_PHASE=-90 is outside"):
            conditions.ripple_options("50", "63e3", "-90")

    def test_garbled_values_fail(self):
        with self.assertRaisesRegex(ValueError, "RIPPLE_HZ='63k' is not a number"):
            conditions.ripple_options("50", "63k")
        with self.assertRaisesRegex(ValueError, "RIPPLE_MV='50mV' is not a number"):
            conditions.ripple_options("50mV", "63e3")
        with self.assertRaisesRegex(ValueError, "RIPPLE_MV=nan is outside"):
            conditions.ripple_options("nan", "63e3")


if __name__ == "__main__":
    unittest.main()
