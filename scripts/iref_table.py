"""Run the psrr bench with capacitance from the IREF pin to VSS at the five corners, and write doc/iref.md."""

import sys
from pathlib import Path

from scripts import sweep_runs
from scripts.results_table import limit_text, meets
from scripts.sweep_runs import SweepError

CONFIG = Path("sweeps/iref.toml")
SIGN_OFF = Path("signoff/ranked_vset.toml")
DOC = Path("doc/iref.md")
OUT = Path("build/iref/corners")        # every row's case at every corner
TT_OUT = Path("build/iref/tt")          # more capacitance, at tt alone
BENCH = "psrr"
TT_ONLY_PF = 3.0
FIGURES = ["psrr_db", "vset_1p5mhz_uv", "vset_0p5mhz_uv"]


def point(corner, pf):
    return f"{corner} c_iref_pf={float(pf)}"


def judged_rows(config, sign_off):
    """[(row, capacitance in pF)] of the sweep; each row must be the sign-off's psrr row, no easier."""
    psrr = sweep_runs.rows_by_name(sign_off).get(BENCH)
    if psrr is None:
        raise SweepError(f"{SIGN_OFF} has no row {BENCH}")
    rows = []
    for row in config.get("spec", []):
        if row["figure"] != psrr["figure"] or "min" not in row or row["min"] < psrr["min"]:
            raise SweepError(f"the sweep's row {row['name']} is not the row {BENCH} of {SIGN_OFF} ({psrr['figure']}, {limit_text(psrr)})")
        if "c_iref_pf" not in row.get("at", {}):
            raise SweepError(f"the sweep's row {row['name']} sets no c_iref_pf")
        rows.append((row, float(row["at"]["c_iref_pf"])))
    if not rows:
        raise SweepError(f"{CONFIG} has no rows")
    return rows


def collect(text, folder, corners, capacitances):
    """{(corner, pF): {figure: value}} for the runs that gave figures, and {(corner, pF): reason} for the others."""
    keys = [(corner, pf) for corner in corners for pf in capacitances]
    return sweep_runs.collect_runs(sweep_runs.read_outcomes(text), folder, BENCH, keys, lambda key: point(*key), FIGURES)


def least(values, pf):
    """(corner, psrr_db) of the least rejection with pf on the pin; the first corner of equal figures."""
    found = [(corner, figures["psrr_db"]) for (corner, at), figures in values.items() if at == pf]
    return min(found, key=lambda pair: pair[1]) if found else None


def cell_text(figures, row=None):
    text = f"{figures['psrr_db']:.2f} ({figures['vset_1p5mhz_uv']:.0f}, {figures['vset_0p5mhz_uv']:.0f})"
    return text + (" (miss)" if row is not None and not meets(row, figures["psrr_db"]) else "")


