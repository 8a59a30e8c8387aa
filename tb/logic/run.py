#!/usr/bin/env python3
# Correction logic bench

import os
import re
import subprocess
import sys

LOGIC = "build/logic/gavra_logic"
RESET = "build/logic/gavra_reset.vvp"
PARAMS = "tests/cases/model/ideal.params"


class BenchError(Exception):
    pass


def run(command, log_path):
    """Run one simulation, keep its output in the run folder, return its lines."""
    print("running:", " ".join(command), flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}") from None
    with open(log_path, "w") as log:
        log.write(result.stdout)
    lines = result.stdout.splitlines()
    for line in lines:
        if not line.startswith("result "):
            print("  " + line)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return lines


def result(lines, name):
    """The one 'result NAME N' line of a simulation."""
    found = []
    for line in lines:
        match = re.fullmatch(rf"result {name} (\d+)", line.strip())
        if match:
            found.append(int(match.group(1)))
    if len(found) != 1:
        raise BenchError(f"expected one result for {name}, found {len(found)}")
    return found[0]


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        # check the builds
        for path in (LOGIC, RESET, PARAMS):
            if not os.path.isfile(os.path.join(root, path)):
                raise BenchError(f"{path} is missing (make logic)")

        # run the self-checking bench around the model
        lines = run([os.path.join(root, LOGIC), f"+params={os.path.join(root, PARAMS)}"],
                    os.path.join(folder, "logic.log"))
        vectors = result(lines, "vectors")
        failures = result(lines, "failures")
        if vectors == 0:
            raise BenchError("the logic bench checked no vector")

        # run the reset test in Icarus
        lines = run(["vvp", "-n", os.path.join(root, RESET)], os.path.join(folder, "reset.log"))
        unknown = result(lines, "unknown_outputs")
    except BenchError as error:
        print(f"logic bench failed: {error}")
        return 1

    print(f"vectors = {vectors}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
