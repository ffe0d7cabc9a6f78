import numpy as np

from bench.measure.waveform import WaveformError


def running_mean(time, signal, window):
    """Mean of signal over the window that ends at each time point, trapezoidal, on the given grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if window <= 0:
        return signal.copy()
    area = np.concatenate([[0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))])
    start = np.clip(time - window, time[0], None)
    start_area = np.interp(start, time, area)
    span = time - start
    mean = signal.copy()
    inside = span > 0
    mean[inside] = (area[inside] - start_area[inside]) / span[inside]
    return mean


def settle_time(time, signal, start, tolerance, window=0.0):
    """Time after start from which the signal, averaged over window, stays within tolerance of its final value.

    The final value is the mean over the last window of the record (its last point if window is 0).
    A record that leaves the band in its last quarter after start, or in its last window, has not
    settled and fails.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise WaveformError("settling needs a time axis and a signal of the same length")
    if not np.all(np.isfinite(signal)):
        raise WaveformError("the signal holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("the time axis does not rise")
    if not time[0] <= start < time[-1] - window:
        raise WaveformError("the reference time lies outside the record")
    smooth = running_mean(time, signal, window)
    final = smooth[-1]
    if final == 0:
        raise WaveformError("the final value is zero, so no relative band exists")
    outside = np.abs(smooth / final - 1.0) > tolerance
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    if time[last] >= time[-1] - max(window, (time[-1] - start) / 4):
        raise WaveformError("the signal has not settled before the end of the record")
    return time[last + 1] - start
