# Spectrum of a coherent ADC record

import argparse
import sys

import numpy as np
from scipy import fft

FULL_SCALE_CODES = 256


class RecordError(Exception):
    pass


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def shift_tolerance_deg(samples):
    """Largest phase error that still tells every sample shift apart.

    With the bin coprime to the record length, a shift of k samples moves the
    phase by 360 bin k / samples modulo 360, so the nearest shifted phase is
    360 / samples away. A tolerance just under half that step refuses a shift
    of any length at any bin, and leaves room for the sampling network's own
    delay (about 1.2 ns, or 0.45 degrees at 1 MHz, in the converter).
    """
    return 0.45 * 360.0 / samples


def analyse(codes, signal_bin, samples, expected_dbfs, expected_phase_deg,
            tolerance_db=1.0, tolerance_deg=None):
    """Return SNDR, SFDR, amplitude and phase of a coherent record.

    The expected phase is that of a cosine at sample 0. A record whose
    amplitude or phase is off raises RecordError, so a halved input, a
    swapped differential sign or a code one sample late never yields an SNDR.
    """
    codes = np.asarray(codes, dtype=float)
    if tolerance_deg is None:
        tolerance_deg = shift_tolerance_deg(samples)

    # check the record and what it is compared with
    if codes.ndim != 1 or codes.size != samples:
        raise RecordError(f"expected {samples} codes, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise RecordError("record holds a value that is not a number")
    for name, value in (("amplitude", expected_dbfs), ("phase", expected_phase_deg)):
        if not np.isfinite(value):
            raise RecordError(f"expected {name} is not a number")
    if not 0 < signal_bin < samples // 2:
        raise RecordError(f"signal bin {signal_bin} outside 1..{samples // 2 - 1}")
    if np.gcd(signal_bin, samples) != 1:
        raise RecordError(f"bin {signal_bin} is not coprime with {samples} samples")

    # rectangular window: the record is coherent
    # The Nyquist bin of an even record has no mirror image, so it carries
    # half the power of an ordinary one-sided bin.
    spectrum = fft.rfft(codes - codes.mean())
    power = np.abs(spectrum) ** 2
    if samples % 2 == 0:
        power[-1] /= 2.0
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    noise = others.sum()
    if signal <= 0 or noise <= 0:
        raise RecordError("record has no signal or no noise")

    amplitude = 2.0 * np.abs(spectrum[signal_bin]) / samples
    amplitude_dbfs = 20.0 * np.log10(amplitude / (FULL_SCALE_CODES / 2))
    phase_deg = np.degrees(np.angle(spectrum[signal_bin]))
    phase_error = wrap_degrees(phase_deg - expected_phase_deg)

    # compare with the stimulus
    if not abs(amplitude_dbfs - expected_dbfs) <= tolerance_db:
        raise RecordError(f"amplitude {amplitude_dbfs:.2f} dBFS, "
                          f"expected {expected_dbfs:.2f} +- {tolerance_db} dB")
    if not abs(phase_error) <= tolerance_deg:
        raise RecordError(f"phase off by {phase_error:.2f} deg "
                          f"(limit {tolerance_deg:.2f} deg), sign or timing wrong")

    spur_bin = 1 + int(np.argmax(np.where(np.arange(1, power.size) == signal_bin,
                                          0.0, power[1:])))
    return {
        "sndr_db": 10.0 * np.log10(signal / noise),
        "sfdr_db": 10.0 * np.log10(signal / power[spur_bin]),
        "spur_bin": spur_bin,
        "amplitude_dbfs": amplitude_dbfs,
        "phase_error_deg": phase_error,
        "power": power,
    }


def read_codes(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        try:
            values.append(float(line.split()[-1]))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a code: {line!r}") from None
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a coherent code record")
    parser.add_argument("codes", help="one code a line")
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--dbfs", type=float, default=-0.5)
    parser.add_argument("--phase-deg", type=float, required=True)
    arguments = parser.parse_args(argv)

    print(f"measuring spectrum: {arguments.samples} samples, bin {arguments.bin}")
    try:
        result = analyse(read_codes(arguments.codes), arguments.bin, arguments.samples,
                         arguments.dbfs, arguments.phase_deg)
    except RecordError as error:
        print(f"spectrum failed: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "amplitude_dbfs", "phase_error_deg"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
