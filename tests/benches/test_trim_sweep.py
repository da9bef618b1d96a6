import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import trim_sweep  # noqa: E402


VDD = 1.8


def trials(output_high):
    """The trials that a SAR makes against a comparator that is high where output_high(code) is true."""
    made, code = [], 0
    for bit in (32, 16, 8, 4, 2, 1):
        high = output_high(code | bit)
        made.append((code | bit, VDD if high else 0.0))
        if not high:
            code |= bit
    return made


class SarCode(unittest.TestCase):
    def test_locks_largest_code_at_or_below_reference(self):
        for threshold in (0, 1, 17, 31, 32, 40, 62, 63):
            self.assertEqual(trim_sweep.sar_code(trials(lambda code: code > threshold), VDD), threshold)

    def test_saturates_at_both_ends(self):
        self.assertEqual(trim_sweep.sar_code(trials(lambda code: True), VDD), 0)
        self.assertEqual(trim_sweep.sar_code(trials(lambda code: False), VDD), 63)

    def test_follows_the_binary_path_on_a_non_monotonic_array(self):
        # code 32 trips but 33..47 do not: a SAR clears the MSB and never looks there again
        self.assertEqual(trim_sweep.sar_code(trials(lambda code: code == 32 or code > 40), VDD), 31)

    def test_decides_at_half_the_supply(self):
        # 0.91 V is high and 0.89 V is low, so a search that kept the MSB on 0.91 V is out of order
        self.assertEqual(trim_sweep.sar_code([(32, 0.91), (16, 0.89), (24, 0.89), (28, 0.91), (26, 0.91), (25, 0.91)], VDD), 24)
        with self.assertRaises(ValueError):
            trim_sweep.sar_code([(32, 0.91), (48, 0.89), (40, 0.89), (36, 0.91), (38, 0.91), (39, 0.91)], VDD)

    def test_rejects_trials_out_of_order(self):
        made = trials(lambda code: code > 20)
        made[2], made[3] = made[3], made[2]
        with self.assertRaises(ValueError):
            trim_sweep.sar_code(made, VDD)

    def test_rejects_a_short_search(self):
        with self.assertRaises(ValueError):
            trim_sweep.sar_code(trials(lambda code: code > 20)[:5], VDD)


class ReadSearch(unittest.TestCase):
    def test_reads_trials_and_outputs(self):
        text = "Circuit: x\ntrial 32 1.799e+00\ntrial 16 2.1e-09\noutput 32 2.05e-06\noutput 29 1.99e-06\n"
        self.assertEqual(trim_sweep.read_search(text), ([(32, 1.799), (16, 2.1e-9)], {32: 2.05e-6, 29: 1.99e-6}))

    def test_garbled_lines_give_nothing(self):
        self.assertEqual(trim_sweep.read_search("trial 32\noutput x 1e-6\n"), ([], {}))


class BoxTempco(unittest.TestCase):
    def test_linear_slope_of_100_ppm(self):
        temperatures = list(range(-40, 130, 5))
        currents = [2e-6 * (1 + 100e-6 * (t - 42.5)) for t in temperatures]
        self.assertAlmostEqual(trim_sweep.box_tempco_ppm(temperatures, currents), 100, places=3)

    def test_order_of_points_does_not_matter(self):
        temperatures = [-40, 27, 125]
        currents = [2.00e-6, 2.01e-6, 1.99e-6]
        forward = trim_sweep.box_tempco_ppm(temperatures, currents)
        backward = trim_sweep.box_tempco_ppm(temperatures[::-1], currents[::-1])
        self.assertAlmostEqual(forward, backward)
        self.assertAlmostEqual(forward, 0.02e-6 / 2e-6 / 165 * 1e6)

    def test_rejects_missing_points(self):
        with self.assertRaises(ValueError):
            trim_sweep.box_tempco_ppm([27], [2e-6])
        with self.assertRaises(ValueError):
            trim_sweep.box_tempco_ppm([-40, 125], [2e-6])


