import numpy as np


def time_constant(parameters):
    return parameters.filter_ohm * (parameters.filter_f + parameters.load_f)


def response(time, source, tau, start):
    """VSET through the RC from OUT2 sampled on a fine grid, linear between samples."""
    time, source = np.asarray(time, dtype=float), np.asarray(source, dtype=float)
    output = np.empty_like(source)
    output[0] = start
    step = np.diff(time)
    decay = np.exp(-step / tau)
    # exact for a source that ramps linearly across each step
    ramp = np.diff(source) / step
    for index in range(1, time.size):
        before, slope = source[index - 1], ramp[index - 1]
        output[index] = (before + slope * (step[index - 1] - tau)
                         + (output[index - 1] - before + slope * tau) * decay[index - 1])
    return output


def sampled(levels, period, tau, start):
    """VSET once a cycle, just before each OUT2 update, for OUT2 held between updates."""
    decay = np.exp(-period / tau)
    output = np.empty(len(levels))
    value = start
    for index, level in enumerate(levels):
        output[index] = value
        value = level + (value - level) * decay
    return output
