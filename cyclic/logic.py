import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["tb/logic_bench.sv", "model/adc_model.sv", "rtl/sequencer.sv"]
RESET = ["tb/reset_test.sv", "rtl/sequencer.sv"]


class LogicError(RuntimeError):
    pass


def figure(output, name):
    """The one value that a bench prints as 'name = N'."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
    if len(found) != 1:
        raise LogicError(f"the bench printed {len(found)} lines '{name} = N'")
    try:
        return int(found[0])
    except ValueError:
        raise LogicError(f"'{name} = {found[0]}' is not a count") from None


def run(folder, name, sources):
    """Compile sources with Icarus and run them; returns what the simulation printed."""
    program = folder / name
    for source in sources:
        if not (ROOT / source).is_file():
            raise LogicError(f"{source} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program)] + [str(ROOT / s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise LogicError(f"iverilog failed on {name}:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode:
        raise LogicError(f"vvp failed on {name} (exit {simulated.returncode})")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sequencer's self-checking bench and its reset test in Icarus")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = run(folder, "logic_bench", BENCH)
    for line in bench.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"failures = {figure(bench, 'failures')}")
    print(f"unknown_outputs = {figure(run(folder, 'reset_test', RESET), 'unknown_outputs')}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
