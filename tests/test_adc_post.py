# Whole-converter post script on synthetic run folders

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from test_spectrum import fitted_sndr_db  # noqa: E402
from test_replay import write_decisions  # noqa: E402

POST = os.path.join(os.path.dirname(__file__), "..", "tb", "adc_post.py")

FS = 10e6
SAMPLES = 128
BIN = 13
LATENCY = 3
SETTLE = 8
OFFSET = 47.75e-9
PHASE_DEG = 20.0
AMPLITUDE = 10 ** (-0.5 / 20)


def sampled_codes():
    """Ideal 8-bit codes of the bench's input at each sampling instant."""
    period = 1 / FS
    fin = BIN * FS / SAMPLES
    instants = SETTLE * period + OFFSET + np.arange(SAMPLES + LATENCY + 2) * period
    x = AMPLITUDE * np.sin(2 * np.pi * fin * instants + np.radians(PHASE_DEG))
    return np.clip(np.floor(128 * (x + 1)), 0, 255)


def write_run(folder, late=0, truncate=False, stimulus_nan=False, record_nan=False):
    """Write stimulus.txt and decisions.txt as the whole-converter deck does."""
    period = 1 / FS
    fin = BIN * FS / SAMPLES
    stimulus = {
        "fs_hz": FS, "cycle_start_s": SETTLE * period, "fin_hz": fin,
        "first_sample_s": SETTLE * period + OFFSET, "period_s": period,
        "latency": LATENCY, "samples": SAMPLES, "signal_bin": BIN, "phase_deg": PHASE_DEG,
        "vddl_v": 1.2,
    }
    if stimulus_nan:
        stimulus["fin_hz"] = float("nan")
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        for name, value in stimulus.items():
            handle.write(f"{name} {value!r}\n")

    # decisions that the logic turns into the ideal codes, late by whole periods
    codes = sampled_codes()
    write_decisions(folder, np.concatenate([np.repeat(codes[:1], late), codes])[:SAMPLES + LATENCY])
    path = os.path.join(folder, "decisions.txt")
    lines = open(path).read().splitlines()
    if truncate:
        lines = lines[: len(lines) * 3 // 4]
    if record_nan:
        fields = lines[len(lines) // 2].split()
        fields[3] = "nan"
        lines[len(lines) // 2] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return codes[:SAMPLES]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder, MPLBACKEND="Agg")
    return subprocess.run([sys.executable, POST], capture_output=True, text=True, env=environment)


class RunFolder(unittest.TestCase):

    def test_good_run_gives_fitted_sndr(self):
        with tempfile.TemporaryDirectory() as folder:
            codes = write_run(folder)
            print("post script on a good synthetic run")
            done = run_post(folder)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            self.assertTrue(os.path.exists(os.path.join(folder, "spectrum.png")))
        line = [text for text in done.stdout.splitlines() if text.startswith("sndr_db = ")]
        self.assertEqual(len(line), 1, done.stdout)
        printed = float(line[0].split("=")[1])
        fitted = fitted_sndr_db(codes, BIN)
        print(f"sndr_db = {printed:.3f}, fitted {fitted:.3f}")
        self.assertLess(abs(printed - fitted), 0.01)

    def check_refused(self, reason, **fault):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, **fault)
            print(f"post script on a synthetic run with {fault}")
            done = run_post(folder)
        self.assertEqual(done.returncode, 1, done.stdout)
        self.assertNotIn("sndr_db", done.stdout)
        self.assertIn(reason, done.stdout)

    def test_one_sample_late_is_refused(self):
        self.check_refused("phase", late=1)

    def test_truncated_run_is_refused(self):
        self.check_refused("record ends", truncate=True)

    def test_nan_in_stimulus_is_refused(self):
        self.check_refused("not a number", stimulus_nan=True)

    def test_nan_in_record_is_refused(self):
        self.check_refused("not a number", record_nan=True)


if __name__ == "__main__":
    unittest.main(verbosity=2)
