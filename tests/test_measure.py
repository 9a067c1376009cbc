import math

import numpy as np
import pytest

from cyclic import measure
from cyclic.measure import MeasureError

LSB = measure.LSB


# CODE ERROR

def test_code_error_is_zero_inside_the_bin():
    assert measure.code_error_lsb([0.0, 0.5 + 0.3 * LSB], [512, 768]) == 0


def test_code_error_takes_either_code_at_a_transition():
    assert measure.code_error_lsb([0.5], [767]) == 0
    assert measure.code_error_lsb([0.5], [768]) == 0


def test_code_error_counts_lsb_beyond_the_bin():
    assert measure.code_error_lsb([0.5 + 0.5 * LSB], [766]) == pytest.approx(1.5)
    assert measure.code_error_lsb([0.5 + 0.5 * LSB], [770]) == pytest.approx(1.5)


def test_code_error_sign_of_input_matters():
    assert measure.code_error_lsb([-0.5 + 0.5 * LSB], [256]) == 0
    assert measure.code_error_lsb([0.5 + 0.5 * LSB], [256]) == pytest.approx(511.5)


def test_code_error_takes_the_worst_in_either_order():
    inputs, codes = [0.1, -0.3], [measure.ideal_code(0.1), measure.ideal_code(-0.3) + 3]
    assert measure.code_error_lsb(inputs, codes) == measure.code_error_lsb(inputs[::-1], codes[::-1])
    assert 2 <= measure.code_error_lsb(inputs, codes) <= 3


def test_code_error_end_codes_cover_overrange():
    assert measure.code_error_lsb([1.2, -1.2], [1023, 0]) == 0


def test_ideal_code_matches_the_transfer():
    assert [measure.ideal_code(v) for v in (0.0, 0.5, -0.5, 0.9985, -0.9985)] == [512, 768, 256, 1023, 0]


@pytest.mark.parametrize("inputs, codes", [([], []), ([0.1], [1, 2]), ([0.1], [1.5]), (["x"], [1]), ([0.1], [2048]),
                                           ([math.nan], [3])])
def test_code_error_refuses_bad_input(inputs, codes):
    with pytest.raises(MeasureError):
        measure.code_error_lsb(inputs, codes)


def test_bits_and_levels():
    assert measure.code_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 513
    assert measure.logic_level(1.15, 1.2) == 1
    assert measure.logic_level(0.02, 1.2) == 0
    with pytest.raises(MeasureError):
        measure.logic_level(0.6, 1.2)
    with pytest.raises(MeasureError):
        measure.code_from_bits([1, 2])


# HOLD ERROR

def test_hold_error_removes_gain_and_keeps_the_rest():
    vins = np.linspace(-1, 1, 9)
    error, gain = measure.hold_error(vins, 0.99 * vins + np.where(vins == 0.25, 0.3e-3, 0.0))
    assert gain == pytest.approx(0.99, abs=1e-4)
    assert error == pytest.approx(0.3e-3, rel=0.05)


def test_hold_error_keeps_an_offset():
    vins = np.linspace(-1, 1, 9)
    error, _ = measure.hold_error(vins, vins + 1e-3)
    assert error == pytest.approx(1e-3, rel=1e-6)


def test_hold_error_sees_a_sign_slip():
    vins = np.array([-0.5, 0.5, 1.0])
    error, gain = measure.hold_error(vins, np.array([0.5, 0.5, 1.0]))
    assert error > 0.4


@pytest.mark.parametrize("vins, vouts", [([], []), ([0.0, 0.0], [0.1, 0.1]), ([0.1], [0.1]), ([0.1, 0.2], [0.1]),
                                         ([0.1, "x"], [0.1, 0.2])])
def test_hold_error_refuses_bad_input(vins, vouts):
    with pytest.raises(MeasureError):
        measure.hold_error(vins, vouts)


# OFFSET

def test_offset_formula_known_answer():
    assert measure.input_offset(1e-3, 2e-3) == pytest.approx(1e-3 + 3e-3 * (1 - 2**-9))
    assert measure.input_offset(0.0, 1e-3) == pytest.approx(0.998046875e-3)


