"""Sampler bench at the lane's conditions: the front end's operating point gives the corner's CTLE output
common mode and the trim current of rx_bias, and the sampler deck runs on them."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sampler.sp"
DEFAULTS = ".param input_cm=0.8 trim_current=6.25u"
CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_input_stage", "rx_ctle", "rx_sampler"]
BIAS_CURRENT = 100e-6

# the common mode that a run may force in place of the CTLE's, in V
FORCED_CM = "SIGNOFF_INPUT_CM"

FIGURES = ["input_cm_v", "dac_margin_mv", "offset_step_mv", "offset_step_max_mv", "trim_range_mv", "resolve_ps",
           "kickback_mv", "input_cap_ff"]


class SamplerError(RuntimeError):
    pass


def includes(setup):
    """Header, netlist, and the kit's stdcells unless the netlist holds the clock drivers and capture flops."""
    lines = [f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    ngspice.check_netlist(setup["netlist"], {cell: lane.PORTS[cell] for cell in CELLS})
    text = Path(setup["netlist"]).read_text(errors="replace")
    defined = all(re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text) for cell in ("sg13g2_inv_4", "sg13g2_dfrbpq_1"))
    if "sg13g2_stdcell.spice" not in text and not defined:
        lines.append(f'.include "{ngspice.kit_root() / lane.STDCELLS}"')
    return lines


def front_end_deck(setup):
    """Front end in a burst as the op bench builds it, with both samplers as its load, trims at mid code."""
    lines = [f"sampler front end {setup['corner']}"] + includes(setup)
    lines += ["", "vvdd vdd 0 {vdd}", "* pins at 0.2 V through 50 ohm, termination on",
              "vpins pins 0 0.2", "rsource_p pins pin_p 50", "rsource_n pins pin_n 50",
              "xpad_p pin_p vdd 0 rx_pad", "xpad_n pin_n vdd 0 rx_pad", "vterm_en term_en 0 {vdd}",
              "xterm pin_p pin_n term_en 0 rx_term",
              "", "* bias, with the trim current of each sampler through a sense source",
              f"ibench vdd ibias {BIAS_CURRENT:g}", "venable enable 0 {vdd}", "vdata_bias_en data_bias_en 0 {vdd}",
              "vlp_mode lp_mode 0 0",
              "xbias ibias enable data_bias_en lp_mode bias_input bias_ctle bias_clock bias_limiter bias_delay "
              "bias_even bias_odd vdd 0 rx_bias",
              "xclock_diode bias_clock bias_clock vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
              "xlimiter_diode bias_limiter bias_limiter vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
              "xdelay_diode bias_delay bias_delay vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1",
              "vsense_even trim_even bias_even 0", "vsense_odd trim_odd bias_odd 0",
              "", "* input stage and ctle at boost 3 and offset code 16",
              "xinput pin_p pin_n mid_p mid_n bias_input data_bias_en vdd 0 rx_input_stage",
              "vcal_en cal_en 0 0", "vhigh high 0 {vdd}", "vlow low 0 0",
              "xctle mid_p mid_n ctle_p ctle_n bias_ctle cal_en lp_mode high high low low low low high vdd 0 rx_ctle",
              "", "* both samplers with their clocks high and the trims at mid code",
              "xeven ctle_p ctle_n high even even_n low low low high trim_even vdd 0 rx_sampler",
              "xodd ctle_p ctle_n high odd odd_n low low low high trim_odd vdd 0 rx_sampler",
              "", ".control", "set num_threads=1", "op",
              "let ctle_cm = (v(ctle_p) + v(ctle_n)) / 2", 'echo "ctle_cm_v = $&ctle_cm"',
              "let trim_even = 1e6 * i(vsense_even)", 'echo "trim_even_ua = $&trim_even"',
              "let trim_odd = 1e6 * i(vsense_odd)", 'echo "trim_odd_ua = $&trim_odd"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def sampler_deck(setup, common_mode, trim_current):
    """The sampler deck behind the corner's header and netlist, at the given common mode (V) and trim current (A)."""
    text = DECK.read_text()
    if text.count(DEFAULTS) != 1:
        raise SamplerError(f"{DECK} no longer holds the line '{DEFAULTS}'")
    text = text.replace(DEFAULTS, f".param input_cm={common_mode:.6g} trim_current={trim_current:.6g}")
    title, _, body = text.partition("\n")
    return "\n".join([title] + includes(setup) + [body])


def forced_common_mode(text):
    """A forced common mode in V from its environment text, or None; anything but a plausible level fails."""
    if text is None or text.strip() == "":
        return None
    try:
        value = float(text)
    except ValueError as error:
        raise SamplerError(f"{FORCED_CM}={text!r} is not a number") from error
    if not 0.3 <= value <= 1.1:
        raise SamplerError(f"{FORCED_CM}={value:g} V is no sampler input common mode")
    return value


def trim_current(found):
    """The trim current that rx_bias sinks from each sampler's diode, the mean of both, in A."""
    even, odd = found["trim_even_ua"], found["trim_odd_ua"]
    if not (even > 0 and odd > 0) or abs(even - odd) > 0.05 * (even + odd):
        raise SamplerError(f"trim currents {even:.4g} and {odd:.4g} uA are not two like positive currents")
    return (even + odd) / 2 * 1e-6


def figures(log):
    """Every 'name = number' line that the sampler deck printed, with the ones the rows need checked."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            number = float(value)
        except ValueError as error:
            raise SamplerError(f"garbled value for {name}: {value}") from error
        if not math.isfinite(number):
            raise SamplerError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SamplerError("the sampler deck printed no " + ", ".join(missing))
    steps = [found.get(f"step_code{code}") for code in range(15)]
    if None in steps:
        raise SamplerError("the sampler deck did not print a step for every pair of adjacent codes")
    if abs(min(steps) - found["offset_step_mv"]) > 1e-3 or abs(max(steps) - found["offset_step_max_mv"]) > 1e-3:
        raise SamplerError("the smallest and largest steps do not agree with the steps of the adjacent codes")
    return found


def main():
    lines = []
    try:
        setup = ngspice.environment()
        folder = Path(setup["folder"]) / "sampler"
        forced = forced_common_mode(os.environ.get(FORCED_CM))
        front = ngspice.values(ngspice.run(front_end_deck(setup), folder, "front_end"),
                               ["ctle_cm_v", "trim_even_ua", "trim_odd_ua"])
        current = trim_current(front)
        lines += [f"ctle_cm_v = {front['ctle_cm_v']:.6g}", f"trim_current_ua = {current * 1e6:.6g}"]
        common_mode = front["ctle_cm_v"] if forced is None else forced
        found = figures(ngspice.run(sampler_deck(setup, common_mode, current), folder, "sampler"))
        lines += [f"{name} = {value:.6g}" for name, value in found.items()]
    except (ngspice.SimulationError, SamplerError, OSError, ValueError, KeyError) as error:
        print("\n".join(lines))
        print(f"sampler failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"ngspice_cpu_s = {ngspice.cpu_seconds():.0f}")
    print(f"cpu_s = {ngspice.process_cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
