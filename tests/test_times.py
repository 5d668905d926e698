# ==============================================================================
# test_times.py    Bench run times from run folders
# ==============================================================================

import os
import tempfile
import unittest
from pathlib import Path

from benches import times


def make_run(folder, bench, point, seconds, finished=True):
    run = Path(folder) / bench / point
    run.mkdir(parents=True)
    command = run / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000, 1000))
    if finished:
        log = run / "run.log"
        log.write_text("done\n")
        os.utime(log, (1000 + seconds, 1000 + seconds))


class TimesTest(unittest.TestCase):

    def test_longest_run_in_both_orders(self):
        for first, second in ((5, 40), (40, 5)):
            with tempfile.TemporaryDirectory() as folder:
                make_run(folder, "psrr", "ff_hot", first)
                make_run(folder, "psrr", "tt", second)
                runs = times.run_times(folder)["psrr"]
                point, longest = max(runs, key=lambda run: run[1])
                self.assertEqual(longest, 40)
                self.assertEqual(point, "ff_hot" if first == 40 else "tt")
                self.assertIn("45.0", times.report(times.run_times(folder)))

    def test_unfinished_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, "op", "tt", 1, finished=False)
            with self.assertRaisesRegex(ValueError, "did not finish"):
                times.run_times(folder)

    def test_empty_or_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "no bench runs"):
                times.run_times(folder)
            self.assertEqual(times.main(["times.py", str(Path(folder) / "absent")]), 1)
