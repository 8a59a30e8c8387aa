# Real-number model tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spectrum  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "gavra_model")
CASES = os.path.join(ROOT, "tests", "cases", "model")
STIMULUS = os.path.join(CASES, "stimulus_10m.txt")

# the model samples at the nominal instant
MODEL_WINDOW_S = (-0.25e-9, 0.25e-9)


def read_stimulus(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, value = line.split()
            values[name] = float(value)
    return values


def run_model(params, *overrides):
    """Run the model on the 10 MS/s stimulus, return its exit status, output and codes."""
    if not os.path.isfile(MODEL):
        raise AssertionError(f"{MODEL} is missing (make model)")
    with tempfile.TemporaryDirectory() as folder:
        codes_path = os.path.join(folder, "codes.txt")
        command = [MODEL, f"+params={os.path.join(CASES, params)}", f"+stimulus={STIMULUS}",
                   f"+codes={codes_path}", *overrides]
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=120)
        codes = np.loadtxt(codes_path, dtype=int) if os.path.exists(codes_path) else None
    return result.returncode, result.stdout, codes


def expected_phase_deg(stimulus):
    """Phase of the input at the first sample, as a cosine."""
    return spectrum.wrap_degrees(np.degrees(2 * np.pi * stimulus["fin_hz"] * stimulus["first_sample_s"])
                                 + stimulus["phase_deg"] - 90.0)


def ideal_codes(stimulus, ref_span_v=1.2):
    """Ideal 8-bit codes of the input at MDAC1's sampling instants."""
    instants = stimulus["first_sample_s"] + np.arange(int(stimulus["samples"])) * stimulus["period_s"]
    x = stimulus["amplitude_v"] / ref_span_v * np.sin(2 * np.pi * stimulus["fin_hz"] * instants
                                                     + np.radians(stimulus["phase_deg"]))
    return np.clip(np.floor(128 * (x + 1)), 0, 255).astype(int)


class ModelRecord(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.stimulus = read_stimulus(STIMULUS)
        status, output, cls.ideal = run_model("ideal.params")
        if status != 0:
            raise AssertionError(f"ideal model run failed:\n{output}")

    def sndr(self, codes, tolerance_db=1.0):
        return spectrum.analyse(codes, int(self.stimulus["signal_bin"]), int(self.stimulus["samples"]),
                                -0.5, expected_phase_deg(self.stimulus), self.stimulus["fs_hz"], MODEL_WINDOW_S,
                                tolerance_db=tolerance_db)

    def test_ideal_parameters_give_ideal_sndr(self):
        result = self.sndr(self.ideal)
        print(f"ideal parameters: sndr_db = {result['sndr_db']:.3f}")
        self.assertGreaterEqual(result["sndr_db"], 49.4)
        self.assertLessEqual(result["sndr_db"], 49.9)

    def test_ideal_codes_belong_to_their_sampling_instants(self):
        mismatched = np.flatnonzero(self.ideal != ideal_codes(self.stimulus))
        print(f"ideal parameters: {mismatched.size} of {self.ideal.size} codes off the ideal quantizer")
        self.assertEqual(mismatched.size, 0)

    def test_flash1_threshold_moved_by_an_eighth_is_corrected(self):
        status, output, codes = run_model("flash1_moved.params")
        self.assertEqual(status, 0, output)
        changed = np.flatnonzero(codes != self.ideal)
        print(f"FLASH1 thresholds 2 and 4 moved by 150 mV: {changed.size} codes changed")
        self.assertEqual(changed.size, 0)

    def test_gain_of_two_is_caught(self):
        status, output, codes = run_model("mdac1_gain2.params")
        self.assertEqual(status, 0, output)
        ideal = self.sndr(self.ideal)["sndr_db"]
        halved = self.sndr(codes, tolerance_db=20.0)["sndr_db"]
        print(f"MDAC1 gain 2: sndr_db = {halved:.3f} against {ideal:.3f}")
        self.assertLess(halved, ideal - 15.0)

    def test_overrides_set_record_and_bin(self):
        status, output, codes = run_model("ideal.params", "+samples=4096", "+bin=1001")
        self.assertEqual(status, 0, output)
        self.assertEqual(codes.size, 4096)
        stimulus = dict(self.stimulus, samples=4096, signal_bin=1001, fin_hz=1001 * self.stimulus["fs_hz"] / 4096)
        result = spectrum.analyse(codes, 1001, 4096, -0.5, expected_phase_deg(stimulus), stimulus["fs_hz"],
                                  MODEL_WINDOW_S)
        print(f"4096 points at bin 1001: sndr_db = {result['sndr_db']:.3f}")
        self.assertGreater(result["sndr_db"], 49.0)


class BadParameters(unittest.TestCase):

    def check_refused(self, params, message):
        status, output, codes = run_model(params)
        print(f"{params}: exit {status}")
        self.assertNotEqual(status, 0)
        self.assertIn(message, output)
        self.assertIsNone(codes)

    def test_missing_name_fails(self):
        self.check_refused("missing_name.params", "lacks flash3_th_15")

    def test_unknown_name_fails(self):
        self.check_refused("unknown_name.params", "unknown name flash4_th_1")

    def test_unparsed_line_fails(self):
        self.check_refused("unparsed_line.params", "not a name and a number")


if __name__ == "__main__":
    unittest.main()
