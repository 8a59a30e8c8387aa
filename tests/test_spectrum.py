# Spectrum measurement tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import spectrum  # noqa: E402
from adc_post import DELAY_WINDOW_S  # noqa: E402

SAMPLES = 128
BIN = 13
FS = 10e6
# bins of the converter benches and the near-Nyquist run, with their rates
BENCH_BINS = ((13, 10e6), (51, 2.5e6), (51, 10e6), (61, 10e6))


def ideal_codes(amplitude_dbfs=0.0, sign=1.0, phase=0.0, signal_bin=BIN, shift=0, delay_s=0.0, fs=FS, samples=SAMPLES):
    """Codes of the converter's ideal transfer, floor(128 (x + 1)), for a sine sampled delay_s late."""
    k = np.arange(samples) + shift
    amplitude = 10 ** (amplitude_dbfs / 20) * (1 - 1e-9)
    delay_rad = 2 * np.pi * signal_bin * fs / samples * delay_s
    x = sign * amplitude * np.sin(2 * np.pi * signal_bin * k / samples + phase + delay_rad)
    return np.clip(np.floor(128 * (x + 1)), 0, 255)


def analyse(codes, signal_bin=BIN, expected_dbfs=-0.5, fs=FS, window=DELAY_WINDOW_S, **options):
    return spectrum.analyse(codes, signal_bin, len(codes), expected_dbfs, -90.0, fs, window, **options)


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
        result = analyse(ideal_codes(), expected_dbfs=0.0)
        print(f"sndr_db = {result['sndr_db']:.3f}")
        self.assertAlmostEqual(result["sndr_db"], 49.9, delta=0.2)

    def test_known_spur_sets_sndr_and_sfdr(self):
        k = np.arange(SAMPLES)
        codes = 127.5 + 100 * np.cos(2 * np.pi * BIN * k / SAMPLES) \
            + 1 * np.cos(2 * np.pi * 5 * k / SAMPLES)
        result = spectrum.analyse(codes, BIN, SAMPLES, 20 * np.log10(100 / 128), 0.0, FS, DELAY_WINDOW_S)
        self.assertAlmostEqual(result["sndr_db"], 40.0, places=6)
        self.assertAlmostEqual(result["sfdr_db"], 40.0, places=6)

    def test_largest_spur_in_either_order(self):
        k = np.arange(SAMPLES)
        base = 127.5 + 100 * np.cos(2 * np.pi * BIN * k / SAMPLES)
        for big, small in ((3, 40), (40, 3)):
            codes = base + 2 * np.cos(2 * np.pi * big * k / SAMPLES) \
                + 0.5 * np.cos(2 * np.pi * small * k / SAMPLES)
            result = spectrum.analyse(codes, BIN, SAMPLES, 20 * np.log10(100 / 128), 0.0, FS, DELAY_WINDOW_S)
            self.assertEqual(result["spur_bin"], big)
            self.assertAlmostEqual(result["sfdr_db"], 20 * np.log10(100 / 2), places=6)


class FittedRecord(unittest.TestCase):

    def test_sndr_matches_fit_at_both_rates(self):
        for signal_bin in (13, 51):
            codes = ideal_codes(-0.5, signal_bin=signal_bin)
            result = analyse(codes, signal_bin)
            fitted = fitted_sndr_db(codes, signal_bin)
            print(f"bin {signal_bin}: sndr_db = {result['sndr_db']:.4f}, fitted {fitted:.4f}")
            self.assertLess(abs(result["sndr_db"] - fitted), 0.01)

    def test_nyquist_tone_counts_once(self):
        k = np.arange(SAMPLES)
        codes = 127.5 + 100 * np.cos(2 * np.pi * BIN * k / SAMPLES) + 10 * (-1.0) ** k
        result = spectrum.analyse(codes, BIN, SAMPLES, 20 * np.log10(100 / 128), 0.0, FS, DELAY_WINDOW_S)
        fitted = fitted_sndr_db(codes, BIN)
        print(f"Nyquist tone 20 dB down: sndr_db = {result['sndr_db']:.4f}, fitted {fitted:.4f}")
        self.assertLess(abs(result["sndr_db"] - fitted), 0.01)
        self.assertAlmostEqual(result["sndr_db"], 10 * np.log10(100 ** 2 / 2 / 10 ** 2), places=6)


