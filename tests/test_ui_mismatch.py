import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench.measure.ui_mismatch import ui_mismatch_ps

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "measure" / "ui_mismatch.py"
UNIT_INTERVAL = 62.5e-12
STEP = 0.25e-12
EDGE = 15e-12


def wave(lengths, first_rising=True):
    """Trapezoid wave of 0.3 V amplitude with one crossing at 20 ps and one after each UI of lengths."""
    times = 20e-12 + np.concatenate([[0.0], np.cumsum(lengths)])
    directions = (1 if first_rising else -1) * (-1) ** np.arange(len(times))
    time = np.arange(0.0, times[-1] + 30e-12, STEP)
    level = np.full_like(time, -0.3 * directions[0])
    for crossing, sense in zip(times, directions):
        ramp = np.clip((time - crossing) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= crossing - EDGE / 2, -0.3 * sense + 0.6 * sense * ramp, level)
    return time, level


def square(units, rising_ui, falling_ui, first_rising=True):
    """UIs after a rising crossing last rising_ui and the others falling_ui."""
    first, second = (rising_ui, falling_ui) if first_rising else (falling_ui, rising_ui)
    return wave([first if unit % 2 == 0 else second for unit in range(units)], first_rising)


def write(path, time, diff, name="diff"):
    rows = "".join(f" {t:.10e}  {v:.10e}\n" for t, v in zip(time, diff))
    path.write_text(f"time {name}\n{rows}")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN DUTY ERROR

def test_a_longer_rising_ui_reads_positive():
    time, diff = square(20, UNIT_INTERVAL + 1e-12, UNIT_INTERVAL - 1e-12)
    assert ui_mismatch_ps(time, diff, 0.0) == pytest.approx(2.0, abs=0.01)


def test_a_longer_falling_ui_reads_negative():
    time, diff = square(20, UNIT_INTERVAL - 1e-12, UNIT_INTERVAL + 1e-12)
    assert ui_mismatch_ps(time, diff, 0.0) == pytest.approx(-2.0, abs=0.01)


def test_twice_the_error_reads_twice():
    single = ui_mismatch_ps(*square(20, UNIT_INTERVAL + 1e-12, UNIT_INTERVAL - 1e-12), 0.0)
    double = ui_mismatch_ps(*square(20, UNIT_INTERVAL + 2e-12, UNIT_INTERVAL - 2e-12), 0.0)
    assert double == pytest.approx(2 * single, rel=0.01)
    assert double == pytest.approx(4.0, abs=0.01)


def test_first_edge_does_not_set_the_sign():
    # the same wave starting on a falling edge keeps the sign of its rising UIs
    time, diff = square(21, UNIT_INTERVAL + 1e-12, UNIT_INTERVAL - 1e-12, first_rising=False)
    assert ui_mismatch_ps(time, diff, 0.0) == pytest.approx(2.0, abs=0.01)


def test_inverted_wave_swaps_the_sign():
    time, diff = square(20, UNIT_INTERVAL + 1e-12, UNIT_INTERVAL - 1e-12)
    assert ui_mismatch_ps(time, -diff, 0.0) == pytest.approx(-2.0, abs=0.01)


def test_a_balanced_wave_reads_zero():
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    assert ui_mismatch_ps(time, diff, 0.0) == pytest.approx(0.0, abs=0.01)


# WINDOW

def test_window_drops_the_units_outside():
    # the first four UIs carry a 10 ps error that the window leaves out
    lengths = [UNIT_INTERVAL + (5e-12 if unit % 2 == 0 else -5e-12) * (1 if unit < 4 else 0.2) for unit in range(24)]
    time, diff = wave(lengths)
    start = 20e-12 + sum(lengths[:4]) - 5e-12
    assert ui_mismatch_ps(time, diff, start) == pytest.approx(2.0, abs=0.01)
    assert ui_mismatch_ps(time, diff, 0.0) > 2.5


def test_stop_ends_the_window():
    time, diff = square(30, UNIT_INTERVAL + 1e-12, UNIT_INTERVAL - 1e-12)
    assert ui_mismatch_ps(time, diff, 0.0, 20e-12 + 12.5 * UNIT_INTERVAL) == pytest.approx(2.0, abs=0.01)


# FAILURES

