"""Run the block benches at the crossed corners and the full chain at the two worst of them, and write doc/crossed.md."""

import sys
from pathlib import Path

from scripts import sweep_runs
from scripts.results_table import limit_text, meets
from scripts.sweep_runs import SweepError

CONFIG = Path("sweeps/crossed.toml")
SIGN_OFF = Path("signoff/ranked_vset.toml")
DOC = Path("doc/crossed.md")
OUT = Path("build/crossed")
CHAIN_BENCHES = ["ripple", "psrr"]
BLOCK_RUN = "blocks"
CHAIN_RUN = "chain"


def crossing_conditions(crossing):
    return [crossing["name"], crossing["process"], f"{crossing['vdd']:g}", f"{crossing['params']['vddd']:g}",
            f"{crossing['temp']:g}", crossing.get("res", "typical")]


def netlists(config):
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if not drawn:
        return "Every block is simulated from its schematic with estimated wire loads."
    return (f"As in the sign-off, {' and '.join(drawn)} is simulated from its extracted layout (capacitance only), "
            "and every other block from its schematic with estimated wire loads.")


def recorded_rows(config, sign_off):
    """(row of the sweep, row of the sign-off that judges it), in the sweep's order."""
    judged = sweep_runs.rows_by_name(sign_off)
    pairs = []
    for row in config.get("spec", []):
        match = judged.get(row["name"])
        if match is None or match["figure"] != row["figure"]:
            raise SweepError(f"the sweep's row {row['name']} ({row['figure']}) has no row of that name and figure in {SIGN_OFF}")
        pairs.append((row, match))
    return pairs


def bench_of(row):
    return row["figure"].split(".")[0]


def collect(outcomes, folder, pairs, bench, crossing):
    """{row name: value or SweepError} for one run, or a SweepError for the whole run."""
    key = (bench, crossing)
    if key not in outcomes:
        return SweepError("the sweep printed nothing for this run")
    if outcomes[key]:
        return SweepError(outcomes[key])
    values = {}
    for row, _ in pairs:
        if bench_of(row) == bench:
            try:
                values[row["name"]] = sweep_runs.printed(folder / "spec" / bench / sweep_runs.folder_name(crossing), row["figure"].split(".")[1])
            except SweepError as error:
                values[row["name"]] = error
    return values


def worst_crossings(results, pairs, crossings, count=2):
    """The crossings with the least phase margin and, among the rest, the shortest loaded filter time constant."""
    judged = {row["name"]: match for row, match in pairs}

    def figure(name, crossing):
        run = results.get((bench_of(judged[name]), crossing))
        value = run.get(name) if isinstance(run, dict) else None
        return value if isinstance(value, float) else None

    chosen = []
    for name in ("stability", "filter_tau_loaded"):
        found = [(figure(name, crossing), crossing) for crossing in crossings if crossing not in chosen]
        found = [(value, crossing) for value, crossing in found if value is not None]
        if found:
            chosen.append(min(found, key=lambda pair: pair[0])[1])
    if len(chosen) < count:
        raise SweepError("the block runs gave too few figures to choose the full-chain crossings")
    return chosen[:count]


def cell_text(value, row):
    if isinstance(value, SweepError):
        return "no value"
    return f"{value:.4g}" + ("" if meets(row, value) else " (miss)")


def table(results, pairs, crossings, benches):
    shown = [(row, match) for row, match in pairs if bench_of(row) in benches]
    lines = ["| crossing | " + " | ".join(f"{row['name']} ({limit_text(match)})" for row, match in shown) + " |",
             "|---|" + "---|" * len(shown)]
    for crossing in crossings:
        cells = []
        for row, match in shown:
            run = results.get((bench_of(row), crossing))
            if run is None:
                cells.append("not run")
            elif isinstance(run, SweepError):
                cells.append("run failed")
            else:
                cells.append(cell_text(run[row["name"]], match))
        lines.append(f"| {crossing} | " + " | ".join(cells) + " |")
    return lines


def problems(results, pairs):
    found, misses = [], []
    judged = {row["name"]: (row, match) for row, match in pairs}
    for (bench, crossing), run in results.items():
        if isinstance(run, SweepError):
            found.append(f"- {bench} at {crossing}: the run failed ({run})")
            continue
        for name, value in run.items():
            row, match = judged[name]
            if isinstance(value, SweepError):
                found.append(f"- {bench} at {crossing}: {name} has no value ({value})")
            elif not meets(match, value):
                misses.append(f"- {name} at {crossing}: {row['figure']} = {value:.4g}, {limit_text(match)}")
    return found, misses


