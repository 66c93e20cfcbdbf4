"""Post scripts of the benches: read what a run wrote in its folder and print 'name = number' lines."""

import math
import os
import sys
from pathlib import Path

from measure import waves
from measure.waves import MeasureError, printed_values

CYCLE = 500e-9
HALF_UNIT = 5e-6
RIPPLE_WINDOW = (6e-6, 14e-6)
STEP_AT = 9e-6
STEP_LOW = (5e-6, 9e-6)
STEP_HIGH = (23e-6, 27e-6)
STATE_WINDOW = (5e-6, 27e-6)
PSRR_WINDOW = (1e-6, 7e-6)
PSRR_TONES = (1.5e6, 0.5e6)
SUPPLY_RIPPLE = 0.05
LEVELS_START = 0.5e-6
LEVEL_LENGTH = 8 * CYCLE
POWER_WINDOW = (2e-6, 3e-6)
SEQUENCE_ABSENT = (1e-6, 6e-6)
SEQUENCE_RESET = 7e-6
SEQUENCE_FINAL = (46e-6, 50e-6)
SEQUENCE_ALLOWANCE = 5e-3
FULL_SCALE = 0.4


def ripple(folder):
    time, (vset, out2) = waves.read_wrdata(folder / "ripple.dat", 2)
    return {
        "vset_ripple_mv": 1e3 * waves.peak_to_peak(time, vset, *RIPPLE_WINDOW),
        "out2_kick_mv": 1e3 * waves.peak_to_peak(time, out2, *RIPPLE_WINDOW),
    }


def step(folder):
    time, (vset, dac, out1, out2) = waves.read_wrdata(folder / "step.dat", 4)
    low, high = waves.mean(time, vset, *STEP_LOW), waves.mean(time, vset, *STEP_HIGH)
    dac_low, dac_high = waves.mean(time, dac, *STEP_LOW), waves.mean(time, dac, *STEP_HIGH)
    out1_min, out1_max = waves.extremes(time, out1, *STATE_WINDOW)
    out2_min, out2_max = waves.extremes(time, out2, *STATE_WINDOW)
    return {
        "settle_us": 1e6 * waves.settling_time(time, vset, STEP_AT, low, high, 0.005),
        "vset_error_mv": 1e3 * max(abs(low - 0.3), abs(high - 0.7)),
        "vset_track_mv": 1e3 * max(abs(low - dac_low - 0.3), abs(high - dac_high - 0.3)),
        "vset_level0_v": low,
        "vset_level8_v": high,
        "out1_min_v": out1_min,
        "out1_max_v": out1_max,
        "out2_min_v": out2_min,
        "out2_max_v": out2_max,
    }


def psrr(folder):
    time, (vset,) = waves.read_wrdata(folder / "psrr.dat", 1)
    amplitudes = [waves.tone_amplitude(time, vset, tone, *PSRR_WINDOW, hann=True) for tone in PSRR_TONES]
    worst = max(amplitudes)
    if worst <= 0:
        raise MeasureError("VSET carries no component at either frequency")
    return {
        "psrr_db": 20 * math.log10(SUPPLY_RIPPLE / worst),
        "vset_1p5mhz_uv": 1e6 * amplitudes[0],
        "vset_0p5mhz_uv": 1e6 * amplitudes[1],
    }


def levels(folder):
    time, (dac, ph1) = waves.read_wrdata(folder / "levels.dat", 2)
    opens = waves.rising_edges(time, ph1, 0.5 * ph1.max())
    found = []
    for level in range(9):
        # the units take a new code at the PH1 after the one that follows its change
        change = LEVELS_START + level * LEVEL_LENGTH
        later = opens[opens > change + CYCLE / 2]
        if later.size == 0:
            raise MeasureError(f"PH1 never opens the latches after level {level} is set")
        found.append(waves.mean(time, dac, later[0], later[0] + LEVEL_LENGTH))
    figures = {f"dac_level{level}_v": value for level, value in enumerate(found)}
    figures["inl_mv"] = 1e3 * waves.endpoint_inl(found)
    return figures


