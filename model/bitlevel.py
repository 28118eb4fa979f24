"""Bit-level form of the slice model: the demux lanes and LP levels that the logic sees."""

import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from model.parameters import SETTINGS, TRIM_CODES, SliceParameters

LANES = 8
SAMPLERS = ("even", "odd")

# pin states, one a unit interval: 0 and 1 are HS bits, 4 + 2 * dp + dn an LP state
HS_ZERO, HS_ONE = 0, 1
LP00, LP01, LP10, LP11 = 4, 5, 6, 7

# the demux and the capture flops hold a sampled half-word this many half-words
PIPELINE_HALF_WORDS = 4

# fine grid of the mean-crossing estimate, in points a unit interval
CROSSING_GRID = 64


@dataclass
class Codes:
    data_bias_en: int = 0
    term_en: int = 0
    cal_en: int = 0
    lp_mode: int = 0
    boost: int = 0
    offset: int = 16
    trim_even: int = 8
    trim_odd: int = 8
    setting: int = 0

    def trim(self, sampler):
        return self.trim_odd if sampler else self.trim_even


def hs_level(pins):
    """+1 or -1 for an HS bit, 0 where the pins sit at an LP level and the keeper holds the input."""
    pins = np.asarray(pins)
    return np.where(pins < LP00, 2 * pins.astype(np.int64) - 1, 0)


def lp_levels(state):
    """lp_dp and lp_dn of one pin state; HS swings lie below the detector's trip, so they read 0."""
    if state < LP00:
        return 0, 0
    return (state >> 1) & 1, state & 1


