"""Run the set-point bench over fixed-seed mismatch samples at tt level 4 and at the worst systematic point, and write doc/mismatch.md."""

import re
import statistics
import sys
from pathlib import Path

import numpy

from scripts import sweep_runs, systematic_table
from scripts.results_table import limit_text, meets
from scripts.sweep_runs import SweepError

CONFIG = Path("sweeps/mismatch.toml")
SIGN_OFF = Path("signoff/ranked_vset.toml")
DOC = Path("doc/mismatch.md")
RUNS = Path("build/mismatch")
BENCH = "setpoint"
CORNER = "tt"
LEVEL = 4
SAMPLES = 30
JUDGING_ROW = "function"
FIGURE = "vset_offset_mv"
FIGURES = [FIGURE, "vset_drift_mv", "ota1_input_mv", "ota2_input_mv"]


def runs_folder(corner, level):
    return RUNS / f"{corner}_level{level}"


def sample_point(corner, level, sample):
    """The point of one sample as signoff names it, such as 'tt level=4.0 sample 3'."""
    return f"{systematic_table.point(corner, level)} sample {sample}"


def command(corner, level, samples):
    """The corner, samples and level that one point's sweep passes to signoff."""
    return {"corners": [corner], "samples": samples, "at": f"level={level}"}


def largest_systematic():
    """The (corner, level) of the last `make systematic` whose FIGURE is furthest from zero, with that figure."""
    log = Path(f"{systematic_table.OUT}.log")
    if not log.is_file():
        raise SweepError(f"{log} is missing, so the point with the largest systematic error is unknown (run make systematic first)")
    corners = sweep_runs.corner_names(systematic_table.CONFIG)
    runs = len(corners) * len(systematic_table.LEVELS)
    values, failed = systematic_table.collect(log.read_text(), systematic_table.OUT, corners)
    if failed:
        (corner, level), reason = next(iter(failed.items()))
        raise SweepError(f"{len(failed)} of {runs} systematic runs in {systematic_table.OUT} gave no figures "
                         f"(first {corner} level {level}: {reason})")
    if not values or len(values) < runs:
        raise SweepError(f"the systematic runs in {systematic_table.OUT} gave {len(values)} of {runs} figures")
    key = systematic_table.worst(values)
    return key, values[key][FIGURE]


def collect(text, folder, corner, level, samples):
    """{sample: {figure: value}} for the samples that ran, {sample: reason} for those that failed, and a doubt about the count."""
    outcomes = sweep_runs.read_outcomes(text)
    where = systematic_table.point(corner, level)
    fault = outcomes.get((BENCH, where))
    if fault is None:
        raise SweepError(f"the sweep printed nothing for {BENCH} at {where}")
    values, failed = {}, {}
    for sample in range(1, samples + 1):
        run = Path(folder) / "spec" / BENCH / sweep_runs.folder_name(sample_point(corner, level, sample))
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


