# ==============================================================================
# test_design.py    Sizes file, device list and emitted views
# ==============================================================================

import re
import tomllib
import subprocess
import sys
import tempfile
import tkinter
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
        self.assertEqual(sizes["origin"], "mikbody size")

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
            text, count = re.subn(r"(?m)^(w\s*=\s*)1\.0$", rf"\g<1>{value}", SIZES.read_text(), count=1)
            self.assertEqual(count, 1)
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
        # two fingers, one inner source strip and two outer drain strips, 0.29 um deep
        for name in ("M1", "M5", "MBP", "MFP"):
            device = self.devices[name]
            finger = device.params["W"] / device.params["nf"]
            self.assertEqual(device.params["nf"], 2, name)
            self.assertAlmostEqual(device.params["as"], finger * 0.29, msg=name)
            self.assertAlmostEqual(device.params["ad"], 2 * finger * 0.29, msg=name)
        # the sources of M17 and M18 sit on the inner strips of an even count
        device = self.devices["M17"]
        finger, fingers = device.params["W"] / device.params["nf"], device.params["nf"]
        self.assertEqual(fingers % 2, 0)
        self.assertAlmostEqual(device.params["as"], fingers // 2 * finger * 0.29)

    def test_no_multiplier_on_any_device(self):
        for device in self.cell.devices:
            self.assertNotIn("m", {key.lower() for key in device.params}, device.name)

    def test_miller_capacitor_top_plate_on_gain_node(self):
        self.assertEqual(self.devices["CC"].pins, {"c0": "GN", "c1": "X"})

    def test_bias_bench_share_follows_the_sizes(self):
        # the supply rises by the halves' current over the replica's per unit of IB
        share = tomllib.loads((ROOT / "design" / "ddcc.sizes.toml").read_text())["predicted"]["tt"]["bias_share"]
        bench = (ROOT / "benches" / "bias.sp").read_text()
        self.assertAlmostEqual(float(re.search(r"(?m)^let share = (\S+)", bench).group(1)), share, places=5)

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
            emit.emit(SIZES, Path(folder) / "xschem", Path(folder) / "layout", Path(folder) / "benches")
            decks = [f"benches/{path.name}" for path in sorted((ROOT / "benches" / "src").glob("*.sp"))]
            self.assertEqual(len(decks), 8)
            for view in ["xschem/ddcc.sch", "xschem/ddcc.sym", "layout/devices.tcl"] + decks:
                self.assertEqual((Path(folder) / view).read_text(), (ROOT / view).read_text(), view)

    def test_missing_or_garbled_sizes_stop_emit(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = write(folder, "[input\nw = = 3\n")
            for sizes in (Path(folder) / "absent.toml", garbled):
                out = Path(folder) / "views"
                result = subprocess.run([sys.executable, "-m", "mikbody", "emit", "--sizes", str(sizes),
                                         "--schematic-dir", str(out), "--layout-dir", str(out),
                                         "--bench-dir", str(out)],
                                        cwd=ROOT, capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, 1, result.stderr)
                self.assertRegex(result.stderr, rf"^mikbody emit: {re.escape(str(sizes))}: ")
                self.assertFalse(out.exists())


# ------------------------------------------------------------------------------
# Layout device table
# ------------------------------------------------------------------------------

def read_table(text):
    # the table is sourced as the layout script sources it
    interpreter = tkinter.Tcl()
    interpreter.eval(text)
    devices = {}
    for name in interpreter.splitlist(interpreter.eval("dict keys $devices")):
        fields = interpreter.splitlist(interpreter.eval(f"dict get $devices {name}"))
        entry = dict(zip(fields[::2], fields[1::2]))
        pins = interpreter.splitlist(entry.pop("pins"))
        entry["pins"] = dict(zip(pins[::2], pins[1::2]))
        devices[name] = entry
    return devices


class DeviceTableTest(unittest.TestCase):

    def setUp(self):
        self.cell = ddcc.core(read_sizes(SIZES))
        self.text = emit.tcl_devices(self.cell, "design/ddcc.sizes.toml")
        self.table = read_table(self.text)

    def test_every_device_in_list_order(self):
        self.assertEqual(list(self.table), [device.name for device in self.cell.devices])

    def test_kinds_nets_and_sizes_read_back(self):
        for device in self.cell.devices:
            entry, params = self.table[device.name], device.params
            self.assertEqual(entry["kind"], device.kind, device.name)
            self.assertEqual(entry["pins"], device.pins, device.name)
            if "nf" in params:
                read = (float(entry["w"]), float(entry["finger"]), float(entry["l"]), int(entry["nf"]))
                self.assertEqual(read, (params["W"], params["W"] / params["nf"], params["L"], params["nf"]),
                                 device.name)
            else:
                read = {key: float(entry[key.lower()]) for key in ("W", "L") if key.lower() in entry}
                self.assertEqual(read, {key: params[key] for key in ("W", "L") if key in params}, device.name)

    def test_z_side_keeps_its_trim(self):
        sizes = read_sizes(ROOT / "design" / "ddcc.sizes.toml")
        self.assertAlmostEqual(float(self.table["M16"]["finger"]), sizes["xstage"]["w_z"], places=6)
        self.assertAlmostEqual(float(self.table["M18"]["w"]), sizes["source"]["w_z"] * sizes["source"]["nf"], places=6)

    def test_header_names_the_command(self):
        self.assertIn("# Generated from design/ddcc.sizes.toml by: python3 -m mikbody emit", self.text)
