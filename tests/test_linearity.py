# Tests of the code-density DNL and INL

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import linearity  # noqa: E402

POINTS = 65536
CYCLES = 4099


def sine(amplitude=1.02, points=POINTS):
    """Coherent sine, slightly over full scale, in units of full scale."""
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * CYCLES * n / points + 0.3)


def quantise(x, edges):
    """Code of each sample for the given 255 lower code edges."""
    return np.searchsorted(edges, x, side="right")


def ideal_edges():
    return -1.0 + np.arange(1, 256) / 128.0


class Linearity(unittest.TestCase):
    def test_ideal_quantiser(self):
        print("ideal quantiser")
        dnl, inl, counts = linearity.dnl_inl(quantise(sine(), ideal_edges()))
        self.assertEqual(dnl.size, 254)
        self.assertLess(np.max(np.abs(dnl)), 0.05)
        self.assertLess(np.max(np.abs(inl)), 0.05)

    def test_code_twice_as_wide(self):
        print("code 100 twice as wide")
        edges = ideal_edges()
        lsb = 1 / 128.0
        edges[99] -= 0.5 * lsb
        edges[100] += 0.5 * lsb
        dnl, inl, counts = linearity.dnl_inl(quantise(sine(), edges))
        self.assertAlmostEqual(dnl[99], 1.0, delta=0.06)
        self.assertAlmostEqual(dnl[98], -0.5, delta=0.06)
        self.assertAlmostEqual(dnl[100], -0.5, delta=0.06)
        self.assertEqual(linearity.summary(quantise(sine(), edges))["worst_dnl_code"], 100)

    def test_narrow_code(self):
        print("code 60 narrowed to a fifth")
        edges = ideal_edges()
        lsb = 1 / 128.0
        edges[59] += 0.4 * lsb
        edges[60] -= 0.4 * lsb
        result = linearity.summary(quantise(sine(), edges))
        self.assertEqual(result["worst_dnl_code"], 60)
        self.assertAlmostEqual(result["dnl_max_lsb"], 0.8, delta=0.06)

    def test_missing_code(self):
        print("code 150 missing")
        edges = ideal_edges()
        edges[150] = edges[149]
        codes = quantise(sine(), edges)
        dnl, inl, counts = linearity.dnl_inl(codes)
        self.assertAlmostEqual(dnl[149], -1.0, delta=0.01)
        self.assertAlmostEqual(dnl[150], 1.0, delta=0.06)
        result = linearity.summary(codes)
        self.assertEqual(result["missing_codes"], 1)
        self.assertEqual(result["missing"], [150])

    def test_bow(self):
        print("half an LSB of bow at mid-scale")
        edges = ideal_edges()
        position = np.linspace(-1, 1, 255)
        edges += 0.5 / 128.0 * (1 - position ** 2)
        result = linearity.summary(quantise(sine(), edges))
        self.assertAlmostEqual(result["inl_max_lsb"], 0.5, delta=0.06)
        self.assertTrue(120 <= result["worst_inl_code"] <= 136)

    def test_bow_of_other_sign(self):
        print("half an LSB of bow the other way")
        edges = ideal_edges()
        position = np.linspace(-1, 1, 255)
        edges -= 0.5 / 128.0 * (1 - position ** 2)
        dnl, inl, counts = linearity.dnl_inl(quantise(sine(), edges))
        self.assertAlmostEqual(np.min(inl), -0.5, delta=0.06)

    def test_truncated_record(self):
        print("truncated record")
        with self.assertRaises(linearity.RecordError):
            linearity.dnl_inl(quantise(sine(points=2048), ideal_edges()))

    def test_missing_record(self):
        print("empty record")
        with self.assertRaises(linearity.RecordError):
            linearity.dnl_inl(np.array([]))

    def test_not_a_number(self):
        print("record with a NaN")
        codes = quantise(sine(), ideal_edges()).astype(float)
        codes[1000] = np.nan
        with self.assertRaises(linearity.RecordError):
            linearity.dnl_inl(codes)

    def test_sine_short_of_full_scale(self):
        print("sine that misses the end codes")
        with self.assertRaises(linearity.RecordError):
            linearity.dnl_inl(quantise(sine(amplitude=0.9), ideal_edges()))


if __name__ == "__main__":
    unittest.main()
