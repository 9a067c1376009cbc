import numpy as np
import pytest

from cyclic import benches
from cyclic.benches import PERIOD
from cyclic.measure import MeasureError


def _phic(t):
    return 3.3 if 5e-9 < t % PERIOD < 13e-9 else 0.0


def _write(path, names, functions, stop):
    times = np.linspace(0, stop, 20001)
    columns = []
    functions = {"phic": _phic} | functions
    for name in names:
        columns += [times, np.vectorize(functions.get(name, lambda t: 0.0))(times)]
    np.savetxt(path, np.column_stack(columns))


def _stepped(levels, first, scale=1.0, offset=0.0, stride=1):
    """A differential value that holds level k from the clock rise (first + 1 + stride k) periods in."""
    def value(t):
        k = min(max((int(t / PERIOD) - first - 1) // stride, 0), len(levels) - 1)
        return scale * levels[k] + offset
    return value


def _mdac_traces(tmp_path, levels, first, residue_offset=0.0, name="mdac.txt", stride=2):
    vref = 1.0
    digits = [1 if v > 0.25 else -1 if v < -0.25 else 0 for v in levels]
    residues = [2 * v - d * vref + residue_offset for v, d in zip(levels, digits)]
    held = _stepped(levels, first, stride=stride)

    def residue(t):
        k = min(max((int(t / PERIOD) - first - 2) // stride, 0), len(levels) - 1)
        return residues[k]

    functions = {
        "inp": lambda t: 1.65 + held(t) / 2, "inn": lambda t: 1.65 - held(t) / 2,
        "hold_p": lambda t: 1.65 + held(t) / 2, "hold_n": lambda t: 1.65 - held(t) / 2,
        "res_p": lambda t: 1.65 + residue(t) / 2, "res_n": lambda t: 1.65 - residue(t) / 2,
        "high": lambda t: 3.3 * (held(t) > 0.25),
        "low": lambda t: 3.3 * (held(t) > -0.25),
        "vrefp": lambda t: 2.15, "vrefn": lambda t: 1.15,
    }
    _write(tmp_path / name, benches.SIGNALS, functions, (first + stride * len(levels) + 3) * PERIOD)


def test_mdac_residue_error_is_found_for_each_digit(tmp_path):
    levels = [-0.9, -0.6, -0.1, 0.1, 0.6, 0.9]
    _mdac_traces(tmp_path, levels, 2, residue_offset=0.4e-3)
    figures = benches.mdac_figures(tmp_path, 2, len(levels), 3.3)
    assert figures["residue_error_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["residue_error_plus_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["settling_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_mdac_sees_a_swapped_digit(tmp_path):
    levels = [-0.9, -0.1, 0.9]
    _mdac_traces(tmp_path, levels, 2)
    np.savetxt(tmp_path / "swapped.txt", np.loadtxt(tmp_path / "mdac.txt")[:, [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 12, 13, 10, 11, 14, 15, 16, 17, 18, 19]])
    (tmp_path / "swapped.txt").rename(tmp_path / "mdac.txt")
    with pytest.raises(MeasureError):
        benches.mdac_figures(tmp_path, 2, len(levels), 3.3)


def test_mdac_reads_a_level_every_other_clock(tmp_path):
    levels = [-0.9, -0.6, -0.1, 0.1, 0.6, 0.9]
    _mdac_traces(tmp_path, levels, 2, stride=1)
    with pytest.raises(MeasureError):
        benches.mdac_figures(tmp_path, 2, len(levels), 3.3)
    assert benches.mdac_figures(tmp_path, 2, len(levels), 3.3, stride=1)["residue_error_mv"] < 0.01


def test_mdac_needs_every_digit(tmp_path):
    levels = [0.6, 0.9, 0.1]
    _mdac_traces(tmp_path, levels, 2)
    with pytest.raises(MeasureError):
        benches.mdac_figures(tmp_path, 2, len(levels), 3.3)


def test_offset_combines_the_two_errors(tmp_path):
    levels = [0.0, 0.0]
    held_offset, residue_offset = 1e-3, 0.5e-3
    held = _stepped(levels, 2, offset=held_offset)
    functions = {"inp": lambda t: 1.65, "inn": lambda t: 1.65,
                 "hold_p": lambda t: 1.65 + held(t) / 2, "hold_n": lambda t: 1.65 - held(t) / 2,
                 "res_p": lambda t: 1.65 + (2 * held_offset + residue_offset) / 2,
                 "res_n": lambda t: 1.65 - (2 * held_offset + residue_offset) / 2,
                 "high": lambda t: 0.0, "low": lambda t: 3.3, "vrefp": lambda t: 2.15, "vrefn": lambda t: 1.15}
    _write(tmp_path / "offset.txt", benches.SIGNALS, functions, 8 * PERIOD)
    figures = benches.offset_figures(tmp_path, 2, 2, 3.3)
    expected = (held_offset + (residue_offset + held_offset) * (1 - 2**-9)) / (2 / 1024)
    assert figures["offset_lsb"] == pytest.approx(expected, rel=0.01)
    assert figures["sha_offset_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["mdac_offset_mv"] == pytest.approx(0.5, rel=0.01)


def test_sha_removes_gain_and_reports_both_modes(tmp_path):
    levels = [-0.9, -0.3, 0.3, 0.9]
    first = 2
    held = _stepped(levels, first, scale=0.998)
    conventional = _stepped(levels, first, offset=2e-3)
    functions = {"inp": lambda t: 1.65 + _stepped(levels, first)(t) / 2,
                 "inn": lambda t: 1.65 - _stepped(levels, first)(t) / 2,
                 "hold_p": lambda t: 1.65 + held(t) / 2, "hold_n": lambda t: 1.65 - held(t) / 2,
                 "conventional_p": lambda t: 1.65 + conventional(t) / 2, "conventional_n": lambda t: 1.65 - conventional(t) / 2,
                 "high": lambda t: 0.0, "low": lambda t: 3.3, "vrefp": lambda t: 2.15, "vrefn": lambda t: 1.15}
    _write(tmp_path / "sha.txt", benches.SIGNALS + ["conventional_p", "conventional_n"], functions, (first + 8) * PERIOD)
    figures = benches.sha_figures(tmp_path, first, len(levels), 3.3)
    assert figures["hold_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["hold_gain"] == pytest.approx(0.998, abs=1e-4)
    assert figures["hold_error_conventional_mv"] == pytest.approx(2.0, rel=0.05)


def test_traces_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        benches.read_traces(tmp_path / "absent.txt", ["a"])
    (tmp_path / "garbled.txt").write_text("0 1 2\n1 x 3\n")
    with pytest.raises(MeasureError):
        benches.read_traces(tmp_path / "garbled.txt", ["a"])
    (tmp_path / "short.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        benches.read_traces(tmp_path / "short.txt", ["a"])


# NOISE

def test_noise_of_capacitors_alone_at_125_c():
    total, parts = benches.noise_estimate(0.0, 0.0, 125.0)
    # 2kT/C for 1 pF at 398 K is 105 uV rms; two of them and four thirds give 171 uV
    assert parts["sha_sampling"] ** 0.5 == pytest.approx(104.8e-6, rel=0.01)
    assert total == pytest.approx(171.2e-6, rel=0.01)


def test_noise_refers_the_mdac_through_its_gain():
    low, _ = benches.noise_estimate(0.0, 4e-8, -273.0)
    high, _ = benches.noise_estimate(4e-8, 0.0, -273.0)
    assert low == pytest.approx((1e-8 * 4 / 3) ** 0.5, rel=0.01)
    assert high == pytest.approx((4e-8 * 4 / 3) ** 0.5, rel=0.01)


@pytest.mark.parametrize("sha, mdac, temp", [(-1e-9, 0.0, 27.0), (float("nan"), 0.0, 27.0), (0.0, "x", 27.0), (0.0, 0.0, -300.0)])
def test_noise_refuses_bad_input(sha, mdac, temp):
    with pytest.raises(MeasureError):
        benches.noise_estimate(sha, mdac, temp)


def test_noise_integrates_a_flat_and_a_sloped_density():
    f = np.logspace(0, 6, 121)
    assert benches.integrated_noise(f, np.full(f.size, 1e-8)) == pytest.approx(1e-10, rel=1e-3)
    # 1/f power from 1 Hz to 1 MHz: ln(1e6) = 13.8 times the density squared at 1 Hz
    assert benches.integrated_noise(f, 1e-6 / np.sqrt(f)) == pytest.approx(1e-12 * 13.8, rel=0.05)


@pytest.mark.parametrize("f, density", [([1, 2], [1e-9]), ([2, 1], [1e-9, 1e-9]), ([1, 2], [-1e-9, 1e-9]), ([], [])])
def test_noise_integration_refuses_bad_input(f, density):
    with pytest.raises(MeasureError):
        benches.integrated_noise(f, density)


def test_noise_figures_read_both_spectra_and_refuse_a_missing_one(tmp_path):
    f = np.logspace(0, 8, 161)
    np.savetxt(tmp_path / "sha_noise.txt", np.column_stack([f, np.full(f.size, 1e-8)]))
    np.savetxt(tmp_path / "mdac_noise.txt", np.column_stack([f, np.full(f.size, 2e-8)]))
    figures = benches.noise_figures(tmp_path, 27.0)
    assert figures["sha_hold_uv"] == pytest.approx(100.0, rel=0.01)
    assert figures["mdac_amplify_uv"] == pytest.approx(100.0, rel=0.01)
    (tmp_path / "mdac_noise.txt").unlink()
    with pytest.raises(MeasureError):
        benches.noise_figures(tmp_path, 27.0)


# START-UP

def _startup(tmp_path, tau_bias, tau_common_mode, stop=8e-6):
    ramp = benches.RAMP_END
    bias = lambda t: 2.2 - 0.5 * np.exp(-max(t - ramp, 0) / tau_bias)
    common_mode = lambda t: 1.65 + 0.3 * np.exp(-max(t - ramp, 0) / tau_common_mode)
    functions = {"iref_sha": bias, "iref_mdac": lambda t: 2.2, "hold_p": common_mode, "hold_n": common_mode,
                 "res_p": lambda t: 1.65, "res_n": lambda t: 1.65}
    _write(tmp_path / "startup.txt", ["iref_sha", "iref_mdac", "hold_p", "hold_n", "res_p", "res_n"], functions, stop)


def test_startup_takes_the_slowest_signal(tmp_path):
    # 0.3 V to 10 mV takes ln(30) = 3.4 time constants
    _startup(tmp_path, tau_bias=0.2e-6, tau_common_mode=1e-6)
    figures = benches.startup_figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(3.4, abs=0.35)
    assert figures["sha_common_mode_settle_us"] == figures["settle_us"]
    _startup(tmp_path, tau_bias=1e-6, tau_common_mode=0.2e-6)
    figures = benches.startup_figures(tmp_path)
    assert figures["iref_sha_settle_us"] == figures["settle_us"]
    assert figures["settle_us"] == pytest.approx(3.9, abs=0.1)


def test_startup_refuses_a_short_run(tmp_path):
    _startup(tmp_path, 0.2e-6, 0.2e-6, stop=1.5e-6)
    with pytest.raises(MeasureError):
        benches.startup_figures(tmp_path)


def test_cycles_need_phic_to_fall(tmp_path):
    levels = [-0.9, -0.1, 0.9]
    _mdac_traces(tmp_path, levels, 2)
    table = np.loadtxt(tmp_path / "mdac.txt")
    table[:, -1] = 0.0
    np.savetxt(tmp_path / "mdac.txt", table)
    with pytest.raises(MeasureError):
        benches.mdac_figures(tmp_path, 2, len(levels), 3.3)
