import json
import random
from pathlib import Path

import cocotb
from cocotb import start_soon
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from model.clockpath import ClockPath
from tb import reference
from tb.logic_env import (
    CAUSE_DAC_SATURATED, CAUSE_DETECTOR, CAUSE_NO_CLOCK, CAUSE_START_TIMEOUT, CHECKER_COUNT,
    CHECKER_STATUS, CLAMP, CONTROL, DATA_INPUTS, DCC_CODE, DCC_SEARCHES, FFE_POST, FFE_PRE, MODE,
    MODE_BYPASS, MODE_ENCODER, MODE_PRBS15, OFFSET_ALLOWANCE_CODES, OUTPUTS, START_TIMEOUT,
    STATE_ERROR, STATE_REGISTERS, Bench, TripDetector, balance_point, frozen_code, search_end,
)

CORNERS = ["typ", "slow", "slow_cold", "fast"]
DUTIES = [0.45, 0.50, 0.55]
OFFSETS_MV = [-12.0, -6.0, 6.0, 12.0]        # up to 4 sigma of the 3 mV input pair
TRIP_FRACTIONS = [0.25, 0.5, 0.75]
PRE = 4
POST = 42                                     # top bit of ffe_post set
PRBS15_PERIOD = 32767
# Trip code of the directed detector, then the code both searches end on, the frozen code and
# whether the calibration passes. A trip at code 1 is flagged with the one below the range.
RAIL_TRIPS = {0: (0, 1, False), 1: (0, 1, False), 2: (1, 2, True), 255: (254, 255, True),
              256: (255, 255, False)}
RESET_CHECK_NS = 6000
MASK50 = (1 << 50) - 1
TEST_LIMIT_US = 200                           # simulated time, so a hung case fails


def report(dut, text):
    dut._log.info(text)


def bits_from_halves(halves):
    bits = []
    for _, half in halves:
        bits += reference.bits_of(half, 50)
    return bits


def find(bits, pattern):
    text = "".join(map(str, bits))
    return text.find("".join(map(str, pattern)))


async def bring_up_to_ready(bench, corner="typ", duty=0.5, pre=PRE, post=POST):
    await bench.power_on()
    path = ClockPath.for_corner(corner, duty=duty)
    result = await bench.bring_up(path, pre, post)
    assert result["ready"] == 1 and result["error"] == 0, f"bring-up ended with {result}, expected ready"
    return path, result


async def check_frozen_code(bench, path, result, allowance=0.0):
    """The searches end on the last code below each trip, the pin and DCC_CODE both hold their
    rounded mean, and that code is the first at or above the balance point, less the allowance,
    which is at least half a code when the searches end on different codes. An allowance of
    None leaves the balance point out, for a detector that has none."""
    searches = await bench.read(DCC_SEARCHES)
    straight, swapped = searches & 0xFF, searches >> 8
    expected = (search_end(path, 0), search_end(path, 1))
    assert (straight, swapped) == expected, \
        f"searches ended at {straight} and {swapped}, expected {expected[0]} and {expected[1]} from the trips"
    code = frozen_code(straight, swapped)
    register = await bench.read(DCC_CODE)
    assert result["dcc_code"] == code and register == code, \
        f"dcc_code pin {result['dcc_code']} and DCC_CODE {register}, expected {code} from searches {straight} and {swapped}"
    balance = None if allowance is None else balance_point(path)
    if allowance is not None and straight != swapped:
        # the transistor detector's two trips differ, which is an offset of its own
        allowance = max(allowance, OFFSET_ALLOWANCE_CODES)
    if allowance is not None:
        assert balance is not None, "the model has no balance point inside the DAC range"
        assert balance - allowance <= code < balance + 1, \
            f"dcc_code {code} is not the first code at or above the balance point {balance:.2f}" + \
            (f" within {allowance} code" if allowance else "")
    return straight, swapped, balance


