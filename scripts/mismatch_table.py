"""Run the set-point bench over fixed-seed mismatch samples at tt and write doc/mismatch.md."""

import re
import statistics
import sys
from pathlib import Path

import numpy

from scripts import sweep_runs
from scripts.results_table import limit_text, meets
from scripts.sweep_runs import SweepError

CONFIG = Path("sweeps/mismatch.toml")
SIGN_OFF = Path("signoff/ranked_vset.toml")
DOC = Path("doc/mismatch.md")
OUT = Path("build/mismatch/runs")
BENCH = "setpoint"
CORNER = "tt"
SAMPLES = 30
JUDGING_ROW = "function"
FIGURE = "vset_offset_mv"
FIGURES = [FIGURE, "vset_drift_mv", "ota1_input_mv", "ota2_input_mv"]


def sample_point(sample):
    return f"{CORNER} sample {sample}"


def collect(text, folder, samples):
    """{sample: {figure: value}} for the samples that ran, {sample: reason} for those that failed, and a doubt about the count."""
    outcomes = sweep_runs.read_outcomes(text)
    fault = outcomes.get((BENCH, CORNER))
    if fault is None:
        raise SweepError(f"the sweep printed nothing for {BENCH} at {CORNER}")
    values, failed = {}, {}
    for sample in range(1, samples + 1):
        run = Path(folder) / "spec" / BENCH / sweep_runs.folder_name(sample_point(sample))
        try:
            error = sweep_runs.first_error(run)
            if error:
                raise SweepError(error)
            if fault and str(run / "run.log") in fault:
                raise SweepError(fault)
            values[sample] = {name: sweep_runs.printed(run, name) for name in FIGURES}
        except SweepError as error:
            failed[sample] = str(error)
    counted = re.match(r"(\d+) of \d+ runs failed", fault or "")
    doubt = ""
    if fault and len(failed) < (int(counted[1]) if counted else 1):
        doubt = f"signoff reported failed runs that the logs do not show ({fault})"
    return values, failed, doubt


def contributions(values):
    """Least-squares gains from each OTA's input error to the set-point error, and the spread that they leave."""
    if len(values) < 4:
        return None
    rows = list(values.values())
    inputs = numpy.array([[figures["ota1_input_mv"], figures["ota2_input_mv"], 1.0] for figures in rows])
    offsets = numpy.array([figures[FIGURE] for figures in rows])
    (gain1, gain2, constant), *_ = numpy.linalg.lstsq(inputs, offsets, rcond=None)
    rest = offsets - inputs @ numpy.array([gain1, gain2, constant])
    return {"gain1": gain1, "gain2": gain2, "constant": constant,
            "sigma1": gain1 * numpy.std(inputs[:, 0], ddof=1), "sigma2": gain2 * numpy.std(inputs[:, 1], ddof=1),
            "rest": numpy.std(rest, ddof=1)}


def worst(numbers):
    """The value furthest from zero; the first of equal magnitudes."""
    return max(numbers, key=abs)


def summary(values, row):
    lines = ["| figure | mean | sigma | worst | limit |", "|---|---|---|---|---|"]
    for name in FIGURES:
        numbers = [figures[name] for figures in values.values()]
        sigma = statistics.stdev(numbers) if len(numbers) > 1 else float("nan")
        limit = limit_text(row) + " in magnitude" if name == FIGURE else ""
        lines.append(f"| {name} | {statistics.fmean(numbers):.4g} | {sigma:.3g} | {worst(numbers):.4g} | {limit} |")
    return lines


def document(values, failed, row, samples, sweep_failure=""):
    lines = [
        "# Set-point under mismatch",
        "",
        "The function rows run without mismatch, while the offsets of both OTAs reach VSET through the biquad. "
        f"We run the set-point bench (benches/setpoint.sp) at level 4, with the DAC node fed 40 uA from the bench into rdac, over {samples} fixed-seed mismatch samples at tt. "
        "The bench holds the bias mirror, the clock generator, the switched-capacitor network, both OTAs and the VSET filter with 2 pF on VSET, "
        "and starts from a supply ramp.",
        "",
        f"{FIGURE} is VSET less the DAC node less 0.3 V, each averaged over the last 8 clock cycles of 72 (32 to 36 us). "
        "vset_drift_mv is its change from the 8 cycles before, which shows how far VSET still is from rest at the end of the run. "
        "ota1_input_mv and ota2_input_mv are each OTA's summing node less VCM late in both phases, which is the OTA's input error. "
        f"The worst sample is judged in magnitude against the {JUDGING_ROW} row of {SIGN_OFF} ({limit_text(row)}).",
        *sweep_runs.opening("scripts/mismatch_table.py", "mismatch", f"signoff sim of {CONFIG}", OUT),
    ]
    if sweep_failure:
        lines += [f"The sweep failed: {sweep_failure}", ""]
    if values:
        found = worst([figures[FIGURE] for figures in values.values()])
        verdict = "meets" if meets(row, abs(found)) else "misses"
        lines += [
            f"{len(values)} of {samples} samples ran. The worst set-point error is {found:.4g} mV, which {verdict} the {JUDGING_ROW} row.",
            "",
            *summary(values, row),
        ]
        fit = contributions(values)
        if fit:
            lines += [
                "",
                "## Where the error comes from",
                "",
                f"A least-squares fit over the samples gives {FIGURE} = {fit['gain1']:.3g} ota1_input_mv {fit['gain2']:+.3g} ota2_input_mv {fit['constant']:+.3g} mV. "
                f"OTA1's input error then accounts for {abs(fit['sigma1']):.3g} mV of the sigma at VSET and OTA2's for {abs(fit['sigma2']):.3g} mV, "
                f"and {fit['rest']:.3g} mV is left to the rest (capacitor and switch mismatch).",
            ]
    lines += ["", "## Samples", "", "| sample | " + " | ".join(FIGURES) + " |", "|---|" + "---|" * len(FIGURES)]
    for sample in range(1, samples + 1):
        if sample in values:
            cells = [f"{values[sample][name]:.4g}" for name in FIGURES]
            if not meets(row, abs(values[sample][FIGURE])):
                cells[0] += " (miss)"
        else:
            cells = ["run failed"] + [""] * (len(FIGURES) - 1)
        lines.append(f"| {sample} | " + " | ".join(cells) + " |")
    lines += sweep_runs.failed_runs(failed, lambda sample: f"sample {sample}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    options = sweep_runs.options(__doc__, "build/mismatch", arguments)

    row = sweep_runs.rows_by_name(sweep_runs.load_config(SIGN_OFF)).get(JUDGING_ROW)
    if row is None:
        raise SystemExit(f"{SIGN_OFF} has no row {JUDGING_ROW}")
    text = Path(f"{OUT}.log").read_text() if options.write_only else sweep_runs.sweep(CONFIG, [BENCH], OUT, options.cores, samples=SAMPLES)
    try:
        values, failed, sweep_failure = collect(text, OUT, SAMPLES)
    except SweepError as error:
        values, failed, sweep_failure = {}, {}, str(error)
    DOC.write_text(document(values, failed, row, SAMPLES, sweep_failure))
    print(f"{DOC}: {len(values)} of {SAMPLES} samples gave figures" + (f"; {sweep_failure}" if sweep_failure else ""))
    return 1 if failed or sweep_failure or len(values) < SAMPLES else 0


if __name__ == "__main__":
    sys.exit(main())
