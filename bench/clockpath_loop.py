#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import soa  # noqa: E402
from bench.measure.netlist import deck_parameter as deck_text, folded_cells, spice_number  # noqa: E402
from bench.measure.ui_mismatch import ui_mismatch_ps  # noqa: E402
from bench.measure.waveform import WaveformError, read_wrdata, rising_crossings  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "clockpath_loop.sp"
TOP = "casel_clockpath_cosim"
IMAGE = f"{TOP}.vvp"
PERIOD = 125e-12
UI = PERIOD / 2
MEASURED_UNITS = 16
DECISIONS = 16
CODE_BITS = 8
STATISTICS = {
    "time_points": "Transient timepoints",
    "newton_iterations": "Transient iterations",
}

DECISION_LINE = re.compile(
    r"^clockpath_decision (\d+) time_ps (\d+) code (\d+) swap ([01]) decision ([01x]) steady ([01x])"
    r"(?: samples ([01x]{4}))?$")
CODE_LINE = re.compile(r"^clockpath_code time_ps (\d+) code (\d+)$")
WAIT_LINE = re.compile(r"^clockpath_logic search_wait (\d+) written at (\d+) ps$")
FINISHED_LINE = re.compile(r"^clockpath_logic finished at (\d+) ps ready ([01]) error ([01]) dac_saturated ([01])$")
STATUS_LINE = re.compile(
    r"^clockpath_logic status ready ([01]) error ([01]) dac_saturated ([01]) state (\d+) cause (\d+)$")
CODES_LINE = re.compile(r"^clockpath_logic codes straight (\d+) swapped (\d+) final (\d+) at (\d+) ps$")
DECK_VALUES = ("stop", "loop_start", "decision_time", "strobe_time", "settle_time", "final_settle", "search_wait",
               "ramp")
ALIGNMENT = 50e-12

# The detector's average settles fastest at fast and slowest at slow_cold, so clk160 runs at
# ckin/N while it settles, which gives SEARCH_WAIT + 1 = 8 cycles of 5, 6 or 7 ns. Any other
# corner takes the slowest.
SETTLE_PERIODS = {"typ": 5, "fast": 5, "slow": 6, "slow_cold": 7}


class TraceError(ValueError):
    pass


@dataclass
class Decision:
    index: int
    time: float
    code: int
    swap: int
    decision: int
    steady: bool
    samples: str = ""


def deck_parameter(name):
    return spice_number(deck_text(DECK, name))


