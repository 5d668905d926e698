# ==============================================================================
# test_altered.py    Altered specifications: files, figures, rows and table
# ==============================================================================

import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path

from mikbody import altered
from mikbody.altered import AlteredError, Case, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "altered"
LIMITS = CASES / "ddcc.limits.toml"
CONFIG = CASES / "ddcc.toml"
BENCHES = ["op", "ac", "offset"]

DESIGN = """[conditions]
input_v      = 0.25
z_v          = 0.25
load_pf      = 10      # pF on X
iref_na      = 8
code         = 16
lowest_code  = 1
highest_code = 31
dac_offset   = 16
dac_steps    = 32

[range]
load_pf      = 3
"""


def fixture_rows():
    return altered.read_rows(LIMITS, CONFIG)


def fixture_judgements(output=None, run=CASES / "run"):
    rows = fixture_rows()
    figures = altered.parse_figures(output or (CASES / "sim.out").read_text(), BENCHES)
    return altered.judge(rows.rows, figures, run)


def by_row(judgements):
    return {(judgement.row.name, judgement.corner): judgement for judgement in judgements}


def row(minimum=None, maximum=None):
    return Row("row", "op", "idd_na", minimum, maximum, "nA", False, ((),), 0, "worst", ("tt",))


# ------------------------------------------------------------------------------
# Variant files
# ------------------------------------------------------------------------------

class VariantTest(unittest.TestCase):

    def test_committed_variants_read(self):
        variants = {path.stem: altered.read_variant(path) for path in (ROOT / "design" / "variants").glob("*.toml")}
        self.assertEqual(variants["load_20pf"].conditions, {"load_pf": 20})
        self.assertEqual(variants["offset_10mv"].limits, {"offset": {"min": -10, "max": 10}})
        self.assertEqual(variants["offset_10mv"].changes(), "offset -10 to 10")
        self.assertEqual(variants["iref_6na"].changes(), "iref_na 6 nA")

    def test_bad_variants_fail(self):
        texts = {
            'limits = {}\n': "about",
            'about = "x"\n': "changes neither",
            'about = "x"\n[conditions]\nload = 20\n': "not a condition",
            'about = "x"\n[limits.psrr]\nmin = "40"\n': "must be a number",
            'about = "x"\n[limits.psrr]\nleast = 40\n': "min, max or both",
        }
        with tempfile.TemporaryDirectory() as folder:
            for text, message in texts.items():
                path = Path(folder) / "variant.toml"
                path.write_text(text)
                with self.assertRaisesRegex(AlteredError, message, msg=text):
                    altered.read_variant(path)


# ------------------------------------------------------------------------------
# Altered files
# ------------------------------------------------------------------------------

class AlteredFilesTest(unittest.TestCase):

    def test_limits_change_only_the_rows_named(self):
        text = LIMITS.read_text()
        changed = altered.altered_limits(text, {"follower_bandwidth": {"min": 2000}, "offset": {"min": -10, "max": 10}})
        self.assertIn("min    = 2000\n", changed)
        rows = {entry["name"]: entry for entry in tomllib.loads(changed)["spec"]}
        self.assertEqual((rows["offset"]["min"], rows["offset"]["max"]), (-10, 10))
        self.assertEqual(rows["supply_current"]["max"], 100)
        self.assertEqual(len(changed.split("\n")), len(text.split("\n")))

    def test_limits_gain_a_bound_the_row_lacks(self):
        changed = altered.altered_limits(LIMITS.read_text(), {"supply_current": {"min": 10.5}})
        rows = {entry["name"]: entry for entry in tomllib.loads(changed)["spec"]}
        self.assertEqual((rows["supply_current"]["min"], rows["supply_current"]["max"]), (10.5, 100))
        self.assertIn('figure = "op.idd_na"\nmin    = 10.5\n', changed)

    def test_unknown_row_fails(self):
        with self.assertRaisesRegex(AlteredError, "no row psrr"):
            altered.altered_limits(LIMITS.read_text(), {"psrr": {"min": 34}})

    def test_design_changes_only_its_conditions(self):
        changed = altered.altered_design(DESIGN, {"load_pf": 5.5, "iref_na": 6})
        self.assertEqual(changed, DESIGN.replace("load_pf      = 10  ", "load_pf      = 5.5 ")
                         .replace("iref_na      = 8\n", "iref_na      = 6\n"))
        with self.assertRaisesRegex(AlteredError, "no load"):
            altered.altered_design(DESIGN, {"load": 3})
        with self.assertRaisesRegex(AlteredError, "outside the lowest"):
            altered.altered_design(DESIGN, {"code": 40})


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