async def drive_words(bench, words):
    """Presents one word of (tx_data, tx_k, tx_valid) before each rising clk160 edge."""
    for data, control, valid in words:
        await FallingEdge(bench.dut.clk160)
        bench.dut.tx_data.value = data
        bench.dut.tx_k.value = control
        bench.dut.tx_valid.value = valid
    await FallingEdge(bench.dut.clk160)
    bench.dut.tx_valid.value = 0


def character_words(characters):
    words = []
    for start in range(0, len(characters), 10):
        group = characters[start:start + 10]
        data = sum(byte << (8 * c) for c, (byte, _) in enumerate(group))
        control = sum(int(k) << c for c, (_, k) in enumerate(group))
        words.append((data, control, 1))
    return words


def expected_codes(characters, disparity=-1):
    codes = []
    for byte, control in characters:
        code, disparity = reference.encode(byte, control, disparity)
        codes.append(code)
    return codes


async def encoded_stream(bench, characters, lead_words=4):
    """Sends the characters through the encoder and returns the ten-bit codes received."""
    await bench.power_on()
    await bench.write(MODE, MODE_ENCODER)
    await Timer(1, "us")
    words = character_words(characters)
    collector = start_soon(bench.loaded_halves(2 * (len(words) + lead_words + 4)))
    await drive_words(bench, words)
    halves = await collector
    bits = bits_from_halves(halves)
    expected = "".join(expected_codes(characters[:20]))
    text = "".join(map(str, bits))
    start = text.find(expected)
    assert start >= 0, "the first twenty characters were not found in the encoded stream"
    count = len(characters)
    received = text[start:start + 10 * count]
    assert len(received) == 10 * count, "the stream ended before the last character"
    return [received[10 * n:10 * n + 10] for n in range(count)], text[:start]


# BRING-UP AROUND THE MODEL
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(corner=CORNERS, duty=DUTIES)
async def test_bringup_freezes_first_code_at_or_above_balance(dut, corner, duty):
    bench = Bench(dut)
    await bench.power_on()
    path = ClockPath.for_corner(corner, duty=duty)
    assert balance_point(path) is not None, f"{corner} {duty:.0%}: the model has no balance point inside the DAC range"
    result = await bench.bring_up(path, PRE, POST)

    assert result["ready"] == 1 and result["error"] == 0, f"expected ready without error, got {result}"
    assert (result["ffe_pre"], result["ffe_post"], result["tx_en"]) == (PRE, POST, 1), \
        f"expected pre {PRE}, post {POST} and tx_en at ready, got {result}"
    searches = [step.search for step in bench.trace]
    assert searches == ["straight", "swapped"] * 8, f"expected 16 alternating decisions, got {searches}"
    straight, swapped, balance = await check_frozen_code(bench, path, result)
    report(dut, f"bring-up {corner} {duty:.0%}: searches {straight} and {swapped}, dcc_code {result['dcc_code']}, "
                f"balance {balance:.2f}")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(duty=[0.30, 0.70])
async def test_calibration_cannot_succeed_beyond_dac_range(dut, duty):
    bench = Bench(dut)
    await bench.power_on()
    path = ClockPath.for_corner("fast", duty=duty)
    assert balance_point(path) is None, f"fast {duty:.0%} was meant to lie beyond the DAC's range"
    result = await bench.bring_up(path, PRE, POST)

    assert result["error"] == 1 and result["ready"] == 0, f"expected error without ready, got {result}"
    assert result["dac_saturated"] == 1, "expected dac_saturated"
    assert result["cause"] == CAUSE_DAC_SATURATED, \
        f"cause {result['cause']} read over the bus, expected {CAUSE_DAC_SATURATED} (DAC saturated)"
    assert result["tx_en"] == 0, "tx_en must stay low after a failed calibration"
    straight, swapped, _ = await check_frozen_code(bench, path, result, allowance=None)
    rail = 255 if duty < 0.5 else 0
    assert (straight, swapped) == (rail, rail), f"searches ended at {straight} and {swapped}, expected both at {rail}"
    report(dut, f"fast {duty:.0%}: error cause {result['cause']}, searches {straight} and {swapped}, "
                f"dcc_code {result['dcc_code']}")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(level=[0, 1])
