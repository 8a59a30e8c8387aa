#!/usr/bin/env python3
# Parameter table of the characterisation note

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOTE = ROOT / "doc" / "notes" / "characterisation.md"
BEGIN = "<!-- char_table begin -->"
END = "<!-- char_table end -->"
BENCHES = ("adc10", "adc2p5")
HEADER = re.compile(r"^# characterisation at (\S+), (.+) range$")
FLASHES = (("flash1", 7, 4), ("flash2", 7, 4), ("flash3", 15, 8))


class TableError(Exception):
    pass


def expected_names():
    """Every name that the characterisation writes."""
    names = []
    for stage in (1, 2):
        for side in ("p", "n"):
            names += [f"mdac{stage}_cs_{side}_{unit}" for unit in range(1, 9)]
            names.append(f"mdac{stage}_cf_{side}")
    for stage in (1, 2):
        names += [f"amp_gain_mdac{stage}", f"amp_fc_mdac{stage}_hz", f"amp_slew_mdac{stage}_vps"]
    names += ["amp_cin_f", "ref_span_v", "vcm_v", "mdac1_offset_v", "mdac2_offset_v", "sample_delay_s"]
    for flash, count, _ in FLASHES:
        names += [f"{flash}_th_{index}" for index in range(1, count + 1)]
    return names


def read_params(path):
    """Corner, range and values of one params.txt."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise TableError(f"{path} is empty")
    match = HEADER.match(lines[0])
    if not match:
        raise TableError(f"{path}: first line does not name the corner and the range: '{lines[0]}'")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise TableError(f"{path}:{number}: unparsed line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line '{line}'") from None
    missing = [name for name in expected_names() if name not in values]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    return {"corner": match[1], "range": match[2], "values": values, "path": Path(path)}


def files_of(source):
    """The params.txt files named by one argument: a file, or a sign-off run folder."""
    source = Path(source)
    if source.is_file():
        return [source]
    if not source.is_dir():
        raise TableError(f"{source} is neither a file nor a folder")
    found = []
    for spec in (source / "spec", source):
        for bench in BENCHES:
            found += sorted((spec / bench).glob("*/char/params.txt"))
        if found:
            break
    if not found:
        raise TableError(f"{source} holds no adc10 or adc2p5 characterisation (spec/BENCH/CORNER/char/params.txt)")
    return found


def mean(values, part):
    chosen = [value for name, value in values.items() if name.startswith("mdac") and part in name]
    return sum(chosen) / len(chosen)


def worst_error(values, flash, count, scale):
    span = values["ref_span_v"]
    return max(abs(values[f"{flash}_th_{index}"] - (index - scale) / scale * span)
               for index in range(1, count + 1))


def rows(column):
    """One cell of every row for one params file."""
    values = column["values"]
    cells = []
    for stage in (1, 2):
        cells.append((f"`amp_gain_mdac{stage}`", f"{values[f'amp_gain_mdac{stage}']:,.0f}"))
    for stage in (1, 2):
        cells.append((f"`amp_fc_mdac{stage}_hz`", f"{values[f'amp_fc_mdac{stage}_hz'] / 1e6:.1f} MHz"))
    for stage in (1, 2):
        cells.append((f"`amp_slew_mdac{stage}_vps`", f"{values[f'amp_slew_mdac{stage}_vps'] / 1e6:.0f} V/us"))
    cells.append(("`amp_cin_f`", f"{values['amp_cin_f'] * 1e15:.0f} fF"))
    cells.append(("sampling unit, mean of 32", f"{mean(values, '_cs_') * 1e15:.2f} fF"))
    cells.append(("feedback capacitor, mean of 4", f"{mean(values, '_cf_') * 1e15:.2f} fF"))
    cells.append(("`ref_span_v`", f"{values['ref_span_v']:.5f} V"))
    cells.append(("`vcm_v`", f"{values['vcm_v']:.5f} V"))
    for stage in (1, 2):
        cells.append((f"`mdac{stage}_offset_v`", f"{values[f'mdac{stage}_offset_v'] * 1e3:+.2f} mV"))
    cells.append(("`sample_delay_s`", f"{values['sample_delay_s'] * 1e9:+.3f} ns"))
    for flash, count, scale in FLASHES:
        first, last = values[f"{flash}_th_1"] * 1e3, values[f"{flash}_th_{count}"] * 1e3
        cells.append((f"`{flash}_th_1`, `{flash}_th_{count}`", f"{first:+.1f}, {last:+.1f} mV"))
        cells.append((f"{flash.upper()} largest error to ideal", f"{worst_error(values, flash, count, scale) * 1e3:.1f} mV"))
    return cells


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def table(columns, folders):
    """Markdown lines of the generated block."""
    names = [label for label, _ in rows(columns[0])]
    cells = [dict(rows(column)) for column in columns]
    heads = [f"{column['corner']}, {column['range']}" for column in columns]
    lines = [BEGIN,
             f"Generated by `scripts/char_table.py` from {', '.join(f'`{folder}`' for folder in folders)}. "
             "Do not edit: rerun the script.",
             "",
             "| Parameter | " + " | ".join(heads) + " |",
             "|---|" + "---|" * len(heads)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(cell[name] for cell in cells) + " |")
    lines.append(END)
    return lines


def replace_block(text, block):
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise TableError(f"the note needs exactly one '{BEGIN}' line and one '{END}' line")
    first, last = lines.index(BEGIN), lines.index(END)
    if last < first:
        raise TableError("the end marker comes before the begin marker")
    return "\n".join(lines[:first] + block + lines[last + 1:]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write the parameter table of the characterisation note.")
    parser.add_argument("sources", nargs="+", help="params.txt files or sign-off run folders")
    parser.add_argument("--note", default=str(NOTE), help="note to write (default the characterisation note)")
    args = parser.parse_args(argv)
    try:
        files, folders = [], []
        for source in args.sources:
            found = files_of(source)
            files += found
            for path in found:
                folder = display(path.parent)
                if folder not in folders:
                    folders.append(folder)
        columns = []
        for path in files:
            print(f"reading {display(path)}")
            columns.append(read_params(path))
        note = Path(args.note)
        text = replace_block(note.read_text(), table(columns, folders))
        note.write_text(text)
        print(f"wrote the table of {len(columns)} characterisations into {display(note)}")
    except (TableError, OSError) as error:
        print(f"char_table failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
