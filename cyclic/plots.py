import argparse
import sys
from pathlib import Path

import numpy as np

from cyclic import benches, convert, linearity, model
from cyclic.measure import MeasureError

# The datasheet's plots are small PNGs written from the runs of make plots; matplotlib is needed only here.


class PlotError(RuntimeError):
    pass


def sampling(waves, png):
    """CLK, SAMPLE, phi2, phic and the SHA output through c0 and c1 of the first conversion."""
    pyplot = pyplot_agg()
    found = benches.read_traces(waves, list(convert.WAVES))
    times = found["clk"][0]
    traces = {name: values for name, (_, values) in found.items()}
    start = convert.conversion_start(0)
    window = (times >= start - convert.PERIOD / 4) & (times <= start + 2 * convert.PERIOD)
    if np.count_nonzero(window) < 10:
        raise PlotError(f"{waves} does not reach c1 of the first conversion")
    nanoseconds = (times[window] - start) * 1e9
    rows = [("CLK", traces["clk"]), ("SAMPLE", traces["sample"]), ("phi2", traces["phi2"]), ("phic", traces["phic"]),
            ("SHA out, V", traces["hold_p"] - traces["hold_n"])]
    figure, axes = pyplot.subplots(len(rows), 1, sharex=True, figsize=(7, 5.2))
    for axis, (label, values) in zip(axes, rows):
        axis.plot(nanoseconds, values[window], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("ns after CLK rises at the start of c0")
    axes[0].set_title("c0 samples +0.5 V and c1 holds it, at tt with the extracted SHA", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def read_codes(path):
    try:
        return np.loadtxt(path, dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"no codes in {path}: {error}") from None


def pyplot_agg():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def linearity_plot(codes, png, label):
    """DNL and INL of the model's ramp record."""
    pyplot = pyplot_agg()
    dnl, inl, missing = linearity.code_density(read_codes(codes))
    inner = np.arange(1, 1023)
    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4))
    for axis, values, name in ((axes[0], dnl, "DNL, LSB"), (axes[1], inl, "INL, LSB")):
        axis.plot(inner, values, linewidth=0.6)
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"{label}, {missing} missing codes", fontsize=9)
    axes[1].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def spectrum_plot(codes, png, label, cycles, rate=250e3):
    """Spectrum of the model's sine record in dB below full scale."""
    pyplot = pyplot_agg()
    samples = read_codes(codes).astype(float)
    sndr = linearity.sndr_db(samples, cycles)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    full_scale = (512 * samples.size / 2) ** 2
    frequencies = np.arange(power.size) * rate / samples.size / 1e3
    figure, axis = pyplot.subplots(figsize=(7, 3.2))
    axis.plot(frequencies[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.5)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("kHz")
    axis.set_ylabel("dBFS")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{label}, SNDR {sndr:.2f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the runs of make plots")
    parser.add_argument("waves", type=Path, help="waves.txt of the conversion run with --waves")
    parser.add_argument("model", type=Path, help="folder of the model bench's run, holding its last draw's codes")
    parser.add_argument("folder", type=Path, help="where the PNGs go")
    args = parser.parse_args(argv)
    sampling(args.waves, args.folder / "sampling.png")
    label = "Model at tt, last mismatch draw"
    linearity_plot(args.model / "ramp.codes", args.folder / "linearity.png", label)
    spectrum_plot(args.model / "sine.codes", args.folder / "spectrum.png", label, model.SINE_CYCLES)
    print(f"wrote sampling.png, linearity.png and spectrum.png in {args.folder}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasureError, linearity.LinearityError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
