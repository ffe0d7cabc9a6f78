#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import gamma, gammaincc

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FIT_PS = 1500.0  # last part of the run that the power law is fitted to
FIT_START_UI = 40.0  # the fitted part starts at least this long after the main peak
FIT_SCATTER = 0.05  # rms of the log residual above which the run's end is not a power law
EXPONENT_RANGE = (1.05, 4.0)
CUTOFF_RANGE_PS = (100.0, 1e12)


class TailError(ValueError):
    pass


# LAW
# Beyond the run's end each tap's pulse is
#     h(t) = amplitude * ((t - origin) / ui) ** -exponent * exp(-(t - end) / cutoff)
# with t from the slot start and origin at the main cursor's peak. The exponent and amplitude
# are fitted to the run's last part, and the cutoff is set so that the pulse's sum beyond the
# run takes the step to its final value.

def _upper_gamma(s, z):
    """Upper incomplete gamma function for any real s, z > 0."""
    z = np.asarray(z, dtype=float)
    if s > 0:
        return gamma(s) * gammaincc(s, z)
    return (_upper_gamma(s + 1, z) - z ** s * np.exp(-z)) / s


def pulse(law, t, ui):
    t = np.asarray(t, dtype=float)
    k = (t - law["origin_ps"]) / ui
    return law["amplitude"] * k ** -law["exponent"] * np.exp(-(t - law["end_ps"]) / law["cutoff_ps"])


def remaining(law, t, ui):
    """Sum of the law's pulse at t + ui, t + 2 ui and on, which the step still has to rise at t.

    The sum is taken as the integral from half a UI on, divided by the UI, which is within
    1e-4 of the sum for the slowly falling tails it is used for.
    """
    if law["amplitude"] == 0:
        return np.zeros_like(np.asarray(t, dtype=float))
    p = law["exponent"]
    cutoff = law["cutoff_ps"]
    x = np.asarray(t, dtype=float) + ui / 2 - law["origin_ps"]
    if np.any(x <= 0):
        raise TailError("the tail law is read before its origin")
    scale = law["amplitude"] * ui ** p * math.exp((law["end_ps"] - law["origin_ps"]) / cutoff) * cutoff ** (1 - p)
    return scale * _upper_gamma(1 - p, x / cutoff) / ui


# FIT

def step_at_end(time_ps, values, ui):
    """The step at the run's last sample: the pulse summed at whole UI back from there."""
    delays = ui * np.arange(int((time_ps[-1] - time_ps[0]) / ui) + 1)
    return float(np.sum(np.interp(time_ps[-1] - delays, time_ps, values, left=0.0)))


