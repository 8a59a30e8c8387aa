#!/usr/bin/env python3
# Block characterisation for the model

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "tb"))
import ngspice_run  # noqa: E402

# clock timing of tb/sources.spice at 10 MS/s
PERIOD = 100e-9
EDGE = 0.5e-9
PULSE_WIDTH = PERIOD / 2 - 2e-9 - 2 * EDGE
EARLY = 1.5e-9
DECISION = {
    "flash1": EDGE + PULSE_WIDTH,
    "flash2": PERIOD / 2 + EDGE + PULSE_WIDTH,
    "flash3": EDGE + PULSE_WIDTH - EARLY,
}
READ_DELAY = 20e-9

# sanity ranges, outside of which the run fails
RANGES = {
    "ref_span_v": (1.1, 1.25),
    "vcm_v": (1.45, 1.55),
    "amp_gain": (1e3, 1e7),
    "amp_fc_hz": (5e6, 1e9),
    "amp_slew_vps": (2e7, 1e10),
    "amp_cin_f": (10e-15, 1e-12),
    "cs_f": (65e-15, 85e-15),
    "cf_f": (130e-15, 170e-15),
}

UNITS = {"v": "V", "hz": "Hz", "vps": "V/s", "f": "F"}


class CharacterisationError(Exception):
    pass


