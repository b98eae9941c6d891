# Known-answer tests of layout/rules.py on small layouts drawn here
import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from script_module import ROOT, load

SCRIPT = os.path.join(ROOT, "layout", "rules.py")
rules = load("layout/rules.py")

ACTIV, CONT, NSD_BLOCK, PSD = (1, 0), (6, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, DIGISUB, IND = (31, 0), (46, 21), (60, 0), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)
NAMES = ["lu_b_violations", "m1_wide_space_violations", "mx_wide_space_violations",
         "m_wide10_space_violations", "tm2_wide_space_violations"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("top")
    return layout


def box(layout, layer, x1, y1, x2, y2):
    """Draw a box, corners in um."""
    layout.top_cell().shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, x=0.0, y=0.0, contact=True):
    """A 2 um square substrate tie: Activ under pSD, with one Cont."""
    box(layout, ACTIV, x, y, x + 2, y + 2)
    box(layout, PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)
    if contact:
        box(layout, CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08)


def lines(layout, layer, wide, thin, space, run, wide_left=True, wide_length=None):
    """A wide line of width `wide` and a thin one of width `thin`, `space` apart,
    both starting at y = 0; the thin one is `run` long, the wide one `wide_length`
    (default `run`). The wide line is left of the thin one, or right of it."""
    wide_length = run if wide_length is None else wide_length
    if wide_left:
        box(layout, layer, 0, 0, wide, wide_length)
        box(layout, layer, wide + space, 0, wide + space + thin, run)
    else:
        box(layout, layer, 0, 0, thin, run)
        box(layout, layer, thin + space, 0, thin + space + wide, wide_length)


class Case(unittest.TestCase):
    def check(self, layout, **expected):
        """Every figure is zero unless named in expected."""
        want = {name: expected.pop(name.replace("_violations", ""), 0) for name in NAMES}
        self.assertEqual(expected, {}, "unknown figure names")
        self.assertEqual(rules.measure(layout), want)


class LatchupLUb(Case):
    def nplus_at(self, x, y):
        """A 2 um square tie at the origin, and a 1 um square of N+ Activ at (x, y) um."""
        layout = new_layout()
        tie(layout)
        box(layout, ACTIV, x, y, x + 1, y + 1)
        return layout

    # In each case the far side of the N+ square is `far` um from the tie, its near side 1 um less.
    def test_right_and_left(self):
        for far, count in ((19.5, 0), (20.5, 1)):
            with self.subTest(far=far):
                self.check(self.nplus_at(1 + far, 0.5), lu_b=count)
                self.check(self.nplus_at(-far, 0.5), lu_b=count)

    def test_above_and_below(self):
        for far, count in ((19.5, 0), (20.5, 1)):
            with self.subTest(far=far):
                self.check(self.nplus_at(0.5, 1 + far), lu_b=count)
                self.check(self.nplus_at(0.5, -far), lu_b=count)

    def test_diagonal_is_euclidean(self):
        # far corner to tie corner: 19.5 um passes, 20.5 um fails (a square halo would pass 28 um)
        for far, count in ((19.5, 0), (20.5, 1)):
            with self.subTest(far=far):
                step = far / math.sqrt(2)
                self.check(self.nplus_at(1 + step, 1 + step), lu_b=count)
                self.check(self.nplus_at(-step, -step), lu_b=count)

    def test_far_part_of_a_near_region_counts(self):
        layout = new_layout()
        tie(layout)
        box(layout, ACTIV, 7, 0.5, 32, 1.5)  # from 5 um to 30 um off the tie
        self.check(layout, lu_b=1)

    def test_each_far_region_counts(self):
        layout = self.nplus_at(27, 0.5)
        box(layout, ACTIV, -30, 0.5, -29, 1.5)
        self.check(layout, lu_b=2)

    def test_not_nplus(self):
        for layer in (NWELL, PWELL_BLOCK, NSD_BLOCK, PSD):
            with self.subTest(layer=layer):
                layout = self.nplus_at(30, 0.5)
                box(layout, layer, 29, -1, 33, 3)  # covers the far N+ square
                self.check(layout)

    def test_digisub_hides_no_nplus(self):
        layout = self.nplus_at(30, 0.5)
        box(layout, DIGISUB, 25, -5, 40, 5)  # only its 1-grid-step edge is not PWell
        self.check(layout, lu_b=1)

    def test_tie_needs_a_contact(self):
        layout = new_layout()
        tie(layout, contact=False)
        box(layout, ACTIV, 7, 0, 8, 1)
        self.check(layout, lu_b=1)

    def test_tie_in_nwell_is_no_tie(self):
        layout = self.nplus_at(7, 0.5)
        box(layout, NWELL, -1, -1, 3, 3)
        self.check(layout, lu_b=1)

    def test_no_tie(self):
        layout = new_layout()
        box(layout, ACTIV, 0, 0, 1, 1)
        self.check(layout, lu_b=1)


