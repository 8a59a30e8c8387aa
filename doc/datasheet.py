#!/usr/bin/env python3
# Gavra datasheet from a CI run

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
import adc_post  # noqa: E402
import converter  # noqa: E402
import linearity  # noqa: E402
import spectrum  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:from|to|at|targ|trig)=.*)?\s*$")
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_SUPPLY = {"tt": (3.3, 1.2), "ss_cold": (3.0, 1.08), "ff_hot": (3.6, 1.32)}
REFERENCE_VOLTS = {"i_vrefp": 2.1, "i_vrefn": 0.9, "i_vcm": 1.5}
LSB_V = 2.4 / 256
FULL_SCALE_V = 1.2
DENSITY_POINTS = 65536
DENSITY_BIN = 4099
DENSITY_DBFS = 0.3
SWEEP_POINTS = 4096
SWEEP_BINS = (13, 209, 417, 825, 1229, 1637, 2041)
# half of the model's delay window: a slip of two samples shows as 0.69 ns at bin 2041
MODEL_WINDOW_S = 0.25e-9
SWEEP_DBFS = (-40, -35, -30, -25, -20, -15, -10, -6, -3, -1, -0.5, 0)
NOISE_NAMES = ("noise_out_uv", "noise_amplify_in_uv", "noise_sample_in_uv", "noise_in_uv", "noise_in_lsb")
EXTRACTED = "extracted amp, other blocks schematic"
SOURCES = {"adc10": EXTRACTED, "adc2p5": EXTRACTED, "amp": EXTRACTED, "mdac_gain": EXTRACTED,
           "range_switch": EXTRACTED, "ratio_match": EXTRACTED, "comp_offset": "schematic",
           "startup": "schematic", "model_mc": "model"}


class InputError(Exception):
    pass


# reading the run

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


