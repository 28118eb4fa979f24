"""Transistor lane: PRBS7 through the channel and the whole slice, received bits against those sent."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import delay_code  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
from transmitter import Transmitter, prbs7, source_lines  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/rx_data_lane.spice", "spice/rx_clock_lane.spice", "spice/rx_slice.spice"]
CHANNEL = "spice/channel.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORTS = {
    "rx_pad": "pad vdd vss",
    "rx_term": "inp inn term_en vss",
    "rx_lp_detect": "dp dn lp_dp lp_dn vdd vss",
    "rx_bias": "ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay ib_trim_even ib_trim_odd vdd vss",
    "rx_input_stage": "inp inn outp outn ibias en vdd vss",
    "rx_ctle": "inp inn outp outn ibias cal_en lp_mode boost0 boost1 offset0 offset1 offset2 offset3 offset4 vdd vss",
    "rx_sampler": "inp inn clk outp outn trim0 trim1 trim2 trim3 ibias vdd vss",
    "rx_demux": "even odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_word vdd vss",
    "rx_cml_limiter": "inp inn outp outn ibias vdd vss",
    "rx_cml2cmos": "inp inn outp outn vdd vss",
    "rx_retime_flop": "d ck ckb q vdd vss",
    "rx_switch_flop": "d ck ckb master q vdd vss",
    "rx_clock_delay": "inp inn clk clkb " + " ".join(delay_code.PINS) + " lp_mode ibias vdd vss",
}

BIAS_CURRENT = 100e-6
SEED = 0x7F
TRAIN_SEED = 1

# The compared window starts 16 ns in, once the clock, which arrives after the 4.15 ns flight of its
# channel, and the AC-coupled converter have settled (setting 0 holds within 0.5 ps from 11 ns at 2 Gb/s
# and 14 ns at 1 Gb/s on). The latency search, and the lag search of the CTLE eye, span 8 ns of flight
# and front end plus 16 bits of sampler, demux and word register: windows of 24, 32 and 36 bits at 1, 2
# and 2.5 Gb/s, against latencies of 10, 15 and 17 bits found at tt.
SETTLE_TIME = 16e-9
FLIGHT_TIME = 8e-9
PIPELINE_BITS = 16
COMPARED_WORDS = 33
# 10 ps, 50 phases a UI at 2 Gb/s
PHASE_STEP = 10e-12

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
    def settle_bits(self):
        return settle_bits(self.bit_rate)

    @property
    def latencies(self):
        return latencies(self.bit_rate)

    @property
    def stop_bits(self):
        return self.settle_bits + measure.WORD_BITS + max(self.latencies) + COMPARED_WORDS * measure.WORD_BITS + 4

    @property
    def stop_time(self):
        return self.stop_bits * self.unit_interval


def settle_bits(bit_rate):
    return math.ceil(round(SETTLE_TIME * bit_rate, 6))


def latencies(bit_rate):
    return range(0, math.ceil(round(FLIGHT_TIME * bit_rate, 6)) + PIPELINE_BITS)


def phase_grid(unit):
    steps = round(unit / PHASE_STEP)
    return [step * unit / steps for step in range(steps)]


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
    levels |= delay_code.levels(codes["setting"])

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
    lines += source_lines("tx_clock", "tx_cp", "tx_cn", transmitter.clock_legs(clock_bits, balanced=True))
    lines += ["xchannel_clock tx_cp tx_cn cp cn channel"]

    ports = ("dp dn cp cn ibias enable data_bias_en term_en cal_en lp_mode boost0 boost1 "
             "offset0 offset1 offset2 offset3 offset4 trim_even0 trim_even1 trim_even2 trim_even3 "
             "trim_odd0 trim_odd1 trim_odd2 trim_odd3 " + " ".join(delay_code.PINS)
             + " data0 data1 data2 data3 data4 data5 data6 data7 clk_word lp_dp lp_dn vdd 0")
    lines += ["", f"xslice {ports} rx_slice"]
    lines += ["* loads of the word outputs, one stdcell input each", *[f"cload_data{index} data{index} 0 5f" for index in range(8)],
              "cload_clk_word clk_word 0 5f"]

    saved = [f"v(data{index})" for index in range(8)] + ["v(clk_word)", "v(xslice.xdata.ctle_p)", "v(xslice.xdata.ctle_n)",
                                                        "v(xslice.clk)", "v(xslice.clkb)", "i(vvdd)"]
    # The operating point of the whole slice does not converge with the eight-stage delay line and its
    # retiming flops, as in the clock benches. 100 Mohm at every node draws at most 12 nA each.
    lines += ["", f".option rshunt=1e8 {ngspice.LARGE_DECK_SOLVER}", ".save " + " ".join(saved),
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


def eye_indices(setup, sent):
    return range(setup.settle_bits, len(sent) - max(setup.latencies) - 1)


def analyse(setup, sent, table):
    unit, settle = setup.unit_interval, setup.settle_bits
    time = table["time"]
    data = [table[f"bit{index}"] for index in range(8)]
    read_times, words = measure.read_words(time, data, table["word_clock"], setup.vdd / 2)
    after = read_times > settle * unit
    read_times, words = read_times[after], words[after]
    received = measure.stream(read_times, words, unit)
    first_index = int(math.floor(read_times[0] / unit)) - measure.WORD_BITS
    comparison = measure.compare_bits(sent, received, first_index, setup.latencies, settle)

    # energy over the reads that hold compared bits
    compared_from = int(math.ceil((settle + max(setup.latencies) - first_index) / measure.WORD_BITS))
    start, stop = read_times[max(compared_from, 0)], read_times[-1]
    energy = measure.energy_per_bit(time, table["charge"], setup.vdd, setup.bit_rate, start, stop)

    eye = measure.eye(time, table["ctle"], sent, eye_indices(setup, sent), lambda index: index * unit, unit,
                      setup.latencies, phase_grid(unit))
    return comparison, eye, energy


def simulate(setup):
    """The transistor lane with setup.codes; the comparison, CTLE eye, energy, bits sent and waveforms."""
    sent = prbs7(setup.stop_bits + 1, SEED)
    ngspice.run(deck(setup, sent), setup.folder, "lane")
    table = measure.read_table(Path(setup.folder) / "lane.dat")
    return (*analyse(setup, sent, table), sent, table)


# CPU seconds of each stage of the lane at tt, printed by make lane as each stage starts: the lane at tt
# in the CI run of 53474dc on an 8-core machine (35, 109, 1 and 378 CPU s, 2026-12-22). A machine whose
# cores share their hardware took about twice as long under a full load. At ss and -40 C the same run
# took 28, 104, 1 and 347 CPU s.
STAGE_CPU_S = {"blocks": 35, "clock_line": 110, "training": 1, "lane": 380}
STAGE_NAMES = {"blocks": "block runs", "clock_line": "clock line at static settings", "training":
               "model and training of rx_logic in Icarus", "lane": "transistor lane with the trained codes"}


class Stages:
    """Progress lines on stderr as each stage starts, and each stage's CPU seconds as figures."""

    def __init__(self):
        self.spent, self.current, self.started = {}, None, 0.0

    def start(self, name):
        self.stop()
        self.current, self.started = name, ngspice.process_cpu_seconds()
        print(f"lane: {STAGE_NAMES[name]}, about {STAGE_CPU_S[name]} CPU s at tt", file=sys.stderr, flush=True)

    def stop(self):
        if self.current is not None:
            self.spent[self.current] = ngspice.process_cpu_seconds() - self.started
            self.current = None

    def figures(self):
        self.stop()
        return [f"cpu_{name}_s = {seconds:.0f}" for name, seconds in self.spent.items()]


