"""Clock delay line and clock-to-data latency, from the pins of both lanes, for every delay code."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import ngspice  # noqa: E402
from lane import BIAS_CURRENT, BOOST, CTLE_OFFSET, PORTS, SEED, STDCELLS, TRIM_EVEN, TRIM_ODD  # noqa: E402
from transmitter import Transmitter, prbs7, source_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK_LANE = "spice/rx_clock_lane.spice"
CHANNEL = "spice/channel.spice"
CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_input_stage", "rx_ctle", "rx_sampler", "rx_demux", "rx_cml_limiter",
         "rx_cml2cmos", "rx_clock_delay"]
CODES = range(8)

# Each code holds for a few clock periods after a settling time that covers the channel's 4.3 ns
# flight, the AC coupling of rx_cml2cmos and the turn-on of the bias mirrors. Only the last periods
# of each code are measured.
SETTLE_PERIODS = 13
PERIODS_PER_CODE = 5
MEASURED_PERIODS = 3

# steady edges of one code agree to well under a picosecond, so a wider spread means a bad pairing
SPREAD_LIMIT = 5e-12

# The time step is capped at 20 ps to hold both modes within 5 CPU minutes a corner with the demux on
# the clocks. Against a 5 ps cap at tt every latency reads about 3 ps late and the steps agree within 0.5 ps.
MAX_STEP = 20e-12


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mode:
    low_power: bool

    @property
    def bit_rate(self):
        return 1e9 if self.low_power else 2e9

    @property
    def period(self):
        return 2.0 / self.bit_rate

    @property
    def unit_interval(self):
        return 1.0 / self.bit_rate

    def code_start(self, code):
        return (SETTLE_PERIODS + PERIODS_PER_CODE * code) * self.period

    def window(self, code):
        stop = self.code_start(code + 1)
        return stop - MEASURED_PERIODS * self.period, stop

    @property
    def stop_time(self):
        return self.code_start(len(CODES))

    @property
    def prefix(self):
        return "lp_" if self.low_power else ""


def edge_delay(starts, ends, period, spread_limit=SPREAD_LIMIT):
    """Median time from each start edge to the first end edge after it.

    Fails when no edge pairs up, when the pairs disagree, or when the delay comes within a tenth of
    a period of a whole period, where the pairing is ambiguous.
    """
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    if not delays:
        raise MeasureError("no end edge follows a start edge")
    delays = np.array(delays)
    if np.ptp(delays) > spread_limit:
        raise MeasureError(f"edge delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    delay = float(np.median(delays))
    if delay > 0.9 * period:
        raise MeasureError(f"delay {delay * 1e12:.0f} ps is too close to the {period * 1e12:.0f} ps period to pair edges")
    return delay


def in_window(times, window):
    times = np.asarray(times, float)
    return times[(times >= window[0]) & (times < window[1])]


def code_latencies(table, mode, vdd):
    """Pin to sampler clock latency of each code, through the CML output of rx_cml2cmos."""
    time = table["time"]
    pin = measure.crossings(time, table["clock_pin"], 0.0, +1)
    cmos = measure.crossings(time, table["clock_cmos"], 0.0, +1)
    clk = measure.crossings(time, table["clk"], vdd / 2, +1)
    latencies = []
    for code in CODES:
        window = mode.window(code)
        front = edge_delay(in_window(pin, window), cmos, mode.period)
        line = edge_delay(in_window(cmos, window), clk, mode.period)
        latencies.append(front + line)
    return np.array(latencies)


def skew(table, mode, vdd):
    """Worst time between opposite edges of clk and clkb, over every code."""
    time = table["time"]
    level = vdd / 2
    clk_rise = measure.crossings(time, table["clk"], level, +1)
    clk_fall = measure.crossings(time, table["clk"], level, -1)
    clkb_rise = measure.crossings(time, table["clkb"], level, +1)
    clkb_fall = measure.crossings(time, table["clkb"], level, -1)
    worst = 0.0
    for code in CODES:
        window = mode.window(code)
        for edges, others in ((clk_rise, clkb_fall), (clk_fall, clkb_rise)):
            edges = in_window(edges, window)
            if not edges.size or not len(others):
                raise MeasureError(f"no clock edges at code {code}")
            gaps = [np.min(np.abs(np.asarray(others) - edge)) for edge in edges]
            worst = max(worst, float(np.median(gaps)))
    return worst


def shortest_pulse(table, vdd, start):
    """Least high or low time of clk and clkb after start, code changes included."""
    time = table["time"]
    shortest = np.inf
    for name in ("clk", "clkb"):
        edges = measure.crossings(time, table[name], vdd / 2, 0)
        edges = edges[edges > start]
        if edges.size < 3:
            raise MeasureError(f"{name} has fewer than three edges after {start * 1e9:.1f} ns")
        shortest = min(shortest, float(np.min(np.diff(edges))))
    return shortest


def mean_phase(times, unit, least=4):
    """Circular mean of times modulo unit, in [0, unit)."""
    times = np.asarray(times, float)
    if times.size < least:
        raise MeasureError(f"{times.size} edges are too few for a mean phase")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / unit)))
    return float(np.mod(angle / (2 * np.pi) * unit, unit))


def data_latency(table, mode):
    """Pin to CTLE output delay of the mean PRBS crossing, wrapped into half a UI either side."""
    time, unit = table["time"], mode.unit_interval
    after = mode.code_start(0)
    pin = measure.crossings(time, table["data_pin"], 0.0)
    ctle = measure.crossings(time, table["ctle"], 0.0)
    delay = mean_phase(ctle[ctle > after], unit) - mean_phase(pin[pin > after], unit)
    return float(np.mod(delay + unit / 2, unit) - unit / 2)


def sample_phases(table, mode, vdd):
    """Rising edges of clk and clkb after the mean CTLE crossing, modulo one UI, for each code."""
    time, unit = table["time"], mode.unit_interval
    ctle = measure.crossings(time, table["ctle"], 0.0)
    crossing = mean_phase(ctle[ctle > mode.code_start(0)], unit)
    edges = np.concatenate([measure.crossings(time, table["clk"], vdd / 2, +1),
                            measure.crossings(time, table["clkb"], vdd / 2, +1)])
    return np.array([mean_phase(in_window(edges, mode.window(code)) - crossing, unit) for code in CODES])


def line_figures(latencies):
    """Largest step, smallest step and range of latencies listed by code."""
    latencies = np.asarray(latencies, float)
    if latencies.size != len(CODES) or not np.all(np.isfinite(latencies)):
        raise MeasureError(f"expected {len(CODES)} finite latencies, got {latencies}")
    steps = np.diff(latencies)
    return float(steps.max()), float(steps.min()), float(latencies[-1] - latencies[0])


def best_code(phases, unit):
    """Code whose sampling edge lies closest to the eye centre, half a UI after the mean crossing; the lower code wins a tie."""
    error = np.abs(np.asarray(phases, float) - unit / 2)
    if error.size != len(CODES) or not np.all(np.isfinite(error)):
        raise MeasureError("sampling phases missing for some codes")
    # rounded to 1 fs, so that equal distances tie exactly
    return int(np.argmin(np.round(error, 15)))


def code_levels(mode):
    """PWL text of each delay bit, stepping through the codes in order."""
    ramp = 50e-12
    waves = {}
    for bit in range(3):
        points = [(0.0, 0.0)]
        for code in CODES:
            level = (code >> bit) & 1
            if code and level != ((code - 1) >> bit) & 1:
                start = mode.code_start(code)
                points += [(start, 1 - level), (start + ramp, level)]
        points.append((mode.stop_time, points[-1][1]))
        waves[f"delay{bit}"] = " ".join(f"{time:.6g} {{vdd*{value}}}" for time, value in points)
    return waves


def data_bits(mode):
    """The lane's PRBS7, so that the CTLE crossings carry the same ISI as in the lane."""
    return prbs7(int(round(mode.stop_time * mode.bit_rate)) + 2, SEED)


