import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice  # noqa: E402
from kit import kit_header  # noqa: E402

DECK = ROOT / "benches/input_offset.sp"
STAND_INS = ROOT / "tests/cases/behavioural_cells.spice"

pytestmark = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is part of the machine image")


def stage(gain, offset):
    """Input stage whose output is gain times the pin differential plus offset, both in volts."""
    return "\n".join([".subckt rx_input_stage inp inn outp outn ibias en vdd vss", "rdiode vdd ibias 10k",
                      f"bp outp vss v=0.25+{gain / 2}*(v(inp,inn)+{offset})",
                      f"bn outn vss v=0.25-{gain / 2}*(v(inp,inn)+{offset})", ".ends"])


def cells(folder, input_stage):
    # The stand-in termination's tap is held at the common mode, so the pins carry 47/97 of the
    # source differential and a gain taken from the source would read half the stage's.
    text = STAND_INS.read_text().replace("ctap tap vss 20p", "vtap tap vss 0.2")
    text = re.sub(r"(?ms)^\.subckt rx_input_stage .*?^\.ends\n", input_stage + "\n", text)
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def run(folder, input_stage):
    title, body = DECK.read_text().split("\n", 1)
    text = "\n".join([title, f'.include "{kit_header(folder)}"', f'.include "{cells(folder, input_stage)}"', body])
    log = ngspice.run(text, folder, "input_offset")
    return ngspice.values(log, ["gain", "offset_mv", "pins_mv"])


@pytest.mark.parametrize("gain, offset", [(1.25, 1.6e-3), (0.6, -0.9e-3)])
def test_offset_is_referred_to_the_pins(tmp_path, gain, offset):
    found = run(tmp_path, stage(gain, offset))
    assert found["gain"] == pytest.approx(gain, rel=1e-3)
    assert found["offset_mv"] == pytest.approx(1000 * offset, rel=1e-3)
    assert abs(found["pins_mv"]) < 1e-6


def test_a_stage_with_no_gain_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, stage(0.0, 1e-3))


def test_a_netlist_without_the_stage_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, "")
