import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import model_bench  # noqa: E402


def binary_array(base, unit, path=1.0, half=0.5, isum=1e-6, errors=None):
    """Leg and output currents of an ideal array, with optional errors (in units) on the binary legs."""
    errors = errors or {}

    def units(code):
        return base + sum((1 << k) + errors.get(k, 0) for k in range(6) if code >> k & 1)

    split = (0.3 * isum, 0.7 * isum)
    legs = {code: (isum * unit * units(code), *split) for code in model_bench.LEGS}
    outputs = {code: (isum * unit * path * (units(code) + half), *split) for code in (0, 63, 30)}
    return legs, outputs


class TrimWeights(unittest.TestCase):
    def test_known_array(self):
        legs, outputs = binary_array(96, 1 / 59, path=1.002, half=0.5)
        base, weights, half, path = model_bench.trim_weights(legs, outputs)
        self.assertAlmostEqual(base, 96 / 59, places=12)
        for k, weight in enumerate(weights):
            self.assertAlmostEqual(weight, (1 << k) / 59, places=12)
        self.assertAlmostEqual(half, 0.5 / 59, places=12)
        self.assertAlmostEqual(path, 1.002, places=12)

    def test_weights_are_ratios_to_the_sum(self):
        # doubling the sum current changes no weight
        legs, outputs = binary_array(96, 1 / 59, isum=2e-6)
        self.assertAlmostEqual(model_bench.trim_weights(legs, outputs)[1][5], 32 / 59, places=12)

    def test_dead_array_fails(self):
        legs = {code: (0.0, 1e-7, 2e-7) for code in model_bench.LEGS}
        outputs = {0: (0.0, 1e-7, 2e-7), 63: (0.0, 1e-7, 2e-7)}
        with self.assertRaises(ValueError):
            model_bench.trim_weights(legs, outputs)


class Dnl(unittest.TestCase):
    def test_ideal_array_has_none(self):
        self.assertAlmostEqual(model_bench.dnl_lsb(96, [1 << k for k in range(6)]), 0, places=12)

    def test_short_msb(self):
        # a 30-unit MSB: the step from 31 to 32 is -1 unit, and the mean step is 61/63 unit
        weights = [1, 2, 4, 8, 16, 30]
        self.assertAlmostEqual(model_bench.dnl_lsb(96, weights), -1 / (61 / 63) - 1, places=9)

    def test_long_msb_is_positive(self):
        self.assertAlmostEqual(model_bench.dnl_lsb(96, [1, 2, 4, 8, 16, 34]), 3 / (65 / 63) - 1, places=9)

    def test_picks_the_worst_in_both_orders(self):
        self.assertEqual(model_bench.signed_worst([0.3, -0.6]), -0.6)
        self.assertEqual(model_bench.signed_worst([-0.6, 0.3]), -0.6)
        self.assertEqual(model_bench.signed_worst([0.6, -0.3]), 0.6)
        self.assertEqual(model_bench.signed_worst([-0.3, 0.6]), 0.6)
        with self.assertRaises(ValueError):
            model_bench.signed_worst([])

    def test_falling_array_fails(self):
        with self.assertRaises(ValueError):
            model_bench.dnl_lsb(96, [-(1 << k) for k in range(6)])


class TripPoint(unittest.TestCase):
    def test_interpolates_the_crossing(self):
        currents = [0e-9, 1e-9, 2e-9, 3e-9]
        levels = [0.0, 0.1, 1.7, 1.8]
        pins = [0.40, 0.41, 0.42, 0.43]
        current, (pin,) = model_bench.trip_point(currents, levels, 0.9, pins)
        self.assertAlmostEqual(current, 1.5e-9, places=15)
        self.assertAlmostEqual(pin, 0.415, places=12)

    def test_no_crossing_fails(self):
        with self.assertRaises(ValueError):
            model_bench.trip_point([0, 1e-9, 2e-9], [0.0, 0.1, 0.2], 0.9)
        with self.assertRaises(ValueError):
            model_bench.trip_point([0, 1e-9, 2e-9], [1.8, 1.0, 0.0], 0.9)

    def test_ragged_vectors_fail(self):
        with self.assertRaises(ValueError):
            model_bench.trip_point([0, 1e-9], [0.0, 1.8], 0.9, [0.4])


