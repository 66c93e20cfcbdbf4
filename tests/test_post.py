import math
import shutil

import numpy as np
import pytest

from measure import post


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def run(monkeypatch, folder, bench, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}


def test_ripple_reads_peak_to_peak_in_millivolts(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 28e-6, 28001)
    write(tmp_path / "ripple.dat", time, 0.525 + 0.6e-3 * np.sin(2 * np.pi * 1e6 * time), 0.525 + 5e-3 * np.sin(2 * np.pi * 2e6 * time))
    code, figures = run(monkeypatch, tmp_path, "ripple", capsys)
    assert code == 0
    assert figures["vset_ripple_mv"] == pytest.approx(1.2, rel=1e-2)
    assert figures["out2_kick_mv"] == pytest.approx(10, rel=1e-2)


def test_step_figures_of_a_known_response(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, post.STEP_HIGH[1], 30001)
    tau = 1e-6
    vset = np.where(time < post.STEP_AT, 0.302, 0.704 - 0.402 * np.exp(-(time - post.STEP_AT) / tau))
    dac = np.where(time < post.STEP_AT, 0.0, 0.401)
    write(tmp_path / "step.dat", time, vset, dac, 0.6 + 0 * time, vset)
    code, figures = run(monkeypatch, tmp_path, "step", capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1e6 * tau * math.log(200), rel=1e-2)
    assert figures["vset_error_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vset_track_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("fast, slow", [(0.5e-3, 1e-3), (1e-3, 0.5e-3)])
def test_psrr_takes_the_worse_tone(tmp_path, monkeypatch, capsys, fast, slow):
    time = np.linspace(0, 26e-6, 52001)
    vset = 0.5 + fast * np.sin(2 * np.pi * 1.5e6 * time) + slow * np.sin(2 * np.pi * 0.5e6 * time)
    write(tmp_path / "psrr.dat", time, vset)
    code, figures = run(monkeypatch, tmp_path, "psrr", capsys)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(50), abs=0.01)


def levels_run(ph1_delay):
    """DAC node and PH1 of the levels bench: each level is switched in 2 ns after PH1 rises."""
    time = np.linspace(0, 37.05e-6, 370501)
    in_cycle = np.mod(time, 500e-9)
    ph1 = np.where((in_cycle > ph1_delay) & (in_cycle < 244e-9), 1.2, 0.0)
    level = np.clip(np.floor((time - 1e-6 - ph1_delay - 2e-9) / 4e-6), 0, 8)
    dac = 0.05 * level
    return time, np.where(level == 4, dac + 1.5e-3, dac), ph1


@pytest.mark.parametrize("ph1_delay", [6e-9, 30e-9])
def test_levels_average_eight_cycles_from_the_switching_edge(tmp_path, monkeypatch, capsys, ph1_delay):
    time, dac, ph1 = levels_run(ph1_delay)
    write(tmp_path / "levels.dat", time, dac, ph1)
    code, figures = run(monkeypatch, tmp_path, "levels", capsys)
    assert code == 0
    assert figures["inl_mv"] == pytest.approx(1.5, abs=0.03)
    assert figures["dac_level8_v"] == pytest.approx(0.4, abs=3e-5)
    assert figures["dac_level1_v"] == pytest.approx(0.05, abs=3e-5)


def test_levels_fail_without_ph1_or_with_ph1_stuck(tmp_path, monkeypatch, capsys):
    time, dac, ph1 = levels_run(6e-9)
    write(tmp_path / "levels.dat", time, dac)
    code, _ = run(monkeypatch, tmp_path, "levels", capsys)
    assert code == 1
    write(tmp_path / "levels.dat", time, dac, 0 * ph1 + 1.2)
    code, _ = run(monkeypatch, tmp_path, "levels", capsys)
    assert code == 1


def test_power_is_positive_for_sourcing_supplies(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 4e-6, 401)
    write(tmp_path / "power.dat", time, 1.2 + 0 * time, -200e-6 + 0 * time, 1.2 + 0 * time, -20e-6 + 0 * time)
    code, figures = run(monkeypatch, tmp_path, "power", capsys)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(0.264, rel=1e-6)


def test_unit_match_from_the_run_log(tmp_path, monkeypatch, capsys):
    shutil.copy("tests/cases/unit_match_run.log", tmp_path / "run.log")
    code, figures = run(monkeypatch, tmp_path, "unit_match", capsys)
    currents = [1.0, 1.01, 0.99, 1.0, 1.02, 0.98, 1.0, 1.0]
    assert code == 0
    assert figures["unit_sigma_pct"] == pytest.approx(100 * np.std(currents, ddof=1) / np.mean(currents), rel=1e-5)


def test_unit_match_fails_on_a_missing_current(tmp_path, monkeypatch, capsys):
    shutil.copy("tests/cases/unit_match_missing.log", tmp_path / "run.log")
    code, _ = run(monkeypatch, tmp_path, "unit_match", capsys)
    assert code == 1


