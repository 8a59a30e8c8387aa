#!/usr/bin/env python3
# Block characterisation for the model

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(DECKS))
import ngspice_run  # noqa: E402
import core_clocked  # noqa: E402

# conversion ranges: sampling rate and the amplifier's range pin
RANGES = {
    "10m": {"fs": 10e6, "lp": 0, "label": "10 MS/s"},
    "2p5": {"fs": 2.5e6, "lp": 1, "label": "2.5 MS/s"},
}

# clock timing of tb/sources.spice and tb/phases.spice
EDGE = 0.5e-9
GAP = 2e-9
EARLY = 1.5e-9
READ_DELAY = 20e-9

# sanity ranges, outside of which the run fails
SANITY = {
    "offset_v": (-0.05, 0.05),
    "delay_s": (-5e-9, 5e-9),
    "ref_span_v": (1.1, 1.25),
    "vcm_v": (1.45, 1.55),
    "amp_gain": (1e3, 1e7),
    "amp_fc_hz": (5e6, 1e9),
    "amp_slew_vps": (2e7, 1e10),
    "amp_cin_f": (10e-15, 1e-12),
    "cs_f": (65e-15, 85e-15),
    "cf_f": (130e-15, 170e-15),
}

UNITS = {"v": "V", "hz": "Hz", "vps": "V/s", "f": "F", "s": "s"}

FLASHES = (("flash1", 7, 4), ("flash2", 7, 4), ("flash3", 15, 8))


class CharacterisationError(Exception):
    pass


@dataclass
class Setting:
    folder: Path
    env: dict
    vdd: float
    range_name: str
    found: dict = field(default_factory=dict)

    @property
    def conversion(self):
        return RANGES[self.range_name]

    @property
    def period(self):
        return 1 / self.conversion["fs"]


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


