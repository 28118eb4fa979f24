import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import delay_code  # noqa: E402
import icarus  # noqa: E402

tools = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is part of the machine image")

# every setting written up and then down, the code and the read-back printed a word after the walk ends
TESTBENCH = """
`timescale 1ns/1ps
module delay_code_tb;
  logic clk_word = 1'b0, rst_n = 1'b0, lp_dp = 1'b1, lp_dn = 1'b1, reg_write = 1'b0;
  logic [7:0] data = '0;
  logic [3:0] reg_addr = 4'h5;
  logic [15:0] reg_wdata = '0, reg_rdata, word, delay_therm;
  logic data_bias_en, term_en, cal_en, lp_mode, word_valid;
  logic [1:0] boost;
  logic [4:0] offset;
  logic [3:0] trim_even, trim_odd;
  rx_logic dut (.*);
  always #4 clk_word = ~clk_word;
  always @(posedge clk_word) begin #1 if (rst_n) $display("word %b", delay_therm); end

  task automatic walk_to(input int setting);
    @(negedge clk_word);
    reg_wdata = setting;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
    repeat (34) @(negedge clk_word);
    $display("setting %0d code %b read %0d", setting, delay_therm, reg_rdata[4:0]);
  endtask

  initial begin
    repeat (3) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    for (int setting = 0; setting < 32; setting++) walk_to(setting);
    for (int setting = 31; setting >= 0; setting--) walk_to(setting);
    $display("done");
    $finish;
  end
endmodule
"""

SETTING_LINE = re.compile(r"setting (\d+) code ([01]{16}) read (\d+)")
WORD_LINE = re.compile(r"word ([01]{16})")


def bits_of(text):
    """Code bits, bit 0 first, of a binary string printed most significant bit first."""
    return tuple(int(bit) for bit in reversed(text))


def read_run(text):
    """(setting written, code bits, read-back) for every walk, and the code bits of every word.

    A run that did not finish, an unreadable line or a missing walk fails.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if "done" not in lines:
        raise ValueError("the delay code run did not finish")
    end = lines.index("done")
    if any("$finish called" not in line for line in lines[end + 1:]):
        raise ValueError("lines after the end of the delay code run")
    walks, words = [], []
    for line in lines[:end]:
        setting, word = SETTING_LINE.fullmatch(line), WORD_LINE.fullmatch(line)
        if setting:
            walks.append((int(setting.group(1)), bits_of(setting.group(2)), int(setting.group(3))))
        elif word:
            words.append(bits_of(word.group(1)))
        else:
            raise ValueError(f"unexpected line in the delay code run: {line!r}")
    expected = list(range(delay_code.SETTINGS)) + list(reversed(range(delay_code.SETTINGS)))
    if [walk[0] for walk in walks] != expected:
        raise ValueError("the run did not write every setting up and down")
    return walks, words


def check_run(walks, words):
    for setting, bits, read in walks:
        assert bits == delay_code.code_bits(setting), f"setting {setting} drives {bits}"
        assert read == setting, f"setting {setting} reads back as {read}"
    settings = [delay_code.setting_of(bits) for bits in words]
    assert max(abs(b - a) for a, b in zip(settings, settings[1:])) == 1


@pytest.fixture(scope="module")
def run_text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay_code")
    testbench = folder / "delay_code_tb.sv"
    testbench.write_text(TESTBENCH)
    binary = folder / "delay_code_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, icarus.sources()), str(testbench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


@tools
def test_rtl_code_is_the_segmented_code_of_every_setting(run_text):
    walks, words = read_run(run_text)
    check_run(walks, words)


@tools
def test_a_wrong_code_or_read_back_is_caught(run_text):
    walks, words = read_run(run_text)
    swapped = [(setting, bits[1:2] + bits[0:1] + bits[2:], read) if setting == 6 else (setting, bits, read)
               for setting, bits, read in walks]
    with pytest.raises(AssertionError, match="setting 6 drives"):
        check_run(swapped, words)
    off_by_one = [(setting, bits, read + (setting == 20)) for setting, bits, read in walks]
    with pytest.raises(AssertionError, match="reads back"):
        check_run(off_by_one, words)
    with pytest.raises(ValueError):
        check_run(walks, words[:40] + [delay_code.code_bits(9)[:15] + (1,)] + words[40:])


@tools
def test_a_jump_of_two_is_caught(run_text):
    walks, words = read_run(run_text)
    settings = [delay_code.setting_of(bits) for bits in words]
    middle = next(index for index in range(1, len(settings) - 1) if abs(settings[index + 1] - settings[index - 1]) == 2)
    with pytest.raises(AssertionError):
        check_run(walks, words[:middle] + words[middle + 1:])


@pytest.mark.parametrize("text", ["", "setting 0 code 0000000000000000 read 0\n",
                                  "setting 0 code 00000000000000 read 0\ndone\n",
                                  "word 0000000000000000\ndone\n"])
def test_unfinished_or_garbled_run_fails(text):
    with pytest.raises(ValueError):
        read_run(text)
