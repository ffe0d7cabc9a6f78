import numpy as np
import pytest

from bench.measure import energy, eye, latency, prbs, soa
from bench.measure.waveform import WaveformError, read_wrdata

UI = 62.5e-12
STEP = 1e-12


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(bits, first_edge, delay, amplitude=0.1, edge=20e-12, stop=None):
    """Bit n centred at first_edge + delay + n*UI, raised-cosine edges of the given 0-100% time."""
    stop = stop if stop is not None else first_edge + delay + UI * (len(bits) + 4)
    time = np.arange(0.0, stop, STEP)
    level = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    level = np.concatenate([[-amplitude], level, [level[-1]]])
    position = (time - first_edge - delay) / UI + 1.5
    index = np.clip(np.floor(position).astype(int), 1, len(level) - 1)
    previous = level[index - 1]
    current = level[index]
    into = (position - np.floor(position)) * UI
    blend = np.clip(into / edge, 0, 1)
    shape = 0.5 - 0.5 * np.cos(np.pi * blend)
    signal = previous + (current - previous) * shape
    return time, signal


WORDS = prbs7(50 * 8).reshape(8, 50)
BITS = eye.sent_bits(WORDS)
EDGE0 = 2e-9


def test_eye_of_clean_nrz():
    time, signal = nrz(BITS, EDGE0, 3.3e-9)
    result = eye.measure(time, signal, BITS, EDGE0, UI, (0.5e-9, 6e-9), min_bits=254)
    assert result.bit_errors == 0
    assert result.bits_compared >= 390
    assert result.height == pytest.approx(0.2, rel=0.02)
    assert result.width_ui == pytest.approx(1.0, abs=0.03)
    assert result.delay == pytest.approx(3.3e-9 + 10e-12, abs=3e-12)


def test_eye_counts_flipped_bits():
    flipped = BITS.copy()
    flipped[[100, 101, 250]] ^= 1
    time, signal = nrz(flipped, EDGE0, 3.3e-9)
    result = eye.measure(time, signal, BITS, EDGE0, UI, (0.5e-9, 6e-9), min_bits=254)
    assert result.bit_errors == 3
    assert result.height < 0


def test_inverted_signal_fails_every_bit():
    time, signal = nrz(BITS, EDGE0, 3.3e-9)
    result = eye.measure(time, -signal, BITS, EDGE0, UI, (3.0e-9, 3.6e-9), min_bits=254)
    assert result.bit_errors > 0.3 * result.bits_compared
    assert result.height < 0


@pytest.mark.parametrize("weak", [40, 330])
def test_eye_height_takes_the_weakest_one_either_order(weak):
    bits = BITS.copy()
    one = weak + int(np.argmax(bits[weak:] == 1))
    time, signal = nrz(bits, EDGE0, 3.3e-9)
    centre = EDGE0 + 3.3e-9 + one * UI + 10e-12
    signal = signal - 0.06 * np.exp(-(((time - centre) / 30e-12) ** 2))
    result = eye.measure(time, signal, bits, EDGE0, UI, (0.5e-9, 6e-9), min_bits=254)
    assert result.height == pytest.approx(0.14, abs=0.004)


def test_truncated_waveform_fails():
    time, signal = nrz(BITS, EDGE0, 3.3e-9, stop=EDGE0 + 3.3e-9 + 100 * UI)
    with pytest.raises(WaveformError):
        eye.measure(time, signal, BITS, EDGE0, UI, (0.5e-9, 6e-9), min_bits=254)


@pytest.mark.parametrize("flipped, errors", [(21, 0), (22, 1)])
def test_eye_names_its_first_compared_bit(flipped, errors):
    # bit n is centred 3.31 ns + n UI after the first edge; the record starts 20.5 UI after bit 0,
    # so bit 22 is the first with a whole UI of record before its centre
    sent = BITS.copy()
    sent[flipped] ^= 1
    time, signal = nrz(sent, EDGE0, 3.3e-9)
    late = time >= EDGE0 + 3.3e-9 + 20.5 * UI
    result = eye.measure(time[late], signal[late], BITS, EDGE0, UI, (0.5e-9, 6e-9), min_bits=254)
    assert result.first_bit == 22
    assert result.bits_compared == len(BITS) - 22
    assert result.bit_errors == errors


def test_constant_words_fail():
    with pytest.raises(WaveformError):
        time, signal = nrz(np.zeros(400, int), EDGE0, 3.3e-9)
        eye.measure(time, signal, np.zeros(400, int), EDGE0, UI, (0.5e-9, 6e-9), min_bits=254)


def test_sent_bits_refuses_garbage():
    with pytest.raises(WaveformError):
        eye.sent_bits([[0, 1, 2]])
    with pytest.raises(WaveformError):
        eye.sent_bits([])