def deck_values(log):
    """The deck's timing parameters as ngspice evaluated them, from its clockpath_deck lines."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("clockpath_deck "):
            continue
        words = line.split()[1:]
        if len(words) % 2:
            raise TraceError(f"unreadable deck line: {line}")
        for name, text in zip(words[::2], words[1::2]):
            try:
                values[name] = float(text)
            except ValueError:
                raise TraceError(f"unreadable deck value {name} = {text}") from None
    missing = [name for name in DECK_VALUES if name not in values]
    if missing:
        raise TraceError(f"the log does not give the deck's {', '.join(missing)}")
    return values


# LOG

def read_trace(log):
    """The logic's lines in an ngspice log: decisions, code changes, the SEARCH_WAIT it wrote,
    when it finished, its status and the codes read back over the bus. A line that starts like
    one of them but does not parse is an error."""
    decisions, codes = [], []
    found = {}
    patterns = {"wait": WAIT_LINE, "finished": FINISHED_LINE, "status": STATUS_LINE, "codes": CODES_LINE}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(("clockpath_decision", "clockpath_code", "clockpath_logic")):
            continue
        match = DECISION_LINE.match(line)
        if match:
            index, time, code, swap, decision, steady, samples = match.groups()
            if "x" in (decision, steady) or "x" in (samples or ""):
                raise TraceError(f"decision {index} is unknown: {line}")
            decisions.append(Decision(int(index), int(time) * 1e-12, int(code), int(swap), int(decision),
                                      steady == "1", samples or ""))
            continue
        match = CODE_LINE.match(line)
        if match:
            codes.append((int(match.group(1)) * 1e-12, int(match.group(2))))
            continue
        for name, pattern in patterns.items():
            match = pattern.match(line)
            if match:
                if name in found:
                    raise TraceError(f"the log holds two {name} lines")
                found[name] = tuple(int(value) for value in match.groups())
                break
        else:
            raise TraceError(f"unreadable line from the logic: {line}")
    return decisions, codes, found


def replay(decisions):
    """The two searches as doc/logic.md gives them, from the decisions alone.

    Both start at 128. A decision with swap low moves the straight search, one with swap high the
    swapped search, and decision ^ swap set means the high half is the longer, which clears the
    bit under trial. The next bit is then set. Each search's code must be the one the logic put
    on dcc_code for that search's next decision. Returns the two end codes and the rows of the
    trace."""
    if len(decisions) != DECISIONS:
        raise TraceError(f"{len(decisions)} decisions, {DECISIONS} expected")
    codes = {0: 128, 1: 128}
    rows = []
    for number, step in enumerate(decisions):
        if step.index != number + 1:
            raise TraceError(f"decision {step.index} came where {number + 1} was due")
        if step.swap != number % 2:
            raise TraceError(f"decision {step.index} ran with swap {step.swap}, the loop alternates from low")
        if step.code != codes[step.swap]:
            raise TraceError(f"decision {step.index} saw code {step.code}, the search was at {codes[step.swap]}")
        trial = CODE_BITS - 1 - number // 2
        longer_high = step.decision ^ step.swap
        code = step.code
        if longer_high:
            code &= ~(1 << trial)
        if trial > 0:
            code |= 1 << (trial - 1)
        codes[step.swap] = code
        rows.append((step, trial, longer_high, code))
    return codes[0], codes[1], rows


def check_schedule(times, loop_start, decision_time):
    """Each decision must end where the deck's clk160 ends its strobe, or the settling and the
    strobe cycles of the clock fell on the wrong cycles of the loop."""
    due = loop_start + decision_time * np.arange(1, len(times) + 1)
    off = np.abs(np.asarray(times) - due)
    if np.any(off > ALIGNMENT):
        first = int(np.flatnonzero(off > ALIGNMENT)[0])
        raise TraceError(f"decision {first + 1} ended at {times[first] * 1e9:.3f} ns, the clock's schedule ends it at "
                         f"{due[first] * 1e9:.3f} ns")


def late_decisions(decisions):
    """Decisions whose detector output at the last strobe edge differs from the one the loop took
    at the second edge."""
    return [step.index for step in decisions if step.samples and step.samples[1] != step.samples[3]]


def balance(straight, swapped):
    """The frozen code, (a + b + 1)/2 rounded half up and held at 255."""
    return min((straight + swapped + 2) // 2, 255)


def check_senses(decisions, codes, found):
    """The end codes from the replay against those the logic reported, and the frozen code."""
    straight, swapped, rows = replay(decisions)
    if "codes" not in found:
        raise TraceError("the logic never reported its codes, so the loop did not finish")
    read_straight, read_swapped, read_final, _ = found["codes"]
    if (read_straight, read_swapped) != (straight, swapped):
        raise TraceError(f"the logic read back searches {read_straight} and {read_swapped}, the decisions give "
                         f"{straight} and {swapped}")
    if read_final != balance(straight, swapped):
        raise TraceError(f"the frozen code {read_final} is not the rounded mean of {straight} and {swapped}")
    final_code_time(decisions, codes, read_final)
    return rows


def final_code_time(decisions, codes, final):
    """When dcc_code took the frozen code for good: its last change, or the last strobe if the
    frozen code equals the last trial code and dcc_code did not move."""
    if not codes:
        raise TraceError("the logic reported no dcc_code")
    time, code = codes[-1]
    if code != final:
        raise TraceError(f"dcc_code ended at {code}, not at the frozen code {final}")
    return max(time, decisions[-1].time)


# MEASUREMENT

def window_mismatch(time, signal, start, stop):
    """Signed even/odd mismatch in ps over a window that must hold MEASURED_UNITS whole UIs."""
    if stop - start < (MEASURED_UNITS + 1) * UI:
        raise WaveformError(f"the window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds fewer than "
                            f"{MEASURED_UNITS} UIs")
    return ui_mismatch_ps(time, signal, start, stop)


def mid_level(time, signal, start, stop):
    """Halfway between the highest and lowest value over a window, in mV: the level offset that
    the tap carries into the detector."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.max(signal[inside]) + np.min(signal[inside])) / 2 * 1e3


def tap_before(time, tap, strobe_rise):
    """High less low time of the tap over the 1 ns before a strobe rose, in ps."""
    return ui_mismatch_ps(time, tap, strobe_rise - 1e-9, strobe_rise)


def strobe_rises(time, strobe, count):
    """The rising edges of the detector's strobe pin, which must number count."""
    level = 0.5 * float(np.max(strobe))
    rises = rising_crossings(time, strobe, level)
    if len(rises) != count:
        raise WaveformError(f"the strobe rose {len(rises)} times, {count} expected")
    return rises


