import dataclasses
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import train  # noqa: E402
from model import bitlevel  # noqa: E402
from model.bitlevel import Codes  # noqa: E402
from model.parameters import SliceParameters  # noqa: E402

icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is part of the machine image")


def offsets(even_mv, odd_mv):
    return SliceParameters(corner="tt", bit_rate=2e9, low_power=False, boost=3, sampler_offset_mv=(even_mv, odd_mv),
                           noise_mv_rms=0.5)


@icarus
@pytest.mark.parametrize("even_mv, odd_mv", [(12.0, -7.0), (-7.0, 12.0)])
def test_offsets_trained_to_within_a_trim_step(tmp_path, even_mv, odd_mv):
    parameters = offsets(even_mv, odd_mv)
    result = train.train_offsets(parameters, tmp_path, temperature=25.0)
    codes = Codes(offset=result["ctle_offset"], trim_even=result["trim_even"], trim_odd=result["trim_odd"])
    residual = [bitlevel.offset_mv(parameters, codes, sampler, 25.0) for sampler in (0, 1)]
    assert result["cal_fail"] == 0
    assert max(abs(value) for value in residual) <= 5.0
    # nulls with the trims at mid code lie at 12.6 and 16.4, either way round, and their mean is 14.5
    assert abs(result["ctle_offset"] - 14.5) <= 1.0
    assert result["trace"][0][1:] == (16, 8, 8, 16)


def test_garbled_parameters_refused_before_a_run(tmp_path):
    parameters = dataclasses.replace(offsets(0.0, 0.0), trim_step_mv=(5.0,))
    with pytest.raises(ValueError):
        train.train_offsets(parameters, tmp_path, temperature=25.0)
    assert not (tmp_path / "train_cases.log").exists()


def phases_at(*temps):
    return {temp: [10.0 * (setting + 1) for setting in range(32)] for temp in temps}


def test_run_temperature_given_or_the_only_one_held():
    cold = dataclasses.replace(offsets(0.0, 0.0), corner="ss", sampling_phase_ps=phases_at(-40.0))
    assert train.temperature_of(cold, None) == -40.0
    assert train.temperature_of(cold, 125.0) == 125.0
    assert train.temperature_of(dataclasses.replace(cold, sampling_phase_ps=phases_at(125.0)), None) == 125.0
    assert train.temperature_of(offsets(0.0, 0.0), -40) == -40.0


@pytest.mark.parametrize("temps", [(), (-40.0, 125.0), (125.0, -40.0)])
def test_run_temperature_never_taken_from_the_corner(tmp_path, temps):
    parameters = dataclasses.replace(offsets(0.0, 0.0), corner="ss", sampling_phase_ps=phases_at(*temps))
    with pytest.raises(ValueError):
        train.temperature_of(parameters, None)
    with pytest.raises(ValueError):
        train.train_offsets(parameters, tmp_path)
    assert not (tmp_path / "slice_parameters.json").exists()


@pytest.mark.parametrize("given, expected", [(None, "-40.0"), (125.0, "125.0")])
def test_logic_run_gets_the_run_temperature(tmp_path, monkeypatch, given, expected):
    import json

    seen = {}

    def run(folder, module, testcase=None, env=None, seed=1):
        seen["temperature"] = env["SLICE_TEMPERATURE"]
        result = {key: 0 for key in ("boost", "ctle_offset", "trim_even", "trim_odd", "setting", "cal_fail",
                                     "timeouts")}
        Path(env["SLICE_RESULT"]).write_text(json.dumps(dict(result, trace=[])))
        return {testcase: True}

    monkeypatch.setattr(train.icarus, "run", run)
    parameters = dataclasses.replace(offsets(0.0, 0.0), corner="ss", sampling_phase_ps=phases_at(-40.0),
                                     pulse_mv=[0.0, 100.0, 0.0], pulse_step_ps=250.0)
    train.train(parameters, tmp_path, temperature=given)
    assert seen == {"temperature": expected}
