# Replay of the correction logic on synthetic decision records

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import adc_post  # noqa: E402
import replay  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 100e-9
SETTLE = 8
LATENCY = 3
VDDL = 1.2
EDGE = 0.2e-9


def stage_counts(code):
    """Stage counts that the redundant sum 32 d1 + 8 d2 + d3 - 20 maps to code."""
    rest = code + 20
    d1 = min(7, rest // 32)
    rest -= 32 * d1
    d2 = min(7, rest // 8)
    return d1, d2, rest - 8 * d2


def stimulus(samples):
    return {"cycle_start_s": SETTLE * PERIOD, "period_s": PERIOD, "samples": samples,
            "latency": LATENCY, "vddl_v": VDDL}


def write_decisions(folder, codes, extra_cycles=LATENCY + 2, reset=True, vddl=VDDL):
    """Write decisions.txt as the converter bench does, with the bench's capture timing.

    Sample n is taken at the end of q1 in cycle n. Its t1 settles after q1 falls,
    its t2 at the end of cycle n and its t3 after q1 falls in cycle n + 1, and the
    logic clock is q1. Returns the end of the record.
    """
    start = SETTLE * PERIOD
    cycles = SETTLE + len(codes) + extra_cycles
    stop = cycles * PERIOD
    steps = {name: [] for name in replay.NODES}

    # clock and reset
    for cycle in range(cycles):
        steps["clkl"] += [(cycle * PERIOD + 1e-9, 1), (cycle * PERIOD + 47e-9, 0)]
    if reset:
        steps["rst_n"].append((2 * PERIOD, 1))
    else:
        steps["rst_n"].append((0.0, 1))

    # thermometer decisions of each sample
    for n, code in enumerate(codes):
        d1, d2, d3 = stage_counts(int(code))
        for k in range(1, 8):
            steps[f"t1l{k}"].append((start + n * PERIOD + 50e-9, int(k <= d1)))
            steps[f"t2l{k}"].append((start + (n + 1) * PERIOD - 1e-9, int(k <= d2)))
        for k in range(1, 16):
            steps[f"t3l{k}"].append((start + (n + 1) * PERIOD + 48e-9, int(k <= d3)))

    # piecewise-linear levels on one time grid
    points = {0.0, stop}
    for changes in steps.values():
        for at, _ in changes:
            points.update((at, at + EDGE))
    grid = np.array(sorted(points))
    columns = []
    for name in replay.NODES:
        times, levels, level = [0.0], [0.0], 0
        for at, new in steps[name]:
            if at == 0.0:
                levels[0] = level = new
                continue
            times += [at, at + EDGE]
            levels += [level, new]
            level = new
        times.append(stop)
        levels.append(level)
        columns.append(np.interp(grid, times, np.array(levels) * vddl))
    header = " ".join(["time"] + [f"v({name})" for name in replay.NODES])
    np.savetxt(Path(folder) / replay.RECORD, np.column_stack([grid] + columns), fmt="%.8e", header=header, comments="")
    return stop


class Replay(unittest.TestCase):

    def setUp(self):
        generator = np.random.default_rng(7)
        self.codes = np.concatenate([[0, 255, 1, 128, 254], generator.integers(0, 256, 27)])

    def replayed(self, folder):
        replay.replay(folder, stimulus(len(self.codes)))
        return adc_post.read_codes(os.path.join(folder, replay.CODES), stimulus(len(self.codes)))

    def test_codes_come_back(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decisions(folder, self.codes)
            print(f"replaying {len(self.codes)} synthetic codes")
            codes = self.replayed(folder)
        np.testing.assert_array_equal(codes, self.codes)

    def test_threshold_follows_vddl(self):
        # 0.5 V levels stay below a fixed threshold of 0.55 V
        with tempfile.TemporaryDirectory() as folder:
            write_decisions(folder, self.codes, vddl=0.5)
            values = dict(stimulus(len(self.codes)), vddl_v=0.5)
            replay.replay(folder, values)
            codes = adc_post.read_codes(os.path.join(folder, replay.CODES), values)
        np.testing.assert_array_equal(codes, self.codes)

    def check_refused(self, reason, **fault):
        with tempfile.TemporaryDirectory() as folder:
            write_decisions(folder, self.codes, **{k: v for k, v in fault.items() if k != "edit"})
            if "edit" in fault:
                fault["edit"](Path(folder) / replay.RECORD)
            print(f"replay with {sorted(fault)}")
            with self.assertRaises(spectrum.RecordError) as refused:
                self.replayed(folder)
        self.assertIn(reason, str(refused.exception))

    def test_short_record_is_refused(self):
        self.check_refused("before the last code", extra_cycles=2)

    def test_missing_record_is_refused(self):
        self.check_refused("no decision record", edit=lambda path: path.unlink())

    def test_garbled_record_is_refused(self):
        def garble(path):
            lines = path.read_text().splitlines()
            lines[len(lines) // 2] = lines[len(lines) // 2][:40]
            path.write_text("\n".join(lines) + "\n")
        self.check_refused("unparsed line", edit=garble)

    def test_swapped_columns_are_refused(self):
        def swap(path):
            lines = path.read_text().splitlines()
            lines[0] = lines[0].replace("v(t1l1)", "v(tmp)").replace("v(t1l2)", "v(t1l1)").replace("v(tmp)", "v(t1l2)")
            path.write_text("\n".join(lines) + "\n")
        self.check_refused("in order", edit=swap)

    def test_unknown_code_bit_is_refused(self):
        # without a reset the pipeline holds unknown values for its first clocks
        self.check_refused("unknown code bit", reset=False)

    def test_missing_icarus_is_refused(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            self.check_refused("missing tool: iverilog")

    def test_missing_vddl_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            write_decisions(folder, self.codes)
            values = stimulus(len(self.codes))
            del values["vddl_v"]
            with self.assertRaises(spectrum.RecordError) as refused:
                replay.replay(folder, values)
        self.assertIn("vddl_v", str(refused.exception))


if __name__ == "__main__":
    unittest.main(verbosity=2)
