import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cyclic import measure, model
from cyclic.simulation import ROOT, SimulationError, check_setup, ngspice_failed, stop_reason

PERIOD = 1 / 3e6
RESET_END = 10 * PERIOD + PERIOD / 4   # 0.4 us longer than the slowest start-up, 2.01 us after the 1 us ramp
FIRST_START = math.ceil(RESET_END / PERIOD)   # the first clock rise after reset, which starts the first conversion
CONVERSIONS = 3                        # conversions in one transient
INPUTS = [0.0, 0.5, -0.5, 0.2515, -0.2515, 0.9985, -0.9985, 0.1237, -0.7771]
COMMON_MODE = 1.65
RAMP = 1e-6                            # VDD and the inputs rise with the references of tb/supplies.inc
# Traces for the datasheet plot, by node
WAVES = {"clk": "clk", "sample": "xdut.xcore.sample_hv", "phi2": "xdut.phi2", "phic": "xdut.phic",
         "hold_p": "xdut.hold_p", "hold_n": "xdut.hold_n"}
BITS = [f"code{bit}" for bit in range(9, -1, -1)]


class ConvertError(RuntimeError):
    pass


# SCHEDULE

def conversion_start(index):
    return (FIRST_START + 12 * index) * PERIOD


def read_time(index):
    """Middle of c11 of conversion index, while DONE is high and CODE valid."""
    return conversion_start(index) + 11.5 * PERIOD


def input_steps(inputs):
    """(time, differential input) steps: each input lands in c11 of the conversion before its own."""
    steps = [(0.0, inputs[0])]
    steps += [(conversion_start(index) + 11.25 * PERIOD, inputs[index + 1]) for index in range(len(inputs) - 1)]
    return steps


def pwl(steps, side, edge=1e-9):
    """The input pin's source, ramping from 0 V with VDD to its first level."""
    points = ["0 0", f"{RAMP:.6e} {COMMON_MODE + side * steps[0][1] / 2:.6f}"]
    for time, vin in steps[1:]:
        level = COMMON_MODE + side * vin / 2
        points += [f"{time:.6e} {points[-1].split()[1]}", f"{time + edge:.6e} {level:.6f}"]
    return "pwl(" + " ".join(points) + ")"


# DECK

def supply(vdd, ripple, group=0):
    """VDD ramping up over the first microsecond, with a sine of the given amplitude in V and frequency in Hz.

    Each group starts the sine at the phase that it would have reached after the conversions of the groups before,
    so the groups together see the ripple as one long run would."""
    ramp = f"pwl(0 0 {RAMP:.6e} {vdd})"
    if not ripple:
        return f"vvdd vdd 0 {ramp}"
    amplitude, frequency = ripple
    phase = 360 * ((frequency * group * CONVERSIONS * 12 * PERIOD) % 1)
    return f"vvdd vdd_steady 0 {ramp}\nvripple vdd vdd_steady sin(0 {amplitude} {frequency} 0 0 {phase:.3f})"


