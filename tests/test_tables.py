# ==============================================================================
# test_tables.py    Table sweep, raw files, cache, passives and lookup
# ==============================================================================

import io
import json
import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mikbody import kit, tables

ROOT = Path(__file__).resolve().parents[1]
TT = kit.Corner("tt", "tt", 27.0, 0.5)
SS = kit.Corner("ss_cold", "ss", 0.0, 0.5, "high", "high")

# Two widths, one length and three points on each bias axis: six ngspice
# points a quantity, small enough to sweep in a test
TINY = {
    "pfet": tables.Grid((4.0, 25.0), (1.0,), (0.1, 0.15, 0.2), (0.05, 0.3), (-0.1, 0.0, 0.1)),
    "nfet": tables.Grid((2.0, 20.0), (2.0,), (0.1, 0.15, 0.2), (0.05, 0.3), (-0.1, 0.0, 0.1)),
}


def direct_op(folder, device, width, length, vgs, vds, vsb):
    # The table device alone at one bias point, printed by an op run of its own
    sign = -1 if device == "pfet" else 1
    areas = tables.drawn_areas(width)
    names = ("id", "gm", "gmbs", "gds", "cgg", "capbs", "ibs")
    text = "\n".join([
        "* one point of the table device",
        kit.model_header(kit.kit_path(), TT),
        f"XW0 d g 0 b {tables.DEVICES[device]} L={length:g} W={2 * width:g} nf=2 "
        f"ad={areas['ad']:.6g} as={areas['as']:.6g} pd={areas['pd']:.6g} ps={areas['ps']:.6g}",
        f"VG g 0 {sign * vgs:g}", f"VD d 0 {sign * vds:g}", f"VB b 0 {-sign * vsb:g}",
        ".control", "op",
        *[f"print {tables.probe(device, 0, name)}" for name in names],
        ".endc", ".end", ""])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    output = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300).stdout
    values = {}
    for name in names:
        match = re.search(rf"\[{name}\]\s*=\s*(\S+)", output)
        if not match:
            raise AssertionError(f"the op run printed no {name}:\n{output[-2000:]}")
        values[name] = float(match.group(1))
    return values


# ------------------------------------------------------------------------------
# Sweep against a second simulation
# ------------------------------------------------------------------------------

class SweepTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.progress = io.StringIO()
        cls.written = tables.sweep(kit.kit_path(), [TT], cls.folder, grids=TINY, progress=cls.progress, jobs=2)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def table(self, device):
        return tables.load(self.written[(device, tables.table_corner(TT).name)])

    def test_both_devices_written_and_progress_reported(self):
        name = tables.table_corner(TT).name
        self.assertEqual(sorted(self.written), [("nfet", name), ("pfet", name)])
        self.assertIn("tables: 2 of 2 ngspice runs", self.progress.getvalue())
        self.assertFalse((self.folder / "runs" / self.written[("pfet", tables.table_corner(TT).name)].stem).exists())

    def test_cached_tables_not_swept_again(self):
        self.assertEqual(tables.sweep(kit.kit_path(), [TT], self.folder, grids=TINY, progress=None), {})

    def test_table_point_matches_direct_op(self):
        # one point off the middle of each axis, in forward and reverse bulk bias
        for device, width, length, vgs, vds, vsb in [("pfet", 25.0, 1.0, 0.15, 0.3, -0.1),
                                                     ("pfet", 4.0, 1.0, 0.2, 0.05, 0.1),
                                                     ("nfet", 20.0, 2.0, 0.1, 0.3, 0.1)]:
            with self.subTest(device=device, width=width, vsb=vsb):
                direct = direct_op(self.folder / "op" / f"{device}{width:g}{vsb:g}", device, width, length,
                                   vgs, vds, vsb)
                table = self.table(device)
                for name, quantity in [("id", "id"), ("gm", "gm"), ("gmbs", "gmbs"), ("gds", "gds"),
                                       ("cgg", "cgg"), ("capbs", "capbs"), ("ibs", "ibs")]:
                    value = table.at(quantity, width, length, vgs, vds, vsb)
                    expected = abs(direct[name]) if name in ("id", "gm", "gmbs", "gds") else direct[name]
                    self.assertAlmostEqual(value, expected, delta=1e-5 * abs(expected) + 1e-21, msg=name)

    def test_subthreshold_slopes_against_hand_values(self):
        # gm/ID lies below 1/UT and above 1/(2 UT); gmb/gm is n - 1, between 0.1 and 0.6
        thermal = kit_thermal_voltage(27.0)
        for device, width, length in [("pfet", 25.0, 1.0), ("nfet", 20.0, 2.0)]:
            with self.subTest(device=device):
                table = self.table(device)
                current = table.at("id", width, length, 0.1, 0.3, 0.0)
                gm_id = table.at("gm", width, length, 0.1, 0.3, 0.0) / current
                gmb_gm = table.at("gmbs", width, length, 0.1, 0.3, 0.0) / table.at("gm", width, length, 0.1, 0.3, 0.0)
                self.assertLess(gm_id, 1 / thermal)
                self.assertGreater(gm_id, 0.5 / thermal)
                self.assertTrue(0.1 < gmb_gm < 0.6, gmb_gm)
                # the slope of the swept current itself: d ln ID / d VGS over the grid step
                lower = table.at("id", width, length, 0.1, 0.3, 0.0)
                upper = table.at("id", width, length, 0.15, 0.3, 0.0)
                slope = math.log(upper / lower) / 0.05
                self.assertAlmostEqual(slope, gm_id, delta=0.15 * gm_id)

    def test_current_rises_with_gate_and_forward_bulk_bias(self):
        for device, width, length in [("pfet", 4.0, 1.0), ("nfet", 2.0, 2.0)]:
            table = self.table(device)
            low, high = table.at("id", width, length, 0.1, 0.3, 0.0), table.at("id", width, length, 0.2, 0.3, 0.0)
            reverse, forward = (table.at("id", width, length, 0.15, 0.3, vsb) for vsb in (0.1, -0.1))
            self.assertLess(low, high, device)
            self.assertLess(reverse, forward, device)

    def test_vgs_for_inverts_the_current(self):
        table = self.table("nfet")
        current = table.at("id", 20.0, 2.0, 0.15, 0.3, 0.0)
        self.assertAlmostEqual(table.vgs_for(current, 20.0, 2.0, 0.3, 0.0), 0.15, places=6)
        with self.assertRaisesRegex(tables.TableError, "outside"):
            table.vgs_for(current * 1e6, 20.0, 2.0, 0.3, 0.0)


