#!/usr/bin/env python3
"""Run folders at a locked or crossed corner, and the ngspice runs in them."""
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "casel.limits.toml"
CROSSED = ROOT / "tests" / "cases" / "crossed_corners.toml"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def corner(name):
    corners = []
    for path in (LIMITS, CROSSED):
        with open(path, "rb") as handle:
            corners += tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner named {name} among the locked and crossed corners")


def header(entry, kit):
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    process = entry["process"]
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    lines = [
        f"* {entry['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit(kit):
    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def cell_netlists(cells=None):
    """Each leaf cell's netlist for a hand run, as signoff gives them: the extracted netlist of
    a drawn cell, the schematic of the others. All of the library's cells unless named."""
    with open(ROOT / "signoff" / "casel.toml", "rb") as handle:
        config = tomllib.load(handle)
    drawn = {entry["name"] for entry in config.get("cell", []) if entry.get("layout")}
    paths = []
    for cell in cells or config["library"]["cells"]:
        if cell in drawn:
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not path.exists():
                raise SystemExit(f"{cell} is drawn, and {path} is missing: run make {path.relative_to(ROOT)}")
        else:
            path = ROOT / "spice" / f"{cell}.sp"
        paths.append(path)
    return paths


def prepare(folder, corner_name):
    """A run folder with the kit's .spiceinit and the corner's header.spice."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "header.spice").write_text(header(corner(corner_name), kit))


# RUNS

def include_file(path, target):
    """A one-line file that includes target, unless path already is target."""
    if path.exists() and path.resolve() == Path(target).resolve():
        return
    path.write_text(f".include {Path(target).resolve()}\n")


def cpu_seconds():
    """CPU time of this process and its finished children, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_ngspice(folder, deck, outputs, log_name):
    """ngspice -b on the deck in folder, with its log written to log_name. It fails unless ngspice
    exits cleanly and writes every output file afresh. Returns the log and ngspice's CPU time."""
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    # The CPU comes from this process alone (wait4), because runs in other threads end meanwhile.
    with open(folder / log_name, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / log_name).read_text()
    missing = [name for name in outputs if not (folder / name).exists()]
    if process.returncode != 0 or missing:
        raise SystemExit(f"ngspice failed (exit {process.returncode}, missing {', '.join(missing) or 'nothing'}); "
                         f"see {folder / log_name}")
    return log, usage.ru_utime + usage.ru_stime


def run_statistics(log, labels):
    """Counts that ngspice's rusage states once each, as {name: count} for {name: label}."""
    values = {}
    for name, label in labels.items():
        found = re.findall(rf"^{label} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the ngspice log does not state its {label.lower()} once")
        values[name] = int(float(found[0]))
    return values


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: prepare_run.py RUN_FOLDER CORNER")
    prepare(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
