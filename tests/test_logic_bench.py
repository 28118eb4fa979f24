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
    del case["delay"]["unit_ps"]
    with pytest.raises(KeyError):
        slice_bench.slice_from_case(case)


def test_case_line_is_one_unit_a_setting():
    parameters = slice_bench.slice_from_case(slice_bench.load_case("logic/nominal"))
    # 300 ps at setting 0 and 22, 25 and 28 ps units at -40, 25 and 125 C
    assert bitlevel.sampling_phase_ps(parameters, 25.0, 0) == pytest.approx(300.0)
    assert bitlevel.sampling_phase_ps(parameters, 25.0, 31) == pytest.approx(300.0 + 31 * 25.0)
    assert bitlevel.sampling_phase_ps(parameters, -40.0, 10) == pytest.approx(520.0)
    assert bitlevel.sampling_phase_ps(parameters, 125.0, 10) == pytest.approx(580.0)


class Value:
    def __init__(self, value):
        self.value = value


def test_setting_monitor_catches_a_jump_of_two():
    bench = slice_bench.SliceBench.__new__(slice_bench.SliceBench)
    bench.dut = type("Dut", (), {"word_valid": Value(0), "word": Value(0)})()
    bench.half_word, bench.ui_ps = 0, 500.0
    bench.last_setting, bench.setting_jumps, bench.trace, bench.words, bench.word_log = None, [], [], [], None
    for setting in (16, 15, 14, 15, 17, 18):
        bench.codes = bitlevel.Codes(setting=setting)
        bench.monitor()
        bench.half_word += 2
    assert [jump[1:] for jump in bench.setting_jumps] == [(15, 17)]
    with pytest.raises(slice_bench.BenchError, match="from 15 to 17"):
        bench.check_monitors()
    assert [point[4] for point in bench.trace] == [16, 15, 14, 15, 17, 18]


def uneven_line():
    phases = [100.0 + 20.0 * s for s in range(SETTINGS)]
    # steps of 20 ps but 35 ps from 9 to 10 and 5 ps from 20 to 21
    phases = phases[:10] + [phase + 15.0 for phase in phases[10:21]] + [phase + 0.0 for phase in phases[21:]]
    return SliceParameters(corner="tt", bit_rate=2e9, low_power=False, boost=3, sampling_phase_ps={25.0: phases})


@pytest.mark.parametrize("setting, expected", [(5, 20.0), (9, 35.0), (10, 35.0), (11, 20.0), (20, 20.0), (21, 20.0),
                                               (0, 20.0), (31, 20.0)])
def test_step_is_the_larger_step_next_to_the_setting(setting, expected):
    assert slice_bench.step_ps(uneven_line(), 25.0, setting) == pytest.approx(expected)


def test_step_follows_the_temperature():
    parameters = slice_bench.slice_from_case(slice_bench.load_case("logic/slow"))
    assert slice_bench.step_ps(parameters, 25.0, 7) == pytest.approx(33.0)
    assert slice_bench.step_ps(parameters, 125.0, 31) == pytest.approx(37.0)
    assert slice_bench.step_ps(parameters, -40.0, 0) == pytest.approx(30.0)


def test_delay_code_decoded_and_garbled_code_refused():
    assert slice_bench.setting_of_word(0) == 0
    assert slice_bench.setting_of_word(0b111) == 5
    assert slice_bench.setting_of_word(0b110) == 4
    assert slice_bench.setting_of_word(0xFFFF) == 31
    for word in (0b100, 0b101, 0x8000, 0x7FFE ^ 0x10):
        with pytest.raises(slice_bench.BenchError, match="delay_therm"):
            slice_bench.setting_of_word(word)


def stream(payload, busy_words=(), gap=None, wrong=None, before=3, trail=5):
    """A word log of one burst: idle words, the payload words, trail words, with retune words and faults."""
    words = slice_bench.payload_words(payload)
    log = [(0, 0, 0)] * before
    for index, word in enumerate(words):
        if index == wrong:
            word ^= 1 << 7
        log.append((0 if index == gap else 1, word, int(index in busy_words)))
    return log + [(1, 0x5555, 0)] * trail + [(0, 0, 0)] * 2


def test_payload_words_lowest_bit_first():
    assert slice_bench.payload_words([1, 0, 0, 0] * 4 + [0, 1] * 8 + [1]) == [0x1111, 0xAAAA]


def test_stream_of_a_clean_burst():
    payload = list(bitlevel.prbs7(16 * 40))
    assert slice_bench.stream_check(stream(payload), payload) == {"outside": 40, "inside": 0, "wrong": 0,
                                                                    "missing": 0, "runs": 1, "cut": False}


def test_stream_words_of_the_retune_kept_apart():
    payload = list(bitlevel.prbs7(16 * 40))
    # a retune on words 10 to 19 holds word 9 too, whose check lands in word 10, and its words may be wrong
    log = stream(payload, busy_words=range(10, 20), wrong=15)
    assert slice_bench.stream_check(log, payload) == {"outside": 29, "inside": 11, "wrong": 0, "missing": 0,
                                                      "runs": 1, "cut": False}


def test_stream_faults_found():
    payload = list(bitlevel.prbs7(16 * 40))
    assert slice_bench.stream_check(stream(payload, wrong=30), payload)["wrong"] == 1
    gap = slice_bench.stream_check(stream(payload, gap=20), payload)
    assert gap["runs"] == 2 and gap["missing"] == 20
    short = slice_bench.stream_check(stream(payload)[:-20], payload)
    assert short["missing"] == 13 and short["cut"] is False
    # a stream whose words come one word late is wrong everywhere
    late = stream(payload)
    late.insert(3, (1, 0x1234, 0))
    assert slice_bench.stream_check(late, payload)["wrong"] == 40
    assert slice_bench.stream_check(stream(payload, busy_words=range(30, 40), trail=0), payload)["cut"] is True


def test_stream_without_a_word_fails():
    with pytest.raises(slice_bench.BenchError):
        slice_bench.stream_check([(0, 0, 0)] * 10, [0, 1] * 32)
