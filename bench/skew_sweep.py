#!/usr/bin/env python3
"""SR-to-mux clock advance swept to both failing edges with data through the registers and the mux block."""
import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import soa  # noqa: E402
from bench.measure.netlist import deck_parameter, folded_cells, spice_number  # noqa: E402
from bench.measure.waveform import WaveformError, crossings, read_wrdata, rising_crossings  # noqa: E402
from tools import prepare_run  # noqa: E402

BUILD = ROOT / "build" / "skew_sweep"
DECK = ROOT / "bench" / "cmlcore.sp"
CELLS = ["bias", "cmos_to_cml", "cml_sr5", "clock_input", "dcc_buffer", "clock_tree", "mux_block"]
LOCKED = ["typ", "slow", "slow_cold", "fast"]
COLUMNS = ["main", "pre", "post", "muxclock", "sreven", "srodd", "load"]
TAPS = {"main": 0, "pre": 1, "post": -1}  # bit offset of each tap against the slot
WAVEFORMS = "cmlcore.txt"

UI = 62.5e-12
PERIOD = 2 * UI
SLOTS = 100
SETTLE = spice_number(deck_parameter(DECK, "settle"))
FIRST_SLOT = SETTLE + 1652.5e-12  # nominal sample of slot 1, moved onto each tap's own eye centre
COARSE = 20   # ps between the coarse shifts
FINEST = 5    # ps between the last passing and first failing shift
REACH = 60    # ps; the coarse pass stops here on either side
CLUSTER = 5e-12  # s either side of the crossings' phase
FLOOR_MV = 50  # smallest sample of a passing run, a sixth of a tap's 300 mV swing


# MEASUREMENT

def prbs7(count, seed=(1, 0, 0, 0, 0, 0, 0)):
    """PRBS7 (x^7 + x^6 + 1) from the seven given bits, as the bench's streams carry it."""
    bits = list(seed)
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count])


BITS = prbs7(SLOTS + 2)