def check_temperature(header_temp, run_temp):
    """The header's .temp must be the run's, so that the blocks, the logic and the lane share it."""
    if not math.isclose(float(header_temp), float(run_temp), abs_tol=0.01):
        raise ValueError(f"the header runs at {header_temp:g} C but the run is at {run_temp:g} C")


def trained_codes(found, folder, bit_rate, low_power, stages=None):
    """Block runs at the run's temperature, the model built from them, and the codes the RTL trains on it
    at that temperature.

    The wake deck is not run: the logic reads no decision before its settle wait has passed, so the
    model counts the front end as settled at once (build.TRAINING_SETTLE_NS).
    """
    import train
    from model import blocks, build
    from model.defaults import BOOST_DEFAULT

    check_temperature(blocks.header_temperature(found["header"]), found["temp"])
    stages = stages or Stages()
    boost = 0 if low_power else BOOST_DEFAULT[bit_rate]
    stages.start("blocks")
    runs = build.measure_corner(found["header"], found["netlist"], folder / "blocks", found["corner"], found["vdd"],
                                wake=False)
    stages.start("clock_line")
    phases = build.sampling_phases(found["header"], found["netlist"], folder / "clock_delay", found["corner"],
                                   found["vdd"], low_power, boost, bit_rate)
    stages.start("training")
    parameters = build.parameters(runs, bit_rate, low_power, boost, phases)
    trained = train.train(parameters, folder / "train", TRAIN_SEED, runs.temperature)
    codes = {name: trained[name] for name in ("boost", "ctle_offset", "trim_even", "trim_odd", "setting")}
    return parameters, codes, trained["cal_fail"]


