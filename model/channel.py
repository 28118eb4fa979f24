import numpy as np
import skrf as rf
from dataclasses import dataclass
from skrf.media import DistributedCircuit

REFERENCE_FREQUENCY = 1e9
DIELECTRIC_BAND = (1e3, 1e12)
LEG_IMPEDANCE = 50.0


@dataclass(frozen=True)
class Line:
    """Per-leg constants of one edge-coupled pair over its ground plane, per metre.

    Capacitances and the loss tangent are the values at REFERENCE_FREQUENCY.
    """

    name: str
    length: float
    inductance: float
    mutual_inductance: float
    ground_capacitance: float
    coupling_capacitance: float
    resistance: float
    skin_coefficient: float
    loss_tangent: float

    def __post_init__(self):
        for field, value in vars(self).items():
            if field != "name" and not (np.isfinite(value) and value >= 0):
                raise ValueError(f"{self.name}: {field} = {value!r} is not a finite non-negative number")
        if self.length <= 0 or self.mutual_inductance >= self.inductance or self.ground_capacitance <= 0:
            raise ValueError(f"{self.name}: length, inductance or capacitance out of range")

    @property
    def odd_inductance(self):
        return self.inductance - self.mutual_inductance

    @property
    def odd_capacitance(self):
        return self.ground_capacitance + 2 * self.coupling_capacitance

    @property
    def even_inductance(self):
        return self.inductance + self.mutual_inductance

    @property
    def even_capacitance(self):
        return self.ground_capacitance

    @property
    def odd_impedance(self):
        return np.sqrt(self.odd_inductance / self.odd_capacitance)

    @property
    def even_impedance(self):
        return np.sqrt(self.even_inductance / self.even_capacitance)

    @property
    def delay(self):
        return self.length * np.sqrt(self.odd_inductance * self.odd_capacitance)

    def mode(self, name):
        """Inductance and capacitance per metre of the odd or even mode."""
        if name == "odd":
            return self.odd_inductance, self.odd_capacitance
        if name == "even":
            return self.even_inductance, self.even_capacitance
        raise ValueError(f"mode must be odd or even, not {name!r}")


# 40 um x 9 um copper on adhesive polyimide, length set for 14.0 dB at 1 GHz
FLEX = Line(
    name="flex",
    length=0.4145,
    inductance=320e-9,
    mutual_inductance=40e-9,
    ground_capacitance=95e-12,
    coupling_capacitance=10e-12,
    resistance=48.0,
    skin_coefficient=6.6e-3,
    loss_tangent=0.018,
)

# 100 um x 35 um copper microstrip on FR-4
BOARD = Line(
    name="board",
    length=0.300,
    inductance=340e-9,
    mutual_inductance=40e-9,
    ground_capacitance=100e-12,
    coupling_capacitance=10e-12,
    resistance=5.0,
    skin_coefficient=3.5e-3,
    loss_tangent=0.020,
)

CHANNEL = (FLEX, BOARD)


def skin_impedance(line, frequency):
    """Internal impedance of the conductor, Rs*sqrt(f) in both its resistance and its reactance."""
    return (1 + 1j) * line.skin_coefficient * np.sqrt(np.asarray(frequency, dtype=float))


def dielectric_response(line, frequency):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, normalised to 1 at REFERENCE_FREQUENCY.

    The imaginary part gives G(f) = 2*pi*f*C*tan(delta) with a nearly constant
    tan(delta) across DIELECTRIC_BAND, and the real part falls slowly with frequency
    as causality requires.
    """
    low, high = DIELECTRIC_BAND
    frequency = np.asarray(frequency, dtype=float)

    def logarithm(f):
        return np.log((high + 1j * f) / (low + 1j * f)) / np.log(high / low)

    reference = logarithm(REFERENCE_FREQUENCY)
    spread = line.loss_tangent / -reference.imag
    optical = 1 - spread * reference.real
    return optical + spread * logarithm(frequency)


def mode_constants(line, frequency, mode="odd"):
    """R, L, G, C per metre of one mode at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    external_inductance, static_capacitance = line.mode(mode)
    skin = skin_impedance(line, frequency)
    capacitance = static_capacitance * dielectric_response(line, frequency)

    resistance = line.resistance + skin.real
    inductance = external_inductance + skin.imag / omega
    conductance = -omega * capacitance.imag
    return resistance, inductance, conductance, capacitance.real


def line_network(line, frequency, mode="odd"):
    """One mode of one line as a two-port referred to 50 ohm per leg.

    The odd mode between 50 ohm legs is the differential mode at 100 ohm, and the
    even mode is the common mode at 25 ohm.
    """
    if np.any(frequency.f <= 0):
        raise ValueError("frequencies must be above zero")
    resistance, inductance, conductance, capacitance = mode_constants(line, frequency.f, mode)
    media = DistributedCircuit(frequency, z0_port=LEG_IMPEDANCE, R=resistance, L=inductance,
                               G=conductance, C=capacitance)
    return media.line(line.length, "m", name=f"{line.name}_{mode}")


def channel_network(frequency, lines=CHANNEL, mode="odd"):
    """Flex followed by board trace in one mode."""
    network = line_network(lines[0], frequency, mode)
    for line in lines[1:]:
        network = network ** line_network(line, frequency, mode)
    network.name = f"channel_{mode}"
    return network


def sdd21(frequencies, lines=CHANNEL):
    frequency = rf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    return channel_network(frequency, lines, "odd").s[:, 1, 0]


def scc21(frequencies, lines=CHANNEL):
    frequency = rf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    return channel_network(frequency, lines, "even").s[:, 1, 0]


def insertion_loss_db(frequencies, lines=CHANNEL):
    return -20 * np.log10(np.abs(sdd21(frequencies, lines)))


def trapezoid(times, width, edge, start=0.0):
    """Unit pulse with linear edges, width at half height and 10-90 % edge time."""
    ramp = edge / 0.8
    times = np.asarray(times, dtype=float)
    rise = np.clip((times - start) / ramp, 0, 1)
    fall = np.clip((times - start - width) / ramp, 0, 1)
    return rise - fall


def pulse_response(width, edge, step=2.5e-12, span=40e-9, lines=CHANNEL, amplitude=1.0, transfer=None):
    """Differential far-end voltage for a pulse of open-circuit amplitude from a matched source.

    The source and load are 50 ohm per leg. transfer, if given, replaces the
    channel's Sdd21 as a function of frequency. The period of the FFT is span,
    which must hold the whole tail.
    """
    count = int(round(span / step))
    if count < 16 or count % 2:
        raise ValueError("span must hold an even number of steps")
    times = np.arange(count) * step
    source = amplitude * trapezoid(times, width, edge)

    frequencies = np.fft.rfftfreq(count, step)
    response = np.empty(frequencies.size, dtype=complex)
    if transfer is None:
        response[1:] = sdd21(frequencies[1:], lines)
        response[0] = dc_gain(lines)
    else:
        response[:] = transfer(frequencies)

    far_end = np.fft.irfft(np.fft.rfft(source) * response / 2, count)
    return times, far_end


def dc_gain(lines=CHANNEL):
    series = sum(line.resistance * line.length for line in lines)
    return 2 * LEG_IMPEDANCE / (2 * LEG_IMPEDANCE + series)
