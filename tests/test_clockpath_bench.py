import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import clockpath_loop as bench
from bench.measure.waveform import WaveformError

# Traces printed by casel_clockpath_cosim around a decision model in Icarus (SEARCH_WAIT 12,
# clk160 at 2 GHz): trips of the straight and swapped searches at 150.4 and 150.4, and at 140.5
# and 160.5.
CASES = Path(__file__).resolve().parent / "cases"
EQUAL_TRIPS = (CASES / "clockpath_equal_trips.log").read_text()
SPLIT_TRIPS = (CASES / "clockpath_split_trips.log").read_text()


def senses(log):
    decisions, codes, found = bench.read_trace(log)
    return bench.check_senses(decisions, codes, found), decisions, codes, found


# TRACE AND SENSES

def test_equal_trips_end_one_code_below_and_freeze_above():
    rows, decisions, codes, found = senses(EQUAL_TRIPS)
    assert bench.replay(decisions)[:2] == (150, 150)
    assert found["codes"][2] == 151
    assert [row[3] for row in rows][-2:] == [150, 150]
    assert bench.final_code_time(decisions, codes, 151) == pytest.approx(151.636e-9)


def test_split_trips_give_each_search_its_own_code():
    rows, decisions, codes, found = senses(SPLIT_TRIPS)
    assert bench.replay(decisions)[:2] == (140, 160)
    assert bench.final_code_time(decisions, codes, 151) == pytest.approx(152.136e-9)
    assert [row[2] for row in rows][:4] == [0, 0, 1, 1]


def test_a_decision_read_the_wrong_way_fails():
    # With the swap not undone the swapped search runs away from its trip.
    flipped = SPLIT_TRIPS.replace(
        "clockpath_decision 2 time_ps 32636 code 128 swap 1 decision 1", "clockpath_decision 2 time_ps 32636 code 128 swap 1 decision 0")
    with pytest.raises(bench.TraceError, match="search was at"):
        senses(flipped)


def test_codes_read_back_must_match_the_decisions():
    wrong = EQUAL_TRIPS.replace("codes straight 150 swapped 150 final 151", "codes straight 150 swapped 149 final 150")
    with pytest.raises(bench.TraceError, match="read back"):
        senses(wrong)
    wrong = EQUAL_TRIPS.replace("codes straight 150 swapped 150 final 151", "codes straight 150 swapped 150 final 150")
    with pytest.raises(bench.TraceError, match="rounded mean"):
        senses(wrong)


def test_balance_rounds_half_up_and_holds_255():
    assert bench.balance(140, 160) == 151
    assert bench.balance(160, 140) == 151
    assert bench.balance(140, 161) == 151
    assert bench.balance(141, 160) == 151
    assert bench.balance(254, 255) == 255
    assert bench.balance(255, 255) == 255
    assert bench.balance(0, 0) == 1


def test_missing_or_extra_decisions_fail():
    lines = EQUAL_TRIPS.splitlines()
    short = "\n".join(line for line in lines if not line.startswith("clockpath_decision 16 "))
    with pytest.raises(bench.TraceError, match="15 decisions"):
        senses(short)
    with pytest.raises(bench.TraceError, match="decisions"):
        bench.replay([])


def test_an_unfinished_loop_fails():
    unfinished = "\n".join(line for line in EQUAL_TRIPS.splitlines() if "codes straight" not in line)
    with pytest.raises(bench.TraceError, match="never reported"):
        senses(unfinished)


def test_garbled_or_unknown_lines_fail():
    with pytest.raises(bench.TraceError, match="unreadable"):
        bench.read_trace(EQUAL_TRIPS.replace("decision 0 steady 1", "decision 0 stead 1", 1))
    with pytest.raises(bench.TraceError, match="unknown"):
        bench.read_trace(EQUAL_TRIPS.replace("decision 0 steady 1", "decision x steady 1", 1))
    with pytest.raises(bench.TraceError, match="two"):
        bench.read_trace(EQUAL_TRIPS + "clockpath_logic finished at 1 ps ready 1 error 0 dac_saturated 0\n")


def test_a_frozen_code_that_never_reaches_the_dac_fails():
    lines = [line for line in SPLIT_TRIPS.splitlines() if "time_ps 152136" not in line]
    decisions, codes, found = bench.read_trace("\n".join(lines))
    with pytest.raises(bench.TraceError, match="not at the frozen code"):
        bench.final_code_time(decisions, codes, 151)


# MEASUREMENT WINDOW

def clock(high, low, units, step=0.25e-12, start=0.0):
    """A differential clock with the given high and low times and 10 ps linear edges."""
    period = high + low
    time = np.arange(start, start + units / 2 * period, step)
    phase = np.mod(time, period)
    edge = 10e-12
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, 0.3 * (2 * (rise - fall) - 1)


def test_window_gives_high_less_low_with_its_sign():
    time, signal = clock(63.5e-12, 61.5e-12, 40)
    assert bench.window_mismatch(time, signal, 0.1e-9, 2.4e-9) == pytest.approx(2.0, abs=0.01)
    time, signal = clock(61.5e-12, 63.5e-12, 40)
    assert bench.window_mismatch(time, signal, 0.1e-9, 2.4e-9) == pytest.approx(-2.0, abs=0.01)


def test_mid_level_gives_the_offset_with_its_sign():
    time, signal = clock(62.5e-12, 62.5e-12, 40)
    assert bench.mid_level(time, signal + 0.02, 0.1e-9, 2.4e-9) == pytest.approx(20.0, abs=0.01)
    assert bench.mid_level(time, signal - 0.0013, 0.1e-9, 2.4e-9) == pytest.approx(-1.3, abs=0.01)
    with pytest.raises(WaveformError, match="no samples"):
        bench.mid_level(time, signal, 3e-9, 4e-9)


