import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cyclic import convert, simulation
from cyclic.convert import ConvertError, PERIOD, ROOT


def _found(codes, vddd=1.2, done=True, idle=False):
    found = {}
    for index, code in enumerate(codes):
        for bit, name in zip(f"{code:010b}", convert.BITS):
            found[f"c{index}_{name}"] = vddd * int(bit)
        found[f"c{index}_done"] = vddd * done
        found[f"c{index}_idle"] = vddd * idle
    return found


def test_codes_read_the_bits_most_significant_first():
    codes = [0, 1, 512, 513, 1023, 768, 256, 300, 700, 5]
    assert convert.codes(_found(codes), 1.2, len(codes)) == codes
    assert convert.codes(_found(codes), 1.2) == codes[:convert.CONVERSIONS]


def test_codes_need_done_in_every_conversion():
    with pytest.raises(ConvertError):
        convert.codes(_found([5] * 10, done=False), 1.2)


def test_codes_refuse_done_held_high():
    with pytest.raises(ConvertError):
        convert.codes(_found([5] * 10, idle=True), 1.2)


def test_codes_refuse_a_missing_measure():
    found = _found([5] * 3)
    del found["c2_code3"]
    with pytest.raises(ConvertError):
        convert.codes(found, 1.2)


def test_measures_refuse_a_garbled_value():
    assert convert.read_measures("c0_done = 1.19e+00\nother = 3\n") == {"c0_done": 1.19}
    with pytest.raises(ConvertError):
        convert.read_measures("c0_done = failed\n")


def test_each_input_is_present_when_its_conversion_samples():
    inputs = [0.1 * k for k in range(10)]
    steps = convert.input_steps(inputs)
    for index in range(10):
        sampled = convert.conversion_start(index) + 0.75 * PERIOD
        level = [vin for time, vin in steps if time <= sampled - 100e-9][-1]
        assert level == inputs[index]


def test_reads_fall_in_c11_after_reset():
    assert convert.read_time(0) > convert.RESET_END
    assert convert.conversion_start(0) - PERIOD < convert.RESET_END
    assert convert.read_time(1) - convert.read_time(0) == pytest.approx(12 * PERIOD)
    assert convert.read_time(convert.CONVERSIONS - 1) + PERIOD == pytest.approx(15.83e-6, abs=0.05e-6)


def test_inputs_run_in_groups_of_three_in_order():
    assert convert.groups(convert.INPUTS) == [convert.INPUTS[0:3], convert.INPUTS[3:6], convert.INPUTS[6:9]]
    assert convert.groups([0.1, 0.2, 0.3, 0.4]) == [[0.1, 0.2, 0.3], [0.4]]
    with pytest.raises(ConvertError):
        convert.groups([])


def test_deck_converts_each_input_once():
    text = convert.deck("header.spice", "cells.spice", 3.3, 1.2, [0.5, -0.5, 0.25], Path("sequencer.vvp"))
    assert "3 DC conversions" in text
    assert "c2_code0" in text and "c3_code0" not in text


def _environment(tmp_path, **changes):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2",
                   "PDK": "ihp-sg13g2"}
    return {**environment, **changes}


def _run(environment):
    return subprocess.run([sys.executable, "-m", "cyclic.convert"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_setup_accepts_the_kit_and_its_files(tmp_path):
    simulation.check_setup(_environment(tmp_path))


def test_convert_stops_on_a_wrong_kit(tmp_path):
    done = _run(_environment(tmp_path, PDK="nokit"))
    assert done.returncode != 0
    assert "kit nokit is not in PDK_ROOT" in done.stderr
    assert not (tmp_path / "part0").exists()


def test_convert_stops_on_a_missing_netlist(tmp_path):
    done = _run(_environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "missing.spice")))
    assert done.returncode != 0
    assert "missing.spice, which does not exist" in done.stderr
    assert not (tmp_path / "part0").exists()


def test_ripple_rides_on_the_supply_ramp():
    assert convert.supply(3.3, None) == "vvdd vdd 0 pwl(0 0 1.000000e-06 3.3)"
    lines = convert.supply(3.3, (0.1, 1.0278e6)).split("\n")
    assert lines == ["vvdd vdd_steady 0 pwl(0 0 1.000000e-06 3.3)", "vripple vdd vdd_steady sin(0 0.1 1027800.0 0 0 0.000)"]


def test_ripple_phase_carries_on_from_group_to_group():
    # three conversions of 4 us are 12.3336 ripple cycles at 1.0278 MHz, so each group starts 0.3336 cycle later
    assert convert.supply(3.3, (0.1, 1.0278e6), 1).endswith("sin(0 0.1 1027800.0 0 0 120.096)")
    assert convert.supply(3.3, (0.1, 1.0278e6), 2).endswith("sin(0 0.1 1027800.0 0 0 240.192)")


def _imports(module):
    tree = ast.parse((ROOT / "cyclic" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "cyclic":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("cyclic."):
            found.add(node.module.split(".")[1])
    return found


def test_model_and_convert_share_helpers_without_a_circle():
    assert "simulation" in _imports("convert") and "simulation" in _imports("model")
    assert "convert" not in _imports("model")
    assert not _imports("simulation")


def test_import_reader_sees_both_forms(tmp_path):
    assert {"model", "measure", "simulation"} <= _imports("convert")


def test_inputs_ramp_with_the_supply_then_step():
    points = convert.pwl([(0.0, 0.5), (5e-6, -0.5)], +1)[4:-1].split()
    pairs = [(float(points[k]), float(points[k + 1])) for k in range(0, len(points), 2)]
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == pytest.approx((1e-6, 1.9))
    assert pairs[2] == pytest.approx((5e-6, 1.9))
    assert pairs[3] == pytest.approx((5e-6 + 1e-9, 1.4))
    negative = convert.pwl([(0.0, 0.5), (5e-6, -0.5)], -1)[4:-1].split()
    assert float(negative[3]) == pytest.approx(1.4) and float(negative[-1]) == pytest.approx(1.9)


def test_sweep_inputs_are_fixed_and_hold_overloads_and_near_zero():
    inputs = convert.sweep_inputs(2026)
    assert inputs == convert.sweep_inputs(2026) != convert.sweep_inputs(2027)
    assert len(inputs) == 18
    groups = convert.groups(inputs)
    for overload in (1.3, -1.3):
        group = next(group for group in groups if overload in group)
        after = group[group.index(overload) + 1]
        assert abs(after) < 0.999
    assert sum(abs(vin) <= 0.004 for vin in inputs) >= 4
    assert sum(abs(group[0]) <= 0.004 for group in groups) >= 2


def test_stop_reason_names_the_solver_line():
    log = "Note: trouble\nWarning: xyz\ndoAnalyses: TRAN:  Timestep too small; time = 7.50e-06, timestep = 1e-20\nend\n"
    assert simulation.stop_reason(log).startswith("doAnalyses: TRAN:  Timestep too small")
    assert simulation.stop_reason("all fine\n") == "no reason in the log"


def test_failure_test_and_stop_reason_read_the_same_lines():
    for log in ("Error: no such vector\n", "TRAN:  Timestep too small; time = 1e-6\n", "simulation(s) aborted\n"):
        assert simulation.ngspice_failed(0, log)
        assert simulation.stop_reason(log) == log.strip()
    assert not simulation.ngspice_failed(0, "a warning: Error in a comment\n")
    assert simulation.ngspice_failed(1, "all fine\n")
