import numpy as np
import pytest

from bench.measure.dac import read_codes, sweep_figures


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
