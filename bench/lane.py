#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import energy, eye, latency, prbs, settle, soa  # noqa: E402
from bench.measure.waveform import WaveformError, read_wrdata, rising_crossings  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "lane.sp"
IMAGE = "casel_lane_cosim.vvp"
UI = 62.5e-12
WORD_BITS = 50
PRBS7_PERIOD = 127
FAR_DELAYS = (1e-9, 12e-9)
PAD_DELAYS = (0.2e-9, 4e-9)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
STATISTICS = {
    "time_points": "Transient timepoints",
    "rejected_points": "Rejected timepoints",
    "newton_iterations": "Transient iterations",
}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise SystemExit(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameter(name):
    found = re.findall(rf"^\.param\b.*?\b{name}=(\S+)", DECK.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"bench/lane.sp must set .param {name} exactly once")
    return spice_number(found[0])


# CODES

def logic_codes():
    """The codes the lane runs with, until the logic's outputs at ready are read here.

    They are the zero-forcing taps of bench/ffe_codes.json and the balanced DAC code.
    """
    taps = json.loads((ROOT / "bench" / "ffe_codes.json").read_text())
    return {"dcc_code": 128, "ffe_pre": int(taps["pre"]), "ffe_post": int(taps["post"]), "tx_en": 1}


def write_codes(folder, codes):
    ranges = {"dcc_code": 255, "ffe_pre": 15, "ffe_post": 44, "tx_en": 1}
    for name, top in ranges.items():
        if not 0 <= codes[name] <= top:
            raise SystemExit(f"{name} = {codes[name]} lies outside 0 to {top}")
    if codes["tx_en"] != 1:
        raise SystemExit("tx_en is low at ready, so the driver would carry no traffic")
    values = " ".join(f"{name}={codes[name]}" for name in ranges)
    (folder / "codes.spice").write_text(f"* written by bench/lane.py\n.param {values}\n")


# RUN FOLDER

def library_cells():
    with open(ROOT / "signoff" / "casel.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def include_file(path, target):
    if path.exists() and path.resolve() == Path(target).resolve():
        return
    path.write_text(f".include {Path(target).resolve()}\n")


def prepare(folder, header, netlist, codes):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(prepare_run.spiceinit(kit))
    include_file(folder / "header.spice", header)
    include_file(folder / "cells.spice", netlist)
    write_codes(folder, codes)
    subprocess.run(["sh", str(ROOT / "tools" / "build_vvp.sh"), str(folder / IMAGE)], check=True)


def prepare_by_hand(folder, corner_name):
    """A folder in which `ngspice -b bench/lane.sp` runs at a locked or crossed corner."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    entry = prepare_run.corner(corner_name)
    (folder / "header.spice").write_text(prepare_run.header(entry, kit))
    cells = "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in library_cells())
    (folder / "cells.spice").write_text(cells)
    prepare(folder, folder / "header.spice", folder / "cells.spice", logic_codes())
    record_run(folder, corner_name, entry["vdd"], entry["params"]["vcc"])


def record_run(folder, corner, vdd, vcc):
    run = {"corner": corner, "vdd": vdd, "vcc": vcc, "stop": deck_parameter("stop")}
    (folder / "lane_run.json").write_text(json.dumps(run, indent=2) + "\n")


def read_run(folder):
    try:
        return json.loads((Path(folder) / "lane_run.json").read_text())
    except (OSError, ValueError) as error:
        raise WaveformError(f"lane_run.json in {folder} cannot be read: {error}") from None


# SIMULATION

def simulate(folder):
    for name in ("lane_fast.txt", "lane_words.txt"):
        (folder / name).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (folder / "lane_ngspice.log").write_text(log)
    if result.returncode != 0 or not (folder / "lane_words.txt").exists():
        raise SystemExit(f"ngspice failed (exit {result.returncode}); see {folder / 'lane_ngspice.log'}")
    return log, cpu


def statistics(log):
    values = {}
    for name, label in STATISTICS.items():
        found = re.findall(rf"^{label} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise WaveformError(f"the ngspice log does not state its {label.lower()} once")
        values[name] = int(float(found[0]))
    return values


# MEASUREMENT

def sent_words(folder, vdd, after):
    """Each word the TSPC registers load, sampled at every load edge after the given time."""
    names = [f"v(w{k})" for k in range(WORD_BITS)]
    columns = read_wrdata(Path(folder) / "lane_words.txt", ["load", *names])
    edges = rising_crossings(columns["time"], columns["load"], vdd / 2)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise WaveformError("fewer than three load edges after rst_lane_n: the dividers did not run")
    table = np.array([np.interp(edges, columns["time"], columns[name]) for name in names]).T
    return edges, (table > vdd / 2).astype(int)


def prbs_run(folder, vdd):
    """Waveforms, and the load edges and words from the first PRBS7 word on."""
    fast = read_wrdata(Path(folder) / "lane_fast.txt", ["rx", "pad", "common", "reset", "ivcc", "ivdd"])
    release = rising_crossings(fast["time"], fast["reset"], vdd / 2)
    if len(release) != 1:
        raise WaveformError(f"rst_lane_n rose {len(release)} times, once expected")
    edges, words = sent_words(folder, vdd, release[0])
    first = prbs.first_word(words)
    return fast, release[0], edges[first:], words[first:]


def compared_bits(fast, edges, words):
    """The PRBS7 bits that leave the pad after its common mode has settled, and the pad's eye.

    The twinax model starts empty, so the pads sit low until the common-mode wave returns from
    the far end, and the driver's taps saturate until then.
    """
    bits = words.reshape(-1)
    near = eye.measure(fast["time"], fast["pad"], bits, edges[0], UI, PAD_DELAYS, min_bits=PRBS7_PERIOD)
    settled = settle.settled_time(fast["time"], fast["common"])
    skip = max(0, int(np.ceil((settled - edges[0] - near.delay) / UI)))
    if skip >= len(bits):
        raise WaveformError("no PRBS7 bit leaves the pad after its common mode settles")
    return bits[skip:], edges[0] + skip * UI, near, settled


def figures(folder, log, run, cpu):
    """The lane's figures, and the reason for each one that could not be measured."""
    fast, release, edges, words = prbs_run(folder, run["vdd"])
    end = fast["time"][-1]
    if end < run["stop"] - 1e-12:
        raise WaveformError(f"the waveforms end at {end * 1e9:.3f} ns, before the deck's stop")
    bits, start, near, settled = compared_bits(fast, edges, words)
    far = eye.measure(fast["time"], fast["rx"], bits, start, UI, FAR_DELAYS, min_bits=PRBS7_PERIOD)
    values = {
        "bit_errors": far.bit_errors,
        "bits_compared": far.bits_compared,
        "eye_height_mv": far.height * 1e3,
        "eye_width_ui": far.width_ui,
    }
    missing = {}
    if near.bit_errors:
        missing["first_bit_ns"] = f"the pad stream has {near.bit_errors} bit errors, so no word start can be trusted"
    else:
        try:
            values["first_bit_ns"] = latency.first_bit(fast["time"], fast["pad"], words, edges, UI, near.delay) * 1e9
        except WaveformError as error:
            missing["first_bit_ns"] = str(error)
    values["energy_pj_per_bit"] = energy.pj_per_bit(
        fast["time"], [fast["ivcc"], fast["ivdd"]], [run["vcc"], run["vdd"]], start, end, UI
    )
    values["soa_warnings"] = soa.count_warnings(log, after=deck_parameter("ramp"))
    values["pad_bit_errors"] = near.bit_errors
    values["lane_reset_ns"] = release * 1e9
    values["first_prbs_load_ns"] = edges[0] * 1e9
    values["pads_settled_ns"] = settled * 1e9
    values["cpu_s_per_bit"] = cpu / (run["stop"] / UI)
    values.update(statistics(log))
    return values, missing


def run_lane():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / "run"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    codes = logic_codes()
    prepare(folder, Path(header), Path(netlist), codes)
    record_run(folder, os.environ.get("SIGNOFF_CORNER", "unnamed"), float(os.environ["SIGNOFF_VDD"]),
               float(os.environ["SIGNOFF_VCC"]))
    log, cpu = simulate(folder)
    try:
        values, missing = figures(folder, log, read_run(folder), cpu)
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"lane measurement failed: {error}")
    print("codes from bench/ffe_codes.json and the balanced DAC code: "
          + ", ".join(f"{name} {value}" for name, value in codes.items()))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, reason in missing.items():
        print(f"{name} not measured: {reason}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "lane" and len(sys.argv) == 2:
        run_lane()
    elif mode == "model" and len(sys.argv) == 2:
        raise SystemExit("bench model: the NumPy model is not wired into the lane script yet")
    elif mode == "prepare" and len(sys.argv) == 4:
        prepare_by_hand(Path(sys.argv[2]), sys.argv[3])
    else:
        raise SystemExit("usage: lane.py lane | lane.py model | lane.py prepare RUN_FOLDER CORNER")


if __name__ == "__main__":
    main()
