import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import model_bench  # noqa: E402


def binary_array(base, unit, path=1.0, half=0.5, isum=1e-6, errors=None, leg_codes=model_bench.LEGS):
    """Leg and output currents of an ideal array, with optional errors (in units) on the binary legs."""
    errors = errors or {}

    def units(code):
        return base + sum((1 << k) + errors.get(k, 0) for k in range(6) if code >> k & 1)

    split = (0.3 * isum, 0.7 * isum)
    legs = {code: (isum * unit * units(code), *split) for code in leg_codes}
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
        text = "trip 1.25e-09 0.02 0.91\nother\ntrip 1.257e-09 1.78 0.92\n"
        currents, levels, pins = model_bench.read_trip(text)
        self.assertEqual(currents, [1.25e-9, 1.257e-9])
        self.assertEqual(levels, [0.02, 1.78])
        self.assertEqual(pins, [0.91, 0.92])

    def test_one_end_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            model_bench.read_trip("trip 1.25e-09 0.02 0.91\n")
        with self.assertRaises(ValueError):
            model_bench.read_trip("trip 1.25e-09 0.02 0.91\ntrip 1.3e-09 high 0.91\n")


class ComparatorOffset(unittest.TestCase):
    weights = dict(g_base=1.6, g_leg0=0.02, g_leg1=0.04, g_leg2=0.08, g_leg3=0.16, g_leg4=0.32, g_leg5=0.64)

    def test_known_offset(self):
        # code 33: 1.6 + 0.02 + 0.64 = 2.26 units of 1 uA, plus 3 nA, against 2 uA less 0.25%
        offset = model_bench.comparator_offset(1e-6, self.weights, 33, 3e-9, 0.0025)
        self.assertAlmostEqual(offset, 2.26e-6 + 3e-9 - 2e-6 * 0.9975, places=17)

    def test_negative_test_current_lowers_the_trip(self):
        up = model_bench.comparator_offset(1e-6, self.weights, 0, 2e-9, 0.0)
        down = model_bench.comparator_offset(1e-6, self.weights, 0, -2e-9, 0.0)
        self.assertAlmostEqual(up - down, 4e-9, places=17)

    def test_code_outside_the_trim_fails(self):
        with self.assertRaises(ValueError):
            model_bench.comparator_offset(1e-6, self.weights, 64, 0.0, 0.0)


