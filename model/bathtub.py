#!/usr/bin/env python3
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import link, parameters  # noqa: E402

RESULT_KEYS = ("corner", "duty", "dcc_code", "dcd_ps", "pre", "post", "eye_width_ui", "eye_height_mv",
               "prbs_height_mv", "prbs_width_ui")
WIDTH_AGREEMENT_UI = 0.005  # bathtub against model/evaluate.py, which keeps more digits of the DCD
HEIGHT_AGREEMENT_MV = 0.5


class BathtubError(ValueError):
    pass


def read_result(path):
    """One corner's result.json from model/evaluate.py, every figure the table needs checked."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BathtubError(f"{path} cannot be read: {error}")
    if not isinstance(result, dict):
        raise BathtubError(f"{path} does not hold a JSON object")
    absent = [key for key in RESULT_KEYS if key not in result]
    if absent:
        raise BathtubError(f"{path} lacks {', '.join(absent)}")
    for key in RESULT_KEYS[1:]:
        value = result[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BathtubError(f"{path}: {key} is {value!r}, not a finite number")
    return result


def source_text(params):
    """What the pulse responses were simulated on, from the parameter file's own record."""
    source = params.get("source", "")
    if not source:
        raise BathtubError("the model parameters do not say what they were simulated on")
    if "schematic mux block's output muxes" in source:
        return "output muxes from the schematic"
    return "mux block extracted" if "extracted" in source else "schematic"


# BATHTUB

def corner_eye(result, params):
    """Bathtub and eye at the codes and DCD of the result, checked against the result's own eye."""
    responses = link.Responses(params, result["pre"], result["post"])
    phases, rate = link.bathtub(responses, result["dcd_ps"])
    eye = link.statistical_eye(responses, result["dcd_ps"])
    check_agreement(result, eye["width_ui"], eye["height"] * 1e3)
    return responses, phases, rate, eye


def check_agreement(result, width_ui, height_mv):
    """A result.json older than the parameters it was evaluated on gives another eye."""
    if abs(width_ui - result["eye_width_ui"]) > WIDTH_AGREEMENT_UI:
        raise BathtubError(f"{result['corner']}: the eye is {width_ui:.4f} UI here and {result['eye_width_ui']:.4f} UI "
                           "in result.json, so the parameters changed after model/evaluate.py ran")
    if abs(height_mv - result["eye_height_mv"]) > HEIGHT_AGREEMENT_MV:
        raise BathtubError(f"{result['corner']}: the eye is {height_mv:.1f} mV here and {result['eye_height_mv']:.1f} mV "
                           "in result.json, so the parameters changed after model/evaluate.py ran")


def plot(result, params, responses, phases, rate, eye, output):
    corner, pre, post, dcd = result["corner"], result["pre"], result["post"], result["dcd_ps"]
    phase_ui = (phases - eye["centre_ps"]) / responses.ui

    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    axis.semilogy(phase_ui, np.clip(rate, 1e-18, 1.0), color="tab:blue")
    axis.axhline(link.BER, color="grey", linestyle="--", linewidth=0.8)
    half = eye["width_ui"] / 2
    axis.annotate("", xy=(-half, link.BER), xytext=(half, link.BER),
                  arrowprops={"arrowstyle": "<->", "color": "black"})
    axis.text(0, link.BER * 30, f"{eye['width_ui']:.3f} UI at 1e-12", ha="center")
    axis.set_ylim(1e-18, 2.0)
    axis.set_xlim(-0.75, 0.75)
    axis.set_xlabel("sampling phase from the eye centre (UI)")
    axis.set_ylabel("bit error rate")
    axis.set_title(f"Model bathtub, {corner}, pre {pre} post {post}", fontsize="medium")
    axis.text(0.02, 0.03, f"{link.RANDOM_JITTER_PS} ps rms random jitter, DCD {dcd:.3f} ps\n"
              f"transistor pulse responses, {source_text(params)}, estimate", transform=axis.transAxes, fontsize="small")
    axis.grid(True, which="major", alpha=0.4)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    Image.open(output).convert("RGB").quantize(16).save(output, optimize=True)  # a quarter of the size, same look