async def test_stuck_decision_is_a_detector_error(dut, level):
    bench = Bench(dut)
    await bench.power_on()
    path = ClockPath.for_corner("typ", duty=0.5, stuck=level)
    result = await bench.bring_up(path, PRE, POST)

    assert result["error"] == 1 and result["ready"] == 0, f"expected error without ready, got {result}"
    assert result["cause"] == CAUSE_DETECTOR, f"cause {result['cause']}, expected {CAUSE_DETECTOR} (detector)"
    straight, swapped, _ = await check_frozen_code(bench, path, result, allowance=None)
    expected = (0, 255) if level else (255, 0)
    assert (straight, swapped) == expected, f"searches ended at {straight} and {swapped}, expected {expected}"
    report(dut, f"decision stuck at {level}: cause {result['cause']}, searches {straight} and {swapped}, "
                f"dcc_code {result['dcc_code']}")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(trip=list(RAIL_TRIPS))
async def test_directed_trips_at_the_rails(dut, trip):
    bench = Bench(dut)
    await bench.power_on()
    end, code, passes = RAIL_TRIPS[trip]
    path = TripDetector(trip)
    result = await bench.bring_up(path, PRE, POST)

    straight, swapped, _ = await check_frozen_code(bench, path, result, allowance=None)
    assert (straight, swapped, result["dcc_code"]) == (end, end, code), \
        f"trip {trip}: searches {straight} and {swapped}, dcc_code {result['dcc_code']}, expected {end}, {end} and {code}"
    if passes:
        assert result["ready"] == 1 and result["dac_saturated"] == 0, f"trip {trip} is in range, got {result}"
    else:
        assert result["error"] == 1 and result["dac_saturated"] == 1 and result["cause"] == CAUSE_DAC_SATURATED, \
            f"trip {trip} is beyond the DAC's range, expected error with cause {CAUSE_DAC_SATURATED}, got {result}"
    report(dut, f"trip at {trip}: searches {straight} and {swapped}, dcc_code {result['dcc_code']}, "
                f"{'ready' if passes else 'dac_saturated'}")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(offset_mv=OFFSETS_MV)
async def test_detector_offset_stays_within_one_code(dut, offset_mv):
    bench = Bench(dut)
    await bench.power_on()
    path = ClockPath.for_corner("slow", duty=0.45, detector_offset_mv=offset_mv)
    result = await bench.bring_up(path, PRE, POST)

    assert result["ready"] == 1, f"expected ready with a {offset_mv:+.0f} mV offset, got {result}"
    straight, swapped, balance = await check_frozen_code(bench, path, result, OFFSET_ALLOWANCE_CODES)
    report(dut, f"offset {offset_mv:+.0f} mV: searches {straight} and {swapped}, "
                f"dcc_code {result['dcc_code']}, balance {balance:.2f}")


def duty_for_balance(corner, target, offset_mv):
    """Duty at which the model's balance point falls on the target code, by bisection."""
    low, high = 0.45, 0.55
    for _ in range(60):
        middle = (low + high) / 2
        balance = balance_point(ClockPath.for_corner(corner, duty=middle, detector_offset_mv=offset_mv))
        if balance is None:
            raise AssertionError(f"no balance point at {middle:.4f} duty")
        # A longer high half needs a lower code, so the balance falls as the duty rises.
        if balance > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(fraction=TRIP_FRACTIONS)
async def test_trip_between_codes_stays_within_one_code(dut, fraction):
    bench = Bench(dut)
    await bench.power_on()
    middle = balance_point(ClockPath.for_corner("typ", duty=0.5))
    target = int(middle) + fraction
    duty = duty_for_balance("typ", target, 3.0)
    path = ClockPath.for_corner("typ", duty=duty, detector_offset_mv=3.0)
    balance = balance_point(path)
    result = await bench.bring_up(path, PRE, POST)

    assert abs(balance - target) < 0.01, f"balance {balance:.3f}, expected {target:.2f} from the duty search"
    assert result["ready"] == 1, f"expected ready, got {result}"
    straight, swapped, _ = await check_frozen_code(bench, path, result, OFFSET_ALLOWANCE_CODES)
    report(dut, f"balance {balance:.2f} at {duty:.4f} duty: searches {straight} and {swapped}, "
                f"dcc_code {result['dcc_code']}")


