import numpy as np

from .waveform import WaveformError


def settled_time(time, signal, band=0.1, tail=1 / 3):
    """First time after which the signal stays within a band about its final level.

    The final level is the median over the last share of the record given by tail, and the band
    is a share of that level, so the signal must be positive there.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise WaveformError("the waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(signal)):
        raise WaveformError("the waveform holds nan or inf")
    final = float(np.median(signal[time >= time[-1] - tail * (time[-1] - time[0])]))
    if final <= 0:
        raise WaveformError(f"the final level is {final:.4g}, not positive")
    outside = np.abs(signal - final) > band * final
    if outside[-1]:
        raise WaveformError("the signal is still outside its band at the end of the record")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])
