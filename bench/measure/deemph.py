import math
import os
from pathlib import Path

import numpy as np

from .soa import count_warnings
from .waveform import WaveformError, read_wrdata

UNIT_INTERVAL = 62.5e-12
STOP_TIME = 1.25e-9
CODES = range(45)
FIRST_BIT_CODES = (0, 44)
SETTLED_UNITS = 3.0
SETTLED_GUARD = 0.5

# Sweep of held levels, as bench/driver.sp steps vcode
HOLD = 4e-9
SETTLE_WINDOW = 1e-9
SETTLE_TOLERANCE = 0.25e-3  # V over the last SETTLE_WINDOW of a hold
SWEEP_FILES = {"transition": "deemph_sweep_transition.txt", "settled": "deemph_sweep_settled.txt"}
TIE_LIMIT_PCT = 1.0
STAT_FILE = "ngspice_stat.txt"


class MeasureError(Exception):
    pass


def waveform_name(code):
    return f"deemph_{code}.txt"


def read_waveform(path, stop=STOP_TIME):
    try:
        columns = read_wrdata(path, ["differential"])
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    time, voltage = columns["time"], columns["differential"]
    if len(time) < 10:
        raise MeasureError(f"{Path(path).name} holds {len(time)} samples")
    if time[-1] < stop * 0.999:
        raise MeasureError(f"{Path(path).name} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    return time, voltage


# FIRST BIT AFTER AN EDGE

def crossings(time, voltage, hysteresis=0.1):
    """Zero crossings of the differential waveform, each as (time, +1 rising or -1 falling).

    A crossing counts once the waveform reaches the hysteresis share of its peak on the far side, so
    pad ringing that dips through zero inside a run is not taken for an edge.
    """
    threshold = hysteresis * float(np.max(np.abs(voltage)))
    found = []
    state = 0
    pending = {1: None, -1: None}
    for index in range(1, len(voltage)):
        before, after = voltage[index - 1], voltage[index]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            direction = 1 if after > before else -1
            pending[direction] = time[index - 1] + share * (time[index] - time[index - 1])
        level = 1 if after > threshold else -1 if after < -threshold else 0
        if level and level != state:
            if state and pending[level] is not None:
                found.append((pending[level], level))
            state = level
    return found


def window_mean(time, voltage, start, stop):
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, voltage)))


def swings(time, voltage):
    """Transition and settled differential swings of a record whose post tap lags main by one UI.

    The transition bit is averaged over the middle half of the unit interval that its zero crossing
    starts. The settled level is averaged over the three unit intervals that end half a unit
    interval before the next crossing.
    """
    edges = crossings(time, voltage)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} crossings, the record needs three")
    transition = {1: [], -1: []}
    settled = {1: [], -1: []}
    for (start, direction), (following, next_direction) in zip(edges, edges[1:]):
        if next_direction == direction:
            raise MeasureError("crossings do not alternate")
        if following - start < (SETTLED_UNITS + SETTLED_GUARD + 1) * UNIT_INTERVAL:
            raise MeasureError(f"run of {(following - start) * 1e12:.1f} ps is too short to settle")
        transition[direction].append(window_mean(time, voltage, start + 0.25 * UNIT_INTERVAL,
                                                 start + 0.75 * UNIT_INTERVAL))
        settled_stop = following - SETTLED_GUARD * UNIT_INTERVAL
        settled[direction].append(window_mean(time, voltage, settled_stop - SETTLED_UNITS * UNIT_INTERVAL,
                                              settled_stop))
    if not transition[1] or not transition[-1]:
        raise MeasureError("the record needs a rising and a falling run")
    transition_swing = np.mean(transition[1]) - np.mean(transition[-1])
    settled_swing = np.mean(settled[1]) - np.mean(settled[-1])
    if settled_swing <= 0 or transition_swing <= 0:
        raise MeasureError("swing is not positive")
    return float(transition_swing), float(settled_swing)


def deemphasis_db(time, voltage):
    transition_swing, settled_swing = swings(time, voltage)
    return 20 * math.log10(transition_swing / settled_swing)


def first_bit(folder, codes=FIRST_BIT_CODES):
    """De-emphasis and settled swing of each code from its first bit after an edge, package ringing included."""
    results = {}
    for code in codes:
        record = read_waveform(Path(folder) / waveform_name(code))
        transition_swing, settled_swing = swings(*record)
        results[code] = (20 * math.log10(transition_swing / settled_swing), settled_swing)
    return results


