import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from cyclic import measure
from cyclic.measure import MeasureError

PERIOD = 333.333e-9
DECISION_DELAY = 60e-9                 # after the clock falls: the comparators' SR latches hold d
RESIDUE_TIME = 12e-9                   # after the clock rises: the MDAC common mode is sampled there
PHIC_SEARCH = 40e-9                    # window after the clock rises in which phic falls


# TRACES

def read_traces(path, names):
    """The columns that ngspice's wrdata wrote, as {name: (times, values)}, one pair of columns a vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"no traces in {path}: {error}") from None
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds too few points or a value that is not finite")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}


def at(traces, name, time):
    times, values = traces[name]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{name} has no value at {time:.4g} s, outside the run")
    return float(np.interp(time, times, values))


def difference(traces, positive, negative, time):
    return at(traces, positive, time) - at(traces, negative, time)


def clock_edge(traces, name, start, stop, supply, rising=False):
    """First time in [start, stop] at which the named clock crosses half the supply, falling unless rising."""
    times, values = traces[name]
    sign = 1 if rising else -1
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    for k in inside[1:]:
        if sign * (values[k - 1] - supply / 2) <= 0 < sign * (values[k] - supply / 2):
            return float(times[k - 1] + (supply / 2 - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1]))
    raise MeasureError(f"{name} does not {'rise' if rising else 'fall'} between {start:.4g} and {stop:.4g} s")


def phase_drift(traces, positive, negative, clock, start, read_time, supply):
    """How far a differential value moves over the last tenth of a clock's high phase, up to read_time. The phase
    rises after start and is still high at read_time."""
    rise = clock_edge(traces, clock, start, read_time, supply, rising=True)
    fall = clock_edge(traces, clock, read_time, read_time + PERIOD / 2, supply)
    window = (fall - rise) / 10
    return difference(traces, positive, negative, read_time) - difference(traces, positive, negative, read_time - window)


def digit(traces, time, supply):
    high = measure.logic_level(at(traces, "high", time), supply)
    low = measure.logic_level(at(traces, "low", time), supply)
    return high + low - 1


# CYCLES

def cycles(traces, first, count, supply, stride=1):
    """Per input level: the input, the SHA's held value, the digit, the residue at the end of amplify, and Vref, with
    the start of the clock and the two read times. A level is held in clock first + 1 + stride * level."""
    found = []
    for level in range(count):
        start = (first + 1 + stride * level) * PERIOD
        # The residue is read just before phic falls, which is the SHA's sampling instant and the end of amplify.
        residue_time = clock_edge(traces, "phic", start + PERIOD, start + PERIOD + PHIC_SEARCH, supply) - 0.5e-9
        found.append({
            "start": start, "held_time": start + PERIOD / 2, "residue_time": residue_time,
            "input": difference(traces, "inp", "inn", start),
            "held": difference(traces, "hold_p", "hold_n", start + PERIOD / 2),
            "digit": digit(traces, start + PERIOD / 2 + DECISION_DELAY, supply),
            "residue": difference(traces, "res_p", "res_n", residue_time),
            "vref": difference(traces, "vrefp", "vrefn", residue_time),
        })
    return found


def residue_error(cycle):
    return cycle["residue"] - (2 * cycle["held"] - cycle["digit"] * cycle["vref"])


# FIGURES

SIGNALS = ["inp", "inn", "hold_p", "hold_n", "res_p", "res_n", "high", "low", "vrefp", "vrefn", "phic"]


def sha_figures(folder, first, count, supply):
    traces = read_traces(folder / "sha.txt", SIGNALS + ["conventional_p", "conventional_n", "phi1"])
    found = cycles(traces, first, count, supply)
    inputs = [cycle["input"] for cycle in found]
    error, gain = measure.hold_error(inputs, [cycle["held"] for cycle in found])
    conventional = [difference(traces, "conventional_p", "conventional_n", (first + k + 1.5) * PERIOD) for k in range(count)]
    error_conventional, _ = measure.hold_error(inputs, conventional)
    # The held value is read before the comparators latch, so the window ends at the read and not at phi1's fall.
    drift = max(abs(phase_drift(traces, "hold_p", "hold_n", "phi1", cycle["start"], cycle["held_time"], supply)) for cycle in found)
    return {"hold_error_mv": error * 1e3, "hold_error_conventional_mv": error_conventional * 1e3, "hold_gain": gain,
            "hold_drift_mv": drift * 1e3}


def mdac_figures(folder, first, count, supply, stride=2):
    traces = read_traces(folder / "mdac.txt", SIGNALS + ["phi2"])
    found = cycles(traces, first, count, supply, stride)
    digits = sorted({cycle["digit"] for cycle in found})
    if digits != [-1, 0, 1]:
        raise MeasureError(f"the inputs gave the digits {digits}, not all of -1, 0 and 1")
    figures = {"residue_error_mv": max(abs(residue_error(cycle)) for cycle in found) * 1e3,
               "residue_drift_mv": max(abs(phase_drift(traces, "res_p", "res_n", "phi2", cycle["start"] + PERIOD / 2,
                                                       cycle["residue_time"], supply)) for cycle in found) * 1e3}
    for value in (-1, 0, 1):
        name = {-1: "minus", 0: "zero", 1: "plus"}[value]
        figures[f"residue_error_{name}_mv"] = max(abs(residue_error(cycle)) for cycle in found if cycle["digit"] == value) * 1e3
    return figures


def offset_figures(folder, first, count, supply):
    found = cycles(read_traces(folder / "offset.txt", SIGNALS), first, count, supply)
    sha_error = float(np.mean([cycle["held"] - cycle["input"] for cycle in found]))
    mdac_error = float(np.mean([residue_error(cycle) for cycle in found]))
    return {"offset_lsb": measure.input_offset(sha_error, mdac_error) / measure.LSB,
            "sha_offset_mv": sha_error * 1e3, "mdac_offset_mv": mdac_error * 1e3}


BOLTZMANN = 1.380649e-23
HOLD_CAPACITOR = 1e-12
MDAC_CAPACITORS = 1e-12


def noise_estimate(sha_output_v2, mdac_output_v2, temp_c):
    """Input-referred rms noise in volts, and its parts as mean squares.

    First cycle: kT/C of the SHA's Ch and of the MDAC's Cs + Cf (differential, so 2kT/C each), the SHA OTA's output
    noise in hold (gain 1) and the MDAC OTA's in amplify (gain 2). Each later residue is referred back through a gain
    of 2, so the cycles after the first add a third of the first cycle's power.
    """
    for value, name in ((sha_output_v2, "SHA output noise"), (mdac_output_v2, "MDAC output noise")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{name} is not a mean square")
    if not -273.15 < temp_c < 500:
        raise MeasureError(f"{temp_c} C is not a temperature")
    kt = BOLTZMANN * (temp_c + 273.15)
    parts = {"sha_sampling": 2 * kt / HOLD_CAPACITOR, "sha_hold": sha_output_v2,
             "mdac_sampling": 2 * kt / MDAC_CAPACITORS, "mdac_amplify": mdac_output_v2 / 4}
    return math.sqrt(sum(parts.values()) * 4 / 3), parts


def integrated_noise(frequencies, density):
    """Mean square of a noise density in V/sqrt(Hz), by the trapezoid rule on its power over frequency."""
    frequencies, density = measure._vector(frequencies, "frequencies"), measure._vector(density, "noise density")
    if frequencies.size != density.size or frequencies.size < 2:
        raise MeasureError("frequencies and noise density differ in length or hold under two points")
    if np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise MeasureError("frequencies must rise and the density must not be negative")
    power = density**2
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequencies)) / 2)


def noise_figures(folder, temp_c):
    totals = []
    for name in ("sha_noise.txt", "mdac_noise.txt"):
        traces = read_traces(folder / name, ["onoise"])
        totals.append(integrated_noise(*traces["onoise"]))
    total, parts = noise_estimate(*totals, temp_c)
    return {"input_noise_uv": total * 1e6, **{f"{name}_uv": math.sqrt(value) * 1e6 for name, value in parts.items()}}


RAMP_END = 1e-6
STARTUP_BAND = 10e-3
STARTUP_SIGNALS = ["iref_sha", "iref_mdac", "hold_p", "hold_n", "res_p", "res_n", "vcm", "vdd"]
COMMON_MODE_WINDOW = 20e-3
# Each iref node is the gate of a pmos mirror, so it sits one source-gate voltage below VDD and follows the supply
# (1.93 V at ss_cold and 2.74 V at ff_hot). The window is therefore on VDD less the node. The startup bench gave
# 0.86 V at ff_hot and 1.07 V at ss_cold, and a node stuck at either rail lies at least 0.76 V outside it.
BIAS_BELOW_SUPPLY = 0.96
BIAS_WINDOW = 0.2


def _outside(name, value, low, high, window):
    if low <= value <= high:
        return []
    return [f"{name} ends at {value:.4f} V, outside its window of {low:.4f} to {high:.4f} V ({window})"]


def startup_figures(folder, first=None, count=None, supply=None):
    """Time from the end of the supply ramp until the bias nodes and both OTAs' output common modes stay within
    10 mV of their last values. The common modes are sampled once a clock, where each OTA drives its output.
    Each common mode must end within 20 mV of VCM and each bias node within its window below VDD, or the
    figure fails, so a node stuck at a rail never counts as settled."""
    traces = read_traces(folder / "startup.txt", STARTUP_SIGNALS)
    stop = traces["hold_p"][0][-1]
    periods = np.arange(math.ceil(RAMP_END / PERIOD), math.floor(stop / PERIOD))
    if periods.size < 3:
        raise MeasureError("the run is too short to show settling after the ramp")
    signals = {name: traces[name] for name in ("iref_sha", "iref_mdac")}
    hold_times = (periods + 0.5) * PERIOD
    signals["sha_common_mode"] = (hold_times, np.array([(at(traces, "hold_p", t) + at(traces, "hold_n", t)) / 2 for t in hold_times]))
    residue_times = periods * PERIOD + RESIDUE_TIME
    signals["mdac_common_mode"] = (residue_times, np.array([(at(traces, "res_p", t) + at(traces, "res_n", t)) / 2 for t in residue_times]))
    figures = {f"{name}_settle_us": measure.settling_time(times, values, values[-1], STARTUP_BAND, RAMP_END) * 1e6
               for name, (times, values) in signals.items()}
    figures["settle_us"] = max(figures.values())

    # END VALUES
    faults = []
    for name in ("iref_sha", "iref_mdac"):
        times, values = signals[name]
        supply_end = at(traces, "vdd", times[-1])
        faults += _outside(name, values[-1], supply_end - BIAS_BELOW_SUPPLY - BIAS_WINDOW, supply_end - BIAS_BELOW_SUPPLY + BIAS_WINDOW,
                           f"VDD {supply_end:.4f} V less {BIAS_BELOW_SUPPLY:.2f} V +- {BIAS_WINDOW * 1e3:.0f} mV")
        figures[f"{name}_below_supply_v"] = float(supply_end - values[-1])
    for name in ("sha_common_mode", "mdac_common_mode"):
        times, values = signals[name]
        vcm = at(traces, "vcm", times[-1])
        faults += _outside(name, values[-1], vcm - COMMON_MODE_WINDOW, vcm + COMMON_MODE_WINDOW,
                           f"VCM {vcm:.4f} V +- {COMMON_MODE_WINDOW * 1e3:.0f} mV")
        figures[f"{name}_offset_mv"] = float((values[-1] - vcm) * 1e3)
    if faults:
        raise MeasureError(", and ".join(faults))
    return figures


# SHA MODES

def sha_offset_figures(folder, first, count, supply=None):
    """The SHA's held value less its input, averaged over count clocks from clock first + 1 and read where cycles reads
    it, and the spread of the per-clock values. The deck holds the input at zero."""
    if count < 1:
        raise MeasureError("the offset needs one clock or more")
    traces = read_traces(folder / "sha_modes.txt", ["inp", "inn", "hold_p", "hold_n"])
    errors = []
    for level in range(count):
        start = (first + 1 + level) * PERIOD
        errors.append(difference(traces, "hold_p", "hold_n", start + PERIOD / 2) - difference(traces, "inp", "inn", start))
    return {"offset_mv": float(np.mean(errors)) * 1e3, "offset_spread_mv": (max(errors) - min(errors)) * 1e3}


def offset_statistics(path, row):
    """Mean, sigma and the two ends of a row's mean +/- 3 sigma, from the two values that signoff writes for it in
    spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            found = [entry for entry in csv.DictReader(stream) if entry.get("row") == row]
        values = sorted(float(entry["value"]) for entry in found)
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"no values of {row} in {path}: {error}") from None
    if len(values) != 2 or not all(map(math.isfinite, values)) or not all("3sigma" in (entry.get("where") or "") for entry in found):
        raise MeasureError(f"{path} holds no mean +/- 3 sigma of {row}")
    low, high = values
    return {"mean": (low + high) / 2, "sigma": (high - low) / 6, "low": low, "high": high}


