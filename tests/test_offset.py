import dataclasses
import json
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
import slice_bench  # noqa: E402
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


@pytest.mark.parametrize("flips", [(12, 20), (20, 12), (0, 32)])
def test_ctle_model_reproduces_the_ctle_flips(flips):
    parameters = offset.ctle_model("tt", 4.8, flips)
    for sampler, flip in enumerate(flips):
        if flip < 32:
            assert decides_one(parameters, sampler, flip, 8)
        if flip > 0:
            assert not decides_one(parameters, sampler, flip - 1, 8)


def model_offset(parameters, sampler, ctle, trim):
    trims = {"trim_even": 8, "trim_odd": 8}
    trims["trim_even" if sampler == 0 else "trim_odd"] = trim
    return bitlevel.offset_mv(parameters, Codes(offset=ctle, **trims), sampler, 25.0, with_input=False)


@pytest.mark.parametrize("pairs", [((7, -1.5, 3.5), (10, -3.52, 0.88)), ((10, -3.52, 0.88), (7, -1.5, 3.5))])
def test_trim_model_holds_the_measured_offsets(pairs):
    parameters = offset.trim_model("tt", 5.0, 17, (17, 17), pairs)
    for sampler, (code, low, high) in enumerate(pairs):
        assert model_offset(parameters, sampler, 17, code) == pytest.approx(low)
        assert model_offset(parameters, sampler, 17, code + 1) == pytest.approx(high)
        assert parameters.trim_step_mv[sampler] == pytest.approx(high - low)
        # one CTLE code up moves every threshold by the CTLE step
        assert model_offset(parameters, sampler, 18, code) == pytest.approx(low + 5.0)
    assert parameters.noise_mv_rms == offset.MODEL_NOISE_MV


@pytest.mark.parametrize("flips", [(14, 20), (20, 14)])
def test_trim_model_keeps_the_ctle_search_of_ctle_model(flips):
    # Trim pairs far from mid code, on the side that each CTLE flip puts them: at mid the trim model
    # must agree with ctle_model at every CTLE code, so the logic's CTLE search cannot move.
    pairs = tuple((11, -1.0, 2.0) if flip > 17 else (4, -2.0, 1.0) for flip in flips)
    ctle = offset.ctle_model("tt", 4.8, flips)
    trim = offset.trim_model("tt", 4.8, 17, flips, pairs)
    for sampler, (code, low, high) in enumerate(pairs):
        for ctle_code in (12, 17, 22):
            assert model_offset(trim, sampler, ctle_code, 8) == pytest.approx(model_offset(ctle, sampler, ctle_code, 8))
        assert model_offset(trim, sampler, 17, code) == pytest.approx(low)
        assert model_offset(trim, sampler, 17, code + 1) == pytest.approx(high)


def test_trim_model_interpolates_to_mid_and_steps_by_the_ctle_step_beyond():
    # even: flip at CTLE 20, so at CTLE 17 and mid code the offset is 4.8 * (17 - 20 + 0.5) = -12 mV
    trim = offset.trim_model("tt", 4.8, 17, (20, 17), ((11, -1.0, 2.0), (7, -2.0, 3.0)))
    assert model_offset(trim, 0, 17, 8) == pytest.approx(-12.0)
    assert model_offset(trim, 0, 17, 10) == pytest.approx(-12.0 + 11.0 * 2 / 3)
    assert model_offset(trim, 0, 17, 14) == pytest.approx(2.0 + 2 * 4.8)
    assert model_offset(trim, 0, 17, 0) == pytest.approx(-12.0 - 8 * 4.8)
    # odd: the pair holds mid code, so the anchor is dropped
    assert model_offset(trim, 1, 17, 8) == pytest.approx(3.0)
    assert model_offset(trim, 1, 17, 2) == pytest.approx(-2.0 - 5 * 4.8)


