import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import dip_plot  # noqa: E402  (matplotlib is imported only to draw, so these run without it)
import plots  # noqa: E402
import rawfile  # noqa: E402


def log(recovery_0v6=0.045, code=30):
    return ("first_before        =  2.002100e-06 from=  1.350000e-04 to=  1.400000e-04\n"
            "second_before       =  2.002080e-06 from=  1.850000e-04 to=  1.900000e-04\n"
            f"code                =  {code:e}\n"
            f"lock_us = 1.3252600000e+02\ncode = {code:e}\ncode_changes = 0.0000000000e+00\n"
            f"recovery_1v0_pct = 2.0978276994e-03\nrecovery_0v6_pct = {recovery_0v6:e}\n"
            "overshoot_1v0_pct = 1.1188414397e-02\novershoot_0v6_pct = 1.5943450698e-01\n")


def supply(vdd=1.8):
    """Time and supply of the dip decks: two 20 us dips with 1 us edges, to 1.0 V at 140 us and 0.6 V at 190 us."""
    corners = [(0.0, 0.0), (10.0, vdd), (140.0, vdd), (141.0, 1.0), (161.0, 1.0), (162.0, vdd),
               (190.0, vdd), (191.0, 0.6), (211.0, 0.6), (212.0, vdd), (237.0, vdd)]
    time, volts = [], []
    for (start, low), (end, high) in zip(corners, corners[1:]):
        for step in range(10):
            time.append(start + (end - start) * step / 10)
            volts.append(low + (high - low) * step / 10)
    return time + [corners[-1][0]], volts + [vdd]


def write_raw(path, current="i(iout)", vdd=1.8):
    time, volts = supply(vdd)
    rawfile.write_binary(path, "Transient Analysis",
                         [("time", "time"), ("v(vdd)", "voltage"), (current, "current"), ("v(trim_code)", "voltage"),
                          ("v(cal_done)", "voltage")],
                         [[t * 1e-6 for t in time], volts, [2e-6] * len(time), [30.0] * len(time), [vdd] * len(time)])


def run_folder(corners, bench="dip_recovery", raw=True):
    """A run folder holding the bench at each corner, from corner name to the run.log text."""
    run = Path(tempfile.mkdtemp())
    for corner, text in corners.items():
        folder = run / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
        if raw:
            write_raw(folder / dip_plot.RAW)
    return run


def result(corner, recovery_0v6):
    return dip_plot.Result("dip", corner, Path("."), {"code": 30.0, "recovery_0v6_pct": recovery_0v6})


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_both_orders(self):
        low, high = result("ss_cold", -0.5), result("ff_hot", 0.3)
        self.assertIs(dip_plot.worst([low, high]), low)
        self.assertIs(dip_plot.worst([high, low]), low)
        low, high = result("ss_cold", -0.1), result("ff_hot", 0.3)
        self.assertIs(dip_plot.worst([low, high]), high)
        self.assertIs(dip_plot.worst([high, low]), high)

    def test_run_with_a_known_worst_corner(self):
        for values, expected in (({"ss_cold": -0.5, "ff_hot": 0.3}, "ss_cold"), ({"ss_cold": 0.3, "ff_hot": -0.5}, "ff_hot")):
            run = run_folder({"tt": log(0.045), **{corner: log(value) for corner, value in values.items()}})
            results = dip_plot.collect(run, ["dip_recovery"], ["tt", "ss_cold", "ff_hot"])
            shown = dip_plot.drawn(results, "dip_recovery")
            self.assertEqual([(each.corner, note) for each, note in shown],
                             [("tt", ""), (expected, " (largest recovery after 0.6 V)")])
            self.assertIn(f"Largest recovery after the 0.6 V dip in dip_recovery: -0.5 % at {expected} (code 30). Drawn: tt, {expected}.",
                          dip_plot.table(results, "dip_recovery", ["tt", expected]))

    def test_typical_worst_draws_the_next(self):
        run = run_folder({"tt": log(0.9), "ss_cold": log(-0.2), "ff_hot": log(0.1)})
        shown = dip_plot.drawn(dip_plot.collect(run, ["dip_recovery"], ["tt", "ss_cold", "ff_hot"]), "dip_recovery")
        self.assertEqual([(each.corner, note) for each, note in shown], [("tt", ""), ("ss_cold", " (largest besides tt)")])


