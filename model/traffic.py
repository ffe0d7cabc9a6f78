import math
import sys
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from pathlib import Path

import numpy as np
from scipy import fft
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
# Beyond about ten lanes of positions and phases carried at once, every step's temporaries
# come as fresh pages, which costs more than the loop over groups.
LANES = 10
FINALISTS = 6
EDGE_REACH_PS = 8.0
LOCAL_REACH = 2

# The lane must meet its far-end width row at slow, so no pair under it is taken while one
# above it is open.
WIDTH_FLOOR_UI = 0.45


# 8B/10B STAGES

@dataclass(frozen=True)
class Links:
    bits: np.ndarray     # (edges, sub-block bits) of symbols, sorted by the pair of states
    starts: np.ndarray   # per pair: its first edge
    left: np.ndarray     # per pair: state left, the pairs in order of the state reached
    first: np.ndarray    # per state reached: its first pair


@dataclass(frozen=True)
class Stage:
    bits: tuple          # per state left: (edges, sub-block bits) of symbols
    following: tuple     # per state left: (edges,) state reached
    count: int           # states reached

    @cached_property
    def array(self):
        """The bits of every state left, (states left, edges, sub-block bits)."""
        return np.array(self.bits)

    @cached_property
    def links(self):
        """The edges of every state left, grouped by the pair of states that they link."""
        keys = sorted((int(target), origin, edge) for origin, targets in enumerate(self.following)
                      for edge, target in enumerate(targets))
        pairs = sorted({(target, origin) for target, origin, _ in keys})
        pair_of = [pairs.index((target, origin)) for target, origin, _ in keys]
        return Links(np.array([self.bits[origin][edge] for _, origin, edge in keys]),
                     np.searchsorted(pair_of, np.arange(len(pairs))),
                     np.array([origin for _, origin in pairs]),
                     np.searchsorted([target for target, _ in pairs], np.arange(self.count)))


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

    @cached_property
    def words(self):
        """Every character from each disparity as its two sub-blocks.

        Returns, per disparity and byte (2, 256), the symbols of the character, the index of
        its six-bit sub-block, its context, the index of its four-bit sub-block in that context
        and the disparity after it.
        """
        low = np.tile(np.repeat(np.arange(32), 8), (2, 1))
        high = np.tile(np.arange(8), (2, 32))
        context = np.array([self.six.following[index][low[index]] for index in range(2)])
        symbols = np.concatenate([np.array([self.six.bits[index][low[index]] for index in range(2)]),
                                  np.array(self.four.bits)[context, high]], axis=2)
        return symbols, low, context, high, np.array(self.four.following)[context, high]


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
    code = Code(Stage(tuple(six_bits), tuple(six_next), len(contexts)), Stage(four_bits, four_next, 2),
                start / start.sum())

    # The distribution takes the moves from RD+ as the mirror image of those from RD-.
    symbols, *_, after = code.words
    if not _complements(symbols, after):
        raise ValueError("the characters from RD+ are not the complements of those from RD-")
    return code


def _complements(symbols, after):
    """Whether the characters from RD+ are those from RD- turned over, each leaving the
    opposite disparity. symbols and after are Code.words' (disparities, bytes, ...)."""
    return (sorted(map(tuple, np.column_stack([symbols[1], after[1]])))
            == sorted(map(tuple, np.column_stack([-symbols[0], 1 - after[0]]))))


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

@lru_cache(maxsize=2048)
def _tail_pulse(law, ui, first, phase):
    """A tail law's pulse at one phase for link.TAIL_BITS slots from first.

    The far bits' pulses do not depend on the codes, so a code search reads them once per
    phase. law is the law's items, for the cache.
    """
    slots = first + np.arange(link.TAIL_BITS)
    return tail.pulse(dict(law), phase - slots * ui, ui)


def _far_weights(responses, phase, before):
    """Cursors of the link.TAIL_BITS bits before bit n + before at one phase, on their taps'
    tail laws, the oldest first, with the slots on whole UI. Without a tail law there are none."""
    laws = [tap for tap in link.TAPS if responses.laws[tap]["amplitude"] != 0]
    weights = np.zeros(link.TAIL_BITS if laws else 0)
    for tap in laws:
        first = before - link.TAIL_BITS + link.SLOT[tap]
        law = tuple(sorted(responses.laws[tap].items()))
        weights += responses.scale[tap] * _tail_pulse(law, responses.ui, first, float(phase))
    return weights


