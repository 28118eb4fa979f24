import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel as model  # noqa: E402

OUTPUT = ROOT / "spice" / "channel.spice"
COMMAND = "build/venv/bin/python tools/gen_channel.py"
CELL_DELAY = 25e-12
SKIN_BRANCHES = 5
DIELECTRIC_BRANCHES = 3
FIT_FREQUENCIES = np.logspace(6, np.log10(5e9), 100)
FIT_EVALUATIONS = 4000

# corners above 20 GHz would give branch time constants under 8 ps, far below the lane's time step
CORNER_RANGE = (1e6, 2e10)


@dataclass(frozen=True)
class Ladder:
    """Lumped form of one line, with branch values per metre.

    Each section holds two LC cells. The skin network of both cells is placed in
    the second cell and the dielectric branches of both at the middle node, which
    nearly halves the node count for 0.05 dB more error at 3 GHz.
    """

    line: model.Line
    sections: int
    skin_corners: np.ndarray
    skin_resistances: np.ndarray
    optical_fraction: float
    debye_corners: np.ndarray
    debye_fractions: np.ndarray

    @property
    def cell(self):
        return self.line.length / (2 * self.sections)

    @property
    def cell_delay(self):
        return self.line.delay / (2 * self.sections)


def shortfall(cell_delay, frequency):
    """Factor on R and G that leaves a chain of lumped cells with the loss of the line."""
    return 1 / (1 + (2 * np.pi * np.asarray(frequency) * cell_delay) ** 2 / 8)


def skin_network(corners, resistances, frequency):
    ratio = 1j * np.asarray(frequency)[:, None] / corners[None, :]
    return (ratio / (1 + ratio)) @ resistances


def debye_network(optical, corners, fractions, frequency):
    return optical + (1 / (1 + 1j * np.asarray(frequency)[:, None] / corners[None, :])) @ fractions


def starting_point(line, frequency):
    """Branch values on a fixed logarithmic grid, each network fitted alone."""
    skin_corners = np.logspace(6.5, 10, SKIN_BRANCHES)
    ratio = 1j * frequency[:, None] / skin_corners[None, :]
    basis = ratio / (1 + ratio)
    target = model.skin_impedance(line, frequency)
    weight = 1 / (line.resistance + target.real)
    skin, _ = nnls(np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]]),
                   np.concatenate([target.real * weight, target.imag * weight]))

    debye_corners = np.logspace(7, 10, DIELECTRIC_BRANCHES)
    basis = np.hstack([np.ones((frequency.size, 1)), 1 / (1 + 1j * frequency[:, None] / debye_corners[None, :])])
    target = model.dielectric_response(line, frequency)
    real_weight, imaginary_weight = 1 / target.real, 1 / -target.imag
    debye, _ = nnls(np.vstack([basis.real * real_weight[:, None], basis.imag * imaginary_weight[:, None]]),
                    np.concatenate([target.real * real_weight, target.imag * imaginary_weight]))

    floor = 1e-4
    return np.concatenate([np.log(skin_corners), np.log(np.maximum(skin, floor * skin.max())),
                           np.log(debye_corners), np.log(np.maximum(debye, floor))])


def unpack(line, sections, parameters):
    skin_corners, skin_resistances, debye_corners, debye_values = np.split(
        np.exp(parameters), np.cumsum([SKIN_BRANCHES, SKIN_BRANCHES, DIELECTRIC_BRANCHES]))
    return Ladder(line, sections, skin_corners, skin_resistances, float(debye_values[0]),
                  debye_corners, debye_values[1:])


def fit_ladder(line):
    """Fit the skin and dielectric branches to the line's own R, L, G and C.

    Each error is weighed by what it does to the loss (dB) or phase (rad) of the
    whole line. The resistive parts are aimed low by 1 + (omega*tau)**2/8, tau
    being the cell delay, because a chain of lumped cells loses that much more
    than its length of line, about 0.7 dB at 3 GHz with 25 ps cells.
    """
    if not isinstance(line, model.Line):
        raise TypeError(f"expected a model.channel.Line, got {type(line).__name__}")
    sections = int(np.ceil(line.delay / (2 * CELL_DELAY)))
    frequency = FIT_FREQUENCIES
    omega = 2 * np.pi * frequency
    aim = shortfall(line.delay / (2 * sections), frequency)
    resistance, inductance, conductance, capacitance = model.mode_constants(line, frequency)
    reactance = omega * (inductance - line.odd_inductance)
    phase = omega * np.sqrt(inductance * capacitance) * line.length
    loss_scale = 20 / np.log(10) * line.length / 2
    impedance = model.LEG_IMPEDANCE

    def residuals(parameters):
        ladder = unpack(line, sections, parameters)
        skin = line.resistance + skin_network(ladder.skin_corners, ladder.skin_resistances, frequency)
        dielectric = line.odd_capacitance * debye_network(
            ladder.optical_fraction, ladder.debye_corners, ladder.debye_fractions, frequency)
        return np.concatenate([
            loss_scale * (skin.real - resistance * aim) / impedance,
            loss_scale * (-omega * dielectric.imag - conductance * aim) * impedance,
            line.length * (skin.imag - reactance) / (2 * impedance),
            phase * (dielectric.real / capacitance - 1) / 2,
        ])

    start = starting_point(line, frequency)
    lower = np.full(start.size, -np.inf)
    upper = np.full(start.size, np.inf)
    for offset, count in ((0, SKIN_BRANCHES), (2 * SKIN_BRANCHES, DIELECTRIC_BRANCHES)):
        lower[offset:offset + count] = np.log(CORNER_RANGE[0])
        upper[offset:offset + count] = np.log(CORNER_RANGE[1])
    solution = least_squares(residuals, np.clip(start, lower, upper), bounds=(lower, upper), method="trf",
                             x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=FIT_EVALUATIONS)
    if not solution.success:
        raise RuntimeError(f"{line.name}: ladder fit did not converge ({solution.message})")
    return unpack(line, sections, solution.x)


