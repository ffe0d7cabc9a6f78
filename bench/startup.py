#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import netlist, soa  # noqa: E402
from bench.measure.rawfile import read_ascii_raw  # noqa: E402
from bench.measure.settling import settle_time  # noqa: E402
from bench.measure.waveform import WaveformError  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "startup.sp"
RAMP = 100e-12
TAIL_TOLERANCE = 0.02
BASE_TOLERANCE = 0.01
CLOCK_PERIOD = 125e-12

# PROBED TAILS
# figure name, cell file, subcircuit, device, ngspice name of its sense source. A source inside a
# subcircuit that is defined within another cell is named with a second "v." before its own
# instance.
PROBES = [
    ("clock_input", "clock_input", "clock_input", "xmt", "v.xlane.xckin.vsense_xmt"),
    ("dcc_buffer", "dcc_buffer", "dcc_buffer", "xmt", "v.xlane.xdcc.vsense_xmt"),
    ("clock_tree_stage", "clock_tree", "clock_tree", "xmmt", "v.xlane.xtree.vsense_xmmt"),
    ("sr_clock_follower", "cml_sr5", "cml_sr5", "xsinkp", "v.xlane.xsreven.vsense_xsinkp"),
    ("reset_sync", "reset_sync", "reset_sync", "xmm1t", "v.xlane.xreset.vsense_xmm1t"),
    ("divider", "div5_hbt", "div5_hbt", "xmm1t", "v.xlane.xdiv5h.vsense_xmm1t"),
    ("cml_to_cmos", "cml_to_cmos", "cml_to_cmos", "xmsp", "v.xlane.xtoclk.vsense_xmsp"),
    ("converter", "cmos_to_cml", "cmos_to_cml", "xtail", "v.xlane.xconv0.vsense_xtail"),
    ("sr_select", "cml_sr5", "sr_select", "xtail", "v.xlane.xsreven.v.xselect0.vsense_xtail"),
    ("sr_latch", "cml_sr5", "sr_latch", "xtail", "v.xlane.xsreven.v.xmaster0.vsense_xtail"),
    ("mux_main", "mux_block", "mux_main", "xtail", "v.xlane.xmux.v.xmain.vsense_xtail"),
    ("mux_latch", "mux_block", "mux_latch", "xtail", "v.xlane.xmux.v.xhalfcycle.vsense_xtail"),
    ("mux_follower", "mux_block", "mux_block", "xsinkp", "v.xlane.xmux.vsense_xsinkp"),
    ("predriver", "predriver", "predriver", "xmtail", "v.xlane.xpdmain.vsense_xmtail"),
    ("driver_main", "driver", "driver", "xmmainfixed", "v.xlane.xdriver.vsense_xmmainfixed"),
    ("driver_post", "driver", "driver", "xmunitpost5", "v.xlane.xdriver.vsense_xmunitpost5"),
]

# CASCODE BASES
BASES = [("converter_base", "xlane.xconv0.base"), ("reset_sync_base", "xlane.xreset.cbase")]


