import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_delay  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
UNIT = 500e-12


def square(time, delay, period, edge=40e-12, high=VDD):
    """Clock of 50 % duty with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


def table_for(run, latencies, data_delay=40e-12, skew=0.0):
    """Signals of a clean run: each slot holds its own clock latency."""
    time = np.arange(0.0, run.stop_time, 2e-12)
    clk = np.zeros_like(time)
    clkb = np.zeros_like(time)
    # each latency takes over a third of a period into its slot, clear of the measured period before it
    for index, latency in enumerate(latencies):
        start = run.slot_start(index) + run.period / 3 if index else 0.0
        slot = (time >= start) & (time < run.slot_start(index + 1) + run.period / 3)
        clk[slot] = square(time[slot], latency, run.period)
        clkb[slot] = VDD - square(time[slot], latency + skew, run.period)
    # data toggles on a fixed pattern with bit boundaries at whole UIs, and the CTLE follows it late
    unit = run.unit_interval
    pattern = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1])
    bit = pattern[np.floor((time - data_delay) / unit).astype(int) % pattern.size]
    return {"time": time, "clk_out": clk, "clkb_out": clkb, "ctle": np.where(bit == 1, 0.2, -0.2)}


def line(settings, start=300e-12, fine_step=30e-12, carry=45e-12):
    """A delay line of even fine steps whose taps sit one fine range plus one carry apart."""
    settings = np.asarray(settings)
    tap, fine = settings // 8, settings % 8
    return start + tap * (7 * fine_step + carry) + fine * fine_step


def test_mean_phase_known_answer_and_wrap():
    times = np.arange(20) * UNIT + 120e-12
    assert clock_delay.mean_phase(times, UNIT) == pytest.approx(120e-12)
    assert clock_delay.mean_phase(np.array([490e-12, 1010e-12]), UNIT) == pytest.approx(0.0, abs=1e-15) or \
        clock_delay.mean_phase(np.array([490e-12, 1010e-12]), UNIT) == pytest.approx(UNIT, abs=1e-15)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.mean_phase(times[:3], UNIT, least=4)


def test_centre_distance_either_side_and_wrapped():
    assert clock_delay.centre_distance(265e-12, UNIT) == pytest.approx(15e-12)
    assert clock_delay.centre_distance(235e-12, UNIT) == pytest.approx(15e-12)
    assert clock_delay.centre_distance(1265e-12, UNIT) == pytest.approx(15e-12)
    assert clock_delay.centre_distance(265e-12, 1000e-12) == pytest.approx(235e-12)


def test_unwrap_recovers_a_line_longer_than_a_unit_interval():
    settings = sorted(clock_delay.STEPPED)
    true = line(settings, start=620e-12, fine_step=38e-12, carry=50e-12)
    result = clock_delay.unwrap(settings, np.mod(true, UNIT), UNIT)
    assert result == pytest.approx(true - UNIT, abs=1e-15)


def test_unwrap_of_the_low_power_taps():
    settings = sorted(clock_delay.LP_STEPPED)
    true = line(settings, start=900e-12, fine_step=35e-12)
    result = clock_delay.unwrap(settings, np.mod(true, 1e-9), 1e-9)
    assert result == pytest.approx(true, abs=1e-15)


def test_unwrap_rejects_falling_or_missing_settings():
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.unwrap([0, 2, 1], [0.1e-9, 0.2e-9, 0.3e-9], UNIT)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.unwrap([0, 1, 2], [0.1e-9, np.nan, 0.3e-9], UNIT)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.unwrap([0, 1, 2], [0.1e-9, 0.2e-9], UNIT)


@pytest.mark.parametrize("runs", [clock_delay.STEPPED_RUNS, clock_delay.LP_STEPPED_RUNS])
def test_steps_only_add_load(runs):
    for settings in runs:
        for before, after in zip(settings, settings[1:]):
            adds = after & before == before
            fine_step = after == before + 1 and after // 8 == before // 8
            assert after > before and (adds or fine_step), (before, after)
    every = sum(runs, ())
    assert len(every) == len(set(every))
    for tap in range(4):
        assert 8 * tap in every and 8 * tap + 7 in every
    assert set(range(8)) <= set(sum(clock_delay.STEPPED_RUNS, ()))


def test_compose_keeps_measured_and_scales_the_fine_shape():
    settings = clock_delay.STEPPED
    # tap 0 has an uneven fine line; tap 2 is 10 % longer than tap 0
    fine = np.array([0, 28, 61, 90, 120, 148, 181, 210]) * 1e-12
    measured = {code: 300e-12 + fine[code] for code in range(8)}
    bases = {1: 560e-12, 2: 820e-12, 3: 1080e-12}
    for tap, base in bases.items():
        scale = 1.1 if tap == 2 else 1.0
        measured[8 * tap] = base
        measured[8 * tap + 7] = base + scale * fine[7]
    phases = clock_delay.compose(measured)
    assert phases.size == 32
    for setting in settings:
        assert phases[setting] == pytest.approx(measured[setting])
    assert phases[10] == pytest.approx(560e-12 + 61e-12)
    assert phases[19] == pytest.approx(820e-12 + 1.1 * 90e-12)


def test_compose_is_straight_where_tap_0_was_not_stepped():
    measured = {setting: value for setting, value in zip(clock_delay.LP_STEPPED, line(clock_delay.LP_STEPPED))}
    phases = clock_delay.compose(measured)
    assert phases == pytest.approx(line(np.arange(32)))


def test_compose_fails_without_a_tap_end():
    measured = {setting: value for setting, value in zip(clock_delay.LP_STEPPED, line(clock_delay.LP_STEPPED))}
    del measured[23]
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.compose(measured)


def test_best_setting_known_answer_tie_and_order():
    phases = line(np.arange(32), start=100e-12)
    # 100 + 30 f for tap 0, so fine code 5 sits at 250 ps, the centre
    assert clock_delay.best_setting(phases, UNIT) == 5
    reverse = phases[::-1].copy()
    assert clock_delay.best_setting(reverse, UNIT) == 26
    tie = np.linspace(0, 1550e-12, 32)
    tie[3], tie[4] = 230e-12, 270e-12
    assert clock_delay.best_setting(np.sort(tie), UNIT) in (3, 4)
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


def test_code_levels_step_each_bit_at_its_slot():
    run = clock_delay.Run(False, (7, 8, 15))
    waves = clock_delay.code_levels(run)
    start1, start2 = run.slot_start(1), run.slot_start(2)
    assert waves["delay0"].split()[1] == "{vdd*1}"
    assert f"{start1:.6g} {{vdd*1}}" in waves["delay0"] and f"{start2:.6g} {{vdd*0}}" in waves["delay0"]
    assert waves["delay_coarse0"].startswith("0 {vdd*0}") and f"{start1:.6g} {{vdd*0}}" in waves["delay_coarse0"]
    assert "vdd*1" not in waves["delay_coarse1"]


def test_runs_hold_each_setting_past_the_retiming():
    normal, low_power = clock_delay.Run(False, (0, 1)), clock_delay.Run(True, (0, 1))
    assert normal.hold_periods == 4 and low_power.hold_periods == 3
    assert normal.slot_start(0) == pytest.approx(13e-9) and low_power.slot_start(0) == pytest.approx(14e-9)
    assert normal.window(1) == pytest.approx((20e-9, 21e-9))


def test_analyse_recovers_phases_and_skew():
    run = clock_delay.Run(False, clock_delay.STEPPED)
    latencies = line(run.settings, start=410e-12)
    result = clock_delay.analyse(table_for(run, latencies, skew=4e-12), run, VDD)
    # clk crosses half swing 20 ps into its edge, 40 ps after the data's crossing
    assert result["even"] == pytest.approx(np.mod(latencies + 20e-12 - 40e-12, UNIT), abs=0.5e-12)
    assert result["odd"] == pytest.approx(np.mod(latencies + 24e-12 - 40e-12, UNIT), abs=0.5e-12)
    assert result["skew"] == pytest.approx(4e-12, abs=0.5e-12)
    assert result["pulse"] < 500e-12


def test_drift_known_answer_and_missing_edge():
    run = clock_delay.Run(False, (0, 1))
    time = np.arange(0.0, run.stop_time, 2e-12)
    clk = square(time, 300e-12, run.period)
    # setting 1 moves its last edge 7 ps later than the edge one period before
    late = time >= run.window(1)[0] - 0.2e-9
    clk[late] = square(time[late], 307e-12, run.period)
    table = {"time": time, "clk": clk}
    assert clock_delay.drift(table, run, VDD) == pytest.approx(7e-12, abs=0.5e-12)
    table["clk"] = np.where(time > run.window(0)[0] - 0.3e-9, 0.0, clk)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.drift(table, run, VDD)


def test_analyse_sees_a_late_data_path():
    run = clock_delay.Run(True, clock_delay.LP_STEPPED)
    latencies = line(run.settings, start=400e-12)
    result = clock_delay.analyse(table_for(run, latencies, data_delay=250e-12), run, VDD)
    assert result["even"] == pytest.approx(np.mod(latencies + 20e-12 - 250e-12, 1e-9), abs=0.5e-12)


def test_analyse_tells_clk_from_clkb():
    run = clock_delay.Run(False, (0, 1, 2))
    latencies = np.array([250, 281, 313]) * 1e-12
    table = table_for(run, latencies)
    table["clk_out"], table["clkb_out"] = table["clkb_out"], table["clk_out"]
    result = clock_delay.analyse(table, run, VDD)
    assert result["even"] == pytest.approx(np.mod(latencies + 520e-12 - 40e-12, UNIT), abs=0.5e-12)
    assert result["even"] != pytest.approx(result["odd"] + 100e-12, abs=1e-12)


def test_analyse_fails_when_an_edge_or_the_data_is_missing():
    run = clock_delay.Run(False, (0, 1, 2))
    table = table_for(run, np.array([250, 281, 313]) * 1e-12)
    stopped = dict(table)
    stopped["clk_out"] = np.where(table["time"] > run.window(2)[0] - 0.3e-9, 0.0, table["clk_out"])
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.analyse(stopped, run, VDD)
    flat = dict(table)
    flat["ctle"] = np.full_like(table["time"], -0.2)
    with pytest.raises(clock_delay.MeasureError):
        clock_delay.analyse(flat, run, VDD)


def test_confirm_measures_an_unstepped_best(monkeypatch):
    phases = line(np.arange(32), start=435e-12)
    measured = {setting: phases[setting] for setting in clock_delay.STEPPED}
    result = {"measured": measured, "phases": clock_delay.compose(measured), "skew": 3e-12, "pulse": 480e-12,
              "drift": 0.2e-12, "crossing": 123e-12}
    # setting 10 lies at 435 + 255 + 60 = 750 ps, one UI past the centre
    assert clock_delay.best_setting(result["phases"], UNIT) == 10
    calls = []

    def fake(run, environment, boost, name, crossing=None):
        assert crossing == pytest.approx(123e-12)
        calls.append(run.settings)
        return {"even": np.array([262e-12]), "odd": np.array([263e-12]), "skew": 6e-12, "pulse": 470e-12,
                "drift": 0.1e-12}

    monkeypatch.setattr(clock_delay, "simulate", fake)
    confirmed = clock_delay.confirm(result, False, {}, 3)
    assert calls == [(10,)]
    assert confirmed["best"] == 10
    assert confirmed["phases"][10] == pytest.approx(762e-12)
    assert confirmed["centre_error"] == pytest.approx(12e-12)
    assert confirmed["skew"] == pytest.approx(6e-12) and confirmed["pulse"] == pytest.approx(470e-12)
    assert confirmed["drift"] == pytest.approx(0.2e-12)


def test_confirm_skips_a_stepped_best(monkeypatch):
    phases = line(np.arange(32), start=100e-12)
    measured = {setting: phases[setting] for setting in clock_delay.STEPPED}
    result = {"measured": measured, "phases": clock_delay.compose(measured), "skew": 3e-12, "pulse": 480e-12}
    monkeypatch.setattr(clock_delay, "simulate", lambda *arguments: pytest.fail("no run expected"))
    confirmed = clock_delay.confirm(result, False, {}, 3)
    assert confirmed["best"] == 5 and confirmed["centre_error"] == pytest.approx(0.0, abs=1e-15)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "clock_delay.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clk_out\n0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)


def test_shortest_pulse_finds_a_runt_after_the_start_only():
    time = np.arange(0.0, 10e-9, 1e-12)
    clk = square(time, 0.0, 1e-9)
    clk[(time > 6.6e-9) & (time < 6.69e-9)] = VDD
    clk[(time > 1.6e-9) & (time < 1.65e-9)] = VDD
    table = {"time": time, "clk": clk, "clkb": VDD - square(time, 0.0, 1e-9)}
    # the gap from the falling edge at 6.52 ns to the runt is the shortest
    assert clock_delay.shortest_pulse(table, VDD, 3e-9) == pytest.approx(80.5e-12, abs=2e-12)
    assert clock_delay.shortest_pulse(table, VDD, 0.5e-9) < 60e-12


def test_measure_line_joins_its_runs(monkeypatch):
    true = line(np.arange(32), start=620e-12, fine_step=38e-12, carry=50e-12)
    names = []

    def fake(run, environment, boost, name, crossing=None):
        names.append(name)
        index = len(names)
        assert crossing == (None if index == 1 else pytest.approx(1e-12))
        return {"even": np.mod(true[list(run.settings)], UNIT), "crossing": crossing or 1e-12, "skew": 2e-12 * index,
                "drift": 0.1e-12 * index, "pulse": 500e-12 - 10e-12 * index}

    monkeypatch.setattr(clock_delay, "simulate", fake)
    result = clock_delay.measure_line(False, {}, 3)
    assert names == ["clock_delay0", "clock_delay1", "clock_delay2"]
    assert result["phases"] == pytest.approx(true - UNIT, abs=1e-15)
    assert result["crossing"] == pytest.approx(1e-12)
    assert result["skew"] == pytest.approx(6e-12) and result["pulse"] == pytest.approx(470e-12)
    assert result["drift"] == pytest.approx(0.3e-12)
