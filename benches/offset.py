"""Offset bench: calibration flip points on the transistors, codes from the real logic, residuals in the burst state."""

import dataclasses
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lane  # noqa: E402
import ngspice  # noqa: E402
from model.bitlevel import Codes, offset_mv  # noqa: E402
from model.defaults import BOOST_DEFAULT, CTLE_OFFSET_MID, DECISION_WORDS, TRIM_MID  # noqa: E402
from model.parameters import SliceParameters  # noqa: E402

TEMPERATURES = (-40.0, 25.0, 125.0)
TRAINING_TEMPERATURE = 25.0
SAMPLERS = ("even", "odd")
CELLS = ["rx_pad", "rx_term", "rx_lp_detect", "rx_bias", "rx_input_stage", "rx_ctle", "rx_sampler"]

CTLE_CODES = 32
TRIM_CODES = 16
CTLE_ZERO = 15.5
TRIM_ZERO = 7.5
BOOST = BOOST_DEFAULT[2e9]
BIAS_CURRENT = 100e-6
LEG_OHMS = 50.0
BURST_LEVEL = 0.2
IDLE_LEVEL = 1.2

# searches in the burst state, spans and resolution referred to the sampler input (mV)
# The source differential reaches the sampler at a DC gain near 0.3, so each search converts
# them with the gain measured just before it.
GAIN_PROBE = 0.01
RESIDUAL_SPAN = 30.0
REACH_SPAN = 80.0
RESOLUTION = 1.0
SEARCH_LIMIT = 24

# one decision: even samples from 0.1 ns and odd from 0.6 ns, each for half a 1 GHz period
# A read 0.3 ns after the edge took the odd trim reach at tt from 35 to 27 mV, so each is read
# in the last 50 ps of its phase, as late as the demultiplexer captures it.
HALF_PERIOD = 0.5e-9
STOP = 1.03e-9
EVEN_READ = (0.48e-9, 0.53e-9)
ODD_READ = (0.98e-9, 1.03e-9)
# A 20 ps step limit took a third off the bench's CPU time but moved residuals by one 0.94 mV step on
# four of six samples and the trim reach at ss by 0.6 mV (2026-12-21), so the step stays at 10 ps.
MAX_STEP = 10e-12
RELTOL = 1e-4

# searches on a differential source in series with each sampler's inputs, zero in every other run
# (mV at the sampler input)
# With cal_en high each sampler is measured at the two trim codes next to its flip, the second search
# in a band of steps below the first's result, and a result at an end of its span fails. The spans are
# wide, because a single step seen by a decision from the operating point ran from 3.2 to 9 mV at ff,
# and the odd sampler's threshold moved by up to 3 mV with the even sampler's trim code, so the lower
# code need not decide 0 again once the other trim has moved.
FINE_RESOLUTION = 0.5
LOW_SPAN = (-6.5, 12.5)
STEP_BAND = (0.5, 12.5)

# Noise of the model's calibration decisions: the 1 mV rms that the sampler-input budget books at about
# unity gain and that the statistical model adds at the pins. It is not measured in calibration. The
# loop counts 8 decisions a word of each sampler.
MODEL_NOISE_MV = 1.0
LOOP_DECISIONS = 8 * DECISION_WORDS


class OffsetError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: int | None = None
    probes: dict = dataclasses.field(default_factory=lambda: {
        "even": ("xeven.regn", "xeven.regp"), "odd": ("xodd.regn", "xodd.regp")})


# deck

