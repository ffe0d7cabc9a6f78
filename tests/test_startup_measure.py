import numpy as np
import pytest

from bench.measure import netlist
from bench.measure.rawfile import read_ascii_raw
from bench.measure.settling import running_mean, settle_time
from bench.measure.waveform import WaveformError

STEP = 1e-12
TIME = np.arange(0.0, 4e-9, STEP)


def exponential(start, tau, final=1e-3):
    """Zero until start, then final * (1 - exp(-(t - start)/tau))."""
    rise = np.clip(TIME - start, 0, None)
    return final * (1 - np.exp(-rise / tau))


# SETTLING

def test_settle_time_of_an_exponential():
    # 2% of the step is left after ln(50) = 3.91 time constants
    signal = exponential(0.5e-9, 0.2e-9)
    assert settle_time(TIME, signal, 0.1e-9, 0.02) == pytest.approx(0.4e-9 + 3.912 * 0.2e-9, abs=3e-12)


def test_settle_time_scales_with_the_time_constant():
    fast = settle_time(TIME, exponential(0.1e-9, 0.1e-9), 0.1e-9, 0.02)
    slow = settle_time(TIME, exponential(0.1e-9, 0.2e-9), 0.1e-9, 0.02)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settle_time_from_above_counts_the_overshoot():
    signal = 1e-3 * (1 + 0.1 * np.exp(-np.clip(TIME - 0.5e-9, 0, None) / 0.3e-9))
    signal[TIME < 0.5e-9] = 0.0
    assert settle_time(TIME, signal, 0.1e-9, 0.02) == pytest.approx(0.4e-9 + 0.3e-9 * np.log(5), abs=3e-12)


def test_settle_time_of_a_negative_current():
    # a sense source reads the tail's current with either sign
    assert settle_time(TIME, -exponential(0.5e-9, 0.2e-9), 0.1e-9, 0.02) == pytest.approx(
        settle_time(TIME, exponential(0.5e-9, 0.2e-9), 0.1e-9, 0.02))


def test_settle_time_averages_ripple_over_the_window():
    period = 125e-12
    ripple = 0.05e-3 * np.sin(2 * np.pi * TIME / period)
    signal = exponential(0.5e-9, 0.2e-9) + ripple
    raw = settle_time(TIME, exponential(0.5e-9, 0.2e-9), 0.1e-9, 0.02)
    assert settle_time(TIME, signal, 0.1e-9, 0.02, period) == pytest.approx(raw + period / 2, abs=60e-12)
    with pytest.raises(WaveformError):
        settle_time(TIME, signal, 0.1e-9, 0.02)


def test_running_mean_of_a_ramp_lags_by_half_the_window():
    ramp = TIME * 1e9
    mean = running_mean(TIME, ramp, 0.2e-9)
    assert mean[3000] == pytest.approx(ramp[3000] - 0.1, abs=1e-6)


def test_settle_time_fails_on_a_signal_still_moving():
    with pytest.raises(WaveformError, match="not settled"):
        settle_time(TIME, exponential(0.5e-9, 2e-9), 0.1e-9, 0.02)


def test_settle_time_fails_on_garbled_input():
    with pytest.raises(WaveformError):
        settle_time(TIME, exponential(0.5e-9, 0.2e-9)[:-5], 0.1e-9, 0.02)
    with pytest.raises(WaveformError):
        settle_time(TIME, np.zeros_like(TIME), 0.1e-9, 0.02)
    broken = exponential(0.5e-9, 0.2e-9)
    broken[100] = np.nan
    with pytest.raises(WaveformError):
        settle_time(TIME, broken, 0.1e-9, 0.02)
    with pytest.raises(WaveformError):
        settle_time(TIME, exponential(0.5e-9, 0.2e-9), 5e-9, 0.02)


# RAWFILE

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(v.x1.vsense)\tcurrent
Values:
 0\t0.000000e+00
