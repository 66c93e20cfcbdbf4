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
    sample: np.ndarray            # states moved by one volt more on SUM1 when PH1 opens
    clock_hz: float
    vcm_v: float


def summing_node_f(parameters):
    """Every capacitor on SUM1 in PH2."""
    p = parameters
    return p.cin_f + p.cfb_f + p.cd_f + p.coff_f + p.ci1_f + p.cs1_f


def out1_node_f(parameters):
    """Every capacitor on OUT1 in PH1, while it floats."""
    p = parameters
    return p.ci1_f + p.cl1_f + p.out1_wire_f + p.cc_f


def share(parameters):
    """Part of OUT1's distance from VCM that it keeps in PH1, when CC joins it."""
    p = parameters
    return (p.ci1_f * (1 + 1 / p.ota1_gain) + p.cl1_f + p.out1_wire_f) / out1_node_f(p)


def transfer_time_constants(parameters):
    """Closed-loop settling of each integrator in PH2 as one pole: its OTA at feedback factor beta,
    then the switches. The network takes what PH2 leaves undone from the block run instead, since
    the transistors' settling overshoots; these time constants only shape OUT2 inside PH2."""
    p = parameters
    branches = (p.cin_f, p.cfb_f, p.cd_f, p.coff_f)
    beta1 = p.ci1_f / summing_node_f(p)
    beta2 = p.ci2_f / (p.ci2_f + p.cc_f)
    ota1 = 1 / (2 * math.pi * p.ota1_ugf_hz * beta1)
    ota2 = 1 / (2 * math.pi * p.ota2_ugf_hz * beta2)
    switches1 = p.transfer_switch_ohm * (max(branches) + sum(branches))
    switches2 = 2 * p.transfer_switch_ohm * p.cc_f
    return ota1 + switches1, ota2 + switches2


def network(parameters, offsets=(0.0, 0.0)):
    """The biquad's cycle from PH1 to the end of PH2.

    offsets: input offsets (o1, o2) of OTA1 and OTA2 in volts, each taken at the non-inverting input,
    so that an OTA's output is A (VCM + o - SUM).
    """
    p = parameters
    offset1, offset2 = offsets
    # PART OF EACH MOVE THAT PH2 LEAVES UNDONE, from the block run (negative where the output overshoots)
    left1, left2 = p.ph2_left1, p.ph2_left2
    csum = summing_node_f(p)

    # OUT1 IN PH1
    # v = share y1 + shift + couple s, where s is any more on SUM1 than OTA1 in unity gain leaves
    kept = np.array([share(p), 0.0])
    shift = -p.ci1_f * offset1 / ((1 + p.ota1_gain) * out1_node_f(p))
    couple = p.ci1_f / out1_node_f(p)

    # SECOND INTEGRATOR
    # (CI2 + (CC + CI2)/A2) y2' = CC v + CI2 (1 + 1/A2) y2 + CC o2
    # What PH2 leaves undone on OUT2 is on OUT2 when CFB takes its charge. Of CI2's charge it moves
    # only the part that SUM2, not yet back at its rest, strands on CC: CC over all of SUM2's node.
    def second(left):
        noise = (1 - left) / gain2
        from_v = p.cc_f * noise
        row = from_v * kept + np.array([0.0, (1 - left) * p.ci2_f * (1 + 1 / p.ota2_gain) / gain2 + left])
        return noise, from_v, row, from_v * shift + p.cc_f * offset2 * noise, from_v * couple

    gain2 = p.ci2_f + (p.cc_f + p.ci2_f) / p.ota2_gain
    stranded = p.cc_f / (p.ci2_f + p.cc_f + p.sum2_f)
    noise2, _, row2, constant2, sample2 = second(stranded * left2)
    seen_noise2, _, seen2, seen_constant2, seen_sample2 = second(left2)

    # FIRST INTEGRATOR
    # (CI1 + CD + Csum/A1) y1' = CI1 v + CIN d - CFB OUT2 + COFF VCM + Csum o1/(1 + A1) - Csum s
    # OUT1 starts PH2 from v, so the part left unsettled keeps v rather than y1.
    gain1 = p.ci1_f + p.cd_f + csum / p.ota1_gain
    noise1 = (1 - left1) / gain1
    from_v1 = p.ci1_f * noise1 + left1
    row1 = from_v1 * kept - p.cfb_f * noise1 * seen2
    input1 = p.cin_f * noise1
    constant1 = (from_v1 * shift - p.cfb_f * noise1 * seen_constant2
                 + noise1 * (p.coff_f * p.vcm_v + csum * offset1 / (1 + p.ota1_gain)))
    sample1 = from_v1 * couple - p.cfb_f * noise1 * seen_sample2 - csum * noise1

    return Network(
        matrix=np.array([row1, row2]),
        input=np.array([input1, 0.0]),
        constant=np.array([constant1, constant2]),
        noise=np.array([[noise1, -p.cfb_f * noise1 * seen_noise2], [0.0, noise2]]),
        sample=np.array([sample1, sample2]),
        clock_hz=p.clock_hz,
        vcm_v=p.vcm_v,
    )


