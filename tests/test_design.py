# ==============================================================================
# test_design.py    Sizes file, device list and emitted views
# ==============================================================================

import re
import tempfile
import unittest
from pathlib import Path

from mikbody import ddcc, emit
from mikbody.sizes import SizesError, read_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ddcc.sizes.toml"


def write(folder, text):
    path = Path(folder) / "sizes.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

class SizesTest(unittest.TestCase):

    def test_committed_sizes_read(self):
        sizes = read_sizes(SIZES)
        self.assertEqual(sizes["input"]["nf"], 2)
        self.assertEqual(sizes["origin"], "hand-chosen")

    def test_missing_file_fails(self):
        with self.assertRaises(SizesError):
            read_sizes(ROOT / "design" / "absent.toml")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SizesError):
                read_sizes(write(folder, "[input\nw = = 3\n"))

    def test_missing_group_fails(self):
        text = re.sub(r"(?ms)^\[sink\].*?(?=^\[)", "", SIZES.read_text())
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(SizesError, r"\[sink\]"):
                read_sizes(write(folder, text))

    def test_unknown_group_fails(self):
        text = SIZES.read_text() + "\n[driver]\nw = 1.0\nl = 8.0\n"
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(SizesError, "unknown groups"):
                read_sizes(write(folder, text))

    def test_zero_and_negative_sizes_fail(self):
        for value in ("0.0", "-1.0"):
            text = SIZES.read_text().replace("w  = 1.0", f"w  = {value}", 1)
            self.assertNotEqual(text, SIZES.read_text())
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(SizesError, "positive"):
                    read_sizes(write(folder, text))

    def test_fractional_finger_count_fails(self):
        text, count = re.subn(r"(?m)^(nf\s*=\s*)(\d+)$", r"\g<1>\g<2>.5", SIZES.read_text(), count=1)
        self.assertEqual(count, 1)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(SizesError, "whole"):
                read_sizes(write(folder, text))


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------

class CoreTest(unittest.TestCase):

    def setUp(self):
        self.cell = ddcc.core(read_sizes(SIZES))
        self.devices = {device.name: device for device in self.cell.devices}

    def test_ports_in_order(self):
        self.assertEqual([name for name, _ in self.cell.ports],
                         ["VDD", "VSS", "Y1", "Y2", "Y3", "X", "Z", "IREF", "IB"])

    def test_input_sides_and_feedback(self):
        # Y1 and Y3 reach bulk BA, Y2 and X reach bulk BB
        bulks = {device.pins["P"]: device.pins["M"] for device in self.cell.devices if device.name.startswith("R")}
        self.assertEqual(bulks, {"Y1": "BA", "Y3": "BA", "Y2": "BB", "X": "BB"})
        self.assertEqual({self.devices[name].pins["B"] for name in ("M1", "M2", "M5")}, {"BA"})
        self.assertEqual({self.devices[name].pins["B"] for name in ("M3", "M4", "M6")}, {"BB"})

    def test_loop_polarity(self):
        # side B (with X) feeds the mirror diode, side A drives the gain node
        self.assertEqual(self.devices["M3"].pins["D"], "DB")
        self.assertEqual(self.devices["M9"].pins, {"D": "DB", "G": "DB", "S": "VSS", "B": "VSS"})
        self.assertEqual(self.devices["M1"].pins["D"], "GN")
        self.assertEqual(self.devices["M15"].pins["G"], "GN")

    def test_inner_sources_halve_source_area(self):
        # two fingers of 12 um (inputs) and 8 um (replica), one inner source strip, 0.29 um deep
        self.assertAlmostEqual(self.devices["M1"].params["as"], 3.48)
        self.assertAlmostEqual(self.devices["M1"].params["ad"], 6.96)
        self.assertAlmostEqual(self.devices["M5"].params["as"], 2.32)
        self.assertAlmostEqual(self.devices["M5"].params["ad"], 4.64)

    def test_no_multiplier_on_any_device(self):
        for device in self.cell.devices:
            self.assertNotIn("m", {key.lower() for key in device.params}, device.name)

    def test_miller_capacitor_top_plate_on_gain_node(self):
        self.assertEqual(self.devices["CC"].pins, {"c0": "GN", "c1": "X"})

    def test_bias_bench_share_follows_the_sizes(self):
        # the supply rises by the halves' width over the replica's per unit of IB
        widths = {name: self.devices[name].params["W"] for name in ("M1", "M2", "M3", "M4", "M5", "M6")}
        share = sum(widths.values()) / (widths["M5"] + widths["M6"])
        bench = (ROOT / "benches" / "bias.sp").read_text()
        self.assertAlmostEqual(float(re.search(r"(?m)^let share = (\S+)", bench).group(1)), share)

    def test_pull_down_of_vg_is_driven_by_the_loop(self):
        self.assertEqual(self.devices["MA3"].pins["G"], "NA")
        self.assertEqual(self.devices["MAD"].pins, {"D": "NA", "G": "IB", "S": "VSS", "B": "VSS"})
        self.assertEqual(self.devices["MFP"].pins["G"], "VGP")


# ------------------------------------------------------------------------------
# Emitted views
# ------------------------------------------------------------------------------

class EmitTest(unittest.TestCase):

    def test_committed_views_are_current(self):
        with tempfile.TemporaryDirectory() as folder:
            emit.emit(SIZES, Path(folder) / "xschem", Path(folder) / "layout")
            for built, committed in (("xschem/ddcc.sch", "xschem/ddcc.sch"), ("xschem/ddcc.sym", "xschem/ddcc.sym"),
                                     ("layout/sizes.tcl", "layout/sizes.tcl")):
                self.assertEqual((Path(folder) / built).read_text(), (ROOT / committed).read_text(), committed)

    def test_tcl_sizes_name_every_size(self):
        text = emit.tcl_sizes(read_sizes(SIZES), "design/ddcc.sizes.toml")
        self.assertIn("set size(mibd.resistor_l) 2000", text)
        self.assertIn("set size(input.nf) 2", text)
        self.assertNotIn("origin", text)