class CubicExpansion(unittest.TestCase):
    def cubic(self, t, t0=27):
        return 1e-7 * (1 + 2e-3 * (t - t0) - 3e-6 * (t - t0) ** 2 + 4e-9 * (t - t0) ** 3)

    def test_known_cubic(self):
        temperatures = list(range(-40, 126, 15))
        currents = [self.cubic(t) for t in temperatures]
        (c1, c2, c3), residual = model_bench.cubic_expansion(temperatures, currents, 27, 1e-7)
        self.assertAlmostEqual(c1 / 2e-3, 1, places=6)
        self.assertAlmostEqual(c2 / -3e-6, 1, places=5)
        self.assertAlmostEqual(c3 / 4e-9, 1, places=4)
        self.assertLess(residual, 1e-9)

    def test_expansion_about_a_cold_corner(self):
        temperatures = list(range(-40, 126, 15))
        currents = [self.cubic(t, t0=-40) for t in temperatures]
        (c1, c2, c3), residual = model_bench.cubic_expansion(temperatures, currents, -40, 1e-7)
        self.assertAlmostEqual(c1 / 2e-3, 1, places=6)
        self.assertAlmostEqual(c3 / 4e-9, 1, places=4)

    def test_held_to_the_measured_point(self):
        temperatures = list(range(-40, 126, 15))
        currents = [self.cubic(t) for t in temperatures]
        _, residual = model_bench.cubic_expansion(temperatures, currents, 27, 1.002e-7)
        self.assertGreater(residual, 0.1)
        self.assertLess(residual, 0.4)

    def test_residual_takes_the_worst_point(self):
        temperatures = list(range(-40, 126, 15))
        straight = [1e-7 * (1 + 1e-3 * (t - 27)) for t in temperatures]
        for index in (0, len(straight) // 2):
            bent = list(straight)
            bent[index] *= 1.01
            self.assertGreater(model_bench.cubic_expansion(temperatures, bent, 27, 1e-7)[1], 0.1)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            model_bench.cubic_expansion([-40, 27, 125], [1e-7, 1e-7, 1e-7], 27, 1e-7)

    def test_negative_current_fails(self):
        with self.assertRaises(ValueError):
            model_bench.cubic_expansion(list(range(-40, 126, 15)), [-1e-7] * 12, 27, 1e-7)


class WeightDrift(unittest.TestCase):
    temperatures = list(range(-40, 126, 15))

    def weights(self, t, slope=1e-4, bent=None):
        values = {name: (k + 1) * 0.01 * (1 + slope * (t - 27)) for k, name in enumerate(model_bench.DRIFTS)}
        if bent and t == bent[1]:
            values[bent[0]] *= 1.002
        return values

    def test_known_slope_for_every_weight(self):
        over = [self.weights(t) for t in self.temperatures]
        drift, residual = model_bench.weight_drift(self.temperatures, over, 27, self.weights(27))
        self.assertEqual(set(drift), set(model_bench.DRIFTS))
        for name in model_bench.DRIFTS:
            self.assertAlmostEqual(drift[name][0] / 1e-4, 1, places=6)
            self.assertAlmostEqual(drift[name][1], 0, places=12)
        self.assertLess(residual, 1e-9)

    def test_worst_residual_of_any_weight(self):
        # a 0.2% step on one weight at one temperature, first or last weight, cold or hot end
        for bent in (("g_base", 125), ("path", -40), ("path", 125), ("g_base", -40)):
            over = [self.weights(t, bent=bent) for t in self.temperatures]
            residual = model_bench.weight_drift(self.temperatures, over, 27, self.weights(27))[1]
            self.assertGreater(residual, 0.05, bent)
            self.assertLess(residual, 0.2, bent)

    def test_missing_temperature_fails(self):
        over = [self.weights(t) for t in self.temperatures[1:]]
        with self.assertRaises(ValueError):
            model_bench.weight_drift(self.temperatures, over, 27, self.weights(27))

    def test_missing_weight_fails(self):
        over = [self.weights(t) for t in self.temperatures]
        del over[3]["g_half"]
        with self.assertRaises(KeyError):
            model_bench.weight_drift(self.temperatures, over, 27, self.weights(27))


class DriftWeights(unittest.TestCase):
    def test_known_array(self):
        legs, outputs = binary_array(96, 1 / 59, path=1.002, half=0.5, leg_codes=(0, 63))
        weights = model_bench.drift_weights(legs, {0: outputs[0], 63: outputs[63]})
        self.assertAlmostEqual(weights["g_base"], 96 / 59, places=12)
        self.assertAlmostEqual(weights["g_legs"], 63 / 59, places=12)
        self.assertAlmostEqual(weights["g_half"], 0.5 / 59, places=12)
        self.assertAlmostEqual(weights["path"], 1.002, places=12)

    def test_missing_end_or_dead_array_fails(self):
        legs, outputs = binary_array(96, 1 / 59)
        with self.assertRaises(ValueError):
            model_bench.drift_weights({0: legs[0]}, {0: outputs[0], 63: outputs[63]})
        with self.assertRaises(ValueError):
            model_bench.drift_weights({0: legs[0], 63: legs[0]}, {0: outputs[0], 63: outputs[63]})


class SweepGrids(unittest.TestCase):
    def test_points_of_a_sweep(self):
        self.assertEqual(model_bench.sweep_points((-40, 125, 5))[:3], [-40, -35, -30])
        self.assertEqual(len(model_bench.sweep_points(model_bench.TC_SWEEP)), 34)
        fit = model_bench.sweep_points(model_bench.FIT_SWEEP)
        self.assertEqual((fit[0], fit[1], fit[-1], len(fit)), (-37.5, -27.5, 122.5, 17))

    def test_the_fit_and_the_comparison_share_no_temperature(self):
        swept = model_bench.sweep_points(model_bench.TC_SWEEP)
        fitted = model_bench.sweep_points(model_bench.FIT_SWEEP)
        self.assertEqual(model_bench.compared_temperatures(swept, fitted), swept)

    def test_fitted_points_are_left_out(self):
        swept = model_bench.sweep_points((-40, 125, 5))
        compared = model_bench.compared_temperatures(swept, swept[1:-1:2])
        self.assertEqual(compared[:3], [-40, -30, -20])
        self.assertEqual(compared[-2:], [120, 125])
        self.assertEqual(len(compared), 18)

    def test_a_fitted_end_fails(self):
        swept = model_bench.sweep_points((-40, 125, 5))
        for fitted in (swept[::2], swept[1::2], swept):
            with self.assertRaises(ValueError):
                model_bench.compared_temperatures(swept, fitted)


class NearbyCodes(unittest.TestCase):
    def test_either_side(self):
        self.assertEqual(model_bench.nearby_codes(30), [29, 30, 31])

    def test_clamped_to_the_trim(self):
        self.assertEqual(model_bench.nearby_codes(0), [0, 1])
        self.assertEqual(model_bench.nearby_codes(63), [62, 63])

    def test_code_outside_the_trim_fails(self):
        for code in (-1, 64):
            with self.assertRaises(ValueError):
                model_bench.nearby_codes(code)


class TcError(unittest.TestCase):
    temperatures = [-40, 0, 125]

    def flat(self, current=2e-6, codes=(29, 30, 31)):
        return {code: {t: current for t in self.temperatures} for code in codes}

    def test_known_error(self):
        # the model 0.3% high at code 29 and 0 C, and 0.1% low at code 31 and 125 C
        model = self.flat()
        model[29][0] = 2.006e-6
        model[31][125] = 1.998e-6
        self.assertAlmostEqual(model_bench.tc_error_pct(model, self.flat(), self.temperatures), 0.3, places=9)

    def test_worst_in_both_orders(self):
        # the larger error at either code and either temperature, with either sign
        for first, second, worst in ((2.002e-6, 1.992e-6, -0.4), (1.992e-6, 2.002e-6, -0.4),
                                     (2.008e-6, 1.998e-6, 0.4), (1.998e-6, 2.008e-6, 0.4)):
            across = self.flat()
            across[29][-40], across[31][125] = first, second
            self.assertAlmostEqual(model_bench.tc_error_pct(across, self.flat(), self.temperatures), worst, places=9)
            along = self.flat()
            along[30][-40], along[30][125] = first, second
            self.assertAlmostEqual(model_bench.tc_error_pct(along, self.flat(), self.temperatures), worst, places=9)

    def test_only_the_compared_temperatures_count(self):
        model = self.flat()
        model[30][0] = 2.2e-6
        self.assertAlmostEqual(model_bench.tc_error_pct(model, self.flat(), [-40, 125]), 0, places=12)

    def test_against_the_transistors_not_the_model(self):
        # 2.2 against 2.0 is +10%; against the model it would read 9.09%
        model = self.flat(2.2e-6, codes=(30,))
        self.assertAlmostEqual(model_bench.tc_error_pct(model, self.flat(codes=(30,)), [0]), 10.0, places=9)

    def test_missing_or_garbled_fails(self):
        transistors = self.flat()
        short = self.flat()
        del short[31][125]
        dead = self.flat()
        dead[30][0] = 0.0
        for model, swept, temperatures in ((self.flat(codes=(29, 30)), transistors, self.temperatures),
                                           (short, transistors, self.temperatures),
                                           (self.flat(), short, self.temperatures),
                                           (self.flat(), dead, self.temperatures),
                                           (self.flat(), transistors, [-40, 5]),
                                           (self.flat(), transistors, []),
                                           ({}, {}, self.temperatures)):
            with self.assertRaises(ValueError):
                model_bench.tc_error_pct(model, swept, temperatures)


class ReadCal(unittest.TestCase):
    text = ("lock_s              =  1.025260e-04\n"
            "lock_us = 1.0252600000e+02\nerror_pct = 3.6315000000e-01\ncode = 4.9000000000e+01\n"
            "saturated = 0.0000000000e+00\n"
            "active_ua = 2.0041820000e+01\nactive_error_pct = 2.091000000e-01\nratio = 1.0011e+01\n")

    def test_known_printout(self):
        code, lock_us, current, saturated, active = model_bench.read_cal(self.text)
        self.assertEqual(code, 49)
        self.assertAlmostEqual(lock_us, 102.526, places=9)
        self.assertAlmostEqual(current, 2.0072630e-6, places=15)
        self.assertFalse(saturated)
        self.assertAlmostEqual(active, 20.04182e-6, places=15)

    def test_negative_error_is_below_the_reference(self):
        current = model_bench.read_cal(self.text.replace("3.6315000000e-01", "-5.0000000000e-01"))[2]
        self.assertAlmostEqual(current, 1.99e-6, places=15)

    def test_missing_or_garbled_fails(self):
        for text in (self.text.replace("code = 4.9000000000e+01\n", ""),
                     self.text.replace("code = 4.9000000000e+01", "code = 4.95e+01"),
                     self.text.replace("error_pct = 3.6315000000e-01", "error_pct = nope"),
                     self.text + "code = 4.8000000000e+01\n", "",
                     self.text.replace("active_ua = 2.0041820000e+01\n", ""),
                     self.text.replace("active_ua = 2.0041820000e+01", "active_ua = 0.0000000000e+00"),
                     self.text + "active_ua = 2.0000000000e+01\n"):
            with self.assertRaises(ValueError):
                model_bench.read_cal(text)


class Mismatch(unittest.TestCase):
    def test_reads_the_header_switch(self):
        self.assertTrue(model_bench.MISMATCH.search("* tt sample 1\n.param MC_MM_SWITCH=1\n.temp 27\n"))
        self.assertFalse(model_bench.MISMATCH.search("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n"))
        self.assertFalse(model_bench.MISMATCH.search("* tt\n.param MC_MM_SWITCH=10\n"))


class CalBody(unittest.TestCase):
    def test_the_deck_without_its_title_end_and_cells(self):
        root = Path(__file__).resolve().parents[2]
        body = model_bench.cal_body(root)
        deck = (root / "benches/cal.sp").read_text()
        self.assertNotIn(deck.splitlines()[0], body)
        self.assertNotIn("build/spice/jacur_core.spice", body)
        self.assertIn(".subckt jacur vdd vss iref iout", body)
        self.assertIn(".subckt jacur_analog vdd vss iref iout cmp", body)
        self.assertIn("bcode trim_code 0", body)
        self.assertNotIn(".include", body.lower())
        self.assertIn(f'simulation="{root}/build/cosim/jacur_sar.so"', body)
        self.assertIn(".tran 50n 200u 0 250n uic", body)
        # the active range is read 20 to 25 us after act rises, after the sleep range's reading
        self.assertIn(".param act_rise = 150u", body)
        self.assertLess(body.index(".param act_rise = 1\n"), body.index(".param act_rise = 150u"))
        self.assertIn("meas tran active_end avg iout from=170u to=175u", body)
        self.assertNotIn("$ROOT", body)
        self.assertFalse(body.rstrip().lower().endswith(".end"))

    def test_the_rig_before_the_dut_and_the_readout_after(self):
        body = model_bench.cal_body(Path(__file__).resolve().parents[2])
        self.assertLess(body.index("vsupply vdd 0"), body.index("xload load load 0 0"))
        self.assertLess(body.index("xload load load 0 0"), body.index("xdut vdd 0 iref iout"))
        self.assertLess(body.index("xdut vdd 0 iref iout"), body.index("bcode trim_code 0"))

    def test_each_inlined_file_once(self):
        root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, root)
        source = Path(__file__).resolve().parents[2]
        for path in (*model_bench.CAL_INLINED, "benches/cal.sp"):
            (root / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source / path, root / path)
        deck = root / "benches/cal.sp"
        text = deck.read_text()
        deck.write_text(text.replace(".include $ROOT/benches/cal_rig.spice\n", ""))
        with self.assertRaisesRegex(RuntimeError, "cal_rig.spice once"):
            model_bench.cal_body(root)
        deck.write_text(text.replace(".include $ROOT/benches/cal_rig.spice\n",
                                     ".include $ROOT/benches/cal_rig.spice\n" * 2))
        with self.assertRaisesRegex(RuntimeError, "cal_rig.spice once"):
            model_bench.cal_body(root)