def deck(header, netlist, vdd, vddd, inputs, program, ripple=None, group=0, waves=False):
    """One transient: reset, then one conversion of each input. The SHA tracks the pins through the reset, so the
    first conversion needs no warm-up."""
    conversions = len(inputs)
    stop = read_time(conversions - 1) + PERIOD
    steps = input_steps(list(inputs))
    measures = []
    for index in range(conversions):
        at = read_time(index)
        measures += [f".meas tran c{index}_{name} find v({name}) at={at:.6e}" for name in BITS + ["done"]]
        measures.append(f".meas tran c{index}_idle find v(done) at={at - 2 * PERIOD:.6e}")
    return f"""whole converter, {conversions} DC conversions
.include {header}
.include {netlist}
.include {ROOT}/ip/core.spice
.include {ROOT}/ip/adc.spice
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["{program}"]

{supply(vdd, ripple, group)}
.include {ROOT}/tb/supplies.inc

* INPUT THROUGH 1 kOhm
vinp inp_source 0 {pwl(steps, +1)}
vinn inn_source 0 {pwl(steps, -1)}
rinp inp_source inp 1k
rinn inn_source inn 1k

* CLOCK, RESET AND START
vclk clk_source 0 pulse(0 {vddd} 0 1n 1n {PERIOD / 2 - 1e-9:.6e} {PERIOD:.6e})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {RESET_END:.6e} 0 {RESET_END + 1e-9:.6e} {vddd})
vstart start 0 {vddd}

xdut vdd 0 vddd inp inn vrefp vrefn vcm ibias clk rst_n start {' '.join(BITS)} done adc
xload_done done 0 cparasitic c=50f

* ngspice lowers trtol to 1 wherever an XSPICE device is present, which tripled the run time here, so xtrtol
* keeps its default of 7. rshunt gives floating capacitor plates a DC path for the operating point.
* itl4 lets a hard time point iterate longer before ngspice cuts the step. Every cheaper setting that was tried
* stopped in a NaN at ff_cold or changed a code at ss_hot (doc/accuracy.rst), so the deck keeps gear at 1e-4.
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 xtrtol=7 itl4=100
{chr(10).join(measures)}
.control
save v(done) {' '.join(f'v({name})' for name in BITS)} v(vdd) v(vddd) v(vrefp) v(vrefn) v(vcm) v(ibias) i(vvdd) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm){wave_nodes(waves)}
tran 5n {stop:.6e}
let power = -v(vdd)*i(vvdd) - v(vddd)*i(vvddd) - v(vrefp)*i(vvrefp) - v(vrefn)*i(vvrefn) - v(vcm)*i(vvcm) + v(ibias)*(10u - v(ibias)/10meg)
wrdata power.txt power
{waves_line(waves)}shell cat /proc/$$/stat
quit
.endc
.end
"""


def wave_nodes(waves):
    return "".join(f" v({node})" for node in WAVES.values()) if waves else ""


def waves_line(waves):
    return f"wrdata waves.txt{wave_nodes(waves)}\n" if waves else ""


# RESULTS