def kit_thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


# ------------------------------------------------------------------------------
# Failures of the sweep
# ------------------------------------------------------------------------------

class FailureTest(unittest.TestCase):

    def test_made_up_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = tables.deck(kit.model_header(kit.kit_path(), TT), "nfet", TINY["nfet"], 2.0)
            text = text.replace(tables.DEVICES["nfet"], "nokit__nfet_01v8_lvt")
            with self.assertRaisesRegex(tables.TableError, "ngspice failed"):
                tables.run_ngspice(Path(folder) / "run", text)

    def test_made_up_kit_fails(self):
        with self.assertRaisesRegex(kit.KitError, "nokit"):
            tables.sweep(kit.kit_path("nokit"), [TT], "unused", grids=TINY, progress=None)


class RawTest(unittest.TestCase):

    def write(self, folder, header, body):
        path = Path(folder) / "vds0.raw"
        path.write_bytes(header.encode() + b"Binary:\n" + body)
        return path

    def header(self, count=2, points=3, flags="real"):
        return (f"Title: test\nPlotname: DC transfer characteristic\nFlags: {flags}\n"
                f"No. Variables: {count}\nNo. Points: {points}\nVariables:\n"
                "\t0\tv(v-sweep)\tvoltage\n\t1\tv(b)\tvoltage\n")

    def test_well_formed_raw_read(self):
        with tempfile.TemporaryDirectory() as folder:
            values = np.arange(6, dtype="<f8")
            data = tables.read_raw(self.write(folder, self.header(), values.tobytes()))
            self.assertEqual(list(data["v(b)"]), [1.0, 3.0, 5.0])

    def test_garbled_raw_fails(self):
        cases = [("text", "Title: x\nNo. Variables: 2\n", b""),
                 ("short body", self.header(), np.zeros(5).tobytes()),
                 ("complex", self.header(flags="complex"), np.zeros(6).tobytes()),
                 ("count", self.header(count=3), np.zeros(9).tobytes()),
                 ("no count", "Title: x\nFlags: real\nVariables:\n\t0\tv(b)\tvoltage\n", b"")]
        for name, header, body in cases:
            with self.subTest(case=name), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "vds0.raw"
                if name == "text":
                    path.write_text(header)
                else:
                    self.write(folder, header, body)
                with self.assertRaises(tables.TableError):
                    tables.read_raw(path)

    def test_missing_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(tables.TableError):
            tables.collect(folder, "nfet", TINY["nfet"])


