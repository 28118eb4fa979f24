"""Cases of the logic bench, each closing the loops of rx_logic around the bit-level slice."""

import cocotb
from cocotb.handle import Force, Release

import delay_code
from model import bitlevel
from slice_bench import (ADDR_BITS_HIGH, ADDR_BITS_LOW, ADDR_BOOST, ADDR_CONTROL, ADDR_DELAY, ADDR_ERRORS,
                         ADDR_OFFSET, ADDR_RETUNE, ADDR_SETTLE, ADDR_STATUS, ADDR_TIMEOUT, ADDR_TRIM, ADDR_WINDOW,
                         HS_TRAIL_NS, POWER_UP_WORDS, TRAIN_WORDS, BenchError, SliceBench, check, eye_centre_ps,
                         load_case, phase_error_ps, power_up, prbs_payload, slice_from_case, step_ps, stream_check,
                         train_burst)

CASES = load_case("logic/cases")
NOMINAL = load_case("logic/nominal")
LOW_POWER = load_case("logic/low_power")

TRIM_MID = 8
# the counters add words in blocks of 16 and drop the two newest blocks when a burst ends
COUNTER_BLOCK_WORDS = 16

TIMEOUT_BITS = {"power_up": 0, "cal": 1, "idle": 2, "wake": 3, "hs_entry": 4, "retune": 5, "train": 6,
                "delay_retune": 7}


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


def centre_error(bench):
    """Sampling edge of the present setting against the eye centre, and one step of the line there."""
    parameters = bench.parameters
    centre, width = eye_centre_ps(parameters)
    setting = bench.codes.setting
    error = phase_error_ps(parameters, bench.temperature, setting, centre)
    return error, step_ps(parameters, bench.temperature, setting), width


def check_centre(bench):
    """Sampling edge of the chosen setting within one step of the eye centre."""
    error, step, width = centre_error(bench)
    setting = bench.codes.setting
    bench.dut._log.info(f"setting {setting} at {error:+.1f} ps from the eye centre ({width:.0f} ps wide), "
                        f"limit {step:.1f} ps")
    check(abs(error) <= step, f"setting {setting} samples {error:.1f} ps from the eye centre, limit {step:.1f} ps")
    return error


async def log_search(bench):
    status, retune = await bench.status(), await bench.retune_status()
    window = await bench.read(ADDR_WINDOW)
    bench.dut._log.info(f"search: {retune['passes']} passes, ctle margin {retune['margin']}, run {window & 0x1F} "
                        f"to {(window & 0x1F) + (window >> 5) - 1}, at_end {status['at_end']}")
    return status, retune, window & 0x1F, window >> 5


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
    await log_search(bench)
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
    await log_search(bench)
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
    await log_search(bench)
    check_centre(bench)
    await bench.stop()


@cocotb.test()
async def line_shorter_than_eye(dut):
    # every setting of a line of 4 ps units, centred on the eye, passes in every pass that finds an open eye
    unit = CASES["short_line_unit_ps"]
    line = dict(NOMINAL, delay=dict(NOMINAL["delay"], unit_ps={key: unit for key in NOMINAL["delay"]["unit_ps"]}))
    parameters = slice_with(line)
    centre, _ = eye_centre_ps(parameters)
    middle = bitlevel.sampling_phase_ps(parameters, 25.0, 0) + 15.5 * unit
    bench = SliceBench(dut, slice_with(line, phase_shift_ps=(centre - middle + 250.0) % 500.0 - 250.0))
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    status, retune, first, length = await log_search(bench)
    check(status["at_end"] == 1, f"the search did not report its fall-back: {status}")
    check(retune["passes"] == 3, f"{retune['passes']} passes where every pass touches an end")
    check(first == 0 or first + length == 32, f"kept run {first} + {length} touches neither end")
    check(bench.codes.setting == first + (length - 1) // 2, f"setting {bench.codes.setting} is not the centre of the "
                                                      f"kept run {first} + {length}")
    _, errors, counted = await plain_burst(bench)
    check(counted >= 2000 and errors == 0, f"{errors} PRBS7 errors in {counted} bits after the fall-back")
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


