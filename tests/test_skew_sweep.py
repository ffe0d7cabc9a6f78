import json

import numpy as np
import pytest

from bench import skew_sweep
from bench.measure.waveform import WaveformError, read_wrdata

PS = 1e-12
STEP = 0.5 * PS
MUX_RISE = 990 * PS    # a rising crossing of the mux clock
TAP_DELAY = 8 * PS     # mux clock to tap crossing


def square(time, rise, high=skew_sweep.UI):
    phase = (time - rise) % skew_sweep.PERIOD
    return np.where(phase < high, 0.3, -0.3)


def nrz(time, bits, first_slot_start, amplitude=0.2):
    """bits[k] over slot k, where slot 1 starts at first_slot_start; the extra bits before and
    after repeat the pattern."""
    index = np.floor((time - first_slot_start) / skew_sweep.UI).astype(int) + 1
    return amplitude * (2 * bits[index % len(bits)] - 1)


def columns(advance=20 * PS, shift=0.0, main_bits=None, pre_amplitude=0.2, tap_delay=TAP_DELAY):
    time = np.arange(0, skew_sweep.FIRST_SLOT + 120 * skew_sweep.UI, STEP)
    bits = skew_sweep.prbs7(127)
    slot_start = MUX_RISE + tap_delay + skew_sweep.UI * np.ceil((skew_sweep.FIRST_SLOT - skew_sweep.UI / 2
                                                                  - MUX_RISE - tap_delay) / skew_sweep.UI)
    main = nrz(time, bits if main_bits is None else main_bits, slot_start)
    sr = square(time, MUX_RISE + advance + shift)
    load_rise = MUX_RISE + advance + shift + 12 * skew_sweep.PERIOD - 100 * PS
    in_load = ((time - load_rise) % (5 * skew_sweep.PERIOD)) < skew_sweep.PERIOD
    return {
        "time": time,
        "main": main,
        "pre": nrz(time, np.roll(bits, -1), slot_start, pre_amplitude),
        "post": nrz(time, np.roll(bits, 1), slot_start),
        "muxclock": square(time, MUX_RISE),
        "sreven": sr,
        "srodd": sr,
        "load": np.where(in_load, 0.3, -0.3),
    }


def test_prbs7_is_the_benchs_pattern():
    typed = [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0]
    assert list(skew_sweep.prbs7(30)) == typed


def test_clean_taps_have_no_wrong_bit_and_sit_mid_eye():
    figures = skew_sweep.measure(columns(), 0.0)
    for tap in ("main", "pre", "post"):
        assert figures["taps"][tap]["wrong"] == 0
        assert figures["taps"][tap]["smallest_mv"] == pytest.approx(200, abs=1)
    centre = MUX_RISE + TAP_DELAY + skew_sweep.UI / 2
    expected = (centre - skew_sweep.FIRST_SLOT) % skew_sweep.UI
    expected = expected - skew_sweep.UI if expected > skew_sweep.UI / 2 else expected
    assert figures["taps"]["main"]["sample_offset_ps"] == pytest.approx(expected / PS, abs=0.5)


def test_one_flipped_bit_and_a_swapped_tap_are_counted():
    bits = skew_sweep.prbs7(127).copy()
    bits[40] ^= 1
    figures = skew_sweep.measure(columns(main_bits=bits), 0.0)
    assert figures["taps"]["main"]["wrong"] == 1
    swapped = columns()
    swapped["pre"], swapped["post"] = swapped["post"], swapped["pre"]
    figures = skew_sweep.measure(swapped, 0.0)
    assert figures["taps"]["pre"]["wrong"] > 20
    assert figures["taps"]["post"]["wrong"] > 20
    assert figures["taps"]["main"]["wrong"] == 0


def test_inverted_tap_fails():
    data = columns()
    data["post"] = -data["post"]
    assert skew_sweep.measure(data, 0.0)["taps"]["post"]["wrong"] == skew_sweep.SLOTS


def test_smallest_sample_is_the_least_tap_in_either_order():
    small_pre = skew_sweep.measure(columns(pre_amplitude=0.05), 0.0)
    assert small_pre["taps"]["pre"]["smallest_mv"] == pytest.approx(50, abs=1)
    assert small_pre["taps"]["main"]["smallest_mv"] == pytest.approx(200, abs=1)
    row = skew_sweep.run_row(result(taps=small_pre["taps"]))
    assert "| 50 |" in row
    data = columns()
    data["main"] = data["main"] * 0.25
    small_main = skew_sweep.measure(data, 0.0)
    assert "| 50 |" in skew_sweep.run_row(result(taps=small_main["taps"]))


