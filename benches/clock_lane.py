"""Odd sampling instant against the midpoint of the even ones, with the clock through pins and channel."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import delay_code  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
from lane import BIAS_CURRENT, PORTS, STDCELLS  # noqa: E402
from transmitter import Transmitter, source_lines  # noqa: E402

# One fixed delay setting a corner, from an earlier clock_delay run. The odd phase is taken against
# the even edges of the same setting, so it depends little on which one.
DELAY = {"tt": 25, "ss": 2, "ff": 24}

ROOT = Path(__file__).resolve().parent.parent
CLOCK_LANE = "spice/rx_clock_lane.spice"
CHANNEL = "spice/channel.spice"
CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_input_stage", "rx_sampler", "rx_demux", "rx_cml_limiter", "rx_cml2cmos",
         "rx_retime_flop", "rx_switch_flop", "rx_clock_delay"]

BIT_RATE = 2e9
PERIOD = 2.0 / BIT_RATE

# The first clock edges reach clk 7.6 to 9.2 ns after the transmitter starts. The odd phase error then
# stays within 0.5 ps of its settled value from 15.6 ns on at tt, ss and on ff sample 1, while on ff
# sample 2 the delay line's bias moves it by up to 1.5 ps until about 30 ns. Three periods hold two odd
# edges with even ones either side.
SETTLE_TIME = 15e-9
MEASURED_PERIODS = 3
MAX_STEP = 20e-12

# a settled lane repeats its odd phase error to about 0.1 ps from one period to the next
SETTLED_SPREAD = 1e-12

# the samplers only load the clocks here, so their inputs sit at the CTLE output level, 20 mV apart
SAMPLER_COMMON_MODE = 0.8
SAMPLER_INPUT = 0.02

# Source stepping finds the operating point in 300 to 1000 iterations where dynamic gmin stepping
# takes about 2000, which was a third of the run. Gmin stepping is kept for a sample on which source
# stepping fails.
OPERATING_POINT = {"source": "noopiter gminsteps=0", "gmin": "noopiter"}
SOURCE_STEPPING_FAILED = "source stepping failed"


class MeasureError(RuntimeError):
    pass


def odd_errors(even, odd):
    """Each odd rising edge less the midpoint of the even rising edges either side of it."""
    even, odd = np.sort(np.asarray(even, float)), np.asarray(odd, float)
    errors = []
    for edge in odd:
        later = np.searchsorted(even, edge)
        if 0 < later < even.size:
            errors.append(edge - (even[later - 1] + even[later]) / 2)
    if len(errors) < 2:
        raise MeasureError(f"only {len(errors)} odd edges lie between two even edges")
    return np.array(errors)


def phase_error(table, vdd, start):
    """Mean odd sampling error over the measured periods and its spread."""
    time = table["time"]
    even = measure.crossings(time, table["clk"], vdd / 2, +1)
    odd = measure.crossings(time, table["clkb"], vdd / 2, +1)
    errors = odd_errors(even[even > start], odd[odd > start])
    if np.ptp(errors) > SETTLED_SPREAD:
        raise MeasureError(f"the odd phase error moves by {np.ptp(errors) * 1e12:.2f} ps over the measured periods")
    return float(np.mean(errors)), float(np.ptp(errors))


def check_netlist(path):
    return ngspice.check_netlist(path, {cell: PORTS[cell] for cell in CELLS})


def lane_lines(title, environment, levels, stop, code_pins):
    """The clock through its channel into rx_clock_lane, with the bias, the levels and the clocks' own loads."""
    transmitter = Transmitter(bit_rate=BIT_RATE)
    lines = [title, f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    if check_netlist(environment["netlist"]):
        lines.append(f'.include "{ngspice.kit_root() / STDCELLS}"')
    lines += [f'.include "{ROOT / CLOCK_LANE}"', f'.include "{ROOT / CHANNEL}"']

    lines += ["", "* supply, bench bias and levels", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}"]
    lines += [f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0" for name, level in levels.items()]
    lines += ["xbias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay vdd vdd vdd 0 rx_bias",
              "vload_in_data ib_in_data vdd 0", "vload_ctle ib_ctle vdd 0"]

    lines += ["", "* clock transmitter, channel and lane"]
    lines += source_lines("tx_clock", "tx_cp", "tx_cn",
                          transmitter.clock_legs(int(round(stop * BIT_RATE)) + 2, balanced=True))
    lines += ["xchannel_clock tx_cp tx_cn cp cn channel",
              "xclock cp cn clk clkb enable ib_in_clk ib_limiter ib_delay " + " ".join(code_pins)
              + " lp_mode vdd 0 rx_clock_lane"]

    # the samplers' trims are off (ibias at vdd), since only their clock load matters here
    lines += ["", "* the clocks' own loads: both samplers, the demux and the wiring of the slice",
              f"vsample_p sample_p 0 {SAMPLER_COMMON_MODE + SAMPLER_INPUT / 2:g}",
              f"vsample_n sample_n 0 {SAMPLER_COMMON_MODE - SAMPLER_INPUT / 2:g}",
              "xeven sample_p sample_n clk even even_n trim0 trim1 trim2 trim3 vdd vdd 0 rx_sampler",
              "xodd sample_p sample_n clkb odd odd_n trim0 trim1 trim2 trim3 vdd vdd 0 rx_sampler",
              "xdemux even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd 0 rx_demux",
              "xwire_clk clk 0 cparasitic c=30f", "xwire_clkb clkb 0 cparasitic c=30f",
              "xwire_slice_clk clk 0 cparasitic c=60f", "xwire_slice_clkb clkb 0 cparasitic c=60f"]
    return lines


def deck(environment, setting, operating_point="source"):
    stop = SETTLE_TIME + MEASURED_PERIODS * PERIOD
    levels = {"enable": 1, "data_bias_en": 1, "lp_mode": 0}
    levels |= delay_code.levels(setting)
    levels |= {f"trim{bit}": (8 >> bit) & 1 for bit in range(4)}
    lines = lane_lines(f"clock lane phase {environment['corner']}", environment, levels, stop, delay_code.PINS)

    # The AC-coupled converter holds both outputs at its own trip point, which leaves the delay line's
    # stages near mid-rail at a gain set by mismatch alone, and the operating point fails on some samples.
    # The converter outputs are held at opposite rails for the operating point only and released at t = 0,
    # long before the clock arrives. Mismatch samples 4 and 6 at tt still need the 10 Mohm node shunts
    # as well, which draw 120 nA at most.
    lines += ["", f".option rshunt=1e7 {ngspice.LARGE_DECK_SOLVER} {OPERATING_POINT[operating_point]}",
              f".ic v(xclock.cmos_p)={environment['vdd']:g} v(xclock.cmos_n)=0",
              ".save v(clk) v(clkb)", f".tran 2p {stop:.6g} 0 {MAX_STEP:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let clk_out = v(clk)", "let clkb_out = v(clkb)", "wrdata clock_lane.dat clk_out clkb_out",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(environment, setting, folder):
    """Run the deck with source stepping, and again with gmin stepping if source stepping failed."""
    try:
        ngspice.run(deck(environment, setting), folder, "clock_lane")
    except ngspice.SimulationError:
        log = folder / "clock_lane.log"
        if not log.is_file() or SOURCE_STEPPING_FAILED not in log.read_text().lower():
            raise
        ngspice.run(deck(environment, setting, "gmin"), folder, "clock_lane")


def main():
    try:
        environment = ngspice.environment()
        if environment["corner"] not in DELAY:
            raise ngspice.SimulationError(f"no delay setting for corner {environment['corner']}")
        setting = DELAY[environment["corner"]]
        folder = Path(environment["folder"]) / "clock_lane"
        simulate(environment, setting, folder)
        table = measure.read_table(folder / "clock_lane.dat")
        table = {"time": table["time"], "clk": table["clk_out"], "clkb": table["clkb_out"]}
        offset, spread = phase_error(table, environment["vdd"], SETTLE_TIME)
    except (ngspice.SimulationError, measure.MeasureError, MeasureError, KeyError) as error:
        print(f"clock_lane failed: {error}", file=sys.stderr)
        return 1
    print(f"phase_error_ps = {abs(offset) * 1e12:.2f}")
    print(f"phase_offset_ps = {offset * 1e12:.2f}")
    print(f"phase_spread_ps = {spread * 1e12:.2f}")
    print(f"setting = {setting}")
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