def check(parameters):
    """Raise ValueError unless the parameters are complete and physical."""
    if not isinstance(parameters, SliceParameters):
        raise ValueError(f"expected SliceParameters, got {type(parameters).__name__}")

    def finite(name, value):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value!r}")
        return number

    if finite("bit_rate", parameters.bit_rate) <= 0:
        raise ValueError("bit_rate must be positive")
    if finite("pulse_step_ps", parameters.pulse_step_ps) <= 0:
        raise ValueError("pulse_step_ps must be positive")
    finite("pulse_start_ps", parameters.pulse_start_ps)
    pulse = np.asarray(parameters.pulse_mv, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse_mv must be a list of at least two finite values")
    if pulse.max() <= 0:
        raise ValueError("pulse_mv has no positive main cursor")

    if not parameters.sampling_phase_ps:
        raise ValueError("sampling_phase_ps is empty")
    for temp, phases in parameters.sampling_phase_ps.items():
        finite("sampling_phase_ps temperature", temp)
        phases = np.asarray(phases, dtype=float)
        if phases.shape != (SETTINGS,) or not np.all(np.isfinite(phases)):
            raise ValueError(f"sampling_phase_ps at {temp} C must hold {SETTINGS} finite values")
        if np.any(np.diff(phases) <= 0):
            raise ValueError(f"sampling_phase_ps at {temp} C does not rise with the setting")

    for name in ("ctle_step_mv", "noise_mv_rms", "jitter_ps_rms", "settle_ns", "odd_phase_error_ps",
                 "ctle_zero_code", "input_offset_mv", "step_tempco_per_c"):
        finite(name, getattr(parameters, name))
    if parameters.ctle_step_mv <= 0:
        raise ValueError("ctle_step_mv must be positive")
    for name in ("noise_mv_rms", "jitter_ps_rms", "settle_ns"):
        if getattr(parameters, name) < 0:
            raise ValueError(f"{name} must not be negative")
    for name in ("trim_step_mv", "sampler_offset_mv", "offset_drift_mv_per_c"):
        pair = getattr(parameters, name)
        if len(pair) != 2:
            raise ValueError(f"{name} needs one value for each sampler")
        for value in pair:
            finite(name, value)
    if min(parameters.trim_step_mv) <= 0:
        raise ValueError("trim_step_mv must be positive")
    if parameters.trim_code_mv:
        if len(parameters.trim_code_mv) != 2:
            raise ValueError("trim_code_mv needs one row for each sampler")
        for row in parameters.trim_code_mv:
            if len(row) != TRIM_CODES:
                raise ValueError(f"trim_code_mv needs {TRIM_CODES} values a sampler")
            for value in row:
                finite("trim_code_mv", value)
            if np.any(np.diff(np.asarray(row, dtype=float)) <= 0):
                raise ValueError("trim_code_mv must rise with the code")


def pulse(parameters, t_ps):
    """Pulse response in mV at t_ps after the launch of the bit, zero outside the stored span."""
    mv = np.asarray(parameters.pulse_mv, dtype=float)
    grid = parameters.pulse_start_ps + parameters.pulse_step_ps * np.arange(mv.size)
    return np.interp(t_ps, grid, mv, left=0.0, right=0.0)


def pulse_span_ps(parameters):
    return parameters.pulse_start_ps + parameters.pulse_step_ps * (len(parameters.pulse_mv) - 1)


def ctle_output(parameters, levels, t_ps, first_bit=0):
    """y(t) = sum_k b_k * pulse(t - k UI), with levels[i] the level b_k of bit k = first_bit + i."""
    ui = parameters.unit_interval_ps
    t_ps = np.atleast_1d(np.asarray(t_ps, dtype=float))
    levels = np.asarray(levels)
    y = np.zeros_like(t_ps)
    for index, t in enumerate(t_ps):
        low = max(first_bit, math.floor((t - pulse_span_ps(parameters)) / ui))
        high = min(first_bit + levels.size - 1, math.ceil((t - parameters.pulse_start_ps) / ui))
        if high < low:
            continue
        bits = np.arange(low, high + 1)
        y[index] = np.dot(levels[bits - first_bit], pulse(parameters, t - bits * ui))
    return y


def prbs7(count, seed=0x7F):
    state = seed & 0x7F
    bits = np.empty(count, dtype=np.int64)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def periodic_prbs7_output(parameters, grid=CROSSING_GRID):
    """CTLE output for PRBS7 repeated without end, over one period on a grid of UI / grid.

    Returns the times (ps, bit 0 launched at 0), the waveform and the bit levels. It is the circular
    convolution of the bit train with the pulse folded onto one period.
    """
    ui = parameters.unit_interval_ps
    period = 127
    points = period * grid
    dt = ui / grid
    levels = 2 * prbs7(period) - 1
    train = np.zeros(points)
    train[::grid] = levels
    steps = np.arange(math.floor(parameters.pulse_start_ps / dt), math.ceil(pulse_span_ps(parameters) / dt) + 1)
    folded = np.zeros(points)
    np.add.at(folded, steps % points, pulse(parameters, steps * dt))
    y = np.real(np.fft.ifft(np.fft.fft(train) * np.fft.fft(folded)))
    return np.arange(points) * dt, y, levels


def mean_crossing_ps(parameters):
    """Mean zero crossing of the CTLE output on repeated PRBS7, modulo one UI.

    The crossings are averaged on the circle, so that a mean near the bit boundary does not split
    between 0 and UI.
    """
    ui = parameters.unit_interval_ps
    t, y, _ = periodic_prbs7_output(parameters)
    dt = t[1] - t[0]

    sign = y > 0
    after = np.roll(y, -1)
    edges = np.nonzero(sign != (after > 0))[0]
    if edges.size == 0:
        raise ValueError("the CTLE output never crosses zero on PRBS7")
    crossings = (edges + y[edges] / (y[edges] - after[edges])) * dt
    angle = 2 * np.pi * crossings / ui
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean / (2 * np.pi) * ui) % ui


def sampling_phase_ps(parameters, temp_c, setting):
    """Even sampler's edge after the mean crossing, linear in temperature between the given ones."""
    temps = sorted(parameters.sampling_phase_ps, key=float)
    points = [float(temp) for temp in temps]
    values = [float(parameters.sampling_phase_ps[temp][setting]) for temp in temps]
    return float(np.interp(temp_c, points, values))


def step_scale(parameters, temp_c):
    return 1.0 + parameters.step_tempco_per_c * (temp_c - 25.0)


def offset_mv(parameters, codes, sampler, temp_c, with_input=True):
    """Total offset of one sampler without noise: DAC, trim, the sampler's own and its drift."""
    scale = step_scale(parameters, temp_c)
    ctle = parameters.ctle_step_mv * scale * (codes.offset - parameters.ctle_zero_code)
    if parameters.trim_code_mv:
        trim = parameters.trim_code_mv[sampler][codes.trim(sampler)] * scale
    else:
        trim = parameters.trim_step_mv[sampler] * scale * (codes.trim(sampler) - 7.5)
    own = parameters.sampler_offset_mv[sampler] + parameters.offset_drift_mv_per_c[sampler] * (temp_c - 25.0)
    total = ctle + trim + own
    if with_input:
        total += parameters.input_offset_mv
    return total


