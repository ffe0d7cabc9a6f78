import json
import math

import pytest

from model import blocks


def test_settled_value_of_an_exponential_drift():
    final, start, tau = -30.0, -32.0, blocks.THERMAL_TAU_NS

    def drift(time):
        return final + (start - final) * math.exp(-time / tau)

    assert blocks.settled(drift(0.8), drift(1.3), 0.8, 1.3) == pytest.approx(final, abs=1e-9)
    assert blocks.settled(-drift(0.8), -drift(1.3), 0.8, 1.3) == pytest.approx(-final, abs=1e-9)


def test_settled_needs_the_late_window_later():
    with pytest.raises(blocks.ModelError):
        blocks.settled(1.0, 2.0, 1.3, 0.8)


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
tr1                 =  1.301066e-09
mismatch_early_ps = -13.2518
mismatch_late_ps = -13.2775
swing_mv = 346.918
"""


def test_figures_are_read_by_name():
    figures = blocks.read_figures(LOG, ["mismatch_early_ps", "swing_mv"], "test")
    assert figures["mismatch_early_ps"] == pytest.approx(-13.2518)
    assert figures["swing_mv"] == pytest.approx(346.918)


def test_missing_figure_fails():
    with pytest.raises(blocks.ModelError, match="period_ps"):
        blocks.read_figures(LOG, ["swing_mv", "period_ps"], "test")


def test_empty_or_garbled_figure_fails():
    with pytest.raises(blocks.ModelError, match="swing_mv"):
        blocks.read_figures(LOG.replace("346.918", ""), ["swing_mv"], "test")
    with pytest.raises(blocks.ModelError, match="swing_mv"):
        blocks.read_figures(LOG.replace("346.918", "nan"), ["swing_mv"], "test")


def test_load_to_pad_counts_the_load_phase():
    # 8 cycles of 125 ps, 42.5 ps to the mux's CK-low half, 20 ps to the pad
    assert blocks.load_to_pad_ui(20.0) == pytest.approx((1000 + 42.5 + 20) / 62.5)


def test_params_text_reads_back():
    params = {"clock": {"dac_codes": [0, 255], "dac_mismatch_ps": [-30.5, 29.75]}, "pulse": {"main": [1e-06, -2.5e-07]}}
    text = blocks.dumps(params)
    assert json.loads(text) == params
    assert '"dac_codes": [0, 255]' in text


def fake_detector_run(monkeypatch, figures, settling):
    monkeypatch.setattr(blocks, "_run_deck", lambda *arguments, **keywords: dict(figures))
    monkeypatch.setattr(blocks.detector_measure, "figures", lambda folder: dict(settling))


DETECTOR_FIGURES = {"trip_straight_ps": -1.25, "trip_swapped_ps": 0.75, "search_failures": 0.0,
                    "supply_ma": 0.2, "warnings": 0, "cpu_s": 150.0}
DETECTOR_SETTLING = {"gain_mv_per_ps": 2.31, "settle_ns": 6.1, "ripple_mv": 0.05}


def test_detector_trips_and_gain_reach_the_clock_section(monkeypatch, tmp_path):
    fake_detector_run(monkeypatch, DETECTOR_FIGURES, DETECTOR_SETTLING)
    result = blocks.detector_params(tmp_path, "header", "netlist")
    assert result["detector_trip_straight_ps"] == pytest.approx(-1.25)
    assert result["detector_trip_swapped_ps"] == pytest.approx(0.75)
    assert result["detector_gain_mv_per_ps"] == pytest.approx(2.31)


def test_unread_detector_decision_fails(monkeypatch, tmp_path):
    fake_detector_run(monkeypatch, {**DETECTOR_FIGURES, "search_failures": 1.0}, DETECTOR_SETTLING)
    with pytest.raises(blocks.ModelError, match="not read"):
        blocks.detector_params(tmp_path, "header", "netlist")


def test_reversed_detector_gain_fails(monkeypatch, tmp_path):
    fake_detector_run(monkeypatch, DETECTOR_FIGURES, {**DETECTOR_SETTLING, "gain_mv_per_ps": -2.31})
    with pytest.raises(blocks.ModelError, match="gain"):
        blocks.detector_params(tmp_path, "header", "netlist")


def test_failed_detector_settling_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "_run_deck", lambda *arguments, **keywords: dict(DETECTOR_FIGURES))

    def unsettled(folder):
        raise blocks.detector_measure.MeasureError("the average has not settled")

    monkeypatch.setattr(blocks.detector_measure, "figures", unsettled)
    with pytest.raises(blocks.ModelError, match="not settled"):
        blocks.detector_params(tmp_path, "header", "netlist")
