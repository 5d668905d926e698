# ==============================================================================
# test_crossings.py    Crossing study: rows, run folders, picks and tables
# ==============================================================================

import importlib.util
import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path

from mikbody import crossings, kit
from mikbody.altered import Row
from mikbody.crossings import CrossingsError, Entry, Runs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
LIMITS = CASES / "ddcc.limits.toml"
CONFIG = CASES / "ddcc.toml"
NAMES = [corner.name for corner in kit.read_crossings(CASES / "design.toml")]
CODES = (1, 16, 31)


def fixture_study(root=CASES / "runs"):
    rows, benches = crossings.read_rows(LIMITS, CONFIG)
    return crossings.read_study(Runs(root), rows, benches, NAMES, CODES)


def psrr_entry(crossing, value):
    row = Row("psrr", "psrr", "psrr_db", 40.0, None, "dB", False, ((),), 0, "worst", ())
    return Entry(row, crossing, ((crossing, value),))


class Copy:
    """A copy of the fixture runs that a test may damage."""

    def __init__(self, folder):
        self.root = Path(folder) / "runs"
        shutil.copytree(CASES / "runs", self.root)

    def values(self, bench, crossing, netlist="extracted"):
        return self.root / f"ddcc_crossings.sim.{bench}" / netlist / crossing / "spec" / "values.csv"

    def log(self, crossing, code):
        return (self.root / "ddcc_crossings.sim.op" / "extracted" / crossing / "spec" / "op"
                / f"{crossing}_code_{code}" / "run.log")

    def replace(self, path, old, new):
        text = path.read_text()
        if old not in text:
            raise AssertionError(f"{old!r} is not in {path}")
        path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class RowsTest(unittest.TestCase):

    def test_rows_of_limits_and_configuration(self):
        rows, benches = crossings.read_rows(LIMITS, CONFIG)
        self.assertEqual([row.name for row in rows], ["supply_current", "follower_bandwidth", "psrr", "offset", "thd",
                                                      "area", "saturation_margin", "supply_current_top"])
        self.assertEqual(benches, ["op", "ac", "psrr", "offset"])
        by_name = {row.name: row for row in rows}
        self.assertEqual(by_name["saturation_margin"].points, ((("code", 1.0),), (("code", 16.0),), (("code", 31.0),)))
        self.assertTrue(by_name["supply_current_top"].stretch)

    def test_row_given_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "ddcc.toml"
            config.write_text(CONFIG.read_text() + '\n[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_db"\nmin = 30\n')
            with self.assertRaisesRegex(CrossingsError, "more than once"):
                crossings.read_rows(LIMITS, config)

    def test_committed_crossings_read(self):
        names = [corner.name for corner in kit.read_crossings(ROOT / "design" / "ddcc.toml")]
        self.assertEqual(len(names), 10)
        self.assertIn("ss_cold_low_vdd", names)


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

class EntriesTest(unittest.TestCase):

    def setUp(self):
        self.study = fixture_study()
        self.entries = self.study.entries

    def test_just_past_max_and_min_are_misses(self):
        self.assertEqual(self.entries["supply_current", "a_cold"].status, "met")
        self.assertAlmostEqual(self.entries["supply_current", "a_cold"].margin, 0.01)
        self.assertEqual(self.entries["supply_current", "b_hot"].status, "miss")
        self.assertAlmostEqual(self.entries["supply_current", "b_hot"].margin, -0.01)
        self.assertEqual(self.entries["follower_bandwidth", "a_cold"].status, "met")
        self.assertEqual(self.entries["follower_bandwidth", "c_low"].status, "miss")
        self.assertAlmostEqual(self.entries["follower_bandwidth", "c_low"].margin, -0.1)
        self.assertEqual(self.entries["psrr", "c_low"].status, "miss")
        self.assertEqual(self.entries["supply_current", "b_hot"].cell(), "100.01 (-0.01), miss")

    def test_worst_over_codes_in_both_orders(self):
        self.assertEqual(self.entries["saturation_margin", "a_cold"].worst, ("a_cold code=1", 3.0))
        self.assertEqual(self.entries["saturation_margin", "b_hot"].worst, ("b_hot code=31", 3.0))
        self.assertEqual(self.entries["saturation_margin", "c_low"].status, "miss")
        self.assertEqual(self.entries["saturation_margin", "a_cold"].cell(), "3 (+3)")

    def test_rows_not_run_read_not_run(self):
        for name, crossing, words in (("offset", "a_cold", "40 mismatch samples"), ("thd", "b_hot", "no thd bench"),
                                      ("area", "c_low", "layout"), ("psrr", "a_cold", "b_hot and c_low")):
            entry = self.entries[name, crossing]
            self.assertEqual((entry.status, entry.cell()), ("not run", "not run"), msg=name)
            self.assertIn(words, entry.reason, msg=name)
        self.assertEqual(self.entries["psrr", "b_hot"].status, "met")

    def test_misses_by_kind(self):
        self.assertEqual([(entry.row.name, entry.crossing) for entry in self.study.misses()],
                         [("supply_current", "b_hot"), ("follower_bandwidth", "c_low"), ("psrr", "c_low"),
                          ("saturation_margin", "c_low")])
        self.assertEqual([(entry.row.name, entry.crossing) for entry in self.study.misses(stretch=True)],
                         [("supply_current_top", "b_hot")])


