import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bitlevel  # noqa: E402
from model.bitlevel import HS_ONE, HS_ZERO, LP11, BitLevelSlice, Codes  # noqa: E402
from model.parameters import SETTINGS, SliceParameters  # noqa: E402

UI = 500.0


def two_tap(post_mv=30.0):
    """Pulse of 100 mV for one UI after launch and post_mv for the next."""
    return SliceParameters(corner="tt", bit_rate=2e9, low_power=False, boost=3, pulse_start_ps=0.0,
                           pulse_step_ps=1.0, pulse_mv=[100.0] * 500 + [post_mv] * 500,
                           sampling_phase_ps={25.0: [250.0 + setting for setting in range(SETTINGS)]})


def triangle(**changes):
    """Triangular pulse of 100 mV peaking 700 ps after launch, 500 ps to either side."""
    t = np.arange(200.0, 1201.0, 10.0)
    values = dict(corner="tt", bit_rate=2e9, low_power=False, boost=3, pulse_start_ps=200.0,
                  pulse_step_ps=10.0, pulse_mv=list(100.0 * (1 - np.abs(t - 700.0) / 500.0)),
                  sampling_phase_ps={25.0: [250.0 + setting for setting in range(SETTINGS)]},
                  noise_mv_rms=0.0, jitter_ps_rms=0.0)
    values.update(changes)
    return SliceParameters(**values)


def test_two_tap_known_samples():
    levels = [1, -1, 1, 1]
    t = 250.0 + UI * np.arange(4)
    y = bitlevel.ctle_output(two_tap(), levels, t)
    assert y == pytest.approx([100.0, -70.0, 70.0, 130.0])


def test_swapped_tap_sign_changes_samples():
    levels = [1, -1, 1, 1]
    t = 250.0 + UI * np.arange(4)
    y = bitlevel.ctle_output(two_tap(-30.0), levels, t)
    assert y == pytest.approx([100.0, -130.0, 130.0, 70.0])


def test_window_of_levels_matches_whole_stream():
    levels = np.array([1, -1, -1, 1, 1, -1, 1, 1])
    t = 250.0 + UI * np.arange(5, 8)
    whole = bitlevel.ctle_output(two_tap(), levels, t)
    window = bitlevel.ctle_output(two_tap(), levels[4:], t, first_bit=4)
    assert window == pytest.approx(whole)


def test_mean_crossing_of_triangle():
    # cursors peak at 700 + k UI, so transitions cross midway, at 950 ps, which is 450 ps modulo UI
    assert bitlevel.mean_crossing_ps(triangle()) == pytest.approx(450.0, abs=2.0)


def test_mean_crossing_moves_with_the_pulse():
    later = triangle(pulse_start_ps=300.0)
    assert bitlevel.mean_crossing_ps(later) == pytest.approx(50.0, abs=2.0)


def test_sampling_phase_interpolates_in_temperature():
    parameters = triangle(sampling_phase_ps={-40.0: [100.0 + s for s in range(SETTINGS)],
                                             25.0: [200.0 + s for s in range(SETTINGS)],
                                             125.0: [400.0 + s for s in range(SETTINGS)]})
    assert bitlevel.sampling_phase_ps(parameters, 75.0, 3) == pytest.approx(303.0)
    assert bitlevel.sampling_phase_ps(parameters, -7.5, 0) == pytest.approx(150.0)
    assert bitlevel.sampling_phase_ps(parameters, 25.0, 31) == pytest.approx(231.0)


def test_offset_sum_and_drift():
    parameters = triangle(ctle_step_mv=5.0, trim_step_mv=(4.0, 6.0), sampler_offset_mv=(3.0, -2.0),
                          input_offset_mv=1.5, offset_drift_mv_per_c=(0.1, -0.2), step_tempco_per_c=0.001)
    codes = Codes(offset=20, trim_even=10, trim_odd=5)
    assert bitlevel.offset_mv(parameters, codes, 0, 25.0) == pytest.approx(5 * 4.5 + 4 * 2.5 + 3 + 1.5)
    assert bitlevel.offset_mv(parameters, codes, 1, 25.0, with_input=False) == pytest.approx(5 * 4.5 - 6 * 2.5 - 2)
    # at 125 C both steps are 10 % larger and the odd sampler has drifted by -20 mV
    hot = 1.1 * (5 * 4.5 - 6 * 2.5) - 2 - 20 + 1.5
    assert bitlevel.offset_mv(parameters, codes, 1, 125.0) == pytest.approx(hot)


def calibrating(parameters, codes, half_words=64):
    model = BitLevelSlice(parameters, np.random.default_rng(3), pipeline=0)
    pins = np.full(half_words * 8 + model.lookahead_bits, LP11)
    words = [model.half_word(pins, index, codes, 25.0)[0] for index in range(half_words)]
    even = np.mean([(word >> lane) & 1 for word in words for lane in (0, 2, 4, 6)])
    odd = np.mean([(word >> lane) & 1 for word in words for lane in (1, 3, 5, 7)])
    return even, odd


