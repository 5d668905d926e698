# ==============================================================================
# test_size.py    Sizing search, its picks and its inputs
# ==============================================================================

import math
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
# Made-up pair
# ------------------------------------------------------------------------------

def pair_problem(offset_limit=None):
    case = tomllib.loads((CASES / "pair.toml").read_text())
    constants, limits = case["constants"], case["limits"]
    offset_limit = offset_limit or limits["offset_mv"]
    design = size.Design(case["ladder"], ["input.w", "input.l"], {}, {}, [16], 4, {}, {})
    rows = [size.Row("offset", "offset", "max", offset_limit, offset_limit, "mV"),
            size.Row("follower_bandwidth", "bandwidth", "min", limits["bandwidth_hz"], limits["bandwidth_hz"], "Hz")]

    def figures(point):
        width, length = point["input.w"], point["input.l"]
        gm = constants["current_na"] * 1e-9 / (constants["slope"] * constants["thermal_voltage_mv"] * 1e-3)
        load = (constants["load_pf"] + constants["gate_pf_per_um2"] * width * length) * 1e-12
        return {"offset": 3 * math.sqrt(2) * constants["mismatch_mv_um"] / math.sqrt(width * length),
                "bandwidth": gm / (2 * math.pi * load)}

    def evaluate_many(many):
        return [(point, {"tt": figures(point)}, None) for point in many]

    search = size.Search(design, rows, evaluate_many, build=dict,
                         measure=lambda point: (point["input.w"] + 0.5) * (point["input.l"] + 0.5))
    return search, rows


class PairCase(unittest.TestCase):
    def test_hand_calculation(self):
        # Offset: W L >= (3 sqrt(2) 5 / 6)^2 = 12.5 um2. Bandwidth: gm = 10 nA /
        # (1.5 x 25.85 mV) = 258 nS, so 1 pF + 0.05 pF W L <= 258 nS / (2 pi 20 kHz)
        # = 2.05 pF, W L <= 21.1 um2. Only W L = 16 fits, and of 2/8, 4/4, 8/2 and
        # 16/1 the drawn area is least at 4/4 (20.25 um2).
        search, rows = pair_problem()
        best, _ = search.run()
        self.assertEqual((best.point["input.w"], best.point["input.l"]), (4.0, 4.0))
        self.assertAlmostEqual(best.area, 20.25)
        self.assertAlmostEqual(best.figures["tt"]["offset"], 3 * math.sqrt(2) * 5 / 4, places=9)
        binding = search.binding(best)
        self.assertTrue(binding["input.w"].startswith("offset"), binding)
        self.assertTrue(binding["input.l"].startswith("offset"), binding)

    def test_out_of_reach(self):
        # 3 mV needs W L >= 50 um2, which the bandwidth forbids above 21.1 um2, so
        # no point meets both and the compromise leaves a row unmet
        search, rows = pair_problem(offset_limit=3.0)
        best, passes = search.run()
        result = size.Result(best, rows, [], {}, list(search.cache.values()), passes, len(search.cache))
        for candidate in search.cache.values():
            self.assertGreater(size.violations(candidate, rows)[0], 0.0)
        missed = result.out_of_reach()
        unmet = [row.name for row in rows if not row.met(best.figures["tt"][row.figure], row.limit)]
        self.assertTrue(unmet)
        self.assertEqual([row.name for row, _, _ in missed], unmet)
        best_seen = min(candidate.figures["tt"]["offset"] for candidate in search.cache.values())
        for row, _, best_value in missed:
            if row.name == "offset":
                self.assertAlmostEqual(best_value, best_seen)
        self.assertGreaterEqual(best_seen, 3 * math.sqrt(2) * 5 / math.sqrt(128))

    def test_just_inside(self):
        # 5.31 mV needs W L >= 15.97 um2, still met by W L = 16
        search, rows = pair_problem(offset_limit=5.31)
        best, passes = search.run()
        result = size.Result(best, rows, [], {}, list(search.cache.values()), passes, len(search.cache))
        self.assertEqual(result.out_of_reach(), [])
        search, rows = pair_problem(offset_limit=5.30)
        best, passes = search.run()
        result = size.Result(best, rows, [], {}, list(search.cache.values()), passes, len(search.cache))
        self.assertEqual([row.name for row, _, _ in result.out_of_reach()], ["offset"])


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

