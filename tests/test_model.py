import numpy as np
import pytest

from cyclic import model, simulation
from cyclic.model import ModelError


def _cycles(gain=1.999, step=0.9985, offset=0.4e-3, sha_gain=0.9988, sha_offset=-0.2e-3):
    found = []
    for level in (-0.45, -0.3, -0.1, 0.0, 0.1, 0.2, 0.3, 0.45, 0.2):
        held = sha_gain * level + sha_offset
        digit = 1 if held > 0.25 else -1 if held < -0.25 else 0
        found.append({"input": level, "held": held, "digit": digit, "vref": 1.0,
                      "residue": gain * held - digit * step + offset})
    return found


def test_sha_fit_gives_gain_and_offset():
    fit = model.fit_sha(_cycles())
    assert fit["sha_gain"] == pytest.approx(0.9988, abs=1e-9)
    assert fit["sha_offset"] == pytest.approx(-0.2e-3, abs=1e-9)


def test_mdac_fit_separates_ratio_and_gain_error():
    # (1 + r)(1 - e) = 1.999 and r (1 - e) = 0.9985, so 1 - e = 1.0005 and r = 0.9985 / 1.0005.
    fit = model.fit_mdac(_cycles())
    assert fit["mdac_error"] == pytest.approx(-0.0005, abs=1e-9)
    assert fit["capacitor_ratio"] == pytest.approx(0.9985 / 1.0005, abs=1e-9)
    assert fit["mdac_offset"] == pytest.approx(0.4e-3, abs=1e-9)
    half = model.fit_mdac(_cycles(gain=1.5, step=0.5))
    assert half["capacitor_ratio"] == pytest.approx(0.5, abs=1e-9)


def test_mdac_fit_needs_two_digits():
    found = [cycle for cycle in _cycles() if cycle["digit"] == 0]
    with pytest.raises(ModelError):
        model.fit_mdac(found)


def test_draws_are_fixed_and_spread_as_the_kit_says():
    parameters = {"reference": 1.0, "capacitor_ratio": 1.0, "comparator_sigma": 0.014}
    first, again = model.draws(parameters, 400), model.draws(parameters, 400)
    assert first == again
    ratios = np.array([draw["capacitor_ratio"] for draw in first])
    assert np.std(ratios) == pytest.approx(model.RATIO_SIGMA, rel=0.15)
    highs = np.array([draw["threshold_high"] for draw in first])
    assert np.mean(highs) == pytest.approx(0.25, abs=2e-3)
    assert np.std(highs) == pytest.approx(0.014, rel=0.15)
    assert all(draw["threshold_last"] == pytest.approx(draw["threshold_high"] - 0.25) for draw in first)
    assert all(draw["threshold_low"] < 0 for draw in first)


def test_block_deck_swaps_includes_for_the_run_netlist():
    deck = simulation.block_deck("mdac.sp", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("mdac:")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", f".include {model.ROOT / 'tb/core.inc'}"]
    assert not any(line.startswith(".include ../") for line in lines)
    assert "core.inc" not in simulation.block_deck("noise.sp", "h", "n")


def test_model_converts_with_ideal_parameters(tmp_path):
    program = model.compile_model(tmp_path)
    inputs = [-1.2, -0.5011, 0.0013, 0.3017, 0.9689, 1.2]
    codes = model.run_model(program, tmp_path, {"reference": 1.0}, inputs, "check")
    assert list(codes) == [0, 255, 512, 666, 1008, 1023]
    weak = model.run_model(program, tmp_path, {"reference": 1.0, "capacitor_ratio": 0.5}, inputs, "weak")
    assert list(weak) != list(codes)


def test_model_run_refuses_a_missing_source(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", ["tb/no_such_bench.sv"])
    with pytest.raises(ModelError):
        model.compile_model(tmp_path)


def test_worst_draw_takes_the_worst_of_each_figure_in_both_orders():
    good = {"inl_lsb": 0.3, "dnl_lsb": 0.6, "missing_codes": 0, "sndr_db": 60.0}
    bad = {"inl_lsb": 0.7, "dnl_lsb": 0.2, "missing_codes": 2, "sndr_db": 57.0}
    expected = {"inl_lsb": 0.7, "dnl_lsb": 0.6, "missing_codes": 2, "sndr_db": 57.0}
    assert model.worst_draw([good, bad]) == expected
    assert model.worst_draw([bad, good]) == expected
    with pytest.raises(ModelError):
        model.worst_draw([])


HEADER = """* run at ss, 3 V, 125 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp 125
"""


def test_mismatch_header_swaps_only_the_mos_sections():
    lines = model.mismatch_header(HEADER, 3).splitlines()
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs" in lines
    assert lines[-1] == ".option seed=3"
    assert ".option method=gear reltol=1e-4" in lines
    again = model.mismatch_header("\n".join(lines[:-1]), 4).splitlines()
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in again


def test_mismatch_header_needs_a_mos_corner():
    with pytest.raises(ModelError):
        model.mismatch_header(".lib /kit/models/cornerRES.lib res_wcs\n", 1)


def test_comparator_offsets_read_both_in_volts():
    assert model.comparator_offsets("x\noffset_hi_mv = 12.5\noffset_lo_mv = -3\n") == pytest.approx([0.0125, -0.003])
    assert model.comparator_offsets("offset_lo_mv = -3\noffset_hi_mv = 7\n") == pytest.approx([0.007, -0.003])


def test_comparator_offsets_fail_when_missing_or_garbled():
    with pytest.raises(ModelError):
        model.comparator_offsets("offset_hi_mv = 12.5\n")
    with pytest.raises(ModelError):
        model.comparator_offsets("offset_hi_mv = nan(x)\noffset_lo_mv = 1\n")
    with pytest.raises(ModelError):
        model.comparator_offsets("offset_hi_mv = nan\noffset_lo_mv = 1\n")


def test_offset_sigma_is_the_sample_sigma():
    assert model.offset_sigma([0.01, -0.01, 0.01, -0.01]) == pytest.approx(0.01 * (4 / 3) ** 0.5)
    assert model.offset_sigma([0.02, 0.0, 0.0, 0.0, 0.0]) == pytest.approx(0.0894427e-1)
    with pytest.raises(ModelError):
        model.offset_sigma([0.01, 0.02])
