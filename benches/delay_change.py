"""Clock path while the delay setting steps through every single change, up 0 to 31 and down again."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_lane  # noqa: E402
import delay_code  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402


BIT_RATE = 2e9
PERIOD = 2.0 / BIT_RATE
SETTINGS = delay_code.SETTINGS
CODE_PINS = delay_code.PINS
WORD_PERIODS = 8

# Setting 0 is held for the first 12 periods, so that the clock has reached clk (8 to 9 ns) and runs
# steadily before the first change. Pulses are measured from 10 ns on.
FIRST_CHANGE = 12 * PERIOD
MEASURE_START = 10 * PERIOD

# Every change is held for two periods and a seventh, so that successive changes meet the clock at
# seven phases in turn, and each phase meets eight or nine changes. A step up from an odd setting and
# the step back down switch the single unit and one pair together, and the pairs of one stage are
# added at neighbouring phases.
PHASES = 7
CHANGE_INTERVAL = (2 + 1 / PHASES) * PERIOD
TAIL = 3 * PERIOD

# The code register's next state changes half an interval before each update edge.
EDGE = 50e-12
UPDATE_HIGH = PERIOD / 2
UPDATE_OHMS = 100.0
CODE_WIRE = 10e-15

# A pulse shorter than half of the sampler's 400 ps resolve limit fires it without resolving, and a
# pulse that stays 10 % of vdd short of its rail is taken as a runt whatever its width.
RESOLVE_LIMIT = 400e-12
RUNT_WIDTH = RESOLVE_LIMIT / 2
RAIL_MARGIN = 0.1

# A change reaches clk from a tenth of a period to a period plus the line's latency after its update
# edge, so a pulse is put down to the last change made at least one period before the pulse ended.
ATTRIBUTION_LAG = PERIOD

MAX_STEP = 20e-12

CLOCKS = ("clk", "clkb")

MeasureError = measure.MeasureError


@dataclass(frozen=True)
class Change:
    index: int
    before: int
    after: int
    time: float
    phase: int


def schedule():
    """Single steps 0 to 31 and back to 0, numbered from 1, each with its update edge and phase."""
    settings = list(range(SETTINGS)) + list(range(SETTINGS - 2, -1, -1))
    return [Change(index, before, after, FIRST_CHANGE + (index - 1) * CHANGE_INTERVAL, (index - 1) % PHASES)
            for index, (before, after) in enumerate(zip(settings, settings[1:]), start=1)]


def stop_time(changes):
    return changes[-1].time + CHANGE_INTERVAL + TAIL


def code_bit(setting, bit):
    return delay_code.code_bits(setting)[bit]


def pulses(time, values, vdd, start):
    """Whole high and low pulses after start, between crossings of vdd/2.

    Each row holds the pulse's start and end, 1 for high or 0 for low, and its peak, the highest value
    of a high pulse or the lowest of a low one.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("a clock waveform is empty, of the wrong length or not finite")
    edges = measure.crossings(time, values, vdd / 2, 0)
    edges = edges[edges > start]
    if edges.size < 3:
        raise MeasureError(f"fewer than three crossings of vdd/2 after {start * 1e9:.1f} ns")
    rows = []
    for begin, end in zip(edges, edges[1:]):
        inside = (time > begin) & (time < end)
        middle = np.interp((begin + end) / 2, time, values)
        segment = values[inside] if inside.any() else np.array([middle])
        high = middle > vdd / 2
        rows.append((begin, end, int(high), float(segment.max() if high else segment.min())))
    return np.array(rows)


def change_before(changes, when):
    """The last change whose update edge came before the given time, or None."""
    made = [change for change in changes if change.time <= when]
    return made[-1] if made else None


def shortest(rows, level):
    """Width and row of the shortest pulse at one level."""
    chosen = rows[rows[:, 2] == level]
    if chosen.size == 0:
        raise MeasureError(f"no {'high' if level else 'low'} pulse to measure")
    widths = chosen[:, 1] - chosen[:, 0]
    worst = int(np.argmin(widths))
    return float(widths[worst]), chosen[worst]


