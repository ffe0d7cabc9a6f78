#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import link, parameters  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="bathtub of the model at one corner")
    parser.add_argument("result", type=Path, help="result.json of model/evaluate.py")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    result = json.loads(arguments.result.read_text())
    corner, pre, post, dcd = result["corner"], result["pre"], result["post"], result["dcd_ps"]
    params = parameters.load(corner)
    responses = link.Responses(params, pre, post)
    phases, rate = link.bathtub(responses, dcd)
    eye = link.statistical_eye(responses, dcd)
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
              "schematic transistor pulse responses, estimate", transform=axis.transAxes, fontsize="small")
    axis.grid(True, which="major", alpha=0.4)
    figure.tight_layout()
    figure.savefig(arguments.output)
    plt.close(figure)
    print(f"eye_width_ui = {eye['width_ui']:.4f}")


if __name__ == "__main__":
    main()