# CLOCK WATCHDOG
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_no_clock_is_reported_when_ckin_is_absent(dut):
    bench = Bench(dut)
    released = bench.now()
    await bench.power_on(ckin=False)
    await bench.wait_ready_or_error(40000)
    status = await bench.status()

    assert int(dut.error.value) == 1 and int(dut.ready.value) == 0, "expected error and no ready"
    assert status["cause"] == CAUSE_NO_CLOCK, f"cause {status['cause']}, expected {CAUSE_NO_CLOCK} (no clock)"
    assert status["state"] == STATE_ERROR, f"state {status['state']}, expected {STATE_ERROR}"
    assert int(dut.tx_en.value) == 0, "tx_en must stay low"
    report(dut, f"ckin absent: error {(bench.now() - released) / 1e6:.1f} us after power-on, cause {status['cause']}")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_clock_stopping_after_ready_is_reported(dut):
    bench = Bench(dut)
    await bring_up_to_ready(bench)
    stopped = bench.now()
    bench.stop_lane_clocks()
    await bench.wait_error(5000)
    status = await bench.status()

    assert int(dut.error.value) == 1 and int(dut.ready.value) == 0, "expected error and ready dropped"
    assert status["cause"] == CAUSE_NO_CLOCK, f"cause {status['cause']}, expected {CAUSE_NO_CLOCK} (no clock)"
    assert int(dut.tx_en.value) == 0, "tx_en must drop with the clock"
    report(dut, f"clk160 stopped: error {(bench.now() - stopped) / 1e6:.2f} us later, cause {status['cause']}")


# SEQUENCER AND REGISTERS
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_late_start_bit_then_codes_reach_outputs_at_once(dut):
    bench = Bench(dut)
    await bench.power_on()
    bench.start_detector(ClockPath.for_corner("typ", duty=0.5))
    await Timer(8, "us")
    await bench.write(FFE_POST, POST)
    await bench.write(FFE_PRE, PRE)
    await Timer(1, "us")
    waiting = await bench.status()

    assert waiting["state"] == 2 and not waiting["ready"], f"expected the start wait, got {waiting}"
    assert (int(dut.ffe_post.value), int(dut.ffe_pre.value), int(dut.tx_en.value)) == (0, 0, 0), \
        "codes and tx_en must stay at zero until start"

    await bench.write(CONTROL, 1)
    await bench.wait_ready_or_error(2000)
    assert int(dut.ready.value) == 1, "expected ready after start"
    assert (int(dut.ffe_post.value), int(dut.ffe_pre.value)) == (POST, PRE), \
        f"expected post {POST} and pre {PRE} at ready"

    await bench.write(FFE_POST, 17)
    await bench.write(FFE_PRE, 9)
    assert (int(dut.ffe_post.value), int(dut.ffe_pre.value)) == (17, 9), \
        "codes written after ready must reach the outputs by the end of the write, expected 17 and 9"
    report(dut, "late start: codes 0 until start, 42/4 at ready, 17/9 at once after the writes")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_start_time_out_ends_in_error(dut):
    bench = Bench(dut)
    await bench.power_on()
    await bench.write(START_TIMEOUT, 1)
    bench.start_detector(ClockPath.for_corner("typ", duty=0.5))
    begun = bench.now()
    await bench.wait_ready_or_error(40000)
    status = await bench.status()

    assert status["error"] == 1, "expected error when start never comes"
    assert status["cause"] == CAUSE_START_TIMEOUT, \
        f"cause {status['cause']}, expected {CAUSE_START_TIMEOUT} (start time-out)"
    report(dut, f"no start: error {(bench.now() - begun) / 1e6:.1f} us after power-on, cause {status['cause']}")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_each_ffe_bit_reaches_its_output(dut):
    bench = Bench(dut)
    await bring_up_to_ready(bench, pre=0, post=0)
    for name, address, width in (("ffe_post", FFE_POST, 6), ("ffe_pre", FFE_PRE, 4)):
        for position in range(width):
            value = 1 << position
            await bench.write(address, value)
            output = int(getattr(dut, name).value)
            readback = await bench.read(address)
            assert output == value, f"{name} output {output}, expected {value} (bit {position})"
            assert readback == value, f"{name} reads {readback}, expected {value} (bit {position})"
    report(dut, "every bit of ffe_post and ffe_pre written, read back and seen at its output")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_ffe_codes_beyond_range_are_clamped_and_flagged(dut):
    bench = Bench(dut)
    await bring_up_to_ready(bench)
    await bench.write(FFE_POST, 45)
    assert int(dut.ffe_post.value) == 44, f"post 45 gave {int(dut.ffe_post.value)}, expected 44"
    assert await bench.read(CLAMP) == 1, "expected the post clamp flag"
    await bench.write(FFE_PRE, 200)
    assert int(dut.ffe_pre.value) == 15, f"pre 200 gave {int(dut.ffe_pre.value)}, expected 15"
    assert await bench.read(CLAMP) == 3, "expected both clamp flags"
    await bench.write(CLAMP, 3)
    await bench.write(FFE_POST, 44)
    await bench.write(FFE_PRE, 15)
    assert await bench.read(CLAMP) == 0, "codes 44 and 15 are in range and must not set a flag"
    report(dut, "post 45 clamped to 44, pre 200 to 15, flags set and cleared")


