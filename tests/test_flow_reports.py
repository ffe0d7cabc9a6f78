import shutil
from pathlib import Path

import pytest

from bench import flow

CASES = Path(__file__).resolve().parent / "cases"


def damaged(path, case, damage):
    """A copy of a report case with one piece of text replaced, which must be there."""
    text = (CASES / case).read_text()
    assert damage[0] in text
    path.write_text(text.replace(*damage))
    return path


def copy(name, folder, as_name=None):
    target = folder / (as_name or name)
    shutil.copy(CASES / name, target)
    return target


# CORNER SLACK
@pytest.mark.parametrize("name", ["flow_corner_slack_slow_first.rpt", "flow_corner_slack_fast_first.rpt"])
def test_worst_slack_is_picked_whatever_the_order(name):
    slack, unbounded = flow.corner_slack(CASES / name)
    assert slack["slow", "setup"] == pytest.approx(0.1234) and slack["fast", "hold"] == pytest.approx(0.042)
    assert flow.worst(slack, "setup") == pytest.approx(0.1234)
    assert flow.worst(slack, "hold") == pytest.approx(0.042)
    assert unbounded == 0


def test_negative_slack_keeps_its_sign():
    slack, unbounded = flow.corner_slack(CASES / "flow_corner_slack_unbounded.rpt")
    assert flow.worst(slack, "setup") == pytest.approx(-0.21)
    assert flow.worst(slack, "hold") == pytest.approx(-0.015)
    assert unbounded == 1


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.corner_slack(tmp_path / "6_corner_slack.rpt")


@pytest.mark.parametrize(
    "damage",
    [
        ("slow setup_slack_ns 0.1234", "slow setup_slack_ns 0.12x4"),
        ("fast hold_slack_ns 0.0420\n", ""),
        ("crossings_without_bound 0", "crossings_without_bound"),
        ("crossings_without_bound 0", "crossings_without_bound 2"),
        ("slow hold_slack_ns 0.3010", "slow hold_slack_ns 0.3010\nError: no hold path"),
    ],
)
def test_garbled_or_short_corner_report_fails(tmp_path, damage):
    path = damaged(tmp_path / "6_corner_slack.rpt", "flow_corner_slack_slow_first.rpt", damage)
    with pytest.raises(flow.ReportError):
        flow.corner_slack(path)


# FINAL REPORT
def test_final_setup_slack_is_read_from_its_section():
    assert flow.final_setup_slack(CASES / "flow_finish.rpt") == pytest.approx(0.12)


@pytest.mark.parametrize("damage", [("worst slack max 0.12", "worst slack max nan"), ("finish report_worst_slack", "")])
def test_final_report_without_a_readable_slack_fails(tmp_path, damage):
    path = damaged(tmp_path / "6_finish.rpt", "flow_finish.rpt", damage)
    with pytest.raises(flow.ReportError):
        flow.final_setup_slack(path)


# ROUTE VIOLATIONS
def test_route_violations_are_counted_and_match_the_log():
    assert flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.log") == 3


def test_empty_drc_report_is_zero_only_when_the_log_ends_at_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(report, log) == 0
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 12.\n")
    with pytest.raises(flow.ReportError, match="ends at 12"):
        flow.route_violations(report, log)


def test_missing_drc_report_or_log_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route.log")
    with pytest.raises(flow.ReportError, match="missing"):
        flow.route_violations(CASES / "flow_route_drc.rpt", tmp_path / "5_2_route.log")


@pytest.mark.parametrize(
    "damage",
    [
        ("on Layer Metal3\n", "on Layer\n"),
        ("(30.1400, 34.7600)", "(30.1400 34.7600)"),
        ("\tsrcs: net:_04187_ net:_04203_\n", ""),
        ("violation type: Short\n\tsrcs: net:net64", "violation Short\n\tsrcs: net:net64"),
    ],
)
def test_garbled_drc_report_fails(tmp_path, damage):
    path = damaged(tmp_path / "5_route_drc.rpt", "flow_route_drc.rpt", damage)
    with pytest.raises(flow.ReportError):
        flow.route_violations(path, CASES / "flow_route.log")


# ANTENNA VIOLATIONS
def test_antenna_violations_are_counted_and_match_the_log():
    assert flow.antenna_violations(CASES / "flow_antennas.rpt", CASES / "flow_route.log") == 4


def test_empty_antenna_report_is_zero_only_when_the_log_ends_at_zero(tmp_path):
    report = tmp_path / "drt_antennas.log"
    report.write_text("")
    log = tmp_path / "5_2_route.log"
    counts = "[INFO ANT-0002] Found {} net violations.\n[INFO ANT-0001] Found {} pin violations.\n"
    log.write_text(counts.format(3, 3) + counts.format(0, 0))
    assert flow.antenna_violations(report, log) == 0
    log.write_text(counts.format(0, 0) + counts.format(3, 3))
    with pytest.raises(flow.ReportError, match="ends at 3"):
        flow.antenna_violations(report, log)


