"""cocotb side of the logic bench: the bit-level slice and the bench transmitter around rx_logic."""

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

import delay_code
from model import bitlevel
from model.bitlevel import HS_ONE, HS_ZERO, LP00, LP01, LP11, BitLevelSlice, Codes
from model.parameters import SETTINGS, TEMPERATURES, SliceParameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# transmitter timing, in ns
LP01_NS = 60.0
LP00_NS = 60.0
HS_ZERO_NS = 400.0
SYNC_BYTE = 0xB8

# HS-trail of the ramp bursts: at least 60 ns + 4 UI at 1 and 2 Gb/s
HS_TRAIL_NS = 64.0

# register map
ADDR_CONTROL = 0x0
ADDR_BOOST = 0x1
ADDR_SETTLE = 0x2
ADDR_OFFSET = 0x3
ADDR_TRIM = 0x4
ADDR_DELAY = 0x5
ADDR_STATUS = 0x6
ADDR_TIMEOUT = 0x7
ADDR_ERRORS = 0x8
ADDR_BITS_LOW = 0x9
ADDR_BITS_HIGH = 0xA
ADDR_WINDOW = 0xB
ADDR_RETUNE = 0xC

# margin of the delay search in trim steps, the reset value
MARGIN_STEPS = 2

# words allowed for power-up calibration and for a training search of three passes
POWER_UP_WORDS = 1500
TRAIN_WORDS = 6000

STATES = {0: "power_up", 1: "cal", 2: "idle", 3: "wake", 4: "hs_entry", 5: "hs_data", 6: "retune"}

CODE_SIGNALS = ("data_bias_en", "term_en", "cal_en", "lp_mode", "boost", "offset", "trim_even", "trim_odd")


class BenchError(AssertionError):
    pass


def load_case(name):
    path = CASES / f"{name}.json"
    with open(path) as handle:
        return json.load(handle)


def raised_cosine(x):
    return np.where(np.abs(x) < 1.0, 0.5 * (1.0 + np.cos(np.pi * x)), 0.0)


def slice_from_case(case):
    """SliceParameters from a case's cursors and delay line.

    The pulse is a sum of raised-cosine bumps of half-width edge_ui, one a cursor. With edge_ui at
    one the pulse meets the cursor values at the cursor times, and wider bumps close the eye further
    by spilling into the neighbouring cursors. Setting s loads s units of the delay line, so its phase
    is base + s * unit at each temperature.
    """
    bit_rate = float(case["bit_rate"])
    ui = 1e12 / bit_rate
    cursors = np.asarray(case["cursors_mv"], dtype=float)
    main = int(np.argmax(cursors))
    step = float(case.get("pulse_step_ps", 5.0))
    peak = float(case["peak_ps"])
    width = float(case["edge_ui"]) * ui
    start = peak - main * ui - width
    t = start + step * np.arange(int(math.ceil((len(cursors) * ui + 2 * width) / step)) + 1)
    shape = sum(value * raised_cosine((t - peak - (k - main) * ui) / width) for k, value in enumerate(cursors))

    delay = case["delay"]
    phases = {}
    for temp in TEMPERATURES:
        key = str(int(temp))
        base = float(delay["base_ps"][key]) + float(case.get("phase_shift_ps", 0.0))
        unit = float(delay["unit_ps"][key])
        phases[temp] = [base + unit * s for s in range(SETTINGS)]

    return SliceParameters(
        corner=case.get("corner", "tt"), bit_rate=bit_rate, low_power=bool(case.get("low_power", False)),
        boost=int(case["boost"]), pulse_start_ps=float(t[0]), pulse_step_ps=step, pulse_mv=list(shape),
        sampling_phase_ps=phases, odd_phase_error_ps=float(case.get("odd_phase_error_ps", 0.0)),
        ctle_step_mv=float(case.get("ctle_step_mv", 5.0)), ctle_zero_code=float(case.get("ctle_zero_code", 15.5)),
        trim_step_mv=tuple(case.get("trim_step_mv", (5.0, 5.0))),
        sampler_offset_mv=tuple(case.get("sampler_offset_mv", (0.0, 0.0))),
        input_offset_mv=float(case.get("input_offset_mv", 0.0)),
        offset_drift_mv_per_c=tuple(case.get("offset_drift_mv_per_c", (0.0, 0.0))),
        step_tempco_per_c=float(case.get("step_tempco_per_c", 0.0)),
        noise_mv_rms=float(case.get("noise_mv_rms", 1.0)), jitter_ps_rms=float(case.get("jitter_ps_rms", 4.0)),
        settle_ns=float(case.get("settle_ns", 108.0)))


