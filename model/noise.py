import numpy as np
from scipy import constants

KELVIN = constants.zero_Celsius


def ktc_voltages(capacitance_f, temperature_c, count, rng):
    """Voltage left on a capacitor each time its switch opens: kT/C in variance."""
    if capacitance_f <= 0:
        raise ValueError("a sampling capacitor must be positive")
    sigma = np.sqrt(constants.k * (temperature_c + KELVIN) / capacitance_f)
    return sigma * rng.standard_normal(count)


def switched_charges(parameters, cycles, rng):
    """Noise charges into SUM1 and SUM2 in each cycle, from every switched branch in both phases.

    Each branch is sampled twice a cycle (open at the end of PH1 and of PH2), and each sample
    leaves C times its kT/C voltage on the summing node that the branch transfers into.
    """
    p = parameters
    into_sum1 = np.zeros(cycles)
    for capacitance in (p.cin_f, p.cfb_f, p.cd_f, p.coff_f):
        for _phase in range(2):
            into_sum1 += capacitance * ktc_voltages(capacitance, p.temperature_c, cycles, rng)
    into_sum2 = np.zeros(cycles)
    for _phase in range(2):
        into_sum2 += p.cc_f * ktc_voltages(p.cc_f, p.temperature_c, cycles, rng)
    return np.column_stack((into_sum1, into_sum2))


def ota1_samples(parameters, cycles, rng):
    """OTA1's broadband noise on SUM1 as PH1 opens, in volts, one sample a cycle.

    OTA1 is in unity gain through PH1, so its noise is sampled with every branch on SUM1 and
    moves the floating OUT1 through CI1. The network's sample vector carries both into the states.
    """
    return parameters.ota1_sampled_noise_v * rng.standard_normal(cycles)
