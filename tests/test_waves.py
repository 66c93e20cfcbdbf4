import math

import numpy as np
import pytest

from measure import waves
from measure.waves import MeasureError


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    time = np.linspace(0, 10e-6, 20001)
    value = 0.5 + 1e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert waves.peak_to_peak(time, value, 2e-6, 8e-6) == pytest.approx(2e-3, rel=1e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        waves.peak_to_peak(time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        waves.mean(time, time, 0.8e-6, 0.2e-6)


def test_mean_weighs_uneven_steps_by_length():
    time = np.array([0.0, 1.0, 1.001, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert waves.mean(time, value, 0.0, 4.0) == pytest.approx((1 * 1 + 3 * 3) / 4, rel=1e-3)


@pytest.mark.parametrize("initial, final", [(0.3, 0.7), (0.7, 0.3)])
def test_settling_time_of_a_first_order_step(initial, final):
    tau = 1e-6
    time = np.linspace(0, 20e-6, 200001)
    step = 2e-6
    value = np.where(time < step, initial, final + (initial - final) * np.exp(-(time - step) / tau))
    expected = tau * math.log(200)
    assert waves.settling_time(time, value, step, initial, final, 0.005) == pytest.approx(expected, rel=1e-3)


def test_settling_time_fails_when_the_run_ends_outside_the_band():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(time < 0.5e-6, 0.0, 0.9)
    with pytest.raises(MeasureError):
        waves.settling_time(time, value, 0.1e-6, 0.0, 1.0, 0.005)


@pytest.mark.parametrize("fast, slow", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_tone_amplitude_separates_the_two_tones(fast, slow):
    time = np.linspace(0, 26e-6, 52001)
    value = 0.55 + fast * np.sin(2 * np.pi * 1.5e6 * time + 0.3) + slow * np.cos(2 * np.pi * 0.5e6 * time)
    assert waves.tone_amplitude(time, value, 1.5e6, 18e-6, 26e-6) == pytest.approx(fast, rel=1e-3)
    assert waves.tone_amplitude(time, value, 0.5e6, 18e-6, 26e-6) == pytest.approx(slow, rel=1e-3)


@pytest.mark.parametrize("hann", [False, True])
def test_tone_amplitude_with_either_window_reads_a_lone_tone(hann):
    time = np.linspace(0, 14e-6, 28001)
    value = 0.5 + 1e-3 * np.sin(2 * np.pi * 0.5e6 * time + 1.0) + 2e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert waves.tone_amplitude(time, value, 0.5e6, 6e-6, 14e-6, hann=hann) == pytest.approx(1e-3, rel=1e-3)


def test_hann_window_keeps_a_settling_tail_out_of_the_bin():
    time = np.linspace(0, 14e-6, 28001)
    tail = 10e-3 * np.exp(-(time - 6e-6) / 2.2e-6) * np.cos(2 * np.pi * 0.1e6 * (time - 6e-6))
    value = 0.5 + 1e-3 * np.sin(2 * np.pi * 0.5e6 * time) + tail
    plain = waves.tone_amplitude(time, value, 0.5e6, 8e-6, 14e-6)
    windowed = waves.tone_amplitude(time, value, 0.5e6, 8e-6, 14e-6, hann=True)
    assert abs(plain - 1e-3) > 0.08e-3
    assert windowed == pytest.approx(1e-3, rel=0.015)


def test_rising_edges_are_interpolated_and_falling_ones_ignored():
    time = np.linspace(0, 2e-6, 2001)
    value = np.sin(2 * np.pi * 1e6 * time)
    edges = waves.rising_edges(time, value, 0.5)
    assert edges == pytest.approx([1e-6 / 12, 1e-6 + 1e-6 / 12], abs=2e-10)
    with pytest.raises(MeasureError):
        waves.rising_edges(time, value, 1.5)


def test_tone_amplitude_needs_whole_periods():
    time = np.linspace(0, 26e-6, 5201)
    with pytest.raises(MeasureError):
        waves.tone_amplitude(time, time, 1.5e6, 18e-6, 25e-6)


@pytest.mark.parametrize("bump", [1e-3, -1e-3])
def test_endpoint_inl_finds_the_largest_distance_of_either_sign(bump):
    levels = 0.05 * np.arange(9) + 0.01
    levels[3] += bump
    levels[6] += bump / 2
    assert waves.endpoint_inl(levels) == pytest.approx(1e-3, rel=1e-6)


def test_endpoint_inl_ignores_gain_and_offset():
    assert waves.endpoint_inl(0.3 + 0.047 * np.arange(9)) == pytest.approx(0, abs=1e-12)


def test_sigma_over_mean_uses_n_minus_one():
    assert waves.sigma_over_mean_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)


def test_sigma_over_mean_rejects_bad_input():
    with pytest.raises(MeasureError):
        waves.sigma_over_mean_pct([1.0])
    with pytest.raises(MeasureError):
        waves.sigma_over_mean_pct([1.0, float("nan")])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_relative_error_picks_the_worst_in_either_order(order):
    reference = [10e-6, 10e-6][::order]
    measured = [10.01e-6, 9.97e-6][::order]
    assert waves.worst_relative_error_pct(measured, reference) == pytest.approx(0.3, rel=1e-6)


def test_worst_relative_error_needs_matching_lengths():
    with pytest.raises(MeasureError):
        waves.worst_relative_error_pct([1.0, 2.0], [1.0])


def test_time_below_of_two_crossing_ramps():
    # one falls 10 to 0 uA over 0 to 10 ns, the other rises 0 to 10 uA over 4 to 14 ns
    time = np.linspace(0, 20e-9, 2001)
    falling = np.clip(10e-6 * (1 - time / 10e-9), 0, 10e-6)
    rising = np.clip(10e-6 * (time - 4e-9) / 10e-9, 0, 10e-6)
    # the sum is 10 - 0 uA outside the overlap and 6 uA flat from 4 to 10 ns: never under 5 uA
    assert waves.time_below(time, falling, rising, 5e-6) == pytest.approx(0, abs=1e-15)
    # delaying the rise by 6 ns more leaves a gap: the sum is under 5 uA from 5 ns to 15 ns
    late = np.clip(10e-6 * (time - 10e-9) / 10e-9, 0, 10e-6)
    assert waves.time_below(time, falling, late, 5e-6) == pytest.approx(10e-9, rel=1e-3)


def test_read_wrdata_rejects_garbled_and_short_files(tmp_path):
    for name in ("garbled.dat", "one_column.dat"):
        with pytest.raises(MeasureError):
            waves.read_wrdata(f"tests/cases/{name}", 1)
    with pytest.raises(MeasureError):
        waves.read_wrdata(tmp_path / "absent.dat", 1)


def test_printed_values_take_the_last_print_of_each_name():
    text = "i_dac0 = 1.0e-05\nother = 3\ni_dac0 = 9.98e-06\n"
    assert waves.printed_values(text, ["i_dac0", "other"]) == {"i_dac0": 9.98e-06, "other": 3.0}


@pytest.mark.parametrize("text", ["i_dac0 = nan\n", "i_dac0 = 1e-5x\n", "i_dac = 1e-5\n", ""])
def test_printed_values_refuse_a_missing_or_garbled_value(text):
    with pytest.raises(waves.MeasureError):
        waves.printed_values(text, ["i_dac0"])