def test_antenna_pins_are_checked_apart_from_nets(tmp_path):
    text = (CASES / "flow_antennas.rpt").read_text()
    first_net = text.split("\n\n\nNet: ")[0]
    second_pin = first_net.replace("Net: _00083_\n", "").replace("word50\\[28\\]", "word50\\[29\\]")
    report = tmp_path / "drt_antennas.log"
    report.write_text(text.replace(first_net, first_net + "\n" + second_pin, 1))
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n")
    assert flow.antenna_violations(report, log) == 4
    log.write_text("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n")
    with pytest.raises(flow.ReportError, match="5 pins"):
        flow.antenna_violations(report, log)


def test_missing_antenna_report_or_count_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.antenna_violations(tmp_path / "drt_antennas.log", CASES / "flow_route.log")
    log = damaged(tmp_path / "5_2_route.log", "flow_route.log", ("[INFO ANT-0001] Found 4 pin violations.\n", ""))
    log.write_text(log.read_text().replace("[INFO ANT-0001] Found 1 pin violations.\n", ""))
    with pytest.raises(flow.ReportError, match="no antenna check"):
        flow.antenna_violations(CASES / "flow_antennas.rpt", log)


@pytest.mark.parametrize(
    "damage",
    [
        ("(VIOLATED)\n      Partial area ratio:  964.60", "\n      Partial area ratio:  964.60"),
        ("Net: tx_data[59]\n", ""),
        ("  Pin:   input183/A (sg13g2_buf_1)\n", ""),
        ("Partial area ratio:    0.33\n", "Partial area ratio:    n/a\n"),
        ("Required ratio:   20.00 (Gate area) \n", "Required ratio: 20.00\n"),
        ("Cumulative area ratio: 1004.38\n", "Cumulative area ratio: 1004.38\nError: ANT-0008\n"),
    ],
)
def test_garbled_antenna_report_fails(tmp_path, damage):
    path = damaged(tmp_path / "drt_antennas.log", "flow_antennas.rpt", damage)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(path, CASES / "flow_route.log")


# WHOLE RUN FOLDER
def run_folder(folder, corner_report, finish_report="flow_finish.rpt"):
    reports = folder / "reports" / flow.STAGE
    logs = folder / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    copy(corner_report, reports, "6_corner_slack.rpt")
    copy(finish_report, reports, "6_finish.rpt")
    copy("flow_route_drc.rpt", reports, "5_route_drc.rpt")
    copy("flow_antennas.rpt", reports, "drt_antennas.log")
    copy("flow_route.log", logs, "5_2_route.log")
    copy("flow_time.txt", folder, "time.txt")
    return folder


def test_figures_of_a_run_folder(tmp_path):
    values, _ = flow.figures(run_folder(tmp_path, "flow_corner_slack_fast_first.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(0.1234)
    assert values["hold_slack_ns"] == pytest.approx(0.042)
    assert values["route_violations"] == 3
    assert values["antenna_violations"] == 4
    assert values["wall_s"] == 1503
    assert values["cpu_s"] == pytest.approx(33 * 60 + 31.292 + 33.665, abs=0.05)


def test_cpu_adds_user_and_system_of_the_flows_processes(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("threads 8\nwall_seconds 675\n0m0.010s 0m0.020s\n1m2.5s 62m0.0s\n")
    assert flow.run_time(path) == (675, pytest.approx(62.5 + 3720.0))


@pytest.mark.parametrize("damage", [
    ("wall_seconds 1503\n", ""),
    ("wall_seconds 1503", "wall_seconds soon"),
    ("33m31.292s 0m33.665s\n", ""),
    ("33m31.292s 0m33.665s", "33m31.292s"),
])
def test_missing_or_garbled_time_record_fails(tmp_path, damage):
    path = damaged(tmp_path / "time.txt", "flow_time.txt", damage)
    with pytest.raises(flow.ReportError, match="wall time"):
        flow.run_time(path)
    (tmp_path / "time.txt").unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.run_time(tmp_path / "time.txt")


def test_missing_antenna_report_fails_the_run(tmp_path):
    folder = run_folder(tmp_path, "flow_corner_slack_slow_first.rpt")
    (folder / "reports" / flow.STAGE / "drt_antennas.log").unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(folder)


def test_unbounded_crossing_fails_the_run(tmp_path):
    with pytest.raises(flow.ReportError, match="without a bound"):
        flow.figures(run_folder(tmp_path, "flow_corner_slack_unbounded.rpt"))


def test_final_and_corner_reports_must_agree(tmp_path):
    folder = run_folder(tmp_path, "flow_corner_slack_slow_first.rpt")
    finish = folder / "reports" / flow.STAGE / "6_finish.rpt"
    finish.write_text(finish.read_text().replace("worst slack max 0.12", "worst slack max 0.25"))
    with pytest.raises(flow.ReportError, match="final report"):
        flow.figures(folder)
