import numpy as np
import pytest

from model import link, tail, traffic
from pulse_params import params_from, settled

UI = 62.5
STEP = 0.5


def time_axis(lead=100.0, length=600.0):
    return -lead + STEP * np.arange(int((lead + length) / STEP))


def rectangle(amplitude=0.1):
    t = time_axis()
    return np.where((t >= 0) & (t < UI), amplitude, 0.0)


def lossy(amplitude=0.1, tau=45.0):
    # first-order channel: rise over one UI, then the tail
    t = time_axis(length=900.0)
    top = amplitude * (1 - np.exp(-UI / tau))
    return np.where(t < 0, 0.0, np.where(t < UI, amplitude * (1 - np.exp(-np.maximum(t, 0) / tau)),
                                         top * np.exp(-(t - UI) / tau)))


# STATISTICAL EYE

def test_q_at_1e12():
    assert link.Q_BER == pytest.approx(7.034, abs=1e-3)


def test_ideal_pulse_loses_two_q_sigma():
    eye = link.statistical_eye(link.Responses(params_from(rectangle()), 0, 0), 0.0)
    assert eye["width_ui"] * UI == pytest.approx(UI - 2 * 7.034 * 0.5, abs=0.2)
    assert eye["height"] == pytest.approx(0.2, rel=1e-3)


def test_jitter_scales_the_loss():
    responses = link.Responses(params_from(rectangle()), 0, 0)
    eye = link.statistical_eye(responses, 0.0, sigma=1.0)
    assert eye["width_ui"] * UI == pytest.approx(UI - 2 * 7.034 * 1.0, abs=0.2)


@pytest.mark.parametrize("mismatch", [8.0, -8.0])
def test_even_odd_mismatch_narrows_by_half_its_amount(mismatch):
    # an even UI 8 ps longer than the odd UI moves every other edge by 4 ps
    responses = link.Responses(params_from(rectangle()), 0, 0)
    clean = link.statistical_eye(responses, 0.0)["width_ui"] * UI
    narrowed = link.statistical_eye(responses, mismatch)["width_ui"] * UI
    assert clean - narrowed == pytest.approx(4.0, abs=0.2)


def test_taps_ride_on_their_slots():
    pre_unit = -rectangle(0.001)
    post_unit = -rectangle(0.002)
    responses = link.Responses(params_from(rectangle(), pre_unit, post_unit), 5, 9)
    reach = np.array([-1, 0, 1])
    table = link.cursors(responses, np.array([UI / 2]), 0, 0.0, reach)[:, 0]
    # bit n - 1 reaches slot n through post, bit n + 1 through pre
    assert table[0] == pytest.approx(-9 * 0.002)
    assert table[1] == pytest.approx(0.1 * (128 - 5 - 9) / 128)
    assert table[2] == pytest.approx(-5 * 0.001)


@pytest.mark.parametrize("pre, post", [(0, 0), (15, 44), (7, 33), (3, 0)])
def test_responses_scaled_to_other_codes_are_those_of_the_codes(pre, post):
    params = params_from(rectangle(), -rectangle(0.001), -rectangle(0.002))
    params["pulse"]["tail"]["main"] = with_tail()[1]
    scaled = link.Responses(params, 1, 1).at_codes(pre, post)
    fresh = link.Responses(params, pre, post)
    assert scaled.scale == fresh.scale and scaled.final == fresh.final
    for tap in link.TAPS:
        assert np.allclose(scaled.steps[tap], fresh.steps[tap], rtol=1e-12, atol=1e-15)
    phases = np.array([20.0, 45.0])
    reach = link._reach(fresh)
    assert np.allclose(link.cursors(scaled, phases, 1, 3.0, reach), link.cursors(fresh, phases, 1, 3.0, reach),
                       rtol=1e-12, atol=1e-15)


def test_responses_with_a_tap_at_no_units_cannot_be_scaled():
    with pytest.raises(link.LinkError, match="0 units"):
        link.Responses(params_from(rectangle()), 0, 5).at_codes(2, 5)
    with pytest.raises(link.LinkError):
        link.Responses(params_from(rectangle()), 1, 1).at_codes(16, 5)


