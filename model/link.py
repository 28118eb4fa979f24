"""Transmitter, channel and front end in the frequency domain, and the pulse at the sampler inputs."""

import numpy as np
import skrf as rf

from model import channel
from model.statistical import Pulse

# bench transmitter: 50 ohm legs, open-circuit legs of 0 and 0.4 V, so a bit of +1 or -1 is a
# differential step of 0.4 V either side of zero
SOURCE_LEG_OHMS = channel.LEG_IMPEDANCE
BIT_AMPLITUDE_V = 0.4
EDGE_10_90_PS = 100.0

PULSE_STEP_PS = 1.0
PULSE_SPAN_PS = 200000.0
PULSE_LEAD_PS = 500.0
# Samples are kept from the first to the last above this fraction of the peak. The skin and
# dielectric loss leave a tail that falls only as about 1/t (0.1 % of the peak at 30 ns), so the FFT
# runs over 200 ns and the kept pulse ends near 30 ns.
PULSE_FLOOR = 1e-3
# the channel has removed everything above this frequency (91 dB at 20 GHz), and the AC run stops there
HIGHEST_FREQUENCY = 2e10
LOWEST_FREQUENCY = 1e6

INPUT_NOISE_MV_RMS = 1.0
NOISE_POINTS = 2001


class LinkError(ValueError):
    pass


def interpolate_gain(front_end, frequencies):
    """Front-end gain at any frequency: log-magnitude on log frequency and phase linear in frequency.

    Below the first AC point the first point holds; above HIGHEST_FREQUENCY the gain is zero.
    """
    frequencies = np.asarray(frequencies, float)
    known = np.asarray(front_end.frequency, float)
    gain = np.asarray(front_end.gain, complex)
    if known[0] > LOWEST_FREQUENCY * 1.01 or known[-1] < HIGHEST_FREQUENCY * 0.99:
        raise LinkError("the front-end AC run does not span 1 MHz to 20 GHz")
    if np.any(np.abs(gain) == 0):
        raise LinkError("the front-end gain is zero at some frequency")
    clipped = np.clip(frequencies, known[0], known[-1])
    magnitude = np.exp(np.interp(np.log(clipped), np.log(known), np.log(np.abs(gain))))
    phase = np.interp(clipped, known, np.unwrap(np.angle(gain)))
    # at and near DC the gain is taken as real, with the sign of the lowest point
    phase = np.where(frequencies < known[0], np.round(phase[0] / np.pi) * np.pi, phase)
    result = magnitude * np.exp(1j * phase)
    return np.where(frequencies > HIGHEST_FREQUENCY, 0.0, result)


def interpolate_impedance(front_end, frequencies):
    known = np.asarray(front_end.frequency, float)
    clipped = np.clip(np.asarray(frequencies, float), known[0], known[-1])
    impedance = np.asarray(front_end.impedance, complex)
    return np.interp(np.log(clipped), np.log(known), impedance.real) + 1j * np.interp(
        np.log(clipped), np.log(known), impedance.imag)


def pins_transfer(frequencies, impedance, lines=channel.CHANNEL):
    """Differential pin voltage over the open-circuit differential source voltage.

    In the odd mode each leg is the channel's two-port from a 50 ohm source into half the
    differential input impedance: V_load / V_source = Z_L / (A Z_L + B + C Z_S Z_L + D Z_S).
    """
    frequencies = np.asarray(frequencies, float)
    if np.any(frequencies <= 0):
        raise LinkError("the channel needs frequencies above zero")
    network = channel.channel_network(rf.Frequency.from_f(frequencies, unit="Hz"), lines, "odd")
    abcd = network.a
    load = np.asarray(impedance, complex) / 2
    source = SOURCE_LEG_OHMS
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return load / (a * load + b + c * source * load + d * source)


def link_transfer(front_end, frequencies, lines=channel.CHANNEL):
    """CTLE output over open-circuit source voltage, differential, with DC taken at LOWEST_FREQUENCY."""
    frequencies = np.asarray(frequencies, float)
    inside = frequencies <= HIGHEST_FREQUENCY
    evaluated = np.maximum(frequencies[inside], LOWEST_FREQUENCY)
    pins = np.zeros(frequencies.size, complex)
    pins[inside] = pins_transfer(evaluated, interpolate_impedance(front_end, evaluated), lines)
    pins = np.where(frequencies == 0, pins.real, pins)
    return pins * interpolate_gain(front_end, frequencies)


def source_pulse(times_ps, unit_ps, edge_ps=EDGE_10_90_PS):
    """Open-circuit differential volts of one +1 bit, edges centred on 0 and one UI."""
    ramp = edge_ps / 0.8
    return BIT_AMPLITUDE_V * channel.trapezoid(np.asarray(times_ps) * 1e-12, unit_ps * 1e-12, edge_ps * 1e-12,
                                               -ramp / 2 * 1e-12)


def pulse_response(front_end, bit_rate, lines=channel.CHANNEL, step_ps=PULSE_STEP_PS, span_ps=PULSE_SPAN_PS):
    """Pulse at the sampler inputs in mV, t from the launch of the bit, trimmed to PULSE_FLOOR of its peak."""
    unit_ps = 1e12 / bit_rate
    count = int(round(span_ps / step_ps))
    times = -PULSE_LEAD_PS + step_ps * np.arange(count)
    spectrum = np.fft.rfft(source_pulse(times, unit_ps))
    frequencies = np.fft.rfftfreq(count, step_ps * 1e-12)
    response = 1e3 * np.fft.irfft(spectrum * link_transfer(front_end, frequencies, lines), count)

    peak = np.max(np.abs(response))
    above = np.nonzero(np.abs(response) >= PULSE_FLOOR * peak)[0]
    if response[np.argmax(np.abs(response))] <= 0:
        raise LinkError("the pulse at the sampler inputs is inverted")
    if above[0] < 2 or np.max(np.abs(response[-count // 10:])) > PULSE_FLOOR * peak / 3:
        raise LinkError("the pulse does not die out inside its span, so it wraps around")
    first, last = above[0] - 1, above[-1] + 1
    return Pulse(float(times[first]), step_ps, response[first:last + 1])


def noise_gain(front_end, bit_rate):
    """rms gain of the front end from DC to the Nyquist frequency, for white noise at the pins."""
    frequencies = np.linspace(0.0, bit_rate / 2, NOISE_POINTS)
    return float(np.sqrt(np.mean(np.abs(interpolate_gain(front_end, frequencies)) ** 2)))


def noise_at_sampler(front_end, bit_rate, input_mv=INPUT_NOISE_MV_RMS):
    return input_mv * noise_gain(front_end, bit_rate)
