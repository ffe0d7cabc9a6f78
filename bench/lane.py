#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import energy, eye, latency, prbs, soa  # noqa: E402
from bench.measure.netlist import deck_parameter as deck_text, folded_cells, spice_number  # noqa: E402
from bench.measure.netlist import instance_nets, npn_terminals, subcircuits, vce_floors  # noqa: E402
from bench.measure.rawfile import read_ascii_raw  # noqa: E402
from bench.measure.waveform import WaveformError, crossings, read_wrdata, rising_crossings  # noqa: E402
from model import blocks, link, parameters, traffic  # noqa: E402
from model.clockpath import ClockPath  # noqa: E402
from tb import bringup  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "lane.sp"
IMAGE = "casel_lane_cosim.vvp"
LENGTH = "length.spice"
CHOICE_FILE = "code_choice.json"
LANE_CELL = ROOT / "spice" / "lane.sp"
VCE_SAVES = "vce_saves.spice"
VCE_RAW = "lane_vce.raw"
LONG_BITS = 1000
UI = 62.5e-12
WORD_BITS = 50
PRBS7_PERIOD = 127
FAR_DELAYS = (1e-9, 12e-9)
PAD_DELAYS = (0.2e-9, 4e-9)
CLOCK_SETTLE = 1e-9
HELD_WINDOW = 1e-9
HELD_LEVEL_MIN = 0.02
RESETS = 20
BLOCK_JOBS = 3
CODE_RANGES = {"dcc_code": 255, "ffe_pre": 15, "ffe_post": 44, "tx_en": 1}
STATISTICS = {
    "time_points": "Transient timepoints",
    "rejected_points": "Rejected timepoints",
    "newton_iterations": "Transient iterations",
}


def deck_parameter(name):
    return spice_number(deck_text(DECK, name))


# MODEL AND LOGIC

def balance_code(path):
    """Code of the smallest even/odd mismatch on the clock-path model."""
    return min(range(256), key=lambda code: abs(path.mismatch_ps(code)))


def check_ready(outputs):
    """The logic's outputs at ready, refused unless it came up clean and enabled the driver."""
    missing = [name for name in (*CODE_RANGES, "ready", "error", "dac_saturated", "cause") if name not in outputs]
    if missing:
        raise SystemExit(f"the bring-up run did not report {', '.join(missing)}")
    if outputs["ready"] != 1 or outputs["error"] or outputs["dac_saturated"]:
        raise SystemExit(
            f"the logic did not come up clean: ready {outputs['ready']}, error {outputs['error']}, "
            f"dac_saturated {outputs['dac_saturated']}, cause {outputs['cause']}")
    if outputs["tx_en"] != 1:
        raise SystemExit("tx_en is low at ready, so the driver would carry no traffic")
    return {name: int(outputs[name]) for name in CODE_RANGES}


