import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from transmitter import prbs7  # noqa: E402
from kit import kit_header  # noqa: E402

UI = 0.5e-9
# Bits compared by the behavioural lane: the words that leave the demux inside the sent window at
# every latency searched. The count follows the phase of the divider's first clk_word edge, so it moves
# by whole clock periods with anything that shifts the divider's start: 269 with the present lane deck.
EXPECTED_BITS = 269


def delayed(sent, first_index, latency, count):
    return np.array([sent[first_index + position - latency] for position in range(count)])


# bit comparison

def test_known_latency_gives_exact_bit_count():
    sent = prbs7(400)
    received = delayed(sent, 100, 20, 296)
    result = measure.compare_bits(sent, received, 100, range(0, 72), valid_from=40)
    # positions 11 to 295 lie inside sent[40:400] at every latency from 0 to 71
    assert (result.errors, result.bits, result.latency) == (0, 285, 20)


def test_bit_count_does_not_follow_the_latency():
    sent = prbs7(400)
    counts = {measure.compare_bits(sent, delayed(sent, 100, latency, 296), 100, range(0, 72), 40).bits
              for latency in (0, 20, 71)}
    assert counts == {285}


def test_one_flipped_bit_is_one_error():
    sent = prbs7(400)
    received = delayed(sent, 100, 20, 296)
    received[150] ^= 1
    assert measure.compare_bits(sent, received, 100, range(0, 72), 40).errors == 1
    received[5] ^= 1
    assert measure.compare_bits(sent, received, 100, range(0, 72), 40).errors == 1


def test_inverted_stream_is_not_matched():
    sent = prbs7(400)
    received = 1 - delayed(sent, 100, 20, 296)
    assert measure.compare_bits(sent, received, 100, range(0, 72), 40).errors > 100


def test_latency_outside_search_is_not_found():
    sent = prbs7(400)
    received = delayed(sent, 100, 30, 296)
    assert measure.compare_bits(sent, received, 100, range(0, 20), 40).errors > 50


@pytest.mark.parametrize("sent, received", [([], [0, 1]), ([0, 1, 1], []), ([0, 1, 2], [0, 1, 1])])
def test_empty_or_garbled_bits_fail(sent, received):
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, received, 0, range(1), 0)


def test_no_overlap_fails():
    sent = prbs7(100)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, sent[:50], 200, range(0, 10), 0)


# reading words

def word_waveforms(words, period=8e-9, step=10e-12):
    """data changes a quarter period before each word clock edge and is read at the edge."""
    time = np.arange(0, period * (len(words) + 1) / 2, step)
    clock = np.where((time // (period / 2)) % 2 == 1, 1.2, 0.0)
    slot = np.clip(((time + period / 4) // (period / 2)).astype(int) - 1, 0, len(words) - 1)
    data = [np.where(np.array(words)[slot, bit] == 1, 1.2, 0.0) for bit in range(8)]
    return time, data, clock


def test_words_are_read_at_both_edges_in_time_order():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1, 1]]
    time, data, clock = word_waveforms(words)
    read_times, read = measure.read_words(time, data, clock, 0.6)
    assert np.allclose(read_times, [4e-9, 8e-9, 12e-9, 16e-9], atol=20e-12)
    assert read.tolist() == words[:4]
    stream = measure.stream(read_times, read, 0.5e-9)
    assert stream[:8].tolist() == [1, 0, 0, 0, 0, 0, 0, 0]


def test_missing_word_read_fails():
    with pytest.raises(MeasureError):
        measure.stream([4e-9, 8e-9, 16e-9], np.zeros((3, 8), int), 0.5e-9)
    with pytest.raises(MeasureError):
        measure.stream([4e-9, 6e-9, 8e-9], np.zeros((3, 8), int), 0.5e-9)


def test_word_clock_that_never_toggles_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        measure.read_words(time, [np.zeros(100)] * 8, np.zeros(100), 0.6)
    with pytest.raises(MeasureError):
        measure.read_words(time, [np.zeros(100)] * 7, np.zeros(100), 0.6)


# eye

def isi_waveform(bits, main=0.1, post=0.02, delay_bits=3, points=20):
    """Each bit holds main * sign + post * sign of the one before, delayed by whole bits."""
    signs = 2 * np.array(bits) - 1
    levels = main * signs + post * np.concatenate(([-1], signs[:-1]))
    levels = np.concatenate((np.zeros(delay_bits), levels))
    time = np.arange(len(levels) * points) * UI / points
    return time, np.repeat(levels, points)


def test_inner_height_of_known_isi():
    bits = prbs7(200)
    time, wave = isi_waveform(bits)
    phases = [index * UI / 10 for index in range(10)]
    eye = measure.eye(time, wave, bits, range(10, 180), lambda index: index * UI, UI, range(0, 8), phases)
    assert eye.height == pytest.approx(0.16, abs=1e-9)
    assert eye.lag == 3


def test_eye_picks_the_worst_sample():
    bits = prbs7(200)
    time, wave = isi_waveform(bits)
    one = next(index for index in range(60, 200) if bits[index])
    zero = next(index for index in range(60, 200) if not bits[index])
    for index, value in ((one, 0.03), (zero, -0.01)):
        wave[(index + 3) * 20:(index + 4) * 20] = value
    phases = [index * UI / 10 for index in range(10)]
    eye = measure.eye(time, wave, bits, range(10, 180), lambda index: index * UI, UI, range(0, 8), phases)
    assert eye.height == pytest.approx(0.03 - -0.01, abs=1e-9)


def test_inverted_eye_is_closed():
    bits = prbs7(200)
    time, wave = isi_waveform(bits)
    phases = [index * UI / 10 for index in range(10)]
    eye = measure.eye(time, -wave, bits, range(10, 180), lambda index: index * UI, UI, range(0, 2), phases)
    assert eye.height < 0


@pytest.mark.parametrize("samples, bits, height", [
    ([0.05, 0.08, -0.07, -0.09], [1, 1, 0, 0], 0.12),
    ([0.08, 0.05, -0.09, -0.07], [1, 1, 0, 0], 0.12),
    ([-0.07, 0.08, -0.09, 0.05], [0, 1, 0, 1], 0.12),
    ([0.1, -0.02, 0.01, -0.1], [1, 1, 0, 0], -0.03),
])
def test_inner_height_in_either_order(samples, bits, height):
    assert measure.inner_height(samples, bits) == pytest.approx(height)


@pytest.mark.parametrize("samples, bits", [([0.1, 0.2], [1, 1]), ([0.1], [1, 0]), ([np.nan, -0.1], [1, 0])])
def test_inner_height_needs_both_levels(samples, bits):
    with pytest.raises(MeasureError):
        measure.inner_height(samples, bits)


def test_best_phase_does_not_follow_the_search_order():
    bits = prbs7(200)
    time, wave = isi_waveform(bits)
    wave[::20] = 0.0
    phases = [index * UI / 20 for index in range(20)]
    forward = measure.eye(time, wave, bits, range(10, 180), lambda index: index * UI, UI, range(0, 8), phases)
    backward = measure.eye(time, wave, bits, range(10, 180), lambda index: index * UI, UI, range(7, -1, -1), phases[::-1])
    assert forward.height == backward.height == pytest.approx(0.16)


# energy

def test_energy_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    charge = 13.5e-3 * time
    energy = measure.energy_per_bit(time, charge, 1.2, 2e9, 20e-9, 90e-9)
    assert energy == pytest.approx(8.1e-12, rel=1e-9)
    assert measure.energy_per_bit(time, charge, 1.2, 1e9, 20e-9, 90e-9) == pytest.approx(16.2e-12, rel=1e-9)


def test_energy_sign_and_window():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, -13.5e-3 * time, 1.2, 2e9, 20e-9, 90e-9)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, 13.5e-3 * time, 1.2, 2e9, 20e-9, 120e-9)


