import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cyclic import benches, linearity, measure
from cyclic.measure import MeasureError
from cyclic.simulation import ROOT, SimulationError, block_deck, check_setup, ngspice_failed

SOURCES = ["tb/model_bench.sv", "model/adc_model.sv", "rtl/sequencer.sv"]

# MISMATCH FROM THE KIT
# cap_cmim's area factor has a sigma of 1 % over sqrt(area in um2), 0.0775 % for a 12.9 um unit. Cs and Cf are two
# units a side, and the two sides average, so Cs/Cf has the unit's sigma over sqrt(2).
UNIT_SIGMA = 0.01 / 12.9
RATIO_SIGMA = UNIT_SIGMA / math.sqrt(2)
DRAWS = 32

# COMPARATOR OFFSET
# The comparator bench's own threshold search under a few fixed mismatch seeds at the run's corner. Both comparators
# of a seed give a threshold, so eight seeds give sixteen offsets for the sigma.
COMPARATOR_SEEDS = range(1, 9)
# Only these keys reach the model's plusargs.
MODEL_KEYS = {"reference", "sha_gain", "sha_offset", "capacitor_ratio", "mdac_error", "mdac_offset", "threshold_high",
              "threshold_low", "threshold_last", "noise"}

# CHARACTERISATION RUN
# tb/characterise.sp holds five levels, one every two clocks after ten clocks of start-up.
CHARACTERISE_FIRST = 10
CHARACTERISE_LEVELS = 5

# RECORDS
RAMP_SPAN = 1.03                       # V beyond each end of the range, so both end codes are hit
SINE_SAMPLES = 4096
SINE_CYCLES = 2039                     # prime, 124.4 kHz at 250 kS/s
SINE_AMPLITUDE = 0.99                  # V, just inside full scale


class ModelError(RuntimeError):
    pass


# CHARACTERISATION

def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if ngspice_failed(result.returncode, output):
        raise ModelError(f"ngspice failed (exit {result.returncode}); see {folder / 'run.log'}")


def fit_sha(found):
    """Absolute hold gain and offset of the SHA from its held values against the inputs."""
    gain, offset = np.polyfit([cycle["input"] for cycle in found], [cycle["held"] for cycle in found], 1)
    return {"sha_gain": float(gain), "sha_offset": float(offset)}


def fit_mdac(found):
    """Cs/Cf, closed-loop gain error and offset of the MDAC from residue = ((1 + r) V - d r Vref)(1 - e) + c."""
    rows = np.array([[cycle["held"], -cycle["digit"] * cycle["vref"], 1.0] for cycle in found])
    residues = np.array([cycle["residue"] for cycle in found])
    if len({cycle["digit"] for cycle in found}) < 2:
        raise ModelError("the residues of one digit alone cannot separate gain from the reference step")
    (gain, step, offset), *_ = np.linalg.lstsq(rows, residues, rcond=None)
    return {"capacitor_ratio": float(step / (gain - step)), "mdac_error": float(1 - (gain - step)),
            "mdac_offset": float(offset)}


def ota_sha_only():
    """The schematic ota_sha subcircuit alone, since the netlist holds the SHA flat as drawn."""
    text = (ROOT / "ip/sha.spice").read_text()
    start, end = text.index(".subckt ota_sha"), text.index(".ends ota_sha")
    return text[start:end] + ".ends ota_sha\n"


def characterise(folder, header, netlist, vdd, temp, full=True):
    """Model parameters at this run's corner from a short transient of held residues and, if full, the noise
    bench's .noise run and the comparators' offset sigma."""
    transient = folder / "characterise"
    simulate(transient, block_deck("characterise.sp", header, netlist))
    traces = benches.read_traces(transient / "characterise.txt", benches.SIGNALS)
    found = benches.cycles(traces, CHARACTERISE_FIRST, CHARACTERISE_LEVELS, vdd, stride=2)
    parameters = {**fit_sha(found), **fit_mdac(found), "reference": float(np.mean([cycle["vref"] for cycle in found]))}
    if not full:
        return parameters

    noise = folder / "noise"
    noise.mkdir(parents=True, exist_ok=True)
    (noise / "ota_sha.spice").write_text(ota_sha_only())
    deck = block_deck("noise.sp", header, netlist).replace(f".include {netlist}\n", f".include {netlist}\n.include ota_sha.spice\n", 1)
    simulate(noise, deck)
    parameters["noise"] = benches.noise_figures(noise, temp)["input_noise_uv"] * 1e-6
    parameters["comparator_sigma"] = comparator_sigma(folder, header, netlist)
    return parameters


# COMPARATOR MISMATCH