class Decks(unittest.TestCase):
    def test_weights_deck_takes_the_model_benchs_points(self):
        weights, blocks = model_bench.weights_body(), model_bench.blocks_body(1.8)
        self.assertIn("foreach leg 0 1 2 4 8 16 32\n", weights)
        self.assertIn("foreach leg 0 1 2 4 8 16 32 63\n", blocks)
        self.assertIn(model_bench.output_lines(), weights)
        self.assertIn(model_bench.output_lines(), blocks)
        for analysis in ("tran", "dc temp", "trial", "vactmode"):
            self.assertNotIn(analysis, weights)

    def test_blocks_deck_sweeps_the_fit_and_the_comparison(self):
        blocks = model_bench.blocks_body(1.8)
        self.assertEqual(blocks.count("dc temp -37.5 122.5 10\n"), 3)
        self.assertEqual(blocks.count("dc temp -40 125 5\n"), 2)
        self.assertEqual(blocks.count("foreach step -1 0 1\n"), 2)

    def test_blocks_deck_takes_the_active_range_last(self):
        blocks = model_bench.blocks_body(1.8)
        active = blocks.index("alter vactmode dc = 1\n")
        self.assertEqual(blocks.count("alter vactmode"), 1)
        self.assertLess(blocks.index("wrdata sweep_$&near i(vload)"), active)
        self.assertLess(blocks.index("wrdata range_sleep i(vload)"), active)
        for line in ("wrdata range_active i(vload)", "wrdata active_sweep_$&near i(vload)",
                     f"alter vcode dc = {model_bench.RANGE_CODE}\n", "wrdata range_active_63 i(vload)",
                     "wrdata drift_active_63 i(vload)"):
            self.assertLess(active, blocks.index(line), line)
        drift = blocks.index("dc temp -37.5 122.5 10\nwrdata drift_active")
        self.assertLess(blocks.index("wrdata range_active_63"), drift)

    def test_bracket_ends_rerun_only_if_no_halving_reached_them(self):
        blocks = model_bench.blocks_body(1.8)
        self.assertEqual(blocks.count("tran 20n 1.52e-05 0 2.5e-07\n"), 3)
        self.assertIn("if done_low < 0.5\n", blocks)
        self.assertIn("if done_high < 0.5\n", blocks)
        self.assertIn('echo "trip $&low $&level_low $&pin_low"', blocks)
        self.assertNotIn("reset", blocks)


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

    def test_reads_a_point(self):
        path = self.write(" 1.0e+00  1.5e-06  1.0e+00  2.5e-07  1.0e+00  6.8e-07 \n")
        self.assertEqual(model_bench.read_point(path, 3), (1.5e-6, 2.5e-7, 6.8e-7))
        with self.assertRaises(ValueError):
            model_bench.read_point(path, 2)
        with self.assertRaises(ValueError):
            model_bench.read_point(self.write(" 1.0e+00  1.5e-06 \n 1.0e+00  1.6e-06 \n"), 1)
        with self.assertRaises(ValueError):
            model_bench.read_point(self.write(" 1.0e+00  nan-ish \n"), 1)
        with self.assertRaises(ValueError):
            model_bench.read_point(self.write(""), 1)

    def test_reads_blocks(self):
        legs, outputs = binary_array(96, 1 / 59, path=1.001, leg_codes=(*model_bench.LEGS, 63))
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        folder = Path(work.name)

        def rows(values, temperatures=(1.0,)):
            return "".join("".join(f" {t:.4e} {v:.9e}" for v in values) + "\n" for t in temperatures)

        for code, values in legs.items():
            (folder / f"leg_{code}").write_text(rows(values))
        for code, values in outputs.items():
            (folder / f"out_{code}").write_text(rows(values))
        fit = model_bench.sweep_points(model_bench.FIT_SWEEP)
        for code in (0, 63):
            (folder / f"drift_leg_{code}").write_text(rows(legs[code], fit))
            (folder / f"drift_out_{code}").write_text(rows(outputs[code], fit))
        read_legs, read_outputs, temperatures, over, (core_a, core_b) = model_bench.read_blocks(folder)
        self.assertEqual(temperatures, fit)
        self.assertAlmostEqual(read_legs[32][0], legs[32][0], places=15)
        self.assertAlmostEqual(read_outputs[63][0], outputs[63][0], places=15)
        self.assertAlmostEqual(over[2]["path"], 1.001, places=7)
        self.assertAlmostEqual(over[0]["g_legs"], 63 / 59, places=7)
        self.assertAlmostEqual(over[1]["g_half"], 0.5 / 59, places=7)
        self.assertEqual(len(core_a), 17)
        self.assertAlmostEqual(core_a[5], 0.3e-6, places=15)
        self.assertAlmostEqual(core_b[5], 0.7e-6, places=15)
        # the weights on the comparison's grid, or on another grid in one sweep, fail
        for temperatures in (model_bench.sweep_points((-40, 40, 5)), [t + 1 for t in fit]):
            (folder / "drift_out_63").write_text(rows(outputs[63], temperatures))
            with self.assertRaises(ValueError):
                model_bench.read_blocks(folder)
        (folder / "drift_out_63").write_text(rows(outputs[63], fit))
        (folder / "leg_16").unlink()
        with self.assertRaises(OSError):
            model_bench.read_blocks(folder)

    def test_reads_the_weights_alone(self):
        legs, outputs = binary_array(96, 1 / 59, errors={5: -1})
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        folder = Path(work.name)
        for name, currents in (("leg", legs), ("out", outputs)):
            for code, values in currents.items():
                (folder / f"{name}_{code}").write_text("".join(f" 1.0e+00 {v:.9e}" for v in values) + "\n")
        read_legs, read_outputs = model_bench.read_weights(folder, model_bench.LEGS)
        self.assertEqual(set(read_legs), set(model_bench.LEGS))
        self.assertEqual(set(read_outputs), {0, 63})
        # a 31-unit MSB: the step from 31 to 32 is zero, -1 LSB against the mean step of 62/63 unit
        weights = model_bench.weight_values(*model_bench.trim_weights(read_legs, read_outputs))
        dnl = model_bench.dnl_lsb(weights["g_base"], [weights[f"g_leg{k}"] for k in range(6)])
        self.assertAlmostEqual(dnl, -1, places=7)
        (folder / "out_63").write_text(" 1.0e+00 2e-06 1.0e+00 3e-07\n")
        with self.assertRaises(ValueError):
            model_bench.read_weights(folder, model_bench.LEGS)
        (folder / "out_63").unlink()
        with self.assertRaises(OSError):
            model_bench.read_weights(folder, model_bench.LEGS)

    def test_reads_a_transistor_sweep(self):
        swept = model_bench.sweep_points(model_bench.TC_SWEEP)
        path = self.write("".join(f" {t:.10e}  {2e-6 + t * 1e-11:.10e} \n" for t in swept))
        currents = model_bench.read_transistor_sweep(path)
        self.assertEqual(list(currents), swept)
        self.assertAlmostEqual(currents[125], 2e-6 + 125e-11, places=18)
        for text in ("".join(f" {t:.10e}  2e-06 \n" for t in swept[:-1]),
                     "".join(f" {t + 2.5:.10e}  2e-06 \n" for t in swept),
                     "".join(f" {t:.10e}  2e-06  {t:.10e}  3e-07 \n" for t in swept),
                     "".join(f" {t:.10e}  high \n" for t in swept)):
            with self.assertRaises(ValueError):
                model_bench.read_transistor_sweep(self.write(text))

    def test_reads_a_model_sweep(self):
        lines = "".join(f"sweep set=0 temp={t} iout={2e-6 + t * 1e-11:.9e}\n" for t in range(-40, 126, 5))
        currents = model_bench.read_model_sweep(lines)
        self.assertEqual(len(currents), 34)
        self.assertAlmostEqual(currents[-40], 2e-6 - 40e-11, places=18)
        with self.assertRaises(ValueError):
            model_bench.read_model_sweep(lines.replace("temp=55 ", "temp=56 "))
        with self.assertRaises(ValueError):
            model_bench.read_model_sweep(lines.replace("sweep set=0 temp=125", "sweep set=0 temp=x"))

    def test_reads_a_model_run(self):
        text = ("result set=0 code=30 sat=0 lock_us=95.000\ncalibrated set=0 iout=2.001e-06\n"
                "active set=0 iout=2.0031e-05\nsets = 1\n")
        self.assertEqual(model_bench.read_model_run(text), (30, 95.0, 2.001e-06, 2.0031e-05))
        for broken in (text.replace("sets = 1", "sets = 0"), text.replace("iout=2.001e-06", "iout="),
                       text.replace("active set=0 iout=2.0031e-05\n", "")):
            with self.assertRaises(ValueError):
                model_bench.read_model_run(broken)

    def test_reads_both_ranges_of_a_model_sweep(self):
        sleep = "".join(f"sweep set=0 temp={t} iout={2e-6 + t * 1e-11:.9e}\n" for t in range(-40, 126, 5))
        active = "".join(f"active_sweep set=0 temp={t} iout={2e-5 + t * 1e-10:.9e}\n" for t in range(-40, 126, 5))
        self.assertAlmostEqual(model_bench.read_model_sweep(sleep + active)[125], 2e-6 + 125e-11, places=18)
        self.assertAlmostEqual(model_bench.read_model_sweep(sleep + active, "active")[125], 2e-5 + 125e-10, places=17)
        with self.assertRaises(ValueError):
            model_bench.read_model_sweep(sleep, "active")
        with self.assertRaises(ValueError):
            model_bench.read_model_sweep(active)

    def test_reads_the_range_ratio(self):
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        folder = Path(work.name)
        fit = model_bench.sweep_points(model_bench.FIT_SWEEP)

        def ratio(t):
            return 10 * (1 + 2e-6 * (t - 27))

        (folder / "range_sleep").write_text(" 1.0e+00 2.0e-06\n")
        (folder / "range_active").write_text(" 1.0e+00 2.002e-05\n")
        (folder / "range_active_63").write_text(f" 1.0e+00 {2.5e-6 * ratio(27):.9e}\n")
        (folder / "out_63").write_text(" 1.0e+00 2.5e-06 1.0e+00 3e-07 1.0e+00 7e-07\n")
        (folder / "drift_active_63").write_text("".join(f" {t:.4e} {2.6e-6 * ratio(t):.9e}\n" for t in fit))
        (folder / "drift_out_63").write_text("".join(f" {t:.4e} 2.6e-06 {t:.4e} 3e-07 {t:.4e} 7e-07\n" for t in fit))
        at_code, at_end, series = model_bench.read_range(folder, fit)
        self.assertAlmostEqual(at_code, 10.01, places=9)
        self.assertAlmostEqual(at_end, 10, places=8)
        self.assertEqual(len(series), len(fit))
        self.assertAlmostEqual(series[-1], ratio(fit[-1]), places=8)
        (c1, c2, c3), residual = model_bench.cubic_expansion(fit, series, 27, at_end)
        self.assertAlmostEqual(c1 / 2e-6, 1, places=4)
        self.assertLess(residual, 1e-6)
        (folder / "drift_active_63").write_text("".join(f" {t + 1:.4e} 2.6e-05\n" for t in fit))
        with self.assertRaises(ValueError):
            model_bench.read_range(folder, fit)
        (folder / "drift_active_63").write_text("".join(f" {t:.4e} {2.6e-6 * ratio(t):.9e}\n" for t in fit))
        (folder / "range_active").write_text(" 1.0e+00 -2.0e-05\n")
        with self.assertRaises(ValueError):
            model_bench.read_range(folder, fit)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus Verilog")
