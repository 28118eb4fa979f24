"""Cases of the logic bench, each closing the loops of rx_logic around the bit-level slice."""

import cocotb
from cocotb.handle import Force, Release

from model import bitlevel
from slice_bench import (ADDR_BITS_HIGH, ADDR_BITS_LOW, ADDR_BOOST, ADDR_CONTROL, ADDR_DELAY, ADDR_ERRORS,
                         ADDR_OFFSET, ADDR_SETTLE, ADDR_TIMEOUT, ADDR_TRIM, ADDR_WINDOW, POWER_UP_WORDS,
                         BenchError, SliceBench, check, eye_centre_ps, fine_step_ps, load_case, phase_error_ps,
                         power_up, prbs_payload, slice_from_case, train_burst)

CASES = load_case("logic/cases")
NOMINAL = load_case("logic/nominal")
LOW_POWER = load_case("logic/low_power")

TRIM_MID = 8
TIMEOUT_BITS = {"power_up": 0, "cal": 1, "idle": 2, "wake": 3, "hs_entry": 4, "retune": 5, "train": 6}


def slice_with(base=NOMINAL, **changes):
    case = dict(base)
    case.update(changes)
    return slice_from_case(case)


async def plain_burst(bench, bits=None):
    """A burst without training; returns the LP-01 time and the PRBS7 errors that the logic counted."""
    await bench.write(ADDR_ERRORS, 0)
    first, _ = bench.send_burst(prbs_payload(bits or CASES["burst_payload_bits"]))
    await bench.wait_pins_sent()
    await bench.wait_state("idle", 600, "idle after a burst")
    errors = await bench.read(ADDR_ERRORS)
    counted = (await bench.read(ADDR_BITS_HIGH) << 16) | await bench.read(ADDR_BITS_LOW)
    return bench.ui_to_ns(first), errors, counted


def check_residual(bench):
    residual = bench.residual_mv()
    limit = CASES["residual_max_mv"]
    bench.dut._log.info(f"codes {bench.codes.offset}, {bench.codes.trim_even}, {bench.codes.trim_odd}: "
                        f"residual {residual[0]:+.1f} and {residual[1]:+.1f} mV")
    check(all(abs(value) <= limit for value in residual),
          f"residual offsets {residual[0]:.1f} and {residual[1]:.1f} mV exceed {limit} mV")
    return residual


def check_centre(bench, limit_ps=None):
    """Sampling edge of the chosen setting within limit_ps, or one fine step, of the eye centre."""
    parameters = bench.parameters
    centre, width = eye_centre_ps(parameters)
    setting = bench.codes.setting
    error = phase_error_ps(parameters, bench.temperature, setting, centre)
    step = fine_step_ps(parameters, bench.temperature, setting) if limit_ps is None else limit_ps
    bench.dut._log.info(f"setting {setting} at {error:+.1f} ps from the eye centre ({width:.0f} ps wide), limit {step:.1f} ps")
    check(abs(error) <= step, f"setting {setting} samples {error:.1f} ps from the eye centre, limit {step:.1f} ps")
    return error


@cocotb.test()
async def nominal_power_up(dut):
    bench = SliceBench(dut, slice_with())
    status = await power_up(bench)
    check(status["cal_fail"] == 0, f"cal_fail {status['cal_fail']:#x} on a nominal slice")
    check_residual(bench)

    await train_burst(bench, CASES["training_payload_bits"])
    check_centre(bench)
    _, errors, counted = await plain_burst(bench)
    check(counted >= 2000 and errors == 0, f"{errors} PRBS7 errors in {counted} bits after training")
    await bench.stop()


@cocotb.test()
@cocotb.parametrize(corner=["slow", "fast"])
async def corner_training(dut, corner):
    case = load_case(f"logic/{corner}")
    bench = SliceBench(dut, slice_from_case(case), temperature=case["temperature_c"])
    status = await power_up(bench)
    check(status["cal_fail"] == 0, f"cal_fail {status['cal_fail']:#x}")
    check_residual(bench)

    await train_burst(bench, CASES["training_payload_bits"])
    check_centre(bench)
    check_residual(bench)
    _, errors, counted = await plain_burst(bench)
    check(counted >= 2000 and errors == 0, f"{errors} PRBS7 errors in {counted} bits after training")
    await bench.stop()


