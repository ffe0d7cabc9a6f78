import math
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench.measure import eye as eye_measure  # noqa: E402
from model import link, tail  # noqa: E402
from tb import reference  # noqa: E402

CHARACTER_BITS = 10
SIX_BITS = 6
DISPARITY_SPAN = 6  # no window of an 8b/10b stream sums to more than 6 symbols either way
CHARACTERS_FOLLOWED = 24

SEARCH_BINS = 1024
FINE_BINS = 2048
FINALISTS = 6
EDGE_REACH_PS = 8.0
LOCAL_REACH = 2

# The lane must meet its far-end width row at slow, so no pair under it is taken while one
# above it is open.
WIDTH_FLOOR_UI = 0.45


# 8B/10B STAGES

@dataclass(frozen=True)
class Stage:
    bits: tuple          # per state left: (edges, sub-block bits) of symbols
    following: tuple     # per state left: (edges,) state reached
    count: int           # states reached


@dataclass(frozen=True)
class Code:
    """The data characters of 8b/10b with uniform bytes, as two stages a character.

    A character's six-bit sub-block depends on its five low bits and the running disparity,
    and the four-bit sub-block on the three high bits and on a context that the first stage
    leaves (the disparity after the six bits and whether the alternate D.x.A7 form applies).
    Contexts with the same continuations are merged, so the first stage leads to four states
    rather than 64.
    """
    six: Stage           # from the disparity ahead of the character to a context
    four: Stage          # from a context to the disparity after the character
    start: np.ndarray    # stationary probability of each disparity


def _symbols(code):
    return [1.0 if bit == "1" else -1.0 for bit in code]


@lru_cache(maxsize=1)
def stages():
    states = (-1, 1)
    contexts = {}
    six_bits, six_next = [], []
    transitions = np.zeros((2, 2))
    for index, disparity in enumerate(states):
        bits, following = [], []
        for low in range(32):
            codes = [reference.encode(high << 5 | low, False, disparity) for high in range(8)]
            six = {code[:SIX_BITS] for code, _ in codes}
            if len(six) != 1:
                raise ValueError(f"D.{low}.y starts with more than one six-bit sub-block at RD {disparity:+d}")
            continuation = tuple((code[SIX_BITS:], after) for code, after in codes)
            bits.append(_symbols(six.pop()))
            following.append(contexts.setdefault(continuation, len(contexts)))
            for _, after in codes:
                transitions[index, states.index(after)] += 1 / 256
        six_bits.append(np.array(bits))
        six_next.append(np.array(following))
    four_bits = tuple(np.array([_symbols(code) for code, _ in continuation]) for continuation in contexts)
    four_next = tuple(np.array([states.index(after) for _, after in continuation]) for continuation in contexts)

    values, vectors = np.linalg.eig(transitions.T)
    start = np.real(vectors[:, np.argmin(np.abs(values - 1))])
    return Code(Stage(tuple(six_bits), tuple(six_next), len(contexts)), Stage(four_bits, four_next, 2),
                start / start.sum())


def stream(count, seed=1):
    """Symbols of count uniform data characters from RD-, for checks of the code's bounds."""
    generator = np.random.default_rng(seed)
    disparity = -1
    symbols = []
    for byte in generator.integers(0, 256, count):
        code, disparity = reference.encode(int(byte), False, disparity)
        symbols.extend(_symbols(code))
    return np.array(symbols)


# DISTRIBUTION

