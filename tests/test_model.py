import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import boost_sweep  # noqa: E402
from model import blocks, channel, link, statistical  # noqa: E402
from model.build import waveform  # noqa: E402
from model.parameters import SliceParameters  # noqa: E402

UNIT = 500.0
TIMES = np.arange(0.0, 4000.0, 1.0)


def triangle(amplitude, centre=2000.0, half_base=UNIT):
    """Main lobe that leaves exactly one neighbour, of amplitude * |t| / UI, at a phase t from its peak."""
    return statistical.Pulse(0.0, 1.0, np.clip(amplitude * (1 - np.abs(TIMES - centre) / half_base), 0, None))


def rectangle(amplitude, taps=()):
    """Flat cursors one UI wide: the main one, then each tap one UI later."""
    values = np.where((TIMES >= 1000) & (TIMES < 1500), amplitude, 0.0)
    for index, tap in enumerate(taps, start=1):
        values = values + np.where((TIMES >= 1000 + index * UNIT) & (TIMES < 1500 + index * UNIT), tap, 0.0)
    return statistical.Pulse(0.0, 1.0, values)


def half_target_q():
    # near the edge one bit value fails, so each sampler half sees twice the target
    return norm.isf(2 * statistical.TARGET_BER)


# two-tap eye with a known width and height

def test_triangle_width_and_height():
    amplitude, noise = 100.0, 2.0
    eye = statistical.statistical_eye(triangle(amplitude), UNIT, noise, 0.0)
    assert eye.width_ui() == pytest.approx(1 - half_target_q() * noise / amplitude, abs=0.004)
    assert eye.height_mv() == pytest.approx(2 * (amplitude - half_target_q() * noise), abs=0.3)
    assert eye.inner_height_mv == pytest.approx(2 * amplitude, abs=0.5)
    assert abs(eye.centre_ps()) <= 2.0


def test_eye_is_centred_on_the_lobe_not_the_peak():
    # a peak early in a long flat top must not cut the eye off at the end of the UI
    values = np.where((TIMES >= 1000) & (TIMES < 1500), 100.0, 0.0)
    values[1050] = 101.0
    eye = statistical.statistical_eye(statistical.Pulse(0.0, 1.0, values), UNIT, 1.0, 4.0)
    assert eye.width_ui() == pytest.approx(1 - 2 * norm.isf(2 * statistical.TARGET_BER) * 4.0 / UNIT, abs=0.01)


def test_two_tap_inner_height():
    eye = statistical.statistical_eye(rectangle(100.0, (30.0,)), UNIT, 1.0, 0.0)
    assert eye.inner_height_mv == pytest.approx(2 * (100 - 30), abs=0.1)
    assert eye.height_mv() == pytest.approx(2 * (70 - half_target_q()), abs=0.4)


# Gaussian at 7.03 sigma

