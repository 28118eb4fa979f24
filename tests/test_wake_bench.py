import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice  # noqa: E402

pytestmark = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is part of the machine image")

DECK = ROOT / "benches" / "wake.sp"
STAND_INS = ROOT / "tests" / "cases" / "behavioural_cells.spice"
WAKE_NS = float(re.search(r"^\.param wake=(\d+)n$", DECK.read_text(), re.M)[1])
RUN_NS = float(re.search(r"^tran \S+ (\d+)n ", DECK.read_text(), re.M)[1])
STEP = 0.024
GAP = 0.2

KIT_STAND_INS = """
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 10k
.ends
.subckt cparasitic a b c=1f
c1 a b {c}
.ends
"""

# Trim gates whose differential settles exponentially from zero at the wake to (code - 7.5) steps, and
# whose common mode jumps 0.2 V above the input's at the wake and decays with the same time constant.
# The time constant runs from tau_low at code 0 to tau_high at code 15, so that the deck's even (code 0)
# and odd (code 15) samplers settle at different times.
SAMPLER = """
.subckt rx_sampler inp inn clk outp outn trim0 trim1 trim2 trim3 ibias vdd vss
rdiode vdd ibias 100k
rinp inp vss 1meg
rinn inn vss 1meg
rclk clk vss 1meg
routp outp vss 1meg
routn outn vss 1meg
bcode code vss v=logic(v(trim0,vss))+2*logic(v(trim1,vss))+4*logic(v(trim2,vss))+8*logic(v(trim3,vss))
btau tau vss v={tau_low}+({tau_high}-{tau_low})*v(code,vss)/15
bdiff diff vss v={sign}*(v(code,vss)-7.5)*{step}*(1-exp(-max(time-{wake}n,0)/v(tau,vss)))
bgap gap vss v={gap}*(time>{wake}n)*exp(-max(time-{wake}n,0)/v(tau,vss))
bp auxp vss v=0.5*(v(inp,vss)+v(inn,vss))+v(gap,vss)+0.5*v(diff,vss)
bn auxn vss v=0.5*(v(inp,vss)+v(inn,vss))+v(gap,vss)-0.5*v(diff,vss)
.ends
"""


def sampler(tau_low, tau_high, sign=1):
    return SAMPLER.format(tau_low=tau_low, tau_high=tau_high, sign=sign, step=STEP, gap=GAP, wake=WAKE_NS)


def run(folder, sampler_text, params=""):
    cells = re.sub(r"(?ms)^\.subckt rx_sampler .*?^\.ends\n", "", STAND_INS.read_text())
    (folder / "cells.spice").write_text(cells + KIT_STAND_INS + sampler_text)
    title, body = DECK.read_text().split("\n", 1)
    body = body[:body.rindex(".end")] + params + ".end\n"
    text = "\n".join([title, ".param vdd=1.2", f'.include "{folder / "cells.spice"}"', body])
    log = ngspice.run(text, folder, "wake")
    return ngspice.values(log, ["settle_ns", "ctle_settle_ns", "trim_even_settle_ns", "trim_odd_settle_ns",
                                "trim_even_step_mv", "trim_odd_step_mv", "trim_gap_settle_ns"])


def settle_ns(tau, code):
    """ns from the wake until an exponential from zero stays within a tenth of a step of the deck's final
    value, its mean over the last 20 ns of the run, which a slow exponential has not quite reached."""
    end = RUN_NS - WAKE_NS
    target = abs(code - 7.5) * STEP
    final = target * (1 - tau * 1e9 / 20 * (math.exp(-(end - 20) / (tau * 1e9)) - math.exp(-end / (tau * 1e9))))
    band = final / (10 * abs(code - 7.5))
    return -tau * 1e9 * math.log((band + target - final) / target)


def gap_settle_ns(tau):
    """ns from the wake to the end of the last 1 ns window, read as the mean of its 40 samples, whose
    gap lies more than 2 mV from the mean of the last 20 windows."""
    def window(start):
        times = start + 0.025 * np.arange(40)
        return np.mean(GAP * (times > WAKE_NS) * np.exp(-np.maximum(times - WAKE_NS, 0) / (tau * 1e9)))

    windows = np.array([window(start) for start in range(int(RUN_NS))])
    outside = np.flatnonzero(np.abs(windows - windows[-20:].mean()) > 0.002)
    return outside[-1] + 1 - WAKE_NS


def test_slow_even_trim_sets_the_settle_time(tmp_path):
    found = run(tmp_path, sampler(30e-9, 10e-9))
    assert found["trim_even_settle_ns"] == pytest.approx(settle_ns(30e-9, 0), abs=0.1)
    assert found["trim_odd_settle_ns"] == pytest.approx(settle_ns(10e-9, 15), abs=0.1)
    assert found["trim_even_step_mv"] == pytest.approx(1000 * STEP, rel=1e-3)
    assert found["trim_odd_step_mv"] == pytest.approx(1000 * STEP, rel=1e-3)
    assert found["ctle_settle_ns"] < found["trim_even_settle_ns"]
    assert found["settle_ns"] == found["trim_even_settle_ns"]
    assert found["trim_gap_settle_ns"] == pytest.approx(gap_settle_ns(30e-9))


def test_slow_odd_trim_sets_the_settle_time(tmp_path):
    found = run(tmp_path, sampler(10e-9, 30e-9))
    assert found["trim_odd_settle_ns"] == pytest.approx(settle_ns(30e-9, 15), abs=0.1)
    assert found["trim_even_settle_ns"] == pytest.approx(settle_ns(10e-9, 0), abs=0.1)
    assert found["settle_ns"] == found["trim_odd_settle_ns"]
    assert found["trim_gap_settle_ns"] == pytest.approx(gap_settle_ns(30e-9))


def test_ctle_sets_the_settle_time_behind_fast_trims(tmp_path):
    found = run(tmp_path, sampler(5e-9, 5e-9))
    assert found["trim_even_settle_ns"] == pytest.approx(settle_ns(5e-9, 0), abs=0.1)
    assert found["trim_even_settle_ns"] < found["ctle_settle_ns"]
    assert found["settle_ns"] == found["ctle_settle_ns"]


def test_the_step_follows_the_held_codes(tmp_path):
    # At codes 8 and 7 the gates carry half a step either way, so the band is a fifth of their final
    # differential. A deck that kept its own codes 0 and 15 would take a step of 1.6 mV and settle late.
    found = run(tmp_path, sampler(20e-9, 20e-9), ".param trim_even_code=8 trim_odd_code=7\n")
    assert found["trim_even_step_mv"] == pytest.approx(1000 * STEP, rel=1e-3)
    assert found["trim_odd_step_mv"] == pytest.approx(1000 * STEP, rel=1e-3)
    assert found["trim_even_settle_ns"] == pytest.approx(settle_ns(20e-9, 8), abs=0.1)
    assert found["trim_odd_settle_ns"] == pytest.approx(settle_ns(20e-9, 7), abs=0.1)


def test_a_trim_steered_the_wrong_way_gives_no_settle_time(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="settle_ns"):
        run(tmp_path, sampler(10e-9, 10e-9, sign=-1))


def test_a_sampler_without_trim_gates_fails(tmp_path):
    plain = re.sub(r"(?m)^b[pn] aux[pn] .*\n", "", sampler(10e-9, 10e-9))
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, plain)