async def ramp_burst(bench, payload, start_c, end_c, on_retune=None):
    """One burst ending in HS-trail while the temperature moves from start_c to end_c, then idle.

    Returns the stream check of its words, and the PRBS7 errors and bits that the logic counted.
    """
    await bench.write(ADDR_ERRORS, 0)
    bench.word_log = []
    first, _ = bench.send_burst(payload, trail_ns=HS_TRAIL_NS)
    last = bench.pins.length
    retunes = (await bench.retune_status())["retunes"]
    while bench.half_word * bitlevel.LANES < last:
        progress = min(max((bench.half_word * bitlevel.LANES - first) / (last - first), 0.0), 1.0)
        bench.temperature = start_c + (end_c - start_c) * progress
        count = (await bench.retune_status())["retunes"]
        if count != retunes and on_retune is not None:
            # the setting steps one word after the retune ends
            await bench.wait_words(2)
            on_retune(bench)
        retunes = count
        await bench.wait_words(1)
    bench.temperature = end_c
    await bench.wait_pins_sent()
    await bench.wait_state("idle", 600, "idle after a burst")
    log, bench.word_log = bench.word_log, None

    errors = await bench.read(ADDR_ERRORS)
    counted = (await bench.read(ADDR_BITS_HIGH) << 16) | await bench.read(ADDR_BITS_LOW)
    return stream_check(log, payload), errors, counted


def check_ramp_burst(bench, index, at, stream, errors, counted):
    """Every payload word outside the retune delivered as sent and counted, with no gap in the stream."""
    words = counted // 16
    bench.dut._log.info(f"burst {index} from {at:.0f} to {bench.temperature:.0f} C: setting {bench.codes.setting}, "
                        f"{stream['outside']} words outside the retune and {stream['inside']} inside, "
                        f"{stream['wrong']} wrong, {errors} errors in {words} counted words")
    check(stream["runs"] == 1 and stream["missing"] == 0,
          f"burst {index}: {stream['runs']} runs of aligned words, {stream['missing']} payload words missing")
    check(stream["wrong"] == 0, f"burst {index}: {stream['wrong']} words outside the retune differ from the payload")
    check(errors == 0, f"burst {index}: the logic counted {errors} PRBS7 errors")
    # the counters drop the last 16 to 31 words ahead of LP-11, which hold the HS-trail
    check(stream["outside"] - 2 * COUNTER_BLOCK_WORDS <= words <= stream["outside"],
          f"burst {index}: {words} words counted against {stream['outside']} outside the retune")
    check_residual(bench)


async def ramp_bursts(bench, on_retune=None, on_burst=None):
    """Bursts one after another while the temperature ramps over all but the last, which runs at the end."""
    start, end = CASES["ramp_c"]
    count = CASES["ramp_bursts"]
    payload = prbs_payload(CASES["ramp_payload_bits"])
    for index in range(count):
        low = start + (end - start) * min(index, count - 1) / (count - 1)
        high = start + (end - start) * min(index + 1, count - 1) / (count - 1)
        stream, errors, counted = await ramp_burst(bench, payload, low, high, on_retune)
        check_ramp_burst(bench, index + 1, low, stream, errors, counted)
        if on_burst is not None:
            on_burst(index + 1, stream)
        bench.send_idle(CASES["ramp_gap_ns"])
        await bench.wait_pins_sent()


@cocotb.test()
async def temperature_ramp(dut):
    # delay retune disabled through its register, so the setting trained at 25 C is held
    bench = SliceBench(dut, slice_with())
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    await bench.write(ADDR_RETUNE, 0)
    check((await bench.retune_status())["enable"] == 0, "the delay retune enable does not clear")
    held = bench.codes.setting
    retunes = (await bench.retune_status())["retunes"]

    def no_retune(index, stream):
        check(stream["inside"] == 0, f"burst {index}: {stream['inside']} words inside a disabled retune")
        check(bench.codes.setting == held, f"setting moved from {held} to {bench.codes.setting} in burst {index}")

    await ramp_bursts(bench, on_burst=no_retune)
    check((await bench.retune_status())["retunes"] == retunes, "a disabled retune completed")
    await bench.stop()


