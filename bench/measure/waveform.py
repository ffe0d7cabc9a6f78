import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names, merge_repeated_times=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    After some breakpoints ngspice takes steps near 1e-20 s, which ten digits print as one time.
    merge_repeated_times keeps the last row of such a group; a time that falls is still an error.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveformError(f"{path} is empty")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise WaveformError(f"{path} has rows of the wrong width")
    if merge_repeated_times:
        kept = []
        for row in rows:
            if kept and row[0] == kept[-1][0]:
                kept[-1] = row
            else:
                kept.append(row)
        rows = kept
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds nan or inf")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    columns["time"] = table[:, 0]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path} has a time axis that does not rise")
    return {name: columns[name.lower()] for name in ["time", *names]}


def rising_crossings(time, signal, level):
    """Interpolated times at which signal rises through level."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, signal, level=0.0):
    """Interpolated times of every crossing of level, either way."""
    sign = signal >= level
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