def section(corner, level, values, failed, row, samples, commit="", sweep_failure=""):
    """The part of the document for one point, under its own heading."""
    options = command(corner, level, samples)
    how = f"signoff sim of {CONFIG} with --corner {corner} --samples {options['samples']} --at {options['at']}"
    lines = sweep_runs.opening("scripts/mismatch_table.py", "mismatch", how, runs_folder(corner, level), commit)
    if sweep_failure:
        lines += [f"The sweep failed: {sweep_failure}", ""]
    if values:
        found = worst([figures[FIGURE] for figures in values.values()])
        verdict = "meets" if meets(row, abs(found)) else "misses"
        misses = sum(not meets(row, abs(figures[FIGURE])) for figures in values.values())
        lines += [
            f"{len(values)} of {samples} samples ran and {misses} of them miss the {JUDGING_ROW} row. "
            f"The worst set-point error is {found:.4g} mV, which {verdict} the {JUDGING_ROW} row.",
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

    # one level down, under the point's heading
    return ["", f"## {corner} at level {level}", *("#" + line if line.startswith("## ") else line for line in lines)]


def choice(largest):
    """The sentences that say which points are run and why."""
    (corner, level), offset = largest
    if (corner, level) == (CORNER, LEVEL):
        return (f"The largest systematic error in the runs of the last make systematic ({systematic_table.OUT}, described in Systematic set-point) "
                f"is {offset:.3g} mV, at {CORNER} at level {LEVEL} itself, so no second point is run.")
    return (f"The second point is {corner} at level {level}, the corner and level with the largest systematic error in the runs of the last make systematic "
            f"({offset:.3g} mV in {systematic_table.OUT}, described in Systematic set-point). Mismatch there adds to the most error without it.")


def document(results, row, samples, largest):
    """results holds (corner, level, values, failed, commit, sweep_failure) for each point, tt at level 4 first."""
    points = " and ".join(f"{corner} at level {level}" for corner, level, *_ in results)
    lines = [
        "# Set-point under mismatch",
        "",
        "The function rows run without mismatch, while the offsets of both OTAs reach VSET through the biquad. "
        f"We run the set-point bench (benches/setpoint.sp) over {samples} fixed-seed mismatch samples at {points}, "
        "with the DAC node fed 10 uA a unit from the bench into rdac. "
        "The bench holds the bias mirror, the clock generator, the switched-capacitor network, both OTAs and the VSET filter with 2 pF on VSET, "
        "and starts from a supply ramp. " + choice(largest),
        "",
        f"{FIGURE} is VSET less the DAC node less 0.3 V, each averaged over the last 8 clock cycles of 72 (32 to 36 us). "
        "vset_drift_mv is its change from the 8 cycles before, which shows how far VSET still is from rest at the end of the run. "
        "ota1_input_mv and ota2_input_mv are each OTA's summing node less VCM late in both phases, which is the OTA's input error. "
        f"Every sample of each point is judged in magnitude against the {JUDGING_ROW} row of {SIGN_OFF} ({limit_text(row)}).",
    ]
    for corner, level, values, failed, commit, sweep_failure in results:
        lines += section(corner, level, values, failed, row, samples, commit, sweep_failure)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    options = sweep_runs.options(__doc__, str(RUNS), arguments)

    row = sweep_runs.rows_by_name(sweep_runs.load_config(SIGN_OFF)).get(JUDGING_ROW)
    if row is None:
        raise SystemExit(f"{SIGN_OFF} has no row {JUDGING_ROW}")
    corners = sweep_runs.corner_names(CONFIG)
    try:
        largest = largest_systematic()
    except SweepError as error:
        raise SystemExit(f"mismatch_table: {error}") from error
    points = list(dict.fromkeys([(CORNER, LEVEL), largest[0]]))
    if unknown := [corner for corner, _ in points if corner not in corners]:
        raise SystemExit(f"{CONFIG} has no corner {unknown[0]}")

    results = []
    for corner, level in points:
        out = runs_folder(corner, level)
        if options.write_only:
            log = Path(f"{out}.log")
            if not log.is_file():
                raise SystemExit(f"mismatch_table: {log} is missing, so there are no runs at {corner} level {level} to write from (run make mismatch)")
            text = log.read_text()
        else:
            text = sweep_runs.sweep(CONFIG, [BENCH], out, options.cores, **command(corner, level, SAMPLES))
        try:
            commit = sweep_runs.commit_of(out)
        except SweepError as error:
            raise SystemExit(f"mismatch_table: {error}") from error
        try:
            values, failed, sweep_failure = collect(text, out, corner, level, SAMPLES)
        except SweepError as error:
            values, failed, sweep_failure = {}, {}, str(error)
        results.append((corner, level, values, failed, commit, sweep_failure))

    DOC.write_text(document(results, row, SAMPLES, largest))
    for corner, level, values, failed, commit, sweep_failure in results:
        print(f"{DOC}: {len(values)} of {SAMPLES} samples gave figures at {corner} level {level}" + (f"; {sweep_failure}" if sweep_failure else ""))
    return 1 if any(failed or sweep_failure or len(values) < SAMPLES for _, _, values, failed, _, sweep_failure in results) else 0


if __name__ == "__main__":
    sys.exit(main())