def fail(message):
    raise CharacterisationError(message)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            fail(f"missing model library {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, folder, env):
    source = (DECKS / f"{name}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in source[1:]]
    deck = [source[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + body
    print(f"running {name} at {env['SIGNOFF_CORNER']}", flush=True)
    start = time.time()
    try:
        text = ngspice_run.run(folder, name, "\n".join(deck) + "\n")
    except ngspice_run.NgspiceError as error:
        fail(f"{name}: {error}")
    print(f"{name} took {time.time() - start:.1f} s", flush=True)
    return text


def tagged(text, tag, deck):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == tag:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                fail(f"{deck}: unparsed line '{line}'")
    return values


def capacitors(text):
    read = tagged(text, "cap", "mdac_caps")
    params = {}
    for stage in (1, 2):
        for side in ("p", "n"):
            for unit in list(range(1, 9)) + ["f"]:
                key = f"m{stage}_{side}_{unit}"
                if key not in read:
                    fail(f"mdac_caps: no value for {key}")
                # the ammeter reads the current out of the top plate
                value = -read[key]
                if unit == "f":
                    params[f"mdac{stage}_cf_{side}"] = ("cf_f", value)
                else:
                    params[f"mdac{stage}_cs_{side}_{unit}"] = ("cs_f", value)
    return params


def amplifier(text):
    read = tagged(text, "result", "amp_loop")
    params = {}
    for copy, stage in (("m1", 1), ("m2", 2)):
        for key, name, kind in (("gain", f"amp_gain_mdac{stage}", "amp_gain"),
                                ("fc", f"amp_fc_mdac{stage}_hz", "amp_fc_hz"),
                                ("slew", f"amp_slew_mdac{stage}_vps", "amp_slew_vps")):
            if f"{key}_{copy}" not in read:
                fail(f"amp_loop: no value for {key}_{copy}")
            params[name] = (kind, read[f"{key}_{copy}"])
    for copy in ("m1", "m2"):
        if f"cin_{copy}" not in read:
            fail(f"amp_loop: no value for cin_{copy}")
    # one figure for the active input, the larger of the two pairs
    params["amp_cin_f"] = ("amp_cin_f", max(read["cin_m1"], read["cin_m2"]))
    return params


def thresholds(folder, vdd):
    path = folder / "flash_ramp.txt"
    if not path.is_file():
        fail("flash_ramp: no waveform file")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        fail("flash_ramp: waveform file has the wrong shape")
    wave = dict(zip(names, data.T))
    time_s = wave["time"]
    tstop = time_s[-1]

    # reference span and common mode after the first cycle
    settled = time_s > PERIOD
    span = float(np.mean(wave["vrefp"][settled] - wave["vrefn"][settled]))
    vcm = float(np.mean(wave["vcm"][settled]))
    params = {"ref_span_v": ("ref_span_v", span), "vcm_v": ("vcm_v", vcm)}

    for flash, count, scale in (("flash1", 7, 4), ("flash2", 7, 4), ("flash3", 15, 8)):
        prefix = "f" + flash[-1]
        window = 0.16
        instants = np.arange(0, tstop, PERIOD) + DECISION[flash]
        instants = instants[instants + READ_DELAY < tstop]
        for index in range(1, count + 1):
            inputs = np.interp(instants, time_s, wave[f"{prefix}_{index}p"] - wave[f"{prefix}_{index}n"])
            fired = np.interp(instants + READ_DELAY, time_s, wave[f"{prefix}_t{index}"]) > vdd / 2
            low = np.flatnonzero(~fired)
            high = np.flatnonzero(fired)
            name = f"{flash}_th_{index}"
            ideal = (index - scale) / scale * span
            # Take a threshold beyond the window at the window's edge, so that the
            # model's error there is a lower bound and the run still yields a figure.
            if len(low) == 0 or len(high) == 0:
                value = ideal + window if len(high) == 0 else ideal - window
                print(f"note: {name} did not change its decision within {window*1000:.0f} mV of "
                      f"{ideal:.4f} V, taken at the window's edge {value:.4f} V", flush=True)
                params[name] = ("threshold", value, ideal, window, True)
                continue
            last_low, first_high = low[-1], high[0]
            value = float((inputs[last_low] + inputs[first_high]) / 2)
            if first_high < last_low:
                print(f"note: {name} changed its decision more than once, "
                      f"from {inputs[first_high]:.4f} V to {inputs[last_low]:.4f} V", flush=True)
            params[name] = ("threshold", value, ideal, window, False)
    return params


def check(name, entry):
    kind, value = entry[0], entry[1]
    if not np.isfinite(value):
        fail(f"{name} is not a number")
    if kind == "threshold":
        ideal, window = entry[2], entry[3]
        if abs(value - ideal) > window + 1e-9:
            fail(f"{name} = {value:.5g} V lies more than {window*1000:.0f} mV from {ideal:.5g} V")
        return
    low, high = RANGES[kind]
    if not low <= value <= high:
        fail(f"{name} = {value:.5g} outside its sanity range {low:.3g} to {high:.3g}")


def unit_of(name):
    suffix = name.rsplit("_", 1)[-1]
    if name.startswith("amp_gain"):
        return "V/V"
    if "_th_" in name:
        return "V"
    if name.startswith("mdac"):
        return "F"
    return UNITS.get(suffix, "")


def main():
    env = environment()
    if len(sys.argv) > 2:
        fail("usage: characterise.py [folder]")
    folder = Path(sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        fail("no run folder: give one or set SIGNOFF_DIR")
    folder = folder.resolve()
    corner = env["SIGNOFF_CORNER"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        fail("missing environment: SIGNOFF_VDD")
    write_spiceinit(folder, env["PDK_ROOT"])

    # run the decks in sequence
    start = time.time()
    params = {}
    sources = {}
    for deck, reader in (("mdac_caps", lambda text: capacitors(text)),
                         ("amp_loop", lambda text: amplifier(text)),
                         ("flash_ramp", lambda text: thresholds(folder, vdd))):
        found = reader(run_deck(deck, folder, env))
        params.update(found)
        sources.update({name: deck for name in found})

    # check and write the parameters
    for name, entry in params.items():
        check(name, entry)
    lines = [f"# characterisation at {corner}, 10 MS/s range"]
    for name, entry in params.items():
        value = entry[1]
        lines.append(f"{name} {value:.6e}")
        print(f"param {name} {value:.6e} {unit_of(name)} corner {corner} from {sources[name]}", flush=True)
    (folder / "params.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder / 'params.txt'}: {len(params)} parameters in {time.time() - start:.1f} s", flush=True)
    at_edge = sum(1 for entry in params.values() if entry[0] == "threshold" and entry[4])
    print(f"thresholds_at_edge = {at_edge}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except CharacterisationError as error:
        print(f"characterisation failed: {error}", flush=True)
        sys.exit(1)
