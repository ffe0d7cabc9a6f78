import math

import numpy as np
import pytest

from model import tail

UI = 62.5
ORIGIN = 400.0
END = 6000.0
AMPLITUDE = 0.1
EXPONENT = 1.5
CUTOFF = 150000.0


def known_law(amplitude=AMPLITUDE):
    return {"origin_ps": ORIGIN, "end_ps": END, "amplitude": amplitude, "exponent": EXPONENT,
            "cutoff_ps": CUTOFF, "final": 0.0}


def run(amplitude=AMPLITUDE, end=END):
    """A pulse that is a known power law from one UI after its peak to the run's end, where the cutoff begins."""
    time = np.arange(0.0, end + 0.5, 1.0)
    law = dict(known_law(amplitude), end_ps=end)
    power = dict(law, cutoff_ps=1e30)
    values = np.where(time < ORIGIN + UI, 0.0, tail.pulse(power, np.maximum(time, ORIGIN + 1.0), UI))
    values[(time >= ORIGIN - UI / 2) & (time < ORIGIN + UI)] = 3 * amplitude
    return time, values, law


def exact_rest(law, t, count=2_000_000):
    """The law's pulse summed at t + k UI, term by term."""
    k = np.arange(1, count + 1)
    return float(np.sum(tail.pulse(law, t + k * UI, UI)))


def test_remaining_is_the_sum_of_the_pulse():
    law = known_law()
    for t in (END, END + 1000.0, END + 50000.0):
        assert float(tail.remaining(law, t, UI)) == pytest.approx(exact_rest(law, t), rel=2e-4)


@pytest.mark.parametrize("amplitude", [AMPLITUDE, -AMPLITUDE / 4])
def test_known_tail_is_extended_to_its_final_value(amplitude):
    time, values, law = run(amplitude)
    final = tail.step_at_end(time, values, UI) + exact_rest(law, END)
    fitted = tail.fit(time, values, final, ORIGIN, UI)
    assert fitted["exponent"] == pytest.approx(EXPONENT, abs=0.005)
    assert fitted["cutoff_ps"] == pytest.approx(CUTOFF, rel=0.03)
    assert fitted["amplitude"] == pytest.approx(amplitude, rel=0.02)

    # the extended step reaches the final value and follows the known tail on the way
    assert fitted["step_end"] + float(tail.remaining(fitted, END, UI)) == pytest.approx(final, rel=1e-6)
    for t in (END + 3000.0, END + 100000.0):
        assert float(tail.remaining(fitted, t, UI)) == pytest.approx(exact_rest(law, t), abs=1e-3 * abs(final))


def test_final_value_moves_the_cutoff_the_right_way():
    time, values, law = run()
    final = tail.step_at_end(time, values, UI) + exact_rest(law, END)
    nearer = tail.fit(time, values, final - 0.3 * exact_rest(law, END), ORIGIN, UI)
    farther = tail.fit(time, values, final + 0.1 * exact_rest(law, END), ORIGIN, UI)
    assert nearer["cutoff_ps"] < CUTOFF < farther["cutoff_ps"]


def test_final_value_beyond_the_power_law_fails():
    time, values, law = run()
    pure = dict(law, cutoff_ps=1e12)
    final = tail.step_at_end(time, values, UI) + 1.5 * float(tail.remaining(pure, END, UI))
    with pytest.raises(tail.TailError, match="more than the power law"):
        tail.fit(time, values, final, ORIGIN, UI)


def test_final_value_already_passed_fails():
    time, values, _ = run()
    with pytest.raises(tail.TailError, match="already at or past"):
        tail.fit(time, values, tail.step_at_end(time, values, UI) - 0.001, ORIGIN, UI)


def test_short_run_fails():
    time, values, law = run(end=ORIGIN + tail.FIT_START_UI * UI + tail.FIT_PS - 100.0)
    with pytest.raises(tail.TailError, match="too soon"):
        tail.fit(time, values, 0.3, ORIGIN, UI)


def test_garbled_run_fails():
    time, values, _ = run()
    bad = values.copy()
    bad[-100] = np.nan
    with pytest.raises(tail.TailError, match="not finite"):
        tail.fit(time, bad, 0.3, ORIGIN, UI)
    bad = values.copy()
    bad[-300] = -bad[-300]
    with pytest.raises(tail.TailError, match="changes sign"):
        tail.fit(time, bad, 0.3, ORIGIN, UI)
    bad = values * (1 + 0.3 * np.sin(time / 40.0))
    with pytest.raises(tail.TailError, match="scatters"):
        tail.fit(time, bad, 0.3, ORIGIN, UI)
    with pytest.raises(tail.TailError, match="equal length"):
        tail.fit(time[:-1], values, 0.3, ORIGIN, UI)


def test_law_with_a_missing_figure_fails():
    law = dict(known_law(), final=0.3)
    tail.check(law)
    for name in ("amplitude", "cutoff_ps", "final"):
        broken = dict(law)
        del broken[name]
        with pytest.raises(tail.TailError, match=name):
            tail.check(broken)
    with pytest.raises(tail.TailError, match="exponent above 1"):
        tail.check(dict(law, exponent=0.9))


def reference_of(law, bump, at_ps, width_ps=2000.0):
    """A channel share that follows the law and has a bump of the given share of the final value."""
    time = np.arange(0.0, 4e6, 50.0)
    missing = law["final"] - law["step_end"]
    share = tail.remaining(law, np.maximum(time, END), UI) / missing
    share = share + bump * law["final"] / missing * np.exp(-0.5 * ((time - at_ps) / width_ps) ** 2)
    at_end = 0.06
    return time, at_end * share


@pytest.mark.parametrize("first, second", [(0.004, -0.002), (-0.002, 0.004)])
def test_comparison_finds_the_larger_difference_in_both_orders(first, second):
    law = dict(known_law(), step_end=0.28)
    law["final"] = law["step_end"] + float(tail.remaining(law, END, UI))
    time, share = reference_of(law, 0.0, 0.0)
    bumps = reference_of(law, first, END + 8000.0)[1] - share + reference_of(law, second, END + 40000.0)[1] - share
    worst, at_end = tail.compare(law, UI, time, share + bumps, 0.0, 3e6)
    assert at_end == pytest.approx(0.06, rel=1e-3)
    assert worst == pytest.approx(0.004, rel=0.05)
    alone, _ = tail.compare(law, UI, time, share, 0.0, 3e6)
    assert alone < 1e-6


def test_half_time_of_a_ramp():
    time = np.arange(0.0, 100.0, 1.0)
    assert tail.half_time(time, np.clip((time - 20.0) / 40.0, 0, 1)) == pytest.approx(40.0)
    with pytest.raises(tail.TailError):
        tail.half_time(time, np.zeros_like(time) + 1.0)


def test_upper_gamma_of_negative_order():
    # Gamma(-0.5, 1) from the recurrence on Gamma(0.5, 1) = sqrt(pi) erfc(1)
    assert float(tail._upper_gamma(-0.5, 1.0)) == pytest.approx(2 * (math.exp(-1) - math.sqrt(math.pi) * math.erfc(1)))