# WORD PATH
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_prbs7_from_the_first_load_edge(dut):
    bench = Bench(dut)
    bench.idle_inputs()
    collector = start_soon(bench.loaded_halves(41))
    await bench.power_on()
    halves = await collector
    expected = reference.prbs_bits(7, 2000)

    first = reference.bits_of(halves[0][1], 50)
    assert first == expected[:50], "the release edge must load the first PRBS7 half"
    received = bits_from_halves(halves[1:])
    wrong = sum(a != b for a, b in zip(received, expected))
    assert wrong == 0, f"{wrong} of 2000 bits differ from x^7 + x^6 + 1 from seed 7'h7f, expected 0"
    report(dut, "PRBS7: 2000 bits from the first load edge match x^7 + x^6 + 1")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_prbs15_follows_its_polynomial(dut):
    bench = Bench(dut)
    await bench.power_on()
    await bench.write(MODE, MODE_PRBS15)
    await Timer(1, "us")
    halves = await bench.loaded_halves(680)
    received = bits_from_halves(halves)
    expected = reference.prbs_bits(15, PRBS15_PERIOD + len(received))
    start = find(expected[:PRBS15_PERIOD + 99], received[:100])

    assert start >= 0, "the first 100 bits received are nowhere in x^15 + x^14 + 1 from seed 15'h7fff"
    wrong = sum(a != b for a, b in zip(received, expected[start:]))
    assert wrong == 0, f"{wrong} of {len(received)} bits differ from x^15 + x^14 + 1, expected 0"
    assert len(received) > PRBS15_PERIOD, f"{len(received)} bits, expected more than one period of {PRBS15_PERIOD}"
    report(dut, f"PRBS15: {len(received)} bits match x^15 + x^14 + 1 from bit {start} after the seed")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_bypass_sends_known_word_bit_0_first(dut):
    bench = Bench(dut)
    await bench.power_on()
    await bench.write(MODE, MODE_BYPASS)
    await Timer(1, "us")
    known = random.Random(7).getrandbits(100)
    collector = start_soon(bench.loaded_halves(16))
    await drive_words(bench, [(0, 0, 0)] * 2 + [(known, 0, 0)] + [(0, 0, 0)] * 3)
    halves = [half for _, half in await collector]

    assert known & MASK50 in halves, "the lower half of the known word never reached word50"
    index = halves.index(known & MASK50)
    assert index + 1 < len(halves) and halves[index + 1] == known >> 50, \
        "the upper half must follow the lower half on the next load edge"
    report(dut, f"bypass: word {known:#027x} sent as lower then upper half, bit 0 first")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_encoder_matches_8b10b_code_tables(dut):
    bench = Bench(dut)
    characters = [(byte, False) for byte in range(256)] + [(byte, True) for byte in reference.CONTROL_CHARACTERS]
    sequence = []
    for character in characters:
        # Each character is sent at both running disparities.
        _, after = reference.encode(*character, -1)
        sequence += [character, character] if after == 1 else [character, (reference.K28_5, True), character]
    sequence += [(0, False)] * (-len(sequence) % 10)
    codes, _ = await encoded_stream(bench, sequence)
    expected = expected_codes(sequence)

    wrong = [n for n, (got, want) in enumerate(zip(codes, expected)) if got != want]
    assert not wrong, f"{len(wrong)} of {len(codes)} codes differ from the tables, first at {wrong[:3]}"
    report(dut, f"encoder: {len(codes)} codes match the 5B/6B and 3B/4B tables at both disparities")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_encoder_sends_k28_5_idle_without_valid_words(dut):
    bench = Bench(dut)
    await bench.power_on()
    await bench.write(MODE, MODE_ENCODER)
    await Timer(1, "us")
    halves = await bench.loaded_halves(8)
    text = "".join(map(str, bits_from_halves(halves)))
    start = text.find("0011111010")
    assert 0 <= start < 100, "no K28.5 found in the idle stream"
    codes = [text[start + 10 * n:start + 10 * n + 10] for n in range(30)]
    assert set(codes) == {"0011111010", "1100000101"}, f"idle codes {sorted(set(codes))}, expected K28.5 only"
    assert reference.code_rule_breaks(codes) == [], "idle K28.5 must alternate its disparity"
    report(dut, "idle: 30 characters of K28.5, alternating RD")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_encoder_keeps_disparity_and_run_length_rules(dut):
    bench = Bench(dut)
    generator = random.Random(2024)
    sequence = []
    for _ in range(2000):
        if generator.random() < 0.05:
            sequence.append((generator.choice(reference.CONTROL_CHARACTERS), True))
        else:
            sequence.append((generator.randrange(256), False))
    codes, _ = await encoded_stream(bench, sequence)
    table = reference.decoding_table()

    breaks = reference.code_rule_breaks(codes)
    assert not breaks, f"{len(breaks)} breaks of the disparity and run-length rules, first {breaks[:3]}"
    decoded = [table.get(code) for code in codes]
    wrong = sum(got != want for got, want in zip(decoded, sequence))
    assert wrong == 0, f"{wrong} of 2000 random characters decode wrongly, expected 0"
    report(dut, "encoder: 2000 random characters, no disparity or run-length break, all decode")


