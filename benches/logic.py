"""Logic bench: every cocotb case of rx_logic around the bit-level slice, and the Icarus reset test."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# cases that fail and stay in the bench, with the reason
LISTED_MISSES = {}

RESET_CYCLES = 4
HALF_PERIOD_NS = 4


class ResetTestError(RuntimeError):
    pass


def ports_of(folder, sources, top):
    """Inputs and outputs of the top with their widths, as Yosys elaborates it."""
    ports_file = folder / "ports.json"
    script = f"read_slang {' '.join(str(path) for path in sources)} --top {top}; " \
             f"hierarchy -top {top}; write_json {ports_file}"
    if ports_file.exists():
        ports_file.unlink()
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0 or not ports_file.exists():
        raise ResetTestError(f"yosys could not list the ports of {top}: {done.stderr.strip()}")
    ports = json.loads(ports_file.read_text())["modules"][top]["ports"]
    outputs = {name: len(port["bits"]) for name, port in ports.items() if port["direction"] == "output"}
    inputs = {name: len(port["bits"]) for name, port in ports.items() if port["direction"] == "input"}
    if not outputs:
        raise ResetTestError(f"{top} has no outputs")
    return inputs, outputs


def reset_testbench(inputs, outputs, top):
    """Testbench that holds rst_n low with the clock running, then prints every output in binary.

    Every input other than the clock and the reset is driven to a known level, with the LP pins at
    LP-11, because the count is about state that the reset leaves unknown.
    """
    lines = ["`timescale 1ns/1ps", "module reset_tb;"]
    for name, width in inputs.items():
        lines.append(f"  reg [{width - 1}:0] {name};")
    for name, width in outputs.items():
        lines.append(f"  wire [{width - 1}:0] {name};")
    ports = ", ".join(f".{name}({name})" for name in list(inputs) + list(outputs))
    lines.append(f"  {top} dut ({ports});")
    lines.append(f"  always #{HALF_PERIOD_NS} clk_word = ~clk_word;")
    lines.append("  initial begin")
    for name, width in inputs.items():
        value = 1 if name in ("lp_dp", "lp_dn") else 0
        lines.append(f"    {name} = {width}'d{value};")
    lines.append(f"    repeat ({RESET_CYCLES}) @(posedge clk_word);")
    lines.append("    #1;")
    for name in outputs:
        lines.append(f'    $display("reset {name} %b", {name});')
    lines.append("    rst_n = 1'b1;")
    lines.append(f"    repeat ({RESET_CYCLES}) @(posedge clk_word);")
    lines.append("    #1;")
    for name in outputs:
        lines.append(f'    $display("released {name} %b", {name});')
    lines.append('    $display("done");')
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def reset_unknown_bits(folder, sources=None, top=icarus.TOP):
    """X or Z bits on the outputs while reset is held and after its release, in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = icarus.sources() if sources is None else sources
    inputs, outputs = ports_of(folder, sources, top)
    for name in ("clk_word", "rst_n"):
        if name not in inputs:
            raise ResetTestError(f"{top} has no input {name}")

    testbench = folder / "reset_tb.sv"
    testbench.write_text(reset_testbench(inputs, outputs, top))
    binary = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(testbench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "done" not in run.stdout.split():
        raise ResetTestError(f"vvp failed: {run.stderr.strip()}")

    unknown = 0
    for phase in ("reset", "released"):
        seen = {}
        for line in run.stdout.splitlines():
            match = re.fullmatch(rf"{phase} (\w+) ([01xzXZ]+)", line.strip())
            if match:
                seen[match.group(1)] = match.group(2)
        for name, width in outputs.items():
            if name not in seen or len(seen[name]) != width:
                raise ResetTestError(f"output {name} was not read {phase}")
            bad = sum(bit in "xzXZ" for bit in seen[name])
            if bad:
                print(f"unknown after {phase}: {name} = {seen[name]}", file=sys.stderr)
            unknown += bad
    return unknown


def sort_failures(outcome, listed):
    """Failed cases outside the listed misses, and the listed misses that failed."""
    failed = sorted(name for name, passed in outcome.items() if not passed)
    return [name for name in failed if name not in listed], [name for name in failed if name in listed]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_unknown_bits(folder / "reset")
        outcome = icarus.run(folder / "cases", "logic_cases", seed=1)
    except (ResetTestError, icarus.SimulationError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures, misses = sort_failures(outcome, LISTED_MISSES)
    for name in failures:
        print(f"failed case: {name}", file=sys.stderr)
    for name in misses:
        print(f"listed miss: {name} ({LISTED_MISSES[name]})", file=sys.stderr)
    for name in sorted(set(LISTED_MISSES) - set(failures) - set(misses)):
        print(f"listed miss passed: {name}", file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(misses)}")
    print(f"cases = {len(outcome)}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
