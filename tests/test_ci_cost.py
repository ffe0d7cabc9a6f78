import os

import pytest

from tools import ci_cost


def make_run(root, relative, start, end, logs):
    folder = root / relative
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("cd . && true\n")
    os.utime(command, (start, start))
    for name, text in logs.items():
        path = folder / name
        path.write_text(text)
        os.utime(path, (end, end))
    return folder


def test_wall_cpu_and_order(tmp_path):
    make_run(tmp_path, "spec/lane/typ", 1000.0, 1600.0, {"command.log": "bit_errors = 0\ncpu_s = 540\nsim_ns = 30\n"})
    make_run(tmp_path, "spec/driver/slow", 1060.0, 1180.0, {"post.log": "cpu_s = 95.5\n"})
    runs = {run.name: run for run in ci_cost.read_tree(tmp_path)}
    assert runs["spec/lane/typ"].wall_s == pytest.approx(600.0)
    assert runs["spec/lane/typ"].cpu_s == pytest.approx(540.0)
    assert runs["spec/lane/typ"].sim_ns == pytest.approx(30.0)
    assert runs["spec/driver/slow"].wall_s == pytest.approx(120.0)

    text = ci_cost.tables([("casel", list(runs.values()))])
    lines = [line for line in text.splitlines() if line.startswith("| casel | spec/")]
    assert lines[0].startswith("| casel | spec/lane/typ | 0.0 | 10.0 | 540 | 30.0 |")
    assert lines[1].startswith("| casel | spec/driver/slow | 1.0 | 2.0 |")
    assert "| 18.00 |" in lines[0]


def test_ngspice_points_and_bench_names(tmp_path):
    make_run(tmp_path, "faults/slip/run/spec/driver/fast", 0.0, 60.0, {"run.log": "Transient timepoints = 3491\n"})
    run, = ci_cost.read_tree(tmp_path)
    assert run.time_points == 3491
    assert run.cpu_s is None
    assert ci_cost.bench_of(run.name) == "faults/slip/run driver"
    assert "not printed" in ci_cost.tables([("casel", [run])])


def test_summary_totals_every_run(tmp_path):
    make_run(tmp_path, "spec/clockpath/typ_a", 0.0, 300.0, {"command.log": "cpu_s = 290\n"})
    make_run(tmp_path, "spec/clockpath/fast_b", 30.0, 200.0, {"command.log": "cpu_s = 170\n"})
    text = ci_cost.tables([("casel", ci_cost.read_tree(tmp_path))])
    row = next(line for line in text.splitlines() if line.startswith("| casel | clockpath |"))
    assert row == "| casel | clockpath | 2 | 2.8 to 5.0 | 170 to 290 | 7.7 | 5.0 |"


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = nan\n", "cpu_s = 5\ncpu_s = 6\n"])
def test_garbled_figure_fails(tmp_path, text):
    make_run(tmp_path, "spec/driver/typ", 0.0, 10.0, {"post.log": text})
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_tree(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_tree(tmp_path / "absent")
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_tree(tmp_path)
    with pytest.raises(SystemExit):
        ci_cost.main([str(tmp_path / "absent")])


def test_bench_points_stand_over_ngspice_count(tmp_path):
    # ngspice's log sorts before the command's log and holds its own count; the bench's figure
    # stands in either order of the two files, and the count fills in only where none is printed.
    make_run(tmp_path, "spec/clockpath/typ", 0.0, 60.0,
             {"clockpath.log": "Transient timepoints = 111\n", "command.log": "time_points = 32737\n"})
    make_run(tmp_path, "spec/clockpath/slow", 0.0, 60.0,
             {"a.log": "time_points = 36831\n", "z.log": "Transient timepoints = 222\n"})
    runs = {run.name: run for run in ci_cost.read_tree(tmp_path)}
    assert runs["spec/clockpath/typ"].time_points == 32737
    assert runs["spec/clockpath/slow"].time_points == 36831


def test_equations_are_the_largest_deck_of_a_run(tmp_path):
    # A run of several decks is as large as its largest matrix, in either order of the logs.
    make_run(tmp_path, "spec/model/typ", 0.0, 60.0,
             {"a.log": "Circuit Equations = 950\n", "b.log": "Circuit Equations = 2312\n"})
    make_run(tmp_path, "spec/model/slow", 0.0, 60.0,
             {"a.log": "Circuit Equations = 2312\n", "b.log": "Circuit Equations = 950\n"})
    make_run(tmp_path, "spec/driver/typ", 0.0, 60.0, {"post.log": "cpu_s = 30\n"})
    runs = {run.name: run for run in ci_cost.read_tree(tmp_path)}
    assert runs["spec/model/typ"].equations == 2312
    assert runs["spec/model/slow"].equations == 2312
    assert runs["spec/driver/typ"].equations is None
    make_run(tmp_path / "bad", "spec/model/typ", 0.0, 60.0, {"a.log": "Circuit Equations = many\n"})
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_tree(tmp_path / "bad")
