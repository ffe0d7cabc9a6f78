#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import margin_scan  # noqa: E402
from model import link, parameters, traffic  # noqa: E402

STEPS = (-8, -4, 0, 4, 8)
HEIGHT_SHARE = 0.95
MODEL_ERROR_PCT = 10.0
FIGURES = (*margin_scan.FIGURES, "model_prbs_height_mv", "model_error_pct")
COMMAND = "make code-scan"
SOURCE = "mux block extracted, the rest schematic"


def scanned_posts(post):
    return sorted({min(max(post + step, 0), link.POST_MAX) for step in STEPS})


# RUNS

def base(build, corner, revision):
    """The model bench of the corner, its codes at ready and its 8b/10b eye at each scanned code."""
    folder, model, vdd, vcc = margin_scan.base_folder(build, corner)
    codes = model["codes"]
    coded = {}
    for post in scanned_posts(codes["ffe_post"]):
        eye = traffic.eye(link.Responses(model["params"], codes["ffe_pre"], post), model["dcd_ps"])
        coded[str(post)] = {"height_mv": eye["height"] * 1e3, "width_ui": eye["width_ui"]}
    kept = {"corner": corner, "revision": revision, "codes": codes, "proposed": list(model["proposed"]), "dcd_ps": model["dcd_ps"],
            "flags": model["choice_flags"], "coded": coded}
    (folder / "model.json").write_text(json.dumps(kept, indent=2) + "\n")
    return folder, model, vdd, vcc


def run(build, corners, jobs, keep):
    """Every corner's model bench in turn, then all the lane runs, jobs at a time."""
    plans = []
    revision = commit()
    for corner in corners:
        folder, model, vdd, vcc = base(build / corner, corner, revision)
        for post in scanned_posts(model["codes"]["ffe_post"]):
            plans.append((build / corner, folder, corner, model, post, vdd, vcc))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda plan: margin_scan.scan_run(plan[0], plan[1], plan[2], plan[3]["codes"], plan[4],
                                                       plan[5], plan[6], keep, plan[3]), plans))


# VERDICT

def read_corner(build, corner):
    try:
        model = json.loads((build / corner / "base" / "model.json").read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"the model bench of {corner} cannot be read: {error}")
    if model.get("corner") != corner or "codes" not in model or "coded" not in model:
        raise SystemExit(f"the model bench of {corner} is incomplete")
    posts = scanned_posts(model["codes"]["ffe_post"])
    results = margin_scan.read_results(build / corner, posts)
    for result in results:
        absent = [name for name in FIGURES if name not in result]
        if absent:
            raise SystemExit(f"the run of {corner} at post {result['post']} lacks {', '.join(absent)}")
    return model, results


def verdict(results, chosen):
    """The lane's height at the chosen post as a share of the best scanned, the largest model
    error, and whether both meet their bars."""
    heights = {result["post"]: result["eye_height_mv"] for result in results}
    if chosen not in heights:
        raise SystemExit(f"post {chosen} was not scanned")
    best = max(heights.values())
    if best <= 0:
        raise SystemExit("no scanned code opens the lane's eye")
    share = heights[chosen] / best
    errors = [result["model_error_pct"] for result in results]
    worst = max(errors)
    errored = any(result["bit_errors"] for result in results if result["post"] == chosen)
    return {"share": share, "best_post": max(heights, key=heights.get), "worst_error_pct": worst,
            "met": share >= HEIGHT_SHARE and worst <= MODEL_ERROR_PCT and not errored}


# DOCUMENT

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        raise SystemExit("the commit of the runs cannot be read")
    return head.stdout.strip() + (" with changes not committed" if dirty.stdout.strip() else "")