class LineRegulation(unittest.TestCase):
    def test_sign_and_size(self):
        supplies = [1.7, 1.8, 1.95]
        rising = [2.000e-6, 2.004e-6, 2.010e-6]
        self.assertAlmostEqual(trim_sweep.line_regulation_pct_per_volt(supplies, rising, 2e-6), 2.0)
        falling = list(reversed(rising))
        self.assertAlmostEqual(trim_sweep.line_regulation_pct_per_volt(supplies, falling, 2e-6), -2.0)

    def test_unsorted_supplies(self):
        supplies = [1.95, 1.7, 1.8]
        currents = [2.010e-6, 2.000e-6, 2.004e-6]
        self.assertAlmostEqual(trim_sweep.line_regulation_pct_per_volt(supplies, currents, 2e-6), 2.0)

    def test_rejects_bad_nominal(self):
        with self.assertRaises(ValueError):
            trim_sweep.line_regulation_pct_per_volt([1.7, 1.95], [1e-6, 1e-6], 0)


class ReadColumns(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "data.txt"
        path.write_text(text)
        return path

    def test_reads_x_and_y(self):
        path = self.write(" 0.0  1.5e-06\n 1.0  2.5e-06\n")
        self.assertEqual(trim_sweep.read_columns(path, 2), ([0.0, 1.0], [1.5e-6, 2.5e-6]))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            trim_sweep.read_columns(Path(tempfile.mkdtemp()) / "absent.txt")

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            trim_sweep.read_columns(self.write("0.0 1e-6\n1.0 nonsense\n"))

    def test_short_file_fails(self):
        with self.assertRaises(ValueError):
            trim_sweep.read_columns(self.write("0.0 1e-6\n"), 64)

    def test_empty_file_fails(self):
        with self.assertRaises(ValueError):
            trim_sweep.read_columns(self.write(""))

    def test_reads_two_vectors(self):
        path = self.write(" -40 1e-7 -40 2e-7\n 125 1.1e-7 125 2.1e-7\n")
        self.assertEqual(trim_sweep.read_table(path, 2), [[-40, 125], [1e-7, 1.1e-7], [2e-7, 2.1e-7]])

    def test_garbled_or_short_tables_fail(self):
        for text in (" -40 1e-7 -40\n 125 1e-7 125 2e-7\n", " -40 x -40 2e-7\n 125 1e-7 125 2e-7\n", " -40 1e-7 -40 2e-7\n"):
            with self.assertRaises(ValueError):
                trim_sweep.read_table(self.write(text), 2)


class WriteCurve(unittest.TestCase):
    def test_writes_a_comment_the_names_and_a_row_a_point(self):
        path = Path(tempfile.mkdtemp()) / "tc_curve.csv"
        trim_sweep.write_curve(path, "code 30, corner tt", ("temp_c", "iout_a"), [-40.0, 125.0], [2.0048671366e-06, 1.9991503e-06])
        self.assertEqual(path.read_text(), "# code 30, corner tt\ntemp_c,iout_a\n-40,2.00486714e-06\n125,1.9991503e-06\n")

    def test_rejects_unequal_columns(self):
        with self.assertRaises(ValueError):
            trim_sweep.write_curve(Path(tempfile.mkdtemp()) / "x.csv", "x", ("a", "b"), [1.0, 2.0], [1e-6])


class SearchBody(unittest.TestCase):
    def test_one_session_with_the_sweep_at_the_locked_code(self):
        body = trim_sweep.search_body(1.8, "dc temp -40 125 5\nwrdata sweep.txt i(vload)")
        self.assertNotIn("reset", body)
        self.assertNotIn("alterparam", body)
        self.assertLess(body.index("alter vcalmode dc = 0"), body.index("foreach trial 32"))
        self.assertLess(body.index("alter vcode dc = $&code"), body.index("dc temp -40 125 5"))
        self.assertTrue(body.endswith("wrdata sweep.txt i(vload)\n.endc"))

    def test_the_rig_drives_cal_from_its_source(self):
        rig = (Path(__file__).resolve().parents[2] / "benches/trim_rig.spice").read_text()
        self.assertIn("vcalmode calmode_v 0 {calmode}", rig)
        self.assertIn(".option noopiter", rig)
        self.assertIn(".option itl2=20", rig)


class RangeCell(unittest.TestCase):
    root = Path(__file__).resolve().parents[2]

    def instance(self, text, name):
        found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
        self.assertEqual(len(found), 1, name)
        return found[0]

    def test_the_rig_places_the_range_cell_as_the_top_level_does(self):
        rig = (self.root / "benches/trim_rig.spice").read_text()
        top = (self.root / "spice/jacur.spice").read_text()
        ours, theirs = self.instance(rig, "xrange"), self.instance(top, "xrange")
        self.assertEqual(ours, ["0" if node == "vss" else node for node in theirs])
        self.assertIn("+ cal calb itrim icmp_trim jacur_trim", rig)
        self.assertIn("vload iout load 0", rig)
        # last of the devices, so that the others keep their mismatch draws
        self.assertLess(rig.index("\nxload "), rig.index("\nxrange "))

    def test_act_is_a_source_that_starts_low(self):
        rig = (self.root / "benches/trim_rig.spice").read_text()
        self.assertIn(".param code=32 calmode=1 act=0\n", rig)
        self.assertIn("vactmode actmode_v 0 {act}", rig)
        self.assertIn("ract act_v act 1k", rig)
        self.assertIn("ractb actb_v actb 1k", rig)


class SweepLines(unittest.TestCase):
    def test_sleep_then_active_in_one_session(self):
        lines = trim_sweep.sweep_lines("dc temp -40 125 5").splitlines()
        self.assertEqual(lines, ["dc temp -40 125 5", "wrdata sweep.txt i(vload)", "alter vactmode dc = 1",
                                 "dc temp -40 125 5", "wrdata sweep_active.txt i(vload)"])

    def test_a_coarser_active_sweep(self):
        lines = trim_sweep.sweep_lines("dc temp -40 125 5", "dc temp -40 125 15").splitlines()
        self.assertEqual(lines[0], "dc temp -40 125 5")
        self.assertEqual(lines[3:], ["dc temp -40 125 15", "wrdata sweep_active.txt i(vload)"])

    def test_the_active_output_before_its_sweep(self):
        lines = trim_sweep.sweep_lines("dc vsupply 1.7 1.95 0.05", active_output=True).splitlines()
        self.assertEqual(lines[2:5], ["alter vactmode dc = 1", "op", 'echo "active $&code $&i(vload)"'])
        self.assertEqual(lines[5:], ["dc vsupply 1.7 1.95 0.05", "wrdata sweep_active.txt i(vload)"])

    def test_inside_the_search(self):
        body = trim_sweep.search_body(1.8, trim_sweep.sweep_lines("dc temp -40 125 5"))
        self.assertLess(body.index("alter vcode dc = $&code"), body.index("alter vactmode dc = 1"))
        self.assertEqual(body.count("dc temp -40 125 5"), 2)
        self.assertNotIn("reset", body)


class ReadActive(unittest.TestCase):
    def test_known_line(self):
        text = "trial 1 0\noutput 29 1.99e-06\nactive 29 1.99912E-05\n"
        self.assertAlmostEqual(trim_sweep.read_active(text, 29), 1.99912e-5, places=15)

    def test_missing_repeated_or_other_code_fails(self):
        for text in ("output 29 1.99e-06\n", "active 29 2e-05\nactive 29 2e-05\n", "active 30 2e-05\n",
                     "active 29 twenty\n"):
            with self.assertRaises(ValueError):
                trim_sweep.read_active(text, 29)


if __name__ == "__main__":
    unittest.main()
