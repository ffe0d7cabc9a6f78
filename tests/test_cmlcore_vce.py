import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import cmlcore_vce  # noqa: E402
from bench.measure.waveform import WaveformError  # noqa: E402

LOG = """compared_ui 100
wrong_main = 0.000000e+00
wrong_pre = 1.000000e+00
wrong_post = 0.000000e+00
smallest = 1.720000e-01
sr_lag_ps = 1.870000e+01
"""


def register_text():
    return (ROOT / "spice" / "cml_sr5.sp").read_text()


def test_counts_read_each_figure():
    values = cmlcore_vce.counts(LOG)
    assert values == {"wrong_main": 0, "wrong_pre": 1, "wrong_post": 0, "smallest": 0.172, "sr_lag_ps": 18.7}


def test_counts_fail_on_a_missing_or_repeated_figure():
    with pytest.raises(WaveformError):
        cmlcore_vce.counts(LOG.replace("wrong_pre", "wrong_pro"))
    with pytest.raises(WaveformError):
        cmlcore_vce.counts(LOG + "wrong_main = 0\n")
    with pytest.raises(WaveformError):
        cmlcore_vce.counts("")


def test_counts_fail_on_a_garbled_value():
    with pytest.raises(ValueError):
        cmlcore_vce.counts(LOG.replace("1.720000e-01", "nothing"))


def test_raw_is_written_right_after_the_run():
    text = cmlcore_vce.with_raw("* deck\n.control\ntran 0.5p 8n 0 2p\nlet a = 1\n.endc\n")
    lines = text.splitlines()
    assert lines[lines.index("tran 0.5p 8n 0 2p") + 1:lines.index("tran 0.5p 8n 0 2p") + 3] == [
        "set filetype=ascii", "write cmlcore.raw"]
    with pytest.raises(WaveformError):
        cmlcore_vce.with_raw("* deck without a run\n")


def test_every_npn_of_both_registers_is_found_on_the_bench_nets():
    terminals = cmlcore_vce.register_terminals([register_text()])
    names = [name for name, _, _ in terminals]
    # five selects and ten latches of six npn each, and the follower pair, in each register
    assert len(names) == 2 * (15 * 6 + 2)
    assert len(set(names)) == len(names)
    found = {name: (collector, emitter) for name, collector, emitter in terminals}
    assert found["xeven.xfollowp"] == ("vcc", "xeven.clk2p")
    assert found["xodd.xslave4.xdatap"] == ("o0n", "xodd.xslave4.track")
    assert found["xeven.xselect1.xshiftp"] == ("xeven.s1n", "xeven.xselect1.shiftside")


def test_a_register_without_its_definition_fails():
    with pytest.raises(WaveformError):
        cmlcore_vce.register_terminals([register_text().replace(".subckt cml_sr5", ".subckt other_sr5")])
