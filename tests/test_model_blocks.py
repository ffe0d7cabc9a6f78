import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks


def test_settled_value_of_an_exponential_drift():
    final, start, tau = -30.0, -32.0, blocks.THERMAL_TAU_NS

    def drift(time):
        return final + (start - final) * math.exp(-time / tau)

    assert blocks.settled(drift(0.8), drift(1.3), 0.8, 1.3) == pytest.approx(final, abs=1e-9)
    assert blocks.settled(-drift(0.8), -drift(1.3), 0.8, 1.3) == pytest.approx(-final, abs=1e-9)


def test_settled_needs_the_late_window_later():
    with pytest.raises(blocks.ModelError):
        blocks.settled(1.0, 2.0, 1.3, 0.8)


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
tr1                 =  1.301066e-09
mismatch_early_ps = -13.2518
mismatch_late_ps = -13.2775
swing_mv = 346.918
"""


def test_figures_are_read_by_name():
    figures = blocks.read_figures(LOG, ["mismatch_early_ps", "swing_mv"], "test")
    assert figures["mismatch_early_ps"] == pytest.approx(-13.2518)
    assert figures["swing_mv"] == pytest.approx(346.918)


def test_missing_figure_fails():
    with pytest.raises(blocks.ModelError, match="period_ps"):
        blocks.read_figures(LOG, ["swing_mv", "period_ps"], "test")


def test_empty_or_garbled_figure_fails():
    with pytest.raises(blocks.ModelError, match="swing_mv"):
        blocks.read_figures(LOG.replace("346.918", ""), ["swing_mv"], "test")
    with pytest.raises(blocks.ModelError, match="swing_mv"):
        blocks.read_figures(LOG.replace("346.918", "nan"), ["swing_mv"], "test")


def test_load_to_pad_counts_the_load_phase():
    # 8 cycles of 125 ps, 42.5 ps to the mux's CK-low half, 20 ps to the pad
    assert blocks.load_to_pad_ui(20.0) == pytest.approx((1000 + 42.5 + 20) / 62.5)


def test_params_text_reads_back():
    params = {"clock": {"dac_codes": [0, 255], "dac_mismatch_ps": [-30.5, 29.75]}, "pulse": {"main": [1e-06, -2.5e-07]}}
    text = blocks.dumps(params)
    assert json.loads(text) == params
    assert '"dac_codes": [0, 255]' in text


def fake_detector_run(monkeypatch, figures, settling):
    monkeypatch.setattr(blocks, "_run_deck", lambda *arguments, **keywords: dict(figures))
    monkeypatch.setattr(blocks.detector_measure, "figures", lambda folder: dict(settling))


DETECTOR_FIGURES = {"trip_straight_ps": -1.25, "trip_swapped_ps": 0.75, "search_failures": 0.0,
                    "supply_ma": 0.2, "warnings": 0, "cpu_s": 150.0}
DETECTOR_SETTLING = {"gain_mv_per_ps": 2.31, "settle_ns": 6.1, "ripple_mv": 0.05}


def test_detector_trips_and_gain_reach_the_clock_section(monkeypatch, tmp_path):
    fake_detector_run(monkeypatch, DETECTOR_FIGURES, DETECTOR_SETTLING)
    result = blocks.detector_params(tmp_path, "header", "netlist")
    assert result["detector_trip_straight_ps"] == pytest.approx(-1.25)
    assert result["detector_trip_swapped_ps"] == pytest.approx(0.75)
    assert result["detector_gain_mv_per_ps"] == pytest.approx(2.31)


def test_unread_detector_decision_fails(monkeypatch, tmp_path):
    fake_detector_run(monkeypatch, {**DETECTOR_FIGURES, "search_failures": 1.0}, DETECTOR_SETTLING)
    with pytest.raises(blocks.ModelError, match="not read"):
        blocks.detector_params(tmp_path, "header", "netlist")


def test_reversed_detector_gain_fails(monkeypatch, tmp_path):
    fake_detector_run(monkeypatch, DETECTOR_FIGURES, {**DETECTOR_SETTLING, "gain_mv_per_ps": -2.31})
    with pytest.raises(blocks.ModelError, match="gain"):
        blocks.detector_params(tmp_path, "header", "netlist")


def test_failed_detector_settling_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "_run_deck", lambda *arguments, **keywords: dict(DETECTOR_FIGURES))

    def unsettled(folder):
        raise blocks.detector_measure.MeasureError("the average has not settled")

    monkeypatch.setattr(blocks.detector_measure, "figures", unsettled)
    with pytest.raises(blocks.ModelError, match="not settled"):
        blocks.detector_params(tmp_path, "header", "netlist")


# CLOCK-PATH RUN

def clock_wave(mismatch_ps, step_ps=2.5, stop_ps=2600.0, start_ps=100.0, drift=None):
    """A differential clock of 125 ps from start_ps whose high minus low time is mismatch_ps, or
    drift(t_ps) if given, with tanh edges sampled every step_ps."""
    time = np.arange(0.0, stop_ps, step_ps)
    wave = np.full_like(time, -0.15)
    for rise in np.arange(start_ps, stop_ps, blocks.PERIOD_PS):
        mismatch = drift(rise) if drift else mismatch_ps
        fall = rise + (blocks.PERIOD_PS + mismatch) / 2
        wave += 0.15 * (np.tanh((time - rise) / 8) - np.tanh((time - fall) / 8))
    return time, wave


def test_crossings_of_a_coarse_sine():
    time = np.arange(0.0, 1000.0, 7.0)
    found, rising = blocks.crossings(time, np.sin(2 * np.pi * (time - 10.0) / 125.0))
    expected = 10.0 + 62.5 * np.arange(len(found))
    assert np.max(np.abs(found - expected)) < 0.05
    assert rising[0] and not rising[1]


def test_crossings_refuse_a_garbled_wave():
    with pytest.raises(blocks.ModelError):
        blocks.crossings([0.0, 1.0, 2.0], [1.0, -1.0, 1.0])
    with pytest.raises(blocks.ModelError):
        blocks.crossings([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, -1.0, np.nan, 1.0, -1.0])
    with pytest.raises(blocks.ModelError):
        blocks.crossings([0.0, 2.0, 1.0, 3.0, 4.0], [1.0, -1.0, 1.0, 1.0, -1.0])


def test_periods_read_the_high_minus_low_time():
    time, wave = clock_wave(-7.5)
    periods = blocks.clock_periods(time, wave)
    mismatch = 2 * periods[:, 2] - periods[:, 0] - periods[:, 1]
    assert np.allclose(periods[:, 1] - periods[:, 0], 125.0, atol=0.01)
    assert np.allclose(mismatch, -7.5, atol=0.02)
    swapped = blocks.clock_periods(time, -wave)
    assert np.allclose(2 * swapped[:, 2] - swapped[:, 0] - swapped[:, 1], 7.5, atol=0.02)


def settled_case(mismatch, settle=14, drift=None):
    time, wave = clock_wave(mismatch, drift=drift)
    step = {"code": 0, "duty": 0.5, "start_ps": 100.0, "settle": settle, "until_ps": math.inf}
    return blocks.case_figures(blocks.clock_periods(time, wave), time, 2.2 + wave / 2, step)


def test_case_carries_the_thermal_drift_to_its_end():
    final, start = -38.5, -38.0

    def drift(time_ps):
        return final + (start - final) * math.exp(-time_ps / 1e3 / blocks.THERMAL_TAU_NS)

    case = settled_case(None, drift=drift)
    assert case["mismatch_ps"] == pytest.approx(final, abs=0.02)
    assert case["mismatch_late_ps"] < case["mismatch_early_ps"]
    assert case["swing_mv"] == pytest.approx(150.0, abs=3.0)
    rising = settled_case(None, drift=lambda time_ps: -drift(time_ps))
    assert rising["mismatch_ps"] == pytest.approx(-final, abs=0.02)


def test_case_that_still_moves_fails():
    with pytest.raises(blocks.ModelError, match="not settled"):
        settled_case(None, drift=lambda time_ps: -38.0 - 10.0 * math.exp(-time_ps / 600.0))


def test_case_with_a_moved_period_fails():
    time, wave = clock_wave(4.0)
    time = time.copy()
    time[time > 1990.0] += 0.5
    step = {"code": 192, "duty": 0.45, "start_ps": 100.0, "settle": 12, "until_ps": math.inf}
    with pytest.raises(blocks.ModelError, match="period"):
        blocks.case_figures(blocks.clock_periods(time, wave), time, wave, step)


def test_case_whose_windows_meet_the_next_step_fails():
    time, wave = clock_wave(4.0)
    step = {"code": 192, "duty": 0.45, "start_ps": 90.0, "settle": 12, "until_ps": 2110.0}
    assert blocks.case_figures(blocks.clock_periods(time, wave), time, wave, step)["mismatch_ps"] == pytest.approx(4.0, abs=0.02)
    step["until_ps"] = 2090.0
    with pytest.raises(blocks.ModelError, match="next step"):
        blocks.case_figures(blocks.clock_periods(time, wave), time, wave, step)


def test_schedule_holds_each_window_until_the_next_step():
    steps, _ = blocks.clock_schedule([(0, 0.5), (64, 0.5), (64, 0.55), (192, 0.5)])
    assert steps[0]["until_ps"] == steps[1]["code_at_ps"] == steps[1]["start_ps"] + 112.5
    assert steps[1]["until_ps"] == steps[2]["duty_at_ps"] == steps[2]["start_ps"] + 125.0
    assert steps[2]["until_ps"] == steps[3]["code_at_ps"] < steps[3]["duty_at_ps"]
    assert steps[3]["until_ps"] == math.inf
    assert steps[2]["code_at_ps"] is None and steps[1]["duty_at_ps"] is None


def test_case_without_its_windows_fails():
    time, wave = clock_wave(4.0, stop_ps=1900.0)
    step = {"code": 192, "duty": 0.45, "start_ps": 100.0, "settle": 12, "until_ps": math.inf}
    with pytest.raises(blocks.ModelError, match="fewer than"):
        blocks.case_figures(blocks.clock_periods(time, wave), time, wave, step)


def test_schedule_settles_each_step_by_its_kind():
    steps, stop = blocks.clock_schedule(blocks.CLOCK_CASES)
    assert [step["settle"] for step in steps] == [blocks.START_PERIODS, blocks.CODE_PERIODS, blocks.DUTY_PERIODS,
                                                   blocks.CODE_PERIODS, blocks.DUTY_PERIODS, blocks.CODE_PERIODS]
    assert steps[0]["start_ps"] == blocks.CLOCK_START_PS
    for before, step in zip(steps, steps[1:]):
        assert step["start_ps"] - before["start_ps"] == (before["settle"] + 2 * blocks.WINDOW_PERIODS) * blocks.PERIOD_PS
    assert stop == steps[-1]["start_ps"] + (steps[-1]["settle"] + 2 * blocks.WINDOW_PERIODS) * 125.0 + blocks.TAIL_PS
    assert {(step["code"], step["duty"]) for step in steps} >= {(code, 0.5) for code in blocks.DAC_CODES}
    assert {(step["code"], step["duty"]) for step in steps} >= {(code, duty) for duty, code in blocks.DUTY_CODES.items()}


def test_schedule_refuses_bad_cases():
    for cases in ([], [(0, 0.5), (0, 0.5)], [(256, 0.5)], [(12.5, 0.5)], [(0, 0.9)]):
        with pytest.raises(blocks.ModelError):
            blocks.clock_schedule(cases)


def code_at(text, bit, time_ps):
    line = next(line for line in text.splitlines() if line.startswith(f"vc{bit} "))
    values = re.findall(r"([0-9.e+-]+)p \{vdd\*(\d)\}", line)
    times = [float(time) for time, _ in values]
    levels = [int(level) for _, level in values]
    return np.interp(time_ps, times, levels)


def test_schedule_text_steps_codes_and_duty():
    cases = [(0, 0.5), (64, 0.5), (64, 0.55), (192, 0.45)]
    steps, stop = blocks.clock_schedule(cases)
    text = blocks.schedule_text(steps, stop)
    assert f".param stop={stop:.6g}p" in text
    for step, after in zip(steps, [*steps[1:], None]):
        probe = (after["start_ps"] if after else stop) - 1.0
        code = sum(int(code_at(text, bit, probe)) << bit for bit in range(8))
        assert code == step["code"]
    assert sum(int(code_at(text, bit, 0.0)) << bit for bit in range(8)) == 128
    duty = re.search(r"bckp sp ckcm v = \{vamp/2\}\*side\(time, (.*)\)$", text, re.MULTILINE).group(1)
    for before, step in zip(steps, steps[1:]):
        assert eval(duty.replace("time", str((step["start_ps"] + 120.0) * 1e-12))) == pytest.approx(before["duty"])
        assert eval(duty.replace("time", str((step["start_ps"] + 130.0) * 1e-12))) == pytest.approx(step["duty"])


def test_clock_file_must_hold_a_whole_run(tmp_path):
    with pytest.raises(blocks.ModelError, match="wrote no"):
        blocks.read_clock(tmp_path / "clock.txt")
    path = tmp_path / "clock.txt"
    path.write_text("0 1 0\n" * 200)
    with pytest.raises(blocks.ModelError, match="columns"):
        blocks.read_clock(path)
    path.write_text("0 1 0 oops\n" * 200)
    with pytest.raises(blocks.ModelError):
        blocks.read_clock(path)


def test_the_clock_path_run_takes_the_folded_cells(monkeypatch, tmp_path, capsys):
    cells = tmp_path / "cells.sp"
    text = (".subckt tails t g vss\nX1 t g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u\n"
            "X2 vss g t vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=4u l=0.5u\n.ends tails\n")
    cells.write_text(text)
    taken = []

    def deck(folder, deck, header, netlist, values, names, includes=()):
        taken.append(Path(netlist))
        raise blocks.ModelError("stopped after the deck was written")

    monkeypatch.setattr(blocks, "_run_deck", deck)
    with pytest.raises(blocks.ModelError, match="stopped"):
        blocks.clock_run(tmp_path / "clock", "header", cells, [(0, 0.5)])
    assert taken == [tmp_path / "clock" / "cells_folded.spice"]
    assert "X2" not in taken[0].read_text() and "m=2" in taken[0].read_text()
    assert cells.read_text() == text
    assert "1 MOS fingers folded" in capsys.readouterr().out
    cells.write_text(text.replace(".ends tails\n", ""))
    with pytest.raises(SystemExit, match="no .ends"):
        blocks.clock_run(tmp_path / "clock", "header", cells, [(0, 0.5)])


# ALL BLOCKS

def fake_block_runs(monkeypatch):
    import threading
    import time

    state = {"now": 0, "most": 0, "order": []}
    lock = threading.Lock()

    def busy(name, result):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
            state["order"].append(name)
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        return result

    clock = {"dac_codes": [0, 255], "dac_mismatch_ps": [-38.0, 38.0], "warnings": 0, "cpu_s": 60.0}
    detector = {"detector_warnings": 0, "detector_cpu_s": 120.0}
    pulse = {"mux_to_pad_ps": 18.0, "warnings": 0, "cpu_s": 30.0}
    monkeypatch.setattr(blocks, "detector_params", lambda *arguments: busy("detector", dict(detector)))
    monkeypatch.setattr(blocks, "clock_params", lambda *arguments: busy("clock", dict(clock)))
    monkeypatch.setattr(blocks, "driver_run", lambda folder, header, netlist, tap: busy(tap, {}))
    monkeypatch.setattr(blocks, "pulse_params", lambda runs: dict(pulse))
    return state


@pytest.mark.parametrize("jobs", [1, 2, 3])
def test_block_runs_keep_to_their_jobs(monkeypatch, tmp_path, capsys, jobs):
    state = fake_block_runs(monkeypatch)
    params = blocks.measure(tmp_path, "header", "netlist", 1.2, 2.5, jobs=jobs, corner="typ")
    assert state["most"] == jobs
    assert sorted(state["order"]) == sorted(["detector", "clock", "main", "pre", "post"])
    assert state["order"].index("clock") < state["order"].index("main")
    assert params["cpu_s"] == pytest.approx(210.0)
    assert "block_cpu_s = 210.0" in capsys.readouterr().out
    assert json.loads((tmp_path / "params.json").read_text())["cpu_s"] == pytest.approx(210.0)
