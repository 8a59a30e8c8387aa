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
    """Write NAME.sp into folder, run ngspice on it there and return the text of NAME.log.

    ngspice's standard output goes to NAME.log and its standard error to NAME.err.
    One file for both let a note on standard error land inside a result line
    (a characterisation read "resultNote: Starting dynamic gmin stepping" and
    lost fc_m2), because the two streams are flushed at different times. Both
    files are searched for the lines that void the run; only the standard
    output, where the decks echo their results, is returned.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    with open(log, "w") as out_handle, open(err, "w") as err_handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out_handle, stderr=err_handle)
    text = log.read_text(errors="replace")
    err_text = err.read_text(errors="replace")
    failed = [line.strip() for line in (text + "\n" + err_text).splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failed:
        raise NgspiceError(f"ngspice failed on {deck} (exit {done.returncode}): {failed[:2]}")
    return text
