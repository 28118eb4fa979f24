import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import delay_code  # noqa: E402


def units(setting):
    bits = delay_code.code_bits(setting)
    return bits[0] + 2 * sum(bits[1:])


def test_known_codes():
    assert delay_code.code_bits(0) == (0,) * 16
    assert delay_code.code_bits(1) == (1,) + (0,) * 15
    assert delay_code.code_bits(2) == (0, 1) + (0,) * 14
    assert delay_code.code_bits(5) == (1, 1, 1) + (0,) * 13
    assert delay_code.code_bits(31) == (1,) * 16
    assert delay_code.code_word(6) == 0b1110
    assert delay_code.code_word(31) == 0xFFFF


def test_every_setting_loads_its_own_number_of_units_and_reads_back():
    for setting in range(delay_code.SETTINGS):
        assert units(setting) == setting
        assert delay_code.setting_of(delay_code.code_bits(setting)) == setting


def test_a_step_removes_at_most_two_units_either_way():
    for setting in range(delay_code.SETTINGS - 1):
        low, high = delay_code.code_bits(setting), delay_code.code_bits(setting + 1)
        for before, after in ((low, high), (high, low)):
            removed = (before[0] and not after[0]) + 2 * sum(b and not a for b, a in zip(before[1:], after[1:]))
            assert removed <= 2


@pytest.mark.parametrize("setting", [-1, 32, 3.0, True, "7"])
def test_settings_out_of_range_are_refused(setting):
    with pytest.raises(ValueError):
        delay_code.code_bits(setting)


@pytest.mark.parametrize("bits", [(0, 0, 1) + (0,) * 13, (1,) * 15, (2,) + (0,) * 15, (0, 1, 0, 1) + (0,) * 12])
def test_codes_that_no_setting_gives_are_refused(bits):
    with pytest.raises(ValueError):
        delay_code.setting_of(bits)
