# Known-answer tests of benches/freeze.py
import os
import subprocess
import sys
import tempfile
import unittest

from script_module import ROOT, load

SCRIPT = os.path.join(ROOT, "benches", "freeze.py")
freeze = load("benches/freeze.py")

VDD = 1.2
STEP = 0.1e-9


def ideal_waves(settle_ns=(), wrong_at=None):
    """Outputs that take each expected level settle_ns after its launch (2 ns unless
    listed), with the output inverted in the window of read index wrong_at."""
    rows = freeze.schedule()
    settles = list(settle_ns) + [2.0] * (len(rows) - len(settle_ns))
    times = [index * STEP for index in range(int(310e-9 / STEP) + 1)]
    levels = []
    for when in times:
        level = 0.0
        for index, (launch, read, expected) in enumerate(rows):
            if when >= launch + settles[index] * 1e-9:
                level = VDD * expected
                if index == wrong_at and when <= read + 1e-9:
                    level = VDD * (1 - expected)
        levels.append(level)
    return times, levels


def write_waves(times, first, second):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    with handle:
        handle.write(" time v(above_a) v(above_b) v(vdd)\n")
        for when, one, two in zip(times, first, second):
            handle.write(f" {when:.6e} {one:.6e} {two:.6e} {VDD:.6e}\n")
    return handle.name


class KnownAnswers(unittest.TestCase):
    def test_schedule(self):
        rows = freeze.schedule()
        self.assertEqual(len(rows), 14)
        self.assertAlmostEqual(rows[0][0], 22.5e-9)
        self.assertAlmostEqual(rows[0][1], 42.5e-9)
        self.assertAlmostEqual(rows[1][0], 42.72e-9)
        self.assertAlmostEqual(rows[-1][1], 302.5e-9)

    def test_slowest_settle(self):
        times, levels = ideal_waves(settle_ns=(2.0, 6.0, 3.0))
        decide_ns, wrong = freeze.decisions(times, (levels, levels), [VDD] * len(times))
        self.assertEqual(wrong, 0)
        self.assertAlmostEqual(decide_ns, 6.0, delta=0.15)

    def test_slowest_of_two_outputs_in_both_orders(self):
        times, quick = ideal_waves()
        _, slow = ideal_waves(settle_ns=(2.0, 2.0, 9.0))
        supply = [VDD] * len(times)
        self.assertAlmostEqual(freeze.decisions(times, (quick, slow), supply)[0], 9.0, delta=0.15)
        self.assertAlmostEqual(freeze.decisions(times, (slow, quick), supply)[0], 9.0, delta=0.15)

    def test_wrong_read_is_counted(self):
        times, right = ideal_waves()
        _, wrong = ideal_waves(wrong_at=4)
        supply = [VDD] * len(times)
        self.assertEqual(freeze.decisions(times, (right, wrong), supply)[1], 1)
        self.assertEqual(freeze.decisions(times, (wrong, wrong), supply)[1], 2)

    def test_script_prints_figures(self):
        times, levels = ideal_waves(settle_ns=(4.0,))
        folder = tempfile.mkdtemp()
        path = write_waves(times, levels, levels)
        os.replace(path, os.path.join(folder, "decisions.dat"))
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(set(figures), {"decide_ns", "decisions_wrong"})
        self.assertAlmostEqual(float(figures["decide_ns"]), 4.0, delta=0.15)
        self.assertEqual(int(figures["decisions_wrong"]), 0)

    def test_missing_file_fails(self):
        folder = tempfile.mkdtemp()
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        folder = tempfile.mkdtemp()
        with open(os.path.join(folder, "decisions.dat"), "w") as data:
            data.write(" time v(above_a) v(above_b) v(vdd)\n 0 1.2 1.2\n")
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_short_run_fails(self):
        times, levels = ideal_waves()
        cut = [when for when in times if when < 100e-9]
        with self.assertRaises(ValueError):
            freeze.decisions(cut, (levels[:len(cut)],) * 2, [VDD] * len(cut))


if __name__ == "__main__":
    unittest.main()
