import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import constants
from scipy.linalg import solve_discrete_lyapunov

from model import bench, biquad, chain, dac, decks, dwa, modulator, noise, params, spectrum, spice, units, vset_filter
from model.params import ParameterError
from model.spice import SpiceError
from scripts import model_records, precharge

UM2 = 1.5e-15                 # about the cap_cmim density, F/um^2; only ratios matter here


def typical(**changes):
    values = dict(
        temperature_c=27.0, vcm_v=0.6, clock_hz=2e6, ph1_s=240e-9, ph2_s=240e-9, ph2_delay_s=20e-9,
        unit_currents_a=[10e-6] * 8, unit_voltages_v=[0.05] * 8, unit_conductance_s=0.0,
        rdac_ohm=5e3, dac_node_f=100e-15, sample_switch_ohm=3e3,
        cin_f=11.5 ** 2 * UM2, cfb_f=11.5 ** 2 * UM2, cd_f=13.72 ** 2 * UM2, coff_f=8.12 ** 2 * UM2,
        ci1_f=21.7 ** 2 * UM2, cc_f=11.5 ** 2 * UM2, ci2_f=17.65 ** 2 * UM2, cl1_f=1e-12, cl2_f=2e-12, cs1_f=0.5e-12,
        out1_wire_f=20e-15, transfer_switch_ohm=10.0, ph2_left1=0.0, ph2_left2=0.0, dip_left=0.0, sum2_f=1e-12, ota1_gain=1e8, ota1_ugf_hz=1e10, ota2_gain=1e8,
        ota2_ugf_hz=1e10, ota1_sampled_noise_v=150e-6, ota2_hold_ohm=12e3, filter_ohm=50e3, filter_f=7.5e-12, load_f=2e-12)
    values.update(changes)
    return values


# DWA

def test_dwa_rotates_the_window_by_the_level():
    rows = dwa.selections([3, 3, 3, 8, 0, 1])
    on = [list(np.flatnonzero(row)) for row in rows]
    assert on == [[0, 1, 2], [3, 4, 5], [0, 6, 7], list(range(8)), [], [1]]


# BIQUAD

def out1_share(p):
    kept = p.ci1_f + p.cl1_f + p.out1_wire_f
    return kept / (kept + p.cc_f)


def test_out1_keeps_its_share_when_cc_joins_it():
    p = params.load(typical())
    assert biquad.share(p) == pytest.approx(out1_share(p), rel=1e-7)
    assert biquad.share(p) == pytest.approx(0.896, abs=0.002)
    finite = params.load(typical(ota1_gain=100.0))
    assert biquad.share(finite) - biquad.share(p) == pytest.approx(p.ci1_f / 100 / biquad.out1_node_f(p), rel=1e-5)


@pytest.mark.parametrize("dac_v", [0.0, 0.4])
@pytest.mark.parametrize("coff", [8.12 ** 2 * UM2, 4 ** 2 * UM2])
@pytest.mark.parametrize("cl1", [0.2e-12, 3e-12])
def test_biquad_rests_at_the_dac_node_plus_the_offset(dac_v, coff, cl1):
    parameters = params.load(typical(coff_f=coff, cl1_f=cl1))
    net = biquad.network(parameters)
    expected = dac_v + coff / parameters.cfb_f * parameters.vcm_v
    assert biquad.dc_output(net, dac_v) == pytest.approx(expected, abs=1e-6)
    assert biquad.dc_state(net, dac_v)[0] == pytest.approx(0, abs=1e-6)


def test_biquad_poles_follow_the_capacitor_ratios():
    p = params.load(typical())
    kept = out1_share(p)
    ratio = p.cc_f / p.ci2_f
    loss = p.ci1_f + p.cd_f
    trace = kept * (p.ci1_f - p.cfb_f * ratio) / loss + 1
    determinant = kept * p.ci1_f / loss
    expected = np.roots([1, -trace, determinant])
    found = biquad.poles(biquad.network(p))
    assert sorted(found, key=lambda z: z.imag) == pytest.approx(sorted(expected, key=lambda z: z.imag), abs=1e-6)
    assert expected[0].real == pytest.approx(0.782, abs=0.005)
    assert abs(expected[0].imag) == pytest.approx(0.170, abs=0.005)
    f0, q = biquad.f0_and_q(biquad.network(p))
    assert 1e-3 * f0 == pytest.approx(98, abs=1)
    assert q == pytest.approx(0.69, abs=0.01)


def test_smaller_damping_raises_q():
    nominal = biquad.f0_and_q(biquad.network(params.load(typical())))[1]
    small = biquad.f0_and_q(biquad.network(params.load(typical(cd_f=10.38 ** 2 * UM2))))[1]
    assert small > 0.95 > 0.75 > nominal


def test_without_the_share_q_would_fall():
    # CD was cut from 400 fF to 285 fF for the share; the old CD with it gives a low Q
    old = biquad.f0_and_q(biquad.network(params.load(typical(cd_f=16.28 ** 2 * UM2))))[1]
    assert old < 0.6


def test_finite_gain_leaves_a_small_error_on_the_rest_level():
    ideal = biquad.dc_output(biquad.network(params.load(typical())), 0.4)
    finite = biquad.dc_output(biquad.network(params.load(typical(ota1_gain=1e3, ota2_gain=1e3))), 0.4)
    assert 1e-5 < abs(finite - ideal) < 1e-2


def test_offset_gains_to_vset():
    p = params.load(typical())
    kept = out1_share(p)
    ota1, ota2 = biquad.offset_gains(p)
    assert ota2 == pytest.approx((p.cd_f + p.ci1_f * (1 - kept)) / (kept * p.cfb_f), rel=1e-5)
    assert ota2 == pytest.approx(2.0, abs=0.05)
    assert abs(ota1) < 1e-6


def test_cds_leaves_ota1_offset_divided_by_its_gain():
    gain = 1e3
    p = params.load(typical(ota1_gain=gain))
    csum, node = biquad.summing_node_f(p), biquad.out1_node_f(p)
    kept = biquad.share(p)
    gain1 = p.ci1_f + p.cd_f + csum / gain
    expected = (csum - gain1 * p.ci1_f / (node * kept)) / ((1 + gain) * p.cfb_f)
    ota1, _ = biquad.offset_gains(p)
    assert ota1 == pytest.approx(expected, rel=1e-4)
    assert 1e-3 < ota1 < 1e-2 < 1 < csum / p.cfb_f


