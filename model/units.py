import numpy as np


def output_conductance(alone_currents, alone_voltages, all_on_current, all_on_voltage):
    """One conductance g for every unit, from I_k(V) = I_k - g (V - V_k) and the all-on point."""
    alone_currents = np.asarray(alone_currents, dtype=float)
    alone_voltages = np.asarray(alone_voltages, dtype=float)
    lift = np.sum(all_on_voltage - alone_voltages)
    if lift <= 0:
        raise ValueError("the DAC node with every unit on is not above its single-unit levels")
    return float((alone_currents.sum() - all_on_current) / lift)


def errors(parameters):
    """Each unit's current against the mean, as a fraction."""
    currents = np.asarray(parameters.unit_currents_a)
    return currents / currents.mean() - 1


def dac_voltage(parameters, selections):
    """Settled DAC node for each row of unit selections, with the units' output conductance.

    V = R * sum_on (I_k - g (V - V_k)), solved for V.
    """
    selections = np.asarray(selections, dtype=float)
    currents = np.asarray(parameters.unit_currents_a)
    voltages = np.asarray(parameters.unit_voltages_v)
    conductance, resistance = parameters.unit_conductance_s, parameters.rdac_ohm
    drive = selections @ (currents + conductance * voltages)
    count = selections.sum(axis=-1)
    return resistance * drive / (1 + count * conductance * resistance)
