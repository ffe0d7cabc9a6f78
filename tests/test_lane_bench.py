import numpy as np
import pytest

from bench import lane
from bench.measure.waveform import WaveformError
from tests.test_lane_measure import EDGE0, UI, WORDS, nrz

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
    assert lane.deck_parameter("stop") == pytest.approx(32e-9)
    assert lane.deck_parameter("ramp") == pytest.approx(100e-12)
    with pytest.raises(SystemExit):
        lane.deck_parameter("nokit")


def test_statistics_of_the_log():
    assert lane.statistics(LOG) == {"time_points": 14576, "rejected_points": 376, "newton_iterations": 61095}
    for log in ["", LOG.replace("Rejected", "Refused"), LOG + "Transient timepoints = 3\n"]:
        with pytest.raises(WaveformError):
            lane.statistics(log)


def test_codes_file(tmp_path):
    lane.write_codes(tmp_path, {"dcc_code": 128, "ffe_pre": 11, "ffe_post": 33, "tx_en": 1})
    assert ".param dcc_code=128 ffe_pre=11 ffe_post=33 tx_en=1" in (tmp_path / "codes.spice").read_text()
    for name, value in [("dcc_code", 256), ("ffe_pre", 16), ("ffe_post", 45), ("ffe_post", -1), ("tx_en", 0)]:
        codes = {"dcc_code": 128, "ffe_pre": 11, "ffe_post": 33, "tx_en": 1, name: value}
        with pytest.raises(SystemExit):
            lane.write_codes(tmp_path, codes)


@pytest.mark.parametrize("settled", [0.0, 5e-9, 9e-9])
def test_compared_bits_start_after_the_pads_settle(settled):
    bits = WORDS.reshape(-1)
    time, pad = nrz(bits, EDGE0, 0.6e-9)
    common = np.where(time < settled, 1.1, 2.0)
    fast = {"time": time, "pad": pad, "common": common}
    edges = EDGE0 + 50 * UI * np.arange(len(WORDS))
    chosen, start, near, found = lane.compared_bits(fast, edges, WORDS)
    skip = len(bits) - len(chosen)
    assert found == pytest.approx(max(settled, 0.0), abs=1e-12)
    assert start == pytest.approx(EDGE0 + skip * UI)
    assert np.array_equal(chosen, bits[skip:])
    if settled > EDGE0 + near.delay:
        assert start + near.delay >= settled > start + near.delay - UI
    else:
        assert skip == 0
