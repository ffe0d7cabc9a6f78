import numpy as np

from model import tail

UI = 62.5
STEP = 0.5


def settled(time, values):
    """A tail law that adds nothing: the pulse has settled by the run's end."""
    return {"origin_ps": float(time[0]) - UI, "end_ps": float(time[-1]), "amplitude": 0.0, "exponent": 1.5,
            "cutoff_ps": 1e12, "final": tail.step_at_end(time, np.asarray(values, dtype=float), UI)}


def params_from(main, pre=None, post=None, lead=100.0, units=128):
    zero = np.zeros_like(main)
    pulses = {"main": main, "pre": zero if pre is None else pre, "post": zero if post is None else post}
    time = -lead + STEP * np.arange(len(main))
    return {
        "ui_ps": UI,
        "load_to_pad_ui": 18.0,
        "pulse": {"step_ps": STEP, "start_ps": -lead, "units": {"main": units, "pre": 1, "post": 1},
                  **{tap: list(values) for tap, values in pulses.items()},
                  "tail": {tap: settled(time, values) for tap, values in pulses.items()}},
    }