# PRBS CHECKER
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(order=[7, 15])
async def test_checker_counts_injected_errors_exactly(dut, order):
    bench = Bench(dut)
    await bench.power_on()
    await bench.write(MODE, 4 if order == 15 else 0)
    await Timer(1, "us")
    words = reference.words_of(reference.prbs_bits(order, 100 * 800, (1 << order) - 3))
    injected = {12: [0], 15: [99], 18: [3, 4, 5, 6, 7], 22: [50, 51], 30: list(range(0, 100, 7)), 41: [1, 98]}
    count = sum(len(positions) for positions in injected.values())
    for index, positions in injected.items():
        for position in positions:
            words[index] ^= 1 << position

    async def drive_receive_words():
        for word in words:
            await FallingEdge(dut.clk160)
            dut.rx_data.value = word

    driver = start_soon(drive_receive_words())
    await Timer(6.25 * 50 + 1000, "ns")
    counted = await bench.read(CHECKER_COUNT)
    locked = await bench.read(CHECKER_STATUS)

    assert locked == 1, "the checker must be locked on a PRBS with sparse errors"
    assert counted == count, f"checker counted {counted}, expected {count} injected errors"
    await bench.write(CHECKER_COUNT, 0)
    await Timer(1, "us")
    assert await bench.read(CHECKER_COUNT) == 0, "a write to the count must clear it"
    driver.cancel()
    report(dut, f"PRBS{order} checker: {counted} of {count} injected errors counted")


