# Tests of the characterisation table

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import char_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char_table"
PARAMS = CASES / "tt_10m.params"
NOTE = CASES / "note.md"


class CharTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.note = self.folder / "note.md"
        shutil.copy(NOTE, self.note)

    def write(self, *sources):
        return char_table.main([str(source) for source in sources] + ["--note", str(self.note)])

    def params_copy(self, name, edit=None):
        lines = PARAMS.read_text().splitlines()
        if edit:
            lines = edit(lines)
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        return path

    def table_lines(self):
        lines = self.note.read_text().splitlines()
        return lines[lines.index(char_table.BEGIN):lines.index(char_table.END) + 1]

    def test_table_goes_between_the_markers(self):
        self.assertEqual(self.write(PARAMS), 0)
        text = self.note.read_text()
        self.assertTrue(text.startswith("# Block characterisation for the model\n\nThe table below"))
        self.assertTrue(text.endswith("The figures above are rounded.\n"))
        lines = self.table_lines()
        self.assertIn("tests/cases/char_table", lines[1])
        self.assertIn("| Parameter | tt, 10 MS/s |", lines)
        self.assertIn("| `amp_gain_mdac1` | 113,147 |", lines)
        self.assertIn("| `amp_fc_mdac1_hz` | 36.9 MHz |", lines)
        self.assertIn("| `amp_cin_f` | 162 fF |", lines)
        self.assertIn("| `ref_span_v` | 1.18511 V |", lines)

    def test_threshold_rows(self):
        self.assertEqual(self.write(PARAMS), 0)
        lines = self.table_lines()
        self.assertIn("| `flash3_th_1`, `flash3_th_15` | -1037.3, +1037.3 mV |", lines)
        # the case moves FLASH1's middle threshold 15 mV off, the largest error of its flash
        self.assertIn("| FLASH1 largest error to ideal | 15.0 mV |", lines)
        self.assertIn("| FLASH2 largest error to ideal | 2.0 mV |", lines)

    def test_rerun_replaces_the_table(self):
        self.assertEqual(self.write(PARAMS), 0)
        first = self.note.read_text()
        self.assertEqual(self.write(PARAMS), 0)
        self.assertEqual(self.note.read_text(), first)

    def test_run_folder_gives_a_column_a_bench_and_corner(self):
        slow = lambda lines: ["# characterisation at ss_cold, 10 MS/s range"] + lines[1:]
        low_rate = lambda lines: ["# characterisation at tt, 2.5 MS/s range"] + lines[1:]
        run = self.folder / "run"
        self.params_copy("run/spec/adc10/tt/char/params.txt")
        self.params_copy("run/spec/adc10/ss_cold/char/params.txt", slow)
        self.params_copy("run/spec/adc2p5/tt/char/params.txt", low_rate)
        self.assertEqual(self.write(run), 0)
        self.assertIn("| Parameter | ss_cold, 10 MS/s | tt, 10 MS/s | tt, 2.5 MS/s |", self.table_lines())

    def test_missing_name_fails_and_leaves_the_note(self):
        path = self.params_copy("short.params", lambda lines: [line for line in lines if not line.startswith("vcm_v")])
        self.assertEqual(self.write(path), 1)
        self.assertEqual(self.note.read_text(), NOTE.read_text())

    def test_unparsed_line_fails(self):
        path = self.params_copy("unit.params", lambda lines: lines + ["amp_cin_f 1.6e-13 F"])
        self.assertEqual(self.write(path), 1)
        path = self.params_copy("word.params", lambda lines: lines + ["vcm_v high"])
        self.assertEqual(self.write(path), 1)

    def test_first_line_must_name_corner_and_range(self):
        path = self.params_copy("bare.params", lambda lines: lines[1:])
        self.assertEqual(self.write(path), 1)

    def test_note_without_markers_fails(self):
        self.note.write_text("# Block characterisation for the model\n")
        self.assertEqual(self.write(PARAMS), 1)
        self.assertEqual(self.note.read_text(), "# Block characterisation for the model\n")

    def test_folder_without_characterisation_fails(self):
        (self.folder / "empty" / "spec").mkdir(parents=True)
        self.assertEqual(self.write(self.folder / "empty"), 1)


if __name__ == "__main__":
    unittest.main()