@pytest.mark.parametrize("flip", [14, 12])
def test_trim_model_drops_an_anchor_on_the_wrong_side(flip):
    # Both pairs lie below mid with 1 mV at code 5. The even anchor, 4.8 * (17 - flip + 0.5) mV, lies
    # above it and is kept. The odd sampler's flip at CTLE 18 puts its anchor at -2.4 mV, below the pair.
    trim = offset.trim_model("tt", 4.8, 17, (flip, 18), ((4, -2.0, 1.0), (4, -2.0, 1.0)))
    assert model_offset(trim, 0, 17, 8) == pytest.approx(4.8 * (17 - flip + 0.5))
    assert model_offset(trim, 1, 17, 8) == pytest.approx(1.0 + 3 * 4.8)
    assert list(trim.trim_code_mv[1]) == sorted(trim.trim_code_mv[1])


@pytest.mark.parametrize("pair", [(7, 1.5, -3.5), (7, 2.0, 2.0), (7, float("nan"), 3.0)])
def test_trim_model_refuses_a_pair_without_a_positive_step(pair):
    with pytest.raises(offset.OffsetError):
        offset.trim_model("tt", 5.0, 17, (17, 17), (pair, (7, -1.0, 4.0)))


def test_threshold_fraction_of_a_pair():
    assert offset.fraction((7, -1.5, 3.5)) == pytest.approx(0.3)
    assert offset.fraction((7, -3.5, 1.5)) == pytest.approx(0.7)


# the loop's choice between the two codes next to a flip

def test_keep_new_chance_known_answers():
    # two decisions at each code, both at the threshold: the newer code is dropped only when its count
    # is 0 or 2 and the older's is 1, so 1 - (1/2)(1/2)
    assert offset.keep_new_chance(0.0, 0.0, 1.0, 2) == pytest.approx(0.75)
    # a saturated newer count is kept only against a saturated older one, 2 of 4 outcomes of two decisions
    assert offset.keep_new_chance(0.0, 50.0, 1.0, 2) == pytest.approx(0.5)
    assert offset.keep_new_chance(50.0, 0.0, 1.0, 2) == pytest.approx(1.0)
    # both saturated: a tie, which keeps the newer code
    assert offset.keep_new_chance(-2.0, 3.0, 1e-6, 32) == pytest.approx(1.0)


@pytest.mark.parametrize("noise, decisions", [(0.0, 32), (-1.0, 32), (1.0, 31), (1.0, 0)])
def test_keep_new_chance_refuses_a_count_that_cannot_be_made(noise, decisions):
    with pytest.raises(offset.OffsetError):
        offset.keep_new_chance(-1.0, 1.0, noise, decisions)


def test_keep_new_chance_refuses_a_garbled_offset():
    with pytest.raises(offset.OffsetError):
        offset.keep_new_chance(float("nan"), 1.0, 1.0, 32)


@pytest.mark.parametrize("pair, far", [((9, -1.5, 3.5), 1.0), ((9, -3.5, 1.5), 0.0),
                                       ((6, -1.5, 3.5), 0.0), ((6, -3.5, 1.5), 1.0)])
def test_far_code_chance_follows_the_walk_from_mid_code(pair, far):
    # Without noise both counts saturate and the newer code is kept. From code 8 the walk reaches
    # 9 before 10, and 7 before 6.
    parameters = dataclasses.replace(offset.trim_model("tt", 5.0, 16, (16, 16), (pair, pair)), noise_mv_rms=1e-6)
    assert offset.far_code_chance(parameters, 0, 16) == pytest.approx(far)
    assert offset.far_code_chance(parameters, 1, 16) == pytest.approx(far)


def test_far_code_chance_is_small_near_a_code():
    parameters = offset.trim_model("tt", 5.0, 16, (16, 16), ((7, -0.5, 4.5), (7, -4.5, 0.5)))
    assert offset.far_code_chance(parameters, 0, 16) < 0.01
    assert offset.far_code_chance(parameters, 1, 16) < 0.01


def test_far_code_chance_beyond_the_reach_fails():
    parameters = offset.trim_model("tt", 5.0, 16, (16, 16), ((7, -1.5, 3.5), (7, -1.5, 3.5)))
    with pytest.raises(offset.OffsetError):
        offset.far_code_chance(parameters, 0, 28)