def load_edges(count):
    return EDGE0 + 50 * UI * np.arange(count)


def test_first_bit_latency_known():
    time, signal = nrz(BITS, EDGE0, 1.2e-9)
    value = latency.first_bit(time, signal, WORDS, load_edges(len(WORDS)), UI, 1.2e-9)
    assert value == pytest.approx(1.2e-9 - UI / 2 + 10e-12, abs=1e-12)


STARTS = [index for index in range(1, len(WORDS)) if WORDS[index, 0] != WORDS[index - 1, -1]]


@pytest.mark.parametrize("late_word", [STARTS[0], STARTS[-1]])
def test_first_bit_latency_takes_the_worst_word_either_order(late_word):
    assert len(STARTS) >= 2
    time, signal = nrz(BITS, EDGE0, 1.2e-9)
    edges = load_edges(len(WORDS))
    edges[late_word] -= 8e-12
    value = latency.first_bit(time, signal, WORDS, edges, UI, 1.2e-9)
    assert value == pytest.approx(1.2e-9 - UI / 2 + 10e-12 + 8e-12, abs=1e-12)


def test_first_bit_latency_without_crossing_fails():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(WaveformError):
        latency.first_bit(time, np.full_like(time, 0.1), WORDS, load_edges(len(WORDS)), UI, 1.2e-9)


def test_energy_known_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    vcc_current = np.full_like(time, -0.1)
    vdd_current = np.full_like(time, -0.005)
    value = energy.pj_per_bit(time, [vcc_current, vdd_current], [2.5, 1.2], 1e-9, 9e-9, UI)
    assert value == pytest.approx((0.25 + 0.006) * UI * 1e12, rel=1e-6)
    with pytest.raises(WaveformError):
        energy.pj_per_bit(time, [-vcc_current, -vdd_current], [2.5, 1.2], 1e-9, 9e-9, UI)
    with pytest.raises(WaveformError):
        energy.pj_per_bit(time, [vcc_current], [2.5], 1e-9, 12e-9, UI)


def test_soa_counter():
    line = "Instance: q.xq.qnpn13g2 Model: xq:npn13g2_nx_vbic Time: 5.0e-10 |Vce|=1.60034 has exceeded Vce_max=1.6"
    assert soa.count_warnings("\n".join(["run", line, line, "done"])) == 2
    assert soa.count_warnings("run\ndone\n") == 0
    with pytest.raises(ValueError):
        soa.count_warnings("")


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 1.5 2.5\n")
    columns = read_wrdata(good, ["v(a)", "v(b)"])
    assert columns["v(b)"][1] == 2.5
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-12 x\n")
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-12\n")
    for path in [garbled, short, tmp_path / "missing.txt"]:
        with pytest.raises(WaveformError):
            read_wrdata(path, ["v(a)"])
    with pytest.raises(WaveformError):
        read_wrdata(good, ["v(c)"])


def test_soa_counter_after_power_up():
    early = "Instance: q.x1 Model: m Time: 2.0e-10 |Vce|=1.7 has exceeded Vce_max=1.6"
    late = "Instance: q.x1 Model: m Time: 3.5e-09 |Vce|=1.7 has exceeded Vce_max=1.6"
    assert soa.count_warnings("\n".join([early, late, late]), after=0.5e-9) == 2
    assert soa.count_warnings("\n".join([late, early]), after=0.5e-9) == 1
    with pytest.raises(ValueError):
        soa.count_warnings("|Vce|=1.7 has exceeded Vce_max=1.6", after=0.5e-9)


# PRBS7 START

# K28.5 with running disparity negative, then positive, bit a first (the 8b/10b code's comma).
K28_5 = [0, 0, 1, 1, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1]
IDLE = np.array(K28_5 * 5).reshape(2, 50)
ZERO = np.zeros((3, 50), int)


def test_prbs7_from_the_first_word():
    assert prbs.first_word(WORDS) == 0


@pytest.mark.parametrize("state", [0x01, 0x40, 0x55])
def test_prbs7_from_any_state(state):
    assert prbs.first_word(prbs7(400, state).reshape(8, 50)) == 0


@pytest.mark.parametrize("lead, count", [(ZERO, 3), (IDLE, 2), (np.vstack([ZERO, IDLE]), 5)])
def test_leading_idle_words_never_count(lead, count):
    assert prbs.first_word(np.vstack([lead, WORDS])) == count


def test_stream_that_never_becomes_prbs7_fails():
    noise = np.random.default_rng(7).integers(0, 2, (8, 50))
    for words in [np.zeros((8, 50), int), np.vstack([IDLE] * 4), noise]:
        with pytest.raises(WaveformError, match="never"):
            prbs.first_word(words)