def value(number):
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"element value {number!r} is not positive")
    return f"{number:.6e}"


def section_subcircuit(name, ladder):
    line, cell = ladder.line, ladder.cell
    coupling = line.mutual_inductance / line.inductance
    text = [f".subckt {name} ap an bp bn"]

    # first cell
    for leg in "pn":
        text.append(f"r{leg}1 a{leg} {leg}1 {value(line.resistance * cell)}")
        text.append(f"l{leg}1 {leg}1 m{leg} {value(line.inductance * cell)}")
    text.append(f"k1 lp1 ln1 {coupling:.6f}")

    # end capacitance, half a cell at each end
    for end in "ab":
        for label, top, bottom, capacitance in shunts(line, end):
            text.append(f"c{label}{end} {top} {bottom} {value(ladder.optical_fraction * capacitance * cell / 2)}")

    # middle node with the dielectric branches of both cells
    for label, top, bottom, capacitance in shunts(line, "m"):
        text.append(f"c{label}m {top} {bottom} {value(ladder.optical_fraction * capacitance * cell)}")
        for index, (corner, fraction) in enumerate(zip(ladder.debye_corners, ladder.debye_fractions)):
            branch = 2 * fraction * capacitance * cell
            text.append(f"r{label}loss{index} {top} {label}loss{index} {value(1 / (2 * np.pi * corner * branch))}")
            text.append(f"c{label}loss{index} {label}loss{index} {bottom} {value(branch)}")

    # second cell with the skin network of both cells
    for leg in "pn":
        nodes = [f"m{leg}", f"{leg}2", f"{leg}3"]
        nodes += [f"{leg}skin{index}" for index in range(SKIN_BRANCHES - 1)] + [f"b{leg}"]
        text.append(f"r{leg}2 {nodes[0]} {nodes[1]} {value(line.resistance * cell)}")
        text.append(f"l{leg}2 {nodes[1]} {nodes[2]} {value(line.inductance * cell)}")
        for index, (corner, resistance) in enumerate(zip(ladder.skin_corners, ladder.skin_resistances)):
            start, end = nodes[index + 2], nodes[index + 3]
            branch = 2 * resistance * cell
            text.append(f"r{leg}skin{index} {start} {end} {value(branch)}")
            text.append(f"l{leg}skin{index} {start} {end} {value(branch / (2 * np.pi * corner))}")
    text.append(f"k2 lp2 ln2 {coupling:.6f}")
    text.append(".ends")
    return text


def shunts(line, node):
    """Each leg to ground, and leg to leg, at one node pair of a section."""
    return (("p", f"{node}p", "0", line.ground_capacitance),
            ("n", f"{node}n", "0", line.ground_capacitance),
            ("m", f"{node}p", f"{node}n", line.coupling_capacitance))


def netlist(lines=model.CHANNEL):
    ladders = [fit_ladder(line) for line in lines]
    text = [f"* generated from model/channel.py by {COMMAND}, do not edit", ""]
    for ladder in ladders:
        text += section_subcircuit(f"channel_{ladder.line.name}", ladder) + [""]

    text.append(".subckt channel inp inn outp outn")
    start = ("inp", "inn")
    for position, ladder in enumerate(ladders):
        name = ladder.line.name
        for index in range(1, ladder.sections + 1):
            if index < ladder.sections:
                end = (f"{name}_p{index}", f"{name}_n{index}")
            elif position < len(ladders) - 1:
                end = (f"{name}_endp", f"{name}_endn")
            else:
                end = ("outp", "outn")
            text.append(f"x{name}{index} {start[0]} {start[1]} {end[0]} {end[1]} channel_{name}")
            start = end
    text += [".ends channel", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="write the channel ladder from the model's line constants")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    arguments.output.write_text(netlist())


if __name__ == "__main__":
    main()
