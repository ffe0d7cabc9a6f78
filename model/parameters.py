import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import tail  # noqa: E402

FOLDER = Path(__file__).resolve().parent / "params"
CORNERS = ("typ", "slow", "slow_cold", "fast")
TRIP_LIMIT_PS = 15.9  # a trip at the end of the detector run's +-16 ps search is no trip


class ParamsError(ValueError):
    pass


def load(corner):
    path = FOLDER / f"{corner}.json"
    if not path.exists():
        raise ParamsError(f"no model parameters for corner {corner!r}: {path} is missing (make model-params)")
    return read(path)


def read(path):
    try:
        params = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not valid JSON: {error}")
    if not isinstance(params, dict):
        raise ParamsError(f"{path} does not hold a JSON object")
    return params


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _series(params, section, key, where):
    values = params[section][key]
    if not isinstance(values, list) or len(values) < 2:
        raise ParamsError(f"{where}: {section}.{key} must list at least two values")
    return [_number(value, f"{where}: {section}.{key}") for value in values]


def check_clock(params, where="params"):
    if not isinstance(params, dict) or not isinstance(params.get("clock"), dict):
        raise ParamsError(f"{where} has no clock section")
    clock = params["clock"]
    for key in ("dac_codes", "dac_mismatch_ps", "duty_share", "detector_gain_mv_per_ps",
                "detector_trip_straight_ps", "detector_trip_swapped_ps"):
        if key not in clock:
            raise ParamsError(f"{where}: clock.{key} is missing")
    codes = _series(params, "clock", "dac_codes", where)
    mismatch = _series(params, "clock", "dac_mismatch_ps", where)
    if len(codes) != len(mismatch):
        raise ParamsError(f"{where}: clock.dac_codes and clock.dac_mismatch_ps differ in length")
    if any(b <= a for a, b in zip(codes, codes[1:])) or codes[0] < 0 or codes[-1] > 255:
        raise ParamsError(f"{where}: clock.dac_codes must rise within 0 to 255")
    shares = clock["duty_share"]
    if not isinstance(shares, dict) or set(shares) != {"0.45", "0.55"}:
        raise ParamsError(f"{where}: clock.duty_share must hold the shares at 0.45 and 0.55")
    for key, value in shares.items():
        _number(value, f"{where}: clock.duty_share.{key}")
    if _number(clock["detector_gain_mv_per_ps"], f"{where}: clock.detector_gain_mv_per_ps") <= 0:
        raise ParamsError(f"{where}: clock.detector_gain_mv_per_ps must be positive")
    for key in ("detector_trip_straight_ps", "detector_trip_swapped_ps"):
        if abs(_number(clock[key], f"{where}: clock.{key}")) > TRIP_LIMIT_PS:
            raise ParamsError(f"{where}: clock.{key} lies beyond the detector run's search span")


def check_pulse(params, where="params"):
    if not isinstance(params.get("pulse"), dict):
        raise ParamsError(f"{where} has no pulse section")
    pulse = params["pulse"]
    for key in ("step_ps", "main", "pre", "post", "units"):
        if key not in pulse:
            raise ParamsError(f"{where}: pulse.{key} is missing")
    if _number(pulse["step_ps"], f"{where}: pulse.step_ps") <= 0:
        raise ParamsError(f"{where}: pulse.step_ps must be positive")
    lengths = {len(_series(params, "pulse", tap, where)) for tap in ("main", "pre", "post")}
    if len(lengths) != 1:
        raise ParamsError(f"{where}: the three pulse responses differ in length")
    for tap in ("main", "pre", "post"):
        if _number(pulse["units"].get(tap), f"{where}: pulse.units.{tap}") <= 0:
            raise ParamsError(f"{where}: pulse.units.{tap} must be positive")
    if not isinstance(pulse.get("tail"), dict):
        raise ParamsError(f"{where}: pulse.tail is missing")
    for tap in ("main", "pre", "post"):
        try:
            tail.check(pulse["tail"].get(tap))
        except tail.TailError as error:
            raise ParamsError(f"{where}: pulse.tail.{tap}: {error}")


def check(params, where="params"):
    check_clock(params, where)
    check_pulse(params, where)
    for key in ("load_to_pad_ui", "ui_ps"):
        if key not in params:
            raise ParamsError(f"{where}: {key} is missing")
        _number(params[key], f"{where}: {key}")