def read_figures(path):
    """Every 'name = number' line of a log, as lists in printed order."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not np.isfinite(value):
            raise InputError(f"{path}:{number}: {match[1]} is not a finite number")
        figures.setdefault(match[1], []).append(value)
    return figures


def log_values(path, name):
    values = read_figures(path).get(name)
    if not values:
        raise InputError(f"{path} prints no '{name} = number' line")
    return values


def read_values(path):
    """Rows of spec/values.csv as {row: [(where, value, unit)]}."""
    text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise InputError(f"{path} does not start with the header row,where,value,unit")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) < 4:
            raise InputError(f"{path}:{number}: expected at least 4 fields, got {len(row)}")
        try:
            value = float(row[2])
        except ValueError:
            raise InputError(f"{path}:{number}: value {row[2]!r} is not a number") from None
        values.setdefault(row[0], []).append((row[1], value, row[3]))
    if not values:
        raise InputError(f"{path} holds no values")
    return values


def read_limits(repository):
    """Every [[spec]] row of the run's configuration, locked file included."""
    rows = {}
    for name in ("gavra.limits.toml", "gavra.toml"):
        path = repository / "signoff" / name
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_pending(repository):
    path = repository / "signoff" / "pending"
    keys = set()
    for line in read_text(path).splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def run_description(repository):
    done = subprocess.run(["git", "-C", str(repository), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise InputError(f"{repository} is not a git repository, so the CI run has no commit to name")
    commit = done.stdout.strip()
    dirty = subprocess.run(["git", "-C", str(repository), "diff", "--quiet", "HEAD"]).returncode != 0
    return f"the CI run of commit {commit}" + (" (with uncommitted changes)" if dirty else "")


def run_folder(spec, bench, corner):
    """A converter run folder of either layout: the deck bench's or the command bench's converter/."""
    for folder in (spec / bench / corner / "converter", spec / bench / corner):
        if (folder / "codes.txt").exists():
            return folder
    raise InputError(f"{spec / bench / corner} holds no codes.txt, neither itself nor in converter/")


def bench_log(spec, bench, corner, name):
    """Log of a run folder that prints the named figure."""
    base = spec / bench / corner
    candidates = [base / "run.log", base / "command.log", base / "post.log", base / "converter" / "run.log"]
    for path in candidates:
        if path.exists() and name in read_figures(path):
            return path
    raise InputError(f"no log in {base} prints '{name} = number'")


# picking min, typical and max

def corner_of(where):
    return where.split(",")[0].split()[0] if where.strip() else ""


def spread(entries, low=None, high=None, needs_typical=True):
    """Least, typical and greatest value, and the worst against the limits.

    Typical is the worst value at tt, since a row often holds several values
    there (both loads, both ranges).
    """
    if not entries:
        raise InputError("a row has no values")
    values = np.array([value for _, value in entries], dtype=float)
    typical = [(where, value) for where, value in entries if corner_of(where) == "tt"]
    if not typical and needs_typical:
        raise InputError("a row has no value at tt")

    def worst_of(pairs):
        if low is not None and high is not None:
            return min(pairs, key=lambda pair: min(pair[1] - low, high - pair[1]))
        if high is not None:
            return max(pairs, key=lambda pair: pair[1])
        return min(pairs, key=lambda pair: pair[1])

    worst_where, worst = worst_of(entries)
    return {"min": float(values.min()), "typ": worst_of(typical)[1] if typical else None, "max": float(values.max()),
            "worst": worst, "worst_where": worst_where}


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return "none"


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


# key figures

KEY_ROWS = (
    ("sndr_10", "SNDR, 10 MS/s, 1.016 MHz, -0.5 dBFS", "dB"),
    ("sndr_2p5", "SNDR, 2.5 MS/s, 0.996 MHz, -0.5 dBFS", "dB"),
    ("power_10", "Power, 10 MS/s", "mW"),
    ("power_2p5", "Power, 2.5 MS/s", "mW"),
    ("amp_gain", "Amplifier DC gain, both loads, both ranges", "dB"),
    ("amp_pm", "Amplifier phase margin, both loads, both ranges", "deg"),
    ("amp_cm_pm", "Common-mode loops' phase margin", "deg"),
    ("mdac_gain_error", "MDAC1 gain error, mean and 3 sigma", "%"),
    ("comp_offset", "Comparator offset sigma, FLASH2", "mV"),
    ("comp_offset_flash1", "Comparator offset sigma, FLASH1", "mV"),
    ("comp_offset_preamp", "Preamplifier and comparator offset sigma, FLASH3", "mV"),
    ("range_switch", "Bias currents 2 us after a range change, error", "%"),
    ("range_ratio", "Low-range bias current against a quarter of the high range, error", "%"),
    ("bias_startup", "Bias start-up after the supply ramp", "us"),
    ("vocm_flash3", "Output common mode at every FLASH3 decision, 10 MS/s, from VCM", "mV"),
    ("vocm_flash3_2p5", "Output common mode at every FLASH3 decision, 2.5 MS/s, from VCM", "mV"),
    ("vocm_flash3_switch", "Output common mode at FLASH3's decision 2 us after a range change, from VCM", "mV"),
    ("vocm_flash3_amp", "Output common mode at FLASH3's phase, amp bench operating point, from VCM", "mV"),
)
MODEL_ROWS = (
    ("model_agreement", "Model SNDR against transistor SNDR, 10 MS/s", "dB"),
    ("model_agreement_2p5", "Model SNDR against transistor SNDR, 2.5 MS/s", "dB"),
    ("code_diff_max", "Largest model code difference from the transistor code, 10 MS/s", "LSB"),
    ("code_diff_max_2p5", "Largest model code difference from the transistor code, 2.5 MS/s", "LSB"),
    ("code_diff_share", "Samples where the model code differs, over an ideal quantiser's, 10 MS/s", ""),
    ("code_diff_share_2p5", "Samples where the model code differs, over an ideal quantiser's, 2.5 MS/s", ""),
    ("model_sndr_4096", "Model SNDR, 4096 points, mismatch", "dB"),
    ("model_sfdr_4096", "Model SFDR, 4096 points, mismatch", "dB"),
)

AGREEMENT_ROWS = ("model_agreement", "model_agreement_2p5", "code_diff_max", "code_diff_max_2p5",
                  "code_diff_share", "code_diff_share_2p5")


def key_figures(build, repository):
    gavra = build / "signoff" / "gavra"
    report = json.loads(read_text(gavra / "report.json"))
    try:
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        verdict = report["verdict"]
    except (KeyError, TypeError):
        raise InputError(f"{gavra / 'report.json'} has no spec check or verdict") from None
    values = read_values(gavra / "spec" / "values.csv")
    limits = read_limits(repository)
    pending = read_pending(repository)
    read_text(gavra / "spec" / "table.md")

    lines = []
    for name, label, unit in KEY_ROWS + MODEL_ROWS:
        optional = (name, label, unit) in MODEL_ROWS
        if name not in values:
            if optional:
                lines.append(f"| {label} | | not measured in this run | | {limit_text(limits[name].get('min'), limits[name].get('max'), unit)} | model | no |")
                continue
            raise InputError(f"values.csv has no row {name}")
        if name not in limits:
            raise InputError(f"the configuration has no [[spec]] row {name}")
        low, high = limits[name].get("min"), limits[name].get("max")
        entries = [(where, value) for where, value, _ in values[name]]
        # rows that the specification runs only away from tt have no typical value
        picked = spread(entries, low, high, needs_typical="tt" in limits[name].get("corners", ["tt"]))
        typical = "not run at tt" if picked["typ"] is None else None
        bench = limits[name]["figure"].split(".")[0]
        statistic = limits[name].get("statistic")
        limit = limit_text(low, high, unit)
        if name == "sndr_10":
            limit = f"at least {limits['sndr_10_typ']['min']:g} dB at tt, {low:g} dB at every corner"
        # stretch rows are printed by signoff and judge nothing
        if limits[name].get("stretch"):
            inside = (low is None or picked["min"] >= low) and (high is None or picked["max"] <= high)
            met = "yes (stretch)" if inside else "no (stretch)"
        elif name not in items:
            raise InputError(f"report.json judges no row {name}")
        else:
            met = "yes" if items[name] == "pass" else ("no (pending)" if f"gavra:spec:{name}" in pending else "no")
        if name == "sndr_10" and items.get("sndr_10_typ") != "pass":
            met = "no"
        if statistic == "3sigma":
            cells = (f"{picked['min']:.3g}", f"{np.mean([picked['min'], picked['max']]):.3g} (mean)", f"{picked['max']:.3g}")
        elif statistic:
            cells = ("", typical or f"{picked['typ']:.3g}", "")
        elif len(entries) == 1:
            cells = ("", typical or f"{picked['typ']:.4g}", "")
        else:
            cells = (f"{picked['min']:.4g}", typical or f"{picked['typ']:.4g}", f"{picked['max']:.4g}")
        source = "model against extracted amp" if name in AGREEMENT_ROWS else SOURCES.get(bench, EXTRACTED)
        lines.append(f"| {label} | {cells[0]} | {cells[1]} | {cells[2]} | {limit} | {source} | {met} |")
    return verdict, lines


def dynamic_rows(build):
    """SFDR and sampling delay of the transistor runs, which have no row of their own."""
    spec = build / "signoff" / "gavra" / "spec"
    earliest, latest = (value * 1e9 for value in adc_post.DELAY_WINDOW_S)
    window = f"{earliest:g} to {latest:g} ns (spectrum check)"
    lines = []
    for name, what, limit, low in (("sfdr_db", "SFDR", "none", 0), ("aperture_delay_ns", "Aperture delay", window, None)):
        for bench, rate in (("adc10", "10 MS/s, 1.016 MHz"), ("adc2p5", "2.5 MS/s, 0.996 MHz")):
            entries = [(corner, log_values(bench_log(spec, bench, corner, name), name)[0]) for corner in CORNERS]
            picked = spread(entries, low=low)
            lines.append(f"| {what}, {rate} | {picked['min']:.4g} | {picked['typ']:.4g} | {picked['max']:.4g} "
                         f"| {limit} | {EXTRACTED} | |")
    return lines


# spectra of the transistor runs

def plot_spectrum(result, fs_hz, samples, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = result["power"]
    full_scale = (spectrum.FULL_SCALE_CODES / 2) ** 2 * samples ** 2 / 4
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(power.size) * fs_hz / samples / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency[1:], level[1:], marker=".", linewidth=0.8)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def transistor_spectra(build, out, run):
    spec = build / "signoff" / "gavra" / "spec"
    results = {}
    for bench, rate in (("adc10", "10"), ("adc2p5", "2p5")):
        folder = run_folder(spec, bench, "tt")
        print(f"redrawing the spectrum of {folder}")
        try:
            stimulus = adc_post.read_stimulus(folder / "stimulus.txt")
            codes = spectrum.read_codes(folder / "codes.txt")
            samples = int(stimulus["samples"])
            result = adc_post.measure(codes, stimulus)
        except spectrum.RecordError as error:
            raise InputError(f"{folder}: {error}") from None
        title = (f"{samples} samples at {stimulus['fs_hz'] / 1e6:g} MS/s, tt, extracted amp, {run}\n"
                 f"SNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_db']:.2f} dB")
        plot_spectrum(result, stimulus["fs_hz"], samples, title, out / f"spectrum_{rate}.png")
        results[bench] = (result, stimulus)
    return results


# model runs

def run_model(model, params, folder, samples, signal_bin, dbfs, fs=10e6):
    if not Path(model).is_file():
        raise InputError(f"the model {model} is not built")
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_path = folder / f"stimulus_{samples}_{signal_bin}_{dbfs:g}.txt"
    codes_path = folder / f"codes_{samples}_{signal_bin}_{dbfs:g}.txt"
    stimulus = converter.write_stimulus(stimulus_path, samples, signal_bin, FULL_SCALE_V, 1.5, amplitude_dbfs=dbfs, fs=fs)
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
    done = subprocess.run([str(model), f"+params={params}", f"+stimulus={stimulus_path}", f"+codes={codes_path}",
                           f"+samples={samples}", f"+bin={signal_bin}", f"+amplitude={amplitude:.9g}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise InputError(f"the model stopped (exit {done.returncode}) on {params}: "
                         f"{(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    codes = np.loadtxt(codes_path, ndmin=1)
    if codes.size != samples or not np.all(np.isfinite(codes)):
        raise InputError(f"the model wrote {codes.size} codes to {codes_path}, expected {samples}")
    return codes, stimulus


def worst_mismatch_sample(spec):
    folders = sorted(path for path in (spec / "model_mc").glob("*_sample_*") if path.is_dir()) \
        if (spec / "model_mc").is_dir() else []
    if not folders:
        raise InputError(f"{spec / 'model_mc'} holds no CORNER_sample_N run folders")
    sndr = []
    for folder in folders:
        log = folder / "command.log"
        if not log.exists():
            log = folder / "run.log"
        sndr.append((log_values(log, "sndr_db")[-1], folder))
    return min(sndr, key=lambda pair: pair[0])


def plot_linearity(cases, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(cases), figsize=(6.4 * len(cases) / 1.4, 4.6), dpi=100, squeeze=False)
    for column, (title, dnl, inl) in enumerate(cases):
        codes = np.arange(1, dnl.size + 1)
        axes[0, column].plot(codes, dnl, linewidth=0.8)
        axes[0, column].set_ylabel("DNL (LSB)")
        axes[0, column].set_title(title, fontsize=8)
        axes[1, column].plot(np.arange(1, inl.size + 1), inl, linewidth=0.8, color="tab:red")
        axes[1, column].set_ylabel("INL (LSB)")
        axes[1, column].set_xlabel("code")
        for row in range(2):
            axes[row, column].grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def model_linearity(build, model, out, work, run):
    spec = build / "signoff" / "gavra" / "spec"
    typical = spec / "adc10" / "tt" / "char" / "params.txt"
    problems = []
    if not typical.is_file():
        problems.append(f"{typical} is missing")
    try:
        worst_sndr, worst_folder = worst_mismatch_sample(spec)
        worst_params = worst_folder / "char" / "params.txt"
        if not worst_params.is_file():
            problems.append(f"{worst_params} is missing")
    except InputError as error:
        problems.append(str(error))
    if not Path(model).is_file():
        problems.append(f"the model {model} is not built")
    if problems:
        raise InputError("; ".join(problems))

    rows, cases = [], []
    for label, params in (("tt, no mismatch", typical),
                          (f"{worst_folder.name} (worst model SNDR {worst_sndr:.2f} dB of the mismatch runs)", worst_params)):
        print(f"model over {DENSITY_POINTS} points for code density: {params}")
        codes, _ = run_model(model, params, work / "density", DENSITY_POINTS, DENSITY_BIN, DENSITY_DBFS)
        try:
            summary = linearity.summary(codes)
            dnl, inl, _ = linearity.dnl_inl(codes)
        except linearity.RecordError as error:
            raise InputError(f"code density of {params}: {error}") from None
        rows.append(f"| {label} | {summary['dnl_max_lsb']:.3f} (code {summary['worst_dnl_code']}) | "
                    f"{summary['inl_max_lsb']:.3f} (code {summary['worst_inl_code']}) | {summary['missing_codes']} |")
        cases.append((f"model, {label.split(' (')[0]}, {run}", dnl, inl))
    plot_linearity(cases, out / "linearity.png")
    return rows, worst_folder.name, worst_sndr


def model_sweeps(build, model, out, work, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = build / "signoff" / "gavra" / "spec" / "adc10" / "tt" / "char" / "params.txt"
    delay = sample_delay(params)
    frequency, amplitude = [], []
    for signal_bin in SWEEP_BINS:
        print(f"model over {SWEEP_POINTS} points at bin {signal_bin}")
        codes, stimulus = run_model(model, params, work / "sweep", SWEEP_POINTS, signal_bin, -0.5)
        frequency.append((stimulus["fin_hz"], analyse_model(codes, stimulus, -0.5, delay)))
    for dbfs in SWEEP_DBFS:
        print(f"model over {SWEEP_POINTS} points at {dbfs:g} dBFS")
        codes, stimulus = run_model(model, params, work / "sweep", SWEEP_POINTS, 417, dbfs)
        amplitude.append((dbfs, analyse_model(codes, stimulus, dbfs, delay)))

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    axes[0].plot([f / 1e6 for f, _ in frequency], [r["sndr_db"] for _, r in frequency], marker="o", label="SNDR")
    axes[0].plot([f / 1e6 for f, _ in frequency], [r["sfdr_db"] for _, r in frequency], marker="s", label="SFDR")
    axes[0].set_xlabel("input frequency (MHz)")
    axes[0].set_ylabel("dB")
    axes[0].set_title(f"model, tt, 10 MS/s, -0.5 dBFS, {SWEEP_POINTS} points", fontsize=8)
    axes[0].legend(fontsize=8)
    axes[1].plot([a for a, _ in amplitude], [r["sndr_db"] for _, r in amplitude], marker="o")
    axes[1].set_xlabel("input amplitude (dBFS)")
    axes[1].set_ylabel("SNDR (dB)")
    axes[1].set_title(f"model, tt, 10 MS/s, 1.018 MHz, {run}", fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "sweeps.png")
    plt.close(figure)
    return frequency, amplitude


def sample_delay(params):
    """The model's sampling delay from a characterisation's parameter file."""
    for line in read_text(params).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "sample_delay_s":
            return float(words[1])
    raise InputError(f"{params} gives no sample_delay_s")


def analyse_model(codes, stimulus, dbfs, delay):
    # The model samples delay after the nominal instant, so the window is centred
    # there. Below -0.5 dBFS it opens by 5 degrees of the input, because a -40 dBFS
    # sine spans three codes and its fundamental moves.
    half_width = MODEL_WINDOW_S
    if dbfs < -0.5:
        half_width += 5.0 / (360.0 * stimulus["fin_hz"])
    try:
        return spectrum.analyse(codes, int(stimulus["signal_bin"]), int(stimulus["samples"]), dbfs,
                                adc_post.expected_phase(stimulus), stimulus["fs_hz"],
                                (delay - half_width, delay + half_width), tolerance_db=1.5)
    except spectrum.RecordError as error:
        raise InputError(f"model record at bin {stimulus['signal_bin']}, {dbfs:g} dBFS: {error}") from None


# power

def supply_power(log, corner="tt"):
    """Power of each source from the average currents that the run log prints, in mW."""
    vdd, vddl = CORNER_SUPPLY[corner]
    volts = {"i_vdda": vdd, "i_vddl": vddl, **REFERENCE_VOLTS}
    figures = read_figures(log)
    missing = [name for name in volts if name not in figures]
    if missing or "power_mw" not in figures:
        raise InputError(f"{log} prints no {', '.join(missing or ['power_mw'])}")
    power = {name[2:]: -1000 * volts[name] * figures[name][-1] for name in volts}
    total = figures["power_mw"][-1]
    if abs(sum(power.values()) - total) > 0.005 * abs(total):
        raise InputError(f"{log}: the supplies add up to {sum(power.values()):.4f} mW against power_mw {total:.4f}")
    return power, total


def amp_power(spec, lp):
    values = log_values(spec / "amp" / f"tt_lp_{lp}" / "run.log", "amp_power_mw")
    if len(values) != 2:
        raise InputError(f"{spec / 'amp' / f'tt_lp_{lp}' / 'run.log'} prints {len(values)} amp_power_mw values, expected 2")
    return values


# range change and noise

def range_switch(spec):
    rows = []
    for corner in CORNERS:
        log = spec / "range_switch" / corner / "run.log"
        settle = max(log_values(log, "settle_error_pct"))
        vocm = max(log_values(log, "vocm_2us_mv"), key=abs)
        flash3 = max(log_values(log, "vocm_flash3_mv"), key=abs)
        invalid = max(log_values(log, "invalid_conversions"))
        rows.append(f"| {corner} | {settle:.3f} | {vocm:+.1f} | {flash3:+.1f} | {invalid:.0f} |")
    return rows


def read_noise(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and not line.startswith("#"):
            figures[match[1]] = float(match[2])
    missing = [name for name in NOISE_NAMES if name not in figures]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    if not all(np.isfinite(value) and value > 0 for value in figures.values()):
        raise InputError(f"{path} holds a noise figure that is not a positive number")
    return figures


def record_noise(log, path):
    """Copy the noise figures of one run log into the committed record."""
    figures = read_figures(log)
    missing = [name for name in NOISE_NAMES if name not in figures]
    if missing:
        raise InputError(f"{log} prints no {', '.join(missing)}")
    lines = ["# Generated by make noise (doc/datasheet.py --record-noise) from tb/noise.sp.",
             "# Run: signoff sim tb/records.toml noise --corner tt, extracted amp, other blocks schematic.",
             "# Estimate from .noise at the operating point of each phase; ngspice has no periodic noise analysis."]
    lines += [f"{name} = {figures[name][-1]:.6g}" for name in NOISE_NAMES]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# the document

PINS = """| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | data supply |
| vss | supply | 0 V | ground |
| vinp, vinn | input | VCM ± 0.6 V | differential input, 2.4 Vpp full scale, driven through 200 ohm per side |
| vrefp, vrefn, vcm | input | 2.1 V, 0.9 V, 1.5 V | references, each through 20 ohm with 1 nF to ground |
| q1, q2 | input | 0 to vdda | non-overlapping phases, 2 ns gaps, 0.5 ns edges |
| q1e, q2e | input | 0 to vdda | q1 and q2 with the falling edge 1.5 ns early |
| lp | input | 0 to vddl | high selects 2.5 MS/s |
| rst_n | input | 0 to vddl | correction logic reset, active low |
| dout[7:0] | output | 0 to vddl | output code, offset binary |"""

TIMING = """| Event | Edge |
|---|---|
| MDAC1 samples the input | falling edge of q1e (bottom-plate sampling) |
| FLASH1 decides on the input | falling edge of q1 |
| MDAC1 amplifies, MDAC2 samples the residue | q2 high, MDAC2 samples on the falling edge of q2e |
| FLASH2 decides on the residue | falling edge of q2 |
| MDAC2 amplifies | q1 high |
| FLASH3 decides on the second residue | falling edge of q1e |
| dout changes | after the rising edge of q1, 3 cycles after the sample |"""


def compose(run, verdict, key_lines, dynamic_lines, spectra, density_rows, worst_name, worst_sndr,
            frequency, amplitude, power, noise, range_rows, overrange):
    result10, stimulus10 = spectra["adc10"]
    result2p5, stimulus2p5 = spectra["adc2p5"]
    supplies10, total10, supplies2p5, total2p5, amp10, amp2p5 = power
    text = f"""<!-- Generated by doc/datasheet.py from the logs of {run}. Do not edit: rerun the generator. -->
# Gavra datasheet

Gavra is an 8-bit pipeline ADC in IHP SG13G2 that converts a 2.4 Vpp differential input at 10 MS/s, or at 2.5 MS/s when `lp` is high. It runs on a 3.3 V analog supply and hands 1.2 V data to the modem. One shared two-stage amplifier serves both MDACs on alternate phases, with 100% of its tail current while MDAC1 amplifies and 85% while MDAC2 amplifies.

Every figure on this page comes from {run}, unless it says otherwise. The sign-off verdict of that run was SIGNOFF {verdict}. "Extracted amp" means that the amp was simulated from its drawn layout (capacitance only) and every other block from its schematic. "Model" means the real-number model with its parameters from the characterisation runs of the same CI run.

## Key figures

Min and max are taken over the corners tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 85 C), and over both loads and ranges where a row holds them. Typical is the worst value at tt. A mismatch row is read at tt over its fixed-seed samples.

| Figure | Min | Typical | Max | Limit | Source | Met |
|---|---|---|---|---|---|---|
""" + "\n".join(key_lines + dynamic_lines) + f"""

The SFDR rows have no limit on transistors. The specification's 60 dB SFDR is a stretch row on the model over 4096 points. The aperture delay is the sampling instant against the middle of the falling edge of q1e, read from the phase of the fundamental, and a negative delay means that the input is sampled early. The spectrum check refuses a run whose delay falls outside its window, which is narrow enough that a code one to four samples late can never pass at the bins in use.

## Pins

{PINS}

## Timing

MDAC1 samples in q1 and amplifies in q2, and MDAC2 samples in q2 and amplifies in q1. The logic clock is q1, brought down to vddl inside the core. The code of the sample taken at the falling edge of q1e in cycle n appears at `dout` after the rising edge of q1 in cycle n + 3, so the latency is 3 clock cycles. You should read `dout` in the middle of a clock period.

{TIMING}

The code is clamp(32 d1 + 8 d2 + d3 - 20, 0, 255), where d1, d2 and d3 count the comparators fired in FLASH1, FLASH2 and FLASH3. Code 0 is a differential input at or below -1.2 V and code 255 at or above +1.2 V (1 LSB is 9.375 mV).

To change the range, you drive `lp` and the clock rate together at a cycle boundary. Discard the conversions listed under Range change below.

## Spectrum

Each plot is the tt run of the whole converter on transistors (extracted amp) from {run}, redrawn from its 128 output codes. The input is a sine at -0.5 dBFS.

| Rate | Input | SNDR | SFDR | Amplitude |
|---|---|---|---|---|
| 10 MS/s | {stimulus10['fin_hz'] / 1e6:.3f} MHz, bin {stimulus10['signal_bin']:.0f} | {result10['sndr_db']:.2f} dB | {result10['sfdr_db']:.2f} dB | {result10['amplitude_dbfs']:.2f} dBFS |
| 2.5 MS/s | {stimulus2p5['fin_hz'] / 1e6:.3f} MHz, bin {stimulus2p5['signal_bin']:.0f} | {result2p5['sndr_db']:.2f} dB | {result2p5['sfdr_db']:.2f} dB | {result2p5['amplitude_dbfs']:.2f} dBFS |

![spectrum at 10 MS/s](datasheet/spectrum_10.png)

![spectrum at 2.5 MS/s](datasheet/spectrum_2p5.png)

## Linearity

DNL and INL come from the code density of the model over {DENSITY_POINTS} points at 10 MS/s, with a sine {DENSITY_DBFS} dB over full scale at bin {DENSITY_BIN}, so that every code edge is crossed. The end points set the fit. The first case takes the parameters that the adc10 bench characterised at tt. The second takes those of the model_mc run with the worst model SNDR of all its corners and mismatch samples ({worst_name}, {worst_sndr:.2f} dB over 4096 points). The model leaves out noise and kickback, and holds switch charge injection only as a fixed offset of each stage.

| Parameters | DNL max | INL max | Missing codes |
|---|---|---|---|
""" + "\n".join(density_rows) + f"""

![DNL and INL](datasheet/linearity.png)

## Dynamic range

The model at tt, 10 MS/s, with the adc10 bench's tt parameters, over {SWEEP_POINTS} coherent points. The left plot steps the input frequency at -0.5 dBFS up to Nyquist, and the right plot steps the amplitude at {frequency[2][0] / 1e6:.3f} MHz.

| Input frequency (MHz) | """ + " | ".join(f"{f / 1e6:.3f}" for f, _ in frequency) + """ |
|---|""" + "---|" * len(frequency) + """
| SNDR (dB) | """ + " | ".join(f"{r['sndr_db']:.2f}" for _, r in frequency) + """ |
| SFDR (dB) | """ + " | ".join(f"{r['sfdr_db']:.2f}" for _, r in frequency) + """ |

| Amplitude (dBFS) | """ + " | ".join(f"{a:g}" for a, _ in amplitude) + """ |
|---|""" + "---|" * len(amplitude) + """
| SNDR (dB) | """ + " | ".join(f"{r['sndr_db']:.2f}" for _, r in amplitude) + f""" |

![SNDR against frequency and amplitude](datasheet/sweeps.png)

## Power

Power is the average of voltage times current of each source over the record, at tt, from the whole-converter runs (extracted amp). A reference that takes current back shows a negative power. The bench's clock sources are not counted.

| Source | 10 MS/s (mW) | 2.5 MS/s (mW) |
|---|---|---|
""" + "\n".join(f"| {name} | {supplies10[name]:.3f} | {supplies2p5[name]:.3f} |" for name in supplies10) + f"""
| **Total** | **{total10:.3f}** | **{total2p5:.3f}** |

The amp's own share comes from the amp bench at tt (extracted amp), averaged over its two amplify phases. The rest of vdda is found by difference and holds the bias, the CMFB, the comparators, the shifters and the switch drivers. The design plan's estimates (Gavra architecture, Budgets) are given beside them, and they are estimates, not measurements.

| Block | 10 MS/s (mW) | 2.5 MS/s (mW) | Plan's estimate, 10 and 2.5 MS/s (mW) | Source |
|---|---|---|---|---|
| Amplifier, both stages | {np.mean(amp10):.3f} | {np.mean(amp2p5):.3f} | 3.4, 0.9 | amp bench, tt |
| Rest of vdda | {supplies10['vdda'] - np.mean(amp10):.3f} | {supplies2p5['vdda'] - np.mean(amp2p5):.3f} | 1.5, 0.5 | converter run less the amp bench |
| References and VCM (ladder, DAC charge) | {supplies10['vrefp'] + supplies10['vrefn'] + supplies10['vcm']:.3f} | {supplies2p5['vrefp'] + supplies2p5['vrefn'] + supplies2p5['vcm']:.3f} | 0.45, 0.45 (ladder) | converter run |
| Data supply vddl (shift_down) | {supplies10['vddl']:.4f} | {supplies2p5['vddl']:.4f} | | converter run |

The correction logic is not in these figures, because its power comes from the logic flow.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise is an estimate from `.noise` at the operating point of each phase, with every switch held. In the amplify phase, MDAC1 drives the amp with MDAC2 and the flashes as its load, and the output noise is integrated from 10 kHz to 10 GHz and divided by the interstage gain of 4. In the sample phase, the noise across MDAC1's sampling units is integrated over the same band. The two add as powers.

| Figure | Value |
|---|---|
| Amplify phase, output | {noise['noise_out_uv']:.1f} uV rms |
| Amplify phase, referred to the input | {noise['noise_amplify_in_uv']:.1f} uV rms |
| Sample phase, at the input | {noise['noise_sample_in_uv']:.1f} uV rms |
| Total, referred to the input | {noise['noise_in_uv']:.1f} uV rms, {noise['noise_in_lsb']:.4f} LSB |

These figures come from `make noise`, which runs tb/noise.sp as `signoff sim tb/records.toml noise --corner tt` (extracted amp, other blocks schematic) and records them in `doc/datasheet/noise.txt`. They are not from the CI run above. The quantisation noise of 1/sqrt(12) LSB (2.7 mV) is far above them.

## Range change

The range_switch bench toggles `lp` and the clock rate together, both ways, with the extracted amp. A conversion counts as invalid until the output common mode is within 5 mV of its settled value and every current within 1% of its final value.

| Corner | Worst bias current error 2 us after the change (%) | Output common mode 2 us after the change, end of MDAC1's amplify phase, from VCM (mV) | The same at FLASH3's decision (mV) | Invalid conversions after the change |
|---|---|---|---|---|
""" + "\n".join(range_rows) + """

## Input beyond full scale

""" + overrange + "\n"
    return text


def overrange_text():
    path = ROOT / "doc" / "datasheet" / "overrange.txt"
    if not path.exists():
        return ("The behaviour for an input beyond full scale has not been recorded on transistors yet "
                "(the run is `make overrange`, outside CI). "
                "The correction logic clamps the code to 0 and 255, and the logic bench checks that clamp on the model "
                "with inputs up to 1/16 beyond full scale.")
    return read_text(path).strip()


def generate(build, out, model, noise_record):
    build = Path(build).resolve()
    if not (build / "signoff" / "gavra").is_dir():
        raise InputError(f"{build} holds no signoff/gavra, so it is not the build folder of a CI run")
    repository = build.parent
    run = run_description(repository)
    spec = build / "signoff" / "gavra" / "spec"
    figures = out / "datasheet"
    work = build / "datasheet"
    figures.mkdir(parents=True, exist_ok=True)

    # collect every section, then report every missing input at once
    errors, parts = [], {}
    steps = (
        ("key", lambda: key_figures(build, repository)),
        ("dynamic", lambda: dynamic_rows(build)),
        ("spectra", lambda: transistor_spectra(build, figures, run)),
        ("density", lambda: model_linearity(build, model, figures, work, run)),
        ("sweeps", lambda: model_sweeps(build, model, figures, work, run)),
        ("power", lambda: (*supply_power(bench_log(spec, "adc10", "tt", "i_vdda")),
                           *supply_power(bench_log(spec, "adc2p5", "tt", "i_vdda")),
                           amp_power(spec, 0), amp_power(spec, 1))),
        ("noise", lambda: read_noise(noise_record)),
        ("range", lambda: range_switch(spec)),
    )
    for name, step in steps:
        print(f"reading {name}")
        try:
            parts[name] = step()
        except InputError as error:
            errors.append(f"{name}: {error}")
    if errors:
        raise InputError("\n".join(errors))

    verdict, key_lines = parts["key"]
    density_rows, worst_name, worst_sndr = parts["density"]
    frequency, amplitude = parts["sweeps"]
    noise = parts["noise"]
    text = compose(run, verdict, key_lines, parts["dynamic"], parts["spectra"], density_rows, worst_name, worst_sndr,
                   frequency, amplitude, parts["power"], noise, parts["range"], overrange_text())
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'} and its plots in {figures}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a CI run's build folder")
    parser.add_argument("build", nargs="?", help="build/ folder of a finished CI run")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and datasheet/")
    parser.add_argument("--model", help="model program (default BUILD/model/gavra_model)")
    parser.add_argument("--noise", default=str(ROOT / "doc" / "datasheet" / "noise.txt"),
                        help="noise record that make noise wrote")
    parser.add_argument("--record-noise", metavar="LOG", help="record the noise figures of a noise run log")
    arguments = parser.parse_args(argv)
    try:
        if arguments.record_noise:
            target = Path(arguments.out) / "datasheet" / "noise.txt"
            record_noise(arguments.record_noise, target)
            print(f"recorded the noise figures in {target}")
            return 0
        if not arguments.build:
            parser.error("give the build folder of a CI run")
        model = Path(arguments.model) if arguments.model else Path(arguments.build).resolve() / "model" / "gavra_model"
        generate(arguments.build, Path(arguments.out), model, Path(arguments.noise))
    except InputError as error:
        print(f"datasheet failed:\n{error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
