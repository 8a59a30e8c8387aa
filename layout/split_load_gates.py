# Bench copy of the merged amp with the load gates on their own node

import re
import sys

from merge_parallel import MOS

NAME = "amp_split"
GATE = "vgl"
SPLIT = "vgl_load"
LOADS = ("lp", "ln")


def split(lines):
    """Return the lines as subcircuit NAME, with the load gates moved onto SPLIT.

    A load is a PMOS whose gate is on GATE and whose drain or source is on lp or
    ln. The diode, with gate and drain on GATE, stays. GATE and SPLIT become the
    last two ports, and every capacitor stays where the extraction put it.
    """
    header = next((index for index, line in enumerate(lines) if line.startswith(".subckt amp ")), None)
    if header is None:
        raise ValueError("no .subckt amp")
    ports = lines[header].split()[2:]
    if GATE in ports or SPLIT in ports:
        raise ValueError(f"{GATE} or {SPLIT} is already a port")

    out = list(lines)
    out[header] = " ".join([".subckt", NAME] + ports + [GATE, SPLIT])
    moved = {load: 0 for load in LOADS}
    diodes = 0
    for index, line in enumerate(out):
        found = MOS.match(line)
        if not found or found.group(3) != GATE:
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        if GATE in (drain, source):
            diodes += 1
            continue
        loads = [net for net in LOADS if net in (drain, source)]
        if model != "sg13_hv_pmos" or not loads:
            raise ValueError(f"{name} is gated by {GATE} but is no load: {line}")
        moved[loads[0]] += 1
        out[index] = f"{name} {drain} {SPLIT} {source} {bulk} {model} {rest}"

    if diodes == 0:
        raise ValueError(f"no diode on {GATE}")
    for load, count in moved.items():
        if count == 0:
            raise ValueError(f"no load device on {load}")
    ends = [index for index, line in enumerate(out) if re.match(r"\.ends\b", line)]
    if not ends:
        raise ValueError("no .ends")
    out[ends[0]] = f".ends {NAME}"
    return out, moved


def main(argv):
    if len(argv) != 3:
        print("usage: split_load_gates.py MERGED TARGET")
        return 2
    source, target = argv[1:]
    try:
        lines, moved = split(open(source).read().splitlines())
    except (OSError, ValueError) as error:
        print(f"{source}: {error}")
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    counts = ", ".join(f"{count} on {load}" for load, count in moved.items())
    print(f"moved the load gates of {source} onto {SPLIT} ({counts}) in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
