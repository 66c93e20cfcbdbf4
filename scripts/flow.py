import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "dwa" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2


def one_value(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} lines in the report, expected one")
    return found[0]


def slack(text, path_type):
    value = float(one_value(text, rf"^worst slack {path_type} (\S+)$", f"worst {path_type} slack"))
    if not math.isfinite(value):
        raise ValueError(f"worst {path_type} slack is {value}")
    return value


def worst_slack(text):
    return min(slack(text, "max"), slack(text, "min"))


def count(text, pattern, what):
    return int(one_value(text, pattern, what))


def route_violations(text):
    drc = count(text, r"^detailed-route violations (\S+)$", "detailed-route violations")
    antenna = count(text, r"\[INFO ANT-0001\] Found (\S+) pin violations\.$", "antenna violations")
    return drc + antenna


def run_logged(command, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise RuntimeError(f"{command[0]} exited with {status}, see {log}")
    return log.read_text()


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"]
    run_logged(command, WORK / "flow.log")


def report(corner):
    kit_lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBERTY=str(kit_lib / LIBERTY[corner]),
               DWA_SDC_FILE=str(ROOT / "flow" / "dwa.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(ROOT / "flow" / "report.tcl")]
    return run_logged(command, WORK / f"report_{corner}.log", env)


def main():
    try:
        run_flow()
        reports = {corner: report(corner) for corner in LIBERTY}
        figures = {
            "slack_slow_ns": worst_slack(reports["slow"]),
            "slack_fast_ns": worst_slack(reports["fast"]),
            # the route counts do not depend on the library
            "route_violations": route_violations(reports["slow"]),
        }
    except (OSError, KeyError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