def _tables(responses, phases, dcd_ps):
    """Cursor tables of both parities and the bits they reach, with the bound of the part left out.

    Codeword bit a (word bit 0) rides on the even stream, which the mux passes while its clock
    is low, and the model's slot parity 0 is a high-half slot, so character bit p takes model
    parity (p + 1) % 2.
    """
    reach = link._reach(responses)
    left = reach < -CHARACTERS_FOLLOWED * CHARACTER_BITS
    far = [_far_weights(responses, phase, int(reach[0])) for phase in phases]
    tables, bounds = {}, np.zeros(len(phases))
    for parity in (0, 1):
        table = link.cursors(responses, phases, parity, dcd_ps, reach)
        tables[parity] = table[~left]

        # By parts, the bits left out move a sample by at most half the disparity span times
        # their cursors' total variation, taken from zero and back to zero. Without a table row
        # left out, both parities have the same bound. A phase at a time keeps the temporaries
        # of a long tail small.
        if parity == 0 or np.any(left):
            variation = [_variation(np.concatenate([column, table[left, index]])) for index, column in enumerate(far)]
            bounds = np.maximum(bounds, DISPARITY_SPAN / 2 * np.array(variation))
    return reach[~left], tables, bounds


def _variation(values):
    """Total variation of values taken from zero and back to zero."""
    if len(values) == 0:
        return 0.0
    return abs(values[0]) + np.sum(np.abs(np.diff(values))) + abs(values[-1])


def _characters(tables, lowest, phases):
    """Cursors of the bits of every character that reaches the sampled bit at any of its ten
    positions, earliest character first.

    Returns the first character (the sampled bit's own is 0) and the cursors, (characters,
    positions, character bits, phases), zero for a bit that does not reach the sampled one.
    """
    positions = np.arange(CHARACTER_BITS)
    cursor = np.stack([tables[(position + 1) % 2] for position in positions])
    count = cursor.shape[1]
    first = math.floor(lowest / CHARACTER_BITS)
    last = math.floor((lowest + count - 1 + CHARACTER_BITS - 1) / CHARACTER_BITS)
    characters = np.arange(first, last + 1)
    rows = (characters[:, None, None] * CHARACTER_BITS + np.arange(CHARACTER_BITS)[None, None, :]
            - positions[None, :, None] - lowest)
    inside = (rows >= 0) & (rows < count)
    weights = np.zeros((*rows.shape, len(phases)))
    weights[inside] = cursor[np.nonzero(inside)[1], rows[inside]]
    return first, weights


def _span(lowest, count, position):
    """First and last character that reach the sampled bit at a position of its character."""
    highest = lowest + count - 1
    return math.floor((lowest + position) / CHARACTER_BITS), math.floor((highest + position) / CHARACTER_BITS)


def _rows(code, lanes, bins):
    """First bin of the histogram row that each character from RD- adds to, (bytes, lanes),
    with a row for each disparity after it and each lane."""
    after = code.words[4][0]
    return (after[:, None] * lanes + np.arange(lanes)) * bins


def _shifts(code, weights, spacing):
    """Bins that each character from RD- moves the distribution by, (bytes, lanes).

    weights holds the cursors of the character's bits (bits, lanes). Each sub-block moves it
    by its bits' sum of cursors, rounded to the grid.
    """
    _, low, context, high, _ = code.words
    six = np.rint(code.six.array[0] @ weights[:SIX_BITS] / spacing).astype(int)
    four = np.rint(code.four.array @ weights[SIX_BITS:] / spacing).astype(int)
    return six[low[0]] + four[context[0], high[0]]


def _moves(shifts, bins, rows, share):
    """Transform of the moves that one character makes from RD- to each disparity,
    (disparity after, lanes, freq).

    shifts is _shifts' and rows _rows'. share is the probability of each byte (bytes, lanes),
    zero for one not taken.
    """
    lanes = shifts.shape[1]
    counts = np.bincount((rows + shifts % bins).ravel(), share.ravel(), minlength=2 * lanes * bins)
    return fft.rfft(counts.reshape(2, lanes, bins), axis=-1)


def _carry(state, minus, plus_taken):
    """state (disparities, lanes, freq) through one character, from _moves' transforms.

    A character from RD+ is the complement of one from RD-, so it moves the distribution by
    the opposite amount and leaves the opposite disparity. Its moves are those of the RD-
    characters taken with the opposite sampled value (plus_taken), conjugated, with the
    disparities after them swapped.
    """
    return state[0] * minus + state[1] * np.conj(plus_taken[::-1])


