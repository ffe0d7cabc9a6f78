import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import lane
from bench.measure import netlist
from bench.measure.waveform import WaveformError, crossings, read_wrdata
from model.clockpath import ClockPath

ROOT = Path(__file__).resolve().parent.parent
LOG = """Transient iterations = 61095
Transient timepoints = 14576
Accepted timepoints = 14200
Rejected timepoints = 376
"""


@pytest.mark.parametrize("text, value", [("32n", 32e-9), ("100p", 100e-12), ("2.5", 2.5), ("1meg", 1e6), ("4e-9", 4e-9)])
def test_spice_number(text, value):
    assert lane.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_refuses_garbage():
    for text in ["", "n32", "3x", "{stop}"]:
        with pytest.raises(SystemExit):
            lane.spice_number(text)


def test_deck_parameters():
    assert lane.deck_parameter("stop") == pytest.approx(30.5e-9)
    assert lane.deck_parameter("ramp") == pytest.approx(100e-12)
    with pytest.raises(SystemExit):
        lane.deck_parameter("nokit")


def test_statistics_of_the_log():
    assert lane.statistics(LOG) == {"time_points": 14576, "rejected_points": 376, "newton_iterations": 61095}
    for log in ["", LOG.replace("Rejected", "Refused"), LOG + "Transient timepoints = 3\n"]:
        with pytest.raises(WaveformError):
            lane.statistics(log)


def test_codes_file(tmp_path):
    lane.write_codes(tmp_path, {"dcc_code": 193, "ffe_pre": 5, "ffe_post": 44, "tx_en": 1})
    assert ".param dcc_code=193 ffe_pre=5 ffe_post=44 tx_en=1" in (tmp_path / "codes.spice").read_text()
    for name, value in [("dcc_code", 256), ("ffe_pre", 16), ("ffe_post", 45), ("ffe_post", -1), ("tx_en", 0)]:
        codes = {"dcc_code": 128, "ffe_pre": 11, "ffe_post": 33, "tx_en": 1, name: value}
        with pytest.raises(SystemExit):
            lane.write_codes(tmp_path, codes)


TAILS = """.subckt tails t g vss
X1 t g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u
X2 vss g t vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=4u l=0.5u
.ends tails
"""