# ------------------------------------------------------------------------------
# PSRR picks
# ------------------------------------------------------------------------------

class PicksTest(unittest.TestCase):

    def test_picks_of_the_fixture(self):
        study = fixture_study()
        self.assertEqual(study.picks, ["b_hot", "c_low"])
        self.assertEqual([entry.crossing for entry in study.schematic], ["b_hot", "c_low", "a_cold"])

    def test_least_margins_in_both_orders(self):
        for values in ((45.0, 47.0, 52.0), (52.0, 47.0, 45.0)):
            entries = sorted((psrr_entry(crossing, value) for crossing, value in zip(NAMES, values)),
                             key=lambda entry: entry.margin)
            least = [NAMES[values.index(value)] for value in sorted(values)[:2]]
            self.assertEqual(crossings.picks_of(entries), least, msg=values)

    def test_too_few_crossings_fail(self):
        with self.assertRaisesRegex(CrossingsError, "fewer than"):
            crossings.picks_of([psrr_entry("a_cold", 45.0)])


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

class BrokenRunsTest(unittest.TestCase):

    def test_each_run_has_a_folder_of_its_own(self):
        runs = Runs(Path("build") / "signoff")
        work = [(bench, netlist, crossing) for bench in crossings.BENCHES + (crossings.PICKED,)
                for netlist in crossings.NETLISTS for crossing in NAMES]
        folders = {runs.folder(*item) for item in work}
        self.assertEqual(len(folders), len(work))
        self.assertTrue(all(not one.is_relative_to(other) for one in folders for other in folders if one != other))

    def test_missing_bench_result_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.values("ac", "b_hot").unlink()
            with self.assertRaisesRegex(CrossingsError, "missing"):
                fixture_study(runs.root)

    def test_missing_value_at_a_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.replace(runs.values("op", "a_cold"), "saturation_margin,a_cold code=16,5.0,mV,layout\n", "")
            with self.assertRaisesRegex(CrossingsError, "code=16: its result is missing"):
                fixture_study(runs.root)

    def test_missing_schematic_pick_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.values("psrr", "a_cold", "schematic").unlink()
            with self.assertRaisesRegex(CrossingsError, "missing"):
                fixture_study(runs.root)

    def test_garbled_figure_fails(self):
        for old, new in (("100.01", "1x00.01"), ("100.01", "nan"), ("100.01", ""), ("100.01,nA", "100.01;nA"),
                         ("100.01,nA,layout", "100.01,nA,schematic"), ("100.01,nA", "100.01,uA")):
            with tempfile.TemporaryDirectory() as folder, self.subTest(new=new):
                runs = Copy(folder)
                runs.replace(runs.values("op", "b_hot"), old, new)
                with self.assertRaises(CrossingsError):
                    fixture_study(runs.root)

    def test_value_at_another_crossing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.replace(runs.values("ac", "b_hot"), "follower_bandwidth,b_hot,", "follower_bandwidth,a_cold,")
            with self.assertRaisesRegex(CrossingsError, "not at b_hot"):
                fixture_study(runs.root)

    def test_missing_or_garbled_op_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.replace(runs.log("b_hot", 16), "maf_vds_ut = 8.0000000000e+00", "maf_vds_ut = 8.0.0")
            with self.assertRaisesRegex(CrossingsError, "no number"):
                fixture_study(runs.root)
            runs.log("b_hot", 16).unlink()
            with self.assertRaisesRegex(CrossingsError, "missing"):
                fixture_study(runs.root)

    def test_ngspice_error_in_op_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.replace(runs.log("c_low", 1), "No. of Data Rows", "Error: singular matrix\nNo. of Data Rows")
            with self.assertRaisesRegex(CrossingsError, "ngspice reported an error"):
                fixture_study(runs.root)


