#!/usr/bin/env python3
# Whole converter, characterisation and model at one corner

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
import spectrum  # noqa: E402
import adc_post  # noqa: E402
import ngspice_run  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DECK_FIGURES = ("power_mw", "vocm_error_mv", "vocm_flash3_error_mv", "vocm_flash3_mv")


class RunError(Exception):
    pass


def inline(text):
    """Deck text with its includes inlined and $ROOT set, as signoff does for a deck bench."""
    lines = []
    for line in text.splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            lines += inline(Path(match[1].strip('"')).read_text()).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def ngspice(folder, deck_text):
    """Run one deck in its folder as run.sp and return its log."""
    try:
        return ngspice_run.run(folder, "run", deck_text)
    except ngspice_run.NgspiceError as error:
        raise RunError(str(error)) from None


def run_converter(deck, folder):
    """Run the transistor converter and measure its spectrum."""
    lines = Path(deck).read_text().splitlines()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = inline("\n".join(lines[1:]))
    text = ngspice(folder, f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")

    figures = deck_figures(text)
    stimulus, result = adc_post.analyse_run(folder)
    return stimulus, result, figures


def deck_figures(text):
    """Every value that the converter deck printed under each of DECK_FIGURES, in order."""
    figures = {name: [] for name in DECK_FIGURES}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in figures:
            try:
                value = float(match[2])
            except ValueError:
                raise RunError(f"the converter run printed {match[1]} as {match[2]!r}") from None
            if not np.isfinite(value):
                raise RunError(f"the converter run printed {match[1]} as {match[2]!r}")
            figures[match[1]].append(value)
    missing = [name for name, values in figures.items() if not values]
    if missing:
        raise RunError(f"the converter run printed no {', '.join(missing)}")
    return figures


def characterise(folder, extra=()):
    """Block characterisation at this corner, into params.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, str(ROOT / "tb/char/characterise.py"), str(folder), *extra],
                          cwd=ROOT, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith(("param ", "note: ")):
            print(line)
    (folder / "characterise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"characterisation failed, see {folder}/characterise.log")
    counts = [FIGURE.match(line) for line in done.stdout.splitlines()]
    counts = [int(match[2]) for match in counts if match and match[1] == "thresholds_at_edge"]
    if len(counts) != 1:
        raise RunError(f"the characterisation printed {len(counts)} thresholds_at_edge lines, see {folder}/characterise.log")
    return folder / "params.txt", counts[0]


def run_model(params, stimulus_path, codes_path, *overrides):
    """Run the real-number model and read its codes."""
    model = ROOT / "build/model/gavra_model"
    if not model.exists():
        raise RunError(f"{model} is not built")
    done = subprocess.run([str(model), f"+params={params}", f"+stimulus={stimulus_path}", f"+codes={codes_path}", *overrides],
                          capture_output=True, text=True)
    Path(str(codes_path) + ".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"the model stopped (exit {done.returncode}), see {codes_path}.log")
    codes = np.loadtxt(codes_path, dtype=float, ndmin=1)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise RunError(f"{codes_path} holds no codes")
    return codes


def write_stimulus(path, samples, signal_bin, amplitude_dbfs=-0.5, fs=10e6, settle_cycles=8):
    """Stimulus of a model-only run, with the transistor bench's clocks and input."""
    period = 1 / fs
    edge, gap, early = 0.5e-9, 2e-9, 1.5e-9
    pulse_width = period / 2 - gap - 2 * edge
    values = {
        "fs_hz": fs, "period_s": period, "cycle_start_s": settle_cycles * period,
        "first_sample_s": settle_cycles * period + edge + pulse_width - early + edge / 2,
        "fin_hz": signal_bin * fs / samples, "samples": samples, "signal_bin": signal_bin,
        "latency": 3, "phase_deg": 20.0, "amplitude_v": 1.2 * 10 ** (amplitude_dbfs / 20),
        "vcm_v": 1.5, "edge_s": edge, "gap_s": gap, "early_s": early,
    }
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: converter.py DECK")
        return 2
    here = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        print(f"running the whole converter at {corner}")
        stimulus, result, figures = run_converter(ROOT / argv[1], here / "converter")
        print(f"transistor SNDR {result['sndr_db']:.3f} dB")

        print(f"characterising the blocks at {corner}")
        params, at_edge = characterise(here / "char")

        print("running the model on the transistor run's stimulus")
        codes = run_model(params, here / "converter/stimulus.txt", here / "model_codes.txt")
        model = adc_post.measure(codes, stimulus)
        print(f"model SNDR {model['sndr_db']:.3f} dB")
    except (RunError, OSError, ValueError, KeyError, spectrum.RecordError) as error:
        print(f"run failed: {error}")
        return 1

    for name in adc_post.FIGURES:
        print(f"{name} = {result[name]:.3f}")
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.4f}")
    print(f"model_sndr_db = {model['sndr_db']:.3f}")
    print(f"model_sfdr_db = {model['sfdr_db']:.3f}")
    print(f"model_error_db = {abs(model['sndr_db'] - result['sndr_db']):.3f}")
    print(f"thresholds_at_edge = {at_edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