def parameters_to_json(parameters):
    data = dict(vars(parameters))
    data["sampling_phase_ps"] = {str(temp): list(map(float, phases)) for temp, phases in parameters.sampling_phase_ps.items()}
    data["pulse_mv"] = list(map(float, parameters.pulse_mv))
    return data


def parameters_from_json(data):
    data = dict(data)
    data["sampling_phase_ps"] = {float(temp): phases for temp, phases in data["sampling_phase_ps"].items()}
    for name in ("trim_step_mv", "sampler_offset_mv", "offset_drift_mv_per_c"):
        if name in data:
            data[name] = tuple(data[name])
    if "trim_code_mv" in data:
        data["trim_code_mv"] = tuple(tuple(row) for row in data["trim_code_mv"])
    return SliceParameters(**data)


def eye_opening(parameters, threshold_mv=0.0, points=500):
    """Noise-free inner eye against the sampling phase over one UI, on PRBS7 with nulled offsets.

    Returns the phases (ps after the mean crossing) and the least margin b * y - threshold, so a
    positive value means the eye is open there at +-threshold. Over phases 0 to UI a sample decides
    the bit whose main cursor lies m whole UIs past the crossing ahead of it.
    """
    ui = parameters.unit_interval_ps
    crossing = bitlevel.mean_crossing_ps(parameters)
    mv = np.asarray(parameters.pulse_mv)
    peak = parameters.pulse_start_ps + parameters.pulse_step_ps * int(np.argmax(mv))
    lag = int(round((peak - crossing - ui / 2) / ui))

    t, y, levels = bitlevel.periodic_prbs7_output(parameters)
    period = levels.size
    bits = np.arange(period)
    phases = np.arange(points) * ui / points
    times = bits[None, :] * ui + crossing + phases[:, None]
    samples = np.interp(times, t, y, period=period * ui)
    margin = np.min(levels[(bits - lag) % period][None, :] * samples, axis=1) - threshold_mv
    return phases, margin


def eye_centre_ps(parameters, threshold_mv=0.0):
    """Centre of the open phases, modulo one UI, from the noise-free eye at +-threshold."""
    ui = parameters.unit_interval_ps
    phases, margin = eye_opening(parameters, threshold_mv)
    open_ = margin > 0
    if not open_.any():
        raise BenchError("the model eye is closed")
    if open_.all():
        raise BenchError("the model eye is open at every phase")
    # rotate so that the scan starts in the closed part, then take the longest open run
    start = int(np.argmin(open_))
    rolled = np.roll(open_, -start)
    best, best_length, run_start = 0, 0, None
    for index, value in enumerate(np.append(rolled, False)):
        if value and run_start is None:
            run_start = index
        if not value and run_start is not None:
            if index - run_start > best_length:
                best, best_length = run_start, index - run_start
            run_start = None
    centre_index = start + best + (best_length - 1) / 2
    return (centre_index * ui / len(phases)) % ui, best_length * ui / len(phases)


def phase_error_ps(parameters, temp_c, setting, centre_ps):
    ui = parameters.unit_interval_ps
    phase = bitlevel.sampling_phase_ps(parameters, temp_c, setting)
    return (phase - centre_ps + ui / 2) % ui - ui / 2


def step_ps(parameters, temp_c, setting):
    """The larger of the two steps next to a setting, or the one step at an end of the line."""
    low, high = max(setting - 1, 0), min(setting + 1, SETTINGS - 1)
    phases = [bitlevel.sampling_phase_ps(parameters, temp_c, index) for index in range(low, high + 1)]
    return max(b - a for a, b in zip(phases, phases[1:]))


