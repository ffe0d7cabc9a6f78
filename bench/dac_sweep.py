#!/usr/bin/env python3
"""DCC DAC figures from bench/clockpath.sp: every code, the three end points, or logs already run."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import soa  # noqa: E402
from bench.measure.dac import end_figures, read_codes, sweep_figures  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "clockpath.sp"
CELLS = ["bias", "clock_input", "dcc_buffer", "clock_tree", "reset_sync", "div5_hbt",
         "cml_to_cmos", "div5_cmos", "div2_cmos", "mux_block", "predriver", "detector"]
RAMP = 100e-12

# RUNS
# The sweep is two runs that both leave code 128, where the supplies came up. One counts up
# from 128 and one down from 127, so neither starts with a jump across the range and its
# self-heating transient.
SWEEP_RUNS = {
    "up": "sweep_codes=1 code_first=128 code_count=128 count_down=0",
    "down": "sweep_codes=1 code_first=127 code_count=128 count_down=1",
}
ENDS_RUN = {"ends": "sweep_codes=0 code_a=0 code_b=128 code_c=255"}


def write_run(folder, corner, parameters):
    prepare_run.prepare(folder, corner)
    lines = ["CASEL clock path, DAC run", ".include header.spice"]
    lines += [f".include {path}" for path in prepare_run.cell_netlists(CELLS)]
    lines += [f".include {DECK}", f".param reset_sequence=0 {parameters}", ".end"]
    (folder / "clockpath_run.sp").write_text("\n".join(lines) + "\n")


def run_all(folders):
    """Every run at once, one ngspice thread each, then their logs."""
    jobs = []
    for folder in folders:
        log = open(folder / "clockpath.log", "w")
        jobs.append((folder, log, subprocess.Popen(["ngspice", "-b", "clockpath_run.sp"], cwd=folder,
                                                   stdout=log, stderr=subprocess.STDOUT)))
    texts = []
    for folder, log, job in jobs:
        code = job.wait()
        log.close()
        if code != 0:
            raise SystemExit(f"ngspice failed (exit {code}); see {folder / 'clockpath.log'}")
        texts.append((folder / "clockpath.log").read_text())
    return texts


def figures(mode, texts):
    codes, mismatch, settle = read_codes("\n".join(texts))
    values = vars(sweep_figures(codes, mismatch, settle) if mode == "sweep" else end_figures(codes, mismatch, settle))
    values["soa_warnings"] = sum(soa.count_warnings(text, after=RAMP) for text in texts)
    return values


def main():
    parser = argparse.ArgumentParser(description="DCC DAC figures from the clock-path bench")
    parser.add_argument("mode", choices=["sweep", "ends", "read"])
    parser.add_argument("paths", nargs="+", type=Path, help="FOLDER CORNER to run, or the logs to read")
    parser.add_argument("--dwell", default=None, help="time at each code, for example 500p")
    parser.add_argument("--start", default=None, help="time of the first code, for example 4n")
    arguments = parser.parse_args()

    if arguments.mode == "read":
        try:
            texts = [path.read_text() for path in arguments.paths]
            mode = "sweep" if len(read_codes("\n".join(texts))[0]) > 3 else "ends"
            values = figures(mode, texts)
        except (OSError, ValueError) as error:
            raise SystemExit(f"DAC figures not measured: {error}")
    else:
        if len(arguments.paths) != 2:
            raise SystemExit("usage: dac_sweep.py sweep|ends FOLDER CORNER")
        folder, corner = arguments.paths[0], str(arguments.paths[1])
        runs = SWEEP_RUNS if arguments.mode == "sweep" else ENDS_RUN
        extra = "".join(f" {name}={value}" for name, value in (("dwell", arguments.dwell), ("sweep_start", arguments.start))
                        if value is not None)
        for name, parameters in runs.items():
            write_run(folder / name, corner, parameters + extra)
        texts = run_all([folder / name for name in runs])
        try:
            values = figures(arguments.mode, texts)
        except ValueError as error:
            raise SystemExit(f"DAC figures not measured: {error}")
        print(f"corner {corner}, schematic with the mux block extracted, run folder {folder}")

    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
