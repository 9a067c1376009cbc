import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGS = Path("logs/ihp-sg13g2/sequencer/base")

# figure: (report, metric)
FIGURES = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}


class FlowError(RuntimeError):
    pass


def figures(folder):
    """The three figures from the flow's metric reports in folder. The slacks are the worst over both corners."""
    found = {}
    for name, (report, metric) in FIGURES.items():
        path = folder / LOGS / report
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise FlowError(f"no metrics in {path}: {error}") from None
        value = metrics.get(metric)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} gives {metric} = {value!r}, not a number")
        found[name] = value
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow"))
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {flow_home}")

    # The flow writes only under WORK_HOME, and runs on one thread as every bench does.
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={folder}",
               f"PROJECT_ROOT={ROOT}", "NUM_CORES=1"]
    with open(folder / "flow.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise FlowError(f"the flow failed; see {folder / 'flow.log'}")

    for name, value in figures(folder).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
