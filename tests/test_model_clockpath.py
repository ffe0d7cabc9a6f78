import json

import pytest

from model import parameters
from model.clockpath import ClockPath


def clock_params(share=1.0, gain=2.4, share_high=None, straight=0.0, swapped=0.0):
    shares = {"0.45": share, "0.55": share if share_high is None else share_high}
    return {"clock": {"dac_codes": [0, 128, 255], "dac_mismatch_ps": [-30.0, 0.0, 25.5],
                      "duty_share": shares, "detector_gain_mv_per_ps": gain,
                      "detector_trip_straight_ps": straight, "detector_trip_swapped_ps": swapped}}


def test_skew_is_interpolated_between_run_codes():
    path = ClockPath.from_params(clock_params(), 0.5)
    assert path.mismatch_ps(128) == pytest.approx(0.0)
    assert path.mismatch_ps(64) == pytest.approx(-15.0)
    assert path.mismatch_ps(255) == pytest.approx(25.5)
    assert path.mismatch_ps(191) == pytest.approx(25.5 * 63 / 127)


def test_duty_below_half_shortens_the_high_half():
    # 45% of 125 ps is 56.25 ps high and 68.75 ps low at the source
    assert ClockPath.from_params(clock_params(), 0.45).mismatch_ps(128) == pytest.approx(-12.5)
    assert ClockPath.from_params(clock_params(), 0.55).mismatch_ps(128) == pytest.approx(12.5)
    assert ClockPath.from_params(clock_params(share=0.8), 0.45).mismatch_ps(128) == pytest.approx(-10.0)


def test_each_side_of_half_takes_its_own_share():
    params = clock_params(share=0.8, share_high=1.2)
    assert ClockPath.from_params(params, 0.45).mismatch_ps(128) == pytest.approx(-10.0)
    assert ClockPath.from_params(params, 0.55).mismatch_ps(128) == pytest.approx(15.0)
    assert ClockPath.from_params(params, 0.35).mismatch_ps(128) == pytest.approx(-30.0)
    assert ClockPath.from_params(params, 0.5).mismatch_ps(128) == pytest.approx(0.0)


def test_decision_follows_the_longer_half_and_the_swap():
    path = ClockPath.from_params(clock_params(), 0.5)
    assert path.decision(140, 0) == 1
    assert path.decision(140, 1) == 0
    assert path.decision(100, 0) == 0
    assert path.decision(100, 1) == 1


def test_offset_sits_behind_the_swap():
    # 0.94 ps short is -2.25 mV, so a 3 mV offset wins in both swap states
    path = ClockPath.from_params(clock_params(), 0.5, detector_offset_mv=3.0)
    code = 128 - round(128 / 30)
    assert path.mismatch_ps(code) == pytest.approx(-30.0 * 4 / 128)
    assert path.decision(code, 0) == 1
    assert path.decision(code, 1) == 1
    negative = ClockPath.from_params(clock_params(), 0.5, detector_offset_mv=-3.0)
    assert negative.decision(code, 0) == 0
    assert negative.decision(code, 1) == 0


def test_detector_gain_scales_the_trip():
    # -0.47 ps gives -1.1 mV at 2.4 mV/ps and -0.56 mV at 1.2 mV/ps against a 1 mV offset
    code = 128 - round(0.5 * 128 / 30)
    assert ClockPath.from_params(clock_params(gain=2.4), 0.5, detector_offset_mv=1.0).decision(code, 0) == 0
    assert ClockPath.from_params(clock_params(gain=1.2), 0.5, detector_offset_mv=1.0).decision(code, 0) == 1


def test_trips_move_each_swap_state_on_its_own():
    # code 130 is +0.40 ps and code 126 is -0.47 ps
    path = ClockPath.from_params(clock_params(straight=1.0, swapped=-1.0), 0.5)
    assert path.decision(130, 0) == 0
    assert path.decision(130, 1) == 0
    assert path.decision(126, 0) == 0
    assert path.decision(126, 1) == 0
    assert path.decision(135, 0) == 1
    assert path.decision(121, 1) == 1
    flipped = ClockPath.from_params(clock_params(straight=-1.0, swapped=1.0), 0.5)
    assert flipped.decision(130, 0) == 1
    assert flipped.decision(126, 1) == 1
    assert flipped.decision(126, 0) == 1
    assert flipped.decision(130, 1) == 1


def test_averaged_difference_about_each_trip():
    path = ClockPath.from_params(clock_params(gain=2.0, straight=0.5, swapped=-0.25), 0.5)
    mismatch = path.mismatch_ps(140)
    assert path.averaged_mv(140, 0) == pytest.approx(2.0 * (mismatch - 0.5))
    assert path.averaged_mv(140, 1) == pytest.approx(-2.0 * (mismatch + 0.25))


def test_missing_or_railed_trip_fails():
    params = clock_params()
    del params["clock"]["detector_trip_swapped_ps"]
    with pytest.raises(parameters.ParamsError, match="detector_trip_swapped_ps"):
        ClockPath.from_params(params, 0.5)
    with pytest.raises(parameters.ParamsError, match="search span"):
        ClockPath.from_params(clock_params(straight=-15.98), 0.5)
    with pytest.raises(parameters.ParamsError, match="detector_trip_straight_ps"):
        ClockPath.from_params(clock_params(straight="0.1"), 0.5)


def test_stuck_forces_the_output():
    for stuck in (0, 1):
        path = ClockPath.from_params(clock_params(), 0.5, stuck=stuck)
        assert {path.decision(code, swap) for code in (0, 255) for swap in (0, 1)} == {stuck}


@pytest.mark.parametrize("code", [-1, 256, 12.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        ClockPath.from_params(clock_params(), 0.5).mismatch_ps(code)


def test_missing_corner_fails():
    with pytest.raises(parameters.ParamsError, match="nocorner"):
        ClockPath.for_corner("nocorner", 0.5)


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"clock": {"dac_codes": [0, 255]')
    with pytest.raises(parameters.ParamsError):
        parameters.read(path)

    broken = clock_params()
    del broken["clock"]["duty_share"]
    with pytest.raises(parameters.ParamsError, match="duty_share"):
        ClockPath.from_params(broken, 0.5)

    broken = clock_params()
    broken["clock"]["dac_mismatch_ps"] = [-30.0, "x", 25.5]
    with pytest.raises(parameters.ParamsError):
        ClockPath.from_params(broken, 0.5)

    broken = clock_params()
    broken["clock"]["duty_share"] = 1.1
    with pytest.raises(parameters.ParamsError, match="duty_share"):
        ClockPath.from_params(broken, 0.5)

    broken = clock_params()
    broken["clock"]["dac_codes"] = [0, 200, 128]
    with pytest.raises(parameters.ParamsError, match="rise"):
        ClockPath.from_params(broken, 0.5)


@pytest.mark.parametrize("corner", parameters.CORNERS)
def test_committed_params_read(corner):
    params = json.loads((parameters.FOLDER / f"{corner}.json").read_text())
    assert params["generated_by"] == "make model-params"
    path = ClockPath.for_corner(corner, 0.5)
    assert path.mismatch_ps(0) < 0 < path.mismatch_ps(255)


@pytest.mark.parametrize("key", ["detector_trip_straight_ps", "detector_trip_swapped_ps"])
def test_a_clock_section_without_the_detector_trips_is_refused(key):
    clock = clock_params()["clock"]
    del clock[key]
    with pytest.raises(KeyError, match=key):
        ClockPath(clock, 0.5)
    with pytest.raises(parameters.ParamsError, match=key):
        ClockPath.from_params({"clock": clock}, 0.5)
