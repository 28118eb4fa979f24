import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clock_lane  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
PERIOD = 1e-9


def clocks(odd_shift, clkb_duty=0.5, edge=40e-12, periods=12, drift=0.0):
    """clk of 50 % duty and clkb rising half a period later plus odd_shift, which grows by drift a period."""
    time = np.arange(0.0, periods * PERIOD, 1e-12)

    def wave(delay, duty):
        phase = np.mod(time - delay, PERIOD)
        return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * PERIOD) / edge, 0, 1))

    return {"time": time, "clk": wave(100e-12, 0.5), "clkb": wave(600e-12 + odd_shift + drift * time / PERIOD, clkb_duty)}


def test_odd_errors_known_answer():
    even = np.arange(5) * PERIOD
    odd = even[:-1] + PERIOD / 2 + 7e-12
    assert clock_lane.odd_errors(even, odd) == pytest.approx(np.full(4, 7e-12))


def test_odd_errors_sign_and_order_of_input():
    even = np.arange(5) * PERIOD
    odd = even[:-1] + PERIOD / 2 - 12e-12
    assert clock_lane.odd_errors(even[::-1], odd[::-1]) == pytest.approx(np.full(4, -12e-12))


def test_odd_errors_ignore_edges_outside_the_even_ones_and_need_two():
    even = np.array([1.0, 2.0, 3.0]) * PERIOD
    odd = np.array([0.5, 1.5, 2.5, 3.5]) * PERIOD
    assert clock_lane.odd_errors(even, odd).size == 2
    with pytest.raises(clock_lane.MeasureError):
        clock_lane.odd_errors(even[:2], odd)


def test_phase_error_from_waveforms():
    offset, spread = clock_lane.phase_error(clocks(9e-12), VDD, 2e-9)
    assert offset == pytest.approx(9e-12, abs=0.2e-12)
    assert spread < 0.5e-12
    early, _ = clock_lane.phase_error(clocks(-15e-12), VDD, 2e-9)
    assert early == pytest.approx(-15e-12, abs=0.2e-12)


def test_phase_error_fails_on_a_clock_that_has_not_settled():
    offset, spread = clock_lane.phase_error(clocks(5e-12, drift=0.6e-12), VDD, 9e-9)
    assert offset == pytest.approx(5e-12 + 10.1 * 0.6e-12, abs=0.2e-12)
    assert spread == pytest.approx(0.6e-12, abs=0.1e-12)
    with pytest.raises(clock_lane.MeasureError):
        clock_lane.phase_error(clocks(5e-12, drift=1.2e-12), VDD, 9e-9)
    with pytest.raises(clock_lane.MeasureError):
        clock_lane.phase_error(clocks(5e-12, drift=-1.2e-12), VDD, 9e-9)


def test_phase_error_is_blind_to_the_falling_edges():
    offset, _ = clock_lane.phase_error(clocks(0.0, clkb_duty=0.45), VDD, 2e-9)
    assert offset == pytest.approx(0.0, abs=0.2e-12)


def test_phase_error_fails_on_a_stopped_clock():
    table = clocks(0.0)
    table["clkb"] = np.zeros_like(table["time"])
    with pytest.raises(clock_lane.MeasureError):
        clock_lane.phase_error(table, VDD, 2e-9)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "clock_lane.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clk_out clkb_out\n0 0.1 1.1\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)


def fake_runs(monkeypatch, logs):
    """ngspice.run that writes each given log in turn and fails on those that name a failure."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        log = logs[len(decks) - 1]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(log)
        if "failed" in log:
            raise clock_lane.ngspice.SimulationError(log)
        return log

    monkeypatch.setattr(clock_lane.ngspice, "run", run)
    return decks


ENVIRONMENT = {"header": "header.spice", "netlist": "cells.spice", "corner": "tt", "vdd": 1.2}


def test_operating_point_by_source_stepping(monkeypatch, tmp_path):
    monkeypatch.setattr(clock_lane, "check_netlist", lambda path: False)
    decks = fake_runs(monkeypatch, ["Source stepping completed"])
    clock_lane.simulate(ENVIRONMENT, 25, tmp_path)
    assert len(decks) == 1
    assert "noopiter gminsteps=0" in decks[0]


def test_gmin_stepping_when_source_stepping_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(clock_lane, "check_netlist", lambda path: False)
    decks = fake_runs(monkeypatch, ["Warning: source stepping failed", "Dynamic gmin stepping completed"])
    clock_lane.simulate(ENVIRONMENT, 25, tmp_path)
    assert len(decks) == 2
    assert "gminsteps=0" in decks[0] and "gminsteps" not in decks[1]


@pytest.mark.parametrize("logs, runs", [
    # another failure is not retried
    (["doAnalyses: TRAN:  Timestep too small; failed", "unused"], 1),
    # a failure of the gmin-stepping retry is raised
    (["source stepping failed", "Dynamic gmin stepping failed"], 2),
])
def test_failures_that_are_raised(monkeypatch, tmp_path, logs, runs):
    monkeypatch.setattr(clock_lane, "check_netlist", lambda path: False)
    decks = fake_runs(monkeypatch, logs)
    with pytest.raises(clock_lane.ngspice.SimulationError):
        clock_lane.simulate(ENVIRONMENT, 25, tmp_path)
    assert len(decks) == runs
