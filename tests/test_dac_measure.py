import numpy as np
import pytest

from bench.measure.dac import end_figures, read_codes, sweep_figures


def sweep_log(mismatch, settle=None):
    settle = np.zeros(len(mismatch)) if settle is None else settle
    lines = ["Circuit: CASEL clock path", "code 128 after reset high_ps 62.5 low_ps 62.5 ui_mismatch_ps 0"]
    for code, (value, late) in enumerate(zip(mismatch, settle)):
        high = 62.5 + value / 2
        lines.append(f"code {code} high_ps {high} low_ps {125 - high} ui_mismatch_ps {value} settle_ps {late}")
    return "\n".join(lines) + "\n"


LINEAR = -25.0 + 0.2 * np.arange(256)


def test_linear_sweep():
    figures = sweep_figures(*read_codes(sweep_log(LINEAR)))
    assert figures.monotonic
    assert figures.falling_steps == 0
    assert figures.low_end == pytest.approx(-25.0)
    assert figures.high_end == pytest.approx(26.0)
    assert figures.centre == pytest.approx(0.6)
    assert figures.largest_step == pytest.approx(0.2)
    assert figures.smallest_step == pytest.approx(0.2)


def test_largest_step_found_in_either_half():
    for code in (40, 200):
        values = LINEAR.copy()
        values[code:] += 0.3
        figures = sweep_figures(*read_codes(sweep_log(values)))
        assert figures.largest_step == pytest.approx(0.5)
        assert figures.largest_step_code == code


def test_falling_step_breaks_monotonicity():
    values = LINEAR.copy()
    values[128:] -= 0.35
    figures = sweep_figures(*read_codes(sweep_log(values)))
    assert not figures.monotonic
    assert figures.falling_steps == 1
    assert figures.smallest_step == pytest.approx(-0.15)
    assert figures.largest_step == pytest.approx(0.2)


def test_reversed_sign_is_not_monotonic():
    figures = sweep_figures(*read_codes(sweep_log(-LINEAR)))
    assert not figures.monotonic
    assert figures.low_end == pytest.approx(25.0)
    assert figures.largest_step == pytest.approx(-0.2)


def test_settling_reported_either_sign():
    settle = np.zeros(256)
    settle[10] = -0.07
    settle[20] = 0.05
    figures = sweep_figures(*read_codes(sweep_log(LINEAR, settle)))
    assert figures.largest_settle == pytest.approx(0.07)


def test_missing_code_fails():
    text = "\n".join(line for line in sweep_log(LINEAR).splitlines() if not line.startswith("code 77 "))
    with pytest.raises(ValueError):
        sweep_figures(*read_codes(text))


def test_failed_measurement_fails():
    # ngspice prints empty fields when a measurement of the code failed
    lines = sweep_log(LINEAR).splitlines()
    lines = [("code 5 high_ps  low_ps  ui_mismatch_ps  settle_ps " if line.startswith("code 5 ") else line) for line in lines]
    with pytest.raises(ValueError):
        read_codes("\n".join(lines))


def test_log_without_codes_fails():
    with pytest.raises(ValueError):
        read_codes("Circuit: CASEL clock path\nError: no such vector\n")


def test_code_marked_failed_fails():
    lines = sweep_log(LINEAR).splitlines()
    lines = [("code 200 failed" if line.startswith("code 200 ") else line) for line in lines]
    with pytest.raises(ValueError):
        read_codes("\n".join(lines))


def ends_log(low, centre, high, settle=(0.0, 0.0, 0.0)):
    lines = ["Circuit: CASEL clock path, DAC run"]
    for code, value, late in zip((0, 128, 255), (low, centre, high), settle):
        high_time = 62.5 + value / 2
        lines.append(f"code {code} high_ps {high_time} low_ps {125 - high_time} ui_mismatch_ps {value} settle_ps {late}")
    return "\n".join(lines) + "\n"


def test_end_points_reach_the_nearer_end():
    figures = end_figures(*read_codes(ends_log(-31.0, -1.1, 27.0)))
    assert figures.low_end == pytest.approx(-31.0)
    assert figures.centre == pytest.approx(-1.1)
    assert figures.high_end == pytest.approx(27.0)
    assert figures.reach == pytest.approx(27.0)
    figures = end_figures(*read_codes(ends_log(-24.0, 1.0, 30.0)))
    assert figures.reach == pytest.approx(24.0)


def test_end_points_with_swapped_sign_have_no_reach():
    figures = end_figures(*read_codes(ends_log(28.0, -1.0, -29.0)))
    assert figures.reach == pytest.approx(-29.0)


def test_end_points_settling_either_sign():
    figures = end_figures(*read_codes(ends_log(-30.0, 0.0, 30.0, settle=(0.01, -0.04, 0.02))))
    assert figures.largest_settle == pytest.approx(0.04)


def test_end_points_need_all_three_codes():
    text = "\n".join(line for line in ends_log(-30.0, 0.0, 30.0).splitlines() if not line.startswith("code 255 "))
    with pytest.raises(ValueError):
        end_figures(*read_codes(text))


def test_end_point_repeated_fails():
    text = ends_log(-30.0, 0.0, 30.0) + "code 0 high_ps 50 low_ps 75 ui_mismatch_ps -25 settle_ps 0\n"
    with pytest.raises(ValueError):
        end_figures(*read_codes(text))


def test_sweep_from_two_runs():
    text = sweep_log(LINEAR)
    lines = text.splitlines()
    down = [line for line in lines if line.startswith("code ") and "after" not in line and int(line.split()[1]) < 128]
    up = [line for line in lines if line.startswith("code ") and "after" not in line and int(line.split()[1]) >= 128]
    figures = sweep_figures(*read_codes("\n".join(up + list(reversed(down)))))
    assert figures.monotonic
    assert figures.low_end == pytest.approx(-25.0)
