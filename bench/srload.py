#!/usr/bin/env python3
"""Setup and hold of the SR load against the converted streams, by a fixed-count search of load_shift."""
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import netlist, soa, srload  # noqa: E402
from bench.measure.waveform import WaveformError  # noqa: E402
from tools import prepare_run  # noqa: E402

BUILD = ROOT / "build" / "srload"
CELLS = ["bias", "div5_hbt", "cml_to_cmos", "div5_cmos", "div2_cmos", "tspc_sr5", "cmos_to_cml", "cml_sr5", "mux_block"]
COLUMNS = ["cksr", "ldb", "c16a", "c16b", "e0", "o0", "ck16_level", "ld320_level"] + [f"cs{m}" for m in range(10)]
LOCKED = ["typ", "slow", "slow_cold", "fast"]
CROSSED = [
    "slow_cold_high", "fast_hot_low", "fastmos_slowpass_cold",
    "fastmos_slowpass_hot", "slowmos_fastpass_hot", "slowmos_fastpass_cold",
]
TARGET_PS = 100
DECK = ROOT / "bench" / "srload.sp"
SETTLE = netlist.spice_number(netlist.deck_parameter(DECK, "settle"))  # warnings before it belong to the start
LARGEST_STEP = netlist.deck_parameter(DECK, "tmax")
STEPS = {"locked": 2, "crossed": 0}  # search runs on each side; a crossed side is swept only when close
PAST_CROSSING = 30  # ps; a load this far past the last stream crossing cannot take the right bit
FIRST_PROBE = 30    # ps inside the raw distance, and never under the target
# A crossed corner sweeps a side whose raw distance is under this. The setup margin has come out
# up to 30 ps under its raw distance and the hold margin at fast 28 ps under it, so a side left
# unswept must clear the target by that much.
SWEEP_BELOW_PS = TARGET_PS + FIRST_PROBE


def cell_path(cell):
    """The cell as signoff gives it (a drawn cell extracted), or the copy in the folder that
    SRLOAD_CELLS names when it holds one."""
    folder = os.environ.get("SRLOAD_CELLS")
    if folder and (Path(folder) / f"{cell}.sp").exists():
        return Path(folder).resolve() / f"{cell}.sp"
    return prepare_run.cell_netlists([cell])[0]


ATTEMPTS = [(False, None), (True, None), (True, "1n")]  # gear, supply ramp
STOPPED = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: trouble with ([^:\s]+)")


class RunFailed(SystemExit):
    def __init__(self, message, attempts):
        super().__init__(message)
        self.attempts = attempts


def deck_text(shift_ps, gear=False, ramp=None):
    lines = ["CASEL SR load window", ".include header.spice"]
    if gear:
        # A run that stops with "timestep too small" is run again with gear, then with a
        # slower supply ramp.
        lines.append(".option method=gear")
    lines += [f".include {cell_path(cell)}" for cell in CELLS]
    lines += [f".param load_shift={shift_ps}p", f".include {ROOT / 'bench' / 'srload.sp'}"]
    if ramp:
        lines.append(f".param ramp={ramp}")
    return "\n".join(lines + [".end"]) + "\n"


def spaced(value):
    """2p as 2 ps, 1n as 1 ns."""
    return f"{value[:-1]} {value[-1]}s"


def attempt_text(attempt):
    return (f"{attempt['integration']}, {spaced(attempt['largest_step'])} largest step, "
            f"{spaced(attempt['supply_ramp'])} supply ramp: {attempt['outcome']}")


def corner_supply(corner):
    entry = prepare_run.corner(corner)
    return float(entry["vdd"])


