import numpy as np
import pytest

from cyclic import plots
from cyclic.plots import PlotError


def test_codes_are_read_as_integers(tmp_path):
    path = tmp_path / "ramp.codes"
    path.write_text("0\n5\n1023\n")
    assert list(plots.read_codes(path)) == [0, 5, 1023]


def test_missing_or_garbled_codes_fail(tmp_path):
    with pytest.raises(PlotError):
        plots.read_codes(tmp_path / "none.codes")
    path = tmp_path / "ramp.codes"
    path.write_text("0\nx\n")
    with pytest.raises(PlotError):
        plots.read_codes(path)
