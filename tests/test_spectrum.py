# Spectrum measurement tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spectrum  # noqa: E402

SAMPLES = 128
BIN = 13


def ideal_codes(amplitude_dbfs=0.0, sign=1.0, phase=0.0, signal_bin=BIN, shift=0):
    """Codes of the converter's ideal transfer, floor(128 (x + 1)), for a sine."""
    k = np.arange(SAMPLES) + shift
    amplitude = 10 ** (amplitude_dbfs / 20) * (1 - 1e-9)
    x = sign * amplitude * np.sin(2 * np.pi * signal_bin * k / SAMPLES + phase)
    return np.clip(np.floor(128 * (x + 1)), 0, 255)


def fitted_sndr_db(codes, signal_bin):
    """SNDR from a least-squares sine fit at the known frequency, without an FFT."""
    k = np.arange(len(codes))
    angle = 2 * np.pi * signal_bin * k / len(codes)
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    weights, _, _, _ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    return 10 * np.log10((weights[1] ** 2 + weights[2] ** 2) / 2 / np.mean(residual ** 2))


class IdealRecord(unittest.TestCase):

    def test_full_scale_gives_ideal_sndr(self):
        print("ideal 8-bit sine, full scale, 128 samples")
        result = spectrum.analyse(ideal_codes(), BIN, SAMPLES, 0.0, -90.0)
        print(f"sndr_db = {result['sndr_db']:.3f}")
        self.assertAlmostEqual(result["sndr_db"], 49.9, delta=0.2)

    def test_known_spur_sets_sndr_and_sfdr(self):
        k = np.arange(SAMPLES)
        codes = 127.5 + 100 * np.cos(2 * np.pi * BIN * k / SAMPLES) \
            + 1 * np.cos(2 * np.pi * 5 * k / SAMPLES)
        result = spectrum.analyse(codes, BIN, SAMPLES, 20 * np.log10(100 / 128), 0.0)
        self.assertAlmostEqual(result["sndr_db"], 40.0, places=6)
        self.assertAlmostEqual(result["sfdr_db"], 40.0, places=6)

    def test_largest_spur_in_either_order(self):
        k = np.arange(SAMPLES)
        base = 127.5 + 100 * np.cos(2 * np.pi * BIN * k / SAMPLES)
        for big, small in ((3, 40), (40, 3)):
            codes = base + 2 * np.cos(2 * np.pi * big * k / SAMPLES) \
                + 0.5 * np.cos(2 * np.pi * small * k / SAMPLES)
            result = spectrum.analyse(codes, BIN, SAMPLES, 20 * np.log10(100 / 128), 0.0)
            self.assertEqual(result["spur_bin"], big)
            self.assertAlmostEqual(result["sfdr_db"], 20 * np.log10(100 / 2), places=6)


class FittedRecord(unittest.TestCase):

    def test_sndr_matches_fit_at_both_rates(self):
        for signal_bin in (13, 51):
            codes = ideal_codes(-0.5, signal_bin=signal_bin)
            result = spectrum.analyse(codes, signal_bin, SAMPLES, -0.5, -90.0)
            fitted = fitted_sndr_db(codes, signal_bin)
            print(f"bin {signal_bin}: sndr_db = {result['sndr_db']:.4f}, fitted {fitted:.4f}")
            self.assertLess(abs(result["sndr_db"] - fitted), 0.01)

    def test_nyquist_tone_counts_once(self):
        k = np.arange(SAMPLES)
        codes = 127.5 + 100 * np.cos(2 * np.pi * BIN * k / SAMPLES) + 10 * (-1.0) ** k
        result = spectrum.analyse(codes, BIN, SAMPLES, 20 * np.log10(100 / 128), 0.0)
        fitted = fitted_sndr_db(codes, BIN)
        print(f"Nyquist tone 20 dB down: sndr_db = {result['sndr_db']:.4f}, fitted {fitted:.4f}")
        self.assertLess(abs(result["sndr_db"] - fitted), 0.01)
        self.assertAlmostEqual(result["sndr_db"], 10 * np.log10(100 ** 2 / 2 / 10 ** 2), places=6)


