#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("ihp-sg13g2") / "casel_logic" / "base"

# The final report rounds to 10 ps, the corner report to 0.1 ps.
AGREEMENT_NS = 0.006

NUMBER = r"-?\d+(?:\.\d+)?"
BBOX = rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+"


class ReportError(Exception):
    pass


def read_lines(path):
    if not path.exists():
        raise ReportError(f"{path} missing")
    return path.read_text().splitlines()


def corner_slack(path):
    """Worst slack in ns for each corner and check, and the count of crossing endpoints timed
    without a bound, from the report that the flow writes after its final timing."""
    slack = {}
    listed = 0
    unbounded = None
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "unbounded" and len(fields) == 4:
            listed += 1
            continue
        try:
            if fields[0] == "crossings_without_bound" and len(fields) == 2:
                unbounded = int(fields[1])
                continue
            check = re.fullmatch(r"(setup|hold)_slack_ns", fields[1]) if len(fields) == 3 else None
            if fields[0] in CORNERS and check and (fields[0], check[1]) not in slack:
                slack[fields[0], check[1]] = float(fields[2])
                continue
        except ValueError:
            pass
        raise ReportError(f"{path.name} line {number} not understood: {line.strip()}")

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path.name} has no slack for {', '.join(missing)}")
    if unbounded is None:
        raise ReportError(f"{path.name} has no crossings_without_bound line")
    if unbounded != listed:
        raise ReportError(f"{path.name} counts {unbounded} crossings without a bound but lists {listed}")
    return slack, unbounded


def final_setup_slack(path):
    """Worst setup slack in ns over both corners, from the flow's own final report."""
    lines = read_lines(path)
    for index, line in enumerate(lines):
        if line.strip() == "finish report_worst_slack":
            for following in lines[index + 1:index + 4]:
                match = re.fullmatch(rf"worst slack max ({NUMBER})", following.strip())
                if match:
                    return float(match[1])
            raise ReportError(f"{path.name}: report_worst_slack gives no readable slack")
    raise ReportError(f"{path.name} has no report_worst_slack section")


