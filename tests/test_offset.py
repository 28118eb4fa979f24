import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice  # noqa: E402
import offset  # noqa: E402
from model import bitlevel  # noqa: E402
from model.bitlevel import Codes  # noqa: E402

needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is part of the machine image")
needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is part of the machine image")


# residual and worst case

def test_residual_is_minus_gain_times_flip():
    assert offset.residual_mv(0.5, 10.0) == pytest.approx(-5.0)
    assert offset.residual_mv(0.5, -4.0) == pytest.approx(2.0)


@pytest.mark.parametrize("gain", [0.0, -0.5, float("nan")])
def test_residual_refuses_a_gain_that_is_not_positive(gain):
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(gain, 1.0)


@pytest.mark.parametrize("values", [(3.0, -7.5), (-7.5, 3.0)])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert offset.worst(values) == 7.5


@pytest.mark.parametrize("values", [(), (2.0, None)])
def test_worst_fails_on_a_missing_residual(values):
    with pytest.raises(offset.OffsetError):
        offset.worst(values)


# reach

def test_ctle_reach_from_four_codes():
    below, above, step = offset.ctle_reach({0: -80.0, 15: -2.5, 16: 2.5, 31: 75.0})
    assert (below, above) == (80.0, 75.0)
    assert step == pytest.approx(5.0)


def test_ctle_reach_of_a_reversed_dac_is_negative():
    below, above, _ = offset.ctle_reach({0: 80.0, 15: 2.5, 16: -2.5, 31: -75.0})
    assert below < 0 and above < 0


def test_trim_reach_either_side_of_zero():
    below, above, step = offset.trim_reach(-37.5, 33.0)
    assert (below, above) == (37.5, 33.0)
    assert step == pytest.approx(4.7)


# model that reproduces the flips

def decides_one(parameters, sampler, ctle, trim):
    trims = {"trim_even": 8, "trim_odd": 8}
    trims["trim_even" if sampler == 0 else "trim_odd"] = trim
    return bitlevel.offset_mv(parameters, Codes(offset=ctle, **trims), sampler, 25.0, with_input=False) > 0


def flips_at(parameters, sampler, flip, code=None):
    """The sampler decides 1 at the flip and 0 one code below, on the CTLE (trim at mid) or on the trim."""
    if code is None:
        return decides_one(parameters, sampler, flip, 8) and not decides_one(parameters, sampler, flip - 1, 8)
    return decides_one(parameters, sampler, code, flip) and not decides_one(parameters, sampler, code, flip - 1)


@pytest.mark.parametrize("flips", [(12, 20), (20, 12), (0, 32)])
def test_model_reproduces_the_ctle_flips(flips):
    parameters, _ = offset.calibration_model("tt", 4.8, flips)
    for sampler, flip in enumerate(flips):
        if flip < 32:
            assert decides_one(parameters, sampler, flip, 8)
        if flip > 0:
            assert not decides_one(parameters, sampler, flip - 1, 8)


@pytest.mark.parametrize("ctle_flips, trim_flips", [((18, 14), (11, 6)), ((14, 18), (6, 11))])
def test_model_reproduces_both_flips_of_each_sampler(ctle_flips, trim_flips):
    code = 16
    parameters, unreconciled = offset.calibration_model("tt", 5.0, ctle_flips, trim_flips, code)
    assert unreconciled == 0
    for sampler in range(2):
        assert flips_at(parameters, sampler, ctle_flips[sampler])
        assert flips_at(parameters, sampler, trim_flips[sampler], code)


@pytest.mark.parametrize("ctle_flips, trim_flips", [((17, 17), (7, 9)), ((17, 17), (9, 7))])
def test_flips_that_disagree_keep_the_ctle_flip(ctle_flips, trim_flips):
    # ss sample 3 at 125 C: one sampler decides 1 at CTLE 17 with trim 8 in the CTLE search but needs
    # trim 9 at CTLE 17 in the trim search, so no positive trim step honours both flips
    code = 17
    parameters, unreconciled = offset.calibration_model("ss", 5.456, ctle_flips, trim_flips, code)
    assert unreconciled == 1
    odd_one_out = trim_flips.index(9)
    for sampler in range(2):
        assert flips_at(parameters, sampler, ctle_flips[sampler])
    assert flips_at(parameters, 1 - odd_one_out, trim_flips[1 - odd_one_out], code)
    assert parameters.trim_step_mv[odd_one_out] == pytest.approx(5.456)


