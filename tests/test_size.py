# ==============================================================================
# test_size.py    Sizing of the conveyor, its picks and its inputs
# ==============================================================================

import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

from mikbody import cli, kit, size, tables
from tests.test_predict import kit_tables

CASES = Path("tests/cases/size")
TABLES = Path("build/tables")


def setUpModule():
    kit_tables()


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

class Picks(unittest.TestCase):
    def test_worst_corner_both_orders(self):
        self.assertEqual(size.worst_corner([1.0, 2.0], "max"), 1)
        self.assertEqual(size.worst_corner([2.0, 1.0], "max"), 0)
        self.assertEqual(size.worst_corner([1.0, 0.5], "min"), 1)
        self.assertEqual(size.worst_corner([0.5, 1.0], "min"), 0)
        with self.assertRaises(size.SizeError):
            size.worst_corner([], "max")

    def test_row_just_past_its_target(self):
        row = size.Row("psrr", "psrr", "min", 40.0, 46.0)
        self.assertTrue(row.met(46.0))
        self.assertFalse(row.met(45.99))
        self.assertTrue(row.met(40.0, row.limit))
        self.assertFalse(row.met(39.99, row.limit))
        row = size.Row("offset", "offset", "max", 15.0, 13.05)
        self.assertTrue(row.met(13.05))
        self.assertFalse(row.met(13.06))
        self.assertFalse(row.met(float("nan")))

    def test_target_from_guard(self):
        design = size.read_design(CASES / "reach.toml")
        rows, unmodelled = size.read_rows(CASES / "within.limits.toml", None, design)
        self.assertEqual([(row.name, row.limit) for row in rows], [("voltage_gain_error", 1.10)])
        self.assertAlmostEqual(rows[0].target, 1.09)
        self.assertEqual(unmodelled, [])


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def edited(self, old, new):
        text = (CASES / "reach.toml").read_text()
        self.assertIn(old, text)
        path = self.folder / "design.toml"
        path.write_text(text.replace(old, new))
        return path

    def run_size(self, limits=CASES / "within.limits.toml", design=CASES / "reach.toml", folder=TABLES):
        return size.size(limits, None, design, folder, out=None, jobs=1, sweep=False)

    # design file

    def test_start_section(self):
        path = self.edited("[range]\n", '[start]\n"xstage.l" = 4.0\n\n[range]\n')
        with self.assertRaisesRegex(size.SizeError, r"\[start\] section"):
            size.read_design(path)

    def test_unknown_size(self):
        for name in ("xstage.width", "xstage.w_z", "gate.l"):
            with self.subTest(name=name):
                path = self.edited('"xstage.l" = [4.0, 8.0]', f'"xstage.l" = [4.0, 8.0]\n"{name}" = [8.0]')
                with self.assertRaisesRegex(size.SizeError, f"'{name}' is not a size"):
                    size.read_design(path)

    def test_empty_range(self):
        path = self.edited('"xstage.l" = [4.0, 8.0]', '"xstage.l" = []')
        with self.assertRaisesRegex(size.SizeError, "xstage.l must be a list of values"):
            size.read_design(path)

    def test_garbled_number(self):
        path = self.edited('"xstage.l" = [4.0, 8.0]', '"xstage.l" = [4.0, "eight"]')
        with self.assertRaisesRegex(size.SizeError, "xstage.l must be a number, not 'eight'"):
            size.read_design(path)

    def test_choice_without_reason(self):
        choice = '[choice.loop]\nw      = 1.0\nl      = 8.0\n'
        for reason in ("", 'reason = "held"\n'):
            with self.subTest(reason=reason):
                path = self.edited(choice + 'reason = "held for the reach case"\n', choice + reason)
                with self.assertRaisesRegex(size.SizeError, r"\[choice.loop\] needs a reason"):
                    size.read_design(path)

    def test_range_off_the_tables(self):
        path = self.edited('"xstage.l" = [4.0, 8.0]', '"xstage.l" = [4.0, 8.0]\n"xstage.w" = [8.0, 13.0]')
        path.write_text(path.read_text().replace("[choice.xstage]\nw      = 8.0\n", "[choice.xstage]\n"))
        with self.assertRaisesRegex(size.SizeError, "off the tables' widths"):
            size.read_design(path)

    def test_size_left_unset(self):
        choice = '[choice.sink_b]\nw      = 1.0\nl      = 20.0\nreason = "held for the reach case"\n'
        path = self.edited(choice, "")
        with self.assertRaisesRegex(size.SizeError, "no range, follow rule or choice for .*sink_b.w"):
            size.read_design(path)

    def test_negative_guard(self):
        path = self.edited("{absolute = 0.01}", "{absolute = -0.01}")
        with self.assertRaisesRegex(size.SizeError, "guard band is not negative"):
            size.read_design(path)

    def test_garbled_design(self):
        with self.assertRaisesRegex(size.SizeError, "design file .*garbled.toml cannot be read"):
            self.run_size(design=CASES / "garbled.toml")

    # limits and tables

    def test_missing_limits(self):
        with self.assertRaisesRegex(size.SizeError, "limits file .* is missing"):
            self.run_size(limits=self.folder / "none.limits.toml")

    def test_garbled_limits(self):
        with self.assertRaisesRegex(size.SizeError, "garbled.limits.toml cannot be read"):
            self.run_size(limits="tests/cases/tables/garbled.limits.toml")

    def test_missing_table(self):
        with self.assertRaisesRegex(size.SizeError, "missing, run mikbody tables first"):
            self.run_size(folder=self.folder)

    def test_garbled_table(self):
        kit_path = kit.kit_path(None)
        for corner in kit.read_corners(CASES / "within.limits.toml"):
            for device in ("pfet", "nfet"):
                path = tables.table_path(self.folder, kit_path, corner, device, tables.GRIDS[device])
                path.write_bytes(b"not a table")
        with self.assertRaisesRegex(size.SizeError, "cannot be read"):
            self.run_size(folder=self.folder)