@cocotb.test()
async def temperature_ramp_retune(dut):
    start, _ = CASES["ramp_c"]
    bench = SliceBench(dut, slice_with(), temperature=start)
    await power_up(bench)
    await train_burst(bench, CASES["training_payload_bits"])
    check_centre(bench)
    trained = bench.codes.setting
    points = []

    def after_retune(bench):
        error, step, _ = centre_error(bench)
        points.append((bench.temperature, bench.codes.setting, error, step))
        bench.dut._log.info(f"retune at {bench.temperature:.1f} C: setting {bench.codes.setting}, "
                            f"{error:+.1f} ps from the eye centre, step {step:.1f} ps")

    burst_points, cut = [], []

    def after_burst(index, stream):
        burst_points.append(len(points))
        cut.append(stream["cut"])
        # a retune cut short by LP-11 leaves the setting of the last completed one
        kept = points[-1][1] if points else trained
        check(bench.codes.setting == kept, f"burst {index} ended on setting {bench.codes.setting}, the last "
                                           f"completed retune left {kept}")

    await ramp_bursts(bench, on_retune=after_retune, on_burst=after_burst)
    misses = [point for point in points if abs(point[2]) > point[3]]
    per_burst = [high - low for low, high in zip([0] + burst_points, burst_points)]
    dut._log.info(f"{len(points)} retunes ({per_burst} a burst, {sum(cut)} cut short by LP-11), setting {trained} "
                  f"at {start:.0f} C to {bench.codes.setting}, largest error "
                  f"{max((abs(point[2]) for point in points), default=0.0):.1f} ps")
    check(min(per_burst) >= 1, f"a burst without a completed retune: {per_burst}")
    check(any(cut), "no burst ended inside a retune, so LP-11 never cut one short")
    check(not misses, "sampling edge more than one step from the eye centre after "
          + ", ".join(f"the retune at {t:.0f} C (setting {s}, {e:+.1f} ps, step {d:.1f} ps)" for t, s, e, d in misses))
    check(bench.codes.setting != trained, f"setting {trained} never moved over the ramp")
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
        bench.send_burst(prbs_payload(120000))
        await bench.wait_state("hs_data", 800, "hs_data")
        dut.prbs_check.checked.value = Force(0)
        forced.append(dut.prbs_check.checked)
    elif state == "delay_retune":
        # the checker stops once the first retune after the search has started
        await bench.write(ADDR_CONTROL, bench.control(train=True))
        bench.send_burst(prbs_payload(CASES["training_payload_bits"]))
        await bench.wait_state("hs_data", 800, "hs_data")
        for _ in range(TRAIN_WORDS + 1000):
            if (await bench.retune_status())["busy"]:
                break
            await bench.wait_words(1)
        else:
            raise BenchError("no delay retune started after the search")
        dut.prbs_check.checked.value = Force(0)
        forced.append(dut.prbs_check.checked)

    # the longest time-out is the search's, under the 13-bit range of the sequencer's timer. A forced signal
    # is released even when the case fails, so that it cannot stop the cases after it.
    try:
        for _ in range(1 << 13):
            if await bench.timeouts() & bit:
                break
            await bench.wait_words(1)
        else:
            raise BenchError(f"the {state} time-out never fired")
    finally:
        for signal in forced:
            signal.value = Release()
    # the pins pass two synchronisers before the idle timer sees LP-11 again
    bench.pins.rest = bitlevel.LP11
    await bench.wait_words(10)

    status = await bench.status()
    expected = ("hs_data", "retune", "idle") if state in ("train", "delay_retune") else ("idle",)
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
                ADDR_TRIM: 0x88, ADDR_DELAY: 16, ADDR_TIMEOUT: 0, ADDR_ERRORS: 0, ADDR_BITS_LOW: 0, ADDR_BITS_HIGH: 0,
                ADDR_WINDOW: 0, ADDR_RETUNE: 1}
    for address, value in expected.items():
        read = await bench.read(address)
        check(read == value, f"register {address:#x} resets to {read:#x}, expected {value:#x}")
    check(await bench.read(ADDR_STATUS) & 0xF0 == 0, "status flags of the search set at reset")
    check(int(dut.delay_therm.value) == delay_code.code_word(16), "delay_therm does not reset to setting 16's code")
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
    code = int(dut.delay_therm.value)
    check(await bench.read(ADDR_DELAY) == 27 and code == delay_code.code_word(27),
          f"delay setting 27 reads {await bench.read(ADDR_DELAY)} and drives {code:#06x}, "
          f"not {delay_code.code_word(27):#06x}")
    await bench.write(ADDR_RETUNE, 0)
    check(await bench.read(ADDR_RETUNE) == 0, "delay retune enable does not clear")
    await bench.write(ADDR_RETUNE, 1)
    check(await bench.read(ADDR_RETUNE) == 1, "delay retune enable does not set")
    await bench.write(ADDR_CONTROL, 0b11110)
    check(await bench.read(ADDR_CONTROL) == 0b11110, "control does not read back")
    await bench.wait_words(4)
    check(bench.codes.lp_mode == 1 and bench.codes.boost == 0, "rate_low does not set lp_mode and boost 0")
    await bench.write(ADDR_CONTROL, bench.control())
    await bench.stop()