def check_netlist(path):
    """Every cell of both lanes up to the demux, with its interface ports; returns whether stdcells must be loaded."""
    return ngspice.check_netlist(path, {cell: PORTS[cell] for cell in CELLS})


def deck(mode, environment):
    transmitter = Transmitter(bit_rate=mode.bit_rate)
    boost = 0 if mode.low_power else BOOST
    levels = {"enable": 1, "data_bias_en": 1, "term_en": 1, "cal_en": 0, "lp_mode": int(mode.low_power)}
    levels |= {f"boost{index}": (boost >> index) & 1 for index in range(2)}
    levels |= {f"offset{index}": (CTLE_OFFSET >> index) & 1 for index in range(5)}
    levels |= {f"trim_even{index}": (TRIM_EVEN >> index) & 1 for index in range(4)}
    levels |= {f"trim_odd{index}": (TRIM_ODD >> index) & 1 for index in range(4)}

    lines = [f"clock delay {environment['corner']} {'lp_mode' if mode.low_power else 'normal'}",
             f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    if check_netlist(environment["netlist"]):
        lines.append(f'.include "{ngspice.kit_root() / STDCELLS}"')
    lines.append(f'.include "{ROOT / CLOCK_LANE}"')
    lines.append(f'.include "{ROOT / CHANNEL}"')

    lines += ["", "* supply, bench bias and static codes", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}"]
    lines += [f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0" for name, level in levels.items()]
    for name, points in code_levels(mode).items():
        lines.append(f"v{name} {name} 0 pwl({points})")
    lines += ["xbias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay vdd 0 rx_bias"]

    # Both lanes are driven through their own copy of the channel, because the limiter and the
    # converter are slower on the attenuated sine that reaches the clock pins than on a square wave.
    lines += ["", "* clock lane from its pins"]
    clock_count = int(round(mode.stop_time * mode.bit_rate)) + 2
    lines += source_lines("tx_clock", "tx_cp", "tx_cn", transmitter.clock_legs(clock_count))
    lines += ["xchannel_clock tx_cp tx_cn cp cn channel"]
    lines += ["xclock cp cn clk clkb enable ib_in_clk ib_limiter ib_delay delay0 delay1 delay2 lp_mode vdd 0 rx_clock_lane"]

    lines += ["", "* data path from its pins to the demux"]
    lines += source_lines("tx_data", "tx_dp", "tx_dn", transmitter.data_legs(data_bits(mode)))
    lines += ["xchannel_data tx_dp tx_dn dp dn channel"]
    lines += ["xpad_dp dp vdd 0 rx_pad", "xpad_dn dn vdd 0 rx_pad", "xterm dp dn term_en 0 rx_term",
              "xinput dp dn stage_p stage_n ib_in_data data_bias_en vdd 0 rx_input_stage",
              "xctle stage_p stage_n ctle_p ctle_n ib_ctle cal_en lp_mode boost0 boost1 "
              "offset0 offset1 offset2 offset3 offset4 vdd 0 rx_ctle",
              "xeven ctle_p ctle_n clk even even_n trim_even0 trim_even1 trim_even2 trim_even3 vdd 0 rx_sampler",
              "xodd ctle_p ctle_n clkb odd odd_n trim_odd0 trim_odd1 trim_odd2 trim_odd3 vdd 0 rx_sampler",
              "xdemux even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd 0 rx_demux"]

    lines += ["", "* wire loads as in the lanes and the slice",
              "xwire_dp dp 0 cparasitic c=30f", "xwire_dn dn 0 cparasitic c=30f",
              "xwire_stage_p stage_p 0 cparasitic c=10f", "xwire_stage_n stage_n 0 cparasitic c=10f",
              "xwire_ctle_p ctle_p 0 cparasitic c=20f", "xwire_ctle_n ctle_n 0 cparasitic c=20f",
              "xwire_even even 0 cparasitic c=10f", "xwire_odd odd 0 cparasitic c=10f",
              "xwire_even_n even_n 0 cparasitic c=2f", "xwire_odd_n odd_n 0 cparasitic c=2f",
              "xwire_clk clk 0 cparasitic c=30f", "xwire_clkb clkb 0 cparasitic c=30f",
              "xwire_slice_clk clk 0 cparasitic c=60f", "xwire_slice_clkb clkb 0 cparasitic c=60f"]

    saved = ["v(cp)", "v(cn)", "v(xclock.limit_p)", "v(xclock.limit_n)", "v(xclock.cmos_p)", "v(xclock.cmos_n)",
             "v(clk)", "v(clkb)", "v(dp)", "v(dn)", "v(ctle_p)", "v(ctle_n)"]
    lines += ["", ".save " + " ".join(saved),
              f".tran 2p {mode.stop_time:.6g} 0 {MAX_STEP:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let clock_pin = v(cp) - v(cn)", "let clock_cmos = v(xclock.cmos_p) - v(xclock.cmos_n)",
              "let clock_limit = v(xclock.limit_p) - v(xclock.limit_n)",
              "let data_pin = v(dp) - v(dn)", "let ctle = v(ctle_p) - v(ctle_n)",
              "let clk_out = v(clk)", "let clkb_out = v(clkb)",
              "wrdata clock_delay.dat clock_pin clock_limit clock_cmos clk_out clkb_out data_pin ctle",
              ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(table, mode, vdd):
    table = dict(table)
    table["clk"], table["clkb"] = table.pop("clk_out"), table.pop("clkb_out")
    latencies = code_latencies(table, mode, vdd)
    data = data_latency(table, mode)
    phases = sample_phases(table, mode, vdd)
    return {
        "latencies": latencies,
        "data": data,
        "skew": skew(table, mode, vdd),
        "pulse": shortest_pulse(table, vdd, mode.code_start(0)),
        "limit_swing": float(np.ptp(table["clock_limit"][table["time"] > mode.code_start(0)])),
        "phases": phases,
        "best": best_code(phases, mode.unit_interval),
    }


def simulate(mode, environment):
    folder = Path(environment["folder"]) / (mode.prefix + "clock_delay")
    ngspice.run(deck(mode, environment), folder, "clock_delay")
    table = measure.read_table(folder / "clock_delay.dat")
    return analyse(table, mode, environment["vdd"])


def report(mode, result):
    prefix = mode.prefix
    step_max, step_min, span = line_figures(result["latencies"])
    lines = [f"{prefix}step_max_ps = {step_max * 1e12:.2f}", f"{prefix}step_min_ps = {step_min * 1e12:.2f}",
             f"{prefix}range_ps = {span * 1e12:.2f}", f"{prefix}skew_ps = {result['skew'] * 1e12:.2f}"]
    for code, latency in zip(CODES, result["latencies"]):
        lines.append(f"{prefix}latency_clk_code{code}_ps = {latency * 1e12:.2f}")
    for code, phase in zip(CODES, result["phases"]):
        lines.append(f"{prefix}sample_phase_code{code}_ps = {phase * 1e12:.2f}")
    lines += [f"{prefix}latency_data_ps = {result['data'] * 1e12:.2f}",
              f"{prefix}best_code = {result['best']}",
              f"{prefix}shortest_pulse_ps = {result['pulse'] * 1e12:.2f}",
              f"{prefix}limiter_swing_mvppd = {result['limit_swing'] * 1e3:.1f}"]
    return lines


def main():
    try:
        environment = ngspice.environment()
        lines = []
        for low_power in (False, True):
            mode = Mode(low_power)
            lines += report(mode, simulate(mode, environment))
    except (ngspice.SimulationError, measure.MeasureError, MeasureError, KeyError) as error:
        print(f"clock_delay failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
