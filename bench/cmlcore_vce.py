#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import netlist, soa  # noqa: E402
from bench.measure.rawfile import read_ascii_raw  # noqa: E402
from bench.measure.waveform import WaveformError  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "cmlcore.sp"
CELLS = ["bias", "cmos_to_cml", "cml_sr5", "mux_block"]
REGISTERS = ("xeven", "xodd")
COUNTS = ("wrong_main", "wrong_pre", "wrong_post", "smallest", "sr_lag_ps")


def register_terminals(texts):
    """Every npn of both shift registers as (name, collector, emitter), from the deck's instance lines."""
    cells = netlist.subcircuits(texts)
    if "cml_sr5" not in cells:
        raise WaveformError("no subcircuit named cml_sr5")
    found = []
    for line in netlist.logical_lines(DECK.read_text()):
        tokens = line.lower().split()
        if tokens[0] in REGISTERS:
            ports = cells["cml_sr5"][0]
            nets = tokens[1:-1]
            if len(nets) != len(ports):
                raise WaveformError(f"{tokens[0]} gives {len(nets)} nets to cml_sr5, which has {len(ports)} ports")
            found += netlist.npn_terminals(cells, "cml_sr5", tokens[0], dict(zip(ports, nets)))
    if len(found) == 0:
        raise WaveformError("bench/cmlcore.sp has no shift register instance")
    return found


def with_raw(deck_text):
    """The bench's text with the saved waveforms written after its transient run."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == ["tran"]:
            lines[index + 1:index + 1] = ["set filetype=ascii", "write cmlcore.raw"]
            return "\n".join(lines) + "\n"
    raise WaveformError("bench/cmlcore.sp has no tran line")


def counts(log):
    """wrong_main, wrong_pre, wrong_post and smallest, each stated once in the log."""
    values = {}
    for name in COUNTS:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise WaveformError(f"the log states {name} {len(found)} times")
        values[name] = float(found[0])
    return values


def main():
    parser = argparse.ArgumentParser(description="CML core bench with the lowest Vce of the shift registers")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corner")
    parser.add_argument("--skew-ps", type=float, default=0.0)
    arguments = parser.parse_args()
    folder = arguments.folder
    prepare_run.prepare(folder, arguments.corner)
    paths = prepare_run.cell_netlists(CELLS)
    texts = [path.read_text() for path in paths]
    try:
        terminals = register_terminals(texts)
        deck = with_raw(DECK.read_text())
    except WaveformError as error:
        raise SystemExit(f"cmlcore Vce bench: {error}")
    nets = {net for _, collector, emitter in terminals for net in (collector, emitter) if net != "0"}
    (folder / "cmlcore.sp").write_text(deck)
    (folder / "deck.sp").write_text("\n".join(
        ["cmlcore Vce bench", ".include header.spice"]
        + [f".include {path}" for path in paths]
        + [f".param sr_skew={arguments.skew_ps:g}p"]
        + [f".save v({net})" for net in sorted(nets)]
        + [".save v(mainp) v(mainn) v(prep) v(pren) v(postp) v(postn) v(tapp) v(tapn)",
           ".save v(xeven.clk4p) v(xeven.clk4n)", ".include cmlcore.sp", ".end"]) + "\n")
    log, cpu = prepare_run.run_ngspice(folder, "deck.sp", ["cmlcore.raw"], "deck.log")
    try:
        values = counts(log)
        waves = read_ascii_raw(folder / "cmlcore.raw")
        time = waves["time"]

        def voltage(net):
            return np.zeros_like(time) if net == "0" else waves[f"v({net})"]

        (lowest, low_name), (highest, high_name) = netlist.vce_range(terminals, voltage, time, 0.0)
        warnings = soa.count_warnings(log)
    except (WaveformError, KeyError, ValueError) as error:
        raise SystemExit(f"cmlcore Vce bench: {error}")
    print(f"corner {arguments.corner}, run folder {folder}, sr_skew {arguments.skew_ps:g} ps")
    for name in COUNTS[:3]:
        print(f"{name} = {values[name]:.0f}")
    print(f"smallest_mv = {values['smallest'] * 1e3:.0f}")
    print(f"sr_lag_ps = {values['sr_lag_ps']:.1f}")
    print(f"sr_vce_min_v = {lowest:.3f} ({low_name})")
    print(f"sr_vce_max_v = {highest:.3f} ({high_name})")
    print(f"soa_warnings = {warnings}")
    print(f"cpu_s = {cpu:.0f}")
    if values["wrong_main"] + values["wrong_pre"] + values["wrong_post"] > 0:
        raise SystemExit("cmlcore Vce bench: wrong bits")


if __name__ == "__main__":
    main()
