#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import energy, eye, latency, prbs, soa  # noqa: E402
from bench.measure.netlist import deck_parameter as deck_text, spice_number  # noqa: E402
from bench.measure.waveform import WaveformError, read_wrdata, rising_crossings  # noqa: E402
from model import blocks, link, parameters  # noqa: E402
from model.clockpath import ClockPath  # noqa: E402
from tb import bringup  # noqa: E402
from tools import prepare_run  # noqa: E402

DECK = ROOT / "bench" / "lane.sp"
IMAGE = "casel_lane_cosim.vvp"
UI = 62.5e-12
WORD_BITS = 50
PRBS7_PERIOD = 127
FAR_DELAYS = (1e-9, 12e-9)
PAD_DELAYS = (0.2e-9, 4e-9)
RESETS = 20
BLOCK_JOBS = 2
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


def model_bench(folder, header, netlist, vdd, vcc, corner):
    """Block runs, the model's codes, the logic brought up around the model, and the model's eye.

    The codes the model proposes are chosen with the DCD that the clock-path model predicts at
    its own balance code. The eye is then taken with the codes the logic holds at ready and the
    DCD of a transistor run of the clock path at the logic's dcc_code.
    """
    duty = deck_parameter("duty")
    try:
        params = blocks.measure(folder / "blocks", header, netlist, vdd, vcc, jobs=BLOCK_JOBS, corner=corner)
        parameters.check(params, "the block runs")
    except (blocks.ModelError, parameters.ParamsError) as error:
        raise SystemExit(f"block runs failed: {error}")

    path = ClockPath.from_params(params, duty)
    balance = balance_code(path)
    predicted_dcd = path.mismatch_ps(balance)
    try:
        proposed = link.choose_codes(params, predicted_dcd)
    except link.LinkError as error:
        raise SystemExit(f"the model found no FFE codes: {error}")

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


def prepare(folder, header, netlist, codes):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(prepare_run.spiceinit(kit))
    prepare_run.include_file(folder / "header.spice", header)
    prepare_run.include_file(folder / "cells.spice", netlist)
    write_codes(folder, codes)
    subprocess.run(["sh", str(ROOT / "tools" / "build_vvp.sh"), str(folder / IMAGE)], check=True)