def simulate(folder, shift_ps, gear, ramp, number):
    (folder / "deck.sp").write_text(deck_text(shift_ps, gear, ramp))
    (folder / "srload.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    (folder / f"attempt{number}.log").write_text(log)
    return result, log, cpu


def outcome(result, log, folder):
    if result.returncode == 0 and (folder / "srload.txt").exists():
        return "finished"
    stops = STOPPED.findall(log)
    if stops:
        time, device = stops[-1]
        return f"timestep too small at {float(time) * 1e9:.4g} ns, {device}"
    return f"ngspice exit {result.returncode}"


def run(folder, corner, shift_ps):
    """One srload run at one load_shift, measured; the figures are also kept in figures.json."""
    prepare_run.prepare(folder, corner)
    for old in folder.glob("attempt*.log"):
        old.unlink()
    attempts = []
    for number, (gear, ramp) in enumerate(ATTEMPTS, 1):
        versions = schematic_versions()
        result, log, cpu = simulate(folder, shift_ps, gear, ramp, number)
        attempts.append({"integration": "gear" if gear else "trapezoidal", "supply_ramp": ramp or "100p",
                         "largest_step": LARGEST_STEP, "outcome": outcome(result, log, folder),
                         "log": str(folder / f"attempt{number}.log")})
        if result.returncode == 0 or "Timestep too small" not in log:
            break
    # ngspice reads the cells when it starts, so a cell that changed during the run leaves its
    # version in doubt and the run is not used.
    if schematic_versions() != versions:
        raise SystemExit(f"a schematic changed during the run at {corner}, shift {shift_ps} ps: rerun make srload")
    if attempts[-1]["outcome"] != "finished":
        raise RunFailed(f"ngspice failed at {corner}, shift {shift_ps} ps, in {len(attempts)} attempts ("
                        + "; ".join(attempt_text(attempt) for attempt in attempts) + ")", attempts)
    try:
        columns = srload.read_run(folder / "srload.txt", COLUMNS)
        settled = columns["time"] >= SETTLE
        columns = {name: values[settled] for name, values in columns.items()}
        check, (delay_min, delay_max), (raw_before, raw_after) = srload.measure(
            columns, corner_supply(corner), shift_ps * 1e-12)
        warnings = soa.count_warnings(log, after=SETTLE)
        vbn_start, vbn_end = logged_value(log, "vbn_start"), logged_value(log, "vbn_end")
        c16_to_ck16 = srload.clock_delay(columns["time"], columns["c16a"], columns["ck16_level"], corner_supply(corner))
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"srload measurement failed at {corner}, shift {shift_ps} ps: {error}")
    figures = {
        "corner": corner,
        "shift_ps": shift_ps,
        "schematics": versions,
        "loads_compared": check.loads_compared,
        "bits_compared": check.bits_compared,
        "wrong_bits": check.wrong_bits,
        "ld_setup_ps": check.enable_setup * 1e12,
        "ld_hold_ps": check.enable_hold * 1e12,
        "smallest_sample_mv": check.smallest_sample * 1e3,
        "c16_to_ck16_ps": c16_to_ck16 * 1e12,
        "stream_delay_min_ps": delay_min * 1e12,
        "stream_delay_max_ps": delay_max * 1e12,
        "raw_setup_ps": raw_before * 1e12,
        "raw_hold_ps": raw_after * 1e12,
        "soa_warnings": warnings,
        "integration": "gear" if gear else "trapezoidal",
        "supply_ramp": ramp or "100p",
        "largest_step": LARGEST_STEP,
        "attempts": attempts,
        "bench_version": bench_version(),
        "bench": "capacitive mux load",
        "vbn_start_mv": vbn_start * 1e3,
        "vbn_end_mv": vbn_end * 1e3,
        "cpu_s": cpu,
    }
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def schematic_versions():
    """Git blob name of each schematic the deck includes, as it stood for the run."""
    names = {}
    for cell in CELLS:
        result = subprocess.run(["git", "hash-object", str(cell_path(cell))], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"cannot read {cell_path(cell)}")
        names[cell] = result.stdout.strip()[:10]
    return names


