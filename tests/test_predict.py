# ==============================================================================
# test_predict.py    Operating point and figures predicted from tables
# ==============================================================================

import json
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

from mikbody import ddcc, kit, predict, stimulus, tables
from mikbody.sizes import read_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ddcc.sizes.toml"
DESIGN = ROOT / "design" / "ddcc.toml"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
TABLES = ROOT / "build" / "tables"


def kit_tables():
    # the sweep is cached, so only the first test run pays for it
    corners = kit.read_corners(LIMITS)
    tables.sweep(kit.kit_path(), corners, TABLES, progress=None)
    tables.sweep_passives(kit.kit_path(), corners, TABLES)
    return corners


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

class HelperTest(unittest.TestCase):

    def test_smallest_in_both_orders(self):
        self.assertEqual(predict.smallest({"vds_ea": 0.006, "vsd_rep": 0.075}), "vds_ea")
        self.assertEqual(predict.smallest({"vsd_rep": 0.075, "vds_ea": 0.006}), "vds_ea")
        self.assertEqual(predict.smallest({"vds_ea": -0.02, "vsd_rep": -0.01}), "vds_ea")

    def test_largest_in_both_orders(self):
        self.assertEqual(predict.largest({"y1": 0.56, "y2": 0.97}), "y2")
        self.assertEqual(predict.largest({"y2": 0.97, "y1": 0.56}), "y2")
        with self.assertRaises(predict.PredictError):
            predict.largest({})

    def test_smallest_of_nothing_fails(self):
        with self.assertRaises(predict.PredictError):
            predict.smallest({})

    def test_root(self):
        self.assertAlmostEqual(predict.root(lambda v: v - 0.3, 0.0, 0.5, "a line"), 0.3, places=6)
        self.assertAlmostEqual(predict.root(lambda v: 0.3 - v, 0.0, 0.5, "a line"), 0.3, places=6)

    def test_root_without_sign_change_fails(self):
        with self.assertRaisesRegex(predict.PredictError, "no solution for a line"):
            predict.root(lambda v: v + 1.0, 0.0, 0.5, "a line")

    def test_every_figure_has_a_tolerance(self):
        for name, *_ in predict.FIGURES:
            tolerance = predict.TOLERANCES[name]
            self.assertTrue({"relative", "absolute"} & set(tolerance), name)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def test_missing_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(tables.TableError, "run mikbody tables"):
                predict.predict(SIZES, LIMITS, folder)

    def test_wrong_kit_fails(self):
        with self.assertRaisesRegex(kit.KitError, "nokit"):
            predict.predict(SIZES, LIMITS, TABLES, kit_name="nokit")

    def test_garbled_sizes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sizes.toml"
            path.write_text("[input\nw = \n")
            with self.assertRaises(ValueError):
                predict.predict(path, LIMITS, TABLES)


# ------------------------------------------------------------------------------
# Landed core
# ------------------------------------------------------------------------------

class CoreTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.corners = kit_tables()
        cls.cell = ddcc.core(read_sizes(SIZES))
        cls.models = predict.load_models(kit.kit_path(), cls.corners[0], TABLES)
        cls.figures, cls.extras, cls.op = predict.corner_figures(cls.models, cls.cell)

    def test_width_off_the_grid_fails(self):
        sizes = read_sizes(SIZES)
        sizes["xstage"]["w"] = 3.0
        with self.assertRaisesRegex(tables.TableError, "not on the table grid"):
            predict.corner_figures(self.models, ddcc.core(sizes))

    def test_trimmed_finger_scales_the_table_current(self):
        # 1.9 % off the 8 um grid width is looked up there and scaled; 2.1 % is off the grid
        bias = predict.Bias(self.models, {})
        for fraction in (0.019, -0.019):
            bias.devices = {"A": predict.Transistor("A", "nfet", 6 * 8.0, 8.0, 6),
                            "B": predict.Transistor("B", "nfet", 6 * 8.0 * (1 + fraction), 8.0, 6)}
            ratio = bias.current("B", 0.2, 0.25) / bias.current("A", 0.2, 0.25)
            self.assertAlmostEqual(ratio, 1 + fraction, places=9)
        bias.devices = {"C": predict.Transistor("C", "nfet", 6 * 8.0 * 1.021, 8.0, 6)}
        with self.assertRaisesRegex(tables.TableError, "not on the table grid"):
            bias.current("C", 0.2, 0.25)

    def test_operating_point_against_ngspice(self):
        # second simulation: the schematic netlist's operating point at tt
        expected = schematic_operating_point(self.corners[0])
        for node in ("VG", "GN", "DB", "IB", "EA", "VGP", "NP", "EB", "IREF"):
            self.assertAlmostEqual(self.op.nodes[node], expected[node.lower()], delta=0.002, msg=node)
        self.assertAlmostEqual(self.op.currents["supply"] / expected["idd"], 1.0, delta=0.005)

    def test_supply_is_the_sum_of_the_branches(self):
        currents = self.op.currents
        # the sides carry the replica's current times the share less one, as the sizes file records it
        share = tomllib.loads(SIZES.read_text())["predicted"]["tt"]["bias_share"]
        self.assertAlmostEqual(currents["side_a"] + currents["side_b"], (share - 1) * currents["replica"],
                               delta=0.01 * currents["replica"])
        self.assertAlmostEqual(currents["M17"], currents["M18"], delta=0.2e-9)
        self.assertGreater(currents["supply"], currents["side_a"] + currents["side_b"] + 2 * currents["M17"])

    def test_top_code_draws_more(self):
        self.assertGreater(self.figures["supply_current_top"], self.figures["supply_current"] + 10)

    def test_records_cover_every_figure_and_corner(self):
        results = {"tt": (self.figures, self.extras), "ss_cold": (self.figures, self.extras)}
        data = predict.records(results, "design/ddcc.sizes.toml")
        self.assertEqual(len(data["figures"]), 2 * len(predict.FIGURES))
        statistics = {entry["statistic"] for entry in data["figures"] if "statistic" in entry}
        self.assertEqual(statistics, {"low", "high"})
        with tempfile.TemporaryDirectory() as folder:
            path = predict.write_json(results, "design/ddcc.sizes.toml", Path(folder) / "out" / "p.json")
            self.assertEqual(json.loads(path.read_text())["figures"][0]["name"], "supply_current")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