def document(config, pairs, results, block_benches, chain_crossings, chain_reason, commit):
    crossings = [crossing["name"] for crossing in config["corner"]]
    failures, misses = problems(results, pairs)
    lines = [
        "# Crossed corners",
        "",
        "The locked corners pair slow MOS with the low supply and fast MOS with the high one, and move the resistors and capacitors with the MOS. "
        "Here we run each block's shortest bench at the crossings that the specification's ranges allow (supply 1.08 to 1.32 V, -40 to 125 C), "
        "with the figures of the project's rows judged against those rows. "
        f"{netlists(config)} There is no mismatch in these runs.",
        "",
        f"This file is written by scripts/crossed_table.py, which `make crossed` runs (on commit {commit}). The crossings and benches are in {CONFIG}, and the limits are those of the rows of the same name in {SIGN_OFF}. "
        f"The runs are kept in {OUT}/{BLOCK_RUN} and {OUT}/{CHAIN_RUN}.",
        "",
        "## Crossings",
        "",
        "Each crossing moves one quantity away from a locked corner: the supply against the MOS, the resistors and capacitors against the MOS, "
        "or VDDD to the other end of its range from VDDA. The skewed MOS run at 1.2 V because a skew sets NMOS against PMOS, which the supply scales alike, "
        "and the supply ends are covered by the ss and ff crossings. Every crossing is run at both ends of the temperature range.",
        "",
        "| crossing | MOS | VDDA (V) | VDDD (V) | temperature (C) | resistors and capacitors |",
        "|---|---|---|---|---|---|",
        *("| " + " | ".join(crossing_conditions(crossing)) + " |" for crossing in config["corner"]),
        "",
        "## Block benches",
        "",
        f"Benches {sweep_runs.listing(block_benches)} run at every crossing. '(miss)' marks a figure outside its limit, and 'run failed' a run that gave no figures.",
        "",
        *table(results, pairs, crossings, block_benches),
        "",
        "## Full chain",
        "",
    ]
    if chain_crossings:
        lines += [
            f"Benches {sweep_runs.listing(CHAIN_BENCHES)} run at {sweep_runs.listing(chain_crossings)} only, because each run costs several CPU-minutes. {chain_reason}",
            "",
            *table(results, pairs, chain_crossings, CHAIN_BENCHES),
        ]
    else:
        lines.append(f"Not run: {chain_reason}")
    lines += ["", "## Misses", ""]
    lines += misses or ["None."]
    lines += ["", "## Failed runs", ""]
    lines += failures or ["None."]
    return "\n".join(lines) + "\n"


CHAIN_REASON = ("Ripple and supply rejection both pass through the OTA loops and the VSET filter, "
                "so the chain runs at the crossing with the least phase margin and, of the others, at the one with the shortest loaded filter time constant.")


def main(arguments=None):
    options = sweep_runs.options(__doc__, "build/crossed", arguments)

    config, sign_off = sweep_runs.load_config(CONFIG), sweep_runs.load_config(SIGN_OFF)
    pairs = recorded_rows(config, sign_off)
    crossings = [crossing["name"] for crossing in config["corner"]]
    block_benches = [bench["name"] for bench in config["bench"] if bench["name"] not in CHAIN_BENCHES]
    results, chain_crossings, chain_reason = {}, [], CHAIN_REASON

    # BLOCK BENCHES
    folder = OUT / BLOCK_RUN
    text = Path(f"{folder}.log").read_text() if options.write_only else sweep_runs.sweep(CONFIG, block_benches, folder, options.cores)
    try:
        outcomes = sweep_runs.read_outcomes(text)
    except SweepError as error:
        outcomes, chain_reason = {}, f"the block sweep failed ({error})"
    for bench in block_benches:
        for crossing in crossings:
            results[(bench, crossing)] = collect(outcomes, folder, pairs, bench, crossing)

    # FULL CHAIN AT THE WORST CROSSINGS
    if outcomes:
        try:
            chain_crossings = worst_crossings(results, pairs, crossings)
        except SweepError as error:
            chain_reason = str(error)
    if chain_crossings:
        folder = OUT / CHAIN_RUN
        text = Path(f"{folder}.log").read_text() if options.write_only else sweep_runs.sweep(CONFIG, CHAIN_BENCHES, folder, options.cores, chain_crossings)
        try:
            outcomes = sweep_runs.read_outcomes(text)
        except SweepError as error:
            outcomes = {}
            chain_reason += f" The chain sweep failed ({error})."
        for bench in CHAIN_BENCHES:
            for crossing in chain_crossings:
                results[(bench, crossing)] = collect(outcomes, folder, pairs, bench, crossing)

    try:
        commit = sweep_runs.commit_of(OUT / BLOCK_RUN)
    except SweepError as error:
        raise SystemExit(f"crossed_table: {error}") from error
    DOC.write_text(document(config, pairs, results, block_benches, chain_crossings, chain_reason, commit))
    failures, misses = problems(results, pairs)
    print(f"{DOC}: {len(misses)} misses, {len(failures)} failed runs or figures")
    return 1 if failures or not chain_crossings else 0


if __name__ == "__main__":
    sys.exit(main())