def test_advance_sign_and_size():
    figures = skew_sweep.measure(columns(advance=20 * PS), 0.0)
    assert figures["advance_sreven_ps"] == pytest.approx(20, abs=0.5)
    assert figures["advance_srodd_ps"] == pytest.approx(20, abs=0.5)
    earlier = skew_sweep.measure(columns(advance=-10 * PS), 0.0)
    assert earlier["advance_sreven_ps"] == pytest.approx(-10, abs=0.5)


def test_advance_beyond_half_a_period_keeps_its_cycle():
    # 20 ps at the centre and 60 ps of shift: 80 ps, which the nearest rise alone would call -45
    figures = skew_sweep.measure(columns(advance=20 * PS, shift=60 * PS), 60 * PS)
    assert figures["advance_sreven_ps"] == pytest.approx(80, abs=0.5)


def test_load_window_before_and_after_the_load_edge():
    figures = skew_sweep.measure(columns(), 0.0)
    assert figures["load_before_ps"] == pytest.approx(100, abs=0.5)
    assert figures["load_after_ps"] == pytest.approx(25, abs=0.5)
    assert figures["mux_clock_high_ps"] == pytest.approx(62.5, abs=0.5)


def test_load_high_over_two_clock_rises_fails():
    data = columns()
    time = data["time"]
    data["load"] = np.where((time > 5e-9) & (time < 5.2e-9), 0.3, -0.3)
    with pytest.raises(WaveformError):
        skew_sweep.measure(data, 0.0)


def test_stuck_tap_or_missing_clock_fails():
    data = columns()
    data["main"] = np.full_like(data["main"], 0.2)
    with pytest.raises(WaveformError):
        skew_sweep.measure(data, 0.0)
    data = columns()
    data["sreven"] = np.full_like(data["sreven"], -0.3)
    with pytest.raises(WaveformError):
        skew_sweep.measure(data, 0.0)


def test_short_run_fails():
    data = columns()
    keep = data["time"] < skew_sweep.FIRST_SLOT + 50 * skew_sweep.UI
    with pytest.raises(WaveformError):
        skew_sweep.measure({name: values[keep] for name, values in data.items()}, 0.0)


def test_garbled_or_incomplete_waveform_file_fails(tmp_path):
    path = tmp_path / "cmlcore.txt"
    path.write_text("time main\n0 0.1\n1e-12 x\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, skew_sweep.COLUMNS)
    path.write_text("time main\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, skew_sweep.COLUMNS)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", skew_sweep.COLUMNS)


def test_search_steps_coarse_then_halves_to_the_finest():
    assert skew_sweep.next_shift(+1, 0, None) == 20
    assert skew_sweep.next_shift(-1, 0, None) == -20
    assert skew_sweep.next_shift(+1, 40, None) == 60
    assert skew_sweep.next_shift(+1, 60, None) is None
    assert skew_sweep.next_shift(+1, 20, 40) == 30
    assert skew_sweep.next_shift(-1, -30, -40) == -35
    assert skew_sweep.next_shift(-1, -35, -40) is None


def result(shift=0, passed=True, advance=None, taps=None, corner="typ"):
    taps = taps or {tap: {"wrong": 0 if passed else 3, "smallest_mv": 150.0, "sample_offset_ps": 0.0}
                    for tap in ("main", "pre", "post")}
    return {"corner": corner, "shift_ps": shift, "advance_ps": 20.0 + shift if advance is None else advance,
            "taps": taps, "soa_warnings": 0, "cpu_s": 100.0, "pass": passed, "netlists": {"a": "1"},
            "commit": "abc1234", "load_before_ps": 106.0, "load_after_ps": 19.0, "mux_clock_high_ps": 61.5}


def test_window_takes_the_last_passing_run_on_each_side_in_any_order():
    runs = [result(0), result(20), result(-20), result(40, False), result(-40, False),
            result(30), result(-30, False), result(35, False), result(-25)]
    for order in (runs, runs[::-1]):
        edges = skew_sweep.window(order)
        assert edges[+1] == (50.0, 55.0)
        assert edges[-1] == (-5.0, -10.0)


def test_window_without_a_failure_keeps_its_last_pass():
    edges = skew_sweep.window([result(0), result(20), result(40), result(60), result(-20, False), result(-10)])
    assert edges[+1] == (80.0, None)
    assert edges[-1] == (10.0, 0.0)


def test_failing_centre_fails():
    with pytest.raises(SystemExit):
        skew_sweep.window([result(0, False), result(20)])


def test_placement_margins_and_middle_third():
    edges = {-1: (-5.0, -10.0), +1: (55.0, 60.0)}
    assert skew_sweep.placement(edges, 25.0) == (30.0, 30.0, True)
    below, above, middle = skew_sweep.placement(edges, 10.0)
    assert (below, above, middle) == (15.0, 45.0, False)
    assert skew_sweep.placement(edges, 40.0)[2] is False


def test_table_reads_sweeps_and_fails_on_a_missing_one(tmp_path):
    runs = [result(0), result(20), result(-20), result(40, False), result(-40, False)]
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "sweep.json").write_text(json.dumps({"corner": "typ", "netlists": {"a": "1"}, "runs": runs}))
    text = skew_sweep.table(["typ"], tmp_path)
    assert "| typ | 20.0 | 0.0 (fails at -20.0) | 40.0 (fails at 60.0) | 20.0 | 20.0 | yes | 5 | 500 |" in text
    assert "ld rose 106 to 106 ps ahead" in text
    assert "Netlists of the sweep, as git blob names: a 1." in text
    with pytest.raises(SystemExit):
        skew_sweep.table(["typ", "slow"], tmp_path)
    (tmp_path / "typ" / "sweep.json").write_text("{garbled")
    with pytest.raises(SystemExit):
        skew_sweep.table(["typ"], tmp_path)