class BitLevelSlice:
    """The analog slice as the logic sees it, one half of clk_word at a time.

    Sample n of the stream is taken at t_n = n UI + crossing + phase (+ odd_phase_error_ps on the
    odd sampler) plus jitter, so with a phase near half a UI it decides bit n.
    """

    def __init__(self, parameters, rng, pipeline=PIPELINE_HALF_WORDS):
        check(parameters)
        self.parameters = parameters
        self.rng = rng
        self.ui = parameters.unit_interval_ps
        self.crossing_ps = mean_crossing_ps(parameters)
        self.pulse_values = np.asarray(parameters.pulse_mv, dtype=float)
        self.pulse_grid = parameters.pulse_start_ps + parameters.pulse_step_ps * np.arange(self.pulse_values.size)
        self.memory_bits = math.ceil((pulse_span_ps(parameters) + 2 * self.ui) / self.ui) + 2
        latest = max(max(float(value) for value in phases) for phases in parameters.sampling_phase_ps.values())
        latest += self.crossing_ps + abs(parameters.odd_phase_error_ps) + 6 * parameters.jitter_ps_rms
        self.lookahead_bits = LANES + max(0, math.ceil((latest - parameters.pulse_start_ps) / self.ui)) + 1
        self.queue = deque([0] * pipeline)
        self.bias_rise_ns = None

    @property
    def half_word_ns(self):
        return LANES * self.ui * 1e-3

    def settled(self, codes, now_ns):
        if not codes.data_bias_en:
            self.bias_rise_ns = None
            return False
        if self.bias_rise_ns is None:
            self.bias_rise_ns = now_ns
        return now_ns - self.bias_rise_ns >= self.parameters.settle_ns

    def check_mode(self, codes):
        parameters = self.parameters
        if bool(codes.lp_mode) != bool(parameters.low_power):
            raise ValueError(f"lp_mode {codes.lp_mode} against a model of low_power={parameters.low_power}")
        if not codes.lp_mode and codes.boost != parameters.boost:
            raise ValueError(f"boost {codes.boost} against a model built at boost {parameters.boost}")

    def decide(self, pins, first, codes, temp_c):
        """Eight decisions for samples first .. first + 7, data[0] earliest."""
        parameters = self.parameters
        samples = first + np.arange(LANES)
        sampler = samples % 2
        phase = sampling_phase_ps(parameters, temp_c, codes.setting)
        t = (samples * self.ui + self.crossing_ps + phase + sampler * parameters.odd_phase_error_ps
             + self.rng.normal(0.0, parameters.jitter_ps_rms, LANES))

        if codes.cal_en:
            y = np.zeros(LANES)
        else:
            oldest = max(0, first - self.memory_bits)
            levels = hs_level(pins[oldest:first + self.lookahead_bits])
            if np.any(levels):
                self.check_mode(codes)
            # y(t) = sum_k b_k p(t - k UI), for all eight samples at once
            bits = oldest + np.arange(levels.size)
            delays = t[:, None] - bits[None, :] * self.ui
            y = np.interp(delays, self.pulse_grid, self.pulse_values, left=0.0, right=0.0) @ levels

        per_sampler = [offset_mv(parameters, codes, s, temp_c, with_input=not codes.cal_en) for s in (0, 1)]
        offsets = np.array(per_sampler)[sampler]
        noise = self.rng.normal(0.0, parameters.noise_mv_rms, LANES)
        decisions = (y + offsets + noise) > 0
        return int(np.dot(decisions, 1 << np.arange(LANES)))

    def half_word(self, pins, index, codes, temp_c):
        """data[7:0], lp_dp and lp_dn presented in half-word index, from pins up to that half-word.

        Decisions are random while the data tails are off or still settling.
        """
        now_ns = index * self.half_word_ns
        first = index * LANES
        if self.settled(codes, now_ns):
            data = self.decide(pins, first, codes, temp_c)
        else:
            data = int(self.rng.integers(0, 1 << LANES))
        self.queue.append(data)
        state = pins[first] if first < len(pins) else LP11
        return (self.queue.popleft(), *lp_levels(int(state)))
