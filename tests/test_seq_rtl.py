# Known-answer tests of tests/seq_rtl.py on logs written in the benches' format
import os
import unittest

from script_module import ROOT, load

CASES = os.path.join(ROOT, "tests", "cases")
seq_rtl = load("tests/seq_rtl.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ParseLog(unittest.TestCase):
    def test_counts(self):
        bench = seq_rtl.parse_log(case("seq_tb_misses.log"), "seq_tb finished", ("failures",))
        reset = seq_rtl.parse_log(case("seq_reset_tb_misses.log"), "seq_reset_tb finished",
                                  ("reset_unknowns", "reset_failures"))
        self.assertEqual(bench, {"failures": 3})
        self.assertEqual(reset, {"reset_unknowns": 4, "reset_failures": 2})

    def test_figures_add_both_benches(self):
        result = seq_rtl.figures({"failures": 3, "reset_failures": 2, "reset_unknowns": 4})
        self.assertEqual(result, {"failures": 5, "reset_unknowns": 4})
        result = seq_rtl.figures({"failures": 0, "reset_failures": 0, "reset_unknowns": 7})
        self.assertEqual(result, {"failures": 0, "reset_unknowns": 7})

    def test_unfinished_bench_fails(self):
        with self.assertRaisesRegex(seq_rtl.BenchError, "did not run to its end"):
            seq_rtl.parse_log(case("seq_tb_unfinished.log"), "seq_tb finished", ("failures",))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(seq_rtl.BenchError, "can't read"):
            seq_rtl.parse_log(case("seq_tb_garbled.log"), "seq_tb finished", ("failures",))

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(seq_rtl.BenchError, "no reset_failures"):
            seq_rtl.parse_log(case("seq_tb_misses.log").replace("seq_tb", "seq_reset_tb"),
                              "seq_reset_tb finished", ("reset_failures",))

    def test_repeated_count_fails(self):
        text = case("seq_tb_misses.log").replace("failures = 3", "failures = 3\nfailures = 0")
        with self.assertRaisesRegex(seq_rtl.BenchError, "twice"):
            seq_rtl.parse_log(text, "seq_tb finished", ("failures",))

    def test_empty_log_fails(self):
        with self.assertRaises(seq_rtl.BenchError):
            seq_rtl.parse_log("", "seq_tb finished", ("failures",))


if __name__ == "__main__":
    unittest.main()
