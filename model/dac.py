import numpy as np


def sampling_time_constant(parameters):
    """rdac against the node and CIN, plus the sampling switch against CIN (Elmore)."""
    return (parameters.rdac_ohm * (parameters.dac_node_f + parameters.cin_f)
            + parameters.sample_switch_ohm * parameters.cin_f)


def sampled(parameters, levels):
    """DAC node at the end of each PH1, for settled levels (one a cycle) in volts.

    CIN comes back from VCM at the start of each PH1 and shares its charge with the node, which
    then settles to the new level through rdac until PH1 ends.
    """
    levels = np.asarray(levels, dtype=float)
    previous = np.concatenate((levels[:1], levels[:-1]))
    node, cin = parameters.dac_node_f, parameters.cin_f
    start = (node * previous + cin * parameters.vcm_v) / (node + cin)
    remaining = np.exp(-parameters.ph1_s / sampling_time_constant(parameters))
    return levels + (start - levels) * remaining
