"""Write doc/results.md and the results table of README.md from a sign-off run's values.csv."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MARKERS = ("<!-- results: made by scripts/results_table.py -->", "<!-- end of results -->")

SOURCES = {
    "model": "model",
    "model_biquad": "model",
    "logic": "RTL",
    "flow": "routed logic",
    "ota_loop": "schematic",
    "vset_filter": "schematic",
    "clock": "schematic",
}
ARRAY_SOURCE = "schematic, extracted array"


def source(row):
    """What a row's bench simulates: the model, the RTL, the routed logic or transistors."""
    return SOURCES.get(row["figure"].split(".")[0], ARRAY_SOURCE)


def load_rows(config_paths):
    rows = []
    for path in config_paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def load_values(csv_path):
    """{row: {corner: worst value}}; mismatch samples keep the worst against the row's bound."""
    values = {}
    with open(csv_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def worst(row, found):
    return min(found) if "min" in row and "max" not in row else max(found)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def cell(row, found):
    if not found:
        return "not run"
    value = worst(row, found)
    text = f"{value:.4g}" + ("" if meets(row, value) else " (miss)")
    return text + (f", {len(found)} samples" if len(found) > 1 else "")


def judged_at(row):
    if "corners" in row:
        return row["corners"]
    return ["tt"] if "samples" in row else CORNERS


def row_name(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "")


def corner_table(rows, values, run_name):
    lines = [
        "# Results over corners",
        "",
        f"Made by scripts/results_table.py from the values of `{run_name}`. The transistor figures are from the schematic, with the unit array extracted from its layout (capacitance only) in every bench that holds it. The model's rows come from the behavioural model with its parameters from block simulations at each corner, the logic's from the RTL in Icarus and from the routed logic. Rows with samples are the worst of 30 fixed-seed mismatch samples at tt. A blank cell is a corner at which the row is not judged. 'not run' marks a row whose bench is not built yet, which is on `signoff/pending`, or whose run gave no value at that corner.",
        "",
        "| row | figure | limit | " + " | ".join(CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
    ]
    for row in rows:
        found = values.get(row["name"], {})
        cells = [cell(row, found.get(corner, [])) if corner in judged_at(row) else "" for corner in CORNERS]
        lines.append(f"| {row_name(row)} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def readme_table(rows, values, run_name):
    lines = ["| row | figure | limit | tt | bench | from |", "|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], {}).get("tt", [])
        lines.append(f"| {row_name(row)} | {row['figure'].split('.')[1]} | {limit_text(row)} | {cell(row, found)} | {row['figure'].split('.')[0]} | {source(row)} |")
    return f"{MARKERS[0]}\nFrom `{run_name}`.\n\n" + "\n".join(lines) + f"\n{MARKERS[1]}"


def main(csv_path, run_name, *config_paths):
    rows, values = load_rows(config_paths), load_values(csv_path)
    Path("doc/results.md").write_text(corner_table(rows, values, run_name))
    readme = Path("README.md").read_text()
    pattern = re.escape(MARKERS[0]) + ".*?" + re.escape(MARKERS[1])
    if not re.search(pattern, readme, re.S):
        raise SystemExit("README.md has no results markers")
    Path("README.md").write_text(re.sub(pattern, lambda _: readme_table(rows, values, run_name), readme, flags=re.S))


if __name__ == "__main__":
    main(*sys.argv[1:])
