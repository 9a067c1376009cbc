import pytest

from cyclic import convert
from cyclic.convert import ConvertError, PERIOD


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
    assert convert.codes(_found(codes), 1.2) == codes


def test_codes_need_done_in_every_conversion():
    with pytest.raises(ConvertError):
        convert.codes(_found([5] * 10, done=False), 1.2)


def test_codes_refuse_done_held_high():
    with pytest.raises(ConvertError):
        convert.codes(_found([5] * 10, idle=True), 1.2)


def test_codes_refuse_a_missing_measure():
    found = _found([5] * 10)
    del found["c7_code3"]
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
    assert convert.read_time(1) - convert.read_time(0) == pytest.approx(12 * PERIOD)
    assert convert.read_time(convert.CONVERSIONS - 1) + PERIOD == pytest.approx(50.5e-6, abs=0.2e-6)
