import math

import numpy as np

from measure import waves
from model import biquad, dac, dwa, modulator, noise, spectrum, units, vset_filter

BAND = 0.005                  # settling band, a share of the step
INITIAL_WINDOW = 1e-6         # before the step
FINAL_WINDOW = 2e-6           # at the end of the run
CLOCK_RISE = 250e-9           # first CLK rise; CLK falls on every multiple of the period


def network(parameters, offsets=(0.0, 0.0)):
    """The biquad with the RC that it drives in PH1, the state (y1, y2, VSET)."""
    p = parameters
    decay = np.exp(-p.ph1_s / vset_filter.time_constant(p))
    divider = p.ota2_hold_ohm / (p.filter_ohm + p.ota2_hold_ohm)
    return biquad.with_rc(biquad.network(p, offsets), p, decay, divider)


def step(parameters, step_s, stop_s, before_a, after_a, grid_s=2e-9):
    """VSET for a bench current into rdac that steps at a falling CLK edge, from rest.

    OUT2 moves in each PH2 with the second integrator's settling and holds in PH1.
    """
    p = parameters
    period = 1 / p.clock_hz
    cycles = int(math.floor((stop_s - CLOCK_RISE) / period)) + 1
    falls = np.arange(cycles) * period
    currents = np.where(falls >= step_s - 1e-3 * period, after_a, before_a)
    node = currents * p.rdac_ohm

    net = network(p)
    states = biquad.run(net, dac.sampled(p, node), state=biquad.dc_state(net, node[0]))
    rest = biquad.dc_output(net, node[0])
    out2 = p.vcm_v + states[:, 1]
    updates = falls + CLOCK_RISE + p.ph2_delay_s

    time = np.arange(0, stop_s + grid_s / 2, grid_s)
    latest = np.searchsorted(updates, time, side="right") - 1
    previous = np.concatenate(([rest], out2))
    target = np.where(latest >= 0, out2[np.maximum(latest, 0)], rest)
    origin = previous[np.maximum(latest, 0)]
    since = np.maximum(time - updates[np.maximum(latest, 0)], 0)
    tau2 = biquad.transfer_time_constants(p)[1]
    source = np.where(latest >= 0, target + (origin - target) * np.exp(-since / tau2), rest)
    return time, vset_filter.response(time, source, vset_filter.time_constant(p), rest, ph1_steps(p, time))


def ph1_steps(parameters, time):
    """Grid steps that start while PH1 is high, which is taken as centred in CLK's low half."""
    period = 1 / parameters.clock_hz
    since_rise = (np.asarray(time[:-1]) - CLOCK_RISE) % period
    start = period / 2 + (period / 2 - parameters.ph1_s) / 2
    return (since_rise >= start) & (since_rise < start + parameters.ph1_s)


def settling(time, vset, step_s):
    """Settling time to BAND of the step, the levels taken as means before the step and at the end."""
    initial = waves.mean(time, vset, step_s - INITIAL_WINDOW, step_s)
    final = waves.mean(time, vset, time[-1] - FINAL_WINDOW, time[-1])
    return waves.settling_time(time, vset, step_s, initial, final, BAND), initial, final


def sine_levels(tone_bin, count, lead, level_db):
    """A sine in levels about mid-scale, level_db under a full-scale (0 to 8) swing."""
    amplitude = dwa.TOP_LEVEL / 2 * 10 ** (level_db / 20)
    index = np.arange(lead + count)
    return dwa.TOP_LEVEL / 2 + amplitude * np.sin(2 * np.pi * tone_bin * index / count)


def vset_samples(parameters, levels, rng, with_noise=True):
    """VSET once a cycle for an input in levels: modulator, DWA, units, DAC node, biquad, RC."""
    p = parameters
    codes = modulator.second_order(levels)
    node = units.dac_voltage(p, dwa.selections(codes))
    net = network(p)
    charges = noise.switched_charges(p, len(codes), rng) if with_noise else None
    samples = noise.ota1_samples(p, len(codes), rng) if with_noise else None
    states = biquad.run(net, dac.sampled(p, node), charges=charges, samples=samples)
    # VSET just before each OUT2 update, that is at the end of each PH1
    return p.vcm_v + states[:, 2]


def sndr(parameters, rng, level_db=-6.0, tone_hz=3e3, count=2 ** 16, lead=4096, band_hz=10e3):
    tone_bin = spectrum.coherent_bin(tone_hz, parameters.clock_hz, count)
    samples = vset_samples(parameters, sine_levels(tone_bin, count, lead, level_db), rng)
    return spectrum.in_band_sndr(samples[lead:], parameters.clock_hz, tone_bin, band_hz)
