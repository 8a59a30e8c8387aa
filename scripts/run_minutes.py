# Simulation time of a sign-off run, from its run folders

import os
import subprocess
import sys
from collections import defaultdict


def birth_time(path):
    """Creation time of a file, or None where the file system keeps none."""
    result = subprocess.run(["stat", "-c", "%W", path], capture_output=True, text=True)
    try:
        seconds = float(result.stdout.strip())
    except ValueError:
        return None
    return seconds if result.returncode == 0 and seconds > 0 else None


def is_run(folder, files):
    """A run folder holds a command file next to its log."""
    return any(log + ".cmd" in files and log in files for log in ("run.log", "command.log"))


def run_minutes(top):
    """Minutes of each run folder under top, from its start to its log.

    A run starts when its log is created. The command file is written when the
    run is queued, which can be earlier when runs wait for a free core, so it
    stands in only where the file system keeps no creation time.

    A run folder with further run folders below it is a sign-off run of a planted
    fault, which only waits for the simulations below it; those are counted
    themselves, so the wrapper is not counted a second time.
    """
    found = []
    walked = list(os.walk(top))
    runs = {folder for folder, _, files in walked if is_run(folder, files)}
    wrappers = {folder for folder in runs
                if any(other != folder and other.startswith(folder + os.sep) for other in runs)}
    for folder, _, files in walked:
        if folder in wrappers:
            continue
        for log in ("run.log", "command.log"):
            if log + ".cmd" in files and log in files:
                start = os.path.getmtime(os.path.join(folder, log + ".cmd"))
                created = birth_time(os.path.join(folder, log))
                if created is not None:
                    start = max(start, created)
                end = os.path.getmtime(os.path.join(folder, log))
                if "post.log" in files:
                    end = max(end, os.path.getmtime(os.path.join(folder, "post.log")))
                found.append((os.path.relpath(folder, top), (end - start) / 60.0))
    return found


def main(argv):
    if len(argv) < 2:
        print("usage: run_minutes.py FOLDER [FOLDER ...]")
        return 2
    total = 0.0
    for top in argv[1:]:
        runs = run_minutes(top)
        if not runs:
            print(f"no run folders under {top}")
            return 1
        by_part = defaultdict(lambda: [0, 0.0])
        for path, minutes in runs:
            part = path.split(os.sep)[:2]
            key = "/".join(part)
            by_part[key][0] += 1
            by_part[key][1] += minutes
        print(f"{top}:")
        for key, (count, minutes) in sorted(by_part.items(), key=lambda item: -item[1][1]):
            print(f"  {key}: {count} runs, {minutes:.1f} min")
        subtotal = sum(minutes for _, minutes in runs)
        print(f"  total: {len(runs)} runs, {subtotal:.1f} min")
        total += subtotal
    print(f"core_minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