def mismatch_header(text, seed):
    """A corner header with the kit's MOS sections swapped for their mismatch twins, and a fixed seed."""
    lines, swapped = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"(\.lib\s+\S*cornerMOS(?:hv|lv)\.lib\s+mos_[a-z]+)(_mismatch)?\s*", line)
        if match:
            line, swapped = match.group(1) + "_mismatch", swapped + 1
        elif line.lower().startswith(".option"):
            line = re.sub(r"\s+seed=\S+", "", line)
        lines.append(line)
    if not swapped:
        raise ModelError("the header names no MOS corner of the kit")
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def comparator_offsets(text):
    """Both comparators' offsets in V from the log of a comparator bench."""
    found = []
    for name in ("offset_hi_mv", "offset_lo_mv"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not match:
            raise ModelError(f"the comparator bench printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ModelError(f"{name} printed {match.group(1)!r}")
        found.append(value * 1e-3)
    return found


def offset_sigma(offsets):
    if len(offsets) < 4:
        raise ModelError(f"{len(offsets)} comparator offsets are too few for a sigma")
    return float(np.std(offsets, ddof=1))


def comparator_sigma(folder, header, netlist, seeds=COMPARATOR_SEEDS):
    """Sigma of the comparator offset from the comparator bench under fixed mismatch seeds."""
    offsets = []
    for seed in seeds:
        run = folder / f"comparator_seed{seed}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "mismatch.spice").write_text(mismatch_header(Path(header).read_text(), seed))
        simulate(run, block_deck("comparator.sp", run / "mismatch.spice", netlist))
        offsets += comparator_offsets((run / "run.log").read_text(errors="replace"))
    return offset_sigma(offsets)


# MISMATCH DRAWS

def draws(parameters, count=DRAWS):
    """The characterised parameters with capacitor and comparator mismatch, one fixed seed a draw."""
    result = []
    for seed in range(1, count + 1):
        random = np.random.default_rng(seed)
        reference = parameters["reference"]
        sigma = parameters["comparator_sigma"]
        ratio, high, low = random.standard_normal(3) * [RATIO_SIGMA, sigma, sigma]
        # cmp_hi keeps its offset on the mid tap in c10.
        result.append({**parameters, "seed": seed, "capacitor_ratio": parameters["capacitor_ratio"] * (1 + ratio),
                       "threshold_high": reference / 4 + high, "threshold_last": high,
                       "threshold_low": -reference / 4 + low})
    return result


# MODEL RUNS

def compile_model(folder):
    program = folder / "model_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return program


def run_model(program, folder, parameters, inputs, name):
    """Codes of the model for each input, converted back to back."""
    input_path, code_path = folder / f"{name}.inputs", folder / f"{name}.codes"
    np.savetxt(input_path, np.asarray(inputs, dtype=float), fmt="%.9f")
    plusargs = [f"+{key}={value:.9g}" for key, value in parameters.items() if key in MODEL_KEYS]
    plusargs.append(f"+seed={int(parameters.get('seed', 1))}")
    result = subprocess.run(["vvp", "-n", str(program), f"+inputs={input_path}", f"+codes={code_path}"] + plusargs,
                            capture_output=True, text=True, cwd=folder)
    if result.returncode or f"conversions = {len(inputs)}" not in result.stdout:
        raise ModelError(f"the model did not convert all {len(inputs)} inputs:\n{result.stdout}{result.stderr}")
    codes = np.loadtxt(code_path, dtype=int, ndmin=1)
    if codes.size != len(inputs):
        raise ModelError(f"{code_path} holds {codes.size} codes for {len(inputs)} inputs")
    return codes


def nominal_codes(folder, parameters, inputs):
    """Codes of the model with the characterised parameters, nominal thresholds and no noise, since the transistor
    transient has neither mismatch nor noise."""
    folder.mkdir(parents=True, exist_ok=True)
    reference = parameters["reference"]
    nominal = {**parameters, "noise": 0.0, "threshold_high": reference / 4, "threshold_low": -reference / 4,
               "threshold_last": 0.0}
    return run_model(compile_model(folder), folder, nominal, inputs, "nominal")


def ramp():
    """A slow ramp with 20 conversions a code, for 0.05 LSB of resolution."""
    count = round(2 * RAMP_SPAN / measure.LSB * linearity.HITS_PER_CODE)
    return np.linspace(-RAMP_SPAN, RAMP_SPAN, count)


def sine():
    return SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES)


def worst_draw(results):
    """The worst of each figure over the draws: the largest INL, DNL and missing codes, the lowest SNDR."""
    if not results:
        raise ModelError("no mismatch draw gave figures")
    return {"inl_lsb": max(r["inl_lsb"] for r in results), "dnl_lsb": max(r["dnl_lsb"] for r in results),
            "missing_codes": max(r["missing_codes"] for r in results), "sndr_db": min(r["sndr_db"] for r in results)}


def figures(program, folder, parameters):
    """INL, DNL and missing codes without noise, and SNDR with it, each the worst over the mismatch draws."""
    results = []
    for draw in draws(parameters):
        dnl, inl, missing = linearity.code_density(run_model(program, folder, {**draw, "noise": 0.0}, ramp(), "ramp"))
        results.append({"inl_lsb": abs(linearity.worst(inl)), "dnl_lsb": abs(linearity.worst(dnl)), "missing_codes": missing,
                        "sndr_db": linearity.sndr_db(run_model(program, folder, draw, sine(), "sine"), SINE_CYCLES)})
    return worst_draw(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the real-number model with parameters characterised at one corner")
    parser.parse_args(argv)
    check_setup(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    for key, value in figures(compile_model(folder), folder, parameters).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError, linearity.LinearityError, SimulationError, subprocess.CalledProcessError,
            KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