def bench_version():
    result = subprocess.run(["git", "hash-object", str(ROOT / "bench" / "srload.sp")], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit("cannot read bench/srload.sp")
    return result.stdout.strip()[:10]


def logged_value(log, name):
    """A value that the deck prints as "name = value"."""
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == name and parts[1] == "=":
            return float(parts[2])
    raise WaveformError(f"the log holds no {name}")


def steps(corner, raw_ps):
    """Search runs on one side, whose raw distance at the centre is raw_ps. A crossed corner
    sweeps a side as a locked one does when that distance is under SWEEP_BELOW_PS. SRLOAD_STEPS
    overrides the count of a swept side for a shorter search."""
    if corner not in LOCKED and raw_ps >= SWEEP_BELOW_PS:
        return STEPS["crossed"]
    if os.environ.get("SRLOAD_STEPS"):
        return int(os.environ["SRLOAD_STEPS"])
    return STEPS["locked"]


def side_passes(side, raw_ps):
    """A swept side passes with its margin at the target, a side left unswept with its raw
    distance clear of the target by the margin that a sweep has been seen to lose."""
    if side["bound"] == "not swept":
        return raw_ps >= SWEEP_BELOW_PS
    return side["margin_ps"] is not None and side["margin_ps"] >= TARGET_PS


def passes(figures):
    return figures["wrong_bits"] == 0


def search(corner):
    """Centre run, then STEPS runs on each side; the margin is the largest passing shift."""
    folder = BUILD / corner
    runs, unfinished = [], []

    def probe(shift_ps):
        place = folder / f"shift{shift_ps:+d}"
        kept = place / "figures.json"
        figures = None
        decks = [deck_text(shift_ps, *attempt) for attempt in ATTEMPTS]
        if kept.exists() and (place / "deck.sp").exists() and (place / "deck.sp").read_text() in decks:
            figures = json.loads(kept.read_text())
            if figures.get("schematics") != schematic_versions() or figures.get("bench_version") != bench_version():
                figures = None
        if figures is None:
            figures = run(place, corner, shift_ps)
        runs.append(figures)
        print(f"{corner} shift {shift_ps:+d} ps: {figures['wrong_bits']} wrong bits in {figures['bits_compared']}", flush=True)
        return passes(figures)

    try:
        centre_passes = probe(0)
    except SystemExit as error:
        # A centre run that cannot finish is kept as a failed row, never as a pass.
        result = {"corner": corner, "failed": str(error), "attempts": getattr(error, "attempts", []), "runs": []}
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "search.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{corner}: {error}", flush=True)
        return result
    centre = runs[0]
    sides = {}
    for side, sign, raw in (("setup", -1, centre["raw_setup_ps"]), ("hold", 1, centre["raw_hold_ps"])):
        if not centre_passes:
            sides[side] = {"margin_ps": None, "failing_ps": 0, "bound": "centre fails"}
            continue
        if steps(corner, raw) == 0:
            sides[side] = {"margin_ps": None, "failing_ps": None, "bound": "not swept"}
            continue
        low, high, tested_high, stopped = 0, int(round(raw)) + PAST_CROSSING, False, None
        for step in range(steps(corner, raw)):
            first = max(int(round(raw)) - FIRST_PROBE, TARGET_PS)
            shift = first if step == 0 and first < high else (low + high) // 2
            if shift <= low or shift >= high:
                break
            try:
                passed = probe(sign * shift)
            except SystemExit as error:
                # A side run that cannot finish or be measured ends that side's search, and the
                # row shows it as a miss.
                unfinished.append({"shift_ps": sign * shift, "failed": str(error),
                                   "attempts": getattr(error, "attempts", [])})
                print(f"{corner}: {error}", flush=True)
                stopped = sign * shift
                break
            if passed:
                low = shift
            else:
                high, tested_high = shift, True
        sides[side] = {"margin_ps": low, "failing_ps": high if tested_high else None,
                       "bound": "found" if tested_high else "lower bound", "unfinished_ps": stopped}
    result = {"corner": corner, "centre": centre, "sides": sides, "runs": runs, "unfinished": unfinished}
    (folder / "search.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def margin_text(side):
    if side["bound"] == "not swept":
        return "not swept"
    if side["margin_ps"] is None:
        return "none"
    if side["margin_ps"] == 0 and side["failing_ps"] is not None:
        return f"under {side['failing_ps']}"
    text = f"{side['margin_ps']}"
    if side["bound"] == "lower bound":
        text = "at least " + text
    else:
        text += f" (fails at {side['failing_ps']})"
    return text


def settings_note(result):
    """The runs of the row that needed a retry, grouped by the attempt that finished."""
    groups = {}
    for run_figures in result["runs"]:
        attempts = run_figures.get("attempts", [])
        if len(attempts) > 1:
            last = attempts[-1]
            setting = f"{last['integration']} and a {spaced(last['supply_ramp'])} ramp at attempt {len(attempts)}"
            groups.setdefault(setting, []).append(f"{run_figures['shift_ps']:+d}")
    return [f"shift{'s' if len(shifts) > 1 else ''} {', '.join(shifts)} ps finished with {setting}"
            for setting, shifts in groups.items()]


def unfinished_text(entry):
    attempts = entry.get("attempts", [])
    if not attempts:
        return entry["failed"]
    return "; ".join(f"attempt {number}, {attempt_text(attempt)}" for number, attempt in enumerate(attempts, 1))


def committed_blob(path, commit="HEAD"):
    """Git blob name of a file as commit holds it, or None."""
    result = subprocess.run(["git", "rev-parse", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip()[:10] if result.returncode == 0 else None


def commit_text(schematics, benches):
    """Which commit holds the files the runs used, as a sentence for the table's preamble."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not schematics:
        return ""
    paths = {f"spice/{cell}.sp": name for cell, name in schematics.items() if cell != "mux_block"}
    if len(benches) == 1:
        paths["bench/srload.sp"] = next(iter(benches))
    differing = [path for path, name in paths.items() if committed_blob(path) != name]
    if differing:
        return f" Of these, {', '.join(differing)} differ from commit {head.stdout.strip()}."
    return (f" These are the files of commit {head.stdout.strip()}, and the mux block is its layout's extraction "
            "(build/extracted/mux_block.spice).")


def table(corners, run_corners=None):
    """doc/srload_window.md from the searches of run_corners (every corner unless named); a corner
    left out is a row that was not run, and a miss like any other."""
    run_corners = corners if run_corners is None else run_corners
    unknown = [corner for corner in run_corners if corner not in corners]
    if unknown:
        raise SystemExit(f"no such corner: {', '.join(unknown)}")
    results, left_out = [], [corner for corner in corners if corner not in run_corners]
    for corner in corners:
        if corner in left_out:
            continue
        path = BUILD / corner / "search.json"
        if not path.exists():
            raise SystemExit(f"no search for {corner}: run make srload")
        results.append(json.loads(path.read_text()))
    schematics, benches = {}, set()
    for run_figures in (run for result in results for run in result["runs"]):
        for cell, name in run_figures["schematics"].items():
            if schematics.setdefault(cell, name) != name:
                raise SystemExit(f"the runs used different versions of spice/{cell}.sp: rerun make srload")
        benches.add(run_figures.get("bench_version", "unknown"))
    if len(benches) > 1:
        raise SystemExit("the runs used different versions of bench/srload.sp: rerun make srload")
    first = sorted({result["corner"] for result in results for run in result["runs"] if run.get("bench") != "capacitive mux load"})
    example = ""
    for result in results:
        if "failed" in result:
            continue
        hold, raw = result["sides"]["hold"], result["centre"]["raw_hold_ps"]
        if hold["margin_ps"] is not None and hold["margin_ps"] > round(raw):
            example = (f" (at {result['corner']} the registers still load right {hold['margin_ps']} ps late with "
                       f"{raw:.0f} ps of raw distance)")
            break
    lines = [
        "Generated by `make srload`. Do not edit by hand.",
        "",
        "# SR load window",
        "",
        "The CML shift registers load on the SR clock's rising edge while ld is high. ld comes from the "
        "HBT divide-by-5, which decodes state 110 (Q1 AND Q2), so the registers load on the third 8 GHz "
        "edge after c16 rises and take the stream bits that ck16 launched in the c16 cycle before.",
        "",
        "The figures come from bench/srload.sp (schematic, transistors): the ten TSPC registers on ck16 and "
        "ld320, div5_cmos and div2_cmos, cml_to_cmos from divider A's c16, the ten CMOS-to-CML converters, both "
        "CML shift registers with ld from divider B, and the mux block as their load. The SR clock, mux clock and divider B run load_shift later than divider A, so ld and the load "
        "edge move together against the streams. Each run compares ten bits in every load that carries the "
        "word (at least five loads, fifty bits) with the stream bit that the load phase intends.",
        "",
        f"Each corner runs `python3 bench/srload.py search CORNER` (folders build/srload/CORNER/shiftN, N the "
        f"load shift in ps, listed in the shifts column in the order they ran). At a locked corner a centre run "
        f"is followed by up to {STEPS['locked']} runs on each side, and so is a side of a crossed corner whose raw distance "
        f"at the centre is under {SWEEP_BELOW_PS} ps. "
        f"The first probe sits {FIRST_PROBE} ps inside the raw distance from the load edge to the nearest stream "
        f"crossing, or at the {TARGET_PS} ps target if that is further out, and the next halves the interval "
        f"between the largest passing shift and the smallest failing one (or {PAST_CROSSING} ps past the crossing). "
        "The margin is the largest shift with no wrong bit, with the failing shift next to it. The setup margin "
        "is always smaller than the raw distance before the load edge, while the hold margin can exceed the raw "
        "distance after it" + example + ". The target is "
        f"{TARGET_PS} ps each way at every corner, and a side left unswept passes only with {SWEEP_BELOW_PS} ps of "
        "raw distance, because a swept side has come out up to 30 ps under its raw distance.",
        "",
        f"Every run starts from zero with trapezoidal integration, a {spaced(LARGEST_STEP)} largest "
        "step and a 100 ps supply ramp. A run that stops with \"timestep too small\" is repeated with gear, then "
        "with gear and a 1 ns ramp, and the result column names any run that needed a retry. A run that does "
        "not finish after all three is a miss, and its row gives each attempt.",
        "",
        ("The runs took every cell that SRLOAD_CELLS's folder holds from there, a copy made when they began, "
         "so that every corner saw the same versions while those blocks were being changed. "
         if os.environ.get("SRLOAD_CELLS") else "")
        + "Schematics (git blob names at the time of the runs): "
        + ", ".join(f"spice/{cell}.sp {name}" for cell, name in schematics.items())
        + (f", bench/srload.sp {next(iter(benches))}." if benches else ".")
        + commit_text(schematics, benches),
        "",
    ]
    if first:
        lines += [
            f"The runs at {', '.join(first)} come from the first revision of the bench, which loaded the mux "
            "block's outputs with copies of the predriver input pair. Those copies, and the transistor "
            "predrivers after them, stopped the start from zero at slow and fast_hot_low, so the later runs "
            "load each mux output with 25 fF for the predriver's input follower and wire. The mux block's "
            "outputs lie after the shift registers, so that load does not enter the load window.",
            "",
        ]
    lines += [
        "| corner | setup margin (ps) | hold margin (ps) | c16 to ck16 (ps) | ck16 to stream at the SR, earliest and latest (ps) "
        "| raw distance before and after the load edge (ps) | ld before and after the load edge (ps) "
        "| bits compared at the centre | SOA warnings | shifts run (ps) | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    missed = []
    for result in results:
        if "failed" in result:
            missed.append(f"{result['corner']} (centre run did not finish)")
            lines.append(f"| {result['corner']} | | | | | | | | | 0 (did not finish) | miss, the centre run did not "
                         f"finish in {len(result.get('attempts', []))} attempts: {unfinished_text(result)} |")
            continue
        centre, sides = result["centre"], result["sides"]
        # taken again from the centre waveforms, so every row uses the same measure
        columns = srload.read_run(BUILD / result["corner"] / "shift+0" / "srload.txt", COLUMNS)
        settled = columns["time"] >= SETTLE
        centre["c16_to_ck16_ps"] = 1e12 * srload.clock_delay(
            columns["time"][settled], columns["c16a"][settled], columns["ck16_level"][settled],
            corner_supply(result["corner"]))
        warnings = max(run["soa_warnings"] for run in result["runs"])
        raws = {"setup": centre["raw_setup_ps"], "hold": centre["raw_hold_ps"]}
        unfinished = result.get("unfinished", [])
        ok = (all(side_passes(side, raws[name]) for name, side in sides.items())
              and centre["wrong_bits"] == 0 and warnings == 0 and not unfinished)
        short = [name for name, side in sides.items()
                 if side["bound"] == "lower bound" and side["margin_ps"] is not None and side["margin_ps"] < TARGET_PS]
        unswept = [f"{name} not swept, raw distance {SWEEP_BELOW_PS} ps or more" for name, side in sides.items()
                   if side["bound"] == "not swept" and side_passes(side, raws[name])]
        if unfinished:
            verdict = "miss, " + ", ".join(
                f"the run at shift {entry['shift_ps']:+d} ps "
                + ("did not finish" if entry.get("attempts") else "gave no figures") + f" ({unfinished_text(entry)})"
                for entry in unfinished)
        elif not ok and short and centre["wrong_bits"] == 0 and warnings == 0 and all(
                side_passes(side, raws[name]) for name, side in sides.items() if name not in short):
            verdict = f"{' and '.join(short)} shown only to {', '.join(str(sides[name]['margin_ps']) for name in short)} ps"
        else:
            verdict = "pass" if ok else "miss"
        if unswept:
            verdict += "; " + ", ".join(unswept)
        if not ok:
            reasons = [(f"{name} under {side['failing_ps']} ps" if side["margin_ps"] == 0 else
                        f"{name} margin {side['margin_ps']} ps, failing at {side['failing_ps']} ps")
                       for name, side in sides.items()
                       if side["margin_ps"] is not None and side["margin_ps"] < TARGET_PS
                       and side["failing_ps"] is not None]
            reasons += [f"{name} not swept with {raws[name]:.0f} ps of raw distance" for name, side in sides.items()
                        if side["bound"] == "not swept" and not side_passes(side, raws[name])]
            reasons += [f"{centre['wrong_bits']} wrong bits at the centre"] if centre["wrong_bits"] else []
            reasons += [f"{warnings} SOA warnings"] if warnings else []
            missed.append(f"{result['corner']} ({', '.join(reasons) if reasons and verdict.startswith('miss') else verdict})")
        notes = settings_note(result)
        if notes:
            verdict += "; " + ", ".join(notes)
        shifts = ", ".join(f"{run_figures['shift_ps']:+d}".replace("+0", "0") for run_figures in result["runs"])
        lines.append(
            f"| {result['corner']} | {margin_text(sides['setup'])} | {margin_text(sides['hold'])} "
            f"| {centre['c16_to_ck16_ps']:.0f} "
            f"| {centre['stream_delay_min_ps']:.0f} to {centre['stream_delay_max_ps']:.0f} "
            f"| {centre['raw_setup_ps']:.0f} and {centre['raw_hold_ps']:.0f} "
            f"| {centre['ld_setup_ps']:.0f} and {centre['ld_hold_ps']:.0f} "
            f"| {centre['bits_compared']} ({centre['wrong_bits']} wrong) | {warnings} | {shifts} "
            f"| {verdict} |"
        )
    for corner in left_out:
        missed.append(f"{corner} (not run on these schematics)")
        lines.append(f"| {corner} | | | | | | | | | | not run on these schematics |")
    by_corner = {result["corner"]: result["centre"] for result in results if "centre" in result}
    if by_corner:
        earliest = min(by_corner, key=lambda corner: by_corner[corner]["stream_delay_min_ps"])
        latest = max(by_corner, key=lambda corner: by_corner[corner]["stream_delay_max_ps"])
        spread = by_corner[latest]["stream_delay_max_ps"] - by_corner[earliest]["stream_delay_min_ps"]
        path_early = min(by_corner, key=lambda corner: by_corner[corner]["stream_delay_min_ps"] + by_corner[corner]["c16_to_ck16_ps"])
        path_late = max(by_corner, key=lambda corner: by_corner[corner]["stream_delay_max_ps"] + by_corner[corner]["c16_to_ck16_ps"])
        whole = (by_corner[path_late]["stream_delay_max_ps"] + by_corner[path_late]["c16_to_ck16_ps"]
                 - by_corner[path_early]["stream_delay_min_ps"] - by_corner[path_early]["c16_to_ck16_ps"])
        lines += [
            "",
            f"The converter plus TSPC delay (ck16 at half supply to the converted stream's crossing at the SR "
            f"input) spreads by {spread:.0f} ps from the earliest edge at {earliest} to the latest at {latest}, "
            f"against 300 ps. With cml_to_cmos (c16 to ck16) the path from c16 to the stream spreads by "
            f"{whole:.0f} ps of the 625 ps stream bit, from {path_early} to {path_late}"
            + (f", which leaves less than {TARGET_PS} ps for each side." if whole > 625 - 2 * TARGET_PS else "."),
        ]
        if spread >= 300:
            missed.append(f"the converter plus TSPC spread ({spread:.0f} ps)")
    lines += [
        "",
        ("Misses: " + ", ".join(missed) + "." if missed else "No row misses its target."),
    ]
    return "\n".join(lines) + "\n", len(missed)


def main():
    if len(sys.argv) >= 3 and sys.argv[1] == "table":
        text, misses = table(LOCKED + CROSSED, sys.argv[3:] or None)
        Path(sys.argv[2]).write_text(text)
        if misses:
            raise SystemExit(f"{misses} rows miss their target; see {sys.argv[2]}")
        return
    if len(sys.argv) == 5 and sys.argv[1] == "run":
        figures = run(Path(sys.argv[2]), sys.argv[3], int(sys.argv[4]))
        for name, value in figures.items():
            print(f"{name} = {value}")
    elif len(sys.argv) == 3 and sys.argv[1] == "search":
        search(sys.argv[2])
    else:
        raise SystemExit("usage: srload.py run FOLDER CORNER SHIFT_PS | search CORNER | table DOC [CORNER ...]")


if __name__ == "__main__":
    main()