def wrap(value, span):
    """value folded into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


def eye_phase(edges, reference):
    """Phase within the UI, counted from reference, of the densest cluster of crossings. Glitches
    of a failing run cross at other phases, so the phase with most crossings within CLUSTER of it
    is taken, and the mean of those crossings refines it."""
    if len(edges) < 4:
        raise WaveformError(f"only {len(edges)} crossings to place the eye on")
    phase = (edges - reference) % UI
    grid = np.arange(0, UI, 0.25e-12)
    counts = np.sum(np.abs(wrap(phase[None, :] - grid[:, None], UI)) < CLUSTER, axis=1)
    best = grid[np.argmax(counts)]
    near = wrap(phase - best, UI)
    return (best + np.mean(near[np.abs(near) < CLUSTER])) % UI


def sample_times(edges, reference):
    """Slot 1 to SLOTS on the tap's eye centre, half a UI from the crossings and nearest to
    the nominal slot. The nominal slot must lie within a quarter UI of that centre, so that no
    slot is taken for its neighbour."""
    centre = (eye_phase(edges, reference) + UI / 2) % UI
    offset = wrap(centre - (FIRST_SLOT - reference) % UI, UI)
    if abs(offset) > UI / 4:
        raise WaveformError(f"the eye centre lies {offset * 1e12:.1f} ps from the nominal slot")
    return FIRST_SLOT + offset + UI * np.arange(SLOTS), offset


def check_taps(columns, reference):
    """Wrong bits, the smallest sample and the sample offset of each tap."""
    time = columns["time"]
    first, last = FIRST_SLOT - UI, FIRST_SLOT + SLOTS * UI
    if time[0] > first or time[-1] < last:
        raise WaveformError("the run does not cover the compared slots")
    figures = {}
    for tap, shift in TAPS.items():
        signal = columns[tap]
        edges = crossings(time, signal)
        edges = edges[(edges > first) & (edges < last)]
        times, offset = sample_times(edges, reference)
        samples = np.interp(times, time, signal)
        expected = BITS[1 + shift:1 + shift + SLOTS]
        figures[tap] = {
            "wrong": int(np.sum((samples > 0).astype(int) != expected)),
            "smallest_mv": float(np.min(np.abs(samples)) * 1e3),
            "sample_offset_ps": float(offset * 1e12),
        }
    return figures


def clock_edges(columns, name, start, stop):
    edges = rising_crossings(columns["time"], columns[name], 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 4:
        raise WaveformError(f"{name} rises only {len(edges)} times between the slots")
    return edges


def advance(sr_edges, mux_edges, shift):
    """How far each SR clock rise trails the mux clock's nearest rise, in s. The shift that the
    SR path's source was given is taken off before the pairing and put back after, so each SR
    rise is paired with the mux rise of its own cycle even beyond half a period."""
    unshifted = sr_edges - shift
    nearest = mux_edges[np.argmin(np.abs(unshifted[:, None] - mux_edges[None, :]), axis=1)]
    values = shift + unshifted - nearest
    outside = np.abs(unshifted - nearest) > PERIOD / 2
    if np.any(outside):
        raise WaveformError("an SR clock rise has no mux clock rise within half a period")
    return values


def load_window(columns, sr_edges):
    """Time from ld's rise to the load edge and from the load edge to ld's fall, in s, where the
    load edge is the one SR clock rise while ld is high."""
    time, load = columns["time"], columns["load"]
    rises = rising_crossings(time, load, 0.0)
    falls = rising_crossings(time, -load, 0.0)
    before, after = [], []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            continue
        inside = sr_edges[(sr_edges > rise) & (sr_edges < later[0])]
        if len(inside) != 1:
            raise WaveformError(f"ld is high over {len(inside)} SR clock rises, not one")
        before.append(inside[0] - rise)
        after.append(later[0] - inside[0])
    if not before:
        raise WaveformError("ld never rises and falls around an SR clock rise")
    return float(np.mean(before)), float(np.mean(after))


def measure(columns, shift):
    """Every figure of one run from its waveforms; shift in s."""
    start, stop = FIRST_SLOT - UI, FIRST_SLOT + SLOTS * UI
    mux_edges = clock_edges(columns, "muxclock", start - PERIOD, stop + PERIOD)
    mux_falls = rising_crossings(columns["time"], -columns["muxclock"], 0.0)
    figures = {"taps": check_taps(columns, mux_edges[0])}
    for register in ("sreven", "srodd"):
        values = advance(clock_edges(columns, register, start, stop), mux_edges, shift)
        figures[f"advance_{register}_ps"] = float(np.mean(values) * 1e12)
        figures[f"advance_{register}_spread_ps"] = float(np.ptp(values) * 1e12)
    highs = [fall - rise for rise in mux_edges for fall in mux_falls[mux_falls > rise][:1]]
    if not highs:
        raise WaveformError("the mux clock never falls after it rises")
    figures["mux_clock_high_ps"] = float(np.mean(highs) * 1e12)
    before, after = load_window(columns, clock_edges(columns, "sreven", 0.0, columns["time"][-1]))
    figures["load_before_ps"] = before * 1e12
    figures["load_after_ps"] = after * 1e12
    return figures


def advance_ps(figures):
    return (figures["advance_sreven_ps"] + figures["advance_srodd_ps"]) / 2


def passes(result):
    """No wrong bit and no sample within FLOOR_MV of zero on any tap."""
    return all(tap["wrong"] == 0 and tap["smallest_mv"] >= FLOOR_MV for tap in result["taps"].values())


# RUNS

def versions():
    """git blob names of the bench and of each cell's netlist as the run takes it."""
    paths = [DECK] + prepare_run.cell_netlists(CELLS)
    names = {}
    for path in paths:
        blob = subprocess.run(["git", "hash-object", str(path)], capture_output=True, text=True, check=True)
        names[str(path.relative_to(ROOT))] = blob.stdout.strip()[:10]
    return names


def commit(netlists):
    """The commit the run is made on, marked when its bench or a cell differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *netlists], cwd=ROOT)
    return head.stdout.strip() + (" with changes" if changed.returncode else "")


def deck_text(shift_ps):
    lines = ["cmlcore skew sweep", ".include header.spice", ".include cells_folded.spice",
             f".param sr_skew={shift_ps}p", f".include {DECK}", ".end"]
    return "\n".join(lines) + "\n"


def write_cells(folder):
    """The cells with each MOS's parallel fingers folded into one instance, as the lane takes them."""
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in prepare_run.cell_netlists(CELLS)))
    folded_cells(folder / "cells.spice", folder / "cells_folded.spice")