def test_a_window_shorter_than_sixteen_units_fails():
    time, signal = clock(63.5e-12, 61.5e-12, 40)
    with pytest.raises(WaveformError, match="fewer than 16"):
        bench.window_mismatch(time, signal, 1.5e-9, 2.4e-9)


# DETECTOR FIGURES

def test_deck_values_are_read_and_must_be_complete():
    log = ("clockpath_deck stop 2.12625e-07 loop_start 1.175e-08 decision_time 9.5e-09 strobe_time 2.5e-09\n"
           "clockpath_deck settle_time 7e-09 final_settle 1.5e-09 search_wait 3 ramp 1e-10\n")
    values = bench.deck_values(log)
    assert values["stop"] == pytest.approx(212.625e-9)
    assert values["decision_time"] == pytest.approx(9.5e-9)
    assert values["search_wait"] == 3
    with pytest.raises(bench.TraceError, match="ramp"):
        bench.deck_values(log.splitlines()[0])
    with pytest.raises(bench.TraceError, match="unreadable"):
        bench.deck_values(log.replace("3 ramp", "three ramp"))


def settling_with_ripple(amplitude, rise):
    """An averaged difference that settles with 1 ns towards 10 mV and carries an 8 GHz ripple
    whose value at rise is amplitude."""
    time = np.arange(0, rise + 1e-12, 1e-12)
    phase = 2 * np.pi * (time - rise) / bench.PERIOD
    return time, 0.01 * (1 - np.exp(-time / 1e-9)) + amplitude * np.cos(phase)


def test_ripple_at_the_strobe_is_taken_out_of_the_settling():
    time, average = settling_with_ripple(40e-6, 3e-9)
    assert bench.ripple_at(time, average, 3e-9) == pytest.approx(40e-6, abs=4e-6)
    time, average = settling_with_ripple(-20e-6, 3e-9)
    assert bench.ripple_at(time, average, 3e-9) == pytest.approx(-20e-6, abs=4e-6)


def test_detector_gain_turns_the_swapped_decisions():
    taps = [-10.0, -10.0, 5.0, 5.0, 1.0, 1.0]
    swaps = [0, 1, 0, 1, 0, 1]
    averages = [(2.4 * tap + 1.0) * (-1 if swap else 1) * 1e-3 for tap, swap in zip(taps, swaps)]
    assert bench.detector_gain(taps, averages, swaps) == pytest.approx(2.4, rel=1e-6)
    assert bench.detector_gain(taps, [value / 2 for value in averages], swaps) == pytest.approx(1.2, rel=1e-6)
    with pytest.raises(WaveformError, match="falls"):
        bench.detector_gain(taps, [-value for value in averages], swaps)
    with pytest.raises(WaveformError, match="less than 1 ps"):
        bench.detector_gain([1.0, 1.2, 1.1], [1e-3, 1e-3, 1e-3], [0, 1, 0])


def test_decisions_must_end_on_the_clock_schedule():
    times = 11.75e-9 + 9.5e-9 * np.arange(1, 17) + 10e-12
    bench.check_schedule(times, 11.75e-9, 9.5e-9)
    late = times.copy()
    late[5] += 0.375e-9
    with pytest.raises(bench.TraceError, match="decision 6 ended"):
        bench.check_schedule(late, 11.75e-9, 9.5e-9)
    with pytest.raises(bench.TraceError, match="decision 1 ended"):
        bench.check_schedule(times + 0.875e-9, 11.75e-9, 9.5e-9)


def test_settling_follows_the_corner_and_takes_the_slowest_elsewhere():
    assert bench.settle_period("typ") == pytest.approx(0.625e-9)
    assert bench.settle_period("fast") == pytest.approx(0.625e-9)
    assert bench.settle_period("slow") == pytest.approx(0.75e-9)
    assert bench.settle_period("slow_cold") == pytest.approx(0.875e-9)
    assert bench.settle_period("slowmos_fastpass_cold") == pytest.approx(0.875e-9)


def test_a_missing_strobe_fails():
    time = np.arange(0, 10e-9, 1e-12)
    strobe = 1.2 * ((time % 2e-9) > 1e-9)
    assert bench.strobe_rises(time, strobe, 5) == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9, 9e-9], abs=2e-12)
    with pytest.raises(WaveformError, match="rose 5 times"):
        bench.strobe_rises(time, strobe, 16)


def test_a_decision_that_changes_after_it_was_taken_is_late():
    on_time = EQUAL_TRIPS.replace("decision 0 steady 1\n", "decision 0 steady 0 samples 1000\n", 1)
    decisions = bench.read_trace(on_time)[0]
    assert decisions[0].samples == "1000"
    assert bench.late_decisions(decisions) == []
    late = EQUAL_TRIPS.replace("decision 0 steady 1\n", "decision 0 steady 0 samples 0001\n", 1)
    assert bench.late_decisions(bench.read_trace(late)[0]) == [1]
    with pytest.raises(bench.TraceError, match="unknown"):
        bench.read_trace(EQUAL_TRIPS.replace("decision 0 steady 1\n", "decision 0 steady 1 samples 0x00\n", 1))


# IMAGE

def test_build_vvp_gives_the_clock_path_top(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed to build the clock-path image")
    image = tmp_path / "clockpath.vvp"
    subprocess.run(["sh", str(Path(bench.ROOT) / "tools" / "build_vvp.sh"), str(image), bench.TOP], check=True)
    text = image.read_text(errors="replace")
    assert '"casel_clockpath_cosim"' in text
    assert "bench_in" in text and "bench_out" in text
