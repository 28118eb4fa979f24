import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import delay_change  # noqa: E402
import delay_code  # noqa: E402
import lane  # noqa: E402
from delay_change import Change  # noqa: E402

VDD = 1.2
PERIOD = 1e-9
STEP = 1e-12
RAMP = 30e-12


def wave(time, edges, peaks=None):
    """A clock that starts low and toggles at each edge time, with linear ramps centred on the edges.

    peaks maps the index of an edge to the level that the ramp starting there reaches instead of the rail.
    """
    peaks = peaks or {}
    values = np.zeros_like(time)
    level = 0.0
    for index, edge in enumerate(edges):
        target = peaks.get(index, VDD if level < VDD / 2 else 0.0)
        ramp = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        values = np.where(time >= edge - RAMP / 2, level + (target - level) * ramp, values)
        level = target
    return values


def steady_edges(stop, delay=0.3e-9):
    return list(np.arange(delay, stop, PERIOD / 2))


def table(clk_edges, clkb_edges, word_edges, stop, peaks=None):
    time = np.arange(0.0, stop, STEP)
    return {"time": time, "clk": wave(time, clk_edges, peaks), "clkb": wave(time, clkb_edges),
            "clk_word": wave(time, word_edges)}


def word_edges(stop, delay=0.7e-9, lost_at=None, extra_at=None):
    """Word clock toggling every four periods, one period late from lost_at on, or one early from extra_at."""
    edges = np.arange(delay, stop, 4 * PERIOD)
    if lost_at is not None:
        edges = np.where(edges > lost_at, edges + PERIOD, edges)
    if extra_at is not None:
        edges = np.where(edges > extra_at, edges - PERIOD, edges)
    return list(edges[edges < stop])


CHANGES = [Change(1, 0, 1, 4e-9, 0), Change(2, 1, 2, 10e-9, 1), Change(3, 2, 3, 20e-9, 2)]
STOP = 40e-9
START = 2e-9


def analyse(data):
    return delay_change.analyse(data, VDD, CHANGES, PERIOD, START)


def test_steady_clocks_give_half_periods_and_nothing_else():
    clk = steady_edges(STOP)
    figures = analyse(table(clk, [edge + PERIOD / 2 for edge in clk], word_edges(STOP), STOP))
    for name in ("clk_high", "clk_low", "clkb_high", "clkb_low"):
        assert figures[f"{name}_min_ps"] == pytest.approx(500, abs=1)
    assert figures["runt_pulses"] == 0
    assert figures["word_phase_slips"] == 0


@pytest.mark.parametrize("short_first", [True, False])
def test_shortest_high_phase_and_its_change_in_both_orders(short_first):
    clk = steady_edges(STOP)
    first, second = (340e-12, 420e-12) if short_first else (420e-12, 340e-12)
    # the falling edge after the rising edge at 12.3 ns, and the one after 24.3 ns, come early
    clk = [edge - (500e-12 - first) if abs(edge - 12.8e-9) < 1e-12 else edge for edge in clk]
    clk = [edge - (500e-12 - second) if abs(edge - 24.8e-9) < 1e-12 else edge for edge in clk]
    figures = analyse(table(clk, [edge + PERIOD / 2 for edge in steady_edges(STOP)], word_edges(STOP), STOP))
    assert figures["clk_high_min_ps"] == pytest.approx(340, abs=1)
    assert figures["clk_high_min_change"] == (2 if short_first else 3)
    assert figures["clk_high_min_to"] == (2 if short_first else 3)
    assert figures["clk_low_min_ps"] == pytest.approx(500, abs=1)
    assert figures["clkb_high_min_ps"] == pytest.approx(500, abs=1)
    assert figures["runt_pulses"] == 0


