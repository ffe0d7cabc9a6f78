import copy
import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.measure import eye as eye_measure  # noqa: E402
from bench.measure.waveform import WaveformError  # noqa: E402
from model import parameters  # noqa: E402
from model import tail  # noqa: E402

UNITS = 128
PRE_MAX = 15
POST_MAX = 44
TAPS = ("pre", "main", "post")
SLOT = {"pre": -1, "main": 0, "post": 1}  # slot of bit n on each stream, relative to n

BER = 1e-12
RANDOM_JITTER_PS = 0.5
Q_BER = float(-ndtri(BER))  # 7.03 at 1e-12

COARSE_STEP_PS = 1.0
FINE_STEP_PS = 0.1
VOLTAGE_BINS = 2048
SEARCH_STEP_PS = 2.0
SEARCH_BINS = 1024
TAIL_BITS = 4000  # bits before the table whose tails add to the ISI's variance


class LinkError(RuntimeError):
    pass


# PULSE AND STEP RESPONSES

def check_codes(pre, post):
    if int(pre) != pre or not 0 <= pre <= PRE_MAX:
        raise LinkError(f"pre code {pre!r} is outside 0 to {PRE_MAX}")
    if int(post) != post or not 0 <= post <= POST_MAX:
        raise LinkError(f"post code {post!r} is outside 0 to {POST_MAX}")


def tap_units(pre, post):
    check_codes(pre, post)
    return {"pre": pre, "main": UNITS - pre - post, "post": post}


class Responses:
    """Step responses of the three taps at the receiver pins for one pair of codes.

    Each tap's pulse response is taken per unit of tail current at the reference codes and
    scaled by that tap's units. A step response is the sum of its pulse response delayed by
    whole UI, so a slot of any length is s(t - start) - s(t - end). Beyond the run each step
    follows its tap's tail law to the step's final value.
    """

    def __init__(self, params, pre, post):
        try:
            parameters.check_pulse(params)
        except parameters.ParamsError as error:
            raise LinkError(str(error))
        pulse = params["pulse"]
        self.ui = float(params["ui_ps"])
        self.step = float(pulse["step_ps"])
        self.start = float(pulse.get("start_ps", 0.0))
        units = tap_units(pre, post)
        self.units = units
        self.reference = {tap: float(pulse["units"][tap]) for tap in TAPS}
        length = len(pulse["main"])
        self.time = self.start + self.step * np.arange(length)
        self.steps = {}
        self.scale = {}
        self.laws = {}
        for tap in TAPS:
            self.scale[tap] = units[tap] / self.reference[tap]
            h = self.scale[tap] * np.asarray(pulse[tap], dtype=float)
            delays = self.ui * np.arange(int((self.time[-1] - self.time[0]) / self.ui) + 1)
            self.steps[tap] = sum(np.interp(self.time - delay, self.time, h, left=0.0) for delay in delays)
            self.laws[tap] = pulse["tail"][tap]
        self.final = {tap: self.scale[tap] * float(self.laws[tap]["final"]) for tap in TAPS}
        main = np.abs(np.asarray(pulse["main"], dtype=float))
        if not np.any(main > 0):
            raise LinkError("the main tap's pulse response is zero")
        above = np.nonzero(main >= 0.5 * main.max())[0]
        self.centre = float((self.time[above[0]] + self.time[above[-1]]) / 2)

    def at_codes(self, pre, post):
        """The same channel at other FFE codes, each tap's step scaled by the ratio of its units.

        A code search takes every pair from one set of responses in which every tap carries
        units, rather than summing the pulses again for each pair.
        """
        units = tap_units(pre, post)
        if any(self.units[tap] == 0 for tap in TAPS):
            raise LinkError("responses with a tap at 0 units cannot be scaled to other codes")
        other = copy.copy(self)
        other.units = units
        other.scale = {tap: units[tap] / self.reference[tap] for tap in TAPS}
        other.steps = {tap: self.steps[tap] * (units[tap] / self.units[tap]) for tap in TAPS}
        other.final = {tap: other.scale[tap] * float(self.laws[tap]["final"]) for tap in TAPS}
        return other

    def step_at(self, tap, t):
        """Step response of one tap, settled before the run and on its tail law after the run's end."""
        t = np.asarray(t, dtype=float)
        value = np.interp(t, self.time, self.steps[tap], left=0.0, right=self.final[tap])
        beyond = t > self.time[-1]
        if np.any(beyond):
            value = np.array(value, dtype=float)
            value[beyond] = self.final[tap] - self.scale[tap] * tail.remaining(self.laws[tap], t[beyond], self.ui)
        return value

    def tail_variance(self, phases, first):
        """Variance of the ISI at each phase from the TAIL_BITS bits before bit n + first.

        Their cursors are the tail laws' pulses, with the slots on whole UI.
        """
        j = first - 1 - np.arange(TAIL_BITS)
        weights = np.zeros((TAIL_BITS, len(phases)))
        for tap in TAPS:
            if self.laws[tap]["amplitude"] == 0:
                continue
            t = np.asarray(phases, dtype=float)[None, :] - ((j + SLOT[tap]) * self.ui)[:, None]
            weights += self.scale[tap] * tail.pulse(self.laws[tap], t, self.ui)
        return np.sum(weights ** 2, axis=0)