def test_trim_step_ratio_known_answer():
    # 2.5 trim codes move the threshold as far as 1.5 CTLE codes
    assert offset.trim_step_ratio(18, 11, 16) == pytest.approx(0.6)
    assert offset.trim_step_ratio(18, 6, 16) is None


def test_flips_that_no_step_reconciles_are_counted():
    _, unreconciled = offset.calibration_model("tt", 5.0, (18, 14), (6, 11), 16)
    assert unreconciled == 2


@pytest.mark.parametrize("value", [3.5, -1.0, 33.0, float("nan")])
def test_garbled_flip_fails(value):
    with pytest.raises(offset.OffsetError):
        offset.check_flip(value, 32, "CTLE")


def test_runs_of_other_samples_are_refused():
    offset.same_sample(1.2345, 1.2345)
    with pytest.raises(offset.OffsetError):
        offset.same_sample(1.2345, 1.3)


def test_spread_of_the_flips():
    assert offset.spread_mv(5.0, (12, 20)) == offset.spread_mv(5.0, (20, 12)) == 40.0


# searches in ngspice on stand-in samplers with known thresholds

def stand_in_deck(folder, setup, control, even, odd):
    """Sources as in the bench, and samplers that compare a known function of them with zero."""
    code = "+".join(f"{2 ** index}*v(offset{index})" for index in range(5))
    trim_even = "+".join(f"{2 ** index}*v(trim_even{index})" for index in range(4))
    trim_odd = "+".join(f"{2 ** index}*v(trim_odd{index})" for index in range(4))
    lines = ["stand-in samplers", ".param vdd=1.2", "vvdd vdd 0 1.2",
             "vleg_p leg_p 0 1.2", "vleg_n leg_n 0 1.2", "rleg_p leg_p dp 50", "rleg_n leg_n dn 50",
             "rpins dp dn 100", "vterm_en term_en 0 0", "vcal_en cal_en 0 1.2"]
    lines += [f"voffset{index} offset{index} 0 0" for index in range(5)]
    lines += [f"vtrim_{name}{index} trim_{name}{index} 0 0" for name in ("even", "odd") for index in range(4)]
    lines += [f"bcode code 0 v=({code})/1.2", f"btrim_even trim_even 0 v=({trim_even})/1.2",
              f"btrim_odd trim_odd 0 v=({trim_odd})/1.2", "bpins pins 0 v=v(dp,dn)",
              f"beven even 0 v={even}", f"bodd odd 0 v={odd}", "rzero zero 0 1", "ctime zero 0 1p"]
    text = "\n".join(lines) + "\n" + control.text()
    return ngspice.run(text, folder, "search")


def stand_in_setup(tmp_path):
    return offset.Setup("tt", 1.2, 25.0, tmp_path / "header", tmp_path / "cells", tmp_path,
                        probes={"even": ("even", "zero"), "odd": ("odd", "zero")})


@needs_ngspice
@pytest.mark.parametrize("flips", [(12, 20), (20, 12), (0, 32)])
def test_ctle_search_finds_each_flip(tmp_path, flips):
    setup = stand_in_setup(tmp_path)
    control = offset.Control(setup)
    control.add("let decisions = 0")
    control.integer_search("flip", 32, shared=True)
    log = stand_in_deck(tmp_path, setup, control, f"v(code)-{flips[0] - 0.5}", f"v(code)-{flips[1] - 0.5}")
    found = ngspice.values(log, ["flip_even", "flip_odd", "decisions"])
    assert (found["flip_even"], found["flip_odd"]) == flips
    assert found["decisions"] <= 12


@needs_ngspice
@pytest.mark.parametrize("hints, most", [((12, 20), 4), ((20, 12), 4), ((13, 19), 12), ((2, 30), 14)])
def test_ctle_search_from_hints(tmp_path, hints, most):
    setup = stand_in_setup(tmp_path)
    control = offset.Control(setup)
    control.add("let decisions = 0", f"let hint_even = {hints[0]}", f"let hint_odd = {hints[1]}")
    control.integer_search("flip", 32, shared=True, hints=("hint_even", "hint_odd"))
    log = stand_in_deck(tmp_path, setup, control, "v(code)-11.5", "v(code)-19.5")
    found = ngspice.values(log, ["flip_even", "flip_odd", "decisions"])
    assert (found["flip_even"], found["flip_odd"]) == (12, 20)
    assert found["decisions"] <= most


