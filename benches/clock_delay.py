"""Clock delay line and the sampling phase of every delay setting, from the pins of both lanes through the channel."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import delay_code  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
from lane import BIAS_CURRENT, PORTS, SEED, STDCELLS  # noqa: E402
from model import channel as channel_model  # noqa: E402
from model.defaults import BOOST_DEFAULT, CORNER_TEMPERATURE, CTLE_OFFSET_MID, TRIM_MID  # noqa: E402
from transmitter import Transmitter, prbs7, source_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK_LANE = "spice/rx_clock_lane.spice"
CHANNEL = "spice/channel.spice"
CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_input_stage", "rx_ctle", "rx_sampler", "rx_demux", "rx_cml_limiter",
         "rx_cml2cmos", "rx_retime_flop", "rx_switch_flop", "rx_clock_delay"]
CELL_RUN_CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_input_stage", "rx_cml_limiter", "rx_cml2cmos",
                  "rx_retime_flop", "rx_switch_flop", "rx_clock_delay"]

SETTINGS = delay_code.SETTINGS

# Settings of the cell runs, one clock lane each, with setting 0 first. Every even setting that is not
# run lies on a line between two that are, since the two pairs of a stage load the same node, and every
# odd setting adds the single unit to the even setting below it. The step and range rows need the
# single unit with pair 1 off and on, setting 7 and both pairs of every stage. Training and lp_mode,
# where no step row binds, need only the phases. Against all 32 settings measured at ss and 125 C and
# at ff and -40 C the composed phases lie within 4.3 ps (2 Gb/s) and 6.6 ps (1 Gb/s at ff).
CELL_SETTINGS = (0, 1, 2, 3, 6, 7, 10, 14, 18, 22, 26, 30)
TRAINING_SETTINGS = (0, 1, 2, 3, 6, 14, 22, 30)
LP_CELL_SETTINGS = TRAINING_SETTINGS

# The cell runs need no channel, but the loaded settings keep drifting for tens of ns after the clock
# starts. Steps between neighbouring settings move by at most 1.2 ps after 7 ns, while setting 31 still
# grows by 0.8 ps a period at 20 ns (see the design notes). In lp_mode at ss the settings above 26 still
# ran 50 ps a period long at 8 ns, so lp_mode settles for 10 ns.
CELL_SETTLE_TIME = {False: 7e-9, True: 10e-9}
CELL_PERIODS = 2

# Channel runs are timed from the flight of the channel model's lines, 4.15 ns on the nominal channel.
# After it the edge of setting 0 holds within 0.5 ps from 6.85 ns (2 Gb/s) and 9.85 ns (1 Gb/s) on.
CHANNEL_SETTLE_TIME = {False: 6.85e-9, True: 9.85e-9}
CHANNEL_PERIODS = {False: 4, True: 3}

# CTLE crossings count from 1 ns after the flight, once the data has passed the front end. Each one must
# lie within a tenth of a UI of the mean of its own direction. On the nominal channel the pattern's ISI
# spreads them by up to 0.03 UI at tt, ss and ff.
CROSSING_DELAY = 1e-9
CROSSING_SPREAD = 0.1

# quarter period of run after the measured periods
TAIL_PERIODS = 0.25

# Against a 5 ps cap every phase reads about 3 ps late and the steps agree within 0.5 ps.
MAX_STEP = 20e-12

# Channel run of the clock_delay bench for each corner, temperature (C) and mode: the best setting of the
# CI run of 2026-12-23 on the line of 200 uA bias. Where the composed best is this setting, that run is also
# its confirmation, which saves one channel run. Any other best takes its own run. The table moves CPU time
# and the anchor of the composed phases, and through the anchor it can move which setting is composed best
# and so a centre row's figure by a few ps: at ss and 125 C on the line of 50 uA the anchor 14 gave setting
# 20 at 12.65 ps and the anchor 20 gave setting 2 at 17.68 ps.
REFERENCE_SETTING = {("tt", 25, False): 5, ("tt", -40, False): 29, ("tt", 125, False): 27,
                     ("ss", 125, False): 19, ("ss", -40, False): 4, ("ff", -40, False): 27, ("ff", 125, False): 25,
                     ("tt", 25, True): 11, ("tt", -40, True): 9, ("tt", 125, True): 13,
                     ("ss", 125, True): 0, ("ss", -40, True): 18, ("ff", -40, True): 20, ("ff", 125, True): 24}

# At tt and 125 C the transient's operating point of setting 27 failed once the CTLE netlist's devices
# were reordered, although source stepping alone finds it; such a run is repeated with dynamic gmin
# stepping from the start (noopiter), which every other run keeps out of its numerics.
OPERATING_POINT_FAILED = "transient op failed"

# the samplers, the demux and their clock wiring, as seen by clk and clkb of each copy
CELL_LOAD = 150e-15


MeasureError = measure.MeasureError


@dataclass(frozen=True)
class Mode:
    low_power: bool
    rate: float = None

    @property
    def bit_rate(self):
        if self.rate is not None:
            return float(self.rate)
        return 1e9 if self.low_power else 2e9

    @property
    def period(self):
        return 2.0 / self.bit_rate

    @property
    def unit_interval(self):
        return 1.0 / self.bit_rate

    @property
    def prefix(self):
        return "lp_" if self.low_power else ""

    @property
    def cell_settings(self):
        return LP_CELL_SETTINGS if self.low_power else CELL_SETTINGS

    @property
    def training_settings(self):
        return LP_CELL_SETTINGS if self.low_power else TRAINING_SETTINGS


@dataclass(frozen=True)
class Window:
    """A run that settles for settle seconds and is then measured over a whole number of clock periods.

    The run goes on for a quarter period past the measured periods, so that the window holds at least
    `periods` resolved edges of each direction wherever the clock's phase puts them: without the tail an
    edge just before the start left one edge in two periods (lane_fast at tt, setting 22). CTLE crossings
    are taken from crossings_from on.
    """
    mode: Mode
    settle: float
    periods: int
    crossings_from: float = 0.0

    @property
    def start(self):
        return self.settle

    @property
    def stop_time(self):
        return self.settle + (self.periods + TAIL_PERIODS) * self.mode.period


def channel_flight(lines=None):
    """Flight time of the channel model's lines, which is also that of the ladder generated from them."""
    flight = float(sum(line.delay for line in (channel_model.CHANNEL if lines is None else lines)))
    if not flight > 0:
        raise MeasureError(f"the channel's flight of {flight} s is not positive")
    return flight