class WideSpace(Case):
    def both_sides(self, layer, wide, thin, run, inside, outside, figure):
        """A space just inside the rule counts once and one just outside not at all, wide line left or right."""
        for left in (True, False):
            for space, count in ((inside, 1), (outside, 0)):
                with self.subTest(layer=layer, wide_left=left, space=space):
                    layout = new_layout()
                    lines(layout, layer, wide, thin, space, run, wide_left=left)
                    self.check(layout, **{figure: count})

    def test_metal2_space_and_side(self):
        self.both_sides(METAL2, 0.5, 0.25, 2.0, 0.23, 0.25, "mx_wide_space")

    def test_metal2_width(self):
        layout = new_layout()
        lines(layout, METAL2, 0.35, 0.35, 0.23, 2.0)  # neither line above 0.39 um
        self.check(layout)

    def test_metal2_run(self):
        for left in (True, False):
            for run, count in ((0.9, 0), (1.1, 1)):
                with self.subTest(wide_left=left, run=run):
                    layout = new_layout()  # short thin line beside a long wide one
                    lines(layout, METAL2, 0.5, 0.25, 0.23, run, wide_left=left, wide_length=5)
                    self.check(layout, mx_wide_space=count)
                    layout = new_layout()  # short wide line beside a long thin one
                    box(layout, METAL2, 0, 0, 0.5, run)
                    box(layout, METAL2, 0.73, -2, 0.98, 5)
                    self.check(layout, mx_wide_space=count)

    def test_two_wide_lines_one_violation(self):
        layout = new_layout()
        lines(layout, METAL2, 0.5, 0.5, 0.23, 2.0)
        self.check(layout, mx_wide_space=1)

    def test_metal2_to_metal5_add_up(self):
        layout = new_layout()
        for layer in (METAL2, METAL3, METAL4, METAL5):
            lines(layout, layer, 0.5, 0.25, 0.23, 2.0)
        self.check(layout, mx_wide_space=4)

    def test_metal1(self):
        self.both_sides(METAL1, 0.35, 0.2, 2.0, 0.21, 0.23, "m1_wide_space")
        layout = new_layout()
        lines(layout, METAL1, 0.28, 0.28, 0.21, 2.0)  # neither line above 0.3 um
        self.check(layout)
        layout = new_layout()
        lines(layout, METAL1, 0.35, 0.2, 0.21, 0.9, wide_length=5)
        self.check(layout)

    def test_wide10_every_metal(self):
        for layer in (METAL1, METAL2, METAL3, METAL4, METAL5):
            self.both_sides(layer, 10.5, 0.5, 12, 0.55, 0.65, "m_wide10_space")

    def test_wide10_width_and_run(self):
        layout = new_layout()
        lines(layout, METAL3, 9.5, 0.5, 0.55, 12)
        self.check(layout)
        for run, count in ((9.5, 0), (10.5, 1)):
            layout = new_layout()
            lines(layout, METAL3, 10.5, 0.5, 0.55, run, wide_length=30)
            self.check(layout, m_wide10_space=count)

    def test_topmetal2(self):
        self.both_sides(TOPMETAL2, 6, 2.5, 60, 4.5, 5.5, "tm2_wide_space")
        layout = new_layout()
        lines(layout, TOPMETAL2, 4.5, 2.5, 4.5, 60)  # neither line above 5 um
        self.check(layout)
        for run, count in ((45, 0), (55, 1)):
            layout = new_layout()
            lines(layout, TOPMETAL2, 6, 2.5, 4.5, run, wide_length=100)
            self.check(layout, tm2_wide_space=count)

    def test_topmetal2_inductor_excluded(self):
        layout = new_layout()
        lines(layout, TOPMETAL2, 6, 2.5, 4.5, 60)
        box(layout, IND, -1, -1, 7, 61)  # the wide line only
        self.check(layout)


class CommandLine(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=60)

    def test_prints_figures(self):
        layout = new_layout()
        lines(layout, METAL2, 0.5, 0.25, 0.23, 2.0)
        lines(layout, TOPMETAL2, 6, 2.5, 4.5, 60)
        box(layout, ACTIV, -40, 0, -39, 1)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "core.gds")
            layout.write(path)
            done = self.run_script(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), [
            "lu_b_violations = 1", "m1_wide_space_violations = 0", "mx_wide_space_violations = 1",
            "m_wide10_space_violations = 0", "tm2_wide_space_violations = 1"])

    def assert_fails(self, done):
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(self.run_script(os.path.join(folder, "none.gds")))

    def test_garbled_and_empty_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bad.gds")
            layout = new_layout()
            lines(layout, METAL2, 0.5, 0.25, 0.23, 2.0)
            layout.write(path)
            with open(path, "rb") as stream:
                data = stream.read()
            for name, content in (("text", b"not a layout\n" * 20), ("cut", data[:len(data) // 2]),
                                  ("empty", b"")):
                with self.subTest(name):
                    with open(path, "wb") as stream:
                        stream.write(content)
                    self.assert_fails(self.run_script(path))

    def test_top_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tops.gds")
            none = db.Layout()
            none.write(path)
            self.assert_fails(self.run_script(path))
            two = new_layout()
            other = two.create_cell("other")
            other.shapes(two.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
            two.write(path)
            self.assert_fails(self.run_script(path))
            new_layout().write(path)  # one top cell with nothing in it
            self.assert_fails(self.run_script(path))

    def test_no_argument(self):
        self.assert_fails(self.run_script())


if __name__ == "__main__":
    unittest.main()