def simulate(folder):
    """ngspice -b on deck.sp in folder, with its log in deck.log. Returns the log and the CPU time of
    that ngspice process alone, which the children's total cannot give while two run at once.
    It fails unless ngspice exits cleanly and writes the waveforms afresh."""
    (folder / WAVEFORMS).unlink(missing_ok=True)
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "deck.log").read_text()
    if process.returncode != 0 or not (folder / WAVEFORMS).exists():
        raise SystemExit(f"ngspice failed in {folder} (exit {process.returncode}); see deck.log")
    return text, usage.ru_utime + usage.ru_stime


def run(folder, corner, shift_ps, netlists, reuse=True):
    """One ngspice run of the bench at one corner and shift, or its earlier result when it was made
    from the same netlists and reuse is allowed. A run that cannot be measured stops the sweep."""
    folder = Path(folder)
    saved = folder / "result.json"
    if reuse and saved.exists():
        result = json.loads(saved.read_text())
        if result.get("netlists") == netlists and result.get("corner") == corner and result.get("shift_ps") == shift_ps:
            return result
    prepare_run.prepare(folder, corner)
    write_cells(folder)
    (folder / "deck.sp").write_text(deck_text(shift_ps))
    log, cpu = simulate(folder)
    try:
        columns = read_wrdata(folder / WAVEFORMS, COLUMNS, merge_repeated_times=True)
        figures = measure(columns, shift_ps * 1e-12)
        warnings = soa.count_warnings(log)
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"{folder}: {error}")
    result = {"corner": corner, "shift_ps": shift_ps, "netlists": netlists, "commit": commit(netlists),
              "cpu_s": round(cpu, 1),
              "soa_warnings": warnings, **figures}
    result["advance_ps"] = advance_ps(result)
    result["pass"] = passes(result)
    saved.write_text(json.dumps(result, indent=1) + "\n")
    (folder / "result.txt").write_text(run_row(result) + "\n")
    return result


# SEARCH

def next_shift(side, passing, failing, step=COARSE, probe=None):
    """The next shift on one side (+1 delays the SR clock, -1 advances it), or None when the edge is
    bracketed to FINEST or the coarse pass has reached REACH without failing. A probe, when given,
    is where the coarse pass starts."""
    if failing is None:
        if probe is not None and passing * side < probe * side:
            return probe
        shift = passing + side * step
        return shift if abs(shift) <= REACH else None
    if abs(failing - passing) <= FINEST:
        return None
    return (passing + failing) / 2


def probes(guide, corner, centre_advance):
    """The shifts at which an earlier sweep's last passing runs would now lie, to FINEST."""
    runs, _ = read_sweep(guide, corner)
    edges = window(runs)
    return {side: FINEST * round((edges[side][0] - centre_advance) / FINEST) for side in (-1, +1)}


def search(corners, build, jobs, guide=None):
    """Both edges at each corner: the centre first, then each side's coarse pass and halving. The
    runs of every corner and side share jobs ngspice processes. With a guide (an earlier sweep's
    build folder) the coarse pass starts where that sweep's edges would now lie and moves 2 FINEST
    at a time."""
    netlists = versions()
    step = 2 * FINEST if guide else COARSE
    state = {corner: {"runs": [], "probes": {}, +1: [0, None], -1: [0, None]} for corner in corners}
    pending = {}

    def folder(corner, shift):
        return Path(build) / corner / f"skew{shift:g}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def submit(corner, side, shift):
            future = pool.submit(run, folder(corner, shift), corner, shift, netlists)
            pending[future] = (corner, side, shift)

        def advance_side(corner, side):
            record = state[corner]
            following = next_shift(side, *record[side], step=step, probe=record["probes"].get(side))
            if following is not None:
                submit(corner, side, following)

        for corner in corners:
            submit(corner, 0, 0)
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                corner, side, shift = pending.pop(future)
                result = future.result()
                record = state[corner]
                record["runs"].append(result)
                print(run_row(result), flush=True)
                if side == 0:
                    if not passes(result):
                        continue
                    if guide:
                        record["probes"] = probes(guide, corner, result["advance_ps"])
                    for each in (+1, -1):
                        advance_side(corner, each)
                    continue
                record[side][0 if passes(result) else 1] = shift
                advance_side(corner, side)
    for corner in corners:
        summary = {"corner": corner, "netlists": netlists, "runs": state[corner]["runs"], "step_ps": step}
        if guide:
            guide_runs, _ = read_sweep(guide, corner)
            summary["guide"] = {"commits": commits(guide_runs),
                                "probes": {str(side): shift for side, shift in state[corner]["probes"].items()}}
        (Path(build) / corner / "sweep.json").write_text(json.dumps(summary, indent=1) + "\n")


