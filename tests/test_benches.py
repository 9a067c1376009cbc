import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cyclic import benches, modes
from cyclic.benches import PERIOD
from cyclic.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def _phic(t):
    return 3.3 if 5e-9 < t % PERIOD < 13e-9 else 0.0


def _phi1(t):
    return 3.3 if 22e-9 < t % PERIOD < PERIOD / 2 + 6e-9 else 0.0


def _phi2(t):
    return 3.3 if t % PERIOD > PERIOD / 2 + 12e-9 or t % PERIOD < 16e-9 else 0.0


PHI1_TENTH = (PERIOD / 2 - 16e-9) / 10
PHI2_TENTH = (PERIOD / 2 + 4e-9) / 10


def _write(path, names, functions, stop):
    times = np.linspace(0, stop, 20001)
    columns = []
    functions = {"phic": _phic, "phi1": _phi1, "phi2": _phi2} | functions
    for name in names:
        columns += [times, np.vectorize(functions.get(name, lambda t: 0.0))(times)]
    np.savetxt(path, np.column_stack(columns))


def _stepped(levels, first, scale=1.0, offset=0.0, stride=1):
    """A differential value that holds level k from the clock rise (first + 1 + stride k) periods in."""
    def value(t):
        k = min(max((int(t / PERIOD) - first - 1) // stride, 0), len(levels) - 1)
        return scale * levels[k] + offset
    return value


def _mdac_traces(tmp_path, levels, first, residue_offset=0.0, name="mdac.txt", stride=2, drifts=None):
    vref = 1.0
    digits = [1 if v > 0.25 else -1 if v < -0.25 else 0 for v in levels]
    residues = [2 * v - d * vref + residue_offset for v, d in zip(levels, digits)]
    held = _stepped(levels, first, stride=stride)

    rates = [drift / PHI2_TENTH for drift in drifts or [0.0] * len(levels)]

    def residue(t):
        # Each residue forms in the second half of the clock that holds its level, and moves at its rate from then.
        k = min(max(int((t / PERIOD - first - 1.5) // stride), 0), len(levels) - 1)
        return residues[k] + rates[k] * ((t - PERIOD / 2) % PERIOD)

    functions = {
        "inp": lambda t: 1.65 + held(t) / 2, "inn": lambda t: 1.65 - held(t) / 2,
        "hold_p": lambda t: 1.65 + held(t) / 2, "hold_n": lambda t: 1.65 - held(t) / 2,
        "res_p": lambda t: 1.65 + residue(t) / 2, "res_n": lambda t: 1.65 - residue(t) / 2,
        "high": lambda t: 3.3 * (held(t) > 0.25),
        "low": lambda t: 3.3 * (held(t) > -0.25),
        "vrefp": lambda t: 2.15, "vrefn": lambda t: 1.15,
    }
    _write(tmp_path / name, benches.SIGNALS + ["phi2"], functions, (first + stride * len(levels) + 3) * PERIOD)


def test_mdac_residue_error_is_found_for_each_digit(tmp_path):
    levels = [-0.9, -0.6, -0.1, 0.1, 0.6, 0.9]
    _mdac_traces(tmp_path, levels, 2, residue_offset=0.4e-3)
    figures = benches.mdac_figures(tmp_path, 2, len(levels), 3.3)
    assert figures["residue_error_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["residue_error_plus_mv"] == pytest.approx(0.4, abs=0.02)
    assert figures["residue_drift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("drifts", [[0.3e-3, -0.1e-3, 0.0], [0.0, -0.1e-3, 0.3e-3], [0.0, -0.3e-3, 0.1e-3]])
def test_mdac_drift_is_the_worst_over_the_last_tenth_of_phi2(tmp_path, drifts):
    levels = [-0.9, -0.1, 0.9]
    _mdac_traces(tmp_path, levels, 2, drifts=drifts)
    figures = benches.mdac_figures(tmp_path, 2, len(levels), 3.3)
    assert figures["residue_drift_mv"] == pytest.approx(0.3, rel=0.02)


def test_mdac_drift_needs_phi2(tmp_path):
    levels = [-0.9, -0.1, 0.9]
    _mdac_traces(tmp_path, levels, 2)
    table = np.loadtxt(tmp_path / "mdac.txt")
    table[:, -1] = 0.0
    np.savetxt(tmp_path / "mdac.txt", table)
    with pytest.raises(MeasureError):
        benches.mdac_figures(tmp_path, 2, len(levels), 3.3)


def test_mdac_sees_a_swapped_digit(tmp_path):
    levels = [-0.9, -0.1, 0.9]
    _mdac_traces(tmp_path, levels, 2)
    np.savetxt(tmp_path / "swapped.txt", np.loadtxt(tmp_path / "mdac.txt")[:, [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 12, 13, 10, 11, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23]])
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


def _sha_traces(tmp_path, levels, first, drifts=None):
    held = _stepped(levels, first, scale=0.998)
    rate = _stepped([drift / PHI1_TENTH for drift in drifts or [0.0] * len(levels)], first)
    conventional = _stepped(levels, first, offset=2e-3)
    functions = {"inp": lambda t: 1.65 + _stepped(levels, first)(t) / 2,
                 "inn": lambda t: 1.65 - _stepped(levels, first)(t) / 2,
                 "hold_p": lambda t: 1.65 + (held(t) + rate(t) * (t % PERIOD)) / 2,
                 "hold_n": lambda t: 1.65 - (held(t) + rate(t) * (t % PERIOD)) / 2,
                 "conventional_p": lambda t: 1.65 + conventional(t) / 2, "conventional_n": lambda t: 1.65 - conventional(t) / 2,
                 "high": lambda t: 0.0, "low": lambda t: 3.3, "vrefp": lambda t: 2.15, "vrefn": lambda t: 1.15}
    _write(tmp_path / "sha.txt", benches.SIGNALS + ["conventional_p", "conventional_n", "phi1"], functions, (first + 8) * PERIOD)


def test_sha_removes_gain_and_reports_both_modes(tmp_path):
    levels = [-0.9, -0.3, 0.3, 0.9]
    _sha_traces(tmp_path, levels, 2)
    figures = benches.sha_figures(tmp_path, 2, len(levels), 3.3)
    assert figures["hold_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["hold_gain"] == pytest.approx(0.998, abs=1e-4)
    assert figures["hold_error_conventional_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["hold_drift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("drifts", [[0.2e-3, 0.05e-3, 0.0, 0.0], [0.0, 0.0, 0.05e-3, -0.2e-3]])
def test_sha_drift_is_the_worst_over_the_last_tenth_of_phi1(tmp_path, drifts):
    levels = [-0.9, -0.3, 0.3, 0.9]
    _sha_traces(tmp_path, levels, 2, drifts)
    assert benches.sha_figures(tmp_path, 2, len(levels), 3.3)["hold_drift_mv"] == pytest.approx(0.2, rel=0.02)


def test_sha_drift_needs_phi1(tmp_path):
    levels = [-0.9, -0.3, 0.3, 0.9]
    _sha_traces(tmp_path, levels, 2)
    table = np.loadtxt(tmp_path / "sha.txt")
    np.savetxt(tmp_path / "sha.txt", table[:, :-2])
    with pytest.raises(MeasureError):
        benches.sha_figures(tmp_path, 2, len(levels), 3.3)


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

def _startup(tmp_path, tau_bias=0.2e-6, tau_common_mode=0.2e-6, stop=8e-6, vcm=1.65, names=benches.STARTUP_SIGNALS, **fixed):
    """Supply ramp to 3.3 V, iref_sha settling from 0.5 V below 2.2 V, the SHA's common mode from 0.3 V above VCM.
    A keyword names a trace to replace with a constant."""
    ramp = benches.RAMP_END
    bias = lambda t: 2.2 - 0.5 * np.exp(-max(t - ramp, 0) / tau_bias)
    common_mode = lambda t: vcm + 0.3 * np.exp(-max(t - ramp, 0) / tau_common_mode)
    functions = {"iref_sha": bias, "iref_mdac": lambda t: 2.2, "hold_p": common_mode, "hold_n": common_mode,
                 "res_p": lambda t: vcm, "res_n": lambda t: vcm, "vcm": lambda t: vcm, "vdd": lambda t: 3.3 * min(t / ramp, 1)}
    functions |= {name: (lambda t, value=value: value) for name, value in fixed.items()}
    _write(tmp_path / "startup.txt", names, functions, stop)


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
    assert figures["iref_sha_below_supply_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["sha_common_mode_offset_mv"] == pytest.approx(0.0, abs=0.1)


def test_startup_refuses_a_short_run(tmp_path):
    _startup(tmp_path, stop=1.5e-6)
    with pytest.raises(MeasureError):
        benches.startup_figures(tmp_path)


@pytest.mark.parametrize("trace, stuck", [("iref_sha", {"iref_sha": 3.3}), ("iref_mdac", {"iref_mdac": 0.0}),
                                          ("sha_common_mode", {"hold_p": 3.3, "hold_n": 3.3}),
                                          ("mdac_common_mode", {"res_p": 0.0, "res_n": 0.0})])
def test_startup_fails_a_trace_stuck_at_a_rail(tmp_path, trace, stuck):
    _startup(tmp_path, **stuck)
    with pytest.raises(MeasureError, match=f"{trace} ends at"):
        benches.startup_figures(tmp_path)


@pytest.mark.parametrize("trace, constant", [("iref_mdac", {"iref_mdac": 1.65}), ("mdac_common_mode", {"res_p": 1.2, "res_n": 1.2})])
def test_startup_fails_a_constant_trace_away_from_its_value(tmp_path, trace, constant):
    _startup(tmp_path, **constant)
    with pytest.raises(MeasureError, match=f"{trace} ends at"):
        benches.startup_figures(tmp_path)


@pytest.mark.parametrize("trace", ["sha_common_mode", "mdac_common_mode"])
@pytest.mark.parametrize("offset", [30e-3, -30e-3])
def test_startup_fails_a_common_mode_30_mv_off_vcm(tmp_path, trace, offset):
    # VCM is 1.62 V, so a common mode at 1.65 V is itself 30 mV off.
    pins = {"sha_common_mode": ("hold_p", "hold_n"), "mdac_common_mode": ("res_p", "res_n")}[trace]
    _startup(tmp_path, vcm=1.62, **{pin: 1.62 + offset for pin in pins})
    with pytest.raises(MeasureError, match=f"{trace} ends at"):
        benches.startup_figures(tmp_path)
    _startup(tmp_path, vcm=1.62, **{pin: 1.62 + offset / 2 for pin in pins})
    assert benches.startup_figures(tmp_path)[f"{trace}_offset_mv"] == pytest.approx(offset / 2 * 1e3, abs=0.01)


@pytest.mark.parametrize("bias, passes", [(2.15, True), (2.05, False), (2.5, True), (2.6, False)])
def test_startup_bias_window_is_below_the_supply(tmp_path, bias, passes):
    # At 3.3 V the window is 2.14 to 2.54 V.
    _startup(tmp_path, iref_mdac=bias)
    if passes:
        assert benches.startup_figures(tmp_path)["iref_mdac_below_supply_v"] == pytest.approx(3.3 - bias, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="iref_mdac ends at"):
            benches.startup_figures(tmp_path)


@pytest.mark.parametrize("missing", ["vcm", "vdd", "res_n"])
def test_startup_fails_a_missing_column(tmp_path, missing):
    _startup(tmp_path, names=[name for name in benches.STARTUP_SIGNALS if name != missing])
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


# SHA MODES

MODE_SIGNALS = ["inp", "inn", "hold_p", "hold_n"]


def _held(first, levels, tracking=5e-3, start_up=20e-3):
    """0.2 mV in, and the held value of clock first + 1 + k in the second half of that clock, something else before."""
    def value(t):
        clock, phase = divmod(t / PERIOD, 1)
        k = int(clock) - first - 1
        if k < 0:
            return start_up
        return levels[min(k, len(levels) - 1)] if phase >= 0.25 else tracking
    return value


def _mode_traces(path, first, levels, stop=None):
    held = _held(first, levels)
    functions = {"inp": lambda t: 1.65 + 0.1e-3, "inn": lambda t: 1.65 - 0.1e-3,
                 "hold_p": lambda t: 1.65 + held(t) / 2, "hold_n": lambda t: 1.65 - held(t) / 2}
    _write(path / "sha_modes.txt", MODE_SIGNALS, functions, stop or (first + len(levels) + 2) * PERIOD)


def test_sha_offset_averages_the_held_values_less_the_input(tmp_path):
    _mode_traces(tmp_path, 2, [0.6e-3, 0.7e-3, 0.8e-3])
    figures = benches.sha_offset_figures(tmp_path, 2, 3)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["offset_spread_mv"] == pytest.approx(0.2, abs=0.005)


def test_sha_offset_keeps_its_sign(tmp_path):
    _mode_traces(tmp_path, 2, [0.7e-3, 0.7e-3, 0.7e-3])
    table = np.loadtxt(tmp_path / "sha_modes.txt")
    np.savetxt(tmp_path / "sha_modes.txt", table[:, [0, 1, 2, 3, 6, 7, 4, 5]])
    assert benches.sha_offset_figures(tmp_path, 2, 3)["offset_mv"] == pytest.approx(-0.9, abs=0.005)


def test_sha_offset_refuses_a_missing_garbled_or_short_file(tmp_path):
    with pytest.raises(MeasureError):
        benches.sha_offset_figures(tmp_path, 2, 3)
    (tmp_path / "sha_modes.txt").write_text("0 1.65 0 1.65 0 1.65 0 1.65\n1e-6 1.65 1e-6 nan 1e-6 1.65 1e-6 1.65\n")
    with pytest.raises(MeasureError):
        benches.sha_offset_figures(tmp_path, 2, 3)
    _mode_traces(tmp_path, 2, [0.7e-3] * 3, stop=5 * PERIOD)
    with pytest.raises(MeasureError):
        benches.sha_offset_figures(tmp_path, 2, 3)
    with pytest.raises(MeasureError):
        benches.sha_offset_figures(tmp_path, 2, 0)


def _values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_offset_statistics_read_the_two_ends_in_either_order(tmp_path):
    ends = ["sha_offset_phic,\"tt, 3sigma of 30 samples\",-1.0,mV,configured",
            "sha_offset_phic,\"tt, 3sigma of 30 samples\",5.0,mV,configured",
            "sha_offset_conventional,\"tt, 3sigma of 30 samples\",0.3,mV,configured"]
    for lines in (ends, [ends[1], ends[2], ends[0]]):
        found = benches.offset_statistics(_values(tmp_path / "values.csv", lines), "sha_offset_phic")
        assert found == pytest.approx({"mean": 2.0, "sigma": 1.0, "low": -1.0, "high": 5.0})


@pytest.mark.parametrize("lines", [
    [],
    ["sha_offset_phic,\"tt, 3sigma of 30 samples\",1.0,mV,configured"],
    ["sha_offset_phic,tt sample 1,1.0,mV,configured", "sha_offset_phic,tt sample 2,2.0,mV,configured"],
    ["sha_offset_phic,\"tt, 3sigma of 30 samples\",x,mV,configured",
     "sha_offset_phic,\"tt, 3sigma of 30 samples\",2.0,mV,configured"],
    ["sha_offset_phic,\"tt, 3sigma of 30 samples\",nan,mV,configured",
     "sha_offset_phic,\"tt, 3sigma of 30 samples\",2.0,mV,configured"],
])
def test_offset_statistics_refuse_a_row_without_both_ends(tmp_path, lines):
    with pytest.raises(MeasureError):
        benches.offset_statistics(_values(tmp_path / "values.csv", lines), "sha_offset_phic")


def test_offset_statistics_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        benches.offset_statistics(tmp_path / "absent.csv", "sha_offset_phic")
    (tmp_path / "garbled.csv").write_bytes(b"\x00\xff\xfe row")
    with pytest.raises(MeasureError):
        benches.offset_statistics(tmp_path / "garbled.csv", "sha_offset_phic")


def test_modes_table_gives_both_modes(tmp_path):
    path = _values(tmp_path / "values.csv", [
        "sha_offset_phic,\"tt, 3sigma of 30 samples\",-1.0,mV,configured",
        "sha_offset_phic,\"tt, 3sigma of 30 samples\",5.0,mV,configured",
        "sha_offset_conventional,\"tt, 3sigma of 30 samples\",0.4,mV,configured",
        "sha_offset_conventional,\"tt, 3sigma of 30 samples\",-0.2,mV,configured"])
    lines = modes.table(path).splitlines()
    assert lines[2] == "| with phic | 2.0000 | 1.0000 | -1.0000 | 5.0000 |"
    assert lines[3] == "| phic tied low | 0.1000 | 0.1000 | -0.2000 | 0.4000 |"
    with pytest.raises(MeasureError):
        modes.table(_values(tmp_path / "values.csv", [path.read_text().splitlines()[1]]))


# OPERATING POINT

def _operating_point(tmp_path, **changes):
    figures = {f"{ota}_{side}_cm_v": 1.65 for side in ("output", "input") for ota in ("sha", "unity", "mdac")}
    figures |= {"sha_tail_ua": 30.0, "unity_tail_ua": 30.0, "mdac_tail_ua": 40.0} | changes
    (tmp_path / "operating_point.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in figures.items()))


def test_operating_point_inside_its_windows_passes(tmp_path):
    _operating_point(tmp_path, sha_output_cm_v=1.69, mdac_input_cm_v=1.61, unity_tail_ua=32.5, mdac_tail_ua=37.0)
    figures = benches.operating_point_figures(tmp_path)
    assert figures["sha_output_cm_v"] == pytest.approx(1.69)
    assert figures["mdac_input_cm_v"] == pytest.approx(1.61)
    assert figures["unity_tail_ua"] == pytest.approx(32.5)
    assert figures["mdac_tail_ua"] == pytest.approx(37.0)


@pytest.mark.parametrize("name, value", [("sha_output_cm_v", 1.71), ("mdac_output_cm_v", 1.59), ("unity_output_cm_v", 0.0),
                                         ("sha_input_cm_v", 1.453), ("mdac_input_cm_v", 1.71)])
def test_operating_point_fails_a_common_mode_off_vcm(tmp_path, name, value):
    _operating_point(tmp_path, **{name: value})
    with pytest.raises(MeasureError, match=name):
        benches.operating_point_figures(tmp_path)


@pytest.mark.parametrize("name, value", [("sha_tail_ua", 26.9), ("sha_tail_ua", 33.1), ("unity_tail_ua", 15.0),
                                         ("mdac_tail_ua", 35.9), ("mdac_tail_ua", 44.1), ("mdac_tail_ua", 30.0),
                                         ("sha_tail_ua", 40.0)])
def test_operating_point_fails_a_tail_off_nominal(tmp_path, name, value):
    _operating_point(tmp_path, **{name: value})
    with pytest.raises(MeasureError, match=name):
        benches.operating_point_figures(tmp_path)


def test_operating_point_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        benches.operating_point_figures(tmp_path)
    _operating_point(tmp_path)
    text = (tmp_path / "operating_point.txt").read_text()
    (tmp_path / "operating_point.txt").write_text(text.replace("mdac_tail_ua = ", "mdac_tail_ua = x"))
    with pytest.raises(MeasureError):
        benches.operating_point_figures(tmp_path)
    (tmp_path / "operating_point.txt").write_text(text.replace("unity_tail_ua", "unity_tail"))
    with pytest.raises(MeasureError, match="unity_tail_ua"):
        benches.operating_point_figures(tmp_path)
    (tmp_path / "operating_point.txt").write_text(text.replace("4.0000000000e+01", "nan"))
    with pytest.raises(MeasureError):
        benches.operating_point_figures(tmp_path)


def test_stability_post_prints_the_figures_and_exits_on_a_failure(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "cyclic.benches", "stability"]
    _operating_point(tmp_path)
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0 and "mdac_tail_ua = 40" in done.stdout
    _operating_point(tmp_path, sha_tail_ua=0.0)
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "sha_tail_ua" in done.stderr
