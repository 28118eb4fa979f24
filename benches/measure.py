"""Lane measurements: received words against the sent PRBS, inner eye height and energy per bit."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

WORD_BITS = 8


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    errors: int
    bits: int
    latency: int


@dataclass(frozen=True)
class Eye:
    height: float
    lag: int
    phase: float


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path} is missing or empty")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path} has no header line with time first")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from error
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has {len(rows)} rows, or rows of the wrong length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a value that is not finite, or time that does not rise")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, direction=0):
    """Times at which values cross level, interpolated; direction +1 rising, -1 falling, 0 both."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def read_words(time, data, clock, level):
    """Sample the data lines at every edge of the word clock; returns the read times and one bit row a read."""
    if len(data) != WORD_BITS:
        raise MeasureError(f"expected {WORD_BITS} data lines, got {len(data)}")
    times = crossings(time, clock, level)
    if len(times) == 0:
        raise MeasureError("the word clock never crossed its threshold")
    bits = np.array([np.interp(times, time, line) > level for line in data], dtype=int).T
    return times, bits


def stream(read_times, words, unit_interval, tolerance=0.25):
    """Flatten words in time order, data0 first, after checking that reads come exactly one word apart."""
    read_times = np.asarray(read_times, float)
    if len(read_times) < 2:
        raise MeasureError("fewer than two words were read")
    spacing = np.diff(read_times) / (WORD_BITS * unit_interval)
    if np.any(np.abs(spacing - 1) > tolerance):
        worst = spacing[np.argmax(np.abs(spacing - 1))]
        raise MeasureError(f"word reads are {worst:.3f} words apart somewhere, so the word clock slipped or a read is missing")
    return np.asarray(words, dtype=int).reshape(-1)


def mean_phase(times, unit, least=1):
    """Circular mean of times modulo unit, in [0, unit)."""
    times = np.asarray(times, float)
    if times.size < least:
        raise MeasureError(f"{times.size} edges are too few for a mean phase")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / unit)))
    return float(np.mod(angle / (2 * np.pi) * unit, unit))


def mean_crossing(time, values, unit, after=0.0):
    """Mean zero crossing modulo unit after a given time.

    A residual offset moves rising and falling crossings apart, so each direction is averaged on its
    own and the two means are averaged, which holds for unequal counts of each too.
    """
    means = []
    for direction in (+1, -1):
        found = crossings(time, values, 0.0, direction)
        means.append(mean_phase(found[found > after], unit, least=2))
    return mean_phase(np.array(means), unit)


def compare_bits(sent, received, first_index, latencies, valid_from=0):
    """Errors at the best latency, where received[k] is compared with sent[first_index + k - latency].

    Only positions that fall in sent[valid_from:] for every latency searched are compared, so the
    bit count is the same for every latency and the search cannot win by comparing fewer bits.
    """
    sent, received = np.asarray(sent, dtype=int), np.asarray(received, dtype=int)
    latencies = list(latencies)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise MeasureError(f"the {name} bits are empty or not all 0 and 1")
    if not latencies:
        raise MeasureError("no latency to search")
    positions = np.arange(received.size)
    earliest = first_index + positions - max(latencies)
    latest = first_index + positions - min(latencies)
    compared = positions[(earliest >= valid_from) & (latest < sent.size)]
    if compared.size == 0:
        raise MeasureError("no received bit lies inside the sent window at every latency searched")
    best = None
    for latency in latencies:
        errors = int(np.count_nonzero(received[compared] != sent[first_index + compared - latency]))
        if best is None or errors < best.errors:
            best = Comparison(errors, int(compared.size), latency)
    return best


def inner_height(samples, bits):
    """Lowest sample of a one less the highest sample of a zero; negative when the eye is closed."""
    samples, bits = np.asarray(samples, float), np.asarray(bits, dtype=int)
    if samples.shape != bits.shape or not np.all(np.isfinite(samples)):
        raise MeasureError("samples and bits differ in length, or a sample is not finite")
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye(time, differential, sent, indices, bit_time, unit_interval, lags, phases):
    """Inner eye height at the best lag and phase.

    Bit k is sampled at bit_time(k) + lag UI + phase, so lag takes up the path delay in whole bits
    and phase searches one UI.
    """
    time, differential = np.asarray(time, float), np.asarray(differential, float)
    sent, indices = np.asarray(sent, dtype=int), np.asarray(indices, dtype=int)
    bits = sent[indices]
    base = np.array([bit_time(index) for index in indices])
    best = None
    for lag in lags:
        for phase in phases:
            instants = base + lag * unit_interval + phase
            if instants[0] < time[0] or instants[-1] > time[-1]:
                continue
            height = inner_height(np.interp(instants, time, differential), bits)
            if best is None or height > best.height:
                best = Eye(height, int(lag), float(phase))
    if best is None:
        raise MeasureError("no lag and phase searched keeps every sample inside the run")
    return best


def energy_per_bit(time, charge, vdd, bit_rate, start, stop, extra_current=0.0):
    """Energy a bit in joules from the charge drawn from vdd (rising while current flows into the circuit)."""
    time, charge = np.asarray(time, float), np.asarray(charge, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    current = (np.interp(stop, time, charge) - np.interp(start, time, charge)) / (stop - start) + extra_current
    if current <= 0:
        raise MeasureError(f"average supply current {current:g} A is not positive, so its sign is wrong")
    return float(current * vdd / bit_rate)