# ------------------------------------------------------------------------------
# Reach on the tables
# ------------------------------------------------------------------------------

class Reach(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.missed = size.size(CASES / "reach.limits.toml", None, CASES / "reach.toml", TABLES, out=None,
                               jobs=1, sweep=False)
        cls.reached = size.size(CASES / "within.limits.toml", None, CASES / "reach.toml", TABLES, out=None,
                                jobs=1, sweep=False)

    def test_limit_just_past_the_tables(self):
        # The tables give 1.08 % at tt with the x stage at 4 um and 1.15 % at 8 um,
        # because the R_L path, not gds15, loads X. Less the 0.01 % guard, the
        # 1.04 % target of the 1.05 % limit is out of reach and 1.09 % is met.
        outcome = self.missed.outcome
        self.assertIsNone(self.missed.chosen)
        self.assertIsNone(self.missed.sizes)
        self.assertEqual(outcome.out_of_reach(), ["voltage_gain_error"])
        self.assertEqual(outcome.conflicts(), [["voltage_gain_error"]])
        value, at_target, at_limit = outcome.best_alone()["voltage_gain_error"]
        self.assertGreater(value, 1.05)
        self.assertLess(value, 1.10)
        self.assertFalse(at_target or at_limit)
        self.assertIn("out of reach: voltage_gain_error", size.report(self.missed))

        self.assertIsNotNone(self.reached.chosen)
        self.assertEqual(self.reached.sizes["xstage"]["l"], 4.0)
        self.assertEqual(self.reached.outcome.out_of_reach(), [])
        self.assertAlmostEqual(self.reached.figures["tt"]["voltage_gain_error"], value)

    def test_out_of_reach_writes_nothing(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        out = folder / "ddcc.sizes.toml"
        status = cli.main(["size", "--limits", str(CASES / "reach.limits.toml"), "--config", "",
                           "--design", str(CASES / "reach.toml"), "--tables", str(TABLES), "--out", str(out),
                           "--jobs", "1"])
        self.assertEqual(status, 3)
        self.assertFalse(out.exists())

    def test_z_side_trim(self):
        # The ratio that centres the current gain over Z from 0.15 V to 0.35 V gives
        # the 8.06 um fingers that the ngspice runs of datasheet section 9.2 found
        self.assertEqual(self.reached.sizes["xstage"]["w_z"], 8.06)
        self.assertEqual(self.reached.sizes["source"]["w_z"], 8.06)


# ------------------------------------------------------------------------------
# Cut of the x stage
# ------------------------------------------------------------------------------

class Cuts(unittest.TestCase):
    STAGE = {"w": 8.0, "nf": 3, "l": 8.0}

    def test_least_cut_both_orders(self):
        wide = size.Cut(4.0, 3, 8.0, 2.5, 10.0)
        narrow = size.Cut(1.0, 3, 8.0, 3.5, 10.0)
        self.assertIs(size.least_cut([wide, narrow]), wide)
        self.assertIs(size.least_cut([narrow, wide]), wide)
        with self.assertRaises(size.SizeError):
            size.least_cut([])

    def test_just_past_the_limit(self):
        at_limit = size.Cut(4.0, 3, 8.0, 2.0, 10.0)
        past = size.Cut(2.0, 3, 8.0, 2.001, 10.0)
        self.assertIs(size.choose_cut([at_limit, past], 2.0, self.STAGE, fewest=3), past)
        self.assertIsNone(size.choose_cut([at_limit], 2.0, self.STAGE, fewest=3))

    def test_unsaturated_and_other_kinds(self):
        unsaturated = size.Cut(4.0, 3, 8.0, 3.0, -0.1)
        fewer = size.Cut(8.0, 2, 8.0, 2.5, 10.0)
        narrow = size.Cut(1.0, 3, 8.0, 2.7, 10.0)
        self.assertIs(size.choose_cut([unsaturated, fewer, narrow], 2.0, self.STAGE, fewest=3), narrow)
        self.assertIs(size.choose_cut([unsaturated, fewer, narrow], 2.0), fewer)

    def test_fewer_fingers_that_the_layout_draws(self):
        # a stage of 8 fingers may be cut to 3 at its length, not to 2 or to another length
        stage = {"w": 8.0, "nf": 8, "l": 8.0}
        three = size.Cut(3.0, 3, 8.0, 2.7, 10.0)
        two = size.Cut(4.0, 2, 8.0, 2.6, 10.0)
        shorter = size.Cut(16.0, 8, 4.0, 2.5, 10.0)
        self.assertIs(size.choose_cut([two, shorter, three], 2.0, stage, fewest=3), three)
        self.assertIs(size.choose_cut([three, shorter, two], 2.0, stage, fewest=3), three)

    def test_bounds_from_the_design_file(self):
        # the committed design file: a 20 % guard on the voltage gain error and x stages of 3 fingers or more
        beyond, fewest = size.cut_bounds(size.read_design("design/ddcc.toml"), 2.0)
        self.assertAlmostEqual(beyond, 1.2)
        self.assertEqual(fewest, 3)

    def test_past_the_guard(self):
        # 2.39 % lies inside 2 % x 1.2 and 2.41 % past it
        inside = size.Cut(5.0, 5, 8.0, 2.39, 10.0)
        past = size.Cut(4.0, 4, 8.0, 2.41, 10.0)
        stage = {"w": 8.0, "nf": 8, "l": 8.0}
        self.assertIs(size.choose_cut([inside, past], 2.0, stage, 1.2, 3), past)
        self.assertIsNone(size.choose_cut([inside], 2.0, stage, 1.2, 3))

    def test_patch_applies(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        design = folder / "design"
        design.mkdir()
        shutil.copy("design/ddcc.sizes.toml", design / "ddcc.sizes.toml")
        cut = size.Cut(1.0, 3, 8.0, 2.8, 10.0)
        patch = size.cut_patch("design/ddcc.sizes.toml", cut, 1.0075)
        self.assertTrue(patch.startswith("Deliberate test bug"))
        (folder / "cut.patch").write_text(patch)
        run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", "cut.patch"], cwd=folder,
                             capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        stage = tomllib.loads((design / "ddcc.sizes.toml").read_text())["xstage"]
        self.assertEqual((stage["w"], stage["w_z"], stage["nf"]), (1.0, 1.01, 3))


# ------------------------------------------------------------------------------
# Written sizes
# ------------------------------------------------------------------------------

class Written(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.addClassCleanup(shutil.rmtree, cls.folder)
        cls.design = cls.folder / "reach.toml"
        shutil.copy(CASES / "reach.toml", cls.design)
        cls.path = cls.folder / "ddcc.sizes.toml"
        size.size(CASES / "within.limits.toml", None, cls.design, TABLES, out=cls.path, jobs=1, sweep=False)

    def copy(self, change=None):
        path = self.folder / "edited.sizes.toml"
        text = self.path.read_text()
        path.write_text(change(text) if change else text)
        return path

    def test_fresh(self):
        self.assertEqual(size.stale_inputs(self.copy()), [])

    def test_size_edited_by_hand(self):
        path = self.copy(lambda text: text.replace("[load]\nw          = 20.0", "[load]\nw          = 12.0"))
        self.assertNotEqual(path.read_text(), self.path.read_text())
        self.assertIn("the sizes differ from what the sizing wrote", size.stale_inputs(path))

    def test_origin(self):
        path = self.copy(lambda text: text.replace('origin = "mikbody size"', 'origin = "hand-chosen"'))
        self.assertTrue(size.stale_inputs(path)[0].startswith("origin is 'hand-chosen'"))

    def test_design_changed(self):
        original = self.design.read_text()
        self.addCleanup(self.design.write_text, original)
        self.design.write_text(original.replace("{absolute = 0.01}", "{absolute = 0.02}"))
        self.assertEqual(size.stale_inputs(self.copy()), [f"{self.design} changed since the sizing"])

    def test_garbled(self):
        path = self.copy(lambda text: text.replace("[inputs]", "[inputs"))
        with self.assertRaisesRegex(size.SizeError, "cannot be read"):
            size.stale_inputs(path)

    def test_committed_sizes(self):
        # the committed file is the sizing's output for the committed inputs
        self.assertEqual(size.stale_inputs("design/ddcc.sizes.toml"), [])


if __name__ == "__main__":
    unittest.main()