class Run(unittest.TestCase):
    def test_figures_and_table(self):
        run = run_folder({"tt": log(0.045), "ss_cold": log(-1.25, code=49)})
        results = dip_plot.collect(run, ["dip_recovery"], ["ss_cold", "tt"])
        self.assertEqual([each.corner for each in results], ["ss_cold", "tt"])
        self.assertEqual(results[1].figures["code"], 30.0)
        self.assertEqual(results[1].figures["lock_us"], 132.526)
        text = dip_plot.table(results, "dip_recovery", ["tt", "ss_cold"])
        self.assertIn("| tt | dip_recovery | 30 | 132.5 | +0.002 | +0.045 | +0.01 | +0.16 |\n"
                      "| ss_cold | dip_recovery | 49 | 132.5 | +0.002 | **-1.250** | +0.01 | +0.16 |", text)

    def test_missing_raw_file_fails(self):
        run = run_folder({"tt": log()}, raw=False)
        with self.assertRaisesRegex(plots.PlotError, r"jacur_dip.raw: missing or empty \(waveforms of the dip_recovery"):
            dip_plot.collect(run, ["dip_recovery"], ["tt"])

    def test_garbled_figure_fails(self):
        for garbled, message in (("4.5153131050e-02x", "is not a number"), ("nan", "recovery_0v6_pct = nan")):
            run = run_folder({"tt": log().replace("recovery_0v6_pct = 4.500000e-02", f"recovery_0v6_pct = {garbled}")})
            with self.assertRaisesRegex(plots.PlotError, message):
                dip_plot.collect(run, ["dip_recovery"], ["tt"])

    def test_missing_figure_fails(self):
        run = run_folder({"tt": log().replace("overshoot_0v6_pct", "overshoot")})
        with self.assertRaisesRegex(plots.PlotError, "no figure overshoot_0v6_pct"):
            dip_plot.collect(run, ["dip_recovery"], ["tt"])

    def test_missing_corner_or_bench_fails(self):
        run = run_folder({"tt": log()})
        with self.assertRaisesRegex(plots.PlotError, "no run at ff_hot"):
            dip_plot.collect(run, ["dip_recovery"], ["tt", "ff_hot"])
        with self.assertRaisesRegex(plots.PlotError, "the run has no dip bench"):
            dip_plot.collect(run, ["dip", "dip_recovery"], ["tt"])


class Waveforms(unittest.TestCase):
    def test_dips_end_where_the_supply_is_back(self):
        for current, vdd, backs in (("i(iout)", 1.8, (161.0 + 0.7 / 0.8, 211.0 + 1.1 / 1.2)), ("iout", 1.7, (162.0, 212.0))):
            path = Path(tempfile.mkdtemp()) / dip_plot.RAW
            write_raw(path, current, vdd)
            waves = dip_plot.read_dip(path)
            self.assertEqual(waves["iout_ua"][0], 2.0)
            found = dip_plot.dips(path, waves["time_us"], waves["vdd"])
            for (_, back), expected in zip(found, backs):
                self.assertAlmostEqual(back, expected, delta=0.01)

    def test_missing_dip_fails(self):
        path = Path(tempfile.mkdtemp()) / dip_plot.RAW
        time, _ = supply()
        rawfile.write_binary(path, "Transient Analysis", [("time", "time"), ("v(vdd)", "voltage"), ("i(iout)", "current")],
                             [[t * 1e-6 for t in time], [1.8] * len(time), [2e-6] * len(time)])
        waves = dip_plot.read_dip(path)
        with self.assertRaisesRegex(plots.PlotError, "0 whole dips"):
            dip_plot.dips(path, waves["time_us"], waves["vdd"])


class Arguments(unittest.TestCase):
    def main(self, *words):
        message = io.StringIO()
        with contextlib.redirect_stderr(message), contextlib.redirect_stdout(io.StringIO()):
            status = dip_plot.main(list(words))
        return status, message.getvalue()

    def test_run_without_record_or_command_fails(self):
        status, message = self.main(str(run_folder({"tt": log()})), "--benches", "dip_recovery", "--bench", "dip_recovery")
        self.assertEqual(status, 1)
        self.assertIn("dip_run.txt: missing", message)

    def test_missing_raw_file_fails(self):
        status, message = self.main(str(run_folder({"tt": log()}, raw=False)), "--corners", "tt", "--benches",
                                    "dip_recovery", "--bench", "dip_recovery", "--command", "signoff sim x")
        self.assertEqual(status, 1)
        self.assertIn("jacur_dip.raw: missing or empty", message)

    def test_bench_outside_the_table_fails(self):
        status, message = self.main(str(run_folder({"tt": log()})), "--corners", "tt", "--benches", "dip_recovery",
                                    "--command", "signoff sim x")
        self.assertEqual(status, 1)
        self.assertIn("--bench dip: not among --benches dip_recovery", message)


if __name__ == "__main__":
    unittest.main()
