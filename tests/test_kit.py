# ==============================================================================
# test_kit.py    Kit paths, corners, model headers and mismatch coefficients
# ==============================================================================

import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from mikbody import kit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
CASES = ROOT / "tests" / "cases" / "tables"


# ------------------------------------------------------------------------------
# Kit path
# ------------------------------------------------------------------------------

class KitPathTest(unittest.TestCase):

    def test_installed_kit_found(self):
        path = kit.kit_path("sky130A")
        self.assertTrue((kit.combined(path) / "continuous" / "models_fet.spice").is_file())

    def test_made_up_kit_fails(self):
        with self.assertRaisesRegex(kit.KitError, "kit nokit"):
            kit.kit_path("nokit")

    def test_made_up_kit_from_environment_fails(self):
        with mock.patch.dict(os.environ, {"PDK": "nokit"}):
            with self.assertRaisesRegex(kit.KitError, "kit nokit"):
                kit.kit_path()

    def test_empty_pdk_root_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            with self.assertRaisesRegex(kit.KitError, "no combined ngspice models"):
                kit.kit_path("sky130A")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

class CornerTest(unittest.TestCase):

    def test_committed_corners(self):
        corners = {corner.name: corner for corner in kit.read_corners(LIMITS)}
        self.assertEqual(sorted(corners), ["ff_hot", "ss_cold", "tt"])
        self.assertEqual((corners["ss_cold"].process, corners["ss_cold"].temp), ("ss", 0.0))
        self.assertEqual((corners["ff_hot"].process, corners["ff_hot"].temp), ("ff", 75.0))
        self.assertEqual(corners["tt"].vdd, 0.5)

    def test_broken_limits_fail(self):
        for case, words in [("garbled", "garbled.limits.toml"), ("missing_temp", "incomplete"),
                            ("no_corner", "no \\[\\[corner\\]\\] entries"), ("scalar_corner", "corner"),
                            ("unknown_passives", "unknown passives"), ("unknown_process", "unknown process")]:
            with self.subTest(case=case), self.assertRaisesRegex(kit.KitError, words):
                kit.read_corners(CASES / f"{case}.limits.toml")

    def test_missing_limits_fail(self):
        with self.assertRaises(kit.KitError):
            kit.read_corners(CASES / "absent.limits.toml")

    def test_find_corner(self):
        corners = kit.read_corners(LIMITS)
        self.assertEqual(kit.find_corner(corners, "ss_cold").process, "ss")
        with self.assertRaisesRegex(kit.KitError, "no corner 'sf_hot'"):
            kit.find_corner(corners, "sf_hot")


# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

class HeaderTest(unittest.TestCase):

    def test_header_names_the_corner_files(self):
        corner = kit.Corner("ss_cold", "ss", -40.0, 0.5, "high", "low")
        header = kit.model_header(kit.kit_path(), corner)
        self.assertIn("parameters_fet_ss.spice", header)
        self.assertIn("parameters_res_high.spice", header)
        self.assertIn("parameters_cap_low.spice", header)
        self.assertIn("res_high__cap_low.spice", header)
        self.assertIn("corners/ss.spice", header)
        self.assertTrue(header.rstrip().endswith(".temp -40"))
        self.assertIn(".param MC_MM_SWITCH=0", header)

    def test_kit_without_corner_files_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(kit.KitError, "lacks model files for corner tt"):
                kit.model_header(Path(folder), kit.Corner("tt", "tt", 27.0, 0.5))


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

class MismatchTest(unittest.TestCase):

    def write_kit(self, folder, text):
        source = Path(folder) / "libs.tech" / "combined" / "continuous"
        source.mkdir(parents=True)
        (source / "models_global.spice").write_text(text)
        return Path(folder)

    def test_kit_coefficients(self):
        # the values of the kit's global model file, as read with sed
        self.assertAlmostEqual(kit.mismatch_coefficient(kit.kit_path(), "sky130_fd_pr__pfet_01v8_lvt"), 0.01089, places=6)
        self.assertAlmostEqual(kit.mismatch_coefficient(kit.kit_path(), "sky130_fd_pr__nfet_01v8_lvt"), 0.005456, places=7)

    def test_continuation_line_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write_kit(folder, ".param\n+ sw_mm_vth0_nfet_01v8_lvt = 0.0051\n")
            self.assertEqual(kit.mismatch_coefficient(path, "nfet_01v8_lvt"), 0.0051)

    def test_missing_garbled_or_negative_coefficient_fails(self):
        for text, words in [(".param sw_mm_vth0_pfet_01v8 = 0.01\n", "has no"),
                            (".param sw_mm_vth0_nfet_01v8_lvt = {0.01*x}\n", "cannot read"),
                            (".param sw_mm_vth0_nfet_01v8_lvt = -0.01\n", "not positive")]:
            with self.subTest(text=text), tempfile.TemporaryDirectory() as folder:
                path = self.write_kit(folder, text)
                with self.assertRaisesRegex(kit.KitError, words):
                    kit.mismatch_coefficient(path, "nfet_01v8_lvt")

    def test_missing_global_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(kit.KitError):
            kit.mismatch_coefficient(Path(folder), "nfet_01v8_lvt")

    def test_kit_resistor(self):
        path = kit.kit_path()
        self.assertEqual(kit.resistor_body(path, "sky130_fd_pr__res_xhigh_po_0p35"), ("sky130_fd_pr__res_xhigh_po", 0.35))
        self.assertAlmostEqual(kit.resistor_mismatch_coefficient(path, "sky130_fd_pr__res_xhigh_po"), 0.0464, places=6)

    def test_missing_or_garbled_resistor_fails(self):
        for text, words in [("", "no subcircuit"),
                            (".subckt res_0p35 r0 r1 sub l=1\nr0 r0 r1 1k\n.ends res_0p35\n", "fixed width"),
                            (".subckt res_0p35 r0 r1 sub l=1\nx0 r0 r1 sub res l=l w=wide\n.ends res_0p35\n",
                             "cannot read the width")]:
            with self.subTest(words=words), tempfile.TemporaryDirectory() as folder:
                rescap = Path(folder) / "libs.tech" / "combined" / "rescap"
                rescap.mkdir(parents=True)
                (rescap / "res.spice").write_text(text)
                with self.assertRaisesRegex(kit.KitError, words):
                    kit.resistor_body(Path(folder), "res_0p35")


if __name__ == "__main__":
    unittest.main()