def test_a_missing_crossing_fails():
    # one bit of the alternating pattern does not toggle, so two crossings vanish
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    first = 20e-12 + 10 * UNIT_INTERVAL
    between = (time > first) & (time < first + UNIT_INTERVAL)
    diff = np.where(between, -diff, diff)
    with pytest.raises(ValueError, match="missing"):
        ui_mismatch_ps(time, diff, 0.0)


def test_an_extra_crossing_fails():
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    glitch = np.abs(time - (20e-12 + 5.5 * UNIT_INTERVAL)) < 3e-12
    diff = np.where(glitch, -diff, diff)
    with pytest.raises(ValueError, match="missing or extra"):
        ui_mismatch_ps(time, diff, 0.0)


def test_too_few_units_fail():
    time, diff = square(7, UNIT_INTERVAL, UNIT_INTERVAL)
    with pytest.raises(ValueError, match="at least 8"):
        ui_mismatch_ps(time, diff, 0.0)


def test_eight_units_are_enough():
    time, diff = square(8, UNIT_INTERVAL + 1e-12, UNIT_INTERVAL - 1e-12)
    assert ui_mismatch_ps(time, diff, 0.0) == pytest.approx(2.0, abs=0.01)


def test_a_time_axis_that_falls_fails():
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    time = time.copy()
    time[100] = time[99]
    with pytest.raises(ValueError, match="does not rise"):
        ui_mismatch_ps(time, diff, 0.0)


def test_nan_fails():
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    diff = diff.copy()
    diff[500] = np.nan
    with pytest.raises(ValueError, match="nan"):
        ui_mismatch_ps(time, diff, 0.0)


def test_an_empty_window_fails():
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    with pytest.raises(ValueError, match="empty"):
        ui_mismatch_ps(time, diff, 1e-9, 0.5e-9)


# COMMAND LINE

def test_command_line_prints_both_figures(tmp_path):
    time, diff = square(20, UNIT_INTERVAL - 1e-12, UNIT_INTERVAL + 1e-12)
    write(tmp_path / "main.txt", time, diff)
    result = run(tmp_path / "main.txt", "--start", "0", "--name", "mux")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["mux.ui_mismatch_ps"]) == pytest.approx(2.0, abs=0.01)
    assert float(lines["mux.ui_signed_ps"]) == pytest.approx(-2.0, abs=0.01)


def test_command_line_honours_the_stop(tmp_path):
    # 2 ps before the stop, 8 ps after it
    lengths = [UNIT_INTERVAL + (1e-12 if unit % 2 == 0 else -1e-12) * (1 if unit < 14 else 4) for unit in range(30)]
    time, diff = wave(lengths)
    stop = 20e-12 + sum(lengths[:14]) + 5e-12
    write(tmp_path / "main.txt", time, diff)
    result = run(tmp_path / "main.txt", "--start", "0", "--stop", f"{stop:.6e}", "--name", "mux")
    assert result.returncode == 0, result.stderr
    assert "mux.ui_signed_ps = 2.0" in result.stdout


def test_command_line_fails_on_a_garbled_file(tmp_path):
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    write(tmp_path / "main.txt", time, diff)
    text = (tmp_path / "main.txt").read_text().splitlines()
    text[200] = " 1.2e-10  volts"
    (tmp_path / "main.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path / "main.txt", "--start", "0")
    assert result.returncode != 0
    assert "ui_mismatch_ps" not in result.stdout


def test_command_line_fails_on_an_empty_file(tmp_path):
    (tmp_path / "main.txt").write_text("")
    result = run(tmp_path / "main.txt", "--start", "0")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt", "--start", "0")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_fails_on_too_few_units(tmp_path):
    time, diff = square(6, UNIT_INTERVAL, UNIT_INTERVAL)
    write(tmp_path / "main.txt", time, diff)
    result = run(tmp_path / "main.txt", "--start", "0")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_fails_on_extra_columns(tmp_path):
    time, diff = square(20, UNIT_INTERVAL, UNIT_INTERVAL)
    rows = "".join(f" {t:.10e}  {v:.10e}  {v:.10e}\n" for t, v in zip(time, diff))
    (tmp_path / "main.txt").write_text(f"time a b\n{rows}")
    result = run(tmp_path / "main.txt", "--start", "0")
    assert result.returncode != 0
