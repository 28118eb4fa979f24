"""Statistical eye of a pulse response with Gaussian noise and Gaussian sampling jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import ndtr

TARGET_BER = 1e-12
# Q at which one Gaussian tail holds 1e-12
Q_TARGET = 7.034

JITTER_SPAN_SIGMA = 10.0
VOLTAGE_STEP_MV = 0.1


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    """Pulse response p(t) in mV, sampled at start_ps + index * step_ps."""

    start_ps: float
    step_ps: float
    values_mv: np.ndarray

    def __post_init__(self):
        values = np.asarray(self.values_mv, float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise EyeError("a pulse needs at least two finite samples")
        if not self.step_ps > 0:
            raise EyeError(f"pulse step {self.step_ps} ps is not positive")
        object.__setattr__(self, "values_mv", values)

    def at(self, times_ps):
        """p(t), zero outside the stored span."""
        return np.interp(times_ps, self.start_ps + self.step_ps * np.arange(self.values_mv.size),
                         self.values_mv, left=0.0, right=0.0)

    @property
    def centre_ps(self):
        """Middle of the main lobe at half its height, where the eye is centred.

        The peak itself sits early in the flat top of a slow pulse, which would cut the eye off
        at the end of the UI.
        """
        values = self.values_mv
        peak = int(np.argmax(values))
        half = values[peak] / 2
        first = peak
        while first > 0 and values[first - 1] >= half:
            first -= 1
        last = peak
        while last < values.size - 1 and values[last + 1] >= half:
            last += 1
        rise = first - (values[first] - half) / (values[first] - values[first - 1]) if first > 0 else first
        fall = last + (values[last] - half) / (values[last] - values[last + 1]) if last < values.size - 1 else last
        return self.start_ps + self.step_ps * (rise + fall) / 2


@dataclass(frozen=True)
class Eye:
    """Bit error ratio over one UI of sampling phase and a grid of decision thresholds."""

    unit_ps: float
    phases_ps: np.ndarray
    thresholds_mv: np.ndarray
    ber: np.ndarray
    main_mv: np.ndarray
    isi_mv: np.ndarray

    def threshold_column(self, threshold_mv=0.0):
        return np.array([np.interp(threshold_mv, self.thresholds_mv, row) for row in self.ber])

    def width_ui(self, threshold_mv=0.0, target=TARGET_BER):
        """Widest opening in phase at the threshold, in UI."""
        step = self.phases_ps[1] - self.phases_ps[0]
        return opening(self.threshold_column(threshold_mv), target)[0] * step / self.unit_ps

    def centre_ps(self, threshold_mv=0.0, target=TARGET_BER):
        """Phase in the middle of the widest opening, from the pulse peak; the least error ratio when closed."""
        column = self.threshold_column(threshold_mv)
        step = self.phases_ps[1] - self.phases_ps[0]
        length, start = opening(column, target)
        if length == 0:
            return float(self.phases_ps[int(np.argmin(column))])
        return float(self.phases_ps[0] + (start + length / 2) * step)

    def height_mv(self, target=TARGET_BER):
        """Largest opening in threshold at any phase, zero when closed."""
        step = self.thresholds_mv[1] - self.thresholds_mv[0]
        return max(opening(row, target)[0] for row in self.ber) * step

    @property
    def inner_height_mv(self):
        """Worst-case inner eye without noise or jitter at the best phase, 2 (c0 - sum |ck|)."""
        return float(np.max(2 * (self.main_mv - self.isi_mv)))


def opening(ratios, target):
    """Length in grid steps, and start, of the longest run of ratios at or under target.

    Each end is placed where log10 of the ratio crosses log10 of the target between grid points.
    """
    ratios = np.asarray(ratios, float)
    size = ratios.size
    inside = ratios <= target
    if not inside.any():
        return 0.0, 0.0
    if inside.all():
        return float(size), 0.0
    logs = np.log10(np.maximum(ratios, 1e-300))
    level = np.log10(target)
    best, best_start = 0.0, 0.0
    index = 0
    while index < size:
        if not inside[index]:
            index += 1
            continue
        begin = index
        while index < size and inside[index]:
            index += 1
        length, start = float(index - 1 - begin), float(begin)
        if begin > 0:
            before, at = logs[begin - 1], logs[begin]
            reach = (level - at) / (before - at)
            length += reach
            start -= reach
        if index < size:
            at, after = logs[index - 1], logs[index]
            length += (level - at) / (after - at)
        if length > best:
            best, best_start = length, start
    return best, best_start


def cursors(pulse, unit_ps, phase_ps):
    """Main cursor at the lobe centre plus phase, and every other cursor a whole UI away inside the pulse."""
    last = pulse.start_ps + pulse.step_ps * (pulse.values_mv.size - 1)
    centre = pulse.centre_ps + phase_ps
    before = int(np.floor((centre - pulse.start_ps) / unit_ps))
    after = int(np.floor((last - centre) / unit_ps))
    offsets = np.arange(-before, after + 1)
    values = pulse.at(centre + offsets * unit_ps)
    main = values[offsets == 0][0]
    return main, values[offsets != 0]


def isi_distribution(others, grid_mv):
    """Probability of sum(b_k c_k) over equiprobable b_k = +1 or -1, on an evenly spaced grid.

    Each cursor splits its weight between the two grid points either side of +c and -c, so the
    mean and the total stay exact.
    """
    step = grid_mv[1] - grid_mv[0]
    size = grid_mv.size
    density = np.zeros(size)
    density[np.argmin(np.abs(grid_mv))] = 1.0
    for cursor in others:
        shifted = np.zeros(size)
        for sign in (1.0, -1.0):
            bins = sign * cursor / step
            whole = int(np.floor(bins))
            fraction = bins - whole
            for shift, weight in ((whole, 1.0 - fraction), (whole + 1, fraction)):
                if weight == 0.0:
                    continue
                if abs(shift) >= size:
                    raise EyeError("the ISI grid is too narrow for the cursors")
                if shift >= 0:
                    shifted[shift:] += 0.5 * weight * density[:size - shift]
                else:
                    shifted[:shift] += 0.5 * weight * density[-shift:]
        density = shifted
    return density


def noise_masses(step_mv, noise_mv):
    """Probability of a Gaussian of the given rms in each grid bin, out to JITTER_SPAN_SIGMA."""
    if noise_mv <= 0:
        return np.array([1.0])
    reach = int(np.ceil(JITTER_SPAN_SIGMA * noise_mv / step_mv))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step_mv / noise_mv
    masses = np.diff(ndtr(edges))
    return masses / masses.sum()


def lower_tail(density, grid_mv, noise_mv):
    """P(X + n < x) at every grid point, with X on the grid and n Gaussian."""
    step = grid_mv[1] - grid_mv[0]
    noisy = np.clip(fftconvolve(density, noise_masses(step, noise_mv), mode="same"), 0.0, None)
    # the cumulative sum runs from the left, so values near 1e-12 keep their precision
    return np.cumsum(noisy) - 0.5 * noisy


def jitter_weights(step_ps, jitter_ps):
    """Probability mass of a Gaussian sampling offset in each phase bin, out to JITTER_SPAN_SIGMA."""
    if jitter_ps <= 0:
        return np.array([0]), np.array([1.0])
    reach = int(np.ceil(JITTER_SPAN_SIGMA * jitter_ps / step_ps))
    shifts = np.arange(-reach, reach + 1)
    edges = (np.arange(-reach, reach + 2) - 0.5) * step_ps / jitter_ps
    weights = np.diff(ndtr(edges))
    return shifts, weights / weights.sum()


def statistical_eye(pulse, unit_ps, noise_mv, jitter_ps, phase_step_ps=1.0, voltage_step_mv=VOLTAGE_STEP_MV,
                    thresholds_mv=None):
    """Error ratio over phase and threshold for random NRZ data.

    At phase t the sample is c0(t) + sum b_k c_k(t) + n. A one fails below the threshold v and a zero
    above it, each half the time. Jitter moves the sampling instant, so the ratio at t is the mean
    of the ratio at t + d over the Gaussian d.
    """
    if noise_mv < 0 or jitter_ps < 0:
        raise EyeError("noise and jitter must not be negative")
    count = int(round(unit_ps / phase_step_ps))
    if count < 8 or abs(count * phase_step_ps - unit_ps) > 1e-6 * unit_ps:
        raise EyeError(f"phase step {phase_step_ps} ps does not divide the {unit_ps} ps UI")
    # the phases run past the UI by the jitter's reach, because a sample pulled over the edge of the
    # UI still decides the same bit, so the eye is not periodic under jitter
    shifts, weights = jitter_weights(phase_step_ps, jitter_ps)
    margin = int(np.max(np.abs(shifts)))
    phases = (np.arange(-margin, count + margin) - count // 2) * phase_step_ps
    mains, others = zip(*(cursors(pulse, unit_ps, phase) for phase in phases))
    mains = np.array(mains)
    spread = np.array([np.sum(np.abs(row)) for row in others])
    if np.max(mains) <= 0:
        raise EyeError("the pulse has no positive main cursor")

    # the grid holds the ISI, the noise tails and every threshold less or more than the main cursor
    top = np.max(np.abs(mains)) + np.max(spread) + Q_TARGET * noise_mv + 1.0
    if thresholds_mv is None:
        thresholds_mv = np.arange(-np.ceil(top), np.ceil(top) + 0.125, 0.25)
    thresholds = np.asarray(thresholds_mv, float)
    reach = np.max(np.abs(thresholds)) + np.max(np.abs(mains)) + JITTER_SPAN_SIGMA * noise_mv + 4 * voltage_step_mv
    half = int(np.ceil(reach / voltage_step_mv))
    grid = np.arange(-half, half + 1) * voltage_step_mv

    # a one fails below v and a zero above it, and the ISI is symmetric, so P(X > L) = P(X < -L)
    ber = np.empty((phases.size, thresholds.size))
    for index, (main, row) in enumerate(zip(mains, others)):
        below = lower_tail(isi_distribution(row, grid), grid, noise_mv)
        ones_low = np.interp(thresholds - main, grid, below, left=0.0, right=1.0)
        zeros_high = np.interp(-thresholds - main, grid, below, left=0.0, right=1.0)
        ber[index] = 0.5 * (ones_low + zeros_high)

    jittered = np.zeros((count, thresholds.size))
    for shift, weight in zip(shifts, weights):
        jittered += weight * ber[margin + shift:margin + shift + count]
    kept = slice(margin, margin + count)
    return Eye(unit_ps, phases[kept], thresholds, jittered, mains[kept], spread[kept])