def model_height(parameters, sent, eye, indices, unit):
    """The model's inner eye height, without noise, on the lane's bits at the lane's lag and phase."""
    from model import build

    indices = np.asarray(indices, dtype=int)
    instants = (indices + eye.lag) * unit + eye.phase
    signs = 2 * np.asarray(sent, dtype=int) - 1
    output = build.waveform(parameters, signs, instants * 1e12) * 1e-3
    return measure.inner_height(output, np.asarray(sent, dtype=int)[indices])


def sampling_error(table, unit, vdd, after):
    """Mean rising edge of clk and clkb after the mean CTLE crossing, less half a UI, in [-UI/2, UI/2)."""
    time = table["time"]
    edges = np.concatenate([measure.crossings(time, table["clock"], vdd / 2, +1),
                            measure.crossings(time, table["clock_bar"], vdd / 2, +1)])
    crossing = measure.mean_crossing(time, table["ctle"], unit, after)
    return measure.mean_phase(edges[edges > after] - crossing, unit) - unit / 2


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bit-rate", type=float, default=2e9)
    parser.add_argument("--low-power", action="store_true")
    options = parser.parse_args(arguments)
    try:
        found = ngspice.environment()
        folder = Path(found["folder"])
        stages = Stages()
        parameters, codes, cal_fail = trained_codes(found, folder, options.bit_rate, options.low_power, stages)
        stages.start("lane")
        setup = Setup(found["corner"], found["vdd"], Path(found["header"]), Path(found["netlist"]), folder / "lane",
                      options.bit_rate, options.low_power, codes=codes)
        comparison, eye, energy, sent, table = simulate(setup)
        unit = setup.unit_interval
        if eye.height <= 0:
            raise measure.MeasureError(f"the CTLE eye is closed ({eye.height * 1e3:.1f} mV), so no model error is defined")
        predicted = model_height(parameters, sent, eye, eye_indices(setup, sent), unit)
        placement = sampling_error(table, unit, setup.vdd, setup.settle_bits * unit)
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError, RuntimeError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    print(f"errors = {comparison.errors}")
    print(f"bits = {comparison.bits}")
    print(f"ctle_eye_mv = {eye.height * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"model_ctle_eye_mv = {predicted * 1e3:.2f}")
    print(f"model_error_pct = {abs(predicted - eye.height) / eye.height * 100:.2f}")
    print(f"sampling_error_ps = {placement * 1e12:.1f}")
    print(f"sampling_distance_ps = {abs(placement) * 1e12:.1f}")
    for name, value in codes.items():
        print(f"{name} = {value}")
    print(f"cal_fail = {cal_fail}")
    print(f"latency_bits = {comparison.latency}")
    print(f"simulated_bits = {setup.stop_bits}")
    print("\n".join(stages.figures()))
    print(f"cpu_s = {ngspice.process_cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