\t1.0
\t-2.0e-3
 1\t1.0e-12
\t1.5
\t-2.5e-3
 2\t2.0e-12
\t2.0
\t-3.0e-3
"""


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    waves = read_ascii_raw(path)
    assert list(waves) == ["time", "v(a)", "i(v.x1.vsense)"]
    assert waves["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert waves["v(a)"] == pytest.approx([1.0, 1.5, 2.0])
    assert waves["i(v.x1.vsense)"] == pytest.approx([-2e-3, -2.5e-3, -3e-3])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace("\t1.5\n", "\tone\n"),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace(" 1\t1.0e-12", " 1\t0.0"),
    lambda text: text[: len(text) // 2],
    lambda text: "",
])
def test_read_ascii_raw_fails_on_damage(tmp_path, damage):
    path = tmp_path / "run.raw"
    path.write_text(damage(RAW))
    with pytest.raises(WaveformError):
        read_ascii_raw(path)


def test_read_ascii_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_ascii_raw(tmp_path / "none.raw")


# NETLIST

CELLS = """.subckt pair a b out vcc vss
xq1 out a tail vss npn13G2 Nx=1   $ left
xq2 vcc b tail vss npn13G2 Nx=1
* a comment
xm tail bias vss vss sg13_lv_nmos w=4u l=0.5u
.subckt inner c e vss
xq c c e vss npn13G2 Nx=1
.ends inner
xd vcc out vss inner
.ends pair
.subckt top in1 in2 vcc vss
xp1 in1 in2 o1 vcc vss pair
xp2 o1
+ in2 o2 vcc vss pair
.ends top
"""

OTHER = """.subckt other x vss
.subckt inner c e vss
xr c e vss rppd w=1u l=1u
.ends inner
xi x x vss inner
.ends other
"""


def test_npn_terminals_follow_the_hierarchy():
    cells = netlist.subcircuits([CELLS])
    found = netlist.npn_terminals(cells, "top", "xtop", {"in1": "a", "in2": "b", "vcc": "vcc", "vss": "0"})
    assert found == [
        ("xtop.xp1.xq1", "xtop.o1", "xtop.xp1.tail"),
        ("xtop.xp1.xq2", "vcc", "xtop.xp1.tail"),
        ("xtop.xp1.xd.xq", "vcc", "xtop.o1"),
        ("xtop.xp2.xq1", "xtop.o2", "xtop.xp2.tail"),
        ("xtop.xp2.xq2", "vcc", "xtop.xp2.tail"),
        ("xtop.xp2.xd.xq", "vcc", "xtop.o2"),
    ]


def test_verbatim_repeat_is_one_definition():
    assert netlist.subcircuits([CELLS + CELLS]) == netlist.subcircuits([CELLS])


def test_nested_subcircuits_stay_local():
    cells = netlist.subcircuits([CELLS, OTHER])
    found = netlist.npn_terminals(cells, "top", "xtop", {"in1": "a", "in2": "b", "vcc": "vcc", "vss": "0"})
    assert len(found) == 6


def test_netlist_fails_on_bad_input():
    with pytest.raises(WaveformError):
        netlist.subcircuits([CELLS + CELLS.replace("xp1 in1 in2 o1 vcc vss pair", "xp1 in2 in1 o1 vcc vss pair")])
    with pytest.raises(WaveformError):
        netlist.subcircuits([".subckt open a\nxq a a a a npn13G2\n"])
    cells = netlist.subcircuits([CELLS])
    with pytest.raises(WaveformError):
        netlist.npn_terminals(cells, "top", "xtop", {"in1": "a", "vcc": "vcc", "vss": "0"})
    with pytest.raises(WaveformError):
        netlist.npn_terminals(cells, "none", "x", {})
    short = netlist.subcircuits([CELLS.replace("xp1 in1 in2 o1 vcc vss pair", "xp1 in1 in2 o1 vcc pair")])
    with pytest.raises(WaveformError):
        netlist.npn_terminals(short, "top", "xtop", {"in1": "a", "in2": "b", "vcc": "vcc", "vss": "0"})


def test_vce_range_names_the_worst_devices_in_either_order():
    time = np.linspace(0, 1e-9, 11)
    nets = {"c1": np.full(11, 2.0), "e1": np.full(11, 1.0), "c2": np.full(11, 2.5), "e2": np.full(11, 0.3)}
    nets["e1"][0] = 1.9   # before the start, so not counted
    terminals = [("q1", "c1", "e1"), ("q2", "c2", "e2")]
    for order in (terminals, terminals[::-1]):
        lowest, highest = netlist.vce_range(order, nets.__getitem__, time, 0.05e-9)
        assert lowest == (pytest.approx(1.0), "q1")
        assert highest == (pytest.approx(2.2), "q2")


def test_vce_range_fails_on_a_missing_waveform():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        netlist.vce_range([("q1", "c1", "e1")], {"c1": np.ones(11)}.__getitem__, time, 0.0)
    with pytest.raises(WaveformError):
        netlist.vce_range([], {}.__getitem__, time, 0.0)


# PROBE COPY

def test_add_sense_puts_a_source_in_the_named_drain():
    from bench.startup import add_sense
    text = ".subckt cell a vbn vss\n.subckt inner t vbn vss\nxtail t vbn vss vss sg13_lv_nmos w=4u l=0.5u\n.ends inner\n" \
        "xtail a vbn vss vss sg13_lv_nmos w=8u l=0.5u\nxi a vbn vss inner\n.ends cell\n"
    probed = add_sense(text, "cell", "xtail").splitlines()
    assert "xtail a_sense vbn vss vss sg13_lv_nmos w=8u l=0.5u" in probed
    assert "vsense_xtail a a_sense 0" in probed
    assert "xtail t vbn vss vss sg13_lv_nmos w=4u l=0.5u" in probed
    inner = add_sense(text, "inner", "xtail").splitlines()
    assert "vsense_xtail t t_sense 0" in inner
    assert "xtail a vbn vss vss sg13_lv_nmos w=8u l=0.5u" in inner


def test_add_sense_fails_on_a_missing_device():
    from bench.startup import add_sense
    with pytest.raises(SystemExit):
        add_sense(".subckt cell a\nxm a a 0 0 sg13_lv_nmos\n.ends cell\n", "cell", "xtail")


def test_add_net_sense_takes_every_finger_on_the_net_either_way_round():
    from bench.startup import add_net_sense
    text = ".subckt block a vbn vss\nX1 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u\n" \
        "X2 vss vbn tail vss sg13_lv_nmos w=4u l=0.5u\nX3 other vbn vss vss sg13_lv_nmos w=4u l=0.5u\n" \
        "X4 a b tail vss npn13g2 nx=1\nC1 tail vss 1f\n.ends block\n"
    probed = add_net_sense(text, "block", "tail").splitlines()
    assert "X1 tail_sense vbn vss vss sg13_lv_nmos w=4u l=0.5u" in probed
    assert "X2 vss vbn tail_sense vss sg13_lv_nmos w=4u l=0.5u" in probed
    assert "X3 other vbn vss vss sg13_lv_nmos w=4u l=0.5u" in probed
    assert "X4 a b tail vss npn13g2 nx=1" in probed and "C1 tail vss 1f" in probed
    assert probed.count("vsense_tail tail tail_sense 0") == 1
    assert probed.index("vsense_tail tail tail_sense 0") < probed.index(".ends block")


def test_add_net_sense_fails_on_a_missing_net():
    from bench.startup import add_net_sense
    text = ".subckt block a vbn vss\nX1 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u\n.ends block\n"
    for subcircuit, net in [("block", "sink"), ("other", "tail")]:
        with pytest.raises(SystemExit):
            add_net_sense(text, subcircuit, net)
