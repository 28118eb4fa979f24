import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import clock_delay  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from model.defaults import BOOST_DEFAULT  # noqa: E402
from model.parameters import SliceParameters  # noqa: E402
from transmitter import prbs7  # noqa: E402

CODES = {"boost": 0, "ctle_offset": 16, "trim_even": 8, "trim_odd": 8, "setting": 11}

# bit rate, settle bits, latency window end, stop bits, stop time
WINDOWS = [
    (1e9, 16, 24, 315, 315e-9),
    (2e9, 32, 32, 339, 169.5e-9),
    (2.5e9, 40, 36, 351, 140.4e-9),
]


def setup_at(bit_rate, low_power=False, folder=Path("unused"), netlist=Path("unused")):
    return lane.Setup("tt", 1.2, Path("header.spice"), netlist, folder, bit_rate, low_power, codes=dict(CODES))


@pytest.mark.parametrize("bit_rate, settle, window_end, stop_bits, stop_time", WINDOWS)
def test_settle_latency_and_stop_follow_the_rate(bit_rate, settle, window_end, stop_bits, stop_time):
    setup = setup_at(bit_rate)
    assert setup.settle_bits == settle
    assert setup.latencies == range(0, window_end)
    assert setup.stop_bits == stop_bits
    assert setup.stop_time == pytest.approx(stop_time, rel=1e-9)


@pytest.mark.parametrize("bit_rate", [1e9, 2e9, 2.5e9])
def test_settle_and_window_cover_the_same_time_at_every_rate(bit_rate):
    setup = setup_at(bit_rate)
    assert setup.settle_bits * setup.unit_interval == pytest.approx(16e-9)
    assert (max(setup.latencies) + 1 - lane.PIPELINE_BITS) * setup.unit_interval == pytest.approx(8e-9)


@pytest.mark.parametrize("bit_rate, latency", [(1e9, 11), (2e9, 15), (2.5e9, 17)])
def test_an_ideal_stream_compares_two_prbs7_periods_at_its_latency(bit_rate, latency):
    setup = setup_at(bit_rate)
    unit = setup.unit_interval
    sent = prbs7(setup.stop_bits + 1, lane.SEED)
    # words read every 8 bits from the end of the settle wait to the end of the run
    first_read = setup.settle_bits + measure.WORD_BITS + 1
    reads = np.arange(first_read, setup.stop_bits, measure.WORD_BITS)
    first_index = reads[0] - measure.WORD_BITS
    received = [sent[first_index + k - latency] for k in range(reads.size * measure.WORD_BITS)]
    comparison = measure.compare_bits(sent, received, first_index, setup.latencies, setup.settle_bits)
    assert comparison.errors == 0
    assert comparison.latency == latency
    assert comparison.bits >= 254


@pytest.mark.parametrize("bit_rate, points", [(1e9, 100), (2e9, 50), (2.5e9, 40)])
def test_phase_grid_steps_10_ps_over_one_unit(bit_rate, points):
    unit = 1 / bit_rate
    grid = lane.phase_grid(unit)
    assert len(grid) == points
    assert grid[0] == 0
    assert np.diff(grid) == pytest.approx(10e-12)
    assert grid[-1] < unit


def fake_netlist(folder):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} {ports}\n.ends\n" for name, ports in lane.PORTS.items()))
    return path


