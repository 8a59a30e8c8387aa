# Small CI run tree for the datasheet tests

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
MODEL_CASES = ROOT / "tests" / "cases" / "model"
CORNERS = ("tt", "ss_cold", "ff_hot")

# one value list per row, as signoff writes them: (where, value)
VALUES = {
    "sndr_10_typ": [("tt", 49.5)],
    "sndr_10": [("tt", 49.5), ("ss_cold", 48.7), ("ff_hot", 49.1)],
    "sndr_2p5": [("tt", 49.8), ("ss_cold", 49.9), ("ff_hot", 48.9)],
    "power_10": [("tt", 5.0)],
    "power_2p5": [("tt", 2.2)],
    "amp_gain": [("tt lp=0", 101.0), ("tt lp=0", 99.0), ("ss_cold lp=0", 102.0), ("ff_hot lp=1", 94.0)],
    "amp_pm": [("tt lp=0", 75.0), ("tt lp=1", 72.0), ("ff_hot lp=1", 71.0)],
    "amp_cm_pm": [("tt lp=0", 103.0), ("tt lp=0", 79.0), ("ss_cold lp=1", 76.8)],
    "mdac_gain_error": [("tt, 3sigma of 20 samples", -0.38), ("tt, 3sigma of 20 samples", 0.24)],
    "comp_offset": [("tt, sigma of 30 samples", 9.7)],
    "comp_offset_flash1": [("tt, sigma of 30 samples", 9.4)],
    "comp_offset_preamp": [("tt, sigma of 30 samples", 4.6)],
    "range_switch": [("tt", 0.08), ("ss_cold", 0.05), ("ff_hot", 0.15)],
    "range_ratio": [("tt", 0.05), ("ff_hot", 0.11)],
    "bias_startup": [("tt tramp=1e-06", 0.2), ("ss_cold tramp=1e-06", 0.33)],
    "vocm_flash3": [("tt", -8.7), ("tt", 5.1), ("ss_cold", -7.6), ("ss_cold", 11.6), ("ff_hot", -11.3), ("ff_hot", 4.3)],
    "vocm_flash3_2p5": [("tt", -5.6), ("tt", 6.1), ("ss_cold", -5.6), ("ss_cold", 5.9), ("ff_hot", -6.3), ("ff_hot", 8.0)],
    "vocm_flash3_switch": [("tt", -6.0), ("tt", -3.9), ("ss_cold", -1.7), ("ff_hot", -7.0)],
    "vocm_flash3_amp": [("tt lp=0", 0.26), ("tt lp=1", 0.15), ("ss_cold lp=0", 0.4)],
}

RANGE_LOG = {"tt": (0.08, -64.1, -6.0, 8), "ss_cold": (0.05, -41.7, -1.7, 8), "ff_hot": (0.15, -55.0, -7.0, 9)}
SFDR = {"adc10": {"tt": 58.8, "ss_cold": 57.0, "ff_hot": 59.5}, "adc2p5": {"tt": 60.1, "ss_cold": 58.2, "ff_hot": 61.0}}
DELAY = {"adc10": {"tt": -1.23, "ss_cold": -1.51, "ff_hot": -1.08}, "adc2p5": {"tt": -1.25, "ss_cold": -1.49, "ff_hot": -1.1}}
CURRENTS = {"adc10": (-1.41188e-3, -6.726764e-7, -3.771572e-4, 3.769315e-4, 1.570884e-7),
            "adc2p5": (-5.8e-4, -3.0e-7, -3.77e-4, 3.768e-4, 1.5e-7)}
MISMATCH_SNDR = {"tt_sample_1": 48.9, "tt_sample_2": 47.6, "ss_cold_sample_1": 48.1}


def ideal_codes(stimulus):
    """Ideal 8-bit codes of the sampled sine of a stimulus."""
    period = stimulus["period_s"]
    time = stimulus["first_sample_s"] + np.arange(int(stimulus["samples"])) * period
    x = stimulus["amplitude_v"] * np.sin(2 * np.pi * stimulus["fin_hz"] * time + np.radians(stimulus["phase_deg"])) / 1.2
    return np.clip(np.floor(128 * (x + 1)), 0, 255).astype(int)


def read_stimulus(path):
    return {name: float(value) for name, value in (line.split() for line in Path(path).read_text().splitlines())}


