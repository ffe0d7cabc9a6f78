#!/usr/bin/env python3
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Every case of tb/test_logic.py with the number of parameter sets it runs. A case missing from
# the results counts as failed.
CASES = {
    "test_bringup_freezes_first_code_at_or_above_balance": 12,
    "test_calibration_cannot_succeed_beyond_dac_range": 2,
    "test_stuck_decision_is_a_detector_error": 2,
    "test_directed_trips_at_the_rails": 5,
    "test_detector_offset_stays_within_one_code": 4,
    "test_trip_between_codes_stays_within_one_code": 3,
    "test_no_clock_is_reported_when_ckin_is_absent": 1,
    "test_clock_stopping_after_ready_is_reported": 1,
    "test_late_start_bit_then_codes_reach_outputs_at_once": 1,
    "test_start_time_out_ends_in_error": 1,
    "test_each_ffe_bit_reaches_its_output": 1,
    "test_ffe_codes_beyond_range_are_clamped_and_flagged": 1,
    "test_prbs7_from_the_first_load_edge": 1,
    "test_prbs15_follows_its_polynomial": 1,
    "test_bypass_sends_known_word_bit_0_first": 1,
    "test_encoder_matches_8b10b_code_tables": 1,
    "test_encoder_sends_k28_5_idle_without_valid_words": 1,
    "test_encoder_keeps_disparity_and_run_length_rules": 1,
    "test_checker_counts_injected_errors_exactly": 2,
    "test_reset_in_the_middle_of_a_search": 1,
    "test_reset_with_unknown_data_gives_known_state": 1,
}
UNKNOWN_FILE = "reset_unknown_outputs.json"
RESET_CASE = "test_reset_with_unknown_data_gives_known_state"


def sources():
    package = ROOT / "rtl" / "casel_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    return [package, *others]


def case_of(name, cases=CASES):
    """Case name of a result, without the parameters that cocotb appends."""
    base = name.split("/")[0]
    return base if base in cases else None


def count_failures(results_path, cases=CASES):
    """Failed, errored, skipped, unknown and missing cases in a cocotb results file, the notes
    that name them, and whether every listed case ran."""
    if not results_path.exists():
        return sum(cases.values()), ["no results file: the simulation did not finish"], False
    try:
        tree = ElementTree.parse(results_path)
    except ElementTree.ParseError as error:
        return sum(cases.values()), [f"results file unreadable: {error}"], False

    failures = 0
    notes = []
    ran = dict.fromkeys(cases, 0)
    for testcase in tree.iter("testcase"):
        name = testcase.get("name", "")
        case = case_of(name, cases)
        if case is None:
            failures += 1
            notes.append(f"{name}: not a listed case")
            continue
        ran[case] += 1
        if any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failures += 1
            notes.append(f"{name}: failed")
    complete = True
    for case, expected in cases.items():
        if ran[case] < expected:
            failures += expected - ran[case]
            notes.append(f"{case}: {expected - ran[case]} of {expected} did not run")
            complete = False
    return failures, notes, complete


def unknown_outputs(folder):
    path = folder / UNKNOWN_FILE
    if not path.exists():
        return None
    try:
        return len(json.loads(path.read_text())["unknown_outputs"])
    except (ValueError, KeyError, TypeError):
        return None


def chosen_cases(names):
    """The listed cases named on the command line, all of them when none is named."""
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SystemExit(f"not a case of the logic bench: {', '.join(unknown)}")
    return {name: CASES[name] for name in names} if names else dict(CASES)


def case_filter(cases):
    """cocotb's test filter for the cases, with every parameter set of each."""
    return r"\.(" + "|".join(re.escape(case) for case in cases) + r")(/|$)"


def run(folder, cases=CASES):
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / "results.xml", folder / UNKNOWN_FILE):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=sources(),
        hdl_toplevel="casel_logic",
        build_dir=folder / "sim_build",
        build_args=["-Wno-sensitivity-entire-vector"],
        log_file=folder / "build.log",
    )
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(
            test_module="tb.test_logic",
            hdl_toplevel="casel_logic",
            build_dir=folder / "sim_build",
            test_dir=folder,
            results_xml=str(folder / "results.xml"),
            test_filter=None if cases == CASES else case_filter(cases),
            seed=1,
            log_file=folder / "sim.log",
        )
    except SystemExit:
        pass


def main(arguments=None):
    cases = chosen_cases(sys.argv[1:] if arguments is None else arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    run(folder, cases)
    failures, notes, complete = count_failures(folder / "results.xml", cases)
    for note in notes:
        print(note)
    print(f"failures = {failures}")
    if RESET_CASE not in cases:
        return 0 if complete else 1
    unknown = unknown_outputs(folder)
    if unknown is None:
        print(f"reset_unknown_outputs not measured: {UNKNOWN_FILE} missing or unreadable")
        return 1
    print(f"reset_unknown_outputs = {unknown}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
