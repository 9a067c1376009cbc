import math

import numpy as np

BITS = 10
VREF = 1.0
LSB = 2 * VREF / 2**BITS


class MeasureError(ValueError):
    pass


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds something that is not a number") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a list")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# CODES

def ideal_code(vin, vref=VREF, bits=BITS):
    return int(min(max(math.floor(2 ** (bits - 1) * (1 + vin / vref)), 0), 2**bits - 1))


def code_error_lsb(vins, codes, vref=VREF, bits=BITS):
    """Largest distance, in LSB, from each input to the ideal input range of the code returned for it.

    A code whose range holds the input has no error, so an input that lies on a transition may give either code.
    """
    vins, codes = _vector(vins, "inputs"), _vector(codes, "codes")
    if vins.size != codes.size:
        raise MeasureError(f"{vins.size} inputs but {codes.size} codes")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 2**bits - 1):
        raise MeasureError("a code is not an integer of the converter's range")
    lsb = 2 * vref / 2**bits
    worst = 0.0
    for vin, code in zip(vins, codes):
        position = (vin + vref) / lsb
        low = -math.inf if code == 0 else code
        high = math.inf if code == 2**bits - 1 else code + 1
        worst = max(worst, low - position, position - high, 0.0)
    return worst


def code_from_bits(bits):
    """Bits from the most significant down, each a voltage already judged 0 or 1."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    return int("".join(map(str, bits)), 2)


def logic_level(volts, supply):
    """0 or 1 for a settled logic voltage; a level between 20 % and 80 % of the supply is an error."""
    if not math.isfinite(volts) or supply <= 0:
        raise MeasureError(f"no logic level in {volts} V against {supply} V")
    if volts < 0.2 * supply:
        return 0
    if volts > 0.8 * supply:
        return 1
    raise MeasureError(f"{volts:.3f} V is neither 0 nor 1 on a {supply} V supply")


# SAMPLE-AND-HOLD

def hold_error(vins, vouts):
    """Largest held-value error after a least-squares gain through the origin is removed. Returns (error, gain)."""
    vins, vouts = _vector(vins, "inputs"), _vector(vouts, "held values")
    if vins.size != vouts.size or vins.size < 2:
        raise MeasureError("hold error needs two or more pairs of input and held value")
    if not np.any(vins):
        raise MeasureError("every input is zero, so no gain can be fitted")
    gain = float(vins @ vouts / (vins @ vins))
    return float(np.max(np.abs(vouts - gain * vins))), gain


# OFFSET

def input_offset(sha_error, mdac_error, cycles=BITS - 1):
    """Input-referred offset of the loop from the SHA's hold error and the MDAC's residue error at zero input.

    Vos,in = Vs + (Vm + Vs) (1 - 2^-cycles), the SHA adding its error on every hold and the MDAC on every residue.
    """
    for value, name in ((sha_error, "SHA error"), (mdac_error, "MDAC error")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return sha_error + (mdac_error + sha_error) * (1 - 2.0**-cycles)


# POWER

def average_power(times, power, start, stop):
    """Mean of the power over [start, stop], by the trapezoid rule on the simulator's own time points."""
    times, power = _vector(times, "times"), _vector(power, "power")
    if times.size != power.size or times.size < 2:
        raise MeasureError("times and power differ in length or hold under two points")
    if np.any(np.diff(times) < 0):
        raise MeasureError("times go backwards")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run {times[0]:g} to {times[-1]:g} s")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    p = np.concatenate(([np.interp(start, times, power)], power[inside], [np.interp(stop, times, power)]))
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))


# STABILITY

def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees where |T| first falls through 1. T = A beta, whose phase starts near 0 at low frequency."""
    frequencies = _vector(frequencies, "frequencies")
    try:
        loop_gain = np.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError("the loop gain holds something that is not a number") from None
    if loop_gain.shape != frequencies.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain is not one finite complex value for each frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not falls.size:
        raise MeasureError("the loop gain never falls through 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, so it holds an inversion: give A beta")
    k = falls[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return float(180 + phase[k] + share * (phase[k + 1] - phase[k]))


# SETTLING

def settling_time(times, values, final, band, start):
    """Time from start until the signal last enters final +- band and stays there to the end."""
    times, values = _vector(times, "times"), _vector(values, "values")
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if band <= 0:
        raise MeasureError("the band must be positive")
    after = times >= start
    if not np.any(after):
        raise MeasureError("no point lies after the start")
    outside = np.nonzero(after & (np.abs(values - final) > band))[0]
    if outside.size and outside[-1] == times.size - 1:
        raise MeasureError("the signal is still outside the band at the end")
    entered = times[outside[-1] + 1] if outside.size else times[np.argmax(after)]
    return float(entered - start)