def fit(time_ps, pulse_values, final, origin_ps, ui):
    """The tail law of one tap's pulse, anchored on the step's final value.

    time_ps is the run's grid from the slot start and final the step's settled value. The step
    at the run's end is the pulse summed at whole UI back from there.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    values = np.asarray(pulse_values, dtype=float)
    if time_ps.ndim != 1 or time_ps.shape != values.shape or len(time_ps) < 2:
        raise TailError("the pulse and its time grid must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time_ps)) and np.all(np.isfinite(values)) and math.isfinite(final)):
        raise TailError("the pulse, its time grid or its final value is not finite")
    if np.any(np.diff(time_ps) <= 0):
        raise TailError("the pulse's time grid does not rise")
    end = float(time_ps[-1])
    start = end - FIT_PS
    if start - origin_ps < FIT_START_UI * ui or time_ps[0] > start:
        raise TailError(f"the run ends {(end - origin_ps) / ui:.1f} UI after the main peak, too soon for "
                        f"a {FIT_PS:g} ps fit from {FIT_START_UI:g} UI on")

    window = time_ps >= start
    part = values[window]
    sign = float(np.sign(part[-1]))
    if sign == 0 or np.any(np.sign(part) != sign):
        raise TailError("the pulse changes sign in the run's last part")
    k = (time_ps[window] - origin_ps) / ui
    slope, intercept = np.polyfit(np.log(k), np.log(sign * part), 1)
    scatter = float(np.sqrt(np.mean((np.log(sign * part) - (intercept + slope * np.log(k))) ** 2)))
    if scatter > FIT_SCATTER:
        raise TailError(f"the run's last part scatters by {scatter:.3f} in log about a power law")
    exponent = -float(slope)
    if not EXPONENT_RANGE[0] <= exponent <= EXPONENT_RANGE[1]:
        raise TailError(f"the run's last part falls as k^-{exponent:.3f}, outside k^-{EXPONENT_RANGE[0]:g} "
                        f"to k^-{EXPONENT_RANGE[1]:g}")

    step_end = step_at_end(time_ps, values, ui)
    missing = final - step_end
    law = {"origin_ps": float(origin_ps), "end_ps": end, "amplitude": sign * math.exp(intercept),
           "exponent": exponent, "cutoff_ps": CUTOFF_RANGE_PS[1], "final": float(final)}
    if missing * sign <= 0:
        raise TailError(f"the step ends the run at {step_end:.6g} V, already at or past its final value {final:.6g} V")
    upper = float(remaining(law, end, ui))
    if abs(missing) >= abs(upper):
        raise TailError(f"the step has {missing:.6g} V to go, more than the power law's {upper:.6g} V")

    def excess(log_cutoff):
        return float(remaining(dict(law, cutoff_ps=math.exp(log_cutoff)), end, ui)) - missing

    low, high = (math.log(value) for value in CUTOFF_RANGE_PS)
    if excess(low) * excess(high) > 0:
        raise TailError("no cutoff takes the tail law to the step's final value")
    law["cutoff_ps"] = math.exp(brentq(excess, low, high, xtol=1e-10))
    law["fit_scatter"] = scatter
    law["step_end"] = step_end
    return law


def check(law, names=("origin_ps", "end_ps", "amplitude", "exponent", "cutoff_ps", "final")):
    """Raise TailError unless law holds every figure of a tail law, each finite."""
    if not isinstance(law, dict):
        raise TailError("the tail law is not a table of figures")
    for name in names:
        value = law.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TailError(f"the tail law's {name} is {value!r}, not a finite number")
    if law["amplitude"] != 0 and (law["exponent"] <= 1 or law["cutoff_ps"] <= 0 or law["end_ps"] <= law["origin_ps"]):
        raise TailError("the tail law needs an exponent above 1, a positive cutoff and an end after its origin")


# CHANNEL CHECK

def channel_remaining(frequency_step=1e6, frequency_max=40e9):
    """Time (ps from the line's input edge) and the share of the fitted channel's step still to come.

    The fitted channel has settled to 1e-5 of its step by 0.5 us, so a 1 MHz grid, whose
    transform repeats every 1 us, gives the same shares as 200 kHz to 1e-8 over the first 10 ns.
    """
    from model import channel

    vf = channel.fit(channel.line_network(channel.SKIN, channel.fit_frequencies(), delay_removed=True))
    f = np.arange(0.0, frequency_max + frequency_step / 2, frequency_step)
    response = channel.model_sdd21(vf, f)
    count = 2 * (len(f) - 1)
    step = np.cumsum(np.fft.irfft(response, n=count))
    time_ps = np.arange(count) / (count * frequency_step) * 1e12
    return time_ps, 1.0 - step / response[0].real


def half_time(time_ps, rising):
    """Time at which a rising step first reaches half its final value, interpolated."""
    level = 0.5 * rising[-1]
    index = int(np.argmax(rising >= level))
    if index == 0 or rising[index] < level:
        raise TailError("the step never rises through half its final value")
    return float(time_ps[index - 1] + (level - rising[index - 1]) / (rising[index] - rising[index - 1])
                 * (time_ps[index] - time_ps[index - 1]))


def share_at_end(time_ps, main_pulse, ui, reference_time_ps, reference_remaining):
    """The fitted channel's share still to come at the run's end, with the channel's step laid on the main tap's.

    The two steps are lined up where each reaches half its final value.
    """
    delays = ui * np.arange(int((time_ps[-1] - time_ps[0]) / ui) + 1)
    main_step = sum(np.interp(time_ps - delay, time_ps, main_pulse, left=0.0) for delay in delays)
    offset = half_time(time_ps, main_step) - half_time(reference_time_ps, 1.0 - reference_remaining)
    share = float(np.interp(time_ps[-1] - offset, reference_time_ps, reference_remaining))
    if not 0 < share < 0.5:
        raise TailError(f"the fitted channel has {share:.4f} of its step to come at the run's end")
    return share, offset


def compare(law, ui, reference_time_ps, reference_remaining, offset_ps, horizon_ps):
    """Largest difference between the law's step and the reference's beyond the run, as a share of the final value.

    The reference is the channel's share still to come, moved by offset_ps onto the run's time
    and scaled to what the step has to go at the run's end, so only the shape is compared.
    """
    end = law["end_ps"]
    missing = law["final"] - law["step_end"]
    times = end + np.concatenate([np.arange(0.0, 20000.0, 10.0), np.geomspace(20000.0, horizon_ps - end, 400)])
    share = np.interp(times - offset_ps, reference_time_ps, reference_remaining)
    at_end = float(np.interp(end - offset_ps, reference_time_ps, reference_remaining))
    if at_end <= 0:
        raise TailError("the reference has settled by the run's end")
    difference = remaining(law, times, ui) - missing * share / at_end
    return float(np.max(np.abs(difference)) / abs(law["final"])), at_end


def main():
    parser = argparse.ArgumentParser(description="tail laws of the model parameters against the fitted channel")
    parser.add_argument("params", nargs="+", type=Path)
    parser.add_argument("--horizon-ps", type=float, default=3e6)
    arguments = parser.parse_args()

    reference_time, reference = channel_remaining(200e3)
    print("corner tap exponent cutoff_ns missing_pct operating_point_gap_pct worst_pct")
    worst = 0.0
    for path in arguments.params:
        params = json.loads(path.read_text())
        pulse_section = params["pulse"]
        ui = float(params["ui_ps"])
        time_ps = pulse_section["start_ps"] + pulse_section["step_ps"] * np.arange(len(pulse_section["main"]))
        _, offset = share_at_end(time_ps, np.asarray(pulse_section["main"], dtype=float), ui,
                                 reference_time, reference)
        for tap in ("main", "pre", "post"):
            law = pulse_section["tail"][tap]
            check(law)
            share, _ = compare(law, ui, reference_time, reference, offset, arguments.horizon_ps)
            worst = max(worst, share)
            missing = (law["final"] - law["step_end"]) / law["final"]
            gap = (law["operating_point"] - law["final"]) / law["final"]
            print(f"{params['corner']} {tap} {law['exponent']:.3f} {law['cutoff_ps'] / 1e3:.1f} {100 * missing:.2f} "
                  f"{100 * gap:.2f} {100 * share:.3f}")
    print(f"worst_pct = {100 * worst:.3f}")


if __name__ == "__main__":
    main()