class FiguresTest(unittest.TestCase):

    def test_printed_figures_read(self):
        figures = altered.parse_figures((CASES / "sim.out").read_text(), BENCHES)
        self.assertEqual(figures.values[("op", "tt", (("code", 31.0),))]["sat_margin_mv"], 0.01)
        self.assertEqual(figures.values[("ac", "ss_cold", ())]["f3db_hz"], 1000.1)
        self.assertEqual(figures.spreads[("offset", "tt", ())]["vos_mv"], (1.0, 3.0, 1.0))

    def test_garbled_figure_fails(self):
        text = (CASES / "sim.out").read_text()
        for old, new in (("idd_na=99.99", "idd_na=9x9.99"), ("idd_na=99.99", "idd_na=nan"),
                         ("idd_na=99.99, ", "idd_na 99.99, "), ("vos_mv=1..3(sigma 1)", "vos_mv=1..3"),
                         ("ac tt: f3db_hz=999.9", "ac tt f3db_hz=999.9")):
            with self.assertRaises(AlteredError, msg=new):
                altered.parse_figures(text.replace(old, new, 1), BENCHES)

    def test_point_printed_twice_differently_fails(self):
        text = (CASES / "sim.out").read_text() + "ac tt: f3db_hz=1200, peaking_db=0\n"
        with self.assertRaisesRegex(AlteredError, "printed twice"):
            altered.parse_figures(text, BENCHES)

    def test_missing_bench_result_fails(self):
        text = (CASES / "sim.out").read_text()
        for line in ("ac ss_cold: f3db_hz=1000.1, peaking_db=0.2\n", "op tt code=31: idd_na=99.2, sat_margin_mv=0.01\n",
                     "offset tt mismatch: vos_mv=1..3(sigma 1)\n"):
            self.assertIn(line, text)
            with self.assertRaisesRegex(AlteredError, "missing", msg=line):
                fixture_judgements(text.replace(line, ""))

    def test_missing_or_garbled_sample_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            shutil.copytree(CASES / "run", run)
            log = run / "spec" / "offset" / "tt_sample_2" / "run.log"
            log.write_text(log.read_text().replace("2.000000000e+00", "2.0.0"))
            with self.assertRaisesRegex(AlteredError, "no number"):
                fixture_judgements(run=run)
            log.unlink()
            with self.assertRaisesRegex(AlteredError, "missing"):
                fixture_judgements(run=run)

    def test_sample_logs_must_match_the_printed_spread(self):
        text = (CASES / "sim.out").read_text().replace("vos_mv=1..3(sigma 1)", "vos_mv=1..4(sigma 1)")
        with self.assertRaisesRegex(AlteredError, "not the printed"):
            fixture_judgements(text)


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

class JudgeTest(unittest.TestCase):

    def test_rows_and_their_corners(self):
        rows = fixture_rows()
        self.assertEqual([row.name for row in rows.rows],
                         ["supply_current", "follower_bandwidth", "offset", "saturation_margin"])
        self.assertEqual(rows.unrun, ["thd"])
        corners = {row.name: row.corners for row in rows.rows}
        self.assertEqual(corners["offset"], ("tt",))
        self.assertEqual(corners["supply_current"], ("tt", "ss_cold"))

    def test_just_past_misses_and_just_inside_meets(self):
        judged = by_row(fixture_judgements())
        # max: 99.99 and 100.01 against 100
        self.assertTrue(judged["supply_current", "tt"].met)
        self.assertFalse(judged["supply_current", "ss_cold"].met)
        # min: 999.9 and 1000.1 against 1000
        self.assertFalse(judged["follower_bandwidth", "tt"].met)
        self.assertTrue(judged["follower_bandwidth", "ss_cold"].met)
        # min over codes 1 and 31: 0.01 and -0.01 against 0
        self.assertTrue(judged["saturation_margin", "tt"].met)
        self.assertFalse(judged["saturation_margin", "ss_cold"].met)
        self.assertEqual(judged["saturation_margin", "ss_cold"].worst, ("ss_cold code=31", -0.01))

    def test_bounds_hold_at_the_limit(self):
        self.assertTrue(row(maximum=100).within(100))
        self.assertFalse(row(maximum=100).within(100.001))
        self.assertTrue(row(minimum=1000).within(1000))
        self.assertFalse(row(minimum=1000).within(999.999))
        both = row(minimum=-15, maximum=15)
        self.assertEqual([both.within(value) for value in (-15.001, -15, 15, 15.001)], [False, True, True, False])

    def test_three_sigma_from_the_sample_logs(self):
        offset = by_row(fixture_judgements())["offset", "tt"]
        self.assertEqual([value for _, value in offset.values], [-1.0, 5.0])
        self.assertTrue(offset.met)
        changed = altered.altered_limits(LIMITS.read_text(), {"offset": {"min": -4.9, "max": 4.9}})
        with tempfile.TemporaryDirectory() as folder:
            limits = Path(folder) / "ddcc.limits.toml"
            limits.write_text(changed)
            rows = altered.read_rows(limits, CONFIG)
            figures = altered.parse_figures((CASES / "sim.out").read_text(), BENCHES)
            judged = by_row(altered.judge(rows.rows, figures, CASES / "run"))
        self.assertFalse(judged["offset", "tt"].met)

    def test_corners_left_out(self):
        figures = altered.parse_figures((CASES / "sim.out").read_text(), BENCHES)
        judgements = altered.judge(fixture_rows().rows, figures, CASES / "run", ["ss_cold"])
        self.assertEqual({judgement.corner for judgement in judgements}, {"ss_cold"})


