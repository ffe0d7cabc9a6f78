import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench.measure import detector
from bench.measure.detector import MeasureError, crossing_shifts, figures, settling

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP_AT = 12e-9
GAIN = 2.4e-3  # V per ps


def record(tau=1e-9, gain=GAIN, ripple=0.05e-3, stop=26e-9, step_ps=10.0, offset=1e-3):
    time = np.arange(0, stop, 1e-12)
    programmed = np.where(time > STEP_AT, step_ps, 0.0)
    late = np.clip(time - STEP_AT, 0, None)
    settled = np.where(time > STEP_AT, 1 - np.exp(-late / tau), 0.0)
    difference = offset + gain * (-5.0 + step_ps * settled) + ripple * np.sin(2 * np.pi * 8e9 * time)
    return time, difference, programmed


def write(folder, time, difference, programmed):
    rows = ["time difference v(stepmark)"]
    rows += [f"{t:.12e} {d:.12e} {p:.12e}" for t, d, p in zip(time, difference, programmed)]
    (folder / detector.SETTLE_FILE).write_text("\n".join(rows) + "\n")


def tap(offset=0.0, edge=25e-12, swing=0.6, stop=3e-9):
    """Differential trapezoid of 8 GHz at 50% with a level offset, swing peak to peak."""
    time = np.arange(0, stop, 0.1e-12)
    phase = np.mod(time, 125e-12)
    shape = np.clip(np.minimum(phase / edge, (edge + 62.5e-12 - phase) / edge), 0, 1)
    return time, swing * (shape - 0.5) + offset


def taps(plus=0.02, minus=-0.02, edge=25e-12):
    return {"zero": tap(0.0, edge), "plus": tap(plus, edge), "minus": tap(minus, edge)}


def write_taps(folder, waveforms):
    for name, file in detector.TAP_FILES.items():
        time, difference = waveforms[name]
        rows = ["time tap"] + [f"{t:.12e} {d:.12e}" for t, d in zip(time[::5], difference[::5])]
        (folder / file).write_text("\n".join(rows) + "\n")


def test_known_step():
    result = settling(*record())
    assert result["gain_mv_per_ps"] == pytest.approx(2.4, rel=1e-3)
    # 1 ns pole, band of 0.1 ps in a 10 ps step: ln(100) ns, less the half period of averaging
    assert result["settle_ns"] == pytest.approx(np.log(100), abs=0.1)
    assert result["ripple_mv"] == pytest.approx(0.1, rel=0.02)