class Picks(unittest.TestCase):
    def test_smallest_area_both_orders(self):
        self.assertEqual(size.smallest_area([(2.0, "a"), (1.0, "b")]), (1.0, "b"))
        self.assertEqual(size.smallest_area([(1.0, "b"), (2.0, "a")]), (1.0, "b"))
        with self.assertRaises(size.SizeError):
            size.smallest_area([])

    def test_worst_corner_both_orders(self):
        self.assertEqual(size.worst({"tt": 1.0, "ff_hot": 2.0}, "max"), "ff_hot")
        self.assertEqual(size.worst({"ff_hot": 2.0, "tt": 1.0}, "max"), "ff_hot")
        self.assertEqual(size.worst({"tt": 1.0, "ss_cold": 0.5}, "min"), "ss_cold")
        self.assertEqual(size.worst({"ss_cold": 0.5, "tt": 1.0}, "min"), "ss_cold")
        with self.assertRaises(size.SizeError):
            size.worst({}, "max")

    def test_choose_both_orders(self):
        row = size.Row("offset", "offset", "max", 15.0, 13.0)
        small = size.Candidate({"a": 1}, {}, {"tt": {"offset": 12.0}}, None, 100.0)
        large = size.Candidate({"a": 2}, {}, {"tt": {"offset": 10.0}}, None, 200.0)
        failing = size.Candidate({"a": 0}, {}, {"tt": {"offset": 14.0}}, None, 50.0)
        for order in ([small, large, failing], [failing, large, small]):
            self.assertIs(size.choose(order, [row]), small)

        # none meets: the least shortfall, in both orders
        near = size.Candidate({"a": 3}, {}, {"tt": {"offset": 13.5}}, None, 300.0)
        for order in ([failing, near], [near, failing]):
            self.assertIs(size.choose(order, [row]), near)

    def test_row_just_past_its_target(self):
        row = size.Row("psrr", "psrr", "min", 40.0, 46.0)
        self.assertTrue(row.met(46.0))
        self.assertFalse(row.met(45.99))
        self.assertTrue(row.met(40.0, row.limit))
        self.assertFalse(row.met(39.99, row.limit))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_size(self, limits=CASES / "within.limits.toml", config=None, design=CASES / "reach.toml",
                 folder=TABLES):
        return size.size(limits, config, design, folder, out=None, jobs=1, sweep=False)

    def test_missing_limits(self):
        with self.assertRaisesRegex(size.SizeError, "limits file .* is missing"):
            self.run_size(limits=self.folder / "none.limits.toml")

    def test_garbled_limits(self):
        with self.assertRaisesRegex(ValueError, "garbled.limits.toml"):
            self.run_size(limits="tests/cases/tables/garbled.limits.toml")

    def test_garbled_design(self):
        with self.assertRaisesRegex(size.SizeError, "design file .*garbled.toml cannot be read"):
            self.run_size(design=CASES / "garbled.toml")

    def test_ladder_off_the_tables(self):
        path = self.folder / "design.toml"
        path.write_text((CASES / "reach.toml").read_text().replace('"xstage.l" = [4.0, 8.0]',
                                                                   '"xstage.l" = [4.0, 8.0]\n"input.w" = [13.0]')
                        .replace('order  = ["xstage.l"]', 'order  = ["xstage.l", "input.w"]'))
        with self.assertRaisesRegex(size.SizeError, "off the tables' widths"):
            self.run_size(design=path)

    def test_size_left_unset(self):
        path = self.folder / "design.toml"
        path.write_text((CASES / "reach.toml").read_text().replace("sink_b       = {w = 1.0, l = 20.0}\n", ""))
        with self.assertRaisesRegex(size.SizeError, "sink_b.w"):
            self.run_size(design=path)

    def test_target_outside_limit(self):
        path = self.folder / "design.toml"
        path.write_text((CASES / "reach.toml").read_text().replace("voltage_gain_error = 1.0",
                                                                   "voltage_gain_error = 2.5"))
        with self.assertRaisesRegex(size.SizeError, "outside its limit"):
            self.run_size(design=path)

    def test_missing_table(self):
        with self.assertRaisesRegex(size.SizeError, "missing, run mikbody tables first"):
            self.run_size(folder=self.folder)

    def test_garbled_table(self):
        kit_path = kit.kit_path(None)
        for corner in kit.read_corners("signoff/ddcc.limits.toml"):
            for device in ("pfet", "nfet"):
                path = tables.table_path(self.folder, kit_path, corner, device, tables.GRIDS[device])
                path.write_bytes(b"not a table")
        with self.assertRaisesRegex(size.SizeError, "cannot be read"):
            self.run_size(folder=self.folder)


