# Parallel fingers of an extracted netlist merged into one device each

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    """Return the lines with every group of parallel MOS fingers as one device.

    Fingers are parallel when model, length, gate and bulk agree and their
    drain and source connect the same two nets in either order. A device with
    all four terminals on one net is dropped, because it carries no current
    and its junctions see no voltage.
    """
    groups = OrderedDict()
    others = []
    for line in lines:
        found = MOS.match(line)
        if not found:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        if drain == gate == source == bulk:
            continue
        parameters = dict(item.split("=", 1) for item in rest.split())
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "rest": parameters}
        group = groups[key]
        swapped = drain != group["drain"]
        for item in SUMMED:
            taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
            group["sums"][item] += value(parameters.get(taken, "0"))
        group["count"] += int(parameters.get("ng", "1"))

    merged = []
    for (model, length, gate, bulk, _), group in groups.items():
        sums = group["sums"]
        extra = " ".join(f"{key}={text}" for key, text in group["rest"].items()
                         if key not in SUMMED + ("l", "ng"))
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"w={sums['w']:.6g} l={length} ng={group['count']} "
                      f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} "
                      f"{extra}".rstrip())
    return others, merged


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED MERGED")
        return 2
    source, target = argv[1:]
    lines = open(source).read().splitlines()
    count = sum(1 for line in lines if MOS.match(line))
    others, merged = merge(lines)
    ends = next((index for index, line in enumerate(others) if line.startswith(".ends")), None)
    if ends is None or count == 0:
        print(f"{source}: no subcircuit with MOS devices")
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(others[:ends] + merged + others[ends:]) + "\n")
    print(f"merged {count} MOS fingers of {source} into {len(merged)} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
