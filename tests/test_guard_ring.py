# ==============================================================================
# test_guard_ring.py    Guard ring check on small built layouts
# ==============================================================================

import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from rules import guard_ring
from tests.cases import guard_ring_cases as cases

SCRIPT = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"


def square_ring(size, width):
    region = db.Region(db.Box(0, 0, size, size)) - db.Region(
        db.Box(width, width, size - width, size - width))
    return next(region.merged().each())


# ------------------------------------------------------------------------------
# Rule parts
# ------------------------------------------------------------------------------

class RulePartsTest(unittest.TestCase):

    def test_longest_stretch_between_contacts(self):
        stretch, where = guard_ring.longest_stretch(100, [(0, 10), (40, 50), (60, 90)])
        self.assertEqual((stretch, where), (30, 10))

    def test_longest_stretch_wraps_around_loop(self):
        stretch, where = guard_ring.longest_stretch(100, [(20, 30), (40, 60)])
        self.assertEqual((stretch, where), (60, 60))

    def test_longest_stretch_without_contacts_is_whole_loop(self):
        self.assertEqual(guard_ring.longest_stretch(100, [])[0], 100)

    def test_enclosing_rings_needs_box_inside_hole(self):
        tap = db.Region(square_ring(10000, 500))
        self.assertEqual(len(guard_ring.enclosing_rings(tap, db.Box(1000, 1000, 9000, 9000))), 1)
        self.assertEqual(guard_ring.enclosing_rings(tap, db.Box(1000, 1000, 9600, 9000)), [])

    def test_enclosing_rings_open_ring(self):
        tap = db.Region(square_ring(10000, 500)) - db.Region(db.Box(9500, 4000, 10000, 4180))
        self.assertEqual(guard_ring.enclosing_rings(tap, db.Box(1000, 1000, 9000, 9000)), [])

    def test_type_fault(self):
        ring = square_ring(10000, 500)
        cover = db.Region(db.Box(-200, -200, 10200, 10200))
        empty = db.Region()
        self.assertIsNone(guard_ring.type_fault(ring, empty, cover, empty))
        self.assertIn("nwell", guard_ring.type_fault(ring, cover, cover, empty))
        self.assertIn("psdm", guard_ring.type_fault(ring, empty, empty, empty))
        self.assertIn("nsdm", guard_ring.type_fault(ring, empty, cover, cover))

    def test_ring_width(self):
        self.assertEqual(guard_ring.ring_width(square_ring(10000, 410)), 410)

    def test_contact_intervals_on_inner_edge(self):
        ring = square_ring(10000, 500)
        contacts = db.Region(db.Box(5000, 165, 5170, 335))
        loop, intervals = guard_ring.contact_intervals(ring, 0, contacts)
        self.assertEqual(loop, 4 * 9000)
        self.assertEqual(len(intervals), 1)
        start, end = intervals[0]
        self.assertAlmostEqual(end - start, 170)


# ------------------------------------------------------------------------------
# Layout cases
# ------------------------------------------------------------------------------

class GuardRingCasesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_rule(self, build, *options):
        path = build(self.folder.name)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = guard_ring.main([str(path), *options])
        return code, output.getvalue(), errors.getvalue()

    def assert_pass(self, build, *options):
        code, output, errors = self.run_rule(build, *options)
        self.assertEqual(code, 0, errors)
        self.assertRegex(output, r"^guard_ring = pass: ring of \d+ contacts, [\d.]+ um wide, "
                                 r"encloses ddcc_inpair\n$")
        self.assertEqual(errors, "")
        return output

    def assert_fail(self, build, reason):
        code, output, errors = self.run_rule(build)
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")
        self.assertEqual(len(errors.splitlines()), 1, errors)
        self.assertTrue(errors.startswith("guard_ring = fail: "), errors)
        self.assertIn(reason, errors)

    def test_closed_ring_passes(self):
        output = self.assert_pass(cases.closed_ring)
        self.assertIn("0.41 um wide", output)

    def test_ring_with_gap_fails(self):
        self.assert_fail(cases.gap_ring, "no closed tap ring")

    def test_ring_short_of_pair_fails(self):
        self.assert_fail(cases.short_ring, "no closed tap ring")

    def test_long_stretch_without_contacts_fails(self):
        self.assert_fail(cases.long_bare_ring, "runs 12.00 um without a contact")

    def test_stretch_under_limit_passes(self):
        self.assert_pass(cases.short_bare_ring)

    def test_ring_without_contacts_fails(self):
        self.assert_fail(cases.bare_ring, "no licon1 contacts")

    def test_nested_turned_pair_passes(self):
        self.assert_pass(cases.nested_pair)

    def test_missing_pair_cell_fails(self):
        self.assert_fail(cases.missing_pair, "pair cell ddcc_inpair is not in the layout")

    def test_unplaced_pair_cell_fails(self):
        self.assert_fail(cases.unplaced_pair, "has no instance in ddcc")

    def test_missing_top_cell_fails(self):
        code, _, errors = self.run_rule(cases.closed_ring, "--top", "ddcc_top")
        self.assertEqual(code, 1)
        self.assertIn("top cell ddcc_top is not in the layout", errors)

    def test_missing_file_fails(self):
        self.assert_fail(cases.missing_file, "no GDS file")

    def test_garbage_file_fails(self):
        self.assert_fail(cases.garbage_file, "cannot read")

    def test_ring_in_nwell_fails(self):
        self.assert_fail(cases.nwell_ring, "n-type")

    def test_ring_with_nsdm_fails(self):
        self.assert_fail(cases.nsdm_ring, "psdm")

    def test_second_pair_outside_ring_fails(self):
        self.assert_fail(cases.two_pairs, "encloses ddcc_inpair at (30, 0; 44, 4) um")

    def test_first_pair_outside_ring_fails(self):
        self.assert_fail(lambda folder: cases.two_pairs(folder, outside_first=True),
                         "encloses ddcc_inpair at (30, 0; 44, 4) um")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class CommandLineTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_script(self, path):
        command = [sys.executable, str(SCRIPT), str(path), "--top", "ddcc", "--cell", "ddcc_inpair"]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    def test_pass_exits_zero(self):
        result = self.run_script(cases.closed_ring(self.folder.name))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(result.stdout.startswith("guard_ring = pass: "))

    def test_fail_exits_nonzero_with_one_line(self):
        result = self.run_script(cases.gap_ring(self.folder.name))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.splitlines()), 1)


if __name__ == "__main__":
    unittest.main()