def prepare_by_hand(folder, corner_name):
    """A folder in which `ngspice -b bench/lane.sp` runs at a locked or crossed corner, with the
    codes that the logic reaches around that corner's model."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    entry = prepare_run.corner(corner_name)
    (folder / "header.spice").write_text(prepare_run.header(entry, kit))
    cells = "".join(f".include {path}\n" for path in prepare_run.cell_netlists())
    (folder / "cells.spice").write_text(cells)
    vdd, vcc = float(entry["vdd"]), float(entry["params"]["vcc"])
    model = model_bench(folder, folder / "header.spice", folder / "cells.spice", vdd, vcc, corner_name)
    report_model(model)
    prepare(folder, folder / "header.spice", folder / "cells.spice", model["codes"])
    record_run(folder, corner_name, vdd, vcc)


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
    return prepare_run.run_ngspice(folder, DECK, ["lane_fast.txt", "lane_words.txt"], "lane_ngspice.log")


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


def prbs_run(folder, vdd):
    """Waveforms, and the load edges and words from the first PRBS7 word on."""
    fast = read_wrdata(Path(folder) / "lane_fast.txt", ["rx", "pad", "common", "reset", "ivcc", "ivdd"])
    release = rising_crossings(fast["time"], fast["reset"], vdd / 2)
    if len(release) != 1:
        raise WaveformError(f"rst_lane_n rose {len(release)} times, once expected")
    edges, words = sent_words(folder, vdd, release[0])
    first = prbs.first_word(words)
    return fast, release[0], edges[first:], words[first:]


def figures(folder, log, run, cpu):
    """The lane's figures, the reason for each one that could not be measured, the bits that the
    far-end eye compared and the index of the first of them in the PRBS7 stream."""
    fast, release, edges, words = prbs_run(folder, run["vdd"])
    end = fast["time"][-1]
    if end < run["stop"] - 1e-12:
        raise WaveformError(f"the waveforms end at {end * 1e9:.3f} ns, before the deck's stop")
    bits = words.reshape(-1)
    near = eye.measure(fast["time"], fast["pad"], bits, edges[0], UI, PAD_DELAYS, min_bits=PRBS7_PERIOD)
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
            values["first_bit_ns"] = latency.first_bit(fast["time"], fast["pad"], words, edges, UI, near.delay) * 1e9
        except WaveformError as error:
            missing["first_bit_ns"] = str(error)
    values["energy_pj_per_bit"] = energy.pj_per_bit(
        fast["time"], [fast["ivcc"], fast["ivdd"]], [run["vcc"], run["vdd"]], edges[0], end, UI
    )
    window = fast["time"] >= edges[0]
    values["soa_warnings"] = soa.count_warnings(log, after=deck_parameter("ramp"))
    values["pad_bit_errors"] = near.bit_errors
    values["lane_reset_ns"] = release * 1e9
    values["first_prbs_load_ns"] = edges[0] * 1e9
    values["pads_common_v"] = float(np.mean(fast["common"][window]))
    values["cpu_s_per_bit"] = cpu / (run["stop"] / UI)
    values.update(statistics(log))
    return values, missing, bits[far.first_bit:far.first_bit + far.bits_compared], far.first_bit


def model_agreement(model, bits, first):
    """The model's PRBS7 eye over the bits the transistor lane compared.

    Word bit 0 rides on the even stream, which the mux passes while its clock is low, and the
    model's first slot is a high-half slot. A stream that starts on an even bit therefore takes
    the DCD with its sign turned.
    """
    codes = model["codes"]
    dcd = -model["dcd_ps"] if first % 2 == 0 else model["dcd_ps"]
    try:
        return link.prbs_eye(model["params"], codes["ffe_pre"], codes["ffe_post"], dcd, bits)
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


def run_model():
    folder, header, netlist, vdd, vcc, corner = signoff_run()
    model = model_bench(folder, header, netlist, vdd, vcc, corner)
    report_model(model)
    print(f"cpu_s = {prepare_run.cpu_seconds():.1f}")


def run_lane():
    folder, header, netlist, vdd, vcc, corner = signoff_run()
    model = model_bench(folder, header, netlist, vdd, vcc, corner)
    model_cpu = prepare_run.cpu_seconds()
    report_model(model, prefix="model_")
    prepare(folder, header, netlist, model["codes"])
    record_run(folder, corner, vdd, vcc)
    log, cpu = simulate(folder)
    try:
        values, missing, bits, first = figures(folder, log, read_run(folder), cpu)
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"lane measurement failed: {error}")

    agreement = model_agreement(model, bits, first)
    if agreement["bits_compared"] != len(bits):
        raise SystemExit(f"the model's eye compared {agreement['bits_compared']} bits, the lane's {len(bits)}")
    values["model_prbs_height_mv"] = agreement["height_mv"]
    values["model_prbs_width_ui"] = agreement["width_ui"]
    try:
        values["model_error_pct"] = model_error_pct(agreement["height_mv"], values["eye_height_mv"])
    except WaveformError as error:
        missing["model_error_pct"] = str(error)
    values["model_cpu_s"] = model_cpu
    values["cpu_s"] = prepare_run.cpu_seconds()

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, reason in missing.items():
        print(f"{name} not measured: {reason}")
    if missing:
        raise SystemExit(f"lane figures missing: {', '.join(missing)}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "lane" and len(sys.argv) == 2:
        run_lane()
    elif mode == "model" and len(sys.argv) == 2:
        run_model()
    elif mode == "prepare" and len(sys.argv) == 4:
        prepare_by_hand(Path(sys.argv[2]), sys.argv[3])
    else:
        raise SystemExit("usage: lane.py lane | lane.py model | lane.py prepare RUN_FOLDER CORNER")


if __name__ == "__main__":
    main()
