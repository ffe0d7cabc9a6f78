import numpy as np
import pytest

from bench.measure import detector
from bench.measure.detector import MeasureError, figures, settling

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


def test_file_round_trip(tmp_path):
    time, difference, programmed = record()
    keep = slice(None, None, 4)
    write(tmp_path, time[keep], difference[keep], programmed[keep])
    result = figures(tmp_path)
    assert result["gain_mv_per_ps"] == pytest.approx(2.4, rel=2e-3)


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
