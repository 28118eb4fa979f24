import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_delay  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
VDD = 1.2


def square(time, delay, period=PERIOD, edge=40e-12, high=VDD):
    """Clock of 50 % duty with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


def table_for(latencies, mode, data_delay=40e-12, skew=0.0):
    """Signals of a clean run: each code holds its own clock latency for its whole slot."""
    time = np.arange(0.0, mode.stop_time, 2e-12)
    clock_pin = square(time, 0.0, mode.period, high=0.8) - 0.4
    cmos_delay = 200e-12
    clock_cmos = square(time, cmos_delay, mode.period, high=2.0) - 1.0
    clk = np.zeros_like(time)
    clkb = np.zeros_like(time)
    for code, latency in enumerate(latencies):
        start = mode.code_start(code) if code else 0.0
        stop = mode.code_start(code + 1)
        slot = (time >= start) & (time < stop)
        clk[slot] = square(time[slot], latency, mode.period)
        clkb[slot] = VDD - square(time[slot], latency + skew, mode.period)
    # data toggles on a fixed pattern with bit boundaries at whole UIs, and the CTLE follows it late
    unit = mode.unit_interval
    pattern = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1])
    data_bit = pattern[np.floor(time / unit).astype(int) % pattern.size]
    ctle_bit = pattern[np.floor((time - data_delay) / unit).astype(int) % pattern.size]
    data_pin = np.where(data_bit == 1, 0.4, -0.4)
    ctle = np.where(ctle_bit == 1, 0.2, -0.2)
    return {"time": time, "clock_pin": clock_pin, "clock_limit": clock_cmos / 4, "clock_cmos": clock_cmos,
            "clk_out": clk, "clkb_out": clkb, "data_pin": data_pin, "ctle": ctle}


def test_edge_delay_known_answer():
    starts = np.array([1.0, 2.0, 3.0]) * 1e-9
    ends = starts + 230e-12
    assert clock_delay.edge_delay(starts, ends, PERIOD) == pytest.approx(230e-12)


def test_edge_delay_takes_the_next_edge_only():
    starts = np.array([1.0, 2.0]) * 1e-9
    ends = np.array([0.9, 1.3, 1.9, 2.3]) * 1e-9
    assert clock_delay.edge_delay(starts, ends, PERIOD) == pytest.approx(300e-12)


def test_edge_delay_rejects_unsteady_or_ambiguous_pairs():
    starts = np.array([1.0, 2.0]) * 1e-9
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.edge_delay(starts, starts + np.array([100e-12, 140e-12]), PERIOD)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.edge_delay(starts, starts + 950e-12, PERIOD)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.edge_delay(starts, np.array([0.5e-9]), PERIOD)


def test_line_figures_known_answer():
    latencies = np.array([400, 430, 462, 490, 525, 551, 585, 612]) * 1e-12
    step_max, step_min, span = clock_delay.line_figures(latencies)
    assert step_max == pytest.approx(35e-12)
    assert step_min == pytest.approx(26e-12)
    assert span == pytest.approx(212e-12)


def test_line_figures_sees_a_step_back_in_either_place():
    forward = np.array([400, 430, 460, 450, 480, 510, 540, 570]) * 1e-12
    assert clock_delay.line_figures(forward)[1] == pytest.approx(-10e-12)
    late = np.array([400, 430, 460, 490, 520, 550, 580, 575]) * 1e-12
    assert clock_delay.line_figures(late)[1] == pytest.approx(-5e-12)


def test_line_figures_reversed_line_has_negative_range():
    latencies = np.linspace(600, 400, 8) * 1e-12
    step_max, step_min, span = clock_delay.line_figures(latencies)
    assert span < 0 and step_max < 0


def test_line_figures_rejects_missing_codes():
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.line_figures(np.arange(7) * 30e-12)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.line_figures(np.array([0, 30, np.nan, 90, 120, 150, 180, 210]) * 1e-12)


def test_mean_phase_known_answer_and_wrap():
    unit = 500e-12
    times = np.arange(20) * unit + 120e-12
    assert clock_delay.mean_phase(times, unit) == pytest.approx(120e-12)
    jitter = np.array([-10e-12, 10e-12] * 10)
    assert clock_delay.mean_phase(np.arange(20) * unit + jitter, unit) == pytest.approx(0.0, abs=1e-15) or \
        clock_delay.mean_phase(np.arange(20) * unit + jitter, unit) == pytest.approx(unit, abs=1e-15)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.mean_phase(times[:3], unit)


def test_best_code_known_answer_and_tie():
    unit = 500e-12
    phases = np.array([100, 150, 200, 240, 270, 300, 350, 400]) * 1e-12
    assert clock_delay.best_code(phases, unit) == 3
    assert clock_delay.best_code(phases[::-1], unit) == 4
    tie = np.array([100, 150, 200, 230, 270, 300, 350, 400]) * 1e-12
    assert clock_delay.best_code(tie, unit) == 3


def test_best_code_scales_with_the_unit_interval():
    phases = np.array([100, 200, 300, 400, 500, 600, 700, 800]) * 1e-12
    assert clock_delay.best_code(phases, 500e-12) == 1
    assert clock_delay.best_code(phases, 1000e-12) == 4
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.best_code(phases[:7], 500e-12)


def test_analyse_recovers_latencies_and_skew():
    mode = clock_delay.Mode(False)
    latencies = np.array([400, 431, 463, 492, 524, 556, 587, 620]) * 1e-12
    result = clock_delay.analyse(table_for(latencies, mode, skew=4e-12), mode, VDD)
    assert result["latencies"] == pytest.approx(latencies, abs=0.5e-12)
    assert result["skew"] == pytest.approx(4e-12, abs=0.5e-12)
    assert result["data"] == pytest.approx(40e-12, abs=1e-12)
    # clk crosses half swing 20 ps into its edge and clkb 4 ps later, so their mean phase after
    # the 40 ps crossing is the latency less 18 ps, modulo one UI
    expected = np.mod(latencies + 22e-12 - 40e-12, 500e-12)
    assert result["phases"] == pytest.approx(expected, abs=1e-12)
    assert result["best"] == 0


def test_analyse_sees_a_late_data_path():
    mode = clock_delay.Mode(False)
    latencies = np.array([400, 431, 463, 492, 524, 556, 587, 620]) * 1e-12
    result = clock_delay.analyse(table_for(latencies, mode, data_delay=250e-12), mode, VDD)
    assert result["data"] == pytest.approx(250e-12, abs=1e-12) or result["data"] == pytest.approx(-250e-12, abs=1e-12)
    assert result["phases"] == pytest.approx(np.mod(latencies + 20e-12 - 250e-12, 500e-12), abs=1e-12)
    assert result["best"] == 3


def test_analyse_tells_clk_from_clkb():
    mode = clock_delay.Mode(False)
    latencies = np.array([250, 281, 313, 342, 374, 406, 437, 470]) * 1e-12
    straight = clock_delay.analyse(table_for(latencies, mode), mode, VDD)
    table = table_for(latencies, mode)
    table["clk_out"], table["clkb_out"] = table["clkb_out"], table["clk_out"]
    result = clock_delay.analyse(table, mode, VDD)
    assert result["latencies"] == pytest.approx(latencies + mode.period / 2, abs=0.5e-12)
    # both samplers' edges count, so the sampling phase does not depend on which one is clk
    assert result["phases"] == pytest.approx(straight["phases"], abs=0.5e-12)
    assert result["best"] == straight["best"] == 1


def test_analyse_fails_when_the_data_edge_is_missing():
    mode = clock_delay.Mode(False)
    table = table_for(np.linspace(400, 620, 8) * 1e-12, mode)
    table["ctle"] = np.full_like(table["time"], -0.2)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.analyse(table, mode, VDD)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "clock_delay.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clock_pin\n0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
