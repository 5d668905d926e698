# ==============================================================================
# test_stimulus.py    Common bench stimulus and the decks written from it
# ==============================================================================

import contextlib
import io
import re
import tempfile
import unittest
from pathlib import Path

from mikbody import cli, ddcc, emit, kit, stimulus
from mikbody.sizes import read_sizes

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "benches" / "src"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
FIXTURE_SIZES = ROOT / "tests" / "cases" / "altered" / "ddcc.sizes.toml"
SHARE_CASES = ROOT / "tests" / "cases" / "emit"

# element, and its nodes and value in the nominal stimulus
NOMINAL = {
    "VDD":  "vdd 0 {vdd}",
    "VY1":  "y1 0 0.25",
    "VY2":  "y2 0 0.25",
    "VY3":  "y3 0 0.25",
    "VZ":   "z 0 0.25",
    "CL":   "x 0 10p",
    "IB":   "ib 0 {(16+code)*8n/32}",
    "IREF": "0 iref 8n",
    "XD":   "vdd 0 y1 y2 y3 x z iref ib ddcc",
}


def elements(text):
    """Each SPICE line of text, comments and blank lines left out, as its words."""
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def write(folder, text, name="bench.sp"):
    path = Path(folder) / name
    path.write_text(text)
    return path


BODY = """* test bench of the ddcc conveyor
* ==============================================================================
* bench.sp    Bench for the emit tests
* ==============================================================================

{marker}

.control
op
.endc
.end
"""


# ------------------------------------------------------------------------------
# Common lines
# ------------------------------------------------------------------------------

