import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import channel_sim  # noqa: E402
import gen_channel  # noqa: E402
from benches.ngspice import SimulationError  # noqa: E402
from model import channel  # noqa: E402

REFERENCE_LOSS_DB = 14.0
REFERENCE_TOLERANCE_DB = 0.2
LADDER_TOLERANCE_DB = 0.5
PEAK_TOLERANCE = 0.03
RISE_TOLERANCE = 10e-12
CURSOR_TOLERANCE = 2e-3


def scaled(factor):
    return tuple(dataclasses.replace(line, length=line.length * factor) for line in channel.CHANNEL)


def pulse_agreement(times, ladder, model):
    """Peak error as a fraction of the model peak, shift of the half-height rise and
    worst error of the cursors, both sampled at the model's cursor instants."""
    peak_time, model_cursors = channel_sim.cursors(times, model)
    _, ladder_cursors = channel_sim.cursors(times, ladder, peak_time=peak_time)
    peak_error = abs(ladder.max() / model.max() - 1)
    shift = channel_sim.rise_time(times, ladder) - channel_sim.rise_time(times, model)
    return peak_error, shift, float(np.max(np.abs(ladder_cursors - model_cursors)))


@pytest.fixture(scope="module")
def ladder_ac(tmp_path_factory):
    return channel_sim.ac(tmp_path_factory.mktemp("ac"))


@pytest.fixture(scope="module")
def ladder_common(tmp_path_factory):
    return channel_sim.ac(tmp_path_factory.mktemp("common"), common=True)


@pytest.fixture(scope="module")
def ladder_pulse(tmp_path_factory):
    return channel_sim.pulse(tmp_path_factory.mktemp("pulse"))


def model_pulse(times, lines=channel.CHANNEL):
    model_times, response = channel.pulse_response(
        channel_sim.PULSE_WIDTH, channel_sim.PULSE_EDGE, channel_sim.PULSE_STEP,
        lines=lines, amplitude=channel_sim.PULSE_AMPLITUDE)
    return np.interp(times, model_times, response)


# model

def test_model_loss_at_one_gigahertz():
    loss = channel.insertion_loss_db([1e9])[0]
    assert abs(loss - REFERENCE_LOSS_DB) < REFERENCE_TOLERANCE_DB


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_reference_check_rejects_half_and_double_length(factor):
    loss = channel.insertion_loss_db([1e9], scaled(factor))[0]
    assert abs(loss - REFERENCE_LOSS_DB) > REFERENCE_TOLERANCE_DB


def test_model_dc_gain_matches_line_resistance():
    frequency = np.array([1e3])
    assert abs(channel.sdd21(frequency)[0]) == pytest.approx(channel.dc_gain(), rel=1e-3)


def test_loss_rises_with_frequency():
    loss = channel.insertion_loss_db(np.linspace(10e6, 3e9, 50))
    assert np.all(np.diff(loss) > 0)


def test_coupling_raises_even_mode_impedance():
    for line in channel.CHANNEL:
        assert line.even_impedance > line.odd_impedance
    with pytest.raises(ValueError):
        channel.FLEX.mode("differential")


def test_garbled_line_constants_fail():
    with pytest.raises(ValueError):
        dataclasses.replace(channel.FLEX, resistance=float("nan"))
    with pytest.raises(ValueError):
        dataclasses.replace(channel.BOARD, length=-0.1)


# pulse by FFT

def test_trapezoid_width_and_area():
    step = 1e-12
    times = np.arange(0, 2e-9, step)
    shape = channel.trapezoid(times, 500e-12, 100e-12, start=100e-12)
    above = times[shape >= 0.5]
    assert above[-1] - above[0] == pytest.approx(500e-12, abs=2 * step)
    assert shape.sum() * step == pytest.approx(500e-12, rel=1e-3)


def test_pulse_through_pure_delay():
    delay = 1e-9
    times, response = channel.pulse_response(500e-12, 100e-12, step=2.5e-12, span=10e-9, amplitude=0.4,
                                              transfer=lambda f: np.exp(-2j * np.pi * f * delay))
    expected = 0.2 * channel.trapezoid(times, 500e-12, 100e-12, start=delay)
    assert np.max(np.abs(response - expected)) < 1e-3
    assert times[np.argmax(response)] > delay


def test_pulse_span_must_be_even():
    with pytest.raises(ValueError):
        channel.pulse_response(500e-12, 100e-12, step=1e-12, span=15e-12)


# comparison helpers

@pytest.mark.parametrize("position", [0, -1])
def test_worst_deviation_found_in_either_order(position):
    reference = np.ones(5)
    candidate = np.full(5, 10 ** (0.1 / 20))
    candidate[position] = 10 ** (-0.6 / 20)
    worst, index = channel_sim.worst_deviation_db(reference, candidate)
    assert worst == pytest.approx(-0.6)
    assert index == range(5)[position]


def test_rise_time_of_trapezoid():
    times = np.arange(0, 5e-9, 1e-12)
    shape = channel.trapezoid(times, 500e-12, 100e-12, start=1e-9)
    assert channel_sim.rise_time(times, shape) == pytest.approx(1e-9 + 62.5e-12, abs=1e-12)
    with pytest.raises(ValueError):
        channel_sim.rise_time(times, -shape)