def run_deck(name, folder, env, conversion=None):
    """Run one deck in the folder, completed with the header, the netlist and the range's fs and lp if given."""
    source = (DECKS / f"{name}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in source[1:]]
    given = [f".param fs={conversion['fs']:g} lp={conversion['lp']}"] if conversion else []
    deck = [source[0]] + given + [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + body
    where = f", {conversion['label']}" if conversion else ""
    print(f"running {name} at {env['SIGNOFF_CORNER']}{where}", flush=True)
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


def capacitors(text, setting):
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


def amplifier(text, setting):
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


def decision_offsets(period):
    """Time of each flash's decision after the start of its clock period."""
    pulse_width = period / 2 - GAP - 2 * EDGE
    return {
        "flash1": EDGE + pulse_width,
        "flash2": period / 2 + EDGE + pulse_width,
        "flash3": EDGE + pulse_width - EARLY,
    }


def search(inputs, fired, centre, window):
    """Final interval of one comparator's trials, and whether both decisions were seen."""
    low = inputs[~fired]
    high = inputs[fired]
    bottom = max(centre - window, float(low.max())) if len(low) else centre - window
    top = min(centre + window, float(high.min())) if len(high) else centre + window
    return bottom, top, len(low) > 0 and len(high) > 0


def thresholds(text, setting):
    read = tagged(text, "result", "flash_bisect")
    for key in ("span", "window"):
        if key not in read:
            fail(f"flash_bisect: no value for {key}")
    path = setting.folder / "flash_bisect.txt"
    if not path.is_file():
        fail("flash_bisect: no waveform file")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        fail("flash_bisect: waveform file has the wrong shape")
    wave = dict(zip(names, data.T))
    time_s = wave["time"]
    tstop = time_s[-1]
    period = setting.period
    half = setting.vdd / 2
    window = read["window"]

    # reference span and common mode after the first cycle
    settled = time_s > period
    span = float(np.mean(wave["vrefp"][settled] - wave["vrefn"][settled]))
    vcm = float(np.mean(wave["vcm"][settled]))
    params = {"ref_span_v": ("ref_span_v", span), "vcm_v": ("vcm_v", vcm)}

    # one trial decision a period, each read 20 ns after its clock edge
    offsets = decision_offsets(period)
    worst = 0.0
    for flash, count, scale in FLASHES:
        prefix = "f" + flash[-1]
        trial = np.arange(0, tstop, period) + offsets[flash]
        trial = trial[trial + READ_DELAY < tstop]
        if len(trial) == 0:
            fail(f"flash_bisect: no trial decision of {flash} within {tstop:.4g} s")
        for index in range(1, count + 1):
            # Read the input on the source side of the 200 ohm, where no kickback lands.
            node = f"{prefix}_{index}"
            difference = wave[f"{node}ps"] - wave[f"{node}ns"]
            name = f"{flash}_th_{index}"
            centre = (index - scale) / scale * read["span"]
            inputs = np.interp(trial, time_s, difference)
            fired = np.interp(trial + READ_DELAY, time_s, wave[f"{node}t"]) > half
            bottom, top, inside = search(inputs, fired, centre, window)
            resolution = abs(top - bottom) / 2
            worst = max(worst, resolution)
            print(f"{name} between {bottom:.5f} and {top:.5f} V after {len(trial)} trials, "
                  f"resolution {resolution * 1000:.3f} mV", flush=True)

            # Take a threshold beyond the window at the window's edge, so that the
            # model's error there is a lower bound and the run still yields a figure.
            if not inside:
                value = centre + window if not fired.any() else centre - window
                print(f"note: {name} did not change its decision within {window*1000:.0f} mV of "
                      f"{centre:.4f} V, taken at the window's edge {value:.4f} V", flush=True)
                params[name] = ("threshold", value, centre, window, True)
                continue
            if top < bottom:
                print(f"note: {name} fired at {top:.4f} V but not at {bottom:.4f} V", flush=True)
            params[name] = ("threshold", (bottom + top) / 2, centre, window, False)
    print(f"threshold_resolution_mv = {worst * 1000:.4f}", flush=True)
    return params


# parameters of the clocked core, with their sanity kinds
CLOCKED = {"mdac1_offset_v": "offset_v", "mdac2_offset_v": "offset_v", "sample_delay_s": "delay_s"}

# decks in the order they run, each with the reader of its log
# A reader returns its parameters as name: (kind, value, ...), and can use the values
# of the decks before it in setting.found.
DECK_READERS = [
    ("mdac_caps", capacitors),
    ("amp_loop", amplifier),
    ("flash_bisect", thresholds),
]


def check(name, entry):
    kind, value = entry[0], entry[1]
    if not np.isfinite(value):
        fail(f"{name} is not a number")
    if kind == "threshold":
        centre, window = entry[2], entry[3]
        if abs(value - centre) > window + 1e-9:
            fail(f"{name} = {value:.5g} V lies more than {window*1000:.0f} mV from {centre:.5g} V")
        return
    low, high = SANITY[kind]
    if not low <= value <= high:
        fail(f"{name} = {value:.5g} outside its sanity range {low:.3g} to {high:.3g}")


def unit_of(name):
    suffix = name.rsplit("_", 1)[-1]
    if name.startswith("amp_gain"):
        return "V/V"
    if "_th_" in name:
        return "V"
    if name.startswith("mdac") and not name.endswith("_offset_v"):
        return "F"
    return UNITS.get(suffix, "")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Characterise the blocks for the model at one corner.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--range", dest="range_name", choices=sorted(RANGES), default="10m",
                        help="conversion range (default 10m)")
    parser.add_argument("--clocked", action="store_true",
                        help="also run the clocked core for the stage offsets and the sampling delay")
    return parser.parse_args(argv)


def main(argv):
    args = arguments(argv)
    env = environment()
    folder = Path(args.folder)
    if not args.folder or not folder.is_dir():
        fail("no run folder: give one or set SIGNOFF_DIR")
    folder = folder.resolve()
    corner = env["SIGNOFF_CORNER"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        fail("missing environment: SIGNOFF_VDD")
    write_spiceinit(folder, env["PDK_ROOT"])
    setting = Setting(folder, env, vdd, args.range_name)
    label = setting.conversion["label"]

    # run the decks in sequence
    start = time.time()
    params = {}
    sources = {}
    for deck, reader in DECK_READERS:
        found = reader(run_deck(deck, folder, env, setting.conversion), setting)
        params.update(found)
        setting.found.update({name: entry[1] for name, entry in found.items()})
        sources.update({name: deck for name in found})

    # stage offsets and sampling delay of the clocked core
    # model_mc leaves the clocked core out: its long records are judged by SNDR,
    # SFDR, DNL and INL, which a fixed offset or sampling delay does not move.
    if args.clocked:
        conversion = setting.conversion
        try:
            found, report = core_clocked.run(folder, conversion["fs"], conversion["lp"], setting.found,
                                             lambda name: run_deck(name, folder, env, conversion))
        except core_clocked.ClockedError as error:
            fail(f"core_clocked: {error}")
        for line in report:
            print(line, flush=True)
        deck = "core_clocked"
    else:
        found = {name: 0.0 for name in CLOCKED}
        print(f"note: {', '.join(CLOCKED)} set to 0, because the clocked core was not run", flush=True)
        deck = "not run"
    for name, value in found.items():
        params[name] = (CLOCKED[name], value)
        sources[name] = deck

    # check and write the parameters
    for name, entry in params.items():
        check(name, entry)
    lines = [f"# characterisation at {corner}, {label} range"]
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
        main(sys.argv[1:])
    except CharacterisationError as error:
        print(f"characterisation failed: {error}", flush=True)
        sys.exit(1)