def channel_window(mode, flight):
    return Window(mode, flight + CHANNEL_SETTLE_TIME[mode.low_power], CHANNEL_PERIODS[mode.low_power],
                  flight + CROSSING_DELAY)


def centre_distance(phase, unit):
    """Distance of a sampling phase from the eye centre, half a UI after the mean crossing."""
    return float(np.abs(np.mod(phase, unit) - unit / 2))


def settled_crossing(time, values, unit, start):
    """Mean zero crossing modulo one UI after start, of crossings that lie near the mean of their direction.

    Rising and falling crossings are averaged on their own, because a residual offset moves them apart,
    and the two means are averaged.
    """
    means = []
    for direction, name in ((+1, "rising"), (-1, "falling")):
        found = measure.crossings(time, values, 0.0, direction)
        found = found[found >= start]
        mean = measure.mean_phase(found, unit, least=2)
        spread = np.abs(np.mod(found - mean + unit / 2, unit) - unit / 2)
        if spread.max() > CROSSING_SPREAD * unit:
            worst = found[np.argmax(spread)]
            raise MeasureError(f"the {name} CTLE crossing at {worst * 1e9:.3f} ns lies {spread.max() * 1e12:.1f} ps "
                               f"from the mean of its direction, so the data has not settled")
        means.append(mean)
    return measure.mean_phase(np.array(means), unit)


def crossing_phase(table, window):
    """Mean CTLE crossing modulo one UI, from the window's first settled crossing on."""
    return settled_crossing(table["time"], table["ctle"], window.mode.unit_interval, window.crossings_from)


def steady_edges(table, name, vdd, window, direction=+1):
    """Edges of one clock in the measured periods, which must come once a period to the end of the run."""
    edges = measure.crossings(table["time"], table[name], vdd / 2, direction)
    edges = edges[edges >= window.start]
    period = window.mode.period
    # The run's tail resolves an edge that comes a whole number of periods after the window's start, so
    # every direction has at least `periods` edges; the last one lies within 1.25 periods of the stop.
    if edges.size < window.periods or window.stop_time - edges[-1] > (1 + TAIL_PERIODS) * period:
        raise MeasureError(f"{name} has {edges.size} edges in the {window.periods} measured periods")
    if np.any(np.diff(edges) > 1.5 * period):
        raise MeasureError(f"{name} lost an edge in the measured periods")
    return edges


