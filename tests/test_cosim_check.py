# Comparison of the co-simulated codes with the replay

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_adc_post import FS, LATENCY, SETTLE, write_run  # noqa: E402

CHECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb", "cosim_check.py")


def write_cosim(folder, codes, moved=None):
    """cosim_code.txt as wrdata writes the code node: each code from 11 ns after its clock edge."""
    period = 1 / FS
    codes = np.array(codes)
    if moved is not None:
        codes[moved] = codes[moved] + 1
    rows = [(0.0, 0.0)]
    for n, code in enumerate(codes):
        change = (SETTLE + n + LATENCY) * period + 11e-9
        rows += [(change - 1e-9, rows[-1][1]), (change, code)]
    rows.append((rows[-1][0] + period, rows[-1][1]))
    np.savetxt(os.path.join(folder, "cosim_code.txt"), np.array(rows))


def run_check(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder, MPLBACKEND="Agg")
    return subprocess.run([sys.executable, CHECK], capture_output=True, text=True, env=environment)


class CosimCheck(unittest.TestCase):

    def test_same_codes_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            codes = write_run(folder)
            write_cosim(folder, codes)
            print("comparison of equal codes")
            done = run_check(folder)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("compared_codes = 128", done.stdout)
        self.assertIn("code_mismatches = 0", done.stdout)

    def test_one_moved_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            codes = write_run(folder)
            write_cosim(folder, codes, moved=40)
            print("comparison with one code moved by one LSB")
            done = run_check(folder)
        self.assertEqual(done.returncode, 1, done.stdout)
        self.assertIn("code_mismatches = 1", done.stdout)
        self.assertIn("sample 40:", done.stdout)

    def test_missing_cosim_codes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            print("comparison without cosim_code.txt")
            done = run_check(folder)
        self.assertEqual(done.returncode, 1, done.stdout)
        self.assertIn("comparison failed", done.stdout)
        self.assertNotIn("code_mismatches", done.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
