import json
from collections import Counter

import numpy as np
import pytest

from model import link, tail, traffic
from tb import reference
from pulse_params import params_from

UI = 62.5
STEP = 0.5
LEAD = 100.0
MAIN = 0.1


def cursor_pulse(cursors, length=1400.0):
    """A pulse of whole-UI rectangles, cursors[k] in slot k after the bit's own."""
    time = -LEAD + STEP * np.arange(int((LEAD + length) / STEP))
    pulse = np.zeros_like(time)
    for k, value in enumerate(cursors):
        pulse += np.where((time >= k * UI) & (time < (k + 1) * UI), value, 0.0)
    return pulse


def responses(cursors, post=None, post_code=0):
    main = cursor_pulse(cursors)
    return link.Responses(params_from(main, post=None if post is None else cursor_pulse(post)), 0, post_code)


CODES = {disparity: [reference.encode(byte, False, disparity) for byte in range(256)] for disparity in (-1, 1)}
SYMBOLS = {disparity: np.array([[1.0 if bit == "1" else -1.0 for bit in code] for code, _ in codes])
           for disparity, codes in CODES.items()}
AFTER = {disparity: np.array([after for _, after in codes]) for disparity, codes in CODES.items()}


def enumerated_worst(weights):
    """Smallest distance from the threshold over every 8b/10b stream, by whole characters.

    weights[k] is the weight of the bit k before the sampled one. Each character is tried from
    each disparity with all 256 bytes, one character at a time, the sampled bit at each of the
    ten places of the last.
    """
    weights = np.asarray(weights, dtype=float)
    worst = np.inf
    for position in range(10):
        count = (len(weights) - 1 - position + 9) // 10 + 1
        # lowest partial sum per disparity for a sampled 1, highest for a sampled 0
        for value in (1.0, -1.0):
            partial = {-1: 0.0, 1: 0.0}
            for index in range(count):
                distance = (count - 1 - index) * 10 + position - np.arange(10)
                inside = (distance >= 0) & (distance < len(weights))
                row = np.zeros(10)
                row[inside] = weights[distance[inside]]
                following = {}
                for disparity, total in partial.items():
                    sums = total + SYMBOLS[disparity] @ row
                    allowed = np.ones(256, dtype=bool)
                    if index == count - 1:
                        allowed = SYMBOLS[disparity][:, position] == value
                    for after in (-1, 1):
                        chosen = sums[allowed & (AFTER[disparity] == after)]
                        if len(chosen):
                            extreme = chosen.min() if value > 0 else chosen.max()
                            if after not in following or value * extreme < value * following[after]:
                                following[after] = extreme
                partial = following
            extreme = min(partial.values()) if value > 0 else max(partial.values())
            worst = min(worst, value * extreme)
    return worst


# THE CODE

def test_the_stream_keeps_the_codes_run_length_and_disparity_span():
    symbols = traffic.stream(3000)
    runs = np.diff(np.flatnonzero(np.diff(symbols) != 0))
    assert runs.max() == 5
    running = np.concatenate([[0.0], np.cumsum(symbols)])
    assert running.max() - running.min() == traffic.DISPARITY_SPAN


def test_the_stages_hold_every_data_character_once():
    code = traffic.stages()
    assert code.four.count == 2 and code.six.count == 4
    assert code.start == pytest.approx([0.5, 0.5])
    for index, disparity in enumerate((-1, 1)):
        built = Counter()
        for six, context in zip(code.six.bits[index], code.six.following[index]):
            for four, after in zip(code.four.bits[context], code.four.following[context]):
                bits = "".join("1" if symbol > 0 else "0" for symbol in (*six, *four))
                built[(bits, (-1, 1)[after])] += 1
        assert built == Counter(CODES[disparity])


def test_the_characters_from_rd_plus_are_those_from_rd_minus_turned_over():
    symbols, *_, after = traffic.stages().words
    assert traffic._complements(symbols, after)
    flipped = symbols.copy()
    flipped[1, 40, 3] *= -1
    assert not traffic._complements(flipped, after)
    swapped = after.copy()
    swapped[1, 40] = 1 - swapped[1, 40]
    assert not traffic._complements(symbols, swapped)


# WORST CASE AND DISTRIBUTION

