#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import detector as detector_measure  # noqa: E402
from bench.measure.netlist import folded_cells  # noqa: E402
from model import tail  # noqa: E402
from tools import prepare_run  # noqa: E402

CLOCK_DECK = ROOT / "bench" / "model_clockpath.sp"
DRIVER_DECK = ROOT / "bench" / "model_driver.sp"
DETECTOR_DECK = ROOT / "bench" / "detector.sp"
PARAMS = ROOT / "model" / "params"
COMMAND = "make model-params"

PERIOD_PS = 125.0
UI_PS = 62.5
DAC_CODES = (0, 64, 192, 255)
DUTY_CODES = {0.45: 192, 0.55: 64}  # near where each duty's searches end
REFERENCE_CODES = {"pre": 8, "post": 22}
UNITS = 128
SOURCE_SWING = 0.25  # the latch outputs that drive the output muxes
SLOT_START_PS = 212.5  # tstart plus half the 25 ps ramp of bench/model_driver.sp
MUX_BLOCK = ROOT / "spice" / "mux_block.sp"
OUTPUT_STAGES = ("mux_clockside", "mux_main", "mux_tap")
LEAD_PS = 400.0  # pulse kept from this long before the main cursor's peak

# The pulses are kept to 9.3 ns into the run, where the tail law takes over. The reflection from
# the far end reaches the pads at 9.7 ns, and at slow the receiver's pulse bends from 9.4 ns.
KEEP_END_PS = 9300.0

# Every npn13G2 has a thermal time constant of rth times cth, 4.9 to 5.5 ns for Nx = 1 to 10.
# A 16 ns run at code 0 (typ) drifted along an exponential of 6.0 ns once the bias line had
# settled, so each case is carried to its settled value along a 6 ns exponential from two windows.
THERMAL_TAU_NS = 6.0

# One clock-path run steps the code and the bench duty through the cases in this order. Each
# case settles for some periods after its step and is then read in two windows of two periods.
# The first case waits longest: the bias line settles for about 1 ns after the clock starts,
# and the DAC cascodes' base for about 2 ns after the code leaves 128 (slow_cold), and both
# move the DAC's current.
CLOCK_CASES = ((0, 0.50), (64, 0.50), (64, 0.55), (192, 0.50), (192, 0.45), (255, 0.50))
CLOCK_START_PS = 100.0
CODE_RAMP_PS = 30.0
START_PERIODS = 14
CODE_PERIODS = 4
DUTY_PERIODS = 3
WINDOW_PERIODS = 2
TAIL_PS = 250.0  # the tap's edges follow the bench's by 20 to 60 ps
PERIOD_LIMIT_PS = 0.05  # a window period further from 125 ps is not locked to the bench clock
DRIFT_LIMIT_PS = 0.1  # windows further apart have not settled


class ModelError(RuntimeError):
    pass


# RUNS

def hand_netlist(folder):
    """The leaf cells in one file, as signoff gives them in $SIGNOFF_NETLIST."""
    path = Path(folder) / "cells.sp"
    path.write_text("".join(cell.read_text() + "\n" for cell in prepare_run.cell_netlists()))
    return path


def _kit():
    if "PDK_ROOT" not in os.environ:
        raise ModelError("PDK_ROOT is not set, so no run can load the kit's models")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def _run_deck(folder, deck, header, netlist, values, names, includes=()):
    """Run one block deck with the corner's include lines and read back its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(prepare_run.spiceinit(_kit()))
    title, body = deck.read_text().split("\n", 1)
    for name, value in values.items():
        body, count = re.subn(rf"(\.param[^\n]*\b{name}=)[^\s]+", rf"\g<1>{value}", body, count=1)
        if count != 1:
            raise ModelError(f"{deck.name} has no .param {name} to set")
    paths = [Path(header).resolve(), Path(netlist).resolve(), *includes]
    text = "\n".join([title, *(f".include {path}" for path in paths), body])
    (folder / "deck.sp").write_text(text)

    with open(folder / "deck.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "deck.log").read_text()
    if process.returncode != 0:
        raise ModelError(f"ngspice failed on {deck.name} in {folder} (exit {process.returncode}); see deck.log")
    figures = read_figures(log, names, f"{deck.name} in {folder}")
    figures["warnings"] = sum("exceeded" in line for line in log.splitlines())
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


def read_figures(log, names, where):
    """Figures printed as "name = value"; every name asked for must be there and a number."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            if match.group(1) in names:
                raise ModelError(f"{where} printed {line.strip()!r}, which is not a number")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where} printed no {', '.join(missing)}; see deck.log")
    for name in names:
        if not math.isfinite(figures[name]):
            raise ModelError(f"{where} printed {name} = {figures[name]}")
    return figures