def pwl_points(text, source):
    """Corners of a behavioural source 'bNAME node 0 v = pwl(time, t1, v1, ...)'."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split() and line.split()[0] == source)
    body = [lines[start].split("pwl(time,", 1)[1]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    values = [float(value) for value in re.findall(r"[-+]?[0-9.]+(?:e[-+]?[0-9]+)?", " ".join(body).lower())]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("bit_rate, low_power", [(1e9, True), (2e9, False), (2.5e9, False)])
def test_deck_runs_the_clock_at_half_the_bit_rate(tmp_path, bit_rate, low_power):
    setup = setup_at(bit_rate, low_power, tmp_path, fake_netlist(tmp_path))
    text = lane.deck(setup, prbs7(setup.stop_bits + 1, lane.SEED))
    assert f".tran 2p {setup.stop_time:.6g} " in text
    assert ("vlp_mode lp_mode 0 {vdd}" in text) == low_power
    times, levels = pwl_points(text, "btx_clockp")
    high = levels > (levels.max() + levels.min()) / 2
    rises = times[1:][np.diff(high.astype(int)) > 0]
    assert len(rises) > 100
    assert np.diff(rises)[2:] == pytest.approx(2 / bit_rate, abs=2e-12)


@pytest.mark.parametrize("bit_rate", [1e9, 2.5e9])
def test_model_height_samples_the_pulse_at_the_rate(bit_rate):
    unit_ps = 1e12 / bit_rate
    # one UI of 100 mV, so each centre sees its own bit alone
    steps = 100
    parameters = SliceParameters(corner="tt", bit_rate=bit_rate, low_power=bit_rate < 2e9, boost=0,
                                 pulse_start_ps=0.0, pulse_step_ps=unit_ps / steps,
                                 pulse_mv=[100.0] * steps + [0.0])
    sent = prbs7(200, lane.SEED)
    eye = measure.Eye(0.0, 0, 0.5 / bit_rate)
    height = lane.model_height(parameters, sent, eye, range(10, 150), 1 / bit_rate)
    assert height == pytest.approx(0.2, rel=1e-3)
    # the 2 Gb/s UI at 1 Gb/s lands between bits
    assert lane.model_height(parameters, sent, eye, range(10, 150), 0.5e-9 if bit_rate == 1e9 else 0.8e-9) < 0.1


def test_energy_per_bit_divides_by_the_rate():
    time = np.linspace(0, 100e-9, 1001)
    charge = 10e-3 * time
    low = measure.energy_per_bit(time, charge, 1.2, 1e9, 10e-9, 90e-9)
    fast = measure.energy_per_bit(time, charge, 1.2, 2.5e9, 10e-9, 90e-9)
    assert low == pytest.approx(12e-12)
    assert fast == pytest.approx(4.8e-12)


@pytest.mark.parametrize("low_power, rate, expected", [(True, None, 1e9), (False, None, 2e9), (False, 2.5e9, 2.5e9)])
def test_clock_delay_mode_runs_at_the_lane_rate(low_power, rate, expected):
    mode = clock_delay.Mode(low_power, rate)
    assert mode.bit_rate == expected
    assert mode.period == pytest.approx(2 / expected)


def test_every_lane_rate_has_a_boost_default():
    assert set(BOOST_DEFAULT) >= {1e9, 2e9, 2.5e9}
    assert all(code in range(4) for code in BOOST_DEFAULT.values())


def test_deck_sets_the_segmented_code_of_the_trained_setting(tmp_path):
    setup = setup_at(2e9, False, tmp_path, fake_netlist(tmp_path))
    text = lane.deck(setup, prbs7(setup.stop_bits + 1, lane.SEED))
    high = {line.split()[1] for line in text.splitlines() if line.startswith("vdelay_therm") and line.endswith("{vdd}")}
    low = {line.split()[1] for line in text.splitlines() if line.startswith("vdelay_therm") and line.endswith(" 0")}
    # setting 11: the single unit and pairs 1 to 5
    assert high == {f"delay_therm{bit}" for bit in range(6)}
    assert low == {f"delay_therm{bit}" for bit in range(6, 16)}


@pytest.mark.parametrize("codes", [{"setting": 32}, {"setting": -1}, {"delay": 3, "delay_coarse": 1}])
def test_deck_refuses_a_missing_or_garbled_setting(tmp_path, codes):
    setup = setup_at(2e9, False, tmp_path, fake_netlist(tmp_path))
    setup.codes = {key: value for key, value in CODES.items() if key != "setting"} | codes
    with pytest.raises((KeyError, ValueError)):
        lane.deck(setup, prbs7(setup.stop_bits + 1, lane.SEED))


def test_deck_fails_without_the_channel(tmp_path):
    setup = setup_at(1e9, True, tmp_path, fake_netlist(tmp_path))
    setup.channel = tmp_path / "missing.spice"
    with pytest.raises(lane.ngspice.SimulationError):
        lane.deck(setup, prbs7(setup.stop_bits + 1, lane.SEED))


def test_header_temperature_must_be_the_run_temperature():
    lane.check_temperature(-40.0, -40)
    for header_temp, run_temp in ((125.0, -40.0), (-40.0, 125.0), (25.0, -40.0)):
        with pytest.raises(ValueError):
            lane.check_temperature(header_temp, run_temp)


def cold_run(tmp_path, temp):
    header = tmp_path / "header.spice"
    header.write_text(f"* ss temp={temp}\n.temp {temp}\n.param vdd=1.14\n")
    return {"header": header, "netlist": tmp_path / "cells.spice", "corner": "ss", "vdd": 1.14, "temp": -40.0}


def test_codes_trained_at_the_run_temperature(tmp_path, monkeypatch):
    import train
    from model import build
    from model.parameters import SETTINGS

    seen = {}
    runs = build.CornerRuns("ss", -40.0, {}, 4.8, 15.6, 3.5, 0.0)
    phases = [20.0 * setting for setting in range(SETTINGS)]

    def measure_corner(header, netlist, folder, corner, vdd, wake=True):
        seen["blocks"] = (corner, vdd, wake)
        return runs

    def parameters(found_runs, bit_rate, low_power, boost, found_phases):
        result = SliceParameters(corner="ss", bit_rate=bit_rate, low_power=low_power, boost=boost)
        result.sampling_phase_ps = {found_runs.temperature: found_phases}
        return result

    def trained(slice_parameters, folder, seed=1, temperature=None):
        seen["training"] = (temperature, train.temperature_of(slice_parameters, None))
        return dict(CODES, ctle_offset=14, setting=5, cal_fail=0)

    monkeypatch.setattr(build, "measure_corner", measure_corner)
    monkeypatch.setattr(build, "sampling_phases", lambda *arguments: phases)
    monkeypatch.setattr(build, "parameters", parameters)
    monkeypatch.setattr(train, "train", trained)
    _, codes, cal_fail = lane.trained_codes(cold_run(tmp_path, -40.0), tmp_path, 2e9, False)
    assert seen == {"blocks": ("ss", 1.14, False), "training": (-40.0, -40.0)}
    assert codes == dict(CODES, ctle_offset=14, setting=5) and cal_fail == 0


def test_no_block_run_when_the_header_is_at_another_temperature(tmp_path, monkeypatch):
    from model import build

    def measure_corner(*arguments, **options):
        raise AssertionError("a block run was made")

    monkeypatch.setattr(build, "measure_corner", measure_corner)
    with pytest.raises(ValueError):
        lane.trained_codes(cold_run(tmp_path, 125.0), tmp_path, 2e9, False)


def clocked_table(late, unit=500e-12, bits=64, step=2e-12):
    """Alternating CTLE output crossing zero at every bit boundary, clk and clkb rising late after mid-bit."""
    time = np.arange(0.0, bits * unit, step)
    ctle = 0.1 * np.sin(np.pi * time / unit)
    clock = np.where(np.mod(time - unit / 2 - late, 2 * unit) < unit, 1.2, 0.0)
    clock_bar = np.where(np.mod(time - 1.5 * unit - late, 2 * unit) < unit, 1.2, 0.0)
    return {"time": time, "ctle": ctle, "clock": clock, "clock_bar": clock_bar}


@pytest.mark.parametrize("late", [30e-12, -40e-12, 0.0])
def test_sampling_error_is_the_clock_edge_after_mid_bit(late):
    error = lane.sampling_error(clocked_table(late), 500e-12, 1.2, 4e-9)
    assert error == pytest.approx(late, abs=2.5e-12)


def test_sampling_error_needs_clock_edges():
    table = clocked_table(0.0)
    table["clock"] = np.zeros_like(table["time"])
    table["clock_bar"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        lane.sampling_error(table, 500e-12, 1.2, 4e-9)
