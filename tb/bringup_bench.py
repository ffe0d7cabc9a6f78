import json
import os
import random
from pathlib import Path

import cocotb
from cocotb import start_soon
from cocotb.triggers import Timer

from model.clockpath import ClockPath
from model.link import load_to_pad_ui
from tb import reference
from tb.logic_env import CLK160_PERIOD, CK8_PERIOD, UI, Bench

MEASURED_WORD = 4                 # PRBS7 word whose latency is taken, registered on clk160 edge 4
HALVES_WATCHED = 24
RESET_SEED = 20
RUN_LIMIT_US = 2000               # simulated time, so a hung run fails


def word_halves(index):
    bits = reference.prbs_bits(7, 100 * (index + 1))[100 * index:]
    return reference.words_of(bits, 50)


async def latency_after_release(bench, release):
    """Releases the reset chain at the given time and returns the word-to-pad latency in UI,
    without the pad part, from the measured word's clk160 edge to its load edge."""
    collector = start_soon(bench.loaded_halves(HALVES_WATCHED))
    chain = await bench.release_reset(release)
    halves = await collector
    lower, _ = word_halves(MEASURED_WORD)
    loads = [time for time, half in halves if half == lower]
    if not loads:
        raise AssertionError(f"PRBS7 word {MEASURED_WORD} never reached a load edge")
    word_edge = chain.clk160_first + (MEASURED_WORD - 1) * CLK160_PERIOD
    return (loads[0] - word_edge) / UI


@cocotb.test(timeout_time=RUN_LIMIT_US, timeout_unit="us")
async def bringup_run(dut):
    settings = json.loads(Path(os.environ["CASEL_BRINGUP"]).read_text())
    params = json.loads(Path(settings["params"]).read_text())
    path = ClockPath.from_params(params, duty=settings["duty"])
    pad_ui = float(load_to_pad_ui(params))
    bench = Bench(dut)

    # BRING-UP
    await bench.power_on()
    outputs = await bench.bring_up(path, settings["pre"], settings["post"])
    trace = [{"step": step.step, "search": step.search, "dcc_code": step.code, "decision": step.decision}
             for step in bench.trace]

    # RESETS AT RANDOM PHASES
    # Each release falls anywhere within 40 periods of the 8 GHz clock, so every phase of it
    # and of the dividers' counts is met.
    generator = random.Random(RESET_SEED)
    latencies = []
    codes = []
    for _ in range(settings["resets"]):
        await bench.assert_reset()
        bench.stop_detector()
        await Timer(200, "ns")
        release = bench.now() + 1000 + generator.randrange(40 * CK8_PERIOD)
        to_load = await latency_after_release(bench, release)
        latencies.append(round(to_load + pad_ui, 6))
        await bench.host_ready()
        again = await bench.bring_up(path, settings["pre"], settings["post"])
        codes.append(again["dcc_code"])

    result = {
        "outputs": outputs,
        "trace": trace,
        "load_to_pad_ui": pad_ui,
        "latencies_ui": latencies,
        "latency_spread_ui": round(max(latencies) - min(latencies), 6) if latencies else None,
        "dcc_code_after_each_reset": codes,
    }
    Path("bringup_result.json").write_text(json.dumps(result, indent=1))
