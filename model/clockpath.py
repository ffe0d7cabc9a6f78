import numpy as np

from model import parameters

PERIOD_PS = 125.0


class ClockPath:
    """Even/odd mismatch at the mux clock against the DCC code, and the detector's decision.

    The skew against code is interpolated linearly between the codes of the transistor runs of
    the clock path (bench/model_clockpath.sp). The bench duty adds the share of the source's
    high-minus-low time that reaches the mux clock, from the run at 45% for duties below half
    and the run at 55% above.
    """

    def __init__(self, clock, duty, detector_offset_mv=0.0, stuck=None):
        if not 0.0 < duty < 1.0:
            raise ValueError(f"duty {duty} is not between 0 and 1")
        if stuck not in (None, 0, 1):
            raise ValueError(f"stuck is {stuck!r}, not None, 0 or 1")
        self.codes = np.asarray(clock["dac_codes"], dtype=float)
        self.skew_ps = np.asarray(clock["dac_mismatch_ps"], dtype=float)
        # the share measured on the same side of 50% as the bench duty
        self.duty_share = float(clock["duty_share"]["0.45" if duty < 0.5 else "0.55"])
        self.gain_mv_per_ps = float(clock["detector_gain_mv_per_ps"])
        self.trip_straight_ps = float(clock["detector_trip_straight_ps"])
        self.trip_swapped_ps = float(clock["detector_trip_swapped_ps"])
        self.duty = float(duty)
        self.detector_offset_mv = float(detector_offset_mv)
        self.stuck = stuck

    @classmethod
    def for_corner(cls, corner, duty, detector_offset_mv=0.0, stuck=None):
        params = parameters.load(corner)
        parameters.check_clock(params, f"model/params/{corner}.json")
        return cls(params["clock"], duty, detector_offset_mv, stuck)

    @classmethod
    def from_params(cls, params, duty, detector_offset_mv=0.0, stuck=None):
        parameters.check_clock(params)
        return cls(params["clock"], duty, detector_offset_mv, stuck)

    def source_mismatch_ps(self):
        return (2.0 * self.duty - 1.0) * PERIOD_PS

    def mismatch_ps(self, code):
        """High minus low time of the mux clock, ps, with the 8-bit DCC code held."""
        if int(code) != code or not 0 <= code <= 255:
            raise ValueError(f"DCC code {code!r} is not an integer from 0 to 255")
        skew = np.interp(code, self.codes, self.skew_ps)
        return float(skew + self.duty_share * self.source_mismatch_ps())

    # DETECTOR
    # The transistor detector's runs give its gain and the mismatch at which it trips with swap
    # low and high. With swap low a one means the high half is the longer, so the averaged
    # difference is the gain times the mismatch beyond the straight trip. With swap high the
    # inputs are exchanged and the sign turns over about the swapped trip. An added offset sits
    # behind the swap, so it moves both trips apart.

    def averaged_mv(self, code, swap):
        mismatch = self.mismatch_ps(code)
        if swap:
            return -self.gain_mv_per_ps * (mismatch - self.trip_swapped_ps)
        return self.gain_mv_per_ps * (mismatch - self.trip_straight_ps)

    def decision(self, code, swap):
        if self.stuck is not None:
            return int(self.stuck)
        return int(self.averaged_mv(code, bool(swap)) + self.detector_offset_mv > 0.0)