class CrossingTest(unittest.TestCase):
    """Headroom at sf_cold, where the core of commit 59d1a61 lost 4 UT at VGP."""

    @classmethod
    def setUpClass(cls):
        cls.corner = kit.find_corner(kit.read_crossings(DESIGN), "sf_cold")
        tables.sweep(kit.kit_path(), [cls.corner], TABLES, progress=None)
        tables.sweep_passives(kit.kit_path(), [cls.corner], TABLES)
        cls.models = predict.load_models(kit.kit_path(), cls.corner, TABLES)

    def margin(self, sizes, wells):
        figures, extras, _ = predict.corner_figures(self.models, ddcc.core(read_sizes(sizes), wells))
        return figures["saturation_margin"], extras["saturation_node"]

    def test_core_of_59d1a61_misses_at_sf_cold(self):
        # signoff sim op --schematic at sf_cold gave -42.0 mV on that core, at MB3's drain
        margin, node = self.margin(ROOT / "tests" / "cases" / "sizes_59d1a61.toml", "supply")
        self.assertLess(margin, 0.0)
        self.assertAlmostEqual(margin, -42.0, delta=8.0)
        self.assertEqual(node, "vds_vgp")

    def test_committed_core_holds_at_sf_cold(self):
        margin, _ = self.margin(SIZES, "gate")
        self.assertGreaterEqual(margin, 0.0)


class ShareTest(unittest.TestCase):
    """The bias bench's share against ngspice's own currents of the six halves."""

    def test_share_against_ngspice(self):
        sizes = tomllib.loads(SIZES.read_text())
        predicted = sizes["predicted"]["tt"]["bias_share"]
        corner = kit.find_corner(kit.read_corners(LIMITS), "tt")
        names = ("m1", "m2", "m3", "m4", "m5", "m6")
        probes = " ".join(f"@m.xd.x{name}.msky130_fd_pr__pfet_01v8_lvt[id]" for name in names)
        deck = f"""* currents of the six halves
{kit.model_header(kit.kit_path(), corner)}
.include {ROOT / 'netlist' / 'ddcc.spice'}
{stimulus.lines(supply=corner.vdd)}.control
op
print {probes}
.endc
.end
"""
        with tempfile.TemporaryDirectory() as folder:
            status, output = kit.run_ngspice(folder, "share", deck, 120)
        currents = {match.group(1): abs(float(match.group(2))) for match in
                    re.finditer(r"@m\.xd\.x(m\d)\.\S+\[id\]\s*=\s*(\S+)", output)}
        self.assertEqual(status, 0)
        self.assertEqual(sorted(currents), list(names), output[-1500:])
        measured = sum(currents.values()) / (currents["m5"] + currents["m6"])
        self.assertAlmostEqual(predicted / measured, 1.0, delta=0.02)


def schematic_operating_point(corner):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    header = kit.model_header(kit.kit_path(), corner)
    deck = f"""* operating point of the committed netlist
{header}
.include {ROOT / 'netlist' / 'ddcc.spice'}
{stimulus.lines(supply=stimulus.NOMINAL_SUPPLY)}.control
op
let idd = -i(vdd)
print v(xd.vg) v(xd.gn) v(xd.db) v(ib) v(xd.ea) v(xd.vgp) v(xd.np) v(xd.eb) v(iref) idd
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "op.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text(kit.SPICEINIT)
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = {}
    for match in re.finditer(r"^(?:v\((?:xd\.)?(\w+)\)|(idd))\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        values[match.group(1) or match.group(2)] = float(match.group(3))
    if len(values) != 10:
        raise AssertionError(f"ngspice printed {sorted(values)}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


if __name__ == "__main__":
    unittest.main()