def test_offsets_move_the_rest_level_by_their_gains():
    p = params.load(typical(ota1_gain=1e3, ota2_gain=1e3))
    offsets = (2e-3, -3e-3)
    rest = biquad.dc_output(biquad.network(p), 0.2)
    moved = biquad.dc_output(biquad.network(p, offsets), 0.2)
    gains = biquad.offset_gains(p)
    assert moved - rest == pytest.approx(gains[0] * offsets[0] + gains[1] * offsets[1], rel=1e-6)
    assert moved - rest == pytest.approx(-6e-3, rel=0.05)


def test_out1_starts_ph2_from_its_shared_level():
    # with nothing done in PH2, OUT1 stays where CC left it in PH1
    p = dataclasses.replace(params.load(typical()), ph2_left1=1.0)
    net = biquad.network(p)
    assert net.matrix[0, 0] == pytest.approx(out1_share(p), rel=1e-5)
    assert net.input[0] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("left", [0.3, -0.05])
def test_out2_left_undone_reaches_cfb_in_full_and_ci2_by_the_stranded_share(left):
    p = params.load(typical(ph2_left2=left))
    quick = biquad.network(params.load(typical()))
    net = biquad.network(p)
    stranded = p.cc_f / (p.ci2_f + p.cc_f + p.sum2_f)
    assert net.matrix[1, 0] / quick.matrix[1, 0] == pytest.approx(1 - stranded * left, rel=1e-9)
    # y1 takes -CFB/(CI1 + CD) of what OUT2 shows, which lacks left of CC's move
    gain1 = p.ci1_f + p.cd_f + biquad.summing_node_f(p) / p.ota1_gain
    cc_move = p.cc_f * biquad.share(p) / (p.ci2_f + (p.cc_f + p.ci2_f) / p.ota2_gain)
    assert net.matrix[0, 0] - quick.matrix[0, 0] == pytest.approx(p.cfb_f / gain1 * cc_move * left, rel=1e-9)


def test_out1_left_undone_keeps_its_ph1_level():
    p = params.load(typical(ph2_left1=0.2))
    quick = params.load(typical())
    # the y1 row for a level step: input moves by (1 - left)
    assert biquad.network(p).input[0] == pytest.approx(0.8 * biquad.network(quick).input[0], rel=1e-12)


def test_the_rc_joins_the_state_and_the_dip_reaches_out1():
    p = params.load(typical(dip_left=-0.1))
    net = biquad.network(p)
    joined = biquad.with_rc(net, p, decay=0.6, divider=0.2)
    assert joined.matrix.shape == (3, 3)
    assert joined.matrix[1] == pytest.approx(np.append(net.matrix[1], 0.0))
    assert joined.matrix[2] == pytest.approx([0.0, 0.4, 0.6])
    gain1 = p.ci1_f + p.cd_f + biquad.summing_node_f(p) / p.ota1_gain
    step = p.cfb_f / gain1 * -0.1 * 0.2 * 0.6
    assert joined.matrix[0] == pytest.approx(net.matrix[0].tolist() + [0.0] + np.array([0.0, step, -step]), rel=1e-12)
    rest = biquad.dc_state(joined, 0.3)
    assert rest[2] == pytest.approx(rest[1], rel=1e-12)
    assert rest[:2] == pytest.approx(biquad.dc_state(net, 0.3), rel=1e-9)


def test_the_chain_decays_vset_over_ph1_through_the_rc_and_ota2():
    p = params.load(typical(dip_left=-0.1))
    joined = chain.network(p)
    tau = (p.filter_ohm + p.ota2_hold_ohm) * (p.filter_f + p.load_f)
    assert joined.matrix[2, 2] == pytest.approx(math.exp(-p.ph1_s / tau), rel=1e-12)


# DAC NODE

def test_units_share_the_output_conductance():
    currents, voltages = [10e-6] * 8, [0.05] * 8
    conductance = 1e-9
    all_on = (sum(currents) + conductance * sum(voltages)) * 5e3 / (1 + 8 * conductance * 5e3)
    current = all_on / 5e3
    assert units.output_conductance(currents, voltages, current, all_on) == pytest.approx(conductance, rel=1e-6)
    p = params.load(typical(unit_conductance_s=conductance))
    assert units.dac_voltage(p, np.ones((1, 8)))[0] == pytest.approx(all_on, rel=1e-9)


def test_dac_node_keeps_what_cin_brings_from_vcm():
    p = dataclasses.replace(params.load(typical()), ph1_s=2e-9)
    tau = dac.sampling_time_constant(p)
    level = 0.4
    start = (p.dac_node_f * level + p.cin_f * p.vcm_v) / (p.dac_node_f + p.cin_f)
    sampled = dac.sampled(p, [level, level])
    assert sampled[1] - level == pytest.approx((start - level) * math.exp(-2e-9 / tau), rel=1e-9)
    assert sampled[1] > level


# NOISE

def test_ktc_samples_have_the_power_of_kt_over_c():
    capacitance, temperature = 200e-15, 27.0
    samples = noise.ktc_voltages(capacitance, temperature, 200000, np.random.default_rng(5))
    expected = constants.k * (temperature + constants.zero_Celsius) / capacitance
    assert np.var(samples) == pytest.approx(expected, rel=0.02)


def test_switched_charges_sum_every_branch_twice():
    p = params.load(typical())
    charges = noise.switched_charges(p, 100000, np.random.default_rng(7))
    kt = constants.k * (p.temperature_c + constants.zero_Celsius)
    assert np.var(charges[:, 0]) == pytest.approx(2 * kt * (p.cin_f + p.cfb_f + p.cd_f + p.coff_f), rel=0.03)
    assert np.var(charges[:, 1]) == pytest.approx(2 * kt * p.cc_f, rel=0.03)


def test_ph1_sample_on_sum1_leaves_its_charge():
    p = params.load(typical())
    net = biquad.network(p)
    node = p.ci1_f + p.cl1_f + p.out1_wire_f + p.cc_f
    csum = p.cin_f + p.cfb_f + p.cd_f + p.coff_f + p.ci1_f
    gain1, gain2 = p.ci1_f + p.cd_f, p.ci2_f
    into_sum1 = gain1 * net.sample[0] + p.cfb_f * net.sample[1]
    assert into_sum1 == pytest.approx(-(csum - p.ci1_f ** 2 / node), rel=1e-5)
    assert into_sum1 == pytest.approx(-1.224e-12, rel=0.005)
    assert gain2 * net.sample[1] == pytest.approx(p.cc_f * p.ci1_f / node, rel=1e-5)


