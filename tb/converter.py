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
sys.path.insert(0, str(ROOT / "model"))
import equations  # noqa: E402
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
        if line.startswith(("param ", "note: ", "clocked core", "threshold_resolution_mv")):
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


def write_stimulus(path, samples, signal_bin, full_scale_v, vcm_v, amplitude_dbfs=-0.5, fs=10e6, settle_cycles=8):
    """Stimulus of a model-only run, with the transistor bench's clocks, at a given full scale and common mode."""
    period = 1 / fs
    edge, gap, early = 0.5e-9, 2e-9, 1.5e-9
    pulse_width = period / 2 - gap - 2 * edge
    values = {
        "fs_hz": fs, "period_s": period, "cycle_start_s": settle_cycles * period,
        "first_sample_s": settle_cycles * period + edge + pulse_width - early + edge / 2,
        "fin_hz": signal_bin * fs / samples, "samples": samples, "signal_bin": signal_bin,
        "latency": 3, "phase_deg": 20.0, "amplitude_v": full_scale_v * 10 ** (amplitude_dbfs / 20),
        "vcm_v": vcm_v, "edge_s": edge, "gap_s": gap, "early_s": early,
    }
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))
    return values


def ideal_codes(stimulus, span):
    """Codes of an ideal 8-bit quantiser on the input at each nominal sampling instant."""
    instants = stimulus["first_sample_s"] + np.arange(int(stimulus["samples"])) * stimulus["period_s"]
    return np.array([equations.ideal_code(equations.stimulus_input(stimulus, instant) / span)
                     for instant in instants], dtype=int)


def differences(codes, reference):
    """Count of samples whose codes differ, and the largest difference in LSB."""
    codes = np.asarray(codes, dtype=int)
    reference = np.asarray(reference, dtype=int)
    if codes.shape != reference.shape:
        raise RunError(f"{codes.size} codes against {reference.size} reference codes")
    difference = np.abs(codes - reference)
    return int(np.count_nonzero(difference)), int(difference.max())


def main(argv):
    args = argv[1:]
    range_name = "10m"
    if len(args) == 3 and args[1] == "--range" and args[2] in ("10m", "2p5"):
        range_name = args[2]
        args = args[:1]
    if len(args) != 1:
        print("usage: converter.py DECK [--range 10m|2p5]")
        return 2
    here = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        print(f"running the whole converter at {corner}")
        stimulus, result, figures = run_converter(ROOT / args[0], here / "converter")
        print(f"transistor SNDR {result['sndr_db']:.3f} dB")
        transistor = np.loadtxt(here / "converter/codes.txt", dtype=int, ndmin=1)

        print(f"characterising the blocks at {corner}, {range_name} range")
        params, at_edge = characterise(here / "char", ["--range", range_name, "--clocked"])

        print("running the model on the transistor run's stimulus")
        codes = run_model(params, here / "converter/stimulus.txt", here / "model_codes.txt")
        model = adc_post.measure(codes, stimulus)
        print(f"model SNDR {model['sndr_db']:.3f} dB")

        print("comparing the codes sample by sample, with an ideal quantiser beside them")
        ideal = ideal_codes(stimulus, equations.read_params(params)["ref_span_v"])
        np.savetxt(here / "ideal_codes.txt", ideal, fmt="%d")
        ideal_result = adc_post.measure(ideal, stimulus)
        code_diff = differences(codes, transistor)
        ideal_diff = differences(ideal, transistor)
        if ideal_diff[0] == 0:
            raise RunError("the transistor codes equal the ideal quantiser's, so no share can be given")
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
    print(f"code_diff_count = {code_diff[0]}")
    print(f"code_diff_max = {code_diff[1]}")
    print(f"ideal_diff_count = {ideal_diff[0]}")
    print(f"ideal_diff_max = {ideal_diff[1]}")
    print(f"code_diff_share = {code_diff[0] / ideal_diff[0]:.4f}")
    print(f"ideal_sndr_db = {ideal_result['sndr_db']:.3f}")
    print(f"thresholds_at_edge = {at_edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