def runts(rows, vdd, width=RUNT_WIDTH, margin=RAIL_MARGIN):
    """Pulses narrower than width, or whose peak stays more than margin times vdd short of its rail."""
    widths = rows[:, 1] - rows[:, 0]
    short = widths < width
    high = rows[:, 2] == 1
    missed = np.where(high, rows[:, 3] < (1 - margin) * vdd, rows[:, 3] > margin * vdd)
    return int(np.count_nonzero(short | missed))


def word_slips(word_edges, period, start, stop, periods=WORD_PERIODS):
    """Word clock periods that did not span exactly eight forwarded clock periods.

    A lost or extra clk or clkb edge moves the dividers by a whole clock period, while a delay change
    within a word moves its edge by less than half a period. A word clock that stops counts one slip
    for every word that is missing at the end of the run.
    """
    word_edges = np.sort(np.asarray(word_edges, float))
    word_edges = word_edges[(word_edges > start) & (word_edges < stop)]
    if word_edges.size < 2:
        raise MeasureError(f"the word clock has {word_edges.size} rising edges in the measured run")
    counts = np.round(np.diff(word_edges) / period).astype(int)
    slips = int(np.sum(np.abs(counts - periods)))
    missing = int(np.floor((stop - word_edges[-1]) / (periods * period) - 0.5))
    return slips + max(missing, 0)


def analyse(table, vdd, changes, period=PERIOD, start=MEASURE_START):
    """Figures of the whole run: least high and low times with the change that gave them, runts and slips."""
    for name in ("time",) + CLOCKS + ("clk_word",):
        if name not in table:
            raise MeasureError(f"the run wrote no {name}")
    time = table["time"]
    stop = float(time[-1])
    if stop < changes[-1].time + period:
        raise MeasureError(f"the run ends at {stop * 1e9:.2f} ns, before its last change was seen")
    figures, runt_count = {}, 0
    for name in CLOCKS:
        rows = pulses(time, table[name], vdd, start)
        runt_count += runts(rows, vdd)
        for level, label in ((1, "high"), (0, "low")):
            width, row = shortest(rows, level)
            change = change_before(changes, row[1] - ATTRIBUTION_LAG)
            figures[f"{name}_{label}_min_ps"] = width * 1e12
            figures[f"{name}_{label}_min_change"] = change.index if change else 0
            figures[f"{name}_{label}_min_from"] = change.before if change else 0
            figures[f"{name}_{label}_min_to"] = change.after if change else 0
            figures[f"{name}_{label}_min_phase"] = change.phase if change else -1
            figures[f"{name}_{label}_min_at_ns"] = row[0] * 1e9
    word = measure.crossings(time, table["clk_word"], vdd / 2, +1)
    figures["word_phase_slips"] = word_slips(word, period, start, stop)
    figures["runt_pulses"] = runt_count
    return figures


