"""Clock delay line and the sampling phase of every delay setting, from the pins of both lanes through the channel."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import ngspice  # noqa: E402
from lane import BIAS_CURRENT, PORTS, SEED, STDCELLS  # noqa: E402
from model.defaults import BOOST_DEFAULT, CTLE_OFFSET_MID, TRIM_MID  # noqa: E402
from transmitter import Transmitter, prbs7, source_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK_LANE = "spice/rx_clock_lane.spice"
CHANNEL = "spice/channel.spice"
CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_input_stage", "rx_ctle", "rx_sampler", "rx_demux", "rx_cml_limiter",
         "rx_cml2cmos", "rx_retime_flop", "rx_clock_delay"]

SETTINGS = 32
FINE_CODES = 8
TAPS = SETTINGS // FINE_CODES

# settings stepped in each mode, one transient run a tuple; the rest are composed from these
# Each run starts settled and only ever adds load. At ss a step that removes a coarse bit or seven
# fine units at once, or a carry such as 15 to 16, can lose clock edges (see the design notes).
STEPPED_RUNS = (tuple(range(FINE_CODES)) + (15, 31), (8, 24), (16, 23))
LP_STEPPED_RUNS = ((0, 7, 15, 31), (8, 24), (16, 23))
STEPPED = tuple(sorted(sum(STEPPED_RUNS, ())))
LP_STEPPED = tuple(sorted(sum(LP_STEPPED_RUNS, ())))

# The first 13 ns cover the channel's 4.3 ns flight, the AC coupling of rx_cml2cmos and the turn-on of
# the bias mirrors. After a code change the retiming flops need up to one clock period and the line
# itself up to 1.5 ns at ss, so each setting is held 3 ns before its measured period.
SETTLE_TIME = 13e-9
RETIME_TIME = 3e-9

# The time step is capped at 20 ps to hold both modes near 4 CPU minutes with the demux on the clocks.
# Against a 5 ps cap every phase reads about 3 ps late and the steps agree within 0.5 ps.
MAX_STEP = 20e-12


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    low_power: bool
    settings: tuple

    @property
    def bit_rate(self):
        return 1e9 if self.low_power else 2e9

    @property
    def period(self):
        return 2.0 / self.bit_rate

    @property
    def unit_interval(self):
        return 1.0 / self.bit_rate

    @property
    def settle_periods(self):
        return math.ceil(SETTLE_TIME / self.period - 1e-9)

    @property
    def hold_periods(self):
        return math.ceil(RETIME_TIME / self.period - 1e-9) + 1

    def slot_start(self, index):
        return (self.settle_periods + self.hold_periods * index) * self.period

    def window(self, index):
        stop = self.slot_start(index + 1)
        return stop - self.period, stop

    @property
    def stop_time(self):
        return self.slot_start(len(self.settings))

    @property
    def prefix(self):
        return "lp_" if self.low_power else ""


def stepped_runs(low_power):
    return LP_STEPPED_RUNS if low_power else STEPPED_RUNS


def in_window(times, window):
    times = np.asarray(times, float)
    return times[(times >= window[0]) & (times < window[1])]


def mean_phase(times, unit, least=1):
    """Circular mean of times modulo unit, in [0, unit)."""
    times = np.asarray(times, float)
    if times.size < least:
        raise MeasureError(f"{times.size} edges are too few for a mean phase")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / unit)))
    return float(np.mod(angle / (2 * np.pi) * unit, unit))


def centre_distance(phase, unit):
    """Distance of a sampling phase from the eye centre, half a UI after the mean crossing."""
    return float(np.abs(np.mod(phase, unit) - unit / 2))


def crossing_phase(table, run):
    """Mean zero crossing of the CTLE output modulo one UI, after the settling time."""
    crossings = measure.crossings(table["time"], table["ctle"], 0.0)
    return mean_phase(crossings[crossings > run.slot_start(0)], run.unit_interval, least=8)


def edge_phases(table, run, vdd, name, crossing):
    """Rising edge of one clock in the measured period of each setting, after the mean crossing, modulo one UI."""
    edges = measure.crossings(table["time"], table[name], vdd / 2, +1)
    phases = []
    for index, setting in enumerate(run.settings):
        found = in_window(edges, run.window(index))
        if found.size != 1:
            raise MeasureError(f"{name} has {found.size} rising edges in the measured period of setting {setting}")
        phases.append(float(np.mod(found[0] - crossing, run.unit_interval)))
    return np.array(phases)


def drift(table, run, vdd, name="clk"):
    """Worst move of the rising edge in the measured period from the edge one period before, per setting."""
    edges = measure.crossings(table["time"], table[name], vdd / 2, +1)
    worst = 0.0
    for index, setting in enumerate(run.settings):
        start, stop = run.window(index)
        last = in_window(edges, (start, stop))
        before = edges[edges < start]
        if last.size != 1 or not before.size:
            raise MeasureError(f"{name} has no rising edge in or before the measured period of setting {setting}")
        worst = max(worst, abs(float(last[0] - before[-1]) - run.period))
    return worst


def skew(table, run, vdd):
    """Worst time between opposite edges of clk and clkb in the measured periods."""
    time = table["time"]
    level = vdd / 2
    pairs = ((measure.crossings(time, table["clk"], level, +1), measure.crossings(time, table["clkb"], level, -1)),
             (measure.crossings(time, table["clk"], level, -1), measure.crossings(time, table["clkb"], level, +1)))
    worst = 0.0
    for index, setting in enumerate(run.settings):
        for edges, others in pairs:
            edges = in_window(edges, run.window(index))
            if not edges.size or not len(others):
                raise MeasureError(f"no clock edges at setting {setting}")
            worst = max(worst, max(float(np.min(np.abs(others - edge))) for edge in edges))
    return worst


def shortest_pulse(table, vdd, start):
    """Least high or low time of clk and clkb after start, code changes included."""
    shortest = np.inf
    for name in ("clk", "clkb"):
        edges = measure.crossings(table["time"], table[name], vdd / 2, 0)
        edges = edges[edges > start]
        if edges.size < 3:
            raise MeasureError(f"{name} has fewer than three edges after {start * 1e9:.1f} ns")
        shortest = min(shortest, float(np.min(np.diff(edges))))
    return shortest


def unwrap(settings, phases, unit):
    """Phases modulo one UI, listed in rising setting order, made to rise with the setting.

    Each phase takes the whole number of UIs that places it nearest the previous phase plus the mean
    step seen so far times the setting gap, so a jump over seven fine codes unwraps correctly as long
    as the line is within half a UI of a straight one.
    """
    settings = np.asarray(settings, int)
    phases = np.asarray(phases, float)
    if settings.size != phases.size or settings.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("phases missing for some stepped settings")
    if np.any(np.diff(settings) <= 0):
        raise MeasureError("stepped settings must rise")
    values = [phases[0]]
    for index in range(1, settings.size):
        done = settings[index - 1] - settings[0]
        step = (values[-1] - values[0]) / done if done else 0.0
        expected = values[-1] + step * (settings[index] - settings[index - 1])
        values.append(phases[index] + unit * np.round((expected - phases[index]) / unit))
    return np.array(values)


def compose(measured):
    """Phases of all 32 settings from those measured, keyed by setting.

    Every tap must be measured at fine codes 0 and 7. A fine code that was not measured at its own tap
    takes the shape of the fine line at tap 0 (straight where tap 0 was not stepped either), scaled to
    that tap's own range from fine code 0 to 7.
    """
    for tap in range(TAPS):
        for fine in (0, FINE_CODES - 1):
            if FINE_CODES * tap + fine not in measured:
                raise MeasureError(f"setting {FINE_CODES * tap + fine} was not measured")
    span = measured[FINE_CODES - 1] - measured[0]
    if not span > 0:
        raise MeasureError("the fine line at tap 0 does not rise")
    shape = [(measured[fine] - measured[0]) / span if fine in measured else fine / (FINE_CODES - 1)
             for fine in range(FINE_CODES)]
    phases = []
    for tap in range(TAPS):
        base, top = measured[FINE_CODES * tap], measured[FINE_CODES * tap + FINE_CODES - 1]
        for fine in range(FINE_CODES):
            setting = FINE_CODES * tap + fine
            phases.append(measured.get(setting, base + shape[fine] * (top - base)))
    return np.array(phases)


def best_setting(phases, unit):
    """Setting whose sampling edge lies nearest the eye centre; the lower setting wins a tie."""
    phases = np.asarray(phases, float)
    if phases.size != SETTINGS or not np.all(np.isfinite(phases)):
        raise MeasureError(f"expected {SETTINGS} finite sampling phases")
    # rounded to 1 fs, so that equal distances tie exactly
    distances = np.round(np.abs(np.mod(phases, unit) - unit / 2), 15)
    return int(np.argmin(distances))


def line_figures(phases):
    """Largest step, smallest step and range of phases listed by setting."""
    phases = np.asarray(phases, float)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError(f"expected finite phases, got {phases}")
    steps = np.diff(phases)
    return float(steps.max()), float(steps.min()), float(phases[-1] - phases[0])


def code_levels(run):
    """PWL text of each delay bit, stepping through the run's settings in order."""
    ramp = 50e-12
    names = [f"delay{bit}" for bit in range(3)] + [f"delay_coarse{bit}" for bit in range(2)]
    waves = {}
    for bit, name in enumerate(names):
        levels = [(setting >> bit) & 1 for setting in run.settings]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                start = run.slot_start(index)
                points += [(start, levels[index - 1]), (start + ramp, levels[index])]
        points.append((run.stop_time, levels[-1]))
        waves[name] = " ".join(f"{time:.6g} {{vdd*{value}}}" for time, value in points)
    return waves