# simulator output files

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time bit0 ctle\n 0 0 0.1\n 1e-12 1.2 -0.1\n")
    table = measure.read_table(path)
    assert table["bit0"].tolist() == [0, 1.2] and table["ctle"].tolist() == [0.1, -0.1]


@pytest.mark.parametrize("text", ["", " time bit0\n 0 nan\n 1e-12 1\n", " time bit0\n 0 0\n 1e-12\n",
                                  " bit0 time\n 0 0\n 1 1\n", " time bit0\n 0 0\n 0 1\n", " time bit0\n 0 x\n 1 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    text = (ROOT / "tests/cases/behavioural_cells.spice").read_text()
    path.write_text(text.replace(".subckt rx_sampler inp inn clk outp outn", ".subckt rx_sampler inp inn outp outn clk"))
    with pytest.raises(lane.ngspice.SimulationError):
        lane.check_netlist(path)
    path.write_text(text.replace(".subckt rx_ctle ", ".subckt rx_ctle_old "))
    with pytest.raises(lane.ngspice.SimulationError):
        lane.check_netlist(path)


# whole lane on the behavioural cells

# the stand-in CTLE at its largest boost, mid offsets, and setting 0, where the stand-in line samples
# near the eye centre
FIXTURE_CODES = {"boost": 3, "ctle_offset": 16, "trim_even": 8, "trim_odd": 8, "setting": 0}


def test_behavioural_lane_is_error_free(tmp_path):
    setup = lane.Setup("tt", 1.2, kit_header(tmp_path), ROOT / "tests/cases/behavioural_cells.spice", tmp_path / "lane",
                       codes=FIXTURE_CODES)
    comparison, eye, energy, sent, table = lane.simulate(setup)
    assert comparison.errors == 0
    assert comparison.bits == EXPECTED_BITS
    # the stand-ins draw 13.56 mA in all from 1.2 V, with the bench bias and the trims
    assert energy == pytest.approx(13.56e-3 * 1.2 / 2e9, rel=0.01)
    assert eye.height > 0.05



# mean phase and balanced crossing

def test_mean_phase_known_answer_and_wrap():
    times = np.arange(20) * UI + 120e-12
    assert measure.mean_phase(times, UI) == pytest.approx(120e-12)
    wrapped = measure.mean_phase(np.array([490e-12, 1010e-12]), UI)
    assert min(wrapped, UI - wrapped) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.mean_phase(times[:3], UI, least=4)


def offset_square(rising_at, falling_at, cycles, unit):
    """Square wave with rising crossings at rising_at and falling ones at falling_at in every cycle of two UIs."""
    time = np.arange(0, cycles * 2 * unit, 1e-12)
    local = np.mod(time, 2 * unit)
    values = np.where((local >= rising_at) & (local < unit + falling_at), 1.0, -1.0)
    return time, values


def test_mean_crossing_balances_rising_and_falling():
    # rising 35 ps late and falling 35 ps early around 100 ps, with three rising crossings to two falling
    time, values = offset_square(135e-12, 65e-12, 3, UI)
    time, values = time[time < 2.4e-9], values[time < 2.4e-9]
    assert measure.mean_crossing(time, values, UI) == pytest.approx(100e-12, abs=1.5e-12)
    # a plain mean of all five crossings leans toward the rising ones
    plain = measure.mean_phase(measure.crossings(time, values, 0.0), UI)
    assert plain > 105e-12


def test_mean_crossing_needs_both_directions():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.mean_crossing(time, np.ones_like(time), UI)