def test_short_low_phase_on_clkb_is_not_read_as_high_or_as_clk():
    clkb = [edge + PERIOD / 2 for edge in steady_edges(STOP)]
    # a low phase of clkb from 13.3 ns ends 150 ps early
    clkb = [edge - 150e-12 if abs(edge - 13.8e-9) < 1e-12 else edge for edge in clkb]
    figures = analyse(table(steady_edges(STOP), clkb, word_edges(STOP), STOP))
    assert figures["clkb_low_min_ps"] == pytest.approx(350, abs=1)
    assert figures["clkb_high_min_ps"] == pytest.approx(500, abs=1)
    assert figures["clk_low_min_ps"] == pytest.approx(500, abs=1)
    assert figures["clkb_low_min_change"] == 2


@pytest.mark.parametrize("on_clk", [True, False])
def test_narrow_runt_counts_once_on_either_clock(on_clk):
    base = steady_edges(STOP)
    # a 90 ps high pulse in the middle of the low phase from 15.8 to 16.3 ns
    runt = sorted(base + [16.005e-9, 16.095e-9])
    other = [edge + PERIOD / 2 for edge in base]
    clk, clkb = (runt, other) if on_clk else (other, runt)
    figures = analyse(table(clk, clkb, word_edges(STOP), STOP))
    name = "clk" if on_clk else "clkb"
    assert figures["runt_pulses"] == 1
    assert figures[f"{name}_high_min_ps"] == pytest.approx(90, abs=1)
    assert figures[f"{name}_low_min_ps"] == pytest.approx(205, abs=1)


def test_wide_pulse_that_misses_the_rail_is_a_runt():
    clk = steady_edges(STOP)
    index = clk.index(min(clk, key=lambda edge: abs(edge - 20.3e-9)))
    # that rising edge reaches only 0.8 V, and the next falls from there
    figures = analyse(table(clk, [edge + PERIOD / 2 for edge in clk], word_edges(STOP), STOP, peaks={index: 0.8}))
    assert figures["runt_pulses"] == 1
    assert figures["clk_high_min_ps"] == pytest.approx(500, abs=25)


def test_runt_width_threshold_is_half_the_resolve_limit():
    rows = np.array([[0.0, 199e-12, 1, VDD], [199e-12, 600e-12, 0, 0.0], [600e-12, 801e-12, 1, VDD]])
    assert delay_change.RUNT_WIDTH == pytest.approx(200e-12)
    assert delay_change.runts(rows, VDD) == 1


@pytest.mark.parametrize("kind", ["lost", "extra"])
def test_slipped_word_clock_counts_one_slip(kind):
    clk = steady_edges(STOP)
    words = word_edges(STOP, lost_at=17e-9) if kind == "lost" else word_edges(STOP, extra_at=17e-9)
    figures = analyse(table(clk, [edge + PERIOD / 2 for edge in clk], words, STOP))
    assert figures["word_phase_slips"] == 1


def test_word_clock_that_stops_counts_the_missing_words():
    rising = np.arange(0.7e-9, 20e-9, 8 * PERIOD)
    assert delay_change.word_slips(rising, PERIOD, START, STOP) == 0 + 2
    assert delay_change.word_slips(np.arange(0.7e-9, STOP, 8 * PERIOD), PERIOD, START, STOP) == 0


def test_delay_moves_within_a_word_are_no_slip():
    rising = np.arange(0.7e-9, STOP, 8 * PERIOD) + np.array([0, 0.3, 0.1, -0.2, 0.2]) * PERIOD
    assert delay_change.word_slips(rising, PERIOD, 0, STOP) == 0


def test_pulse_within_a_period_of_an_update_edge_belongs_to_the_change_before():
    clk = steady_edges(STOP)
    # a high phase from 20.3 ns, 0.3 ns after change 3, ends 150 ps early
    clk = [edge - 150e-12 if abs(edge - 20.8e-9) < 1e-12 else edge for edge in clk]
    figures = analyse(table(clk, [edge + PERIOD / 2 for edge in steady_edges(STOP)], word_edges(STOP), STOP))
    assert figures["clk_high_min_ps"] == pytest.approx(350, abs=1)
    assert figures["clk_high_min_change"] == 2
    assert figures["clk_high_min_at_ns"] == pytest.approx(20.3, abs=0.01)


def test_change_before_picks_the_last_update_edge():
    assert delay_change.change_before(CHANGES, 3e-9) is None
    assert delay_change.change_before(CHANGES, 12e-9).index == 2
    assert delay_change.change_before(CHANGES, 30e-9).index == 3