def test_slower_pole_takes_twice_as_long():
    fast = settling(*record(tau=1e-9))["settle_ns"]
    slow = settling(*record(tau=2e-9))["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_swapped_sign_keeps_settling_and_flips_gain():
    result = settling(*record(gain=-GAIN))
    assert result["gain_mv_per_ps"] == pytest.approx(-2.4, rel=1e-3)
    assert result["settle_ns"] == pytest.approx(np.log(100), abs=0.1)


def test_downward_step():
    result = settling(*record(step_ps=-10.0))
    assert result["gain_mv_per_ps"] == pytest.approx(2.4, rel=1e-3)
    assert result["settle_ns"] == pytest.approx(np.log(100), abs=0.1)


def test_ripple_scales():
    small = settling(*record(ripple=0.02e-3))["ripple_mv"]
    large = settling(*record(ripple=0.2e-3))["ripple_mv"]
    assert small == pytest.approx(0.04, rel=0.05)
    assert large == pytest.approx(0.4, rel=0.02)


def test_unsettled_end_fails():
    with pytest.raises(MeasureError, match="end of the record"):
        settling(*record(tau=4e-9))


def test_unsettled_start_fails():
    time, difference, programmed = record()
    difference = difference + 1e-3 * np.exp(-time / 1e-9) * (time < STEP_AT) * np.exp(10.5)
    with pytest.raises(MeasureError, match="before the step"):
        settling(time, difference, programmed)


def test_no_step_fails():
    time, difference, _ = record()
    with pytest.raises(MeasureError, match="does not step"):
        settling(time, difference, np.zeros_like(time))


def test_second_step_fails():
    time, difference, programmed = record()
    programmed = programmed + np.where(time > 20e-9, 5.0, 0.0)
    with pytest.raises(MeasureError, match="more than once"):
        settling(time, difference, programmed)


def test_crossing_shift_of_known_offset():
    # 600 mV over 25 ps is 24 mV/ps, and each of the two crossings moves 20/24 ps
    result = crossing_shifts(taps())
    assert result["crossing_shift_plus_ps"] == pytest.approx(4 * 20 / 24, abs=0.01)
    assert result["crossing_shift_minus_ps"] == pytest.approx(-4 * 20 / 24, abs=0.01)
    assert result["level_offset_crossings_ps"] == pytest.approx(4 * 20 / 24, abs=0.01)


def test_slower_edges_move_crossings_further():
    fast = crossing_shifts(taps(edge=25e-12))["level_offset_crossings_ps"]
    slow = crossing_shifts(taps(edge=50e-12))["level_offset_crossings_ps"]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_larger_shift_is_taken_in_both_orders():
    one = crossing_shifts(taps(plus=0.02, minus=-0.01))
    other = crossing_shifts(taps(plus=0.01, minus=-0.02))
    assert one["level_offset_crossings_ps"] == pytest.approx(4 * 20 / 24, abs=0.01)
    assert other["level_offset_crossings_ps"] == pytest.approx(4 * 20 / 24, abs=0.01)
    assert one["crossing_shift_minus_ps"] == pytest.approx(-4 * 10 / 24, abs=0.01)


def test_offsets_in_one_direction_fail():
    with pytest.raises(MeasureError, match="opposite"):
        crossing_shifts(taps(plus=0.02, minus=0.01))


def test_missing_tap_fails():
    waveforms = taps()
    del waveforms["minus"]
    with pytest.raises(MeasureError, match="tap crossings"):
        crossing_shifts(waveforms)


def test_tap_without_crossings_fails():
    waveforms = taps()
    time, difference = waveforms["plus"]
    waveforms["plus"] = (time, difference + 1.0)
    with pytest.raises(MeasureError, match="tap crossings"):
        crossing_shifts(waveforms)


def test_file_round_trip(tmp_path):
    time, difference, programmed = record()
    keep = slice(None, None, 4)
    write(tmp_path, time[keep], difference[keep], programmed[keep])
    write_taps(tmp_path, taps())
    result = figures(tmp_path)
    assert result["gain_mv_per_ps"] == pytest.approx(2.4, rel=2e-3)
    assert result["level_offset_crossings_ps"] == pytest.approx(4 * 20 / 24, abs=0.02)


def test_missing_tap_file_fails(tmp_path):
    time, difference, programmed = record()
    write(tmp_path, time[::4], difference[::4], programmed[::4])
    write_taps(tmp_path, taps())
    (tmp_path / detector.TAP_FILES["plus"]).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / detector.SETTLE_FILE).write_text("time difference v(stepmark)\n1e-12 0.1\n2e-12 nan 0\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / detector.SETTLE_FILE).write_text("time difference\n" + "".join(f"{k}e-12 0.1\n" for k in range(50)))
    with pytest.raises(MeasureError, match="lacks"):
        figures(tmp_path)


def test_cpu_from_stat_line(tmp_path):
    (tmp_path / detector.STAT_FILE).write_text((CASES / "ngspice_stat.txt").read_text())
    result = detector.cpu_s(tmp_path)
    assert result["ngspice_cpu_s"] == pytest.approx((3286 + 23) / os.sysconf("SC_CLK_TCK"))
    assert result["cpu_s"] >= result["ngspice_cpu_s"]


def test_missing_cpu_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        detector.cpu_s(tmp_path)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "measure" / "detector.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_post_script(tmp_path):
    time, difference, programmed = record()
    write(tmp_path, time[::4], difference[::4], programmed[::4])
    write_taps(tmp_path, taps())
    (tmp_path / detector.STAT_FILE).write_text((CASES / "ngspice_stat.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_mv_per_ps"]) == pytest.approx(2.4, rel=2e-3)
    assert float(figures["cpu_s"]) >= float(figures["ngspice_cpu_s"]) > 30


def test_post_script_fails_without_cpu(tmp_path):
    time, difference, programmed = record()
    write(tmp_path, time[::4], difference[::4], programmed[::4])
    write_taps(tmp_path, taps())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gain_mv_per_ps" not in result.stdout
