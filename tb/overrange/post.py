# Codes of a whole-converter run driven beyond full scale

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import adc_post  # noqa: E402
import replay  # noqa: E402
import spectrum  # noqa: E402

FULL_SCALE_V = 1.2


def ideal_codes(stimulus):
    """Clipped ideal 8-bit code of the input at each of the record's sampling instants."""
    k = np.arange(int(stimulus["samples"]))
    t = stimulus["first_sample_s"] + k * stimulus["period_s"]
    x = stimulus["amplitude_v"] * np.sin(2 * np.pi * stimulus["fin_hz"] * t + np.radians(stimulus["phase_deg"]))
    return x / FULL_SCALE_V, np.clip(np.floor(128 * (x / FULL_SCALE_V + 1)), 0, 255).astype(int)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading the run in {folder}")
    try:
        stimulus = adc_post.read_stimulus(os.path.join(folder, "stimulus.txt"))
        if "amplitude_v" not in stimulus:
            raise spectrum.RecordError("stimulus.txt lacks amplitude_v")
        replay.replay(folder, stimulus)
        codes = adc_post.read_codes(os.path.join(folder, "code.txt"), stimulus)
    except (OSError, ValueError, KeyError, spectrum.RecordError) as error:
        print(f"reading failed: {error}")
        return 1

    x, ideal = ideal_codes(stimulus)
    beyond = np.abs(x) > 1
    foldback = int(np.sum(beyond & (codes != ideal)))
    inside = ~beyond
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
    print(f"{int(beyond.sum())} of {codes.size} samples beyond full scale")
    print(f"clipped_codes = {int(np.sum((codes == 0) | (codes == 255)))}")
    print(f"foldback_codes = {foldback}")
    print(f"inside_error_max_lsb = {int(np.max(np.abs(codes[inside] - ideal[inside])))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
