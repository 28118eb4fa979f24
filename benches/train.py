"""Training entry points: the real rx_logic in Icarus closing its loops around the bit-level slice."""

import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import icarus  # noqa: E402
from slice_bench import parameters_to_json  # noqa: E402

from model.bitlevel import check  # noqa: E402
from model.parameters import SETTINGS  # noqa: E402

TIMEOUT_NAMES = ("power_up", "cal", "idle", "wake", "hs_entry", "retune", "train")


def temperature_of(parameters, temperature):
    """Run temperature: given, else the only one whose phases the parameters hold.

    With phases at several temperatures or at none the temperature must be given. The corner's own is
    never assumed, because the lane also runs at ss and -40 C.
    """
    if temperature is not None:
        return float(temperature)
    temps = list(parameters.sampling_phase_ps)
    if len(temps) != 1:
        raise ValueError(f"the parameters hold sampling phases at {len(temps)} temperatures, so the run's "
                         "temperature must be given")
    return float(temps[0])


def run(name, parameters, folder, seed, temperature, codes=None):
    check(parameters)
    temperature = temperature_of(parameters, temperature)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "slice_parameters.json"
    result_file = folder / f"{name}_result.json"
    parameter_file.write_text(json.dumps(parameters_to_json(parameters)))
    if result_file.exists():
        result_file.unlink()
    env = {"SLICE_PARAMETERS": str(parameter_file), "SLICE_RESULT": str(result_file), "SLICE_SEED": str(seed),
           "SLICE_TEMPERATURE": str(temperature)}
    if codes is not None:
        env["SLICE_CODES"] = json.dumps({key: int(value) for key, value in codes.items() if key != "trace"})

    try:
        outcome = icarus.run(folder, "train_cases", testcase=name, env=env, seed=seed)
    except icarus.SimulationError as error:
        raise RuntimeError(str(error)) from error
    if not outcome.get(name):
        raise RuntimeError(f"{name} failed in the logic run (see {folder / 'train_cases.log'})")
    if not result_file.exists():
        raise RuntimeError(f"{name} wrote no result")
    result = json.loads(result_file.read_text())
    fired = [TIMEOUT_NAMES[bit] for bit in range(len(TIMEOUT_NAMES)) if result["timeouts"] >> bit & 1]
    if fired:
        raise RuntimeError(f"{name} ended with the {', '.join(fired)} time-out")
    result["trace"] = [tuple(point) for point in result["trace"]]
    return result


def train(parameters, folder, seed=1, temperature=None):
    """Reset, power-up calibration and one PRBS7 burst with a training request; the codes found."""
    result = run("train", parameters, folder, seed, temperature)
    return {key: result[key] for key in ("boost", "ctle_offset", "trim_even", "trim_odd", "setting", "cal_fail",
                                         "trace")}


def offsets_only(parameters):
    """Parameters for a calibration at LP-11, where no pulse is ever sampled.

    An offset bench may leave out the pulse and the sampling phases, so a unit pulse and a plain
    delay line stand in for them. The run sends no burst, so neither reaches a decision.
    """
    if parameters.pulse_mv and parameters.sampling_phase_ps:
        return parameters
    return dataclasses.replace(parameters, pulse_start_ps=0.0, pulse_step_ps=parameters.unit_interval_ps / 2,
                               pulse_mv=[0.0, 1.0, 0.0],
                               sampling_phase_ps={25.0: [10.0 * (setting + 1) for setting in range(SETTINGS)]})


def train_offsets(parameters, folder, seed=1, temperature=None):
    """Reset and power-up calibration only; the offset codes and cal_fail."""
    result = run("train_offsets", offsets_only(parameters), folder, seed, temperature_of(parameters, temperature))
    return {key: result[key] for key in ("ctle_offset", "trim_even", "trim_odd", "cal_fail", "trace")}


def wake(parameters, codes, folder, seed=1, temperature=None):
    """ns from the LP-01 of a wake out of idle, with codes held, to the first error-free PRBS7 word."""
    result = run("wake", parameters, folder, seed, temperature, codes)
    if result["wake_ns"] is None:
        raise RuntimeError("no error-free PRBS7 word after the wake")
    return float(result["wake_ns"])
