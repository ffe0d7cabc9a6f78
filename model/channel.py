#!/usr/bin/env python3
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"

# LINE
LENGTH = 1.0  # m
EPSILON_EFFECTIVE = 2.0  # at 8 GHz
Z_ODD = 50.0  # ohm per wire at 8 GHz, 100 ohm differential
Z_EVEN = 65.0  # ohm per wire at 8 GHz
R_DC = 0.8  # ohm/m per wire
TAN_DELTA = 0.001  # at 8 GHz
DEBYE_LOW = 1e3  # Hz
DEBYE_HIGH = 1e12  # Hz
TARGET_LOSS_DB = 14.0
TARGET_FREQUENCY = 8e9
PORT_IMPEDANCE = 50.0

# FIT
F_STEP = 10e6
F_MAX = 40e9
POLES_REAL = 12
POLES_COMPLEX = 2
STATE_CAPACITANCE = 1e-12

C0 = 299792458.0
MODES = np.array([[1.0, 1.0], [1.0, -1.0]]) / np.sqrt(2.0)  # columns even, odd


def debye_shape(f):
    return np.log((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) / np.log(DEBYE_HIGH / DEBYE_LOW)


# A constant tan delta is not causal and no rational fit follows it. The dielectric is a
# wideband Debye model instead, set to EPSILON_EFFECTIVE and TAN_DELTA at 8 GHz.
DEBYE_STEP = -EPSILON_EFFECTIVE * TAN_DELTA / debye_shape(TARGET_FREQUENCY).imag
EPSILON_INFINITE = EPSILON_EFFECTIVE - DEBYE_STEP * debye_shape(TARGET_FREQUENCY).real
DELAY = LENGTH * np.sqrt(EPSILON_INFINITE) / C0


# RLGC LINE

def frequencies():
    return np.arange(0.0, F_MAX + F_STEP / 2, F_STEP)


def fit_frequencies():
    return np.concatenate([np.logspace(7, 9, 61)[:-1], np.arange(1e9, F_MAX + 1.0, 100e6)])


def permittivity(f):
    return EPSILON_INFINITE + DEBYE_STEP * debye_shape(f)


def high_frequency_impedance(impedance):
    return impedance * np.sqrt(EPSILON_EFFECTIVE / EPSILON_INFINITE)


def mode_abcd(f, impedance, skin, delay=0.0):
    f = np.maximum(f, 1.0)
    omega = 2 * np.pi * f
    velocity = C0 / np.sqrt(EPSILON_EFFECTIVE)
    inductance = impedance / velocity
    capacitance = 1.0 / (impedance * velocity)

    # The skin term carries an equal internal reactance, so the loss stays causal.
    series = R_DC + skin * np.sqrt(f) * (1 + 1j) + 1j * omega * inductance
    shunt = 1j * omega * capacitance * permittivity(f) / EPSILON_EFFECTIVE
    gamma = np.sqrt(series * shunt)
    characteristic = np.sqrt(series / shunt)

    # Taking the delay out of the propagation alone keeps the remainder causal.
    theta = gamma * LENGTH - 1j * omega * delay
    return np.array([[np.cosh(theta), characteristic * np.sinh(theta)],
                     [np.sinh(theta) / characteristic, np.cosh(theta)]])


def lossless_abcd(f, impedance, delay):
    theta = 2j * np.pi * np.maximum(f, 1.0) * delay
    return np.array([[np.cosh(theta), impedance * np.sinh(theta)],
                     [np.sinh(theta) / impedance, np.cosh(theta)]])


def four_port_y(abcd_even, abcd_odd):
    count = abcd_even.shape[-1]
    modal = {}
    for name, abcd in (("even", abcd_even), ("odd", abcd_odd)):
        a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
        modal[name] = np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]])

    # ports near p, near n, far p, far n
    y = np.zeros((count, 4, 4), dtype=complex)
    for i in range(2):
        for j in range(2):
            block = np.zeros((count, 2, 2), dtype=complex)
            block[:, 0, 0] = modal["even"][i, j]
            block[:, 1, 1] = modal["odd"][i, j]
            y[:, 2 * i:2 * i + 2, 2 * j:2 * j + 2] = MODES @ block @ MODES.T
    return y


def line_network(skin, f, delay_removed=False):
    delay = DELAY if delay_removed else 0.0
    abcd = {name: mode_abcd(f, impedance, skin, delay) for name, impedance in (("even", Z_EVEN), ("odd", Z_ODD))}
    s = skrf.network.y2s(four_port_y(abcd["even"], abcd["odd"]), z0=PORT_IMPEDANCE)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=PORT_IMPEDANCE)


def sdd21(s):
    return 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])


def loss_db(skin, f):
    return -20 * np.log10(abs(sdd21(line_network(skin, np.array([f])).s)[0]))


SKIN = brentq(lambda skin: loss_db(skin, TARGET_FREQUENCY) - TARGET_LOSS_DB, 1e-5, 1e-2, xtol=1e-12)


