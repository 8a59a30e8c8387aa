# Figures that the converter command reads from its deck's log

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import converter  # noqa: E402

LOG = """\
Circuit: Gavra whole converter at 10 MS/s
outp_mdac1          =  1.503993e+00
vocm_error_mv = 3.993
vocm_flash3_error_mv = -1.301
vocm_flash3_mv = 9.84
vocm_flash3_mv = -12.5
power_mw = 5.42199
"""


class DeckFigures(unittest.TestCase):
    def test_both_extremes_are_kept_in_order(self):
        print("reading a converter log with two FLASH3 extremes")
        figures = converter.deck_figures(LOG)
        self.assertEqual(figures["vocm_flash3_mv"], [9.84, -12.5])
        self.assertEqual(figures["vocm_flash3_error_mv"], [-1.301])
        self.assertEqual(figures["power_mw"], [5.42199])
        self.assertNotIn("outp_mdac1", figures)

    def test_missing_figure_fails(self):
        print("reading a converter log without the FLASH3 extremes")
        text = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith("vocm_flash3_mv"))
        with self.assertRaisesRegex(converter.RunError, "vocm_flash3_mv"):
            converter.deck_figures(text)

    def test_garbled_value_fails(self):
        print("reading a converter log with a garbled and a non-finite value")
        for bad in ("vocm_flash3_mv = 1.2.3", "vocm_flash3_mv = nan", "power_mw = inf"):
            with self.assertRaises(converter.RunError):
                converter.deck_figures(LOG + bad + "\n")

    def test_empty_log_fails(self):
        print("reading an empty converter log")
        with self.assertRaises(converter.RunError):
            converter.deck_figures("")


class CodeByCode(unittest.TestCase):
    STIMULUS = {"first_sample_s": 8.0475e-7, "period_s": 1e-7, "samples": 128, "fin_hz": 13 * 1e7 / 128,
                "amplitude_v": 1.2 * 10 ** (-0.5 / 20), "phase_deg": 20.0}

    def test_ideal_codes_follow_the_quantiser(self):
        print("ideal quantiser on a 128-sample record")
        codes = converter.ideal_codes(self.STIMULUS, 1.185)
        self.assertEqual(codes.size, 128)
        instant = self.STIMULUS["first_sample_s"] + 5 * self.STIMULUS["period_s"]
        vin = self.STIMULUS["amplitude_v"] * np.sin(2 * np.pi * self.STIMULUS["fin_hz"] * instant + np.radians(20.0))
        self.assertEqual(codes[5], int(np.floor(128 * (vin / 1.185 + 1))))
        self.assertTrue(np.all((codes >= 0) & (codes <= 255)))

    def test_ideal_codes_clamp_beyond_full_scale(self):
        print("ideal quantiser on a record beyond full scale")
        stimulus = dict(self.STIMULUS, amplitude_v=2.0)
        codes = converter.ideal_codes(stimulus, 1.185)
        self.assertEqual(codes.min(), 0)
        self.assertEqual(codes.max(), 255)

    def test_differences_count_and_largest(self):
        print("counting differing codes")
        self.assertEqual(converter.differences([10, 11, 12, 13], [10, 12, 12, 10]), (2, 3))
        self.assertEqual(converter.differences([5, 6], [5, 6]), (0, 0))

    def test_differences_of_unequal_records_fail(self):
        print("comparing records of unequal length")
        with self.assertRaises(converter.RunError):
            converter.differences([1, 2, 3], [1, 2])


if __name__ == "__main__":
    unittest.main()