def drift(edges, period):
    """Worst departure of one period from the clock period between the measured edges."""
    if len(edges) < 2:
        raise MeasureError("drift needs two edges")
    return float(np.max(np.abs(np.diff(edges) - period)))


def skew(table, clock, inverse, vdd, window):
    """Worst time from an edge of a clock in the measured periods to the nearest opposite edge of its complement."""
    worst = 0.0
    for direction in (+1, -1):
        # an edge in the run's tail can lose its partner to the end of the run
        edges = steady_edges(table, clock, vdd, window, direction)
        edges = edges[edges < window.stop_time - TAIL_PERIODS * window.mode.period]
        others = measure.crossings(table["time"], table[inverse], vdd / 2, -direction)
        if not others.size:
            raise MeasureError(f"{inverse} has no edges")
        worst = max(worst, max(float(np.min(np.abs(others - edge))) for edge in edges))
    return worst


def shortest_pulse(table, names, vdd, start):
    """Least high or low time of the named clocks after start."""
    shortest = np.inf
    for name in names:
        edges = measure.crossings(table["time"], table[name], vdd / 2, 0)
        edges = edges[edges > start]
        if edges.size < 3:
            raise MeasureError(f"{name} has fewer than three edges after {start * 1e9:.1f} ns")
        shortest = min(shortest, float(np.min(np.diff(edges))))
    return shortest


def unwrap(settings, phases, unit):
    """Phases modulo one unit, listed in rising setting order, made to rise with the setting.

    Each phase takes the whole number of units that places it nearest the previous phase plus the mean
    step seen so far times the setting gap, so a jump over eight settings unwraps correctly as long
    as the line is within half a unit of a straight one.
    """
    settings = np.asarray(settings, int)
    phases = np.asarray(phases, float)
    if settings.size != phases.size or settings.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("phases missing for some measured settings")
    if np.any(np.diff(settings) <= 0):
        raise MeasureError("measured settings must rise")
    values = [phases[0]]
    for index in range(1, settings.size):
        done = settings[index - 1] - settings[0]
        step = (values[-1] - values[0]) / done if done else 0.0
        expected = values[-1] + step * (settings[index] - settings[index - 1])
        values.append(phases[index] + unit * np.round((expected - phases[index]) / unit))
    return np.array(values)