def channel_sdd21(f):
    return sdd21(line_network(SKIN, np.asarray(f, dtype=float)).s)


# VECTOR FIT

def fit(network):
    vf = skrf.vectorFitting.VectorFitting(network)

    # enforce_dc pins the constant term through a pole near zero and offsets every response.
    vf.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX, init_pole_spacing="log",
                  enforce_dc=False)
    if not vf.is_passive():
        vf.passivity_enforce(n_samples=800, f_max=2 * F_MAX)
    if not vf.is_passive():
        raise SystemExit("the vector fit is not passive after enforcement")
    return vf


def model_sdd21(vf, f):
    s = np.zeros((len(f), 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = vf.get_model_response(i, j, f)
    frequency = skrf.Frequency.from_f(f, unit="hz")
    fitted = skrf.Network(frequency=frequency, s=s, z0=PORT_IMPEDANCE)
    lines = {name: lossless_abcd(f, high_frequency_impedance(impedance), DELAY)
             for name, impedance in (("even", Z_EVEN), ("odd", Z_ODD))}
    y = four_port_y(lines["even"], lines["odd"])
    delay = skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=PORT_IMPEDANCE), z0=PORT_IMPEDANCE)
    return sdd21(skrf.network.connect(fitted, 2, delay, 0, num=2).s)


# DC STATE

def dc_response(vf):
    s = np.zeros((4, 4))
    for i in range(4):
        for j in range(4):
            s[i, j] = vf.get_model_response(i, j, np.array([0.0]))[0].real
    return s


def dc_waves(vf):
    """Incident wave at each port of the fit per volt of common mode on the near-end ports.

    The far end is open to the common mode, so at DC the delay lines and the fit's inner ports
    carry no current.
    """
    s = dc_response(vf)
    root = np.sqrt(PORT_IMPEDANCE)
    identity = np.eye(4)
    matrix = np.array([root * (identity[0] + s[0]), root * (identity[1] + s[1]),
                       identity[2] - s[2], identity[3] - s[3]])
    return np.linalg.solve(matrix, np.array([1.0, 1.0, 0.0, 0.0]))


def inner_port_levels(vf):
    """Voltage of the fit's inner ports m1 and m2 per volt of common mode."""
    waves = dc_waves(vf)
    return 2 * np.sqrt(PORT_IMPEDANCE) * waves[2:]


def dc_states(pole, wave):
    """State node voltages at DC for one pole driven by one incident wave: (real,) or (real, imaginary)."""
    if pole.imag == 0.0:
        return (abs(pole) / -pole.real * wave,)
    return (-2 * pole.real / abs(pole) * wave, -2 * pole.imag / abs(pole) * wave)


def start_value(per_volt):
    if abs(per_volt) < 1e-9:
        return "0"
    return f"{{common*{per_volt:.10e}}}"


# NETLIST

def coupled_line_elements(levels):
    # Three lossless lines of equal delay make the coupled pair exactly: one from each wire to
    # ref at the even-mode impedance and one between the wires that lowers the odd mode.
    even = high_frequency_impedance(Z_EVEN)
    odd = high_frequency_impedance(Z_ODD)
    between = 2 / (1 / odd - 1 / even)
    first, second = (start_value(level) for level in levels)
    across = start_value(levels[0] - levels[1])
    return [
        f"tp m1 ref out1 ref z0={even:.6g} td={DELAY:.6e} rel=10 ic={first},0,{first},0",
        f"tn m2 ref out2 ref z0={even:.6g} td={DELAY:.6e} rel=10 ic={second},0,{second},0",
        f"tpn m1 m2 out1 out2 z0={between:.6g} td={DELAY:.6e} rel=10 ic={across},0,{across},0",
    ]