# RESET
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_reset_in_the_middle_of_a_search(dut):
    bench = Bench(dut)
    await bench.power_on()
    path = ClockPath.for_corner("typ", duty=0.45)
    bench.start_detector(path)
    await bench.write(FFE_POST, POST)
    await bench.write(FFE_PRE, PRE)
    await bench.write(CONTROL, 1)
    while len(bench.trace) < 5:
        await RisingEdge(dut.dcd_strobe)
    await Timer(20, "ns")
    await bench.assert_reset()
    await Timer(1, "ns")
    held = {name: int(getattr(dut, name).value) for name in
            ("dcc_code", "dcd_strobe", "dcd_swap", "ready", "error", "tx_en", "ffe_post", "ffe_pre")}
    assert held == {"dcc_code": 128, "dcd_strobe": 0, "dcd_swap": 0, "ready": 0, "error": 0,
                    "tx_en": 0, "ffe_post": 0, "ffe_pre": 0}, f"outputs in reset {held}, expected code 128 and zeros"

    bench.stop_detector()
    await Timer(200, "ns")
    await bench.release_reset()
    result = await bench.bring_up(path, PRE, POST)
    assert result["ready"] == 1, f"expected ready after the second release, got {result}"
    assert bench.trace[0].code == 128 and len(bench.trace) == 16, "the search must restart from code 128"
    await check_frozen_code(bench, path, result)
    report(dut, f"reset after 5 decisions: code 128 in reset, then {result['dcc_code']} at ready")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def test_reset_with_unknown_data_gives_known_state(dut):
    """The data inputs are unknown, the bus controls idle and the detector follows the typ model.
    Each output and state register is sampled at every reg_clk and clk160 edge for 6 us from the
    first reg_clk edge after rst_n is released, which covers the clock wait and a whole
    calibration."""
    bench = Bench(dut)
    bench.idle_inputs()
    for name in DATA_INPUTS:
        getattr(dut, name).value = LogicArray("X" * len(getattr(dut, name)))
    dut.rst_n.value = 1
    dut.rst_lane_n.value = 1
    bench.start_reg_clock()
    await Timer(1, "ns")
    await bench.assert_reset()
    release = start_soon(bench.release_reset(ckin=True))
    await RisingEdge(dut.rst_n)
    bench.start_detector(ClockPath.for_corner("typ", duty=0.5))
    await RisingEdge(dut.reg_clk)

    watched = {name: getattr(dut, name) for name in OUTPUTS}
    watched.update({name: bench.signal(name) for name in STATE_REGISTERS})
    unknown = set()
    end = bench.now() + RESET_CHECK_NS * 1000
    edges = 0

    async def sample(clock):
        nonlocal edges
        while bench.now() < end:
            await RisingEdge(clock)
            edges += 1
            for name, signal in watched.items():
                if not signal.value.is_resolvable:
                    unknown.add(name)

    await release
    tasks = [start_soon(sample(dut.reg_clk)), start_soon(sample(dut.clk160))]
    for task in tasks:
        await task
    Path("reset_unknown_outputs.json").write_text(json.dumps({"unknown_outputs": sorted(unknown),
                                                              "edges": edges}))
    assert len(bench.trace) == 16, f"{len(bench.trace)} decisions in 6 us, expected a whole calibration of 16"
    assert not unknown, f"unknown after reset: {sorted(unknown)}, expected none"
    report(dut, f"reset with unknown data: {len(unknown)} unknown of {len(watched)} outputs and state registers "
                f"over {edges} clock edges, {len(bench.trace)} decisions")