def test_post_tap_of_the_wrong_sign_lowers_the_chosen_eye(monkeypatch):
    # the pre tap has the right sign in both channels, so a few pre codes do
    monkeypatch.setattr(link, "PRE_MAX", 3)
    main = lossy()
    tap = -lossy() / 128
    right = params_from(main, tap, tap)
    wrong = params_from(main, tap, -tap)
    chosen = traffic.choose_codes(right, 0.0)
    assert chosen.post > 0
    plain = link.statistical_eye(link.Responses(right, 0, 0), 0.0)
    assert chosen.height > plain["height"]
    assert traffic.choose_codes(wrong, 0.0).height < chosen.height - 0.01


# PRBS EYE

def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def test_waveform_of_known_bits():
    responses = link.Responses(params_from(rectangle()), 0, 0)
    bits = [1, 0, 0, 1, 1, 0]
    time, signal = link.waveform(responses, 0, 0, 0.0, bits)
    centres = np.interp((np.arange(6) + 0.5) * UI, time, signal)
    assert np.allclose(centres, 0.1 * (2 * np.array(bits) - 1))


def test_prbs_eye_of_an_ideal_pulse():
    eye = link.prbs_eye(params_from(rectangle()), 0, 0, 0.0, prbs7(254))
    assert eye["height_mv"] == pytest.approx(200.0, rel=1e-3)
    assert eye["bit_errors"] == 0
    narrowed = link.prbs_eye(params_from(rectangle()), 0, 0, 8.0, prbs7(254))
    assert (eye["width_ui"] - narrowed["width_ui"]) * UI == pytest.approx(4.0, abs=0.6)


def test_prbs_eye_takes_the_bits_sent_before_it():
    # whole-UI cursors, so each bit's centre is the sum of the cursors times the bits before it
    cursors = [0.1, 0.02] + [0.002] * 30
    t = -100.0 + 0.5 * np.arange(int(2300.0 / 0.5))
    pulse = sum(np.where((t >= k * UI) & (t < (k + 1) * UI), value, 0.0) for k, value in enumerate(cursors))
    params = params_from(pulse)
    bits = np.array(prbs7(60))
    history = np.array([1] * 30 + [0, 1, 0])

    def inner(sent, compared):
        symbols = 2.0 * np.concatenate([np.full(len(cursors), sent[0]), sent]) - 1.0
        centres = np.convolve(symbols, cursors)[len(cursors):len(cursors) + len(sent)][-compared:]
        ones = centres[bits[-compared:] == 1]
        zeros = centres[bits[-compared:] == 0]
        return 1e3 * (ones.min() - zeros.max())

    with_history = link.prbs_eye(params, 0, 0, 0.0, bits, history)
    held = link.prbs_eye(params, 0, 0, 0.0, bits)
    assert with_history["bits_compared"] == len(bits)
    assert with_history["height_mv"] == pytest.approx(inner(np.concatenate([history, bits]), len(bits)), abs=0.01)
    assert held["height_mv"] == pytest.approx(inner(bits, len(bits)), abs=0.01)
    assert abs(with_history["height_mv"] - held["height_mv"]) > 5.0


def test_garbled_history_fails():
    with pytest.raises(link.LinkError):
        link.prbs_eye(params_from(rectangle()), 0, 0, 0.0, prbs7(40), [0, 2, 1])


def test_prbs_eye_closes_with_heavy_loss():
    eye = link.prbs_eye(params_from(lossy(tau=150.0)), 0, 0, 0.0, prbs7(254))
    assert eye["height_mv"] < 50.0


# BAD INPUT

def test_missing_pulse_fails():
    params = params_from(rectangle())
    del params["pulse"]["post"]
    with pytest.raises(link.LinkError, match="post"):
        link.eye_width_ui(params, 0, 0, 0.0)


def test_garbled_pulse_fails():
    params = params_from(rectangle())
    params["pulse"]["main"][10] = "nan"
    with pytest.raises(link.LinkError):
        link.eye_width_ui(params, 0, 0, 0.0)


