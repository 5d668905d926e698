# ==============================================================================
# test_compare.py    Predictions against fixture schematic and extracted runs
# ==============================================================================

import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

from mikbody import compare, predict
from mikbody.compare import CompareError, PendingError, Tolerance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"

# A stand-in for signoff sim: it copies the fixture run of its bench into --out
# once every bench has started, so runs one after another never finish.
FAKE_SIGNOFF = """#!{python}
import shutil, sys, time
from pathlib import Path
arguments = sys.argv[1:]
bench, out = arguments[2], Path(arguments[arguments.index("--out") + 1])
folder = Path({folder!r})
(folder / f"started.{{bench}}").write_text(" ".join(arguments))
benches = {benches!r}
waited = 0.0
while not all((folder / f"started.{{name}}").exists() for name in benches):
    time.sleep(0.05)
    waited += 0.05
    if waited > 20:
        print("error: the other benches never started")
        sys.exit(3)
shutil.rmtree(out, ignore_errors=True)
shutil.copytree(Path({runs!r}) / out.name, out)
print({output!r})
sys.exit({code})
"""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

class Fixture:
    """A copy of the fixture folder that a test may change."""

    def __init__(self, folder):
        self.folder = Path(folder)
        shutil.copytree(CASES, self.folder, dirs_exist_ok=True)
        self.config = self.folder / "ddcc.toml"
        self.predictions = self.folder / "predictions.json"
        self.runs = self.folder / "runs"
        self.extracted = self.runs / "ddcc"
        self.report = self.folder / "reports" / "predictions.md"

    def figures(self):
        return json.loads(self.predictions.read_text())["figures"]

    def write_figures(self, figures):
        data = json.loads(self.predictions.read_text())
        data["figures"] = figures
        self.predictions.write_text(json.dumps(data))

    def change(self, name, where, **values):
        figures = self.figures()
        for figure in figures:
            if figure["name"] == name and figure["corner"] == where:
                figure.update(values)
        self.write_figures(figures)

    def only(self, *names):
        self.write_figures([figure for figure in self.figures() if figure["name"] in names])

    def edit(self, relative, old, new):
        path = self.runs / relative
        text = path.read_text()
        if old not in text:
            raise AssertionError(f"{old!r} is not in {path}")
        path.write_text(text.replace(old, new, 1))

    def run(self, **options):
        arguments = dict(config=self.config, report=self.report, simulate=False,
                         schematic_root=self.runs, extracted=self.extracted) | options
        return compare.compare(self.predictions, **arguments)

    def measured(self):
        configuration = compare.read_configuration(self.config)
        _, predictions = compare.read_predictions(self.predictions, configuration)
        return {(comparison.prediction.name, comparison.prediction.point): (comparison.schematic, comparison.extracted)
                for comparison in compare.measure(configuration, predictions, self.runs, self.extracted)}