def ripple_at(time, average, rise, window=4 * PERIOD):
    """The averaged difference at a strobe edge less a parabola fitted over the four clock
    periods before it, in volts: the part of the ripple that the comparator samples. The
    parabola takes the settling, which a straight line leaves in after a swap."""
    inside = (time >= rise - window) & (time <= rise)
    if np.count_nonzero(inside) < 20:
        raise WaveformError(f"too few points before the strobe at {rise * 1e9:.3f} ns")
    coefficients = np.polyfit(time[inside] - rise, average[inside], 2)
    return float(np.interp(rise, time, average) - coefficients[-1])


def detector_gain(taps, averages, swaps):
    """Averaged difference per ps of tap mismatch, in mV/ps, from the decisions of one run.

    A swapped decision sees the difference with its sign turned. The fit has an intercept, which
    takes the offsets of the tap followers and the averaging network."""
    taps = np.asarray(taps, dtype=float)
    signed = np.asarray(averages, dtype=float) * np.where(np.asarray(swaps) > 0, -1.0, 1.0) * 1e3
    if np.ptp(taps) < 1.0:
        raise WaveformError("the tap mismatch moved by less than 1 ps over the decisions, so no gain can be fitted")
    slope, _ = np.polyfit(taps, signed, 1)
    if not slope > 0:
        raise WaveformError(f"the averaged difference falls as the high half lengthens ({slope:.3f} mV/ps)")
    return float(slope)


# RUN FOLDER

