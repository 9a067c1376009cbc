import pytest

from cyclic import gmid


def test_gmid_stops_on_a_wrong_kit(tmp_path):
    with pytest.raises(SystemExit, match="kit nokit is not in PDK_ROOT"):
        gmid.main(["--kit", "nokit", "--output", str(tmp_path / "table.csv")])
    assert not (tmp_path / "table.csv").exists()


def test_gmid_stops_on_a_kit_without_its_start_file(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="spiceinit is missing"):
        gmid.main(["--kit", "nokit", "--output", str(tmp_path / "table.csv")])


def test_gmid_stops_on_a_missing_output_folder(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        gmid.main(["--output", str(tmp_path / "missing" / "table.csv")])


def test_gmid_finds_the_start_file_of_the_kit():
    assert gmid.kit_start_file("ihp-sg13g2").name == ".spiceinit"