@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(item, item["name"]) for item in CASES["opposed_offsets"]])
async def opposed_offsets(dut, case):
    sampler = [value + case["ctle_mv"] for value in case["sampler_mv"]]
    parameters = slice_with(sampler_offset_mv=sampler, input_offset_mv=0.0)
    bench = SliceBench(dut, parameters)
    status = await power_up(bench)
    check(status["cal_fail"] == 0, f"cal_fail {status['cal_fail']:#x}")

    # code that nulls each sampler with its trim at mid code, and their mean
    trim_mv = [step * (TRIM_MID - 7.5) for step in parameters.trim_step_mv]
    nulls = [parameters.ctle_zero_code - (sampler[s] + trim_mv[s]) / parameters.ctle_step_mv for s in (0, 1)]
    middle = sum(nulls) / 2
    check(abs(bench.codes.offset - middle) <= 1.0,
          f"CTLE code {bench.codes.offset} against the midpoint {middle:.2f} of {nulls[0]:.2f} and {nulls[1]:.2f}")
    check_residual(bench)
    await bench.stop()


@cocotb.test()
async def offset_beyond_reach(dut):
    bench = SliceBench(dut, slice_with(sampler_offset_mv=CASES["beyond_reach_mv"]))
    status = await power_up(bench)
    check(status["cal_fail"] & 0b0001, f"no cal_fail on the even CTLE null: {status}")
    check(status["cal_fail"] & 0b0100, f"no cal_fail on the even trim: {status}")
    check(bench.codes.trim_even == 0, f"even trim {bench.codes.trim_even} is not at its rail")
    check(status["state"] == "idle", f"sequence stopped in {status['state']}")

    # the sequence goes on: a wake still reaches HS entry with the rail codes
    bench.send_burst(prbs_payload(256))
    await bench.wait_state("hs_entry", 200, "hs_entry with rail codes")
    check(bench.codes.trim_even == 0, "rail code not kept into the burst")
    await bench.stop()


async def eye_run(dut, shift_ps):
    bench = SliceBench(dut, slice_with(phase_shift_ps=shift_ps))
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    error = check_centre(bench)
    await bench.stop()
    return error


@cocotb.test()
@cocotb.parametrize(shift=[cocotb.Param(value, f"{value:+.0f}ps") for value in CASES["eye_shifts_ps"]])
async def wide_eye_shifted(dut, shift):
    await eye_run(dut, shift)


@cocotb.test()
@cocotb.parametrize(shift=[cocotb.Param(value, f"{value:+.0f}ps") for value in CASES["low_power_shifts_ps"]])
async def low_power_eye_shifted(dut, shift):
    bench = SliceBench(dut, slice_with(LOW_POWER, phase_shift_ps=shift))
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    check_centre(bench, CASES["low_power_centre_ps"])
    await bench.stop()


@cocotb.test()
async def window_edges_between_settings(dut):
    misses = []
    for shift in CASES["edge_shifts_ps"]:
        try:
            await eye_run(dut, shift)
        except BenchError as error:
            misses.append(f"shift {shift} ps: {error}")
    check(not misses, "; ".join(misses))