# ------------------------------------------------------------------------------
# Cache and stored tables
# ------------------------------------------------------------------------------

class CacheTest(unittest.TestCase):

    def test_key_follows_kit_process_temperature_device_and_grid(self):
        path = kit.kit_path()
        first = tables.cache_key(path, TT, "nfet", TINY["nfet"])
        self.assertEqual(first, tables.cache_key(path, TT, "nfet", TINY["nfet"]))
        other_grid = tables.Grid((2.0, 20.0), (2.0,), (0.1, 0.15, 0.2), (0.05, 0.31), (-0.1, 0.0, 0.1))
        for key in [tables.cache_key(path, SS, "nfet", TINY["nfet"]),
                    tables.cache_key(path, kit.Corner("tt", "tt", 0.0, 0.5), "nfet", TINY["nfet"]),
                    tables.cache_key(path, TT, "pfet", TINY["nfet"]),
                    tables.cache_key(path, TT, "pgate", TINY["nfet"]),
                    tables.cache_key(path, TT, "nfet", other_grid),
                    tables.cache_key(Path("/nokit"), TT, "nfet", TINY["nfet"])]:
            self.assertNotEqual(first, key)

    def test_key_ignores_supply_passives_and_name(self):
        # a crossing at another supply or with swapped passives shares the corner's transistor tables
        path = kit.kit_path()
        first = tables.cache_key(path, TT, "nfet", TINY["nfet"])
        for corner in (kit.Corner("tt_low_vdd", "tt", 27.0, 0.475), kit.Corner("tt", "tt", 27, 0.5, "high", "high")):
            self.assertEqual(tables.cache_key(path, corner, "nfet", TINY["nfet"]), first)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(tables.TableError, "missing, run mikbody tables first"):
                tables.load_all(kit.kit_path(), [TT], folder, grids=TINY)
            with self.assertRaisesRegex(tables.TableError, "missing"):
                tables.load_passives(folder, kit.kit_path(), TT)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nfet_tt_0.npz"
            path.write_bytes(b"PK\x03\x04 not a table")
            with self.assertRaisesRegex(tables.TableError, "cannot be read"):
                tables.load(path)

    def test_table_with_a_nan_fails(self):
        grid = TINY["nfet"]
        shape = (len(grid.widths), len(grid.lengths), len(grid.vds), len(grid.vsb), len(grid.vgs))
        arrays = {quantity: np.ones(shape, dtype=np.float32) for quantity in tables.QUANTITIES}
        arrays["gm"][0, 0, 0, 0, 0] = np.nan
        meta = json.dumps({"device": "nfet", "corner": TT.__dict__, "grid": grid.key()})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nfet_tt_0.npz"
            np.savez(path, meta=np.array(meta), **arrays)
            with self.assertRaisesRegex(tables.TableError, "gm has shape"):
                tables.load(path)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

class LookupTest(unittest.TestCase):

    def table(self):
        # id = exp(10 vgs) exactly, so the logarithmic interpolation is exact
        grid = TINY["nfet"]
        shape = (len(grid.widths), len(grid.lengths), len(grid.vds), len(grid.vsb), len(grid.vgs))
        arrays = {quantity: np.ones(shape) for quantity in tables.QUANTITIES}
        arrays["id"] = np.broadcast_to(np.exp(10 * np.array(grid.vgs)), shape).copy()
        arrays["cgg"] = np.broadcast_to(np.array(grid.vsb)[:, None], shape).copy()
        return tables.Table("nfet", "tt", grid, arrays)

    def test_logarithmic_and_linear_interpolation(self):
        table = self.table()
        self.assertAlmostEqual(table.at("id", 2.0, 2.0, 0.125, 0.1, 0.0), math.exp(1.25), places=9)
        self.assertAlmostEqual(table.at("cgg", 2.0, 2.0, 0.125, 0.1, -0.05), -0.05, places=12)

    def test_off_grid_size_or_bias_fails(self):
        table = self.table()
        with self.assertRaisesRegex(tables.TableError, "not on the table grid"):
            table.at("id", 3.0, 2.0, 0.15, 0.1, 0.0)
        with self.assertRaisesRegex(tables.TableError, "vgs = 0.25 lies outside"):
            table.at("id", 2.0, 2.0, 0.25, 0.1, 0.0)
        with self.assertRaisesRegex(tables.TableError, "vsb = -0.11 lies outside"):
            table.at("id", 2.0, 2.0, 0.15, 0.1, -0.11)
        with self.assertRaisesRegex(tables.TableError, "no quantity"):
            table.at("beta", 2.0, 2.0, 0.15, 0.1, 0.0)


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

