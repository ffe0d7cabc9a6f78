#!/usr/bin/env python3
"""Wall and CPU time of every run that a signoff output folder holds, as markdown tables."""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*(cpu_s|sim_ns|time_points)\s*=\s*(\S+)\s*$")
NGSPICE_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$")
NGSPICE_EQUATIONS = re.compile(r"^\s*Circuit Equations\s*=\s*(\S+)\s*$")


class CostError(Exception):
    pass


@dataclass
class Run:
    name: str
    start: float
    end: float
    cpu_s: float | None
    sim_ns: float | None
    time_points: float | None
    equations: float | None = None

    @property
    def wall_s(self):
        return self.end - self.start


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{where}: '{text}' is not a number") from None
    if value != value or value < 0:
        raise CostError(f"{where}: '{text}' is not a finite non-negative number")
    return value


def read_run(folder, root):
    """One run folder: started when its first tool command was written, ended at its last file."""
    commands = sorted(folder.glob("*.cmd"))
    files = [path for path in folder.iterdir() if path.is_file()]
    if not commands:
        raise CostError(f"{folder} holds no tool command")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in files)

    # A figure that the bench prints stands; ngspice's own count of time points, which every
    # ngspice log of the folder may hold, is taken only where the bench prints none.
    figures = {}
    ngspice_points = None
    equations = None
    for log in sorted(folder.glob("*.log")):
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            where = f"{log}:{number}"
            if match := FIGURE.match(line):
                name = match.group(1)
                if name in figures:
                    raise CostError(f"{where}: {name} is printed twice in {folder}")
                figures[name] = _number(match.group(2), where)
            elif (match := NGSPICE_POINTS.match(line)) and ngspice_points is None:
                ngspice_points = _number(match.group(1), where)
            elif match := NGSPICE_EQUATIONS.match(line):
                equations = max(equations or 0.0, _number(match.group(1), where))
    if "time_points" not in figures and ngspice_points is not None:
        figures["time_points"] = ngspice_points
    name = folder.relative_to(root).as_posix()
    return Run(name, start, end, figures.get("cpu_s"), figures.get("sim_ns"), figures.get("time_points"), equations)


def read_tree(root):
    root = Path(root)
    if not root.is_dir():
        raise CostError(f"{root} is not a folder")
    folders = sorted({path.parent for path in root.rglob("*.cmd")})
    if not folders:
        raise CostError(f"{root} holds no run")
    return [read_run(folder, root) for folder in folders]


def bench_of(name):
    """The bench of a run under spec/BENCH/POINT, else the folder's first two parts."""
    parts = name.split("/")
    if "spec" in parts and len(parts) > parts.index("spec") + 2:
        index = parts.index("spec")
        prefix = "/".join(parts[:index])
        bench = parts[index + 1]
        return f"{prefix} {bench}".strip() if prefix else bench
    return "/".join(parts[:2])


def _cell(value, digits=0):
    return "not printed" if value is None else f"{value:,.{digits}f}"


def tables(trees, origin=None):
    runs = [(label, run) for label, tree in trees for run in tree]
    origin = min(run.start for _, run in runs) if origin is None else origin
    lines = ["| configuration | run | started (min) | wall (min) | CPU s | simulated ns | time points | CPU s per ns | equations |",
             "|---|---|---|---|---|---|---|---|---|"]
    for label, run in sorted(runs, key=lambda item: (item[1].start, item[0], item[1].name)):
        per_ns = run.cpu_s / run.sim_ns if run.cpu_s is not None and run.sim_ns else None
        lines.append(f"| {label} | {run.name} | {(run.start - origin) / 60:.1f} | {run.wall_s / 60:.1f} | "
                     f"{_cell(run.cpu_s)} | {_cell(run.sim_ns, 1)} | {_cell(run.time_points)} | {_cell(per_ns, 2)} | "
                     f"{_cell(run.equations)} |")

    groups = {}
    for label, run in runs:
        groups.setdefault((label, bench_of(run.name)), []).append(run)
    summary = ["| configuration | bench or step | runs | wall a run (min) | CPU s a run | CPU min in all | last end (min) |",
               "|---|---|---|---|---|---|---|"]
    for (label, bench), members in sorted(groups.items(), key=lambda item: min(run.start for run in item[1])):
        walls = [run.wall_s / 60 for run in members]
        cpus = [run.cpu_s for run in members if run.cpu_s is not None]
        cpu_text = f"{min(cpus):,.0f} to {max(cpus):,.0f}" if cpus else "not printed"
        total = f"{sum(cpus) / 60:,.1f}" if len(cpus) == len(members) else "not printed by every run"
        end = max(run.end for run in members)
        summary.append(f"| {label} | {bench} | {len(members)} | {min(walls):.1f} to {max(walls):.1f} | {cpu_text} | "
                       f"{total} | {(end - origin) / 60:.1f} |")
    return "\n".join(summary) + "\n\n" + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/casel")
    parser.add_argument("--origin", type=float, help="epoch seconds that minute 0 stands for")
    args = parser.parse_args(argv)
    try:
        trees = [(Path(folder).name, read_tree(folder)) for folder in args.folders]
    except CostError as error:
        raise SystemExit(f"ci_cost: {error}")
    sys.stdout.write(tables(trees, args.origin))


if __name__ == "__main__":
    main()