def test_gaussian_tail_at_target():
    noise = 1.0
    eye = statistical.statistical_eye(rectangle(statistical.Q_TARGET * noise), UNIT, noise, 0.0)
    centre = eye.threshold_column(0.0)[len(eye.phases_ps) // 2]
    assert centre == pytest.approx(statistical.TARGET_BER, rel=0.03)
    assert statistical.Q_TARGET == pytest.approx(norm.isf(statistical.TARGET_BER), abs=1e-3)


def test_width_closes_below_target():
    wide = statistical.statistical_eye(rectangle(7.2), UNIT, 1.0, 0.0)
    shut = statistical.statistical_eye(rectangle(6.9), UNIT, 1.0, 0.0)
    assert wide.width_ui() == pytest.approx(1.0, abs=0.005)
    assert shut.width_ui() == 0.0


def test_jitter_takes_its_share():
    # a flat eye one UI wide loses 2 * 7.03 * sigma of its width to the jitter
    amplitude, jitter = 200.0, 4.0
    values = np.where((TIMES >= 1000) & (TIMES < 1500), amplitude, 0.0)
    eye = statistical.statistical_eye(statistical.Pulse(0.0, 1.0, values), UNIT, 1.0, jitter)
    lost = (1 - eye.width_ui()) * UNIT
    assert lost == pytest.approx(2 * norm.isf(2 * statistical.TARGET_BER) * jitter, abs=3.0)


# doubled noise, swapped sign

def test_doubled_noise_narrows_the_eye():
    single = statistical.statistical_eye(triangle(100.0), UNIT, 2.0, 0.0)
    double = statistical.statistical_eye(triangle(100.0), UNIT, 4.0, 0.0)
    assert double.width_ui() == pytest.approx(1 - half_target_q() * 4.0 / 100, abs=0.004)
    assert single.width_ui() - double.width_ui() == pytest.approx(half_target_q() * 2.0 / 100, abs=0.006)


def test_swapped_tap_sign_moves_the_waveform():
    parameters = SliceParameters(corner="tt", bit_rate=2e9, low_power=False, boost=0)
    pulse = rectangle(100.0, (30.0,))
    parameters.pulse_start_ps, parameters.pulse_step_ps = pulse.start_ps, pulse.step_ps
    parameters.pulse_mv = list(pulse.values_mv)
    bits = [1, -1, -1, 1]
    instants = 1250 + UNIT * np.arange(4)
    assert waveform(parameters, bits, instants) == pytest.approx([100, -100 + 30, -100 - 30, 100 - 30])
    parameters.pulse_mv = list(rectangle(100.0, (-30.0,)).values_mv)
    assert waveform(parameters, bits, instants) == pytest.approx([100, -100 - 30, -100 + 30, 100 + 30])


def test_waveform_refuses_zero_and_one_bits():
    parameters = SliceParameters(corner="tt", bit_rate=2e9, low_power=False, boost=0, pulse_mv=[0.0, 1.0])
    with pytest.raises(ValueError):
        waveform(parameters, [1, 0, 1], [0.0])


def test_inverted_pulse_fails():
    with pytest.raises(statistical.EyeError):
        statistical.statistical_eye(rectangle(-50.0), UNIT, 1.0, 0.0)


def test_falling_dac_fails():
    codes = np.array(blocks.DAC_CODES)
    assert blocks.dac_line(codes, 5.0 * (codes - 15.5)) == pytest.approx((5.0, 15.5))
    with pytest.raises(blocks.BlockError):
        blocks.dac_line(codes, -5.0 * (codes - 15.5))


# link against the matched channel

def flat_front_end(gain=1.0, impedance=100.0):
    frequency = np.logspace(6, np.log10(2e10), 185)
    return blocks.FrontEnd(0, False, frequency, np.full(frequency.size, gain, complex),
                           np.full(frequency.size, impedance, complex))


def test_matched_pins_are_half_of_sdd21():
    frequencies = np.array([1e8, 1e9, 3e9])
    transfer = link.pins_transfer(frequencies, np.full(3, 100.0))
    assert transfer == pytest.approx(channel.sdd21(frequencies) / 2, rel=1e-9)


def test_unity_front_end_gives_the_channel_pulse():
    pulse = link.pulse_response(flat_front_end(), 2e9)
    times, reference = channel.pulse_response(500e-12, 100e-12, step=1e-12, span=80e-9, amplitude=0.4)
    # the channel's own pulse starts its rise at zero, half a ramp after the bench's bit boundary
    shift = 100.0 / 0.8 / 2
    assert np.max(pulse.values_mv) == pytest.approx(1e3 * np.max(reference), rel=0.01)
    peak = pulse.start_ps + pulse.step_ps * np.argmax(pulse.values_mv)
    assert peak + shift == pytest.approx(times[np.argmax(reference)] * 1e12, abs=3.0)


def test_noise_follows_the_gain():
    assert link.noise_at_sampler(flat_front_end(1.0), 2e9) == pytest.approx(1.0)
    assert link.noise_at_sampler(flat_front_end(2.0), 2e9) == pytest.approx(2.0)


# AC tables and headers

def write_table(path, rows, names=blocks.AC_COLUMNS):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" if isinstance(value, float) else value for value in row)
                                 for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows():
    frequency = np.logspace(6, np.log10(2e10), 173)
    return [[f, 0.9, 0.01, 99.0, -0.1] for f in frequency]


def test_good_table_reads(tmp_path):
    write_table(tmp_path / "good.dat", good_rows())
    table = blocks.read_ac_table(tmp_path / "good.dat")
    assert table["gain_re"][0] == pytest.approx(0.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_ac_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("damage", ["word", "nan", "short", "columns", "unsorted"])
def test_garbled_table_fails(tmp_path, damage):
    rows, names = good_rows(), blocks.AC_COLUMNS
    if damage == "word":
        rows[40][1] = "garbled"
    elif damage == "nan":
        rows[40][1] = float("nan")
    elif damage == "short":
        rows = rows[:60]
    elif damage == "columns":
        names = names[:-1] + ["impedance_imag"]
    else:
        rows[40], rows[41] = rows[41], rows[40]
    write_table(tmp_path / "bad.dat", rows, names)
    with pytest.raises(blocks.BlockError):
        blocks.read_ac_table(tmp_path / "bad.dat")


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(blocks.BlockError):
        blocks.header_temperature(header)
    header.write_text("* tt\n.temp 125\n.param vdd=1.2\n")
    assert blocks.header_temperature(header) == 125.0


# boost choice on the worst corner

def test_boost_choice_takes_the_worst_corner_in_both_orders():
    widths = {("tt", 0): 0.80, ("ss", 0): 0.60, ("tt", 1): 0.70, ("ss", 1): 0.65}
    assert boost_sweep.choose(widths, ["tt", "ss"], [0, 1]) == 1
    swapped = {(corner, 1 - boost): width for (corner, boost), width in widths.items()}
    assert boost_sweep.choose(swapped, ["tt", "ss"], [0, 1]) == 0


def test_boost_choice_fails_on_a_missing_corner():
    with pytest.raises(KeyError):
        boost_sweep.choose({("tt", 0): 0.8}, ["tt", "ss"], [0])


def test_front_lane_keeps_the_wire_loads_and_drops_the_demux():
    text = blocks.front_lane_text()
    assert "rx_demux" not in text
    assert text.count("cparasitic") == blocks.DATA_LANE.read_text().count("cparasitic")
    ports = text.splitlines()[0].split()[2:]
    assert "clk_word" not in ports and "data0" not in ports and ports[:2] == ["dp", "dn"]


def test_wake_deck_holds_the_trained_codes(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return "settle_ns = 106\n"

    monkeypatch.setattr(blocks.ngspice, "run", run)
    monkeypatch.setattr(blocks.ngspice, "values", lambda log, names: {"settle_ns": 106.0})
    codes = {"ctle_offset": 31, "trim_even": 0, "trim_odd": 15}
    assert blocks.run_wake(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt", codes) == 106.0
    assert blocks.run_wake(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt") == 106.0
    assert ".param offset_code=31 trim_even_code=0 trim_odd_code=15" in decks[0]
    assert blocks.WAKE_CODES not in decks[0]
    assert blocks.WAKE_CODES in decks[1]
    assert blocks.WAKE_TRAN in decks[0] and blocks.WAKE_TRAN == "tran 25p 320n 0 25p"


def test_wake_deck_without_its_code_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "wake.sp"
    deck.write_text(blocks.WAKE_DECK.read_text().replace(blocks.WAKE_CODES, ".param offset_code=16"))
    monkeypatch.setattr(blocks, "WAKE_DECK", deck)
    with pytest.raises(blocks.BlockError):
        blocks.run_wake(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt")


def test_wake_deck_decodes_its_codes_into_bits():
    text = blocks.WAKE_DECK.read_text()
    for bit in range(5):
        line = next(line for line in text.splitlines() if line.startswith(f"voffset{bit} "))
        expression = line.split("{", 1)[1].rsplit("}", 1)[0]
        for code in (0, 16, 21, 31):
            value = eval(expression, {"floor": np.floor, "vdd": 1.0, "offset_code": code})
            assert value == (code >> bit) & 1


def test_wake_deck_measures_settle_from_its_own_wake_time():
    # the control section takes the wake time from the param, and writes no time of its own
    deck = blocks.WAKE_DECK.read_text()
    control = deck[deck.index(".control"):]
    assert re.search(r"^\.param wake=\S+$", deck, re.M)
    assert re.search(r"^\.csparam wake_time=\{wake\}$", deck, re.M)
    settles = re.findall(r"^let \w*settle = \(.* - (\S+)\) \* 1e9$", control, re.M)
    assert len(settles) >= 3 and set(settles) == {"wake_time"}
    assert not re.search(r"\b20n\b", control)


# log10 of the ratios crosses the target between grid points: at 2/3 of the step on the left, half
# way on the right
def test_opening_edges_between_grid_points():
    ratios = 10.0 ** np.array([2.0, -1.0, -1.0, -1.0, 1.0])
    length, start = statistical.opening(ratios, 1.0)
    assert start == pytest.approx(2 / 3)
    assert length == pytest.approx(3.5 - 2 / 3)


def test_opening_mirrored_run_has_the_same_length():
    ratios = 10.0 ** np.array([1.0, -1.0, -1.0, -1.0, 2.0])
    length, start = statistical.opening(ratios, 1.0)
    assert start == pytest.approx(0.5)
    assert length == pytest.approx(3 + 1 / 3 - 0.5)


def test_opening_closed_and_open():
    assert statistical.opening(np.full(4, 10.0), 1.0) == (0.0, 0.0)
    assert statistical.opening(np.full(4, 0.1), 1.0) == (4.0, 0.0)
