from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings, read_wrdata, rising_crossings

PERIOD = 125e-12
BITS_PER_STREAM = 5
STREAMS = 10


@dataclass
class LoadCheck:
    loads_compared: int
    bits_compared: int
    wrong_bits: int
    enable_setup: float
    enable_hold: float
    smallest_sample: float


def read_run(path, names):
    """Columns of srload.txt; the bench's 2 ps step leaves repeated printed times."""
    return read_wrdata(path, names, merge_repeated_times=True)


def bench_word():
    """word50 of bench/srload.sp: streams 0, 3, 4, 7 and 8 carry 10101, the others 01010."""
    word = np.zeros(STREAMS * BITS_PER_STREAM, dtype=int)
    for stream in range(STREAMS):
        first = 1 if stream in (0, 3, 4, 7, 8) else 0
        for bit in range(BITS_PER_STREAM):
            word[stream + STREAMS * bit] = first ^ (bit % 2)
    return word


def load_edges(time, clock, enable):
    """SR clock rising crossings inside each high pulse of ld, with ld's own setup and hold.

    Each whole pulse of ld must hold exactly one rising clock crossing; that edge loads.
    """
    rises = rising_crossings(time, clock, 0.0)
    enable_rises = rising_crossings(time, enable, 0.0)
    enable_falls = rising_crossings(time, -enable, 0.0)
    edges, setups, holds = [], [], []
    for start in enable_rises:
        later = enable_falls[enable_falls > start]
        if len(later) == 0:
            break
        stop = later[0]
        inside = rises[(rises > start) & (rises < stop)]
        if len(inside) != 1:
            raise WaveformError(f"the ld pulse at {start * 1e9:.3f} ns holds {len(inside)} rising SR clock edges")
        edges.append(inside[0])
        setups.append(inside[0] - start)
        holds.append(stop - inside[0])
    if not edges:
        raise WaveformError("ld never pulses")
    return np.array(edges), np.array(setups), np.array(holds)


def captured_bits(time, even, odd, edges, period=PERIOD):
    """The ten stream bits that each load put into the registers.

    After a load the even register sends streams 0, 2, 4, 6 and 8 on E0 and the odd one
    streams 1, 3, 5, 7 and 9 on O0, one per period; each is read in the middle of its slot.
    Loads whose last slot runs past the waveform are dropped.
    """
    rows, smallest = [], np.inf
    for edge in edges:
        slots = edge + period / 2 + period * np.arange(BITS_PER_STREAM)
        if slots[-1] > time[-1]:
            break
        even_samples = np.interp(slots, time, even)
        odd_samples = np.interp(slots, time, odd)
        row = np.empty(STREAMS, dtype=int)
        row[0::2] = even_samples > 0
        row[1::2] = odd_samples > 0
        rows.append(row)
        smallest = min(smallest, np.min(np.abs(even_samples)), np.min(np.abs(odd_samples)))
    return np.array(rows, dtype=int).reshape(-1, STREAMS), smallest


def stream_index(ck16_edges, tspc_loads, edge_index):
    """Bit position j that every stream takes at a ck16 edge, or None before the first load."""
    earlier = tspc_loads[tspc_loads <= edge_index]
    if len(earlier) == 0:
        return None
    position = edge_index - earlier[-1]
    if position >= BITS_PER_STREAM:
        raise WaveformError(f"ck16 edge {edge_index} comes {position} edges after the last TSPC load")
    return int(position)


def word_row(word, position):
    """The ten stream bits of one stream position of word50."""
    return np.array([word[stream + STREAMS * (position % BITS_PER_STREAM)] for stream in range(STREAMS)])


def intended_positions(edges, c16_tspc, c16_load, ck16_edges, tspc_loads, shift, period=PERIOD):
    """The stream position that each load is meant to take, by the design's load phase.

    The load in cycle n of the load-side divider takes the bit that ck16 launched after the
    rise of c16 in cycle n - 1 of the TSPC-side divider. Both dividers count the same cycles,
    load_shift apart. Loads that fall before the first TSPC load give None.
    """
    count = min(len(c16_tspc), len(c16_load))
    if count < 2:
        raise WaveformError("fewer than two c16 cycles")
    offset = c16_load[:count] - c16_tspc[:count] - shift
    if np.any(np.abs(offset) > 5 * period / 2):
        raise WaveformError("the two HBT dividers do not count the same cycles")
    positions = []
    for edge in edges:
        cycle = np.searchsorted(c16_load, edge) - 1
        if cycle < 1 or cycle - 1 >= len(c16_tspc):
            positions.append(None)
            continue
        launch = np.searchsorted(ck16_edges, c16_tspc[cycle - 1])
        if launch >= len(ck16_edges):
            raise WaveformError("no ck16 edge follows a c16 rise")
        positions.append(stream_index(ck16_edges, tspc_loads, launch))
    return positions