def bench_cells():
    with open(ROOT / "signoff" / "casel.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    for bench in benches:
        if bench["name"] == "clockpath":
            return bench["cell"]
    raise SystemExit("signoff/casel.toml has no clockpath bench")


def check_search_wait():
    """The deck's search_wait parameter and the +search_wait it hands the logic must agree."""
    wait = int(deck_parameter("search_wait"))
    passed = re.findall(r'"\+search_wait=(\d+)"', DECK.read_text())
    if passed != [str(wait)]:
        raise SystemExit(f"the deck sets search_wait={wait} but passes {passed} to the logic")
    return wait


def settle_period(corner_name):
    """clk160's period in s while the detector settles at a corner."""
    return SETTLE_PERIODS.get(corner_name, max(SETTLE_PERIODS.values())) * PERIOD


def prepare(folder, header, netlist, duty, corner_name):
    if not 0.3 <= duty <= 0.7:
        raise SystemExit(f"a bench duty of {duty} is outside 0.3 to 0.7")
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(prepare_run.spiceinit(kit))
    prepare_run.include_file(folder / "header.spice", header)
    folded = folded_cells(netlist, folder / "cells_folded.spice")
    print(f"clock-path cells: {folded} MOS fingers folded into parallel instances")
    (folder / "point.spice").write_text(f".param duty={duty} settle_period={settle_period(corner_name):.6g}\n")
    subprocess.run(["sh", str(ROOT / "tools" / "build_vvp.sh"), str(folder / IMAGE), TOP], check=True)


def prepare_by_hand(folder, corner_name, duty):
    """A folder in which `ngspice -b bench/clockpath_loop.sp` runs at a locked or crossed corner."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(prepare_run.header(prepare_run.corner(corner_name), kit))
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in prepare_run.cell_netlists(bench_cells())))
    prepare(folder, folder / "header.spice", folder / "cells.spice", duty, corner_name)


# SIMULATION

def simulate(folder):
    outputs = ["clockpath_main.txt", "clockpath_tap.txt", "clockpath_detector.txt"]
    return prepare_run.run_ngspice(folder, DECK, outputs, "clockpath_ngspice.log")


def print_trace(rows, taps):
    print("decision  time_ns  search    trial_bit  code  swap  decision  high_longer  next_code  samples  "
          "tap_high_less_low_ps")
    for (step, trial, longer_high, code), tap in zip(rows, taps):
        search = "swapped" if step.swap else "straight"
        print(f"{step.index:8d}  {step.time * 1e9:7.2f}  {search:8s}  {trial:9d}  {step.code:4d}  {step.swap:4d}  "
              f"{step.decision:8d}  {longer_high:11d}  {code:9d}  {step.samples or '-':>7s}  {tap:+.3f}")


def measure(folder, log, cpu):
    """Figures of one run, after the trace has been checked against the loop's senses."""
    deck = deck_values(log)
    stop, strobe_time, final_settle = deck["stop"], deck["strobe_time"], deck["final_settle"]
    wait = check_search_wait()
    if int(deck["search_wait"]) != wait:
        raise TraceError(f"the run used search_wait {deck['search_wait']:g}, the deck now sets {wait}")

    decisions, codes, found = read_trace(log)
    if "finished" not in found:
        raise TraceError("the logic never raised ready or error, so the loop did not finish")
    if "wait" not in found or found["wait"][0] != wait:
        raise TraceError(f"the logic did not report SEARCH_WAIT {wait} written")
    rows = check_senses(decisions, codes, found)
    late = late_decisions(decisions)
    if late:
        raise TraceError(f"the detector output changed after the logic had taken decisions {late}, so the "
                         f"logic clock is too fast for the detector")
    check_schedule([step.time for step in decisions], deck["loop_start"], deck["decision_time"])

    main = read_wrdata(folder / "clockpath_main.txt", ["main"], merge_repeated_times=True)
    tap = read_wrdata(folder / "clockpath_tap.txt", ["tap"], merge_repeated_times=True)
    end = main["time"][-1]
    if end < stop - 1e-12:
        raise WaveformError(f"the waveforms end at {end * 1e9:.3f} ns, before the deck's stop")
    detector = read_wrdata(folder / "clockpath_detector.txt", ["strobe", "average"], merge_repeated_times=True)
    rises = strobe_rises(detector["time"], detector["strobe"], DECISIONS)
    if np.any(np.abs(rises - (np.array([step.time for step in decisions]) - strobe_time)) > strobe_time / 8):
        raise TraceError("the strobe pin did not rise where the logic raised dcd_strobe")
    taps = [tap_before(tap["time"], tap["tap"], rise) for rise in rises]
    averages = [float(np.interp(rise, detector["time"], detector["average"])) for rise in rises]
    ripples = [ripple_at(detector["time"], detector["average"], rise) for rise in rises]
    gain = detector_gain(taps, averages, [step.swap for step in decisions])
    print_trace(rows, taps)

    straight, swapped, final, _ = found["codes"]
    ready, error, saturated = found["finished"][1:]
    start = final_code_time(decisions, codes, final) + final_settle
    signed = window_mismatch(main["time"], main["main"], start, end)
    values = {
        "ui_mismatch_ps": abs(signed),
        "ui_signed_ps": signed,
        "tap_signed_ps": window_mismatch(tap["time"], tap["tap"], start, end),
        "tap_mid_mv": mid_level(tap["time"], tap["tap"], start, end),
        "code_straight": straight,
        "code_swapped": swapped,
        "code_final": final,
        "ready": ready,
        "error": error,
        "dac_saturated": saturated,
        "unsteady_decisions": sum(not step.steady for step in decisions),
        "detector_gain_mv_per_ps": gain,
        "ripple_ps": max(abs(value) for value in ripples) * 1e3 / gain,
        "settle_ns": deck["settle_time"] * 1e9,
        "finished_ns": found["finished"][0] * 1e-3,
        "measure_start_ns": start * 1e9,
        "soa_warnings": soa.count_warnings(log, after=deck["ramp"]),
        "ngspice_cpu_s": cpu,
        "sim_ns": stop * 1e9,
    }
    values.update(prepare_run.run_statistics(log, STATISTICS))
    return values


# BENCHES

def signoff_run():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "clockpath" / "run"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    try:
        duty = float(os.environ["SIGNOFF_DUTY"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"SIGNOFF_DUTY must give the bench duty: {error}")
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise SystemExit("SIGNOFF_CORNER must name the corner")
    return folder, Path(header), Path(netlist), duty, corner_name


def run(folder):
    log, cpu = simulate(folder)
    try:
        values = measure(folder, log, cpu)
    except (TraceError, WaveformError, ValueError) as error:
        raise SystemExit(f"clock-path measurement failed: {error}")
    values["cpu_s"] = prepare_run.cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if not values["ready"]:
        raise SystemExit(f"the logic ended in error (dac_saturated {values['dac_saturated']}), not at ready")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "" and len(sys.argv) == 1:
        folder, header, netlist, duty, corner_name = signoff_run()
        prepare(folder, header, netlist, duty, corner_name)
        run(folder)
    elif mode == "prepare" and len(sys.argv) == 5:
        prepare_by_hand(Path(sys.argv[2]), sys.argv[3], float(sys.argv[4]))
    elif mode == "measure" and len(sys.argv) == 3:
        folder = Path(sys.argv[2])
        try:
            log = (folder / "clockpath_ngspice.log").read_text()
            values = measure(folder, log, float("nan"))
            del values["ngspice_cpu_s"]
        except (OSError, TraceError, WaveformError, ValueError) as error:
            raise SystemExit(f"clock-path measurement failed: {error}")
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
    else:
        raise SystemExit("usage: clockpath_loop.py | clockpath_loop.py prepare FOLDER CORNER DUTY | "
                         "clockpath_loop.py measure FOLDER")


if __name__ == "__main__":
    main()
