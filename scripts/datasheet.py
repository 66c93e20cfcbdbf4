"""Fill the generated tables of doc/datasheet.md from a whole sign-off run and the sequencing runs."""

import argparse
import re
import statistics
import sys
from pathlib import Path

from scripts import sweep_runs
from scripts.results_table import CORNERS, judged_at, limit_text, load_rows, load_values, meets, row_name, source, worst
from scripts.sweep_runs import SweepError

DATASHEET = Path("doc/datasheet.md")
CONFIGS = ["signoff/ranked_vset.limits.toml", "signoff/ranked_vset.toml"]

SEQUENCES = {
    "sequence_analog_first": "VDDA first",
    "sequence_logic_first": "VDDD first",
}
SEQUENCE_CORNERS = ("tt", "ss_cold", "ff_hot")
SEQUENCE_FIGURES = [
    ("vset_absent_v", "VSET, mean while one supply is absent", "V"),
    ("vset_absent_max_v", "VSET, highest while one supply is absent", "V"),
    ("dac_absent_v", "DAC node, mean while one supply is absent", "V"),
    ("dac_absent_max_v", "DAC node, highest while one supply is absent", "V"),
    ("idda_absent_ua", "VDDA current while one supply is absent", "uA"),
    ("iddd_absent_ua", "VDDD current while one supply is absent", "uA"),
    ("dac_start_us", "DAC node leaves level 0, from the release of RST_N", "us"),
    ("vset_interval_max_v", "VSET, highest while the start-up interval holds level 0", "V"),
    ("vset_step_peak_v", "VSET, highest in the level 0 to 8 step after the interval", "V"),
    ("vset_peak_v", "VSET, highest after RST_N is released", "V"),
    ("vset_bound_margin_mv", "Bound (step peak plus 5 mV) less the highest VSET after RST_N", "mV"),
    ("vset_valid_us", "VSET within 2 mV of its final value, from the release of RST_N", "us"),
    ("vset_final_v", "VSET, final (code 8)", "V"),
]


def spread(row, found):
    """(least, typical, greatest) of a row's values: over samples at tt, or over the corners where it is judged."""
    if "samples" in row:
        samples = found.get("tt", [])
        if not samples:
            return None
        return min(samples), statistics.mean(samples), max(samples)
    corners = [corner for corner in judged_at(row) if found.get(corner)]
    if not corners:
        return None
    values = [worst(row, found[corner]) for corner in corners]
    typical = worst(row, found["tt"]) if found.get("tt") else None
    return min(values), typical, max(values)


def judgement(row, found):
    """'met' only when every judged corner, or every sample, has a value within the limit."""
    if "samples" in row:
        judged, missing = found.get("tt", []), []
    else:
        judged = [worst(row, found[corner]) for corner in judged_at(row) if found.get(corner)]
        missing = [corner for corner in judged_at(row) if not found.get(corner)]
    status = "met" if all(meets(row, value) for value in judged) and not missing else "missed"
    return status + (f", no value at {', '.join(missing)}" if missing else "")


def number(value):
    return "" if value is None else f"{value:.4g}"


def figures_table(rows, values, run_name):
    lines = [
        f"From `{run_name}`. Least and greatest are over the corners at which the row is judged ({', '.join(CORNERS)} unless the row names fewer), or over the 30 fixed-seed mismatch samples at tt for a row with samples, whose typical value is then their mean. A stretch row gates nothing.",
        "",
        "| row | figure | limit | least | typical | greatest | status | from |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        found = values.get(row["name"], {})
        values_of_row = spread(row, found)
        if values_of_row is None:
            status, cells = "not run", ["", "", ""]
        else:
            status = judgement(row, found)
            cells = [number(value) for value in values_of_row]
        lines.append(f"| {row_name(row)} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} | {source(row)} |")
    return "\n".join(lines)


def sequence_runs(folder):
    """{(corner, bench): {figure: value}} of the runs that gave every figure, and {(corner, bench): reason} of the others."""
    found, failed = {}, {}
    for corner in SEQUENCE_CORNERS:
        for name in SEQUENCES:
            run = Path(folder) / "spec" / name / corner
            try:
                error = sweep_runs.first_error(run)
                if error:
                    raise SweepError(error)
                found[(corner, name)] = {figure: sweep_runs.printed(run, figure) for figure, _, _ in SEQUENCE_FIGURES}
            except SweepError as error:
                failed[(corner, name)] = str(error)
    return found, failed


def sequence_table(folder):
    commit = sweep_runs.commit_of(folder)
    found, failed = sequence_runs(folder)
    keys = [(corner, name) for corner in SEQUENCE_CORNERS for name in SEQUENCES]
    lines = [
        f"From `signoff sim sweeps/sequence.toml` at {sweep_runs.listing(SEQUENCE_CORNERS)} (`make sequence` on commit {commit}, runs in `{folder}`), "
        "schematic with the extracted array, code 8, 2 pF on VSET, the product logic with its start-up interval of 48 cycles. "
        "The second supply ramps 6 us after the first and RST_N rises 1 us after it.",
        "",
        "| figure | " + " | ".join(f"{corner}, {SEQUENCES[name]}" for corner, name in keys) + " | unit |",
        "|---|" + "---|" * len(keys) + "---|",
    ]
    for figure, words, unit in SEQUENCE_FIGURES:
        cells = [f"{found[key][figure]:.4g}" if key in found else "run failed" for key in keys]
        lines.append(f"| {words} | " + " | ".join(cells) + f" | {unit} |")
    for (corner, name), reason in failed.items():
        lines.append(f"\nThe run {name} at {corner} failed: {reason}")
    return "\n".join(lines), failed


def fill(text, key, body):
    start, end = f"<!-- {key}: made by scripts/datasheet.py -->", f"<!-- end of {key} -->"
    pattern = re.escape(start) + ".*?" + re.escape(end)
    if not re.search(pattern, text, re.S):
        raise SweepError(f"{DATASHEET} has no {key} markers")
    return re.sub(pattern, lambda _: f"{start}\n{body}\n{end}", text, flags=re.S)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a whole `signoff run signoff/ranked_vset.toml`")
    parser.add_argument("--run", required=True, help="the run's name as the datasheet gives it")
    parser.add_argument("--sequence", required=True, help="the runs folder of `make sequence`")
    options = parser.parse_args(arguments)
    try:
        rows, values = load_rows(CONFIGS), load_values(options.values)
        text = DATASHEET.read_text()
        text = fill(text, "figures", figures_table(rows, values, options.run))
        table, failed = sequence_table(options.sequence)
        text = fill(text, "sequence", table)
    except (OSError, ValueError, KeyError, SweepError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    for (corner, name), reason in failed.items():
        print(f"datasheet: the sequencing run {name} at {corner} failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
