# Spectrum of a whole-converter run

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
import replay  # noqa: E402


# sampling delay window of the transistor converter
# The sampling network opens 1.1 to 1.5 ns before the nominal instant at the
# three corners. The window is 6 ns wide, under the 9.8 ns at which a slip of
# two samples shows at bin 61 of 128 at 10 MS/s, the nearest of the bins in use.
DELAY_WINDOW_S = (-4e-9, 2e-9)

FIGURES = ("sndr_db", "sfdr_db", "amplitude_dbfs", "phase_error_deg", "aperture_delay_ns")
STIMULUS_NAMES = ("fs_hz", "cycle_start_s", "fin_hz", "first_sample_s", "period_s",
                  "latency", "samples", "signal_bin", "phase_deg")


def read_stimulus(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            try:
                name, value = line.split()
                values[name] = float(value)
            except ValueError:
                raise spectrum.RecordError(f"{path}:{number}: not a name and a number: {line.strip()!r}") from None
            if not np.isfinite(values[name]):
                raise spectrum.RecordError(f"{path}:{number}: {name} is not a number")
    missing = [name for name in STIMULUS_NAMES if name not in values]
    if missing:
        raise spectrum.RecordError(f"{path} lacks {', '.join(missing)}")
    return values


def read_codes(path, stimulus):
    """Sample the output code in the middle of each clock period."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise spectrum.RecordError(f"{path} is not a time and code table")
    time, level = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise spectrum.RecordError(f"{path} holds a value that is not a number")
    samples = int(stimulus["samples"])
    period = stimulus["period_s"]
    read_at = stimulus["cycle_start_s"] + (np.arange(samples) + stimulus["latency"] + 0.5) * period
    if np.any(np.diff(time) < 0) or read_at[0] < time[0]:
        raise spectrum.RecordError(f"{path} does not cover the record in rising time")
    if read_at[-1] > time[-1]:
        raise spectrum.RecordError(f"run ends at {time[-1]:.4g} s, before the last code at {read_at[-1]:.4g} s")
    index = np.searchsorted(time, read_at, side="right") - 1
    codes = level[index]
    if np.any(np.abs(codes - np.round(codes)) > 0.01):
        raise spectrum.RecordError("a code was read while the output moved")
    return np.round(codes).astype(int)


def plot(result, codes, stimulus, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = result["power"]
    bins = np.arange(power.size)
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power.max())
    frequency = bins * stimulus["fs_hz"] / codes.size / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[1:], relative[1:], marker=".", linewidth=0.8)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"{codes.size} samples at {stimulus['fs_hz'] / 1e6:g} MS/s, "
                   f"SNDR {result['sndr_db']:.1f} dB")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def expected_phase(stimulus):
    """Phase of the input, as a cosine, at the nominal instant of the first sample."""
    first = stimulus["first_sample_s"]
    return spectrum.wrap_degrees(np.degrees(2 * np.pi * stimulus["fin_hz"] * first) + stimulus["phase_deg"] - 90.0)


def measure(codes, stimulus):
    """Spectrum of the codes against the stimulus' own amplitude and phase."""
    return spectrum.analyse(codes, int(stimulus["signal_bin"]), int(stimulus["samples"]),
                            -0.5, expected_phase(stimulus), stimulus["fs_hz"], DELAY_WINDOW_S)


def analyse_run(folder):
    """Replay the logic on a converter run's decisions, measure the spectrum, keep the codes and plot."""
    stimulus = read_stimulus(os.path.join(folder, "stimulus.txt"))
    replay.replay(folder, stimulus)
    codes = read_codes(os.path.join(folder, "code.txt"), stimulus)
    print(f"measuring spectrum: {codes.size} samples, bin {int(stimulus['signal_bin'])}")
    result = measure(codes, stimulus)
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
    plot(result, codes, stimulus, os.path.join(folder, "spectrum.png"))
    return stimulus, result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading the run in {folder}")
    try:
        stimulus, result = analyse_run(folder)
    except (OSError, ValueError, KeyError, spectrum.RecordError) as error:
        print(f"spectrum failed: {error}")
        return 1

    for name in FIGURES:
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