def test_the_moves_from_rd_plus_mirror_those_from_rd_minus():
    # the moves from RD+ counted character by character against those _carry takes from RD-
    code = traffic.stages()
    symbols, low, context, high, after = code.words
    weights = np.random.default_rng(3).normal(0.0, 0.01, (10, 2))
    spacing, bins = np.array([0.001, 0.0015]), 512
    share = np.full((256, 2), 1 / 256)
    minus = traffic._moves(traffic._shifts(code, weights, spacing), bins, traffic._rows(code, 2, bins), share)
    six = np.rint(code.six.array[1] @ weights[:6] / spacing).astype(int)
    four = np.rint(code.four.array @ weights[6:] / spacing).astype(int)
    shifts = six[low[1]] + four[context[1], high[1]]
    counts = np.zeros((2, 2, bins))
    for byte in range(256):
        for lane in range(2):
            counts[after[1, byte], lane, shifts[byte, lane] % bins] += 1 / 256
    plus = np.fft.rfft(counts, axis=-1)
    assert np.abs(plus).max() > 0.1
    state = np.zeros((2, 2, bins // 2 + 1), dtype=complex)
    state[1] = 1.0
    assert np.allclose(traffic._carry(state, minus, minus), plus, atol=1e-12)


def test_the_lanes_carried_at_once_do_not_change_the_distribution(monkeypatch):
    phases = UI / 2 + np.arange(-6.0, 7.0)
    cursors = [MAIN, 0.03, -0.012, 0.008, 0.006, 0.004, 0.003, 0.002, 0.001, 0.0005, 0.0003, 0.0002, 0.0001]
    channel = responses(cursors)
    monkeypatch.setattr(traffic, "LANES", 1)
    spacing, narrow, _ = traffic.distribution(channel, phases, 0.0, 512)
    monkeypatch.setattr(traffic, "LANES", 200)
    wide = traffic.distribution(channel, phases, 0.0, 512)[1]
    assert np.allclose(narrow, wide, rtol=1e-9, atol=1e-15)
    assert narrow[:, -1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_of_each_group_in_both_orders(order):
    values = np.array([[3.0, -1.0], [2.0, 5.0], [7.0, 0.5], [-4.0, 6.0], [1.0, 1.0]])
    starts = np.array([0, 3])
    if order < 0:
        values = np.concatenate([values[2::-1], values[:2:-1]])
    assert traffic._lowest(values, starts) == pytest.approx(np.array([[2.0, -1.0], [-4.0, 1.0]]))


@pytest.mark.parametrize("values, variation", [
    ([0.3, 0.5, 0.2, 0.2, -0.1], 0.3 + 0.2 + 0.3 + 0.0 + 0.3 + 0.1),
    ([-0.1, 0.2, 0.2, 0.5, 0.3], 0.1 + 0.3 + 0.0 + 0.3 + 0.2 + 0.3),
    ([], 0.0),
])
def test_the_variation_from_zero_and_back(values, variation):
    assert traffic._variation(np.array(values)) == pytest.approx(variation, rel=1e-12)


@pytest.mark.parametrize("cursors, ruled_out", [
    ([MAIN, 0.03, 0.012, 0.008, 0.006, 0.004, 0.003, 0.002, 0.001, 0.0005, 0.0003, 0.0002], True),
    ([MAIN, -0.03, 0.012, -0.008, 0.006, -0.004, 0.003, -0.002, 0.001, -0.0005, 0.0003, -0.0002], False),
])
def test_the_worst_case_is_that_of_every_stream(cursors, ruled_out):
    result = traffic.worst(responses(cursors), np.array([UI / 2]), 0.0)[0]
    assert result == pytest.approx(enumerated_worst(cursors), abs=1e-9)
    # the worst pattern of independent bits is a long run before the bit (ruled out by the
    # code) for a tail of one sign, and alternating bits (allowed) for an alternating tail
    independent = MAIN - sum(abs(value) for value in cursors[1:])
    if ruled_out:
        assert result > independent + 0.005
    else:
        assert result == pytest.approx(independent, abs=1e-9)


def transition_share():
    """Share of bits that differ from the bit before, over every pair of characters."""
    differ = 0
    for disparity in (-1, 1):
        for first, after in CODES[disparity]:
            for second, _ in CODES[after]:
                pair = first + second
                differ += sum(pair[i] != pair[i - 1] for i in range(10, 20))
    return differ / (2 * 256 * 256 * 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_cursor_larger_than_the_main_errs_at_each_transition(sign):
    # with the bit before weighing more than the bit itself, a bit errs exactly when it differs
    # from the one before (or, with the cursor's sign turned, when it equals it)
    rate = traffic.error_rate(responses([MAIN, sign * 1.5 * MAIN]), np.array([UI / 2]), 0.0, 1024)[0]
    share = transition_share()
    assert 0.5 < share < 0.7
    assert rate == pytest.approx(share if sign > 0 else 1 - share, rel=1e-6)


def test_the_eye_of_a_short_channel_is_its_worst_case():
    # every stream of two characters is likelier than 1e-12, so the height is the worst case
    cursors = [MAIN, 0.03, 0.012, -0.008, 0.006, 0.004, 0.003]
    eye = traffic.eye(responses(cursors), 0.0)
    assert eye["height"] == pytest.approx(2 * enumerated_worst(cursors), rel=0.015)
    assert eye["width_ui"] == pytest.approx((UI - 2 * link.Q_BER * link.RANDOM_JITTER_PS) / UI, abs=0.02)


def test_a_tail_beyond_the_followed_characters_is_bounded_by_the_disparity_span(monkeypatch):
    monkeypatch.setattr(traffic, "CHARACTERS_FOLLOWED", 1)
    near = [MAIN, 0.02, 0.01, 0.005]
    tail = 0.001
    phase = np.array([UI / 2])
    cut = traffic.worst(responses(near), phase, 0.0)[0]
    long = traffic.worst(responses(near + [0.0] * 12 + [tail] * 5), phase, 0.0)[0]
    assert cut - long == pytest.approx(traffic.DISPARITY_SPAN * tail, rel=1e-6)


def test_a_tail_law_beyond_the_run_is_bounded_by_the_disparity_span():
    # a run that ends on a flat tail, which the law carries on as k^-1.5 from the run's end
    cursors = [MAIN, 0.02, 0.01] + [0.002] * 5
    main = cursor_pulse(cursors, length=len(cursors) * UI + 10.0)
    params = params_from(main)
    time = -LEAD + STEP * np.arange(len(main))
    origin = -UI
    law = {"origin_ps": origin, "end_ps": float(time[-1]), "amplitude": 0.002 * ((time[-1] - origin) / UI) ** 1.5,
           "exponent": 1.5, "cutoff_ps": 1e12, "final": 0.0}
    law["final"] = tail.step_at_end(time, main, UI) + float(tail.remaining(law, np.array([time[-1]]), UI)[0])
    params["pulse"]["tail"]["main"] = law
    responses = link.Responses(params, 0, 0)
    phase = np.array([UI / 2])
    reach = link._reach(responses)
    far = traffic._far_weights(responses, phase[0], int(reach[0]))
    assert np.all(np.diff(far) > 0) and far[-1] < 0.002
    bound = traffic._tables(responses, phase, 0.0)[2][0]
    assert bound == pytest.approx(traffic.DISPARITY_SPAN * far[-1], rel=1e-6)
    assert traffic.worst(responses, phase, 0.0)[0] == pytest.approx(enumerated_worst(
        link.cursors(responses, phase, 1, 0.0, reach)[::-1, 0][reach[::-1] <= 0]) - bound, abs=1e-9)


# CODES

# A first post-cursor that post code 16 cancels and a flat tail of 18 bits that post code 32
# cancels: independent bits line the whole tail up, 8b/10b at most six of its bits.
FIRST, TAIL, TAIL_BITS = 0.2, 0.05, 18
POST_FIRST, POST_TAIL = 1.4, 0.15


def tail_channel():
    main = [1.0, FIRST] + [TAIL] * TAIL_BITS
    post = [-POST_FIRST / 128] + [-POST_TAIL / 128] * TAIL_BITS
    return [MAIN * value for value in main], [MAIN * value for value in post]


def cursors_at(post_code):
    main, post = tail_channel()
    main, post = np.array(main + [0.0]), np.array([0.0] + post + [0.0])
    return ((128 - post_code) * main + 128 * post_code * post) / 128


def test_bounded_runs_choose_a_lower_post_code_than_independent_bits():
    independent = [cursors_at(code)[0] - np.sum(np.abs(cursors_at(code)[1:])) for code in range(45)]
    assert int(np.argmax(independent)) == 32
    coded = np.array([enumerated_worst(cursors_at(code)) for code in range(45)])
    best = int(np.argmax(coded))
    assert 12 <= best <= 16
    assert coded[best] > 1.25 * coded[32]

    main, post = tail_channel()
    choice = traffic.choose_codes(params_from(cursor_pulse(main), post=cursor_pulse(post)), 0.0)
    assert choice.pre == 0 and abs(choice.post - best) <= 2
    assert coded[choice.post] > 0.99 * coded[best]
    assert choice.height == pytest.approx(2 * coded[choice.post], rel=0.01)
    assert choice.width_ui > traffic.WIDTH_FLOOR_UI


def test_a_choice_at_the_top_of_the_post_range_is_flagged(monkeypatch):
    # a first post-cursor that only 64 post units would cancel, and no pre tap, so a few pre
    # codes do
    monkeypatch.setattr(link, "PRE_MAX", 3)
    main = cursor_pulse([MAIN, 0.6 * MAIN], length=400.0)
    post = cursor_pulse([-0.6 * MAIN / 128], length=400.0)
    choice = traffic.choose_codes(params_from(main, post=post), 0.0)
    assert choice.post == link.POST_MAX
    assert "ffe_post 44 lies at the top of its range (0 to 44)" in choice.flags


@pytest.mark.parametrize("pre, post, width, flagged", [
    (5, 20, 0.60, []),
    (0, 20, 0.60, ["ffe_pre 0 lies at the bottom"]),
    (15, 44, 0.60, ["ffe_pre 15 lies at the top", "ffe_post 44 lies at the top"]),
    (5, 0, 0.40, ["ffe_post 0 lies at the bottom", "no pair of FFE codes reaches"]),
    (5, 20, 0.0, ["no pair of FFE codes opens"]),
])
def test_flags_of_a_choice(pre, post, width, flagged):
    flags = traffic.Choice(pre, post, width, 0.1).flags
    assert len(flags) == len(flagged)
    for flag, start in zip(flags, flagged):
        assert flag.startswith(start)


@pytest.mark.parametrize("scores, best", [
    ({(1, 2): (0.60, 0.100), (3, 4): (0.50, 0.120)}, (3, 4)),   # both wide enough: the higher
    ({(1, 2): (0.40, 0.200), (3, 4): (0.46, 0.080)}, (3, 4)),   # only one wide enough
    ({(1, 2): (0.40, 0.200), (3, 4): (0.44, 0.050)}, (3, 4)),   # neither: the wider
    ({(1, 2): (0.0, -0.050), (3, 4): (0.0, -0.010)}, (3, 4)),   # both shut: the nearer to open
    ({(1, 2): (0.0, 0.050), (3, 4): (0.10, -0.020)}, (3, 4)),   # an open eye before a shut one
])
def test_the_best_pair_in_both_orders(scores, best):
    assert traffic.best_of(scores) == best
    assert traffic.best_of(dict(reversed(list(scores.items())))) == best


def test_a_shut_eye_is_chosen_and_the_model_bench_prints_a_width_of_zero(tmp_path, capsys, monkeypatch):
    from bench import lane

    monkeypatch.setattr(link, "PRE_MAX", 3)  # no pre tap, so a few pre codes do

    # three equal cursors outvote the sampled bit at every phase, and the post tap adds to them
    main = cursor_pulse([MAIN, MAIN, MAIN], length=400.0)
    post = cursor_pulse([0.5 * MAIN / 128], length=400.0)
    params = params_from(main, post=post)
    choice = lane.propose(params, 0.0, tmp_path)
    assert choice.shut
    record = json.loads((tmp_path / lane.CHOICE_FILE).read_text())
    assert "no pair of FFE codes opens the 8b/10b eye at 1e-12" in record["flags"]

    eye = link.statistical_eye(link.Responses(params, choice.pre, choice.post), 0.0)
    model = {"proposed": (choice.pre, choice.post), "balance_code": 180, "predicted_dcd_ps": 0.0, "duty": 0.45,
             "codes": {"dcc_code": 180, "ffe_pre": choice.pre, "ffe_post": choice.post, "tx_en": 1},
             "choice_width_ui": choice.width_ui, "choice_height_mv": choice.height * 1e3,
             "choice_flags": choice.flags, "dcd_ps": 0.0, "eye_width_ui": eye["width_ui"],
             "eye_height_mv": eye["height"] * 1e3, "latency_spread_ui": 0.0, "block_warnings": 0}
    lane.report_model(model)
    printed = capsys.readouterr().out
    assert "FFE code choice flagged: no pair of FFE codes opens" in printed
    assert "\neye_width_ui = 0\n" in printed


# BAD INPUT

def test_a_garbled_pulse_fails_the_choice():
    params = params_from(cursor_pulse([MAIN, 0.02]))
    params["pulse"]["post"][3] = "nan"
    with pytest.raises(link.LinkError):
        traffic.choose_codes(params, 0.0)


def test_a_missing_pulse_fails_the_eye():
    params = params_from(cursor_pulse([MAIN, 0.02]))
    del params["pulse"]["main"]
    with pytest.raises(link.LinkError, match="main"):
        traffic.eye(link.Responses(params, 0, 0), 0.0)
