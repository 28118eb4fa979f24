"""Write cells/rx_clock_delay.sch, cells/rx_retime_flop.sch and cells/rx_switch_flop.sch from the device lists below.

Every device is placed on a grid with a label on each pin and the reason for its size beside it.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from delay_code import CODE_BITS, PINS as CODE_PINS  # noqa: E402

STAGES = 8
SIDES = {"p": "inp", "n": "inn"}
UNIT = "2.42u"
SWAPPED_STAGES = (2, 3, 6, 7)


def groups(stage):
    """Code bits loaded on one stage: the single unit and pair 1 on stage 1, pairs 2k-2 and 2k-1 on stage k."""
    return (0, 1) if stage == 1 else (2 * stage - 2, 2 * stage - 1)


def units(bit):
    return 1 if bit == 0 else 2


def mos(kind, drain, gate, source, body, w, l, m=1, note=""):
    return {"kind": kind, "pins": (drain, gate, source, body), "w": w, "l": l, "m": m, "note": note}


def cap(top, bottom, m, note=""):
    return {"kind": "cap", "pins": (top, bottom), "m": m, "note": note}


def flop(d, ck, ckb, q, name, note=""):
    return {"kind": "flop", "pins": (d, ck, ckb, q, "vdd", "vss"), "name": name, "note": note}


def switch_flop(d, ck, ckb, master, q, name, note=""):
    return {"kind": "switch_flop", "pins": (d, ck, ckb, master, q, "vdd", "vss"), "name": name, "note": note}


def delay_devices():
    """Columns of devices of rx_clock_delay, each column a list."""
    columns = [[
        mos("pmos", "ibias", "ibias", "vdd", "vdd", "1u", "0.5u", 8,
            "diode for the 200 uA of rx_bias, stiff enough that the switching stages hardly move their gates"),
        mos("pmos", "ibias", "ibias", "lp_source", "vdd", "2u", "0.5u", 8,
            "second diode, twice the first, switched in by lp_mode: a third of the stage current"),
        mos("pmos", "lp_source", "lp_mode_n", "vdd", "vdd", "2u", "0.13u", 4,
            "switch at the supply with the full gate drive, a few mV for 133 uA at ss"),
        mos("pmos", "lp_mode_n", "lp_mode", "vdd", "vdd", "0.3u", "0.13u", 1, "static, minimum size"),
        mos("nmos", "lp_mode_n", "lp_mode", "vss", "vss", "0.15u", "0.13u", 1, "static, minimum size"),
        mos("pmos", "vbn", "ibias", "vdd", "vdd", "1u", "0.5u", 8, "copies the diode current into the nmos reference"),
        mos("nmos", "vbn", "vbn", "vss", "vss", "0.5u", "0.5u", 8, "nmos reference at the same current, as stiff"),
    ]]

    for side, first in SIDES.items():
        for stage in range(1, STAGES + 1):
            node = f"{side}{stage}"
            source = first if stage == 1 else f"{side}{stage - 1}o"
            column = [
                mos("pmos", f"{node}a", "ibias", "vdd", "vdd", "1u", "0.5u", 16,
                    "starved to twice the diode current, 400 uA, 133 uA in lp_mode"),
                mos("pmos", node, source, f"{node}a", "vdd", "4u", "0.13u", 1,
                    "wide enough that the starving source alone sets the ramp"),
                mos("nmos", node, source, f"{node}b", "vss", "2u", "0.13u", 1,
                    "wide enough that the starving source alone sets the ramp"),
                mos("nmos", f"{node}b", "vbn", "vss", "vss", "0.5u", "0.5u", 16, "starved to the same current as the pmos"),
            ]
            for bit in groups(stage):
                count = units(bit)
                column += [
                    cap(node, f"{node}_plate{bit}", count,
                        "one unit, about 31 ps at ss" if count == 1 else "pair of units switched together"),
                    mos("nmos", f"{node}_plate{bit}", f"{node}_load{bit}", "vss", "vss", "1u", "0.13u", count,
                        "1u a unit, on-resistance well under the ramp time"),
                ]
            column += [
                mos("pmos", f"{node}i", node, "vdd", "vdd", "4u", "0.13u", 1,
                    "restores the edge and clocks the stage's four flops, about 8u of gate"),
                mos("nmos", f"{node}i", node, "vss", "vss", "2u", "0.13u", 1, "half the pmos width, trip near mid-rail"),
                mos("pmos", f"{node}o", f"{node}i", "vdd", "vdd", "2u", "0.13u", 1,
                    "second inverter keeps the starved nodes alternating, so rise and fall errors cancel"),
                mos("nmos", f"{node}o", f"{node}i", "vss", "vss", "1u", "0.13u", 1, "half the pmos width, trip near mid-rail"),
            ]
            columns.append(column)

    # One flop pair a unit group, shared by both sides of its stage. The flops load their ck and ckb
    # pins unequally, by an amount that follows the code, so stages 2, 3, 6 and 7 take ck from the n side.
    for stage in range(1, STAGES + 1):
        lead, other = ("n", "p") if stage in SWAPPED_STAGES else ("p", "n")
        column = []
        for bit in groups(stage):
            code = f"stage{stage}_code{bit}"
            column += [
                flop(CODE_PINS[bit], f"{lead}{stage}i", f"{other}{stage}i", code, f"xsync{stage}_{bit}",
                     f"takes the code bit as {lead} falls, so the switching flop sees it still for a period"),
                switch_flop(code, f"{lead}{stage}i", f"{other}{stage}i", f"{other}{stage}_load{bit}",
                            f"{lead}{stage}_load{bit}", f"xswitch{stage}_{bit}",
                            f"switches the {other} load while {other} is low and the {lead} load while {lead} is low"),
            ]
        columns.append(column)

    for side in SIDES:
        other = "n" if side == "p" else "p"
        drive, cross, clock = (f"{side}d", f"{other}d", "clk" if side == "p" else "clkb")
        columns.append([
            mos("pmos", drive, f"{side}8o", "vdd", "vdd", "2u", "0.13u", 1, "predriver"),
            mos("nmos", drive, f"{side}8o", "vss", "vss", "1u", "0.13u", 1, "predriver"),
            mos("pmos", clock, drive, "vdd", "vdd", "2u", "0.13u", 4, "drives samplers, demux and 90 fF of wire"),
            mos("nmos", clock, drive, "vss", "vss", "1u", "0.13u", 4, "drives samplers, demux and 90 fF of wire"),
            mos("pmos", cross, drive, "vdd", "vdd", "1u", "0.13u", 1, "weak cross-coupling against skew"),
            mos("nmos", cross, drive, "vss", "vss", "0.5u", "0.13u", 1, "weak cross-coupling against skew"),
        ])
    return columns


def transmission_gate(out, inp, gate_n, gate_p, wn, wp, note, note_n=None):
    """An NMOS and a PMOS pass device in parallel, listed NMOS first."""
    return [mos("nmos", out, gate_n, inp, "vss", wn, "0.13u", 1, note_n or note),
            mos("pmos", out, gate_p, inp, "vdd", wp, "0.13u", 1, note)]


def inverter(out, inp, wp, wn, note):
    """A static inverter, listed PMOS first."""
    return [mos("pmos", out, inp, "vdd", "vdd", wp, "0.13u", 1, note),
            mos("nmos", out, inp, "vss", "vss", wn, "0.13u", 1, note)]


def master_and_slave(gate_w, slave_w, inverter_note):
    """Master gate open while ck is low, its inverter, slave gate open while ck is high and the output inverter."""
    master = transmission_gate("master", "d", "ckb", "ck", gate_w[0], gate_w[1], "master gate, open while ck is low",
                               gate_w[2])
    master += inverter("master_n", "master", "0.6u", "0.3u", inverter_note)
    slave = transmission_gate("slave", "master_n", "ck", "ckb", slave_w, slave_w, "slave gate, open while ck is high")
    slave += inverter("q", "slave", "2u", "1u", "drives up to 2u of switch gate")
    return master, slave


def switch_flop_devices():
    """rx_switch_flop: a dynamic master and slave whose data is held still by the synchronising flop."""
    master_gate = ("0.5u", "0.5u",
                   "master gate, open while ck is low; wider than the static flop's, as it drives the other side's switch gate")
    return list(master_and_slave(master_gate, "0.3u", "drives the slave gate only"))


def flop_devices():
    """rx_retime_flop: a static master and slave, each a transmission gate held by two inverters and a gate."""
    master, slave = master_and_slave(("0.3u", "0.3u", None), "0.5u", "drives the slave gate and the output")
    master_hold = inverter("master_hold", "master_n", "0.3u", "0.15u", "closes the loop, minimum size")
    master_hold += transmission_gate("master", "master_hold", "ck", "ckb", "0.15u", "0.3u",
                                     "loop gate, closed while the master is open")
    slave_hold = inverter("slave_hold", "q", "0.3u", "0.15u", "holds the slave only, minimum size")
    slave_hold += transmission_gate("slave", "slave_hold", "ckb", "ck", "0.15u", "0.3u",
                                    "loop gate, closed while the slave is open")
    return [master, master_hold, slave, slave_hold]


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.counts = {"M": 0, "C": 0}

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pins(self, pins, x=-600, y=-600):
        for index, (kind, net) in enumerate(pins):
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def place(self, device, x, y):
        kind = device["kind"]
        if kind in ("pmos", "nmos"):
            self.counts["M"] += 1
            drain, gate, source, body = device["pins"]
            top, bottom = (source, drain) if kind == "pmos" else (drain, source)
            self.lines += [f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name=M{self.counts['M']}",
                           f"l={device['l']}", f"w={device['w']}", "ng=1", f"m={device['m']}",
                           f"model=sg13_lv_{kind}", "spiceprefix=X", "}"]
            self.label(x - 20, y, gate, 0)
            self.label(x + 20, y - 30, top, 1)
            self.label(x + 20, y + 30, bottom, 1)
            self.label(x + 20, y, body, 1)
        elif kind == "cap":
            self.counts["C"] += 1
            top, bottom = device["pins"]
            self.lines += [f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name=C{self.counts['C']}", "model=cap_cmim",
                           f"w={UNIT}", f"l={UNIT}", f"m={device['m']}", "spiceprefix=X", "}"]
            self.label(x, y - 30, top, 1)
            self.label(x, y + 30, bottom, 1)
        elif kind == "switch_flop":
            d, ck, ckb, master, q, vdd, vss = device["pins"]
            self.lines.append(f"C {{rx_switch_flop.sym}} {x} {y} 0 0 {{name={device['name']}}}")
            for net, dy in ((d, -30), (ck, -10), (ckb, 10), (vdd, 30), (vss, 40)):
                self.label(x - 80, y + dy, net, 0)
            self.label(x + 80, y - 30, q, 1)
            self.label(x + 80, y - 10, master, 1)
        else:
            d, ck, ckb, q, vdd, vss = device["pins"]
            self.lines.append(f"C {{rx_retime_flop.sym}} {x} {y} 0 0 {{name={device['name']}}}")
            for net, dy in ((d, -30), (ck, -10), (ckb, 10), (vdd, 30), (vss, 40)):
                self.label(x - 80, y + dy, net, 0)
            self.label(x + 80, y - 30, q, 1)
        if device["note"]:
            self.lines.append(f"T {{{device['note']}}} {x + 140} {y - 40} 0 0 0.2 0.2 {{}}")

    def columns(self, columns, pitch=1200, step=200):
        for index, column in enumerate(columns):
            for row, device in enumerate(column):
                self.place(device, index * pitch, row * step)

    def text(self):
        return "\n".join(self.lines) + "\n"


def note_line(sheet, x, y):
    sheet.lines.append(f"T {{generated by tools/gen_delay_cells.py}} {x} {y} 0 0 0.3 0.3 {{}}")


def delay_sheet():
    sheet = Sheet()
    note_line(sheet, -600, -800)
    pins = [("ipin", "inp"), ("ipin", "inn"), ("opin", "clk"), ("opin", "clkb")]
    pins += [("ipin", pin) for pin in CODE_PINS] + [("ipin", "lp_mode"), ("iopin", "ibias"), ("iopin", "vdd"),
                                                   ("iopin", "vss")]
    sheet.pins(pins, y=-600 - 40 * len(pins))
    sheet.columns(delay_devices())
    return sheet.text()


def flop_sheet():
    sheet = Sheet()
    note_line(sheet, -400, -500)
    sheet.pins([("ipin", "d"), ("ipin", "ck"), ("ipin", "ckb"), ("opin", "q"), ("iopin", "vdd"), ("iopin", "vss")],
               x=-400, y=-400)
    sheet.columns(flop_devices(), pitch=700)
    return sheet.text()


def switch_flop_sheet():
    sheet = Sheet()
    note_line(sheet, -400, -500)
    sheet.pins([("ipin", "d"), ("ipin", "ck"), ("ipin", "ckb"), ("opin", "master"), ("opin", "q"), ("iopin", "vdd"),
                ("iopin", "vss")], x=-400, y=-400)
    sheet.columns(switch_flop_devices(), pitch=700)
    return sheet.text()


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    options = parser.parse_args(arguments)
    assert len(CODE_PINS) == CODE_BITS
    (options.cells / "rx_clock_delay.sch").write_text(delay_sheet())
    (options.cells / "rx_retime_flop.sch").write_text(flop_sheet())
    (options.cells / "rx_switch_flop.sch").write_text(switch_flop_sheet())
    return 0


if __name__ == "__main__":
    sys.exit(main())
