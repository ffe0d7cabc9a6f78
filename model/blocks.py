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
SOURCE_SWING = 0.3
SLOT_START_PS = 212.5  # tstart plus half the 25 ps ramp of bench/model_driver.sp
LEAD_PS = 400.0  # pulse kept from this long before the main cursor's peak

# Every npn13G2 has a thermal time constant of rth times cth, 4.9 to 5.5 ns for Nx = 1 to 10.
# A 3.8 ns run at code 0 (typ) settled along an exponential of 6.5 ns, so each clock-path
# run is carried to its settled value along a 6 ns exponential from two windows.
THERMAL_TAU_NS = 6.0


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


def clock_run(folder, header, netlist, code, duty):
    names = ["mismatch_early_ps", "mismatch_late_ps", "early_time_ns", "late_time_ns", "period_ps", "swing_mv"]
    figures = _run_deck(folder, CLOCK_DECK, header, netlist, {"duty": duty, "code": code}, names)
    if abs(figures["period_ps"] - PERIOD_PS) > 1.0:
        raise ModelError(f"the mux clock in {folder} runs at {figures['period_ps']:.1f} ps, not {PERIOD_PS:g} ps")
    figures["mismatch_ps"] = settled(figures["mismatch_early_ps"], figures["mismatch_late_ps"],
                                     figures["early_time_ns"], figures["late_time_ns"])
    return figures


def clock_params(folder, header, netlist, jobs=1):
    """DAC skew against code at 50% duty, and the share of the bench duty that reaches the mux clock.

    Each duty is run at a code near the end of its searches, because the share changes with
    the DAC's offset.
    """
    cases = [(code, 0.5) for code in DAC_CODES] + [(code, duty) for duty, code in DUTY_CODES.items()]
    folder = Path(folder)

    def run(case):
        code, duty = case
        return clock_run(folder / f"clock_code{code}_duty{round(duty * 100)}", header, netlist, code, duty)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(cases, pool.map(run, cases)))

    shares = {}
    for duty, code in DUTY_CODES.items():
        added = results[(code, duty)]["mismatch_ps"] - results[(code, 0.5)]["mismatch_ps"]
        shares[f"{duty:.2f}"] = round(added / ((2 * duty - 1) * PERIOD_PS), 5)
    swing = float(np.mean([result["swing_mv"] for result in results.values()]))
    return {
        "dac_codes": list(DAC_CODES),
        "dac_mismatch_ps": [round(results[(code, 0.5)]["mismatch_ps"], 4) for code in DAC_CODES],
        "duty_runs": {f"{duty:.2f}": {"code": code, "mismatch_ps": round(results[(code, duty)]["mismatch_ps"], 4)}
                      for duty, code in DUTY_CODES.items()},
        "duty_share": shares,
        "swing_mv": round(swing, 2),
        "thermal_tau_ns": THERMAL_TAU_NS,
        "warnings": int(sum(result["warnings"] for result in results.values())),
        "cpu_s": round(sum(result["cpu_s"] for result in results.values()), 1),
    }


def residual_dcd_ps(folder, header, netlist, vdd, vcc, dcc_code, duty):
    """Even minus odd UI at the mux clock left at the logic's code and the bench duty."""
    if not 0 <= int(dcc_code) <= 255:
        raise ModelError(f"dcc_code {dcc_code} is outside 0 to 255")
    figures = clock_run(Path(folder) / f"residual_code{int(dcc_code)}", header, netlist, int(dcc_code), duty)
    return float(figures["mismatch_ps"])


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
        raise ModelError("the pad never crosses half its pulse height")
    return time[index - 1] + (level - signal[index - 1]) / (signal[index] - signal[index - 1]) * (time[index] - time[index - 1])


def driver_run(folder, header, netlist, tap):
    values = {f"pulse{name}": SOURCE_SWING if name == tap else 0 for name in ("main", "pre", "post")}
    values.update(REFERENCE_CODES)
    includes = [ROOT / "spice" / "package.sp", ROOT / "spice" / "channel.sp"]
    names = ["pad_base_mv", "rx_base_mv", "pad_excursion_mv", "rx_excursion_mv"]
    figures = _run_deck(folder, DRIVER_DECK, header, netlist, values, names, includes)
    path = Path(folder) / "pulse.txt"
    if not path.exists():
        raise ModelError(f"the driver run in {folder} wrote no pulse.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 1000:
        raise ModelError(f"{path} does not hold the pad and receiver columns of a whole run")
    time_ps = data[:, 0] * 1e12
    before = time_ps < SLOT_START_PS - 20
    figures["time_ps"] = time_ps
    figures["pad"] = (data[:, 1] - np.mean(data[before, 1])) / 2
    figures["rx"] = (data[:, 2] - np.mean(data[before, 2])) / 2
    return figures


def driver_params(folder, header, netlist, jobs=1):
    folder = Path(folder)
    taps = ("main", "pre", "post")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = dict(zip(taps, pool.map(lambda tap: driver_run(folder / f"driver_{tap}", header, netlist, tap), taps)))

    time_ps = runs["main"]["time_ps"]
    step = float(np.median(np.diff(time_ps)))
    peak = time_ps[int(np.argmax(runs["main"]["rx"]))]
    keep = time_ps >= peak - LEAD_PS
    for tap in taps:
        if not np.allclose(runs[tap]["time_ps"], time_ps):
            raise ModelError("the driver runs were not written on the same time grid")
    if runs["main"]["rx"].max() <= 0 or runs["pre"]["rx"].min() >= 0 or runs["post"]["rx"].min() >= 0:
        raise ModelError("a tap's pulse at the receiver has the wrong sign: main must rise, pre and post fall")

    pad = runs["main"]["pad"]
    mux_to_pad = _crossing(time_ps, pad, 0.5 * pad.max()) - SLOT_START_PS
    units = {"pre": REFERENCE_CODES["pre"], "post": REFERENCE_CODES["post"],
             "main": UNITS - REFERENCE_CODES["pre"] - REFERENCE_CODES["post"]}
    return {
        "step_ps": step,
        "start_ps": round(float(time_ps[keep][0] - SLOT_START_PS), 3),
        "units": units,
        "main": [round(float(value), 7) for value in runs["main"]["rx"][keep]],
        "pre": [round(float(value), 7) for value in runs["pre"]["rx"][keep]],
        "post": [round(float(value), 7) for value in runs["post"]["rx"][keep]],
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The detector run is the longest, so it runs beside the others.
    with ThreadPoolExecutor(max_workers=1) as side:
        detector = side.submit(detector_params, folder, header, netlist)
        clock = clock_params(folder, header, netlist, jobs)
        pulse = driver_params(folder, header, netlist, jobs)
        clock.update(detector.result())
    clock["warnings"] += clock["detector_warnings"]
    params = {
        "generated_by": COMMAND,
        "corner": corner or os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "source": ("transistor runs of bench/model_clockpath.sp, bench/detector.sp and bench/model_driver.sp "
                   "on the leaf cells as signoff gives them, a drawn cell as extracted"),
        "vdd": vdd,
        "vcc": vcc,
        "ui_ps": UI_PS,
        "clock": clock,
        "pulse": pulse,
    }
    params["load_to_pad_ui"] = round(load_to_pad_ui(params["pulse"]["mux_to_pad_ps"]), 3)
    params["cpu_s"] = round(clock["cpu_s"] + clock["detector_cpu_s"] + pulse["cpu_s"], 1)
    (folder / "params.json").write_text(dumps(params))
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