def library_cells():
    with open(ROOT / "signoff" / "casel.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def add_sense(text, subcircuit, device):
    """The cell text with a 0 V source between the device's drain net and its drain."""
    lines = text.splitlines()
    depth = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            depth.append(tokens[1].lower())
        elif tokens[0].lower() == ".ends":
            depth.pop()
        elif depth and depth[-1] == subcircuit and tokens[0].lower() == device:
            drain = tokens[1]
            tokens[1] = f"{drain}_sense"
            lines[index] = " ".join(tokens)
            lines.insert(index + 1, f"vsense_{device} {drain} {drain}_sense 0")
            return "\n".join(lines) + "\n"
    raise SystemExit(f"no device {device} in subcircuit {subcircuit}")


def probe_cells(folder):
    texts = {cell: (ROOT / "spice" / f"{cell}.sp").read_text() for cell in library_cells()}
    for _, cell, subcircuit, device, _ in PROBES:
        texts[cell] = add_sense(texts[cell], subcircuit, device)
    (folder / "cells.spice").write_text("* probe copy written by bench/startup.py\n" + "".join(texts.values()))
    return list(texts.values())


def lane_nets():
    """The deck's nets on each lane port, from its xlane line."""
    for line in netlist.logical_lines(DECK.read_text()):
        tokens = line.lower().split()
        if tokens[0] == "xlane":
            return tokens[1:-1]
    raise SystemExit("bench/startup.sp has no xlane line")


def write_run(folder, corner, texts, release):
    prepare_run.prepare(folder, corner)
    lane_text = (ROOT / "spice" / "lane.sp").read_text()
    cells = netlist.subcircuits(texts + [lane_text])
    ports = cells["lane"][0]
    nets = lane_nets()
    if len(nets) != len(ports):
        raise SystemExit(f"bench/startup.sp gives the lane {len(nets)} nets for {len(ports)} ports")
    terminals = netlist.npn_terminals(cells, "lane", "xlane", dict(zip(ports, nets)))
    names = {f"v({net})" for _, collector, emitter in terminals for net in (collector, emitter) if net != "0"}
    names |= {f"i({source})" for _, _, _, _, source in PROBES}
    names |= {f"v({node})" for _, node in BASES}
    names |= {"v(vbn)", "i(vvcc)", "i(vvdd)", "v(vcc)"}
    (folder / "saves.spice").write_text("".join(f".save {name}\n" for name in sorted(names)))
    (folder / "startup_run.sp").write_text("\n".join([
        "CASEL start-up bench",
        ".include header.spice",
        ".include cells.spice",
        f".include {ROOT / 'spice' / 'lane.sp'}",
        f".include {ROOT / 'spice' / 'package.sp'}",
        ".include saves.spice",
        f".param reset_release={release:g}",
        f".include {DECK}",
    ]) + "\n")
    return terminals


def simulate(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "startup_run.sp"], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (folder / "startup.log").write_text(log)
    if result.returncode != 0 or not (folder / "startup.raw").exists():
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see {folder / 'startup.log'}")
    return log, cpu


def figures(folder, log, terminals, settling):
    """The bench's figures; settling times only when rst_n stays asserted, so nothing but the bias moves."""
    waves = read_ascii_raw(folder / "startup.raw")
    time = waves["time"]
    values = {}
    end = time >= time[-1] - CLOCK_PERIOD
    for name, _, _, _, source in PROBES:
        current = waves[f"i({source})"]
        values[f"{name}_ma"] = float(np.mean(current[end])) * 1e3
        if settling:
            values[f"{name}_settle_ns"] = settle_time(time, current, RAMP, TAIL_TOLERANCE, CLOCK_PERIOD) * 1e9
    if settling:
        values["tail_settle_worst_ns"] = max(values[f"{name}_settle_ns"] for name, *_ in PROBES)
    values["vbn_v"] = float(np.mean(waves["v(vbn)"][end]))
    for name, node in BASES:
        values[f"{name}_v"] = float(waves[f"v({node})"][-1])
        if settling:
            values[f"{name}_settle_ns"] = settle_time(
                time, waves[f"v({node})"], RAMP, BASE_TOLERANCE, CLOCK_PERIOD) * 1e9

    def voltage(net):
        return np.zeros_like(time) if net == "0" else waves[f"v({net})"]

    (lowest, low_name), (highest, high_name) = netlist.vce_range(terminals, voltage, time, RAMP)
    values["npn_vce_min_v"] = lowest
    values["npn_vce_max_v"] = highest
    values["soa_warnings"] = soa.count_warnings(log, after=RAMP)
    values["soa_ramp_warnings"] = soa.count_warnings(log) - values["soa_warnings"]
    values["vcc_current_ma"] = -float(np.mean(waves["i(vvcc)"][end])) * 1e3
    values["vdd_current_ma"] = -float(np.mean(waves["i(vvdd)"][end])) * 1e3
    return values, {"npn_vce_min_device": low_name, "npn_vce_max_device": high_name}


def main():
    parser = argparse.ArgumentParser(description="Start-up of the bias with the whole lane as its load")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corner")
    parser.add_argument("--release-ns", type=float, default=None,
                        help="release rst_n at this time; by default it stays asserted for the whole run")
    arguments = parser.parse_args()
    release = 1.0 if arguments.release_ns is None else arguments.release_ns * 1e-9
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    texts = probe_cells(folder)
    terminals = write_run(folder, arguments.corner, texts, release)
    log, cpu = simulate(folder)
    try:
        values, devices = figures(folder, log, terminals, arguments.release_ns is None)
    except (WaveformError, KeyError) as error:
        raise SystemExit(f"start-up measurement failed: {error}")
    held = "held for the whole run" if arguments.release_ns is None else f"released at {arguments.release_ns:g} ns"
    print(f"corner {arguments.corner}, schematic, run folder {folder}, rst_n {held}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    for name, device in devices.items():
        print(f"{name} = {device}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