def test_ota1_samples_have_their_rms():
    p = params.load(typical(ota1_sampled_noise_v=200e-6))
    samples = noise.ota1_samples(p, 200000, np.random.default_rng(11))
    assert np.std(samples) == pytest.approx(200e-6, rel=0.01)
    silent = dataclasses.replace(p, ota1_sampled_noise_v=0.0)
    assert not noise.ota1_samples(silent, 1000, np.random.default_rng(11)).any()


def test_ph1_samples_reach_out2_with_the_variance_of_the_loop():
    p = params.load(typical(ota1_sampled_noise_v=200e-6))
    net = biquad.network(p)
    cycles = 200000
    samples = noise.ota1_samples(p, cycles, np.random.default_rng(13))
    states = biquad.run(net, np.full(cycles, p.vcm_v), state=np.zeros(2), samples=samples)
    covariance = solve_discrete_lyapunov(net.matrix, np.outer(net.sample, net.sample) * 200e-6 ** 2)
    assert np.var(states[1000:, 1]) == pytest.approx(covariance[1, 1], rel=0.05)
    assert np.var(states[1000:, 0]) == pytest.approx(covariance[0, 0], rel=0.05)


# VSET FILTER AND STEP

@pytest.mark.parametrize("low, high", [(0.3, 0.7), (0.7, 0.3)])
def test_first_order_step_settles_in_tau_log_200(low, high):
    tau, step = 0.5e-6, 2e-6
    time = np.arange(0, 8e-6, 2e-9)
    source = np.where(time < step, low, high)
    vset = vset_filter.response(time, source, tau, low)
    settle, initial, final = chain.settling(time, vset, step)
    assert settle == pytest.approx(tau * math.log(200), rel=0.005)
    assert (initial, final) == pytest.approx((low, high), abs=1e-4)


def test_filter_follows_a_ramp_exactly():
    tau = 0.5e-6
    time = np.linspace(0, 5e-6, 51)
    vset = vset_filter.response(time, 1e5 * time, tau, 0.0)
    expected = 1e5 * (time - tau * (1 - np.exp(-time / tau)))
    assert vset == pytest.approx(expected, abs=1e-9)


def test_filter_holds_outside_the_joined_steps():
    tau = 0.5e-6
    time = np.linspace(0, 4e-6, 5)
    joined = [True, False, True, False]
    vset = vset_filter.response(time, np.ones(5), tau, 0.0, joined)
    after_one = 1 - math.exp(-1e-6 / tau)
    assert vset == pytest.approx([0, after_one, after_one, 1 - (1 - after_one) ** 2, 1 - (1 - after_one) ** 2])


def test_sampled_filter_decays_over_the_joined_time_only():
    tau = 0.5e-6
    vset = vset_filter.sampled([1.0, 1.0, 1.0], 0.25e-6, tau, 0.0)
    remaining = math.exp(-0.25e-6 / tau)
    assert vset == pytest.approx([0.0, 1 - remaining, 1 - remaining ** 2])


def test_the_rc_counts_ota2_holding_out2_in_series():
    p = params.load(typical())
    assert vset_filter.time_constant(p) == pytest.approx((50e3 + 12e3) * 9.5e-12, rel=1e-12)
    stiff = params.load(typical(ota2_hold_ohm=10.0))
    assert vset_filter.time_constant(p) - vset_filter.time_constant(stiff) == pytest.approx(11990 * 9.5e-12, rel=1e-9)


@pytest.mark.parametrize("ohm", [20e3, 80e3])
def test_the_window_resistance_comes_back_from_an_rc_approach(ohm):
    capacitance, window = 10e-12, 230e-9
    found = {"window_out2_v": 0.75, "window_start_v": 0.65,
             "window_end_v": 0.75 - 0.1 * math.exp(-window / (ohm * capacitance))}
    assert decks.window_ohm(found, window, capacitance) == pytest.approx(ohm, rel=1e-9)


@pytest.mark.parametrize("end", [0.64, 0.75, 0.76])
def test_a_window_where_vset_does_not_approach_out2_fails(end):
    found = {"window_out2_v": 0.75, "window_start_v": 0.65, "window_end_v": end}
    with pytest.raises(SpiceError):
        decks.window_ohm(found, 230e-9, 10e-12)


@pytest.mark.parametrize("extra", [0.5e-12, 2e-12])
def test_sum2_capacitance_comes_back_from_the_two_dips(extra):
    ci2 = 0.5e-12
    found = {"window_out2_v": 0.75, "dip_out2_v": 0.73, "window_sum2_v": 0.6,
             "dip_sum2_v": 0.6 - 0.02 * ci2 / (ci2 + extra)}
    assert decks.sum2_capacitance(found, ci2) == pytest.approx(extra, rel=1e-9)


@pytest.mark.parametrize("dips", [(0.75, 0.6), (0.73, 0.61), (0.73, 0.57)])
def test_dips_that_do_not_go_together_fail(dips):
    found = {"window_out2_v": 0.75, "dip_out2_v": dips[0], "window_sum2_v": 0.6, "dip_sum2_v": dips[1]}
    with pytest.raises(SpiceError):
        decks.sum2_capacitance(found, 0.5e-12)


def settling_run(left1, left2, dip):
    return {"start1_v": 0.70, "final1_v": 0.75, "end1_v": 0.75 + left1 * -0.05,
            "start2_v": 0.30, "final2_v": 0.34, "end2_v": 0.34 + left2 * -0.04,
            "dip_a_v": 0.3035, "dip_b_v": 0.2835, "end_a_v": 0.3020, "end_b_v": 0.3020 + dip * -0.02}


@pytest.mark.parametrize("parts", [(0.02, -0.03, -0.07), (-0.013, 0.05, 0.1)])
def test_what_ph2_leaves_undone_is_read_with_its_sign(parts):
    found = decks.left_undone(settling_run(*parts))
    assert [found["ph2_left1"], found["ph2_left2"], found["dip_left"]] == pytest.approx(list(parts), abs=1e-12)


def test_a_settling_run_where_nothing_moved_fails():
    run = settling_run(0.0, 0.0, 0.0)
    run["dip_b_v"] = run["dip_a_v"]
    with pytest.raises(SpiceError):
        decks.left_undone(run)
    with pytest.raises(KeyError):
        decks.left_undone({key: value for key, value in settling_run(0, 0, 0).items() if key != "end2_v"})


def test_ph1_steps_fill_ph1_inside_the_low_half_of_clk():
    p = params.load(typical())
    period = 1 / p.clock_hz
    time = np.arange(0, 20 * period + 1e-12, 1e-9)
    joined = chain.ph1_steps(p, time)
    assert joined.mean() == pytest.approx(p.ph1_s / period, abs=2e-3)
    since_rise = (time[:-1][joined] - chain.CLOCK_RISE) % period
    assert since_rise.min() >= period / 2 and since_rise.max() < period


