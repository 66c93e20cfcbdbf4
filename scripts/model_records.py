import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from measure.post import printed_values
from measure.waves import MeasureError
from model import chain, dwa, modulator, params, spectrum
from model.params import ParameterError
from scripts import sweep_runs
from scripts.sweep_runs import SweepError

SIGN_OFF = Path("signoff/ranked_vset.toml")
MODEL_OUT = Path("build/model_records/model")
MODEL_RUN = MODEL_OUT / "spec" / "model" / "tt"
MISMATCH_OUT = Path("build/model_records/unit_match")
DOC = Path("doc/model_records.md")
SAMPLES = 30
SEED = 1
BAND_HZ = 10e3
LEVELS_DB = (-60, -40, -20, -10, -6, -3, -1)
CONSTANT_INPUTS = (0.02, 0.05, 0.5, 2.0, 4.0, 4.5, 7.95, 7.98)
TONE_COUNT = 2 ** 15
FLOOR_DB = -200               # numerical noise of a pattern with no tone
FIGURES = ("settle_us", "model_settle_us", "settle_error_pct", "sndr_db", "biquad_q", "biquad_f0_khz")


# INPUTS

def sweep(benches, out, cores, reuse, **options):
    """What `signoff sim` printed, from a new run or, with reuse, from the last one kept beside its folder."""
    if reuse:
        try:
            return Path(f"{out}.log").read_text()
        except OSError as error:
            raise SweepError(f"no earlier run to reuse: {error}") from None
    return sweep_runs.sweep(SIGN_OFF, benches, out, cores, **options)


def model_run(reuse):
    """Parameters and printed figures of the model bench at tt."""
    text = sweep(["model"], MODEL_OUT, 1, reuse, corners=["tt"])
    fault = sweep_runs.read_outcomes(text).get(("model", "tt"))
    if fault is None or fault:
        raise SweepError(fault or "signoff printed nothing for the model bench at tt")
    parameters = params.load_file(MODEL_RUN / "parameters.json")
    figures = printed_values((MODEL_RUN / "command.log").read_text(errors="replace"), FIGURES)
    return parameters, figures


def mismatch_samples(cores, reuse):
    """{sample: eight unit currents} from unit_match over fixed-seed samples, and {sample: reason} for the rest."""
    text = sweep(["unit_match"], MISMATCH_OUT, cores, reuse, corners=["tt"], samples=SAMPLES)
    sweep_runs.read_outcomes(text)
    currents, failed = {}, {}
    names = [f"i_dac{unit}" for unit in range(dwa.UNITS)]
    for sample in range(1, SAMPLES + 1):
        run = MISMATCH_OUT / "spec" / "unit_match" / sweep_runs.folder_name(f"tt sample {sample}")
        try:
            error = sweep_runs.first_error(run)
            if error:
                raise SweepError(error)
            found = printed_values((run / "run.log").read_text(errors="replace"), names)
            currents[sample] = np.array([found[name] for name in names])
        except (SweepError, MeasureError, OSError) as error:
            failed[sample] = str(error)
    return currents, failed


# FIGURES

def with_units(parameters, currents):
    return dataclasses.replace(parameters, unit_currents_a=tuple(float(value) for value in currents))


def sndr_sweep(parameters):
    results = {}
    for level in LEVELS_DB:
        try:
            results[level] = f"{chain.sndr(parameters, np.random.default_rng(SEED), level_db=level):.1f}"
        except ValueError as error:
            results[level] = f"failed: {error}"
    return results


def largest_tone(current, sample_hz, full_scale, upper_hz):
    """Largest component of a DAC current above the DC bins and up to upper_hz, in dB of full scale."""
    count = current.size
    window = np.hanning(count + 1)[:count]
    amplitude = 2 * np.abs(np.fft.rfft((current - current.mean()) * window)) / window.sum()
    last = int(upper_hz * count / sample_hz)
    index = spectrum.DC_BINS + 1 + int(np.argmax(amplitude[spectrum.DC_BINS + 1:last + 1]))
    return 20 * np.log10(max(amplitude[index], 1e-30) / full_scale), index * sample_hz / count


def tone_text(level_db, frequency):
    if level_db < FLOOR_DB:
        return f"none above {FLOOR_DB} dB"
    return f"{level_db:.1f} dB at {frequency / 1e3:.2f} kHz"


def dwa_tones(parameters, currents):
    """Largest in-band and overall tone of the DAC current for constant inputs, with the given unit currents."""
    rows = []
    full_scale = currents.sum()
    for level in CONSTANT_INPUTS:
        selections = dwa.selections(modulator.second_order(np.full(TONE_COUNT, level)))
        current = selections @ currents
        in_band = largest_tone(current, parameters.clock_hz, full_scale, BAND_HZ)
        anywhere = largest_tone(current, parameters.clock_hz, full_scale, parameters.clock_hz / 2)
        rows.append((level, in_band, anywhere))
    return rows


def slow_sine(parameters, currents):
    """In-band SNDR of the DAC current for a -6 dB sine near 1 kHz."""
    tone_bin = spectrum.coherent_bin(1e3, parameters.clock_hz, TONE_COUNT)
    levels = chain.sine_levels(tone_bin, TONE_COUNT, 0, -6.0)
    current = dwa.selections(modulator.second_order(levels)) @ currents
    return spectrum.in_band_sndr(current, parameters.clock_hz, tone_bin, BAND_HZ)


# DOCUMENT

def spread(currents):
    errors = currents / currents.mean() - 1
    return 100 * currents.std(ddof=1) / currents.mean(), 100 * np.max(np.abs(errors))


def worst(samples):
    """The sample whose units spread most (sigma over mean); None for no samples."""
    return max(samples, key=lambda sample: spread(samples[sample])[0]) if samples else None


