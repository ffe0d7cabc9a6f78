import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure.deemph import MeasureError as CpuError, ngspice_cpu_s  # noqa: E402
from bench.measure.settling import running_mean  # noqa: E402
from bench.measure.ui_mismatch import ui_mismatch_ps  # noqa: E402
from bench.measure.waveform import WaveformError, read_wrdata  # noqa: E402

PERIOD = 125e-12
TOLERANCE_PS = 0.1
SETTLE_FILE = "detector_settle.txt"
RIPPLE_WINDOW = 1e-9
TAP_FILES = {"zero": "detector_tap_zero.txt", "plus": "detector_tap_plus.txt", "minus": "detector_tap_minus.txt"}
TAP_START = 1e-9
STAT_FILE = "ngspice_stat.txt"


class MeasureError(ValueError):
    pass


def step_edge(time, programmed):
    """Time and size in ps of the one step of the programmed mismatch."""
    before, after = programmed[0], programmed[-1]
    size = after - before
    if abs(size) < 1.0:
        raise MeasureError("the programmed mismatch does not step")
    moved = np.nonzero(np.abs(programmed - before) > abs(size) / 2)[0]
    edge = time[moved[0]]
    if np.any(np.abs(programmed[moved[0]:] - after) > abs(size) / 100):
        raise MeasureError("the programmed mismatch steps more than once")
    return edge, size


def ripple(time, signal, period=PERIOD, window=RIPPLE_WINDOW):
    """Peak to peak about the one-period running mean over the last window of the record."""
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 20 or time[-1] - time[0] < window + period:
        raise MeasureError("the record holds too few points for the ripple window")
    rest = signal - running_mean(time, signal, period)
    return float(rest[inside].max() - rest[inside].min())


def settling(time, difference, programmed, period=PERIOD, tolerance_ps=TOLERANCE_PS):
    """Gain, settling time after the step and ripple of the averaged difference.

    The difference is averaged over one clock period. Its value before the step is taken at the
    step, its final value at the end of the record, and the gain is their difference over the
    step. The band is tolerance_ps of mismatch at that gain. The average must already hold the
    band over the nanosecond before the step, and must not leave it in the last quarter of the
    record after the step.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    programmed = np.asarray(programmed, dtype=float)
    if time.shape != difference.shape or time.shape != programmed.shape or len(time) < 10:
        raise MeasureError("time, difference and programmed mismatch differ in length")
    edge, size = step_edge(time, programmed)
    if edge - time[0] < 1e-9 + period or time[-1] - edge < 4 * period:
        raise MeasureError("the step lies too close to an end of the record")

    smooth = running_mean(time, difference, period)
    start = float(np.interp(edge, time, smooth))
    final = float(smooth[-1])
    gain = (final - start) / size
    if gain == 0:
        raise MeasureError("the averaged difference does not move with the step")
    band = tolerance_ps * abs(gain)

    ahead = (time >= edge - 1e-9) & (time <= edge)
    if np.any(np.abs(smooth[ahead] - start) > band):
        raise MeasureError("the average had not settled before the step")

    after = time >= edge
    outside = np.nonzero(after & (np.abs(smooth - final) > band))[0]
    settle = 0.0
    if len(outside):
        last = outside[-1]
        if time[last] >= time[-1] - (time[-1] - edge) / 4:
            raise MeasureError("the average has not settled before the end of the record")
        settle = time[last + 1] - edge
    return {
        "gain_mv_per_ps": gain * 1e3,
        "settle_ns": settle * 1e9,
        "ripple_mv": ripple(time, difference, period) * 1e3,
    }


def crossing_shifts(taps, start=TAP_START):
    """How far each level offset moves the tap's high less low time at its zero crossings, in ps.

    taps maps zero, plus and minus to (time, tap difference). The shift of plus and of minus is
    each one's high less low time less that of zero, over whole periods from start on. A level
    offset lengthens the half on its own side, so the two shifts must have opposite signs.
    """
    try:
        lengths = {name: ui_mismatch_ps(*taps[name], start) for name in ("zero", "plus", "minus")}
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the tap crossings: {error}") from error
    plus = lengths["plus"] - lengths["zero"]
    minus = lengths["minus"] - lengths["zero"]
    if not plus * minus < 0:
        raise MeasureError(f"the level offsets moved the tap's crossings by {plus:.3f} and {minus:.3f} ps, "
                           f"not in opposite directions")
    return {"crossing_shift_plus_ps": plus, "crossing_shift_minus_ps": minus,
            "level_offset_crossings_ps": max(abs(plus), abs(minus))}


def figures(folder):
    folder = Path(folder)
    try:
        columns = read_wrdata(folder / SETTLE_FILE, ["difference", "v(stepmark)"], merge_repeated_times=True)
        taps = {}
        for name, file in TAP_FILES.items():
            tap = read_wrdata(folder / file, ["tap"], merge_repeated_times=True)
            taps[name] = (tap["time"], tap["tap"])
    except WaveformError as error:
        raise MeasureError(str(error)) from error
    results = settling(columns["time"], columns["difference"], columns["v(stepmark)"])
    results.update(crossing_shifts(taps))
    return results


def cpu_s(folder):
    """CPU time of ngspice and of this script."""
    try:
        ngspice = ngspice_cpu_s(Path(folder) / STAT_FILE)
    except CpuError as error:
        raise MeasureError(str(error)) from error
    own = resource.getrusage(resource.RUSAGE_SELF)
    return {"ngspice_cpu_s": ngspice, "cpu_s": ngspice + own.ru_utime + own.ru_stime}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(folder)
        results.update(cpu_s(folder))
    except MeasureError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
