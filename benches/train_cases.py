"""cocotb runs behind the training entry points of benches/train.py."""

import json
import os

import cocotb

from slice_bench import (ADDR_CONTROL, ADDR_DELAY, ADDR_OFFSET, ADDR_TRIM, BenchError, SliceBench,
                         environment_parameters, power_up, prbs_payload, train_burst)

IDLE_BEFORE_WAKE_NS = 1000.0
WAKE_PAYLOAD_BITS = 4000
WAKE_WORDS = 600
TRAINING_PAYLOAD_BITS = 76000


def setup(dut):
    parameters = environment_parameters()
    seed = int(os.environ.get("SLICE_SEED", "1"))
    temperature = float(os.environ.get("SLICE_TEMPERATURE", "25"))
    return SliceBench(dut, parameters, seed=seed, temperature=temperature)


async def result(bench, **extra):
    codes = bench.codes
    status = await bench.status()
    values = {"boost": codes.boost, "ctle_offset": codes.offset, "trim_even": codes.trim_even,
              "trim_odd": codes.trim_odd, "setting": codes.setting,
              "cal_fail": status["cal_fail"], "timeouts": await bench.timeouts(), "state": status["state"],
              "trace": [list(point) for point in bench.trace]}
    values.update(extra)
    with open(os.environ["SLICE_RESULT"], "w") as handle:
        json.dump(values, handle)


@cocotb.test()
async def train_offsets(dut):
    bench = setup(dut)
    await power_up(bench)
    await result(bench)
    await bench.stop()


@cocotb.test()
async def train(dut):
    bench = setup(dut)
    await power_up(bench)
    await train_burst(bench, TRAINING_PAYLOAD_BITS)
    await result(bench)
    await bench.stop()


@cocotb.test()
async def wake(dut):
    bench = setup(dut)
    codes = json.loads(os.environ["SLICE_CODES"])
    await power_up(bench)

    # held codes written in idle, then a long idle with the data bias off
    await bench.write(ADDR_CONTROL, bench.control())
    await bench.write(ADDR_OFFSET, int(codes["ctle_offset"]))
    await bench.write(ADDR_TRIM, int(codes["trim_even"]) | int(codes["trim_odd"]) << 4)
    await bench.write(ADDR_DELAY, int(codes["setting"]))
    bench.send_idle(IDLE_BEFORE_WAKE_NS)
    await bench.wait_pins_sent()
    if bench.codes.data_bias_en:
        raise BenchError("data bias still on in idle")

    first, _ = bench.send_burst(prbs_payload(WAKE_PAYLOAD_BITS))
    await bench.wait_pins_sent()
    await bench.wait_state("idle", WAKE_WORDS, "idle after the wake burst")
    start = bench.ui_to_ns(first)
    clean = bench.error_free_after(start)
    await result(bench, wake_ns=None if clean is None else clean - start)
    await bench.stop()