def test_model_step_reaches_level_8_above_the_offset():
    p = params.load(typical())
    time, vset = chain.step(p, 2.5e-6, 30e-6, 0.0, 80e-6)
    settle, initial, final = chain.settling(time, vset, 2.5e-6)
    offset = p.coff_f / p.cfb_f * p.vcm_v
    assert initial == pytest.approx(offset, abs=1e-4)
    assert final == pytest.approx(0.4 + offset, abs=1e-3)
    assert 10e-6 < settle < 14e-6


# MODULATOR AND SNDR

def test_modulator_mean_follows_a_constant_input():
    codes = modulator.second_order(np.full(4000, 4.3))
    assert codes.min() >= 0 and codes.max() <= 8
    assert codes[100:].mean() == pytest.approx(4.3, abs=2e-3)
    assert set(modulator.second_order(np.full(50, 9.0))) == {8}


def test_sndr_of_a_sine_in_known_white_noise():
    count, sample_hz, band_hz = 2 ** 18, 2e6, 10e3
    tone_bin = spectrum.coherent_bin(3e3, sample_hz, count)
    amplitude, sigma = 0.1, 1e-3
    index = np.arange(count)
    record = amplitude * np.sin(2 * np.pi * tone_bin * index / count) + np.random.default_rng(3).normal(0, sigma, count)
    noise_bins = int(band_hz * count / sample_hz) - spectrum.DC_BINS - (2 * spectrum.TONE_BINS + 1)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * noise_bins / (count / 2)))
    assert spectrum.in_band_sndr(record, sample_hz, tone_bin, band_hz) == pytest.approx(expected, abs=0.3)


def test_sndr_refuses_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        spectrum.in_band_sndr(np.ones(4096), 2e6, 100, 10e3)


# PARAMETERS

def test_parameters_load_and_round_trip(tmp_path):
    loaded = params.load(typical())
    params.save(loaded, tmp_path / "parameters.json")
    assert params.load_file(tmp_path / "parameters.json") == loaded


@pytest.mark.parametrize("change", [
    {"cd_f": None}, {"cd_f": "4e-13"}, {"cd_f": float("nan")}, {"cd_f": 4e-9}, {"ota1_gain": True},
    {"unit_currents_a": [10e-6] * 7}, {"extra_f": 1e-12}, {"out1_wire_f": None}, {"out1_wire_f": "20f"},
    {"out1_wire_f": 20e-12}, {"ota1_sampled_noise_v": None}, {"ota1_sampled_noise_v": 0.15},
    {"ota1_sampled_noise_v": float("inf")}])
def test_a_bad_parameter_fails(change):
    values = typical(**change)
    for name, value in change.items():
        if value is None:
            del values[name]
    with pytest.raises(ParameterError):
        params.load(values)


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(typical())[:-20])
    with pytest.raises(ParameterError):
        params.load_file(path)
    path.write_text(json.dumps(typical(rdac_ohm=float("nan"))))
    with pytest.raises(ParameterError):
        params.load_file(path)


# NGSPICE OUTPUT AND NETLIST

def test_printed_values_are_read_and_garbled_ones_fail():
    assert spice.printed("ota1_gain = 7.2e+04\n", ["ota1_gain"]) == {"ota1_gain": 7.2e4}
    for text in ("ota1_gain = 7.2.4\n", "ota1_gain = nan\n", "ota2_gain = 1\n", "ota1_gain = \n"):
        with pytest.raises(SpiceError):
            spice.printed(text, ["ota1_gain"])


def test_a_failed_run_is_found_in_its_log(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")

    class Done:
        def wait(self):
            return 0

    with pytest.raises(SpiceError):
        spice.finish(tmp_path, "run", Done())


NETLIST = """* cells
.subckt sc_network DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD VSS
XMNIN TIN PH1 DAC VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XCIN B1 TIN cap_cmim w=11.5e-6
+ l=11.5e-6 m=1
XMNB1U B1 PH1E SUM1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPB1U SUM1 PH1EB B1 VDDD sg13_lv_pmos w=1.3u l=0.3u ng=1 m=1
XMNB1S B1 PH2E SUM1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPB1S SUM1 PH2EB B1 VDDD sg13_lv_pmos w=1.3u l=0.3u ng=1 m=1
XMNUG OA1 PH1E SUM1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMPUG SUM1 PH1EB OA1 VDDD sg13_lv_pmos w=2.6u l=0.3u ng=1 m=1
XMNO1 OA1 PH2E OUT1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMPO1 OUT1 PH2EB OA1 VDDD sg13_lv_pmos w=2.6u l=0.3u ng=1 m=1
XMNUGD SUM1 PH1EB SUM1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMNOS OUT2 PH1 OUT2S VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMPOS OUT2 PH1B OUT2S VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1
.ends sc_network
"""


def test_netlist_devices_and_switch_groups():
    devices = spice.devices(NETLIST, "sc_network")
    assert devices[1] == ("XCIN", ["B1", "TIN"], "cap_cmim", "w=11.5e-6 l=11.5e-6 m=1")
    groups = decks.switch_groups(devices)
    assert sorted(groups) == [("B1", "SUM1", "PH1E"), ("B1", "SUM1", "PH2E"), ("OA1", "OUT1", "PH2E"),
                              ("OA1", "SUM1", "PH1E"), ("OUT2S", "OUT2", "PH1"), ("TIN", "DAC", "PH1")]
    assert [device[0] for device in groups[("OUT2S", "OUT2", "PH1")]] == ["XMNOS", "XMPOS"]
    assert bench.filter_switch(groups) == ("OUT2S", "OUT2", "PH1")
    assert [device[0] for device in groups[("OA1", "OUT1", "PH2E")]] == ["XMNO1", "XMPO1"]
    assert "XMNUGD" not in [device[0] for members in groups.values() for device in members]
    assert decks.switch_name("OA1", "SUM1", "PH1E") == "ron_oa1_sum1_ph1e"
    with pytest.raises(SpiceError):
        spice.devices(NETLIST, "vset_filter")


def test_a_switch_that_joins_no_port_fails():
    stray = NETLIST.replace("XMNIN TIN PH1 DAC", "XMNIN TIN PH1 B1")
    with pytest.raises(SpiceError):
        decks.switch_groups(spice.devices(stray, "sc_network"))


def test_the_network_lines_of_the_decks_take_every_port_in_order():
    header = NETLIST.splitlines()[1].split()
    assert list(decks.NETWORK_PORTS) == header[2:]
    found = 0
    for path in sorted(decks.DECKS.glob("*.sp")):
        for line in path.read_text().splitlines():
            if line.startswith("Xnetwork "):
                assert line.split() == ["Xnetwork", *header[2:-1], "0", "sc_network"], path.name
                found += 1
    assert found == 4


def test_the_filter_switch_must_be_there_once():
    groups = decks.switch_groups(spice.devices(NETLIST, "sc_network"))
    without = {group: devices for group, devices in groups.items() if group[0] != "OUT2S"}
    with pytest.raises(SpiceError):
        bench.filter_switch(without)
    with pytest.raises(SpiceError):
        bench.filter_switch({**groups, ("OUT2S", "OUT2", "PH2"): []})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_transfer_switch_is_the_highest(order):
    groups = {("TIN", "DAC", "PH1"): [], ("B1", "SUM1", "PH2E"): [], ("OA1", "OUT1", "PH2E"): []}
    found = {"ron_tin_dac_ph1": 3e3,
             **dict(list({"ron_b1_sum1_ph2e": 5e3, "ron_oa1_out1_ph2e": 9e3}.items())[::order])}
    assert bench.switch_resistances(groups, found) == (3e3, 9e3)


BIQUAD_WIRE = """.subckt biquad_wire OA1 OUT1 OUT2 VSS
XCW0 OA1 VSS cparasitic C=10f
XCW1 OUT1 VSS cparasitic C=20f
XCW2 OUT2 VSS cparasitic C=50f
.ends biquad_wire
"""


def test_wire_capacitance_is_read_from_biquad_wire():
    assert spice.wire_capacitance(BIQUAD_WIRE, "biquad_wire", "OUT1") == pytest.approx(20e-15)
    assert spice.wire_capacitance(BIQUAD_WIRE, "biquad_wire", "OA1") == pytest.approx(10e-15)
    assert spice.wire_capacitance(decks.BIQUAD.read_text(), "biquad_wire", "OUT1") == pytest.approx(20e-15)


@pytest.mark.parametrize("change", [("C=20f", "C=2.0.f"), ("C=20f", "W=20f"), ("XCW1 OUT1", "XCW1 OUTX")])
def test_a_garbled_wire_capacitance_fails(change):
    with pytest.raises(SpiceError):
        spice.wire_capacitance(BIQUAD_WIRE.replace(*change), "biquad_wire", "OUT1")


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1.5meg", 1.5e6), ("3.3pF", 3.3e-12), ("2", 2.0),
                                         ("-1e-3", -1e-3), ("10M", 10e-3)])