def propose(params, dcd_ps, folder):
    """The model's choice of FFE codes, kept in code_choice.json with every pair it scored and
    printed with its flags. A choice with a shut eye is returned like any other."""
    try:
        choice = traffic.choose_codes(params, dcd_ps)
    except link.LinkError as error:
        raise SystemExit(f"the model could not score the FFE codes: {error}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CHOICE_FILE).write_text(json.dumps(choice.record(), indent=1) + "\n")
    for flag in choice.flags:
        print(f"FFE code choice flagged: {flag}")
    return choice


def model_bench(folder, header, netlist, vdd, vcc, corner, jobs=BLOCK_JOBS):
    """Block runs, the model's codes, the logic brought up around the model, and the model's eye.

    The codes the model proposes are chosen with the DCD that the clock-path model predicts at
    its own balance code, and the choice is kept in code_choice.json. The eye is then taken with
    the codes the logic holds at ready and the DCD of a transistor run of the clock path at the
    logic's dcc_code. A pair of codes that leaves the eye shut still goes through, so the eye's
    row fails on its width of 0.
    """
    duty = deck_parameter("duty")
    try:
        params = blocks.measure(folder / "blocks", header, netlist, vdd, vcc, jobs=jobs, corner=corner)
        parameters.check(params, "the block runs")
    except (blocks.ModelError, parameters.ParamsError) as error:
        raise SystemExit(f"block runs failed: {error}")

    path = ClockPath.from_params(params, duty)
    balance = balance_code(path)
    predicted_dcd = path.mismatch_ps(balance)
    choice = propose(params, predicted_dcd, folder)
    proposed = (choice.pre, choice.post)

    try:
        result = bringup.run(folder / "bringup", folder / "blocks" / "params.json", duty, *proposed, RESETS)
    except RuntimeError as error:
        raise SystemExit(f"the logic's bring-up around the model failed: {error}")
    codes = check_ready(result["outputs"])
    spread = result.get("latency_spread_ui")
    if isinstance(spread, bool) or not isinstance(spread, (int, float)) or not math.isfinite(spread):
        raise SystemExit(f"the bring-up run gave a latency spread of {spread!r}")

    try:
        dcd = blocks.residual_dcd_ps(folder / "blocks", header, netlist, vdd, vcc, codes["dcc_code"], duty)
        statistical = link.statistical_eye(link.Responses(params, codes["ffe_pre"], codes["ffe_post"]), dcd)
    except (blocks.ModelError, link.LinkError) as error:
        raise SystemExit(f"the model's eye at the logic's codes failed: {error}")

    return {
        "params": params,
        "duty": duty,
        "balance_code": balance,
        "predicted_dcd_ps": predicted_dcd,
        "proposed": proposed,
        "choice_width_ui": choice.width_ui,
        "choice_height_mv": choice.height * 1e3,
        "choice_flags": choice.flags,
        "codes": codes,
        "dcd_ps": dcd,
        "eye_width_ui": statistical["width_ui"],
        "eye_height_mv": statistical["height"] * 1e3,
        "latency_spread_ui": float(spread),
        "block_warnings": params["clock"]["warnings"] + params["pulse"]["warnings"],
    }


def report_model(model, prefix=""):
    pre, post = model["proposed"]
    print(f"FFE codes chosen by the model with the DCD it predicts at its own balance code "
          f"{model['balance_code']} ({model['predicted_dcd_ps']:+.3f} ps): pre {pre}, post {post}")
    print(f"codes at ready, from the logic's outputs after its bring-up around the model at "
          f"{model['duty']:.0%} bench duty: " + ", ".join(f"{name} {value}" for name, value in model["codes"].items()))
    figures = {
        **model["codes"],
        "model_ffe_pre": pre,
        "model_ffe_post": post,
        "model_coded_width_ui": model["choice_width_ui"],
        "model_coded_height_mv": model["choice_height_mv"],
        "model_code_flags": len(model["choice_flags"]),
        "predicted_dcd_ps": model["predicted_dcd_ps"],
        "dcd_ps": model["dcd_ps"],
        f"{prefix}eye_width_ui": model["eye_width_ui"],
        f"{prefix}eye_height_mv": model["eye_height_mv"],
        "latency_spread_ui": model["latency_spread_ui"],
        "block_soa_warnings": model["block_warnings"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# RUN FOLDER

def write_codes(folder, codes):
    for name, top in CODE_RANGES.items():
        if not 0 <= codes[name] <= top:
            raise SystemExit(f"{name} = {codes[name]} lies outside 0 to {top}")
    if codes["tx_en"] != 1:
        raise SystemExit("tx_en is low at ready, so the driver would carry no traffic")
    values = " ".join(f"{name}={codes[name]}" for name in CODE_RANGES)
    (folder / "codes.spice").write_text(f"* the logic's outputs at ready, written by bench/lane.py\n.param {values}\n")


def write_length(folder, stop=None):
    if stop is None:
        (folder / LENGTH).write_text("* the deck's own stop\n")
        return
    if not stop > deck_parameter("stop"):
        raise SystemExit(f"a longer run must stop after the deck's {deck_parameter('stop') * 1e9:g} ns")
    (folder / LENGTH).write_text(f"* a longer run than the deck's, written by bench/lane.py\n.param stop={stop * 1e9:.6g}n\n")


def clock_stop(stop):
    """Time at which the deck's bench clock stops in a run that ends at stop."""
    period = deck_parameter("period")
    return period * math.ceil(round((stop - deck_parameter("flight")) / period, 6))


def check_clock_stop(time, load, vdd, halt):
    """Refuse a run whose clk320 still toggles after the bench clock has stopped."""
    time, load = np.asarray(time, dtype=float), np.asarray(load, dtype=float)
    if len(time) < 2 or len(time) != len(load) or time[-1] <= halt + CLOCK_SETTLE:
        raise WaveformError("the clk320 record does not reach past the bench clock's stop")
    late = crossings(time, load, vdd / 2)
    late = late[late > halt + CLOCK_SETTLE]
    if len(late):
        raise WaveformError(f"clk320 still toggles at {late[0] * 1e9:.3f} ns, after the bench clock stopped "
                            f"at {halt * 1e9:.3f} ns")


def run_stop(folder):
    """Stop time of the run in folder, the deck's own unless the folder's length.spice sets a later one."""
    try:
        text = (Path(folder) / LENGTH).read_text()
    except OSError as error:
        raise WaveformError(f"{LENGTH} in {folder} cannot be read: {error}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    found = [re.fullmatch(r"\.param\s+stop=(\S+)", line, re.IGNORECASE) for line in lines]
    if len(lines) > 1 or not all(found):
        raise WaveformError(f"{LENGTH} in {folder} may only set .param stop, once")
    if not found:
        return deck_parameter("stop")
    stop = spice_number(found[0].group(1))
    if not stop > deck_parameter("stop"):
        raise WaveformError(f"{LENGTH} in {folder} stops the run before the deck's own stop")
    return stop


def prepare(folder, header, netlist, codes, stop=None):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(prepare_run.spiceinit(kit))
    prepare_run.include_file(folder / "header.spice", header)
    prepare_run.include_file(folder / "cells.spice", netlist)
    folded = folded_cells(folder / "cells.spice", folder / "cells_folded.spice")
    print(f"lane cells: {folded} MOS fingers folded into parallel instances")
    write_codes(folder, codes)
    write_length(folder, stop)
    write_vce_saves(folder)
    subprocess.run(["sh", str(ROOT / "tools" / "build_vvp.sh"), str(folder / IMAGE)], check=True)


def lane_terminals(folder):
    """Each npn13G2 of the lane in the run folder's cells as (name, collector net, emitter net).

    Every block that the lane instantiates must be defined in the cells, so that a missing block
    cannot drop its devices from the check."""
    try:
        cells = subcircuits([(Path(folder) / "cells_folded.spice").read_text(), LANE_CELL.read_text()])
    except OSError as error:
        raise WaveformError(f"the lane's cells cannot be read: {error}") from None
    if "lane" not in cells:
        raise WaveformError("the cells define no subcircuit lane")
    ports, body, _ = cells["lane"]
    models = {tokens[0]: [token for token in tokens if "=" not in token][-1] for tokens in body}
    undefined = sorted(f"{name} ({model})" for name, model in models.items() if model not in cells)
    if undefined:
        raise WaveformError(f"the cells define no block for {', '.join(undefined)}")
    nets = instance_nets(DECK.read_text(), "xlane")
    if len(nets) != len(ports):
        raise WaveformError(f"bench/lane.sp gives the lane {len(nets)} nets for {len(ports)} ports")
    terminals = npn_terminals(cells, "lane", "xlane", dict(zip(ports, nets)))
    if not terminals:
        raise WaveformError("the lane has no npn13G2")
    return terminals


def write_vce_saves(folder):
    """The .save list of every npn's collector and emitter net, which the deck includes."""
    try:
        terminals = lane_terminals(folder)
    except WaveformError as error:
        raise SystemExit(f"the lane's npn cannot be listed: {error}")
    nets = sorted({net for _, collector, emitter in terminals for net in (collector, emitter) if net != "0"})
    (Path(folder) / VCE_SAVES).write_text("".join(f".save v({net})\n" for net in nets))
    print(f"lane npn: {len(terminals)} devices, {len(nets)} collector and emitter nets saved")


def corner_folder(folder, corner_name):
    """Header and cells of a run by hand at a locked or crossed corner, and its supplies."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    entry = prepare_run.corner(corner_name)
    (folder / "header.spice").write_text(prepare_run.header(entry, kit))
    cells = "".join(f".include {path}\n" for path in prepare_run.cell_netlists())
    (folder / "cells.spice").write_text(cells)
    return float(entry["vdd"]), float(entry["params"]["vcc"])


def prepare_by_hand(folder, corner_name):
    """A folder in which `ngspice -b bench/lane.sp` or `lane.py deck` runs at a locked or crossed
    corner, with the codes that the logic reaches around that corner's model. The block runs go two
    at a time, as in a longer run."""
    vdd, vcc = corner_folder(folder, corner_name)
    model = model_bench(folder, folder / "header.spice", folder / "cells.spice", vdd, vcc, corner_name, jobs=2)
    report_model(model)
    prepare(folder, folder / "header.spice", folder / "cells.spice", model["codes"])
    record_run(folder, corner_name, vdd, vcc)


def record_run(folder, corner, vdd, vcc):
    try:
        stop = run_stop(folder)
    except WaveformError as error:
        raise SystemExit(str(error))
    run = {"corner": corner, "vdd": vdd, "vcc": vcc, "stop": stop}
    (folder / "lane_run.json").write_text(json.dumps(run, indent=2) + "\n")


def read_run(folder):
    try:
        return json.loads((Path(folder) / "lane_run.json").read_text())
    except (OSError, ValueError) as error:
        raise WaveformError(f"lane_run.json in {folder} cannot be read: {error}") from None


# SIMULATION

def simulate(folder):
    return prepare_run.run_ngspice(folder, DECK, ["lane_fast.txt", "lane_words.txt", VCE_RAW], "lane_ngspice.log")


def statistics(log):
    try:
        return prepare_run.run_statistics(log, STATISTICS)
    except ValueError as error:
        raise WaveformError(str(error)) from None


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


def npn_vce_floor(folder, start, stop):
    """Lowest Vce of any npn of the lane from start to stop, the device's name within the lane and
    the time, and the same for each block of the lane, from the run's raw file of collector and
    emitter nets. The raw file is deleted once read."""
    terminals = lane_terminals(folder)
    raw = Path(folder) / VCE_RAW
    waves = read_ascii_raw(raw)
    time = waves["time"]

    def voltage(net):
        return np.zeros_like(time) if net == "0" else waves[f"v({net})"]

    blocks = {block: (value, device.removeprefix("xlane."), when) for block, (value, device, when) in
              vce_floors(terminals, voltage, time, start, stop, lambda name: name.split(".")[1]).items()}
    raw.unlink()
    return min(blocks.values()), blocks


def prbs_run(folder, vdd):
    """Waveforms, and the load edges and words from the first PRBS7 word on."""
    fast = read_wrdata(Path(folder) / "lane_fast.txt", ["rx", "pad", "common", "load", "reset", "ivcc", "ivdd"])
    release = rising_crossings(fast["time"], fast["reset"], vdd / 2)
    if len(release) != 1:
        raise WaveformError(f"rst_lane_n rose {len(release)} times, once expected")
    edges, words = sent_words(folder, vdd, release[0])
    first = prbs.first_word(words)
    return fast, release[0], edges[first:], words[first:]


def held_bit(time, pad, first_load):
    """The bit whose level the pads held before the first load edge of the run.

    Before its first load the driver sends its streams' reset level, which the model takes as a
    run of that bit. A pad that does not sit steady on one side there is refused.
    """
    time, pad = np.asarray(time, dtype=float), np.asarray(pad, dtype=float)
    level = pad[(time >= first_load - HELD_WINDOW) & (time < first_load)]
    if len(level) < 2:
        raise WaveformError("the pad record holds nothing before the first load edge")
    mean = float(np.mean(level))
    if abs(mean) < HELD_LEVEL_MIN or np.ptp(level) > abs(mean):
        raise WaveformError(f"the pads held no steady level before the first load edge "
                            f"({mean * 1e3:.1f} mV, spread {np.ptp(level) * 1e3:.1f} mV)")
    return int(mean > 0)


def sent_before(folder, vdd, fast, start):
    """The bits the driver sent ahead of the load edge at start, oldest first: the held bit, then
    every word loaded before it in the run, bit 0 first."""
    names = [f"v(w{k})" for k in range(WORD_BITS)]
    columns = read_wrdata(Path(folder) / "lane_words.txt", ["load", *names])
    edges = rising_crossings(columns["time"], columns["load"], vdd / 2)
    if not len(edges):
        raise WaveformError("the word record holds no load edge")
    earlier = edges[edges < start - UI / 2]
    table = np.array([np.interp(earlier, columns["time"], columns[name]) for name in names]).T
    words = (table > vdd / 2).astype(int).reshape(-1)
    return np.concatenate([[held_bit(fast["time"], fast["pad"], edges[0])], words]).astype(int)


def figures(folder, log, run, cpu):
    """The lane's figures, the reason for each one that could not be measured, the bits that the
    far-end eye compared and the bits the driver sent before them, oldest first, or None."""
    fast, release, edges, words = prbs_run(folder, run["vdd"])
    end = fast["time"][-1]
    if end < run["stop"] - 1e-12:
        raise WaveformError(f"the waveforms end at {end * 1e9:.3f} ns, before the deck's stop")
    halt = clock_stop(run["stop"])
    check_clock_stop(fast["time"], fast["load"], run["vdd"], halt)
    bits = words.reshape(-1)

    # The pads carry the PRBS run only until the bench clock stops, the far end to the run's end.
    sent = fast["time"] <= halt
    near = eye.measure(fast["time"][sent], fast["pad"][sent], bits, edges[0], UI, PAD_DELAYS, min_bits=PRBS7_PERIOD)
    far = eye.measure(fast["time"], fast["rx"], bits, edges[0], UI, FAR_DELAYS, min_bits=PRBS7_PERIOD)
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
            values["first_bit_ns"] = latency.first_bit(fast["time"][sent], fast["pad"][sent], words, edges, UI,
                                                       near.delay) * 1e9
        except WaveformError as error:
            missing["first_bit_ns"] = str(error)
    values["energy_pj_per_bit"] = energy.pj_per_bit(
        fast["time"], [fast["ivcc"], fast["ivdd"]], [run["vcc"], run["vdd"]], edges[0], halt, UI
    )
    window = (fast["time"] >= edges[0]) & sent
    values["soa_warnings"] = soa.count_warnings(log, after=deck_parameter("ramp"))
    try:
        (values["npn_vce_min_v"], device, when), blocks = npn_vce_floor(folder, deck_parameter("ramp"), halt)
        print(f"lowest npn Vce: {device} at {when * 1e9:.3f} ns")
        for value, device, when in sorted(blocks.values()):
            print(f"lowest npn Vce in {device.split('.')[0]}: {value:.3f} V, {device} at {when * 1e9:.3f} ns")
    except WaveformError as error:
        missing["npn_vce_min_v"] = str(error)
    values["pad_bit_errors"] = near.bit_errors
    values["lane_reset_ns"] = release * 1e9
    values["first_prbs_load_ns"] = edges[0] * 1e9
    values["pads_common_v"] = float(np.mean(fast["common"][window]))
    values["clock_stop_ns"] = halt * 1e9
    values["lane_cpu_s"] = cpu
    values["cpu_s_per_bit"] = cpu / (run["stop"] / UI)
    values.update(statistics(log))
    try:
        history = np.concatenate([sent_before(folder, run["vdd"], fast, edges[0]), bits[:far.first_bit]])
    except WaveformError as error:
        history = None
        missing["model_error_pct"] = f"the bits sent before the compared ones are not known: {error}"
    return values, missing, bits[far.first_bit:far.first_bit + far.bits_compared], history


def model_agreement(model, bits, history):
    """The model's PRBS7 eye over the bits the transistor lane compared, after the bits the lane
    sent before them.

    history starts with the held bit and then whole words. Word bit 0 rides on the even stream,
    which the mux passes while its clock is low, and the model's first slot, where the held bit
    sits, is a high-half slot. Every word bit 0 then falls on a low-half slot, as on the chip,
    and the DCD keeps its sign.
    """
    codes = model["codes"]
    try:
        return link.prbs_eye(model["params"], codes["ffe_pre"], codes["ffe_post"], model["dcd_ps"], bits, history)
    except link.LinkError as error:
        raise SystemExit(f"the model's PRBS7 eye failed: {error}")


def model_error_pct(model_mv, lane_mv):
    """Model eye height against the transistor lane's, as a share of the lane's."""
    if not (math.isfinite(model_mv) and math.isfinite(lane_mv)):
        raise WaveformError(f"an eye height is not a number (model {model_mv}, lane {lane_mv})")
    if lane_mv <= 0:
        raise WaveformError("the transistor eye is closed, so the model's error has no base")
    return 100 * abs(model_mv - lane_mv) / lane_mv


# BENCHES

def signoff_run():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / "run"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    try:
        vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"SIGNOFF_VDD and SIGNOFF_VCC must give the supplies: {error}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, Path(header), Path(netlist), vdd, vcc, os.environ.get("SIGNOFF_CORNER", "unnamed")


def run_deck(folder):
    """The deck alone in a folder that `lane.py prepare` wrote, measured without the model."""
    log, cpu = simulate(folder)
    try:
        values, missing, _, _ = figures(folder, log, read_run(folder), cpu)
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"lane measurement failed: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, reason in missing.items():
        print(f"{name} not measured: {reason}")
    if missing:
        raise SystemExit(f"lane figures missing: {', '.join(missing)}")


def run_model():
    folder, header, netlist, vdd, vcc, corner = signoff_run()
    model = model_bench(folder, header, netlist, vdd, vcc, corner)
    report_model(model)
    print(f"cpu_s = {prepare_run.cpu_seconds():.1f}")


def lane_bench(folder, header, netlist, vdd, vcc, corner, model, model_cpu, stop=None, earlier_cpu=0.0):
    """The transistor lane at the codes of the model bench, measured against the model. earlier_cpu
    is the CPU time of a model bench that ran in another process."""
    prepare(folder, header, netlist, model["codes"], stop)
    record_run(folder, corner, vdd, vcc)
    log, cpu = simulate(folder)
    try:
        values, missing, bits, history = figures(folder, log, read_run(folder), cpu)
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"lane measurement failed: {error}")

    if history is not None:
        agreement = model_agreement(model, bits, history)
        if agreement["bits_compared"] != len(bits):
            raise SystemExit(f"the model's eye compared {agreement['bits_compared']} bits, the lane's {len(bits)}")
        values["model_prbs_height_mv"] = agreement["height_mv"]
        values["model_prbs_width_ui"] = agreement["width_ui"]
        values["model_history_bits"] = len(history)
        try:
            values["model_error_pct"] = model_error_pct(agreement["height_mv"], values["eye_height_mv"])
        except WaveformError as error:
            missing["model_error_pct"] = str(error)
    values["model_cpu_s"] = model_cpu
    values["cpu_s"] = earlier_cpu + prepare_run.cpu_seconds()

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, reason in missing.items():
        print(f"{name} not measured: {reason}")
    return values, missing


def run_lane():
    folder, header, netlist, vdd, vcc, corner = signoff_run()
    model = model_bench(folder, header, netlist, vdd, vcc, corner)
    model_cpu = prepare_run.cpu_seconds()
    report_model(model, prefix="model_")
    _, missing = lane_bench(folder, header, netlist, vdd, vcc, corner, model, model_cpu)
    if missing:
        raise SystemExit(f"lane figures missing: {', '.join(missing)}")


# LONGER RUNS
# The model bench of a longer run is a step of its own, because it runs the detector beside the
# other blocks (two ngspice processes) while the lane is one.

MODEL_KEYS = ("corner", "params", "duty", "proposed", "codes", "dcd_ps", "eye_width_ui", "eye_height_mv", "model_cpu_s")


def long_model(folder, corner_name):
    """Header, cells and the model bench with the block runs two at a time, kept in model.json."""
    vdd, vcc = corner_folder(folder, corner_name)
    (folder / "model.json").unlink(missing_ok=True)
    model = model_bench(folder, folder / "header.spice", folder / "cells.spice", vdd, vcc, corner_name, jobs=2)
    report_model(model, prefix="model_")
    kept = {**model, "corner": corner_name, "model_cpu_s": prepare_run.cpu_seconds()}
    (folder / "model.json").write_text(json.dumps(kept, default=lambda value: value.item()) + "\n")


def read_model(folder, corner_name):
    path = Path(folder) / "model.json"
    try:
        model = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path} cannot be read: {error}")
    absent = [key for key in MODEL_KEYS if key not in model]
    if absent:
        raise SystemExit(f"{path} lacks {', '.join(absent)}")
    if model["corner"] != corner_name:
        raise SystemExit(f"{path} holds the model bench of {model['corner']}, not {corner_name}")
    return model


def long_shortfall(values, bits=LONG_BITS):
    """Why a longer run falls short of its purpose, or None."""
    compared = values.get("bits_compared")
    if compared is None:
        return "no bits compared"
    if compared < bits:
        return f"{compared:.0f} bits compared, fewer than {bits}"
    return None


def run_long(folder, corner_name, stop):
    """The lane to a later stop at the codes in the folder's model.json. result.json keeps what was
    measured, a run that falls short included."""
    model = read_model(folder, corner_name)
    (folder / "result.json").unlink(missing_ok=True)
    entry = prepare_run.corner(corner_name)
    vdd, vcc = float(entry["vdd"]), float(entry["params"]["vcc"])
    values, missing = lane_bench(folder, folder / "header.spice", folder / "cells.spice", vdd, vcc, corner_name,
                                 model, model["model_cpu_s"], stop, earlier_cpu=model["model_cpu_s"])

    shortfall = long_shortfall(values)
    result = {
        "corner": corner_name,
        "stop_ns": stop * 1e9,
        "cells": [line.split(None, 1)[1] for line in (folder / "cells.spice").read_text().splitlines()],
        "codes": model["codes"],
        "model_codes": dict(zip(("ffe_pre", "ffe_post"), model["proposed"])),
        "model_eye_width_ui": model["eye_width_ui"],
        "model_eye_height_mv": model["eye_height_mv"],
        "dcd_ps": model["dcd_ps"],
        **values,
        "missing": missing,
        "shortfall": shortfall,
    }
    (folder / "result.json").write_text(json.dumps(result, indent=2, default=lambda value: value.item()) + "\n")
    if missing:
        raise SystemExit(f"lane figures missing: {', '.join(missing)}")
    if shortfall:
        raise SystemExit(f"the longer run falls short: {shortfall}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "lane" and len(sys.argv) == 2:
        run_lane()
    elif mode == "model" and len(sys.argv) == 2:
        run_model()
    elif mode == "prepare" and len(sys.argv) == 4:
        prepare_by_hand(Path(sys.argv[2]), sys.argv[3])
    elif mode == "deck" and len(sys.argv) == 3:
        run_deck(Path(sys.argv[2]))
    elif mode == "long-model" and len(sys.argv) == 4:
        long_model(Path(sys.argv[2]), sys.argv[3])
    elif mode == "long" and len(sys.argv) == 5:
        run_long(Path(sys.argv[2]), sys.argv[3], spice_number(sys.argv[4]))
    else:
        raise SystemExit("usage: lane.py lane | lane.py model | lane.py prepare RUN_FOLDER CORNER | "
                         "lane.py deck RUN_FOLDER | lane.py long-model RUN_FOLDER CORNER | "
                         "lane.py long RUN_FOLDER CORNER STOP")


if __name__ == "__main__":
    main()
