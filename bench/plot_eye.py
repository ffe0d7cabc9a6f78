#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import lane  # noqa: E402
from bench.measure import eye  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py LANE_RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    run = lane.read_run(folder)
    fast, _, edges, words = lane.prbs_run(folder, run["vdd"])
    result = eye.measure(
        fast["time"], fast["rx"], words.reshape(-1), edges[0], lane.UI, lane.FAR_DELAYS, min_bits=lane.PRBS7_PERIOD
    )

    start = edges[0] + result.delay + (result.first_bit - 1) * lane.UI
    stop = start + lane.UI * (result.bits_compared - 2)
    grid = np.arange(start, stop, 0.5e-12)
    values = np.interp(grid, fast["time"], fast["rx"]) * 1e3
    phase = ((grid - start) % (2 * lane.UI)) * 1e12
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=72)
    for piece_phase, piece_value in zip(np.split(phase, breaks), np.split(values, breaks)):
        axes.plot(piece_phase, piece_value, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time (ps), two UI")
    axes.set_ylabel("receiver pins (mV differential)")
    axes.set_title(
        f"Far-end eye, transistor lane at {run['corner']}: {result.height * 1e3:.0f} mVppd, "
        f"{result.width_ui:.2f} UI, {result.bits_compared} bits",
        fontsize=8,
    )
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
