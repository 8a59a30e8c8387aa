# Codes of the co-simulated logic against its replay on the same run

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import adc_post  # noqa: E402
import spectrum  # noqa: E402


def compare(folder):
    """Replayed and co-simulated codes of one run folder, and the samples where they differ."""
    stimulus, result = adc_post.analyse_run(folder)
    replayed = np.loadtxt(os.path.join(folder, "codes.txt"), dtype=int, ndmin=1)
    cosim = adc_post.read_codes(os.path.join(folder, "cosim_code.txt"), stimulus)
    np.savetxt(os.path.join(folder, "cosim_codes.txt"), cosim, fmt="%d")
    return result, replayed, cosim, np.flatnonzero(replayed != cosim)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"comparing the d_cosim codes with the replay in {folder}")
    try:
        result, replayed, cosim, differing = compare(folder)
    except (OSError, ValueError, KeyError, spectrum.RecordError) as error:
        print(f"comparison failed: {error}")
        return 1

    for sample in differing[:10]:
        print(f"sample {sample}: replay {replayed[sample]}, d_cosim {cosim[sample]}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"compared_codes = {replayed.size}")
    print(f"code_mismatches = {differing.size}")
    return 1 if differing.size else 0


if __name__ == "__main__":
    sys.exit(main())