def test_the_deck_takes_folded_cells_and_leaves_the_netlist_alone(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(lane.subprocess, "run", lambda *arguments, **options: None)
    saved = []
    monkeypatch.setattr(lane, "write_vce_saves", saved.append)
    signoff = tmp_path / "signoff" / "cells.spice"
    signoff.parent.mkdir()
    signoff.write_text(TAILS)
    folder = tmp_path / "run"
    lane.prepare(folder, tmp_path / "header.spice", signoff, {"dcc_code": 180, "ffe_pre": 5, "ffe_post": 43, "tx_en": 1})
    assert saved == [folder], "every prepared run folder needs the deck's list of saved Vce nets"
    assert signoff.read_text() == TAILS
    assert "lane cells: 1 MOS fingers folded" in capsys.readouterr().out
    folded = (folder / "cells_folded.spice").read_text()
    assert "X2" not in folded and "m=2" in folded
    includes = re.findall(r"^\.include\s+(\S+)", lane.DECK.read_text(), re.MULTILINE)
    assert "cells_folded.spice" in includes and "cells.spice" not in includes


def test_a_garbled_netlist_stops_the_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(lane.subprocess, "run", lambda *arguments, **options: None)
    signoff = tmp_path / "cells.spice"
    signoff.write_text(TAILS.replace(".ends tails\n", ""))
    with pytest.raises(SystemExit, match="no .ends"):
        lane.prepare(tmp_path / "run", tmp_path / "header.spice", signoff,
                     {"dcc_code": 180, "ffe_pre": 5, "ffe_post": 43, "tx_en": 1})


# MODEL AND LOGIC

READY = {"dcc_code": 193, "ffe_pre": 5, "ffe_post": 44, "tx_en": 1, "ready": 1, "error": 0,
         "dac_saturated": 0, "cause": 0, "state": 5}


def test_codes_are_taken_at_a_clean_ready():
    assert lane.check_ready(READY) == {"dcc_code": 193, "ffe_pre": 5, "ffe_post": 44, "tx_en": 1}


@pytest.mark.parametrize("name, value", [("ready", 0), ("error", 1), ("dac_saturated", 1), ("tx_en", 0)])
def test_a_failed_bring_up_stops_the_bench(name, value):
    with pytest.raises(SystemExit):
        lane.check_ready({**READY, name: value})


@pytest.mark.parametrize("name", ["ffe_post", "ready", "dac_saturated"])
def test_a_missing_output_stops_the_bench(name):
    outputs = dict(READY)
    del outputs[name]
    with pytest.raises(SystemExit, match=name):
        lane.check_ready(outputs)


def test_balance_code_of_the_clock_path_model():
    # 45% takes 12.5 ps from the high half, given back at code 128 + 12.5/25.5 x 127, and 55%
    # adds it, taken away at code 128 - 12.5/30 x 128
    clock = {"dac_codes": [0, 128, 255], "dac_mismatch_ps": [-30.0, 0.0, 25.5],
             "duty_share": {"0.45": 1.0, "0.55": 1.0}, "detector_gain_mv_per_ps": 2.4,
             "detector_trip_straight_ps": 0.0, "detector_trip_swapped_ps": 0.0}
    assert lane.balance_code(ClockPath(clock, 0.5)) == 128
    assert lane.balance_code(ClockPath(clock, 0.45)) == 190
    assert lane.balance_code(ClockPath(clock, 0.55)) == 75


@pytest.mark.parametrize("model_mv, lane_mv, error", [(120.0, 100.0, 20.0), (80.0, 100.0, 20.0), (100.0, 50.0, 100.0)])
def test_model_error_is_a_share_of_the_lane_eye(model_mv, lane_mv, error):
    assert lane.model_error_pct(model_mv, lane_mv) == pytest.approx(error)


@pytest.mark.parametrize("model_mv, lane_mv", [
    (100.0, 0.0), (100.0, -20.0), (float("nan"), 100.0), (100.0, float("nan")),
])
def test_model_error_needs_an_open_lane_eye(model_mv, lane_mv):
    with pytest.raises(WaveformError):
        lane.model_error_pct(model_mv, lane_mv)


def test_model_eye_takes_the_bits_sent_before_and_the_dcd_as_it_is(monkeypatch):
    seen = {}

    def prbs_eye(params, pre, post, dcd_ps, bits, history):
        seen.update(pre=pre, post=post, dcd=dcd_ps, bits=list(bits), history=list(history))
        return {"height_mv": 100.0, "width_ui": 0.7, "bit_errors": 0, "bits_compared": len(bits)}

    monkeypatch.setattr(lane.link, "prbs_eye", prbs_eye)
    model = {"params": {}, "codes": {"dcc_code": 193, "ffe_pre": 5, "ffe_post": 44, "tx_en": 1}, "dcd_ps": 0.8}
    lane.model_agreement(model, [1, 0, 1, 1], [0, 1, 1, 0])
    assert seen == {"pre": 5, "post": 44, "dcd": 0.8, "bits": [1, 0, 1, 1], "history": [0, 1, 1, 0]}


@pytest.mark.parametrize("level, bit", [(-0.104, 0), (0.087, 1)])
def test_the_held_bit_is_the_side_the_pads_sat_on(level, bit):
    time = np.linspace(0, 5e-9, 501)
    pad = np.where(time < 0.5e-9, 0.0, level) + 0.002 * np.sin(time * 7e9)
    assert lane.held_bit(time, pad, 4.8e-9) == bit


@pytest.mark.parametrize("pad", [
    lambda time: np.zeros_like(time),                                  # undriven
    lambda time: 0.3 * np.sin(2 * np.pi * time / 125e-12),             # already toggling
])
def test_pads_without_a_steady_level_fail(pad):
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(WaveformError):
        lane.held_bit(time, pad(time), 4.8e-9)
    with pytest.raises(WaveformError):
        lane.held_bit(time, pad(time), 0.0)


def write_words(path, edges, words, vdd=1.2):
    """A word record as the deck writes it: load rising at each edge, the words held between."""
    times = np.arange(0.0, edges[-1] + 1e-9, 10e-12)
    load = np.zeros_like(times)
    table = np.zeros((len(times), lane.WORD_BITS))
    for index, edge in enumerate(edges):
        load[(times >= edge) & (times < edge + 0.5e-9)] = vdd
        table[times >= edge - 0.2e-9] = vdd * np.asarray(words[index])
    names = " ".join(f"v(w{k})" for k in range(lane.WORD_BITS))
    rows = [" ".join(f"{value:.6e}" for value in (t, l, *w)) for t, l, w in zip(times, load, table)]
    path.write_text(f"time load {names}\n" + "\n".join(rows) + "\n")


def test_the_bits_sent_before_are_the_held_bit_and_every_earlier_word(tmp_path):
    generator = np.random.default_rng(4)
    words = generator.integers(0, 2, (3, lane.WORD_BITS))
    edges = [4.8e-9, 7.9e-9, 11.0e-9]
    write_words(tmp_path / "lane_words.txt", edges, words)
    time = np.linspace(0, 12e-9, 1201)
    fast = {"time": time, "pad": np.where(time < 0.5e-9, 0.0, -0.1)}
    sent = lane.sent_before(tmp_path, 1.2, fast, edges[2])
    assert list(sent) == [0, *words[0], *words[1]]
    assert list(lane.sent_before(tmp_path, 1.2, fast, edges[0])) == [0]


def test_a_missing_word_record_fails(tmp_path):
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(WaveformError):
        lane.sent_before(tmp_path, 1.2, {"time": time, "pad": np.full_like(time, -0.1)}, 7.9e-9)


# RUN LENGTH

def test_the_deck_keeps_its_own_stop_by_default(tmp_path):
    lane.write_length(tmp_path)
    assert lane.run_stop(tmp_path) == pytest.approx(30.5e-9)


def test_a_longer_run_reads_its_own_stop(tmp_path):
    lane.write_length(tmp_path, 80e-9)
    assert ".param stop=80n" in (tmp_path / "length.spice").read_text()
    assert lane.run_stop(tmp_path) == pytest.approx(80e-9)


def test_a_shorter_stop_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        lane.write_length(tmp_path, 20e-9)
    (tmp_path / "length.spice").write_text(".param stop=20n\n")
    with pytest.raises(WaveformError):
        lane.run_stop(tmp_path)


@pytest.mark.parametrize("text", [".param stop=80n\n.param stop=90n\n", ".param ramp=1n\n",
                                  ".param stop=80n ramp=1n\n", ".param stop={later}\n"])
def test_a_garbled_length_file_fails(tmp_path, text):
    (tmp_path / "length.spice").write_text(text)
    with pytest.raises((WaveformError, SystemExit)):
        lane.run_stop(tmp_path)


def test_a_missing_length_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        lane.run_stop(tmp_path)


def test_the_run_records_the_longer_stop(tmp_path):
    lane.write_length(tmp_path, 80e-9)
    lane.record_run(tmp_path, "typ", 1.2, 2.5)
    assert lane.read_run(tmp_path)["stop"] == pytest.approx(80e-9)


@pytest.mark.parametrize("values, shortfall", [
    ({"bits_compared": 1064}, None), ({"bits_compared": 1000}, None),
    ({"bits_compared": 999}, "999 bits compared, fewer than 1000"), ({}, "no bits compared"),
])
def test_a_longer_run_needs_its_thousand_bits(values, shortfall):
    assert lane.long_shortfall(values) == shortfall


def kept_model(**changes):
    model = {"corner": "slow", "params": {}, "duty": 0.45, "proposed": [5, 40], "dcd_ps": 0.4,
             "codes": {"dcc_code": 193, "ffe_pre": 5, "ffe_post": 44, "tx_en": 1},
             "eye_width_ui": 0.7, "eye_height_mv": 120.0, "model_cpu_s": 400.0}
    model.update(changes)
    return model


def test_a_longer_run_takes_its_own_corners_model(tmp_path):
    (tmp_path / "model.json").write_text(json.dumps(kept_model()))
    assert lane.read_model(tmp_path, "slow")["codes"]["ffe_post"] == 44
    with pytest.raises(SystemExit, match="not typ"):
        lane.read_model(tmp_path, "typ")


def test_a_missing_or_garbled_model_stops_a_longer_run(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_model(tmp_path, "slow")
    (tmp_path / "model.json").write_text("{not json")
    with pytest.raises(SystemExit):
        lane.read_model(tmp_path, "slow")
    model = kept_model()
    del model["codes"]
    (tmp_path / "model.json").write_text(json.dumps(model))
    with pytest.raises(SystemExit, match="codes"):
        lane.read_model(tmp_path, "slow")


# BENCH CLOCK STOP

def square(stop_toggling, end=30.5e-9, period=3.125e-9, vdd=1.2):
    time = np.arange(0.0, end, 5e-12)
    level = np.where((np.minimum(time, stop_toggling) % period) < period / 2, vdd, 0.0)
    return time, level


def test_the_clock_stops_a_flight_time_before_the_end():
    assert lane.clock_stop(30.5e-9) == pytest.approx(25.875e-9)
    assert lane.clock_stop(80e-9) == pytest.approx(75.375e-9)
    assert lane.clock_stop(29.95e-9) == pytest.approx(25.25e-9)


def test_the_clock_stops_no_sooner_than_the_twinax_allows():
    delays = [lane.spice_number(td) for td in re.findall(r"\btd=(\S+)", (ROOT / "spice" / "channel.sp").read_text())]
    assert len(delays) == 3
    for stop in (30.5e-9, 80e-9, 1000 * lane.UI):
        assert lane.clock_stop(stop) >= stop - min(delays)


@pytest.mark.parametrize("stop, halt", [(None, 25.875e-9), (40e-9, 35.375e-9)])
def test_the_deck_stops_its_bench_clock_where_the_bench_expects(tmp_path, stop, halt):
    lane.write_length(tmp_path, stop)
    kept = []
    for line in netlist.logical_lines(lane.DECK.read_text()):
        tokens = line.split()
        if tokens[0].lower() in (".param", ".func", "bckp", "bckn") or line.lower() == ".include length.spice":
            kept.append(line)
    (tmp_path / "clock.sp").write_text("\n".join([
        "bench clock alone", ".param vcc=2.5", *kept, "vckcm ckcm 0 0", "rp ckp_source 0 1k", "rn ckn_source 0 1k",
        ".tran 5p 40n 0 5p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata clock.txt v(ckp_source) v(ckn_source)", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = read_wrdata(tmp_path / "clock.txt", ["v(ckp_source)", "v(ckn_source)"])
    clock = columns["v(ckp_source)"] - columns["v(ckn_source)"]
    edges = crossings(columns["time"], clock, 0.0)
    assert halt - 125e-12 < edges[-1] < halt
    assert len(edges) == 2 * round(halt / 125e-12)
    assert np.all(np.abs(clock[columns["time"] > halt] + 0.6) < 1e-6)


def test_a_clock_that_stops_passes_and_one_that_runs_on_fails():
    time, load = square(26.0e-9)
    lane.check_clock_stop(time, load, 1.2, 25.875e-9)
    time, load = square(31e-9)
    with pytest.raises(WaveformError, match="still toggles"):
        lane.check_clock_stop(time, load, 1.2, 25.875e-9)
    with pytest.raises(WaveformError, match="still toggles"):
        lane.check_clock_stop(time, load, 1.2, 20e-9)


def test_a_short_or_garbled_clock_record_fails():
    time, load = square(26.0e-9)
    for args in [(time[:2], load[:2]), (time, load[:-1]), (time[time < 26.5e-9], load[time < 26.5e-9])]:
        with pytest.raises(WaveformError):
            lane.check_clock_stop(*args, 1.2, 25.875e-9)
