#!/usr/bin/env python3
# Model over long records with one mismatch draw

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import adc_post  # noqa: E402
import converter  # noqa: E402
import linearity  # noqa: E402
import spectrum  # noqa: E402

SPECTRUM_POINTS = 4096
SPECTRUM_BIN = 417
DENSITY_POINTS = 65536
DENSITY_BIN = 4099


def main():
    here = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        print(f"characterising the blocks at {corner}, mismatch seed {seed or 'none'}")
        params, at_edge = converter.characterise(here / "char")
        values = converter.equations.read_params(params)
        span, vcm = values["ref_span_v"], values["vcm_v"]

        # Drive the records against the characterised span and common mode.
        print(f"model over {SPECTRUM_POINTS} points, bin {SPECTRUM_BIN}, full scale {span:.5f} V, VCM {vcm:.5f} V")
        stimulus = converter.write_stimulus(here / "stimulus_spectrum.txt", SPECTRUM_POINTS, SPECTRUM_BIN, span, vcm)
        codes = converter.run_model(params, here / "stimulus_spectrum.txt", here / "codes_spectrum.txt")
        result = adc_post.measure(codes, stimulus)

        # Drive the code-density record 0.3 dB over full scale, so that every inner edge is crossed.
        print(f"model over {DENSITY_POINTS} points for code density")
        converter.write_stimulus(here / "stimulus_density.txt", DENSITY_POINTS, DENSITY_BIN, span, vcm, amplitude_dbfs=0.3)
        codes = converter.run_model(params, here / "stimulus_density.txt", here / "codes_density.txt")
        density = linearity.summary(codes)
    except (converter.RunError, OSError, ValueError, KeyError, spectrum.RecordError, linearity.RecordError) as error:
        print(f"run failed: {error}")
        return 1

    print(f"worst DNL at code {density['worst_dnl_code']}, worst INL at code {density['worst_inl_code']}, "
          f"missing codes {density['missing'] or 'none'}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"dnl_lsb = {density['dnl_max_lsb']:.4f}")
    print(f"inl_lsb = {density['inl_max_lsb']:.4f}")
    print(f"missing_codes = {density['missing_codes']}")
    print(f"thresholds_at_edge = {at_edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
