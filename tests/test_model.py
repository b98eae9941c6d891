# Known-answer tests of the Python model's measurements, fits and propagation
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import banmira  # noqa: E402
import measure  # noqa: E402

FREQUENCY = np.logspace(5, np.log10(2e9), 217)


def butterworth(frequency, cutoff, gain=1.0):
    s = 1j * frequency / cutoff
    return gain / (1 + np.sqrt(2) * s + s ** 2)


def ideal_core(g=120e-6, c1=0.84e-12, c2=0.31e-12):
    """Loop elements of an ideal core: equal mirrors, the x2 copy, no excess phase."""
    return {"y1": (np.array([g, c1]), np.array([1.0])), "y2": (np.array([g, c2]), np.array([1.0])),
            "gc1": (np.array([g, 0.0]), np.array([1.0, 0.0])),
            "gfb": (np.array([g, 0.0]), np.array([1.0, 0.0, 0.0])),
            "go": (np.array([2 * g, 0.0]), np.array([1.0, 0.0]))}


class CutoffTest(unittest.TestCase):
    def test_butterworth_reads_50_mhz(self):
        found = measure.f3db_hz(FREQUENCY, butterworth(FREQUENCY, 50e6))
        self.assertAlmostEqual(found / 50e6, 1.0, delta=0.002)

    def test_twice_the_cutoff_reads_twice(self):
        found = measure.f3db_hz(FREQUENCY, butterworth(FREQUENCY, 100e6))
        self.assertAlmostEqual(found / 100e6, 1.0, delta=0.002)

    def test_gain_does_not_move_the_cutoff(self):
        found = measure.f3db_hz(FREQUENCY, butterworth(FREQUENCY, 50e6, gain=0.5))
        self.assertAlmostEqual(found / 50e6, 1.0, delta=0.002)

    def test_inverted_gain_raises(self):
        with self.assertRaises(ValueError):
            measure.f3db_hz(FREQUENCY, -butterworth(FREQUENCY, 50e6))

    def test_rising_response_raises(self):
        s = 1j * FREQUENCY / 50e6
        with self.assertRaises(ValueError):
            measure.f3db_hz(FREQUENCY, s ** 2 / (1 + np.sqrt(2) * s + s ** 2) + 1e-9)

    def test_no_fall_raises(self):
        with self.assertRaises(ValueError):
            measure.f3db_hz(FREQUENCY, np.ones_like(FREQUENCY))


class DistortionTest(unittest.TestCase):
    periods, points = 8, 1024

    def record(self, second_dbc, third_dbc):
        t = np.arange(self.periods * self.points) / self.points
        return (3e-6 * np.sin(2 * np.pi * t) + 3e-6 * 10 ** (second_dbc / 20) * np.sin(4 * np.pi * t + 0.3)
                + 3e-6 * 10 ** (third_dbc / 20) * np.cos(6 * np.pi * t) + 50e-6)

    def test_known_mix(self):
        thd, hd2, hd3 = measure.distortion_dbc(measure.harmonics(self.record(-50, -56), self.periods))
        self.assertAlmostEqual(hd2, -50.0, delta=0.01)
        self.assertAlmostEqual(hd3, -56.0, delta=0.01)
        self.assertAlmostEqual(thd, 10 * np.log10(10 ** -5 + 10 ** -5.6), delta=0.01)

    def test_doubled_second_reads_6_db_higher(self):
        _, hd2, _ = measure.distortion_dbc(measure.harmonics(self.record(-50 + 20 * np.log10(2), -56),
                                                             self.periods))
        self.assertAlmostEqual(hd2, -43.98, delta=0.02)

    def test_short_record_raises(self):
        with self.assertRaises(ValueError):
            measure.harmonics(np.zeros(16), self.periods)

    def test_no_fundamental_raises(self):
        with self.assertRaises(ValueError):
            measure.distortion_dbc(np.array([0.0, 1e-6, 1e-6]))