# TABLE

def narrowest(rows):
    """Corner of the narrowest eye, the lower eye between equal widths."""
    return min(rows, key=lambda row: (row["eye_width_ui"], row["eye_height_mv"]))["corner"]


def blob(path):
    found = subprocess.run(["git", "hash-object", str(path)], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise BathtubError(f"cannot read {path}")
    return found.stdout.strip()[:10]


def table(rows, sources, blobs, command):
    lines = [
        f"Generated by `{command}`. Do not edit by hand.",
        "",
        "# Model eye and bathtub at 1e-12",
        "",
        "These are model figures, not simulations of the lane. The link model takes the pulse responses of "
        "the three taps at the receiver pins from the committed parameter files, transistor runs with the "
        f"{' or '.join(sorted(set(sources)))} (make model-params). It adds the DCD that a transistor run of the "
        "clock path leaves at the balance code of the clock-path model (model/evaluate.py, 45% duty at the "
        "bench clock, the cells as signoff gives them). The FFE codes are the model's own choice at that DCD, "
        "not the logic's codes at ready.",
        "",
        f"The error rate is an estimate. It assumes Gaussian random jitter of {link.RANDOM_JITTER_PS} ps rms on "
        "the sampling phase, the DCD in the table as the only deterministic jitter besides the ISI, and no "
        "voltage noise, crosstalk or supply noise. An error is counted per transition on the worse side. The "
        "width is the span of sampling phases whose rate stays under 1e-12, and the height is the inner eye at "
        "the centre of that span at the same rate. The PRBS7 columns are the noise-free eye of 254 PRBS7 bits.",
        "",
        "Parameter files, as git blob names: " + ", ".join(f"model/params/{corner}.json {name}" for corner, name in blobs.items()) + ".",
        "",
        "| corner | dcc_code | DCD (ps) | pre | post | eye width at 1e-12 (UI) | eye height at 1e-12 (mV) "
        "| PRBS7 width (UI) | PRBS7 height (mV) | random jitter (ps rms) | voltage noise |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['dcc_code']} | {row['dcd_ps']:+.3f} | {row['pre']} | {row['post']} | "
                     f"{row['eye_width_ui']:.3f} | {row['eye_height_mv']:.1f} | {row['prbs_width_ui']:.3f} | "
                     f"{row['prbs_height_mv']:.1f} | {link.RANDOM_JITTER_PS} | none |")
    lines += ["", f"The narrowest eye is at {narrowest(rows)}.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="bathtub and eye of the model at one or more corners")
    parser.add_argument("results", type=Path, nargs="+", help="result.json of model/evaluate.py, one a corner")
    parser.add_argument("--plots", type=Path, help="folder for bathtub_CORNER.png")
    parser.add_argument("--table", type=Path, help="markdown table of every corner to write")
    parser.add_argument("--command", default="make bathtub-corners", help="target named in the table's first line")
    arguments = parser.parse_args()

    rows, sources, blobs = [], [], {}
    try:
        for path in arguments.results:
            result = read_result(path)
            corner = result["corner"]
            params = parameters.load(corner)
            responses, phases, rate, eye = corner_eye(result, params)
            if arguments.plots:
                plot(result, params, responses, phases, rate, eye, arguments.plots / f"bathtub_{corner}.png")
            rows.append({**result, "eye_width_ui": eye["width_ui"], "eye_height_mv": eye["height"] * 1e3})
            sources.append(source_text(params))
            blobs[corner] = blob(parameters.FOLDER / f"{corner}.json")
            print(f"{corner}: eye_width_ui = {eye['width_ui']:.4f}, eye_height_mv = {eye['height'] * 1e3:.2f}")
    except (BathtubError, link.LinkError, parameters.ParamsError) as error:
        raise SystemExit(f"bathtub failed: {error}")
    if len({row["corner"] for row in rows}) != len(rows):
        raise SystemExit("bathtub failed: a corner is given twice")
    if arguments.table:
        arguments.table.write_text(table(rows, sources, blobs, arguments.command))


if __name__ == "__main__":
    main()