def test_table_sets_a_trimmed_centre_against_the_sweeps_window(tmp_path):
    runs = [result(0), result(20), result(-20), result(40, False), result(-40, False)]
    (tmp_path / "typ" / "centre").mkdir(parents=True)
    (tmp_path / "typ" / "sweep.json").write_text(json.dumps({"corner": "typ", "netlists": {"a": "1"}, "runs": runs}))
    trimmed = result(0, advance=32.0)
    trimmed["netlists"] = {"a": "2"}
    (tmp_path / "typ" / "centre" / "result.json").write_text(json.dumps(trimmed))
    text = skew_sweep.table(["typ"], tmp_path)
    assert "| typ | 32.0 | 0, 0, 0 | 150 | 32.0 | 8.0 | no | 100 |" in text
    trimmed["netlists"] = {"a": "1"}
    (tmp_path / "typ" / "centre" / "result.json").write_text(json.dumps(trimmed))
    assert "Centre after the trim" not in skew_sweep.table(["typ"], tmp_path)


def test_failed_simulation_stops(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("broken\n")
    (tmp_path / skew_sweep.WAVEFORMS).write_text("stale\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin") + ":" + __import__("os").environ["PATH"])
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no deck'\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(SystemExit):
        skew_sweep.simulate(tmp_path)
    assert not (tmp_path / skew_sweep.WAVEFORMS).exists()
    fake.write_text("#!/bin/sh\necho quiet\nexit 0\n")
    with pytest.raises(SystemExit):
        skew_sweep.simulate(tmp_path)


def test_guided_coarse_pass_starts_at_the_probe():
    assert skew_sweep.next_shift(+1, 0, None, step=10, probe=25) == 25
    assert skew_sweep.next_shift(+1, 25, None, step=10, probe=25) == 35
    assert skew_sweep.next_shift(-1, 0, None, step=10, probe=-30) == -30
    assert skew_sweep.next_shift(-1, 0, -30, step=10, probe=-30) == -15
    assert skew_sweep.next_shift(-1, -25, -30, step=10, probe=-30) is None


def test_probes_follow_the_earlier_window(tmp_path):
    runs = [result(0), result(20), result(-20), result(40, False), result(-40, False), result(30, False),
            result(-30), result(-35, False)]
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "sweep.json").write_text(json.dumps({"corner": "typ", "netlists": {"a": "1"}, "runs": runs}))
    # earlier edges at advances -10 (low, passing) and 40 (high); the centre now sits at 26
    assert skew_sweep.probes(tmp_path, "typ", 26.0) == {-1: -35, +1: 15}


def test_a_sample_near_zero_fails_without_a_wrong_bit():
    for weak in ("main", "post"):
        taps = {tap: {"wrong": 0, "smallest_mv": 150.0, "sample_offset_ps": 0.0} for tap in ("main", "pre", "post")}
        taps[weak]["smallest_mv"] = 7.0
        assert not skew_sweep.passes(result(taps=taps))
        taps[weak]["smallest_mv"] = 60.0
        assert skew_sweep.passes(result(taps=taps))


def test_glitches_do_not_move_the_eye_centre():
    clean = skew_sweep.measure(columns(), 0.0)["taps"]["pre"]["sample_offset_ps"]
    data = columns()
    time = data["time"]
    # a short dip to the other side a quarter UI into every sixth slot
    phase = (time - MUX_RISE - TAP_DELAY) % skew_sweep.UI
    slot = np.floor((time - MUX_RISE - TAP_DELAY) / skew_sweep.UI).astype(int)
    dip = (slot % 6 == 0) & (phase > 14 * PS) & (phase < 17 * PS)
    data["pre"] = np.where(dip, -data["pre"], data["pre"])
    glitched = skew_sweep.measure(data, 0.0)["taps"]["pre"]
    assert glitched["sample_offset_ps"] == pytest.approx(clean, abs=0.5)
    assert glitched["wrong"] == 0