class LinesTest(unittest.TestCase):

    def test_each_common_value_once(self):
        words = elements(stimulus.lines())
        self.assertEqual([line[0] for line in words], [".option", ".param"] + list(NOMINAL))
        self.assertEqual(words[0], [".option", "rshunt=1e12", "itl1=500", "itl2=500"])
        self.assertEqual(words[1], [".param", "code=16"])
        for line in words[2:]:
            self.assertEqual(" ".join(line[1:]), NOMINAL[line[0]], line[0])

    def test_instance_follows_the_port_order(self):
        instance = elements(stimulus.lines())[-1]
        self.assertEqual(instance[1:-1], [name.lower() if name != "VSS" else "0" for name, _ in ddcc.PORTS])

    def test_variations(self):
        words = {line[0]: line[1:] for line in elements(stimulus.lines(
            code=31, supply=0.5, ripple="10m 100", vss="vss", ac_input="y2", reference_from_supply=True,
            drive_x=True, ports=("t1", "t2")))}
        self.assertEqual(words[".param"], ["code=31"])
        self.assertEqual(words["VDD"], ["vdd", "0", "sin(0.5", "10m", "100)"])
        self.assertEqual(words["VY2"], ["y2", "0", "dc", "0.25", "ac", "1"])
        self.assertEqual(words["VY1"], ["y1", "0", "0.25"])
        self.assertEqual(words["IB"][:2], ["ib", "vss"])
        self.assertEqual(words["IREF"], ["vss", "iref", "8n"])
        self.assertEqual(words["IREFV"], ["vdd", "iref", "0"])
        self.assertEqual(words["IX"], ["0", "x", "0"])
        self.assertEqual(words["XD"], "vdd vss y1 y2 y3 x z iref ib t1 t2 ddcc".split())

    def test_ac_source_only_on_a_y_input(self):
        with self.assertRaisesRegex(ValueError, "y1, y2 or y3"):
            stimulus.lines(ac_input="x")

    def test_values_follow_the_dac(self):
        self.assertEqual(stimulus.values(), {"vy": "0.25", "vz": "0.25", "iref": "8n", "ib_step": "0.25n",
                                             "ib_lowest": "4.25n", "ib_highest": "11.75n"})

    def test_nominal_supply_is_that_of_every_corner(self):
        self.assertEqual({corner.vdd for corner in kit.read_corners(LIMITS)}, {stimulus.NOMINAL_SUPPLY})


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def test_every_deck_holds_the_common_lines_once(self):
        for path in sorted(SOURCES.glob("*.sp")):
            text = (ROOT / "benches" / path.name).read_text()
            words = elements(text)
            for name in NOMINAL:
                self.assertEqual([line[0] for line in words].count(name), 1, f"{path.name}: {name}")
            self.assertEqual([line[0] for line in words].count(".param"), 1, path.name)
            self.assertIn(f"* Generated from benches/src/{path.name} by: python3 -m mikbody emit", text)

    def test_no_body_retypes_a_common_value(self):
        common = [r"\b0\.25\b", r"\b8n\b", r"\b10p\b", r"\.param\s+code", r"\{vdd\}", r"\(16\+code\)"]
        for path in sorted(SOURCES.glob("*.sp")):
            for line in elements(path.read_text()):
                self.assertNotIn(line[0].upper(), NOMINAL, f"{path.name}: {' '.join(line)}")
                for pattern in common:
                    self.assertNotRegex(" ".join(line), pattern, path.name)

    def test_deck_is_the_body_with_the_stimulus_spliced_in(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = emit.bench_deck(write(folder, BODY.format(marker="*@stimulus drive_x")))
        lines = deck.splitlines()
        self.assertEqual(lines[:4], BODY.splitlines()[:4])
        self.assertEqual(lines[4], "* Generated from benches/src/bench.sp by: python3 -m mikbody emit")
        self.assertIn(stimulus.lines(drive_x=True), deck)
        self.assertTrue(deck.endswith(".control\nop\n.endc\n.end\n"))

    def test_body_names_common_values(self):
        body = BODY.format(marker="*@stimulus").replace("op\n", "op\nalter iref dc = {{iref}}\n")
        with tempfile.TemporaryDirectory() as folder:
            deck = emit.bench_deck(write(folder, body))
        self.assertIn("alter iref dc = 8n\n", deck)

    def test_marker_options_from_quoted_words(self):
        marker = '*@stimulus ripple="10m 100" vss=vss reference_from_supply'
        with tempfile.TemporaryDirectory() as folder:
            deck = emit.bench_deck(write(folder, BODY.format(marker=marker)))
        self.assertIn(stimulus.lines(ripple="10m 100", vss="vss", reference_from_supply=True), deck)

    def test_faulty_bodies_fail(self):
        cases = {
            "": "needs one",
            "*@stimulus\n*@stimulus": "has 2",
            "*@stimulus drive": "not 'drive'",
            "*@stimulus vss": "not 'vss'",
            "*@stimulus\n* {{vx}}": "names no common value vx",
            '*@stimulus ripple="10m': "No closing quotation",
        }
        for marker, message in cases.items():
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(emit.EmitError, re.escape(message), msg=marker):
                    emit.bench_deck(write(folder, BODY.format(marker=marker)))

    def test_empty_source_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(emit.EmitError, "no bench deck"):
                emit.bench_decks(Path(folder))


# ------------------------------------------------------------------------------
# Conditions of another design file
# ------------------------------------------------------------------------------

CONDITIONS = """[conditions]
input_v      = 0.25
z_v          = 0.25
load_pf      = {load}
iref_na      = 8
code         = 16
lowest_code  = 1
highest_code = 31
dac_offset   = 16
dac_steps    = 32
"""


class DesignTest(unittest.TestCase):

    def emitted(self, folder, load):
        design = write(folder, CONDITIONS.format(load=load), f"design_{load}.toml")
        out = Path(folder) / f"load_{load}"
        with contextlib.redirect_stdout(io.StringIO()):
            status = cli.main(["emit", "--sizes", str(FIXTURE_SIZES), "--design", str(design),
                               "--schematic-dir", str(out / "xschem"),
                               "--layout-dir", str(out / "layout"), "--bench-dir", str(out / "benches")])
        self.assertEqual(status, 0)
        return {path.name: path.read_text() for path in sorted((out / "benches").glob("*.sp"))}

    def test_load_of_the_design_file_reaches_every_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            nominal, heavy = self.emitted(folder, 10), self.emitted(folder, 20)
        self.assertEqual(sorted(nominal), sorted(path.name for path in SOURCES.glob("*.sp")))
        for name, text in nominal.items():
            lines, others = text.split("\n"), heavy[name].split("\n")
            self.assertEqual(len(lines), len(others), name)
            differing = [(line, other) for line, other in zip(lines, others) if line != other]
            self.assertEqual(differing, [("CL    x     0  10p", "CL    x     0  20p")], name)

    def test_unreadable_design_file_stops_emit(self):
        with tempfile.TemporaryDirectory() as folder:
            design = write(folder, CONDITIONS.format(load=0), "design.toml")
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                status = cli.main(["emit", "--sizes", str(FIXTURE_SIZES), "--design", str(design),
                                   "--schematic-dir", folder, "--layout-dir", folder, "--bench-dir", folder])
        self.assertEqual(status, 1)
        self.assertIn("load_pf must be positive", errors.getvalue())


# ------------------------------------------------------------------------------
# Values of the sizes
# ------------------------------------------------------------------------------

class ShareTest(unittest.TestCase):

    def emitted_share(self, folder, sizes):
        out = Path(folder) / sizes.stem
        with contextlib.redirect_stdout(io.StringIO()):
            status = cli.main(["emit", "--sizes", str(sizes), "--schematic-dir", str(out / "xschem"),
                               "--layout-dir", str(out / "layout"), "--bench-dir", str(out / "benches")])
        self.assertEqual(status, 0)
        return re.findall(r"(?m)^let share = (\S+)$", (out / "benches" / "bias.sp").read_text())

    def test_bias_share_follows_the_sizes_file(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, share in (("share_4", ["4"]), ("share_2.5", ["2.5"])):
                with self.subTest(sizes=name):
                    self.assertEqual(self.emitted_share(folder, SHARE_CASES / f"{name}.sizes.toml"), share)

    def test_share_is_the_sizes_files_prediction(self):
        self.assertEqual(stimulus.bias_share(SHARE_CASES / "share_2.5.sizes.toml"), 2.5)
        self.assertNotIn("bias_share", stimulus.values())
        self.assertEqual(stimulus.values(share=2.5)["bias_share"], "2.5")

    def test_share_without_sizes_or_record_fails(self):
        body = BODY.format(marker="*@stimulus").replace("op\n", "op\nlet share = {{bias_share}}\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(emit.EmitError, "names no common value bias_share"):
                emit.bench_deck(write(folder, body))
            text = (SHARE_CASES / "share_4.sizes.toml").read_text()
            stale = write(folder, text.split("# the sizing's figure")[0], "stale.sizes.toml")
            with self.assertRaisesRegex(ValueError, "no \\[predicted.tt\\] bias_share"):
                stimulus.bias_share(stale)
            garbled = write(folder, text.replace("bias_share = 4.0", "bias_share = 0.5"), "garbled.sizes.toml")
            with self.assertRaisesRegex(ValueError, "not a number above 1"):
                stimulus.bias_share(garbled)
