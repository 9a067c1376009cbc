import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# Every deck ends with `shell cat /proc/$$/stat`, which ngspice turns into its own process's accounting line.
# ngspice's rusage gives wall time only, which the sign-off's load inflates.
STAT_LINE = re.compile(r"(?m)^\d+ \(ngspice\) (.*)$")
TICK = os.sysconf("SC_CLK_TCK")


class CostError(ValueError):
    pass


# RUNS

def run_label(path, root):
    """(bench, point) of an ngspice log under a sign-off folder: spec/BENCH/POINT/..., or, under a planted fault,
    faults/NAME/run/spec/BENCH/POINT/... with the fault's name before the bench."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        raise CostError(f"{path} lies outside a spec folder")
    index = parts.index("spec")
    if len(parts) < index + 4:
        raise CostError(f"{path} names no bench and point")
    bench, point = parts[index + 1], parts[index + 2]
    if parts[0] == "faults":
        bench = f"{parts[1]} fault: {bench}"
    return f"{root.name} {bench}", point


def cpu_seconds(text, path):
    """User and system CPU seconds of the ngspice process, children included, from the last accounting line
    of its log."""
    found = STAT_LINE.findall(text)
    if not found:
        return None
    # After the name come state, ppid and eight more fields, then utime, stime, cutime and cstime in ticks.
    fields = found[-1].split()
    try:
        ticks = [int(value) for value in fields[11:15]]
    except ValueError:
        ticks = []
    if len(ticks) != 4 or min(ticks) < 0:
        raise CostError(f"{path} holds a process accounting line that cannot be read: {found[-1][:80]}")
    return sum(ticks) / TICK


def collect(roots):
    """{(bench, point): [runs, CPU seconds]} over every ngspice log under the roots."""
    table = defaultdict(lambda: [0, 0.0])
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            raise CostError(f"{root} is not a folder: run the sign-off first")
        for path in sorted(root.rglob("*.log")):
            seconds = cpu_seconds(path.read_text(errors="replace"), path)
            if seconds is None:
                continue
            entry = table[run_label(path, root)]
            entry[0] += 1
            entry[1] += seconds
    if not table:
        raise CostError(f"no ngspice log with its CPU time under {', '.join(map(str, roots))}")
    return dict(table)


# TABLES

def by_bench(table):
    """[(bench, runs, seconds)] summed over points, the costliest first."""
    sums = defaultdict(lambda: [0, 0.0])
    for (bench, _), (runs, seconds) in table.items():
        sums[bench][0] += runs
        sums[bench][1] += seconds
    return sorted(((bench, runs, seconds) for bench, (runs, seconds) in sums.items()), key=lambda row: (-row[2], row[0]))


def by_point(table):
    """[(bench, point, runs, seconds)], the costliest first."""
    rows = [(bench, point, runs, seconds) for (bench, point), (runs, seconds) in table.items()]
    return sorted(rows, key=lambda row: (-row[3], row[0], row[1]))


def report(table):
    lines = ["| Bench | Runs | CPU s | Core-minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs, seconds in by_bench(table):
        lines.append(f"| {bench} | {runs} | {seconds:.0f} | {seconds / 60:.1f} |")
        total += seconds
    lines.append(f"| total | {sum(runs for runs, _ in table.values())} | {total:.0f} | {total / 60:.1f} |")
    lines += ["", "| Bench | Corner or sample | Runs | CPU s |", "|---|---|---|---|"]
    lines += [f"| {bench} | {point} | {runs} | {seconds:.0f} |" for bench, point, runs, seconds in by_point(table)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench of the last sign-off run, from ngspice's logs")
    parser.add_argument("roots", nargs="+", help="sign-off output folders, such as build/signoff/adc")
    args = parser.parse_args(argv)
    print(report(collect(args.roots)))


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        sys.exit(1)