def test_spice_numbers_take_their_scale(text, value):
    assert spice.number(text) == pytest.approx(value)


NOISE_LOG = """onoise_total = 5.0000000000e-04
onoise_total_n.xota1.xm1.nsg13_lv_nmos = 3.0000000000e+06
onoise_total_n.xota1.xm1.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xota1.xm1.nsg13_lv_nmos_idid = 3.0000000000e-04
onoise_total_n.xnetwork.xmnug.nsg13_lv_nmos = 4.0000000000e+06
onoise_total_n.xnetwork.xmnug.nsg13_lv_nmos_idid = 4.0000000000e-04
onoise_total_rvcm = 1.0000000000e-09
onoise_total_rvcm_thermal = 1.0000000000e-09
"""


def test_noise_sources_skip_the_device_totals():
    found = spice.noise_sources(NOISE_LOG)
    assert found["n.xota1.xm1.nsg13_lv_nmos_idid"] == pytest.approx(3e-4)
    assert "n.xota1.xm1.nsg13_lv_nmos" not in found
    assert bench.amplifier_noise(found) == pytest.approx(math.hypot(3e-4, 1e-9))


@pytest.mark.parametrize("change", [("onoise_total = 5.0", "onoise_total = 9.0"), ("_idid = 4.0", "_idid = 4.0.0"),
                                    ("onoise_total = ", "inoise_total = ")])
def test_garbled_noise_sources_fail(change):
    with pytest.raises(SpiceError):
        spice.noise_sources(NOISE_LOG.replace(*change))


def test_amplifier_noise_needs_both_sides():
    with pytest.raises(SpiceError):
        bench.amplifier_noise({"n.xnetwork.xmnug.nsg13_lv_nmos_idid": 1e-4})
    with pytest.raises(SpiceError):
        bench.amplifier_noise({"n.xota1.xm1.nsg13_lv_nmos_idid": 1e-4})


# MODEL DECKS

DECK_NAMES = ("caps", "units", "resistors", "clock", "otas", "ph1_window", "ph2_settling", "ota1_noise", "step")
CAPS = ("c_xcin", "c_xcfb", "c_xcd", "c_xcoff", "c_xci1", "c_xcc", "c_xci2", "c_xcl2", "c_xcl1", "c_xcs1", "cf_xc1", "cf_xc2")
TAKEN = {"caps": [f"{name}_{size}" for name in CAPS for size in "wlm"], "units": [], "resistors": ["rdac_current", "dac_level", "out2_level"], "clock": ["out2_level"],
         "otas": ["rdac_current", "out2_level"], "ph1_window": ["rdac_current", "out2_level", "ph1_width"],
         "ph2_settling": ["out2_level0", "ph2_width"], "ota1_noise": ["rdac_current", "out2_level"],
         "step": ["ic_out1", "ic_out2", "ic_vset", "ic_sum1", "ic_sum2"]}


def deck_text(name):
    return decks.deck(name).read_text()


def test_every_model_deck_is_there_and_no_other():
    assert sorted(path.stem for path in decks.DECKS.glob("*.sp")) == sorted(DECK_NAMES)
    with pytest.raises(SpiceError):
        decks.deck("no_such_deck")


