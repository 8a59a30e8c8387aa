# Spectrum of a coherent ADC record

import argparse
import sys

import numpy as np
from scipy import fft

FULL_SCALE_CODES = 256
SLIPS = (1, 2, 3, 4)


class RecordError(Exception):
    pass


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def apparent_delay_s(phase_error_deg, fin_hz):
    """Sampling instant after the nominal one that a phase error stands for."""
    return phase_error_deg / (360.0 * fin_hz)


def slip_delays_s(signal_bin, samples, fs_hz):
    """Apparent delay of a record that is k samples late, for k = +-1 to +-4.

    A slip of k samples moves the phase by 360 bin k / samples, modulo 360, so
    near Nyquist a slip of two samples can look like a delay of under a
    nanosecond (0.69 ns at bin 2041 of 4096).
    """
    fin = signal_bin * fs_hz / samples
    return {k: apparent_delay_s(wrap_degrees(-360.0 * signal_bin * k / samples), fin)
            for sign in (1, -1) for k in (sign * slip for slip in SLIPS)}


def analyse(codes, signal_bin, samples, expected_dbfs, expected_phase_deg, fs_hz,
            delay_window_s, tolerance_db=1.0):
    """Return SNDR, SFDR, amplitude, phase and sampling delay of a coherent record.

    The expected phase is that of a cosine at the nominal instant of sample 0.
    The phase error is read as a sampling delay, which must lie within
    delay_window_s (earliest, latest). A record whose amplitude or delay is off
    raises RecordError, so a halved input, a swapped differential sign or a
    code one to four samples late never yields an SNDR. A window too wide to
    refuse such a slip at this bin raises RecordError as well.
    """
    codes = np.asarray(codes, dtype=float)

    # check the record and what it is compared with
    if codes.ndim != 1 or codes.size != samples:
        raise RecordError(f"expected {samples} codes, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise RecordError("record holds a value that is not a number")
    earliest, latest = delay_window_s
    for name, value in (("amplitude", expected_dbfs), ("phase", expected_phase_deg),
                        ("sampling rate", fs_hz), ("earliest delay", earliest), ("latest delay", latest)):
        if not np.isfinite(value):
            raise RecordError(f"expected {name} is not a number")
    if not 0 < signal_bin < samples // 2:
        raise RecordError(f"signal bin {signal_bin} outside 1..{samples // 2 - 1}")
    if np.gcd(signal_bin, samples) != 1:
        raise RecordError(f"bin {signal_bin} is not coprime with {samples} samples")
    if not (fs_hz > 0 and earliest < latest):
        raise RecordError(f"sampling rate {fs_hz} Hz or delay window {earliest}..{latest} s is not usable")

    # refuse a window that a slip of one to four samples could land in
    # A record with a delay in the window, slipped by k samples, shows that delay
    # plus the slip's, modulo the input period.
    fin = signal_bin * fs_hz / samples
    width = latest - earliest
    for slip, delay in slip_delays_s(signal_bin, samples, fs_hz).items():
        if abs(delay) <= width:
            raise RecordError(f"a delay window of {width * 1e9:.3g} ns cannot refuse a slip of "
                              f"{slip} samples at bin {signal_bin} of {samples} "
                              f"({delay * 1e9:.3g} ns apart)")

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

    delay = apparent_delay_s(phase_error, fin)

    # compare with the stimulus
    if not abs(amplitude_dbfs - expected_dbfs) <= tolerance_db:
        raise RecordError(f"amplitude {amplitude_dbfs:.2f} dBFS, "
                          f"expected {expected_dbfs:.2f} +- {tolerance_db} dB")
    if not earliest <= delay <= latest:
        raise RecordError(f"phase off by {phase_error:.2f} deg, a sampling delay of {delay * 1e9:.3f} ns "
                          f"outside {earliest * 1e9:.3g} to {latest * 1e9:.3g} ns, sign or timing wrong")

    spur_bin = 1 + int(np.argmax(np.where(np.arange(1, power.size) == signal_bin,
                                          0.0, power[1:])))
    return {
        "sndr_db": 10.0 * np.log10(signal / noise),
        "sfdr_db": 10.0 * np.log10(signal / power[spur_bin]),
        "spur_bin": spur_bin,
        "amplitude_dbfs": amplitude_dbfs,
        "phase_error_deg": phase_error,
        "aperture_delay_ns": delay * 1e9,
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
    parser.add_argument("--fs", type=float, required=True, help="sampling rate, Hz")
    parser.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("EARLIEST", "LATEST"),
                        help="sampling delay window against the nominal instant")
    arguments = parser.parse_args(argv)

    print(f"measuring spectrum: {arguments.samples} samples, bin {arguments.bin}")
    try:
        result = analyse(read_codes(arguments.codes), arguments.bin, arguments.samples,
                         arguments.dbfs, arguments.phase_deg, arguments.fs,
                         tuple(value * 1e-9 for value in arguments.window_ns))
    except RecordError as error:
        print(f"spectrum failed: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "amplitude_dbfs", "phase_error_deg", "aperture_delay_ns"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