def route_violations(report_path, log_path):
    """Violations that the detailed router left, from its DRC report, which must agree with the
    last count in its log."""
    count = 0
    expect = "type"
    for number, line in enumerate(read_lines(report_path), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:") and expect in ("type", "any"):
            count += 1
            expect = "srcs"
        elif text.startswith("srcs:") and expect == "srcs":
            expect = "bbox"
        elif text.startswith("comment:") and expect == "bbox":
            pass
        elif re.fullmatch(BBOX, text) and expect == "bbox":
            expect = "any"
        else:
            raise ReportError(f"{report_path.name} line {number} not understood: {text}")
    if expect not in ("type", "any"):
        raise ReportError(f"{report_path.name} ends inside a violation")

    logged = re.findall(r"Number of violations = (\d+)\.", "\n".join(read_lines(log_path)))
    if not logged:
        raise ReportError(f"{log_path.name} gives no count of violations")
    if int(logged[-1]) != count:
        raise ReportError(f"{report_path.name} lists {count} violations, {log_path.name} ends at {logged[-1]}")
    return count


def antenna_violations(report_path, log_path):
    """Nets that still break an antenna rule after routing, from the router's final antenna report,
    which must agree with the last net and pin counts in its log."""
    nets = 0
    pins = 0
    net_violated = pin_violated = None
    expect = "net"
    for number, line in enumerate(read_lines(report_path), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("Net: ") and expect in ("net", "any"):
            if net_violated is False:
                raise ReportError(f"{report_path.name} line {number}: the net above breaks no rule")
            nets += 1
            net_violated = pin_violated = False
            expect = "pin"
        elif re.fullmatch(r"Pin: +\S+ \(\S+\)", text) and expect in ("pin", "any"):
            pin_violated = False
            expect = "layer"
        elif text.startswith("Layer: ") and expect in ("layer", "any"):
            expect = "ratio"
        elif re.fullmatch(rf"(Partial|Cumulative) area ratio: +{NUMBER}", text) and expect in ("ratio", "any"):
            expect = "any"
        elif match := re.fullmatch(rf"Required ratio: +{NUMBER} \([A-Za-z ]+\)( \(VIOLATED\))?", text):
            if expect != "any":
                raise ReportError(f"{report_path.name} line {number} not understood: {text}")
            if match[1] and not pin_violated:
                pins += 1
                pin_violated = net_violated = True
        else:
            raise ReportError(f"{report_path.name} line {number} not understood: {text}")
    if expect not in ("net", "any") or net_violated is False:
        raise ReportError(f"{report_path.name} ends inside a net without a violation")

    log = "\n".join(read_lines(log_path))
    logged_nets = re.findall(r"Found (\d+) net violations\.", log)
    logged_pins = re.findall(r"Found (\d+) pin violations\.", log)
    if not logged_nets or not logged_pins:
        raise ReportError(f"{log_path.name} gives no antenna check")
    if (int(logged_nets[-1]), int(logged_pins[-1])) != (nets, pins):
        raise ReportError(
            f"{report_path.name} lists {nets} nets and {pins} pins breaking antenna rules, "
            f"{log_path.name} ends at {logged_nets[-1]} and {logged_pins[-1]}"
        )
    return nets


def run_time(path):
    """Wall seconds of the flow and CPU seconds of its processes (user and system), from the
    record that flow/run.sh writes with the shell's times."""
    lines = [line.strip() for line in read_lines(path) if line.strip()]
    wall = [line.split()[1] for line in lines if line.startswith("wall_seconds ")]
    spent = [re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s", line) for line in lines]
    spent = [match for match in spent if match]
    if len(wall) != 1 or not wall[0].isdigit() or len(spent) != 2:
        raise ReportError(f"{path.name} holds no wall time and two lines of times")
    minutes, seconds = float(spent[1][1]) + float(spent[1][3]), float(spent[1][2]) + float(spent[1][4])
    return int(wall[0]), round(60 * minutes + seconds, 1)


def worst(slack, check):
    return min(slack[corner, check] for corner in CORNERS)


def figures(folder):
    """The bench's figures from a finished run folder, and the slack of each corner."""
    reports = folder / "reports" / STAGE
    slack, unbounded = corner_slack(reports / "6_corner_slack.rpt")
    if unbounded:
        raise ReportError(f"{unbounded} crossing endpoints are timed without a bound")
    setup = worst(slack, "setup")
    final = final_setup_slack(reports / "6_finish.rpt")
    if abs(final - setup) > AGREEMENT_NS:
        raise ReportError(f"the final report gives {final} ns of setup slack, the corner report {setup} ns")
    route_log = folder / "logs" / STAGE / "5_2_route.log"
    wall, cpu = run_time(folder / "time.txt")
    values = {
        "setup_slack_ns": setup,
        "hold_slack_ns": worst(slack, "hold"),
        "route_violations": route_violations(reports / "5_route_drc.rpt", route_log),
        "antenna_violations": antenna_violations(reports / "drt_antennas.log", route_log),
        "wall_s": wall,
        "cpu_s": cpu,
    }
    return values, slack


def main():
    # The run script empties its folder first, so under signoff it gets one of its own.
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        folder = ROOT / "build" / "flow" / "run"
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(folder)])
    if result.returncode != 0:
        print(f"flow failed with exit code {result.returncode}, see {folder / 'flow.log'}")
        return 1
    try:
        values, slack = figures(folder)
    except ReportError as error:
        print(f"flow reports: {error}")
        return 1
    for corner in CORNERS:
        print(f"{corner}: setup {slack[corner, 'setup']:.4f} ns, hold {slack[corner, 'hold']:.4f} ns")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
