import threading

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


HEAVY = """heavy run
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
tran 1n 150u
.endc
.end
"""

IDLE = """idle run
v1 a 0 1
r1 a 0 1k
.control
shell sleep 3
op
.endc
.end
"""


def test_each_run_counts_its_own_cpu_while_another_ends(tmp_path):
    cpu = {}

    def run(name, text):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text(text)
        cpu[name] = prepare_run.run_ngspice(folder, folder / "deck.sp", [], "run.log")[1]

    threads = [threading.Thread(target=run, args=item) for item in (("idle", IDLE), ("heavy", HEAVY))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert cpu["heavy"] > 0.4
    assert cpu["idle"] < 0.25 * cpu["heavy"]


def test_statistics_are_read_once_each():
    log = "Transient timepoints = 120\nTransient iterations = 400\n"
    labels = {"time_points": "Transient timepoints", "newton_iterations": "Transient iterations"}
    assert prepare_run.run_statistics(log, labels) == {"time_points": 120, "newton_iterations": 400}
    for bad in ["", log + "Transient timepoints = 3\n", log.replace("120", "many")]:
        with pytest.raises(ValueError):
            prepare_run.run_statistics(bad, labels)