def edges(count, ui, dcd_ps, first=0):
    """Start of slots first .. first + count - 1: even slots last ui + dcd/2, odd ui - dcd/2."""
    slots = np.arange(first, first + count)
    return slots * ui + np.where(slots % 2 == 1, dcd_ps / 2.0, 0.0)


def cursors(responses, phases, parity, dcd_ps, reach):
    """Weight of bit n + j at the sample n ui + phase, for a bit n of the given parity.

    Returns an array (len(reach), len(phases)). Bit n + j rides on slot n + j + SLOT[tap] of
    each stream, which runs from edge(slot) to edge(slot + 1).
    """
    ui = responses.ui
    phases = np.asarray(phases, dtype=float)
    table = np.zeros((len(reach), len(phases)))
    for tap in TAPS:
        slots = parity + np.asarray(reach, dtype=int) + SLOT[tap]
        start = slots * ui + np.where(slots % 2 == 1, dcd_ps / 2.0, 0.0) - parity * ui
        end = (slots + 1) * ui + np.where((slots + 1) % 2 == 1, dcd_ps / 2.0, 0.0) - parity * ui
        table += (responses.step_at(tap, phases[None, :] - start[:, None])
                  - responses.step_at(tap, phases[None, :] - end[:, None]))
    return table


# STATISTICAL EYE

def _reach(responses):
    """Bits n + j that reach the sample of bit n: earlier ones by their tails, later by their fronts."""
    earlier = int(math.ceil((responses.time[-1] - responses.centre) / responses.ui)) + 2
    later = int(math.ceil((responses.centre - responses.time[0]) / responses.ui)) + 2
    return np.arange(-earlier, later + 1)


def _isi_cdf(weights, bins, variance=None):
    """Distribution of sum(b_j w_j) over equiprobable b_j = +-1, per phase, plus a Gaussian term.

    weights is (cursors, phases) and variance, per phase, that of the far tails. Returns the
    grid spacing per phase and P(isi <= level) on the grid (level - centre bin) * spacing,
    shape (phases, bins). The grid leaves room for every weight to round up by half a bin and
    for 8 sigma of the Gaussian term.
    """
    count, phases = weights.shape
    centre = bins // 2
    if centre <= count + 1:
        raise LinkError(f"{bins} voltage bins are too few for {count} cursors")
    sigma = np.sqrt(np.zeros(phases) if variance is None else np.asarray(variance, dtype=float))
    spacing = (np.sum(np.abs(weights), axis=0) + 8 * sigma + 1e-15) / (centre - count - 1)
    shifts = np.rint(np.abs(weights) / spacing).astype(int)

    # Each cursor moves the distribution by +-shift bins, a factor cos(omega shift) on its
    # transform. The grid leaves room for every shift, so the circular transform is exact.
    omega = 2 * np.pi * np.fft.rfftfreq(bins)
    transform = np.exp(-0.5 * np.outer(sigma / spacing, omega) ** 2)
    for row in shifts[np.any(shifts != 0, axis=1)]:
        transform *= np.cos(np.outer(row, omega))
    pdf = np.fft.irfft(transform * np.exp(-1j * omega * centre)[None, :], n=bins, axis=1)
    return spacing, np.cumsum(np.clip(pdf, 0.0, None), axis=1)