def data_bits(run):
    """The lane's PRBS7, so that the CTLE crossings carry the same ISI as in the lane."""
    return prbs7(int(round(run.stop_time * run.bit_rate)) + 2, SEED)


def check_netlist(path):
    """Every cell of both lanes up to the demux, with its interface ports; returns whether stdcells must be loaded."""
    return ngspice.check_netlist(path, {cell: PORTS[cell] for cell in CELLS})


def deck(run, environment, boost):
    transmitter = Transmitter(bit_rate=run.bit_rate)
    levels = {"enable": 1, "data_bias_en": 1, "term_en": 1, "cal_en": 0, "lp_mode": int(run.low_power)}
    levels |= {f"boost{index}": (boost >> index) & 1 for index in range(2)}
    levels |= {f"offset{index}": (CTLE_OFFSET_MID >> index) & 1 for index in range(5)}
    levels |= {f"trim_even{index}": (TRIM_MID >> index) & 1 for index in range(4)}
    levels |= {f"trim_odd{index}": (TRIM_MID >> index) & 1 for index in range(4)}

    lines = [f"clock delay {environment['corner']} {'lp_mode' if run.low_power else 'normal'}",
             f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    if check_netlist(environment["netlist"]):
        lines.append(f'.include "{ngspice.kit_root() / STDCELLS}"')
    lines.append(f'.include "{ROOT / CLOCK_LANE}"')
    lines.append(f'.include "{ROOT / CHANNEL}"')

    lines += ["", "* supply, bench bias and static codes", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}"]
    lines += [f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0" for name, level in levels.items()]
    for name, points in code_levels(run).items():
        lines.append(f"v{name} {name} 0 pwl({points})")
    lines += ["xbias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay vdd 0 rx_bias"]

    # Both lanes are driven through their own copy of the channel, because the limiter and the
    # converter are slower on the attenuated sine that reaches the clock pins than on a square wave.
    lines += ["", "* clock lane from its pins"]
    clock_count = int(round(run.stop_time * run.bit_rate)) + 2
    lines += source_lines("tx_clock", "tx_cp", "tx_cn", transmitter.clock_legs(clock_count))
    lines += ["xchannel_clock tx_cp tx_cn cp cn channel"]
    lines += ["xclock cp cn clk clkb enable ib_in_clk ib_limiter ib_delay delay0 delay1 delay2 "
              "delay_coarse0 delay_coarse1 lp_mode vdd 0 rx_clock_lane"]

    lines += ["", "* data path from its pins to the demux"]
    lines += source_lines("tx_data", "tx_dp", "tx_dn", transmitter.data_legs(data_bits(run)))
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

    # The starved stages sit near mid-rail at the operating point, where gmin stepping fails without a
    # shunt. 100 Mohm to ground on every node draws 12 nA at most.
    lines += ["", ".option rshunt=1e8", ".save v(clk) v(clkb) v(ctle_p) v(ctle_n)",
              f".tran 2p {run.stop_time:.6g} 0 {MAX_STEP:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let ctle = v(ctle_p) - v(ctle_n)", "let clk_out = v(clk)", "let clkb_out = v(clkb)",
              "wrdata clock_delay.dat clk_out clkb_out ctle",
              ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(table, run, vdd, crossing=None):
    """Phases of both clocks after the mean CTLE crossing, which is taken from this run unless given."""
    table = dict(table)
    table["clk"], table["clkb"] = table.pop("clk_out"), table.pop("clkb_out")
    if crossing is None:
        crossing = crossing_phase(table, run)
    return {
        "crossing": crossing,
        "even": edge_phases(table, run, vdd, "clk", crossing),
        "odd": edge_phases(table, run, vdd, "clkb", crossing),
        "skew": skew(table, run, vdd),
        "drift": drift(table, run, vdd),
        "pulse": shortest_pulse(table, vdd, run.slot_start(0)),
    }


def simulate(run, environment, boost, name, crossing=None):
    folder = Path(environment["folder"]) / name
    ngspice.run(deck(run, environment, boost), folder, "clock_delay")
    table = measure.read_table(folder / "clock_delay.dat")
    return analyse(table, run, environment["vdd"], crossing)


def measure_line(low_power, environment, boost):
    """Stepped runs of one mode: the even sampler's phase of all 32 settings, unwrapped, with the runs' figures."""
    result = {"skew": 0.0, "drift": 0.0, "pulse": np.inf}
    settings, phases = [], []
    for index, stepped in enumerate(stepped_runs(low_power)):
        run = Run(low_power, stepped)
        # the later runs are too short for a mean crossing of their own, and start the same transmitters
        found = simulate(run, environment, boost, f"{run.prefix}clock_delay{index}", result.get("crossing"))
        result["crossing"] = found["crossing"]
        result["skew"] = max(result["skew"], found["skew"])
        result["drift"] = max(result["drift"], found["drift"])
        result["pulse"] = min(result["pulse"], found["pulse"])
        settings += list(stepped)
        phases += list(found["even"])
    order = np.argsort(settings)
    settings = np.asarray(settings)[order]
    unit = Run(low_power, (0,)).unit_interval
    measured = unwrap(settings, np.asarray(phases)[order], unit)
    result["measured"] = dict(zip(settings.tolist(), measured))
    result["phases"] = compose(result["measured"])
    return result


def sampling_phases(header, netlist, folder, corner, vdd, low_power, boost):
    """Even sampler's clock edge after the mean CTLE crossing for settings 0 to 31, in ps, through both channels.

    Setting 0 lies within [0, UI) and the list rises with the setting. At 2 Gb/s the runs step fine codes
    0 to 7 at tap 0 and every further tap at fine codes 0 and 7. At 1 Gb/s they step every tap at fine
    codes 0 and 7 only. Each unstepped setting is the phase of its tap's fine code 0 plus its tap's measured
    range from fine code 0 to 7, shared out in the proportions of the fine line stepped at tap 0 (in equal
    steps at 1 Gb/s). The temperature is the header's.
    """
    environment = {"header": header, "netlist": netlist, "folder": folder, "corner": corner, "vdd": float(vdd)}
    result = measure_line(bool(low_power), environment, int(boost))
    return [float(phase * 1e12) for phase in result["phases"]]


def confirm(result, low_power, environment, boost):
    """Best setting of the composed line, measured on its own where it was not stepped."""
    unit = Run(low_power, (0,)).unit_interval
    phases = result["phases"].copy()
    best = best_setting(phases, unit)
    if best not in result["measured"]:
        run = Run(low_power, (best,))
        # A single setting leaves too few data edges for a mean crossing, so the stepped run's
        # crossing is used. Both runs start the same transmitters at the same time.
        check = simulate(run, environment, boost, run.prefix + "clock_delay_best", result["crossing"])
        phase = check["even"][0]
        phases[best] = phase + unit * np.round((phases[best] - phase) / unit)
        result["skew"] = max(result["skew"], check["skew"])
        result["drift"] = max(result["drift"], check["drift"])
        result["pulse"] = min(result["pulse"], check["pulse"])
    result["phases"], result["best"] = phases, best
    result["centre_error"] = centre_distance(phases[best], unit)
    return result


def report(low_power, result):
    prefix = "lp_" if low_power else ""
    measured = result["measured"]
    fine = [measured[code] for code in range(FINE_CODES) if code in measured]
    lines = []
    if len(fine) == FINE_CODES:
        step_max, _, span = line_figures(fine)
        lines.append(f"{prefix}step_max_ps = {step_max * 1e12:.2f}")
    else:
        span = measured[FINE_CODES - 1] - measured[0]
    _, step_min, total = line_figures(result["phases"])
    lines += [f"{prefix}range_ps = {span * 1e12:.2f}", f"{prefix}step_min_ps = {step_min * 1e12:.2f}",
              f"{prefix}span_ps = {total * 1e12:.2f}"]
    for tap in range(1, TAPS):
        gap = measured[FINE_CODES * tap] - measured[FINE_CODES * tap - 1]
        lines.append(f"{prefix}carry{tap}_ps = {gap * 1e12:.2f}")
    best = result["best"]
    lines += [f"{prefix}centre_error_ps = {result['centre_error'] * 1e12:.2f}",
              f"{prefix}best_setting = {best}", f"{prefix}best_delay_coarse = {best // FINE_CODES}",
              f"{prefix}best_delay = {best % FINE_CODES}",
              f"{prefix}skew_ps = {result['skew'] * 1e12:.2f}",
              f"{prefix}drift_ps = {result['drift'] * 1e12:.2f}",
              f"{prefix}shortest_pulse_ps = {result['pulse'] * 1e12:.2f}"]
    for setting, phase in enumerate(result["phases"]):
        lines.append(f"{prefix}phase_setting{setting}_ps = {phase * 1e12:.2f}")
    return lines


def main():
    try:
        environment = ngspice.environment()
        lines = []
        for low_power in (False, True):
            boost = BOOST_DEFAULT[1e9 if low_power else 2e9]
            result = measure_line(low_power, environment, boost)
            lines += report(low_power, confirm(result, low_power, environment, boost))
    except (ngspice.SimulationError, measure.MeasureError, MeasureError, KeyError) as error:
        print(f"clock_delay failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