# ------------------------------------------------------------------------------
# Loop devices
# ------------------------------------------------------------------------------

class LoopTest(unittest.TestCase):

    def test_least_over_codes_in_both_orders(self):
        loops = fixture_study().loops
        self.assertEqual(loops["a_cold"]["maf_vds_ut"], (6.0, 1))
        self.assertEqual(loops["b_hot"]["maf_vds_ut"], (6.0, 31))
        self.assertEqual(loops["a_cold"]["ma3_vds_ut"], (11.0, 16))

    def test_figures_no_log_prints_read_not_printed(self):
        study = fixture_study()
        self.assertEqual(crossings.unprinted(study), ["mbf_vds_ut", "mae_vds_ut", "mbe_vds_ut"])
        lines = crossings.loop_lines(study)
        self.assertEqual(lines[0], ["crossing", "MAF_VDS", "MA3_VDS", "MBF_VDS", "MAE_VDS", "MBE_VDS"])
        self.assertEqual(lines[1], ["a_cold", "6 (code 1)", "11 (code 16)", "not printed", "not printed", "not printed"])

    def test_figure_printed_at_some_codes_only_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Copy(folder)
            runs.replace(runs.log("a_cold", 31), "maf_vds_ut = 1.0000000000e+01\n", "")
            with self.assertRaisesRegex(CrossingsError, "not at code 31"):
                fixture_study(runs.root)


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

class OutputTest(unittest.TestCase):

    def test_table_and_report(self):
        study = fixture_study()
        table = crossings.rst(study, "the command", "abc1234")
        report = crossings.markdown(study, "the command", "abc1234", 1500)
        for text in (table, report):
            self.assertIn("the command", text)
            self.assertIn("abc1234", text)
            self.assertIn("100.01 (-0.01), miss", text)
            self.assertIn("supply_current_top (stretch)", text)
            self.assertIn("not printed", text)
            self.assertIn("needs 40 mismatch samples", text)
        self.assertIn(".. Generated by: benches/study/crossings.py", table)
        self.assertIn("b_hot (45 dB) and c_low (47 dB)", table)
        self.assertIn("generated from those runs", report)
        self.assertIn("25 minutes", report)
        self.assertIn("- supply_current (at most 100 nA): missed at 1 of 3 crossings run (b_hot), "
                      "worst 100.01 nA at b_hot, margin -0.01 nA", report)
        self.assertIn("- saturation_margin (at least 0 mV): missed at 1 of 3 crossings run (c_low), "
                      "worst -0.01 mV at c_low code=1", report)
        self.assertIn("- psrr (at least 40 dB): missed at 1 of 2 crossings run (c_low)", report)
        self.assertIn("- supply_current_top (at most 100 nA): missed at 1 of 3 crossings run (b_hot), "
                      "worst 100.5 nA at b_hot code=31", report)
        self.assertIn("| area (stretch) | at most 10000 um2 |", report)
        self.assertIn("| offset | -15 to 15 mV |", report)

    def test_table_lines_are_even(self):
        lines = crossings.row_lines(fixture_study())
        self.assertEqual({len(line) for line in lines}, {len(NAMES) + 3})
        self.assertEqual(lines[5][-1], "the configuration has no thd bench yet")


# ------------------------------------------------------------------------------
# Study configuration
# ------------------------------------------------------------------------------

def study_script():
    spec = importlib.util.spec_from_file_location("crossings_study", ROOT / "benches" / "study" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class ConfigurationTest(unittest.TestCase):

    def test_copy_renames_the_configuration_and_adds_the_crossings(self):
        script = study_script()
        corners = kit.read_crossings(ROOT / "design" / "ddcc.toml")
        with tempfile.TemporaryDirectory() as folder:
            path = script.configuration(Path(folder), corners)
            data = tomllib.loads(path.read_text())
        original = tomllib.loads((ROOT / "signoff" / "ddcc.toml").read_text())
        self.assertEqual(data["name"], "ddcc_crossings")
        self.assertEqual([cell["name"] for cell in data["cell"]], ["ddcc"])
        self.assertEqual([corner["name"] for corner in data["corner"]], [corner.name for corner in corners])
        self.assertEqual(data["corner"][4], {"name": "ss_cold_low_vdd", "process": "ss", "vdd": 0.475, "temp": 0,
                                             "res": "high", "cap": "high"})
        self.assertEqual({key: value for key, value in data.items() if key not in ("name", "corner")},
                         {key: value for key, value in original.items() if key != "name"})
