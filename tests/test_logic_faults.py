import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COPIED = ("bench", "model", "rtl", "tb")

RAILS = "test_directed_trips_at_the_rails"
BETWEEN = "test_trip_between_codes_stays_within_one_code"
BEYOND = "test_calibration_cannot_succeed_beyond_dac_range"
PRBS15 = "test_prbs15_follows_its_polynomial"

# Each deliberate bug, the cases run on the patched copy and the runs that must fail there. At a
# balance of 0.75 of a code the searches end on 123 and 132, whose odd sum rounds the same either
# way, and 255/255 gives 255 either way.
BUGS = {
    "logic_mean_rounded_down.patch": (
        [BETWEEN, RAILS],
        {f"{BETWEEN}/fraction=0.25", f"{BETWEEN}/fraction=0.5",
         f"{RAILS}/trip=0", f"{RAILS}/trip=1", f"{RAILS}/trip=2", f"{RAILS}/trip=255"},
    ),
    "logic_prbs15_all_zero.patch": ([PRBS15], {PRBS15}),
    "logic_sequencer_state_without_reset.patch": ([logic.RESET_CASE], {logic.RESET_CASE}),
    "logic_sum_nine_bits.patch": ([BEYOND, RAILS], {f"{BEYOND}/duty=0.3", f"{RAILS}/trip=256"}),
}


def project_copy(folder, patch=None):
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / patch)], cwd=folder, check=True)
    return folder


def run_bench(folder, cases):
    """Runs the named cases of the copy's logic bench and returns its exit code, its printed
    figures and the failed runs, with the number of runs that passed."""
    run = folder / "build" / "logic"
    done = subprocess.run([sys.executable, "bench/logic.py", *cases], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(run)))
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    selected = {case: logic.CASES[case] for case in cases}
    failures, notes, complete = logic.count_failures(run / "results.xml", selected)
    assert complete, f"not every run of {cases} finished: {notes}\n{done.stdout}{done.stderr}"
    failed = {note.removesuffix(": failed") for note in notes}
    passed = sum(selected.values()) - failures
    return done.returncode, figures, failed, passed


@pytest.fixture(scope="module")
def unpatched(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("unpatched"))
    cases = sorted({case for chosen, _ in BUGS.values() for case in chosen})
    return run_bench(folder, cases)


def test_unpatched_copy_passes_every_case_the_bugs_break(unpatched):
    code, figures, failed, passed = unpatched
    assert (code, failed, figures.get("failures")) == (0, set(), "0")
    assert passed == 12 and figures.get("reset_unknown_outputs") == "0"


@pytest.mark.parametrize("patch", sorted(BUGS))
def test_deliberate_bug_fails_its_cases(tmp_path, patch):
    cases, expected = BUGS[patch]
    folder = project_copy(tmp_path, patch)
    code, figures, failed, passed = run_bench(folder, cases)
    assert code == 0, "the bench itself must finish and count the failures"
    assert failed == expected, f"{patch}: failed {sorted(failed)}, expected {sorted(expected)}"
    assert int(figures["failures"]) == len(expected)
    assert passed == sum(logic.CASES[case] for case in cases) - len(expected)
    if logic.RESET_CASE in cases:
        assert int(figures["reset_unknown_outputs"]) > 0


def test_an_unknown_case_name_is_refused():
    with pytest.raises(SystemExit):
        logic.chosen_cases(["test_no_such_case"])
    assert logic.chosen_cases([PRBS15]) == {PRBS15: 1}
    assert logic.chosen_cases([]) == logic.CASES


def test_case_filter_takes_every_parameter_set_and_nothing_else():
    pattern = re.compile(logic.case_filter([RAILS, PRBS15]))
    assert pattern.search(f"tb.test_logic.{RAILS}/trip=256")
    assert pattern.search(f"tb.test_logic.{PRBS15}")
    assert not pattern.search("tb.test_logic.test_prbs7_from_the_first_load_edge")
    assert not pattern.search(f"tb.test_logic.{PRBS15}_longer")