class FixtureCase(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.fixture = Fixture(folder.name)

    def assertFails(self, pattern):
        return self.assertRaisesRegex(CompareError, pattern)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

class FiguresTest(FixtureCase):

    def test_fixture_meets_every_prediction(self):
        self.assertEqual(self.fixture.run(), [])
        text = self.fixture.report.read_text()
        self.assertIn("| figure | corner | predicted | schematic | extracted | tolerance | error against schematic "
                      "| error against extracted | status |", text)
        self.assertIn("Every figure is within its tolerance on both netlists.", text)

    def test_each_figure_kind_against_hand_values(self):
        measured = self.fixture.measured()
        # rows of the specification
        self.assertEqual(measured["supply_current", "tt"], (92.8, 93.6))
        self.assertEqual(measured["follower_bandwidth", "tt"], (1750.0, 1665.0))
        self.assertEqual(measured["psrr", "ff_hot"], (41.6, 41.4))
        # a row at a condition
        self.assertEqual(measured["supply_current_top", "tt code=31"], (115.0, 115.1))
        # both bounds of a 3 sigma row, as signoff wrote them
        self.assertEqual(measured["offset_low", "tt"], (-7.0, -9.7))
        self.assertEqual(measured["offset_high", "tt"], (6.0, 9.3))
        # figures that are no row, from run.log
        self.assertEqual(measured["sat_margin", "tt"], (75.0, 73.0))
        self.assertEqual(measured["bulk_shift_a", "ff_hot"], (0.2656, 0.2695))

    def test_condition_written_as_decimal_finds_its_row(self):
        self.fixture.change("supply_current_top", "tt", at="code=31.0")
        self.assertEqual(self.fixture.measured()["supply_current_top", "tt code=31"], (115.0, 115.1))

    def test_run_log_figure_at_condition(self):
        self.fixture.change("sat_margin", "tt", at="code=31")
        self.assertEqual(self.fixture.measured()["sat_margin", "tt code=31"], (75.5, 74.0))

    def test_committed_configuration_read(self):
        previous = Path.cwd()
        os.chdir(ROOT)
        self.addCleanup(os.chdir, previous)
        configuration = compare.read_configuration("signoff/ddcc.toml")
        self.assertEqual(configuration.name, "ddcc")
        self.assertEqual(configuration.corners, ["tt", "ss_cold", "ff_hot"])
        rows = {row.name: row for row in configuration.rows}
        self.assertEqual(rows["supply_current_top"].at, (("code", ["31"]),))
        self.assertEqual((rows["offset"].samples, rows["offset"].statistic), (40, "3sigma"))
        self.assertNotIn("area", rows)

    def test_sampled_row_without_corners_runs_at_typical_corner(self):
        text = self.fixture.config.read_text().replace('corners   = ["tt", "ss_cold", "ff_hot"]\n', "")
        self.fixture.config.write_text(text)
        rows = {row.name: row for row in compare.read_configuration(self.fixture.config).rows}
        self.assertEqual(rows["offset"].corners, ("tt",))
        self.assertEqual(rows["psrr"].corners, ("tt", "ss_cold", "ff_hot"))
        self.fixture.change("offset_low", "tt", corner="ff_hot")
        with self.assertFails("the row offset is not run at ff_hot"):
            self.fixture.run()


# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

class ToleranceTest(FixtureCase):

    def test_relative(self):
        tolerance = Tolerance(relative=0.05)
        self.assertTrue(tolerance.met(104.99, 100.0))
        self.assertFalse(tolerance.met(105.01, 100.0))
        self.assertTrue(tolerance.met(-104.99, -100.0))
        self.assertFalse(tolerance.met(-94.99, -100.0))

    def test_absolute(self):
        tolerance = Tolerance(absolute=6.0)
        self.assertTrue(tolerance.met(47.59, 41.6))
        self.assertFalse(tolerance.met(47.61, 41.6))
        self.assertTrue(tolerance.met(35.61, 41.6))
        self.assertFalse(tolerance.met(35.59, 41.6))

    def test_floor(self):
        tolerance = Tolerance(relative=0.01, floor=2.0)
        # the floor binds
        self.assertTrue(tolerance.met(101.99, 100.0))
        self.assertFalse(tolerance.met(102.01, 100.0))
        # the relative part binds
        self.assertTrue(tolerance.met(1009.99, 1000.0))
        self.assertFalse(tolerance.met(1010.01, 1000.0))

    def test_just_past_relative_is_a_miss_on_that_netlist(self):
        # 5 % of the schematic 92.8 is 4.64, of the extracted 93.6 is 4.68
        self.fixture.change("supply_current", "tt", predicted=92.8 + 4.65)
        misses = self.fixture.run()
        self.assertEqual([miss.name for miss in misses], ["supply_current"])
        self.assertIn("| miss on schematic |", self.fixture.report.read_text())
        self.fixture.change("supply_current", "tt", predicted=92.8 + 4.63)
        self.assertEqual(self.fixture.run(), [])

    def test_just_past_absolute_and_floor(self):
        self.fixture.change("psrr", "ff_hot", predicted=41.4 + 6.01)
        self.assertEqual([miss.name for miss in self.fixture.run()], ["psrr"])
        self.fixture.change("psrr", "ff_hot", predicted=41.4 + 5.99)
        self.assertEqual(self.fixture.run(), [])
        self.fixture.change("bulk_shift_a", "ff_hot", tolerance={"relative": 0.01, "floor": 0.05},
                            predicted=0.2656 + 0.0501)
        self.assertEqual([miss.name for miss in self.fixture.run()], ["bulk_shift_a"])
        self.fixture.change("bulk_shift_a", "ff_hot", predicted=0.2695 - 0.0499)
        self.assertEqual(self.fixture.run(), [])

    def test_malformed_tolerance_fails(self):
        for tolerance in ({"relative": 0.05, "absolute": 1.0}, {"floor": 1.0}, {}, {"absolute": -1.0},
                          {"relative": "5 %"}, {"relative": 0.05, "floor": 1.0, "absolute": 1.0}, 0.05,
                          {"relative": True}):
            with self.subTest(tolerance=tolerance):
                self.fixture.change("psrr", "tt", tolerance=tolerance)
                with self.assertFails("tolerance"):
                    self.fixture.run()


# ------------------------------------------------------------------------------
# Error per figure
# ------------------------------------------------------------------------------

class WorstErrorTest(FixtureCase):

    def test_worst_error_picked_in_both_orders(self):
        # tt: 0.8/92.8 and 0 ; ss_cold: 5/95.0 and 5.2/95.2
        first = {"name": "supply_current", "bench": "op", "figure": "idd_na", "corner": "tt", "unit": "nA",
                 "predicted": 93.6, "tolerance": {"absolute": 10.0}}
        second = dict(first, corner="ss_cold", predicted=90.0)
        for figures in ([first, second], [second, first]):
            with self.subTest(first=figures[0]["corner"]):
                self.fixture.write_figures(figures)
                self.assertEqual(self.fixture.run(), [])
                median, worst, where = compare.errors_by_figure(
                    compare.measure(*self.read())).get("supply_current")
                self.assertAlmostEqual(median, (0.8 / 92.8 + 5.0 / 95.0) / 2)
                self.assertAlmostEqual(worst, 5.2 / 95.2)
                self.assertEqual(where, "ss_cold, extracted")
                self.assertIn("| supply_current | 3.06 % | 5.46 % | ss_cold, extracted |",
                              self.fixture.report.read_text())

    def read(self):
        configuration = compare.read_configuration(self.fixture.config)
        _, predictions = compare.read_predictions(self.fixture.predictions, configuration)
        return configuration, predictions, self.fixture.runs, self.fixture.extracted


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

class FailureTest(FixtureCase):

    def test_missing_run_log_fails(self):
        (self.fixture.runs / "ddcc.sim.op/spec/op/tt/run.log").unlink()
        with self.assertFails(r"ddcc\.sim\.op/spec/op/tt/run\.log is missing"):
            self.fixture.run()

    def test_missing_extracted_run_log_fails(self):
        (self.fixture.extracted / "spec/op/ff_hot/run.log").unlink()
        with self.assertFails(r"ddcc/spec/op/ff_hot/run\.log is missing"):
            self.fixture.run()

    def test_missing_values_fail(self):
        for relative in ("ddcc.sim.op/spec/values.csv", "ddcc/spec/values.csv"):
            with self.subTest(relative=relative):
                path = self.fixture.runs / relative
                kept = path.read_text()
                path.unlink()
                with self.assertFails(f"{relative} is missing"):
                    self.fixture.run()
                path.write_text(kept)

    def test_missing_report_fails(self):
        (self.fixture.extracted / "report.json").unlink()
        with self.assertFails(r"report\.json is missing"):
            self.fixture.run()

    def test_unfinished_report_fails(self):
        path = self.fixture.extracted / "report.json"
        report = json.loads(path.read_text())
        for change, pattern in ((lambda data: data.pop("verdict"), "did not finish"),
                                (lambda data: data.update(verdict="RUNNING"), "did not finish"),
                                (lambda data: data["checks"].pop("spec"), "left out the spec check"),
                                (lambda data: data.update(not_run=["spec"]), "left out the spec check")):
            with self.subTest(pattern=pattern):
                changed = json.loads(json.dumps(report))
                change(changed)
                path.write_text(json.dumps(changed))
                with self.assertFails(pattern):
                    self.fixture.run()
        path.write_text("{ garbled")
        with self.assertFails(r"report\.json"):
            self.fixture.run()

    def test_garbled_figure_line_fails(self):
        self.fixture.edit("ddcc.sim.op/spec/op/tt/run.log", "sat_margin_mv = 7.5000000000e+01",
                          "sat_margin_mv = garbage")
        with self.assertFails(r"'sat_margin_mv = garbage' holds no number"):
            self.fixture.run()

    def test_figure_absent_from_run_log_fails(self):
        self.fixture.edit("ddcc/spec/op/tt/run.log", "sat_margin_mv = 7.3000000000e+01\n", "")
        with self.assertFails(r"ddcc/spec/op/tt/run\.log: no line 'sat_margin_mv = number'"):
            self.fixture.run()

    def test_figure_printed_twice_fails(self):
        self.fixture.edit("ddcc.sim.op/spec/op/tt/run.log", "sat_margin_mv = 7.5000000000e+01",
                          "sat_margin_mv = 7.5000000000e+01\nsat_margin_mv = 7.4000000000e+01")
        with self.assertFails("printed 2 times"):
            self.fixture.run()

    def test_ngspice_error_in_run_log_fails(self):
        self.fixture.edit("ddcc.sim.op/spec/op/tt/run.log", "No. of Data Rows", "Error: singular matrix\nNo. of Data Rows")
        with self.assertFails("ngspice reported an error"):
            self.fixture.run()

    def test_not_a_number_fails(self):
        cases = (("ddcc.sim.op/spec/op/tt/run.log", "sat_margin_mv = 7.5000000000e+01", "sat_margin_mv = nan"),
                 ("ddcc.sim.op/spec/op/tt/run.log", "sat_margin_mv = 7.5000000000e+01", "sat_margin_mv = 1e999"),
                 ("ddcc/spec/values.csv", "supply_current,tt,93.6,", "supply_current,tt,nan,"),
                 ("ddcc/spec/values.csv", "supply_current,tt,93.6,", "supply_current,tt,inf,"),
                 ("ddcc.sim.offset/spec/values.csv", '"tt, 3sigma of 40 samples",-7.0,', '"tt, 3sigma of 40 samples",NaN,'))
        for relative, old, new in cases:
            with self.subTest(new=new):
                path = self.fixture.runs / relative
                kept = path.read_text()
                self.fixture.edit(relative, old, new)
                with self.assertFails(r"not a number|not a finite|holds no number|is not finite"):
                    self.fixture.run()
                path.write_text(kept)

    def test_not_a_number_in_predictions_fails(self):
        text = self.fixture.predictions.read_text().replace('"predicted": 92.1', '"predicted": NaN')
        self.fixture.predictions.write_text(text)
        with self.assertFails("NaN is not a number"):
            self.fixture.run()
        self.fixture.change("supply_current", "tt", predicted="92.1")
        with self.assertFails("finite number"):
            self.fixture.run()

    def test_unknown_corner_fails(self):
        self.fixture.change("psrr", "tt", corner="ff_cold")
        with self.assertFails("unknown corner 'ff_cold'"):
            self.fixture.run()

    def test_corner_not_run_fails(self):
        self.fixture.edit("ddcc/spec/values.csv", "supply_current,ff_hot,94.0,nA,layout\n", "")
        with self.assertFails("no value of the row supply_current at ff_hot"):
            self.fixture.run()

    def test_values_of_another_netlist_fail(self):
        self.fixture.edit("ddcc/spec/values.csv", "psrr,ff_hot,41.4,dB,layout", "psrr,ff_hot,41.4,dB,schematic")
        with self.assertFails("run on the schematic netlist, not the layout one"):
            self.fixture.run()

    def test_malformed_prediction_fails(self):
        cases = ((lambda figure: figure.pop("unit"), "missing keys"),
                 (lambda figure: figure.update(spread=1), "unknown keys"),
                 (lambda figure: figure.update(bench="noise"), "unknown bench"),
                 (lambda figure: figure.update(statistic="low"), "over samples"),
                 (lambda figure: figure.update(unit="uA"), "differs"))
        for change, pattern in cases:
            with self.subTest(pattern=pattern):
                figures = json.loads((CASES / "predictions.json").read_text())["figures"]
                change(figures[0])
                self.fixture.write_figures(figures)
                with self.assertFails(pattern):
                    self.fixture.run()

    def test_statistic_needed_for_sampled_row(self):
        self.fixture.change("offset_low", "tt", statistic="mean")
        with self.assertFails("gives statistic low or high"):
            self.fixture.run()


# ------------------------------------------------------------------------------
# Schematic runs
# ------------------------------------------------------------------------------

class SimulationTest(FixtureCase):

    def fake_signoff(self, output="Not a sign-off.", code=0):
        folder = self.fixture.folder / "bin"
        folder.mkdir()
        script = folder / "signoff"
        script.write_text(FAKE_SIGNOFF.format(python=sys.executable, folder=str(folder), runs=str(CASES / "runs"),
                                              benches=["op", "offset", "ac", "psrr"], output=output, code=code))
        script.chmod(0o755)
        previous = os.environ["PATH"]
        os.environ["PATH"] = f"{folder}{os.pathsep}{previous}"
        self.addCleanup(os.environ.__setitem__, "PATH", previous)
        return folder

    def simulated_run(self):
        # Simulations write into a fresh root so no fixture run is read by chance
        root = self.fixture.folder / "simulated"
        return self.fixture.run(simulate=True, schematic_root=root)

    def test_one_process_per_bench_at_once(self):
        folder = self.fake_signoff()
        self.assertEqual(self.simulated_run(), [])
        for bench in ("op", "offset", "ac", "psrr"):
            arguments = (folder / f"started.{bench}").read_text().split()
            self.assertEqual(arguments[0], "sim")
            self.assertEqual(arguments[2:4], [bench, "--schematic"])
            self.assertTrue(arguments[-1].endswith(f"simulated/ddcc.sim.{bench}"))

    def test_sim_exiting_nonzero_fails(self):
        self.fake_signoff(output="row psrr, missed on the schematic", code=1)
        with self.assertFails("exited with 1"):
            self.simulated_run()

    def test_sim_printing_an_error_fails(self):
        self.fake_signoff(output="SIGNOFF ERROR: there is no bench psrr")
        with self.assertFails("printed an error"):
            self.simulated_run()

    def test_missing_signoff_fails(self):
        previous = os.environ["PATH"]
        os.environ["PATH"] = str(self.fixture.folder / "nothing")
        self.addCleanup(os.environ.__setitem__, "PATH", previous)
        with self.assertFails("signoff is not on PATH"):
            self.simulated_run()


# ------------------------------------------------------------------------------
# Misses and pending list
# ------------------------------------------------------------------------------

class MissTest(FixtureCase):

    def miss_psrr(self):
        self.fixture.change("psrr", "ff_hot", predicted=47.7)
        self.fixture.change("psrr", "tt", predicted=65.0)

    def pending(self, text):
        path = self.fixture.folder / "pending"
        path.write_text(text)
        return path

    def test_one_miss_per_name_with_its_numbers(self):
        self.miss_psrr()
        misses = self.fixture.run()
        self.assertEqual([miss.key for miss in misses], ["prediction:psrr"])
        self.assertEqual(str(misses[0]),
                         "prediction:psrr  predicted 65 dB at tt against 58.5 (schematic) and 58.7 (extracted), "
                         "tolerance 6 dB; predicted 47.7 dB at ff_hot against 41.6 (schematic) and 41.4 (extracted), "
                         "tolerance 6 dB")
        text = self.fixture.report.read_text()
        self.assertIn("| psrr | ff_hot | 47.7 dB | 41.6 | 41.4 | 6 dB | +6.1 dB | +6.3 dB | miss on both |", text)
        self.assertIn("| psrr | tt | 65 dB | 58.5 | 58.7 | 6 dB | +6.5 dB | +6.3 dB | miss on both |", text)
        self.assertIn("- `prediction:psrr` predicted 65 dB at tt", text)

    def test_print_misses(self):
        self.miss_psrr()
        for misses, expected in (([], "prediction misses: none\n"),
                                 (self.fixture.run(), "prediction misses:\n  prediction:psrr  predicted 65 dB")):
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                compare.print_misses(misses)
            self.assertTrue(printed.getvalue().startswith(expected))

    def test_listed_miss_passes(self):
        self.miss_psrr()
        pending = self.pending("stretch:thd    not built yet\nprediction:psrr    the ripple path is not modelled\n")
        self.assertEqual([miss.name for miss in self.fixture.run(pending=pending)], ["psrr"])

    def test_miss_not_listed_fails(self):
        self.miss_psrr()
        pending = self.pending("stretch:thd    not built yet\nprediction:psrr_top    another figure\n")
        with self.assertRaisesRegex(PendingError, "misses not in .*: prediction:psrr;"):
            self.fixture.run(pending=pending)
        self.assertIn("prediction:psrr", self.fixture.report.read_text())

    def test_row_without_miss_fails(self):
        pending = self.pending("stretch:thd    not built yet\nprediction:all    nothing is predicted yet\n")
        with self.assertRaisesRegex(PendingError, "with no miss: prediction:all"):
            self.fixture.run(pending=pending)

    def test_committed_prediction_rows_name_predicted_figures(self):
        keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().split("\n")
                if line.strip() and not line.startswith("#")]
        names = {name for name, *_ in predict.FIGURES}
        for key in keys:
            if key.startswith("prediction:"):
                self.assertIn(key.removeprefix("prediction:"), names)

    def test_missing_pending_list_fails(self):
        with self.assertFails("pending"):
            self.fixture.run(pending=self.fixture.folder / "pending")
