# Tests of the simulation-time sum of a sign-off run

import os
import sys
import tempfile
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import run_minutes  # noqa: E402


def make_run(folder, log, minutes):
    """A run folder whose log was written the given minutes after its command file.

    The times lie an hour ahead, after the files' creation, so that the command
    file's time is the start.
    """
    base = time.time() + 3600.0
    os.makedirs(folder, exist_ok=True)
    cmd = os.path.join(folder, log + ".cmd")
    out = os.path.join(folder, log)
    for path in (cmd, out):
        with open(path, "w") as handle:
            handle.write("run\n")
    os.utime(cmd, (base, base))
    os.utime(out, (base + 60.0 * minutes, base + 60.0 * minutes))


class RunMinutes(unittest.TestCase):
    def test_deck_and_command_runs_add_up(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(os.path.join(top, "spec", "amp", "tt"), "run.log", 2.0)
            make_run(os.path.join(top, "spec", "adc10", "tt"), "command.log", 5.0)
            found = dict(run_minutes.run_minutes(top))
            self.assertEqual(len(found), 2)
            self.assertAlmostEqual(sum(found.values()), 7.0, places=6)

    def test_fault_wrapper_is_not_counted_twice(self):
        # A fault's own sign-off run waits for the runs below it.
        with tempfile.TemporaryDirectory() as top:
            fault = os.path.join(top, "faults", "planted")
            make_run(fault, "run.log", 4.0)
            make_run(os.path.join(fault, "run", "spec", "comp_offset", "tt_sample_1"), "run.log", 1.5)
            make_run(os.path.join(fault, "run", "spec", "comp_offset", "tt_sample_2"), "run.log", 1.5)
            found = dict(run_minutes.run_minutes(top))
            self.assertEqual(len(found), 2)
            self.assertAlmostEqual(sum(found.values()), 3.0, places=6)

    def test_fault_without_runs_below_is_counted(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(os.path.join(top, "faults", "layout"), "run.log", 0.5)
            found = dict(run_minutes.run_minutes(top))
            self.assertAlmostEqual(sum(found.values()), 0.5, places=6)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as top:
            self.assertEqual(run_minutes.main(["run_minutes.py", top]), 1)


if __name__ == "__main__":
    unittest.main()