@pytest.mark.parametrize("value", [-6.2, 12.3, 13.0, float("nan")])
def test_fine_flip_at_an_end_of_its_span_fails(value):
    with pytest.raises(offset.OffsetError):
        offset.check_fine(value, offset.LOW_SPAN, "trim")


def test_fine_flip_inside_its_span():
    assert offset.check_fine(3.125, offset.LOW_SPAN, "trim") == 3.125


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
    lines += [f"vshift_{name}_{side} sense_{name}_{side} 0 0" for name in ("even", "odd") for side in "pn"]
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


@needs_ngspice
@pytest.mark.parametrize("offsets", [(-3.3e-3, 2.1e-3), (2.1e-3, -3.3e-3)])
def test_fine_search_finds_each_shift(tmp_path, offsets):
    setup = stand_in_setup(tmp_path)
    control = offset.Control(setup)
    control.add("let decisions = 0")
    control.fine_search("fine", (-6.0, 6.0), (-6.0, 6.0))
    log = stand_in_deck(tmp_path, setup, control, f"v(sense_even_p,sense_even_n)+{offsets[0]}",
                        f"v(sense_odd_p,sense_odd_n)+{offsets[1]}")
    found = ngspice.values(log, ["fine_even_mv", "fine_odd_mv", "decisions"])
    # each sampler flips where the shift cancels its offset
    assert found["fine_even_mv"] == pytest.approx(-1000 * offsets[0], abs=offset.FINE_RESOLUTION / 2)
    assert found["fine_odd_mv"] == pytest.approx(-1000 * offsets[1], abs=offset.FINE_RESOLUTION / 2)
    assert found["decisions"] <= 6


@needs_ngspice
@pytest.mark.parametrize("thresholds", [((5.0, 7.37), (4.4, 10.77)), ((4.4, 10.77), (5.0, 7.37))])
def test_pair_thresholds_around_each_trim_flip(tmp_path, thresholds):
    # each stand-in has its own trim step (mV) and threshold (code)
    setup = stand_in_setup(tmp_path)
    control = offset.Control(setup)
    control.add("let decisions = 0")
    control.integer_search("flip", 16, shared=False)
    control.pair_thresholds("t")
    samplers = [f"v(sense_{name}_p,sense_{name}_n)+{step}m*(v(trim_{name})-{zero})"
                for name, (step, zero) in zip(("even", "odd"), thresholds)]
    log = stand_in_deck(tmp_path, setup, control, *samplers)
    found = ngspice.values(log, ["trim_low_code_t_even", "trim_low_code_t_odd", "trim_low_t_even_mv",
                                 "trim_low_t_odd_mv", "trim_high_t_even_mv", "trim_high_t_odd_mv"])
    for name, (step, zero) in zip(("even", "odd"), thresholds):
        low = int(zero)
        assert found[f"trim_low_code_t_{name}"] == low
        assert found[f"trim_low_t_{name}_mv"] == pytest.approx(step * (zero - low), abs=offset.FINE_RESOLUTION / 2)
        assert found[f"trim_high_t_{name}_mv"] == pytest.approx(step * (zero - low - 1), abs=offset.FINE_RESOLUTION / 2)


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


def test_every_deck_runs_at_the_tight_reltol(tmp_path):
    text = offset.Control(stand_in_setup(tmp_path)).text()
    assert f"option reltol={offset.RELTOL:g}" in text.splitlines()
    assert offset.RELTOL <= 1e-4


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



def test_trim_model_reaches_the_logic_run_unchanged():
    trim = offset.trim_model("tt", 4.8, 17, (20, 14), ((11, -1.0, 2.0), (4, -2.0, 1.0)))
    again = slice_bench.parameters_from_json(json.loads(json.dumps(slice_bench.parameters_to_json(trim))))
    assert again.trim_code_mv == trim.trim_code_mv
    for sampler in (0, 1):
        for code in range(16):
            assert model_offset(again, sampler, 15, code) == pytest.approx(model_offset(trim, sampler, 15, code))
