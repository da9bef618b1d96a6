import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import plots  # noqa: E402
import ripple_sweep  # noqa: E402  (matplotlib is imported only to draw, so these run without it)

QUIET = "lock_us = 1.0252610000e+02\ncode = 3.0000000000e+01\nshift_pct = -1.346408455e-03\nerror_pct = 2.6675000000e-01\n"


def run_folder(runs):
    """A run folder with one ripple_cal run folder per entry, each holding the given run.log (None: no log)."""
    run = Path(tempfile.mkdtemp())
    for name, log in runs.items():
        folder = run / "spec" / "ripple_cal" / name
        folder.mkdir(parents=True)
        if log is not None:
            (folder / "run.log").write_text(log)
    return run


def result(corner, error, shift=0.0, hz=63e3, phase=0.0):
    return ripple_sweep.Result(corner, hz, phase, {"code": 30.0, "error_pct": error, "shift_pct": shift})


class Collect(unittest.TestCase):
    def test_known_answer(self):
        run = run_folder({"tt_ripple_hz_63000.0_ripple_phase_0.0": QUIET,
                          "ss_cold_ripple_hz_63000.0_ripple_phase_90.0":
                              "Doing analysis\nripple_cal: the code moved from 29 to 30 between the windows\n"})
        results = ripple_sweep.collect(run, ["tt", "ss_cold"], [63e3], [0, 90])
        self.assertEqual(len(results), 4)
        good = results[("tt", 63000.0, 0.0)]
        self.assertIsNone(good.failure)
        self.assertEqual(good.figures, {"code": 30.0, "error_pct": 0.26675, "shift_pct": -0.001346408455})
        self.assertIn("the code moved", results[("ss_cold", 63000.0, 90.0)].failure)
        self.assertEqual(results[("tt", 63000.0, 90.0)].failure, "not run")

    def test_table_lists_every_run_and_every_failure(self):
        run = run_folder({"tt_ripple_hz_63000.0_ripple_phase_0.0": QUIET,
                          "tt_ripple_hz_297000.0_ripple_phase_0.0": "Error: timestep too small\n"})
        text = ripple_sweep.table(ripple_sweep.collect(run, ["tt"], [63e3, 297e3, 1.03e6], [0]), ["tt"], [0])
        self.assertIn("| Ripple | tt 0 deg |", text)
        self.assertIn("| 63 kHz | +0.27 / -0.001 (30) |", text)
        self.assertIn("| 297 kHz | failed |", text)
        self.assertIn("| 1.03 MHz | failed |", text)
        self.assertIn("Failed runs: 2 of 3.", text)
        self.assertIn("- tt, 297 kHz, 0 deg: Error: timestep too small", text)
        self.assertIn("- tt, 1.03 MHz, 0 deg: not run", text)
        self.assertIn("Worst error: +0.2667 % at tt, 63 kHz, 0 deg (code 30).", text)

    def test_figures_outside_the_limits_are_bold(self):
        self.assertEqual(ripple_sweep.cell(result("tt", -2.31, 0.6)), "**-2.31** / **+0.600** (30)")
        self.assertEqual(ripple_sweep.cell(result("tt", 1.99, -0.5)), "+1.99 / -0.500 (30)")

    def test_garbled_figure_fails_the_run(self):
        run = run_folder({"tt_ripple_hz_63000.0_ripple_phase_0.0": QUIET.replace("2.6675000000e-01", "nan")})
        failure = ripple_sweep.collect(run, ["tt"], [63e3], [0])[("tt", 63000.0, 0.0)].failure
        self.assertEqual(failure, "error_pct = 'nan' is not a number")

    def test_missing_log_fails_the_run(self):
        run = run_folder({"tt_ripple_hz_63000.0_ripple_phase_0.0": None})
        self.assertEqual(ripple_sweep.collect(run, ["tt"], [63e3], [0])[("tt", 63000.0, 0.0)].failure, "no run.log")

    def test_missing_bench_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no ripple_cal bench"):
            ripple_sweep.collect(Path(tempfile.mkdtemp()), ["tt"], [63e3], [0])

    def test_garbled_folder_name_fails(self):
        run = run_folder({"tt_ripple_hz_63000.0": QUIET})
        with self.assertRaisesRegex(plots.PlotError, "not a ripple_cal run at one frequency and phase"):
            ripple_sweep.collect(run, ["tt"], [63e3], [0])
        run = run_folder({"tt_ripple_hz_63k_ripple_phase_0": QUIET})
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            ripple_sweep.collect(run, ["tt"], [63e3], [0])


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_both_orders(self):
        low, high = result("ff_hot", -1.09), result("tt", 0.74)
        self.assertIs(ripple_sweep.worst([low, high], "error_pct"), low)
        self.assertIs(ripple_sweep.worst([high, low], "error_pct"), low)
        low, high = result("ff_hot", -0.2), result("tt", 0.74)
        self.assertIs(ripple_sweep.worst([low, high], "error_pct"), high)
        self.assertIs(ripple_sweep.worst([high, low], "error_pct"), high)

    def test_failed_runs_are_passed_over(self):
        failed = ripple_sweep.Result("tt", 63e3, 0.0, failure="not run")
        good = result("tt", 0.1)
        self.assertIs(ripple_sweep.worst([failed, good], "error_pct"), good)
        self.assertIsNone(ripple_sweep.worst([failed], "error_pct"))


class Arguments(unittest.TestCase):
    def test_numbers(self):
        self.assertEqual(ripple_sweep.numbers("10.3e3, 63e3,1.03e6", "--hz"), [10300.0, 63000.0, 1030000.0])

    def test_garbled_or_empty_or_repeated_numbers_fail(self):
        for text, message in (("63k,297e3", "not a list of numbers"), ("", "no value"), ("63e3,63000", "twice"),
                              ("63e3,inf", "not finite")):
            with self.assertRaisesRegex(plots.PlotError, message):
                ripple_sweep.numbers(text, "--hz")

    def main(self, *words):
        message = io.StringIO()
        with contextlib.redirect_stderr(message), contextlib.redirect_stdout(io.StringIO()):
            status = ripple_sweep.main(list(words))
        return status, message.getvalue()

    def test_missing_run_folder_fails(self):
        status, message = self.main(str(Path(tempfile.mkdtemp()) / "absent"), "--corners", "tt", "--hz", "63e3",
                                    "--phases", "0", "--command", "signoff sim x")
        self.assertEqual(status, 1)
        self.assertIn("no such run folder", message)

    def test_run_without_record_or_command_fails(self):
        status, message = self.main(str(run_folder({})), "--corners", "tt", "--hz", "63e3", "--phases", "0")
        self.assertEqual(status, 1)
        self.assertIn("ripple_run.txt: missing", message)

    def test_garbled_frequencies_fail(self):
        status, message = self.main(str(run_folder({})), "--corners", "tt", "--hz", "63 kHz", "--phases", "0",
                                    "--command", "signoff sim x")
        self.assertEqual(status, 1)
        self.assertIn("--hz: '63 kHz' is not a list of numbers", message)


if __name__ == "__main__":
    unittest.main()
