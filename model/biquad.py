import dataclasses
import math

import numpy as np


@dataclasses.dataclass(frozen=True)
class Network:
    """State update x[n] = M x[n-1] + B d[n] + K, with x = (y1, y2) and d the DAC node, all about VCM."""
    matrix: np.ndarray
    input: np.ndarray
    constant: np.ndarray
    noise: np.ndarray             # states moved by one coulomb into SUM1 and into SUM2
    clock_hz: float
    vcm_v: float


def summing_node_f(parameters):
    """Every capacitor on SUM1 in PH2."""
    p = parameters
    return p.cin_f + p.cfb_f + p.cd_f + p.coff_f + p.ci1_f


def transfer_time_constants(parameters):
    """Closed-loop settling of each integrator in PH2: its OTA at feedback factor beta, then the switches."""
    p = parameters
    branches = (p.cin_f, p.cfb_f, p.cd_f, p.coff_f)
    beta1 = p.ci1_f / summing_node_f(p)
    beta2 = p.ci2_f / (p.ci2_f + p.cc_f)
    ota1 = 1 / (2 * math.pi * p.ota1_ugf_hz * beta1)
    ota2 = 1 / (2 * math.pi * p.ota2_ugf_hz * beta2)
    switches1 = p.transfer_switch_ohm * (max(branches) + sum(branches))
    switches2 = 2 * p.transfer_switch_ohm * p.cc_f
    return ota1 + switches1, ota2 + switches2


def network(parameters):
    p = parameters
    tau1, tau2 = transfer_time_constants(p)
    left1, left2 = math.exp(-p.ph2_s / tau1), math.exp(-p.ph2_s / tau2)

    # SECOND INTEGRATOR
    # CI2 (y2 - e2) - CC e2 = CI2 (y2' - e2') + CC y1', with e = -y/A at the summing node
    gain2 = p.ci2_f + (p.cc_f + p.ci2_f) / p.ota2_gain
    row2 = (1 - left2) * np.array([p.cc_f, p.ci2_f * (1 + 1 / p.ota2_gain)]) / gain2 + left2 * np.array([0.0, 1.0])
    noise2 = (1 - left2) / gain2

    # FIRST INTEGRATOR
    # (CI1 + CD + Csum/A1) y1 = CI1 (1 + 1/A1) y1' + CIN d - CFB y2 + COFF VCM
    gain1 = p.ci1_f + p.cd_f + summing_node_f(p) / p.ota1_gain
    own = np.array([p.ci1_f * (1 + 1 / p.ota1_gain), 0.0])
    row1 = (1 - left1) * (own - p.cfb_f * row2) / gain1 + left1 * np.array([1.0, 0.0])
    input1 = (1 - left1) * p.cin_f / gain1
    constant1 = (1 - left1) * p.coff_f * p.vcm_v / gain1
    noise1 = (1 - left1) / gain1

    return Network(
        matrix=np.array([row1, row2]),
        input=np.array([input1, 0.0]),
        constant=np.array([constant1, 0.0]),
        noise=np.array([[noise1, -(1 - left1) * p.cfb_f * noise2 / gain1], [0.0, noise2]]),
        clock_hz=p.clock_hz,
        vcm_v=p.vcm_v,
    )


def poles(net):
    return np.linalg.eigvals(net.matrix)


def f0_and_q(net):
    """Natural frequency and Q of the equivalent s-plane pair, s = fs ln z."""
    s = net.clock_hz * np.log(poles(net).astype(complex))
    omega = math.sqrt(abs((s[0] * s[1]).real))
    damping = -(s[0] + s[1]).real
    if damping <= 0:
        raise ValueError("the biquad's poles are not inside the unit circle")
    return omega / (2 * math.pi), omega / damping


def dc_state(net, dac_v):
    d = dac_v - net.vcm_v
    return np.linalg.solve(np.eye(2) - net.matrix, net.input * d + net.constant)


def dc_output(net, dac_v):
    """OUT2 at rest for a DAC node level."""
    return net.vcm_v + dc_state(net, dac_v)[1]


def run(net, dac_v, state=None, charges=None):
    """States (y1, y2) after each PH2, for the DAC node sampled in each PH1.

    charges: optional (cycles, 2) noise charges into SUM1 and SUM2 in each cycle.
    """
    d = np.asarray(dac_v, dtype=float) - net.vcm_v
    x = dc_state(net, dac_v[0]) if state is None else np.asarray(state, dtype=float)
    drive = np.outer(d, net.input) + net.constant
    if charges is not None:
        drive = drive + np.asarray(charges) @ net.noise.T
    states = np.empty((d.size, 2))
    matrix = net.matrix
    for index in range(d.size):
        x = matrix @ x + drive[index]
        states[index] = x
    return states
