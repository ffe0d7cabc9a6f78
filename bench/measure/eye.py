from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError


def open_span(values, index):
    """First and last index of the run of positive values that holds index."""
    left = index
    while left > 0 and values[left - 1] > 0:
        left -= 1
    right = index
    while right < len(values) - 1 and values[right + 1] > 0:
        right += 1
    return left, right


@dataclass
class Eye:
    delay: float           # load edge to bit centre at this node, s
    bit_errors: int
    bits_compared: int
    height: float          # inner eye height at the best phase, signal units
    width_ui: float        # open phases around the best one, zero height
    first_bit: int         # index of the first compared bit in the bits given


def sent_bits(words):
    """Bits in the order sent: word after word, bit 0 first."""
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.size == 0:
        raise WaveformError("no words were sent")
    if np.any((words != 0) & (words != 1)):
        raise WaveformError("a sent bit is neither 0 nor 1")
    return words.reshape(-1)


def _window(time, bits, first_edge, ui, delay, margin):
    centres = first_edge + delay + ui * np.arange(len(bits))
    inside = (centres - margin >= time[0]) & (centres + margin <= time[-1])
    return centres, inside


def _inner(values, bits):
    return np.min(values[bits == 1]) - np.max(values[bits == 0])


def measure(time, signal, bits, first_edge, ui, delays, step=0.5e-12, min_bits=1):
    """Align the signal to the bits sent and measure errors and the eye.

    Bit n of the sent sequence is centred at first_edge + delay + n*ui at this node. The delay is
    searched over the given range: first every eighth of a UI for the opening, then finely over
    two UI about the best coarse point.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if len(time) < 2 or len(time) != len(signal):
        raise WaveformError("the waveform is empty or its columns differ in length")
    lowest, highest = delays
    margin = ui

    def score(delay):
        centres, inside = _window(time, bits, first_edge, ui, delay, margin)
        chosen = bits[inside]
        if len(chosen) < min_bits or chosen.min() == chosen.max():
            return None
        values = np.interp(centres[inside], time, signal)
        errors = int(np.count_nonzero((values > 0) != (chosen == 1)))
        return errors, _inner(values, chosen), len(chosen), int(np.argmax(inside))

    coarse = []
    for delay in np.arange(lowest, highest, ui / 8):
        result = score(delay)
        if result is not None:
            coarse.append((result[0], -result[1], delay))
    if not coarse:
        raise WaveformError(f"fewer than {min_bits} bits of both values fall inside the waveform")
    coarse.sort()
    centre = coarse[0][2]

    fine = np.arange(centre - ui, centre + ui + step / 2, step)
    scored = [score(delay) for delay in fine]
    if any(result is None for result in scored):
        raise WaveformError("the waveform does not hold the bits about the best phase")
    inner = np.array([result[1] for result in scored])
    best = int(np.argmax(inner))
    if inner[best] > 0:
        left, right = open_span(inner, best)
        width = min((right - left) * step / ui, 1.0)
        best = (left + right) // 2
    else:
        width = 0.0
        best = int(np.argmin([result[0] + 1e-9 * index for index, result in enumerate(scored)]))
    errors, height, compared, first = scored[best]
    if compared < min_bits:
        raise WaveformError(f"only {compared} bits compared, fewer than {min_bits}")
    return Eye(float(fine[best]), errors, compared, float(inner[best]), float(width), first)