@pytest.mark.parametrize("name", DECK_NAMES)
def test_a_model_deck_has_a_title_and_includes_the_kit_and_the_cells(name):
    lines = deck_text(name).splitlines()
    assert lines[0].startswith("* model: ")
    assert lines[1:3] == [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    assert lines[-1] == ".end"
    biquad = ".include ../../netlist/biquad.spice" in lines
    assert biquad == (name in ("otas", "ph1_window", "ph2_settling", "ota1_noise", "step"))
    for line in lines:
        if line.startswith(".include ") and "$" not in line:
            assert (decks.DECKS / line.split()[1]).resolve().is_file(), line


@pytest.mark.parametrize("name", DECK_NAMES)
def test_a_model_deck_takes_the_conditions_that_the_bench_writes(name):
    assert decks.taken(deck_text(name)) == TAKEN[name]


@pytest.mark.parametrize("name", [name for name in decks.PRINTED])
def test_a_model_deck_prints_what_the_bench_reads(name):
    printed = set()
    for line in deck_text(name).splitlines():
        words = line.split()
        if words and words[0] == "print":
            # the units deck prints inside a loop over the units
            printed.update(word.replace("$unit", str(unit)) for word in words[1:] for unit in range(dwa.UNITS))
    assert set(decks.PRINTED[name]) <= printed


def test_the_decks_hold_the_bench_conditions_of_the_model():
    step = deck_text("step")
    assert "Idac 0 DAC pwl(0 0 2.5e-06 0 2.5005e-06 8e-05)" in step
    assert (decks.STEP_S, decks.STEP_A) == (2.5e-6, 80e-6)
    assert "tran 4n 2e-05" in step and decks.STOP_S == 20e-6
    assert "XCWD DAC VSS cparasitic C=1e-13" in step and decks.DAC_NODE_F == 1e-13
    assert "Vclk clk_src 0 pulse(0 {vddd} 250n 0.5n 0.5n 249.5n 500n)" in step and decks.CLOCK_HZ == 2e6
    for name in ("otas", "ph1_window", "ota1_noise", "step"):
        text = deck_text(name)
        assert re.search(r"(?m)^C(gate|load) VSET 0 2e-12$", text) and decks.LOAD_F == 2e-12
        assert "Vvcm vcm_src 0 0.6\n" in text and decks.VCM == 0.6
    resistors = deck_text("resistors")
    assert "Vfout fout 0 {out2_level - 1m}" in resistors and decks.PROBE_V == 1e-3
    assert resistors.count("= 0.001/abs(i(va_ron_") == resistors.count("\nVa_ron_") == 17


def test_the_window_and_ph2_end_follow_the_measured_widths():
    window = deck_text("ph1_window")
    assert ".csparam window_end={10n + ph1_width}" in window
    assert window.count("at=window_end") == 3
    assert "VPH1 PH1 0 pwl(0 0 10n 0 10.1n {vddd})" in window
    assert ".ic v(SUM2)=0.6 v(OUT2)={out2_level} v(OUT2S)={out2_level - 0.1} v(VSET)={out2_level - 0.1}" in window
    settling = deck_text("ph2_settling")
    assert "let t_end = t_ph2_rise + ph2_width" in settling
    assert "v(vset_b)={out2_level0 - 0.1}" in settling


def test_conditions_are_written_as_params_that_ngspice_reads():
    text = decks.conditions_text({"rdac_current": 7.99911084e-05, "out2_level": 0.703033878123, "ph1_width": 2.400549e-07})
    assert text == ".param rdac_current=7.99911084e-05\n.param out2_level=0.703033878\n.param ph1_width=2.400549e-07\n"
    for value in (float("nan"), float("inf"), "0.7", None, True):
        with pytest.raises(SpiceError):
            decks.conditions_text({"out2_level": value})


@pytest.mark.parametrize("text", [
    "* t\n.param out2_level=0.7\n",
    "* t\n.include $SIGNOFF_DIR/conditions.spice\n.param out2_level=0.7\n",
    "* t\n.param 0.7\n.include $SIGNOFF_DIR/conditions.spice\n"])
def test_a_deck_whose_conditions_cannot_be_read_fails(text):
    with pytest.raises(SpiceError):
        decks.taken(text)


class Started:
    def __init__(self):
        self.runs = []

    def __call__(self, folder, name, deck, variables):
        self.runs.append((name, (Path(folder) / decks.CONDITIONS).read_text(), dict(variables)))
        return name


CONDITIONED = """* conditions over defaults
.param out2_level=0.703
.include $SIGNOFF_DIR/conditions.spice
.csparam out2_vector={out2_level}
Vout2 out2 0 {out2_level - 1m}
Rout2 out2 0 1k
.control
set numdgt=10
op
let probe = v(out2)
print probe
print out2_vector
.endc
.end
"""


def test_ngspice_takes_the_conditions_over_the_defaults(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(CONDITIONED)
    variables = {"SIGNOFF_DIR": str(tmp_path)}
    (tmp_path / decks.CONDITIONS).write_text(decks.conditions_text({"out2_level": 0.751174241}))
    log = spice.finish(tmp_path, "deck", spice.start(tmp_path, "deck", deck, variables))
    assert spice.printed(log, ["probe", "out2_vector"]) == pytest.approx({"probe": 0.750174241, "out2_vector": 0.751174241},
                                                                         rel=1e-9)
    (tmp_path / decks.CONDITIONS).write_text(".param out2_level=0.7.5\n")
    with pytest.raises(SpiceError):
        spice.finish(tmp_path, "deck", spice.start(tmp_path, "deck", deck, variables))
    (tmp_path / decks.CONDITIONS).unlink()
    with pytest.raises(SpiceError):
        spice.finish(tmp_path, "deck", spice.start(tmp_path, "deck", deck, variables))


def test_a_run_writes_every_condition_given_so_far(tmp_path, monkeypatch):
    started = Started()
    monkeypatch.setattr(spice, "start", started)
    runs = decks.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    runs.start("units")
    runs.start("clock", out2_level=0.703033878)
    runs.start("ph2_settling", out2_level0=0.3033, ph2_width=2.400064e-07)
    assert [name for name, *_ in started.runs] == ["units", "clock", "ph2_settling"]
    assert started.runs[0][1] == "\n"
    assert started.runs[2][1] == ".param out2_level=0.703033878\n.param out2_level0=0.3033\n.param ph2_width=2.400064e-07\n"
    assert started.runs[2][2]["SIGNOFF_DIR"] == str(tmp_path.resolve())


@pytest.mark.parametrize("conditions", [
    {}, {"out2_level": 0.7, "ph1_width": 2.4e-7}, {"out2_lvl": 0.7}, {"out2_level": float("nan")}, {"out2_level": "0.7"}])
def test_a_run_with_a_missing_extra_or_garbled_condition_fails(tmp_path, monkeypatch, conditions):
    started = Started()
    monkeypatch.setattr(spice, "start", started)
    runs = decks.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(SpiceError):
        runs.start("clock", **conditions)
    assert not started.runs


def test_a_condition_given_twice_must_not_change(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "start", Started())
    runs = decks.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    runs.start("clock", out2_level=0.703)
    runs.start("otas", rdac_current=8e-5, out2_level=0.703)
    with pytest.raises(SpiceError):
        runs.start("ota1_noise", rdac_current=8e-5, out2_level=0.704)


def test_the_switch_lines_of_the_netlist_are_those_of_the_resistors_deck():
    groups = decks.switch_groups(spice.devices(NETLIST, "sc_network"))
    lines = decks.switch_lines(groups)
    assert "XMNIN_ron_tin_dac_ph1 a_ron_tin_dac_ph1 VDDD b_ron_tin_dac_ph1 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1" in lines
    assert "XMPOS_ron_out2s_out2_ph1 b_ron_out2s_out2_ph1 0 a_ron_out2s_out2_ph1 VDDD sg13_lv_pmos w=2u l=0.3u ng=1 m=1" in lines
    deck = deck_text("resistors")
    for instance in ("XMNIN", "XMNOS", "XMPOS"):
        line = next(line for line in lines if line.startswith(f"{instance}_"))
        assert line in deck.splitlines()
    assert len(decks.placed(deck, decks.is_switch)) == 32


def test_a_deck_that_differs_from_the_netlist_is_found():
    groups = decks.switch_groups(spice.devices(NETLIST, "sc_network"))
    lines = decks.switch_lines(groups)
    deck = "* t\n" + "\n".join(lines) + "\nXrdac a 0 rdac\n.end\n"
    assert decks.differences(deck, lines, decks.is_switch) == ([], [])
    wider = deck.replace("sg13_lv_nmos w=1u l=0.5u", "sg13_lv_nmos w=2u l=0.5u")
    missing, extra = decks.differences(wider, lines, decks.is_switch)
    assert len(missing) == len(extra) == 1 and "w=2u" in extra[0]
    short = deck.replace(lines[0] + "\n", "")
    assert decks.differences(short, lines, decks.is_switch) == ([" ".join(lines[0].split()).lower()], [])


def test_the_caps_deck_takes_the_sizes_of_the_netlist():
    caps = [device for device in spice.devices(NETLIST, "sc_network") if device[2] == "cap_cmim"]
    sizes, names = decks.capacitor_sizes(caps, [("XC1", ["OUT", "VSS"], "cap_cmim", "w=50e-6 l=50e-6 m=2")])
    assert names == ["c_xcin", "cf_xc1"]
    assert sizes == pytest.approx({"c_xcin_w": 11.5e-6, "c_xcin_l": 11.5e-6, "c_xcin_m": 1,
                                   "cf_xc1_w": 50e-6, "cf_xc1_l": 50e-6, "cf_xc1_m": 2}, rel=1e-12)
    assert "Xc_xcd p_c_xcd 0 cap_cmim w={c_xcd_w} l={c_xcd_l} m={c_xcd_m}" in deck_text("caps").splitlines()


@pytest.mark.parametrize("parameters", ["w=11.5e-6 l=11.5e-6", "w=11.5e-6 l=11.5e-6 m=1 mf=2", "w=1.1.5e-6 l=11.5e-6 m=1"])
def test_a_capacitor_that_the_caps_deck_cannot_size_fails(parameters):
    with pytest.raises(SpiceError):
        decks.capacitor_sizes([("XCIN", ["B1", "TIN"], "cap_cmim", parameters)], [])


def test_a_netlist_with_another_capacitor_fails_before_the_run(tmp_path, monkeypatch):
    started = Started()
    monkeypatch.setattr(spice, "start", started)
    runs = decks.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    sizes = {f"{name}_{size}": 1e-5 for name in CAPS for size in "wl"} | {f"{name}_m": 1 for name in CAPS}
    with pytest.raises(SpiceError, match="c_xcx_w"):
        runs.start("caps", **sizes, c_xcx_w=1e-5, c_xcx_l=1e-5, c_xcx_m=1)
    del sizes["c_xcd_w"]
    with pytest.raises(SpiceError, match="c_xcd_w"):
        runs.start("caps", **sizes)
    assert not started.runs


BENCH_NETLIST = """.subckt sc_network DAC VCM SUM1 OUT1 OA1 SUM2 OUT2 OUT2S PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDDD VSS
XMNIN TIN PH1 DAC VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMNB1S B1 PH2E SUM1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMNOS OUT2 PH1 OUT2S VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
""" + "".join(f"XC{name.upper()} A B cap_cmim w=10e-6 l=10e-6 m=1\n" for name in
              ("in", "fb", "d", "off", "i1", "c", "i2", "l1", "l2", "s1")) + """.ends sc_network
.subckt vset_filter IN OUT VSS VDDD VSUB
XC1 OUT VSS cap_cmim w=50e-6 l=50e-6 m=1
XC2 OUT VSS cap_cmim w=50e-6 l=50e-6 m=1
.ends vset_filter
"""


def bench_logs():
    caps = {f"c_xc{name}": value for name, value in
            (("in", 200e-15), ("fb", 200e-15), ("d", 285e-15), ("off", 100e-15), ("i1", 710e-15), ("c", 200e-15),
             ("i2", 470e-15), ("l1", 1e-12), ("l2", 2e-12), ("s1", 0.5e-12))}
    units = {**{f"i_unit{unit}": 10e-6 for unit in range(8)}, **{f"v_unit{unit}": 0.05 for unit in range(8)},
             "i_all": 80e-6, "v_all": 0.4}
    values = {
        "caps": {**caps, "cf_xc1": 3.75e-12, "cf_xc2": 3.75e-12},
        "units": units,
        "resistors": {"rdac_ohm": 5e3, "filter_ohm": 50e3, "ron_tin_dac_ph1": 3e3, "ron_b1_sum1_ph2e": 9e3,
                      "ron_out2s_out2_ph1": 5e3},
        "clock": {"ph2_delay_s": 20e-9, "ph2_s": 240e-9, "ph1_s": 230e-9},
        "otas": {"ota1_gain": 7e4, "ota2_gain": 1e5, "ota1_ugf_hz": 19e6, "ota2_ugf_hz": 9e6, "ota1_out_v": 0.6,
                 "ota2_out_v": 0.7},
        "ph1_window": {"window_out2_v": 0.7, "window_start_v": 0.6, "window_end_v": 0.7 - 0.1 * math.exp(-230e-9 / (67e3 * 9.5e-12)),
                       "window_sum2_v": 0.6, "dip_out2_v": 0.68, "dip_sum2_v": 0.59},
        "ph2_settling": settling_run(-0.003, 0.001, -0.03),
    }
    logs = {name: "".join(f"{key} = {value!r}\n" for key, value in found.items()) for name, found in values.items()}
    return {**logs, "ota1_noise": NOISE_LOG}


def test_the_bench_writes_the_conditions_from_the_block_runs(tmp_path, monkeypatch):
    started = Started()
    monkeypatch.setattr(spice, "start", started)
    monkeypatch.setattr(spice, "finish", lambda folder, name, process: bench_logs()[name])
    monkeypatch.setattr(decks, "check_placed", lambda *arguments: None)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BENCH_NETLIST)
    parameters, _runs = bench.block_parameters(tmp_path, tmp_path / "header.spice", netlist, 27.0)
    assert [name for name, *_ in started.runs] == list(DECK_NAMES[:-1])
    conditions = dict(line.removeprefix(".param ").split("=") for line in started.runs[-1][1].splitlines())
    assert float(conditions.pop("c_xcd_w")) == pytest.approx(10e-6, rel=1e-12)
    assert {name: float(value) for name, value in conditions.items() if not name.startswith(CAPS)} == pytest.approx({
        "rdac_current": 80e-6, "dac_level": 0.4, "out2_level": 0.4 + 0.5 * 0.6, "ph1_width": 230e-9,
        "ph2_width": 240e-9, "out2_level0": 0.3}, rel=1e-12)
    for name, text, _variables in started.runs:
        given = {line.split("=")[0].removeprefix(".param ") for line in text.splitlines()}
        assert set(decks.taken(deck_text(name))) <= given, name
    assert parameters.filter_ohm == pytest.approx(55e3)
    assert parameters.ota2_hold_ohm == pytest.approx(12e3, rel=1e-9)
    assert (parameters.sample_switch_ohm, parameters.transfer_switch_ohm) == (3e3, 9e3)
    assert parameters.ota1_sampled_noise_v == pytest.approx(math.hypot(3e-4, 1e-9), rel=1e-9)
    assert parameters.ph2_left1 == pytest.approx(-0.003)


# COMMAND BENCH

def test_block_figures_give_q_and_f0_of_the_capacitor_ratios():
    found = bench.block_figures(params.load(typical()))
    assert found["biquad_q"] == pytest.approx(0.69, abs=0.02)
    assert found["biquad_f0_khz"] == pytest.approx(99, abs=2)
    assert found["ota1_gain_db"] == pytest.approx(160)
    assert found["unit_current_ua"] == pytest.approx(10)


def test_the_small_damping_cap_raises_the_printed_q():
    small = bench.block_figures(params.load(typical(cd_f=12.28 ** 2 * UM2)))
    assert small["biquad_q"] > 0.75


@pytest.mark.parametrize("arguments", [["loop"], ["biquad", "step"], ["STEP"]])
def test_the_bench_refuses_an_unknown_mode(arguments, capsys):
    assert bench.main(arguments) == 2
    assert "usage" in capsys.readouterr().err


def test_the_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["biquad"]) == 1
    assert bench.main([]) == 1


