import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from scripts import dwa_vectors

RTL = "rtl/dwa.sv"
BENCH = "benches/logic/dwa_tb.sv"
RESET_BENCH = "benches/logic/dwa_reset_tb.sv"
VECTORS = "dwa_vectors.hex"

BENCH_COUNT = re.compile(r"^cycles = (\d+), failures = (\d+)$")
RESET_COUNT = re.compile(r"^checks = (\d+), unknown_outputs = (\d+), failures = (\d+)$")


class BenchError(Exception):
    pass


def final_count(log_text, pattern):
    """The numbers of a testbench's closing line, which must be the last line that it displays."""
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]

    # Icarus prints its own note after $finish, so that line is set aside.
    if lines and "$finish called" in lines[-1]:
        lines.pop()
    if not lines:
        raise BenchError("the testbench printed nothing")
    match = pattern.match(lines[-1])
    if not match:
        raise BenchError(f"the testbench did not finish with its count: last line '{lines[-1]}'")
    return tuple(int(number) for number in match.groups())


def run(command, log_path):
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(folder, bench, plusargs=()):
    name = Path(bench).stem
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), RTL, bench], folder / f"{name}.compile.log")
    return run(["vvp", "-n", str(image), *plusargs], folder / f"{name}.log")


def measure(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    # SELF-CHECKING BENCH
    vectors = folder / VECTORS
    expected_cycles = dwa_vectors.write(vectors)
    cycles, failures = final_count(simulate(folder, BENCH, [f"+vectors={vectors}"]), BENCH_COUNT)
    if cycles != expected_cycles:
        raise BenchError(f"{BENCH} compared {cycles} cycles of the {expected_cycles} in {vectors}")

    # RESET TEST
    # Its wrong hold values count with the mismatches of the self-checking bench.
    checks, unknown_outputs, reset_failures = final_count(simulate(folder, RESET_BENCH), RESET_COUNT)
    if checks == 0:
        raise BenchError(f"{RESET_BENCH} made no check")

    return {"failures": failures + reset_failures, "unknown_outputs": unknown_outputs}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