def setting_of_word(word, now_ns=None):
    """The setting that delay_therm carries; a code that no setting gives fails the case."""
    try:
        return delay_code.setting_of((word >> bit) & 1 for bit in range(delay_code.CODE_BITS))
    except ValueError as error:
        when = "" if now_ns is None else f" at {now_ns:.0f} ns"
        raise BenchError(f"delay_therm {word:#06x}{when}: {error}") from None


def prbs7_errors(bits):
    """Errors of a self-synchronising PRBS7 check, b[n] = b[n-7] xor b[n-6], from bit 7 on."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.size <= 7:
        return 0
    return int(np.sum(bits[7:] != (bits[:-7] ^ bits[1:-6])))


def payload_words(payload):
    """The payload as the 16-bit words that the aligner delivers, earliest bit lowest; a partial word is dropped."""
    bits = np.asarray(payload, dtype=np.int64)
    count = bits.size // 16
    return [int(np.dot(bits[16 * index:16 * index + 16], 1 << np.arange(16))) for index in range(count)]


def stream_check(log, payload):
    """Aligned words of one burst against the payload sent, split by the delay retune.

    log holds (word_valid, word, retune_busy) for every word of the burst. The k-th valid word must carry
    payload word k. A word lies inside the retune when retune_busy is high in its own word or in the next,
    in which the checker's result for it reaches the counters. Returns the payload words outside and inside
    the retune, the outside words that differ from the payload, the payload words never delivered, the
    runs of word_valid (1 for a stream without a gap), and whether a retune was running at the last valid word.
    """
    valid = [bool(entry[0]) for entry in log]
    runs = sum(1 for index, value in enumerate(valid) if value and (index == 0 or not valid[index - 1]))
    if not runs:
        raise BenchError("no aligned word in the burst")
    first = valid.index(True)
    expected = payload_words(payload)
    outside = inside = wrong = delivered = 0
    for index, word in enumerate(expected):
        position = first + index
        if position >= len(log) or not valid[position]:
            break
        delivered += 1
        busy = log[position][2] or (position + 1 < len(log) and log[position + 1][2])
        if busy:
            inside += 1
        else:
            outside += 1
            wrong += log[position][1] != word
    last = len(valid) - 1 - valid[::-1].index(True)
    return {"outside": outside, "inside": inside, "wrong": wrong, "missing": len(expected) - delivered,
            "runs": runs, "cut": bool(log[last][2])}


class PinStream:
    """Pin states a UI apart, padded with the resting state as the slice reads ahead."""

    def __init__(self):
        self.states = np.full(1 << 16, LP11, dtype=np.int8)
        self.length = 0
        self.rest = LP11

    def ensure(self, count):
        if count > self.states.size:
            grown = np.full(max(count, 2 * self.states.size), LP11, dtype=np.int8)
            grown[:self.length] = self.states[:self.length]
            self.states = grown
        if count > self.length:
            self.states[self.length:count] = self.rest
            self.length = count

    def append(self, states):
        first = self.length
        self.ensure(first + len(states))
        self.states[first:first + len(states)] = states
        return first

    def view(self):
        return self.states[:self.length]


class SliceBench:
    """rx_logic with its clock, the bit-level slice and the bench transmitter."""

    def __init__(self, dut, parameters, seed=1, temperature=25.0):
        self.dut = dut
        self.parameters = parameters
        self.rng = np.random.default_rng(seed)
        self.slice = BitLevelSlice(parameters, self.rng)
        self.ui_ps = parameters.unit_interval_ps
        self.pins = PinStream()
        self.temperature = temperature
        self.half_word = 0
        self.codes = Codes()
        self.last_setting = None
        self.setting_jumps = []
        self.trace = []
        self.words = []
        self.word_log = None
        self.running = False

    @property
    def word_ns(self):
        return 16 * self.ui_ps * 1e-3

    @property
    def now_ns(self):
        return self.half_word * self.word_ns / 2

    def ui_count(self, ns):
        return int(round(ns * 1e3 / self.ui_ps))

    def read_codes(self):
        values = {}
        for name in CODE_SIGNALS + ("delay_therm",):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise BenchError(f"{name} is {value} at {self.now_ns:.0f} ns")
            values[name] = int(value)
        return Codes(setting=setting_of_word(values.pop("delay_therm"), self.now_ns), **values)

    async def drive(self):
        """Clock and slice together: data changes a quarter period after each clock edge."""
        dut = self.dut
        quarter = int(round(4 * self.ui_ps))
        dut.clk_word.value = 0
        self.running = True
        while self.running:
            for level in (1, 0):
                dut.clk_word.value = level
                await Timer(quarter, unit="ps")

                # the codes are registered on the rising edge
                if level == 1:
                    self.codes = self.read_codes()
                    self.monitor()
                first = self.half_word * bitlevel.LANES
                self.pins.ensure(first + self.slice.lookahead_bits)
                data, lp_dp, lp_dn = self.slice.half_word(self.pins.view(), self.half_word, self.codes, self.temperature)
                dut.data.value = data
                dut.lp_dp.value = lp_dp
                dut.lp_dn.value = lp_dn
                self.half_word += 1
                await Timer(quarter, unit="ps")

    def monitor(self):
        codes = self.codes
        setting = codes.setting
        if self.last_setting is not None and abs(setting - self.last_setting) > 1:
            self.setting_jumps.append((self.now_ns, self.last_setting, setting))
        self.last_setting = setting
        point = (codes.offset, codes.trim_even, codes.trim_odd, setting)
        if not self.trace or self.trace[-1][1:] != point:
            self.trace.append((round(self.now_ns, 1), *point))
        valid = int(self.dut.word_valid.value)
        if valid:
            self.words.append((self.now_ns, int(self.dut.word.value)))
        if self.word_log is not None:
            self.word_log.append((valid, int(self.dut.word.value) if valid else 0, int(self.dut.retune_busy.value)))

    def check_monitors(self):
        if self.setting_jumps:
            when, before, after = self.setting_jumps[0]
            raise BenchError(f"delay setting moved from {before} to {after} in one word at {when:.0f} ns "
                             f"({len(self.setting_jumps)} such moves)")

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.data.value = 0
        dut.lp_dp.value = 1
        dut.lp_dn.value = 1
        self.task = cocotb.start_soon(self.drive())
        await self.wait_words(4)
        dut.rst_n.value = 1
        await self.wait_words(2)

        # rate and boost of the model, written before the settle wait of power-up ends
        if not self.parameters.low_power:
            await self.write(ADDR_BOOST, self.parameters.boost)
        await self.write(ADDR_CONTROL, self.control())

    def control(self, train=False):
        return int(train) | int(self.parameters.low_power) << 1 | MARGIN_STEPS << 2

    async def stop(self):
        self.running = False
        await self.wait_words(1)
        self.check_monitors()

    async def wait_words(self, count):
        await Timer(int(round(count * self.word_ns * 1e3)), unit="ps")

    async def wait_ns(self, ns):
        await Timer(int(round(ns * 1e3)), unit="ps")

    # registers
    async def write(self, address, value):
        # drive on falling edges, so that exactly one rising edge sees reg_write high
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0
        await self.wait_words(1)

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise BenchError(f"register {address:#x} reads {value}")
        return int(value)

    async def status(self):
        value = await self.read(ADDR_STATUS)
        return {"cal_fail": value & 0xF, "trained": (value >> 4) & 1, "train_failed": (value >> 5) & 1,
                "aligned": (value >> 6) & 1, "at_end": (value >> 7) & 1,
                "state": STATES.get((value >> 8) & 0xF, (value >> 8) & 0xF)}

    async def timeouts(self):
        return await self.read(ADDR_TIMEOUT)

    async def retune_status(self):
        value = await self.read(ADDR_RETUNE)
        return {"enable": value & 1, "busy": (value >> 1) & 1, "passes": (value >> 2) & 3,
                "margin": (value >> 4) & 0xF, "retunes": (value >> 8) & 0xFF}

    async def wait_state(self, states, words, what=None):
        """Poll the status register once a word until the state is one of states."""
        if isinstance(states, str):
            states = (states,)
        for _ in range(words):
            status = await self.status()
            if status["state"] in states:
                return status
            await self.wait_words(1)
        status = await self.status()
        raise BenchError(f"{what or 'state'} not reached in {words} words: status {status}, "
                         f"time-outs {await self.timeouts():#x}")

    # transmitter
    def send_idle(self, ns):
        return self.pins.append(np.full(self.ui_count(ns), LP11, dtype=np.int8))

    def send_burst(self, payload, lp01_ns=LP01_NS, lp00_ns=LP00_NS, hs_zero_ns=HS_ZERO_NS, sync=True, trail_ns=0.0):
        """LP-01, LP-00, HS-zero, sync byte and payload, HS-trail if asked, then back to LP-11.

        HS-trail holds the inverse of the last payload bit. Returns the indices of the first LP-01 UI and of
        the first payload bit.
        """
        sync_bits = [(SYNC_BYTE >> bit) & 1 for bit in range(8)] if sync else []
        bits = list(sync_bits) + list(payload)
        if trail_ns > 0:
            bits += [1 - bits[-1]] * self.ui_count(trail_ns)
        bits = np.asarray(bits, dtype=np.int8)
        parts = [np.full(self.ui_count(lp01_ns), LP01, dtype=np.int8),
                 np.full(self.ui_count(lp00_ns), LP00, dtype=np.int8),
                 np.full(self.ui_count(hs_zero_ns), HS_ZERO, dtype=np.int8),
                 np.where(bits > 0, HS_ONE, HS_ZERO).astype(np.int8)]
        first = self.pins.append(np.concatenate(parts))
        return first, first + sum(len(part) for part in parts[:3]) + len(sync_bits)

    def ui_to_ns(self, index):
        return index * self.ui_ps * 1e-3

    async def wait_pins_sent(self):
        """Until the slice has read every UI queued so far, plus the demux pipeline."""
        end_half_word = math.ceil(self.pins.length / bitlevel.LANES) + bitlevel.PIPELINE_HALF_WORDS + 2
        while self.half_word < end_half_word:
            await self.wait_words(1)

    # figures
    def residual_mv(self, temp_c=None):
        """Offset at each sampler input in the burst state with the present codes, without noise."""
        temp = self.temperature if temp_c is None else temp_c
        return [bitlevel.offset_mv(self.parameters, self.codes, sampler, temp) for sampler in (0, 1)]

    def error_free_after(self, start_ns, words=4):
        """Time of the first run of error-free PRBS7 words after start_ns, or None."""
        bits, times = [], []
        for when, word in self.words:
            if when < start_ns:
                continue
            bits.extend((word >> bit) & 1 for bit in range(16))
            times.append(when)
        for index in range(1, len(times) - words):
            chunk = bits[16 * (index - 1):16 * (index + words)]
            if prbs7_errors(chunk) == 0 and len(chunk) == 16 * (words + 1):
                return times[index]
        return None


def check(condition, message):
    if not condition:
        raise BenchError(message)


async def power_up(bench):
    await bench.start()
    status = await bench.wait_state("idle", POWER_UP_WORDS, "idle after power-up")
    check(await bench.timeouts() == 0, f"time-out during power-up: {await bench.timeouts():#x}")
    return status


async def train_burst(bench, payload_bits):
    """A burst with a training request; returns the status once the slice is back in idle."""
    await bench.write(ADDR_CONTROL, bench.control(train=True))
    bench.send_burst(prbs_payload(payload_bits))
    status = await bench.wait_state(("hs_data",), 600, "hs_data")
    for _ in range(TRAIN_WORDS // 8):
        status = await bench.status()
        if status["trained"] or status["train_failed"]:
            break
        await bench.wait_words(8)
    check(status["trained"], f"training ended without a window: {status}")
    await bench.wait_pins_sent()
    return await bench.wait_state("idle", 600, "idle after the training burst")


def prbs_payload(count, seed=0x7F):
    return list(bitlevel.prbs7(count, seed))


def environment_parameters():
    """SliceParameters handed over by the Python entry points through a JSON file."""
    path = os.environ.get("SLICE_PARAMETERS")
    if not path:
        raise BenchError("SLICE_PARAMETERS is not set")
    with open(path) as handle:
        return parameters_from_json(json.load(handle))
