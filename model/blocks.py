"""Block runs at one corner that the model is built from: front-end AC, CTLE DAC, sampler trim and wake."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

import ngspice  # noqa: E402
from lane import PORTS  # noqa: E402

DATA_LANE = ROOT / "spice" / "rx_data_lane.spice"
WAKE_DECK = ROOT / "benches" / "wake.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BIAS_CURRENT = 100e-6
# what rx_bias sinks from each sampler for its trim, a quarter of its 25 uA unit
TRIM_CURRENT = 6.25e-6

# the data lane's cells, with the ports the lane bench checks
LANE_CELLS = {name: PORTS[name] for name in ("rx_pad", "rx_term", "rx_lp_detect", "rx_bias", "rx_input_stage", "rx_ctle",
                                             "rx_sampler")}

OUTPUTS = [f"data{index}" for index in range(8)] + ["clk_word"]

BOOSTS = range(4)
MODES = (False, True)

# AC sweep, 40 points a decade; above 20 GHz the channel has removed the signal
AC_START = 1e6
AC_STOP = 2e10
AC_POINTS_PER_DECADE = 40
AC_COLUMNS = ["frequency", "gain_re", "gain_im", "impedance_re", "impedance_im"]

# CTLE offset codes of the DAC run: both ends, every bit alone and both mid codes
DAC_CODES = (0, 1, 2, 4, 8, 15, 16, 31)

# the wake deck's transient, run as the deck gives it
WAKE_TRAN = "tran 25p 320n 0 25p"
WAKE_CODES = ".param offset_code=16 trim_even_code=0 trim_odd_code=15"

# trim threshold search, input range and halvings
TRIM_SEARCH_MV = 60.0
TRIM_HALVINGS = 11


class BlockError(ngspice.SimulationError):
    pass


@dataclass(frozen=True)
class FrontEnd:
    """Small-signal front end at one boost code and mode, pins to CTLE output.

    gain is v(ctle_p, ctle_n) / v(dp, dn) and impedance is the differential input impedance at the
    pins, both complex, at each frequency in Hz.
    """

    boost: int
    low_power: bool
    frequency: np.ndarray
    gain: np.ndarray
    impedance: np.ndarray


def header_temperature(header):
    """The .temp of a signoff header; a header without one fails."""
    text = Path(header).read_text(errors="replace")
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", text)
    if len(found) != 1:
        raise BlockError(f"{header} holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError as error:
        raise BlockError(f"{header} has a garbled .temp: {found[0]}") from error


def include_lines(title, header, netlist, lane=True):
    """Title, corner header, cells, the stdcells where the netlist leaves them out, and the data lane."""
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    cells = LANE_CELLS if lane else {"rx_sampler": LANE_CELLS["rx_sampler"]}
    missing = ngspice.check_netlist(netlist, cells)
    if missing or not lane and not re.search(r"(?im)^\s*\.subckt\s+sg13g2_inv_4\b", Path(netlist).read_text()):
        lines.append(f'.include "{ngspice.kit_root() / STDCELLS}"')
    if lane:
        lines += front_lane_text().splitlines()
    return lines


def front_lane_text():
    """rx_data_lane without its demux, as rx_data_front.

    The demux flops sent every operating point into gmin stepping and do not load the CTLE, so they
    are left out, while every other line, the wire loads too, is the lane's own.
    """
    text = DATA_LANE.read_text().replace("\n+", " ")
    statements = text.splitlines()
    header = [line for line in statements if line.lower().startswith(".subckt rx_data_lane ")]
    demux = [line for line in statements if re.match(r"(?i)^x\S*\s.*\brx_demux\s*$", line)]
    if len(header) != 1 or len(demux) != 1:
        raise BlockError(f"{DATA_LANE} does not hold one rx_data_lane with one rx_demux")
    body = [line for line in statements if line not in header and line not in demux]
    return "\n".join([".subckt rx_data_front " + " ".join(front_ports())] + body)


def front_ports():
    text = DATA_LANE.read_text().replace("\n+", " ")
    found = re.search(r"(?im)^\.subckt\s+rx_data_lane\s+([^\n]*)", text)
    if not found:
        raise BlockError(f"{DATA_LANE} defines no rx_data_lane")
    return [port for port in found[1].split() if port not in OUTPUTS]


def level_sources(levels):
    return [f"v{name} {name} 0 {{vdd}}" if level else f"v{name} {name} 0 0" for name, level in levels.items()]


def code_levels(ctle_offset=16, trim=8):
    levels = {f"offset{index}": (ctle_offset >> index) & 1 for index in range(5)}
    levels |= {f"trim_even{index}": (trim >> index) & 1 for index in range(4)}
    levels |= {f"trim_odd{index}": (trim >> index) & 1 for index in range(4)}
    return levels


def lane_lines():
    """Bias and the data lane with its samplers and wire loads."""
    return [
        "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}",
        "xbias ibias enable data_bias_en lp_mode ib_in ib_ctle ib_in_clk ib_limiter ib_delay ib_trim_even ib_trim_odd vdd 0 rx_bias",
        "* the clock lane's bias outputs into diodes, as in the ctle_ac bench",
        "xclock_diode ib_in_clk ib_in_clk vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
        "xlimiter_diode ib_limiter ib_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
        "xdelay_diode ib_delay ib_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
        "xlane " + " ".join("0" if port == "vss" else port for port in front_ports()) + " rx_data_front",
    ]


def front_end_deck(header, netlist, corner):
    lines = include_lines(f"front end ac at {corner}", header, netlist)
    lines += ["", ".param code=0 lp=0", "* transmitter legs of 50 ohm at 0.2 V common mode",
              "vcm cm 0 0.2", "vdrive drive 0 dc 0 ac 1", "edrive_p tx_p cm drive 0 0.5",
              "edrive_n tx_n cm drive 0 -0.5", "rsource_p tx_p dp 50", "rsource_n tx_n dn 50", ""]
    levels = {"enable": 1, "data_bias_en": 1, "term_en": 1, "cal_en": 0}
    lines += level_sources(levels | code_levels())
    lines += ["vlp_mode lp_mode 0 {vdd * lp}", "vboost0 boost0 0 {vdd * (code - 2 * floor(code / 2))}",
              "vboost1 boost1 0 {vdd * floor(code / 2)}",
              "* One sampler evaluates while the other resets, as at every instant of a burst.",
              "vclk clk 0 {vdd}", "vclkb clkb 0 0", ""]
    lines += lane_lines()
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for low_power in MODES:
        for boost in BOOSTS:
            lines += [f"alterparam code={boost}", f"alterparam lp={int(low_power)}", "reset",
                      f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                      "let pins = v(dp) - v(dn)",
                      "let gain = (v(xlane.ctle_p) - v(xlane.ctle_n)) / pins",
                      "let impedance = pins / ((v(tx_p) - v(dp)) / 50)",
                      "let gain_re = real(gain)", "let gain_im = imag(gain)",
                      "let impedance_re = real(impedance)", "let impedance_im = imag(impedance)",
                      f"wrdata {front_end_file(boost, low_power)} gain_re gain_im impedance_re impedance_im",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def front_end_file(boost, low_power):
    return f"front_{'lp' if low_power else 'full'}_boost{boost}.dat"


def read_ac_table(path):
    """Columns of an AC wrdata file; a missing, short, garbled or non-finite table fails."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BlockError(f"AC table {path} is missing or empty")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    names = [name.lower() for name in lines[0].split()]
    if names != AC_COLUMNS:
        raise BlockError(f"AC table {path} has columns {names}, not {AC_COLUMNS}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BlockError(f"AC table {path} holds a value that is not a number: {error}") from error
    expected = int(np.floor(AC_POINTS_PER_DECADE * np.log10(AC_STOP / AC_START) + 1e-9)) + 1
    if rows.ndim != 2 or rows.shape[1] != len(AC_COLUMNS) or rows.shape[0] < expected:
        raise BlockError(f"AC table {path} has {len(rows)} rows of {len(AC_COLUMNS)} columns, expected {expected}")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise BlockError(f"AC table {path} holds a value that is not finite, or frequency that does not rise")
    if rows[0, 0] > AC_START * 1.01 or rows[-1, 0] < AC_STOP * 0.99:
        raise BlockError(f"AC table {path} spans {rows[0, 0]:g} to {rows[-1, 0]:g} Hz, short of the sweep")
    if np.any(rows[:, 3] <= 0):
        raise BlockError(f"AC table {path} has an input impedance with no positive real part")
    return {name: rows[:, index] for index, name in enumerate(AC_COLUMNS)}


def front_end_from_table(table, boost, low_power):
    return FrontEnd(boost, low_power, table["frequency"], table["gain_re"] + 1j * table["gain_im"],
                    table["impedance_re"] + 1j * table["impedance_im"])


def run_front_end(header, netlist, folder, corner):
    """Every boost code in both modes, keyed by (boost, low_power)."""
    folder = Path(folder)
    ngspice.run(front_end_deck(header, netlist, corner), folder, "front_end")
    return {(boost, low_power): front_end_from_table(read_ac_table(folder / front_end_file(boost, low_power)),
                                                     boost, low_power)
            for low_power in MODES for boost in BOOSTS}


def dac_deck(header, netlist, corner, vdd):
    """Burst state with the pins held equal, the CTLE offset at the ends, each bit alone and mid code."""
    lines = include_lines(f"ctle offset dac at {corner}", header, netlist)
    lines += ["", "vcm cm 0 0.2", "rsource_p cm dp 50", "rsource_n cm dn 50", ""]
    levels = {"enable": 1, "data_bias_en": 1, "term_en": 1, "cal_en": 0, "lp_mode": 0, "boost0": 0, "boost1": 0}
    lines += level_sources(levels | code_levels())
    lines += ["vclk clk 0 {vdd}", "vclkb clkb 0 0", ""] + lane_lines()
    lines += ["", ".control", "set num_threads=1"]
    for code in DAC_CODES:
        lines += [f"alter voffset{bit} dc = {vdd if code >> bit & 1 else 0.0:g}" for bit in range(5)]
        lines += ["op", f"let dac_code{code} = 1000 * (v(xlane.ctle_p) - v(xlane.ctle_n))",
                  f"print dac_code{code}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_dac(header, netlist, folder, corner, vdd):
    """mV per code of the CTLE offset DAC and the code at which its output crosses zero."""
    log = ngspice.run(dac_deck(header, netlist, corner, vdd), Path(folder), "ctle_dac")
    found = ngspice.values(log, [f"dac_code{code}" for code in DAC_CODES])
    return dac_line(DAC_CODES, [found[f"dac_code{code}"] for code in DAC_CODES])


def dac_line(codes, outputs_mv):
    """Least-squares line through the outputs; a falling DAC or one off its line by half a step fails.

    The bits are binary weighted, so a DAC within half a step of its line at every single bit is
    monotonic.
    """
    codes, outputs = np.asarray(codes, float), np.asarray(outputs_mv, float)
    if outputs.size != codes.size or outputs.size < 3 or not np.all(np.isfinite(outputs)):
        raise BlockError("the DAC run needs a finite output at every code")
    slope, intercept = np.polyfit(codes, outputs, 1)
    if slope <= 0:
        raise BlockError(f"the CTLE offset falls with the code ({slope:.3f} mV a code)")
    worst = np.max(np.abs(outputs - (slope * codes + intercept)))
    if worst > slope / 2:
        raise BlockError(f"the CTLE offset DAC is {worst:.2f} mV off its line, over half a step")
    return float(slope), float(-intercept / slope)


def trim_deck(header, netlist, corner):
    """Even sampler on a 0.8 V input through rppd, threshold of trim codes 0 and 15 by bisection.

    The input source, its load and the clock drivers are those of the sampler bench.
    """
    lines = include_lines(f"sampler trim at {corner}", header, netlist, lane=False)
    lines += ["", "vvdd vdd 0 {vdd}",
              "* clock through stdcell drivers, rising near 0.5 ns of every 1 ns period",
              "vclock clock_in 0 pulse({vdd} 0 0.45n 40p 40p 460p 1n)",
              "xclock_a clock_a clock_in vdd 0 sg13g2_inv_4", "xclock_b clock_b clock_a vdd 0 sg13g2_inv_4",
              "xclock_c clk clock_b vdd 0 sg13g2_inv_4",
              "vsource_p source_p 0 0.8", "vsource_n source_n 0 0.8",
              "xsource_p source_p inp 0 rppd w=1u l=1.2u m=1 b=0", "xsource_n source_n inn 0 rppd w=1u l=1.2u m=1 b=0",
              "xwire_p inp 0 cparasitic c=20f", "xwire_n inn 0 cparasitic c=20f",
              "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 0",
              "xsampler inp inn clk outp outn trim0 trim1 trim2 trim3 trim_bias vdd 0 rx_sampler", f"itrim trim_bias 0 {TRIM_CURRENT:g}",
              "xwire_out_p outp 0 cparasitic c=10f", "xwire_out_n outn 0 cparasitic c=2f",
              "* the odd sampler at mid code on the same input, for its kickback",
              "vodd_low odd_low 0 0", "vodd_high odd_high 0 {vdd}",
              "xodd inp inn clock_b odd_p odd_n odd_low odd_low odd_low odd_high odd_bias vdd 0 rx_sampler",
              f"iodd odd_bias 0 {TRIM_CURRENT:g}",
              "xwire_odd_p odd_p 0 cparasitic c=10f", "xwire_odd_n odd_n 0 cparasitic c=2f",
              "", ".control", "set num_threads=1", "op", "let supply = v(vdd)", "set supplyv = $&supply",
              "destroy all"]
    for code in (0, 15):
        level = "$supplyv" if code else "0"
        lines += [f"alter vtrim{bit} dc = {level}" for bit in range(4)]
        lines += [f"let low = {-TRIM_SEARCH_MV / 1000}", f"let high = {TRIM_SEARCH_MV / 1000}", "let step = 0",
                  f"while step < {TRIM_HALVINGS}",
                  "  let middle = (low + high) / 2", "  let level = 0.8 + middle / 2",
                  "  alter vsource_p dc = $&level", "  let level = 0.8 - middle / 2", "  alter vsource_n dc = $&level",
                  "  tran 10p 2n",
                  "  let decision = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]",
                  "  set decisionv = $&decision", "  setplot const", "  destroy all",
                  "  if $decisionv > 0", "    let high = middle", "  else", "    let low = middle", "  end",
                  "  let step = step + 1", "end",
                  "let trip = 500 * (low + high)", f"echo \"trip_code{code} = $&trip\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_trim(header, netlist, folder, corner):
    """Mean input-referred trim step in mV between codes 0 and 15; the threshold falls as the code rises."""
    log = ngspice.run(trim_deck(header, netlist, corner), Path(folder), "sampler_trim")
    found = ngspice.values(log, ["trip_code0", "trip_code15"])
    step = (found["trip_code0"] - found["trip_code15"]) / 15
    edge = TRIM_SEARCH_MV * (1 - 2.0 ** -TRIM_HALVINGS)
    if step <= 0 or max(abs(found["trip_code0"]), abs(found["trip_code15"])) >= edge:
        raise BlockError(f"trim thresholds {found['trip_code0']:.2f} and {found['trip_code15']:.2f} mV "
                         "are out of order or at the end of the search")
    return float(step)


def run_wake(header, netlist, folder, corner, codes=None):
    """settle_ns of the wake bench's own deck at this corner, with the codes held in idle (ctle_offset,
    trim_even, trim_odd) or the deck's own codes."""
    text = WAKE_DECK.read_text()
    for line in (WAKE_TRAN, WAKE_CODES):
        if text.count(line) != 1:
            raise BlockError(f"{WAKE_DECK} no longer holds the line '{line}'")
    if codes is not None:
        held = (f".param offset_code={int(codes['ctle_offset'])} trim_even_code={int(codes['trim_even'])} "
                f"trim_odd_code={int(codes['trim_odd'])}")
        text = text.replace(WAKE_CODES, held)
    title, _, body = text.partition("\n")
    deck = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])
    log = ngspice.run(deck, Path(folder), "wake")
    settle = ngspice.values(log, ["settle_ns"])["settle_ns"]
    if not 0 < settle < 200:
        raise BlockError(f"wake settle time {settle} ns is not inside the first 200 ns after the wake")
    return settle
