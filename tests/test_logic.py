import pytest

from cyclic import logic
from cyclic.logic import LogicError


def test_figure_reads_its_count():
    output = "FAIL code: 268, expected 300, at 89584000\nfailures = 3\nunknown_outputs = 0\n"
    assert logic.figure(output, "failures") == 3
    assert logic.figure(output, "unknown_outputs") == 0


def test_figure_refuses_a_missing_line():
    with pytest.raises(LogicError):
        logic.figure("unknown_outputs = 0\n", "failures")


def test_figure_refuses_a_garbled_count():
    with pytest.raises(LogicError):
        logic.figure("failures = x\n", "failures")
    with pytest.raises(LogicError):
        logic.figure("failures = 2.5\n", "failures")


def test_figure_refuses_two_lines():
    with pytest.raises(LogicError):
        logic.figure("failures = 0\nfailures = 1\n", "failures")


def test_run_refuses_a_missing_source(tmp_path):
    with pytest.raises(LogicError):
        logic.run(tmp_path, "bench", ["tb/no_such_bench.sv"])


def test_bench_and_reset_test_pass_on_the_sequencer(tmp_path):
    assert logic.figure(logic.run(tmp_path, "logic_bench", logic.BENCH), "failures") == 0
    assert logic.figure(logic.run(tmp_path, "reset_test", logic.RESET), "unknown_outputs") == 0
