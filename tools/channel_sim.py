import sys
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402

NETLIST = ROOT / "spice" / "channel.spice"
LEG_RESISTANCE = 50
PULSE_WIDTH = 500e-12
PULSE_EDGE = 100e-12
PULSE_START = 1e-9
PULSE_AMPLITUDE = 0.4
PULSE_STOP = 16e-9
PULSE_STEP = 2.5e-12


def read_table(path, columns):
    """Read an ngspice wrdata file, failing on a missing, short or non-numeric file."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise ngspice.SimulationError(f"{path} is garbled: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ngspice.SimulationError(f"{path} holds {table.shape} values, expected {columns} finite columns")
    return table


def bench(netlist, analysis, output, expression="v(outp) - v(outn)"):
    return "\n".join([
        "channel bench",
        f".include \"{Path(netlist).resolve()}\"",
        f"rsp sp inp {LEG_RESISTANCE}",
        f"rsn sn inn {LEG_RESISTANCE}",
        "xchannel inp inn outp outn channel",
        f"rlp outp 0 {LEG_RESISTANCE}",
        f"rln outn 0 {LEG_RESISTANCE}",
        *analysis,
        ".control",
        "set num_threads=1",
        "run",
        f"let response = {expression}",
        f"wrdata {output} response",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def ac(folder, start=10e6, stop=3e9, points=300, netlist=NETLIST, common=False):
    """Sdd21 of the ladder between 50 ohm legs, or Scc21 if common, linear frequency steps."""
    folder = Path(folder)
    output = folder / "channel_ac.txt"
    output.unlink(missing_ok=True)
    if common:
        sources, expression = ["vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5"], "v(outp) + v(outn)"
    else:
        sources, expression = ["vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5 180"], "v(outp) - v(outn)"
    deck = bench(netlist, sources + [f".ac lin {points} {start:g} {stop:g}"], output.name, expression)
    ngspice.run(deck, folder, "channel_ac")
    table = read_table(output, 3)
    return table[:, 0], 2 * (table[:, 1] + 1j * table[:, 2])


def pulse(folder, netlist=NETLIST):
    """Differential far-end voltage for one pulse from a 50 ohm per leg source.

    The open-circuit differential amplitude is PULSE_AMPLITUDE and the output is
    returned on a uniform grid of PULSE_STEP with the pulse start at time zero.
    """
    folder = Path(folder)
    output = folder / "channel_pulse.txt"
    output.unlink(missing_ok=True)
    ramp = PULSE_EDGE / 0.8
    top = PULSE_WIDTH - ramp
    half = PULSE_AMPLITUDE / 2
    shape = f"{PULSE_START:g} {ramp:g} {ramp:g} {top:g} 1"
    deck = bench(netlist, [f"vsp sp 0 pulse(0.2 {0.2 + half:g} {shape})",
                           f"vsn sn 0 pulse(0.2 {0.2 - half:g} {shape})",
                           f".tran {PULSE_STEP:g} {PULSE_STOP:g} 0 {PULSE_STEP:g}"], output.name)
    ngspice.run(deck, folder, "channel_pulse")
    table = read_table(output, 2)
    times = np.arange(0, PULSE_STOP - PULSE_START, PULSE_STEP)
    return times, np.interp(times + PULSE_START, table[:, 0], table[:, 1])


def worst_deviation_db(reference, candidate):
    """Largest magnitude difference in dB and its index."""
    deviation = 20 * np.log10(np.abs(candidate) / np.abs(reference))
    if not np.all(np.isfinite(deviation)):
        raise ValueError("response holds a zero or non-finite point")
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), index


def cursors(times, response, interval=PULSE_WIDTH, before=1, after=4, peak_time=None):
    """Samples one interval apart around the peak, main cursor included.

    peak_time, if given, replaces the response's own peak, so that two responses
    can be sampled at the same instants.
    """
    if peak_time is None:
        peak_time = times[int(np.argmax(response))]
    offsets = np.arange(-before, after + 1)
    return peak_time, np.interp(peak_time + offsets * interval, times, response)


def rise_time(times, response, fraction=0.5):
    """First instant at which the response rises through fraction of its peak."""
    level = fraction * np.max(response)
    above = np.flatnonzero(response >= level)
    if level <= 0 or above.size == 0 or above[0] == 0:
        raise ValueError("response has no rising crossing")
    index = above[0]
    share = (level - response[index - 1]) / (response[index] - response[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])
