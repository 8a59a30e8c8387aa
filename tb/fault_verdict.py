#!/usr/bin/env python3
# Verdict of a planted fault run outside CI

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def limits(config, rows):
    """min and max of each named project row."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(config).read_text()).get("spec", [])}
    missing = [row for row in rows if row not in specs]
    if missing:
        raise SystemExit(f"fault verdict: {config} has no row {', '.join(missing)}")
    return {row: (specs[row].get("min"), specs[row].get("max")) for row in rows}


def values(path, rows):
    """Every value that a run gave each row."""
    if not Path(path).is_file():
        raise SystemExit(f"fault verdict: no {path}, so the fault was not run")
    found = {row: [] for row in rows}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] in found:
                try:
                    found[line["row"]].append(float(line["value"]))
                except ValueError:
                    raise SystemExit(f"fault verdict: {path}: row {line['row']} holds {line['value']!r}") from None
    return found


def main(argv):
    if len(argv) < 4:
        print("usage: fault_verdict.py NAME VALUES_CSV ROW [ROW ...]")
        return 2
    name, path, rows = argv[1], argv[2], argv[3:]
    bounds = limits(ROOT / "signoff/gavra.toml", rows)
    found = values(path, rows)
    caught = []
    for row in rows:
        low, high = bounds[row]
        if not found[row]:
            print(f"fault {name}: row {row} has no value, so the fault counts as not run")
            return 1
        for value in found[row]:
            outside = (low is not None and value < low) or (high is not None and value > high)
            print(f"fault {name}: {row} = {value:g} (limit {low if low is not None else '-'} to "
                  f"{high if high is not None else '-'}){', missed' if outside else ''}")
            if outside:
                caught.append(row)
    if caught:
        print(f"fault {name}: caught by {', '.join(sorted(set(caught)))}")
        return 0
    print(f"fault {name}: not caught, every row held")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