def dumps(params):
    """JSON with one key a line and each list of numbers on its own line."""
    text = json.dumps(params, indent=1)
    return re.sub(r"\[\s*([-0-9.e,\s]+?)\s*\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text) + "\n"


# CLOCK PATH

def settled(early, late, early_time_ns, late_time_ns):
    """Carry the late window's value to the end of an exponential drift of THERMAL_TAU_NS."""
    step = math.exp((late_time_ns - early_time_ns) / THERMAL_TAU_NS) - 1.0
    if step <= 0:
        raise ModelError("the late window of the clock-path run does not follow the early one")
    return late + (late - early) / step


def clock_schedule(cases):
    """Each case's step and the run's stop in ps.

    A step starts at a bench period boundary (start_ps) and waits settle periods. A new code
    moves from 12.5 ps before the step's second period (code_at_ps), once the first period's
    rising edge has passed the tap, and a new duty takes effect from the second period
    (duty_at_ps). A step holds its windows until the next step's first change (until_ps),
    because a code step reaches the tap at once through the bias line.
    """
    if not cases:
        raise ModelError("a clock-path run needs at least one case")
    steps = []
    start = CLOCK_START_PS
    previous = None
    for code, duty in cases:
        if not 0 <= int(code) <= 255 or int(code) != code:
            raise ModelError(f"DCC code {code!r} is not an integer from 0 to 255")
        if not 0.3 <= duty <= 0.7:
            raise ModelError(f"bench duty {duty} lies outside 0.3 to 0.7")
        code_at = duty_at = None
        if previous is None:
            settle, code_at = START_PERIODS, 20.0
        elif code != previous[0]:
            settle, code_at = CODE_PERIODS, start + PERIOD_PS - 12.5
        elif duty != previous[1]:
            settle = DUTY_PERIODS
        else:
            raise ModelError(f"case ({code}, {duty}) follows itself")
        if previous is not None and duty != previous[1]:
            duty_at = start + PERIOD_PS
        if steps:
            changes = [at for at in (code_at, duty_at) if at is not None]
            steps[-1]["until_ps"] = min(changes)
        steps.append({"code": int(code), "duty": float(duty), "start_ps": start, "settle": settle,
                      "code_at_ps": code_at, "duty_at_ps": duty_at, "until_ps": math.inf})
        start += (settle + 2 * WINDOW_PERIODS) * PERIOD_PS
        previous = (code, duty)
    return steps, start + TAIL_PS


def _code_bits(steps, bit):
    """PWL points of one code bit: code 128 at the operating point, then each step's code from
    its code_at_ps over CODE_RAMP_PS."""
    level = (128 >> bit) & 1
    points = [(0.0, level)]
    for step in steps:
        new = (step["code"] >> bit) & 1
        if step["code_at_ps"] is not None and new != level:
            points += [(step["code_at_ps"], level), (step["code_at_ps"] + CODE_RAMP_PS, new)]
            level = new
    return points


def schedule_text(steps, stop_ps):
    """schedule.sp for bench/model_clockpath.sp: the stop, the clock sources and the code bits."""
    duty = f"{steps[0]['duty']:g}"
    for before, step in zip(steps, steps[1:]):
        if step["duty_at_ps"] is not None:
            duty += f" + ({step['duty'] - before['duty']:+.6g})*(time >= {step['duty_at_ps'] * 1e-12:.6e})"
    lines = [
        "* written by model/blocks.py for one run of bench/model_clockpath.sp",
        f".param stop={stop_ps:.6g}p",
        f"bckp sp ckcm v = {{vamp/2}}*side(time, {duty})",
        f"bckn sn ckcm v = {{-vamp/2}}*side(time, {duty})",
    ]
    for bit in range(8):
        points = " ".join(f"{time:.6g}p {{vdd*{level}}}" for time, level in _code_bits(steps, bit))
        lines.append(f"vc{bit} c{bit}s 0 pwl({points})")
    return "\n".join(lines) + "\n"


def crossings(time, signal):
    """Zero crossings of a sampled signal, each through the cubic on the four samples about it,
    with True for a rising one."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4:
        raise ModelError("a crossing search needs matching time and signal columns of four samples or more")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(signal)):
        raise ModelError("the clock waveform runs backwards in time or holds a non-finite value")
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, signal = time[keep], signal[keep]
    above = signal >= 0
    found, rising = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        low, high = max(index - 1, 0), min(index + 3, len(time))
        origin = time[index]
        scale = time[index + 1] - origin
        coefficients = np.polyfit((time[low:high] - origin) / scale, signal[low:high], high - low - 1)
        left, right = 0.0, 1.0
        left_value = np.polyval(coefficients, left)
        for _ in range(50):
            middle = (left + right) / 2
            value = np.polyval(coefficients, middle)
            if (value >= 0) == (left_value >= 0):
                left, left_value = middle, value
            else:
                right = middle
        found.append(origin + (left + right) / 2 * scale)
        rising.append(bool(above[index + 1]))
    return np.array(found), np.array(rising, dtype=bool)


def clock_periods(time, signal):
    """Rows of (rise, next rise, fall between them), one a period of the clock."""
    found, rising = crossings(time, signal)
    rises, falls = found[rising], found[~rising]
    rows = []
    for first, second in zip(rises, rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if len(between) == 1:
            rows.append((first, second, between[0]))
    return np.array(rows).reshape(-1, 3)


def read_clock(path):
    """Time, tapp and tapn from the wrdata file of a clock-path run."""
    if not Path(path).exists():
        raise ModelError(f"the clock-path run wrote no {Path(path).name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} cannot be read: {error}")
    if data.shape[1] != 4 or len(data) < 100 or not np.allclose(data[:, 0], data[:, 2]):
        raise ModelError(f"{path} does not hold the time, tapp and tapn columns of a whole run")
    return data[:, 0] * 1e12, data[:, 1], data[:, 3]


def case_figures(periods, time_ps, tapp, step):
    """Settled mismatch and swing of one case, from the two windows after its settling periods."""
    where = f"the case at code {step['code']} and {step['duty']:.0%} duty"
    after = periods[periods[:, 0] >= step["start_ps"] + step["settle"] * PERIOD_PS]
    if len(after) < 2 * WINDOW_PERIODS:
        raise ModelError(f"{where} has fewer than {2 * WINDOW_PERIODS} whole mux clock periods")
    windows = after[:2 * WINDOW_PERIODS]
    if windows[-1, 1] >= step["until_ps"]:
        raise ModelError(f"{where} ends its windows at {windows[-1, 1]:.1f} ps, after the next step "
                         f"can reach the tap at {step['until_ps']:.1f} ps")
    lengths = windows[:, 1] - windows[:, 0]
    if np.any(np.abs(lengths - PERIOD_PS) > PERIOD_LIMIT_PS):
        raise ModelError(f"{where} has a mux clock period of {lengths[np.argmax(np.abs(lengths - PERIOD_PS))]:.3f} ps "
                         f"in its windows, not {PERIOD_PS:g} ps")
    mismatch = 2 * windows[:, 2] - windows[:, 0] - windows[:, 1]
    centre = (windows[:, 0] + windows[:, 1]) / 2
    early, late = mismatch[:WINDOW_PERIODS].mean(), mismatch[WINDOW_PERIODS:].mean()
    if abs(late - early) > DRIFT_LIMIT_PS:
        raise ModelError(f"{where} moved by {late - early:+.3f} ps between its windows, so it has not settled")
    last = (time_ps >= windows[WINDOW_PERIODS, 0]) & (time_ps <= windows[-1, 1])
    return {
        "code": step["code"],
        "duty": step["duty"],
        "mismatch_early_ps": float(early),
        "mismatch_late_ps": float(late),
        "mismatch_ps": settled(early, late, centre[:WINDOW_PERIODS].mean() / 1e3, centre[WINDOW_PERIODS:].mean() / 1e3),
        "swing_mv": float((tapp[last].max() - tapp[last].min()) * 1e3),
    }


def clock_run(folder, header, netlist, cases):
    """One run of bench/model_clockpath.sp through the cases, with each case's figures.

    The run takes the cells with each MOS's parallel fingers as one instance, which the extracted
    mux block draws as separate fingers. The detector and driver decks hold no such block.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps, stop = clock_schedule(cases)
    (folder / "schedule.sp").write_text(schedule_text(steps, stop))
    (folder / "clock.txt").unlink(missing_ok=True)
    folded = folded_cells(netlist, folder / "cells_folded.spice")
    print(f"clock-path block run cells: {folded} MOS fingers folded into parallel instances")
    figures = _run_deck(folder, CLOCK_DECK, header, folder / "cells_folded.spice", {}, [])
    time_ps, tapp, tapn = read_clock(folder / "clock.txt")
    if time_ps[-1] < stop - 1.0:
        raise ModelError(f"the clock-path run in {folder} stopped at {time_ps[-1]:.0f} ps, not {stop:.0f} ps")
    periods = clock_periods(time_ps, tapp - tapn)
    figures["cases"] = [case_figures(periods, time_ps, tapp, step) for step in steps]
    figures.update(prepare_run.run_statistics((folder / "deck.log").read_text(),
                                              {"time_points": "Transient timepoints"}))
    figures["stop_ns"] = stop / 1e3
    return figures


def clock_params(folder, header, netlist):
    """DAC skew against code at 50% duty, and the share of the bench duty that reaches the mux clock.

    Each duty is run at a code near the end of its searches, because the share changes with
    the DAC's offset.
    """
    run = clock_run(Path(folder) / "clock", header, netlist, CLOCK_CASES)
    results = {(case["code"], case["duty"]): case for case in run["cases"]}
    shares = {}
    for duty, code in DUTY_CODES.items():
        added = results[(code, duty)]["mismatch_ps"] - results[(code, 0.5)]["mismatch_ps"]
        shares[f"{duty:.2f}"] = round(added / ((2 * duty - 1) * PERIOD_PS), 5)
    return {
        "dac_codes": list(DAC_CODES),
        "dac_mismatch_ps": [round(results[(code, 0.5)]["mismatch_ps"], 4) for code in DAC_CODES],
        "duty_runs": {f"{duty:.2f}": {"code": code, "mismatch_ps": round(results[(code, duty)]["mismatch_ps"], 4)}
                      for duty, code in DUTY_CODES.items()},
        "duty_share": shares,
        "swing_mv": round(float(np.mean([case["swing_mv"] for case in run["cases"]])), 2),
        "thermal_tau_ns": THERMAL_TAU_NS,
        "clock_ns": round(run["stop_ns"], 3),
        "clock_time_points": run["time_points"],
        "warnings": int(run["warnings"]),
        "cpu_s": round(run["cpu_s"], 1),
    }


def residual_dcd_ps(folder, header, netlist, vdd, vcc, dcc_code, duty):
    """Even minus odd UI at the mux clock left at the logic's code and the bench duty."""
    if not 0 <= int(dcc_code) <= 255:
        raise ModelError(f"dcc_code {dcc_code} is outside 0 to 255")
    run = clock_run(Path(folder) / f"residual_code{int(dcc_code)}", header, netlist, [(int(dcc_code), duty)])
    print(f"residual_cpu_s = {run['cpu_s']:.1f}")
    return float(run["cases"][0]["mismatch_ps"])


# DETECTOR

def detector_params(folder, header, netlist):
    """Gain and trip points of the transistor detector, from the detector bench at this corner.

    The trips are the tap mismatch at which the decision turns over with swap low and with swap
    high. The gain is the averaged difference at the comparator input per ps of mismatch.
    """
    folder = Path(folder) / "detector"
    names = ["trip_straight_ps", "trip_swapped_ps", "search_failures", "supply_ma"]
    figures = _run_deck(folder, DETECTOR_DECK, header, netlist, {}, names)
    if figures["search_failures"] != 0:
        raise ModelError(f"{int(figures['search_failures'])} decisions of the detector run in {folder} were not read")
    try:
        settling = detector_measure.figures(folder)
    except detector_measure.MeasureError as error:
        raise ModelError(f"the detector run in {folder}: {error}") from error
    if settling["gain_mv_per_ps"] <= 0:
        raise ModelError(f"the detector run in {folder} gave a gain of {settling['gain_mv_per_ps']} mV/ps")
    return {
        "detector_gain_mv_per_ps": round(settling["gain_mv_per_ps"], 4),
        "detector_trip_straight_ps": round(figures["trip_straight_ps"], 4),
        "detector_trip_swapped_ps": round(figures["trip_swapped_ps"], 4),
        "detector_settle_ns": round(settling["settle_ns"], 3),
        "detector_ripple_mv": round(settling["ripple_mv"], 4),
        "detector_supply_ma": round(figures["supply_ma"], 4),
        "detector_warnings": int(figures["warnings"]),
        "detector_cpu_s": round(figures["cpu_s"], 1),
    }


# DRIVER AND CHANNEL

def _crossing(time, signal, level):
    above = signal >= level
    index = int(np.argmax(above[1:] & ~above[:-1])) + 1
    if not above[index] or index == 0:
        raise ModelError("the pulse never crosses half its height")
    return time[index - 1] + (level - signal[index - 1]) / (signal[index] - signal[index - 1]) * (time[index] - time[index - 1])


def output_stages(folder):
    """The schematic mux block's output muxes as top-level cells named stage_*, for the driver runs.

    They are nested in the mux block, so they are copied out of it and renamed, which keeps them
    clear of whichever mux block the netlist holds.
    """
    text = MUX_BLOCK.read_text()
    cells = []
    for name in OUTPUT_STAGES:
        match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, flags=re.M | re.S)
        if not match:
            raise ModelError(f"{MUX_BLOCK.name} holds no subcircuit {name}")
        cells.append(match.group(0))
    body = "\n\n".join(cells)
    for name in OUTPUT_STAGES:
        body = re.sub(rf"\b{name}\b", f"stage_{name}", body)
    path = Path(folder).resolve() / "output_stages.sp"
    path.write_text(body + "\n")
    return path


