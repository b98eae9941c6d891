# Known-answer tests of benches/compliance.py
import os
import subprocess
import sys
import unittest

from script_module import ROOT, load

SCRIPT = os.path.join(ROOT, "benches", "compliance.py")
CASES = os.path.join(ROOT, "tests", "cases")
compliance = load("benches/compliance.py")

# 0.1 dB below and above a gain of 1
LOW_BOUND = 10 ** (-0.1 / 20)
HIGH_BOUND = 10 ** (0.1 / 20)


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def flat_sweep(dips=()):
    """Gain 1 from 0 to 1.2 V in 50 mV steps, with (voltage, gain) points replaced."""
    points = {round(0.05 * step, 2): 1.0 for step in range(25)}
    points.update(dips)
    volts = sorted(points)
    return volts, [points[volt] for volt in volts]


class KnownAnswers(unittest.TestCase):
    def test_trapezoid_file(self):
        volts, gains = compliance.read_sweep(os.path.join(CASES, "compliance_trapezoid.dat"))
        low_v, high_v, gain_db = compliance.compliance(volts, gains)
        # 1.0 at 0.30 V and 0.9 at 0.25 V; 1.0 at 0.90 V and 0.8 at 0.95 V
        self.assertAlmostEqual(low_v, 0.30 - 0.05 * (1 - LOW_BOUND) / 0.1, places=6)
        self.assertAlmostEqual(high_v, 0.90 + 0.05 * (1 - LOW_BOUND) / 0.2, places=6)
        self.assertAlmostEqual(gain_db, 0.0, places=9)

    def test_script_prints_figures(self):
        result = run_script(os.path.join(CASES, "compliance_trapezoid.dat"))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(set(figures), {"low_v", "high_v", "gain_db_055"})
        self.assertAlmostEqual(float(figures["low_v"]), 0.2943, places=4)
        self.assertAlmostEqual(float(figures["high_v"]), 0.9029, places=4)

    def test_gain_rising_out_of_band(self):
        volts, gains = flat_sweep({0.95: 1.05, 0.25: 0.95})
        low_v, high_v, _ = compliance.compliance(volts, gains)
        self.assertAlmostEqual(high_v, 0.90 + 0.05 * (HIGH_BOUND - 1) / 0.05, places=6)
        self.assertAlmostEqual(low_v, 0.30 - 0.05 * (1 - LOW_BOUND) / 0.05, places=6)

    def test_flat_reaches_sweep_ends(self):
        volts, gains = flat_sweep()
        self.assertEqual(compliance.compliance(volts, gains)[:2], (0.0, 1.2))

    def test_half_gain_reads_minus_six_db(self):
        volts, gains = flat_sweep()
        gains = [0.5 * gain for gain in gains]
        low_v, high_v, gain_db = compliance.compliance(volts, gains)
        self.assertAlmostEqual(gain_db, -6.0206, places=4)
        self.assertEqual((low_v, high_v), (0.0, 1.2))

    def test_inverted_gain_is_a_fault(self):
        volts, gains = flat_sweep()
        gains = [-gain for gain in gains]
        self.assertGreater(compliance.compliance(volts, gains)[2], 90)

    def test_sign_change_ends_the_band(self):
        volts, gains = flat_sweep({0.8: -1.0})
        high_v = compliance.compliance(volts, gains)[1]
        self.assertAlmostEqual(high_v, 0.75 + 0.05 * (1 - LOW_BOUND) / 2, places=6)

    def test_centre_between_grid_points(self):
        volts = [0.0, 0.5, 0.6, 1.0]
        gains = [0.5, 1.0, 1.02, 1.02]
        low_v, high_v, gain_db = compliance.compliance(volts, gains)
        self.assertAlmostEqual(gain_db, 20 * compliance.math.log10(1.01), places=9)
        self.assertEqual(high_v, 1.0)
        self.assertAlmostEqual(low_v, 0.5 - 0.5 * (1.0 - 1.01 * LOW_BOUND) / 0.5, places=6)


class NearestEdgeWins(unittest.TestCase):
    """The band is the one that holds 0.55 V, so the nearer excursion sets each edge
    whichever of the two is deeper."""

    def test_below_deep_far_shallow_near(self):
        volts, gains = flat_sweep({0.2: 0.5, 0.4: 0.97})
        self.assertAlmostEqual(compliance.compliance(volts, gains)[0],
                               0.45 - 0.05 * (1 - LOW_BOUND) / 0.03, places=6)

    def test_below_shallow_far_deep_near(self):
        volts, gains = flat_sweep({0.2: 0.97, 0.4: 0.5})
        self.assertAlmostEqual(compliance.compliance(volts, gains)[0],
                               0.45 - 0.05 * (1 - LOW_BOUND) / 0.5, places=6)

    def test_above_both_orders(self):
        volts, gains = flat_sweep({0.7: 0.97, 1.0: 0.5})
        first = compliance.compliance(volts, gains)[1]
        volts, gains = flat_sweep({0.7: 0.5, 1.0: 0.97})
        second = compliance.compliance(volts, gains)[1]
        self.assertAlmostEqual(first, 0.65 + 0.05 * (1 - LOW_BOUND) / 0.03, places=6)
        self.assertAlmostEqual(second, 0.65 + 0.05 * (1 - LOW_BOUND) / 0.5, places=6)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        result = run_script(os.path.join(CASES, "compliance_absent.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_files_fail(self):
        for name in ("compliance_garbled.dat", "compliance_short_row.dat", "compliance_header.dat"):
            with self.subTest(name=name):
                result = run_script(os.path.join(CASES, name))
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")

    def test_no_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=environment)
        self.assertNotEqual(result.returncode, 0)

    def test_sweep_short_of_centre_fails(self):
        with self.assertRaises(ValueError):
            compliance.compliance([0.0, 0.3, 0.5], [1.0, 1.0, 1.0])

    def test_falling_voltage_fails(self):
        with self.assertRaises(ValueError):
            compliance.read_sweep(os.path.join(CASES, "compliance_falling.dat"))


if __name__ == "__main__":
    unittest.main()