def corner_section(corner, model, results, summary):
    codes = model["codes"]
    chosen = codes["ffe_post"]
    lines = [
        f"## {corner}",
        "",
        f"The logic came up with dcc_code {codes['dcc_code']}, ffe_pre {codes['ffe_pre']} and ffe_post {chosen}, "
        f"the codes the model proposed (pre {model['proposed'][0]}, post {model['proposed'][1]}). "
        f"The residual DCD of the clock path at that dcc_code is {model['dcd_ps']:+.3f} ps.",
        "",
        "| ffe_post | bit errors | bits compared | eye height (mVppd) | eye width (UI) | model PRBS7 height (mV) "
        "| model error (%) | model 8b/10b eye at 1e-12 (mV, UI) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        post = result["post"]
        mark = " (model)" if post == chosen else ""
        coded = model["coded"].get(str(post))
        coded_text = f"{coded['height_mv']:.1f}, {coded['width_ui']:.3f}" if coded else "not taken"
        lines.append(f"| {post}{mark} | {result['bit_errors']} | {result['bits_compared']} | "
                     f"{result['eye_height_mv']:.1f} | {result['eye_width_ui']:.3f} | "
                     f"{result['model_prbs_height_mv']:.1f} | {result['model_error_pct']:.2f} | {coded_text} |")
    share_met = "met" if summary["share"] >= HEIGHT_SHARE else "missed"
    error_met = "met" if summary["worst_error_pct"] <= MODEL_ERROR_PCT else "missed"
    lines += [
        "",
        f"At the model's codes the lane's eye is {summary['share']:.1%} of the best scanned "
        f"(post {summary['best_post']}), against at least {HEIGHT_SHARE:.0%} ({share_met}), and the model's PRBS7 "
        f"height is within {summary['worst_error_pct']:.2f}% of the lane's at every scanned code, against "
        f"{MODEL_ERROR_PCT:.0f}% ({error_met}).",
    ]
    if model["flags"]:
        lines += ["", "The model flagged its choice: " + "; ".join(model["flags"]) + "."]
    return lines


def document(corners, sections, revisions):
    lines = [
        f"Generated by `{COMMAND}` on {', '.join(sorted(set(revisions)))}. Do not edit by hand.",
        "",
        "# Far-end eye at the model's FFE codes",
        "",
        f"The whole transistor lane ({SOURCE}) runs PRBS7 at each corner with every code at the logic's value "
        f"at ready except ffe_post, which steps {', '.join(f'{step:+d}' for step in STEPS if step)} about the "
        "model's post code. Each row is one run of bench/lane.sp. The model's PRBS7 eye is taken over the bits "
        "that the lane compared, after the bits the lane sent before them, with the lane's codes and no random "
        "jitter. Its 8b/10b eye is the one the codes are chosen on.",
        "",
    ]
    for corner in corners:
        lines += sections[corner] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="transistor lane about the model's FFE codes against the model")
    parser.add_argument("build", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--keep", action="store_true", help="reuse a finished run with the same codes")
    parser.add_argument("--report", action="store_true", help="only remake the document from finished runs")
    parser.add_argument("--doc", type=Path, help="markdown document to write")
    args = parser.parse_args()

    build = args.build.resolve()
    if not args.report:
        try:
            run(build, args.corners, args.jobs, args.keep)
        except (link.LinkError, parameters.ParamsError) as error:
            raise SystemExit(f"the model's eye at a scanned code failed: {error}")

    sections, revisions, met = {}, [], True
    for corner in args.corners:
        model, results = read_corner(build, corner)
        revisions.append(model.get("revision") or "a commit not recorded")
        summary = verdict(results, model["codes"]["ffe_post"])
        sections[corner] = corner_section(corner, model, results, summary)
        met = met and summary["met"]
        for result in results:
            print(f"{corner} post {result['post']}: {result['bit_errors']} errors, {result['eye_height_mv']:.1f} mVppd, "
                  f"{result['eye_width_ui']:.3f} UI, model {result['model_prbs_height_mv']:.1f} mV "
                  f"({result['model_error_pct']:.2f}%)")
        print(f"{corner}: {summary['share']:.1%} of the best scanned, model within {summary['worst_error_pct']:.2f}%")
    if args.doc:
        args.doc.write_text(document(args.corners, sections, revisions))
    if not met:
        raise SystemExit("the lane at the model's codes or the model's agreement misses its bar")


if __name__ == "__main__":
    main()