def macromodel_elements(vf):
    ports = ["in1", "in2", "m1", "m2"]
    root = np.sqrt(PORT_IMPEDANCE)
    incident_v = 1 / (2 * root)
    incident_i = root / 2
    reflected = 2 / root
    cs = STATE_CAPACITANCE
    waves = dc_waves(vf)
    lines = ["", "* PORT NETWORKS"]

    for i, port in enumerate(ports):
        n = i + 1
        lines.append(f"vs{n} {port} s{n} 0")
        lines.append(f"rs{n} s{n} ref {PORT_IMPEDANCE:.6g}")
        for j in range(len(ports)):
            m = j + 1
            index = i * len(ports) + j
            d = vf.constant_coeff[index]
            if d != 0.0:
                lines.append(f"gd{n}_{m} ref s{n} {ports[j]} ref {reflected * d * incident_v:.10e}")
                lines.append(f"fd{n}_{m} ref s{n} vs{m} {reflected * d * incident_i:.10e}")
            for k, pole in enumerate(vf.poles):
                residue = reflected * vf.residues[index, k] / abs(pole)
                if pole.imag == 0.0:
                    lines.append(f"gr{k + 1}_{n}_{m} ref s{n} x{k + 1}_{m} ref {residue.real:.10e}")
                else:
                    lines.append(f"gr{k + 1}r_{n}_{m} ref s{n} x{k + 1}r_{m} ref {residue.real:.10e}")
                    lines.append(f"gr{k + 1}i_{n}_{m} ref s{n} x{k + 1}i_{m} ref {residue.imag:.10e}")

    # Each state is scaled by its pole magnitude so that its node swings volts, not the
    # microvolts that ngspice's tolerances would blur.
    lines += ["", "* STATE NETWORKS"]
    for j, port in enumerate(ports):
        m = j + 1
        for k, pole in enumerate(vf.poles):
            gain = cs * abs(pole) * (1 if pole.imag == 0.0 else 2)
            damping = -1 / (cs * pole.real)
            start = [start_value(value) for value in dc_states(pole, waves[j])]
            if pole.imag == 0.0:
                node = f"x{k + 1}_{m}"
                lines.append(f"cx{k + 1}_{m} {node} ref {cs:.3e} ic={start[0]}")
                lines.append(f"gx{k + 1}_{m} ref {node} {port} ref {gain * incident_v:.10e}")
                lines.append(f"fx{k + 1}_{m} ref {node} vs{m} {gain * incident_i:.10e}")
                lines.append(f"rx{k + 1}_{m} {node} ref {damping:.10e}")
            else:
                real = f"x{k + 1}r_{m}"
                imaginary = f"x{k + 1}i_{m}"
                lines.append(f"cx{k + 1}r_{m} {real} ref {cs:.3e} ic={start[0]}")
                lines.append(f"gx{k + 1}r_{m} ref {real} {port} ref {gain * incident_v:.10e}")
                lines.append(f"fx{k + 1}r_{m} ref {real} vs{m} {gain * incident_i:.10e}")
                lines.append(f"rx{k + 1}r_{m} {real} ref {damping:.10e}")
                lines.append(f"gy{k + 1}r_{m} ref {real} {imaginary} ref {cs * pole.imag:.10e}")
                lines.append(f"cx{k + 1}i_{m} {imaginary} ref {cs:.3e} ic={start[1]}")
                lines.append(f"gy{k + 1}i_{m} ref {imaginary} {real} ref {-cs * pole.imag:.10e}")
                lines.append(f"rx{k + 1}i_{m} {imaginary} ref {damping:.10e}")
    return lines


def write_netlist(vf):
    text = [
        "* Generated by model/channel.py. Do not edit, run python3 model/channel.py instead.",
        f"* 1 m twinax, odd mode {Z_ODD:g} ohm, even mode {Z_EVEN:g} ohm, SDD21 {-TARGET_LOSS_DB:.1f} dB "
        f"at {TARGET_FREQUENCY / 1e9:g} GHz, flight delay {DELAY * 1e12:.1f} ps",
        f"* Passive vector fit of {len(vf.poles)} poles with the delay taken out, then lossless T lines",
        "* Under uic every state starts where the line rests with both wires at common volts to ref",
        "* and the far end open to the common mode. Without uic the operating point sets them.",
        ".subckt channel in1 in2 out1 out2 ref common=0",
        *macromodel_elements(vf),
        "",
        "* FLIGHT DELAY",
        *coupled_line_elements(inner_port_levels(vf)),
        ".ends channel",
        "",
    ]
    NETLIST.write_text("\n".join(text))


# PLOT

def plot(f, response, fitted):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loss = loss_db(SKIN, TARGET_FREQUENCY)
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=80)
    axis.plot(f / 1e9, 20 * np.log10(abs(response)), label="RLGC line")
    axis.plot(f / 1e9, 20 * np.log10(abs(fitted)), "--", label="passive fit and T lines")
    axis.plot([TARGET_FREQUENCY / 1e9], [-loss], "o", color="black")
    axis.annotate(f"{-loss:.2f} dB at 8 GHz", (TARGET_FREQUENCY / 1e9, -loss), xytext=(10, 10),
                  textcoords="offset points")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("SDD21 (dB)")
    axis.set_title("SDD21 of the 1 m twinax model")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    vf = fit(line_network(SKIN, fit_frequencies(), delay_removed=True))
    write_netlist(vf)

    f = frequencies()
    response = channel_sdd21(f)
    fitted = model_sdd21(vf, f)
    plot(f, response, fitted)

    low = f < 100e6
    print(f"skin_ohm_per_m_sqrt_hz = {SKIN:.5e}")
    print(f"delay_ps = {DELAY * 1e12:.2f}")
    print(f"loss_8ghz_db = {loss_db(SKIN, TARGET_FREQUENCY):.4f}")
    print(f"fit_loss_8ghz_db = {-20 * np.log10(abs(model_sdd21(vf, np.array([TARGET_FREQUENCY]))[0])):.4f}")
    print(f"poles = {len(vf.poles)}")
    print(f"passivity_violations = {len(vf.passivity_test())}")
    print(f"sdd21_error_below_100mhz = {np.max(abs(fitted - response)[low]):.2e}")
    print(f"sdd21_error_above_100mhz = {np.max(abs(fitted - response)[~low]):.2e}")


if __name__ == "__main__":
    main()