class ReadTrip(unittest.TestCase):
    def test_two_ends_as_columns(self):
        text = "trip 1.25e-09 0.02 0.41 1.99e-06\nother\ntrip 1.257e-09 1.78 0.41 1.99e-06\n"
        currents, levels, pins, path = model_bench.read_trip(text)
        self.assertEqual(currents, [1.25e-9, 1.257e-9])
        self.assertEqual(levels, [0.02, 1.78])
        self.assertEqual(path, [1.99e-6, 1.99e-6])

    def test_one_end_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            model_bench.read_trip("trip 1.25e-09 0.02 0.41 1.99e-06\n")
        with self.assertRaises(ValueError):
            model_bench.read_trip("trip 1.25e-09 0.02 0.41 1.99e-06\ntrip 1.3e-09 high 0.41 1.99e-06\n")


class CoreExpansion(unittest.TestCase):
    def cubic(self, t, t0=27):
        return 1e-7 * (1 + 2e-3 * (t - t0) - 3e-6 * (t - t0) ** 2 + 4e-9 * (t - t0) ** 3)

    def test_known_cubic(self):
        temperatures = list(range(-40, 126, 15))
        currents = [self.cubic(t) for t in temperatures]
        (c1, c2, c3), residual = model_bench.core_expansion(temperatures, currents, 27, 1e-7)
        self.assertAlmostEqual(c1 / 2e-3, 1, places=6)
        self.assertAlmostEqual(c2 / -3e-6, 1, places=5)
        self.assertAlmostEqual(c3 / 4e-9, 1, places=4)
        self.assertLess(residual, 1e-9)

    def test_expansion_about_a_cold_corner(self):
        temperatures = list(range(-40, 126, 15))
        currents = [self.cubic(t, t0=-40) for t in temperatures]
        (c1, c2, c3), residual = model_bench.core_expansion(temperatures, currents, -40, 1e-7)
        self.assertAlmostEqual(c1 / 2e-3, 1, places=6)
        self.assertAlmostEqual(c3 / 4e-9, 1, places=4)

    def test_held_to_the_measured_point(self):
        temperatures = list(range(-40, 126, 15))
        currents = [self.cubic(t) for t in temperatures]
        _, residual = model_bench.core_expansion(temperatures, currents, 27, 1.002e-7)
        self.assertGreater(residual, 0.1)
        self.assertLess(residual, 0.4)

    def test_residual_takes_the_worst_point(self):
        temperatures = list(range(-40, 126, 15))
        straight = [1e-7 * (1 + 1e-3 * (t - 27)) for t in temperatures]
        for index in (0, len(straight) // 2):
            bent = list(straight)
            bent[index] *= 1.01
            self.assertGreater(model_bench.core_expansion(temperatures, bent, 27, 1e-7)[1], 0.1)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            model_bench.core_expansion([-40, 27, 125], [1e-7, 1e-7, 1e-7], 27, 1e-7)

    def test_negative_current_fails(self):
        with self.assertRaises(ValueError):
            model_bench.core_expansion(list(range(-40, 126, 15)), [-1e-7] * 12, 27, 1e-7)



class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_parameters_need_every_name(self):
        values = {name: 1.0 for name in model_bench.PARAMETERS}
        text = model_bench.parameter_text(values)
        self.assertEqual([line.split()[0] for line in text.splitlines()], list(model_bench.PARAMETERS))
        del values["cmp_offset"]
        with self.assertRaises(ValueError):
            model_bench.parameter_text(values)

    def test_reads_blocks(self):
        text = "".join(f"leg {c} {c}e-8 1e-7 2e-7\n" for c in model_bench.LEGS) + "out 0 1e-6 1e-7 2e-7\nout 63 2e-6 1e-7 2e-7\n"
        legs, outputs = model_bench.read_blocks(text)
        self.assertEqual(legs[32], (32e-8, 1e-7, 2e-7))
        self.assertEqual(outputs[63][0], 2e-6)
        with self.assertRaises(ValueError):
            model_bench.read_blocks(text.replace("leg 16", "leg x"))
        with self.assertRaises(ValueError):
            model_bench.read_blocks(text.replace("out 63", "out 62"))

    def test_reads_a_model_run(self):
        text = "result set=0 code=30 sat=0 lock_us=95.000\ncalibrated set=0 iout=2.001e-06\nsets = 1\n"
        self.assertEqual(model_bench.read_model_run(text), (30, 95.0, 2.001e-06))
        with self.assertRaises(ValueError):
            model_bench.read_model_run(text.replace("sets = 1", "sets = 0"))
        with self.assertRaises(ValueError):
            model_bench.read_model_run(text.replace("iout=2.001e-06", "iout="))


if __name__ == "__main__":
    unittest.main()