def with_rc(net, parameters, decay, divider):
    """The biquad and the RC together, the state (y1, y2, VSET at the end of PH1), all about VCM.

    In PH1 VSET moves from its last value toward the OUT2 that CI2 holds, keeping decay of the
    distance. OTA2's output then sits under that OUT2 by divider times OUT2's distance from VSET,
    the dip, and the following PH2 leaves dip_left of it on OUT2 when CFB takes its charge. The dip
    moves OUT1 only: CI2's charge is untouched by it.
    """
    p = parameters
    noise1 = net.noise[0, 0]
    # y1' gains -CFB noise1 times the dip's remainder, -dip_left * dip, with
    # dip = divider * (y2 - VSET at the end of PH1) = divider * decay * (y2 - VSET before)
    dip_gain = p.cfb_f * noise1 * p.dip_left * divider * decay
    matrix = np.zeros((3, 3))
    matrix[:2, :2] = net.matrix
    matrix[0, 1:] += dip_gain * np.array([1.0, -1.0])
    matrix[2] = [0.0, 1 - decay, decay]
    return Network(
        matrix=matrix,
        input=np.append(net.input, 0.0),
        constant=np.append(net.constant, 0.0),
        noise=np.vstack([net.noise, np.zeros((1, 2))]),
        sample=np.append(net.sample, 0.0),
        clock_hz=net.clock_hz,
        vcm_v=net.vcm_v,
    )


def offset_gains(parameters):
    """VSET at DC per volt of input offset of OTA1 and of OTA2."""
    rest = dc_state(network(parameters), parameters.vcm_v)[1]
    return tuple(dc_state(network(parameters, offsets), parameters.vcm_v)[1] - rest
                 for offsets in ((1.0, 0.0), (0.0, 1.0)))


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
    return np.linalg.solve(np.eye(len(net.input)) - net.matrix, net.input * d + net.constant)


def dc_output(net, dac_v):
    """OUT2 at rest for a DAC node level."""
    return net.vcm_v + dc_state(net, dac_v)[1]


def run(net, dac_v, state=None, charges=None, samples=None):
    """States (y1, y2, and VSET where the network has the RC) after each PH2, for the DAC node sampled in each PH1.

    charges: optional (cycles, 2) noise charges into SUM1 and SUM2 in each cycle.
    samples: optional (cycles,) noise voltages on SUM1 as PH1 opens.
    """
    d = np.asarray(dac_v, dtype=float) - net.vcm_v
    x = dc_state(net, dac_v[0]) if state is None else np.asarray(state, dtype=float)
    drive = np.outer(d, net.input) + net.constant
    if charges is not None:
        drive = drive + np.asarray(charges) @ net.noise.T
    if samples is not None:
        drive = drive + np.outer(samples, net.sample)
    states = np.empty((d.size, len(net.input)))
    matrix = net.matrix
    for index in range(d.size):
        x = matrix @ x + drive[index]
        states[index] = x
    return states