def remeasure(build):
    """Every kept result measured again from its saved waveforms, with its CPU time and commit."""
    for path in sorted(Path(build).glob("*/*/result.json")):
        result = json.loads(path.read_text())
        try:
            columns = read_wrdata(path.parent / WAVEFORMS, COLUMNS, merge_repeated_times=True)
            figures = measure(columns, result["shift_ps"] * 1e-12)
        except (WaveformError, ValueError) as error:
            raise SystemExit(f"{path.parent}: {error}")
        result.update(figures)
        result["advance_ps"] = advance_ps(result)
        result["pass"] = passes(result)
        path.write_text(json.dumps(result, indent=1) + "\n")
        (path.parent / "result.txt").write_text(run_row(result) + "\n")
        print(run_row(result))


def centre(corners, build, jobs):
    """The centre run alone at each corner, in CORNER/centre."""
    netlists = versions()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, Path(build) / corner / "centre", corner, 0, netlists) for corner in corners]
        for future in futures:
            print(run_row(future.result()), flush=True)


# TABLES

def run_row(result):
    taps = result["taps"]
    return (f"| {result['corner']} | {result['shift_ps']:g} | {result['advance_ps']:.1f} | "
            f"{taps['main']['wrong']} | {taps['pre']['wrong']} | {taps['post']['wrong']} | "
            f"{min(tap['smallest_mv'] for tap in taps.values()):.0f} | {result['soa_warnings']} | "
            f"{result['cpu_s']:.0f} | {'pass' if passes(result) else 'fail'} |")


def window(runs):
    """The sweep's edges as advances in ps: for each side the last passing run and the first
    failing one beyond it (None when the coarse pass reached REACH without a failure)."""
    by_shift = sorted(runs, key=lambda result: result["shift_ps"])
    centre_runs = [result for result in by_shift if result["shift_ps"] == 0]
    if len(centre_runs) != 1:
        raise SystemExit(f"the sweep holds {len(centre_runs)} centre runs")
    if not passes(centre_runs[0]):
        raise SystemExit(f"{centre_runs[0]['corner']}: the centre run fails")
    edges = {}
    for side in (-1, +1):
        passing, failing = centre_runs[0], None
        for result in by_shift[::side]:
            if result["shift_ps"] * side <= 0:
                continue
            if passes(result) and failing is None:
                passing = result
            elif not passes(result) and (failing is None or result["shift_ps"] * side < failing["shift_ps"] * side):
                failing = result
        if failing is not None and failing["shift_ps"] * side < passing["shift_ps"] * side:
            raise SystemExit(f"{passing['corner']}: a run fails inside a passing one")
        edges[side] = (passing["advance_ps"], failing["advance_ps"] if failing else None)
    return edges


def placement(edges, value):
    """Margins below and above value, and whether it lies in the middle third of the window."""
    low, high = edges[-1][0], edges[+1][0]
    width = high - low
    return value - low, high - value, low + width / 3 <= value <= high - width / 3


def read_sweep(build, corner, whole=False):
    """The runs and netlists of one corner's sweep, or its whole record."""
    path = Path(build) / corner / "sweep.json"
    try:
        sweep = json.loads(path.read_text())
        runs = sweep["runs"]
        netlists = sweep["netlists"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"{path}: {error}")
    return sweep if whole else (runs, netlists)


def read_centre(build, corner):
    path = Path(build) / corner / "centre" / "result.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")


