import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench.measure import deemph
from bench.measure.deemph import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UI = deemph.UNIT_INTERVAL
STEP = 0.5e-12
FIRST_EDGE = 0.12e-9
VOLTS_PER_UNIT = 0.0035
WARNING = "Instance: q.xdriver.xqmainp.qnpn13g2 Model: xdriver.xqmainp:npn13g2_nx_vbic Time: 1e-10 |Vce|=1.7 has exceeded Vce_max=1.6"


def expected_db(code):
    return 20 * math.log10(64 / (64 - code))


def bit(index, run=8):
    return np.where(index < 0, -1, np.where(np.mod(index, 2 * run) < run, 1, -1))


def record(code, stop=deemph.STOP_TIME, edge=2e-12, hold=1, run=8):
    """Pad waveform of 128 units with post code taken from main and subtracted hold bits late."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    index = np.floor((time - FIRST_EDGE) / UI).astype(int)
    level = (128 - code) * bit(index, run) - code * bit(index - hold, run)
    width = max(1, int(round(edge / STEP)))
    smooth = np.convolve(np.pad(level.astype(float), (width, width), mode="edge"), np.ones(width) / width, mode="same")
    return time, VOLTS_PER_UNIT * smooth[width:-width]


def write(path, time, voltage):
    lines = [" time              differential     "]
    lines += [f" {t:.10e}  {v:.10e} " for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")


def first_bit_files(folder, codes=deemph.FIRST_BIT_CODES):
    for code in codes:
        write(folder / deemph.waveform_name(code), *record(code))


def units(code, group_units=(1, 2, 4, 8, 16, 32)):
    return sum(size for index, size in enumerate(group_units) if code >> index & 1)


def sweep_record(level, tau=0.2e-9, stop=None, hold=deemph.HOLD):
    """Held level of each code in turn, every hold settling from the last with one time constant."""
    stop = stop or len(deemph.CODES) * hold
    time = np.arange(0.0, stop + 1e-12, 10e-12)
    index = np.minimum(np.floor(time / hold).astype(int), len(deemph.CODES) - 1)
    target = np.array([level(code) for code in deemph.CODES])
    previous = target[np.maximum(index - 1, 0)]
    elapsed = time - index * hold
    return time, target[index] + (previous - target[index]) * np.exp(-elapsed / tau)


def write_held(folder, group_units=(1, 2, 4, 8, 16, 32), **options):
    total = 128 - 32 + group_units[5]
    transition = lambda code: VOLTS_PER_UNIT * total
    settled = lambda code: VOLTS_PER_UNIT * (total - 2 * units(code, group_units))
    write(folder / deemph.SWEEP_FILES["transition"], *sweep_record(transition, **options))
    write(folder / deemph.SWEEP_FILES["settled"], *sweep_record(settled, **options))


STAT = "3244 (ngspice) S 3243 3244 7 0 -1 4194304 12 0 0 0 {user} {system} 0 0 20 0 1 0 77 1 1 18446744073709551615\n"


def write_run(folder, user=3286, system=23):
    write_held(folder)
    first_bit_files(folder)
    (folder / "run.log").write_text("Circuit: * CASEL driver bench\n" + WARNING + "\n")
    (folder / deemph.STAT_FILE).write_text(STAT.format(user=user, system=system))


# KNOWN DE-EMPHASIS

@pytest.mark.parametrize("edge", [2e-12, 18e-12])
@pytest.mark.parametrize("code", [0, 1, 22, 42, 44])
def test_known_deemphasis(code, edge):
    measured = deemph.deemphasis_db(*record(code, edge=edge))
    assert measured == pytest.approx(expected_db(code), abs=0.05)


def test_transition_over_settled():
    transition, settled = deemph.swings(*record(32))
    assert transition == pytest.approx(128 * 2 * VOLTS_PER_UNIT, rel=0.01)
    assert settled == pytest.approx(64 * 2 * VOLTS_PER_UNIT, rel=0.01)
    assert deemph.deemphasis_db(*record(32)) == pytest.approx(6.02, abs=0.05)


def test_ringing_through_zero_is_not_an_edge():
    time, voltage = record(44)
    for edge in (FIRST_EDGE, FIRST_EDGE + 8 * UI):
        glitch = (time > edge + 2.2 * UI) & (time < edge + 2.3 * UI)
        voltage[glitch] = -0.2 * voltage[glitch]
    assert deemph.deemphasis_db(time, voltage) == pytest.approx(expected_db(44), abs=0.05)


def test_inverted_record_is_still_positive():
    time, voltage = record(20)
    flipped = deemph.deemphasis_db(time, -voltage)
    assert flipped == pytest.approx(expected_db(20), abs=0.05)


# HELD LEVELS OF EVERY CODE

def test_known_held_deemphasis(tmp_path):
    write_held(tmp_path)
    held = deemph.held_deemphasis(*deemph.held_sweep(tmp_path))
    for code in (0, 1, 22, 42, 44):
        assert held[code] == pytest.approx(expected_db(code), abs=0.005)


def test_held_levels_read_at_the_end_of_each_hold(tmp_path):
    write_held(tmp_path, tau=0.4e-9)
    transition, settled = deemph.held_sweep(tmp_path)
    assert settled[44] == pytest.approx(VOLTS_PER_UNIT * 40, rel=1e-4)
    assert settled[0] == pytest.approx(VOLTS_PER_UNIT * 128, rel=1e-4)
    assert np.allclose(transition, VOLTS_PER_UNIT * 128, rtol=1e-4)


def test_swapped_sweeps_reverse_every_code(tmp_path):
    write_held(tmp_path)
    transition, settled = deemph.held_sweep(tmp_path)
    held = deemph.held_deemphasis(settled, transition)
    assert max(held) < 0.01
    assert deemph.reversals(held) == 44


def test_half_units_group_reverses_once(tmp_path):
    write_held(tmp_path, group_units=(1, 2, 4, 8, 16, 16))
    held = deemph.held_deemphasis(*deemph.held_sweep(tmp_path))
    assert deemph.reversals(held) == 1
    assert held[32] < held[31]
    assert deemph.largest_step(held) == pytest.approx(held[31] - held[32], rel=1e-6)
    assert held[31] - held[32] == pytest.approx(20 * math.log10(80 / 50), abs=0.005)


def test_unsettled_hold_fails(tmp_path):
    write_held(tmp_path, tau=1.5e-9)
    with pytest.raises(MeasureError, match="moved"):
        deemph.held_sweep(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_held(tmp_path, stop=40 * deemph.HOLD)
    with pytest.raises(MeasureError, match="holds"):
        deemph.held_sweep(tmp_path)


def test_negative_level_fails():
    time, voltage = sweep_record(lambda code: VOLTS_PER_UNIT * (128 - 2 * code))
    with pytest.raises(MeasureError, match="not positive"):
        deemph.held_levels(time, -voltage)


def test_missing_sweep_fails(tmp_path):
    write_held(tmp_path)
    (tmp_path / deemph.SWEEP_FILES["settled"]).unlink()
    with pytest.raises(MeasureError):
        deemph.held_sweep(tmp_path)


# TIE TO THE TRANSIENT

def test_tie_reads_the_transient(tmp_path):
    first_bit_files(tmp_path)
    edge = deemph.first_bit(tmp_path)
    settled = {0: VOLTS_PER_UNIT * 128, 44: VOLTS_PER_UNIT * 40}
    assert deemph.tie_pct(edge, settled) == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("order", [(0.3, -0.6), (-0.6, 0.3)])
def test_tie_takes_the_larger_difference(order):
    edge = {0: (0.0, 2.0 * (1 + order[0] / 100)), 44: (10.0, 2.0 * (1 + order[1] / 100))}
    assert deemph.tie_pct(edge, {0: 1.0, 44: 1.0}) == pytest.approx(-0.6)


def test_tie_beyond_the_limit_fails():
    edge = {0: (0.0, 2.0), 44: (10.0, 2.0 * 1.02)}
    with pytest.raises(MeasureError, match="differs"):
        deemph.tie_pct(edge, {0: 1.0, 44: 1.0})


def test_tie_catches_a_halved_sweep(tmp_path):
    first_bit_files(tmp_path)
    edge = deemph.first_bit(tmp_path)
    with pytest.raises(MeasureError):
        deemph.tie_pct(edge, {0: VOLTS_PER_UNIT * 64, 44: VOLTS_PER_UNIT * 20})


# STEP AND REVERSALS

def test_largest_step_first():
    assert deemph.largest_step([0.0, 1.0, 1.2, 1.4]) == pytest.approx(1.0)


def test_largest_step_last():
    assert deemph.largest_step([0.0, 0.2, 0.4, 1.4]) == pytest.approx(1.0)


def test_step_counts_a_fall():
    assert deemph.largest_step([0.0, 0.3, -0.6, 0.0]) == pytest.approx(0.9)


def test_reversals():
    assert deemph.reversals([0.0, 0.4, 0.8, 1.2]) == 0
    assert deemph.reversals([0.0, 0.5, 0.4, 0.8, 0.7]) == 2


# BAD INPUT

def test_missing_first_bit_code(tmp_path):
    first_bit_files(tmp_path, codes=[0])
    with pytest.raises(MeasureError):
        deemph.first_bit(tmp_path)


def test_garbled_file(tmp_path):
    path = tmp_path / "deemph_0.txt"
    write(path, *record(0))
    lines = path.read_text().splitlines()
    lines[300] = " 1.5e-10  0.2x31 "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        deemph.read_waveform(path)


def test_truncated_file(tmp_path):
    path = tmp_path / "deemph_0.txt"
    write(path, *record(0, stop=0.8e-9))
    with pytest.raises(MeasureError):
        deemph.read_waveform(path)


def test_cut_mid_line(tmp_path):
    path = tmp_path / "deemph_0.txt"
    write(path, *record(0))
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError):
        deemph.read_waveform(path)


def test_flat_record_fails():
    time = np.arange(0.0, deemph.STOP_TIME + STEP, STEP)
    with pytest.raises(MeasureError):
        deemph.deemphasis_db(time, np.full_like(time, 0.3))


# OPERATING-AREA WARNINGS

def test_warnings_counted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * CASEL driver bench\n" + "\n".join([WARNING] * 3) + "\nswing_mvppd = 900\n")
    assert deemph.soa_warnings(log) == 3


def test_no_warnings(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * CASEL driver bench\nNo. of Data Rows : 685\nswing_mvppd = 900\n")
    assert deemph.soa_warnings(log) == 0


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        deemph.soa_warnings(tmp_path / "run.log")


# CPU TIME

def test_cpu_from_stat_line():
    assert deemph.ngspice_cpu_s(CASES / "ngspice_stat.txt") == pytest.approx((3286 + 23) / os.sysconf("SC_CLK_TCK"))


def test_cpu_of_another_process_fails(tmp_path):
    path = tmp_path / deemph.STAT_FILE
    path.write_text(STAT.format(user=10, system=1).replace("(ngspice)", "(python3)"))
    with pytest.raises(MeasureError, match="not the stat line"):
        deemph.ngspice_cpu_s(path)


def test_cpu_cut_short_fails(tmp_path):
    path = tmp_path / deemph.STAT_FILE
    path.write_text("3244 (ngspice) S 3243 3244 7 0 -1 4194304\n")
    with pytest.raises(MeasureError, match="no CPU"):
        deemph.ngspice_cpu_s(path)


def test_cpu_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        deemph.ngspice_cpu_s(tmp_path / deemph.STAT_FILE)


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "bench" / "deemph.py")], capture_output=True, text=True, env=environment, cwd=ROOT
    )


def test_post_script(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["deemph_max_db"]) == pytest.approx(expected_db(44), abs=0.005)
    assert float(figures["deemph_step_db"]) == pytest.approx(expected_db(44) - expected_db(43), abs=0.005)
    assert float(figures["deemph_zero_db"]) < 0.005
    assert figures["deemph_reversals"] == "0"
    assert float(figures["deemph_first_bit_max_db"]) == pytest.approx(expected_db(44), abs=0.05)
    assert figures["soa_warnings"] == "1"
    assert float(figures["cpu_s"]) >= float(figures["ngspice_cpu_s"]) > 30


def test_post_script_fails_on_missing_sweep(tmp_path):
    write_run(tmp_path)
    (tmp_path / deemph.SWEEP_FILES["transition"]).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "deemph_max_db" not in result.stdout


def test_post_script_fails_without_cpu(tmp_path):
    write_run(tmp_path)
    (tmp_path / deemph.STAT_FILE).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "deemph_max_db" not in result.stdout
