import math

import numpy as np

BITS = 10
HITS_PER_CODE = 20     # 1/20 LSB of resolution in the code widths


class LinearityError(ValueError):
    pass


def _codes(codes, bits):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise LinearityError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise LinearityError("codes must be integers")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise LinearityError(f"a code lies outside 0 to {2 ** bits - 1}")
    return codes


def code_density(codes, bits=BITS):
    """DNL and INL in LSB of the inner codes 1 to 2^bits - 2 from a ramp's code histogram.

    DNL is each code's width over the mean inner width, less 1. INL at code k is the sum of DNL up to and including
    k, which is the error of its upper transition with the end points fitted. Returns (dnl, inl, missing)."""
    codes = _codes(codes, bits)
    # The record's length sets the resolution. A converter that hits fewer inner codes gives large DNL, not an error.
    if codes.size < HITS_PER_CODE * (2 ** bits - 2):
        raise LinearityError(f"{codes.size} conversions, fewer than the {HITS_PER_CODE} a code that 0.05 LSB needs")
    inner = np.bincount(codes, minlength=2 ** bits)[1:-1].astype(float)
    if not inner.any():
        raise LinearityError("no conversion landed on an inner code")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return dnl, inl, int(np.count_nonzero(inner == 0))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine of the given whole number of cycles in the record, from its spectrum.
    Everything but DC and the signal bin counts as noise and distortion."""
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    if count < 64:
        raise LinearityError(f"a record of {count} samples is too short")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise LinearityError(f"{cycles} cycles in {count} samples is not coherent sampling below Nyquist")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if int(np.argmax(power)) != cycles:
        raise LinearityError(f"the largest bin is {int(np.argmax(power))}, not the {cycles} of the signal")
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise LinearityError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest)