class YieldTest(unittest.TestCase):
    def test_known_set(self):
        cutoff = np.array([37.0, 68.0, 36.9, 50.0, 50.0, 68.1, 45.0, 55.0])
        gain = np.array([0.0, 0.7, 0.0, -0.71, 0.1, 0.0, -0.7, 0.2])
        passed = measure.yield_pct((cutoff >= 37) & (cutoff <= 68), np.abs(gain) <= 0.7)
        self.assertEqual(passed, 62.5)

    def test_unequal_lengths_raise(self):
        with self.assertRaises(ValueError):
            measure.yield_pct(np.ones(3, bool), np.ones(4, bool))

    def test_no_samples_raise(self):
        with self.assertRaises(ValueError):
            measure.yield_pct(np.ones(0, bool))


class FitTest(unittest.TestCase):
    def test_rational_recovers_pole_and_zero(self):
        s = 2j * np.pi * FREQUENCY[FREQUENCY < 4e8]
        truth = 117e-6 * (1 - s / (2 * np.pi * 750e6)) / (1 + s / (2 * np.pi * 6e9))
        numerator, denominator = banmira.fit_rational(s, truth, 1, 1)
        self.assertAlmostEqual(numerator[0] / 117e-6, 1.0, delta=1e-6)
        zero, = banmira.roots_hz(numerator)
        pole, = banmira.roots_hz(denominator)
        self.assertAlmostEqual(zero / -750e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(pole / 6e9, 1.0, delta=1e-4)

    def test_core_from_port_runs(self):
        core = {"y1": (np.array([118e-6, 0.84e-12]), np.array([1.0])),
                "y2": (np.array([117e-6, 0.31e-12]), np.array([1.0])),
                "gc1": (np.array([117e-6, -117e-6 / (2 * np.pi * 750e6)]), np.array([1.0, 1 / (2 * np.pi * 6e9)])),
                "gfb": (np.array([116e-6, -116e-6 / (2 * np.pi * 630e6)]),
                        np.array([1.0, 2 / (2 * np.pi * 400e6), 1 / (2 * np.pi * 400e6) ** 2])),
                "go": (np.array([237e-6, -237e-6 / (2 * np.pi * 1.4e9)]), np.array([1.0, 1 / (2 * np.pi * 4e9)]))}
        s = 2j * np.pi * FREQUENCY
        admittance = np.zeros((len(s), 2, 2), complex)
        admittance[:, 0, 0] = banmira.rational(core["y1"], s)
        admittance[:, 0, 1] = -banmira.rational(core["gfb"], s)
        admittance[:, 1, 0] = banmira.rational(core["gc1"], s)
        admittance[:, 1, 1] = banmira.rational(core["y2"], s)
        impedance = np.linalg.inv(admittance)
        drain = banmira.rational(core["go"], s)
        run_a = (impedance[:, 0, 0], impedance[:, 1, 0], drain * impedance[:, 1, 0])
        run_b = (impedance[:, 0, 1], impedance[:, 1, 1], drain * impedance[:, 1, 1])
        found, output = banmira.admittances(FREQUENCY, run_a, run_b)
        fitted = banmira.fit_core(FREQUENCY, found, output)
        for name in core:
            for part in (0, 1):
                np.testing.assert_allclose(fitted[name][part], core[name][part], rtol=1e-4,
                                           atol=1e-30, err_msg=name)
        np.testing.assert_allclose(banmira.loop_response(fitted, s)[0], drain * impedance[:, 1, 0], rtol=1e-5)


class LoopTest(unittest.TestCase):
    def test_ideal_loop_is_a_unit_butterworth_with_sign(self):
        g, c = 120e-6, 0.9e-12
        core = ideal_core(g, c, c)
        response = banmira.loop_response(core, np.array([0.0]))[0, 0]
        self.assertAlmostEqual(response.real, -1.0, delta=1e-9)
        cutoff = measure.f3db_hz(FREQUENCY, -banmira.loop_response(core, 2j * np.pi * FREQUENCY)[0])
        self.assertAlmostEqual(cutoff / (np.sqrt(2) * g / c / (2 * np.pi)), 1.0, delta=0.002)

    def test_node_b_gain(self):
        core = ideal_core()
        self.assertAlmostEqual(banmira.loop_response(core, np.array([0.0]), node="b")[0, 0].real, 1.0, delta=1e-9)

    def test_ratio_errors_follow_the_budget_form(self):
        core = ideal_core()
        base = banmira.loop_response(core, np.array([0.0]))[0, 0].real
        for name, share in (("gc1", 0.5), ("go", 1.0), ("gf", -0.5)):
            moved = banmira.loop_response(core, np.array([0.0]), {name: np.array([1.01])})[0, 0].real
            self.assertAlmostEqual(moved / base - 1, share * 0.01, delta=2e-4, msg=name)


class MismatchTest(unittest.TestCase):
    def setUp(self):
        self.fit = {"core": ideal_core(), "out_mirror": (np.array([-1.0]), np.array([1.0, 0.0])), "offset": 0.0}
        names = [*banmira.ROLES, *banmira.BIAS_CHAIN]
        self.terms = {name: {"vth": 10.0, "beta": 1.0, "g": 120e-6, "current": 25e-6, "n_i": 0.5, "n_beta": 0.5}
                      for name in names}
        self.quiet = {name: (np.zeros(2), np.zeros(2)) for name in names}

    def offset_of(self, name, beta):
        draws = dict(self.quiet, **{name: (np.zeros(2), np.array([beta, -beta]))})
        offset, _ = banmira.mismatch(self.fit, self.terms, draws)
        return offset

    def test_output_return_passes_straight(self):
        np.testing.assert_allclose(self.offset_of("out_mirror/xmret", 0.04), [1e-6, -1e-6], rtol=1e-9)

    def test_node_b_source_inverts(self):
        np.testing.assert_allclose(self.offset_of("core/xs1", 0.04), [-1e-6, 1e-6], rtol=1e-9)

    def test_output_copy_inverts(self):
        np.testing.assert_allclose(self.offset_of("core/xout2", 0.04), [-1e-6, 1e-6], rtol=1e-9)

    def test_vbp_diode_cancels(self):
        self.terms["bias_gen/xp_vbp"]["current"] = 25e-6
        for name in ("core/xs1", "core/xs2", "core/xs3", "core/xs4"):
            self.terms[name]["current"] = 12.5e-6
        self.terms["out_mirror/xmret"]["current"] = 50e-6
        self.terms["in_buf/xp_ret"]["current"] = 62.5e-6
        self.terms["in_buf/xn_sink"]["current"] = 62.5e-6
        np.testing.assert_allclose(self.offset_of("bias_gen/xp_vbp", 0.04), [0.0, 0.0], atol=1e-15)

    def test_threshold_error_lowers_an_nmos_copy(self):
        draws = dict(self.quiet, **{"core/xint1/xcopy": (np.array([1e-3, -1e-3]), np.zeros(2))})
        offset, scale = banmira.mismatch(self.fit, self.terms, draws)
        # copy 1 sinks 1% less from node B, so diode 2 and the x2 copy take more and iout falls
        np.testing.assert_allclose(offset, [-0.25e-6, 0.25e-6], rtol=1e-9)
        self.assertLess(scale["gc1"][0], 1.0)
        self.assertGreater(scale["gc1"][1], 1.0)


class ToneTest(unittest.TestCase):
    def tone_fit(self, square=0.0):
        g, c1, c2 = 120e-6, 0.84e-12, 0.31e-12
        curves = {"a_a": np.array([0, 0, square, g, 0.0]), "b_a": np.array([0, 0, square, g, 0.0]),
                  "d_a": np.zeros(5), "a_b": np.array([0, 0, 0, -g, 0.0]), "b_b": np.array([0, 0, 0, g, 0.0]),
                  "d_b": np.array([0, 0, 0, 2 * g, 0.0])}
        return {"core": ideal_core(g, c1, c2), "in_buf": (np.array([1.0]), np.array([1.0, 0.0])), "curves": curves}

    def test_linear_loop_amplitude(self):
        fit = self.tone_fit()
        record = banmira.tone_response(fit, 4, 256)
        amplitudes = measure.harmonics(record[0], 4)
        expected = banmira.TONE_PEAK * abs(banmira.loop_response(fit["core"], 2j * np.pi * banmira.TONE_HZ)[0, 0])
        self.assertAlmostEqual(amplitudes[0] / expected, 1.0, delta=2e-3)
        self.assertLess(measure.distortion_dbc(amplitudes)[0], -100)

    def test_second_order_term_doubles_hd2(self):
        levels = []
        for square in (3e-5, 6e-5):
            record = banmira.tone_response(self.tone_fit(square), 4, 256)
            levels.append(measure.distortion_dbc(measure.harmonics(record[0], 4))[1])
        self.assertAlmostEqual(levels[1] - levels[0], 20 * np.log10(2), delta=0.1)


class NetlistTest(unittest.TestCase):
    def test_sizes_through_the_hierarchy(self):
        circuits = banmira.read_subcircuits([os.path.join(CASES, "model_cells.spice")])
        elements = banmira.flat_elements(circuits, "pair")
        self.assertEqual(sorted(elements), ["pair/xone/xc", "pair/xone/xcap", "pair/xone/xd", "pair/xp1",
                                            "pair/xp2", "pair/xtwo/xc", "pair/xtwo/xcap", "pair/xtwo/xd"])
        self.assertAlmostEqual(elements["pair/xone/xcap"]["settings"]["w"], 9e-6)
        self.assertAlmostEqual(elements["pair/xtwo/xcap"]["settings"]["w"], 4e-6)
        self.assertAlmostEqual(elements["pair/xp1"]["settings"]["l"], 0.4e-6)

    def test_numbers(self):
        self.assertAlmostEqual(banmira.spice_number("15.4u"), 15.4e-6)
        self.assertAlmostEqual(banmira.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(banmira.spice_number("2f"), 2e-15)
        with self.assertRaises(ValueError):
            banmira.spice_number("wide")


class OutputFileTest(unittest.TestCase):
    names = ["v(nodea)", "v(g2)", "i(vcd)"]

    def test_good_table(self):
        frequency, (node_a, node_b, drain) = measure.read_table(os.path.join(CASES, "model_ac.txt"), self.names, True)
        self.assertEqual(len(frequency), 3)
        self.assertAlmostEqual(drain[0], -1.0015037866 + 2.9626094856e-3j)

    def test_bad_tables_raise(self):
        for name in ("model_ac_missing.txt", "model_ac_empty.txt", "model_ac_garbled.txt", "model_ac_text.txt"):
            with self.assertRaises(measure.SimulationError, msg=name):
                measure.read_table(os.path.join(CASES, name), self.names, True)

    def test_wrong_columns_raise(self):
        with self.assertRaises(measure.SimulationError):
            measure.read_table(os.path.join(CASES, "model_ac.txt"), ["v(nodea)", "i(vcd)", "v(g2)"], True)

    def test_failed_run_raises(self):
        with open(os.path.join(CASES, "model_error.log")) as log:
            with self.assertRaises(measure.SimulationError):
                measure.check_log(log.read(), "case")
        with self.assertRaises(measure.SimulationError):
            measure.check_log("", "case")

    def test_values(self):
        with open(os.path.join(CASES, "model_good.log")) as log:
            text = log.read()
        measure.check_log(text, "case")
        values = measure.read_values(text, ["i(vpout)", "@n.xbias.xp_vbp.nsg13_lv_pmos[gm]"])
        self.assertAlmostEqual(values["i(vpout)"], 2.1330114302e-09)
        with self.assertRaises(measure.SimulationError):
            measure.read_values(text, ["i(vcd)"])


if __name__ == "__main__":
    unittest.main()