def edge_text(edge):
    passing, failing = edge
    if failing is None:
        return f"{passing:.1f} (no failure within {REACH} ps)"
    return f"{passing:.1f} (fails at {failing:.1f})"


def netlist_text(netlists):
    return ", ".join(f"{path} {name}" for path, name in netlists.items())


def netlist_groups(by_corner):
    """The netlists once for all corners when they agree, else corner by corner."""
    texts = {corner: netlist_text(netlists) for corner, netlists in by_corner.items()}
    if len(set(texts.values())) == 1:
        return next(iter(texts.values()))
    return "; ".join(f"{corner}: {text}" for corner, text in texts.items())


def spread(values, digits=0):
    return f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"


def commits(runs):
    return ", ".join(sorted({result["commit"] for result in runs}))


def table(corners, build):
    sweeps = {corner: read_sweep(build, corner) for corner in corners}
    lines = [
        "Generated by `make skew-sweep`. Do not edit by hand.",
        "",
        "# SR-to-mux clock advance",
        "",
        "The shift registers launch E0 and O0 on the rising SR clock, and the mux block's latches "
        "take them on its local clock. The advance is the time by which the mux block's latch "
        "clock rises ahead of the SR clock, both read as zero crossings of the differential "
        "clock at the clock pairs' bases. For the SR clock that is the clock line at flop 4 of each "
        "register, whose latches launch E0 and O0. For the mux clock it is the block's local clock "
        "lckp/lckn, which the capacitance-only extraction makes one node with its latches' clock "
        "bases. The advance is given as the mean of the two registers over the compared slots.",
        "",
        "The runs come from bench/cmlcore.sp, in which the converters, both shift registers and "
        "the mux block run as transistors (the mux block as extracted from its layout, the rest "
        "schematic) and carry PRBS7. The mux block's clock and the SR clock come from two copies "
        "of the lane's clock path (clock input, DCC buffer at code 128, clock tree), each driven "
        "from its own bench source, and the shift moves the SR path's source only. The SR branch's "
        "output reaches each register's own clock followers through the lane's 40 um feeds. A positive "
        "shift delays the SR clock and raises the advance. Each run compares 100 UI on each of "
        "main, pre and post, sampled at each tap's own eye centre (half a UI from the phase at "
        "which most of its crossings lie).",
        "",
        f"Each corner runs the centre first. The coarse pass then moves {COARSE} ps at a time on "
        f"each side up to {REACH} ps until a run fails, and each later run halves the "
        "interval between the largest passing shift and the smallest failing one until it is "
        f"{FINEST} ps. A run fails with a wrong bit or a sample within {FLOOR_MV} mV of zero on any tap, "
        "a sixth of a tap's 300 mV swing. The window runs from the advance of the last passing run on the low side to "
        "that of the last passing run on the high side. The margins are counted from the centre "
        "run to those passing runs, so each edge lies less than 5 ps beyond its margin.",
        "",
        "## Windows",
        "",
        "Runs of `python3 bench/skew_sweep.py search` (make skew-sweep) on "
        f"{commits([run for corner in corners for run in sweeps[corner][0]])}, schematic with the "
        "mux block extracted.",
        "",
        "| corner | advance at the centre (ps) | low edge (ps) | high edge (ps) | margin below (ps) | "
        "margin above (ps) | middle third | runs | CPU s |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    summaries = {}
    for corner in corners:
        runs, netlists = sweeps[corner]
        edges = window(runs)
        centre_run = next(result for result in runs if result["shift_ps"] == 0)
        below, above, middle = placement(edges, centre_run["advance_ps"])
        summaries[corner] = (edges, netlists)
        lines.append(
            f"| {corner} | {centre_run['advance_ps']:.1f} | {edge_text(edges[-1])} | {edge_text(edges[+1])} | "
            f"{below:.1f} | {above:.1f} | {'yes' if middle else 'no'} | {len(runs)} | "
            f"{sum(result['cpu_s'] for result in runs):.0f} |")
    centre_runs = [next(result for result in sweeps[corner][0] if result["shift_ps"] == 0) for corner in corners]
    guided = {corner: read_sweep(build, corner, whole=True).get("guide") for corner in corners}
    guided = {corner: guide for corner, guide in guided.items() if guide}
    if guided:
        where = "every corner" if len(guided) == len(corners) else ", ".join(guided)
        firsts = [f"{guide['probes']['-1']:g} and {guide['probes']['1']:g} ps at {corner}" for corner, guide in guided.items()]
        lines += ["", "At {} the coarse pass did not start from the centre. It began on each side at the shift "
                  "where the last passing run of an earlier sweep ({}) would now lie, and moved {} ps at a time "
                  "from there. Those first shifts were {}.".format(
                      where, ", ".join(sorted({guide["commits"] for guide in guided.values()})), 2 * FINEST,
                      ", ".join(firsts[:-1]) + (" and " if len(firsts) > 1 else "") + firsts[-1])]
    lines += [
        "",
        "At the centre runs ld rose {} to {} ps ahead of the load edge at the registers and fell {} to {} ps "
        "after it, and the mux clock stayed high for {} to {} ps of its {:g} ps period.".format(
            *spread([result["load_before_ps"] for result in centre_runs]),
            *spread([result["load_after_ps"] for result in centre_runs]),
            *spread([result["mux_clock_high_ps"] for result in centre_runs], 1), PERIOD * 1e12),
        "",
        "Netlists of the sweep, as git blob names: " + netlist_groups({corner: summaries[corner][1] for corner in corners}) + ".",
    ]

    centres = {corner: read_centre(build, corner) for corner in corners}
    moved = {corner: result for corner, result in centres.items()
             if result and result["netlists"] != summaries[corner][1]}
    if moved:
        lines += [
            "",
            "## Centre after the trim",
            "",
            "Runs of `python3 bench/skew_sweep.py centre` (make skew-centre) on "
            f"{commits(moved.values())}, "
            "set against the windows above. The trim changes only the SR branch's delay, so the "
            "window, counted in advance, is taken from the sweep.",
            "",
            "| corner | advance (ps) | main, pre, post wrong | smallest sample (mV) | margin below (ps) | "
            "margin above (ps) | middle third | CPU s |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for corner, result in moved.items():
            below, above, middle = placement(summaries[corner][0], result["advance_ps"])
            taps = result["taps"]
            lines.append(
                f"| {corner} | {result['advance_ps']:.1f} | {taps['main']['wrong']}, {taps['pre']['wrong']}, "
                f"{taps['post']['wrong']} | {min(tap['smallest_mv'] for tap in taps.values()):.0f} | "
                f"{below:.1f} | {above:.1f} | {'yes' if middle else 'no'} | {result['cpu_s']:.0f} |")
        lines.append("")
        lines.append("Netlists of the centre runs: "
                     + netlist_groups({corner: result["netlists"] for corner, result in moved.items()}) + ".")

    lines += [
        "",
        "## Runs",
        "",
        "Each corner's runs in the order they finished. The advance is measured in each run, and the "
        "smallest sample is the least of the three taps.",
        "",
        "| corner | SR shift (ps) | advance (ps) | main wrong | pre wrong | post wrong | "
        "smallest sample (mV differential) | SOA warnings | CPU s | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines += [run_row(result) for result in sweeps[corner][0]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["search", "centre", "table", "run", "remeasure"])
    parser.add_argument("--corners", nargs="+", default=LOCKED)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--guide", help="an earlier sweep's build folder, for search")
    parser.add_argument("--shift", type=float, default=0.0, help="ps, for run")
    parser.add_argument("--folder", help="run folder, for run")
    parser.add_argument("--output", default=str(ROOT / "doc" / "skew_sweep.md"))
    args = parser.parse_args()
    if args.action == "search":
        search(args.corners, args.build, args.jobs, args.guide)
    elif args.action == "remeasure":
        remeasure(args.build)
    elif args.action == "centre":
        centre(args.corners, args.build, args.jobs)
    elif args.action == "run":
        if len(args.corners) != 1 or not args.folder:
            raise SystemExit("run takes one corner and --folder")
        print(run_row(run(args.folder, args.corners[0], args.shift, versions(), reuse=False)))
    else:
        Path(args.output).write_text(table(args.corners, args.build))


if __name__ == "__main__":
    main()