class PassivesTest(unittest.TestCase):

    def test_fit_recovers_a_hand_model(self):
        # head 150 ohm and 5 kohm/um; 2 fF/um2 and 0.1 fF/um of perimeter
        values = {"resistance0": 150 + 5e3 * 100, "resistance1": 150 + 5e3 * 2000,
                  "capacitance0": 2e-15 * 100 + 0.1e-15 * 40, "capacitance1": 2e-15 * 1600 + 0.1e-15 * 160}
        fit = tables.fit_passives(values)
        self.assertAlmostEqual(fit["resistor_head_ohm"], 150, places=6)
        self.assertAlmostEqual(fit["resistor_ohm_per_um"], 5e3, places=6)
        self.assertAlmostEqual(fit["capacitor_f_per_um2"] / 2e-15, 1.0, places=9)
        self.assertAlmostEqual(fit["capacitor_f_per_um"] / 0.1e-15, 1.0, places=9)
        self.assertAlmostEqual(tables.resistance(fit, 1000), 150 + 5e6, places=3)
        self.assertAlmostEqual(tables.capacitance(fit, 10, 20) / (2e-15 * 200 + 0.1e-15 * 60), 1.0, places=9)

    def test_kit_passives_against_sheet_values(self):
        # 2000 ohm per square over the 0.35 um drawn width, less the width the kit
        # takes off; the MIM capacitor near 2 fF/um2
        with tempfile.TemporaryDirectory() as folder:
            tables.sweep_passives(kit.kit_path(), [TT], folder)
            passives = tables.load_passives(folder, kit.kit_path(), TT)
        self.assertTrue(2000 / 0.35 < passives["resistor_ohm_per_um"] < 2000 / 0.25, passives)
        self.assertTrue(1.8e-15 < passives["capacitor_f_per_um2"] < 2.2e-15, passives)

    def test_garbled_missing_or_negative_print_fails(self):
        names = ["resistance0", "capacitance0"]
        for text, words in [("resistance0 = 1e3\n", "printed no capacitance0"),
                            ("resistance0 = 1e3\ncapacitance0 = nan(ind)\n", "cannot read"),
                            ("resistance0 = -1e3\ncapacitance0 = 1e-12\n", "not a positive number")]:
            with self.subTest(text=text), self.assertRaisesRegex(tables.TableError, words):
                tables.read_printed(text, names, "sweep.log")


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

class ProgressTest(unittest.TestCase):

    def test_a_line_per_tenth_in_a_log(self):
        stream = io.StringIO()
        for done in range(1, 61):
            tables.report(stream, done, 60)
        lines = stream.getvalue().splitlines()
        self.assertEqual(len(lines), 10)
        self.assertEqual(lines[-1], "tables: 60 of 60 ngspice runs")


class GateWellTest(unittest.TestCase):
    """The pgate kind against the plain PMOS table with its well moved to the gate."""

    def test_well_on_the_gate(self):
        grids = {"pfet": TINY["pfet"],
                 "pgate": tables.Grid((4.0,), (1.0,), (0.1, 0.15, 0.2), (0.05, 0.3), (-0.025, 0.0, 0.025))}
        with tempfile.TemporaryDirectory() as folder:
            written = tables.sweep(kit.kit_path(), [TT], folder, grids=grids, progress=None, jobs=2)
            name = tables.table_corner(TT).name
            plain, gate = (tables.load(written[(device, name)]) for device in ("pfet", "pgate"))
        # at VSG = 0.1 V the plain table's well sits 0.1 V below the source, on the gate
        for quantity in ("id", "gmbs"):
            self.assertAlmostEqual(gate.at(quantity, 4.0, 1.0, 0.1, 0.3, 0.0) / plain.at(quantity, 4.0, 1.0, 0.1, 0.3, -0.1),
                                   1.0, delta=0.01)
        transconductance = plain.at("gm", 4.0, 1.0, 0.1, 0.3, -0.1) + plain.at("gmbs", 4.0, 1.0, 0.1, 0.3, -0.1)
        self.assertAlmostEqual(gate.at("gm", 4.0, 1.0, 0.1, 0.3, 0.0) / transconductance, 1.0, delta=0.01)
        self.assertLess(gate.at("cgg", 4.0, 1.0, 0.1, 0.3, 0.0), plain.at("cgg", 4.0, 1.0, 0.1, 0.3, -0.1))


if __name__ == "__main__":
    unittest.main()