def _transform(code, weights, first, chosen, spans, spacing, bins):
    """Sum over the chosen positions of the sampled bit of the transforms of its distance from
    the threshold, with a sampled 0 turned over, each a tenth.

    weights holds the cursors of every character at the chosen positions (characters,
    positions, bits, phases), the first of them character first, and spans each chosen
    position's first and last character. A character that does not reach the sampled bit at
    a position leaves that position's lanes as they are.
    """
    _, count, _, phases = weights.shape
    positions = np.repeat(chosen, phases)
    earliest, latest = np.repeat(np.array(spans), phases, axis=0).T
    lanes = len(positions)
    rows = _rows(code, lanes, bins)
    even = np.full(rows.shape, 1 / code.words[0].shape[1])
    spacing = np.tile(spacing, count)
    state = code.start[:, None, None] * np.ones((1, lanes, bins // 2 + 1))
    for character, cursors in zip(range(first, first + len(weights)), weights):
        reached = ((earliest <= character) & (character <= latest))[:, None]
        if not reached.any():
            continue
        shifts = _shifts(code, cursors.transpose(1, 0, 2).reshape(CHARACTER_BITS, lanes), spacing)
        if character < 0:
            moves = _moves(shifts, bins, rows, even)
            state = np.where(reached, _carry(state, moves, moves), state)
        elif character == 0:
            # the sampled bit's character splits the run by the bit's value
            sampled = code.words[0][0][:, positions]
            split = {value: _moves(shifts, bins, rows, np.where(sampled == value, even, 0.0)) for value in (1.0, -1.0)}
            branches = {value: _carry(state, split[value], split[-value]) for value in (1.0, -1.0)}
        else:
            moves = _moves(shifts, bins, rows, even)
            branches = {value: np.where(reached, _carry(state, moves, moves), state)
                        for value, state in branches.items()}
    plus, minus = (branches[value].sum(axis=0).reshape(count, phases, -1) for value in (1.0, -1.0))
    return np.sum(plus + np.conj(minus), axis=0) / CHARACTER_BITS


def distribution(responses, phases, dcd_ps, bins):
    """Distribution of the sampled bit's signed distance from the threshold over 8b/10b data.

    Returns the grid spacing per phase, P(u <= level) on the grid (level - centre bin) *
    spacing, shape (phases, bins), and the bound of the tail left out, per phase. A bit errs
    when u < 0. The ten positions of the sampled bit in its character are equally likely.
    """
    code = stages()
    omega = 2 * np.pi * np.fft.rfftfreq(bins)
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

    # Positions of the sampled bit and phases run side by side in lanes, a few at a time.
    first, weights = _characters(tables, int(reach[0]), phases)
    spans = [_span(int(reach[0]), len(reach), position) for position in range(CHARACTER_BITS)]
    transform = np.zeros((len(phases), len(omega)), dtype=complex)
    for near in np.array_split(np.arange(len(phases)), -(-len(phases) // LANES)):
        together = max(1, LANES // len(near))
        for chosen in np.array_split(np.arange(CHARACTER_BITS), -(-CHARACTER_BITS // together)):
            transform[near] += _transform(code, weights[:, chosen][..., near], first, chosen,
                                          [spans[position] for position in chosen], spacing[near], bins)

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
    """The lowest partial sum of a sampled 1 and the highest of a sampled 0, carried through
    every sub-block for all ten positions of the sampled bit at once.

    A 0's lanes take the cursors turned over, so every lane keeps its lowest sum. A position
    whose characters start later or end earlier sees zero cursors there, which leave its
    lowest sums as they are.
    """
    values = np.repeat([1.0, -1.0], CHARACTER_BITS)
    positions = np.tile(np.arange(CHARACTER_BITS), 2)
    first, weights = _characters(tables, lowest, phases)
    state = np.zeros((2, len(values), len(phases)))  # states, lanes, phases
    for index, character in enumerate(weights):
        for offset, stage in ((0, code.six), (SIX_BITS, code.four)):
            links = stage.links
            width = links.bits.shape[1]
            lanes = values[:, None, None] * character[positions, offset:offset + width]
            sums = links.bits @ lanes.transpose(1, 0, 2).reshape(width, -1)
            sums = sums.reshape(len(links.bits), len(values), len(phases))  # edges, lanes, phases
            if first + index == 0:
                for lane in np.flatnonzero((positions >= offset) & (positions < offset + width)):
                    sums[links.bits[:, positions[lane] - offset] != values[lane], lane] = np.inf
            state = _lowest(state[links.left] + _lowest(sums, links.starts), links.first)
    return state.min(axis=(0, 1))


def _lowest(values, starts):
    """Lowest of each group of rows, the groups starting at starts."""
    ends = [*starts[1:], len(values)]
    return np.stack([values[start:end].min(axis=0) for start, end in zip(starts, ends)])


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


def _score(base, pre, post, dcd_ps, fine):
    responses = base.at_codes(pre, post)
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
    # Every tap carries units at codes (1, 1), so each pair's responses are scaled from these.
    base = link.Responses(params, 1, 1)
    scores = {}
    for pre in range(0, link.PRE_MAX + 1, 3):
        for post in range(0, link.POST_MAX + 1, 4):
            scores[(pre, post)] = _score(base, pre, post, dcd_ps, False)
    pre_best, post_best = best_of(scores)
    for pre in range(max(pre_best - LOCAL_REACH, 0), min(pre_best + LOCAL_REACH, link.PRE_MAX) + 1):
        for post in range(max(post_best - LOCAL_REACH, 0), min(post_best + LOCAL_REACH, link.POST_MAX) + 1):
            if (pre, post) not in scores:
                scores[(pre, post)] = _score(base, pre, post, dcd_ps, False)
    finalists = sorted(scores, key=lambda codes: rank(*scores[codes]), reverse=True)[:FINALISTS]
    fine = {codes: _score(base, *codes, dcd_ps, True) for codes in finalists}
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
