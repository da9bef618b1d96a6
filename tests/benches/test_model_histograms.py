import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import model_histograms  # noqa: E402
from model_histograms import model_bench  # noqa: E402


def parameters(**changes):
    values = {name: 1.0 for name in model_bench.PARAMETERS}
    values.update(changes)
    return values


def run_text(count, codes=None, drop_temperature=None, drop_active=False):
    lines = []
    for s in range(count):
        code = codes[s] if codes else 30
        lines.append(f"result set={s} code={code} sat=0 lock_us=105.000")
        lines.append(f"calibrated set={s} iout=2.01e-06")
        if not drop_active:
            lines.append(f"active set={s} iout=2.0301e-05")
        for t in range(-40, 126, 5):
            if t != drop_temperature:
                lines.append(f"sweep set={s} temp={t} iout={2e-6 * (1 + 1e-5 * t):.9e}")
        for t in range(-40, 126, 5):
            lines.append(f"active_sweep set={s} temp={t} iout={2e-5 * (1 + 2e-5 * t):.9e}")
    lines.append(f"sets = {count}")
    return "\n".join(lines) + "\n"


class ReadParameters(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_round_trip(self):
        values = parameters(ia0=2.5e-7, cmp_offset=-1.0e-10)
        read = model_histograms.read_parameters(self.write(model_bench.parameter_text(values)))
        self.assertEqual(read["ia0"], 2.5e-7)
        self.assertEqual(read["cmp_offset"], -1.0e-10)

    def test_missing_parameter_fails(self):
        text = model_bench.parameter_text(parameters()).replace("g_half 1.000000000000e+00\n", "")
        with self.assertRaises(ValueError):
            model_histograms.read_parameters(self.write(text))

    def test_garbled_line_fails(self):
        text = model_bench.parameter_text(parameters()).replace("g_leg3 1.000000000000e+00", "g_leg3 1.0 2.0")
        with self.assertRaises(ValueError):
            model_histograms.read_parameters(self.write(text))

    def test_repeated_parameter_fails(self):
        text = model_bench.parameter_text(parameters()) + "ia0 2.0\n"
        with self.assertRaises(ValueError):
            model_histograms.read_parameters(self.write(text))


class DrawParts(unittest.TestCase):
    def test_spread_and_correlation_of_the_samples(self):
        # ia0 and ib0 move against each other in the samples, with a sigma of 0.1 and 0.2
        steps = [-1.5, -0.5, 0.5, 1.5]
        sigma = math.sqrt(sum(s * s for s in steps) / 3)
        samples = [parameters(ia0=1 + 0.1 * s / sigma, ib0=1 - 0.2 * s / sigma) for s in steps]
        parts = model_histograms.draw_parts(parameters(ia0=2.0, ib0=3.0), samples, 4000, 1)
        mean_a, sigma_a, _, _ = model_histograms.summary([p["ia0"] for p in parts])
        mean_b, sigma_b, _, _ = model_histograms.summary([p["ib0"] for p in parts])
        self.assertAlmostEqual(mean_a, 2.0, delta=0.01)
        self.assertAlmostEqual(sigma_a, 0.1, delta=0.01)
        self.assertAlmostEqual(sigma_b, 0.2, delta=0.02)
        covariance = sum((p["ia0"] - mean_a) * (p["ib0"] - mean_b) for p in parts) / (len(parts) - 1)
        self.assertLess(covariance / (sigma_a * sigma_b), -0.99)
        self.assertEqual({p["t0_c"] for p in parts}, {1.0})

    def test_same_seed_same_parts(self):
        samples = [parameters(ia0=1.0), parameters(ia0=1.2)]
        first = model_histograms.draw_parts(parameters(), samples, 5, 3)
        self.assertEqual(first, model_histograms.draw_parts(parameters(), samples, 5, 3))

    def test_one_sample_fails(self):
        with self.assertRaises(ValueError):
            model_histograms.draw_parts(parameters(), [parameters()], 10, 1)


class ReadRuns(unittest.TestCase):
    def test_known_run(self):
        parts = model_histograms.read_runs(run_text(2, codes=[12, 49]), 2)
        self.assertEqual([p["code"] for p in parts], [12, 49])
        self.assertEqual(len(parts[1]["sweep"]), 34)
        self.assertEqual(parts[0]["sweep"][0][0], -40)
        self.assertAlmostEqual(parts[0]["calibrated"], 2.01e-6)
        self.assertAlmostEqual(parts[1]["active"], 2.0301e-5)
        self.assertEqual(len(parts[1]["active_sweep"]), 34)
        self.assertAlmostEqual(parts[1]["active_sweep"][-1][1], 2e-5 * (1 + 2e-5 * 125))

    def test_missing_set_fails(self):
        with self.assertRaises(ValueError):
            model_histograms.read_runs(run_text(2), 3)

    def test_missing_temperature_fails(self):
        with self.assertRaises(ValueError):
            model_histograms.read_runs(run_text(2, drop_temperature=60), 2)

    def test_missing_active_range_fails(self):
        with self.assertRaises(ValueError):
            model_histograms.read_runs(run_text(2, drop_active=True), 2)
        lines = run_text(2).splitlines()
        text = "\n".join(line for line in lines if not line.startswith("active_sweep set=1 temp=125"))
        with self.assertRaises(ValueError):
            model_histograms.read_runs(text + "\n", 2)


class RangeErrors(unittest.TestCase):
    def test_each_range_against_its_own_reference(self):
        parts = model_histograms.read_runs(run_text(2), 2)
        at_cal, over_t, worst = model_histograms.range_errors(parts)
        self.assertAlmostEqual(at_cal[0], 0.5)
        self.assertEqual(len(over_t), 68)
        self.assertAlmostEqual(worst[1], 125e-3)
        at_cal, over_t, worst = model_histograms.range_errors(parts, active=True)
        self.assertAlmostEqual(at_cal[1], 1.505)
        self.assertAlmostEqual(min(over_t), -80e-3)
        self.assertAlmostEqual(worst[0], 250e-3)

    def test_report_gives_both_ranges(self):
        parts = model_histograms.read_runs(run_text(3, codes=[29, 30, 31]), 3)
        report = "\n".join(model_histograms.corner_report("tt", parts, parts[:2]))
        self.assertIn("  error at calibration, %: mean 0.500", report)
        self.assertIn("  active error at calibration, %: mean 1.505", report)
        self.assertIn("worst |active error| of each part over -40 to 125 C", report)
        self.assertIn("active error over -40 to 125 C against 20 uA, %, every part at every 5 C", report)


class Statistics(unittest.TestCase):
    def test_summary_known_answer(self):
        mean, sigma, low, high = model_histograms.summary([1.0, 2.0, 3.0, 4.0])
        self.assertEqual((mean, low, high), (2.5, 1.0, 4.0))
        self.assertAlmostEqual(sigma, math.sqrt(5 / 3))

    def test_summary_of_one_value_fails(self):
        with self.assertRaises(ValueError):
            model_histograms.summary([1.0])

    def test_histogram_counts(self):
        self.assertEqual(model_histograms.histogram([-0.3, -0.1, 0.0, 0.1, 0.26], -0.5, 0.25, 4), [1, 1, 2, 1])

    def test_value_outside_the_bins_fails(self):
        with self.assertRaises(ValueError):
            model_histograms.histogram([0.0, 1.5], 0.0, 0.5, 3)

    def test_error_sign(self):
        self.assertAlmostEqual(model_histograms.error_pct(2.02e-6), 1.0)
        self.assertAlmostEqual(model_histograms.error_pct(1.98e-6), -1.0)


class CornerSets(unittest.TestCase):
    def test_sample_count_is_held(self):
        with tempfile.TemporaryDirectory() as run:
            folder = Path(run) / "spec" / "model"
            for name in ("tt", "tt_sample_1", "tt_sample_2"):
                (folder / name).mkdir(parents=True)
                (folder / name / "model_params.txt").write_text(model_bench.parameter_text(parameters()))
            nominal, samples = model_histograms.corner_sets(run, "tt", 2)
            self.assertEqual(len(samples), 2)
            with self.assertRaises(ValueError):
                model_histograms.corner_sets(run, "tt", 16)
            with self.assertRaises(OSError):
                model_histograms.corner_sets(run, "ss_cold", 2)


if __name__ == "__main__":
    unittest.main()
