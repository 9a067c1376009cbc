import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def check_setup(environment):
    """The files and the kit that a run needs, before any simulation starts."""
    kit = environment.get("PDK", "ihp-sg13g2")
    if not (Path(environment.get("PDK_ROOT", "")) / kit).is_dir():
        raise SimulationError(f"kit {kit} is not in PDK_ROOT ({environment.get('PDK_ROOT', 'unset')})")
    if not (Path(environment["PDK_ROOT"]) / kit / "libs.tech/ngspice/models/cornerMOShv.lib").is_file():
        raise SimulationError(f"kit {kit} has no sg13_hv models for ngspice")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in environment:
            raise SimulationError(f"{name} is not set: run the bench through signoff")
        if not Path(environment[name]).exists():
            raise SimulationError(f"{name} names {environment[name]}, which does not exist")
    for path in (ROOT / "rtl/sequencer.sv", ROOT / "ip/adc.spice", ROOT / "ip/core.spice"):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")


# A line that tells why ngspice stopped
STOP_LINE = r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted"


def ngspice_failed(returncode, output):
    return bool(returncode or re.search(STOP_LINE, output, re.MULTILINE))


def stop_reason(output):
    """The first line of an ngspice log that tells why the run stopped."""
    for line in output.splitlines():
        if re.search(STOP_LINE, line):
            return line.strip()
    return "no reason in the log"


def block_deck(bench, header, netlist):
    """A block bench from tb/ on the netlist of this run: its includes give way to the header, the netlist and,
    where the deck uses it, the analog core. Other lines are the bench's own."""
    lines = (ROOT / "tb" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    uses_core = any("core.inc" in line for line in lines)
    includes = [f".include {header}", f".include {netlist}"] + ([f".include {ROOT / 'tb/core.inc'}"] if uses_core else [])
    return "\n".join([lines[0]] + includes + body) + "\n"
