# One ngspice run in its own folder, and the log lines that void it

import re
import subprocess
from pathlib import Path

# An error line, a time step that collapsed or an aborted analysis voids the run,
# as it does a deck run of signoff.
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Error:|Timestep too small|simulation\(s\) aborted|interrupted due to error")


class NgspiceError(Exception):
    pass


def run(folder, name, deck_text):
    """Write NAME.sp into folder, run ngspice on it there and return the text of NAME.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failed:
        raise NgspiceError(f"ngspice failed on {deck} (exit {done.returncode}): {failed[:2]}")
    return text
