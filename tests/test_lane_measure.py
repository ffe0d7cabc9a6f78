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