def deck(environment, changes):
    stop = stop_time(changes)
    vdd = environment["vdd"]
    levels = {"enable": 1, "data_bias_en": 1, "lp_mode": 0}
    levels |= {f"trim{bit}": (8 >> bit) & 1 for bit in range(4)}
    lines = clock_lane.lane_lines(f"delay change {environment['corner']}", environment, levels, stop, CODE_PINS)

    # The logic's setting register: one stdcell flip-flop a code bit, reset to setting 0, with its
    # next state from the bench. In the slice clk_word clocks it and meets the line at one phase for
    # each setting, so here a buffered bench edge clocks it, to rotate the changes over the phases.
    update = [(0.0, 0.0)]
    for change in changes:
        update += [(change.time - EDGE / 2, 0.0), (change.time + EDGE / 2, vdd),
                   (change.time + UPDATE_HIGH - EDGE / 2, vdd), (change.time + UPDATE_HIGH + EDGE / 2, 0.0)]
    lines += ["", "* setting register", "xtie_high code_high vdd 0 sg13g2_tiehi",
              f"vreset reset_open 0 PWL(0 0 {2 * PERIOD:.6g} 0 {2 * PERIOD + EDGE:.6g} {vdd:g})",
              f"rreset reset_open reset_n {UPDATE_OHMS:g}",
              "vupdate update_open 0 " + pwl(update), f"rupdate update_open update_in {UPDATE_OHMS:g}",
              "xupdate_buffer update update_in vdd 0 sg13g2_buf_2", "xwire_update update 0 cparasitic c=10f"]
    for bit, pin in enumerate(CODE_PINS):
        points, level = [(0.0, 0.0)], 0
        for change in changes:
            wanted = code_bit(change.after, bit)
            if wanted != level:
                moment = change.time - CHANGE_INTERVAL / 2
                points += [(moment - EDGE / 2, level * vdd), (moment + EDGE / 2, wanted * vdd)]
                level = wanted
        lines += [f"vnext{bit} next{bit} 0 {pwl(points)}",
                  f"xcode{bit} {pin} update next{bit} reset_n vdd 0 sg13g2_dfrbpq_1",
                  f"xwire_{pin} {pin} 0 cparasitic c={CODE_WIRE * 1e15:g}f"]

    # The converter outputs are held at opposite rails for the operating point only, as in the
    # clock_lane bench, and the node shunts draw 120 nA at most.
    saved = ["clk", "clkb", "clk_word", "update", *CODE_PINS]
    lines += ["", f".option rshunt=1e7 {ngspice.LARGE_DECK_SOLVER}",
              f".ic v(xclock.cmos_p)={vdd:g} v(xclock.cmos_n)=0",
              ".save " + " ".join(f"v({name})" for name in saved), f".tran 2p {stop:.6g} 0 {MAX_STEP:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"let {name}_out = v({name})" for name in saved]
    lines += ["wrdata delay_change.dat " + " ".join(f"{name}_out" for name in saved), ".endc", ".end", ""]
    return "\n".join(lines)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def read(folder):
    table = measure.read_table(Path(folder) / "delay_change.dat")
    return {name.removesuffix("_out"): values for name, values in table.items()}


def check_code(table, vdd, changes):
    """The setting register must have stepped through every change, read one period after each update edge."""
    for change in changes:
        read_at = change.time + PERIOD
        bits = [int(np.interp(read_at, table["time"], table[pin]) > vdd / 2) for pin in CODE_PINS]
        try:
            got = delay_code.setting_of(bits)
        except ValueError as error:
            raise MeasureError(f"the setting register holds no setting after change {change.index}: {error}") from None
        if got != change.after:
            raise MeasureError(f"the setting register holds {got} after change {change.index}, not {change.after}")


def report(figures):
    lines = []
    for name in CLOCKS:
        for label in ("high", "low"):
            key = f"{name}_{label}_min"
            lines += [f"{key}_ps = {figures[key + '_ps']:.2f}", f"{key}_change = {figures[key + '_change']}",
                      f"{key}_from = {figures[key + '_from']}", f"{key}_to = {figures[key + '_to']}",
                      f"{key}_phase = {figures[key + '_phase']}", f"{key}_at_ns = {figures[key + '_at_ns']:.3f}"]
    lines += [f"word_phase_slips = {figures['word_phase_slips']}", f"runt_pulses = {figures['runt_pulses']}",
              f"runt_width_ps = {RUNT_WIDTH * 1e12:.0f}"]
    return lines


def main():
    try:
        environment = ngspice.environment()
        changes = schedule()
        folder = Path(environment["folder"]) / "delay_change"
        ngspice.run(deck(environment, changes), folder, "delay_change")
        table = read(folder)
        check_code(table, environment["vdd"], changes)
        figures = analyse(table, environment["vdd"], changes)
    except (ngspice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"delay_change failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    print(f"changes = {len(changes)}")
    print(f"stop_ns = {stop_time(changes) * 1e9:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