@cocotb.test()
async def lp_gap_during_retune(dut):
    bench = SliceBench(dut, slice_with())
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    kept = (bench.codes.offset, bench.codes.trim_even, bench.codes.trim_odd)

    # the next LP-01 follows the end of a burst after a short LP-11 gap
    bench.send_burst(prbs_payload(CASES["burst_payload_bits"]))
    bench.send_idle(CASES["lp_gap_ns"])
    _, second = bench.send_burst(prbs_payload(CASES["burst_payload_bits"]))
    await bench.wait_state("hs_data", 800, "first burst")
    await bench.wait_state("retune", 400, "retune after the first burst")
    status = await bench.wait_state(("wake", "idle"), 100, "wake out of the retune")
    check(status["state"] == "wake", "the retune ran to idle, so the gap did not cut it short")
    await bench.wait_words(3)
    codes = (bench.codes.offset, bench.codes.trim_even, bench.codes.trim_odd)
    check(codes == kept, f"codes {codes} after the cut retune, {kept} before it")

    await bench.wait_state("hs_data", 200, "second burst")
    await bench.wait_pins_sent()
    check(bench.error_free_after(bench.ui_to_ns(second)) is not None, "no error-free word in the second burst")
    await bench.stop()


async def ramp(bench, start_c, end_c, words):
    for word in range(words + 1):
        bench.temperature = start_c + (end_c - start_c) * word / words
        await bench.wait_words(1)


@cocotb.test()
async def temperature_ramp(dut):
    bench = SliceBench(dut, slice_with())
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    held = bench.codes.setting

    # bursts one after another while the temperature ramps, and one more at its end
    start, end = CASES["ramp_c"]
    words = int(CASES["ramp_us"] * 1e3 / bench.word_ns)
    bench.temperature = start
    ramping = cocotb.start_soon(ramp(bench, start, end, words))
    bursts, at = 0, start
    while not ramping.done() or at != end:
        at = bench.temperature
        _, errors, counted = await plain_burst(bench)
        bursts += 1
        dut._log.info(f"burst {bursts} from {at:.0f} C to {bench.temperature:.0f} C: {errors} errors in {counted} bits")
        check(bench.codes.setting == held, f"setting moved from {held} to {bench.codes.setting} near {at:.0f} C")
        check(errors == 0 and counted > 0, f"{errors} PRBS7 errors in {counted} bits from {at:.0f} C")
        check_residual(bench)
    check(bursts >= 4, f"only {bursts} bursts during the ramp")
    await bench.stop()


@cocotb.test()
async def wake_from_idle(dut):
    bench = SliceBench(dut, slice_with())
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    held = (bench.codes.offset, bench.codes.trim_even, bench.codes.trim_odd, bench.codes.setting)
    bench.send_idle(CASES["idle_before_wake_ns"])
    await bench.wait_pins_sent()
    check(not bench.codes.data_bias_en, "data bias still on in idle")
    idle = (bench.codes.offset, bench.codes.trim_even, bench.codes.trim_odd, bench.codes.setting)
    check(idle == held, f"codes {idle} in idle against {held} held")

    first, _ = bench.send_burst(prbs_payload(CASES["burst_payload_bits"]))
    await bench.wait_pins_sent()
    start = bench.ui_to_ns(first)
    clean = bench.error_free_after(start)
    check(clean is not None, "no error-free word after the wake")
    check(clean - start <= CASES["wake_max_ns"], f"wake took {clean - start:.0f} ns")
    codes = (bench.codes.offset, bench.codes.trim_even, bench.codes.trim_odd, bench.codes.setting)
    check(codes[3] == held[3], f"setting {codes[3]} after the wake against {held[3]} held")
    await bench.stop()


