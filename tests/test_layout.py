# ==============================================================================
# test_layout.py    Layout script against the device table
# ==============================================================================

import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from mikbody import ddcc, emit
from mikbody.circuit import Device
from mikbody.sizes import read_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "ddcc.sizes.toml"
SCRIPTS = ("ddcc.tcl", "lib.tcl", "lib_extra.tcl")


def draw(cell):
    """Output of the layout script on the table of cell, and whether it wrote a GDS."""
    if shutil.which("magic") is None:
        raise AssertionError("magic is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

    # a copy of the scripts, so that the GDS lands in the copy's build folder
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "layout").mkdir()
        for script in SCRIPTS:
            shutil.copy(ROOT / "layout" / script, Path(folder) / "layout" / script)
        table = Path(folder) / "devices.tcl"
        table.write_text(emit.tcl_devices(cell, "design/ddcc.sizes.toml"))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/ddcc.tcl"],
                                cwd=folder, env={**os.environ, "MIKBODY_DEVICES": str(table)},
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
        return result.stdout + result.stderr, (Path(folder) / "build" / "gds" / "ddcc.gds").is_file()


def resized(**groups):
    """The committed core with some size groups changed."""
    sizes = read_sizes(SIZES)
    for group, values in groups.items():
        sizes[group].update(values)
    return ddcc.core(sizes)


def device(cell, name):
    return next(device for device in cell.devices if device.name == name)


class LayoutTableTest(unittest.TestCase):

    def setUp(self):
        self.cell = ddcc.core(read_sizes(SIZES))

    def test_committed_core_is_drawn(self):
        output, written = draw(self.cell)
        self.assertTrue(written, output[-2000:])
        self.assertIn("ddcc: Magic DRC errors 0", output)

    def test_device_the_layout_leaves_out_fails(self):
        self.cell.devices.append(Device("MX1", "nfet_01v8_lvt", {"D": "X", "G": "GN", "S": "VSS", "B": "VSS"},
                                        {"W": 1.0, "L": 8.0, "nf": 1}))
        output, written = draw(self.cell)
        self.assertIn("in the device table but never placed by the layout: MX1", output)
        self.assertFalse(written)

    def test_device_missing_from_the_table_fails(self):
        self.cell.devices = [device for device in self.cell.devices if device.name != "MBE"]
        output, written = draw(self.cell)
        self.assertIn("placed by the layout but missing from the device table: MBE", output)
        self.assertFalse(written)

    def test_net_the_layout_cannot_draw_fails(self):
        # the array's gates run on the VG bus
        device(self.cell, "M3").pins["G"] = "VGP"
        output, written = draw(self.cell)
        self.assertIn("the layout ties G of M3 to VG, the device table to VGP", output)
        self.assertFalse(written)

    def test_well_off_its_stack_net_fails(self):
        # MBF shares the rings of the EB stack
        device(self.cell, "MBF").pins["B"] = "VGP"
        output, written = draw(self.cell)
        self.assertIn("the layout ties B of MBF to EB, the device table to VGP", output)
        self.assertFalse(written)

    def test_ring_on_a_net_of_no_pin_is_drawn(self):
        # MAF then carries nothing on EA but its ring
        device(self.cell, "MAF").pins["G"] = "VG"
        output, written = draw(self.cell)
        self.assertTrue(written, output[-2000:])
        self.assertIn("ddcc: Magic DRC errors 0", output)


class LayoutSizesTest(unittest.TestCase):

    def test_narrow_sources_and_long_excess_mirror_are_drawn(self):
        # a Z finger of 2.015 um, which the generator draws 2.02 um wide
        cell = resized(source={"w": 2.0, "w_z": 2.015, "l": 4.0, "nf": 8},
                       excess_b={"w": 1.0, "l": 20.0}, fixed={"w": 1.0, "l": 4.0})
        output, written = draw(cell)
        self.assertTrue(written, output[-2000:])
        self.assertIn("ddcc: Magic DRC errors 0", output)

    def test_short_inner_sources_are_drawn(self):
        output, written = draw(resized(source={"w": 4.0, "w_z": 4.03, "l": 4.0, "nf": 4},
                                       fixed={"w": 1.0, "l": 4.0}))
        self.assertTrue(written, output[-2000:])
        self.assertIn("ddcc: Magic DRC errors 0", output)

    def test_two_finger_source_of_2_um_is_drawn(self):
        output, written = draw(resized(source={"w": 4.0, "w_z": 4.03, "l": 2.0, "nf": 2}))
        self.assertTrue(written, output[-2000:])
        self.assertIn("ddcc: Magic DRC errors 0", output)

    def test_two_finger_source_of_1_um_fails(self):
        # M18, in the upper tier, has no room for its source pin
        output, written = draw(resized(source={"w": 4.0, "w_z": 4.03, "l": 1.0, "nf": 2}))
        self.assertIn("no source strip of M18 keeps 1 um from its drain and gate pins", output)
        self.assertFalse(written)

    def test_odd_source_fingers_fail(self):
        output, written = draw(resized(source={"w": 8.0, "w_z": 8.06, "l": 8.0, "nf": 9}))
        self.assertIn("M17 draws its sources on the inner strips of a well on VGP, "
                      "which takes an even finger count, not 9", output)
        self.assertFalse(written)

    def test_odd_fingers_of_an_upper_tier_fail(self):
        cell = resized()
        device(cell, "MFP").params.update({"W": 3.0, "nf": 3})
        output, written = draw(cell)
        self.assertIn("MFP draws its sources on the inner strips of a well on VGP, "
                      "which takes an even finger count, not 3", output)
        self.assertFalse(written)