class WrongRecord(unittest.TestCase):

    def test_one_sample_shift_is_caught_at_both_rates(self):
        for signal_bin, fs in ((13, 10e6), (51, 2.5e6)):
            analyse(ideal_codes(-0.5, signal_bin=signal_bin, fs=fs), signal_bin, fs=fs)
            for shift in (1, -1):
                with self.assertRaisesRegex(spectrum.RecordError, "phase"):
                    analyse(ideal_codes(-0.5, signal_bin=signal_bin, shift=shift, fs=fs), signal_bin, fs=fs)

    def test_every_shift_is_caught_at_2p5(self):
        for shift in range(1, SAMPLES):
            with self.assertRaisesRegex(spectrum.RecordError, "phase"):
                analyse(ideal_codes(-0.5, signal_bin=51, shift=shift, fs=2.5e6), 51, fs=2.5e6)

    def test_slips_of_one_to_four_samples_are_refused(self):
        for signal_bin, fs in BENCH_BINS:
            for delay in (-1.5e-9, 0.0, 1.5e-9):
                for shift in (1, 2, 3, 4, -1, -2, -3, -4):
                    codes = ideal_codes(-0.5, signal_bin=signal_bin, shift=shift, delay_s=delay, fs=fs)
                    with self.assertRaisesRegex(spectrum.RecordError, "phase", msg=f"bin {signal_bin}, slip {shift}"):
                        analyse(codes, signal_bin, fs=fs)
            print(f"bin {signal_bin} at {fs / 1e6:g} MS/s: slips of 1 to 4 samples refused")

    def test_delay_of_1p5_ns_near_nyquist_passes(self):
        for delay in (-1.5e-9, 1.5e-9):
            result = analyse(ideal_codes(-0.5, signal_bin=61, delay_s=delay), 61)
            print(f"bin 61, sampled {delay * 1e9:+.1f} ns: aperture_delay_ns = {result['aperture_delay_ns']:.3f}")
            self.assertAlmostEqual(result["aperture_delay_ns"], delay * 1e9, delta=0.05)
            self.assertGreater(result["sndr_db"], 49.0)

    def test_delay_outside_the_window_is_refused(self):
        for delay in (-4.5e-9, 2.5e-9):
            with self.assertRaisesRegex(spectrum.RecordError, "phase"):
                analyse(ideal_codes(-0.5, delay_s=delay), BIN)

    def test_window_too_wide_for_the_bin_is_refused(self):
        with self.assertRaisesRegex(spectrum.RecordError, "cannot refuse a slip of"):
            analyse(ideal_codes(-0.5, signal_bin=61), 61, window=(-6e-9, 6e-9))
        with self.assertRaisesRegex(spectrum.RecordError, "cannot refuse a slip of"):
            analyse(ideal_codes(-0.5, signal_bin=2041, samples=4096), 2041, window=(-0.4e-9, 0.4e-9))

    def test_slip_delays_are_known(self):
        delays = spectrum.slip_delays_s(61, SAMPLES, FS)
        print(f"bin 61 of 128: a slip of two samples shows as {delays[2] * 1e9:.3f} ns")
        self.assertAlmostEqual(delays[2] * 1e9, 16.875 / (360 * 61 * FS / SAMPLES) * 1e9, places=6)
        self.assertAlmostEqual(delays[1], -delays[-1], places=15)
        self.assertAlmostEqual(spectrum.slip_delays_s(2041, 4096, FS)[2] * 1e9, 0.6859, places=3)

    def test_two_db_amplitude_error_is_caught(self):
        for error in (2.0, -2.0):
            with self.assertRaisesRegex(spectrum.RecordError, "amplitude"):
                analyse(ideal_codes(-0.5 - 2.0), BIN, -0.5 - 2.0 + error)

    def test_bin_sharing_a_factor_is_refused(self):
        for signal_bin in (12, 16, 52):
            with self.assertRaisesRegex(spectrum.RecordError, "coprime"):
                analyse(ideal_codes(-0.5, signal_bin=signal_bin), signal_bin)

    def test_nan_is_refused(self):
        codes = ideal_codes(-0.5)
        codes[40] = np.nan
        with self.assertRaisesRegex(spectrum.RecordError, "not a number"):
            analyse(codes)
        for dbfs, phase, fs, window in ((np.nan, -90.0, FS, DELAY_WINDOW_S), (-0.5, np.nan, FS, DELAY_WINDOW_S),
                                        (-0.5, -90.0, np.nan, DELAY_WINDOW_S), (-0.5, -90.0, FS, (np.nan, 2e-9))):
            with self.assertRaisesRegex(spectrum.RecordError, "not a number"):
                spectrum.analyse(ideal_codes(-0.5), BIN, SAMPLES, dbfs, phase, fs, window)

    def test_swapped_sign_is_caught(self):
        with self.assertRaisesRegex(spectrum.RecordError, "phase"):
            analyse(ideal_codes(-0.5, sign=-1.0))

    def test_halved_amplitude_is_caught(self):
        analyse(ideal_codes(-0.5))
        with self.assertRaisesRegex(spectrum.RecordError, "amplitude"):
            analyse(ideal_codes(-0.5 - 20 * np.log10(2)))

    def test_truncated_record_fails(self):
        with self.assertRaisesRegex(spectrum.RecordError, "expected 128 codes"):
            spectrum.analyse(ideal_codes()[:-1], BIN, SAMPLES, 0.0, -90.0, FS, DELAY_WINDOW_S)


class CommandLine(unittest.TestCase):

    def run_command(self, path):
        script = os.path.join(os.path.dirname(__file__), "..", "scripts", "spectrum.py")
        return subprocess.run([sys.executable, script, path, "--bin", str(BIN),
                               "--dbfs", "0", "--phase-deg", "-90", "--fs", "10e6", "--window-ns", "-4", "2"],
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