@needs_ngspice
@pytest.mark.parametrize("flips", [(3, 11), (11, 3)])
def test_trim_search_moves_each_trim_on_its_own(tmp_path, flips):
    setup = stand_in_setup(tmp_path)
    control = offset.Control(setup)
    control.add("let decisions = 0")
    control.integer_search("flip", 16, shared=False)
    log = stand_in_deck(tmp_path, setup, control, f"v(trim_even)-{flips[0] - 0.5}", f"v(trim_odd)-{flips[1] - 0.5}")
    found = ngspice.values(log, ["flip_even", "flip_odd", "decisions"])
    assert (found["flip_even"], found["flip_odd"]) == flips
    assert found["decisions"] <= 5


@needs_ngspice
@pytest.mark.parametrize("flips", [(0.007, -0.012), (-0.012, 0.007)])
def test_level_search_finds_each_threshold(tmp_path, flips):
    setup = stand_in_setup(tmp_path)
    control = offset.Control(setup)
    control.add("let decisions = 0")
    control.add("let gain = 0.5")
    control.level_search("case", offset.RESIDUAL_SPAN)
    # the pins carry half the source differential into 100 ohm
    log = stand_in_deck(tmp_path, setup, control, f"2*v(pins)-{flips[0]}", f"2*v(pins)-{flips[1]}")
    found = ngspice.values(log, ["case_even_source_mv", "case_odd_source_mv"])
    # 0.5 mV at a gain of 0.5 is 1 mV of source
    assert found["case_even_source_mv"] == pytest.approx(1000 * flips[0], abs=1.0)
    assert found["case_odd_source_mv"] == pytest.approx(1000 * flips[1], abs=1.0)


# the whole bench on the behavioural cells

def behavioural_setup(tmp_path, seed=None):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
                                 f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerDIO.lib dio_tt",
                                 ".temp 25", ".param vdd=1.2"]) + "\n")
    return offset.Setup("tt", 1.2, 25.0, header, ROOT / "tests/cases/behavioural_cells.spice", tmp_path / "run", seed,
                        probes={"even": ("even", "even_n"), "odd": ("odd", "odd_n")})


@needs_ngspice
def test_reach_on_the_behavioural_cells(tmp_path):
    figures = {}
    offset.nominal(behavioural_setup(tmp_path), lambda name, value: figures.__setitem__(name, value))
    # 5 mV a code on both DACs: 15.5 CTLE codes and 7.5 trim codes either side
    assert figures["ctle_dac_range_mv"] == pytest.approx(77.5, abs=0.1)
    assert figures["trim_range_mv"] == pytest.approx(37.5, abs=1.0)
    assert figures["trim_step_min_mv"] == pytest.approx(5.0, abs=0.2)


@needs_ngspice
@needs_icarus
def test_calibration_and_residual_on_the_behavioural_cells(tmp_path):
    figures = {}
    offset.sample(behavioural_setup(tmp_path, seed=1), lambda name, value: figures.__setitem__(name, value),
                  offset.logic_trainer)
    # the stand-ins have no offset of their own, so every flip sits on a half code
    assert figures["ctle_flip_even_25"] == figures["ctle_flip_odd_25"] == 16
    assert figures["cal_fail_25"] == 0
    assert figures["residual_mv"] <= 5.5
    assert figures["frozen_mv"] == pytest.approx(figures["residual_mv"])


def test_garbled_log_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("flip_even = 3x\n", ["flip_even"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("flip_even = 3\n", ["flip_even", "flip_odd"])


@needs_ngspice
@needs_icarus
def test_a_repeated_case_is_measured_once(tmp_path):
    figures = {}
    setup = behavioural_setup(tmp_path, seed=1)
    setup.temp = -40.0
    offset.sample(setup, lambda name, value: figures.__setitem__(name, value), offset.logic_trainer)
    # the stand-ins do not drift, so the codes trained at -40 and 25 C agree and share one search
    assert figures["trim_even_m40"] == figures["trim_even_25"]
    assert figures["trimmed_even_mv"] == figures["frozen_m40_even_mv"]
    log = (tmp_path / "run" / "residual.log").read_text()
    assert log.count("_even_source_mv =") == 2

