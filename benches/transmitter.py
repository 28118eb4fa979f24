"""Bench transmitter: PRBS7 data and the forwarded DDR clock as two-leg piecewise-linear sources."""

from dataclasses import dataclass

LEG_OHMS = 50.0
LOW = 0.0
HIGH = 0.4
IDLE = 1.2
EDGE_10_90 = 100e-12


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a nonzero seven-bit state, first bit first."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be nonzero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


@dataclass(frozen=True)
class Transmitter:
    bit_rate: float = 2e9
    edge: float = EDGE_10_90
    low: float = LOW
    high: float = HIGH
    idle: float = IDLE

    @property
    def unit_interval(self):
        return 1.0 / self.bit_rate

    @property
    def ramp(self):
        # a linear ramp spends 80 % of its length between 10 and 90 %
        return self.edge / 0.8

    def bit_start(self, index, start=0.0):
        return start + index * self.unit_interval

    def _legs(self, levels, start, first_p, first_n):
        """PWL corners of both legs for one level a unit interval, with each edge centred on the boundary."""
        half = self.ramp / 2
        points_p, points_n = [(0.0, first_p)], [(0.0, first_n)]
        now_p, now_n = first_p, first_n
        for index, (level_p, level_n) in enumerate(levels):
            boundary = self.bit_start(index, start)
            if (level_p, level_n) == (now_p, now_n):
                continue
            begin = max(boundary - half, points_p[-1][0])
            points_p += [(begin, now_p), (boundary + half, level_p)]
            points_n += [(begin, now_n), (boundary + half, level_n)]
            now_p, now_n = level_p, level_n
        return points_p, points_n

    def data_legs(self, bits, start=0.0, idle_before=False):
        """Open-circuit leg voltages for a bit list; bit k is centred at start + (k + 0.5) UI."""
        levels = [(self.high, self.low) if bit else (self.low, self.high) for bit in bits]
        if idle_before:
            return self._legs(levels, start, self.idle, self.idle)
        if start < self.ramp / 2:
            return self._legs(levels[1:], start + self.unit_interval, *levels[0])
        return self._legs(levels, start, *levels[0])

    def clock_legs(self, count, start=0.0, from_middle=True, balanced=False):
        """Clock at half the bit rate whose edges fall on the data bit centres.

        The p leg rises at start + (2m + 0.5) UI. With from_middle both legs begin at the common
        mode, so an AC-coupled stage downstream starts at its running bias.
        """
        half_ui = start + self.unit_interval / 2
        levels = [(self.high, self.low) if index % 2 == 0 else (self.low, self.high) for index in range(count)]
        middle = (self.high + self.low) / 2
        first = (middle, middle) if from_middle else (self.low, self.high)
        points_p, points_n = self._legs(levels, half_ui, *first)
        if not balanced:
            return points_p, points_n
        if not from_middle or count < 2:
            raise ValueError("a balanced clock starts from the common mode and needs two levels")

        # The first step leaves the common mode in the middle of the first high phase. The started
        # clock then carries no net differential charge, which a lossy channel would otherwise
        # release over tens of ns as a drift of the far-end offset.
        shift = self.unit_interval / 2
        points_p[1:3] = [(time + shift, value) for time, value in points_p[1:3]]
        points_n[1:3] = [(time + shift, value) for time, value in points_n[1:3]]
        return points_p, points_n

    def level_at(self, points, time):
        if time <= points[0][0]:
            return points[0][1]
        for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
            if time_a <= time <= time_b:
                if time_b == time_a:
                    return value_b
                return value_a + (value_b - value_a) * (time - time_a) / (time_b - time_a)
        return points[-1][1]


def pwl_expression(points):
    """The legs' corners as a behavioural pwl() of time, six corners a line.

    An independent PWL source sets a breakpoint at every corner, after which ngspice took steps of
    about 2, 4, 8 and 16 ps (clock_lane deck at tt, design notes). The behavioural source gives the
    same voltage at every time point and sets no breakpoints, so its corners are resolved by the step
    control alone, within the decks' 20 to 25 ps step cap.
    """
    if len(points) < 2:
        raise ValueError("a pwl leg needs two corners at least")
    # Rounding keeps the order, so corners out of order also print out of order.
    printed = [float(f"{time:.6g}") for time, _ in points]
    if any(later <= earlier for earlier, later in zip(printed, printed[1:])):
        raise ValueError("the corners of a pwl leg must print at rising times")
    pairs = [f"{time:.6g}, {value:.6g}" for time, value in points]
    lines = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "v = pwl(time, " + ",\n+ ".join(lines) + ")"


def source_lines(name, node_p, node_n, legs, ohms=LEG_OHMS):
    """Two behavioural pwl sources behind their own leg resistors, with the resistors in the deck."""
    points_p, points_n = legs
    return [
        f"b{name}p {name}_open_p 0 {pwl_expression(points_p)}",
        f"b{name}n {name}_open_n 0 {pwl_expression(points_n)}",
        f"r{name}p {name}_open_p {node_p} {ohms:g}",
        f"r{name}n {name}_open_n {node_n} {ohms:g}",
    ]