def write(parameters, figures, samples, failed, mismatch_error):
    nominal = np.asarray(parameters.unit_currents_a)
    worst_sample = worst(samples)
    lines = ["# Behavioural model records", ""]
    lines += [
        "The behavioural model (the `model` package) runs the chain once a cycle: a second-order modulator with "
        "error feedback, NTF (1 - z^-1)^2 and a nine-level quantizer, the DWA pointer, the eight unit currents into "
        "rdac, the DAC node sampled in PH1, the discrete-time biquad with both OTAs' finite gain and what PH2 "
        "leaves undone of each move, and the VSET filter, which PH1 joins to OUT2 through OTA2's output "
        "resistance. kT/C noise is drawn for every switched branch in both phases, so the noise "
        "figures below are an estimate from those terms alone, not a noise simulation of the clocked circuit.",
        "",
        f"This file is written by scripts/model_records.py, which `make model-records` runs. The model's parameters "
        f"come from the block simulations of one `signoff sim {SIGN_OFF} model --corner tt` made by the same script "
        f"({MODEL_RUN}/parameters.json), on the schematic with the extracted unit array. doc/model_spectrum.png, "
        "drawn by scripts/plot_model_spectrum.py from the same parameters, shows the in-band spectrum at -6 dBFS.",
        "",
    ]
    lines += ["That run printed:", "", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in figures.items()]
    lines.append("")

    # SNDR
    lines += ["## SNDR against input level", "",
              "A sine near 3 kHz on an FFT bin, 2^16 cycles after 4096 cycles of lead-in, VSET once a cycle, "
              f"in-band SNDR over {BAND_HZ / 1e3:g} kHz from a Hann window with {spectrum.DC_BINS} bins left out "
              f"above DC and {spectrum.TONE_BINS} on each side of the tone. Level is relative to a full-scale swing "
              f"of codes 0 to 8. The noise seed is {SEED}.", ""]
    nominal_sweep = sndr_sweep(parameters)
    columns = ["level (dBFS)", "SNDR, units as simulated (dB)"]
    worst_sweep = None
    if worst_sample:
        worst_sweep = sndr_sweep(with_units(parameters, samples[worst_sample]))
        columns.append(f"SNDR, units of mismatch sample {worst_sample} (dB)")
    lines += ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for level in LEVELS_DB:
        row = [str(level), nominal_sweep[level]] + ([worst_sweep[level]] if worst_sweep else [])
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")

    # TONES
    lines += ["## DWA tones", "",
              f"The DAC current (the sum of the selected unit currents) over {TONE_COUNT} cycles for constant inputs, "
              "through the modulator and the DWA pointer, Hann window. Each entry is the largest component above the DC "
              "bins in dB of the full-scale current, and its frequency. With equal units the current is the code "
              "times one unit, so only the modulator's own pattern shows. With unequal units DWA moves the mismatch "
              "to the pointer's rotation frequency, fs times the input over 8 (folded), which falls in band only "
              "for inputs near 0 or 8.", ""]
    sets = [("as simulated", nominal)]
    if worst_sample:
        sets.append((f"of mismatch sample {worst_sample}", samples[worst_sample]))
    lines += ["| input (levels) | units | largest in band | largest up to fs/2 |", "|---|---|---|---|"]
    for name, currents in sets:
        for level, (band_db, band_hz), (any_db, any_hz) in dwa_tones(parameters, np.asarray(currents)):
            lines.append(f"| {level:g} | {name} | {tone_text(band_db, band_hz)} | {tone_text(any_db, any_hz)} |")
    lines.append("")
    lines += ["A slow input, a -6 dB sine near 1 kHz, gives an in-band SNDR of the DAC current of "
              + " and ".join(f"{slow_sine(parameters, np.asarray(currents)):.1f} dB with the units {name}"
                             for name, currents in sets) + ".", "",
              "Entries under -200 dB are the numerical floor of a pattern with no tone.", ""]

    # MISMATCH
    lines += ["## Unit errors under mismatch", ""]
    if mismatch_error:
        lines += [f"The mismatch samples could not be run: {mismatch_error}. The sections above then use the units as "
                  "simulated only.", ""]
    else:
        lines += [f"`signoff sim {SIGN_OFF} unit_match --corner tt --samples {SAMPLES}` (runs in {MISMATCH_OUT}) gives "
                  "each unit's current into rdac, one unit on at a time, on the extracted array. "
                  f"{len(samples)} of {SAMPLES} samples ran. The worst sample, by the sigma of its eight units "
                  f"over their mean, is sample {worst_sample}, and its currents are the ones used above.", ""]
        lines += ["| sample | sigma over mean (%) | largest unit error (%) |", "|---|---|---|"]
        for sample in range(1, SAMPLES + 1):
            if sample in samples:
                sigma, largest = spread(samples[sample])
                lines.append(f"| {sample} | {sigma:.3f} | {largest:.3f} |")
            else:
                lines.append(f"| {sample} | failed: {failed[sample]} | |")
        lines.append("")
    DOC.write_text("\n".join(lines))


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the runs of the last call instead of running again")
    options = parser.parse_args(arguments)
    try:
        parameters, figures = model_run(options.reuse)
    except (SweepError, ParameterError, MeasureError) as error:
        DOC.write_text("# Behavioural model records\n\nThe model bench at tt could not be run, so no record was made: "
                       f"{error}\n")
        print(f"error: the model bench at tt failed: {error}", file=sys.stderr)
        return 1
    samples, failed, mismatch_error = {}, {}, ""
    try:
        samples, failed = mismatch_samples(options.cores, options.reuse)
    except SweepError as error:
        mismatch_error = str(error)
    write(parameters, figures, samples, failed, mismatch_error)
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