@lru_cache(maxsize=4)
def _rotations(bins):
    """exp(-i omega s) for every whole shift s of the grid, row s + bins // 2."""
    omega = 2 * np.pi * np.fft.rfftfreq(bins)
    shifts = np.arange(-(bins // 2), bins // 2 + 1)
    return np.exp(-1j * np.outer(shifts, omega)), omega


def _stage(state, stage, weights, spacing, table, half, mask=None):
    """Carry the transform of each state through one sub-block.

    state is (phases, states, freq) and weights (sub-block bits, phases). Each edge from the
    state it leaves moves the distribution by its bits' sum of cursors, rounded to the grid,
    with probability one over the edges that leave that state.
    """
    phases, _, freq = state.shape
    result = np.zeros((phases, stage.count, freq), dtype=complex)
    for origin in range(state.shape[1]):
        chosen = slice(None) if mask is None else mask[origin]
        edges = stage.bits[origin][chosen]
        if len(edges) == 0:
            continue
        shifts = np.rint(edges @ weights / spacing[None, :]).astype(int) + half
        moved = table[shifts.T]  # phases, edges, freq
        targets = np.zeros((stage.count, len(edges)), dtype=complex)
        targets[stage.following[origin][chosen], np.arange(len(edges))] = 1.0 / len(stage.bits[origin])
        result += state[:, origin, None, :] * np.matmul(targets, moved)
    return result


def _far_weights(responses, phases, before):
    """Cursors of the link.TAIL_BITS bits before bit n + before, on their taps' tail laws, the
    oldest first, with the slots on whole UI."""
    j = before - link.TAIL_BITS + np.arange(link.TAIL_BITS)
    weights = np.zeros((link.TAIL_BITS, len(phases)))
    for tap in link.TAPS:
        law = responses.laws[tap]
        if law["amplitude"] == 0:
            continue
        t = phases[None, :] - ((j + link.SLOT[tap]) * responses.ui)[:, None]
        weights += responses.scale[tap] * tail.pulse(law, t, responses.ui)
    return weights


def _tables(responses, phases, dcd_ps):
    """Cursor tables of both parities and the bits they reach, with the bound of the part left out.

    Codeword bit a (word bit 0) rides on the even stream, which the mux passes while its clock
    is low, and the model's slot parity 0 is a high-half slot, so character bit p takes model
    parity (p + 1) % 2.
    """
    reach = link._reach(responses)
    earliest = -CHARACTERS_FOLLOWED * CHARACTER_BITS
    far = _far_weights(responses, phases, int(reach[0]))
    tables, bounds = {}, np.zeros(len(phases))
    for parity in (0, 1):
        table = link.cursors(responses, phases, parity, dcd_ps, reach)
        left = reach < earliest

        # By parts, the bits left out move a sample by at most half the disparity span times
        # their cursors' total variation, taken from zero and back to zero.
        rest = np.vstack([far, table[left]])
        variation = np.abs(rest[0]) + np.sum(np.abs(np.diff(rest, axis=0)), axis=0) + np.abs(rest[-1])
        bounds = np.maximum(bounds, DISPARITY_SPAN / 2 * variation)
        tables[parity] = table[~left]
    return reach[reach >= earliest], tables, bounds


def _walk(code, tables, lowest, phases, position):
    """Sub-blocks that reach a bit at the given position of its character, earliest first.

    Yields the sub-block's weights (bits, phases), its stage and the index of the sampled bit
    in it, or None.
    """
    cursor = tables[(position + 1) % 2]
    highest = lowest + len(cursor) - 1
    first = math.floor((lowest + position) / CHARACTER_BITS)
    last = math.floor((highest + position) / CHARACTER_BITS)
    for character in range(first, last + 1):
        for offset, width, stage in ((0, SIX_BITS, code.six), (SIX_BITS, CHARACTER_BITS - SIX_BITS, code.four)):
            rows = character * CHARACTER_BITS + offset + np.arange(width) - position - lowest
            inside = (rows >= 0) & (rows < len(cursor))
            weights = np.zeros((width, len(phases)))
            weights[inside] = cursor[rows[inside]]
            sampled = position - offset if character == 0 and offset <= position < offset + width else None
            yield weights, stage, sampled


def distribution(responses, phases, dcd_ps, bins):
    """Distribution of the sampled bit's signed distance from the threshold over 8b/10b data.

    Returns the grid spacing per phase, P(u <= level) on the grid (level - centre bin) *
    spacing, shape (phases, bins), and the bound of the tail left out, per phase. A bit errs
    when u < 0. The ten positions of the sampled bit in its character are equally likely.
    """
    code = stages()
    table, omega = _rotations(bins)
    half = bins // 2
    phases = np.asarray(phases, dtype=float)
    reach, tables, bounds = _tables(responses, phases, dcd_ps)

    # Every sub-block rounds by at most half a bin, and the grid leaves room for all of them.
    characters = (int(reach[-1]) - int(reach[0])) // CHARACTER_BITS + 3
    total = np.maximum(*(np.sum(np.abs(tables[parity]), axis=0) for parity in (0, 1)))
    room = half - 2 * characters - 2
    if room < half // 2:
        raise link.LinkError(f"{bins} voltage bins are too few for {characters} characters")
    spacing = (total + 1e-15) / room

    transform = np.zeros((len(phases), len(omega)), dtype=complex)
    for position in range(CHARACTER_BITS):
        start = np.repeat(code.start[None, :, None], len(phases), axis=0) * np.ones((1, 1, len(omega)))
        branches = {None: start}
        for weights, stage, sampled in _walk(code, tables, int(reach[0]), phases, position):
            if sampled is None:
                branches = {value: _stage(state, stage, weights, spacing, table, half)
                            for value, state in branches.items()}
            else:
                # the sampled bit's sub-block splits the run by the bit's value
                branches = {value: _stage(branches[None], stage, weights, spacing, table, half,
                                          [block[:, sampled] == value for block in stage.bits])
                            for value in (1.0, -1.0)}
        plus, minus = (branches[value].sum(axis=1) for value in (1.0, -1.0))
        transform += (plus + np.conj(minus)) / CHARACTER_BITS

    # The transform's rounding leaves about 1e-16 in every bin, which summed over a thousand
    # empty bins below the distribution would reach 1e-12, so the bins under the worst case
    # (less the sub-blocks' rounding) are cleared.
    pdf = np.fft.irfft(transform * np.exp(-1j * omega * half)[None, :], n=bins, axis=1)
    lowest = np.floor(_worst(code, tables, int(reach[0]), phases) / spacing) - characters + half
    pdf[np.arange(bins)[None, :] < lowest[:, None]] = 0.0
    return spacing, np.cumsum(np.clip(pdf, 0.0, None), axis=1), bounds


def worst(responses, phases, dcd_ps):
    """Smallest signed distance from the threshold over every 8b/10b sequence, per phase."""
    phases = np.asarray(phases, dtype=float)
    reach, tables, bounds = _tables(responses, phases, dcd_ps)
    return _worst(stages(), tables, int(reach[0]), phases) - bounds


def _worst(code, tables, lowest, phases):
    result = np.full(len(phases), np.inf)
    for position in range(CHARACTER_BITS):
        # lowest v for a sampled 1 and highest v for a sampled 0, from either disparity
        runs = {1.0: np.zeros((len(phases), 2)), -1.0: np.zeros((len(phases), 2))}
        for weights, stage, sampled in _walk(code, tables, lowest, phases, position):
            for value in runs:
                mask = None if sampled is None else [block[:, sampled] == value for block in stage.bits]
                runs[value] = _extreme(runs[value], stage, weights, value, mask)
        result = np.minimum(result, np.minimum(runs[1.0].min(axis=1), -runs[-1.0].max(axis=1)))
    return result


def _extreme(state, stage, weights, value, mask):
    """Carry each state's lowest (value 1) or highest (value -1) partial sum through a sub-block."""
    phases = state.shape[0]
    pick = np.minimum if value > 0 else np.maximum
    result = np.full((phases, stage.count), np.inf * value)
    for origin in range(state.shape[1]):
        chosen = np.ones(len(stage.bits[origin]), dtype=bool) if mask is None else mask[origin]
        sums = stage.bits[origin][chosen] @ weights + state[None, :, origin]
        targets = stage.following[origin][chosen]
        for target in np.unique(targets):
            extreme = sums[targets == target].min(axis=0) if value > 0 else sums[targets == target].max(axis=0)
            result[:, target] = pick(result[:, target], extreme)
    return result


def _below(cdf, spacing, level):
    """P(u < level) per phase."""
    return link._below(cdf, spacing, level)


# EYE

def error_rate(responses, phases, dcd_ps, bins):
    """Error rate per bit of 8b/10b data against sampling phase, without jitter."""
    spacing, cdf, bounds = distribution(responses, phases, dcd_ps, bins)
    return _below(cdf, spacing, bounds)


def level(responses, centre, dcd_ps, sigma=link.RANDOM_JITTER_PS, ber=link.BER, bins=FINE_BINS, step=0.5):
    """The distance from the threshold that a bit falls short of with probability ber, with jitter."""
    near = centre + step * np.arange(-round(4 * sigma / step), round(4 * sigma / step) + 1)
    weights = ndtr((near - centre + step / 2) / sigma) - ndtr((near - centre - step / 2) / sigma)
    weights = weights / weights.sum()
    spacing, cdf, bounds = distribution(responses, near, dcd_ps, bins)
    grid = (np.arange(bins) - bins // 2)[None, :] * spacing[:, None] - bounds[:, None]
    axis = np.linspace(grid.min(), grid.max(), 4 * bins)
    mixture = sum(weights[row] * np.interp(axis, grid[row], cdf[row], left=0.0, right=1.0)
                  for row in range(len(near)))
    return float(axis[min(int(np.searchsorted(mixture, ber)), len(axis) - 1)])


def worst_span(responses, dcd_ps, step=0.5):
    """Open span of the worst-case 8b/10b eye without jitter, in ps, and its best phase."""
    ui = responses.ui
    phases = np.arange(responses.centre - ui, responses.centre + ui + step / 2, step)
    distance = worst(responses, phases, dcd_ps)
    best = int(np.argmax(distance))
    if distance[best] <= 0:
        return None, float(phases[best])
    left, right = eye_measure.open_span(distance, best)
    return (float(phases[left]), float(phases[right])), float(phases[best])


def _edge(responses, dcd_ps, edge, opening, sigma, ber, bins):
    """Edge of the 1e-12 eye near an edge of the worst-case one. opening is +1 for the left
    edge, -1 for the right. Returns None when the rate does not cross ber near it."""
    step = 1.0
    phases = np.arange(edge - EDGE_REACH_PS - 8 * sigma, edge + EDGE_REACH_PS + 8 * sigma + step / 2, step)
    rate = link._with_jitter(error_rate(responses, phases, dcd_ps, bins), step, sigma, False)
    valid = np.abs(phases - edge) <= EDGE_REACH_PS
    falling, rising = link._crossings(phases[valid], rate[valid], ber)
    found = falling if opening > 0 else rising
    return min(found, key=lambda phase: abs(phase - edge)) if found else None


def eye(responses, dcd_ps, sigma=link.RANDOM_JITTER_PS, ber=link.BER, bins=FINE_BINS):
    """Width (UI) and inner height (V) at ber of the eye of 8b/10b data, with Gaussian jitter.

    The rate is per bit, within one UI either side of the main pulse's middle. Each edge is
    looked for near the worst-case eye's, and on a 2 ps grid over the window when it is not
    there. The height is taken at the middle of the open span. A shut eye gives a width of 0
    and, as its level, the negative distance at the best worst-case phase.
    """
    span, best = worst_span(responses, dcd_ps)
    start = end = None
    if span is not None:
        start = _edge(responses, dcd_ps, span[0], 1, sigma, ber, SEARCH_BINS)
        end = _edge(responses, dcd_ps, span[1], -1, sigma, ber, SEARCH_BINS)
    if start is None or end is None:
        ui, step = responses.ui, 2.0
        phases = np.arange(responses.centre - ui, responses.centre + ui + step / 2, step)
        rate = link._with_jitter(error_rate(responses, phases, dcd_ps, SEARCH_BINS), step, sigma, True)
        found = link._open_span(phases, rate, ber)
        if found is None:
            return {"width_ui": 0.0, "height": 0.0, "centre_ps": best,
                    "level": 2.0 * level(responses, best, dcd_ps, sigma, ber, bins)}
        start, end = found
    centre = (start + end) / 2
    distance = 2.0 * level(responses, centre, dcd_ps, sigma, ber, bins)
    return {"width_ui": max(end - start, 0.0) / responses.ui, "height": max(distance, 0.0), "level": distance,
            "centre_ps": centre}


def search_score(responses, dcd_ps, sigma=link.RANDOM_JITTER_PS, ber=link.BER):
    """Width of the worst-case eye (UI) and level at ber (V) at its middle, for the code search."""
    span, best = worst_span(responses, dcd_ps, step=1.0)
    if span is None:
        return 0.0, 2.0 * level(responses, best, dcd_ps, sigma, ber, SEARCH_BINS, step=1.0)
    centre = (span[0] + span[1]) / 2
    return (span[1] - span[0]) / responses.ui, 2.0 * level(responses, centre, dcd_ps, sigma, ber, SEARCH_BINS, step=1.0)


# CODES

@dataclass
class Choice:
    pre: int
    post: int
    width_ui: float
    height: float
    scores: dict = field(default_factory=dict)

    @property
    def shut(self):
        return self.width_ui <= 0

    @property
    def flags(self):
        """Why the choice needs a look: a code at an end of its range, a narrow or a shut eye."""
        flags = []
        for name, code, top in (("ffe_pre", self.pre, link.PRE_MAX), ("ffe_post", self.post, link.POST_MAX)):
            if code in (0, top):
                flags.append(f"{name} {code} lies at the {'top' if code else 'bottom'} of its range (0 to {top})")
        if self.shut:
            flags.append("no pair of FFE codes opens the 8b/10b eye at 1e-12")
        elif self.width_ui < WIDTH_FLOOR_UI:
            flags.append(f"no pair of FFE codes reaches {WIDTH_FLOOR_UI} UI; the widest eye was taken")
        return flags

    def record(self):
        return {
            "ffe_pre": self.pre, "ffe_post": self.post, "width_ui": self.width_ui, "height_mv": self.height * 1e3,
            "flags": self.flags,
            "scored": [{"ffe_pre": pre, "ffe_post": post, "width_ui": width, "level_mv": level * 1e3}
                       for (pre, post), (width, level) in sorted(self.scores.items())],
        }


def rank(width_ui, level):
    """Order of a pair: an eye at the width floor by its height, a narrower one by its width,
    a shut one by how far it is from opening."""
    if width_ui >= WIDTH_FLOOR_UI:
        return (2, level, width_ui)
    if width_ui > 0:
        return (1, width_ui, level)
    return (0, level, 0.0)


def best_of(scores):
    """Codes of the best rank. scores maps codes to (width, level)."""
    if not scores:
        raise link.LinkError("no codes were scored")
    return max(scores, key=lambda codes: rank(*scores[codes]))


def _score(params, pre, post, dcd_ps, fine):
    responses = link.Responses(params, pre, post)
    if not fine:
        return search_score(responses, dcd_ps)
    result = eye(responses, dcd_ps)
    return result["width_ui"], result["level"]


def choose_codes(params, dcd_ps):
    """FFE codes of the highest 8b/10b eye at 1e-12 among those at least WIDTH_FLOOR_UI wide.

    The search scores a grid of every third pre and fourth post code, then every code within
    LOCAL_REACH of the best on each axis, by the width of the worst-case 8b/10b eye and the
    level at 1e-12 at its middle. The FINALISTS best are then scored on their eyes at 1e-12.
    """
    scores = {}
    for pre in range(0, link.PRE_MAX + 1, 3):
        for post in range(0, link.POST_MAX + 1, 4):
            scores[(pre, post)] = _score(params, pre, post, dcd_ps, False)
    pre_best, post_best = best_of(scores)
    for pre in range(max(pre_best - LOCAL_REACH, 0), min(pre_best + LOCAL_REACH, link.PRE_MAX) + 1):
        for post in range(max(post_best - LOCAL_REACH, 0), min(post_best + LOCAL_REACH, link.POST_MAX) + 1):
            if (pre, post) not in scores:
                scores[(pre, post)] = _score(params, pre, post, dcd_ps, False)
    finalists = sorted(scores, key=lambda codes: rank(*scores[codes]), reverse=True)[:FINALISTS]
    fine = {codes: _score(params, *codes, dcd_ps, True) for codes in finalists}
    pre, post = best_of(fine)
    width, level = fine[(pre, post)]
    return Choice(pre, post, width, max(level, 0.0), {**scores, **fine})


def main():
    import argparse
    import json

    from model import parameters
    from model.clockpath import ClockPath

    parser = argparse.ArgumentParser(description="FFE codes the model chooses from a parameter file, as 'pre post'")
    parser.add_argument("params", type=Path)
    parser.add_argument("--duty", type=float, default=0.45)
    parser.add_argument("--record", type=Path, help="JSON file for the choice, its flags and every pair scored")
    arguments = parser.parse_args()
    try:
        params = parameters.read(arguments.params)
        path = ClockPath.from_params(params, arguments.duty)
        balance = min(range(256), key=lambda code: abs(path.mismatch_ps(code)))
        choice = choose_codes(params, path.mismatch_ps(balance))
    except (parameters.ParamsError, link.LinkError) as error:
        raise SystemExit(f"no FFE codes from {arguments.params}: {error}")
    if arguments.record:
        arguments.record.write_text(json.dumps(choice.record(), indent=1) + "\n")
    for flag in choice.flags:
        print(f"FFE code choice flagged: {flag}", file=sys.stderr)
    print(choice.pre, choice.post)


if __name__ == "__main__":
    main()