@pytest.mark.parametrize("pre, post", [(16, 0), (0, 45), (-1, 0), (2.5, 0)])
def test_codes_out_of_range_fail(pre, post):
    with pytest.raises(link.LinkError):
        link.eye_width_ui(params_from(rectangle()), pre, post, 0.0)


def test_latency_must_be_there():
    params = params_from(rectangle())
    assert link.load_to_pad_ui(params) == 18.0
    del params["load_to_pad_ui"]
    with pytest.raises(link.LinkError):
        link.load_to_pad_ui(params)
    params["load_to_pad_ui"] = "soon"
    with pytest.raises(link.LinkError):
        link.load_to_pad_ui(params)


# TAIL LAW

def with_tail(amplitude=0.002, exponent=1.5, cutoff=50000.0):
    params = params_from(rectangle())
    time = -100.0 + STEP * np.arange(len(params["pulse"]["main"]))
    law = {"origin_ps": 0.0, "end_ps": float(time[-1]), "amplitude": amplitude, "exponent": exponent,
           "cutoff_ps": cutoff}
    law["final"] = tail.step_at_end(time, np.asarray(params["pulse"]["main"]), UI) + float(
        tail.remaining(law, time[-1], UI))
    params["pulse"]["tail"]["main"] = law
    return params, law


def test_missing_tail_fails():
    params = params_from(rectangle())
    del params["pulse"]["tail"]
    with pytest.raises(link.LinkError, match="tail"):
        link.Responses(params, 0, 0)
    params = params_from(rectangle())
    params["pulse"]["tail"]["pre"]["final"] = "nan"
    with pytest.raises(link.LinkError, match="final"):
        link.Responses(params, 0, 0)


def test_step_follows_the_tail_law_to_its_final_value():
    params, law = with_tail()
    responses = link.Responses(params, 0, 0)
    end = responses.time[-1]
    assert responses.step_at("main", np.array([end + 0.01]))[0] == pytest.approx(responses.steps["main"][-1], abs=1e-6)
    assert responses.step_at("main", np.array([end + 1e8]))[0] == pytest.approx(law["final"], abs=1e-9)
    assert responses.step_at("main", np.array([end + 5000.0]))[0] == pytest.approx(
        law["final"] - float(tail.remaining(law, end + 5000.0, UI)), abs=1e-12)


def test_tail_variance_sums_the_far_cursors():
    params, law = with_tail()
    responses = link.Responses(params, 0, 40)  # the main tap at 88 of its 128 units
    phases = np.array([10.0, 40.0])
    first = -20
    j = first - 1 - np.arange(link.TAIL_BITS)
    expected = [np.sum((88 / 128 * tail.pulse(law, phase - j * UI, UI)) ** 2) for phase in phases]
    assert responses.tail_variance(phases, first) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sigma", [0.001, 0.004])
def test_gaussian_term_of_the_isi(sigma):
    from scipy.special import ndtr
    weights = np.array([[0.01], [-0.003]])
    spacing, cdf = link._isi_cdf(weights, 4096, np.array([sigma ** 2]))
    level = -0.013 - 2 * sigma
    expected = 0.25 * ndtr(level / sigma + 0.013 / sigma)
    assert link._below(cdf, spacing, np.array([level]))[0] == pytest.approx(expected, rel=0.05)


def test_tail_lowers_the_eye():
    settled = link.statistical_eye(link.Responses(params_from(lossy()), 0, 0), 0.0)
    params = params_from(lossy())
    time = -100.0 + STEP * np.arange(len(params["pulse"]["main"]))
    law = {"origin_ps": 0.0, "end_ps": float(time[-1]), "amplitude": 0.004, "exponent": 1.5, "cutoff_ps": 1e6}
    law["final"] = tail.step_at_end(time, np.asarray(params["pulse"]["main"]), UI) + float(
        tail.remaining(law, time[-1], UI))
    params["pulse"]["tail"]["main"] = law
    tailed = link.statistical_eye(link.Responses(params, 0, 0), 0.0)
    assert tailed["height"] < settled["height"] - 0.001
    assert tailed["width_ui"] < settled["width_ui"]