def driver_run(folder, header, netlist, tap):
    values = {f"pulse{name}": SOURCE_SWING if name == tap else 0 for name in ("main", "pre", "post")}
    values.update(REFERENCE_CODES)
    Path(folder).mkdir(parents=True, exist_ok=True)
    includes = [ROOT / "spice" / "package.sp", ROOT / "spice" / "channel.sp", output_stages(folder)]
    names = ["pad_base_mv", "rx_base_mv", "pad_excursion_mv", "rx_excursion_mv", "rx_dc_mv"]
    figures = _run_deck(folder, DRIVER_DECK, header, netlist, values, names, includes)
    path = Path(folder) / "pulse.txt"
    if not path.exists():
        raise ModelError(f"the driver run in {folder} wrote no pulse.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or len(data) < 1000:
        raise ModelError(f"{path} does not hold the pad, receiver and mux columns of a whole run")
    time_ps = data[:, 0] * 1e12
    before = time_ps < SLOT_START_PS - 20
    mux = data[:, 3 + TAPS.index(tap)]
    figures["time_ps"] = time_ps
    figures["pad"] = (data[:, 1] - np.mean(data[before, 1])) / 2
    figures["rx"] = (data[:, 2] - np.mean(data[before, 2])) / 2
    figures["mux"] = (mux - np.mean(mux[before])) / 2
    figures["final"] = (figures["rx_dc_mv"] * 1e-3 - np.mean(data[before, 2])) / 2
    return figures


TAPS = ("main", "pre", "post")


def pulse_params(runs):
    """The three taps' pulses at the receiver from LEAD_PS before the main cursor's peak, their tail
    laws and the mux-to-pad delay.

    Each tap's slot starts where its own mux output crosses half its pulse height, so the three
    taps line up at the mux outputs as the mux clock would line them.
    """
    time_ps = runs["main"]["time_ps"]
    step = float(np.median(np.diff(time_ps)))
    for tap in TAPS:
        if not np.allclose(runs[tap]["time_ps"], time_ps):
            raise ModelError("the driver runs were not written on the same time grid")
    if runs["main"]["rx"].max() <= 0 or runs["pre"]["rx"].min() >= 0 or runs["post"]["rx"].min() >= 0:
        raise ModelError("a tap's pulse at the receiver has the wrong sign: main must rise, pre and post fall")

    starts = {tap: _crossing(time_ps, runs[tap]["mux"], 0.5 * runs[tap]["mux"].max()) for tap in TAPS}
    peak = time_ps[int(np.argmax(runs["main"]["rx"]))] - starts["main"]
    if time_ps[-1] < KEEP_END_PS:
        raise ModelError(f"the driver runs end at {time_ps[-1]:.0f} ps, before the {KEEP_END_PS:.0f} ps that is kept")
    grid = np.arange(peak - LEAD_PS, KEEP_END_PS - max(starts.values()), step)
    pulses = {tap: np.interp(grid + starts[tap], time_ps, runs[tap]["rx"]) for tap in TAPS}
    reference_time, reference = tail.channel_remaining()
    try:
        share, _ = tail.share_at_end(grid, pulses["main"], UI_PS, reference_time, reference)
    except tail.TailError as error:
        raise ModelError(f"the main tap's step: {error}")
    laws = {}
    for tap in TAPS:
        final = tail.step_at_end(grid, pulses[tap], UI_PS) / (1 - share)
        try:
            law = tail.fit(grid, pulses[tap], final, float(peak), UI_PS)
        except tail.TailError as error:
            raise ModelError(f"the {tap} tap's tail: {error}")
        law["operating_point"] = float(runs[tap]["final"])
        laws[tap] = {name: round(float(value), 9) for name, value in law.items()}

    pad = runs["main"]["pad"]
    mux_to_pad = _crossing(time_ps, pad, 0.5 * pad.max()) - starts["main"]
    units = {"pre": REFERENCE_CODES["pre"], "post": REFERENCE_CODES["post"],
             "main": UNITS - REFERENCE_CODES["pre"] - REFERENCE_CODES["post"]}
    return {
        "step_ps": step,
        "start_ps": round(float(grid[0]), 3),
        "units": units,
        "main": [round(float(value), 7) for value in pulses["main"]],
        "pre": [round(float(value), 7) for value in pulses["pre"]],
        "post": [round(float(value), 7) for value in pulses["post"]],
        "tail": laws,
        "mux_to_pad_ps": round(float(mux_to_pad), 2),
        "warnings": int(sum(run["warnings"] for run in runs.values())),
        "cpu_s": round(sum(run["cpu_s"] for run in runs.values()), 1),
    }


# LATENCY
# The SR loads the streams that a load edge launches on 8 GHz edge 3 of the next c16 cycle,
# 8 cycles after the c16 edge of the load (div5_hbt's load phase). The main mux passes E0
# from the falling mux clock, 62.5 ps after the SR clock edge less the mux clock's 20 ps lead.
# The c16 to ck16 and clk320 delays are not in the model, so this overstates the latency by them.

SR_LOAD_PS = 8 * PERIOD_PS
MUX_PASS_PS = UI_PS - 20.0


def load_to_pad_ui(mux_to_pad_ps):
    return (SR_LOAD_PS + MUX_PASS_PS + mux_to_pad_ps) / UI_PS


# ALL BLOCKS

def measure(folder, header, netlist, vdd, vcc, jobs=1, corner=None):
    """Every block run of the model at one corner, jobs ngspice runs at a time.

    With two or more the detector run, the longest, goes beside the others, and the clock-path
    run starts first among them. With one they run in turn.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=1) as side, ThreadPoolExecutor(max_workers=max(jobs - 1, 1)) as pool:
        detector = (side if jobs > 1 else pool).submit(detector_params, folder, header, netlist)
        clock = pool.submit(clock_params, folder, header, netlist)
        taps = {tap: pool.submit(driver_run, folder / f"driver_{tap}", header, netlist, tap) for tap in TAPS}
        clock = clock.result()
        pulse = pulse_params({tap: run.result() for tap, run in taps.items()})
        clock.update(detector.result())
    clock["warnings"] += clock["detector_warnings"]
    params = {
        "generated_by": COMMAND,
        "corner": corner or os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "source": ("transistor runs of bench/model_clockpath.sp, bench/detector.sp and bench/model_driver.sp "
                   "on the leaf cells as signoff gives them, a drawn cell as extracted; the driver runs take "
                   "their taps from copies of the schematic mux block's output muxes, and each tap's pulse "
                   "beyond the run follows its tail law"),
        "vdd": vdd,
        "vcc": vcc,
        "ui_ps": UI_PS,
        "clock": clock,
        "pulse": pulse,
    }
    params["load_to_pad_ui"] = round(load_to_pad_ui(params["pulse"]["mux_to_pad_ps"]), 3)
    params["cpu_s"] = round(clock["cpu_s"] + clock["detector_cpu_s"] + pulse["cpu_s"], 1)
    (folder / "params.json").write_text(dumps(params))
    print(f"block_cpu_s = {params['cpu_s']:.1f}")
    return params


def main():
    parser = argparse.ArgumentParser(description="block runs of the link model at one corner")
    parser.add_argument("corner")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    folder = arguments.folder or ROOT / "build" / "model" / "params" / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    entry = prepare_run.corner(arguments.corner)
    (folder / "header.spice").write_text(prepare_run.header(entry, _kit()))
    netlist = hand_netlist(folder)
    vcc = float(entry["params"]["vcc"])
    params = measure(folder, folder / "header.spice", netlist, float(entry["vdd"]), vcc,
                     jobs=arguments.jobs, corner=arguments.corner)
    PARAMS.mkdir(exist_ok=True)
    (PARAMS / f"{arguments.corner}.json").write_text(dumps(params))
    print(f"corner = {arguments.corner}")
    print(f"cpu_s = {params['cpu_s']}")


if __name__ == "__main__":
    main()
