# Offsets and sampling delay read from a synthetic clocked-core record

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb", "char"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import core_clocked  # noqa: E402
import equations  # noqa: E402

PARAMS = os.path.join(os.path.dirname(__file__), "cases", "model", "ideal.params")


def record(params, fs, offset1, offset2, delay, slope):
    """Amplifier output of a core that samples delay late and adds its offsets, on the deck's input."""
    period, sample = core_clocked.timing(fs)
    cycles = core_clocked.plan(slope)
    points = core_clocked.input_points(cycles, fs, params["ref_span_v"])
    times = np.array([point[0] for point in points])
    inputs = np.array([point[1] for point in points])
    grid = np.arange(0, len(cycles) * period, period / 200)
    out = np.zeros_like(grid)
    span = params["ref_span_v"]
    for index in range(len(cycles)):
        start = index * period
        vin = float(np.interp(start + sample + delay, times, inputs))
        residue1 = core_clocked.residue(params, 1, vin, core_clocked.thermometer(vin, span)) + offset1
        residue2 = core_clocked.residue(params, 2, residue1, core_clocked.thermometer(residue1, span)) + offset2
        # residue 1 through q2 of this cycle, residue 2 through q1 of the next
        out[(grid >= start + period / 2) & (grid < start + period)] = residue1
        out[(grid >= start + period) & (grid < start + 1.5 * period)] = residue2
    source = np.interp(grid, times, inputs)
    return {"time": grid, "v(xcore.outp)": 1.5 + out / 2, "v(xcore.outn)": 1.5 - out / 2,
            "v(vinp_source)": 1.5 + source / 2, "v(vinn_source)": 1.5 - source / 2}, cycles


class ClockedCore(unittest.TestCase):
    def setUp(self):
        self.params = equations.read_params(PARAMS)

    def test_offsets_and_delay_are_recovered(self):
        for fs in (10e6, 2.5e6):
            print(f"reading offsets and delay from a synthetic record at {fs / 1e6:g} MS/s")
            wave, cycles = record(self.params, fs, -0.015, 0.006, -1.2e-9, core_clocked.SLOPE)
            found, lines = core_clocked.analyse(wave, cycles, fs, self.params, core_clocked.SLOPE)
            self.assertEqual(len(lines), len(core_clocked.LEVELS))
            self.assertAlmostEqual(found["mdac1_offset_v"], -0.015, delta=1e-4)
            self.assertAlmostEqual(found["mdac2_offset_v"], 0.006, delta=1e-4)
            self.assertAlmostEqual(found["sample_delay_s"], -1.2e-9, delta=0.02e-9)

    def test_residue_far_from_the_equation_fails(self):
        print("reading a record whose residue is 200 mV off")
        wave, cycles = record(self.params, 10e6, 0.2, 0.0, 0.0, core_clocked.SLOPE)
        with self.assertRaises(core_clocked.ClockedError):
            core_clocked.analyse(wave, cycles, 10e6, self.params, core_clocked.SLOPE)

    def test_every_level_stays_inside_its_segments(self):
        print("checking that each level and its residue lie mid-segment")
        span = self.params["ref_span_v"]
        for level in core_clocked.LEVELS:
            vin = level * span
            residue = core_clocked.residue(self.params, 1, vin, core_clocked.thermometer(vin, span))
            for value in (vin, residue):
                distance = min(abs(value - (index - 4) / 4 * span) for index in range(1, 8))
                self.assertGreater(distance, span / 16, f"level {level}")


if __name__ == "__main__":
    unittest.main()
