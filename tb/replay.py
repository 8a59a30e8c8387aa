# Correction logic on the recorded decisions of a converter run

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spectrum  # noqa: E402

RECORD = "decisions.txt"
CODES = "code.txt"
SOURCES = (ROOT / "rtl/gavra_correct.sv", ROOT / "tb/gavra_correct_replay.sv")

# logic inputs from din[30] down to din[0], as in the d_cosim harness
NODES = (["rst_n", "clkl"] + [f"t3l{k}" for k in range(15, 0, -1)]
         + [f"t2l{k}" for k in range(7, 0, -1)] + [f"t1l{k}" for k in range(7, 0, -1)])


def read_record(path):
    """Time and the logic inputs' levels, one column a node in din order."""
    path = Path(path)
    if not path.is_file():
        raise spectrum.RecordError(f"no decision record {path}")
    with open(path) as handle:
        header = handle.readline().split()
    expected = ["time"] + [f"v({name})" for name in NODES]
    if header != expected:
        raise spectrum.RecordError(f"{path} does not hold time and the {len(NODES)} logic inputs in order")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spectrum.RecordError(f"{path}: unparsed line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(expected):
        raise spectrum.RecordError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise spectrum.RecordError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise spectrum.RecordError(f"{path} does not start at 0 in rising time")
    return time, data[:, 1:]


def events(time, levels, threshold):
    """Logic input vectors at the times where any input crosses the threshold.

    Each crossing time is interpolated linearly between the two recorded points
    around it. Times are whole femtoseconds, the replay's time unit.
    """
    high = levels > threshold
    changes = []
    for column in range(levels.shape[1]):
        voltage = levels[:, column]
        for index in np.flatnonzero(high[1:, column] != high[:-1, column]) + 1:
            v0, v1 = voltage[index - 1], voltage[index]
            t0, t1 = time[index - 1], time[index]
            at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            changes.append((int(round(at * 1e15)), column, bool(high[index, column])))
    changes.sort(key=lambda change: change[0])

    state = high[0].copy()
    vectors = [(0, "".join("1" if bit else "0" for bit in state))]
    for at, column, level in changes:
        state[column] = level
        text = "".join("1" if bit else "0" for bit in state)
        if at == vectors[-1][0]:
            vectors[-1] = (at, text)
        else:
            vectors.append((at, text))
    return vectors


def run_logic(folder, vectors, stop_fs):
    """Compile rtl/gavra_correct.sv with the replay bench and run it on the vectors."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spectrum.RecordError(f"missing tool: {tool} (Icarus Verilog)")
    events_path = folder / "replay_events.txt"
    codes_path = folder / "replay_codes.txt"
    with open(events_path, "w") as handle:
        handle.write(f"{stop_fs}\n")
        for at, text in vectors:
            handle.write(f"{at} {text}\n")
    codes_path.unlink(missing_ok=True)

    # compile
    binary = folder / "replay.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spectrum.RecordError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")

    # replay
    done = subprocess.run(["vvp", "-n", str(binary), f"+events={events_path}", f"+codes={codes_path}"],
                          capture_output=True, text=True)
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "replay: " not in done.stdout or "fatal" in done.stdout.lower():
        raise spectrum.RecordError(f"the replay failed (exit {done.returncode}), see {folder}/replay.log")
    return read_logic_codes(codes_path)


def read_logic_codes(path):
    """Times in seconds and codes from the replay's change list, refusing unknown bits."""
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2 or not fields[0].isdigit() or len(fields[1]) != 8:
                raise spectrum.RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
            rows[int(fields[0])] = fields[1].lower()
    if not rows:
        raise spectrum.RecordError(f"{path} holds no code")

    # only the last value at each instant holds
    times = sorted(rows)
    unknown = [at for at in times if set(rows[at]) - {"0", "1"}]
    if unknown:
        raise spectrum.RecordError(f"the logic gave an unknown code bit at {unknown[0] * 1e-15:.4g} s "
                                   f"({rows[unknown[0]]}), {len(unknown)} times in all")
    return np.array(times) * 1e-15, np.array([int(rows[at], 2) for at in times])


def replay(folder, stimulus):
    """Replay the logic on folder's decision record and write code.txt as a time and code table."""
    folder = Path(folder)
    try:
        threshold = stimulus["vddl_v"] / 2
    except KeyError:
        raise spectrum.RecordError("stimulus.txt lacks vddl_v") from None
    time, levels = read_record(folder / RECORD)

    # the record must hold the last code that is read
    last_read = stimulus["cycle_start_s"] + (stimulus["samples"] + stimulus["latency"] + 0.5) * stimulus["period_s"]
    if time[-1] < last_read:
        raise spectrum.RecordError(f"the decision record ends at {time[-1]:.4g} s, "
                                   f"before the last code at {last_read:.4g} s")

    vectors = events(time, levels, threshold)
    print(f"replaying the correction logic: {len(vectors)} input vectors, threshold {threshold:.3f} V")
    times, codes = run_logic(folder, vectors, int(round(time[-1] * 1e15)))
    np.savetxt(folder / CODES, np.column_stack([times, codes]), fmt=["%.15e", "%d"])
    return times, codes

