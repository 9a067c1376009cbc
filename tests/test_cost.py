import pytest

from cyclic import cost
from cyclic.cost import CostError


def _stat(user, system=0.0, children=0.0):
    ticks = [round(value * cost.TICK) for value in (user, system, children)]
    return f"8806 (ngspice) S 8804 8804 5485 0 -1 4194304 613 148 2 0 {ticks[0]} {ticks[1]} {ticks[2]} 0 20 0 1 0 143648\n"


def _log(root, path, user, system=0.0, children=0.0):
    file = root / path
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text("No. of Data Rows : 100\n" + _stat(user, system, children) + "Note: Simulation executed from .control section\n")


def test_sums_each_bench_and_point(tmp_path):
    root = tmp_path / "adc"
    _log(root, "spec/mdac/tt/run.log", 120.5)
    _log(root, "spec/mdac/ss_hot/run.log", 300)
    _log(root, "spec/convert/tt/part0/convert.log", 400)
    _log(root, "spec/convert/tt/part1/convert.log", 200)
    _log(root, "spec/convert/tt/model/mdac/run.log", 30)
    table = cost.collect([root])
    assert table[("adc convert", "tt")] == [3, pytest.approx(630)]
    assert cost.by_bench(table) == [("adc convert", 3, pytest.approx(630)), ("adc mdac", 2, pytest.approx(420.5))]
    assert cost.by_point(table)[0] == ("adc convert", "tt", 3, pytest.approx(630))
    assert cost.by_point(table)[1] == ("adc mdac", "ss_hot", 1, pytest.approx(300))


def test_costliest_first_in_either_order(tmp_path):
    for first, second in ((10, 900), (900, 10)):
        root = tmp_path / f"run{first}" / "adc"
        _log(root, "spec/alpha/tt/run.log", first)
        _log(root, "spec/beta/tt/run.log", second)
        rows = cost.by_bench(cost.collect([root]))
        assert [row[2] for row in rows] == [900, 10]
        assert rows[0][0] == ("adc alpha" if first > second else "adc beta")


def test_user_system_and_children_add_up(tmp_path):
    root = tmp_path / "adc"
    _log(root, "spec/convert/tt/part0/convert.log", 2.5, 4, 1)
    assert cost.collect([root])[("adc convert", "tt")] == [1, pytest.approx(7.5)]


def test_a_process_line_of_another_program_is_not_counted(tmp_path):
    root = tmp_path / "adc"
    _log(root, "spec/mdac/tt/run.log", 10)
    (root / "spec/mdac/tt/post.log").write_text(_stat(50).replace("(ngspice)", "(python3)"))
    assert cost.collect([root])[("adc mdac", "tt")] == [1, pytest.approx(10)]


def test_fault_runs_are_named_by_their_fault(tmp_path):
    root = tmp_path / "sha"
    _log(root, "faults/phic_polarity/run/spec/sha/ff_hot/run.log", 60)
    assert ("sha phic_polarity fault: sha", "ff_hot") in cost.collect([root])


def test_a_garbled_or_cut_line_fails(tmp_path):
    for line in ("8806 (ngspice) S 8804 8804 5485 0 -1 4194304 613 148 2 0 abc 3 0 0\n", "8806 (ngspice) S 8804 8804\n"):
        root = tmp_path / str(len(line)) / "adc"
        (root / "spec/mdac/tt").mkdir(parents=True)
        (root / "spec/mdac/tt/run.log").write_text(line)
        with pytest.raises(CostError):
            cost.collect([root])


def test_no_logs_or_no_folder_fails(tmp_path):
    (tmp_path / "adc").mkdir()
    with pytest.raises(CostError):
        cost.collect([tmp_path / "adc"])
    with pytest.raises(CostError):
        cost.collect([tmp_path / "missing"])


def test_a_log_outside_a_spec_folder_fails(tmp_path):
    root = tmp_path / "adc"
    _log(root, "cells/sha/extract.log", 3)
    with pytest.raises(CostError):
        cost.collect([root])