def document(rows, corners, values, failed, tt_values, commit="", sweep_failure=""):
    lines = [
        "# Capacitance on the IREF pin",
        "",
        "The IREF pin is the drain of the bias mirror's reference cascode, and its voltage follows VDDA. "
        "A capacitance from the pin to VSS draws C dV/dt of any VDDA ripple out of the 10 uA reference, "
        "about 0.47 uA a picofarad at 50 mV and 1.5 MHz, and every unit copies that current into the DAC node. "
        "Here the psrr bench (benches/psrr.sp: code 4, DWA running, 50 mV at 1.5 MHz on VDDA, the worse of the 1.5 MHz tone "
        "and its 0.5 MHz alias at VSET) runs with the capacitance of each row of the sweep at the five corners of signoff/ranked_vset.limits.toml, "
        f"and with {TT_ONLY_PF:g} pF at tt alone. The sign-off's psrr row runs with nothing on the pin.",
        "",
        f"This file is written by scripts/iref_table.py, which `make iref` runs (signoff sim of {CONFIG} with --at c_iref_pf"
        + (f" on commit {commit}" if commit else "") + f", runs in {OUT} and {TT_OUT}). "
        "As in the sign-off, unit_array is simulated from its extracted layout (capacitance only), and every other block from its schematic with estimated wire loads. "
        "These runs are outside CI, whose full-chain decks would otherwise simulate more than their budget of 450 us.",
        "",
        "## Result",
        "",
    ]
    if sweep_failure:
        lines += [f"The sweep failed: {sweep_failure}", ""]
    for row, pf in rows:
        found = least(values, pf)
        if found is None:
            lines.append(f"- {row['name']} ({pf:g} pF): no run gave figures.")
            continue
        corner, value = found
        verdict = "meets" if meets(row, value) else "misses"
        lines.append(f"- {row['name']} ({pf:g} pF on the pin): the least rejection is {value:.2f} dB at {corner}, which {verdict} the row ({limit_text(row)}).")
    lines += [
        "",
        "Each cell gives psrr_db, then the 1.5 MHz and 0.5 MHz amplitudes at VSET in uV.",
        "",
        "| corner | " + " | ".join(f"{row['name']}, {pf:g} pF" for row, pf in rows) + " |",
        "|---|" + "---|" * len(rows),
    ]
    for corner in corners:
        cells = [cell_text(values[(corner, pf)], row) if (corner, pf) in values else "run failed" for row, pf in rows]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", f"## {TT_ONLY_PF:g} pF at tt", ""]
    if ("tt", TT_ONLY_PF) in tt_values:
        figures = tt_values[("tt", TT_ONLY_PF)]
        psrr = rows[0][0]
        verdict = "meets" if meets(psrr, figures["psrr_db"]) else "misses"
        lines.append(f"psrr_db is {cell_text(figures)}, which {verdict} the psrr row ({limit_text(psrr)}).")
    else:
        lines.append("The run gave no figures.")
    lines += sweep_runs.failed_runs(failed, lambda key: f"{key[0]} with {key[1]:g} pF")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    options = sweep_runs.options(__doc__, "build/iref", arguments)
    try:
        config = sweep_runs.load_config(CONFIG)
        rows = judged_rows(config, sweep_runs.load_config(SIGN_OFF))
    except SweepError as error:
        raise SystemExit(f"iref_table: {error}") from error
    corners = [corner["name"] for corner in config.get("corner", [])]
    capacitances = [pf for _, pf in rows]
    at = "c_iref_pf=" + ",".join(f"{pf:g}" for pf in capacitances)

    text = Path(f"{OUT}.log").read_text() if options.write_only else sweep_runs.sweep(CONFIG, [BENCH], OUT, options.cores, at=at)
    tt_text = Path(f"{TT_OUT}.log").read_text() if options.write_only else sweep_runs.sweep(
        CONFIG, [BENCH], TT_OUT, options.cores, corners=["tt"], at=f"c_iref_pf={TT_ONLY_PF:g}")
    try:
        commit = sweep_runs.commit_of(OUT)
    except SweepError as error:
        raise SystemExit(f"iref_table: {error}") from error
    sweep_failure = ""
    try:
        values, failed = collect(text, OUT, corners, capacitances)
    except SweepError as error:
        values, failed, sweep_failure = {}, {}, str(error)
    try:
        tt_values, tt_failed = collect(tt_text, TT_OUT, ["tt"], [TT_ONLY_PF])
    except SweepError as error:
        tt_values, tt_failed = {}, {("tt", TT_ONLY_PF): str(error)}
    failed.update(tt_failed)
    DOC.write_text(document(rows, corners, values, failed, tt_values, commit, sweep_failure))
    runs = len(corners) * len(capacitances) + 1
    gave = len(values) + len(tt_values)
    print(f"{DOC}: {gave} of {runs} runs gave figures" + (f"; {sweep_failure}" if sweep_failure else ""))
    return 1 if failed or sweep_failure or gave < runs else 0


if __name__ == "__main__":
    sys.exit(main())