def write_run(folder, bench, stimulus_text, deck_layout):
    """Codes, stimulus and logs of one transistor run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text(stimulus_text)
    stimulus = read_stimulus(folder / "stimulus.txt")
    np.savetxt(folder / "codes.txt", ideal_codes(stimulus), fmt="%d")
    vdda, vddl, vrefp, vrefn, vcm = CURRENTS[bench]
    power = -1000 * (3.3 * vdda + 1.2 * vddl + 2.1 * vrefp + 0.9 * vrefn + 1.5 * vcm)
    lines = [f"i_vdda              =  {vdda:e} from=  8.462500e-07 to=  1.364634e-05",
             f"i_vddl              =  {vddl:e} from=  8.462500e-07 to=  1.364634e-05",
             f"i_vrefp             =  {vrefp:e} from=  8.462500e-07 to=  1.364634e-05",
             f"i_vrefn             =  {vrefn:e} from=  8.462500e-07 to=  1.364634e-05",
             f"i_vcm               =  {vcm:e} from=  8.462500e-07 to=  1.364634e-05",
             f"power_mw = {power:.5f}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def build(target):
    """Write a repository with a finished CI run's build folder into target, return the build folder."""
    target = Path(target)
    for name in ("gavra.limits.toml", "gavra.toml"):
        (target / "signoff").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, target / "signoff" / name)
    (target / "signoff" / "pending").write_text("gavra:spec:range_ratio_match  tail range ratio over its bound\n")
    gavra = target / "build" / "signoff" / "gavra"
    spec = gavra / "spec"
    spec.mkdir(parents=True)

    # report and values
    items = [{"name": name, "status": "pass", "text": ""} for name in VALUES]
    report = {"verdict": "OPEN", "figures": {}, "checks": {"spec": {"status": "open", "items": items}}}
    (gavra / "report.json").write_text(json.dumps(report, indent=1))
    rows = ["row,where,value,unit,netlist"]
    for name, entries in VALUES.items():
        rows += [f'{name},"{where}",{value},x,schematic' for where, value in entries]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n")

    # converter runs: adc10 as a command bench, adc2p5 as a deck bench
    stimulus_10 = (MODEL_CASES / "stimulus_10m.txt").read_text()
    stimulus_2p5 = stimulus_10.replace("fs_hz 1e7", "fs_hz 2.5e6").replace("period_s 1e-07", "period_s 4e-07") \
        .replace("fin_hz 1015625", "fin_hz 996093.75").replace("signal_bin 13", "signal_bin 51") \
        .replace("first_sample_s 8.4625e-07", "first_sample_s 3.39625e-06").replace("cycle_start_s 8e-07", "cycle_start_s 3.2e-06")
    for corner in CORNERS:
        write_run(spec / "adc10" / corner / "converter", "adc10", stimulus_10, False)
        (spec / "adc10" / corner / "run.log").write_text(
            f"sndr_db = 49.5\nsfdr_db = {SFDR['adc10'][corner]}\naperture_delay_ns = {DELAY['adc10'][corner]}\n"
            "model_sfdr_db = 70.0\n"
            + (spec / "adc10" / corner / "converter" / "run.log").read_text())
        (spec / "adc10" / corner / "char").mkdir()
        shutil.copy(MODEL_CASES / "ideal.params", spec / "adc10" / corner / "char" / "params.txt")
        write_run(spec / "adc2p5" / corner, "adc2p5", stimulus_2p5, True)
        (spec / "adc2p5" / corner / "post.log").write_text(
            f"sndr_db = 49.8\nsfdr_db = {SFDR['adc2p5'][corner]}\naperture_delay_ns = {DELAY['adc2p5'][corner]}\n")

    # block benches
    for lp, (first, second) in ((0, (3.30, 3.14)), (1, (0.86, 0.80))):
        folder = spec / "amp" / f"tt_lp_{lp}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"amp_power_mw = {first}\namp_power_mw = {second}\n")
    for corner, (settle, vocm, flash3, invalid) in RANGE_LOG.items():
        folder = spec / "range_switch" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"settle_error_pct = 0\nsettle_error_pct = {settle}\n"
                                        f"vocm_2us_mv = -1.0\nvocm_2us_mv = {vocm}\n"
                                        f"vocm_flash3_mv = 1.0\nvocm_flash3_mv = {flash3}\n"
                                        f"invalid_conversions = {invalid}\ninvalid_conversions = {invalid - 1}\n")

    # model mismatch runs; the worst carries moved FLASH1 thresholds
    for name, sndr in MISMATCH_SNDR.items():
        folder = spec / "model_mc" / name
        (folder / "char").mkdir(parents=True)
        params = "flash1_moved.params" if sndr == min(MISMATCH_SNDR.values()) else "ideal.params"
        shutil.copy(MODEL_CASES / params, folder / "char" / "params.txt")
        (folder / "run.log").write_text(f"characterising the blocks\nsndr_db = {sndr}\nsfdr_db = 61.0\n")

    # model program of this project
    (target / "build" / "model").mkdir(parents=True)
    (target / "build" / "model" / "gavra_model").symlink_to(ROOT / "build" / "model" / "gavra_model")

    # commit the tree, so that the run has a commit to name
    git = ["git", "-C", str(target), "-c", "user.name=case", "-c", "user.email=case@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    (target / ".gitignore").write_text("build/\n")
    subprocess.run(git + ["add", "-A"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "Case"], check=True)
    return target / "build"
