# Code-density DNL and INL from a sine record

import numpy as np


class RecordError(Exception):
    pass


def transitions(codes, levels=256):
    """Transition levels of a sine histogram, in units of the sine's amplitude.

    A full-scale sine spends a time in each code band that follows the arcsine law,
    so the cumulative count below code k gives its lower edge as -cos(pi * C_k / N).
    The record must overdrive both ends, so that the first and last codes hold the
    clipped parts and every inner edge lies inside the sine's swing.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 16 * levels:
        raise RecordError(f"a code-density record needs at least {16 * levels} codes, got {codes.size}")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise RecordError("the record holds a value that is not a whole code")
    codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= levels:
        raise RecordError(f"the record holds a code outside 0 to {levels - 1}")
    counts = np.bincount(codes, minlength=levels)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the sine does not reach both end codes, so the edges cannot be placed")
    below = np.cumsum(counts)[:-1]
    return -np.cos(np.pi * below / codes.size), counts


def dnl_inl(codes, levels=256):
    """DNL and INL of the inner codes 1 to levels - 2, in LSB, end-point fit."""
    edges, counts = transitions(codes, levels)
    widths = np.diff(edges)
    lsb = (edges[-1] - edges[0]) / (levels - 2)
    dnl = widths / lsb - 1.0
    ideal = edges[0] + lsb * np.arange(levels - 1)
    inl = (edges - ideal) / lsb
    return dnl, inl, counts


def summary(codes, levels=256):
    dnl, inl, counts = dnl_inl(codes, levels)
    missing = [int(code) for code in np.flatnonzero(counts[1:-1] == 0) + 1]
    return {
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "missing_codes": len(missing),
        "missing": missing,
        "worst_dnl_code": int(np.argmax(np.abs(dnl)) + 1),
        "worst_inl_code": int(np.argmax(np.abs(inl)) + 1),
    }
