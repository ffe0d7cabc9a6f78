import numpy as np
import pytest

from bench import srload as window_bench
from bench.measure import srload
from bench.measure.waveform import WaveformError

T = 125e-12
STEP = 1e-12
VDD = 1.2
STOP = 8e-9
C16_FIRST = 7 * T + 100e-12 + 20e-12
CK16_DELAY = 300e-12


def square(time, rises, high, low, width, edge=10e-12):
    """Level high for width after each rise, with linear edges centred on the given times."""
    signal = np.full_like(time, low)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        signal += (high - low) * (up - down)
    return signal


def bench_waves(shift=0.0, capture_offset=0, stream_delays=None):
    """Waveforms of an ideal srload run whose registers take the stream position capture_offset
    away from the intended one."""
    word = srload.bench_word()
    time = np.arange(0.0, STOP, STEP)
    cycles = np.arange(12)
    c16a = C16_FIRST + 5 * T * cycles
    c16b = c16a + shift
    load_clock = 100e-12 + shift + T * np.arange(-10, 70)
    load_edges = c16b - 20e-12 + 3 * T
    ck16 = c16a + CK16_DELAY
    columns = {"time": time}
    columns["cksr"] = square(time, load_clock, 0.3, -0.3, T / 2)
    columns["ldb"] = square(time, load_edges - T + 30e-12, 0.3, -0.3, T)
    columns["c16a"] = square(time, c16a, 0.3, -0.3, 2.5 * T)
    columns["c16b"] = square(time, c16b, 0.3, -0.3, 2.5 * T)
    columns["ck16_level"] = square(time, ck16, VDD, 0.0, 2.5 * T)
    columns["ld320_level"] = square(time, ck16[1::5] - 300e-12, VDD, 0.0, 600e-12)

    even = np.full_like(time, -0.3)
    odd = np.full_like(time, -0.3)
    for cycle, edge in enumerate(load_edges):
        launch = cycle - 1
        if launch < 1:
            continue
        bits = srload.word_row(word, launch - 1 + capture_offset)
        for slot in range(5):
            start = edge + 20e-12 + slot * T
            inside = (time >= start) & (time < start + T)
            even[inside] = 0.3 if bits[2 * slot] else -0.3
            odd[inside] = 0.3 if bits[2 * slot + 1] else -0.3
    columns["e0"] = even
    columns["o0"] = odd

    delays = stream_delays if stream_delays is not None else [400e-12] * 10
    for stream in range(10):
        level = np.full_like(time, -0.3)
        for index, edge in enumerate(ck16):
            if index < 1:
                continue
            bit = srload.word_row(word, index - 1)[stream]
            level[time >= edge + delays[stream]] = 0.3 if bit else -0.3
        columns[f"cs{stream}"] = level
    return columns


def test_word_alternates_on_every_stream():
    word = srload.bench_word()
    for stream in range(10):
        bits = [word[stream + 10 * position] for position in range(5)]
        assert bits in ([1, 0, 1, 0, 1], [0, 1, 0, 1, 0])
    assert word[0] == 1 and word[1] == 0 and word[3] == 1


def test_load_edge_inside_each_enable_pulse():
    time = np.arange(0.0, 3e-9, STEP)
    clock = square(time, 100e-12 + T * np.arange(24), 0.3, -0.3, T / 2)
    enable = square(time, [100e-12 + 2 * T + 30e-12, 100e-12 + 7 * T + 30e-12], 0.3, -0.3, T)
    edges, setup, hold = srload.load_edges(time, clock, enable)
    assert edges == pytest.approx([100e-12 + 3 * T, 100e-12 + 8 * T], abs=1e-12)
    assert setup == pytest.approx([T - 30e-12] * 2, abs=1e-12)
    assert hold == pytest.approx([30e-12] * 2, abs=1e-12)


def test_enable_pulse_with_two_clock_edges_fails():
    time = np.arange(0.0, 2e-9, STEP)
    clock = square(time, 100e-12 + T * np.arange(16), 0.3, -0.3, T / 2)
    enable = square(time, [100e-12 + 2 * T + 30e-12], 0.3, -0.3, 2 * T)
    with pytest.raises(WaveformError):
        srload.load_edges(time, clock, enable)


