import argparse
import sys

from cyclic.benches import offset_statistics
from cyclic.measure import MeasureError

MODES = {"sha_offset_phic": "with phic", "sha_offset_conventional": "phic tied low"}


def table(path):
    """The SHA's offset in both modes as a Markdown table, from the values.csv of a sha-modes run."""
    lines = ["| SHA | Mean, mV | Sigma, mV | Mean - 3 sigma, mV | Mean + 3 sigma, mV |", "|---|---|---|---|---|"]
    for row, mode in MODES.items():
        found = offset_statistics(path, row)
        lines.append(f"| {mode} | " + " | ".join(f"{found[name]:.4f}" for name in ("mean", "sigma", "low", "high")) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the SHA's offset with phic and with phic tied low")
    parser.add_argument("values", help="spec/values.csv of the run")
    print(table(parser.parse_args(argv).values))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"modes: {error}", file=sys.stderr)
        sys.exit(1)