def test_offset_formula_is_not_symmetric():
    assert measure.input_offset(2e-3, 0.0) == pytest.approx(2 * 2e-3 - 2e-3 * 2**-9)
    assert measure.input_offset(2e-3, 0.0) != pytest.approx(measure.input_offset(0.0, 2e-3))


def test_offset_formula_keeps_sign():
    assert measure.input_offset(-1e-3, -1e-3) == pytest.approx(-measure.input_offset(1e-3, 1e-3))


@pytest.mark.parametrize("sha, mdac", [(math.nan, 0.0), (0.0, "x"), (None, 0.0)])
def test_offset_refuses_bad_input(sha, mdac):
    with pytest.raises(MeasureError):
        measure.input_offset(sha, mdac)


# POWER

def test_average_power_of_a_square_wave_over_whole_periods():
    times = np.linspace(0, 4e-6, 4001)
    power = np.where((times % 1e-6) < 0.25e-6, 4e-3, 0.0)
    assert measure.average_power(times, power, 1e-6, 3e-6) == pytest.approx(1e-3, rel=0.01)


def test_average_power_uses_only_the_window():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    power = np.array([10.0, 10.0, 2.0, 2.0])
    assert measure.average_power(times, power, 2.0, 3.0) == pytest.approx(2.0)
    assert measure.average_power(times, power, 0.0, 1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("times, power, start, stop", [([0, 1], [1, 1], 0.5, 2.0), ([0, 1], [1], 0, 1), ([1, 0], [1, 1], 0, 1),
                                                       ([0, 1], [1, math.nan], 0, 1), ([], [], 0, 1)])
def test_average_power_refuses_bad_input(times, power, start, stop):
    with pytest.raises(MeasureError):
        measure.average_power(times, power, start, stop)


# PHASE MARGIN

def _two_pole(frequencies, dc, first, second):
    s = 1j * frequencies
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    f = np.logspace(2, 10, 4001)
    # dc 1e4, poles at 1 kHz and 10 MHz: unity at 7.86 MHz, margin 51.8 deg
    assert measure.phase_margin(f, _two_pole(f, 1e4, 1e3, 1e7)) == pytest.approx(51.8, abs=0.3)
    assert measure.phase_margin(f, _two_pole(f, 1e4, 1e3, 1e9)) == pytest.approx(90.0, abs=1.0)


def test_phase_margin_refuses_an_inverted_loop():
    f = np.logspace(2, 10, 401)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -_two_pole(f, 1e4, 1e3, 1e7))


@pytest.mark.parametrize("f, gain", [([1, 2, 3], [0.5, 0.4, 0.3]), ([1, 2], [2.0, 3.0]), ([1, 2], [2.0]), ([2, 1], [2.0, 0.5]),
                                     ([1, 2], [math.nan, 0.5])])
def test_phase_margin_refuses_bad_input(f, gain):
    with pytest.raises(MeasureError):
        measure.phase_margin(f, gain)


# SETTLING

def test_settling_of_an_exponential():
    times = np.linspace(0, 200e-9, 20001)
    values = 1 - np.exp(-times / 10e-9)
    # within 1 mV of 1 V after 10 ns x ln(1000) = 69.1 ns
    assert measure.settling_time(times, values, 1.0, 1e-3, 0.0) == pytest.approx(69.1e-9, rel=0.01)


def test_settling_starts_from_the_given_edge():
    times = np.linspace(0, 200e-9, 20001)
    values = np.where(times < 50e-9, 0.0, 1 - np.exp(-(times - 50e-9) / 10e-9))
    assert measure.settling_time(times, values, 1.0, 1e-3, 50e-9) == pytest.approx(69.1e-9, rel=0.01)


def test_settling_sees_a_late_excursion():
    times = np.linspace(0, 100e-9, 1001)
    values = np.where((times > 60e-9) & (times < 70e-9), 0.5, 1.0)
    assert measure.settling_time(times, values, 1.0, 1e-3, 0.0) == pytest.approx(70e-9, abs=0.2e-9)


@pytest.mark.parametrize("band, values", [(1e-3, [0.0, 0.0, 0.0]), (0.0, [1.0, 1.0, 1.0]), (1e-3, [1.0, 1.0])])
def test_settling_refuses_bad_input(band, values):
    with pytest.raises(MeasureError):
        measure.settling_time([0.0, 1.0, 2.0], values, 1.0, band, 0.0)