def test_correct_loads_have_no_wrong_bits():
    check, delays, distances = srload.measure(bench_waves(), VDD, 0.0)
    assert check.wrong_bits == 0
    assert check.loads_compared >= 6
    assert check.bits_compared == 10 * check.loads_compared
    assert check.enable_setup == pytest.approx(T - 30e-12, abs=2e-12)
    assert check.enable_hold == pytest.approx(30e-12, abs=2e-12)
    assert check.smallest_sample == pytest.approx(0.3, abs=1e-3)


def test_early_load_counts_wrong_bits():
    check, _, _ = srload.measure(bench_waves(capture_offset=-1), VDD, 0.0)
    # positions 0 1 2 3 4 0 1 2 are compared, and only position 0 equals the one before it
    assert check.loads_compared == 8
    assert check.wrong_bits == 60


def test_late_load_counts_wrong_bits():
    check, _, _ = srload.measure(bench_waves(capture_offset=1), VDD, 0.0)
    # only position 4 equals the one after it
    assert check.loads_compared == 8
    assert check.wrong_bits == 70


def test_shifted_load_side_keeps_the_pairing():
    shift = -180e-12
    check, _, _ = srload.measure(bench_waves(shift=shift), VDD, shift)
    assert check.wrong_bits == 0


def test_shift_given_wrongly_fails():
    with pytest.raises(WaveformError):
        srload.measure(bench_waves(shift=300e-12), VDD, -300e-12)


def test_stream_delays_take_the_extremes_in_either_order():
    rising = [350e-12, 420e-12] + [400e-12] * 8
    _, delays, _ = srload.measure(bench_waves(stream_delays=rising), VDD, 0.0)
    assert delays == pytest.approx((350e-12, 420e-12), abs=2e-12)
    _, delays, _ = srload.measure(bench_waves(stream_delays=rising[::-1]), VDD, 0.0)
    assert delays == pytest.approx((350e-12, 420e-12), abs=2e-12)


def test_raw_distances_from_the_load_edge():
    _, _, (before, after) = srload.measure(bench_waves(), VDD, 0.0)
    # streams change 700 ps after a c16 rise, and the load of the next cycle comes
    # 3 periods less 20 ps after that cycle's c16 rise
    change = CK16_DELAY + 400e-12
    load = 5 * T + 3 * T - 20e-12
    assert before == pytest.approx(load - change, abs=2e-12)
    assert after == pytest.approx(5 * T - (load - change), abs=2e-12)


def test_missing_column_fails():
    columns = bench_waves()
    del columns["o0"]
    with pytest.raises((WaveformError, KeyError)):
        srload.measure(columns, VDD, 0.0)


def test_too_short_a_run_fails():
    columns = {name: values[: int(3.5e-9 / STEP)] for name, values in bench_waves().items()}
    with pytest.raises(WaveformError):
        srload.measure(columns, VDD, 0.0)


def test_clock_delay_from_c16_to_ck16():
    columns = bench_waves()
    delay = srload.clock_delay(columns["time"], columns["c16a"], columns["ck16_level"], VDD)
    assert delay == pytest.approx(CK16_DELAY, abs=2e-12)


def test_clock_delay_ignores_a_late_first_edge():
    columns = bench_waves()
    time = columns["time"]
    late = columns["ck16_level"].copy()
    first = C16_FIRST + CK16_DELAY
    late[(time > first - 20e-12) & (time < first + 200e-12)] = 0.0
    delay = srload.clock_delay(time, columns["c16a"], late, VDD)
    assert delay == pytest.approx(CK16_DELAY, abs=2e-12)


def test_clock_delay_without_ck16_fails():
    columns = bench_waves()
    with pytest.raises(WaveformError):
        srload.clock_delay(columns["time"], columns["c16a"], np.zeros_like(columns["time"]), VDD)


# RUN OUTCOME
STOPPED_LOG = """The temperature limiting function received NaN.
doAnalyses: TRAN:  Timestep too small; time = 5.0745e-09, timestep = 1.25e-23: trouble with xmux.xpostcursor.xselectb:npn13g2_nx_vbic-instance q.xmux.xpostcursor.xselectb.qnpn13g2
tran simulation(s) aborted
"""


class Exit:
    def __init__(self, code):
        self.returncode = code


def test_stopped_run_names_time_and_device(tmp_path):
    text = window_bench.outcome(Exit(1), STOPPED_LOG, tmp_path)
    assert text == "timestep too small at 5.075 ns, xmux.xpostcursor.xselectb"