class ModelSweep(unittest.TestCase):
    """The model's output over temperature against the drift equations, on the logic bench's tt set."""
    root = Path(__file__).resolve().parents[2]

    def setUp(self):
        lines = (self.root / "tests/cases/model_params_tt.txt").read_text().splitlines()
        self.values = {name: float(value) for name, value in (line.split() for line in lines if not line.startswith("#"))}
        work = tempfile.TemporaryDirectory()
        self.addCleanup(work.cleanup)
        self.folder = Path(work.name)
        (self.folder / "model_params.txt").write_text(model_bench.parameter_text(self.values))

    def expected(self, code, temp, drifts=True):
        v = self.values
        d = temp - v["t0_c"]

        def drift(name):
            if not drifts:
                return 1.0
            return 1 + v[f"{name}_t1"] * d + v[f"{name}_t2"] * d * d + v[f"{name}_t3"] * d ** 3

        isum = sum(v[f"{core}0"] * (1 + v[f"{core}1"] * d + v[f"{core}2"] * d * d + v[f"{core}3"] * d ** 3)
                   for core in ("ia", "ib"))
        legs = sum(v[f"g_leg{k}"] for k in range(6) if code >> k & 1) * drift("g_legs")
        units = v["g_base"] * drift("g_base") + legs + v["g_half"] * drift("g_half")
        return isum * v["path"] * drift("path") * units

    def test_held_code_follows_the_drifts(self):
        text = model_bench.simulate_model(self.folder, self.root, 27, ("+sweep", "+sweep_code=45"))
        currents = model_bench.read_model_sweep(text)
        for temp in (-40, 25, 125):
            current = currents[temp]
            self.assertAlmostEqual(current / self.expected(45, temp), 1, places=8, msg=f"{temp} C")
        # the weights' drift is large enough to be seen: without it the output at 125 C moves by over 0.05%
        self.assertGreater(abs(self.expected(45, 125, drifts=False) / self.expected(45, 125) - 1), 5e-4)

    def test_active_range_takes_the_ratio_and_its_drift(self):
        v = self.values
        text = model_bench.simulate_model(self.folder, self.root, 27, ("+sweep", "+sweep_code=45"))
        currents = model_bench.read_model_sweep(text, "active")
        for temp in (-40, 25, 125):
            d = temp - v["t0_c"]
            ratio = v["ratio"] * (1 + v["ratio_t1"] * d + v["ratio_t2"] * d * d + v["ratio_t3"] * d ** 3)
            self.assertAlmostEqual(currents[temp] / (ratio * self.expected(45, temp)), 1, places=8, msg=f"{temp} C")
        # after the wake, at the locked code and the calibration temperature
        _, _, calibrated, active = model_bench.read_model_run(text)
        self.assertAlmostEqual(active / calibrated / v["ratio"], 1, places=8)

    def test_code_outside_the_trim_fails(self):
        with self.assertRaises(RuntimeError):
            model_bench.simulate_model(self.folder, self.root, 27, ("+sweep", "+sweep_code=64"))


if __name__ == "__main__":
    unittest.main()
