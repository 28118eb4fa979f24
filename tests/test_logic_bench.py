import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import icarus  # noqa: E402
import logic  # noqa: E402
import slice_bench  # noqa: E402
from model import bitlevel  # noqa: E402
from model.parameters import SETTINGS, SliceParameters  # noqa: E402

tools = pytest.mark.skipif(not (shutil.which("yosys") and shutil.which("iverilog")),
                           reason="yosys and iverilog are part of the machine image")

# four unreset bits and one undriven bit, unknown both in reset and after it
PARTLY_RESET = """
module partly_reset (input logic clk_word, input logic rst_n, input logic [1:0] level,
                     output logic [2:0] known, output logic [3:0] unknown, output logic floating);
  logic [3:0] held;
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) known <= '0;
    else known <= {1'b0, level};
  always_ff @(posedge clk_word)
    held <= held;
  assign unknown = held;
  assign floating = 1'bz;
endmodule
"""

NO_RESET_PORT = """
module no_reset (input logic clk_word, output logic out);
  always_ff @(posedge clk_word) out <= 1'b0;
endmodule
"""


def write(folder, name, text):
    path = folder / f"{name}.sv"
    path.write_text(text)
    return [path]


@tools
def test_reset_count_of_known_module(tmp_path):
    sources = write(tmp_path, "partly_reset", PARTLY_RESET)
    assert logic.reset_unknown_bits(tmp_path / "run", sources, "partly_reset") == 2 * (4 + 1)


@tools
def test_reset_count_needs_a_reset_input(tmp_path):
    sources = write(tmp_path, "no_reset", NO_RESET_PORT)
    with pytest.raises(logic.ResetTestError, match="rst_n"):
        logic.reset_unknown_bits(tmp_path / "run", sources, "no_reset")


@tools
def test_reset_count_fails_on_garbled_source(tmp_path):
    sources = write(tmp_path, "broken", "module broken (input logic clk_word, output out;\n")
    with pytest.raises(logic.ResetTestError):
        logic.reset_unknown_bits(tmp_path / "run", sources, "broken")


def test_listed_misses_are_kept_apart():
    outcome = {"a": True, "b": False, "c": False}
    assert logic.sort_failures(outcome, {"c": "reason"}) == (["b"], ["c"])
    assert logic.sort_failures(outcome, {}) == (["b", "c"], [])


def test_results_file_read(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="one"/>'
                       '<testcase name="two"><failure message="x"/></testcase></testsuite></testsuites>')
    assert icarus.read_results(results) == {"one": True, "two": False}


@pytest.mark.parametrize("text", ["", "<testsuites/>", "<testsuites><testcase name='a'><skipped/></testcase></testsuites>"])
def test_results_file_garbled_or_empty_fails(tmp_path, text):
    results = tmp_path / "results.xml"
    results.write_text(text)
    with pytest.raises(icarus.SimulationError):
        icarus.read_results(results)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(icarus.SimulationError):
        icarus.read_results(tmp_path / "none.xml")


def test_prbs7_check_counts_three_errors_for_one_wrong_bit():
    bits = bitlevel.prbs7(200)
    assert slice_bench.prbs7_errors(bits) == 0
    bits[100] ^= 1
    assert slice_bench.prbs7_errors(bits) == 3


def test_error_free_word_found_after_a_bad_stretch():
    bench = slice_bench.SliceBench.__new__(slice_bench.SliceBench)
    bits = bitlevel.prbs7(16 * 12)
    bits[16 * 3 + 5] ^= 1
    words = [int(np.dot(bits[16 * n:16 * n + 16], 1 << np.arange(16))) for n in range(12)]
    bench.words = [(8.0 * n, word) for n, word in enumerate(words)]
    # the flipped bit spoils words 3 and 4 (its two later taps reach bit 12 of word 3 at most)
    assert bench.error_free_after(0.0) == 8.0 * 5
    assert bench.error_free_after(48.0) == 8.0 * 7


def triangle():
    t = np.arange(200.0, 1201.0, 10.0)
    return SliceParameters(corner="tt", bit_rate=2e9, low_power=False, boost=3, pulse_start_ps=200.0,
                           pulse_step_ps=10.0, pulse_mv=list(100.0 * (1 - np.abs(t - 700.0) / 500.0)),
                           sampling_phase_ps={25.0: [100.0 + 25.0 * s for s in range(SETTINGS)]})


def test_eye_centre_of_triangle():
    # cursors peak half a UI after the crossings, and the eye at +-20 mV is 400 ps wide
    centre, width = slice_bench.eye_centre_ps(triangle(), threshold_mv=20.0)
    assert centre == pytest.approx(250.0, abs=2.0)
    assert width == pytest.approx(400.0, abs=4.0)


def test_phase_error_wraps_both_ways():
    parameters = triangle()
    # setting 2 sits at 150 ps and setting 18 at 550 ps, 100 ps early and 300 ps late (200 early)
    assert slice_bench.phase_error_ps(parameters, 25.0, 2, 250.0) == pytest.approx(-100.0)
    assert slice_bench.phase_error_ps(parameters, 25.0, 10, 250.0) == pytest.approx(100.0)
    assert slice_bench.phase_error_ps(parameters, 25.0, 18, 250.0) == pytest.approx(-200.0)


def test_case_pulse_meets_its_cursors():
    case = slice_bench.load_case("logic/nominal")
    case["edge_ui"] = 1.0
    parameters = slice_bench.slice_from_case(case)
    ui = parameters.unit_interval_ps
    peak = case["peak_ps"]
    cursors = bitlevel.pulse(parameters, peak + ui * np.arange(-1, len(case["cursors_mv"]) - 1))
    assert cursors == pytest.approx(case["cursors_mv"], abs=0.2)


def test_case_missing_field_fails():
    case = slice_bench.load_case("logic/nominal")
    del case["delay"]["fine_step_ps"]
    with pytest.raises(KeyError):
        slice_bench.slice_from_case(case)


class Value:
    def __init__(self, value):
        self.value = value


def test_setting_monitor_catches_a_jump_of_two():
    bench = slice_bench.SliceBench.__new__(slice_bench.SliceBench)
    bench.dut = type("Dut", (), {"word_valid": Value(0), "word": Value(0)})()
    bench.half_word, bench.ui_ps = 0, 500.0
    bench.last_setting, bench.setting_jumps, bench.trace, bench.words = None, [], [], []
    for setting in (16, 15, 14, 15, 17, 18):
        bench.codes = bitlevel.Codes(delay_coarse=setting // 8, delay=setting % 8)
        bench.monitor()
        bench.half_word += 2
    assert [jump[1:] for jump in bench.setting_jumps] == [(15, 17)]
    with pytest.raises(slice_bench.BenchError, match="from 15 to 17"):
        bench.check_monitors()
    assert [point[4] for point in bench.trace] == [16, 15, 14, 15, 17, 18]


def test_fine_step_ignores_the_coarse_gap():
    parameters = slice_bench.slice_from_case(slice_bench.load_case("logic/slow"))
    # 30 ps fine steps at 25 C, with a coarse tap of 249 ps, so 39 ps across the tap boundary
    assert slice_bench.fine_step_ps(parameters, 25.0, 7) == pytest.approx(30.0)
    assert slice_bench.fine_step_ps(parameters, 25.0, 8) == pytest.approx(30.0)
    assert slice_bench.fine_step_ps(parameters, 125.0, 31) == pytest.approx(33.0)