def _below(cdf, spacing, level):
    """P(isi < level) per phase."""
    bins = cdf.shape[1]
    index = np.ceil(level / spacing + bins // 2 - 1e-9).astype(int) - 1
    rows = np.arange(cdf.shape[0])
    return np.where(index < 0, 0.0, cdf[rows, np.clip(index, 0, bins - 1)])


def _transition_error(responses, phases, dcd_ps, bins):
    """Error probability of a bit after a transition, the worse side and parity, per phase.

    The model is linear in the bits, so a 0 errs exactly as a 1 does. Each error is counted
    per transition on that side, the convention of jitter budgets, so an ideal pulse loses
    exactly 2 Q sigma of width to the random jitter.
    """
    reach = _reach(responses)
    variance = responses.tail_variance(phases, reach[0])
    worst = np.zeros(len(phases))
    for parity in (0, 1):
        table = cursors(responses, phases, parity, dcd_ps, reach)
        main, before, after = (table[reach == j][0] for j in (0, -1, 1))
        spacing, cdf = _isi_cdf(table[np.abs(reach) > 1], bins, variance)

        def error(b_before, b_after):
            return _below(cdf, spacing, -(main + b_before * before + b_after * after))

        left = 0.5 * (error(-1, 1) + error(-1, -1))
        right = 0.5 * (error(1, -1) + error(-1, -1))
        worst = np.maximum(worst, np.maximum(left, right))
    return worst


def _with_jitter(rate, step, sigma, closed_outside):
    """Average an error rate over Gaussian sampling jitter, the rate held constant in each bin.

    With closed_outside, phases beyond the window count as errors, which holds when the
    window spans the eye. Otherwise only phases 8 sigma inside the window are right.
    """
    count = len(rate)
    offsets = (np.arange(count)[None, :] - np.arange(count)[:, None]) * step
    weights = ndtr((offsets + step / 2) / sigma) - ndtr((offsets - step / 2) / sigma)
    result = weights @ rate
    if closed_outside:
        result += ndtr((-np.arange(count) * step - step / 2) / sigma)
        result += ndtr((-(count - 1 - np.arange(count)) * step - step / 2) / sigma)
    return result


def _q(rate):
    return -ndtri(np.clip(rate, 1e-300, 0.5))


def _crossings(phases, rate, ber):
    """Phases where the rate crosses ber, interpolated on the Q scale: (falling, rising) lists."""
    q = _q(rate) - float(_q(ber))
    falling, rising = [], []
    for i in range(len(q) - 1):
        if (q[i] < 0) != (q[i + 1] < 0):
            phase = phases[i] + q[i] / (q[i] - q[i + 1]) * (phases[i + 1] - phases[i])
            (falling if q[i] < 0 else rising).append(float(phase))
    return falling, rising


def _open_span(phases, rate, ber):
    """Start and end of the open phases about the lowest error rate, or None when closed."""
    best = int(np.argmin(rate))
    if rate[best] > ber:
        return None
    falling, rising = _crossings(phases, rate, ber)
    start = max([phase for phase in falling if phase <= phases[best]], default=float(phases[0]))
    end = min([phase for phase in rising if phase >= phases[best]], default=float(phases[-1]))
    return start, end


def _refine(responses, dcd_ps, edge, opening, sigma, ber, bins):
    """Place one eye edge on a fine phase grid. opening is +1 for the left edge, -1 for the right."""
    reach = COARSE_STEP_PS + 8 * sigma
    phases = np.arange(edge - reach - 2 * COARSE_STEP_PS, edge + reach + 2 * COARSE_STEP_PS, FINE_STEP_PS)
    rate = _with_jitter(_transition_error(responses, phases, dcd_ps, bins), FINE_STEP_PS, sigma, False)
    valid = np.abs(phases - edge) <= 2 * COARSE_STEP_PS
    falling, rising = _crossings(phases[valid], rate[valid], ber)
    found = falling if opening > 0 else rising
    if not found:
        return edge
    return min(found, key=lambda phase: abs(phase - edge))


def statistical_eye(responses, dcd_ps, sigma=RANDOM_JITTER_PS, ber=BER, bins=VOLTAGE_BINS, fine=True,
                    step=COARSE_STEP_PS):
    """Eye width (UI) and inner height (V) at the given error rate, with Gaussian random jitter.

    The window runs one UI either side of the middle of the main pulse at half its height,
    on a 1 ps grid. With fine, each edge is then placed on a 0.1 ps grid. The height is taken
    at the middle of the eye.
    """
    ui = responses.ui
    phases = np.arange(responses.centre - ui, responses.centre + ui + step / 2, step)
    rate = _with_jitter(_transition_error(responses, phases, dcd_ps, bins), step, sigma, True)
    span = _open_span(phases, rate, ber)
    if span is None:
        return {"width_ui": 0.0, "height": 0.0, "centre_ps": float(phases[int(np.argmin(rate))])}
    start, end = span
    if fine:
        start = _refine(responses, dcd_ps, start, 1, sigma, ber, bins)
        end = _refine(responses, dcd_ps, end, -1, sigma, ber, bins)
    level = _level(responses, (start + end) / 2, dcd_ps, sigma, ber, bins, FINE_STEP_PS if fine else 0.5)
    height = max(2.0 * level, 0.0)
    return {"width_ui": max(end - start, 0.0) / ui, "height": height, "centre_ps": (start + end) / 2}


def bathtub(responses, dcd_ps, sigma=RANDOM_JITTER_PS, step=0.25, bins=VOLTAGE_BINS):
    """Error rate against sampling phase over the window, with Gaussian random jitter."""
    ui = responses.ui
    phases = np.arange(responses.centre - ui, responses.centre + ui + step / 2, step)
    return phases, _with_jitter(_transition_error(responses, phases, dcd_ps, bins), step, sigma, True)


def _level(responses, centre, dcd_ps, sigma, ber, bins, step=FINE_STEP_PS):
    """The level that a 1 falls below with probability ber at the centre, over every pattern."""
    near = centre + step * np.arange(-round(4 * sigma / step), round(4 * sigma / step) + 1)
    weights = ndtr((near - centre + step / 2) / sigma) - ndtr((near - centre - step / 2) / sigma)
    weights = weights / weights.sum()
    reach = _reach(responses)
    variance = responses.tail_variance(near, reach[0])
    levels = []
    for parity in (0, 1):
        table = cursors(responses, near, parity, dcd_ps, reach)
        main = table[reach == 0][0]
        spacing, cdf = _isi_cdf(table[reach != 0], bins, variance)
        grid = (np.arange(bins) - bins // 2)[None, :] * spacing[:, None] + main[:, None]
        axis = np.linspace(grid.min(), grid.max(), 4 * bins)
        mixture = sum(weights[row] * np.interp(axis, grid[row], cdf[row], left=0.0, right=1.0)
                      for row in range(len(near)))
        levels.append(axis[min(int(np.searchsorted(mixture, ber)), len(axis) - 1)])
    return float(min(levels))


# CODES

def eye_width_ui(params, pre, post, dcd_ps):
    """Estimated eye width at 1e-12 with 0.5 ps rms random jitter, model."""
    return statistical_eye(Responses(params, pre, post), dcd_ps)["width_ui"]


def eye_height_mv(params, pre, post, dcd_ps):
    """Estimated inner eye height at 1e-12 with 0.5 ps rms random jitter, mV, model."""
    return statistical_eye(Responses(params, pre, post), dcd_ps)["height"] * 1e3


# PRBS EYE

def waveform(responses, pre, post, dcd_ps, bits, step=1.0):
    """Receiver-pin voltage for the given bits, bit 0 in the slot from time 0, model."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) < 2 or np.any((bits != 0) & (bits != 1)):
        raise LinkError("the bits must be a sequence of 0 and 1, at least two long")
    symbols = 2.0 * bits - 1.0
    count = len(symbols)
    ui = responses.ui
    time = np.arange(-2 * ui, count * ui + responses.time[-1], step)
    slot_edges = edges(count + 3, ui, dcd_ps, first=-1)
    signal = np.zeros_like(time)
    for tap in TAPS:
        # stream of each tap, slots -1 .. count + 1, held at its end values outside
        index = np.clip(np.arange(-1, count + 2) - SLOT[tap], 0, count - 1)
        stream = symbols[index]
        signal += stream[0] * responses.final[tap]
        changes = np.diff(stream)
        for k in np.nonzero(changes)[0]:
            signal += changes[k] * responses.step_at(tap, time - slot_edges[k + 1])
    return time, signal


def prbs_eye(params, pre, post, dcd_ps, bits, history=()):
    """Inner eye of the given bits at the receiver pins, no random jitter, model.

    history holds the bits sent before them, oldest first, and only the given bits are
    compared. The line is taken as settled at the first bit sent. The height and width are
    those of bench/measure/eye.py, applied to the model's waveform.
    """
    responses = Responses(params, pre, post)
    bits = np.asarray(bits, dtype=int)
    history = np.asarray(history, dtype=int).reshape(-1)
    time, signal = waveform(responses, pre, post, dcd_ps, np.concatenate([history, bits]))
    peak = responses.centre
    start = len(history) * responses.ui
    try:
        result = eye_measure.measure(time * 1e-12, signal, bits, start * 1e-12, responses.ui * 1e-12,
                                     ((peak - responses.ui) * 1e-12, (peak + responses.ui) * 1e-12),
                                     min_bits=len(bits) // 2)
    except WaveformError as error:
        raise LinkError(f"the model's PRBS eye could not be measured: {error}")
    return {"height_mv": result.height * 1e3, "width_ui": result.width_ui, "bit_errors": result.bit_errors,
            "bits_compared": result.bits_compared}


# LATENCY

def load_to_pad_ui(params):
    """UI from the TSPC load edge to the first bit at the pad, model.

    model/blocks.py makes it from the divider's load phase (16 UI from the c16 edge of the
    load), the 42.5 ps to the mux's CK-low half and the mux-to-pad delay of the main tap's
    transistor run. The c16 to ck16 and clk320 delays are left out.
    """
    try:
        value = params["load_to_pad_ui"]
    except (KeyError, TypeError):
        raise LinkError("the model parameters hold no load_to_pad_ui")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LinkError(f"load_to_pad_ui is {value!r}, not a positive number")
    return float(value)