class WrongRecord(unittest.TestCase):

    def test_one_sample_shift_is_caught_at_both_rates(self):
        for signal_bin in (13, 51):
            spectrum.analyse(ideal_codes(-0.5, signal_bin=signal_bin), signal_bin, SAMPLES, -0.5, -90.0)
            for shift in (1, -1):
                with self.assertRaisesRegex(spectrum.RecordError, "phase"):
                    spectrum.analyse(ideal_codes(-0.5, signal_bin=signal_bin, shift=shift),
                                     signal_bin, SAMPLES, -0.5, -90.0)

    def test_every_shift_is_caught(self):
        for shift in range(1, SAMPLES):
            with self.assertRaisesRegex(spectrum.RecordError, "phase"):
                spectrum.analyse(ideal_codes(-0.5, signal_bin=51, shift=shift), 51, SAMPLES, -0.5, -90.0)

    def test_two_db_amplitude_error_is_caught(self):
        for error in (2.0, -2.0):
            with self.assertRaisesRegex(spectrum.RecordError, "amplitude"):
                spectrum.analyse(ideal_codes(-0.5 - 2.0), BIN, SAMPLES, -0.5 - 2.0 + error, -90.0)

    def test_bin_sharing_a_factor_is_refused(self):
        for signal_bin in (12, 16, 52):
            with self.assertRaisesRegex(spectrum.RecordError, "coprime"):
                spectrum.analyse(ideal_codes(-0.5, signal_bin=signal_bin), signal_bin, SAMPLES, -0.5, -90.0)

    def test_nan_is_refused(self):
        codes = ideal_codes(-0.5)
        codes[40] = np.nan
        with self.assertRaisesRegex(spectrum.RecordError, "not a number"):
            spectrum.analyse(codes, BIN, SAMPLES, -0.5, -90.0)
        for dbfs, phase in ((np.nan, -90.0), (-0.5, np.nan)):
            with self.assertRaisesRegex(spectrum.RecordError, "not a number"):
                spectrum.analyse(ideal_codes(-0.5), BIN, SAMPLES, dbfs, phase)

    def test_swapped_sign_is_caught(self):
        with self.assertRaisesRegex(spectrum.RecordError, "phase"):
            spectrum.analyse(ideal_codes(-0.5, sign=-1.0), BIN, SAMPLES, -0.5, -90.0)

    def test_halved_amplitude_is_caught(self):
        spectrum.analyse(ideal_codes(-0.5), BIN, SAMPLES, -0.5, -90.0)
        with self.assertRaisesRegex(spectrum.RecordError, "amplitude"):
            spectrum.analyse(ideal_codes(-0.5 - 20 * np.log10(2)), BIN, SAMPLES, -0.5, -90.0)

    def test_truncated_record_fails(self):
        with self.assertRaisesRegex(spectrum.RecordError, "expected 128 codes"):
            spectrum.analyse(ideal_codes()[:-1], BIN, SAMPLES, 0.0, -90.0)


class CommandLine(unittest.TestCase):

    def run_command(self, path):
        script = os.path.join(os.path.dirname(__file__), "..", "scripts", "spectrum.py")
        return subprocess.run([sys.executable, script, path, "--bin", str(BIN),
                               "--dbfs", "0", "--phase-deg", "-90"],
                              capture_output=True, text=True)

    def test_good_file_prints_sndr(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            np.savetxt(path, ideal_codes(), fmt="%d")
            done = self.run_command(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"sndr_db = 49\.\d+")

    def test_missing_file_fails(self):
        done = self.run_command("/nonexistent/codes.txt")
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("sndr_db", done.stdout)

    def test_truncated_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            np.savetxt(path, ideal_codes()[:100], fmt="%d")
            done = self.run_command(path)
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("sndr_db", done.stdout)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                handle.write("\n".join(["12"] * 64 + ["x7"] + ["12"] * 63) + "\n")
            done = self.run_command(path)
        self.assertEqual(done.returncode, 1)
        self.assertIn("not a code", done.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
