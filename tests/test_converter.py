# Figures that the converter command reads from its deck's log

import os
import sys
import unittest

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


if __name__ == "__main__":
    unittest.main()
