import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice  # noqa: E402

needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is part of the machine image")

DECK = ROOT / "benches" / "sampler.sp"

# stand-ins for the kit cells, and a sampler whose decision is its input less a known threshold
STAND_INS = """
.subckt sg13g2_inv_4 y a vdd vss
by y vss v=v(vdd,vss)-v(a,vss)
.ends
.subckt sg13g2_dfrbpq_1 q reset d clock vdd vss
rq q vss 1meg
rreset reset vss 1meg
rd d vss 1meg
rclock clock vss 1meg
.ends
.subckt rppd a b bulk w=1u l=1u m=1 b=0
r1 a b 1k
.ends
.subckt cap_cmim a b w=1u l=1u m=1
c1 a b 10f
.ends
.subckt cparasitic a b c=1f
c1 a b {c}
.ends
.subckt rx_sampler inp inn clk outp outn trim0 trim1 trim2 trim3 ibias vdd vss
rbias ibias vdd 100k
bregn regn vss v=v(inp,inn)-({threshold})
vregp regp vss 0
routp outp vss 1meg
routn outn vss 1meg
rclk clk vss 1meg
.ends
"""


def thresholds(first, weights):
    """Threshold of every code of a trim whose bits lower it by their own weight."""
    return [first - sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]


def bisection(trips):
    """Trips and transient count of the plain bisection that the deck's search must reproduce."""
    found, runs = [], 0
    for code, trip in enumerate(trips):
        if code == 0:
            low, high, steps = -0.1, 0.1, 11
        else:
            high = found[-1] + 0.001
            low, steps = high - 0.012, 7
        for _ in range(steps):
            middle = (low + high) / 2
            if middle > trip:
                high = middle
            else:
                low = middle
            runs += 1
        found.append((low + high) / 2)
    return found, runs


def search_only(trips):
    """The deck up to its step and range figures, with the stand-ins and a threshold table.

    The headroom check probes the trim's devices, which the stand-in does not have, so it is left out.
    """
    text = DECK.read_text()
    text = text[:text.index("* headroom of the trim sources")] + text[text.index("let trips = vector(16)"):]
    end = text.index("* 5 mV either side of the code 7 threshold")
    code = "+".join(f"{2 ** bit}*v(trim{bit},vss)" for bit in range(4))
    table = " ".join(f"{code_value} {trip:.9g}" for code_value, trip in enumerate(trips))
    threshold = f"pwl(({code})/1.2, {', '.join(table.split())})"
    lines = [".param vdd=1.2", STAND_INS.replace("{threshold}", threshold)]
    return text[:end].replace("\n", "\n" + "\n".join(lines) + "\n", 1) + ".endc\n.end\n"


# the deck echoes six digits, which is far finer than one 0.094 mV cell
def run_search(tmp_path, trips):
    log = ngspice.run(search_only(trips), tmp_path, "sampler")
    names = [f"trip_code{code}" for code in range(16)] + [f"step_code{code}" for code in range(15)]
    names += ["offset_step_mv", "offset_step_max_mv", "trim_range_mv", "threshold_runs"]
    return ngspice.values(log, names)


@needs_ngspice
@pytest.mark.parametrize("weights", [(0.0035, 0.007, 0.014, 0.028), (0.0034, 0.0071, 0.0138, 0.0291)])
def test_search_lands_in_the_bisection_cells(tmp_path, weights):
    trips = thresholds(0.0257, weights)
    expected, bisection_runs = bisection(trips)
    found = run_search(tmp_path, trips)
    for code in range(16):
        assert found[f"trip_code{code}"] == pytest.approx(1000 * expected[code], abs=1e-3)
    assert bisection_runs == 116
    assert found["threshold_runs"] <= 64


@needs_ngspice
def test_search_follows_an_uneven_trim(tmp_path):
    # code 8 lands 2.6 mV past its predicted threshold, so the search must walk out and back
    trips = thresholds(0.0301, (0.0036, 0.0072, 0.0141, 0.0308))
    expected, _ = bisection(trips)
    found = run_search(tmp_path, trips)
    for code in range(16):
        assert found[f"trip_code{code}"] == pytest.approx(1000 * expected[code], abs=1e-3)
    steps = [1000 * (expected[code] - expected[code + 1]) for code in range(15)]
    for code in range(15):
        assert found[f"step_code{code}"] == pytest.approx(steps[code], abs=1e-3)
    # the 3 to 4 carry is the smallest step and the 7 to 8 carry the largest
    assert found["offset_step_mv"] == pytest.approx(min(steps), abs=1e-3)
    assert found["offset_step_mv"] == pytest.approx(3.3, abs=0.1)
    assert found["offset_step_max_mv"] == pytest.approx(max(steps), abs=1e-3)
    assert found["offset_step_max_mv"] == pytest.approx(5.9, abs=0.1)
    middle = (expected[7] + expected[8]) / 2
    reach = 1000 * min(expected[0] - middle, middle - expected[15])
    assert found["trim_range_mv"] == pytest.approx(reach, abs=1e-3)


@needs_ngspice
def test_threshold_outside_the_window_ends_at_its_edge(tmp_path):
    # bit 2 moves the wrong way, which puts code 4 and others above their windows
    trips = thresholds(0.02, (0.004, 0.008, -0.02, 0.0))
    expected, _ = bisection(trips)
    found = run_search(tmp_path, trips)
    for code in range(16):
        assert found[f"trip_code{code}"] == pytest.approx(1000 * expected[code], abs=1e-3)
    assert found["threshold_runs"] <= 2 * 116


@needs_ngspice
def test_search_follows_a_trim_whose_steps_shrink_towards_mid_code(tmp_path):
    # thresholds of the auxiliary-pair trim at ss and -40 C on the CTLE's 0.708 V (sampler bench, mV),
    # whose steps run from 5.9 mV at the ends to 5.4 mV at mid code
    measured = [42.334, 36.443, 30.646, 24.943, 19.334, 13.725, 8.209, 2.600, -2.822, -8.338, -13.854,
                -19.463, -25.072, -30.775, -36.478, -42.275]
    trips = [value / 1000 for value in measured]
    expected, _ = bisection(trips)
    found = run_search(tmp_path, trips)
    for code in range(16):
        assert found[f"trip_code{code}"] == pytest.approx(1000 * expected[code], abs=1e-3)
    assert found["threshold_runs"] <= 64