# RECORDS

@pytest.mark.parametrize("order", [1, -1])
def test_records_pick_the_sample_with_the_widest_spread(order):
    wide, narrow = np.array([10.2, 9.8] * 4) * 1e-6, np.array([10.05, 9.95] * 4) * 1e-6
    samples = dict([(3, wide), (7, narrow)][::order])
    assert model_records.worst(samples) == 3


def test_records_read_a_tone_in_db_of_full_scale():
    count, sample_hz = 2 ** 12, 2e6
    tone_bin = 41
    current = 80e-6 / 2 + 1e-6 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    level, frequency = model_records.largest_tone(current, sample_hz, 80e-6, sample_hz / 2)
    assert level == pytest.approx(20 * math.log10(1 / 80), abs=0.05)
    assert frequency == pytest.approx(tone_bin * sample_hz / count)


# PRECHARGE OF THE FULL-CHAIN DECKS

def step_once(net, state, dac_v):
    return net.matrix @ state + net.input * (dac_v - net.vcm_v) + net.constant


@pytest.mark.parametrize("unit_v", [0.045, 0.055])
def test_psrr_precharge_reaches_the_level_4_rest_after_the_empty_sample(unit_v):
    net = biquad.network(params.load(typical()))
    start = precharge.precharge(net, (4,), unit_v)
    rest = biquad.dc_state(net, 4 * unit_v)
    assert step_once(net, start, 0.0) == pytest.approx(rest, abs=1e-9)
    assert abs(start[0] - rest[0]) > 0.02          # the empty sample moves OUT1 by tens of mV


