"""rx_logic in Icarus under cocotb, built once a folder and run by test module."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
TOP = "rx_logic"
TIMESCALE = ("1ns", "1ps")


class SimulationError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise SimulationError("rtl/ holds no SystemVerilog")
    # packages must be read before the modules that import them
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     build_args=["-g2012"], timescale=TIMESCALE, always=True,
                     log_file=folder / "build.log")
    except Exception as error:
        raise SimulationError(f"Icarus could not build {TOP}: {error} (see {folder / 'build.log'})") from error
    return runner


def run(folder, module, testcase=None, env=None, seed=1, test_filter=None):
    """Run one cocotb module and return {test name: passed} from its results file."""
    folder = Path(folder)
    runner = build(folder)
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()
    # the runner hands this process's sys.path to the simulator as PYTHONPATH
    for folder_on_path in (str(ROOT / "benches"), str(ROOT)):
        if folder_on_path not in sys.path:
            sys.path.insert(0, folder_on_path)
    extra = dict(env or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, test_filter=test_filter, seed=seed,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    extra_env=extra, timescale=TIMESCALE, log_file=folder / f"{module}.log")
    except Exception as error:
        # cocotb's runner raises when a test fails, but the results file still tells which
        if not results.exists():
            raise SimulationError(f"cocotb run of {module} failed: {error} (see {folder / (module + '.log')})") from error
    return read_results(results)


def read_results(path):
    if not Path(path).exists():
        raise SimulationError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SimulationError(f"{path} cannot be read: {error}") from error
    outcome = {}
    for case in root.iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        if skipped:
            raise SimulationError(f"{case.get('name')} was skipped")
        outcome[case.get("name")] = not failed
    if not outcome:
        raise SimulationError(f"{path} names no test")
    return outcome
