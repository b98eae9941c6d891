# Known-answer tests of the search bench's readings
import os
import sys
import unittest

from script_module import ROOT, load

CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402

search = load("benches/search.py")


def case(name):
    return os.path.join(CASES, name)


class CodeTest(unittest.TestCase):
    def test_msb_first(self):
        self.assertEqual(search.code_from_bits([1, 0, 0]), 4)
        self.assertEqual(search.code_from_bits([1, 1, 0]), 6)

    def test_reversed_bits_differ(self):
        self.assertNotEqual(search.code_from_bits([0, 0, 1]), 4)
        self.assertNotEqual(search.code_from_bits([0, 1, 1]), 6)

    def test_bit_that_is_not_logic_raises(self):
        with self.assertRaises(measure.SimulationError):
            search.code_from_bits([1, 0.5, 0])


class CutoffTest(unittest.TestCase):
    def test_butterworth_reads_50_mhz(self):
        # ideal second order at 50 MHz with a DC gain of 0.98, written as wrdata writes it
        self.assertAlmostEqual(search.read_cutoff(case("search_ac.txt")) / 1e6, 50.0, delta=0.05)

    def test_bad_tables_raise(self):
        for name in ("search_missing.txt", "search_empty.txt", "search_ac_garbled.txt", "search_tran.dat"):
            with self.subTest(name=name), self.assertRaises(measure.SimulationError):
                search.read_cutoff(case(name))


class SearchRunTest(unittest.TestCase):
    def test_known_edges(self):
        # search crosses 0.6 V at 40.05 ns, search_done at 652.025 ns and test_pass at 800.025 ns;
        # trim reads 110
        found = search.read_search(case("search_tran.dat"), 1.2)
        self.assertEqual(found["code"], 6)
        self.assertEqual(found["in_range"], 1)
        self.assertEqual(found["verdict_pass"], 1)
        self.assertAlmostEqual(found["search_ns"], 759.975, delta=0.001)

    def test_check_run_is_timed_from_check(self):
        # the same run with its trigger column named check, and test_fail rising instead of test_pass
        found = search.read_search(case("search_check_tran.dat"), 1.2, "check")
        self.assertEqual(found["code"], 6)
        self.assertEqual(found["in_range"], 0)
        self.assertEqual(found["verdict_pass"], 0)
        self.assertAlmostEqual(found["search_ns"], 759.975, delta=0.001)

    def test_check_table_read_as_search_raises(self):
        with self.assertRaises(measure.SimulationError):
            search.read_search(case("search_check_tran.dat"), 1.2)

    def test_runs_that_cannot_be_read_raise(self):
        for name in ("search_missing.dat", "search_empty.txt", "search_tran_garbled.dat", "search_ac.txt",
                     "search_tran_no_done.dat", "search_tran_mid_bit.dat", "search_tran_two_verdicts.dat"):
            with self.subTest(name=name), self.assertRaises(measure.SimulationError):
                search.read_search(case(name), 1.2)


class DeckTest(unittest.TestCase):
    def test_trim_code_replaced_once(self):
        lines = [".param trim_code=4", "Vt2 trim2 0 {vdd*floor(trim_code/4)}"]
        self.assertEqual(search.with_trim_code(lines, 6), [".param trim_code=6", lines[1]])

    def test_fixture_without_trim_code_raises(self):
        with self.assertRaises(measure.SimulationError):
            search.with_trim_code(["Vt2 trim2 0 1.2"], 6)

    def test_ports_in_another_order_are_taken_by_name(self):
        found = search.expect_ports(case("search_top.spice"), "banmira", search.TOP_PORTS)
        self.assertEqual(found[-8:], [f"level{bit}" for bit in range(8)])

    def test_missing_port_raises(self):
        with self.assertRaises(measure.SimulationError):
            search.expect_ports(case("search_top.spice"), "banmira", search.TOP_PORTS + ["search"])

    def test_port_list_of_the_old_top_level_raises(self):
        with self.assertRaises(measure.SimulationError):
            search.expect_ports(case("search_top.spice"), "banmira_old", search.TOP_PORTS)


if __name__ == "__main__":
    unittest.main()
