#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from bench.measure.waveform import WaveformError, read_wrdata  # noqa: E402

MINIMUM_UNITS = 8


def edges(time, diff):
    """Interpolated zero crossings of diff as (times, directions), +1 rising and -1 falling."""
    above = diff >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = -diff[index] / (diff[index + 1] - diff[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def ui_mismatch_ps(time, diff, start, stop=None):
    """Mean length of the UIs that begin at a rising crossing less that of those that begin at a falling one, in ps.

    Only UIs that begin and end between start and stop count. A UI more than half a UI away from
    the mean means a missing or extra crossing, and is an error rather than a figure.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or len(time) < 2:
        raise ValueError("the time axis and the signal must be one-dimensional and of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))):
        raise ValueError("the record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time axis does not rise")
    stop = time[-1] if stop is None else stop
    if not stop > start:
        raise ValueError(f"the window from {start:g} s to {stop:g} s is empty")

    times, directions = edges(time, diff)
    keep = (times >= start) & (times <= stop)
    times, directions = times[keep], directions[keep]
    lengths = np.diff(times)
    if len(lengths) < MINIMUM_UNITS:
        raise ValueError(f"{len(lengths)} complete UIs between {start:g} s and {stop:g} s, at least {MINIMUM_UNITS} needed")

    mean = lengths.mean()
    strays = np.nonzero(np.abs(lengths - mean) > 0.5 * mean)[0]
    if len(strays):
        raise ValueError(f"a UI of {lengths[strays[0]] * 1e12:.2f} ps at {times[strays[0]]:.6g} s against a mean of "
                         f"{mean * 1e12:.2f} ps, so a crossing is missing or extra")

    rising = lengths[directions[:-1] > 0]
    falling = lengths[directions[:-1] < 0]
    return float(rising.mean() - falling.mean()) * 1e12


def main():
    parser = argparse.ArgumentParser(description="Even against odd UI of a differential waveform")
    parser.add_argument("wrdata", type=Path, help="two-column wrdata file: time and differential voltage")
    parser.add_argument("--start", type=float, required=True, help="start of the window in seconds")
    parser.add_argument("--stop", type=float, default=None, help="end of the window in seconds, the record's end if left out")
    parser.add_argument("--name", default=None, help="prefix of the printed figures")
    arguments = parser.parse_args()

    try:
        with open(arguments.wrdata) as handle:
            header = handle.readline().split()
        if len(header) != 2:
            raise WaveformError(f"{arguments.wrdata} has {len(header)} columns, two expected")
        columns = read_wrdata(arguments.wrdata, [header[1]], merge_repeated_times=True)
        value = ui_mismatch_ps(columns["time"], columns[header[1]], arguments.start, arguments.stop)
    except (OSError, ValueError) as error:
        print(f"ui_mismatch: {error}", file=sys.stderr)
        return 1

    prefix = f"{arguments.name}." if arguments.name else ""
    print(f"{prefix}ui_mismatch_ps = {abs(value):.4f}")
    print(f"{prefix}ui_signed_ps = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