# HELD LEVELS OF EVERY CODE

def held_levels(time, voltage, codes=CODES, hold=HOLD, name="sweep"):
    """Level at the end of each code's hold, which must have stopped moving over its last SETTLE_WINDOW."""
    ends = (np.array(codes, dtype=float) + 1) * hold
    if time[0] > 0 or time[-1] < ends[-1] * (1 - 1e-9):
        raise MeasureError(f"the {name} record covers {time[0]:.4g} to {time[-1]:.4g} s, not the "
                           f"{len(ends)} holds to {ends[-1]:.4g} s")
    levels = np.interp(ends, time, voltage)
    earlier = np.interp(ends - SETTLE_WINDOW, time, voltage)
    for code, level, before in zip(codes, levels, earlier):
        if abs(level - before) > SETTLE_TOLERANCE:
            raise MeasureError(f"the {name} level of code {code} moved {(level - before) * 1e3:.3f} mV "
                               f"in the last {SETTLE_WINDOW * 1e9:g} ns of its hold")
        if level <= 0:
            raise MeasureError(f"the {name} level of code {code} is {level * 1e3:.3f} mV, not positive")
    return levels


def held_sweep(folder, codes=CODES):
    """Transition and settled levels of every code, each from its own sweep."""
    levels = {}
    for name, file in SWEEP_FILES.items():
        try:
            columns = read_wrdata(Path(folder) / file, ["differential"])
        except WaveformError as error:
            raise MeasureError(str(error)) from None
        levels[name] = held_levels(columns["time"], columns["differential"], codes, name=name)
    return levels["transition"], levels["settled"]


def held_deemphasis(transition, settled):
    return [20 * math.log10(high / low) for high, low in zip(transition, settled)]


def tie_pct(first_bit_results, settled, codes=FIRST_BIT_CODES):
    """Largest difference, in percent, between a transient's settled swing and twice the sweep's settled level."""
    worst = 0.0
    for code in codes:
        transient = first_bit_results[code][1]
        difference = 100 * (transient / (2 * settled[code]) - 1)
        if abs(difference) > abs(worst):
            worst = difference
    if abs(worst) > TIE_LIMIT_PCT:
        raise MeasureError(f"the transient's settled swing differs by {worst:.3f}% from the sweep's, "
                           f"more than {TIE_LIMIT_PCT:g}%")
    return worst


def largest_step(values):
    if len(values) < 2:
        raise MeasureError("a step needs two codes")
    return max(abs(later - earlier) for earlier, later in zip(values, values[1:]))


def reversals(values):
    return sum(1 for earlier, later in zip(values, values[1:]) if later < earlier)


# LOG AND CPU

def soa_warnings(log):
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log.name} is missing")
    try:
        return count_warnings(log.read_text(errors="replace"))
    except ValueError as error:
        raise MeasureError(str(error)) from None


def ngspice_cpu_s(path):
    """User and system time of ngspice from the copy of its /proc stat line that the deck leaves."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path.name}: {error}") from None
    if "(ngspice" not in text or ")" not in text:
        raise MeasureError(f"{path.name} is not the stat line of ngspice")
    fields = text.rsplit(")", 1)[1].split()
    try:
        user, system = int(fields[11]), int(fields[12])
    except (IndexError, ValueError):
        raise MeasureError(f"{path.name} has no CPU times") from None
    return (user + system) / os.sysconf("SC_CLK_TCK")


def figures(folder, log):
    folder = Path(folder)
    transition, settled = held_sweep(folder)
    held = held_deemphasis(transition, settled)
    edge = first_bit(folder)
    return {
        "deemph_max_db": max(held),
        "deemph_step_db": largest_step(held),
        "deemph_zero_db": abs(held[0]),
        "deemph_reversals": reversals(held),
        "deemph_first_bit_zero_db": edge[0][0],
        "deemph_first_bit_max_db": max(value for value, _ in edge.values()),
        "deemph_tie_pct": tie_pct(edge, settled),
        "soa_warnings": soa_warnings(log),
        "ngspice_cpu_s": ngspice_cpu_s(folder / STAT_FILE),
    }
