# ==============================================================================
# test_mismatch.py    Gain spreads under mismatch from fixture sample runs
# ==============================================================================

import math
import shutil
import statistics
import tempfile
import unittest
from pathlib import Path

from mikbody import kit, mismatch
from mikbody.mismatch import MismatchError
from mikbody.sizes import read_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
NETLIST = ROOT / "netlist" / "ddcc.spice"

FOLLOWER = mismatch.BENCHES["follower"]
MIRROR = mismatch.BENCHES["mirror"]

# the fixture's samples at tt, seeds 1 to 3
FOLLOWER_ERRORS = [1.2301, 0.9242, 1.2213]
MIRROR_GAINS = [1.0061075098, 1.0054370787, 1.0052941958]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

class Fixture:
    """A copy of the fixture runs that a test may change."""

    def __init__(self, folder):
        self.folder = Path(folder)
        shutil.copytree(CASES, self.folder, dirs_exist_ok=True)
        self.runs = self.folder / "runs" / "tt"

    def path(self, bench, relative):
        return self.runs / f"ddcc.sim.{bench}" / "spec" / relative

    def edit(self, bench, relative, old, new):
        path = self.path(bench, relative)
        text = path.read_text()
        if old not in text:
            raise AssertionError(f"{old!r} is not in {path}")
        path.write_text(text.replace(old, new, 1))

    def read(self, bench, samples=3):
        limit = mismatch.read_limit(LIMITS, bench)
        return mismatch.read_spread(self.runs / f"ddcc.sim.{bench.name}", bench, "tt", samples, limit)


