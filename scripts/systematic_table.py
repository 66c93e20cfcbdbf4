"""Run the set-point bench without mismatch at levels 0, 4 and 8 at every corner and write doc/systematic.md."""

import sys
from pathlib import Path

from scripts import sweep_runs
from scripts.sweep_runs import SweepError

CONFIG = Path("sweeps/systematic.toml")
DOC = Path("doc/systematic.md")
OUT = Path("build/systematic/runs")
BENCH = "setpoint"
LEVELS = (0, 4, 8)
BUDGET_MV = 1.0               # the systematic line of the set-point budget
FIGURE = "vset_offset_mv"
FIGURES = [FIGURE, "vset_drift_mv", "ota1_input_mv", "ota2_input_mv"]


def point(corner, level):
    return f"{corner} level={float(level)}"


def collect(text, folder, corners):
    """{(corner, level): {figure: value}} for the runs that gave figures, and {(corner, level): reason} for the others."""
    keys = [(corner, level) for corner in corners for level in LEVELS]
    return sweep_runs.collect_runs(sweep_runs.read_outcomes(text), folder, BENCH, keys, lambda key: point(*key), FIGURES)


def worst(values):
    """The run furthest from zero in FIGURE; the first of equal magnitudes."""
    return max(values, key=lambda key: abs(values[key][FIGURE]))


def document(values, failed, corners, sweep_failure="", commit=""):
    lines = [
        "# Systematic set-point",
        "",
        "The set-point bench (benches/setpoint.sp) runs without mismatch at levels 0, 4 and 8 at each corner of signoff/ranked_vset.limits.toml. "
        "The DAC node is fed ten microamperes a unit from the bench into rdac. "
        f"{FIGURE} is VSET less the DAC node less 0.3 V averaged over the last 8 clock cycles of 72 (32 to 36 us), "
        "and vset_drift_mv is its change from the 8 cycles before. "
        f"What is left without mismatch comes from the charges that the switches leave on SUM1, B1 and OUT1 and from the OTAs' finite gain, "
        f"and the set-point budget holds it within {BUDGET_MV:g} mV at every level and corner.",
        *sweep_runs.opening("scripts/systematic_table.py", "systematic", f"signoff sim of {CONFIG} with --at level=0,4,8", OUT, commit),
    ]
    if sweep_failure:
        lines += [f"The sweep failed: {sweep_failure}", ""]
    runs = len(corners) * len(LEVELS)
    if values:
        corner, level = worst(values)
        found = values[(corner, level)][FIGURE]
        verdict = "within" if abs(found) <= BUDGET_MV else "outside"
        lines += [f"{len(values)} of {runs} runs gave figures. The largest error is {found:.3g} mV at level {level} at {corner}, "
                  f"{verdict} the {BUDGET_MV:g} mV of the budget.", ""]
    header = " | ".join(f"level {level}" for level in LEVELS)
    lines += [f"| corner | {header} |", "|---|" + "---|" * len(LEVELS)]
    for corner in corners:
        cells = []
        for level in LEVELS:
            if (corner, level) in values:
                found = values[(corner, level)]
                cell = f"{found[FIGURE]:.3g} (drift {found['vset_drift_mv']:.2g})"
                cells.append(cell + (" (outside)" if abs(found[FIGURE]) > BUDGET_MV else ""))
            else:
                cells.append("run failed")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "## OTA input errors", "", "| corner | level | ota1_input_mv | ota2_input_mv |", "|---|---|---|---|"]
    for (corner, level), found in values.items():
        lines.append(f"| {corner} | {level} | {found['ota1_input_mv']:.3g} | {found['ota2_input_mv']:.3g} |")
    lines += sweep_runs.failed_runs(failed, lambda key: f"{key[0]} level {key[1]}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    options = sweep_runs.options(__doc__, "build/systematic", arguments)

    corners = sweep_runs.corner_names(CONFIG)
    if not corners:
        raise SystemExit(f"{CONFIG} has no corners")
    at = "level=" + ",".join(str(level) for level in LEVELS)
    text = Path(f"{OUT}.log").read_text() if options.write_only else sweep_runs.sweep(CONFIG, [BENCH], OUT, options.cores, at=at)
    try:
        commit = sweep_runs.commit_of(OUT)
    except SweepError as error:
        raise SystemExit(str(error)) from error
    try:
        values, failed = collect(text, OUT, corners)
        sweep_failure = ""
    except SweepError as error:
        values, failed, sweep_failure = {}, {}, str(error)
    DOC.write_text(document(values, failed, corners, sweep_failure, commit))
    runs = len(corners) * len(LEVELS)
    print(f"{DOC}: {len(values)} of {runs} runs gave figures" + (f"; {sweep_failure}" if sweep_failure else ""))
    return 1 if failed or sweep_failure or len(values) < runs else 0


if __name__ == "__main__":
    sys.exit(main())
