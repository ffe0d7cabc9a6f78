import re
from dataclasses import dataclass

import numpy as np

LINE = re.compile(
    r"^code (\d+) high_ps (\S+) low_ps (\S+) ui_mismatch_ps (\S+) settle_ps (\S+)\s*$"
)


@dataclass
class DacFigures:
    codes: int
    monotonic: bool
    falling_steps: int
    low_end: float
    high_end: float
    centre: float
    largest_step: float
    largest_step_code: int
    smallest_step: float
    largest_settle: float


def read_codes(log_text):
    """Code and even/odd mismatch (ps) of each line that bench/clockpath.sp prints."""
    codes, mismatch, settle = [], [], []
    for line in log_text.splitlines():
        if not line.startswith("code ") or "after reset" in line:
            continue
        found = LINE.match(line.strip())
        if found is None:
            raise ValueError(f"unreadable code line: {line.strip()}")
        values = [float(found.group(index)) for index in (2, 3, 4, 5)]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"code line with a value that is not a number: {line.strip()}")
        codes.append(int(found.group(1)))
        mismatch.append(values[2])
        settle.append(values[3])
    if not codes:
        raise ValueError("the log holds no code lines")
    return np.array(codes), np.array(mismatch), np.array(settle)


def sweep_figures(codes, mismatch, settle):
    """Monotonicity, end points and steps of a sweep over every code from 0 to 255."""
    order = np.argsort(codes)
    codes, mismatch, settle = codes[order], mismatch[order], settle[order]
    if not np.array_equal(codes, np.arange(256)):
        raise ValueError("the sweep must hold every code from 0 to 255 once")
    steps = np.diff(mismatch)
    worst = int(np.argmax(np.abs(steps)))
    return DacFigures(
        codes=len(codes),
        monotonic=bool(np.all(steps > 0)),
        falling_steps=int(np.sum(steps <= 0)),
        low_end=float(mismatch[0]),
        high_end=float(mismatch[-1]),
        centre=float(mismatch[128]),
        largest_step=float(steps[worst]),
        largest_step_code=int(codes[worst + 1]),
        smallest_step=float(np.min(steps)),
        largest_settle=float(np.max(np.abs(settle))),
    )


@dataclass
class EndFigures:
    low_end: float
    centre: float
    high_end: float
    reach: float
    largest_settle: float


def end_figures(codes, mismatch, settle):
    """Codes 0, 128 and 255 of an end-point run; reach is the smaller of the two ends' distance from zero."""
    found = {}
    for code, value, late in zip(codes, mismatch, settle):
        if code in found:
            raise ValueError(f"code {code} appears twice")
        found[int(code)] = (float(value), float(late))
    if sorted(found) != [0, 128, 255]:
        raise ValueError(f"an end-point run holds codes 0, 128 and 255, not {sorted(found)}")
    low, centre, high = (found[code][0] for code in (0, 128, 255))
    return EndFigures(
        low_end=low,
        centre=centre,
        high_end=high,
        reach=min(-low, high),
        largest_settle=max(abs(found[code][1]) for code in found),
    )