def test_run_without_waveforms_is_not_finished(tmp_path):
    assert window_bench.outcome(Exit(0), "", tmp_path) == "ngspice exit 0"
    (tmp_path / "srload.txt").write_text("time cksr\n")
    assert window_bench.outcome(Exit(0), "", tmp_path) == "finished"
    assert window_bench.outcome(Exit(1), "", tmp_path) == "ngspice exit 1"


# RUN FILE
def write_run_file(path, times):
    lines = ["time cksr ldb"]
    lines += [f"{time} {0.1 * index} {-0.1 * index}" for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_repeated_printed_time_keeps_the_last_row(tmp_path):
    path = write_run_file(tmp_path / "srload.txt", ["1.0000000000e-09", "1.0000000000e-09", "2.0000000000e-09"])
    columns = srload.read_run(path, ["cksr", "ldb"])
    assert list(columns["time"]) == [1e-9, 2e-9]
    assert columns["cksr"][0] == pytest.approx(0.1)
    assert columns["ldb"][1] == pytest.approx(-0.2)


def test_falling_time_fails(tmp_path):
    path = write_run_file(tmp_path / "srload.txt", ["2.0000000000e-09", "1.0000000000e-09"])
    with pytest.raises(WaveformError):
        srload.read_run(path, ["cksr"])


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / "srload.txt"
    path.write_text("time cksr ldb\n1e-9 0.1\n")
    with pytest.raises(WaveformError):
        srload.read_run(path, ["cksr"])
    write_run_file(path, ["1e-9", "2e-9"])
    with pytest.raises(WaveformError):
        srload.read_run(path, ["cksr", "e0"])
    with pytest.raises(WaveformError):
        srload.read_run(tmp_path / "absent.txt", ["cksr"])


# SEARCH EXTENT
def test_crossed_side_is_swept_only_when_close(monkeypatch):
    monkeypatch.delenv("SRLOAD_STEPS", raising=False)
    assert window_bench.steps("fastmos_slowpass_cold", 73.0) == window_bench.STEPS["locked"]
    assert window_bench.steps("fastmos_slowpass_cold", 129.0) == window_bench.STEPS["locked"]
    assert window_bench.steps("fastmos_slowpass_cold", 130.0) == 0
    assert window_bench.steps("fast", 500.0) == window_bench.STEPS["locked"]
    monkeypatch.setenv("SRLOAD_STEPS", "1")
    assert window_bench.steps("slowmos_fastpass_hot", 120.0) == 1
    assert window_bench.steps("slowmos_fastpass_hot", 174.0) == 0


def test_unswept_side_needs_the_target_and_the_sweep_loss():
    unswept = {"margin_ps": None, "failing_ps": None, "bound": "not swept"}
    assert window_bench.side_passes(unswept, 130.0)
    assert not window_bench.side_passes(unswept, 120.0)


def test_swept_side_passes_on_its_margin_alone():
    found = {"margin_ps": 100, "failing_ps": 130, "bound": "found"}
    short = {"margin_ps": 99, "failing_ps": 129, "bound": "found"}
    failed_centre = {"margin_ps": None, "failing_ps": 0, "bound": "centre fails"}
    assert window_bench.side_passes(found, 60.0)
    assert not window_bench.side_passes(short, 400.0)
    assert not window_bench.side_passes(failed_centre, 400.0)


def test_corner_left_out_of_the_table_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(window_bench, "BUILD", tmp_path)
    text, misses = window_bench.table(["fast"], [])
    assert misses == 1
    assert "| fast | | | | | | | | | | not run on these schematics |" in text
    with pytest.raises(SystemExit):
        window_bench.table(["fast"], ["fastest"])
    with pytest.raises(SystemExit):
        window_bench.table(["fast"], ["fast"])


def test_commit_named_only_when_every_file_matches():
    head_blob = window_bench.committed_blob("spice/bias.sp")
    assert head_blob is not None
    assert "These are the files of commit" in window_bench.commit_text({"bias": head_blob}, set())
    assert "spice/bias.sp differ" in window_bench.commit_text({"bias": "0000000000"}, set())
    assert "bench/srload.sp differ" in window_bench.commit_text({"bias": head_blob}, {"0000000000"})