@pytest.mark.parametrize("flipped", [130, 230, 399])
def test_flipped_bit_after_the_start_fails(flipped):
    bits = BITS.copy()
    bits[flipped] ^= 1
    with pytest.raises(WaveformError, match=f"bit {flipped} "):
        prbs.first_word(bits.reshape(8, 50))


@pytest.mark.parametrize("flipped", [3, 20, 49])
def test_flipped_bit_in_the_first_prbs_word_fails(flipped):
    for lead in [np.zeros((0, 50), int), ZERO]:
        words = np.vstack([lead, WORDS])
        words[len(lead), flipped] ^= 1
        with pytest.raises(WaveformError, match="bits wrong"):
            prbs.first_word(words)


def test_prbs7_followed_by_zero_words_fails():
    with pytest.raises(WaveformError, match="leaves"):
        prbs.first_word(np.vstack([WORDS, ZERO]))


def test_prbs_start_refuses_garbage():
    for words in [[], [[0, 1, 2] * 10], np.ones(50, int), np.ones((3, 5), int)]:
        with pytest.raises(WaveformError):
            prbs.first_word(words)


def test_eye_counts_only_prbs7_bits_after_leading_words():
    words = np.vstack([ZERO, IDLE, WORDS])
    bits = eye.sent_bits(words)
    time, signal = nrz(bits, EDGE0, 3.3e-9)
    first = prbs.first_word(words)
    start = EDGE0 + first * 50 * UI
    result = eye.measure(time, signal, bits[first * 50:], start, UI, (0.5e-9, 6e-9), min_bits=127)
    assert first == 5
    assert result.bits_compared == 400
    assert result.bit_errors == 0
    assert result.delay == pytest.approx(3.3e-9 + 10e-12, abs=3e-12)


def test_wrdata_repeated_time_merged_only_when_asked(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n 1e-12 3\n 2e-12 4\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])
    columns = read_wrdata(path, ["v(a)"], merge_repeated_times=True)
    assert list(columns["v(a)"]) == [1, 3, 4]
    falling = tmp_path / "falling.txt"
    falling.write_text(" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n")
    with pytest.raises(WaveformError):
        read_wrdata(falling, ["v(a)"], merge_repeated_times=True)


def test_open_span_stops_at_the_first_closed_point_each_side():
    from bench.measure.eye import open_span
    values = [1.0, -1.0, 0.5, 2.0, 0.1, 0.0, 3.0]
    assert open_span(values, 3) == (2, 4)
    assert open_span(values, 0) == (0, 0)
    assert open_span(values, 6) == (6, 6)
    assert open_span([0.2, 0.3, 0.4], 1) == (0, 2)


# LOWEST NPN VCE

