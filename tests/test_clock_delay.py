import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_delay  # noqa: E402
import measure  # noqa: E402
from model import channel  # noqa: E402
from transmitter import prbs7  # noqa: E402

VDD = 1.2
UNIT = 500e-12
CELL = clock_delay.CELL_SETTINGS
ENDS = (0, 7, 8, 15, 16, 23, 24, 31)


def square(time, delay, period, edge=40e-12, high=VDD):
    """Clock of 50 % duty with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


def line(settings, start=300e-12, unit=30e-12):
    """A delay line of equal units, setting s loading s of them."""
    return start + np.asarray(settings) * unit


def uneven(single=(31e-12, 33e-12), pairs=None):
    """Increments of all 32 settings from a single unit worth single[0] alone and single[1] with pair 1 on,
    and pairs of their own weight, pair j worth pairs[j - 1]."""
    pairs = pairs if pairs is not None else [60e-12 + 0.5e-12 * pair for pair in range(1, 16)]
    increments = []
    for setting in range(32):
        count = setting // 2
        increments.append(sum(pairs[:count]) + (setting % 2) * (single[1] if count else single[0]))
    return np.array(increments)


def cell_tables(window, settings, latencies, skew=0.0):
    """Cell runs keyed by setting, each on its own time grid, whose clocks hold fixed latencies."""
    tables = {}
    for index, (setting, latency) in enumerate(zip(settings, latencies)):
        time = np.arange(0.0, window.stop_time, 2e-12 + index * 1e-14)
        tables[setting] = {"time": time, "clk_out": square(time, latency, window.mode.period),
                           "clkb_out": VDD - square(time, latency + skew, window.mode.period)}
    return tables


def channel_table(window, latency, data_delay=40e-12, skew=0.0):
    """clk, clkb and a CTLE output that toggles on a fixed pattern with bit boundaries at whole UIs."""
    time = np.arange(0.0, window.stop_time, 2e-12)
    unit = window.mode.unit_interval
    pattern = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1])
    bit = pattern[np.floor((time - data_delay) / unit).astype(int) % pattern.size]
    return {"time": time, "clk_out": square(time, latency, window.mode.period),
            "clkb_out": VDD - square(time, latency + skew, window.mode.period),
            "ctle": np.where(bit == 1, 0.2, -0.2)}


def test_centre_distance_either_side_and_wrapped():
    assert clock_delay.centre_distance(265e-12, UNIT) == pytest.approx(15e-12)
    assert clock_delay.centre_distance(235e-12, UNIT) == pytest.approx(15e-12)
    assert clock_delay.centre_distance(1265e-12, UNIT) == pytest.approx(15e-12)
    assert clock_delay.centre_distance(265e-12, 1000e-12) == pytest.approx(235e-12)


def test_unwrap_recovers_a_line_longer_than_a_period():
    true = line(CELL, start=0.0, unit=38e-12)
    result = clock_delay.unwrap(CELL, np.mod(true, 1e-9), 1e-9)
    assert result == pytest.approx(true, abs=1e-15)


def test_unwrap_of_the_tap_ends_only():
    true = line(ENDS, start=900e-12, unit=35e-12)
    result = clock_delay.unwrap(ENDS, np.mod(true, UNIT), UNIT)
    assert result == pytest.approx(true - UNIT, abs=1e-15)


def test_unwrap_rejects_falling_or_missing_settings():
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.unwrap([0, 2, 1], [0.1e-9, 0.2e-9, 0.3e-9], UNIT)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.unwrap([0, 1, 2], [0.1e-9, np.nan, 0.3e-9], UNIT)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.unwrap([0, 1, 2], [0.1e-9, 0.2e-9], UNIT)


@pytest.mark.parametrize("settings", [clock_delay.CELL_SETTINGS, clock_delay.TRAINING_SETTINGS,
                                      clock_delay.LP_CELL_SETTINGS])
def test_cell_settings_cover_compose(settings):
    assert settings[0] == 0 and list(settings) == sorted(set(settings))
    measured = {setting: float(setting) for setting in settings}
    assert clock_delay.compose(measured) == pytest.approx(np.arange(32.0))


def test_step_rows_and_training_settings():
    # the single unit with pair 1 off and on, setting 7, and every stage with both its pairs
    assert {0, 1, 2, 3, 7} <= set(clock_delay.CELL_SETTINGS)
    assert {4 * stage - 2 for stage in range(1, 9)} <= set(clock_delay.CELL_SETTINGS)
    assert set(clock_delay.TRAINING_SETTINGS) < set(clock_delay.CELL_SETTINGS)
    assert clock_delay.Mode(False).cell_settings == clock_delay.CELL_SETTINGS
    assert clock_delay.Mode(False, 2.5e9).training_settings == clock_delay.TRAINING_SETTINGS
    assert clock_delay.Mode(True).training_settings == clock_delay.Mode(True).cell_settings


def test_compose_known_answer_on_an_uneven_line():
    true = uneven()
    phases = clock_delay.compose({setting: true[setting] for setting in CELL})
    for setting in CELL:
        assert phases[setting] == pytest.approx(true[setting], abs=1e-18)
    # setting 4 lies midway between 2 and 6, and setting 12 between 10 and 14
    assert phases[4] == pytest.approx((true[2] + true[6]) / 2)
    assert phases[12] == pytest.approx((true[10] + true[14]) / 2)
    # an odd setting adds the single unit's step with pair 1 on, 33 ps, from settings 3 and 7
    assert phases[9] == pytest.approx((true[6] + true[10]) / 2 + 33e-12)
    assert phases[31] == pytest.approx(true[30] + 33e-12)
    # where both pairs of a stage weigh the same, the even settings are exact
    assert np.max(np.abs(phases[::2] - true[::2])) < 0.3e-12


def test_compose_single_unit_without_a_measured_step_above_setting_1():
    true = uneven(single=(29e-12, 35e-12))
    phases = clock_delay.compose({setting: true[setting] for setting in (0, 1, 2, 14, 30)})
    assert phases[1] == pytest.approx(29e-12) and phases[3] == pytest.approx(true[2] + 29e-12)
    phases = clock_delay.compose({setting: true[setting] for setting in (0, 1, 2, 3, 14, 30)})
    # setting 4 lies a sixth of the way from 2 to 14, and 5 adds the step from 2 to 3
    assert phases[5] == pytest.approx(true[2] + (true[14] - true[2]) / 6 + 35e-12, abs=1e-18)


@pytest.mark.parametrize("missing", [0, 1, 30])
def test_compose_fails_without_setting_0_1_or_30(missing):
    true = uneven()
    with pytest.raises(clock_delay.MeasureError, match=f"setting {missing}"):
        clock_delay.compose({setting: true[setting] for setting in CELL if setting != missing})


def test_best_setting_known_answer_tie_and_order():
    phases = line(np.arange(32), start=100e-12)
    # 100 + 30 f for tap 0, so fine code 5 sits at 250 ps, the centre
    assert clock_delay.best_setting(phases, UNIT) == 5
    assert clock_delay.best_setting(phases[::-1].copy(), UNIT) == 26
    tie = np.linspace(0, 1550e-12, 32)
    tie[3], tie[4] = 230e-12, 270e-12
    assert clock_delay.best_setting(np.sort(tie), UNIT) == int(np.argmin(np.abs(np.sort(tie) - 250e-12)))


def test_best_setting_tie_goes_to_the_lower_setting():
    phases = np.zeros(32)
    phases[6], phases[7] = 230e-12, 270e-12
    assert clock_delay.best_setting(phases, UNIT) == 6


def test_best_setting_scales_with_the_unit_interval_and_rejects_short_lists():
    phases = line(np.arange(32), start=100e-12)
    assert clock_delay.best_setting(phases, 1e-9) != clock_delay.best_setting(phases, UNIT)
    assert clock_delay.centre_distance(phases[clock_delay.best_setting(phases, 1e-9)], 1e-9) <= 25e-12
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.best_setting(phases[:31], UNIT)


def test_line_figures_known_answer_in_both_orders():
    latencies = np.array([400, 430, 462, 490, 525, 551, 585, 612]) * 1e-12
    assert clock_delay.line_figures(latencies) == pytest.approx((35e-12, 26e-12, 212e-12))
    assert clock_delay.line_figures(latencies[::-1]) == pytest.approx((-26e-12, -35e-12, -212e-12))
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.line_figures(np.array([0, 30e-12, np.nan]))


def test_code_pins_follow_the_segmented_code():
    # setting 13 holds the single unit and pairs 1 to 6
    assert clock_delay.code_pins(13) == " ".join(["vdd"] * 7 + ["0"] * 9)
    assert clock_delay.code_pins(0) == " ".join(["0"] * 16)
    assert clock_delay.code_pins(31) == " ".join(["vdd"] * 16)
    assert clock_delay.code_pins(2) == "0 vdd " + " ".join(["0"] * 14)
    with pytest.raises(ValueError):
        clock_delay.code_pins(32)


def netlist(tmp_path):
    ports = __import__("lane").PORTS
    text = "".join(f".subckt {cell} {ports[cell]}\n.ends\n" for cell in clock_delay.CELLS)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return {"header": str(tmp_path / "header.spice"), "netlist": str(path), "corner": "tt", "vdd": VDD}


def test_cell_deck_holds_the_clock_lane_at_one_setting(tmp_path):
    window = clock_delay.Window(clock_delay.Mode(False), 4e-9, 3)
    text = clock_delay.cell_deck(window.mode, window, netlist(tmp_path), 13)
    lanes = [line for line in text.splitlines() if line.startswith("xclock")]
    # setting 13 holds the single unit and pairs 1 to 6
    code = " ".join(["vdd"] * 7 + ["0"] * 9)
    assert lanes == [f"xclock cp cn clk clkb enable ib_in ib_limiter ib_delay {code} lp_mode vdd 0 rx_clock_lane"]
    assert "xbias ibias enable data_bias_en lp_mode vdd vdd ib_in ib_limiter ib_delay vdd vdd vdd 0 rx_bias" in text
    assert "ibench vdd ibias 0.0001" in text and "rtx_clockp tx_clock_open_p cp 50" in text
    # no controlled source stands between the blocks
    assert not [line for line in text.splitlines() if line[:1].lower() in ("e", "f", "g", "h")]
    assert f".tran 2p {window.stop_time:.6g}" in text and "rx_clock_lane.spice" in text
    assert ".nodeset v(xclock.cmos_p)=1.2 v(xclock.cmos_n)=0" in text and ".ic " not in text


def test_run_cell_runs_each_setting_in_its_own_folder(monkeypatch, tmp_path):
    window = clock_delay.Window(clock_delay.Mode(True), clock_delay.CELL_SETTLE_TIME[True], clock_delay.CELL_PERIODS)
    latencies = line(clock_delay.LP_CELL_SETTINGS, start=400e-12, unit=36e-12)
    tables = cell_tables(window, clock_delay.LP_CELL_SETTINGS, latencies)
    folders = []
    monkeypatch.setattr(clock_delay.ngspice, "run", lambda text, folder, name: folders.append(Path(folder).name))
    monkeypatch.setattr(clock_delay.measure, "read_table", lambda path: tables[int(path.parent.name[7:])])
    environment = dict(netlist(tmp_path), folder=str(tmp_path))
    result = clock_delay.run_cell(window.mode, environment, "lp_clock_delay_cell", clock_delay.LP_CELL_SETTINGS)
    assert folders == [f"setting{setting}" for setting in clock_delay.LP_CELL_SETTINGS]
    assert list(result["increments"].values()) == pytest.approx(latencies - latencies[0], abs=0.2e-12)


def test_analyse_cell_needs_setting_0_first():
    window = clock_delay.Window(clock_delay.Mode(True), 4e-9, 3)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.analyse_cell(cell_tables(window, (7, 0), (500e-12, 300e-12)), window, VDD)


def test_analyse_cell_gives_increments_over_setting_0():
    window = clock_delay.Window(clock_delay.Mode(False), 3e-9, 3)
    latencies = line(CELL, start=420e-12, unit=37e-12)
    result = clock_delay.analyse_cell(cell_tables(window, CELL, latencies, skew=3e-12), window, VDD)
    expected = latencies - latencies[0]
    # setting 31 lies more than one period after setting 0
    assert expected[-1] > window.mode.period
    assert list(result["increments"]) == list(CELL)
    assert list(result["increments"].values()) == pytest.approx(expected, abs=0.2e-12)
    assert result["skew"] == pytest.approx(3e-12, abs=0.5e-12)
    assert result["drift"] == pytest.approx(0.0, abs=0.2e-12)
    assert result["pulse"] == pytest.approx(500e-12, abs=4e-12)


def test_analyse_cell_sees_a_late_setting_0_as_a_falling_line():
    window = clock_delay.Window(clock_delay.Mode(True), 4e-9, 2)
    latencies = np.array([500, 440, 530]) * 1e-12
    result = clock_delay.analyse_cell(cell_tables(window, (0, 1, 2), latencies), window, VDD)
    assert list(result["increments"].values()) == pytest.approx([0.0, -60e-12, 30e-12], abs=0.2e-12)


def test_analyse_cell_fails_loudly_on_a_stopped_copy():
    window = clock_delay.Window(clock_delay.Mode(False), 3e-9, 3)
    tables = cell_tables(window, ENDS, line(ENDS))
    tables[23]["clk_out"] = np.where(tables[23]["time"] > 4e-9, 0.0, tables[23]["clk_out"])
    with pytest.raises(clock_delay.MeasureError, match="setting 23"):
        clock_delay.analyse_cell(tables, window, VDD)
    del tables[8]["clkb_out"]
    with pytest.raises(clock_delay.MeasureError, match="setting 8"):
        clock_delay.analyse_cell(tables, window, VDD)


def test_steady_edges_need_every_period_to_the_end():
    window = clock_delay.Window(clock_delay.Mode(False), 2e-9, 4)
    time = np.arange(0.0, window.stop_time, 2e-12)
    table = {"time": time, "clk": square(time, 300e-12, 1e-9)}
    edges = clock_delay.steady_edges(table, "clk", VDD, window)
    assert edges == pytest.approx(np.array([2.32, 3.32, 4.32, 5.32]) * 1e-9, abs=1e-12)
    gap = dict(table, clk=np.where((time > 3.1e-9) & (time < 4.1e-9), 0.0, table["clk"]))
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.steady_edges(gap, "clk", VDD, window)
    stopped = dict(table, clk=np.where(time > 4.5e-9, 0.0, table["clk"]))
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.steady_edges(stopped, "clk", VDD, window)


def test_steady_edges_with_an_edge_at_each_end_of_the_window():
    window = clock_delay.Window(clock_delay.Mode(False), 2e-9, 3)
    assert window.stop_time == pytest.approx(5.25e-9)
    time = np.arange(0.0, window.stop_time, 2e-12)
    # crossings 1 ps before the window starts and 1 ps before the measured periods end
    table = {"time": time, "clk": square(time, window.start - 21e-12, 1e-9)}
    edges = clock_delay.steady_edges(table, "clk", VDD, window)
    assert edges == pytest.approx(np.array([2.999, 3.999, 4.999]) * 1e-9, abs=2e-12)


@pytest.mark.parametrize("offset", [-1e-12, 1e-12, 240e-12, 500e-12, 760e-12])
def test_two_period_window_holds_two_edges_at_any_phase(offset):
    # lane_fast at tt, setting 22: an edge 2 ps before the start of two 800 ps periods left one edge
    window = clock_delay.Window(clock_delay.Mode(False, 2.5e9), 7e-9, 2)
    time = np.arange(0.0, window.stop_time, 2e-12)
    table = {"time": time, "clk": square(time, window.start + offset - 20e-12, 800e-12)}
    edges = clock_delay.steady_edges(table, "clk", VDD, window)
    assert edges.size >= 2
    assert clock_delay.drift(edges, 800e-12) == pytest.approx(0.0, abs=3e-12)


def test_drift_known_answer():
    edges = np.array([0.0, 1000, 2007, 3005]) * 1e-12
    assert clock_delay.drift(edges, 1e-9) == pytest.approx(7e-12)
    assert clock_delay.drift(edges[::-1].copy() * -1, 1e-9) == pytest.approx(7e-12)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.drift(edges[:1], 1e-9)


def test_shortest_pulse_finds_a_runt_after_the_start_only():
    time = np.arange(0.0, 10e-9, 1e-12)
    clk = square(time, 0.0, 1e-9)
    clk[(time > 6.6e-9) & (time < 6.69e-9)] = VDD
    clk[(time > 1.6e-9) & (time < 1.65e-9)] = VDD
    table = {"time": time, "clk": clk, "clkb": VDD - square(time, 0.0, 1e-9)}
    # the gap from the falling edge at 6.52 ns to the runt is the shortest
    assert clock_delay.shortest_pulse(table, ("clk", "clkb"), VDD, 3e-9) == pytest.approx(80.5e-12, abs=2e-12)
    assert clock_delay.shortest_pulse(table, ("clk", "clkb"), VDD, 0.5e-9) < 60e-12


def test_analyse_recovers_phases_and_skew():
    window = clock_delay.Window(clock_delay.Mode(False), 8e-9, 4)
    result = clock_delay.analyse(channel_table(window, 410e-12, skew=4e-12), window, VDD)
    # clk crosses half swing 20 ps into its edge, 40 ps after the data's crossing
    assert result["even"] == pytest.approx(np.mod(410e-12 + 20e-12 - 40e-12, UNIT), abs=1e-12)
    assert result["odd"] == pytest.approx(np.mod(410e-12 + 24e-12 - 40e-12, UNIT), abs=1e-12)
    assert result["skew"] == pytest.approx(4e-12, abs=0.5e-12)


def test_analyse_sees_a_late_data_path_and_a_given_crossing():
    window = clock_delay.Window(clock_delay.Mode(True), 20e-9, 3)
    table = channel_table(window, 400e-12, data_delay=250e-12)
    assert clock_delay.analyse(table, window, VDD)["even"] == pytest.approx(170e-12, abs=0.5e-12)
    given = clock_delay.analyse(table, window, VDD, crossing=100e-12)
    assert given["even"] == pytest.approx(320e-12, abs=0.5e-12)


def test_analyse_tells_clk_from_clkb():
    window = clock_delay.Window(clock_delay.Mode(False), 8e-9, 4)
    table = channel_table(window, 250e-12)
    table["clk_out"], table["clkb_out"] = table["clkb_out"], table["clk_out"]
    result = clock_delay.analyse(table, window, VDD)
    assert result["even"] == pytest.approx(np.mod(250e-12 + 520e-12 - 40e-12, UNIT), abs=1e-12)


def test_analyse_fails_when_an_edge_or_the_data_is_missing():
    window = clock_delay.Window(clock_delay.Mode(False), 8e-9, 4)
    table = channel_table(window, 250e-12)
    stopped = dict(table, clk_out=np.where(table["time"] > 10.4e-9, 0.0, table["clk_out"]))
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.analyse(stopped, window, VDD)
    flat = dict(table, ctle=np.full_like(table["time"], -0.2))
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.analyse(flat, window, VDD)


def test_measure_line_adds_the_increments_to_setting_0(monkeypatch):
    increments = line(np.arange(32), start=0.0, unit=38e-12)
    lp = list(clock_delay.LP_CELL_SETTINGS)
    cell = {"increments": dict(zip(lp, increments[lp])), "skew": 2e-12, "drift": 0.3e-12,
            "pulse": 490e-12}
    channel = {"even": 140e-12, "odd": 142e-12, "crossing": 11e-12, "skew": 5e-12,
               "drift": 0.1e-12, "pulse": 495e-12}
    calls = []
    monkeypatch.setattr(clock_delay, "run_cell",
                        lambda mode, environment, name, settings: calls.append((name, settings)) or cell)

    def fake(mode, environment, boost, setting, name):
        calls.append(name)
        assert setting == 0
        return channel

    monkeypatch.setattr(clock_delay, "simulate", fake)
    result = clock_delay.measure_line(True, {}, 0)
    assert calls == [("lp_clock_delay_cell", clock_delay.LP_CELL_SETTINGS), "lp_clock_delay0"]
    assert result["phases"] == pytest.approx(140e-12 + increments, abs=1e-15)
    assert result["skew"] == pytest.approx(5e-12) and result["pulse"] == pytest.approx(490e-12)
    assert result["drift"] == pytest.approx(0.3e-12) and result["crossing"] == pytest.approx(11e-12)


def test_sampling_phases_measure_the_training_settings(monkeypatch):
    increments = line(np.arange(32), start=0.0, unit=36e-12)
    settings = []

    def cell(mode, environment, name, chosen):
        settings.append(chosen)
        return {"increments": {setting: increments[setting] for setting in chosen}, "skew": 0.0, "drift": 0.0,
                "pulse": 500e-12}

    monkeypatch.setattr(clock_delay, "run_cell", cell)
    monkeypatch.setattr(clock_delay, "simulate", lambda *args: {"even": 120e-12, "crossing": 0.0, "skew": 0.0,
                                                                "drift": 0.0, "pulse": 500e-12})
    phases = clock_delay.sampling_phases("h", "n", "f", "tt", 1.2, False, 0, 2.5e9)
    assert settings == [clock_delay.TRAINING_SETTINGS]
    assert phases == pytest.approx((120e-12 + increments) * 1e12)


def test_confirm_reports_the_composed_minus_the_confirmed_phase(monkeypatch):
    increments = line(np.arange(32), start=0.0)
    phases = 450e-12 + increments
    result = {"increments": increments, "phases": phases, "crossing": 123e-12, "skew": 3e-12, "pulse": 480e-12,
              "drift": 0.2e-12}
    # setting 10 lies at 450 + 300 = 750 ps, one UI past the centre
    assert clock_delay.best_setting(phases, UNIT) == 10
    calls = []

    def fake(mode, environment, boost, setting, name):
        calls.append((setting, name))
        return {"even": 256e-12, "odd": 257e-12, "skew": 6e-12, "pulse": 470e-12, "drift": 0.1e-12}

    monkeypatch.setattr(clock_delay, "simulate", fake)
    confirmed = clock_delay.confirm(result, False, {}, 3)
    assert calls == [(10, "clock_delay_best")]
    assert confirmed["best"] == 10 and confirmed["confirmed"] == pytest.approx(756e-12)
    assert confirmed["compose_error"] == pytest.approx(-6e-12)
    assert confirmed["centre_error"] == pytest.approx(6e-12)
    assert confirmed["phases"] == pytest.approx(phases)
    assert confirmed["skew"] == pytest.approx(6e-12) and confirmed["pulse"] == pytest.approx(470e-12)


def test_confirm_reuses_the_reference_run_when_it_is_the_best(monkeypatch):
    increments = line(np.arange(32), start=0.0)
    measured = dict(zip(CELL, increments[list(CELL)]))
    calls = []

    def fake(mode, environment, boost, setting, name):
        calls.append(setting)
        return {"even": 752e-12, "odd": 753e-12, "skew": 6e-12, "pulse": 470e-12, "drift": 0.1e-12}

    monkeypatch.setattr(clock_delay, "simulate", fake)

    # setting 9 run at 720 ps puts setting 10 on the centre one UI on, so 10 takes a run of its own
    run = {"even": 720e-12, "odd": 721e-12, "skew": 2e-12, "pulse": 475e-12, "drift": 0.3e-12}
    result = {"increments": increments, "phases": run["even"] + increments - increments[9], "reference": 9,
              "reference_run": run, "skew": 1e-12, "pulse": 480e-12, "drift": 0.2e-12, "measured": measured}
    confirmed = clock_delay.confirm(result, False, {}, 0)
    assert calls == [10] and confirmed["best"] == 10
    assert confirmed["compose_error"] == pytest.approx(-2e-12)
    assert confirmed["centre_error"] == pytest.approx(2e-12)

    # setting 10 as the reference, run at 745 ps, is its own confirmation
    calls.clear()
    run = dict(run, even=745e-12)
    result = dict(result, phases=run["even"] + increments - increments[10], reference=10, reference_run=run)
    confirmed = clock_delay.confirm(result, False, {}, 0)
    assert calls == [] and confirmed["best"] == 10 and confirmed["compose_error"] is None
    assert confirmed["centre_error"] == pytest.approx(5e-12)
    lines = dict(entry.split(" = ") for entry in clock_delay.report(False, confirmed))
    assert "compose_error_ps" not in lines and lines["reference_setting"] == "10"
    assert lines["centre_error_ps"] == "5.00"


def test_measure_line_anchors_the_phases_at_the_reference(monkeypatch):
    increments = line(np.arange(32), start=0.0)
    measured = dict(zip(CELL, increments[list(CELL)]))
    monkeypatch.setattr(clock_delay, "run_cell", lambda mode, environment, name, settings: {
        "increments": measured, "skew": 1e-12, "drift": 0.1e-12, "pulse": 490e-12})
    runs = []

    def fake(mode, environment, boost, setting, name):
        runs.append((setting, name))
        return {"even": 300e-12, "odd": 301e-12, "crossing": 5e-12, "skew": 2e-12, "pulse": 480e-12, "drift": 0.2e-12}

    monkeypatch.setattr(clock_delay, "simulate", fake)
    result = clock_delay.measure_line(False, {}, 0, reference=24)
    assert runs == [(24, "clock_delay24")]
    assert result["phases"][24] == pytest.approx(300e-12)
    assert result["phases"][0] == pytest.approx(300e-12 - increments[24])


def report_of(increments, best=5, low_power=True):
    result = {"increments": np.asarray(increments), "phases": 100e-12 + np.asarray(increments), "best": best,
              "centre_error": 2e-12, "compose_error": -1.5e-12, "skew": 3e-12, "drift": 0.4e-12, "pulse": 490e-12}
    return dict(line.split(" = ") for line in clock_delay.report(low_power, result))


def test_report_names_and_line_figures():
    lines = report_of(line(np.arange(32), start=0.0))
    assert lines["lp_step_max_ps"] == "30.00" and lines["lp_step_min_ps"] == "30.00"
    assert lines["lp_range_ps"] == "210.00" and lines["lp_span_ps"] == "930.00"
    assert lines["lp_compose_error_ps"] == "-1.50" and lines["lp_best_setting"] == "5"
    assert lines["lp_phase_setting31_ps"] == "1030.00" and len(lines) == 11 + 32
    assert not [name for name in lines if "carry" in name or "delay" in name]
    assert "best_setting" in report_of(line(np.arange(32)), low_power=False)


@pytest.mark.parametrize("early", [True, False])
def test_report_steps_pick_the_largest_and_smallest_in_both_orders(early):
    steps = np.full(31, 30e-12)
    big, small = (3, 27) if early else (27, 3)
    steps[big], steps[small] = 41e-12, 2e-12
    lines = report_of(np.concatenate([[0.0], np.cumsum(steps)]), low_power=False)
    assert lines["step_max_ps"] == "41.00" and lines["step_min_ps"] == "2.00"
    # the range takes settings 0 to 7 alone
    assert lines["range_ps"] == ("221.00" if early else "182.00")


def test_report_shows_a_falling_step():
    increments = line(np.arange(32), start=0.0)
    increments[16] = increments[15] - 4e-12
    lines = report_of(increments, low_power=False)
    assert lines["step_min_ps"] == "-4.00"


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "cell.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clk0_out\n0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)


def test_crossing_phase_cancels_an_offset_for_an_odd_count():
    window = clock_delay.Window(clock_delay.Mode(False), 8e-9, 2)
    time = np.arange(0.0, 12e-9, 1e-12)
    # bits toggle every UI from 4.5 ns, rising crossings 30 ps late and falling ones 30 ps early
    ctle = np.full_like(time, -0.2)
    edges = [4.5e-9 + index * UNIT for index in range(7)]
    for index, edge in enumerate(edges):
        shift = 30e-12 if index % 2 == 0 else -30e-12
        ctle[time >= edge + shift] = 0.2 if index % 2 == 0 else -0.2
    table = {"time": time, "ctle": ctle}
    assert clock_delay.crossing_phase(table, window) == pytest.approx(0.0, abs=1e-12) or \
        clock_delay.crossing_phase(table, window) == pytest.approx(UNIT, abs=1e-12)
    flat = {"time": time, "ctle": np.where(time > 4.5e-9, 0.2, -0.2)}
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.crossing_phase(flat, window)


def test_skew_takes_the_partner_edge_from_before_the_window():
    window = clock_delay.Window(clock_delay.Mode(False), 3e-9, 3)
    time = np.arange(0.0, window.stop_time, 1e-12)
    # clk rises 6 ps after the window opens, and clkb falls 9 ps before clk
    table = {"time": time, "clk": square(time, -14e-12, 1e-9), "clkb": VDD - square(time, -23e-12, 1e-9)}
    assert clock_delay.skew(table, "clk", "clkb", VDD, window) == pytest.approx(9e-12, abs=0.5e-12)
    assert clock_delay.skew(table, "clkb", "clk", VDD, window) == pytest.approx(9e-12, abs=0.5e-12)


def test_steady_edges_of_a_flat_clock_fail_for_one_period():
    window = clock_delay.Window(clock_delay.Mode(True), 2e-9, 1)
    time = np.arange(0.0, window.stop_time, 2e-12)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.steady_edges({"time": time, "clk": np.zeros_like(time)}, "clk", VDD, window)


def test_channel_flight_of_the_model_lines():
    # flex 0.4145 m at sqrt(280 nH x 115 pF) per metre, board 0.3 m at sqrt(300 nH x 120 pF)
    assert clock_delay.channel_flight() == pytest.approx(0.4145 * np.sqrt(280e-9 * 115e-12) + 0.3 * 6e-9, rel=1e-9)
    longer = [dataclasses.replace(line, length=2 * line.length) for line in channel.CHANNEL]
    assert clock_delay.channel_flight(longer) == pytest.approx(2 * clock_delay.channel_flight(), rel=1e-9)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.channel_flight([])


@pytest.mark.parametrize("low_power", [False, True])
def test_channel_window_follows_the_flight(low_power):
    mode = clock_delay.Mode(low_power)
    nominal = clock_delay.channel_window(mode, 4.15e-9)
    longer = clock_delay.channel_window(mode, 8.3e-9)
    assert nominal.start == pytest.approx(11e-9 if not low_power else 14e-9)
    assert longer.start - nominal.start == pytest.approx(4.15e-9)
    assert longer.stop_time - nominal.stop_time == pytest.approx(4.15e-9)
    assert nominal.crossings_from == pytest.approx(5.15e-9) and longer.crossings_from == pytest.approx(9.3e-9)


def test_simulated_run_lasts_the_flight_of_a_longer_channel(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(clock_delay.ngspice, "run", lambda text, folder, name: decks.append(text))
    monkeypatch.setattr(clock_delay.measure, "read_table", lambda path: None)
    monkeypatch.setattr(clock_delay, "analyse", lambda table, window, vdd: window)
    environment = dict(netlist(tmp_path), folder=str(tmp_path))
    mode = clock_delay.Mode(False)
    flight = clock_delay.channel_flight()
    nominal = clock_delay.simulate(mode, environment, 0, 0, "nominal")
    longer = [dataclasses.replace(line, length=1.5 * line.length) for line in channel.CHANNEL]
    monkeypatch.setattr(clock_delay.channel_model, "CHANNEL", tuple(longer))
    stretched = clock_delay.simulate(mode, environment, 0, 0, "longer")
    assert stretched.start - nominal.start == pytest.approx(0.5 * flight)
    assert f".tran 2p {nominal.stop_time:.6g} " in decks[0] and f".tran 2p {stretched.stop_time:.6g} " in decks[1]


def crossing_table(arrival, stop, unit=UNIT, early=0.0, offset=30e-12):
    """CTLE output of the lane's PRBS7 whose bit 0 starts at arrival, up to stop.

    Rising crossings come offset late and falling ones offset early, and the first rising and the first
    falling crossing move by early more, as on a channel whose data has not settled.
    """
    time = np.arange(0.0, stop, 1e-12)
    bits = prbs7(int((stop - arrival) / unit) + 1, clock_delay.SEED)
    ctle = np.full_like(time, -0.2)
    moved = set()
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        shift = offset if bits[index] else -offset
        if bits[index] not in moved:
            shift += early
            moved.add(bits[index])
        ctle[time >= arrival + index * unit + shift] = 0.2 if bits[index] else -0.2
    return {"time": time, "ctle": ctle}


def test_settled_crossing_known_answer_at_both_rates():
    table = crossing_table(4.45e-9, 15e-9)
    assert clock_delay.settled_crossing(table["time"], table["ctle"], UNIT, 5e-9) == pytest.approx(450e-12, abs=0.5e-12)
    table = crossing_table(4.45e-9, 20e-9, unit=1e-9)
    assert clock_delay.settled_crossing(table["time"], table["ctle"], 1e-9, 5e-9) == pytest.approx(450e-12, abs=0.5e-12)


def test_unsettled_crossings_fail_and_a_later_start_skips_them():
    table = crossing_table(4.45e-9, 15e-9, early=0.4 * UNIT)
    with pytest.raises(clock_delay.MeasureError, match="not settled"):
        clock_delay.settled_crossing(table["time"], table["ctle"], UNIT, 5e-9)
    # the first rising and falling crossings come at 7.45 and 7.95 ns
    later = clock_delay.settled_crossing(table["time"], table["ctle"], UNIT, 8.5e-9)
    assert later == pytest.approx(450e-12, abs=0.5e-12)
    # a small move passes and shifts the mean of four crossings of each direction by a quarter of it
    small = crossing_table(4.45e-9, 15e-9, early=0.08 * UNIT)
    assert clock_delay.settled_crossing(small["time"], small["ctle"], UNIT, 5e-9) == pytest.approx(
        450e-12 + 0.02 * UNIT, abs=0.5e-12)


def test_a_longer_flight_needs_the_longer_run():
    # at twice the nominal flight a run cut at the nominal stop holds one crossing of each direction
    mode = clock_delay.Mode(False)
    nominal, longer = clock_delay.channel_window(mode, 4.15e-9), clock_delay.channel_window(mode, 8.3e-9)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.crossing_phase(crossing_table(8.6e-9, nominal.stop_time), longer)
    whole = crossing_table(8.6e-9, longer.stop_time)
    assert clock_delay.crossing_phase(whole, longer) == pytest.approx(100e-12, abs=1e-12)


def test_settled_crossing_needs_two_of_each_direction():
    table = crossing_table(4.45e-9, 9e-9)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.settled_crossing(table["time"], table["ctle"], UNIT, 5e-9)


def test_whole_line_at_each_corner_own_temperature():
    assert clock_delay.whole_line("tt", 25.0) and clock_delay.whole_line("ss", 125) and clock_delay.whole_line("ff", -40)
    # the other ends of the range, where only the centre rows judge the line
    assert not clock_delay.whole_line("tt", -40) and not clock_delay.whole_line("tt", 125)
    assert not clock_delay.whole_line("ss", -40) and not clock_delay.whole_line("ff", 125)
    # a corner of unknown temperature measures everything
    assert clock_delay.whole_line("sf", 25)


def test_main_measures_training_settings_away_from_the_corner_temperature(monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(clock_delay.ngspice, "environment",
                        lambda: {"corner": "ss", "temp": -40.0, "vdd": 1.14, "folder": "."})
    monkeypatch.setattr(clock_delay.ngspice, "cpu_seconds", lambda: 0.0)

    def fake_measure(low_power, environment, boost, bit_rate=None, training=False, reference=0):
        seen.append((low_power, training))
        return {}

    monkeypatch.setattr(clock_delay, "measure_line", fake_measure)
    monkeypatch.setattr(clock_delay, "confirm", lambda result, *args: result)
    monkeypatch.setattr(clock_delay, "report", lambda low_power, result: [])
    assert clock_delay.main([]) == 0
    assert seen == [(False, True), (True, True)]
    seen.clear()
    monkeypatch.setattr(clock_delay.ngspice, "environment",
                        lambda: {"corner": "ss", "temp": 125.0, "vdd": 1.14, "folder": "."})
    assert clock_delay.main([]) == 0
    assert seen == [(False, False), (True, False)]


def test_corner_temperatures_are_the_locked_corners():
    import tomllib

    from model.defaults import CORNER_TEMPERATURE

    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/snapwakerx.limits.toml").read_text())
    assert {corner["name"]: float(corner["temp"]) for corner in limits["corner"]} == CORNER_TEMPERATURE


def test_compose_check_known_answer_and_refusals():
    true = uneven()
    composed = clock_delay.compose({setting: true[setting] for setting in CELL})
    assert clock_delay.compose_check(true, CELL) == pytest.approx(np.max(np.abs(composed - true)))
    # a line of equal units composes exactly from any of the sets
    for settings in (CELL, clock_delay.TRAINING_SETTINGS, clock_delay.LP_CELL_SETTINGS):
        assert clock_delay.compose_check(line(np.arange(32)), settings) == pytest.approx(0.0, abs=1e-18)
    # a setting off the line by 5 ps that no set measures shows in full
    bent = line(np.arange(32))
    bent[20] += 5e-12
    assert clock_delay.compose_check(bent, CELL) == pytest.approx(5e-12)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.compose_check(bent[:31], CELL)
    bent[4] = np.nan
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.compose_check(bent, CELL)


def test_check_lines_name_each_set_of_its_mode():
    lines = dict(entry.split(" = ") for entry in clock_delay.check_lines(False, line(np.arange(32), start=0.0)))
    assert lines["measured_step_max_ps"] == "30.00" and lines["measured_range_ps"] == "210.00"
    assert set(lines) >= {"compose_check_cell_ps", "compose_check_training_ps"}
    lp = dict(entry.split(" = ") for entry in clock_delay.check_lines(True, line(np.arange(32), unit=60e-12)))
    assert lp["lp_measured_span_ps"] == "1860.00" and lp["lp_compose_check_lp_ps"] == "0.00"


def test_main_fails_loudly_outside_signoff_and_on_a_measure_error(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert clock_delay.main([]) == 1
    assert clock_delay.main(["--every-setting"]) == 1
    assert "not run under signoff" in capsys.readouterr().err
    monkeypatch.setattr(clock_delay.ngspice, "environment",
                        lambda: {"corner": "tt", "temp": 25.0, "vdd": 1.2, "folder": "."})

    def broken(*args, **kwargs):
        raise clock_delay.MeasureError("drift needs two edges")

    monkeypatch.setattr(clock_delay, "run_cell", broken)
    assert clock_delay.main(["--every-setting"]) == 1
    captured = capsys.readouterr()
    assert "drift needs two edges" in captured.err and "cpu_s" not in captured.out


def fake_channel_runs(monkeypatch, logs):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        log = logs[len(decks) - 1]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(log)
        if "failed" in log.lower():
            raise clock_delay.ngspice.SimulationError(log)
        return log

    monkeypatch.setattr(clock_delay.ngspice, "run", run)
    monkeypatch.setattr(clock_delay, "deck", lambda window, environment, boost, setting, operating_point="":
                        f"setting {setting} {operating_point}")
    monkeypatch.setattr(clock_delay, "channel_flight", lambda: 4.15e-9)
    monkeypatch.setattr(clock_delay.measure, "read_table", lambda path: {})
    monkeypatch.setattr(clock_delay, "analyse", lambda table, window, vdd: {"even": 1.0})
    return decks


def test_channel_run_repeats_a_failed_operating_point_with_gmin_stepping(monkeypatch, tmp_path):
    decks = fake_channel_runs(monkeypatch, ["OSDI(Error: Transient op failed, timestep too small", "done"])
    mode = clock_delay.Mode(False, None)
    assert clock_delay.simulate(mode, {"folder": tmp_path, "vdd": 1.2}, 0, 27, "clock_delay27") == {"even": 1.0}
    assert decks == ["setting 27 ", "setting 27 noopiter"]


@pytest.mark.parametrize("logs, runs", [
    (["doAnalyses: TRAN:  Timestep too small; failed later", "unused"], 1),
    (["Transient op failed", "Transient op failed again"], 2),
])
def test_channel_run_failures_that_are_raised(monkeypatch, tmp_path, logs, runs):
    decks = fake_channel_runs(monkeypatch, logs)
    with pytest.raises(clock_delay.ngspice.SimulationError):
        clock_delay.simulate(clock_delay.Mode(False, None), {"folder": tmp_path, "vdd": 1.2}, 0, 27, "clock_delay27")
    assert len(decks) == runs