async def forced_timeout(dut, state):
    bench = SliceBench(dut, slice_with())
    bit = 1 << TIMEOUT_BITS[state]
    forced = []

    if state == "power_up":
        # pins stuck at LP-00 from reset
        bench.pins.rest = bitlevel.LP00
        await bench.start()
    else:
        await power_up(bench)

    if state == "cal":
        dut.offset_loop.done.value = Force(0)
        forced.append(dut.offset_loop.done)
        await bench.write(ADDR_CONTROL, 1 << 5)
    elif state == "idle":
        bench.pins.rest = bitlevel.LP00
    elif state == "wake":
        bench.pins.rest = bitlevel.LP01
    elif state == "hs_entry":
        bench.send_burst([], hs_zero_ns=20000.0, sync=False)
    elif state == "retune":
        bench.send_burst(prbs_payload(CASES["burst_payload_bits"]))
        await bench.wait_state("hs_data", 800, "hs_data")
        dut.offset_loop.done.value = Force(0)
        forced.append(dut.offset_loop.done)
    elif state == "train":
        await bench.write(ADDR_CONTROL, bench.control(train=True))
        bench.send_burst(prbs_payload(80000))
        await bench.wait_state("hs_data", 800, "hs_data")
        dut.prbs_check.checked.value = Force(0)
        forced.append(dut.prbs_check.checked)

    for _ in range(5000):
        if await bench.timeouts() & bit:
            break
        await bench.wait_words(1)
    else:
        raise BenchError(f"the {state} time-out never fired")
    for signal in forced:
        signal.value = Release()
    # the pins pass two synchronisers before the idle timer sees LP-11 again
    bench.pins.rest = bitlevel.LP11
    await bench.wait_words(10)

    status = await bench.status()
    expected = ("hs_data", "retune", "idle") if state == "train" else ("idle",)
    check(status["state"] in expected, f"{state} time-out left the sequencer in {status['state']}")
    check(await bench.timeouts() == bit, f"time-outs {await bench.timeouts():#x}, expected only {bit:#x}")
    await bench.write(ADDR_TIMEOUT, bit)
    left = await bench.timeouts()
    check(left == 0, f"time-outs {left:#x} after clearing {bit:#x}, state {(await bench.status())['state']}")
    await bench.stop()


@cocotb.test()
@cocotb.parametrize(state=list(TIMEOUT_BITS))
async def timeout(dut, state):
    await forced_timeout(dut, state)


@cocotb.test()
async def registers(dut):
    bench = SliceBench(dut, slice_with())
    await bench.start()
    # boost as the bench wrote it at power-up, the other fields at their reset values
    expected = {ADDR_CONTROL: 2 << 2, ADDR_BOOST: bench.parameters.boost, ADDR_SETTLE: 32, ADDR_OFFSET: 16,
                ADDR_TRIM: 0x88, ADDR_DELAY: 16, ADDR_TIMEOUT: 0, ADDR_ERRORS: 0, ADDR_BITS_LOW: 0, ADDR_BITS_HIGH: 0, ADDR_WINDOW: 0}
    for address, value in expected.items():
        read = await bench.read(address)
        check(read == value, f"register {address:#x} resets to {read:#x}, expected {value:#x}")
    await bench.wait_state("idle", POWER_UP_WORDS, "idle after power-up")

    # writable fields read back
    await bench.write(ADDR_BOOST, 1)
    check(await bench.read(ADDR_BOOST) & 3 == 1 and bench.codes.boost == 1, "boost register does not drive boost")
    await bench.write(ADDR_BOOST, bench.parameters.boost)
    await bench.write(ADDR_SETTLE, 0x55)
    check(await bench.read(ADDR_SETTLE) == 0x55, "settle wait does not read back")
    await bench.write(ADDR_OFFSET, 21)
    await bench.write(ADDR_TRIM, 0x3C)
    check(bench.codes.offset == 21 and bench.codes.trim_even == 0xC and bench.codes.trim_odd == 3,
          "offset and trims written in idle do not reach the outputs")
    await bench.write(ADDR_DELAY, 4)
    await bench.wait_words(16)
    check(await bench.read(ADDR_DELAY) == 4 and bench.codes.setting == 4, "delay setting does not walk to 4")
    await bench.write(ADDR_DELAY, 27)
    await bench.wait_words(28)
    check(bench.codes.delay_coarse == 3 and bench.codes.delay == 3, "delay setting 27 is not coarse 3, fine 3")
    await bench.write(ADDR_CONTROL, 0b11110)
    check(await bench.read(ADDR_CONTROL) == 0b11110, "control does not read back")
    await bench.wait_words(4)
    check(bench.codes.lp_mode == 1 and bench.codes.boost == 0, "rate_low does not set lp_mode and boost 0")
    await bench.write(ADDR_CONTROL, bench.control())
    await bench.stop()
