import pytest

from tools import prepare_run

DECK = """run folder test
v1 a 0 1
r1 a 0 1k
.control
op
WRITE
.endc
.end
"""


def test_a_run_must_write_every_output(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("WRITE", "wrdata out.txt v(a)"))
    log, cpu = prepare_run.run_ngspice(tmp_path, deck, ["out.txt"], "run.log")
    assert (tmp_path / "run.log").read_text() == log
    assert cpu >= 0
    with pytest.raises(SystemExit, match="missing other.txt"):
        prepare_run.run_ngspice(tmp_path, deck, ["out.txt", "other.txt"], "run.log")


def test_an_output_left_from_an_earlier_run_does_not_count(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("WRITE", ""))
    (tmp_path / "out.txt").write_text("stale\n")
    with pytest.raises(SystemExit, match="missing out.txt"):
        prepare_run.run_ngspice(tmp_path, deck, ["out.txt"], "run.log")


def test_statistics_are_read_once_each():
    log = "Transient timepoints = 120\nTransient iterations = 400\n"
    labels = {"time_points": "Transient timepoints", "newton_iterations": "Transient iterations"}
    assert prepare_run.run_statistics(log, labels) == {"time_points": 120, "newton_iterations": 400}
    for bad in ["", log + "Transient timepoints = 3\n", log.replace("120", "many")]:
        with pytest.raises(ValueError):
            prepare_run.run_statistics(bad, labels)