# ------------------------------------------------------------------------------
# Predictions and table
# ------------------------------------------------------------------------------

class TableTest(unittest.TestCase):

    def setUp(self):
        self.judgements = fixture_judgements()
        self.predictions = altered.read_predictions(CASES / "ddcc.sizes.toml")

    def test_comparisons_of_the_changed_rows(self):
        compared = altered.comparisons_of(self.judgements, self.predictions, {"offset", "supply_current"})
        pairs = {(comparison.label, comparison.corner): comparison for comparison in compared}
        self.assertEqual(sorted(pairs), [("offset high", "tt"), ("offset low", "tt"),
                                         ("supply_current", "ss_cold"), ("supply_current", "tt")])
        self.assertAlmostEqual(pairs["offset low", "tt"].error, -1.0)
        self.assertAlmostEqual(pairs["supply_current", "ss_cold"].error, -1.01)
        worst = altered.worst_comparisons(compared)
        self.assertEqual([(comparison.label, comparison.corner) for comparison in worst],
                         [("supply_current", "ss_cold"), ("offset low", "tt"), ("offset high", "tt")])

    def test_every_row_with_a_prediction_for_a_condition(self):
        compared = altered.comparisons_of(self.judgements, self.predictions)
        self.assertEqual({comparison.row.name for comparison in compared},
                         {"supply_current", "follower_bandwidth", "offset", "saturation_margin"})

    def test_missing_predictions_fail(self):
        with self.assertRaisesRegex(AlteredError, "no \\[predicted"):
            altered.read_predictions(LIMITS)

    def test_misses_and_unsized_cases_stay_in_the_table(self):
        variant = altered.Variant("supply_80na", "tighter supply", {}, {"supply_current": {"max": 80}})
        missed = Case(variant, sizes="given", corners=["tt", "ss_cold"], judgements=self.judgements,
                      comparisons=altered.comparisons_of(self.judgements, self.predictions, {"supply_current"}))
        unsized = Case(altered.Variant("iref_6na", "less IREF", {"iref_na": 6}, {}),
                       reason="mikbody size exit 3, no point meets every target")
        failed = Case(variant, failed=True, reason="signoff sim exited with 2")
        self.assertFalse(missed.met)
        self.assertIn("supply_current 100.01 nA at ss_cold (at most 100)", missed.rows_text())
        self.assertIn("saturation_margin -0.01 mV at ss_cold code=31 (at least 0)", missed.rows_text())
        self.assertEqual(unsized.rows_text(), "miss: no sizes, mikbody size exit 3, no point meets every target")

        for text in (altered.markdown([missed, unsized, failed], "the command", "abc1234"),
                     altered.rst([missed, unsized, failed], "the command", "abc1234")):
            self.assertIn("the command", text)
            self.assertIn("abc1234", text)
            self.assertIn("iref_6na", text)
            self.assertIn("miss: no sizes", text)
            self.assertIn("miss: signoff sim exited with 2", text)
            self.assertIn("-1.01 nA (-1.01 %)", text)

    def test_table_lines_are_even(self):
        variant = altered.Variant("offset_10mv", "tighter offset", {}, {"offset": {"min": -10, "max": 10}})
        case = Case(variant, sizes="given", corners=["tt"], judgements=self.judgements,
                    comparisons=altered.comparisons_of(self.judgements, self.predictions, {"offset"}))
        lines = altered.table_lines([case])
        self.assertEqual([len(line) for line in lines], [len(altered.COLUMNS)] * 2)
        self.assertEqual(lines[1][:4], ["", "", "", ""])
        self.assertEqual(lines[0][4:8], ["offset low", "-15 to 15 mV", "tt", "-2 / -1"])