def test_ripple_precharge_lands_on_the_alternating_steady_state():
    net = biquad.network(params.load(typical()))
    unit_v = 0.05
    state = step_once(net, precharge.precharge(net, (4, 5), unit_v), 0.0)
    after_five = precharge.steady_state(net, (4, 5), unit_v)
    assert state == pytest.approx(after_five, abs=1e-9)
    assert step_once(net, step_once(net, state, 4 * unit_v), 5 * unit_v) == pytest.approx(after_five, abs=1e-9)
    assert after_five[1] + net.vcm_v == pytest.approx(0.3 + 4.5 * unit_v, abs=3e-3)


def test_precharge_lines_are_linear_in_the_unit_volts():
    parameters = params.load(typical())
    net = biquad.network(parameters)
    found = precharge.coefficients(parameters, (4,))
    offset, slope = found["out2"]
    assert offset + slope * 0.05 == pytest.approx(net.vcm_v + precharge.precharge(net, (4,), 0.05)[1], abs=1e-9)
    offset, slope = found["vset"]
    assert offset + slope * 0.05 == pytest.approx(biquad.dc_output(net, 0.2), abs=1e-9)
    assert "unit_v" in precharge.ic_lines(parameters, "ripple")


def test_the_precharge_of_out1_is_its_ph1_level():
    parameters = params.load(typical())
    net = biquad.network(parameters)
    offset, slope = precharge.coefficients(parameters, (4,))["out1"]
    y1 = precharge.precharge(net, (4,), 0.05)[0]
    assert y1 != pytest.approx(0, abs=1e-4)
    assert offset + slope * 0.05 - net.vcm_v == pytest.approx(biquad.share(parameters) * y1, rel=1e-9)
    assert biquad.share(parameters) < 0.95


def test_precharge_refuses_a_garbled_parameter_file(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(typical())[:-30])
    assert precharge.main([str(path)]) == 1
    assert "error" in capsys.readouterr().err


def test_a_network_capacitor_that_the_model_does_not_know_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sc_network A B VSS\nXCIN A B cap_cmim w=1u l=1u\nXCEXTRA A VSS cap_cmim w=1u l=1u\n.ends\n"
                       ".subckt vset_filter A B VSS\nXCF B VSS cap_cmim w=1u l=1u\n.ends\n")
    with pytest.raises(SpiceError, match="XCEXTRA"):
        bench.block_parameters(tmp_path, tmp_path / "header.spice", netlist, 27.0)
