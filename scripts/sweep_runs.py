"""Read the runs of a `signoff sim` sweep: what each run printed, which runs failed, and the rows that judge them."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

LABEL = re.compile(r"^(?P<bench>\S+) (?P<point>\S+(?: \w+=[^\s:]+)*)(?P<mismatch> mismatch)?: (?P<summary>.*)$")
FIGURES = re.compile(r"^\w+=\S.*$")
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|interrupted due to error")


class SweepError(Exception):
    pass


def load_config(path):
    """A configuration with its included files added in, as signoff reads it."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    included = table.pop("include", None)
    if included:
        for key, value in load_config(Path(included)).items():
            if isinstance(value, list) and isinstance(table.get(key), list):
                table[key] = table[key] + value
            else:
                table.setdefault(key, value)
    return table


def corner_names(path):
    """The names of the corners of a sweep configuration, in its order."""
    return [corner["name"] for corner in load_config(path).get("corner", [])]


def rows_by_name(config):
    return {row["name"]: row for row in config.get("spec", [])}


def folder_name(point):
    """The folder in which signoff keeps the run of a point such as 'tt sample 3'."""
    return re.sub(r"[^\w.+-]", "_", point)


def read_outcomes(text):
    """{(bench, point): fault text, or "" for a run that printed its figures}, from what `signoff sim` printed."""
    if not text.strip():
        raise SweepError("the sweep printed nothing")
    outcomes = {}
    for line in text.splitlines():
        if line.startswith("SIGNOFF ERROR"):
            raise SweepError(line)
        match = LABEL.match(line)
        if match:
            summary = match["summary"].strip()
            outcomes[(match["bench"], match["point"])] = "" if FIGURES.match(summary) else summary
    return outcomes


def printed(folder, name):
    """The last value printed as 'name = number' by a run's post script, or else by ngspice."""
    for log in ("post.log", "run.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
        if found:
            try:
                value = float(found[-1])
            except ValueError:
                raise SweepError(f"{name} = {found[-1]} in {path} is not a number") from None
            if not math.isfinite(value):
                raise SweepError(f"{name} = {found[-1]} in {path} is not finite")
            return value
    raise SweepError(f"no line '{name} = number' in {folder}")


def first_error(folder):
    """The first line of a run's log that voids the run, or ""."""
    path = Path(folder) / "run.log"
    if not path.exists():
        return f"{path} is missing"
    for line in path.read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            return line.strip()[:160]
    return ""


def listing(names):
    """'a, b and c' of a list of names."""
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def run_figures(outcomes, folder, bench, point, names):
    """{name: value} of one run of a sweep, or a SweepError with the reason that it gave none."""
    fault = outcomes.get((bench, point))
    if fault is None:
        raise SweepError(f"the sweep printed nothing for {bench} at {point}")
    if fault:
        raise SweepError(fault)
    run = Path(folder) / "spec" / bench / folder_name(point)
    error = first_error(run)
    if error:
        raise SweepError(error)
    return {name: printed(run, name) for name in names}


def collect_runs(outcomes, folder, bench, keys, point, names):
    """{key: {name: value}} for the runs that gave figures, and {key: reason} for the others; point(key) names a run."""
    values, failed = {}, {}
    for key in keys:
        try:
            values[key] = run_figures(outcomes, folder, bench, point(key), names)
        except SweepError as error:
            failed[key] = str(error)
    return values, failed


def source_commit():
    """The commit that a sweep simulates, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git cannot name the commit: {error}") from error
    if not head:
        raise SweepError("git named no commit")
    return head + (" with uncommitted changes" if changed else "")


def commit_of(out):
    """The commit written beside a sweep's runs when it started."""
    path = Path(f"{out}.commit")
    if not path.is_file() or not path.read_text().strip():
        raise SweepError(f"{path} is missing or empty, so the runs cannot be named")
    return path.read_text().strip()


def sweep(config, benches, out, cores, corners=None, samples=None, at=None):
    """Run `signoff sim` and keep what it printed beside its folder, which signoff empties first."""
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.commit").write_text(source_commit() + "\n")
    command = ["signoff", "sim", str(config), *benches, "-j", str(cores), "--out", str(out)]
    if corners:
        command += ["--corner", ",".join(corners)]
    if samples:
        command += ["--samples", str(samples)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            lines.append(line)
    text = "".join(lines)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.log").write_text(text)
    return text


def options(description, out, arguments=None):
    """The command line of a sweep's table script: its core count, or a rewrite from the runs kept in out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--write-only", action="store_true", help=f"write the document from the runs already in {out}")
    return parser.parse_args(arguments)


def failed_runs(failed, name):
    """The closing section of a sweep's document: each run that gave no figures, with its reason."""
    return ["", "## Failed runs", ""] + ([f"- {name(key)}: {reason}" for key, reason in sorted(failed.items())] or ["None."])


def opening(script, target, command, out, commit=""):
    """The lines that say how a sweep's document was made, up to its result heading."""
    source = f" on commit {commit}" if commit else ""
    return ["", f"This file is written by {script}, which `make {target}` runs ({command}{source}, runs in {out}). "
            "Every figure is from the schematic with estimated wire loads.", "", "## Result", ""]
