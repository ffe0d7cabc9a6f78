import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
EDGE = 10e-12
START = 100e-12
STEP = 1e-12
STOP = 8e-9
SOURCE = 50.0

DECK = """channel pulse response
.include {channel}

* DIFFERENTIAL PULSE
vp sp 0 pulse(0 0.5 {start} {edge} {edge} {flat} 1)
vn sn 0 pulse(0 -0.5 {start} {edge} {edge} {flat} 1)
rsp sp in1 {source}
rsn sn in2 {source}

xchannel in1 in2 out1 out2 0 channel

* LOADS
rlp out1 0 {source}
rln out2 0 {source}

.control
tran {step} {stop} 0 {step}
linearize v(out1) v(out2)
wrdata pulse.txt v(out1) v(out2)
.endc
.end
"""


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


channel_model = load("channel_model", "model/channel.py")
channel_bench = load("channel_bench", "bench/channel.py")
prepare_run = load("prepare_run", "tools/prepare_run.py")


def spectrum_pulse(t):
    # matched source and load, so the far-end voltage is SDD21 times half the source
    count = 2 ** 15
    f = np.fft.rfftfreq(count, STEP)
    centre = START + EDGE / 2 + UI / 2
    source = UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)
    response = np.fft.irfft(channel_model.channel_sdd21(f) * source / 2, count) / STEP
    return np.interp(t, np.arange(count) * STEP, response)


def spice_pulse(folder):
    deck = DECK.format(channel=ROOT / "spice" / "channel.sp", start=START, edge=EDGE, flat=UI - EDGE,
                       source=SOURCE, step=STEP, stop=STOP)
    (folder / "pulse.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "pulse.txt")
    return data[:, 0], data[:, 1] - data[:, 3]


def test_pulse_response_matches_spectrum(tmp_path):
    t, spice = spice_pulse(tmp_path)
    reference = spectrum_pulse(t)
    peak_spice = spice.max()
    peak_reference = reference.max()
    assert peak_reference > 0.05
    assert abs(peak_spice / peak_reference - 1) < 0.03
    assert abs(t[spice.argmax()] - t[reference.argmax()]) < 3e-12

    # the flight delay must be in both
    assert t[reference.argmax()] > channel_model.DELAY
    assert np.max(abs(spice - reference)) < 0.03 * peak_reference


START_DECK = """channel started at its DC state
.include {channel}

* NEAR END AT THE COMMON MODE
vcommon source 0 {common}
rsp source in1 {source}
rsn source in2 {source}

xchannel in1 in2 out1 out2 0 channel common={start}
rterm out1 out2 100

.control
tran 10p 20n 0 10p uic
let near = vecmax(abs(v(in1) - {common}))
let far = vecmax(abs(v(out2) - {common}))
echo start_near $&near
echo start_far $&far
.endc
.end
"""


def start_deviation(folder, start, common=2.0):
    deck = START_DECK.format(channel=ROOT / "spice" / "channel.sp", common=common, start=start, source=SOURCE)
    (folder / "start.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "start.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    values = {line.split()[0]: float(line.split()[1]) for line in result.stdout.splitlines()
              if line.startswith("start_")}
    assert result.returncode == 0 and len(values) == 2, result.stdout + result.stderr
    return values["start_near"], values["start_far"]


def test_channel_starts_at_its_dc_state(tmp_path):
    # The fit leaks about 56 uA per volt at DC, 5.6 mV through the 50 ohm sources at 2 V.
    near, far = start_deviation(tmp_path, 2.0)
    assert near < 0.01 and far < 0.01


@pytest.mark.parametrize("start", [0.0, 1.0, 4.0, -2.0])
def test_channel_started_elsewhere_moves(tmp_path, start):
    near, far = start_deviation(tmp_path, start)
    assert max(near, far) > 0.3


def test_loss_parser_reads_ngspice_line():
    assert channel_bench.parse_loss("Circuit: x\nchannel_sdd21_loss 14.0021\nNote: done\n") == pytest.approx(14.0021)


@pytest.mark.parametrize("text", [
    "",
    "Circuit: channel loss at 8 ghz\nError: no such vector\n",
    "channel_sdd21_loss nan\n",
    "channel_sdd21_loss -14.0\n",
    "channel_sdd21_loss 14.0\nchannel_sdd21_loss 13.9\n",
    "channel_sdd21_loss fourteen\n",
])
def test_loss_parser_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        channel_bench.parse_loss(text)


PAD_DECK = """pad capacitance
.include header.spice
.include {pad}
vcc vcc 0 {{vcc}}
vpad node 0 dc {{vcc-0.45}} ac 1
xpad node vcc 0 pad
.control
ac lin 1 8e9 8e9
let capacitance = -imag(i(vpad)) / (2 * pi * 8e9)
echo pad_capacitance $&capacitance
.endc
.end
"""


def test_pad_is_200_ff_at_its_dc_level(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (tmp_path / ".spiceinit").write_text(prepare_run.spiceinit(kit))
    (tmp_path / "header.spice").write_text(prepare_run.header(prepare_run.corner("typ"), kit))
    (tmp_path / "pad.sp").write_text(PAD_DECK.format(pad=ROOT / "spice" / "pad.sp"))
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    values = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("pad_capacitance")]
    assert result.returncode == 0 and len(values) == 1, result.stdout + result.stderr
    assert float(values[0]) == pytest.approx(200e-15, rel=0.02)