def check_loads(captured, positions, word):
    """Loads, bits and wrong bits over the loads that have an intended position."""
    loads = bits = wrong = 0
    for row, position in zip(captured, positions):
        if position is None:
            continue
        want = word_row(word, position)
        loads += 1
        bits += len(want)
        wrong += int(np.sum(row != want))
    return loads, bits, wrong


def stream_delays(time, ck16, vdd, streams):
    """ck16 rising edge to each converted stream's next crossing, earliest and latest."""
    edges = rising_crossings(time, ck16, vdd / 2)
    delays = []
    for signal in streams:
        cross = crossings(time, signal, 0.0)
        for edge in edges:
            after = cross[(cross > edge) & (cross < edge + 5 * PERIOD)]
            if len(after):
                delays.append(after[0] - edge)
    if not delays:
        raise WaveformError("no converted stream changes after a ck16 edge")
    return float(min(delays)), float(max(delays))


def clock_delay(time, c16, ck16, vdd):
    """c16 rising crossing to the next ck16 rising edge at half supply, the median over the run.

    The first c16 pulse after the divider's reset can come out of cml_to_cmos late, so the
    median stands for the running delay.
    """
    rises = rising_crossings(time, c16, 0.0)
    edges = rising_crossings(time, ck16, vdd / 2)
    delays = [edges[np.searchsorted(edges, rise)] - rise for rise in rises if np.searchsorted(edges, rise) < len(edges)]
    if not delays:
        raise WaveformError("no ck16 edge follows a c16 rise")
    return float(np.median(delays))


def stream_distances(time, edges, streams):
    """Raw distances from each load edge back to the last and on to the next stream crossing."""
    before, after = np.inf, np.inf
    for signal in streams:
        cross = crossings(time, signal, 0.0)
        for edge in edges:
            earlier = cross[cross < edge]
            later = cross[cross > edge]
            if len(earlier) and len(later):
                before = min(before, edge - earlier[-1])
                after = min(after, later[0] - edge)
    if not np.isfinite(before) or not np.isfinite(after):
        raise WaveformError("no load edge has stream crossings on both sides")
    return float(before), float(after)


def measure(columns, vdd, shift, word=None, period=PERIOD):
    """Every figure of one srload run from its wrdata columns."""
    word = bench_word() if word is None else np.asarray(word, dtype=int)
    time = columns["time"]
    edges, enable_setup, enable_hold = load_edges(time, columns["cksr"], columns["ldb"])
    captured, smallest = captured_bits(time, columns["e0"], columns["o0"], edges, period)
    edges = edges[:len(captured)]
    ck16_edges = rising_crossings(time, columns["ck16_level"], vdd / 2)
    tspc_loads = np.nonzero(np.interp(ck16_edges, time, columns["ld320_level"]) > vdd / 2)[0]
    c16_tspc = rising_crossings(time, columns["c16a"], 0.0)
    c16_load = rising_crossings(time, columns["c16b"], 0.0)
    positions = intended_positions(edges, c16_tspc, c16_load, ck16_edges, tspc_loads, shift, period)
    loads, bits, wrong = check_loads(captured, positions, word)
    if loads < BITS_PER_STREAM:
        raise WaveformError(f"only {loads} loads carry the word, at least {BITS_PER_STREAM} are needed")
    streams = [columns[f"cs{index}"] for index in range(STREAMS)]
    return LoadCheck(
        loads_compared=loads,
        bits_compared=bits,
        wrong_bits=wrong,
        enable_setup=float(np.min(enable_setup)),
        enable_hold=float(np.min(enable_hold)),
        smallest_sample=float(smallest),
    ), stream_delays(time, columns["ck16_level"], vdd, streams), stream_distances(time, edges, streams)