def read_measures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(c\d+_\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ConvertError(f"measure {name} printed {value!r}") from None
    return found


def codes(found, vddd, conversions=CONVERSIONS):
    result = []
    for index in range(conversions):
        names = [f"c{index}_{name}" for name in BITS + ["done", "idle"]]
        if missing := [name for name in names if name not in found]:
            raise ConvertError(f"no value for {', '.join(missing[:3])}: the simulation stopped early or a measure failed")
        if measure.logic_level(found[f"c{index}_done"], vddd) != 1:
            raise ConvertError(f"conversion {index} gave no DONE")
        if measure.logic_level(found[f"c{index}_idle"], vddd) != 0:
            raise ConvertError(f"DONE was high in c9 of conversion {index}")
        result.append(measure.code_from_bits([measure.logic_level(found[f"c{index}_{name}"], vddd) for name in BITS]))
    return result


def read_power(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ConvertError(f"no power trace in {path}: {error}") from None
    if table.shape[1] != 2:
        raise ConvertError(f"{path} has {table.shape[1]} columns, not time and power")
    return table[:, 0], table[:, 1]


def groups(inputs):
    """The inputs in runs of CONVERSIONS, in order."""
    if not inputs:
        raise ConvertError("no inputs to convert")
    return [list(inputs[k:k + CONVERSIONS]) for k in range(0, len(inputs), CONVERSIONS)]


def simulate(folder, header, netlist, vdd, vddd, inputs, program, ripple=None, waves=False, keep_going=False):
    """Run every group of inputs as its own transient, side by side, one ngspice thread each. Returns the codes in
    the order of the inputs, the mean power over the measured conversions and the stops. A stop fails the run,
    unless keep_going, which gives None for each code of the group that stopped."""
    runs = []
    for index, group in enumerate(groups(inputs)):
        part = folder / f"part{index}"
        part.mkdir(exist_ok=True)
        (part / "convert.sp").write_text(deck(header, netlist, vdd, vddd, group, program, ripple, index, waves and index == 0))
        log = open(part / "convert.log", "w")
        runs.append((part, group, log, subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=part, stdout=log, stderr=subprocess.STDOUT)))
    found, energy, converted, stops = [], [], 0, []
    try:
        for part, group, log, process in runs:
            process.wait()
            output = (part / "convert.log").read_text(errors="replace")
            try:
                if ngspice_failed(process.returncode, output):
                    raise ConvertError(f"ngspice failed (exit {process.returncode}), {stop_reason(output)}; see {part / 'convert.log'}")
                codes_here = codes(read_measures(output), vddd, len(group))
            except ConvertError as error:
                if not keep_going:
                    raise
                stops.append(f"{part.name}: {error}")
                found += [None] * len(group)
                continue
            found += codes_here
            times, power = read_power(part / "power.txt")
            energy.append(measure.average_power(times, power, conversion_start(0), conversion_start(len(group))) * len(group))
            converted += len(group)
    finally:
        # A failed group stops the others, which would only spend the cores.
        for part, group, log, process in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    if not converted:
        raise ConvertError("every transient stopped: " + "; ".join(stops))
    return found, sum(energy) / converted, stops


# SWEEP
# Twelve inputs over the range, four within 4 mV of zero and both overloads, each overload followed by a normal
# input, in six transients of three. Two transients start with a near-zero input.
SWEEP_ORDER = "n+n n-n znz nzn znn nnn"


def sweep_inputs(seed):
    random = np.random.default_rng(seed)
    normal = iter(random.uniform(-0.999, 0.999, SWEEP_ORDER.count("n")))
    near_zero = iter(random.uniform(-0.004, 0.004, SWEEP_ORDER.count("z")))
    pick = {"n": lambda: float(next(normal)), "z": lambda: float(next(near_zero)), "+": lambda: 1.3, "-": lambda: -1.3}
    return [round(pick[kind](), 4) for kind in SWEEP_ORDER.replace(" ", "")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole converter on transistors, DC inputs at one corner")
    parser.add_argument("inputs", nargs="*", type=float, help="differential inputs in V (default: the nine of sign-off)")
    parser.add_argument("--sweep", type=int, metavar="SEED", help="convert the sweep's eighteen inputs from this seed, and go on past a stop")
    parser.add_argument("--waves", action="store_true", help="write the clocks and SHA output of the first transient to waves.txt")
    parser.add_argument("--ripple", nargs=2, type=float, metavar=("VOLTS", "HERTZ"), help="sine amplitude and frequency on VDD")
    args = parser.parse_args(argv)
    if args.sweep is not None and args.inputs:
        parser.error("--sweep draws its own inputs")
    inputs = sweep_inputs(args.sweep) if args.sweep is not None else args.inputs or INPUTS
    check_setup(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    program = folder / "sequencer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/sequencer.sv")], check=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # The model's characterisation at this corner runs beside the conversion transients.
    with ThreadPoolExecutor(1) as pool:
        characterised = pool.submit(model.characterise, folder / "model", header, netlist, vdd,
                                    float(os.environ["SIGNOFF_TEMP"]), False)
        found, watts, stops = simulate(folder, header, netlist, vdd, vddd, inputs, program, args.ripple, args.waves,
                                       keep_going=args.sweep is not None)
        parameters = characterised.result()
    expected = model.nominal_codes(folder / "model", parameters, inputs)

    print(f"{'input V':>9} {'code':>5} {'ideal':>5} {'model':>5}")
    for vin, code, modelled in zip(inputs, found, expected):
        shown = "stop" if code is None else str(code)
        print(f"{vin:9.4f} {shown:>5} {measure.ideal_code(vin):5d} {modelled:5d}")
    done = [(vin, code, modelled) for vin, code, modelled in zip(inputs, found, expected) if code is not None]
    print(f"code_error_lsb = {measure.code_error_lsb([d[0] for d in done], [d[1] for d in done]):.3f}")
    print(f"model_diff_lsb = {max(abs(int(code) - int(modelled)) for _, code, modelled in done)}")
    print(f"power_mw = {watts * 1e3:.4f}")
    if args.sweep is not None:
        print(f"stops = {len(stops)}")
        for stop in stops:
            print(f"stop in {stop}")


if __name__ == "__main__":
    try:
        main()
    except (ConvertError, SimulationError, model.ModelError, measure.MeasureError, subprocess.CalledProcessError, KeyError, ValueError, RuntimeError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