def test_schedule_steps_once_through_every_change_and_rotates_the_phase():
    changes = delay_change.schedule()
    assert len(changes) == 62
    assert all(abs(change.after - change.before) == 1 for change in changes)
    assert [change.after for change in changes[:31]] == list(range(1, 32))
    assert [change.after for change in changes[31:]] == list(range(30, -1, -1))
    # a change that switches a pair moves the single unit the other way, and those meet every phase
    pairs = [change for change in changes
             if delay_code.code_bits(change.before)[1:] != delay_code.code_bits(change.after)[1:]]
    assert len(pairs) == 30
    assert {change.phase for change in pairs} == set(range(delay_change.PHASES))
    counts = np.bincount([change.phase for change in changes])
    assert counts.size == delay_change.PHASES and counts.min() >= 8
    assert np.allclose(np.diff([change.time for change in changes]), delay_change.CHANGE_INTERVAL)


def fake_environment(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".subckt {name} {ports}\n.ends\n" for name, ports in lane.PORTS.items())
                       + ".subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS\n.ends\n")
    header = folder / "header.spice"
    header.write_text(".param vdd=1.2\n")
    return {"corner": "tt", "vdd": VDD, "header": str(header), "netlist": str(netlist), "folder": str(folder)}


def pwl_levels(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = [float(value) for value in line.split("PWL(", 1)[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_register_next_state_carries_the_segmented_code_of_each_change(tmp_path):
    changes = delay_change.schedule()
    text = delay_change.deck(fake_environment(tmp_path), changes)
    assert text.count("sg13g2_dfrbpq_1") == delay_code.CODE_BITS
    for bit, pin in enumerate(delay_code.PINS):
        assert f"xcode{bit} {pin} update next{bit} reset_n vdd 0 sg13g2_dfrbpq_1" in text
        times, levels = pwl_levels(text, f"vnext{bit}")
        for change in changes:
            level = np.interp(change.time, times, levels) > VDD / 2
            assert level == delay_code.code_bits(change.after)[bit], (bit, change)


def code_table(changes, garble=None):
    time = np.arange(0.0, changes[-1].time + 2 * PERIOD, 10e-12)
    data = {"time": time}
    for bit, pin in enumerate(delay_code.PINS):
        values = np.zeros_like(time)
        for change in changes:
            level = delay_code.code_bits(change.after)[bit]
            if garble and change.index == garble[0] and bit == garble[1]:
                level = 1 - level
            values = np.where(time >= change.time + 100e-12, level * VDD, values)
        data[pin] = values
    return data


def test_check_code_reads_every_setting_back():
    changes = delay_change.schedule()
    delay_change.check_code(code_table(changes), VDD, changes)


@pytest.mark.parametrize("garble", [(5, 3), (20, 0), (40, 15)])
def test_check_code_refuses_a_wrong_or_garbled_register(garble):
    changes = delay_change.schedule()
    with pytest.raises(delay_change.MeasureError):
        delay_change.check_code(code_table(changes, garble), VDD, changes)


def test_missing_or_garbled_input_fails():
    clk = steady_edges(STOP)
    data = table(clk, [edge + PERIOD / 2 for edge in clk], word_edges(STOP), STOP)
    for name in ("clk", "clkb", "clk_word"):
        broken = {key: value for key, value in data.items() if key != name}
        with pytest.raises(delay_change.MeasureError):
            analyse(broken)
    garbled = dict(data, clk=np.where(data["time"] > 20e-9, np.nan, data["clk"]))
    with pytest.raises(delay_change.MeasureError):
        analyse(garbled)
    flat = dict(data, clk_word=np.zeros_like(data["time"]))
    with pytest.raises(delay_change.MeasureError):
        analyse(flat)
    short = {key: value[data["time"] < 15e-9] for key, value in data.items()}
    with pytest.raises(delay_change.MeasureError):
        analyse(short)


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(delay_change.MeasureError):
        delay_change.read(tmp_path)