def compose(measured):
    """Phases of all 32 settings from those measured, keyed by setting.

    Settings 0, 1 and 30 must be measured. An even setting that was not measured lies on a straight line
    between the measured even settings either side of it. An odd setting that was not measured adds the
    single unit to the even setting below it: its own step from setting 0 for setting 1, and above that
    the mean step of the measured odd settings whose even setting below was measured too.
    """
    for needed in (0, 1, SETTINGS - 2):
        if needed not in measured:
            raise MeasureError(f"setting {needed} was not measured")
    evens = sorted(setting for setting in measured if setting % 2 == 0)
    even_phases = np.interp(range(0, SETTINGS, 2), evens, [measured[setting] for setting in evens])
    steps = [measured[setting] - measured[setting - 1] for setting in measured
             if setting % 2 and setting > 1 and setting - 1 in measured]
    single = float(np.mean(steps)) if steps else measured[1] - measured[0]
    phases = []
    for setting in range(SETTINGS):
        if setting in measured:
            phases.append(measured[setting])
        elif setting % 2 == 0:
            phases.append(even_phases[setting // 2])
        else:
            phases.append(even_phases[setting // 2] + single)
    return np.array(phases, float)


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


def code_levels(setting):
    """Level of each delay code pin for one static setting."""
    return delay_code.levels(setting)


def code_pins(setting):
    return " ".join("vdd" if level else "0" for level in code_levels(setting).values())


def includes(environment, cells):
    lines = [f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    if ngspice.check_netlist(environment["netlist"], {cell: PORTS[cell] for cell in cells}):
        lines.append(f'.include "{ngspice.kit_root() / STDCELLS}"')
    return lines


def cell_deck(mode, window, environment, setting):
    """The clock lane from its pins to a fixed load at one static setting, with its own bias and bench current."""
    transmitter = Transmitter(bit_rate=mode.bit_rate)
    clock_count = int(round(window.stop_time * mode.bit_rate)) + 2
    lines = [f"clock delay cell {environment['corner']} {'lp_mode' if mode.low_power else 'normal'} setting {setting}"]
    lines += includes(environment, CELL_RUN_CELLS)
    lines.append(f'.include "{ROOT / CLOCK_LANE}"')

    lines += ["", "* supply, bench bias and static levels", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}",
              "venable enable 0 {vdd}", "vdata_bias_en data_bias_en 0 {vdd}",
              f"vlp_mode lp_mode 0 {{vdd*{int(mode.low_power)}}}",
              "xbias ibias enable data_bias_en lp_mode vdd vdd ib_in ib_limiter ib_delay vdd vdd vdd 0 rx_bias"]

    # The pins see no channel, so the converter's edges are sharper than in the lane. That moves every
    # setting alike, and the channel run gives the absolute phase. The fixed load stands for the samplers
    # and the demux and delays every setting alike too.
    lines += ["", "* clock lane from its pins"]
    lines += source_lines("tx_clock", "cp", "cn", transmitter.clock_legs(clock_count, balanced=True))
    lines += [f"xclock cp cn clk clkb enable ib_in ib_limiter ib_delay {code_pins(setting)} lp_mode vdd 0 rx_clock_lane",
              f"xload_clk clk 0 cparasitic c={CELL_LOAD:g}", f"xload_clkb clkb 0 cparasitic c={CELL_LOAD:g}"]

    # The operating point of setting 23 failed at ss and -40 C without the nodeset, and .ic or a 1e7 shunt
    # moved the clock (design notes). Sparse 1.3, not KLU: with KLU the operating point of the former
    # cell run failed at ss and -40 C too.
    lines += ["", ".option rshunt=1e8", f".nodeset v(xclock.cmos_p)={environment['vdd']:g} v(xclock.cmos_n)=0",
              ".save v(clk) v(clkb)", f".tran 2p {window.stop_time:.6g} 0 {MAX_STEP:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let clk_out = v(clk)", "let clkb_out = v(clkb)", "wrdata cell.dat clk_out clkb_out", ".endc", ".end", ""]
    return "\n".join(lines)


def analyse_cell(tables, window, vdd):
    """Increments of every setting over setting 0 from the cell runs, keyed by setting, with the clocks' figures.

    Drift, skew and the shortest pulse cover the static settings only. A code change is a separate
    matter and is not made in these runs.
    """
    settings = list(tables)
    if not settings or settings[0] != 0:
        raise MeasureError("the cell runs must hold setting 0 first")
    period = window.mode.period
    phases, worst_drift, worst_skew, shortest = [], 0.0, 0.0, np.inf
    for setting in settings:
        table = {name.removesuffix("_out"): values for name, values in tables[setting].items()}
        if "clk" not in table or "clkb" not in table:
            raise MeasureError(f"no clock of setting {setting} in the cell runs")
        try:
            edges = steady_edges(table, "clk", vdd, window)
            worst_skew = max(worst_skew, skew(table, "clk", "clkb", vdd, window))
            shortest = min(shortest, shortest_pulse(table, ("clk", "clkb"), vdd, window.start))
        except MeasureError as error:
            raise MeasureError(f"setting {setting} passes no steady clock: {error}") from None
        worst_drift = max(worst_drift, drift(edges, period))
        phases.append(measure.mean_phase(edges, period))
    phases = np.mod(np.asarray(phases) - phases[0], period)
    increments = unwrap(settings, phases, period)
    return {"increments": dict(zip(settings, increments.tolist())), "drift": worst_drift, "skew": worst_skew,
            "pulse": shortest}


def run_cell(mode, environment, name, settings):
    """One cell run a setting, each in its own folder, because a deck of every setting cost 1.4 times as much."""
    window = Window(mode, CELL_SETTLE_TIME[mode.low_power], CELL_PERIODS)
    tables = {}
    for setting in settings:
        folder = Path(environment["folder"]) / name / f"setting{setting}"
        ngspice.run(cell_deck(mode, window, environment, setting), folder, "cell")
        tables[setting] = measure.read_table(folder / "cell.dat")
    return analyse_cell(tables, window, environment["vdd"])


def deck(window, environment, boost, setting, operating_point=""):
    """Both lanes from their pins through the channel to the demux, at one static delay setting."""
    mode = window.mode
    transmitter = Transmitter(bit_rate=mode.bit_rate)
    levels = {"enable": 1, "data_bias_en": 1, "term_en": 1, "cal_en": 0, "lp_mode": int(mode.low_power)}
    levels |= {f"boost{index}": (boost >> index) & 1 for index in range(2)}
    levels |= {f"offset{index}": (CTLE_OFFSET_MID >> index) & 1 for index in range(5)}
    levels |= {f"trim_even{index}": (TRIM_MID >> index) & 1 for index in range(4)}
    levels |= {f"trim_odd{index}": (TRIM_MID >> index) & 1 for index in range(4)}
    levels |= code_levels(setting)

    lines = [f"clock delay {environment['corner']} {'lp_mode' if mode.low_power else 'normal'} setting {setting}"]
    lines += includes(environment, CELLS)
    lines.append(f'.include "{ROOT / CLOCK_LANE}"')
    lines.append(f'.include "{ROOT / CHANNEL}"')

    lines += ["", "* supply, bench bias and static codes", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}"]
    lines += [f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0" for name, level in levels.items()]
    lines += ["xbias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay ib_trim_even ib_trim_odd "
              "vdd 0 rx_bias"]

    # Both lanes are driven through their own copy of the channel, because the limiter and the
    # converter are slower on the attenuated sine that reaches the clock pins than on a square wave.
    lines += ["", "* clock lane from its pins"]
    clock_count = int(round(window.stop_time * mode.bit_rate)) + 2
    lines += source_lines("tx_clock", "tx_cp", "tx_cn", transmitter.clock_legs(clock_count, balanced=True))
    lines += ["xchannel_clock tx_cp tx_cn cp cn channel"]
    lines += ["xclock cp cn clk clkb enable ib_in_clk ib_limiter ib_delay " + " ".join(delay_code.PINS)
              + " lp_mode vdd 0 rx_clock_lane"]

    # the lane's PRBS7, so that the CTLE crossings carry the same ISI as in the lane
    lines += ["", "* data path from its pins to the demux"]
    bits = prbs7(int(round(window.stop_time * mode.bit_rate)) + 2, SEED)
    lines += source_lines("tx_data", "tx_dp", "tx_dn", transmitter.data_legs(bits))
    lines += ["xchannel_data tx_dp tx_dn dp dn channel",
              "xpad_dp dp vdd 0 rx_pad", "xpad_dn dn vdd 0 rx_pad", "xterm dp dn term_en 0 rx_term",
              "xinput dp dn stage_p stage_n ib_in_data data_bias_en vdd 0 rx_input_stage",
              "xctle stage_p stage_n ctle_p ctle_n ib_ctle cal_en lp_mode boost0 boost1 "
              "offset0 offset1 offset2 offset3 offset4 vdd 0 rx_ctle"]

    lines += ["", "* samplers and demux",
              "xeven ctle_p ctle_n clk even even_n trim_even0 trim_even1 trim_even2 trim_even3 ib_trim_even vdd 0 rx_sampler",
              "xodd ctle_p ctle_n clkb odd odd_n trim_odd0 trim_odd1 trim_odd2 trim_odd3 ib_trim_odd vdd 0 rx_sampler",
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
    lines += ["", ".option rshunt=1e8"] + ([f".option {operating_point}"] if operating_point else [])
    lines += [".save v(clk) v(clkb) v(ctle_p) v(ctle_n)",
              f".tran 2p {window.stop_time:.6g} 0 {MAX_STEP:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let ctle = v(ctle_p) - v(ctle_n)",
              "let clk_out = v(clk)", "let clkb_out = v(clkb)",
              "wrdata clock_delay.dat clk_out clkb_out ctle",
              ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(table, window, vdd, crossing=None):
    """Phases of both clocks after the mean CTLE crossing, which is taken from this run unless given."""
    table = dict(table)
    table["clk"], table["clkb"] = table.pop("clk_out"), table.pop("clkb_out")
    if crossing is None:
        crossing = crossing_phase(table, window)
    unit = window.mode.unit_interval
    even = steady_edges(table, "clk", vdd, window)
    odd = steady_edges(table, "clkb", vdd, window)
    return {
        "crossing": crossing,
        "even": float(np.mod(measure.mean_phase(even, unit) - crossing, unit)),
        "odd": float(np.mod(measure.mean_phase(odd, unit) - crossing, unit)),
        "skew": skew(table, "clk", "clkb", vdd, window),
        "drift": max(drift(even, window.mode.period), drift(odd, window.mode.period)),
        "pulse": shortest_pulse(table, ("clk", "clkb"), vdd, window.start),
    }


def simulate(mode, environment, boost, setting, name):
    window = channel_window(mode, channel_flight())
    folder = Path(environment["folder"]) / name
    try:
        ngspice.run(deck(window, environment, boost, setting), folder, "clock_delay")
    except ngspice.SimulationError:
        log = folder / "clock_delay.log"
        if not log.is_file() or OPERATING_POINT_FAILED not in log.read_text().lower():
            raise
        ngspice.run(deck(window, environment, boost, setting, "noopiter"), folder, "clock_delay")
    return analyse(measure.read_table(folder / "clock_delay.dat"), window, environment["vdd"])


def measure_line(low_power, environment, boost, bit_rate=None, training=False, reference=0):
    """Even sampler's phase of all 32 settings: the reference setting through the channel plus the cell's increments.

    With training the cell run holds only the settings that the phases need.
    """
    mode = Mode(low_power, bit_rate)
    settings = mode.training_settings if training else mode.cell_settings
    cell = run_cell(mode, environment, f"{mode.prefix}clock_delay_cell", settings)
    channel = simulate(mode, environment, boost, reference, f"{mode.prefix}clock_delay{reference}")
    increments = compose(cell["increments"])
    phases = channel["even"] + increments - increments[reference]
    return {"increments": increments, "measured": cell["increments"], "phases": phases,
            "crossing": channel["crossing"], "reference": reference, "reference_run": channel,
            "skew": max(cell["skew"], channel["skew"]), "drift": max(cell["drift"], channel["drift"]),
            "pulse": min(cell["pulse"], channel["pulse"])}


def sampling_phases(header, netlist, folder, corner, vdd, low_power, boost, bit_rate=None):
    """Even sampler's clock edge after the mean CTLE crossing for settings 0 to 31, in ps, through both channels.

    Setting 0 lies within [0, UI) and the list rises with the setting. Setting 0 is run through both
    channels, and every other setting adds its increment over setting 0 from the run of the delay cells
    with static codes. The temperature is the header's.
    """
    environment = {"header": header, "netlist": netlist, "folder": folder, "corner": corner, "vdd": float(vdd)}
    result = measure_line(bool(low_power), environment, int(boost), bit_rate, training=True)
    return [float(phase * 1e12) for phase in result["phases"]]


def confirm(result, low_power, environment, boost):
    """Best setting of the composed line, run on its own through the clock channel.

    A best setting that is the reference was run through the channel already, and has no compose error.
    """
    mode = Mode(low_power)
    unit = mode.unit_interval
    best = best_setting(result["phases"], unit)
    composed = result["phases"][best]
    reused = best == result.get("reference") and "reference_run" in result
    # The data path stays in, because a run with the samplers' inputs held still cost no less at tt.
    check = result["reference_run"] if reused else simulate(mode, environment, boost, best,
                                                           f"{mode.prefix}clock_delay_best")
    confirmed = check["even"] + unit * np.round((composed - check["even"]) / unit)
    compose_error = None if reused else float(composed - confirmed)
    result = dict(result, best=best, confirmed=float(confirmed), compose_error=compose_error)
    result["skew"] = max(result["skew"], check["skew"])
    result["drift"] = max(result["drift"], check["drift"])
    result["pulse"] = min(result["pulse"], check["pulse"])
    result["centre_error"] = centre_distance(confirmed, unit)
    return result


def report(low_power, result):
    """Figures of one mode.

    The steps and the range come from the cell runs alone, composed over all 32 settings: the largest and
    the smallest step, the range of the first seven units (setting 7 against 0) and the whole span. The
    phases are composed, and the centre error is that of the best setting run through the channel. Drift
    is the worst departure of one period from the clock period, and with skew and the shortest pulse it
    covers the static runs only.
    """
    prefix = Mode(low_power).prefix
    increments = result["increments"]
    step_max, step_min, span = line_figures(increments)
    lines = [f"{prefix}step_max_ps = {step_max * 1e12:.2f}", f"{prefix}step_min_ps = {step_min * 1e12:.2f}",
             f"{prefix}range_ps = {(increments[7] - increments[0]) * 1e12:.2f}", f"{prefix}span_ps = {span * 1e12:.2f}",
             f"{prefix}centre_error_ps = {result['centre_error'] * 1e12:.2f}"]
    if result["compose_error"] is not None:
        lines.append(f"{prefix}compose_error_ps = {result['compose_error'] * 1e12:.2f}")
    lines += [f"{prefix}reference_setting = {result.get('reference', 0)}",
              f"{prefix}best_setting = {result['best']}",
              f"{prefix}skew_ps = {result['skew'] * 1e12:.2f}",
              f"{prefix}drift_ps = {result['drift'] * 1e12:.2f}",
              f"{prefix}shortest_pulse_ps = {result['pulse'] * 1e12:.2f}"]
    for setting, phase in enumerate(result["phases"]):
        lines.append(f"{prefix}phase_setting{setting}_ps = {phase * 1e12:.2f}")
    return lines


def whole_line(corner, temp):
    """Whether the run measures every cell setting: at the corner's own temperature, or at an unknown corner.

    The step, range and monotonic rows judge the whole line at each corner's own temperature. At the
    other end of the temperature range only the centre rows judge it, so the cell runs there hold the
    eight settings that training measures, four of the twelve fewer at 2 Gb/s.
    """
    own = CORNER_TEMPERATURE.get(corner)
    return own is None or round(own) == round(float(temp))


def compose_check(increments, settings):
    """Largest distance of the phases composed from the given settings from those measured at every setting."""
    increments = np.asarray(increments, float)
    if increments.size != SETTINGS or not np.all(np.isfinite(increments)):
        raise MeasureError(f"the check needs {SETTINGS} finite measured increments")
    composed = compose({setting: increments[setting] for setting in settings})
    return float(np.max(np.abs(composed - increments)))


def check_lines(low_power, increments):
    """Figures of a cell run of every setting: the measured line and how far each composition lies from it."""
    prefix = Mode(low_power).prefix
    step_max, step_min, span = line_figures(increments)
    lines = [f"{prefix}measured_step_max_ps = {step_max * 1e12:.2f}", f"{prefix}measured_step_min_ps = {step_min * 1e12:.2f}",
             f"{prefix}measured_range_ps = {(increments[7] - increments[0]) * 1e12:.2f}",
             f"{prefix}measured_span_ps = {span * 1e12:.2f}"]
    sets = {"lp": LP_CELL_SETTINGS} if low_power else {"cell": CELL_SETTINGS, "training": TRAINING_SETTINGS}
    lines += [f"{prefix}compose_check_{name}_ps = {compose_check(increments, chosen) * 1e12:.2f}"
              for name, chosen in sets.items()]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--every-setting", action="store_true",
                        help="cell runs of all 32 settings in both modes against the compositions, no channel runs")
    options = parser.parse_args(arguments)
    return printed(check_every_setting if options.every_setting else bench_lines)


def printed(measurement):
    """Print the measurement's lines and the CPU time, or its error; the exit code."""
    try:
        lines = measurement(ngspice.environment())
    except (ngspice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"clock_delay failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


def bench_lines(environment):
    training = not whole_line(environment["corner"], environment["temp"])
    lines = []
    for low_power in (False, True):
        boost = BOOST_DEFAULT[1e9 if low_power else 2e9]
        key = (environment["corner"], round(environment["temp"]), low_power)
        result = measure_line(low_power, environment, boost, training=training,
                              reference=REFERENCE_SETTING.get(key, 0))
        lines += report(low_power, confirm(result, low_power, environment, boost))
    return lines


def check_every_setting(environment):
    lines = []
    for low_power in (False, True):
        mode = Mode(low_power)
        cell = run_cell(mode, environment, f"{mode.prefix}clock_delay_every", range(SETTINGS))
        lines += check_lines(low_power, np.array([cell["increments"][setting] for setting in range(SETTINGS)]))
    return lines


if __name__ == "__main__":
    sys.exit(main())
