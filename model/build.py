"""SliceParameters of one corner and rate from that corner's block runs."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, link, statistical
from model.parameters import SETTINGS, SliceParameters

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import clock_delay  # noqa: E402

JITTER_PS_RMS = 4.0
# The logic waits settle_wait (defaults.SETTLE_WAIT_WORDS, 256 ns at 2 Gb/s) after data_bias_en rises before it reads a
# decision, and the wake_settle row holds the data path's settle time to half that wait. A model that is
# only trained (the lanes, and the model bench before its wake) therefore counts the front end as
# settled at once and runs no wake deck; this leaves out only the random decisions that the model draws
# while the front end settles, which the logic does not read.
TRAINING_SETTLE_NS = 0.0
# eye phase grid, points a UI
PHASE_POINTS = 500


@dataclass
class CornerRuns:
    """Block runs at one corner, shared by every rate and boost code."""

    corner: str
    temperature: float
    front_ends: dict
    ctle_step_mv: float
    ctle_zero_code: float
    trim_step_mv: float
    settle_ns: float


def measure_corner(header, netlist, folder, corner, vdd, wake=True):
    """Front-end AC of every code in both modes, the CTLE DAC, the sampler trim and the wake deck.

    Without wake the wake deck is not run and settle_ns is TRAINING_SETTLE_NS, for a model that is
    only trained.
    """
    folder = Path(folder)
    temperature = blocks.header_temperature(header)
    front_ends = blocks.run_front_end(header, netlist, folder / "front_end", corner)
    step, zero = blocks.run_dac(header, netlist, folder / "ctle_dac", corner, vdd)
    trim = blocks.run_trim(header, netlist, folder / "sampler_trim", corner)
    settle = blocks.run_wake(header, netlist, folder / "wake", corner) if wake else TRAINING_SETTLE_NS
    return CornerRuns(corner, temperature, front_ends, step, zero, trim, settle)


def sampling_phases(header, netlist, folder, corner, vdd, low_power, boost, bit_rate=None):
    """The clock path's sampling phase of all 32 settings at the run's temperature, from the clock_delay bench.

    The clock runs at half of bit_rate, which defaults to 1 Gb/s in lp_mode and 2 Gb/s otherwise.
    """
    if not hasattr(clock_delay, "sampling_phases"):
        raise NotImplementedError("benches/clock_delay.py has no sampling_phases() for the 32 delay settings yet")
    phases = [float(phase) for phase in
              clock_delay.sampling_phases(header, netlist, folder, corner, vdd, low_power, boost, bit_rate)]
    if len(phases) != SETTINGS or not np.all(np.isfinite(phases)):
        raise blocks.BlockError(f"sampling_phases gave {len(phases)} values, not {SETTINGS} finite ones")
    return phases


def front_end_of(runs, low_power, boost):
    try:
        return runs.front_ends[(boost, low_power)]
    except KeyError:
        raise blocks.BlockError(f"no front-end run for boost {boost} {'in lp_mode' if low_power else ''}") from None


def parameters(runs, bit_rate, low_power, boost, phases=None):
    """SliceParameters from the block runs; phases, if given, are those of the run's temperature.

    Offsets and their drift are zero, because the runs use nominal devices.
    """
    front_end = front_end_of(runs, low_power, boost)
    pulse = link.pulse_response(front_end, bit_rate)
    result = SliceParameters(corner=runs.corner, bit_rate=float(bit_rate), low_power=bool(low_power), boost=int(boost))
    result.pulse_start_ps = float(pulse.start_ps)
    result.pulse_step_ps = float(pulse.step_ps)
    result.pulse_mv = [float(value) for value in pulse.values_mv]
    if phases is not None:
        result.sampling_phase_ps = {float(runs.temperature): [float(phase) for phase in phases]}
    result.ctle_step_mv = float(runs.ctle_step_mv)
    result.ctle_zero_code = float(runs.ctle_zero_code)
    result.trim_step_mv = (float(runs.trim_step_mv), float(runs.trim_step_mv))
    result.noise_mv_rms = float(link.noise_at_sampler(front_end, bit_rate))
    result.jitter_ps_rms = JITTER_PS_RMS
    result.settle_ns = float(runs.settle_ns)
    return result


def build(header, netlist, folder, corner, vdd, bit_rate, low_power, boost):
    """Block runs at the corner, the clock path's sampling phases and the parameters of one rate and code."""
    folder = Path(folder)
    runs = measure_corner(header, netlist, folder, corner, vdd)
    phases = sampling_phases(header, netlist, folder / "clock_delay", corner, vdd, low_power, boost)
    return parameters(runs, bit_rate, low_power, boost, phases)


def pulse_of(parameters):
    return statistical.Pulse(parameters.pulse_start_ps, parameters.pulse_step_ps, np.asarray(parameters.pulse_mv))


def eye_of(parameters):
    unit = parameters.unit_interval_ps
    return statistical.statistical_eye(pulse_of(parameters), unit, parameters.noise_mv_rms,
                                       parameters.jitter_ps_rms, phase_step_ps=unit / PHASE_POINTS)


def front_end_eye(front_end, bit_rate):
    """Statistical eye of one front-end run at one rate, with the pin noise referred to the sampler."""
    unit = 1e12 / bit_rate
    return statistical.statistical_eye(link.pulse_response(front_end, bit_rate), unit,
                                       link.noise_at_sampler(front_end, bit_rate), JITTER_PS_RMS,
                                       phase_step_ps=unit / PHASE_POINTS)


def waveform(parameters, bits, times_ps):
    """CTLE output in mV without noise, y(t) = sum_k b_k p(t - k UI), bit 0 launched at t = 0.

    Bits before the first given one are taken as absent, so the output starts from zero.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 1) | (bits == -1)):
        raise ValueError("bits must be a list of +1 and -1")
    pulse = pulse_of(parameters)
    unit = parameters.unit_interval_ps
    times = np.asarray(times_ps, float)
    span = pulse.step_ps * (pulse.values_mv.size - 1)
    output = np.zeros(times.shape)
    for index, bit in enumerate(bits):
        start = pulse.start_ps + index * unit
        inside = (times >= start) & (times <= start + span)
        output[inside] += bit * pulse.at(times[inside] - index * unit)
    return output