def circuit(setup):
    """Data path from the pins to both samplers, with every code on its own source."""
    lines = [f"offset {setup.corner} {'sample ' + str(setup.seed) if setup.seed else 'nominal'}",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"']
    ngspice.check_netlist(setup.netlist, {cell: lane.PORTS[cell] for cell in CELLS})
    text = Path(setup.netlist).read_text(errors="replace").lower()
    if "sg13g2_stdcell.spice" not in text and ".subckt sg13g2_inv_4" not in text:
        lines.append(f'.include "{ngspice.kit_root() / lane.STDCELLS}"')

    lines += ["", "* supply and bench bias", "vvdd vdd 0 {vdd}", f"ibench vdd ibias {BIAS_CURRENT:g}",
              "venable enable 0 {vdd}", "vdata_bias_en data_bias_en 0 {vdd}", "vlp_mode lp_mode 0 0",
              ("xbias ibias enable data_bias_en lp_mode ib_in_data ib_ctle ib_in_clk ib_limiter ib_delay ib_trim_even ib_trim_odd "
               "vdd 0 rx_bias"),
              "xclock_diode ib_in_clk ib_in_clk vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
              "xlimiter_diode ib_limiter ib_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
              "* the delay line's own diode, so that the mirror output sits where the slice holds it",
              "xdelay_diode ib_delay ib_delay vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=8"]

    lines += ["", "* bench transmitter legs", f"vleg_p leg_p 0 {IDLE_LEVEL}", f"vleg_n leg_n 0 {IDLE_LEVEL}",
              f"rleg_p leg_p dp {LEG_OHMS:g}", f"rleg_n leg_n dn {LEG_OHMS:g}"]

    lines += ["", "* states and codes", "vterm_en term_en 0 0", "vcal_en cal_en 0 {vdd}"]
    lines += [f"vboost{index} boost{index} 0 {{vdd}}" if (BOOST >> index) & 1 else f"vboost{index} boost{index} 0 0"
              for index in range(2)]
    lines += [f"voffset{index} offset{index} 0 0" for index in range(5)]
    lines += [f"vtrim_{name}{index} trim_{name}{index} 0 0" for name in SAMPLERS for index in range(4)]

    # Both clocks are low at the operating point, so each sampler starts from its precharge.
    width = f"{HALF_PERIOD - 40e-12:.4g}"
    lines += ["", "* sampling clocks through stdcell drivers, one phase each",
              f"vclock clock_in 0 pulse(0 {{vdd}} 50p 40p 40p {width} {2 * HALF_PERIOD:.4g})",
              f"vclockb clockb_in 0 pulse(0 {{vdd}} {50e-12 + HALF_PERIOD:.4g} 40p 40p {width} {2 * HALF_PERIOD:.4g})",
              "xclock_a clock_a clock_in vdd 0 sg13g2_inv_4", "xclock_b clk clock_a vdd 0 sg13g2_inv_4",
              "xclockb_a clockb_a clockb_in vdd 0 sg13g2_inv_4", "xclockb_b clkb clockb_a vdd 0 sg13g2_inv_4"]

    # The demux is left out: its flops make every operating point ten times slower, and the
    # decision is read on the latch nodes, which the demux does not load.
    lines += ["", "* data path as in rx_data_lane",
              "xpad_dp dp vdd 0 rx_pad", "xpad_dn dn vdd 0 rx_pad", "xterm dp dn term_en 0 rx_term",
              "xlp dp dn lp_dp lp_dn vdd 0 rx_lp_detect",
              "xinput dp dn stage_p stage_n ib_in_data data_bias_en vdd 0 rx_input_stage",
              "xctle stage_p stage_n ctle_p ctle_n ib_ctle cal_en lp_mode boost0 boost1 "
              "offset0 offset1 offset2 offset3 offset4 vdd 0 rx_ctle",
              "xeven sense_even_p sense_even_n clk even even_n trim_even0 trim_even1 trim_even2 trim_even3 ib_trim_even "
              "vdd 0 rx_sampler",
              "xodd sense_odd_p sense_odd_n clkb odd odd_n trim_odd0 trim_odd1 trim_odd2 trim_odd3 ib_trim_odd "
              "vdd 0 rx_sampler"]

    # zero except in the fine searches, which split each shift evenly about the common mode
    lines += ["", "* shift at each sampler's inputs"]
    lines += [f"vshift_{name}_{side} sense_{name}_{side} ctle_{side} 0" for name in SAMPLERS for side in "pn"]

    lines += ["", "* wire loads as in the lane and the slice",
              "xwire_dp dp 0 cparasitic c=30f", "xwire_dn dn 0 cparasitic c=30f",
              "xwire_stage_p stage_p 0 cparasitic c=10f", "xwire_stage_n stage_n 0 cparasitic c=10f",
              "xwire_ctle_p ctle_p 0 cparasitic c=20f", "xwire_ctle_n ctle_n 0 cparasitic c=20f",
              "xwire_even even 0 cparasitic c=10f", "xwire_odd odd 0 cparasitic c=10f",
              "xwire_even_n even_n 0 cparasitic c=2f", "xwire_odd_n odd_n 0 cparasitic c=2f",
              "xwire_clk clk 0 cparasitic c=90f", "xwire_clkb clkb 0 cparasitic c=90f"]
    return lines


class Control:
    """ngspice control text for the searches, one block at a time."""

    def __init__(self, setup):
        self.setup = setup
        # Each decision is a transient with its own operating point, where direct Newton iteration failed
        # at most points and ngspice went on to gmin stepping; noopiter starts there (design notes, Offset
        # bench CPU). At the default reltol of 1e-3 a threshold moved by up to 3 mV with the other sampler's
        # trim code or the path of a search, and at 1e-4 it agreed with 1e-5 and with steps of 5 and 2.5 ps.
        self.lines = [".control", "set num_threads=1", "option noopiter", f"option reltol={RELTOL:g}",
                      "let supply = {:.6g}".format(setup.vdd)]

    def add(self, *lines):
        self.lines += list(lines)

    def temperature(self, temp):
        self.add("", f"* {temp:g} C", f"option temp = {temp:g}")

    def burst(self, source_expression="0"):
        """Pins at 200 mV with the given source differential, termination on, cal_en low."""
        self.add(f"let level = {BURST_LEVEL} + ({source_expression}) / 2", "alter vleg_p dc = $&level",
                 f"let level = {BURST_LEVEL} - ({source_expression}) / 2", "alter vleg_n dc = $&level",
                 "alter vterm_en dc = $&supply", "alter vcal_en dc = 0")

    def calibration(self):
        """Pins at LP-11 through the transmitter, termination off, cal_en high."""
        self.add(f"alter vleg_p dc = {IDLE_LEVEL}", f"alter vleg_n dc = {IDLE_LEVEL}",
                 "alter vterm_en dc = 0", "alter vcal_en dc = $&supply")

    def code(self, prefix, width, expression):
        self.add(f"let code = {expression}")
        for index in range(width):
            self.add(f"let level = supply * (floor(code / {2 ** index}) - 2 * floor(code / {2 ** (index + 1)}))",
                     f"alter v{prefix}{index} dc = $&level")

    def ctle_code(self, expression):
        self.code("offset", 5, expression)

    def trims(self, even_expression, odd_expression):
        self.code("trim_even", 4, even_expression)
        self.code("trim_odd", 4, odd_expression)

    def ctle_output(self, name):
        """Differential CTLE output at the operating point, in mV, into the const plot as name."""
        self.add("op", "let found = 1000 * (v(ctle_p) - v(ctle_n))", "set foundv = $&found",
                 "setplot const", "destroy all", f"let {name} = $foundv")

    def decide(self):
        """One sample on each sampler: decision_even and decision_odd are 1 or 0 in the const plot."""
        self.add(f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}")
        for name, window in (("even", EVEN_READ), ("odd", ODD_READ)):
            high, low = self.setup.probes[name]
            self.add(f"let window = (time ge {window[0]:g}) * (time le {window[1]:g})",
                     f"let found = mean((v({high}) - v({low})) * window)",
                     f"set {name}v = $&found")
        self.add("setplot const", "destroy all", "let decision_even = $evenv gt 0", "let decision_odd = $oddv gt 0",
                 "let decisions = decisions + 1")

    def integer_search(self, name, codes, shared, hints=None):
        """Lowest code at which each sampler decides 1, searched on both at once.

        lo holds a code known to give 0 and hi one known to give 1, with -1 and codes standing for the
        rails, so hi = codes means that no code flips the sampler. A shared search moves the CTLE
        code, which both samplers see, to the middle of the wider interval. Otherwise each trim
        moves to the middle of its own. hints names two vectors that hold the flips found at another
        temperature. Those codes and the codes below them are tried first, so a flip that has not
        moved costs two decisions.
        """
        self.add(f"let lo_even = -1", f"let hi_even = {codes}", f"let lo_odd = -1", f"let hi_odd = {codes}",
                 "let round = 0")
        if hints:
            even, odd = hints
            tries = [(even, even), (f"{even} - 1", f"{even} - 1"), (odd, odd), (f"{odd} - 1", f"{odd} - 1")] \
                if shared else [(even, odd), (f"{even} - 1", f"{odd} - 1")]
            for pick_even, pick_odd in tries:
                self.add(f"let pick_even = {pick_even}", f"let pick_odd = {pick_odd}",
                         "let useful = (pick_even gt lo_even) * (pick_even lt hi_even)"
                         " + (pick_odd gt lo_odd) * (pick_odd lt hi_odd)", "if useful gt 0")
                self.try_codes(shared)
                self.add("end")
        self.add("let open = (hi_even - lo_even gt 1) + (hi_odd - lo_odd gt 1)", "while open > 0",
                 "let pick_even = floor((lo_even + hi_even) / 2)", "let pick_odd = floor((lo_odd + hi_odd) / 2)")
        if shared:
            self.add("if hi_odd - lo_odd gt hi_even - lo_even", "let pick_even = pick_odd", "else",
                     "let pick_odd = pick_even", "end")
        self.try_codes(shared)
        self.add("let open = (hi_even - lo_even gt 1) + (hi_odd - lo_odd gt 1)",
                 f"if round ge {SEARCH_LIMIT}", "let open = 0", "end", "end")
        self.add(f'echo "{name}_even = $&hi_even"', f'echo "{name}_odd = $&hi_odd"',
                 "let hint_even = hi_even", "let hint_odd = hi_odd")

    def try_codes(self, shared):
        if shared:
            self.ctle_code("pick_even")
        else:
            self.trims("pick_even", "pick_odd")
        self.decide()
        self.narrow("pick_even", "pick_odd")
        self.add("let round = round + 1")

    def level_search(self, name, span_mv):
        """Source differential at which each sampler flips in the burst state, searched on both at once.

        The span and resolution are given at the sampler input and taken through the gain vector
        that gain() left in the const plot.
        """
        self.add(f"let span = {span_mv / 1000:g} / gain", f"let resolution = {RESOLUTION / 1000:g} / gain",
                 "let lo_even = -span", "let hi_even = span", "let lo_odd = -span", "let hi_odd = span",
                 "let round = 0", "let open = 2", "while open > 0",
                 "let pick = (lo_even + hi_even) / 2",
                 "if hi_odd - lo_odd gt hi_even - lo_even", "let pick = (lo_odd + hi_odd) / 2", "end")
        self.burst("pick")
        self.decide()
        self.narrow("pick", "pick")
        self.add("let round = round + 1", "let open = (hi_even - lo_even gt resolution) + (hi_odd - lo_odd gt resolution)",
                 f"if round ge {SEARCH_LIMIT}", "let open = 0", "end", "end",
                 "let flip = 1000 * (lo_even + hi_even) / 2", f'echo "{name}_even_source_mv = $&flip"',
                 "let flip = 1000 * (lo_odd + hi_odd) / 2", f'echo "{name}_odd_source_mv = $&flip"')

    def shifts(self, even_expression, odd_expression):
        """Differential shift in volts at each sampler's inputs, half on each side."""
        for name, expression in (("even", even_expression), ("odd", odd_expression)):
            self.add(f"let level = ({expression}) / 2", f"alter vshift_{name}_p dc = $&level",
                     f"let level = -({expression}) / 2", f"alter vshift_{name}_n dc = $&level")

    def fine_search(self, name, even_span, odd_span):
        """Shift at which each sampler flips, both bisected at once to FINE_RESOLUTION.

        Each span is a pair of expressions in mV, a shift known to give 0 and one known to give 1. The
        flips are printed in mV as name_even_mv and name_odd_mv, and the shifts return to zero.
        """
        self.add(f"let lo_even = ({even_span[0]}) / 1000", f"let hi_even = ({even_span[1]}) / 1000",
                 f"let lo_odd = ({odd_span[0]}) / 1000", f"let hi_odd = ({odd_span[1]}) / 1000",
                 f"let resolution = {FINE_RESOLUTION / 1000:g}", "let round = 0", "let open = 2", "while open > 0",
                 "let pick_even = (lo_even + hi_even) / 2", "let pick_odd = (lo_odd + hi_odd) / 2")
        self.shifts("pick_even", "pick_odd")
        self.decide()
        self.narrow("pick_even", "pick_odd")
        self.add("let round = round + 1",
                 "let open = (hi_even - lo_even gt resolution) + (hi_odd - lo_odd gt resolution)",
                 f"if round ge {SEARCH_LIMIT}", "let open = 0", "end", "end")
        self.shifts("0", "0")
        for sampler in SAMPLERS:
            self.add(f"let {name}_{sampler} = 1000 * (lo_{sampler} + hi_{sampler}) / 2",
                     f'echo "{name}_{sampler}_mv = $&{name}_{sampler}"')

    def pair_thresholds(self, name):
        """Flip shifts at the two trim codes around each flip that integer_search left in hint_even and hint_odd."""
        for sampler in SAMPLERS:
            self.add(f"let low_{sampler} = hint_{sampler} - 1", f"if low_{sampler} lt 0", f"let low_{sampler} = 0", "end",
                     f"if low_{sampler} gt {TRIM_CODES - 2}", f"let low_{sampler} = {TRIM_CODES - 2}", "end",
                     f'echo "trim_low_code_{name}_{sampler} = $&low_{sampler}"')
        self.trims("low_even", "low_odd")
        self.fine_search(f"trim_low_{name}", LOW_SPAN, LOW_SPAN)
        self.trims("low_even + 1", "low_odd + 1")
        self.fine_search(f"trim_high_{name}", *(band(f"trim_low_{name}_{sampler}") for sampler in SAMPLERS))

    def narrow(self, pick_even, pick_odd):
        """Move one end of each interval to the code or level tried, where it lies inside."""
        for name, pick in (("even", pick_even), ("odd", pick_odd)):
            self.add(f"let inside = ({pick} gt lo_{name}) * ({pick} lt hi_{name})",
                     f"let hi_{name} = hi_{name} - inside * decision_{name} * (hi_{name} - {pick})",
                     f"let lo_{name} = lo_{name} + inside * (1 - decision_{name}) * ({pick} - lo_{name})")

    def gain(self, name):
        """DC gain from the source differential to the CTLE output in the burst state."""
        self.burst(str(GAIN_PROBE))
        self.ctle_output("gain_high")
        self.burst(str(-GAIN_PROBE))
        self.ctle_output("gain_low")
        self.add(f"let gain = (gain_high - gain_low) / {2000 * GAIN_PROBE}", f'echo "gain_{name} = $&gain"')

    def text(self):
        return "\n".join(self.lines + ['echo "decisions = $&decisions"', ".endc", ".end", ""])


def start(setup):
    """Control text that first prints the CTLE output with cal_en high at 25 C and mid code.

    Every run of one sample prints the same figure, which shows that the runs share their mismatch.
    """
    control = Control(setup)
    control.add("let decisions = 0")
    control.temperature(TRAINING_TEMPERATURE)
    control.trims(str(TRIM_MID), str(TRIM_MID))
    control.ctle_code(str(CTLE_OFFSET_MID))
    control.calibration()
    control.ctle_output("check")
    control.add('echo "mismatch_check_mv = $&check"')
    return control


def band(low_flip):
    """Span of the upper code's flip shift, one step of STEP_BAND below the lower code's."""
    return f"{low_flip} - {STEP_BAND[1]}", f"{low_flip} - {STEP_BAND[0]}"


def run(setup, control, name):
    text = "\n".join(circuit(setup) + [""] + [control.text()])
    return ngspice.run(text, setup.folder, name)


# model of the calibration that the logic trains on

def slice_parameters(corner, ctle_step, trim_steps, offsets):
    return SliceParameters(corner=corner, bit_rate=2e9, low_power=False, boost=BOOST, ctle_step_mv=ctle_step,
                           ctle_zero_code=CTLE_ZERO, trim_step_mv=tuple(trim_steps),
                           sampler_offset_mv=tuple(offsets), noise_mv_rms=MODEL_NOISE_MV)


def ctle_model(corner, ctle_step, ctle_flips):
    """SliceParameters whose samplers, with both trims at TRIM_MID, flip at the given CTLE codes.

    ctle_step is the burst-state CTLE step in mV. Each threshold lies half a code below its flip, and
    the trim step is the CTLE step, because this model serves the CTLE search alone.
    """
    check_step(ctle_step, "CTLE")
    offsets = [-ctle_step * (flip - 0.5 - CTLE_ZERO) - ctle_step * (TRIM_MID - TRIM_ZERO) for flip in ctle_flips]
    return slice_parameters(corner, ctle_step, (ctle_step, ctle_step), offsets)


def trim_model(corner, ctle_step, ctle_code, ctle_flips, pairs):
    """SliceParameters that hold the measured offsets at both trim codes around each flip, at CTLE code ctle_code.

    pairs holds for each sampler (code, offset at code, offset at code + 1) in mV with cal_en high.
    Every trim code has its own offset, because one pair's step can differ from the DAC's mean step by
    half or more. At TRIM_MID the model keeps the offset of ctle_model where that lies on the pair's
    correct side, so the logic's CTLE search, made with both trims at mid, ends on ctle_code again.
    Between known codes the offsets are interpolated, and beyond them the trim moves by the CTLE step,
    which the trim step is designed to match. Other CTLE codes move every offset by ctle_step a code.
    """
    check_step(ctle_step, "CTLE")
    shift = ctle_step * (ctle_code - CTLE_ZERO)
    steps, rows = [], []
    for (code, low, high), flip in zip(pairs, ctle_flips):
        step = high - low
        check_step(step, f"trim at code {code}")
        steps.append(step)
        known = {code: low, code + 1: high}
        anchor = ctle_step * (ctle_code - flip + 0.5)
        if (TRIM_MID < code and anchor < low) or (TRIM_MID > code + 1 and anchor > high):
            known[TRIM_MID] = anchor
        rows.append(tuple(float(value - shift) for value in trim_row(known, ctle_step)))
    return dataclasses.replace(slice_parameters(corner, ctle_step, steps, (0.0, 0.0)), trim_code_mv=tuple(rows))


def trim_row(known, step):
    """Offset at every trim code through the known ones, with the given step beyond them."""
    codes = sorted(known)
    row = []
    for code in range(TRIM_CODES):
        if code <= codes[0]:
            row.append(known[codes[0]] - step * (codes[0] - code))
        elif code >= codes[-1]:
            row.append(known[codes[-1]] + step * (code - codes[-1]))
        else:
            below = max(point for point in codes if point <= code)
            above = min(point for point in codes if point > code)
            row.append(known[below] + (known[above] - known[below]) * (code - below) / (above - below))
    return row


def check_step(step, what):
    if not (math.isfinite(step) and step > 0):
        raise OffsetError(f"{what} step {step} mV is not positive, so the DAC, its sign or a threshold is wrong")


def fraction(pair):
    """Threshold above the lower code of a pair, in steps."""
    _, low, high = pair
    return -low / (high - low)


def keep_new_chance(previous_mv, new_mv, noise_mv, decisions):
    """Chance that the loop keeps the newer of its last two codes, from their offsets in mV.

    The count of ones at each code is binomial with p = Phi(offset / noise), and the newer code is kept
    when its count lies no further from half the decisions than the older one's.
    """
    if not (noise_mv > 0 and decisions > 0 and decisions % 2 == 0):
        raise OffsetError(f"noise {noise_mv} mV and {decisions} decisions do not make a count")
    half = decisions // 2

    def counts(offset):
        if not math.isfinite(offset):
            raise OffsetError(f"offset {offset} mV is not a number")
        p = 0.5 * math.erfc(-offset / (noise_mv * math.sqrt(2)))
        return [math.comb(decisions, n) * p ** n * (1 - p) ** (decisions - n) for n in range(decisions + 1)]

    previous, new = counts(previous_mv), counts(new_mv)
    return sum(new[n] * sum(previous[m] for m in range(decisions + 1) if abs(m - half) >= abs(n - half))
               for n in range(decisions + 1))


def far_code_chance(parameters, sampler, ctle_code, decisions=LOOP_DECISIONS):
    """Chance that a trim search from TRIM_MID ends on the code farther from the model's threshold.

    The search walks toward the flip, so the code next to it on the side of TRIM_MID comes first.
    """
    offsets = []
    for code in range(TRIM_CODES):
        trims = {"trim_even": TRIM_MID, "trim_odd": TRIM_MID, ("trim_odd" if sampler else "trim_even"): code}
        offsets.append(offset_mv(parameters, Codes(offset=ctle_code, **trims), sampler, 25.0, with_input=False))
    flip = next((code for code in range(TRIM_CODES) if offsets[code] > 0), TRIM_CODES)
    if flip in (0, TRIM_CODES):
        raise OffsetError(f"the model's threshold lies beyond the trim's reach at CTLE code {ctle_code}")
    low, high = flip - 1, flip
    previous, new = (low, high) if TRIM_MID <= low else (high, low)
    keep = keep_new_chance(offsets[previous], offsets[new], parameters.noise_mv_rms, decisions)
    return keep if abs(offsets[new]) > abs(offsets[previous]) else 1 - keep


# figures

def residual_mv(gain, source_flip_mv):
    """Total offset at a sampler input from the source differential at which it flips.

    The sampler decides 1 when y + offset > 0 with y = gain * source, so it flips where the
    offset equals -gain * source.
    """
    if not gain > 0:
        raise OffsetError(f"DC gain {gain} from the pins to the CTLE output is not positive")
    return -gain * source_flip_mv


def worst(values):
    """Largest magnitude among the values; a missing one fails."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise OffsetError("a residual is missing")
    return max(abs(value) for value in values)


def ctle_reach(outputs):
    """Reach below and above the untrimmed offset and the mean step, from outputs at codes 0, 15, 16, 31 in mV."""
    zero = (outputs[15] + outputs[16]) / 2
    below, above = zero - outputs[0], outputs[31] - zero
    return below, above, (outputs[31] - outputs[0]) / (CTLE_CODES - 1)


def trim_reach(lowest_mv, highest_mv):
    """Reach below and above zero and the mean step, from the trim-induced offsets at codes 0 and 15."""
    return -lowest_mv, highest_mv, (highest_mv - lowest_mv) / (TRIM_CODES - 1)


def spread_mv(ctle_step, ctle_flips):
    """Even-odd spread of the sampler offsets that calibration sees, from their CTLE flips."""
    return ctle_step * abs(ctle_flips[0] - ctle_flips[1])


def same_sample(first, later):
    """The runs of one sample must draw the same mismatch, or the codes belong to another circuit."""
    if abs(first - later) > 1e-3:
        raise OffsetError(f"the CTLE output with cal_en high moved from {first} to {later} mV between runs "
                          "of one sample, so they do not share their mismatch")


def check_flip(value, codes, what):
    if not math.isfinite(value):
        raise OffsetError(f"{what} flip {value} is not a number")
    code = int(round(value))
    if abs(value - code) > 1e-6 or not 0 <= code <= codes:
        raise OffsetError(f"{what} flip {value} is not a code from 0 to {codes}")
    return code


def check_fine(value, span, what):
    """A flip shift in mV that lies inside its span; one at an end of it means that the span missed the flip."""
    if not math.isfinite(value):
        raise OffsetError(f"{what} flip shift {value} is not a number")
    if not span[0] + FINE_RESOLUTION <= value <= span[1] - FINE_RESOLUTION:
        raise OffsetError(f"{what} flip shift {value:.3f} mV lies at an end of its span {span[0]:.3f} to {span[1]:.3f} mV")
    return value


def tag(temp):
    return f"m{int(-temp)}" if temp < 0 else f"{int(temp)}"


# nominal run: reach and step on nominal devices at every temperature

def nominal(setup, report):
    control = start(setup)
    for temp in TEMPERATURES:
        name = tag(temp)
        control.temperature(temp)
        control.trims(str(TRIM_MID), str(TRIM_MID))
        control.burst()
        for code in (0, 15, 16, 31):
            control.ctle_code(str(code))
            control.ctle_output(f"ctle{code}")
            control.add(f'echo "ctle_output_{name}_code{code}_mv = $&ctle{code}"')
        control.ctle_code(str(CTLE_OFFSET_MID))
        control.gain(name)
        for trim in (0, TRIM_CODES - 1):
            control.trims(str(trim), str(trim))
            control.level_search(f"trim{trim}_{name}", REACH_SPAN)
    log = run(setup, control, "nominal")

    wanted = [f"ctle_output_{tag(temp)}_code{code}_mv" for temp in TEMPERATURES for code in (0, 15, 16, 31)]
    wanted += [f"gain_{tag(temp)}" for temp in TEMPERATURES]
    wanted += [f"trim{trim}_{tag(temp)}_{name}_source_mv" for temp in TEMPERATURES for trim in (0, 15) for name in SAMPLERS]
    found = ngspice.values(log, wanted + ["decisions"])

    ctle_least, trim_least, ctle_step_least, trim_step_least = [], [], [], []
    for temp in TEMPERATURES:
        name = tag(temp)
        outputs = {code: found[f"ctle_output_{name}_code{code}_mv"] for code in (0, 15, 16, 31)}
        below, above, step = ctle_reach(outputs)
        report(f"ctle_reach_low_{name}_mv", below)
        report(f"ctle_reach_high_{name}_mv", above)
        report(f"ctle_step_{name}_mv", step)
        report(f"ctle_mid_step_{name}_mv", outputs[16] - outputs[15])
        ctle_least += [below, above]
        ctle_step_least += [step, outputs[16] - outputs[15]]
        gain = found[f"gain_{name}"]
        report(f"gain_{name}", gain)
        for sampler in SAMPLERS:
            low, high = (residual_mv(gain, found[f"trim{trim}_{name}_{sampler}_source_mv"]) - outputs[16]
                         for trim in (0, 15))
            below, above, step = trim_reach(low, high)
            report(f"trim_reach_low_{sampler}_{name}_mv", below)
            report(f"trim_reach_high_{sampler}_{name}_mv", above)
            report(f"trim_step_{sampler}_{name}_mv", step)
            trim_least += [below, above]
            trim_step_least.append(step)
    report("ctle_dac_range_mv", min(ctle_least))
    report("ctle_step_min_mv", min(ctle_step_least))
    report("trim_range_mv", min(trim_least))
    report("trim_step_min_mv", min(trim_step_least))
    report("decisions", found["decisions"])


# sample run: calibrate, train on the real logic, measure in the burst state

def calibration_temperatures(setup):
    return sorted({setup.temp, TRAINING_TEMPERATURE})


def sample(setup, report, trainer):
    temps = calibration_temperatures(setup)

    # CTLE flips with the trims at mid code, and the burst-state CTLE step
    control = start(setup)
    for temp in temps:
        name = tag(temp)
        control.temperature(temp)
        control.trims(str(TRIM_MID), str(TRIM_MID))
        control.burst()
        for code in (0, CTLE_CODES - 1):
            control.ctle_code(str(code))
            control.ctle_output(f"ctle{code}")
        control.add(f"let step = (ctle{CTLE_CODES - 1} - ctle0) / {CTLE_CODES - 1}", f'echo "ctle_step_{name}_mv = $&step"')
        control.calibration()
        control.integer_search(f"ctle_flip_{name}", CTLE_CODES, shared=True,
                               hints=("hint_even", "hint_odd") if temp != temps[0] else None)
    log = run(setup, control, "calibrate_ctle")
    found = ngspice.values(log, ["mismatch_check_mv"] + [f"ctle_step_{tag(temp)}_mv" for temp in temps]
                           + [f"ctle_flip_{tag(temp)}_{name}" for temp in temps for name in SAMPLERS] + ["decisions"])
    decisions = found["decisions"]
    check = found["mismatch_check_mv"]

    steps, ctle_flips, ctle_codes = {}, {}, {}
    for temp in temps:
        name = tag(temp)
        steps[temp] = found[f"ctle_step_{name}_mv"]
        ctle_flips[temp] = tuple(check_flip(found[f"ctle_flip_{name}_{sampler}"], CTLE_CODES, "CTLE") for sampler in SAMPLERS)
        parameters = ctle_model(setup.corner, steps[temp], ctle_flips[temp])
        ctle_codes[temp] = trainer(parameters, setup.folder / f"ctle_{name}", temp)["ctle_offset"]

    # trim flips at the CTLE code that the logic chose, then the threshold at both codes next to each
    control = start(setup)
    for temp in temps:
        name = tag(temp)
        control.temperature(temp)
        control.ctle_code(str(ctle_codes[temp]))
        control.calibration()
        control.integer_search(f"trim_flip_{name}", TRIM_CODES, shared=False,
                               hints=("hint_even", "hint_odd") if temp != temps[0] else None)
        control.pair_thresholds(name)
    log = run(setup, control, "calibrate_trim")
    wanted = [f"{key}_{tag(temp)}_{sampler}" for key in ("trim_flip", "trim_low_code") for temp in temps
              for sampler in SAMPLERS]
    wanted += [f"trim_{end}_{tag(temp)}_{sampler}_mv" for end in ("low", "high") for temp in temps for sampler in SAMPLERS]
    found = ngspice.values(log, ["mismatch_check_mv", "decisions"] + wanted)
    decisions += found["decisions"]
    same_sample(check, found["mismatch_check_mv"])

    codes = {}
    for temp in temps:
        name = tag(temp)
        trim_flips = tuple(check_flip(found[f"trim_flip_{name}_{sampler}"], TRIM_CODES, "trim") for sampler in SAMPLERS)
        pairs = []
        for sampler, flip in zip(SAMPLERS, trim_flips):
            if flip in (0, TRIM_CODES):
                raise OffsetError(f"the {sampler} trim search ended at a rail at {temp:g} C, so no two codes hold its threshold")
            code = check_flip(found[f"trim_low_code_{name}_{sampler}"], TRIM_CODES - 2, "trim pair")
            low = check_fine(found[f"trim_low_{name}_{sampler}_mv"], LOW_SPAN, f"{sampler} trim {code}")
            high = check_fine(found[f"trim_high_{name}_{sampler}_mv"], (low - STEP_BAND[1], low - STEP_BAND[0]),
                              f"{sampler} trim {code + 1}")
            pairs.append((code, -low, -high))
        parameters = trim_model(setup.corner, steps[temp], ctle_codes[temp], ctle_flips[temp], pairs)
        codes[temp] = trainer(parameters, setup.folder / f"trim_{name}", temp)
        kept = codes[temp]["ctle_offset"]
        report(f"ctle_flip_even_{name}", ctle_flips[temp][0])
        report(f"ctle_flip_odd_{name}", ctle_flips[temp][1])
        report(f"ctle_step_{name}_mv", steps[temp])
        for index, sampler in enumerate(SAMPLERS):
            report(f"trim_flip_{sampler}_{name}", trim_flips[index])
            report(f"trim_low_{sampler}_{name}_mv", pairs[index][1])
            report(f"trim_high_{sampler}_{name}_mv", pairs[index][2])
            report(f"trim_fraction_{sampler}_{name}", fraction(pairs[index]))
            report(f"far_chance_{sampler}_{name}", far_code_chance(parameters, index, kept))
        # The pairs were measured at the code of the CTLE model. Where the logic keeps another code, the
        # model takes them there by the CTLE step.
        report(f"ctle_moved_{name}", kept - ctle_codes[temp])
        for key in ("ctle_offset", "trim_even", "trim_odd", "cal_fail"):
            report(f"{key}_{name}", codes[temp][key])
    report("even_odd_spread_mv", spread_mv(steps[setup.temp], ctle_flips[setup.temp]))

    # residuals in the burst state
    # A case whose temperature and codes repeat an earlier one is measured once.
    cases = [("trimmed", setup.temp, codes[setup.temp])]
    cases += [(f"frozen_{tag(temp)}", temp, codes[TRAINING_TEMPERATURE]) for temp in (TEMPERATURES[0], TEMPERATURES[-1])]
    measured = {}
    for case, temp, trained in cases:
        measured.setdefault((temp,) + tuple(trained[key] for key in ("ctle_offset", "trim_even", "trim_odd")), case)
    control = start(setup)
    for (temp, ctle, trim_even, trim_odd), case in measured.items():
        control.temperature(temp)
        control.ctle_code(str(ctle))
        control.trims(str(trim_even), str(trim_odd))
        control.gain(case)
        control.level_search(case, RESIDUAL_SPAN)
    log = run(setup, control, "residual")
    found = ngspice.values(log, ["mismatch_check_mv"] + [f"gain_{case}" for case in measured.values()]
                           + [f"{case}_{name}_source_mv" for case in measured.values() for name in SAMPLERS]
                           + ["decisions"])
    decisions += found["decisions"]
    same_sample(check, found["mismatch_check_mv"])

    residuals, saturated = {}, 0
    for case, temp, trained in cases:
        source_case = measured[(temp,) + tuple(trained[key] for key in ("ctle_offset", "trim_even", "trim_odd"))]
        gain = found[f"gain_{source_case}"]
        for name in SAMPLERS:
            source = found[f"{source_case}_{name}_source_mv"]
            saturated += int(abs(source) * gain > RESIDUAL_SPAN - RESOLUTION)
            residuals[case, name] = residual_mv(gain, source)
            report(f"{case}_{name}_mv", residuals[case, name])
        report(f"gain_{case}", gain)
    report("residual_mv", worst(residuals["trimmed", name] for name in SAMPLERS))
    report("frozen_mv", worst(residuals[case, name] for case, _, _ in cases[1:] for name in SAMPLERS))
    report("residual_at_span", saturated)
    report("decisions", decisions)


def environment_setup():
    found = ngspice.environment()
    seed = os.environ.get("SIGNOFF_SEED")
    return Setup(found["corner"], found["vdd"], found["temp"], Path(found["header"]), Path(found["netlist"]),
                 Path(found["folder"]) / "offset", int(seed) if seed else None)


def logic_trainer(parameters, folder, temp):
    import train
    return train.train_offsets(parameters, folder, seed=1, temperature=temp)


def main():
    lines = []

    def report(name, value):
        lines.append(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    try:
        setup = environment_setup()
        if setup.seed is None:
            nominal(setup, report)
        else:
            report("seed", setup.seed)
            sample(setup, report, logic_trainer)
    except (ngspice.SimulationError, OffsetError, RuntimeError, OSError, ValueError, KeyError) as error:
        print("\n".join(lines))
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {ngspice.cpu_seconds():.0f}")
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