def test_offset_of_known_sign_flips_decisions():
    parameters = triangle(sampler_offset_mv=(3.0, -3.0), noise_mv_rms=1.0)
    even, odd = calibrating(parameters, Codes(data_bias_en=1, cal_en=1, offset=16, trim_even=8, trim_odd=8))
    # code 16 adds 2.5 mV and trim 8 adds 2.5 mV, so even sits at +8 mV and odd at +2 mV
    assert even == 1.0
    assert 0.9 < odd < 1.0
    even, odd = calibrating(parameters, Codes(data_bias_en=1, cal_en=1, offset=15, trim_even=7, trim_odd=7))
    # code 15 and trim 7 take 2.5 mV each, so even sits at -2 mV and odd at -8 mV
    assert 0.0 < even < 0.1
    assert odd == 0.0


def test_calibration_ignores_the_input_offset():
    parameters = triangle(input_offset_mv=20.0, noise_mv_rms=0.5)
    codes = Codes(data_bias_en=1, cal_en=1, offset=15, trim_even=7, trim_odd=7)
    assert calibrating(parameters, codes) == (0.0, 0.0)
    assert calibrating(parameters, dataclasses.replace(codes, cal_en=0)) == (1.0, 1.0)


def receive(parameters, bits, codes, pipeline=2, temp_c=25.0):
    model = BitLevelSlice(parameters, np.random.default_rng(5), pipeline=pipeline)
    half_words = len(bits) // 8
    pins = np.concatenate([np.where(bits, HS_ONE, HS_ZERO), np.full(model.lookahead_bits, LP11)])
    words = [model.half_word(pins, index, codes, temp_c)[0] for index in range(half_words)]
    return np.array([(word >> lane) & 1 for word in words for lane in range(8)])


def test_sample_n_decides_bit_n_after_the_pipeline():
    bits = bitlevel.prbs7(256)
    codes = Codes(data_bias_en=1, boost=3, offset=16, trim_even=7, trim_odd=8)
    received = receive(triangle(noise_mv_rms=1.0, jitter_ps_rms=4.0), bits, codes)
    assert np.array_equal(received[16:], bits[:-16])


def test_sampling_at_the_crossing_fails():
    # setting 31 of these phases sits one half UI from the eye centre
    parameters = triangle(sampling_phase_ps={25.0: [250.0 + 8 * s for s in range(SETTINGS)]},
                          noise_mv_rms=1.0)
    bits = bitlevel.prbs7(256)
    errors = np.sum(receive(parameters, bits, Codes(data_bias_en=1, boost=3, setting=31))[16:] != bits[:-16])
    assert errors > 20


def test_decisions_are_random_until_settled():
    bits = bitlevel.prbs7(512)
    codes = Codes(data_bias_en=1, boost=3)
    received = receive(triangle(settle_ns=100.0), bits, codes, pipeline=0)
    early = received[:8 * 24]
    late = received[8 * 26:]
    assert 0.3 < np.mean(early != bits[:8 * 24]) < 0.7
    assert np.array_equal(late, bits[8 * 26:])


def test_wrong_boost_is_refused():
    with pytest.raises(ValueError, match="boost"):
        receive(triangle(), bitlevel.prbs7(64), Codes(data_bias_en=1, boost=1))


def test_lp_levels_of_the_pins():
    assert bitlevel.lp_levels(bitlevel.LP01) == (0, 1)
    assert bitlevel.lp_levels(bitlevel.LP10) == (1, 0)
    assert bitlevel.lp_levels(LP11) == (1, 1)
    assert bitlevel.lp_levels(HS_ONE) == (0, 0)


@pytest.mark.parametrize("change", [
    {"pulse_mv": []},
    {"pulse_mv": [1.0, float("nan"), 2.0]},
    {"sampling_phase_ps": {}},
    {"sampling_phase_ps": {25.0: [250.0] * (SETTINGS - 1)}},
    {"sampling_phase_ps": {25.0: [250.0 - s for s in range(SETTINGS)]}},
    {"noise_mv_rms": "one"},
    {"noise_mv_rms": -1.0},
    {"trim_step_mv": (5.0,)},
    {"ctle_step_mv": 0.0},
    {"bit_rate": 0.0},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        BitLevelSlice(triangle(**change), np.random.default_rng(1))


def test_missing_parameter_fails():
    parameters = triangle()
    del parameters.pulse_mv
    with pytest.raises((ValueError, AttributeError)):
        bitlevel.check(parameters)


def test_trim_code_table_replaces_the_trim_step():
    row = tuple(float(code * code) for code in range(16))
    parameters = triangle(trim_step_mv=(5.0, 5.0), trim_code_mv=(row, tuple(-value for value in row[::-1])))
    bitlevel.check(parameters)
    codes = Codes(offset=15, trim_even=3, trim_odd=12)
    assert bitlevel.offset_mv(parameters, codes, 0, 25.0, with_input=False) == pytest.approx(-0.5 * 5.0 + 9.0)
    assert bitlevel.offset_mv(parameters, codes, 1, 25.0, with_input=False) == pytest.approx(-0.5 * 5.0 - 9.0)


@pytest.mark.parametrize("table", [(tuple(range(16)),), (tuple(range(16)), tuple(range(15))),
                                   (tuple(range(16)), tuple(range(15, -1, -1))),
                                   (tuple(range(16)), (float("nan"),) + tuple(range(1, 16)))])
def test_trim_code_table_that_cannot_hold_fails(table):
    with pytest.raises(ValueError):
        bitlevel.check(triangle(trim_code_mv=table))