# ------------------------------------------------------------------------------
# Reach on the tables
# ------------------------------------------------------------------------------

class Reach(unittest.TestCase):
    def test_limit_just_past_the_tables(self):
        # The tables give 1.08 % at tt with the x stage at 4 um and 1.15 % at 8 um,
        # because the R_L path, not gds15, loads X; 1.05 % is out of reach and
        # 1.10 % is met
        missed = size.size(CASES / "reach.limits.toml", None, CASES / "reach.toml", TABLES, out=None,
                           jobs=1, sweep=False)
        reached = size.size(CASES / "within.limits.toml", None, CASES / "reach.toml", TABLES, out=None,
                            jobs=1, sweep=False)
        for result in (missed, reached):
            self.assertEqual(result.best.point["xstage.l"], 4.0)
        rows = missed.out_of_reach()
        self.assertEqual([row.name for row, _, _ in rows], ["voltage_gain_error"])
        self.assertGreater(rows[0][1], 1.05)
        self.assertLess(rows[0][1], 1.10)
        self.assertEqual(reached.out_of_reach(), [])
        self.assertIn("out of reach: voltage_gain_error", size.report(missed))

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
        result = size.size(CASES / "within.limits.toml", None, CASES / "reach.toml", TABLES, out=None,
                           jobs=1, sweep=False)
        self.assertEqual(result.best.sizes["xstage"]["w_z"], 8.06)
        self.assertEqual(result.best.sizes["source"]["w_z"], 8.06)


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
        self.assertIs(size.choose_cut([at_limit, past], 2.0, self.STAGE), past)
        self.assertIsNone(size.choose_cut([at_limit], 2.0, self.STAGE))

    def test_unsaturated_and_other_kinds(self):
        unsaturated = size.Cut(4.0, 3, 8.0, 3.0, -0.1)
        fewer = size.Cut(8.0, 2, 8.0, 2.5, 10.0)
        narrow = size.Cut(1.0, 3, 8.0, 2.7, 10.0)
        self.assertIs(size.choose_cut([unsaturated, fewer, narrow], 2.0, self.STAGE), narrow)
        self.assertIs(size.choose_cut([unsaturated, fewer, narrow], 2.0), fewer)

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
        cls.design = cls.folder / "reach.toml"
        shutil.copy(CASES / "reach.toml", cls.design)
        cls.path = cls.folder / "ddcc.sizes.toml"
        size.size(CASES / "within.limits.toml", None, cls.design, TABLES, out=cls.path, jobs=1, sweep=False)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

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
        self.design.write_text(original.replace("voltage_gain_error = 1.0", "voltage_gain_error = 0.9"))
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