def test_driver_counts_the_gap_and_rejects_reversed_probes(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 40e-9, 4001)
    falling = np.clip(10e-6 * (1 - (time - 10e-9) / 10e-9), 0, 10e-6)
    late = np.clip(10e-6 * (time - 20e-9) / 10e-9, 0, 10e-6)
    write(tmp_path / "driver.dat", time, falling, late)
    code, figures = run(monkeypatch, tmp_path, "driver", capsys)
    assert code == 0
    assert figures["both_off_ns"] == pytest.approx(10, rel=1e-3)
    write(tmp_path / "driver.dat", time, -falling, -late)
    code, _ = run(monkeypatch, tmp_path, "driver", capsys)
    assert code == 1


def test_missing_file_and_unknown_bench_fail(tmp_path, monkeypatch, capsys):
    code, _ = run(monkeypatch, tmp_path, "ripple", capsys)
    assert code == 1
    assert post.main(["nobench"]) == 2


def sequence_run(folder, interval_peak, dac_absent=0.2, dac_on=31.5e-6, wobble=0.0, stop=50e-6):
    """One supply arriving near 6.2 us and reset at 7 us. VSET sits at 0.3 V with a bump to interval_peak
    at 15 us, the DAC node, kicked to 0.3 V for one sample at each PH1, steps to level 8 at dac_on, and
    VSET ramps from 32 us to 0.72 V at 36 us and decays to 0.7 V as exp(-t/1 us), within 2 mV from
    36 + ln(10) us."""
    time = np.linspace(0, stop, round(stop / 10e-9) + 1)
    bump = (interval_peak - 0.3) * np.exp(-((time - 15e-6) / 1e-6) ** 2)
    rise = 0.3 + 0.42 * np.clip((time - 32e-6) / 4e-6, 0, 1) + bump
    fall = 0.7 + 0.02 * np.exp(-(time - 36e-6) / 1e-6) + wobble * np.sin(2 * np.pi * 1e5 * time)
    vset = np.where(time < 6.2e-6, 0.0, np.where(time < 36e-6, rise, fall))
    kicks = np.where(np.isclose(np.mod(time, 0.5e-6), 20e-9, atol=1e-9), 0.3, 0.0)
    dac = np.where(time < 6.2e-6, dac_absent, np.where(time < dac_on, kicks, 0.4))
    idda = np.where(time < 6.2e-6, -30e-6, -100e-6)
    iddd = np.where(time < 6.2e-6, -1e-9, -20e-6)
    write(folder / "sequence.dat", time, vset, dac, idda, iddd)


def test_sequence_times_vset_from_reset(tmp_path, monkeypatch, capsys):
    sequence_run(tmp_path, 0.71)
    code, figures = run(monkeypatch, tmp_path, "sequence", capsys)
    assert code == 0
    assert figures["vset_valid_us"] == pytest.approx(29 + math.log(10), abs=0.01)
    assert figures["vset_final_v"] == pytest.approx(0.7, abs=1e-4)
    assert figures["dac_absent_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["dac_absent_max_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["idda_absent_ua"] == pytest.approx(30, rel=1e-3)
    assert figures["iddd_absent_ua"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["dac_start_us"] == pytest.approx(24.5, abs=0.01)


@pytest.mark.parametrize("interval_peak, peak, margin_mv", [(0.74, 0.74, -15.0), (0.71, 0.72, 5.0)])
def test_sequence_bound_takes_the_interval_and_the_step_apart(tmp_path, monkeypatch, capsys, interval_peak, peak, margin_mv):
    sequence_run(tmp_path, interval_peak)
    code, figures = run(monkeypatch, tmp_path, "sequence", capsys)
    assert code == 0
    assert figures["vset_interval_max_v"] == pytest.approx(interval_peak, abs=1e-5)
    assert figures["vset_step_peak_v"] == pytest.approx(0.72, abs=1e-5)
    assert figures["vset_peak_v"] == pytest.approx(peak, abs=1e-5)
    assert figures["vset_bound_margin_mv"] == pytest.approx(margin_mv, abs=0.01)


def test_sequence_fails_when_vset_never_settles(tmp_path, monkeypatch, capsys):
    sequence_run(tmp_path, 0.71, wobble=0.01)
    code, _ = run(monkeypatch, tmp_path, "sequence", capsys)
    assert code == 1


@pytest.mark.parametrize("dac_on", [6.5e-6, 60e-6])
def test_sequence_fails_without_a_dac_step_after_reset(tmp_path, monkeypatch, capsys, dac_on):
    sequence_run(tmp_path, 0.71, dac_on=dac_on)
    code, _ = run(monkeypatch, tmp_path, "sequence", capsys)
    assert code == 1


def test_sequence_fails_on_a_short_run_or_a_missing_column(tmp_path, monkeypatch, capsys):
    sequence_run(tmp_path, 0.71, stop=24e-6)
    code, _ = run(monkeypatch, tmp_path, "sequence", capsys)
    assert code == 1
    time = np.linspace(0, 50e-6, 5001)
    write(tmp_path / "sequence.dat", time, time, time)
    code, _ = run(monkeypatch, tmp_path, "sequence", capsys)
    assert code == 1
