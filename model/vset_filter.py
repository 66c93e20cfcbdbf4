import numpy as np


def time_constant(parameters):
    """The RC in PH1: its resistor and switch, and OTA2's output resistance as it holds OUT2."""
    return (parameters.filter_ohm + parameters.ota2_hold_ohm) * (parameters.filter_f + parameters.load_f)


def response(time, source, tau, start, joined=None):
    """VSET through the RC from OUT2 sampled on a fine grid, linear between samples.

    joined marks the grid steps in which the PH1 switch joins the RC to OUT2; in the others
    VSET holds.
    """
    time, source = np.asarray(time, dtype=float), np.asarray(source, dtype=float)
    joined = np.ones(time.size - 1, dtype=bool) if joined is None else np.asarray(joined, dtype=bool)
    output = np.empty_like(source)
    output[0] = start
    step = np.diff(time)
    decay = np.exp(-step / tau)
    # exact for a source that ramps linearly across each step
    ramp = np.diff(source) / step
    for index in range(1, time.size):
        if not joined[index - 1]:
            output[index] = output[index - 1]
            continue
        before, slope = source[index - 1], ramp[index - 1]
        output[index] = (before + slope * (step[index - 1] - tau)
                         + (output[index - 1] - before + slope * tau) * decay[index - 1])
    return output


def sampled(levels, joined_s, tau, start):
    """VSET once a cycle, just before each OUT2 update, for OUT2 held between updates.

    The RC sees OUT2 for joined_s in each cycle, while PH1 is high, and holds for the rest.
    """
    decay = np.exp(-joined_s / tau)
    output = np.empty(len(levels))
    value = start
    for index, level in enumerate(levels):
        output[index] = value
        value = level + (value - level) * decay
    return output