class FixtureCase(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.fixture = Fixture(folder.name)

    def assertFails(self, pattern):
        return self.assertRaisesRegex(MismatchError, pattern)


def follower_figures(error_y2):
    # Y2 alone in error, so the figure is that error
    return {"gain_error_pct": error_y2, "gain_y1": 1.0, "gain_y2": -(1 - error_y2 / 100), "gain_y3": 1.0}


def mirror_figures(gain):
    return {"gain_error_pct": 100 * abs(1 - gain), "current_gain": gain}


def spread_of(bench, samples, limit):
    return mismatch.Spread(bench, "tt", mismatch.Limit("row", limit, "%"), samples[0][1], samples)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class ReadTest(FixtureCase):

    def test_follower_fixture(self):
        spread = self.fixture.read(FOLLOWER)
        self.assertEqual(spread.limit, mismatch.Limit("voltage_gain_error", 2.0, "%"))
        self.assertEqual(spread.values, FOLLOWER_ERRORS)
        self.assertAlmostEqual(spread.nominal["gain_error_pct"], 1.0803)
        self.assertAlmostEqual(spread.mean, statistics.fmean(FOLLOWER_ERRORS))
        self.assertAlmostEqual(spread.sigma, statistics.stdev(FOLLOWER_ERRORS))
        self.assertEqual(spread.worst, (1.2301, 1))
        self.assertEqual(spread.status, "met")

    def test_mirror_fixture(self):
        spread = self.fixture.read(MIRROR)
        self.assertEqual(spread.limit, mismatch.Limit("current_gain_error", 3.0, "%"))
        errors = [100 * (1 - gain) for gain in MIRROR_GAINS]
        self.assertAlmostEqual(spread.part_mean("Z"), statistics.fmean(errors))
        self.assertAlmostEqual(spread.part_sigma("Z"), statistics.stdev(errors))
        self.assertAlmostEqual(spread.worst[0], 100 * (MIRROR_GAINS[0] - 1))
        self.assertEqual(spread.worst[1], 1)

    def test_missing_sample_file_fails(self):
        self.fixture.path("follower", "follower/tt_sample_2/run.log").unlink()
        with self.assertFails(r"tt_sample_2/run\.log is missing"):
            self.fixture.read(FOLLOWER)

    def test_missing_sample_folder_fails(self):
        shutil.rmtree(self.fixture.path("mirror", "mirror/tt_sample_3"))
        with self.assertFails("2 sample runs at tt, not 3"):
            self.fixture.read(MIRROR)

    def test_more_samples_than_asked_fail(self):
        with self.assertFails("3 sample runs at tt, not 2"):
            self.fixture.read(MIRROR, samples=2)

    def test_missing_nominal_run_fails(self):
        self.fixture.path("mirror", "mirror/tt/run.log").unlink()
        with self.assertFails(r"mirror/tt/run\.log is missing"):
            self.fixture.read(MIRROR)

    def test_garbled_figure_fails(self):
        cases = (("gain_error_pct = 9.2420000000e-01", "gain_error_pct = 9.24.20", "holds no number"),
                 ("gain_error_pct = 9.2420000000e-01", "gain_error_pct = nan", "holds no number"),
                 ("gain_error_pct = 9.2420000000e-01", "gain_error_pct = 1e999", "not a finite number"),
                 ("gain_y2 = -9.907580000e-01", "gain_y2 = -9.807580000e-01", "not the largest error"),
                 ("gain_y3 = 9.9643700000e-01\n", "", "no line 'gain_y3 = number'"))
        for old, new, pattern in cases:
            with self.subTest(new=new):
                relative = "follower/tt_sample_2/run.log"
                kept = self.fixture.path("follower", relative).read_text()
                self.fixture.edit("follower", relative, old, new)
                try:
                    with self.assertFails(pattern):
                        self.fixture.read(FOLLOWER)
                finally:
                    self.fixture.path("follower", relative).write_text(kept)

    def test_ngspice_error_in_sample_fails(self):
        self.fixture.edit("mirror", "mirror/tt_sample_1/run.log", "current_gain",
                          "Error: singular matrix\ncurrent_gain")
        with self.assertFails("ngspice reported an error"):
            self.fixture.read(MIRROR)

    def test_schematic_run_fails(self):
        self.fixture.edit("mirror", "values.csv", "%,layout", "%,schematic")
        with self.assertFails("run on the schematic netlist, not the layout one"):
            self.fixture.read(MIRROR)

    def test_missing_or_garbled_values_fail(self):
        path = self.fixture.path("follower", "values.csv")
        kept = path.read_text()
        for text, pattern in ((None, r"values\.csv is missing"),
                              ("row,where,value\n", "the first line is not"),
                              (kept.replace("voltage_gain_error,tt,1.0803", "voltage_gain_error,tt,1,08"),
                               "6 fields"),
                              (kept.replace("voltage_gain_error,tt", "voltage_gain_error,ss_cold"),
                               "0 values of the row voltage_gain_error at tt")):
            with self.subTest(pattern=pattern):
                if text is None:
                    path.unlink()
                else:
                    path.write_text(text)
                try:
                    with self.assertFails(pattern):
                        self.fixture.read(FOLLOWER)
                finally:
                    path.write_text(kept)

    def test_samples_all_alike_fail(self):
        nominal = self.fixture.path("mirror", "mirror/tt_sample_1/run.log").read_text()
        for sample in (2, 3):
            self.fixture.path("mirror", f"mirror/tt_sample_{sample}/run.log").write_text(nominal)
        with self.assertFails("mismatch did not act"):
            self.fixture.read(MIRROR)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

class WorstTest(FixtureCase):

    def test_worst_in_both_orders(self):
        low, high = follower_figures(1.1), follower_figures(1.7)
        for samples in ([(4, low), (9, high)], [(4, high), (9, low)]):
            with self.subTest(first=samples[0][1]["gain_error_pct"]):
                spread = spread_of(FOLLOWER, samples, 2.0)
                seed = samples[0][0] if samples[0][1] is high else samples[1][0]
                self.assertEqual(spread.worst, (1.7, seed))

    def test_worst_of_read_samples_in_both_orders(self):
        first = self.fixture.path("follower", "follower/tt_sample_1/run.log")
        third = self.fixture.path("follower", "follower/tt_sample_3/run.log")
        self.assertEqual(self.fixture.read(FOLLOWER).worst, (1.2301, 1))
        texts = first.read_text(), third.read_text()
        first.write_text(texts[1])
        third.write_text(texts[0])
        self.assertEqual(self.fixture.read(FOLLOWER).worst, (1.2301, 3))

    def test_equal_worst_takes_the_first(self):
        spread = spread_of(FOLLOWER, [(1, follower_figures(1.2)), (2, follower_figures(1.5)),
                                      (3, follower_figures(1.5))], 2.0)
        self.assertEqual(spread.worst, (1.5, 2))


class BoundTest(unittest.TestCase):

    def follower(self, bound, limit=2.0):
        # two samples at mean -+ d give sigma d sqrt(2)
        step = 0.2
        mean = bound - mismatch.SIGMAS * step * math.sqrt(2)
        return spread_of(FOLLOWER, [(1, follower_figures(mean - step)), (2, follower_figures(mean + step))], limit)

    def test_just_past_the_limit_is_a_miss(self):
        spread = self.follower(2.001)
        self.assertAlmostEqual(spread.bound[0], 2.001)
        self.assertEqual(spread.status, "miss")
        self.assertIn("| 2.001 % | miss |", mismatch.markdown([spread], {}, record(), []))
        self.assertIn("  - miss", mismatch.rst([spread], {}, record()))

    def test_just_within_the_limit_is_met(self):
        spread = self.follower(1.999)
        self.assertEqual(spread.status, "met")
        self.assertIn("| 1.999 % | met |", mismatch.markdown([spread], {}, record(), []))

    def test_folded_gain_judged_on_its_signed_error(self):
        # gains 1 -+ x fold to one error x, which alone would read as no spread
        for step, status in ((0.7072, "miss"), (0.7070, "met")):
            with self.subTest(step=step):
                samples = [(1, mirror_figures(1 - step / 100)), (2, mirror_figures(1 + step / 100))]
                spread = spread_of(MIRROR, samples, 3.0)
                self.assertAlmostEqual(spread.sigma, 0.0)
                value, source = spread.bound
                self.assertAlmostEqual(value, mismatch.SIGMAS * math.sqrt(2) * step)
                self.assertEqual(source, "Z")
                self.assertEqual(spread.status, status)


def record(**changes):
    return {"command": "PYTHONPATH=. python3 benches/study/mismatch_gain.py --corner tt", "commit": "abc1234",
            "config": "signoff/ddcc.toml", "netlist": "netlist/ddcc.spice", "same_netlist": True, "samples": 2,
            "seed": 0, "corners": ["tt"], "times": [], "sensitivity_times": []} | changes


# ------------------------------------------------------------------------------
# Limits and record
# ------------------------------------------------------------------------------

class LimitTest(unittest.TestCase):

    def test_committed_limits(self):
        self.assertEqual(mismatch.read_limit(LIMITS, FOLLOWER), mismatch.Limit("voltage_gain_error", 2.0, "%"))
        self.assertEqual(mismatch.read_limit(LIMITS, MIRROR), mismatch.Limit("current_gain_error", 3.0, "%"))

    def test_broken_limits_fail(self):
        cases = (("", "0 binding rows"),
                 ('[[spec]]\nname = "a"\nfigure = "follower.gain_error_pct"\nmax = "2"\n', "numeric max"),
                 ('[[spec]]\nname = "a"\nfigure = "follower.gain_error_pct"\nmax = 2\n' * 2, "2 binding rows"),
                 ("[[spec]\n", "limits.toml"))
        for text, pattern in cases:
            with self.subTest(pattern=pattern), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "limits.toml"
                path.write_text(text)
                with self.assertRaisesRegex(MismatchError, pattern):
                    mismatch.read_limit(path, FOLLOWER)


class RecordTest(unittest.TestCase):

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.json"
            with self.assertRaisesRegex(MismatchError, "is missing"):
                mismatch.read_record(path)
            for text, pattern in (("{ garbled", "run.json"), ('{"samples": 40}', "holds exactly"),
                                  ('{"samples": NaN}', "not a number")):
                with self.subTest(text=text):
                    path.write_text(text)
                    with self.assertRaisesRegex(MismatchError, pattern):
                        mismatch.read_record(path)


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------

class DevicesTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.text = NETLIST.read_text()
        cls.devices = {device.name: device for device in mismatch.devices_of(cls.text, kit.kit_path())}

    def test_kit_sigmas(self):
        sizes = read_sizes(ROOT / "design" / "ddcc.sizes.toml")
        sink = self.devices["M16"]
        width = sizes["xstage"]["w_z"] * sizes["xstage"]["nf"]
        self.assertEqual((sink.kind, sink.length), ("nmos", sizes["xstage"]["l"]))
        self.assertAlmostEqual(sink.width, width, places=6)
        self.assertAlmostEqual(sink.sigma, 5.456e-3 / math.sqrt(width * sizes["xstage"]["l"]))
        source = sizes["source"]
        self.assertAlmostEqual(self.devices["M17"].sigma, 10.89e-3 / math.sqrt(source["w"] * source["nf"] * source["l"]))
        resistor = self.devices["R1"]
        self.assertEqual((resistor.kind, resistor.width), ("resistor", 0.35))
        self.assertAlmostEqual(resistor.sigma, 0.0464 / math.sqrt(0.35 * 2000))
        self.assertNotIn("C1", self.devices)

    def test_gate_source_of_a_shifted_mos(self):
        text = mismatch.shifted_netlist(self.text, self.devices["M16"], 1)
        self.assertIn("XM16 Z gn_mm_m16 VSS VSS sky130_fd_pr__nfet_01v8_lvt", text)
        self.assertIn(f"Vmm_M16 gn_mm_m16 GN dc {-self.devices['M16'].sigma:.9g}\n.ends", text)
        text = mismatch.shifted_netlist(self.text, self.devices["M17"], -1)
        self.assertIn(f"Vmm_M17 vgp_mm_m17 VGP dc {-self.devices['M17'].sigma:.9g}", text)
        self.assertEqual(text.count("_mm_"), 2)

    def test_length_of_a_shifted_resistor(self):
        text = mismatch.shifted_netlist(self.text, self.devices["R2"], 1)
        self.assertIn(f"XR2 BB Y2 VSS sky130_fd_pr__res_xhigh_po_0p35 L={2000 * (1 + self.devices['R2'].sigma):.9g}",
                      text)
        self.assertIn("XR4 BB X VSS sky130_fd_pr__res_xhigh_po_0p35 L=2000", text)

    def test_missing_instance_fails(self):
        text = self.text.replace("XM16 ", "XM16B ")
        with self.assertRaisesRegex(MismatchError, "0 instances XM16"):
            mismatch.shifted_netlist(text, self.devices["M16"], 1)

    def test_copies_by_m_fail(self):
        text = self.text.replace("mult=1 m=1\nXM16", "mult=1 m=2\nXM16", 1)
        with self.assertRaisesRegex(MismatchError, "m = 2"):
            mismatch.devices_of(text, kit.kit_path())


class SensitivityTest(unittest.TestCase):

    def sensitivity(self, first, second):
        nominal = mirror_figures(1.0016)
        plus = {"M15": mirror_figures(1.0016 + first), "M16": mirror_figures(1.0016 - second)}
        minus = {"M15": mirror_figures(1.0016 - first), "M16": mirror_figures(1.0016 + second)}
        return mismatch.sensitivity_of(MIRROR, "tt", nominal, plus, minus)

    def test_sum_of_squares_unfolded(self):
        # steps far past the nominal error of 0.16 % would fold in the figure itself
        sensitivity = self.sensitivity(0.006, 0.008)
        self.assertAlmostEqual(sensitivity.sigma("Z"), 100 * math.hypot(0.006, 0.008))
        self.assertAlmostEqual(sensitivity.sigma("gain_error_pct"), 100 * math.hypot(0.006, 0.008))
        self.assertEqual(sensitivity.figure_part, "Z")

    def test_largest_share_named_first_in_both_orders(self):
        for first, second, named in ((0.002, 0.008, "M16"), (0.008, 0.002, "M15")):
            with self.subTest(named=named):
                sensitivity = self.sensitivity(first, second)
                chosen = sensitivity.named("Z")
                self.assertEqual(chosen[0][0], named)
                self.assertAlmostEqual(chosen[0][1], max(first, second) ** 2 / (first ** 2 + second ** 2))
                self.assertEqual(len(chosen), 1)

    def test_agreement_bounds(self):
        self.assertEqual(mismatch.agreement(1.0, 1.414)[1], True)
        self.assertEqual(mismatch.agreement(1.0, 1.415)[1], False)
        self.assertEqual(mismatch.agreement(1.0, 0.708)[1], True)
        self.assertEqual(mismatch.agreement(1.0, 0.707)[1], False)

    def test_runs_of_other_devices_fail(self):
        with self.assertRaisesRegex(MismatchError, "differ in their devices"):
            mismatch.sensitivity_of(MIRROR, "tt", mirror_figures(1.0), {"M15": mirror_figures(1.0)},
                                    {"M16": mirror_figures(1.0)})


if __name__ == "__main__":
    unittest.main()
