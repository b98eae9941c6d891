# Known-answer tests of tests/seq_rtl.py on logs written in the benches' format
import os
import unittest

from script_module import ROOT, load

CASES = os.path.join(ROOT, "tests", "cases")
seq_rtl = load("tests/seq_rtl.py")

BENCH_KEYS = ("scenarios", "failures")
RESET_KEYS = ("reset_unknowns", "reset_failures")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ParseLog(unittest.TestCase):
    def test_counts(self):
        bench = seq_rtl.parse_log(case("seq_tb_misses.log"), "seq_tb finished", BENCH_KEYS)
        reset = seq_rtl.parse_log(case("seq_reset_tb_misses.log"), "seq_reset_tb finished", RESET_KEYS)
        self.assertEqual(bench, {"scenarios": 190, "failures": 3})
        self.assertEqual(reset, {"reset_unknowns": 15, "reset_failures": 2})

    def test_figures_add_both_benches(self):
        result = seq_rtl.figures({"scenarios": 190, "failures": 3, "reset_failures": 2, "reset_unknowns": 15})
        self.assertEqual(result, {"scenarios": 190, "failures": 5, "reset_unknowns": 15})
        result = seq_rtl.figures({"scenarios": 7, "failures": 0, "reset_failures": 1, "reset_unknowns": 0})
        self.assertEqual(result, {"scenarios": 7, "failures": 1, "reset_unknowns": 0})

    def test_no_scenario_fails(self):
        counts = seq_rtl.parse_log(case("seq_tb_no_scenarios.log"), "seq_tb finished", BENCH_KEYS)
        counts.update({"reset_failures": 0, "reset_unknowns": 0})
        with self.assertRaisesRegex(seq_rtl.BenchError, "no scenario"):
            seq_rtl.figures(counts)

    def test_unfinished_bench_fails(self):
        with self.assertRaisesRegex(seq_rtl.BenchError, "did not run to its end"):
            seq_rtl.parse_log(case("seq_tb_unfinished.log"), "seq_tb finished", BENCH_KEYS)

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(seq_rtl.BenchError, "can't read"):
            seq_rtl.parse_log(case("seq_tb_garbled.log"), "seq_tb finished", BENCH_KEYS)

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(seq_rtl.BenchError, "no reset_failures"):
            seq_rtl.parse_log(case("seq_tb_misses.log").replace("seq_tb", "seq_reset_tb"),
                              "seq_reset_tb finished", ("reset_failures",))
        text = case("seq_tb_misses.log").replace("scenarios = 190\n", "")
        with self.assertRaisesRegex(seq_rtl.BenchError, "no scenarios"):
            seq_rtl.parse_log(text, "seq_tb finished", BENCH_KEYS)

    def test_repeated_count_fails(self):
        text = case("seq_tb_misses.log").replace("failures = 3", "failures = 3\nfailures = 0")
        with self.assertRaisesRegex(seq_rtl.BenchError, "twice"):
            seq_rtl.parse_log(text, "seq_tb finished", BENCH_KEYS)

    def test_empty_log_fails(self):
        with self.assertRaises(seq_rtl.BenchError):
            seq_rtl.parse_log("", "seq_tb finished", BENCH_KEYS)


if __name__ == "__main__":
    unittest.main()
