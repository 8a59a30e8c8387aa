# Tests of the bench copy of the amp with its load gates split off

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import split_load_gates  # noqa: E402

PARAMETERS = "w=2.72e-05 l=0.5u ng=17 ad=9.2e-12 as=9.2e-12 pd=6.6e-05 ps=6.6e-05 pre_layout=0"

MERGED = [
    "* amp, extracted by Magic",
    ".subckt amp vdda vss outp outn",
    "Cw54 cx vgl 2.1e-14",
    f"X0 vdda vgl ln vdda sg13_hv_pmos {PARAMETERS}",
    f"X33 vdda vgl lp vdda sg13_hv_pmos {PARAMETERS}",
    f"X19 lswp vgl lp vdda sg13_hv_pmos {PARAMETERS}",
    f"X57 vdda vgl vgl vdda sg13_hv_pmos {PARAMETERS}",
    f"X62 sa iamp_stage2 vgl vss sg13_hv_nmos {PARAMETERS}",
    ".ends amp",
]


class SplitLoadGates(unittest.TestCase):
    def test_loads_move_and_the_rest_stays(self):
        print("splitting a small merged amp")
        lines, moved = split_load_gates.split(MERGED)
        self.assertEqual(lines[1], ".subckt amp_split vdda vss outp outn vgl vgl_load")
        self.assertEqual(lines[3].split()[:5], ["X0", "vdda", "vgl_load", "ln", "vdda"])
        self.assertEqual(lines[4].split()[2], "vgl_load")
        self.assertEqual(lines[5].split()[2], "vgl_load")
        self.assertEqual(lines[6], MERGED[6])
        self.assertEqual(lines[7], MERGED[7])
        self.assertEqual(lines[2], MERGED[2])
        self.assertEqual(lines[-1], ".ends amp_split")
        self.assertEqual(moved, {"lp": 2, "ln": 1})
        self.assertTrue(lines[3].endswith(PARAMETERS))

    def test_missing_load_fails(self):
        print("a copy without the ln load must fail")
        with self.assertRaises(ValueError):
            split_load_gates.split([line for line in MERGED if not line.startswith("X0 ")])

    def test_missing_diode_fails(self):
        print("a copy without the diode must fail")
        with self.assertRaises(ValueError):
            split_load_gates.split([line for line in MERGED if not line.startswith("X57 ")])

    def test_foreign_device_on_the_gate_fails(self):
        print("an NMOS gated by vgl must fail")
        with self.assertRaises(ValueError):
            split_load_gates.split(MERGED[:-1] + [f"X99 o1p vgl lp vss sg13_hv_nmos {PARAMETERS}"] + MERGED[-1:])

    def test_garbled_input_fails(self):
        print("a file with no amp subcircuit must fail")
        with self.assertRaises(ValueError):
            split_load_gates.split(["* nothing here", ".end"])


if __name__ == "__main__":
    unittest.main()
