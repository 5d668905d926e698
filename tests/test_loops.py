# ==============================================================================
# test_loops.py    Double injection against known loops and the follower
# ==============================================================================

import cmath
import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from mikbody import kit, stimulus

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loops  # noqa: E402
from tests.test_predict import kit_tables  # noqa: E402

NETLIST = ROOT / "netlist" / "ddcc.spice"
EXTRACTED = ROOT / "tests" / "cases" / "loops" / "extracted.spice"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
DESIGN = ROOT / "design" / "ddcc.toml"


def two_pole(gain, first, second, frequencies):
    return [(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def decades(low, high, per_decade=40):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


# ------------------------------------------------------------------------------
# Figures of a loop gain
# ------------------------------------------------------------------------------

class FiguresTest(unittest.TestCase):

    def test_two_pole_loop_against_hand_values(self):
        # A = 1000, poles at 10 Hz and 10 kHz: crossing near 9.99 kHz x 0.786 and
        # 180 - 90 - atan(f/10 kHz) of phase margin
        points = two_pole(1000.0, 10.0, 1e4, decades(0.01, 1e6, 200))
        result = loops.figures(points)
        self.assertAlmostEqual(result["dc_db"], 60.0, places=3)
        crossing = result["ugf_hz"]
        self.assertAlmostEqual(abs(1000.0 / ((1 + 1j * crossing / 10) * (1 + 1j * crossing / 1e4))), 1.0, delta=0.01)
        expected = 180.0 - math.degrees(math.atan(crossing / 10) + math.atan(crossing / 1e4))
        self.assertAlmostEqual(result["pm_deg"], expected, delta=0.5)
        self.assertTrue(40 < result["pm_deg"] < 60)

    def test_lag_past_180_degrees_is_not_folded(self):
        # three poles at 10 Hz: the crossing lies past 180 degrees of lag
        points = [(f, 1000.0 / (1 + 1j * f / 10) ** 3) for f in decades(0.01, 1e5, 200)]
        result = loops.figures(points)
        self.assertLess(result["pm_deg"], 0.0)

    def test_positive_feedback_and_no_crossing(self):
        self.assertEqual(loops.figures([(0.01, -5.0), (1.0, -4.0)])["sense"], "positive")
        result = loops.figures([(0.01, 0.5), (1.0, 0.4)])
        self.assertIsNone(result["ugf_hz"])
        self.assertAlmostEqual(result["dc_db"], 20 * math.log10(0.5))


class ShortfallTest(unittest.TestCase):

    def point(self, dc_db, pm_deg, sense="negative", ugf=1e3):
        return {"dc_db": dc_db, "ugf_hz": ugf, "pm_deg": pm_deg, "sense": sense}

    def test_just_past_each_limit(self):
        results = {("VG", 1, "ff_hot"): self.point(19.9, 60.0), ("X", 31, "tt"): self.point(40.0, 44.9),
                   ("VGP", 16, "tt"): self.point(20.0, 45.0)}
        found = loops.shortfalls(results, 20.0, 45.0)
        self.assertEqual(len(found), 2)
        self.assertTrue(found[0].startswith("VG loop at code 1, ff_hot: 19.9 dB"))
        self.assertTrue(found[1].startswith("X loop at code 31, tt: 44.9 degrees"))

    def test_undecided_loops_fail(self):
        results = {("VG", 1, "tt"): self.point(30.0, None, ugf=None),
                   ("VGP", 1, "tt"): self.point(10.0, None, sense="positive", ugf=None)}
        self.assertEqual(len(loops.shortfalls(results, 20.0, 45.0)), 2)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def test_garbled_missing_or_short_output_fails(self):
        for text in ["1 2 3\n", "0.01 nan 0.01 0\n1 1 1 1\n", "0.01 1 0.01 0\n", "a b c d\n"]:
            with self.subTest(text=text), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "loop.txt"
                path.write_text(text)
                with self.assertRaises(loops.LoopError):
                    loops.read_loop(path)
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(loops.LoopError, "missing"):
            loops.read_loop(Path(folder) / "loop.txt")

    def test_break_of_the_schematic(self):
        moved = {name: loops.break_loop(NETLIST.read_text(), loop)[1] for name, loop in loops.LOOPS.items()}
        self.assertEqual(moved["X"], [("XR4", 2), ("XC4", 2)])
        self.assertEqual(moved["VG"], [(f"XM{index}", 2) for index in range(1, 7)])
        self.assertEqual(moved["VGP"], [("XM17", 2), ("XM17", 4), ("XM18", 2), ("XM18", 4),
                                        ("XMBP", 2), ("XMBP", 4)])

        text, _ = loops.break_loop(NETLIST.read_text(), loops.LOOPS["VGP"])
        lines = {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("X")}
        self.assertEqual(lines["XM17"][1:5], ["X", "VGP_load", "VDD", "VGP_load"])
        self.assertEqual(lines["XMFP"][1:5], ["NA", "VGP", "VDD", "VGP"])
        self.assertEqual(lines["XMBF"][1:5], ["VGP", "EB", "VDD", "EB"])
        self.assertIn("Vinject VGP_load VGP dc 0 ac 0", text)

    def test_break_of_an_extracted_netlist(self):
        # drain and source in either order, inner nets in lower case, fingers apart
        text = EXTRACTED.read_text()
        moved = {name: loops.break_loop(text, loop)[1] for name, loop in loops.LOOPS.items()}
        self.assertEqual(moved["X"], [("X1", 2), ("X21", 2)])
        self.assertEqual(moved["VG"], [("X13", 2), ("X36", 2), ("X80", 2), ("X88", 2)])
        self.assertEqual(moved["VGP"], [(name, 2) for name in ("X4", "X20", "X7", "X95", "X18", "X93")])

    def test_diode_on_the_net_stays_with_the_driver(self):
        diode = "X99 vg vg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16\n.ends ddcc"
        text = EXTRACTED.read_text().replace(".ends ddcc", diode)
        broken, moved = loops.break_loop(text, loops.LOOPS["VG"])
        self.assertNotIn("X99", {name for name, _ in moved})
        self.assertIn("X99 vg vg VDD VDD ", broken)

    def test_wells_on_vgp_move_in_an_extracted_netlist(self):
        text = EXTRACTED.read_text()
        for name in ("X4 VDD vgp np", "X95 VDD vgp X", "X54 na vgp VDD"):
            text = text.replace(f"{name} VDD ", f"{name} vgp ")
        broken, moved = loops.break_loop(text, loops.LOOPS["VGP"])
        self.assertIn(("X4", 4), moved)
        self.assertIn(("X95", 4), moved)
        self.assertNotIn("X54", {name for name, _ in moved})
        self.assertIn("X54 na vgp VDD vgp ", broken)

    def test_wiring_capacitance_stays_on_the_driver_side(self):
        text = EXTRACTED.read_text()
        for name in ("X", "VG", "VGP"):
            broken, _ = loops.break_loop(text, loops.LOOPS[name])
            wiring = [line for line in broken.split("\n") if line.startswith("Cw")]
            self.assertEqual(wiring, [line for line in text.split("\n") if line.startswith("Cw")], name)

    def test_net_without_load_or_netlist_without_end_fails(self):
        with self.assertRaisesRegex(loops.LoopError, "no terminal"):
            loops.break_loop(NETLIST.read_text(), loops.Loop("VGP", ("res",), (0, 1)))
        with self.assertRaisesRegex(loops.LoopError, "no terminal"):
            loops.break_loop(EXTRACTED.read_text().replace(" vg ", " vh "), loops.LOOPS["VG"])
        with self.assertRaisesRegex(loops.LoopError, "no .ends"):
            loops.break_loop(EXTRACTED.read_text().replace(".ends ddcc", ""), loops.LOOPS["X"])

    def test_deck_takes_the_corner_supply_and_prints_every_net(self):
        broken, _ = loops.break_loop(EXTRACTED.read_text(), loops.LOOPS["VG"])
        for supply in (0.475, 0.525):
            deck = loops.deck("* models", broken, 16, "VG", supply)
            self.assertIn(f"VDD   vdd   0  {supply:g}\n", deck)
            self.assertIn("let voltage_ratio = -v(xd.vg)/v(xd.vg_load)", deck)
        probes = re.search(r"(?m)^print (.*)$", deck).group(1).split()
        self.assertEqual(probes[:2], ["v(vdd)", "v(xd.ba)"])
        self.assertIn("v(xd.vg_load)", probes)
        self.assertIn("v(x)", probes)
        self.assertNotIn("v(vss)", probes)
        self.assertEqual(len(probes), len(set(probes)))


class PointTest(unittest.TestCase):

    def test_crossings_follow_the_corners(self):
        points = loops.read_points(LIMITS, DESIGN)
        corners, crossings = kit.read_corners(LIMITS), kit.read_crossings(DESIGN)
        self.assertEqual(points, corners + crossings)
        self.assertEqual(loops.read_points(LIMITS), corners)
        self.assertIn(0.475, {point.vdd for point in points})

    def test_repeated_name_or_missing_design_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            design = Path(folder) / "design.toml"
            design.write_text('[[crossing]]\nname = "ss_cold"\nprocess = "ss"\ntemp = 0\nvdd = 0.5\n')
            with self.assertRaisesRegex(loops.LoopError, "both name ss_cold"):
                loops.read_points(LIMITS, design)
            with self.assertRaises(kit.KitError):
                loops.read_points(LIMITS, Path(folder) / "absent.toml")

    def test_table_has_a_row_for_each_loop_and_corner(self):
        value = {"dc_db": 40.0, "ugf_hz": 1234.0, "pm_deg": 61.0, "sense": "negative"}
        results = {(loop, code, corner): value for loop in loops.LOOPS for code in (1, 31)
                   for corner in ("tt", "sf_cold")}
        lines = loops.table(results, ["tt", "sf_cold"], (1, 31)).splitlines()
        self.assertEqual(lines[0], "| loop | corner | code 1 | code 31 |")
        self.assertEqual(len(lines), 2 + 3 * 2)
        self.assertEqual(lines[3], "| X | sf_cold | 40.0 dB, 1.23e+03 Hz, 61 deg | 40.0 dB, 1.23e+03 Hz, 61 deg |")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

class InjectionTest(unittest.TestCase):

    def test_known_loop_with_loading_on_both_sides(self):
        # An amplifier of gain -40 with 1 Mohm out drives 3 Mohm to ground, so the
        # loop gain is 40 x 3/4 = 30 at every frequency
        deck = "\n".join([
            "* known loop",
            "E1 e 0 b 0 -40",
            "R1 e a 1meg",
            "Vinject b a dc 0 ac 0",
            "Iinject 0 a dc 0 ac 0",
            "R2 b 0 3meg",
            ".control",
            "op",
            loops.injection("a", "b", "vinject", "iinject") + ".endc",
            ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            points = loops.run(Path(folder) / "run", deck, rails=False)
        for _, value in points:
            self.assertAlmostEqual(value.real, 30.0, delta=1e-6)
            self.assertAlmostEqual(value.imag, 0.0, delta=1e-6)

    def railed(self, node_v, probes="v(vdd) v(a)"):
        # the known loop beside a node held at node_v under a 0.5 V supply
        return "\n".join([
            "* known loop and a held node",
            "VDD vdd 0 0.5", f"VA a 0 {node_v}",
            "E1 e 0 b 0 -40", "R1 e a2 1meg", "Vinject b a2 dc 0 ac 0", "Iinject 0 a2 dc 0 ac 0", "R2 b 0 3meg",
            ".control", "op", f"print {probes}",
            loops.injection("a2", "b", "vinject", "iinject") + ".endc", ".end", ""])

    def test_operating_point_just_inside_and_past_the_rails(self):
        with tempfile.TemporaryDirectory() as folder:
            for value in (0.549, -0.049):
                self.assertEqual(len(loops.run(Path(folder) / "inside", self.railed(value))), 321)
            for value in (0.551, -0.051):
                with self.subTest(value=value), self.assertRaisesRegex(loops.LoopError, "outside the rails: a at"):
                    loops.run(Path(folder) / "past", self.railed(value))
                self.assertIn(loops.GMIN_LADDER, (Path(folder) / "past" / "loop.sp").read_text())

    def test_run_without_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for probes in ("v(a)", "v(vdd)"):
                with self.subTest(probes=probes), self.assertRaisesRegex(loops.LoopError, "no operating point"):
                    loops.run(Path(folder) / "run", self.railed(0.25, probes))

    def test_x_loop_against_the_follower_gain_error(self):
        # Y1 reaches X through the loop alone, so its DC error is 1/(1 + T)
        corner = kit.find_corner(kit.read_corners(LIMITS), "tt")
        header = kit.model_header(kit.kit_path(), corner)
        broken, _ = loops.break_loop(NETLIST.read_text(), loops.LOOPS["X"])
        with tempfile.TemporaryDirectory() as folder:
            points = loops.run(Path(folder) / "loop", loops.deck(header, broken, 16, "X", corner.vdd))
            gain = points[0][1].real

            deck = "\n".join([
                "* follower step from Y1", header, NETLIST.read_text(),
                stimulus.lines(supply=corner.vdd), ".control", "dc VY1 0.245 0.255 0.005",
                "let slope = (v(x)[2] - v(x)[0])/0.01", "print slope", ".endc", ".end", ""])
            run = Path(folder) / "follower"
            run.mkdir()
            (run / "follower.sp").write_text(deck)
            (run / ".spiceinit").write_text(kit.SPICEINIT)
            output = subprocess.run(["ngspice", "-b", "follower.sp"], cwd=run, capture_output=True, text=True,
                                    timeout=300).stdout
        slope = float(re.search(r"slope = (\S+)", output).group(1))
        error = 1.0 - slope
        self.assertGreater(gain, 50.0)
        self.assertAlmostEqual(1.0 / (1.0 + gain), error, delta=0.1 * error)

    def bias_loop(self, name):
        """The sizing's model of one bias loop and double injection on the committed
        schematic, both at tt and code 31."""
        from mikbody import ddcc, predict
        from mikbody.sizes import read_sizes
        corner = kit.find_corner(kit.read_corners(LIMITS), "tt")
        header = kit.model_header(kit.kit_path(), corner)
        kit_tables()
        models = predict.load_models(kit.kit_path(), corner, ROOT / "build" / "tables")
        cell = ddcc.core(read_sizes(ROOT / "design" / "ddcc.sizes.toml"))
        bias = predict.Bias(models, predict.transistors(cell))
        resistor, _, _ = predict.passive_values(cell, models.passives)
        model = predict.bias_loops(predict.operating_point(bias, resistor, predict.bias_current(31)))
        broken, _ = loops.break_loop(NETLIST.read_text(), loops.LOOPS[name])
        with tempfile.TemporaryDirectory() as folder:
            points = loops.run(Path(folder) / "loop", loops.deck(header, broken, 31, name, corner.vdd))
        key = name.lower()
        return {figure: model[f"{key}_{figure}"] for figure in ("loop_db", "phase_deg", "unity_hz")}, \
            loops.figures(points)

    # Expected to fail, as the next: the model holds every PMOS well at VDD, while
    # since commit c678d78 the wells of MAE and MAF sit on EA and those of M17, M18
    # and MBP on VGP. At tt and code 31 injection reads the VG loop's phase margin
    # 78 degrees against the model's 52, and the VGP loop's gain 51.9 dB against
    # 55.3 dB and its crossing at 22 kHz against 5.7 kHz.
    @unittest.expectedFailure
    def test_bias_loop_model_against_injection(self):
        # the model reads the DC gain within 3 dB and the phase a few degrees low
        for name in ("VG", "VGP"):
            model, measured = self.bias_loop(name)
            with self.subTest(loop=name):
                self.assertAlmostEqual(model["loop_db"], measured["dc_db"], delta=3.0)
                self.assertLess(model["phase_deg"], measured["pm_deg"] + 3.0)
                self.assertGreater(model["phase_deg"], measured["pm_deg"] - 15.0)

    def test_vgp_crossing_against_injection(self):
        # the model reads the crossing low, within a factor of 1.6
        model, measured = self.bias_loop("VGP")
        self.assertLess(abs(math.log(model["unity_hz"] / measured["ugf_hz"])), math.log(1.6))

    def test_vg_crossing_against_injection(self):
        model, measured = self.bias_loop("VG")
        self.assertLess(abs(math.log(model["unity_hz"] / measured["ugf_hz"])), math.log(1.6))


if __name__ == "__main__":
    unittest.main()
