import numpy as np
import pytest

from cyclic import linearity
from cyclic.linearity import LinearityError


def _ramp(transitions, per_lsb=40):
    """Codes of a slow ramp through a converter with the given upper transition of each code, in LSB."""
    levels = np.arange(-1, 1025, 1 / per_lsb) + 0.5 / per_lsb
    return np.searchsorted(transitions, levels, side="right").clip(0, 1023)


IDEAL = np.arange(1, 1024, dtype=float)


def test_an_ideal_converter_has_no_error():
    dnl, inl, missing = linearity.code_density(_ramp(IDEAL))
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9 and missing == 0


def test_a_moved_transition_shows_in_dnl_and_inl_with_its_sign():
    for shift in (0.5, -0.25):
        transitions = IDEAL.copy()
        transitions[599] += shift          # upper transition of code 599
        dnl, inl, missing = linearity.code_density(_ramp(transitions))
        assert dnl[598] == pytest.approx(shift, abs=0.03)
        assert dnl[599] == pytest.approx(-shift, abs=0.03)
        assert linearity.worst(inl) == pytest.approx(shift, abs=0.03)
        assert missing == 0


def test_a_missing_code_is_counted():
    transitions = IDEAL.copy()
    transitions[299] = transitions[300]     # code 300 has no width
    dnl, inl, missing = linearity.code_density(_ramp(transitions))
    assert missing == 1
    assert dnl[299] == pytest.approx(-1, abs=0.01)


def test_worst_keeps_the_sign_in_both_orders():
    assert linearity.worst([0.2, -0.7, 0.5]) == -0.7
    assert linearity.worst([0.7, -0.2, -0.5]) == 0.7
    with pytest.raises(LinearityError):
        linearity.worst([])


def test_short_or_garbled_records_fail():
    with pytest.raises(LinearityError):
        linearity.code_density(_ramp(IDEAL, per_lsb=5))
    with pytest.raises(LinearityError):
        linearity.code_density([0, 1024, 5] * 20000)
    with pytest.raises(LinearityError):
        linearity.code_density(np.array([0.5] * 30000))
    with pytest.raises(LinearityError):
        linearity.code_density([])


def _sine(count=4096, cycles=2039, amplitude=400.0, noise=0.0, seed=1):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return 512 + amplitude * np.sin(phase) + noise * np.random.default_rng(seed).standard_normal(count)


def test_sndr_of_a_sine_with_known_noise():
    expected = 10 * np.log10(400.0 ** 2 / 2 / 2.0 ** 2)
    assert linearity.sndr_db(_sine(noise=2.0), 2039) == pytest.approx(expected, abs=0.3)


def test_sndr_of_an_ideal_ten_bit_quantiser():
    codes = np.floor(_sine(amplitude=511.9)).astype(int)
    assert linearity.sndr_db(codes, 2039) == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_doubled_amplitude_gains_six_db():
    low = linearity.sndr_db(_sine(amplitude=200.0, noise=2.0), 2039)
    high = linearity.sndr_db(_sine(amplitude=400.0, noise=2.0), 2039)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_sndr_refuses_a_wrong_or_short_record():
    with pytest.raises(LinearityError):
        linearity.sndr_db(_sine(), 2040)          # not coprime with 4096
    with pytest.raises(LinearityError):
        linearity.sndr_db(_sine(), 2041)          # not the signal's bin
    with pytest.raises(LinearityError):
        linearity.sndr_db(_sine(count=32, cycles=15), 15)
    with pytest.raises(LinearityError):
        linearity.sndr_db(_sine(), 2049)          # above Nyquist


def test_a_gain_error_gives_large_inl_not_an_error():
    transitions = (IDEAL - 512) / 0.75 + 512           # a stage gain of 1.5 in place of 2 spreads the codes out
    dnl, inl, missing = linearity.code_density(_ramp(transitions))
    assert np.max(np.abs(inl)) > 10