# OPERATING POINT

VCM = 1.65
OPERATING_COMMON_MODE_WINDOW = 0.05    # over eight times the loops' largest offset here, 6 mV at ss_hot
TAIL_WINDOW = 0.10           # the mirrors hold the tails within 0.1 %, so 10 % off is a mirror out of saturation
TAILS_UA = {"sha": 30.0, "unity": 30.0, "mdac": 40.0}


def read_figures(path, names):
    """The named figures from a file of 'name = number' lines, as ngspice's print writes them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"no figures in {path}: {error}") from None
    found = {}
    for line in filter(str.strip, lines):
        name, _, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path} holds a line that is not 'name = number': {line.strip()[:80]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise MeasureError(f"{path} holds a figure that is not finite")
    return {name: found[name] for name in names}


def operating_point_figures(folder):
    """Each OTA's common modes and tail current where the loop gains are taken. Outside a window they fail the
    bench. Each input reaches the opposite output through 10 MOhm or a switch, so at a settled DC point the input
    common mode equals the output's, and one off VCM shows a point that has not settled."""
    common_modes = [f"{ota}_{side}_cm_v" for side in ("output", "input") for ota in TAILS_UA]
    tails = {f"{ota}_tail_ua": nominal for ota, nominal in TAILS_UA.items()}
    figures = read_figures(folder / "operating_point.txt", common_modes + list(tails))
    outside = [f"{name} = {figures[name]:.4g} V, not within {OPERATING_COMMON_MODE_WINDOW * 1e3:.0f} mV of {VCM} V"
               for name in common_modes if abs(figures[name] - VCM) > OPERATING_COMMON_MODE_WINDOW]
    outside += [f"{name} = {figures[name]:.4g} uA, not within {TAIL_WINDOW:.0%} of {nominal:g} uA"
                for name, nominal in tails.items() if abs(figures[name] / nominal - 1) > TAIL_WINDOW]
    if outside:
        raise MeasureError("operating point outside its windows: " + "; ".join(outside))
    return figures


FIGURES = {"startup": startup_figures, "sha": sha_figures, "mdac": mdac_figures, "offset": offset_figures,
           "sha_modes": sha_offset_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a block bench from its traces")
    parser.add_argument("bench", choices=sorted(FIGURES) + ["noise", "stability"])
    parser.add_argument("--first", type=int, help="clock periods of settling before the first input")
    parser.add_argument("--count", type=int, help="input levels, one a clock period")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    if args.bench == "noise":
        figures = noise_figures(folder, float(os.environ["SIGNOFF_TEMP"]))
    elif args.bench == "startup":
        figures = startup_figures(folder)
    elif args.bench == "stability":
        figures = operating_point_figures(folder)
    elif args.first is None or args.count is None:
        raise MeasureError(f"bench {args.bench} needs --first and --count")
    else:
        figures = FIGURES[args.bench](folder, args.first, args.count, float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"benches: {error}", file=sys.stderr)
        sys.exit(1)
