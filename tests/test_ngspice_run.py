# Tests of the shared ngspice runner of the converter and characterisation benches

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
import ngspice_run  # noqa: E402

GOOD = """RC step
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 5n
meas tran vend find v(out) at=5n
.endc
.end
"""


class NgspiceRun(unittest.TestCase):
    def test_good_deck_returns_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            text = ngspice_run.run(Path(folder), "rc", GOOD)
            self.assertIn("vend", text)
            self.assertTrue((Path(folder) / "rc.sp").is_file())
            self.assertTrue((Path(folder) / "rc.log").is_file())

    def test_unknown_model_fails(self):
        deck = GOOD.replace("R1 in out 1k", "M1 out in 0 0 nokit_nmos w=1u l=1u")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice_run.NgspiceError):
                ngspice_run.run(Path(folder), "rc", deck)

    def test_failed_measure_fails(self):
        deck = GOOD.replace("at=5n", "at=50n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice_run.NgspiceError):
                ngspice_run.run(Path(folder), "rc", deck)

    def test_error_on_standard_error_fails(self):
        deck = GOOD.replace(".endc", "let x = v(nosuch)\n.endc")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice_run.NgspiceError):
                ngspice_run.run(Path(folder), "rc", deck)

    def test_standard_error_kept_out_of_the_results(self):
        # the control language reads '>' itself, so a script writes the note
        deck = GOOD.replace(".endc", 'echo "result a 1"\nshell sh note.sh\n.endc')
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "note.sh").write_text('echo "Note: on standard error" >&2\n')
            text = ngspice_run.run(Path(folder), "rc", deck)
            self.assertIn("result a 1", text)
            self.assertNotIn("Note: on standard error", text)
            self.assertIn("Note: on standard error", (Path(folder) / "rc.err").read_text())


if __name__ == "__main__":
    unittest.main()
