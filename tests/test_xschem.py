# ==============================================================================
# test_xschem.py    Schematic writer, xschem netlist and model load
# ==============================================================================

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from mikbody.circuit import Cell, Device
from mikbody.xschem import XschemError, netlist, parse_attributes, read_objects, write_schematic, write_symbol

MODEL_LIBRARY  = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
DIFFUSION_EDGE = 0.29
AREA_SCALE     = 1e-12

# Node order of the kit subcircuits, as xschem takes it from the symbol pins
PIN_ORDER = {
    "pfet_01v8_lvt":     ["D", "G", "S", "B"],
    "nfet_01v8_lvt":     ["D", "G", "S", "B"],
    "cap_mim_m3_1":      ["c0", "c1"],
    "res_xhigh_po_0p35": ["M", "P", "B"],
}
MOS_KINDS = {"pfet_01v8_lvt", "nfet_01v8_lvt"}


def mirror_cell() -> Cell:
    return Cell(
        name="mirror",
        ports=[("vdd", "inout"), ("vin", "in"), ("out", "out"), ("vss", "inout")],
        devices=[
            Device("MP1", "pfet_01v8_lvt", {"D": "bias", "G": "bias", "S": "vdd", "B": "vdd"},
                   {"W": 4, "L": 1, "nf": 2}),
            Device("MP2", "pfet_01v8_lvt", {"D": "out", "G": "bias", "S": "vdd", "B": "vdd"},
                   {"W": 8, "L": 1, "nf": 4}),
            Device("MN1", "nfet_01v8_lvt", {"D": "bias", "G": "vin", "S": "vss", "B": "vss"},
                   {"W": 2, "L": 0.5, "nf": 1}),
            Device("C1", "cap_mim_m3_1", {"c0": "out", "c1": "vss"},
                   {"W": 10, "L": 10}),
            Device("R1", "res_xhigh_po_0p35", {"P": "out", "M": "vss", "B": "vss"},
                   {"L": 20}),
        ],
    )


def junction_geometry(width: float, fingers: int) -> dict[str, float]:
    finger_width = width / fingers
    return {
        "ad": int((fingers + 1) / 2) * finger_width * DIFFUSION_EDGE,
        "as": int((fingers + 2) / 2) * finger_width * DIFFUSION_EDGE,
        "pd": 2 * int((fingers + 1) / 2) * (finger_width + DIFFUSION_EDGE),
        "ps": 2 * int((fingers + 2) / 2) * (finger_width + DIFFUSION_EDGE),
    }


def read_netlist(path: Path) -> tuple[list[str], dict[str, tuple[list[str], str, dict[str, str]]]]:
    text = re.sub(r"\n\+", " ", path.read_text())
    ports = []
    instances = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            ports = tokens[2:]
        elif tokens[0][0] in "Xx":
            model_index = next(index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
            params = dict(token.split("=", 1) for token in tokens[model_index + 1:])
            instances[tokens[0]] = (tokens[1:model_index], tokens[model_index], params)
    return ports, instances


class XschemWriterTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.scratch.name)
        cls.cell = mirror_cell()
        cls.schematic = write_schematic(cls.cell, cls.folder / "mirror.sch")
        cls.netlist = netlist(cls.schematic, cls.folder / "netlist")
        cls.ports, cls.instances = read_netlist(cls.netlist)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    # --------------------------------------------------------------------------
    # Schematic and netlist
    # --------------------------------------------------------------------------

    def test_schematic_says_generated(self):
        lines = self.schematic.read_text().splitlines()
        self.assertEqual(lines[0], "v {xschem version=3.4.5 file_version=1.2")
        self.assertTrue(lines[1].startswith("* Generated"), lines[1])

    def test_subckt_ports_in_cell_order(self):
        self.assertEqual(self.ports, [name for name, _ in self.cell.ports])

    def test_devices_carry_sizes_and_nets(self):
        self.assertEqual(len(self.instances), len(self.cell.devices))
        for device in self.cell.devices:
            with self.subTest(device=device.name):
                nodes, model, params = self.instances[f"X{device.name}"]
                self.assertEqual(model, f"sky130_fd_pr__{device.kind}")
                self.assertEqual(nodes, [device.pins[pin] for pin in PIN_ORDER[device.kind]])
                for key, value in device.params.items():
                    self.assertAlmostEqual(float(params[key]), float(value), places=9, msg=key)
                if device.kind in MOS_KINDS:
                    expected = junction_geometry(device.params["W"], device.params["nf"])
                    for key, value in expected.items():
                        self.assertAlmostEqual(float(params[key]), value, places=9, msg=key)

    def test_symbol_keeps_port_order(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            schematic = write_schematic(self.cell, folder / "mirror.sch")
            symbol = write_symbol(self.cell, folder / "mirror.sym")
            pins = [
                parse_attributes(fields[5])["name"]
                for tag, fields in read_objects(symbol.read_text())
                if tag == "B" and fields[0] == "5"
            ]
            self.assertEqual(pins, [name for name, _ in self.cell.ports])

            # xschem takes the port order from a symbol of the same name
            ports, _ = read_netlist(netlist(schematic, folder))
            self.assertEqual(ports, pins)

    # --------------------------------------------------------------------------
    # Failures
    # --------------------------------------------------------------------------

    def test_missing_kit_symbol_raises(self):
        cell = Cell("nokit", [("d", "inout")], [
            Device("M1", "nokit_fet", {"D": "d", "G": "d", "S": "d", "B": "d"}, {"W": 1, "L": 1, "nf": 1}),
        ])
        with self.assertRaises(FileNotFoundError):
            write_schematic(cell, self.folder / "nokit.sch")

    def test_unknown_parameter_raises(self):
        cell = Cell("badparam", [("a", "inout")], [
            Device("R1", "res_xhigh_po_0p35", {"P": "a", "M": "a", "B": "a"}, {"W": 1, "L": 1}),
        ])
        with self.assertRaises(ValueError):
            write_schematic(cell, self.folder / "badparam.sch")

    def test_xschem_failure_raises(self):
        with self.assertRaises(XschemError):
            netlist(self.folder / "absent.sch", self.folder / "absent")

    # --------------------------------------------------------------------------
    # Model load
    # --------------------------------------------------------------------------

    def test_netlist_loads_in_ngspice(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
            deck = "\n".join([
                "* mirror model load",
                f".lib {MODEL_LIBRARY} tt",
                f".include {self.netlist}",
                "Vdd vdd 0 0.5",
                "Vin vin 0 0.5",
                "Vss vss 0 0",
                "X1 vdd vin out vss mirror",
                ".control",
                "op",
                "print v(out) @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[as]",
                ".endc",
                ".end",
            ])
            (folder / "load.cir").write_text(deck + "\n")
            result = subprocess.run(
                ["ngspice", "-b", "load.cir"], cwd=folder, capture_output=True, text=True,
                timeout=300, stdin=subprocess.DEVNULL,
            )

        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertNotRegex(output, re.compile("error", re.IGNORECASE))
        self.assertRegex(output, r"v\(out\) = [-+0-9.e]+")

        # drawn source area of MP1 reaches the model in m2
        area = re.search(r"\[as\] = ([-+0-9.e]+)", output)
        self.assertIsNotNone(area, output)
        expected = junction_geometry(4, 2)["as"] * AREA_SCALE
        self.assertAlmostEqual(float(area.group(1)) / expected, 1.0, places=6)


if __name__ == "__main__":
    unittest.main()
