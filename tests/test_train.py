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
    result = train.train_offsets(parameters, tmp_path)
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
        train.train_offsets(parameters, tmp_path)
    assert not (tmp_path / "train_cases.log").exists()


def test_run_temperature():
    parameters = offsets(0.0, 0.0)
    assert train.temperature_of(parameters, None) == 25.0
    assert train.temperature_of(dataclasses.replace(parameters, corner="ss"), None) == 125.0
    assert train.temperature_of(dataclasses.replace(parameters, corner="ff"), 25.0) == 25.0