def power(folder):
    time, (vdda, idda, vddd, iddd) = waves.read_wrdata(folder / "power.dat", 4)
    watts = -(vdda * idda + vddd * iddd)
    return {"power_mw": 1e3 * waves.mean(time, watts, *POWER_WINDOW)}


def unit_match(folder):
    names = [f"i_dac{unit}" for unit in range(8)]
    currents = printed_values((folder / "run.log").read_text(errors="replace"), names)
    return {"unit_sigma_pct": waves.sigma_over_mean_pct([currents[name] for name in names])}


def atest(folder):
    text = (folder / "run.log").read_text(errors="replace")
    into_dac = printed_values(text, [f"i_dac{unit}" for unit in range(8)])
    at_pin = printed_values(text, [f"i_atest{unit}" for unit in range(8)])
    return {"atest_error_pct": waves.worst_relative_error_pct(list(at_pin.values()), list(into_dac.values()))}


def driver(folder):
    time, (into_dac, into_dump) = waves.read_wrdata(folder / "driver.dat", 2)
    if waves.mean(time, into_dac + into_dump, time[0], time[-1]) < HALF_UNIT:
        raise MeasureError("the two switch currents average under half a unit: a probe is reversed or the cell is off")
    return {"both_off_ns": 1e9 * waves.time_below(time, into_dac, into_dump, HALF_UNIT)}


def sequence(folder):
    time, (vset, dac, idda, iddd) = waves.read_wrdata(folder / "sequence.dat", 4)
    final = waves.mean(time, vset, *SEQUENCE_FINAL)
    _, vset_absent_max = waves.extremes(time, vset, *SEQUENCE_ABSENT)
    _, dac_absent_max = waves.extremes(time, dac, *SEQUENCE_ABSENT)
    _, vset_peak = waves.extremes(time, vset, SEQUENCE_RESET, time[-1])

    # START-UP INTERVAL
    # It ends where the DAC node first rises through half its final level after RST_N and stays
    # there on average over a quarter cycle. The sampling branch kicks the empty node by up to
    # 0.3 V for a few nanoseconds at each PH1, and the average passes over those spikes.
    dac_final = waves.mean(time, dac, *SEQUENCE_FINAL)
    if dac_final < FULL_SCALE / 2:
        raise MeasureError(f"the DAC node ends at {dac_final:g} V, not at level 8")
    threshold = dac_final / 2
    rises = [edge for edge in waves.rising_edges(time, dac, threshold)
             if SEQUENCE_RESET < edge < time[-1] - CYCLE / 4
             and waves.mean(time, dac, edge, edge + CYCLE / 4) > threshold]
    if not rises:
        raise MeasureError("the DAC node never rises to level 8 after RST_N is released")
    interval_end = rises[0]
    _, interval_max = waves.extremes(time, vset, SEQUENCE_RESET, interval_end)
    _, step_peak = waves.extremes(time, vset, interval_end, time[-1])

    # BOUND
    # The settled level-8 value plus the step's own overshoot is the step's peak.
    bound = step_peak + SEQUENCE_ALLOWANCE

    # valid once VSET stays within 0.5% of full scale (2 mV) of its final value
    valid = waves.settling_time(time, vset, SEQUENCE_RESET, final - FULL_SCALE, final, 0.005)
    return {
        "vset_valid_us": 1e6 * valid,
        "vset_final_v": final,
        "vset_peak_v": vset_peak,
        "dac_start_us": 1e6 * (interval_end - SEQUENCE_RESET),
        "vset_interval_max_v": interval_max,
        "vset_step_peak_v": step_peak,
        "vset_bound_margin_mv": 1e3 * (bound - vset_peak),
        "vset_absent_v": waves.mean(time, vset, *SEQUENCE_ABSENT),
        "vset_absent_max_v": vset_absent_max,
        "dac_absent_v": waves.mean(time, dac, *SEQUENCE_ABSENT),
        "dac_absent_max_v": dac_absent_max,
        "idda_absent_ua": -1e6 * waves.mean(time, idda, *SEQUENCE_ABSENT),
        "iddd_absent_ua": -1e6 * waves.mean(time, iddd, *SEQUENCE_ABSENT),
    }


BENCHES = {function.__name__: function for function in (ripple, step, psrr, levels, power, unit_match, atest, driver, sequence)}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