def test_vce_floor_known_answer_inside_the_window():
    from bench.measure.netlist import vce_floor
    time = np.linspace(0, 10e-9, 101)
    nets = {"c1": np.full(101, 2.4), "e1": np.full(101, 1.6), "c2": np.full(101, 2.5), "e2": np.full(101, 1.9)}
    nets["c1"][40] = 2.05   # 0.45 V at 4 ns
    nets["e2"][5] = 2.3     # before the window
    nets["c2"][95] = 1.9    # after the window
    found = vce_floor([("q1", "c1", "e1"), ("q2", "c2", "e2")], nets.__getitem__, time, 1e-9, 9e-9)
    assert found == (pytest.approx(0.45), "q1", pytest.approx(4e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_vce_floor_takes_the_worst_device_in_either_order(order):
    from bench.measure.netlist import vce_floor
    time = np.linspace(0, 1e-9, 11)
    nets = {"c": np.full(11, 2.5), "e1": np.full(11, 2.0), "e2": np.full(11, 2.0)}
    nets["e1"][3] = 2.1   # q1 at 0.4 V
    nets["e2"][7] = 2.2   # q2 at 0.3 V
    terminals = [("q1", "c", "e1"), ("q2", "c", "e2")][::order]
    assert vce_floor(terminals, nets.__getitem__, time, 0, 1e-9) == (pytest.approx(0.3), "q2", pytest.approx(0.7e-9))


def test_vce_floor_fails_on_missing_or_garbled_input():
    from bench.measure.netlist import vce_floor
    time = np.linspace(0, 1e-9, 11)
    nets = {"c": np.full(11, 2.5), "e": np.full(11, 1.5), "short": np.ones(5), "bad": np.full(11, np.nan)}
    for terminals in [[], [("q1", "c", "gone")], [("q1", "c", "short")], [("q1", "c", "bad")]]:
        with pytest.raises(WaveformError):
            vce_floor(terminals, nets.__getitem__, time, 0, 1e-9)
    with pytest.raises(WaveformError):
        vce_floor([("q1", "c", "e")], nets.__getitem__, time, 2e-9, 3e-9)


def lane_folder(tmp_path, skip=None):
    """A run folder whose cells are the schematic blocks, with one left out if asked."""
    import tomllib
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    with open(root / "signoff" / "casel.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    text = "".join((root / "spice" / f"{cell}.sp").read_text() for cell in cells if cell != skip)
    (tmp_path / "cells_folded.spice").write_text(text)
    return tmp_path


def write_raw(path, time, vectors):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment:.9e}")
        lines += [f"\t{values[point]:.9e}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def test_lane_vce_floor_names_the_device(tmp_path):
    from bench import lane
    folder = lane_folder(tmp_path)
    terminals = lane.lane_terminals(folder)
    assert len(terminals) > 300
    assert ("xlane.xsreven.xselect0.xparallelp" in {name for name, _, _ in terminals})
    time = np.linspace(0, 4e-9, 9)
    nets = sorted({net for _, collector, emitter in terminals for net in (collector, emitter) if net != "0"})
    # every emitter at least 0.8 V under its collector, and 0.35 V at one device at 2.5 ns
    level = dict.fromkeys(nets, 2.5)
    level["0"] = 0.0
    for _ in range(20):
        for _, collector, emitter in terminals:
            if emitter != "0":
                level[emitter] = min(level[emitter], level[collector] - 0.8)
    assert min(level[collector] - level[emitter] for _, collector, emitter in terminals) >= 0.8 - 1e-9
    vectors = {f"v({net})": np.full(9, level[net]) for net in nets}
    name, collector, emitter = next(entry for entry in terminals if entry[0] == "xlane.xdiv5h.xqfp")
    assert [entry[0] for entry in terminals if emitter in entry[1:]] == [name]
    vectors[f"v({emitter})"][5] = level[collector] - 0.35
    vectors[f"v({emitter})"][1] = level[collector] - 0.1   # before the start
    write_raw(folder / lane.VCE_RAW, time, vectors)
    (lowest, device, when), blocks = lane.npn_vce_floor(folder, 0.6e-9, 3.6e-9)
    assert lowest == pytest.approx(0.35)
    assert device == "xdiv5h.xqfp"
    assert when == pytest.approx(2.5e-9)
    assert blocks["xdiv5h"] == (pytest.approx(0.35), "xdiv5h.xqfp", pytest.approx(2.5e-9))
    assert blocks["xmux"][0] >= 0.8 - 1e-9 and blocks["xmux"][1].startswith("xmux.")
    assert not (folder / lane.VCE_RAW).exists()


def test_lane_vce_floor_fails_without_its_inputs(tmp_path):
    from bench import lane
    (tmp_path / "whole").mkdir()
    folder = lane_folder(tmp_path / "whole")
    with pytest.raises(WaveformError):
        lane.npn_vce_floor(folder, 0.1e-9, 1e-9)
    (folder / lane.VCE_RAW).write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nVariables:\n")
    with pytest.raises(WaveformError):
        lane.npn_vce_floor(folder, 0.1e-9, 1e-9)
    write_raw(folder / lane.VCE_RAW, np.linspace(0, 1e-9, 3), {"v(vcc)": np.full(3, 2.5)})
    with pytest.raises(WaveformError, match="no waveform"):
        lane.npn_vce_floor(folder, 0.1e-9, 1e-9)
    with pytest.raises(WaveformError, match="xdiv5h .div5_hbt."):
        (tmp_path / "short").mkdir()
        lane.lane_terminals(lane_folder(tmp_path / "short", skip="div5_hbt"))
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(WaveformError):
        lane.lane_terminals(empty)


@pytest.mark.parametrize("order", [1, -1])
def test_vce_floors_take_the_worst_device_of_each_group_in_either_order(order):
    from bench.measure.netlist import vce_floors
    time = np.linspace(0, 1e-9, 11)
    nets = {"c": np.full(11, 2.5), "e1": np.full(11, 2.0), "e2": np.full(11, 2.0), "e3": np.full(11, 1.5)}
    nets["e1"][3] = 2.1   # a.q1 at 0.4 V
    nets["e2"][7] = 2.2   # a.q2 at 0.3 V
    nets["e3"][5] = 1.9   # b.q3 at 0.6 V
    terminals = [("a.q1", "c", "e1"), ("a.q2", "c", "e2"), ("b.q3", "c", "e3")][::order]
    found = vce_floors(terminals, nets.__getitem__, time, 0, 1e-9, lambda name: name.split(".")[0])
    assert found == {"a": (pytest.approx(0.3), "a.q2", pytest.approx(0.7e-9)),
                     "b": (pytest.approx(0.6), "b.q3", pytest.approx(0.5e-9))}