def test_pulse_agreement_sees_shift_and_scale():
    times = np.arange(0, 10e-9, 2.5e-12)
    model = channel.trapezoid(times, 500e-12, 100e-12, start=2e-9)
    late = channel.trapezoid(times, 500e-12, 100e-12, start=2.1e-9)
    assert pulse_agreement(times, late, model)[1] == pytest.approx(100e-12, abs=1e-12)
    assert pulse_agreement(times, model, late)[1] == pytest.approx(-100e-12, abs=1e-12)
    peak_error, shift, cursor_error = pulse_agreement(times, 2 * model, model)
    assert peak_error == pytest.approx(1.0) and shift == pytest.approx(0, abs=1e-12)
    assert cursor_error == pytest.approx(1.0)


# generated ladder

def test_netlist_is_current():
    assert gen_channel.OUTPUT.read_text() == gen_channel.netlist()


def test_netlist_form():
    lines = gen_channel.OUTPUT.read_text().splitlines()
    assert lines[0].startswith("*") and gen_channel.COMMAND in lines[0]
    assert ".subckt channel inp inn outp outn" in lines
    nodes = set()
    for line in lines:
        words = line.split()
        if line[:1] in "rlc":
            nodes.update(words[1:3])
        elif line[:1] == "x":
            nodes.update(words[1:5])
    assert {"inp", "inn", "outp", "outn", "0"} <= nodes
    assert "eq" not in nodes
    assert sum(line.startswith("k") for line in lines) == 2 * len(channel.CHANNEL)


@pytest.mark.parametrize("line", channel.CHANNEL, ids=lambda line: line.name)
def test_fitted_branches_follow_line_constants(line):
    ladder = gen_channel.fit_ladder(line)
    frequency = np.logspace(7, np.log10(3e9), 60)
    omega = 2 * np.pi * frequency
    resistance, inductance, conductance, capacitance = channel.mode_constants(line, frequency)
    aim = gen_channel.shortfall(ladder.cell_delay, frequency)
    series = line.resistance + gen_channel.skin_network(ladder.skin_corners, ladder.skin_resistances, frequency)
    shunt = line.odd_capacitance * gen_channel.debye_network(
        ladder.optical_fraction, ladder.debye_corners, ladder.debye_fractions, frequency)
    assert np.allclose(series.real, resistance * aim, rtol=0.05)
    assert np.allclose(line.odd_inductance + series.imag / omega, inductance, rtol=0.03)
    assert np.allclose(shunt.real, capacitance, rtol=0.01)
    band = frequency >= 200e6
    assert np.allclose(-omega[band] * shunt.imag[band], conductance[band] * aim[band], rtol=0.1)


def test_fit_refuses_garbled_line():
    with pytest.raises(TypeError):
        gen_channel.fit_ladder({"name": "flex", "length": 0.4})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        channel_sim.ac(tmp_path, points=10, netlist=tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(gen_channel.OUTPUT.read_text()[:3000])
    with pytest.raises(SimulationError):
        channel_sim.ac(tmp_path, points=10, netlist=garbled)


@pytest.mark.parametrize("content", [None, "", "1.0 2.0 3.0\n", "1.0 x 3.0\n2.0 4.0 5.0\n"])
def test_missing_or_garbled_table_fails(tmp_path, content):
    path = tmp_path / "table.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SimulationError):
        channel_sim.read_table(path, 3)


def test_ladder_follows_model(ladder_ac):
    frequencies, response = ladder_ac
    assert frequencies[0] == pytest.approx(10e6) and frequencies[-1] == pytest.approx(3e9)
    worst, _ = channel_sim.worst_deviation_db(channel.sdd21(frequencies), response)
    assert abs(worst) < LADDER_TOLERANCE_DB


def test_ladder_common_mode_follows_model(ladder_common):
    frequencies, response = ladder_common
    worst, _ = channel_sim.worst_deviation_db(channel.scc21(frequencies), response)
    assert abs(worst) < LADDER_TOLERANCE_DB


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_ladder_check_rejects_half_and_double_length(ladder_ac, factor):
    frequencies, response = ladder_ac
    worst, _ = channel_sim.worst_deviation_db(channel.sdd21(frequencies, scaled(factor)), response)
    assert abs(worst) > LADDER_TOLERANCE_DB


def test_ladder_pulse_follows_model(ladder_pulse):
    times, ladder = ladder_pulse
    peak_error, shift, cursor_error = pulse_agreement(times, ladder, model_pulse(times))
    assert peak_error < PEAK_TOLERANCE
    assert abs(shift) < RISE_TOLERANCE
    assert cursor_error < CURSOR_TOLERANCE


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_pulse_check_rejects_half_and_double_length(ladder_pulse, factor):
    times, ladder = ladder_pulse
    peak_error, shift, cursor_error = pulse_agreement(times, ladder, model_pulse(times, scaled(factor)))
    assert peak_error > PEAK_TOLERANCE or abs(shift) > RISE_TOLERANCE or cursor_error > CURSOR_TOLERANCE
