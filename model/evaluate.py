#!/usr/bin/env python3
import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, link, parameters, traffic  # noqa: E402
from model.clockpath import ClockPath  # noqa: E402
from tools import prepare_run  # noqa: E402

PRBS_BITS = 254


def prbs7(count):
    """PRBS7 (x^7 + x^6 + 1) from the all-ones seed."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def balance_code(params, duty):
    """Code of the smallest mismatch on the clock-path model, where the loop's two searches end."""
    path = ClockPath.from_params(params, duty)
    return min(range(256), key=lambda code: abs(path.mismatch_ps(code)))


def evaluate(corner, folder, duty):
    before = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    params = parameters.load(corner)
    folder.mkdir(parents=True, exist_ok=True)
    entry = prepare_run.corner(corner)
    (folder / "header.spice").write_text(prepare_run.header(entry, blocks._kit()))
    netlist = blocks.hand_netlist(folder)

    code = balance_code(params, duty)
    dcd = blocks.residual_dcd_ps(folder, folder / "header.spice", netlist, float(entry["vdd"]),
                                 float(entry["params"]["vcc"]), code, duty)
    choice = traffic.choose_codes(params, dcd)
    pre, post = choice.pre, choice.post
    eye = link.statistical_eye(link.Responses(params, pre, post), dcd)
    prbs = link.prbs_eye(params, pre, post, dcd, prbs7(PRBS_BITS))
    after = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return {
        "corner": corner,
        "duty": duty,
        "dcc_code": code,
        "dcd_ps": round(dcd, 3),
        "pre": pre,
        "post": post,
        "code_flags": choice.flags,
        "coded_width_ui": round(choice.width_ui, 4),
        "coded_height_mv": round(choice.height * 1e3, 2),
        "eye_width_ui": round(eye["width_ui"], 4),
        "eye_height_mv": round(eye["height"] * 1e3, 2),
        "prbs_height_mv": round(prbs["height_mv"], 2),
        "prbs_width_ui": round(prbs["width_ui"], 4),
        "load_to_pad_ui": link.load_to_pad_ui(params),
        "block_cpu_s": params["cpu_s"],
        "evaluate_cpu_s": round(after - before, 1),
    }


def main():
    parser = argparse.ArgumentParser(description="the model at one corner: DCD left by the loop, codes and eye")
    parser.add_argument("corner")
    parser.add_argument("--duty", type=float, default=0.45)
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    folder = arguments.folder or ROOT / "build" / "model" / "evaluate" / arguments.corner
    try:
        result = evaluate(arguments.corner, folder, arguments.duty)
    except (blocks.ModelError, link.LinkError, parameters.ParamsError) as error:
        raise SystemExit(f"model at {arguments.corner} failed: {error}")
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
