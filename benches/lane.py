"""Transistor lane: PRBS7 through the channel and the whole slice, received bits against those sent."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import ngspice  # noqa: E402
from transmitter import Transmitter, prbs7, source_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/rx_data_lane.spice", "spice/rx_clock_lane.spice", "spice/rx_slice.spice"]
CHANNEL = "spice/channel.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORTS = {
    "rx_pad": "pad vdd vss",
    "rx_term": "inp inn term_en vss",
    "rx_lp_detect": "dp dn lp_dp lp_dn vdd vss",
    "rx_bias": "ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay vdd vss",
    "rx_input_stage": "inp inn outp outn ibias vdd vss",
    "rx_ctle": "inp inn outp outn ibias cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss",
    "rx_sampler": "inp inn clk outp outn trim0 trim1 trim2 trim3 vdd vss",
    "rx_demux": "even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd vss",
    "rx_cml_limiter": "inp inn outp outn ibias vdd vss",
    "rx_cml2cmos": "inp inn outp outn vdd vss",
    "rx_retime_flop": "d ck ckb q vdd vss",
    "rx_clock_delay": "inp inn clk clkb delay0 delay1 delay2 delay_coarse0 delay_coarse1 lp_mode ibias vdd vss",
}

# codes
# Offset and trims sit at mid code (15/16 and 7/8 straddle zero) because the lane runs the
# schematic without mismatch. Boost 3 is the largest, about 12 dB at 1 GHz at tt against the
# channel's 14 dB.
BOOST = 3
CTLE_OFFSET = 16
TRIM_EVEN = 8
TRIM_ODD = 8

# best_code of the clock_delay bench at each corner: the code whose sampling edge lies nearest
# the eye centre, measured through the channel as in this lane
DELAY = {"tt": 0, "ss": 6, "ff": 3}

BIAS_CURRENT = 100e-6
SEED = 0x7F

# Bits before the compared window let the clock, which arrives 4 ns after the start through its
# channel, and the AC-coupled converter settle. The latency search spans 0 to 32 bits (16 ns), wider
# than channel, pipeline and word alignment together (15 bits at tt).
SETTLE_BITS = 32
LATENCIES = range(0, 32)
COMPARED_WORDS = 33
CHANNEL_LAGS = range(0, 32)
PHASE_STEPS = 50

# The slice's own edges keep the steps short, so a 25 ps cap is enough: 12 ps moved the tt eye from
# 147.4 to 147.9 mV and cost half as much CPU again.
MAX_STEP = 25e-12


@dataclass
class Setup:
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    bit_rate: float = 2e9
    low_power: bool = False
    channel: Path = ROOT / CHANNEL
    codes: dict = field(default_factory=dict)

    @property
    def unit_interval(self):
        return 1.0 / self.bit_rate

    @property
    def stop_bits(self):
        return SETTLE_BITS + measure.WORD_BITS + max(LATENCIES) + COMPARED_WORDS * measure.WORD_BITS + 4

    @property
    def stop_time(self):
        return self.stop_bits * self.unit_interval


def default_codes(corner, low_power=False):
    if corner not in DELAY:
        raise ngspice.SimulationError(f"no delay code for corner {corner}")
    return {"boost": 0 if low_power else BOOST, "ctle_offset": CTLE_OFFSET, "trim_even": TRIM_EVEN,
            "trim_odd": TRIM_ODD, "delay": DELAY[corner] % 8, "delay_coarse": DELAY[corner] // 8}


def check_netlist(path):
    """Every leaf defined with its interface ports; returns whether the stdcells still need loading."""
    return ngspice.check_netlist(path, PORTS)


def bits_of(value, width, prefix):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{prefix} code {value} does not fit {width} bits")
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def deck(setup, sent):
    transmitter = Transmitter(bit_rate=setup.bit_rate)
    codes = setup.codes
    clock_bits = math.ceil(setup.stop_time / setup.unit_interval) + 2
    levels = {"enable": 1, "data_bias_en": 1, "term_en": 1, "cal_en": 0, "lp_mode": int(setup.low_power)}
    levels |= bits_of(codes["boost"], 2, "boost")
    levels |= bits_of(codes["ctle_offset"], 5, "offset")
    levels |= bits_of(codes["trim_even"], 4, "trim_even")
    levels |= bits_of(codes["trim_odd"], 4, "trim_odd")
    levels |= bits_of(codes["delay"], 3, "delay")
    levels |= bits_of(codes["delay_coarse"], 2, "delay_coarse")

    lines = [f"lane {setup.corner} {setup.bit_rate / 1e9:g} Gb/s PRBS7", f'.include "{setup.header}"',
             f'.include "{setup.netlist}"']
    if check_netlist(setup.netlist):
        lines.append(f'.include "{ngspice.kit_root() / STDCELLS}"')
    if not Path(setup.channel).is_file():
        raise ngspice.SimulationError(f"channel {setup.channel} is missing")
    lines += [f'.include "{ROOT / level}"' for level in LEVELS] + [f'.include "{setup.channel}"']

    lines += ["", "* supply, bench bias and codes", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}"]
    lines += [f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0" for name, level in levels.items()]

    lines += ["", "* data transmitter and channel"]
    lines += source_lines("tx_data", "tx_dp", "tx_dn", transmitter.data_legs(sent))
    lines += ["xchannel_data tx_dp tx_dn dp dn channel"]
    lines += ["", "* clock transmitter and its own channel"]
    lines += source_lines("tx_clock", "tx_cp", "tx_cn", transmitter.clock_legs(clock_bits))
    lines += ["xchannel_clock tx_cp tx_cn cp cn channel"]

    ports = ("dp dn cp cn ibias enable data_bias_en term_en cal_en lp_mode boost0 boost1 "
             "offset0 offset1 offset2 offset3 offset4 trim_even0 trim_even1 trim_even2 trim_even3 "
             "trim_odd0 trim_odd1 trim_odd2 trim_odd3 delay0 delay1 delay2 delay_coarse0 delay_coarse1 "
             "data0 data1 data2 data3 data4 data5 data6 data7 clk_word lp_dp lp_dn vdd 0")
    lines += ["", f"xslice {ports} rx_slice"]
    lines += ["* loads of the word outputs, one stdcell input each", *[f"cload_data{index} data{index} 0 5f" for index in range(8)],
              "cload_clk_word clk_word 0 5f"]

    saved = [f"v(data{index})" for index in range(8)] + ["v(clk_word)", "v(xslice.xdata.ctle_p)", "v(xslice.xdata.ctle_n)",
                                                        "v(xslice.clk)", "v(xslice.clkb)", "i(vvdd)"]
    lines += ["", ".save " + " ".join(saved),
              f".tran 2p {setup.stop_time:.6g} 0 {MAX_STEP:g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let charge = integ(-i(vvdd))",
              "linearize " + " ".join(saved[:-1]) + " charge",
              *[f"let bit{index} = v(data{index})" for index in range(8)],
              "let word_clock = v(clk_word)",
              "let ctle = v(xslice.xdata.ctle_p) - v(xslice.xdata.ctle_n)",
              "let clock = v(xslice.clk)", "let clock_bar = v(xslice.clkb)",
              "wrdata lane.dat " + " ".join([f"bit{index}" for index in range(8)]) + " word_clock ctle clock clock_bar charge",
              ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(setup, sent, table):
    unit = setup.unit_interval
    time = table["time"]
    data = [table[f"bit{index}"] for index in range(8)]
    read_times, words = measure.read_words(time, data, table["word_clock"], setup.vdd / 2)
    after = read_times > SETTLE_BITS * unit
    read_times, words = read_times[after], words[after]
    received = measure.stream(read_times, words, unit)
    first_index = int(math.floor(read_times[0] / unit)) - measure.WORD_BITS
    comparison = measure.compare_bits(sent, received, first_index, LATENCIES, SETTLE_BITS)

    # energy over the reads that hold compared bits
    compared_from = int(math.ceil((SETTLE_BITS + max(LATENCIES) - first_index) / measure.WORD_BITS))
    start, stop = read_times[max(compared_from, 0)], read_times[-1]
    energy = measure.energy_per_bit(time, table["charge"], setup.vdd, setup.bit_rate, start, stop)

    indices = range(SETTLE_BITS, len(sent) - max(CHANNEL_LAGS) - 1)
    phases = [step * unit / PHASE_STEPS for step in range(PHASE_STEPS)]
    eye = measure.eye(time, table["ctle"], sent, indices, lambda index: index * unit, unit, CHANNEL_LAGS, phases)
    return comparison, eye, energy


def simulate(setup):
    setup.codes = setup.codes or default_codes(setup.corner, setup.low_power)
    sent = prbs7(setup.stop_bits + 1, SEED)
    ngspice.run(deck(setup, sent), setup.folder, "lane")
    table = measure.read_table(Path(setup.folder) / "lane.dat")
    return analyse(setup, sent, table)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bit-rate", type=float, default=2e9)
    parser.add_argument("--low-power", action="store_true")
    options = parser.parse_args(arguments)
    try:
        found = ngspice.environment()
        setup = Setup(found["corner"], found["vdd"], Path(found["header"]), Path(found["netlist"]),
                      Path(found["folder"]) / "lane", options.bit_rate, options.low_power)
        comparison, eye, energy = simulate(setup)
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    print(f"errors = {comparison.errors}")
    print(f"bits = {comparison.bits}")
    print(f"ctle_eye_mv = {eye.height * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    for name, value in setup.codes.items():
        print(f"{name} = {value}")
    print(f"latency_bits = {comparison.latency}")
    print(f"simulated_bits = {setup.stop_bits}")
    print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
