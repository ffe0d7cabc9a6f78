import argparse
import json
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULT_FILE = "bringup_result.json"
KEYS = ["outputs", "trace", "load_to_pad_ui", "latencies_ui", "latency_spread_ui", "dcc_code_after_each_reset"]


def sources():
    package = ROOT / "rtl" / "casel_pkg.sv"
    return [package, *sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)]


def run(folder, params_path, duty, pre, post, resets=20):
    """Brings the logic up in Icarus around the model of params_path and resets it `resets` times.

    Returns the outputs at ready, the training trace and the word-to-pad latencies. Raises
    RuntimeError when the simulation gives no complete result.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"params": str(Path(params_path).resolve()), "duty": float(duty), "pre": int(pre),
                "post": int(post), "resets": int(resets)}
    (folder / "settings.json").write_text(json.dumps(settings, indent=1))
    (folder / RESULT_FILE).unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="casel_logic", build_dir=folder / "sim_build",
                 build_args=["-Wno-sensitivity-entire-vector"], log_file=folder / "build.log")
    try:
        runner.test(test_module="tb.bringup_bench", hdl_toplevel="casel_logic",
                    build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(folder / "results.xml"),
                    extra_env={"CASEL_BRINGUP": str(folder / "settings.json")},
                    log_file=folder / "sim.log")
    except SystemExit:
        pass

    path = folder / RESULT_FILE
    if not path.exists():
        raise RuntimeError(f"the bring-up run left no result; see {folder / 'sim.log'}")
    result = json.loads(path.read_text())
    missing = [key for key in KEYS if key not in result]
    if missing or len(result["latencies_ui"]) != settings["resets"]:
        raise RuntimeError(f"the bring-up result is incomplete (missing {missing})")
    return {**settings, **result}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tb.bringup")
    parser.add_argument("--params", required=True)
    parser.add_argument("--duty", type=float, required=True)
    parser.add_argument("--pre", type=int, required=True)
    parser.add_argument("--post", type=int, required=True)
    parser.add_argument("--resets", type=int, default=20)
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder", help="run folder, by default beside the result")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    folder = Path(options.folder) if options.folder else out.parent / (out.stem + "_run")
    try:
        result = run(folder, options.params, options.duty, options.pre, options.post, options.resets)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    command = "python3 -m tb.bringup " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    out.write_text(json.dumps({"generated_by": command, **result}, indent=1) + "\n")
    outputs = result["outputs"]
    print(f"dcc_code = {outputs['dcc_code']}")
    print(f"ready = {outputs['ready']}")
    print(f"latency_spread_ui = {result['latency_spread_ui']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
