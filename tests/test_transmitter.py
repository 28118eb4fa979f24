import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import crossings  # noqa: E402
from transmitter import Transmitter, prbs7, pwl_expression, source_lines  # noqa: E402


def sampled(transmitter, points, times):
    return np.array([transmitter.level_at(points, time) for time in times])


def test_prbs7_period_and_recurrence():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


def test_prbs7_seeds_give_shifts_of_one_sequence():
    first, second = prbs7(254, 0x7F), prbs7(127, 0x15)
    assert first != second[:254]
    assert any(first[shift:shift + 127] == second for shift in range(127))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, 0)


@pytest.mark.parametrize("bit_rate", [1e9, 2e9, 2.5e9])
def test_data_levels_at_bit_centres(bit_rate):
    transmitter = Transmitter(bit_rate=bit_rate)
    bits = prbs7(60)
    points_p, points_n = transmitter.data_legs(bits)
    centres = (np.arange(len(bits)) + 0.5) / bit_rate
    assert np.allclose(sampled(transmitter, points_p, centres), 0.4 * np.array(bits))
    assert np.allclose(sampled(transmitter, points_n, centres), 0.4 * (1 - np.array(bits)))


def test_edge_is_100_ps_from_10_to_90_percent():
    transmitter = Transmitter()
    points_p, _ = transmitter.data_legs([0, 0, 1, 1, 0, 0])
    times = np.arange(0, 3e-9, 0.1e-12)
    wave = sampled(transmitter, points_p, times)
    rise = crossings(times, wave, 0.36, +1)[0] - crossings(times, wave, 0.04, +1)[0]
    fall = crossings(times, wave, 0.04, -1)[0] - crossings(times, wave, 0.36, -1)[0]
    assert rise == pytest.approx(100e-12, abs=0.5e-12)
    assert fall == pytest.approx(100e-12, abs=0.5e-12)
    assert crossings(times, wave, 0.2, +1)[0] == pytest.approx(1e-9, abs=0.5e-12)


def test_clock_edges_fall_on_data_bit_centres():
    transmitter = Transmitter(bit_rate=2e9)
    points_p, points_n = transmitter.clock_legs(20)
    times = np.arange(0, 10e-9, 0.1e-12)
    differential = sampled(transmitter, points_p, times) - sampled(transmitter, points_n, times)
    rising = crossings(times, differential, 0.0, +1)
    falling = crossings(times, differential, 0.0, -1)
    # the first rise starts from the common mode, so its zero crossing is the start of the ramp
    assert np.allclose(rising[1:5], (2 * np.arange(1, 5) + 0.5) * 0.5e-9, atol=1e-12)
    assert np.allclose(falling[:5], (2 * np.arange(5) + 1.5) * 0.5e-9, atol=1e-12)
    assert points_p[0][1] == points_n[0][1] == pytest.approx(0.2)


def test_idle_holds_both_legs_high():
    transmitter = Transmitter()
    points_p, points_n = transmitter.data_legs([1, 0, 1], start=10e-9, idle_before=True)
    assert transmitter.level_at(points_p, 5e-9) == transmitter.level_at(points_n, 5e-9) == pytest.approx(1.2)
    assert transmitter.level_at(points_p, 10.25e-9) == pytest.approx(0.4)
    assert transmitter.level_at(points_n, 10.25e-9) == pytest.approx(0.0)


def test_source_lines_carry_leg_resistors():
    lines = source_lines("tx", "a", "b", Transmitter().data_legs([1, 0]))
    assert "rtxp tx_open_p a 50" in lines and "rtxn tx_open_n b 50" in lines
    assert lines[0].startswith("btxp tx_open_p 0 v = pwl(time, ") and lines[1].startswith("btxn tx_open_n 0 v = pwl(time, ")


def test_pwl_expression_lists_corners_in_order():
    assert pwl_expression([(0, 0), (1e-9, 0.4)]) == "v = pwl(time, 0, 0, 1e-09, 0.4)"
    text = pwl_expression([(index * 1e-9, index % 2 * 0.4) for index in range(8)])
    # six corners a line, the rest continued
    assert text.count("\n+ ") == 1 and text.endswith("7e-09, 0.4)")


@pytest.mark.parametrize("points", [[(0, 0)], [(0, 0), (0, 0.4)], [(1e-9, 0), (0.5e-9, 0.4)],
                                    [(0, 0), (100.0000001e-9, 0), (100.0000002e-9, 0.4)]])
def test_pwl_expression_refuses_corners_out_of_order(points):
    with pytest.raises(ValueError):
        pwl_expression(points)


def test_balanced_clock_carries_no_net_charge():
    transmitter = Transmitter(bit_rate=2e9)
    times = np.arange(0, 10e-9, 0.1e-12)
    charge = {}
    for balanced in (False, True):
        points_p, points_n = transmitter.clock_legs(20, balanced=balanced)
        differential = sampled(transmitter, points_p, times) - sampled(transmitter, points_n, times)
        running = np.cumsum(differential) * 0.1e-12
        charge[balanced] = running[(times > 2e-9) & (times < 8e-9)].mean()

        # every edge after the first keeps its place
        rising = crossings(times, differential, 0.0, +1)
        falling = crossings(times, differential, 0.0, -1)
        assert np.allclose(rising[1:5], (2 * np.arange(1, 5) + 0.5) * 0.5e-9, atol=1e-12)
        assert np.allclose(falling[:5], (2 * np.arange(5) + 1.5) * 0.5e-9, atol=1e-12)

    # a quarter of a 1 ns period at 0.4 V differential is left over without the balanced start
    assert charge[False] == pytest.approx(0.1e-9, rel=0.05)
    assert abs(charge[True]) < 0.002e-9


def test_balanced_clock_needs_the_common_mode_start():
    with pytest.raises(ValueError):
        Transmitter().clock_legs(20, from_middle=False, balanced=True)
    with pytest.raises(ValueError):
        Transmitter().clock_legs(1, balanced=True)
